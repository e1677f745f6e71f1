// Cell characterisation

#include "flow/Characterise.hh"

#include "arcs/BooleanFunction.hh"
#include "arcs/InputStates.hh"
#include "common/Failure.hh"
#include "common/Text.hh"
#include "liberty/LefArea.hh"
#include "liberty/LibertyWriter.hh"
#include "measure/DeckTemplate.hh"
#include "measure/LevelShifterDecks.hh"
#include "flow/Switching.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/OperatingPoint.hh"
#include "tables/DeviceTables.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <iterator>
#include <optional>

namespace otpole {

namespace {

// The kit grids carry slews and loads in their own order; the flow keeps slews on the first axis.
void gridOf(const CellSetup &setup, const Arc &arc, Edge outputEdge, std::vector<double> &slews,
            std::vector<double> &loads)
{
  const KitTable &table = setup.grid(arc.relatedPin, outputEdge);
  slews = table.slews;
  loads = table.loads;
  if (slews.size() < 3 || loads.size() < 3)
    throw Failure(setup.cell.fullName() + ": the kit grid of " + arc.name() + " has fewer than 3 points an axis");
}

// The middle of a grid's index, where pair delays and the full-swing charge are taken.
std::size_t middle(const std::vector<double> &index)
{
  return index.size() / 2;
}

// The side state of an input pin under which the output holds still, if there is one.
std::optional<InputVector> quietSideStates(const CellSetup &setup, const std::string &pin)
{
  BooleanFunction function = outputFunction(setup.cell);
  for (const auto &vector : allInputVectors(setup.cell.inputPins())) {
    InputVector rise = vector, fall = vector;
    rise[pin] = Level::High;
    fall[pin] = Level::Low;
    if (function.evaluate(rise) == function.evaluate(fall)) {
      InputVector side = vector;
      side.erase(pin);
      return side;
    }
  }
  return std::nullopt;
}

// The leakage key of a vector in the isolation leakage deck.
std::string leakageSuffix(const CellSetup &setup, const InputVector &vector)
{
  std::string data = isHigh(vector.at(setup.dataPin().name)) ? "1" : "0";
  if (setup.cell.kind == CellKind::LevelShifter)
    return "data" + data;
  std::string enable = isHigh(vector.at(setup.enablePin().name)) ? "1" : "0";
  return "data" + data + "_enable" + enable;
}

double stateLeakage(const CellSetup &setup, const LeakageResult &leakage, const InputVector &vector,
                    const std::string &rail)
{
  std::string when = whenCondition(setup.cell.inputPins(), vector);
  auto state = leakage.power.find(when);
  if (state == leakage.power.end())
    throw Failure(setup.cell.fullName() + ": no leakage measured for " + when);
  auto found = state->second.find(rail);
  return found == state->second.end() ? 0.0 : found->second;
}

LookupTable tableOf(const std::vector<double> &slews, const std::vector<double> &loads,
                    const std::vector<std::vector<double>> &values)
{
  LookupTable table;
  table.index1 = slews;
  table.index2 = loads;
  table.values = values;
  table.check();
  return table;
}

// The cell's rails held above ground, whose sources deliver energy.
std::vector<std::string> poweredRails(const CellSetup &setup)
{
  std::vector<std::string> rails;
  for (const auto &rail : setup.cell.rails)
    if (setup.railVoltage(rail.name) != 0.0)
      rails.push_back(rail.name);
  if (rails.empty())
    throw Failure(setup.cell.fullName() + ": no rail is above ground");
  return rails;
}

LibertyPgType libertyPgType(PgType type)
{
  switch (type) {
  case PgType::PrimaryPower:
    return LibertyPgType::PrimaryPower;
  case PgType::PrimaryGround:
    return LibertyPgType::PrimaryGround;
  case PgType::BackupPower:
    return LibertyPgType::BackupPower;
  case PgType::Nwell:
    return LibertyPgType::Nwell;
  case PgType::Pwell:
    return LibertyPgType::Pwell;
  }
  throw Failure("unknown pg_type");
}

}  // namespace

void checkFunction(const CellSetup &setup, const DeviceLibrary &devices, std::ostream &log)
{
  double vpwr = setup.deck.vpwr;
  const std::string &data = setup.dataPin().name;
  bool shifter = setup.cell.kind == CellKind::LevelShifter;

  // solve the DC state of every vector
  for (const auto &row : truthTable(setup.cell)) {
    bool dataHigh = isHigh(row.inputs.at(data));
    std::map<std::string, std::string> values;
    if (shifter) {
      values = levelShifterFunctionValues(setup.deck, data, dataHigh);
    } else {
      const std::string &enable = setup.enablePin().name;
      values = isolationFunctionValues(setup.deck, data, enable, dataHigh, isHigh(row.inputs.at(enable)));
    }
    Deck deck = parseDeckText(fillTemplate(setup.functionTemplate, values), "function", ".");
    Circuit circuit = buildCircuit(deck, devices);
    OperatingPoint point = solveOperatingPoint(circuit);
    double out = point.voltage(setup.cell.outputPin().name);
    double expected = isHigh(row.output) ? vpwr : 0.0;
    std::string vector = whenCondition(setup.cell.inputPins(), row.inputs);
    log << "  function: " << vector << " gives X at " << std::fixed << std::setprecision(4) << out
        << " V, expected " << levelName(row.output) << std::defaultfloat << "\n";
    if (std::fabs(out - expected) > 0.1 * vpwr)
      throw Failure(setup.cell.fullName() + ": the DC state of " + vector + " holds X at " + std::to_string(out)
                    + " V, not " + levelName(row.output));
  }

  // show every output edge from the opposite state
  // A DC state shows only that a latch can hold a state, not that it can reach it.
  for (const auto &edge : functionEdges(setup.cell)) {
    InputVector side = edge.before;
    side.erase(edge.pin);
    const KitTable &grid = setup.grid(edge.pin, edge.output);
    double slew = grid.slews[middle(grid.slews)];
    EdgeSwitch shown = switchEdge(setup, devices, edge.pin, side, edge.input, edge.output, slew, grid.loads.front());
    if (!shown.crossed)
      throw Failure(setup.cell.fullName() + ": " + edge.pin + " " + edgeName(edge.input) + " from the opposite state at "
                    + std::to_string(slew * 1e9) + " ns does not switch X within 2 ns: " + shown.seen());
    log << "  function: " << edge.pin << " " << edgeName(edge.input) << " from the opposite state, " << shown.seen()
        << "\n";
  }
}

LeakageResult measureLeakage(const CellSetup &setup, const std::string &runFolder, std::ostream &log)
{
  LeakageResult result;
  std::filesystem::create_directories(runFolder);
  const std::string &data = setup.dataPin().name;

  // run every state in one ngspice process
  std::map<std::string, std::string> values;
  if (setup.cell.kind == CellKind::LevelShifter)
    values = levelShifterLeakageValues(setup.deck, data);
  else
    values = isolationLeakageValues(setup.deck, data, setup.enablePin().name);
  std::string text = fillTemplate(setup.leakageTemplate, values);
  std::ofstream(runFolder + "/leakage.sp") << text;
  SpiceRun run = runSpice(runFolder, "leakage.sp");
  SpiceResults figures = parseSpiceOutput(run.logText);
  result.cpuSeconds = run.cpuSeconds;

  // file each state and rail
  for (const auto &state : leakageStates(setup.cell)) {
    std::string suffix = leakageSuffix(setup, state.inputs);
    for (const auto &[rail, source] : railSources(setup)) {
      std::string name = "leakage_" + lowerCase(rail) + "_" + suffix;
      if (!figures.contains(name)) {
        if (setup.railVoltage(rail) != 0.0)
          throw Failure(setup.cell.fullName() + ": the leakage run gave no " + name + " for the powered rail " + rail);
        continue;
      }
      result.power[state.when][rail] = figures.value(name);
      log << "  leakage: " << state.when << " on " << rail << " " << figures.value(name) * 1e12 << " pW\n";
    }
    if (result.power[state.when].empty())
      throw Failure(setup.cell.fullName() + ": the leakage run gave nothing for " + state.when);
  }
  return result;
}

ArcEdgeResult characteriseArcEdge(const CellSetup &setup, const DeviceLibrary &devices, const Arc &arc,
                                  const EdgePair &edges, std::ostream &log)
{
  ArcEdgeResult result;
  result.arc = arc;
  result.edges = edges;
  gridOf(setup, arc, edges.output, result.slews, result.loads);

  // simulate every grid point
  ArcGrid grid;
  grid.slews = result.slews;
  grid.loads = result.loads;
  for (double slew : result.slews) {
    std::vector<PointResult> row;
    std::vector<PointFigures> figures;
    for (double load : result.loads) {
      PointRequest request = arcPointRequest(arc, edges, slew, load);
      request.stageEnergy = slew == result.slews[middle(result.slews)] && load == result.loads[middle(result.loads)];
      row.push_back(runPoint(setup, devices, request));
      figures.push_back(row.back().figures);
    }
    result.points.push_back(row);
    grid.points.push_back(figures);
  }
  log << "  " << arc.name() << " " << edgeName(edges.output) << ": " << result.slews.size() * result.loads.size()
      << " points simulated\n";

  // refine the grid by the closed form
  RefinementSettings settings;
  settings.outputEdge = edges.output;
  settings.thresholds = setup.edgeThresholds(edges.output);
  settings.slewDerate = setup.header.slewDerate;
  result.refined = refineArc(grid, settings);
  result.grid = grid;
  result.settings = settings;
  for (const auto &added : result.refined.added)
    log << "  " << arc.name() << " " << edgeName(edges.output) << ": added " << axisName(added.axis) << " "
        << added.value << " (pass " << added.pass << ", bound ratio " << added.cause.boundRatio() << ")\n";
  return result;
}

double sizeReferenceDriver(double targetTime, double resistance, const std::function<double(double)> &edgeTime)
{
  double lastResistance = 0.0, lastTime = 0.0;
  double fast = 0.0, fastTime = 0.0;  // the largest resistance whose edge came short
  double slow = 0.0, slowTime = 0.0;  // the smallest resistance whose edge came long
  int lastSide = 0, sameSide = 0;     // the side of the target of the last run, and its repeats
  for (int run = 0; run < referenceDriverRuns; ++run) {
    double time = edgeTime(resistance);
    if (!(time > 0.0) || !std::isfinite(time))
      throw Failure("the reference driver of " + std::to_string(resistance) + " ohm gave no edge");
    if (std::fabs(time / targetTime - 1.0) <= referenceSlewTolerance)
      return resistance;

    // keep the tightest bracket of the target
    int side = time < targetTime ? -1 : 1;
    sameSide = side == lastSide ? sameSide + 1 : 0;
    lastSide = side;
    if (time < targetTime && (fast == 0.0 || resistance > fast)) {
      fast = resistance;
      fastTime = time;
    }
    if (time > targetTime && (slow == 0.0 || resistance < slow)) {
      slow = resistance;
      slowTime = time;
    }

    // follow the slope of log slew over log resistance from the last two runs
    // An edge that grows faster than the resistance makes scaling by the miss alone swing about the
    // target.
    double slope = 1.0;
    if (lastResistance > 0.0 && time != lastTime && resistance != lastResistance)
      slope = std::log(time / lastTime) / std::log(resistance / lastResistance);
    if (!(slope > 0.25 && slope < 4.0))
      slope = 1.0;
    lastResistance = resistance;
    lastTime = time;
    double next = resistance * std::pow(targetTime / time, 1.0 / slope);

    // step along the secant of the bracket once the target is bracketed, and halve the bracket in
    // log resistance after two runs in a row on one side
    // Where the edge steepens sharply over a narrow range of resistance, the slope of the last two
    // runs steps back and forth across the target, and the secant alone creeps from one side.
    if (fast > 0.0 && slow > 0.0) {
      double share = std::log(targetTime / fastTime) / std::log(slowTime / fastTime);
      next = sameSide > 0 ? std::sqrt(fast * slow) : fast * std::pow(slow / fast, share);
    }
    resistance = next;
  }
  throw Failure(std::to_string(referenceDriverRuns) + " runs of the reference driver did not bring the edge"
                + " within 1% of " + std::to_string(targetTime * 1e9) + " ns");
}

PinEdgeCapacitance referenceDriverEdge(const CellSetup &setup, const DeviceLibrary &devices, const Arc &arc,
                                       const EdgePair &edges, double slew, double load, double fullSwing,
                                       double swing)
{
  Edge edge = edges.input;
  std::string name = arc.relatedPin + " " + edgeName(edge);
  PinEdgeCapacitance found;
  found.targetSlew = slew;
  found.fullSwing = fullSwing;
  found.swing = swing;

  // start from the resistance that would give a plain capacitor of the full swing the slew
  double target = slew * setup.thresholds.slewDerate;
  double constants = rcSlewTimeConstants(setup.thresholds.slewLower(edge), setup.thresholds.slewUpper(edge), edge);
  if (!(fullSwing > 0.0) || !(target > 0.0))
    throw Failure("capacitance of " + name + ": the full-swing capacitance or the slew is not positive");

  // scale the resistance until a capacitor of the measured figure would span the slew with it
  // The pin's own edge cannot be the measure, since a falling pin's Miller plateau near a slew
  // threshold makes it jump by a quarter over 0.1% of R, while the delay to the input threshold
  // stays smooth.
  PointResult point;
  PointRequest request = arcPointRequest(arc, edges, slew, load);
  double threshold = setup.thresholds.input(edge);
  auto run = [&](double resistance) {
    request.driverResistance = resistance;
    point = runPoint(setup, devices, request);
    return resistance * referenceDriverCapacitance(point.driverDelay, resistance, threshold, edge) * constants;
  };
  try {
    found.resistance = sizeReferenceDriver(target, target / (constants * fullSwing), run);
  } catch (const Failure &failure) {
    throw Failure("capacitance of " + name + " of " + setup.cell.fullName() + ": " + failure.what());
  }

  // take the lumped capacitance of the last run
  found.capacitance = referenceDriverCapacitance(point.driverDelay, found.resistance, threshold, edge);
  found.pinSlew = point.pinSlewTime / setup.thresholds.slewDerate;
  found.driverDelay = point.driverDelay;
  found.request = request;
  found.window = point.window;
  return found;
}

CellResult characteriseCell(const CellSetup &setup, const DeviceLibrary &devices, const std::string &runFolder,
                            std::ostream &log)
{
  CellResult result;
  result.cell = setup.cell.fullName();

  // check the function first
  log << setup.cell.fullName() << " at " << setup.corner.name << "\n";
  checkFunction(setup, devices, log);

  // prove a level shifter's voltage ranges
  if (setup.cell.kind == CellKind::LevelShifter) {
    result.ranges = proveShifterRanges(setup, devices);
    writeRangeProof(*result.ranges, log);
    if (!result.ranges->proven)
      throw Failure(setup.cell.fullName() + ": no voltage range is proven: " + result.ranges->reason);
  }

  // measure leakage in ngspice
  result.leakage = measureLeakage(setup, runFolder, log);

  // simulate and refine every arc and edge
  for (const auto &arc : setup.arcs) {
    std::size_t first = result.arcEdges.size();
    std::vector<double> slews, loads;
    for (const auto &edges : arc.edges) {
      result.arcEdges.push_back(characteriseArcEdge(setup, devices, arc, edges, log));
      for (const auto &row : result.arcEdges.back().points)
        for (const auto &point : row) {
          result.solverRuns++;
          result.solverCpuSeconds += point.cpuSeconds;
        }

      // gather the union of the edges' indices
      const LookupTable &table = result.arcEdges.back().refined.delay;
      std::vector<double> mergedSlews, mergedLoads;
      std::set_union(slews.begin(), slews.end(), table.index1.begin(), table.index1.end(),
                     std::back_inserter(mergedSlews));
      std::set_union(loads.begin(), loads.end(), table.index2.begin(), table.index2.end(),
                     std::back_inserter(mergedLoads));
      slews = mergedSlews;
      loads = mergedLoads;
    }

    // give both edges of the arc one index, filled from each edge's own closed form
    for (std::size_t k = first; k < result.arcEdges.size(); ++k) {
      ArcEdgeResult &arcEdge = result.arcEdges[k];
      std::size_t before = arcEdge.refined.added.size();
      extendArc(arcEdge.grid, arcEdge.settings, arcEdge.refined, slews, loads);
      for (std::size_t a = before; a < arcEdge.refined.added.size(); ++a)
        log << "  " << arc.name() << " " << edgeName(arcEdge.edges.output) << ": added "
            << axisName(arcEdge.refined.added[a].axis) << " " << arcEdge.refined.added[a].value
            << " to match the other edge\n";
    }
  }

  // size a reference driver for each pin edge to a share of the pin's max_transition
  // A rising pin takes more of its Miller charge before the threshold as its edge slows, so a
  // driver of a few pins sees less than the figure and a driver near max_capacitance sees more.
  for (const auto &arcEdge : result.arcEdges) {
    const PointResult &point = arcEdge.points[middle(arcEdge.slews)].front();
    PinCapacitance &pin = result.capacitance[arcEdge.arc.relatedPin];
    PinEdgeCapacitance &edge = arcEdge.edges.input == Edge::Rise ? pin.rise : pin.fall;
    if (edge.capacitance != 0.0)
      continue;
    double swing = setup.railVoltage(setup.cell.pin(arcEdge.arc.relatedPin).relatedPower);
    double fullSwing = inputCapacitance(point.inputCharge, swing, arcEdge.edges.input);
    double targetEdge = referenceEdgeShare * setup.header.inputMaxTransition(arcEdge.slews.back());
    edge = referenceDriverEdge(setup, devices, arcEdge.arc, arcEdge.edges, targetEdge, point.request.load, fullSwing,
                               swing);
    log << "  capacitance of " << arcEdge.arc.relatedPin << " " << edgeName(arcEdge.edges.input) << ": "
        << edge.capacitance * 1e15 << " fF by a reference driver of " << edge.resistance << " ohm, pin slew "
        << edge.pinSlew * 1e9 << " ns, full-swing charge " << edge.fullSwing * 1e15 << " fF\n";
  }

  // measure input power with the output held
  // A pin that the output follows in every state has no such power, and its arcs carry its energy.
  for (const auto &pin : setup.cell.inputPins()) {
    std::optional<InputVector> quiet = quietSideStates(setup, pin);
    if (!quiet) {
      log << "  input power: X follows " << pin << " in every state, so its energy stays in the arcs\n";
      continue;
    }
    InputVector side = *quiet;
    InputPower power;
    const KitTable &grid = setup.grid(pin, Edge::Rise);
    power.slews = grid.slews;
    for (double slew : power.slews)
      for (Edge edge : {Edge::Rise, Edge::Fall}) {
        PointRequest request;
        request.inputPin = pin;
        request.outputPin = setup.cell.outputPin().name;
        request.sideStates = side;
        request.inputEdge = edge;
        request.outputEdge = edge;
        request.outputSwitches = false;
        request.oppositeEdgeFirst = true;
        request.slew = slew;
        request.load = grid.loads.front();
        PointResult point = runPoint(setup, devices, request);
        result.solverRuns++;
        result.solverCpuSeconds += point.cpuSeconds;

        // take each powered rail's energy less its leakage
        InputVector before = side, after = side;
        before[pin] = edge == Edge::Rise ? Level::Low : Level::High;
        after[pin] = opposite(before[pin]);
        for (const auto &rail : poweredRails(setup)) {
          double leakage = 0.5 * (stateLeakage(setup, result.leakage, before, rail)
                                  + stateLeakage(setup, result.leakage, after, rail));
          double energy = lessLeakage(point.suppliedEnergy.at(rail), point.window.start, point.window.stop, leakage);
          (edge == Edge::Rise ? power.rise : power.fall)[rail].push_back(energy);
        }
      }
    result.inputPower[pin] = power;
  }

  // take pair delays at the grid's middle point
  for (const auto &arc : setup.arcs) {
    std::vector<const ArcEdgeResult *> runs;
    for (const auto &arcEdge : result.arcEdges)
      if (arcEdge.arc.relatedPin == arc.relatedPin)
        runs.push_back(&arcEdge);
    if (runs.size() != 2)
      continue;
    const PointResult *rising = nullptr, *falling = nullptr;
    for (const auto *run : runs) {
      const PointResult &point = run->points[middle(run->slews)][middle(run->loads)];
      (run->edges.input == Edge::Rise ? rising : falling) = &point;
    }
    if (!rising || !falling || rising->stages.size() != falling->stages.size())
      continue;

    // pair stages only along one path
    // A level shifter's latch is set through one net and reset through another, so its two
    // edges pass through different stages and the paper's pairs do not exist.
    bool samePath = true;
    for (std::size_t s = 0; s < rising->stages.size(); ++s)
      samePath = samePath && rising->stages[s].node == falling->stages[s].node;
    if (!samePath) {
      log << "  " << arc.name() << ": no pair delays, since the rising and falling input take different stages\n";
      continue;
    }
    // file each stage's crossings by the edge at its own input
    std::vector<StageCrossings> stages(rising->stages.size());
    for (const PointResult *point : {rising, falling}) {
      Edge stageInput = point->request.inputEdge;
      for (std::size_t s = 0; s < point->stages.size(); ++s) {
        const StageResult &stage = point->stages[s];
        CrossingPair pair{stage.inputCrossing, stage.fit.delayCrossing};
        (stageInput == Edge::Rise ? stages[s].risingInput : stages[s].fallingInput) = pair;
        stageInput = stage.fit.edge;
      }
    }
    result.pairDelays[arc.name()] = pairDelays(stages);
  }

  // assemble the Liberty cell
  CellModel &model = result.model;
  model.name = setup.cell.fullName();
  model.area = readLefArea(setup.lef, model.name);
  model.footprint = setup.header.cell(model.name).footprint;
  model.isIsolationCell = setup.cell.kind == CellKind::Isolation;
  if (setup.cell.levelShifter) {
    model.isLevelShifter = true;
    model.levelShifterType = setup.cell.levelShifter->type;
    if (!result.ranges || !result.ranges->proven)
      throw Failure(setup.cell.fullName() + ": no voltage range is proven");
    model.inputVoltageRange = std::make_pair(result.ranges->input.lowMillivolts * 1e-3,
                                             result.ranges->input.highMillivolts * 1e-3);
    model.outputVoltageRange = std::make_pair(result.ranges->output.lowMillivolts * 1e-3,
                                              result.ranges->output.highMillivolts * 1e-3);
  }
  for (const auto &rail : setup.cell.rails) {
    PgPinModel pg;
    pg.name = rail.name;
    pg.voltageName = rail.voltageName;
    pg.type = libertyPgType(rail.type);
    pg.relatedBiasPin = rail.relatedBias;
    model.pgPins.push_back(pg);
  }
  double largestSlew = 0.0, largestLoad = 0.0, largestTransition = 0.0;
  for (const auto &arcEdge : result.arcEdges) {
    largestSlew = std::max(largestSlew, arcEdge.slews.back());
    largestLoad = std::max(largestLoad, arcEdge.loads.back());
    for (const auto &row : arcEdge.refined.transition.values)
      for (double value : row)
        largestTransition = std::max(largestTransition, value);
  }
  for (const auto &pin : setup.cell.pins) {
    PinModel pinModel;
    pinModel.name = pin.name;
    pinModel.relatedPowerPin = pin.relatedPower;
    pinModel.relatedGroundPin = pin.relatedGround;
    pinModel.alwaysOn = pin.alwaysOn;
    if (pin.direction == PinDirection::Input) {
      pinModel.direction = LibertyDirection::Input;
      const PinCapacitance &capacitance = result.capacitance.at(pin.name);
      pinModel.riseCapacitance = capacitance.rise.capacitance;
      pinModel.fallCapacitance = capacitance.fall.capacitance;
      pinModel.capacitance = 0.5 * (capacitance.rise.capacitance + capacitance.fall.capacitance);
      // Limit inputs to default_max_transition, as the kit does.
      pinModel.maxTransition = setup.header.inputMaxTransition(largestSlew);
      bool shifter = setup.cell.kind == CellKind::LevelShifter;
      pinModel.isolationCellEnablePin = !shifter && pin.role == PinRole::Enable;
      pinModel.isolationCellDataPin = !shifter && pin.role == PinRole::Data;
      pinModel.levelShifterDataPin = shifter && pin.role == PinRole::Data;
      if (pinModel.levelShifterDataPin)
        pinModel.inputSignalLevel = setup.cell.rail(pin.relatedPower).voltageName;

      // write one input power group per powered rail, where the pin has input power
      auto measured = result.inputPower.find(pin.name);
      if (measured == result.inputPower.end()) {
        model.pins.push_back(pinModel);
        continue;
      }
      const InputPower &power = measured->second;
      for (const auto &rail : poweredRails(setup)) {
        InputPowerModel powerModel;
        powerModel.relatedPgPin = rail;
        powerModel.risePower = {power.slews, power.rise.at(rail)};
        powerModel.fallPower = {power.slews, power.fall.at(rail)};
        pinModel.inputPower.push_back(powerModel);
      }
    } else {
      pinModel.direction = LibertyDirection::Output;
      pinModel.function = pin.function;
      pinModel.powerDownFunction = pin.powerDownFunction;
      pinModel.maxCapacitance = largestLoad;
      // Limit the output to the largest transition of its tables, as the kit does.
      // Kit outputs carry that value, never default_max_transition. Only the two ss 1.60 V corners
      // differ, since there the kit stops max_capacitance short of the grid's last load.
      pinModel.maxTransition = largestTransition;

      // write one timing group per arc and one power group per arc and powered rail
      for (const auto &arc : setup.arcs) {
        TimingArcModel timing;
        timing.relatedPin = arc.relatedPin;
        timing.sense = arc.sense == TimingSense::PositiveUnate ? LibertySense::PositiveUnate : LibertySense::NegativeUnate;
        for (const auto &arcEdge : result.arcEdges) {
          if (arcEdge.arc.relatedPin != arc.relatedPin)
            continue;
          bool rise = arcEdge.edges.output == Edge::Rise;
          (rise ? timing.cellRise : timing.cellFall) = arcEdge.refined.delay;
          (rise ? timing.riseTransition : timing.fallTransition) = arcEdge.refined.transition;
        }
        pinModel.timing.push_back(timing);

        for (const auto &rail : poweredRails(setup)) {
          OutputPowerModel power;
          power.relatedPin = arc.relatedPin;
          power.relatedPgPin = rail;
          for (const auto &arcEdge : result.arcEdges) {
            if (arcEdge.arc.relatedPin != arc.relatedPin)
              continue;

            // take internal energy at the simulated points
            // Only the output's own rail charges the load, so only its energy loses the load's C V^2.
            std::vector<std::vector<double>> energy;
            for (const auto &row : arcEdge.points) {
              std::vector<double> values;
              for (const auto &point : row) {
                InputVector before = arc.sideStates, after = arc.sideStates;
                before[arc.relatedPin] = arcEdge.edges.input == Edge::Rise ? Level::Low : Level::High;
                after[arc.relatedPin] = opposite(before[arc.relatedPin]);
                double leakage = 0.5 * (stateLeakage(setup, result.leakage, before, rail)
                                        + stateLeakage(setup, result.leakage, after, rail));
                double supplied = lessLeakage(point.suppliedEnergy.at(rail), point.window.start,
                                              point.window.stop, leakage);
                values.push_back(internalEnergy(supplied, point.request.load, setup.railVoltage(rail),
                                                arcEdge.edges.output, rail == pin.relatedPower));
              }
              energy.push_back(values);
            }
            bool rise = arcEdge.edges.output == Edge::Rise;
            (rise ? power.risePower : power.fallPower) = tableOf(arcEdge.slews, arcEdge.loads, energy);
          }
          pinModel.outputPower.push_back(power);
        }
      }
    }
    model.pins.push_back(pinModel);
  }

  // write one leakage total per state
  model.leakage = leakageModels(result.leakage);
  double total = 0.0;
  for (const auto &leakage : model.leakage)
    total += leakage.power;
  model.cellLeakagePower = total / double(model.leakage.size());
  return result;
}

std::vector<LeakageModel> leakageModels(const LeakageResult &leakage)
{
  std::vector<LeakageModel> models;
  for (const auto &[when, rails] : leakage.power) {
    if (rails.empty())
      throw Failure("leakage: no rail was measured in state " + when);

    // sum every rail's source
    LeakageModel model;
    model.when = when;
    for (const auto &[rail, power] : rails) {
      if (!std::isfinite(power))
        throw Failure("leakage: the " + rail + " figure of state " + when + " is not finite");
      model.power += power;
    }
    models.push_back(model);
  }
  if (models.empty())
    throw Failure("leakage: no state was measured");
  return models;
}

LibraryModel libraryModel(const CellSetup &setup, const std::vector<CellModel> &cells)
{
  LibraryModel library;
  library.name = "otpole_" + setup.corner.name;
  library.header = setup.header;
  library.conditions.name = setup.corner.name;
  library.conditions.process = 1.0;
  library.conditions.temperature = setup.corner.temperature;
  library.conditions.voltage = setup.corner.railVoltage("VPWR");
  for (const auto &[name, voltage] : setup.corner.rails)
    library.rails.push_back({name, voltage});
  library.cells = cells;
  return library;
}

void writeStageEnergies(const PointResult &point, std::ostream &out)
{
  for (std::size_t s = 0; s < point.stages.size(); ++s) {
    const StageResult &stage = point.stages[s];
    if (!stage.energy && !stage.energyNote.empty()) {
      out << "  stage " << s + 1 << " (" << stage.node << ", input " << edgeName(stage.inputEdge)
          << "): no short-circuit figure, since " << stage.energyNote << "\n";
      continue;
    }
    if (!stage.energy)
      throw Failure(point.request.name() + ": stage " + std::to_string(s + 1) + " has no energy figures");
    const StageEnergy &energy = *stage.energy;
    out << "  stage " << s + 1 << " (" << stage.node << ", input " << edgeName(stage.inputEdge) << "): Vtn "
        << std::fixed << std::setprecision(3) << energy.vtn << " V, |Vtp| " << energy.vtp << " V, "
        << windowText(energy.window, energy.rail, energy.vtn, energy.vtp) << "\n";
    out << "    short-circuit " << std::setprecision(4) << energy.shortCircuit.total() * 1e15 << " fJ (linear "
        << energy.shortCircuit.linear * 1e15 << ", saturated " << energy.shortCircuit.saturated * 1e15
        << "), C VDD^2 " << energy.capacitiveEnergy * 1e15 << " fJ (C " << energy.switchedCapacitance * 1e15
        << " fF), supply " << energy.supplyEnergy * 1e15 << " fJ, ";

    // give the share only of a supply that delivered energy
    if (energy.supplyEnergy > 0.0)
      out << "short-circuit share of supply " << std::setprecision(1)
          << 100.0 * energy.shortCircuit.total() / energy.supplyEnergy << "%";
    else
      out << "no share, since the supply energy is not positive";
    out << std::defaultfloat << std::setprecision(6) << "\n";
  }
}

void writeCellReport(const CellResult &result, std::ostream &out)
{
  out << "# " << result.cell << "\n\n";
  out << "solver runs " << result.solverRuns << ", solver CPU " << result.solverCpuSeconds << " s, leakage ngspice CPU "
      << result.leakage.cpuSeconds << " s\n\n";
  for (const auto &arcEdge : result.arcEdges) {
    out << arcEdge.arc.name() << " output " << edgeName(arcEdge.edges.output) << ", " << arcEdge.slews.size() << " by "
        << arcEdge.loads.size() << " simulated, " << arcEdge.refined.added.size() << " index points added\n";
    for (const auto &added : arcEdge.refined.added) {
      out << "  added " << axisName(added.axis) << " " << added.value;
      if (added.fromOtherEdge)
        out << " to match the other edge\n";
      else
        out << " in pass " << added.pass << ", bound ratio " << added.cause.boundRatio() << "\n";
    }
    out << "  worst midpoint bound ratio in the last pass " << arcEdge.refined.worst.boundRatio() << "\n";
    out << "  delay (ps), slews down, loads across\n";
    for (const auto &row : arcEdge.points) {
      out << "   ";
      for (const auto &point : row)
        out << " " << std::fixed << std::setprecision(2) << point.delay * 1e12;
      out << std::defaultfloat << std::setprecision(6) << "\n";
    }
    double worstShape = 0.0;
    for (const auto &row : arcEdge.points)
      for (const auto &point : row)
        worstShape = std::max(worstShape, point.stages.back().fit.residualWorst);
    out << "  worst exponential residual of the output stage " << worstShape << " of the swing\n";
  }
  for (const auto &arcEdge : result.arcEdges) {
    const PointResult &point = arcEdge.points[middle(arcEdge.slews)][middle(arcEdge.loads)];
    out << "stage energy of " << arcEdge.arc.name() << " output " << edgeName(arcEdge.edges.output) << " at slew "
        << point.request.slew * 1e9 << " ns and load " << point.request.load * 1e15 << " fF\n";
    writeStageEnergies(point, out);
  }
  for (const auto &[arc, delays] : result.pairDelays) {
    out << "pair delays of " << arc << " at the grid's middle point:";
    for (std::size_t s = 0; s < delays.stages.size(); ++s)
      out << " stage " << s + 1 << " rise " << delays.stages[s].rise * 1e12 << " ps fall " << delays.stages[s].fall * 1e12
          << " ps average " << delays.stages[s].average * 1e12 << " ps;";
    out << " total " << delays.total * 1e12 << " ps\n";
  }
  // give each pin edge's capacitance beside its full-swing charge and the switching energy left out
  for (const auto &[pin, capacitance] : result.capacitance)
    for (const PinEdgeCapacitance *edge : {&capacitance.rise, &capacitance.fall}) {
      double square = edge->swing * edge->swing;
      out << "capacitance of " << pin << " " << edgeName(edge->request.inputEdge) << ": " << edge->capacitance * 1e15
          << " fF written, from a reference driver of " << edge->resistance << " ohm with which a capacitor of it spans "
          << edge->targetSlew * 1e9 << " ns and the pin's own edge " << edge->pinSlew * 1e9
          << " ns; the whole swing's charge gives "
          << edge->fullSwing * 1e15 << " fF, so C V^2 at " << edge->swing << " V is " << edge->capacitance * square * 1e15
          << " fJ written against " << edge->fullSwing * square * 1e15 << " fJ\n";
    }

  // give input power by rail at the middle slew
  for (const auto &[pin, power] : result.inputPower) {
    std::size_t k = middle(power.slews);
    out << "input power of " << pin << " at slew " << power.slews[k] * 1e9 << " ns, each edge after the opposite one:";
    for (const auto &[rail, values] : power.rise)
      out << " " << rail << " rise " << values[k] * 1e15 << " fJ fall " << power.fall.at(rail)[k] * 1e15 << " fJ;";
    out << "\n";
  }

  // give a level shifter's range proof
  if (result.ranges)
    writeRangeProof(*result.ranges, out);

  // give leakage by rail and its total
  for (const auto &[when, rails] : result.leakage.power) {
    double total = 0.0;
    out << "leakage in " << when << ":";
    for (const auto &[rail, power] : rails) {
      out << " " << rail << " " << power * 1e12 << " pW,";
      total += power;
    }
    out << " total " << total * 1e12 << " pW\n";
  }
}

}  // namespace otpole
