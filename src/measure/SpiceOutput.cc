// ngspice output reader

#include "measure/SpiceOutput.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

namespace otpole {

namespace {

const std::regex measureError(R"(^\s*error:\s*measure\s+([a-z0-9_]+))", std::regex::icase);
const std::regex measureFailed(R"(^\s*\.meas\w*\s+\w+\s+([a-z0-9_]+)\s.*failed!\s*$)", std::regex::icase);
const std::regex resultLine(R"(^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)(.*)$)", std::regex::icase);
const std::regex resultFields(R"(^(\s*[a-z]+=\s*\S+)*\s*$)", std::regex::icase);
const std::regex pointLine(R"(^\s*otpole point (\S+)\s*$)");

// Read one log line into the results. Lines that are not results are left alone. A measure named
// in mayFail that failed goes into failed.
void readLine(const std::string &line, SpiceResults &results, const std::set<std::string> &mayFail,
              std::set<std::string> &failed)
{
  std::smatch match;

  // fail on a failed measure
  if (std::regex_search(line, match, measureError) || std::regex_search(line, match, measureFailed)) {
    std::string name = lowerCase(match[1]);
    if (mayFail.count(name)) {
      failed.insert(name);
      return;
    }
    throw Failure("ngspice measure " + name + " failed: " + trimmed(line));
  }

  // take a result line with nothing or measure fields after its value
  if (!std::regex_match(line, match, resultLine))
    return;
  std::string rest = match[3];
  if (!std::regex_match(rest, resultFields))
    return;
  std::string name = lowerCase(match[1]);
  std::string text = match[2];
  if (lowerCase(text) == "failed") {
    if (mayFail.count(name)) {
      failed.insert(name);
      return;
    }
    throw Failure("ngspice measure " + name + " failed: " + trimmed(line));
  }

  // parse the whole value as a number
  char *end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
    throw Failure("ngspice output: garbled result line '" + trimmed(line) + "'");
  results.add(name, value);
}

}  // namespace

void SpiceResults::add(const std::string &name, double value)
{
  if (!values_.emplace(lowerCase(name), value).second)
    throw Failure("ngspice output: result " + lowerCase(name) + " given twice");
}

bool SpiceResults::contains(const std::string &name) const
{
  return values_.count(lowerCase(name)) > 0;
}

double SpiceResults::value(const std::string &name) const
{
  auto found = values_.find(lowerCase(name));
  if (found == values_.end())
    throw Failure("ngspice output: no result " + lowerCase(name));
  return found->second;
}

SpiceResults parseSpiceOutput(const std::string &logText)
{
  std::set<std::string> failed;
  return parseSpiceOutput(logText, {}, failed);
}

SpiceResults parseSpiceOutput(const std::string &logText, const std::set<std::string> &mayFail,
                              std::set<std::string> &failed)
{
  SpiceResults results;
  failed.clear();
  std::set<std::string> names;
  for (const auto &name : mayFail)
    names.insert(lowerCase(name));
  std::istringstream reader(logText);
  for (std::string line; std::getline(reader, line);)
    readLine(line, results, names, failed);
  if (results.values().empty())
    throw Failure("ngspice output: no results in the log");

  // a measure that failed and still gave a value is garbled
  for (const auto &name : failed)
    if (results.contains(name))
      throw Failure("ngspice output: measure " + name + " both failed and gave a value");
  return results;
}

std::vector<std::pair<std::string, SpiceResults>> parsePointOutput(const std::string &logText)
{
  std::vector<std::pair<std::string, SpiceResults>> points;
  std::set<std::string> names;
  std::istringstream reader(logText);
  for (std::string line; std::getline(reader, line);) {
    // start a point at its marker
    std::smatch match;
    if (std::regex_match(line, match, pointLine)) {
      if (!points.empty() && points.back().second.values().empty())
        throw Failure("ngspice output: point " + points.back().first + " has no results");
      if (!names.insert(match[1]).second)
        throw Failure("ngspice output: point " + std::string(match[1]) + " appears twice");
      points.emplace_back(match[1], SpiceResults());
      continue;
    }

    // read the line into the current point
    SpiceResults ahead;
    std::set<std::string> failed;
    readLine(line, points.empty() ? ahead : points.back().second, {}, failed);
    if (!ahead.values().empty())
      throw Failure("ngspice output: a result ahead of the first point: '" + trimmed(line) + "'");
  }
  if (points.empty())
    throw Failure("ngspice output: no points in the log");
  if (points.back().second.values().empty())
    throw Failure("ngspice output: point " + points.back().first + " has no results");
  return points;
}

}  // namespace otpole
