// Extracted netlist reader

#include "extract/Netlist.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace otpole {

namespace {

std::string lowered(std::string text)
{
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// A statement is one logical line after joining its '+' continuations.
struct Statement
{
  std::string text;
  int line = 0;
};

std::vector<Statement> readStatements(std::istream &input)
{
  std::vector<Statement> statements;
  std::string line;
  int number = 0;
  while (std::getline(input, line)) {
    ++number;

    // drop carriage returns and comments
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    std::size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*')
      continue;

    // join a continuation to the statement before it
    if (line[first] == '+') {
      if (statements.empty())
        throw Failure("continuation line " + std::to_string(number) + " has nothing to continue");
      statements.back().text += " " + line.substr(first + 1);
      continue;
    }
    statements.push_back({line.substr(first), number});
  }
  return statements;
}

double parameterValue(const std::string &word, const std::string &where)
{
  try {
    return parseSpiceNumber(word);
  } catch (const Failure &failure) {
    throw Failure(where + ": " + failure.what());
  }
}

int wholeParameter(double value, const std::string &key, const std::string &where)
{
  if (value < 1.0 || value != std::floor(value) || value > 1e6)
    throw Failure(where + ": " + key + " must be a positive whole number");
  return static_cast<int>(value);
}

Device parseDevice(const std::vector<std::string> &words, const std::string &where)
{
  // read the name, four terminals and model
  if (words.size() < 6)
    throw Failure(where + ": a device needs four terminals and a model");
  Device device;
  device.name = words[0];
  for (int terminal = 0; terminal < 4; ++terminal)
    device.terminals[terminal] = words[1 + terminal];
  device.model = words[5];
  if (device.model.find('=') != std::string::npos)
    throw Failure(where + ": the model name is missing");

  // read the parameters
  bool seen[6] = {false, false, false, false, false, false};
  for (std::size_t i = 6; i < words.size(); ++i) {
    std::size_t equals = words[i].find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
      throw Failure(where + ": '" + words[i] + "' is not a key=value parameter");
    std::string key = lowered(words[i].substr(0, equals));
    double value = parameterValue(words[i].substr(equals + 1), where);
    if (key == "w") {
      device.width = value;
      seen[0] = true;
    } else if (key == "l") {
      device.length = value;
      seen[1] = true;
    } else if (key == "ad") {
      device.drainArea = value;
      seen[2] = true;
    } else if (key == "as") {
      device.sourceArea = value;
      seen[3] = true;
    } else if (key == "pd") {
      device.drainPerimeter = value;
      seen[4] = true;
    } else if (key == "ps") {
      device.sourcePerimeter = value;
      seen[5] = true;
    } else if (key == "nf") {
      device.fingers = wholeParameter(value, key, where);
    } else if (key == "m") {
      device.multiplier = wholeParameter(value, key, where);
    } else {
      throw Failure(where + ": unexpected device parameter '" + key + "'");
    }
  }

  // require every size
  static const char *keys[6] = {"w", "l", "ad", "as", "pd", "ps"};
  for (int i = 0; i < 6; ++i)
    if (!seen[i])
      throw Failure(where + ": device " + device.name + " has no " + keys[i]);
  if (device.width <= 0.0 || device.length <= 0.0)
    throw Failure(where + ": device " + device.name + " has a size that is not positive");
  return device;
}

Element parseElement(const std::vector<std::string> &words, const std::string &where)
{
  if (words.size() != 4)
    throw Failure(where + ": an R or C element needs two nodes and one value");
  Element element{words[0], words[1], words[2], parameterValue(words[3], where)};
  return element;
}

}  // namespace

const char *terminalName(int terminal)
{
  static const char *names[4] = {"drain", "gate", "source", "bulk"};
  if (terminal < 0 || terminal > 3)
    throw Failure("no terminal numbered " + std::to_string(terminal));
  return names[terminal];
}

double parseSpiceNumber(const std::string &text)
{
  // read the numeric part
  if (text.empty())
    throw Failure("empty number");
  const char *begin = text.c_str();
  char *end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (end == begin || errno == ERANGE || !std::isfinite(value))
    throw Failure("'" + text + "' is not a number");

  // apply the scale suffix
  std::string suffix = lowered(std::string(end));
  double scale = 1.0;
  if (suffix.empty())
    scale = 1.0;
  else if (suffix == "f")
    scale = 1e-15;
  else if (suffix == "p")
    scale = 1e-12;
  else if (suffix == "n")
    scale = 1e-9;
  else if (suffix == "u")
    scale = 1e-6;
  else if (suffix == "m")
    scale = 1e-3;
  else if (suffix == "k")
    scale = 1e3;
  else if (suffix == "meg")
    scale = 1e6;
  else if (suffix == "g")
    scale = 1e9;
  else if (suffix == "t")
    scale = 1e12;
  else
    throw Failure("'" + text + "' has an unknown scale suffix");
  return value * scale;
}

Netlist parseSpiceNetlist(std::istream &input, const std::string &source)
{
  Netlist netlist;
  bool inside = false;
  bool closed = false;
  for (const Statement &statement : readStatements(input)) {
    std::string where = source + ":" + std::to_string(statement.line);
    std::vector<std::string> words = otpole::words(statement.text);
    std::string keyword = lowered(words[0]);

    // open the one subcircuit
    if (keyword == ".subckt") {
      if (inside || closed)
        throw Failure(where + ": a second .subckt");
      if (words.size() < 2)
        throw Failure(where + ": .subckt without a name");
      netlist.cell = words[1];
      for (std::size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos)
          throw Failure(where + ": a .subckt parameter is not expected");
        netlist.ports.push_back(words[i]);
      }
      inside = true;
      continue;
    }

    // close it
    if (keyword == ".ends") {
      if (!inside)
        throw Failure(where + ": .ends without .subckt");
      inside = false;
      closed = true;
      continue;
    }
    if (keyword == ".end" && closed)
      continue;

    // read an element of the subcircuit
    if (!inside)
      throw Failure(where + ": '" + words[0] + "' outside the .subckt");
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
    if (kind == 'X' || kind == 'M')
      netlist.devices.push_back(parseDevice(words, where));
    else if (kind == 'R')
      netlist.resistors.push_back(parseElement(words, where));
    else if (kind == 'C')
      netlist.capacitors.push_back(parseElement(words, where));
    else
      throw Failure(where + ": unexpected statement '" + words[0] + "'");
  }

  // require one complete subcircuit
  if (!closed)
    throw Failure(source + ": no complete .subckt");
  if (netlist.devices.empty())
    throw Failure(source + ": the .subckt has no devices");
  return netlist;
}

Netlist readSpiceNetlist(const std::string &path)
{
  std::ifstream file(path);
  if (!file)
    throw Failure("cannot open netlist " + path);
  return parseSpiceNetlist(file, path);
}

}  // namespace otpole
