// ngspice binary raw files

#include "tables/RawFile.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace otpole {

namespace {

std::string lower(std::string text)
{
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return char(std::tolower(c)); });
  return text;
}

std::string trim(const std::string &text)
{
  std::size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos)
    return "";
  std::size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

int headerCount(const std::string &value, const std::string &path)
{
  try {
    std::size_t used = 0;
    long count = std::stol(trim(value), &used);
    if (used == trim(value).size() && count >= 0 && count < 100000000)
      return int(count);
  } catch (const std::exception &) {
  }
  throw Failure(path + ": garbled count '" + value + "' in a raw file header");
}

}  // namespace

int RawPlot::column(const std::string &name) const
{
  std::string wanted = lower(name);
  for (std::size_t i = 0; i < names.size(); ++i) {
    std::string candidate = lower(names[i]);
    if (candidate == wanted || candidate == "v(" + wanted + ")" || candidate == "i(" + wanted + ")")
      return int(i);
  }
  throw Failure("ngspice output has no vector " + name + " in plot '" + plotName + "'");
}

std::vector<double> RawPlot::vector(const std::string &name) const
{
  int index = column(name);
  std::vector<double> result(points);
  for (int p = 0; p < points; ++p)
    result[p] = at(p, index);
  return result;
}

RawReader::RawReader(const std::string &path) : path_(path), in_(path, std::ios::binary)
{
  if (!in_)
    throw Failure("cannot open ngspice output " + path);
}

bool RawReader::next(RawPlot &plot)
{
  plot = RawPlot{};
  std::string line;
  if (!std::getline(in_, line))
    return false;

  // read the header up to the Binary line
  int variableCount = -1;
  bool real = false;
  bool sawTitle = false;
  do {
    std::size_t colon = line.find(':');
    std::string key = colon == std::string::npos ? trim(line) : line.substr(0, colon);
    std::string value = colon == std::string::npos ? "" : line.substr(colon + 1);
    if (key == "Title")
      sawTitle = true;
    else if (key == "Plotname")
      plot.plotName = trim(value);
    else if (key == "Flags")
      real = trim(value) == "real";
    else if (key == "No. Variables")
      variableCount = headerCount(value, path_);
    else if (key == "No. Points")
      plot.points = headerCount(value, path_);
    else if (key == "Variables") {
      if (variableCount < 1)
        throw Failure(path_ + ": variables listed before their count");
      for (int v = 0; v < variableCount; ++v) {
        std::string entry;
        if (!std::getline(in_, entry))
          throw Failure(path_ + " ends inside a variable list");
        std::istringstream words(entry);
        std::string index, name;
        words >> index >> name;
        if (name.empty() || index != std::to_string(v))
          throw Failure(path_ + ": garbled variable line '" + entry + "'");
        plot.names.push_back(name);
      }
    } else if (key == "Binary")
      break;
    else if (key == "Values")
      throw Failure(path_ + " is an ASCII raw file; the decks ask for binary");
  } while (std::getline(in_, line));
  if (!sawTitle || trim(line) != "Binary:")
    throw Failure(path_ + " ends inside a plot header");
  if (!real)
    throw Failure(path_ + ": plot '" + plot.plotName + "' is not real-valued");
  if (plot.names.size() != std::size_t(variableCount))
    throw Failure(path_ + ": plot '" + plot.plotName + "' lists the wrong number of variables");

  // read the values
  plot.values.resize(std::size_t(plot.points) * plot.names.size());
  in_.read(reinterpret_cast<char *>(plot.values.data()), std::streamsize(plot.values.size() * sizeof(double)));
  if (std::size_t(in_.gcount()) != plot.values.size() * sizeof(double))
    throw Failure(path_ + " is truncated inside plot '" + plot.plotName + "'");
  return true;
}

std::vector<RawPlot> readRawFile(const std::string &path)
{
  RawReader reader(path);
  std::vector<RawPlot> plots;
  RawPlot plot;
  while (reader.next(plot))
    plots.push_back(std::move(plot));
  return plots;
}

}  // namespace otpole
