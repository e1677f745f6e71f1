// Isolation cell decks

#include "measure/IsolationDecks.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "measure/DeckTemplate.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

namespace otpole {

namespace {

void checkPins(const DeckSetting &setting, const std::string &first, const std::string &second)
{
  if (!isPlainWord(first) || !isPlainWord(second) || first == second)
    throw Failure("isolation deck: pins '" + first + "' and '" + second + "' of " + setting.cell
                  + " are not two distinct pin names");
}

bool sameThresholds(const MeasureThresholds &a, const MeasureThresholds &b)
{
  return a.inputRise == b.inputRise && a.inputFall == b.inputFall && a.outputRise == b.outputRise
      && a.outputFall == b.outputFall && a.slewLowerRise == b.slewLowerRise && a.slewLowerFall == b.slewLowerFall
      && a.slewUpperRise == b.slewUpperRise && a.slewUpperFall == b.slewUpperFall && a.slewDerate == b.slewDerate;
}

// Points of one batch may differ only in load and input shape.
bool sameRun(const IsolationArcPoint &a, const IsolationArcPoint &b)
{
  return a.inputPin == b.inputPin && a.sidePin == b.sidePin && a.sideHigh == b.sideHigh && a.inputEdge == b.inputEdge
      && a.driverResistance == b.driverResistance
      && a.outputEdge == b.outputEdge && a.start == b.start && a.oppositeEdgeStart == b.oppositeEdgeStart
      && sameThresholds(a.thresholds, b.thresholds);
}

}  // namespace

std::map<std::string, std::string> sharedDeckValues(const DeckSetting &setting, const std::string &deck)
{
  if (setting.cell.empty() || setting.ports.empty() || setting.netlist.empty() || setting.models.empty()
      || setting.process.empty())
    throw Failure(deck + " deck: cell, ports, netlist, models or process is missing");
  if (!(setting.vpwr > 0.0) || !std::isfinite(setting.vpwr))
    throw Failure(deck + " deck: " + setting.cell + " has VPWR at "
                  + (std::isfinite(setting.vpwr) ? deckNumber(setting.vpwr) : std::string("no number"))
                  + " V, where a power rail must be above 0 V");
  if (!std::isfinite(setting.temperature))
    throw Failure(deck + " deck: the temperature of " + setting.cell + " is not finite");
  return {{"cell", setting.cell},
          {"ports", setting.ports},
          {"netlist", setting.netlist},
          {"models", setting.models},
          {"process", setting.process},
          {"temp", deckNumber(setting.temperature)},
          {"vpwr", deckNumber(setting.vpwr)}};
}

std::string edgePwl(const EdgeShape &shape, double start, double low, double high, Edge edge)
{
  // check the shape
  if (shape.size() < 2)
    throw Failure("input edge: fewer than two points");
  if (shape.front().first != 0.0 || shape.front().second != 0.0)
    throw Failure("input edge: the first point is not (0, 0)");
  if (shape.back().second != 1.0)
    throw Failure("input edge: the last point does not reach the full swing");
  for (std::size_t i = 0; i < shape.size(); ++i) {
    if (!(shape[i].second >= 0.0 && shape[i].second <= 1.0))
      throw Failure("input edge: a share outside the swing");
    if (i > 0 && !(shape[i].first > shape[i - 1].first))
      throw Failure("input edge: times do not increase");
    if (!std::isfinite(shape[i].first))
      throw Failure("input edge: a time that is not finite");
  }
  if (!(start > 0.0) || !std::isfinite(start))
    throw Failure("input edge: start time is not positive");
  if (!(high > low) || !std::isfinite(low) || !std::isfinite(high))
    throw Failure("input edge: high level is not above low level");

  // hold the initial level until the start, then follow the shape
  double from = edge == Edge::Rise ? low : high;
  double swing = edge == Edge::Rise ? high - low : low - high;
  std::string text = "0 " + deckNumber(from);
  for (const auto &[time, share] : shape)
    text += " " + deckNumber(start + time) + " " + deckNumber(from + share * swing);
  return text;
}

std::string afterOppositePwl(const EdgeShape &shape, double oppositeStart, double start, double low, double high,
                             Edge edge)
{
  // place the opposite edge first
  std::string text = edgePwl(shape, oppositeStart, low, high, opposite(edge));
  if (!(start > oppositeStart + shape.back().first) || !std::isfinite(start))
    throw Failure("input edge: the measured edge does not start after the opposite edge has ended");

  // follow it with the measured edge
  double from = edge == Edge::Rise ? low : high;
  double swing = edge == Edge::Rise ? high - low : low - high;
  for (const auto &[time, share] : shape)
    text += " " + deckNumber(start + time) + " " + deckNumber(from + share * swing);
  return text;
}

std::string inputPwl(const IsolationArcPoint &point, double vpwr)
{
  if (point.oppositeEdgeStart == 0.0)
    return edgePwl(point.inputShape, point.start, 0.0, vpwr, point.inputEdge);
  return afterOppositePwl(point.inputShape, point.oppositeEdgeStart, point.start, 0.0, vpwr, point.inputEdge);
}

void putEdgeValues(std::map<std::string, std::string> &values, const std::string &deck, const std::string &cell,
                   const IsolationArcPoint &point, double inputHigh)
{
  point.thresholds.check();

  // check the window
  if (!(point.step > 0.0) || !(point.stop > point.start) || !std::isfinite(point.stop))
    throw Failure(deck + " deck: step, start or stop of " + cell + " is not usable");
  if (!(point.load >= 0.0) || !std::isfinite(point.load))
    throw Failure(deck + " deck: load of " + cell + " is not usable");
  if (point.inputShape.empty() || !(point.start + point.inputShape.back().first < point.stop))
    throw Failure(deck + " deck: the input edge of " + cell + " does not end before the run stops");

  // place the pin, the edge and the load
  values["in_pin"] = point.inputPin;
  values["in_pwl"] = inputPwl(point, inputHigh);
  values["load"] = deckNumber(point.load);
  values["t_start"] = deckNumber(point.start);
  values["t_step"] = deckNumber(point.step);
  values["t_stop"] = deckNumber(point.stop);
  values["in_edge"] = edgeName(point.inputEdge);
  values["out_edge"] = edgeName(point.outputEdge);

  // place the reference driver's resistor
  if (point.driverResistance != 0.0) {
    if (!(point.driverResistance > 0.0) || !std::isfinite(point.driverResistance))
      throw Failure(deck + " deck: the reference driver's resistance of " + cell + " is not usable");
    values["resistance"] = deckNumber(point.driverResistance);
  }
}

void putThresholds(std::map<std::string, std::string> &values, const IsolationArcPoint &point, double inputRail,
                   double outputRail)
{
  const MeasureThresholds &thresholds = point.thresholds;
  Edge out = point.outputEdge;
  double lower = thresholds.slewLower(out) * outputRail;
  double upper = thresholds.slewUpper(out) * outputRail;
  values["in_mid"] = deckNumber(thresholds.input(point.inputEdge) * inputRail);
  values["out_mid"] = deckNumber(thresholds.output(out) * outputRail);
  values["out_slew_trig"] = deckNumber(out == Edge::Rise ? lower : upper);
  values["out_slew_targ"] = deckNumber(out == Edge::Rise ? upper : lower);
}

std::map<std::string, std::string> isolationArcValues(const DeckSetting &setting, const IsolationArcPoint &point)
{
  std::map<std::string, std::string> values = sharedDeckValues(setting, "isolation");
  checkPins(setting, point.inputPin, point.sidePin);

  // place the edge, the side pin and the load
  double vpwr = setting.vpwr;
  putEdgeValues(values, "isolation", setting.cell, point, vpwr);
  values["side_pin"] = point.sidePin;
  values["side_level"] = deckNumber(point.sideHigh ? vpwr : 0.0);

  // take every threshold as a share of the source on VPWR
  putThresholds(values, point, vpwr, vpwr);
  return values;
}

std::map<std::string, std::string> isolationLeakageValues(const DeckSetting &setting, const std::string &dataPin,
                                                          const std::string &enablePin)
{
  std::map<std::string, std::string> values = sharedDeckValues(setting, "isolation");
  checkPins(setting, dataPin, enablePin);
  values["data_pin"] = dataPin;
  values["enable_pin"] = enablePin;
  return values;
}

std::map<std::string, std::string> isolationFunctionValues(const DeckSetting &setting, const std::string &dataPin,
                                                           const std::string &enablePin, bool dataHigh,
                                                           bool enableHigh)
{
  std::map<std::string, std::string> values = sharedDeckValues(setting, "isolation");
  checkPins(setting, dataPin, enablePin);
  values["data_pin"] = dataPin;
  values["enable_pin"] = enablePin;
  values["data_level"] = deckNumber(dataHigh ? setting.vpwr : 0.0);
  values["enable_level"] = deckNumber(enableHigh ? setting.vpwr : 0.0);
  return values;
}

std::string isolationArcBatch(const std::string &templateText, const DeckSetting &setting,
                              const std::vector<NamedArcPoint> &points)
{
  return arcBatch(templateText, [&](const IsolationArcPoint &point) { return isolationArcValues(setting, point); },
                  points);
}

std::string arcBatch(const std::string &templateText, const PointValues &valuesOf,
                     const std::vector<NamedArcPoint> &points)
{
  // check the points against the first
  if (points.empty())
    throw Failure("isolation batch: no points");
  std::set<std::string> names;
  for (const NamedArcPoint &named : points) {
    if (!isPlainWord(named.name))
      throw Failure("isolation batch: point name '" + named.name + "' is not a plain word");
    if (!names.insert(named.name).second)
      throw Failure("isolation batch: point " + named.name + " appears twice");
    if (!sameRun(named.point, points.front().point))
      throw Failure("isolation batch: point " + named.name + " differs from " + points.front().name
                    + " in more than load and input edge");
  }

  // fill the deck from the first point, without its measures
  // Each point runs its own window, so its .meas lines go into the control block as meas commands,
  // filled from the template with that point's values.
  std::string filled = fillTemplate(templateText, valuesOf(points.front().point));
  if (lowerCase(filled).find(".control") != std::string::npos)
    throw Failure("isolation batch: the template already has a .control block");
  std::string deck;
  {
    std::istringstream reader(filled);
    for (std::string line; std::getline(reader, line);)
      if (lowerCase(trimmed(line)).rfind(".meas", 0) != 0)
        deck += line + "\n";
  }

  // write one alter, run and set of measures per point
  std::ostringstream control;
  control << ".control\n";
  for (const NamedArcPoint &named : points) {
    const IsolationArcPoint &point = named.point;
    std::map<std::string, std::string> values = valuesOf(point);
    for (const char *key : {"load", "in_pwl"})
      if (!values.count(key))
        throw Failure(std::string("isolation batch: the point values give no ") + key);

    // alter the load and the edge, then run the point's own window
    control << "echo otpole point " << named.name << "\n";
    control << "alter cload " << values.at("load") << "\n";
    control << "alter @vin[pwl] = [ " << values.at("in_pwl") << " ]\n";
    control << "tran " << deckNumber(point.step) << " " << deckNumber(point.stop) << "\n";

    // measure with the template's lines, filled for this point
    int measures = 0;
    std::istringstream reader(fillTemplate(templateText, values));
    for (std::string line; std::getline(reader, line);) {
      std::string text = trimmed(line);
      if (lowerCase(text).rfind(".meas", 0) != 0)
        continue;
      // turn par('expression') into a vector, since a meas command cannot take par
      std::string command = text.substr(1);
      std::size_t open = lowerCase(command).find("par('");
      if (open != std::string::npos) {
        std::size_t close = command.find("')", open);
        if (close == std::string::npos)
          throw Failure("isolation batch: unclosed par() in " + text);
        std::string vector = "otpole_expression_" + std::to_string(measures);
        control << "let " << vector << " = " << command.substr(open + 5, close - open - 5) << "\n";
        command = command.substr(0, open) + vector + command.substr(close + 2);
      }
      control << command << "\n";
      ++measures;
    }
    if (measures == 0)
      throw Failure("isolation batch: the template has no .meas line");
  }
  control << "quit\n.endc\n";

  // insert the block ahead of the last .end
  std::vector<std::string> lines;
  std::istringstream lineReader(deck);
  for (std::string line; std::getline(lineReader, line);)
    lines.push_back(line);
  for (std::size_t i = lines.size(); i-- > 0;) {
    if (lowerCase(trimmed(lines[i])) != ".end")
      continue;
    std::string batch;
    for (std::size_t j = 0; j < lines.size(); ++j)
      batch += (j == i ? control.str() : "") + lines[j] + "\n";
    return batch;
  }
  throw Failure("isolation batch: the deck has no .end line");
}

}  // namespace otpole
