// Level-shifter decks

#include "measure/LevelShifterDecks.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "measure/DeckTemplate.hh"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace otpole {

namespace {

std::map<std::string, std::string> railValues(const DeckSetting &setting)
{
  std::map<std::string, std::string> values = sharedDeckValues(setting, "level-shifter");
  if (setting.inputRail.empty())
    throw Failure("level-shifter deck: no input rail is set for " + setting.cell);

  // check the rails beyond VPWR
  for (auto [name, level] : {std::pair<const char *, double>{"VPB", setting.vpb},
                             {setting.inputRail.c_str(), setting.inputRailLevel}})
    if (!(level > 0.0) || !std::isfinite(level))
      throw Failure("level-shifter deck: " + setting.cell + " has " + name + " at "
                    + (std::isfinite(level) ? deckNumber(level) : std::string("no number"))
                    + " V, where a power rail must be above 0 V");
  values["vpb"] = deckNumber(setting.vpb);
  values["in_rail"] = setting.inputRail;
  values["in_rail_lower"] = lowerCase(setting.inputRail);
  values["in_rail_level"] = deckNumber(setting.inputRailLevel);
  return values;
}

}  // namespace

std::map<std::string, double> railLevels(const std::string &deckText, const std::vector<std::string> &nodes)
{
  std::map<std::string, double> levels;
  std::map<std::string, int> found;
  std::istringstream reader(deckText);
  for (std::string line; std::getline(reader, line);) {
    std::vector<std::string> tokens = words(line);
    if (tokens.size() < 4 || std::tolower(static_cast<unsigned char>(tokens[0][0])) != 'v' || tokens[2] != "0")
      continue;
    for (const std::string &node : nodes) {
      if (lowerCase(tokens[1]) != lowerCase(node))
        continue;

      // take the value, after an optional dc
      std::size_t at = lowerCase(tokens[3]) == "dc" ? 4 : 3;
      if (tokens.size() != at + 1)
        throw Failure("deck rails: the source " + tokens[0] + " on " + node + " is not a plain DC source");
      double value = 0.0;
      if (!wholeNumber(tokens[at], value))
        throw Failure("deck rails: the source " + tokens[0] + " on " + node + " has the value '" + tokens[at]
                      + "', which is not a number");
      levels[node] = value;
      found[node]++;
    }
  }

  // check that each node has one source
  for (const std::string &node : nodes) {
    if (found[node] == 0)
      throw Failure("deck rails: no source ties " + node + " to ground");
    if (found[node] > 1)
      throw Failure("deck rails: " + std::to_string(found[node]) + " sources tie " + node + " to ground");
  }
  return levels;
}

std::map<std::string, std::string> levelShifterArcValues(const std::string &templateText, const DeckSetting &setting,
                                                         const IsolationArcPoint &point)
{
  std::map<std::string, std::string> values = railValues(setting);
  if (!point.sidePin.empty())
    throw Failure("level-shifter deck: " + setting.cell + " has no side pin, but " + point.sidePin + " is held");
  if (point.inputPin.empty() || point.inputPin == "X")
    throw Failure("level-shifter deck: the input pin of " + setting.cell + " is not usable");

  // place the edge on the input rail and the load
  putEdgeValues(values, "level-shifter", setting.cell, point, setting.inputRailLevel);

  // read the sources that the filled template ties to each rail
  for (const char *key : {"in_mid", "out_mid", "out_slew_trig", "out_slew_targ"})
    values[key] = "0";
  std::map<std::string, double> levels = railLevels(fillTemplate(templateText, values), {setting.inputRail, "VPWR"});

  // take each threshold as a share of its pin's rail source
  putThresholds(values, point, levels.at(setting.inputRail), levels.at("VPWR"));
  return values;
}

std::map<std::string, std::string> levelShifterFunctionValues(const DeckSetting &setting, const std::string &dataPin,
                                                              bool dataHigh)
{
  std::map<std::string, std::string> values = railValues(setting);
  if (dataPin.empty())
    throw Failure("level-shifter deck: no data pin for " + setting.cell);
  values["data_pin"] = dataPin;
  values["data_level"] = deckNumber(dataHigh ? setting.inputRailLevel : 0.0);
  return values;
}

std::map<std::string, std::string> levelShifterLeakageValues(const DeckSetting &setting, const std::string &dataPin)
{
  std::map<std::string, std::string> values = railValues(setting);
  if (dataPin.empty())
    throw Failure("level-shifter deck: no data pin for " + setting.cell);
  values["data_pin"] = dataPin;
  return values;
}

}  // namespace otpole
