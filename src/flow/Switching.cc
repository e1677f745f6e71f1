// Output edges shown by transient

#include "flow/Switching.hh"

#include "common/Failure.hh"
#include "flow/PointRun.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/Transient.hh"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace otpole {

std::string EdgeSwitch::seen() const
{
  std::ostringstream text;
  const char *moved = outputEdge == Edge::Rise ? "rose" : "fell";
  const char *pinMoved = inputEdge == Edge::Rise ? "rose" : "fell";
  if (!startsOpposite)
    text << "X started at " << startLevel << " V, not at the opposite level, before " << pin << " " << pinMoved;
  else if (crossed)
    text << "X " << moved << " in " << std::round(delay * 1e13) / 10.0 << " ps";
  else
    text << "X at " << levelAtLimit << " V " << switchingLimit * 1e9 << " ns after " << pin << " " << pinMoved;
  return text.str();
}

CellSetup withShifterRails(const CellSetup &setup, double inputVolts, double outputVolts)
{
  if (setup.cell.kind != CellKind::LevelShifter)
    throw Failure(setup.cell.fullName() + " is not a level shifter, so its rails do not move apart");
  if (!(inputVolts > 0.0) || !(outputVolts > 0.0) || !std::isfinite(inputVolts) || !std::isfinite(outputVolts))
    throw Failure(setup.cell.fullName() + ": rails at " + std::to_string(inputVolts) + " V and "
                  + std::to_string(outputVolts) + " V are not both above 0 V");

  // move the input rail, VPWR and its bias
  CellSetup moved = setup;
  const Rail &input = moved.cell.rail(moved.dataPin().relatedPower);
  moved.corner.rails[input.voltageName] = inputVolts;
  moved.corner.rails[moved.cell.rail("VPWR").voltageName] = outputVolts;
  moved.corner.rails[moved.cell.rail("VPB").voltageName] = outputVolts;
  moved.deck.inputRailLevel = inputVolts;
  moved.deck.vpwr = outputVolts;
  moved.deck.vpb = outputVolts;
  return moved;
}

PointRequest switchRequest(const CellSetup &setup, const std::string &pin, const InputVector &side, Edge inputEdge,
                           Edge outputEdge, double slew, double load)
{
  PointRequest request;
  request.inputPin = pin;
  request.outputPin = setup.cell.outputPin().name;
  request.sideStates = side;
  request.inputEdge = inputEdge;
  request.outputEdge = outputEdge;
  request.slew = slew;
  request.load = load;
  return request;
}

PointWindow switchWindow(const CellSetup &setup, const PointRequest &request)
{
  double ramp = setup.header.inputEdge(request.slew, request.inputEdge).back().first;
  PointWindow window;
  window.start = 0.1e-9;
  window.stop = window.start + ramp + switchingLimit + 0.2e-9;
  window.step = std::max(1e-12, std::min(5e-12, window.stop / 1000.0));
  return window;
}

EdgeSwitch switchEdge(const CellSetup &setup, const DeviceLibrary &devices, const std::string &pin,
                      const InputVector &side, Edge inputEdge, Edge outputEdge, double slew, double load)
{
  EdgeSwitch result;
  result.pin = pin;
  result.inputEdge = inputEdge;
  result.outputEdge = outputEdge;

  // run past the limit from the input's last corner
  PointRequest request = switchRequest(setup, pin, side, inputEdge, outputEdge, slew, load);
  PointWindow window = switchWindow(setup, request);

  // solve the deck
  std::string text = pointDeck(setup, request, window);
  std::map<std::string, double> rails = deckRails(setup, text);
  result.inputRail = rails.at(setup.cell.pin(pin).relatedPower);
  result.outputRail = rails.at(setup.cell.outputPin().relatedPower);
  Deck deck = parseDeckText(text, request.name(), ".");
  Circuit circuit = buildCircuit(deck, devices);
  TransientResult run = runTransient(circuit);
  Waveform input = run.voltage(pin);
  Waveform output = run.voltage(request.outputPin);

  // check the state before the edge
  result.startLevel = output.at(window.start);
  double opposite = outputEdge == Edge::Rise ? 0.0 : result.outputRail;
  result.startsOpposite = std::fabs(result.startLevel - opposite) <= 0.1 * result.outputRail;

  // find both crossings of half the rail
  auto inputCrossing = input.crossing(0.5 * result.inputRail, inputEdge, window.start);
  if (!inputCrossing)
    throw Failure(request.name() + ": the input never crosses half its rail");
  double limit = *inputCrossing + switchingLimit;
  result.levelAtLimit = output.at(limit);
  auto outputCrossing = output.crossing(0.5 * result.outputRail, outputEdge, *inputCrossing);
  if (result.startsOpposite && outputCrossing && *outputCrossing <= limit) {
    result.crossed = true;
    result.delay = *outputCrossing - *inputCrossing;
  }
  return result;
}

PairOutcome shifterPair(const CellSetup &setup, const DeviceLibrary &devices, const RailPair &pair)
{
  CellSetup moved = withShifterRails(setup, pair.inputMillivolts * 1e-3, pair.outputMillivolts * 1e-3);
  const std::string &pin = moved.dataPin().name;

  // run both edges at the middle slew
  PairOutcome outcome;
  outcome.pair = pair;
  outcome.switches = true;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    const KitTable &grid = moved.grid(pin, edge);
    double slew = grid.slews[grid.slews.size() / 2];
    EdgeSwitch shown = switchEdge(moved, devices, pin, {}, edge, edge, slew, rangeLoad);
    outcome.switches = outcome.switches && shown.crossed;
    outcome.seen += (outcome.seen.empty() ? "" : ", ") + shown.seen();
  }
  return outcome;
}

namespace {

std::string volts(int millivolts)
{
  std::ostringstream text;
  text << millivolts * 1e-3 << " V";
  return text.str();
}

// The kit's statement for one rail within the study's span on it
MillivoltRange statedWithin(const CellSetup &setup, const std::pair<double, double> &statement,
                            const MillivoltRange &span, const std::string &attribute, const std::string &rail)
{
  MillivoltRange stated{int(std::lround(statement.first * 1e3)), int(std::lround(statement.second * 1e3))};
  MillivoltRange within{std::max(stated.lowMillivolts, span.lowMillivolts),
                        std::min(stated.highMillivolts, span.highMillivolts)};
  if (within.lowMillivolts > within.highMillivolts)
    throw Failure("cell " + setup.cell.name + " at corner " + setup.corner.name + ": the kit states " + attribute +
                  " " + volts(stated.lowMillivolts) + " to " + volts(stated.highMillivolts) +
                  ", which the range study's span of " + rail + ", " + volts(span.lowMillivolts) + " to " +
                  volts(span.highMillivolts) + ", does not reach");
  return within;
}

}  // namespace

RangeSettings shifterRangeSettings(const CellSetup &setup)
{
  const KitCell &kit = setup.header.cell(setup.cell.fullName());
  if (!kit.inputVoltageRange || !kit.outputVoltageRange)
    throw Failure(setup.cell.fullName() + ": the kit states no input or output voltage range to prove");

  // take the corner's span on each rail
  RangeSettings settings;
  settings.inputDomain = setup.corner.rangeStudy.input;
  settings.outputDomain = setup.corner.rangeStudy.output;

  // start from the kit's statement within that span
  settings.statedInput = statedWithin(setup, *kit.inputVoltageRange, settings.inputDomain, "input_voltage_range",
                                      setup.dataPin().relatedPower);
  settings.statedOutput = statedWithin(setup, *kit.outputVoltageRange, settings.outputDomain, "output_voltage_range",
                                       setup.cell.outputPin().relatedPower);
  checkRangeSettings(settings);
  return settings;
}

RangeProof proveShifterRanges(const CellSetup &setup, const DeviceLibrary &devices)
{
  RangeSettings settings = shifterRangeSettings(setup);
  return proveRanges(settings, [&](const RailPair &pair) { return shifterPair(setup, devices, pair); });
}

}  // namespace otpole
