// Kit CDL ports and netgen's verdict

#include "extract/KitFiles.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <cctype>
#include <fstream>
#include <sstream>

namespace otpole {

namespace {

std::string lowered(std::string text)
{
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace

std::vector<std::string> parseCdlPorts(std::istream &input, const std::string &cell, const std::string &source)
{
  std::vector<std::string> ports;
  bool found = false;
  bool reading = false;
  std::string line;
  while (std::getline(input, line)) {
    std::istringstream stream(line);
    std::string word;
    stream >> word;

    // follow the continuations of the cell's header
    if (reading && word == "+") {
      while (stream >> word)
        ports.push_back(word);
      continue;
    }
    if (reading && !word.empty() && word[0] == '+') {
      ports.push_back(word.substr(1));
      while (stream >> word)
        ports.push_back(word);
      continue;
    }
    reading = false;

    // find the cell's header
    if (lowered(word) != ".subckt")
      continue;
    std::string name;
    stream >> name;
    if (name != cell)
      continue;
    if (found)
      throw Failure(source + ": cell " + cell + " is defined twice");
    found = true;
    reading = true;
    while (stream >> word)
      ports.push_back(word);
  }

  // drop parameters and check the list
  if (!found)
    throw Failure(source + ": no .SUBCKT " + cell);
  std::vector<std::string> names;
  for (const std::string &port : ports)
    if (port.find('=') == std::string::npos && !port.empty())
      names.push_back(port);
  if (names.empty())
    throw Failure(source + ": cell " + cell + " has no ports");
  return names;
}

std::vector<std::string> readCdlPorts(const std::string &cdlPath, const std::string &cell)
{
  std::ifstream file(cdlPath);
  if (!file)
    throw Failure("cannot open CDL " + cdlPath);
  return parseCdlPorts(file, cell, cdlPath);
}

std::string parseLvsVerdict(std::istream &input, const std::string &source)
{
  // collect the final results and any property errors
  std::vector<std::string> verdicts;
  bool propertyErrors = false;
  std::string line;
  const std::string marker = "Final result:";
  while (std::getline(input, line)) {
    std::string text = trimmed(line);
    if (text.compare(0, marker.size(), marker) == 0)
      verdicts.push_back(trimmed(text.substr(marker.size())));
    if (text.find("Property errors were found") != std::string::npos)
      propertyErrors = true;
  }

  // require one verdict of a match
  if (verdicts.empty())
    throw Failure(source + ": netgen's report has no final result");
  if (verdicts.size() > 1)
    throw Failure(source + ": netgen's report has " + std::to_string(verdicts.size()) + " final results");
  const std::string &verdict = verdicts.front();
  if (verdict != "Circuits match uniquely." && verdict != "Circuits match correctly.")
    throw Failure(source + ": netgen reports '" + verdict + "'");
  if (propertyErrors)
    throw Failure(source + ": netgen reports '" + verdict + "' with property errors");
  return verdict;
}

std::string requireLvsMatch(const std::string &reportPath)
{
  std::ifstream file(reportPath);
  if (!file)
    throw Failure("cannot open LVS report " + reportPath);
  return parseLvsVerdict(file, reportPath);
}

}  // namespace otpole
