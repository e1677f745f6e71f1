// One simulated point of an arc

#include "flow/PointRun.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "measure/DeckTemplate.hh"
#include "measure/LevelShifterDecks.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/Transient.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

namespace otpole {

namespace {

// Windows grow by this factor when the output has not settled, a bounded number of times.
const int windowAttempts = 3;

// Pick the node of a stage net that feeds a transistor gate, since that is what the next stage sees.
std::string stageNode(const Circuit &circuit, const std::string &extracted)
{
  std::string stem = extracted;
  if (!stem.empty() && stem.back() == '#')
    stem.pop_back();
  std::string exact = lowerCase("xcell." + extracted);
  std::string prefix = lowerCase("xcell." + stem + ".");

  // collect the nodes of the net
  std::vector<int> nodes;
  for (int n = 0; n < circuit.nodeCount(); ++n) {
    std::string name = lowerCase(circuit.nodeNames[n]);
    if (name == exact || name == lowerCase("xcell." + stem) || name.compare(0, prefix.size(), prefix) == 0)
      nodes.push_back(n);
  }
  if (nodes.empty())
    throw Failure("stage net " + extracted + " is not in the extracted netlist");

  // prefer a gate node
  for (int node : nodes)
    for (const auto &mosfet : circuit.mosfets)
      if (mosfet.gate == node)
        return circuit.nodeNames[node];
  return circuit.nodeNames[nodes.front()];
}

// Keep a deck whose run failed, so that it can be run again by hand or in ngspice.
std::string keepFailedDeck(const std::string &text)
{
  std::string folder = "build/runs/failed";
  std::filesystem::create_directories(folder);
  std::string path = folder + "/deck_" + std::to_string(std::hash<std::string>{}(text)) + ".sp";
  std::ofstream(path) << text;
  return path;
}

// The delay from a reference driver's step to the pin at the input threshold, and the pin's slew time.
void measureDriver(const Waveform &drive, const Waveform &pin, const PointRequest &request,
                   const MeasureThresholds &thresholds, double rail, PointResult &result)
{
  Edge edge = request.inputEdge;
  double start = result.window.start;
  auto stepCrossing = drive.crossing(thresholds.input(edge) * rail, edge, start);
  auto pinCrossing = pin.crossing(thresholds.input(edge) * rail, edge, start);
  double first = (edge == Edge::Rise ? thresholds.slewLower(edge) : thresholds.slewUpper(edge)) * rail;
  double second = (edge == Edge::Rise ? thresholds.slewUpper(edge) : thresholds.slewLower(edge)) * rail;
  auto slewStart = pin.crossing(first, edge, start);
  auto slewEnd = slewStart ? pin.crossing(second, edge, *slewStart) : std::nullopt;
  if (!stepCrossing || !pinCrossing || !slewEnd)
    throw Failure(request.name() + ": the reference driver's pin never crossed its thresholds");
  result.driverDelay = *pinCrossing - *stepCrossing;
  result.pinSlewTime = *slewEnd - *slewStart;
}

double cpuNow()
{
  return double(std::clock()) / CLOCKS_PER_SEC;
}

}  // namespace

std::string PointRequest::name() const
{
  std::ostringstream text;
  text << inputPin << " to " << outputPin << " " << edgeName(outputEdge) << ", input " << edgeName(inputEdge)
       << ", slew " << slew * 1e9 << " ns, load " << load * 1e15 << " fF";
  if (driverResistance != 0.0)
    text << ", reference driver " << driverResistance << " ohm";
  return text.str();
}

std::vector<std::pair<std::string, std::string>> railSources(const CellSetup &setup)
{
  std::vector<std::pair<std::string, std::string>> sources;
  for (const auto &rail : setup.cell.rails)
    sources.emplace_back(rail.name, "v" + lowerCase(rail.name));
  return sources;
}

PointWindow pointWindow(const CellSetup &setup, const PointRequest &request, int attempt)
{
  auto shape = setup.header.inputEdge(request.slew, request.inputEdge);
  double ramp = shape.back().first;

  // allow for the slowest output edge at this load
  // The settle allowance is about four time constants of a weak output stage at the load.
  PointWindow window;
  window.start = 0.1e-9;
  double settle = 1.0e-9 + 60.0 * request.load / 1e-15 * 1e-12;

  // settle the opposite edge first, when asked
  if (request.oppositeEdgeFirst) {
    window.oppositeEdgeStart = window.start;
    window.start += ramp + settle;
  }
  window.stop = window.start + ramp + settle * std::pow(2.0, attempt);

  // cap the step at a thousandth of the run, within 1 ps and 5 ps
  // The step is ngspice's TMAX too, so both simulators take it from the same deck line. A 20 ps cap
  // moved ngspice's own slews by about 1 ps at the slowest edges.
  window.step = std::max(1e-12, std::min(5e-12, window.stop / 1000.0));
  return window;
}

IsolationArcPoint arcPoint(const CellSetup &setup, const PointRequest &request, const PointWindow &window)
{
  IsolationArcPoint point;
  point.inputPin = request.inputPin;
  for (const auto &[pin, level] : request.sideStates) {
    point.sidePin = pin;
    point.sideHigh = isHigh(level);
  }
  point.inputEdge = request.inputEdge;
  point.outputEdge = request.outputEdge;
  point.inputShape = setup.header.inputEdge(request.slew, request.inputEdge);
  point.driverResistance = request.driverResistance;
  if (request.driverResistance != 0.0)
    point.inputShape = {{0.0, 0.0}, {referenceStepTime, 1.0}};
  point.load = request.load;
  point.start = window.start;
  point.oppositeEdgeStart = window.oppositeEdgeStart;
  point.step = window.step;
  point.stop = window.stop;
  point.thresholds = setup.thresholds;
  return point;
}

std::map<std::string, std::string> pointValues(const CellSetup &setup, const IsolationArcPoint &point)
{
  if (setup.cell.kind == CellKind::LevelShifter)
    return levelShifterArcValues(point.driverResistance != 0.0 ? setup.pinTemplate : setup.arcTemplate, setup.deck,
                                 point);
  return isolationArcValues(setup.deck, point);
}

PointRequest arcPointRequest(const Arc &arc, const EdgePair &edges, double slew, double load)
{
  PointRequest request;
  request.inputPin = arc.relatedPin;
  request.outputPin = arc.outputPin;
  request.sideStates = arc.sideStates;
  request.inputEdge = edges.input;
  request.outputEdge = edges.output;
  request.slew = slew;
  request.load = load;
  return request;
}

std::string pointDeck(const CellSetup &setup, const PointRequest &request, const PointWindow &window)
{
  const std::string &text = request.driverResistance != 0.0 ? setup.pinTemplate : setup.arcTemplate;
  return fillTemplate(text, pointValues(setup, arcPoint(setup, request, window)));
}

std::map<std::string, double> deckRails(const CellSetup &setup, const std::string &deckText)
{
  std::vector<std::string> nodes;
  for (const auto &rail : setup.cell.rails)
    nodes.push_back(rail.name);
  std::map<std::string, double> levels = railLevels(deckText, nodes);

  // hold every source to the rail that the run asks for
  // A template whose rail sources are exchanged or mistyped would otherwise characterise the cell
  // at other rails than signoff simulates, and the run alone may not show it.
  for (const auto &rail : setup.cell.rails) {
    double wanted = setup.railVoltage(rail.name), tied = levels.at(rail.name);
    if (std::fabs(tied - wanted) > railTolerance) {
      std::ostringstream message;
      message.precision(9);
      message << "the filled deck '" << deckText.substr(0, deckText.find('\n')) << "' ties " << rail.name << " to "
              << tied << " V where the run asks for " << wanted << " V at " << setup.corner.name;
      throw Failure(message.str());
    }
  }
  return levels;
}

namespace {

// One run in a window; settled is cleared when the output has not reached its rail by the end.
PointResult runWindow(const CellSetup &setup, const DeviceLibrary &devices, const PointRequest &request,
                      const PointWindow &window, bool &settled)
{
  std::size_t sidePins = setup.cell.kind == CellKind::LevelShifter ? 0 : 1;
  if (request.sideStates.size() != sidePins)
    throw Failure(request.name() + ": the deck of " + setup.cell.fullName() + " holds " + std::to_string(sidePins)
                  + " side pins, not " + std::to_string(request.sideStates.size()));
  double begin = cpuNow();
  PointResult result;
  result.request = request;
  result.window = window;
  settled = true;

  // read each pin's rail from the deck's own sources
  std::string text = pointDeck(setup, request, window);
  std::map<std::string, double> rails = deckRails(setup, text);
  double inputRail = rails.at(setup.cell.pin(request.inputPin).relatedPower);
  double outputRail = rails.at(setup.cell.pin(request.outputPin).relatedPower);

  // solve the filled deck
  Deck deck = parseDeckText(text, request.name(), ".");
  Circuit circuit = buildCircuit(deck, devices);
  TransientResult run;
  try {
    run = runTransient(circuit);
  } catch (const Failure &failure) {
    throw Failure(std::string(failure.what()) + "; deck kept as " + keepFailedDeck(text));
  }
  result.solverSteps = run.statistics.acceptedSteps;
  Waveform input = run.voltage(request.inputPin);
  Waveform output = run.voltage(request.outputPin);

  // end the window where the run ended, since the deck spells the stop time to nine digits
  if (output.stop() < window.stop - 1e-15)
    throw Failure(request.name() + ": the run ended before the window did");
  result.window.stop = std::min(window.stop, output.stop());

  // take the energy of every rail and the input charge
  for (const auto &[rail, source] : railSources(setup)) {
    double volts = rails.at(rail);
    result.suppliedEnergy[rail] = volts == 0.0 ? 0.0 : railEnergy(volts, run.current(source), result.window.start, result.window.stop, 0.0);
  }
  result.inputCharge = chargeDrawn(run.current("vin"), result.window.start, result.window.stop);

  // time the reference driver to the pin
  if (request.driverResistance != 0.0)
    measureDriver(run.voltage("drive"), input, request, setup.thresholds, inputRail, result);

  // stop here for an input-power run
  if (!request.outputSwitches) {
    double moved = output.maximum(result.window.start, result.window.stop) - output.minimum(result.window.start, result.window.stop);
    if (moved > 0.5 * outputRail)
      throw Failure(request.name() + ": the output switched in an input-power run");
    result.cpuSeconds = cpuNow() - begin;
    return result;
  }

  // check the direction and settling
  ArcRun arcRun;
  arcRun.inputPin = request.inputPin;
  arcRun.outputPin = request.outputPin;
  arcRun.inputEdge = request.inputEdge;
  arcRun.outputEdge = request.outputEdge;
  arcRun.inputRail = inputRail;
  arcRun.outputRail = outputRail;
  checkDirection(input, output, arcRun, setup.thresholds);
  double target = request.outputEdge == Edge::Rise ? outputRail : 0.0;
  if (std::fabs(output.at(result.window.stop) - target) > 0.01 * outputRail) {
    settled = false;
    return result;
  }

  // measure the table figures
  result.delay = delay(input, output, arcRun, setup.thresholds);
  result.slewTime = slewTime(output, arcRun, setup.thresholds);
  result.transition = transition(result.slewTime, setup.thresholds);

  // fit every stage on the path
  auto inputCrossing = input.crossing(setup.thresholds.input(request.inputEdge) * inputRail, request.inputEdge,
                                      result.window.start);
  if (!inputCrossing)
    throw Failure(request.name() + ": the input never crosses its delay threshold");
  double pinCrossing = *inputCrossing;
  double stageInputCrossing = pinCrossing;
  StagePlace place;
  place.inputNet = place.inputNode = request.inputPin;
  place.inputEdge = request.inputEdge;
  place.start = result.window.start;
  place.stop = result.window.stop;
  for (const auto &stage : setup.cell.stagesOnPath(request.inputPin, request.inputEdge)) {
    StageResult stageResult;
    stageResult.node = stage.extractedName == request.outputPin ? request.outputPin
                                                                  : stageNode(circuit, stage.extractedName);
    Waveform waveform = run.voltage(stageResult.node);
    Edge edge = waveform.at(result.window.stop) > waveform.at(result.window.start) ? Edge::Rise : Edge::Fall;
    stageResult.fit = fitStage(waveform, edge, setup.edgeThresholds(edge), 0.0, rails.at(stage.rail));
    stageResult.inputCrossing = stageInputCrossing;
    stageResult.inputEdge = place.inputEdge;
    stageInputCrossing = stageResult.fit.delayCrossing;

    // measure the stage's energy, when asked
    place.outputNet = stage.extractedName;
    place.outputNode = stageResult.node;
    place.rail = rails.at(stage.rail);
    if (request.stageEnergy && drivesBothPolarities(circuit, place))
      stageResult.energy = stageEnergy(circuit, run, place);
    else if (request.stageEnergy)
      stageResult.energyNote = "its input " + place.inputNet + " does not drive an NMOS and a PMOS, so the paper's"
                               " short-circuit window does not apply";
    place.inputNet = stage.extractedName;
    place.inputNode = stageResult.node;
    place.inputEdge = edge;
    result.stages.push_back(stageResult);
  }
  if (result.stages.empty() || result.stages.back().node != request.outputPin)
    throw Failure(request.name() + ": the last stage on the path is not the output");

  // take the output stage's td and 1/P
  result.figures = pointFigures(result.stages.back().fit, pinCrossing);
  result.cpuSeconds = cpuNow() - begin;
  return result;
}

}  // namespace

PointResult runPointIn(const CellSetup &setup, const DeviceLibrary &devices, const PointRequest &request,
                       const PointWindow &window)
{
  bool settled = true;
  PointResult result = runWindow(setup, devices, request, window, settled);
  if (!settled)
    throw Failure(request.name() + ": the output has not settled by the end of the window");
  return result;
}

PointResult runPoint(const CellSetup &setup, const DeviceLibrary &devices, const PointRequest &request)
{
  double spent = 0.0;
  for (int attempt = 0; attempt < windowAttempts; ++attempt) {
    bool settled = true;
    PointResult result = runWindow(setup, devices, request, pointWindow(setup, request, attempt), settled);
    spent += result.cpuSeconds;
    if (settled) {
      result.cpuSeconds = spent;
      return result;
    }
  }
  throw Failure(request.name() + ": the output has not settled within the last window");
}

}  // namespace otpole
