// Validation against ngspice

#include "flow/Validate.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"
#include "flow/HandCheck.hh"
#include "flow/Switching.hh"
#include "pole/ClosedForm.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

namespace otpole {

namespace {

std::string pointLabel(const ArcEdgeResult &arcEdge, double slew, double load)
{
  std::ostringstream text;
  text << arcEdge.arc.name() << " " << edgeName(arcEdge.edges.output) << " at " << slew * 1e9 << " ns, "
       << load * 1e15 << " fF";
  return text.str();
}

// One batch: the points of one arc and edge, run together in one ngspice process.
struct Batch
{
  const ArcEdgeResult *arcEdge = nullptr;
  std::vector<PointRequest> requests;
  std::vector<bool> isCentre;
  std::vector<bool> isAdded;
  std::vector<std::pair<std::size_t, std::size_t>> cells;  // grid point, centre by lower index, or table entry
  std::vector<PointWindow> windows;
  std::string folder;
  std::vector<std::pair<std::string, SpiceResults>> results;
};

// The energy that ngspice measured on a rail. The level-shifter deck measures each rail's charge,
// which takes the volts of the source that the deck ties to that rail, and the isolation deck
// measures energy.
double spiceRailEnergy(const CellSetup &setup, const SpiceResults &spice, const std::map<std::string, double> &rails,
                       const std::string &rail, const std::string &source)
{
  if (setup.cell.kind != CellKind::LevelShifter)
    return spice.value("energy_" + source.substr(1));
  return spice.value("charge_" + source.substr(1)) * rails.at(rail);
}

// Run every range pair's edges in ngspice and with the solver, on the same filled decks.
void validateRanges(const CellSetup &setup, const DeviceLibrary &devices, const RangeProof &proof,
                    const std::string &runFolder, int workers, ValidationFigures &figures, std::ostream &log)
{
  struct RangeRun
  {
    CellSetup setup;
    PointRequest request;
    std::string label;
  };
  figures.rangesJudged = true;
  const std::string &pin = setup.dataPin().name;

  // write one deck for each pair and edge
  std::vector<RangeRun> runs;
  std::vector<SpiceJob> jobs;
  for (const RailPair &pair : rangeCheckPairs(proof))
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      RangeRun run{withShifterRails(setup, pair.inputMillivolts * 1e-3, pair.outputMillivolts * 1e-3), {}, ""};
      const KitTable &grid = run.setup.grid(pin, edge);
      run.request = switchRequest(run.setup, pin, {}, edge, edge, grid.slews[grid.slews.size() / 2], rangeLoad);
      std::ostringstream label;
      label << std::fixed << std::setprecision(2) << pair.inputMillivolts * 1e-3 << " V in, "
            << pair.outputMillivolts * 1e-3 << " V out, " << edgeName(edge);
      run.label = label.str();
      std::string folder = runFolder + "/ranges/in" + std::to_string(pair.inputMillivolts) + "_out"
                         + std::to_string(pair.outputMillivolts) + "_" + edgeName(edge);
      std::filesystem::create_directories(folder);
      std::ofstream(folder + "/switch.sp") << pointDeck(run.setup, run.request, switchWindow(run.setup, run.request));
      jobs.push_back({folder, "switch.sp", {"delay", "slew_time"}});
      runs.push_back(run);
    }
  log << "  validate: " << jobs.size() << " range runs in ngspice on " << workers << " workers\n";
  std::vector<SpiceRun> spiceRuns = runSpiceJobs(jobs, std::max(1, workers));

  // compare each verdict, and the delays where both switch
  for (std::size_t k = 0; k < runs.size(); ++k) {
    const RangeRun &run = runs[k];
    std::set<std::string> failed;
    SpiceResults spice = parseSpiceOutput(spiceRuns[k].logText, {"delay", "slew_time"}, failed);
    figures.rangeSpiceCpuSeconds += spiceRuns[k].cpuSeconds;
    RangeVerdict verdict;
    verdict.label = run.label;
    verdict.spiceSwitches = !failed.count("delay") && spice.value("delay") <= switchingLimit;
    EdgeSwitch solver = switchEdge(run.setup, devices, pin, {}, run.request.inputEdge, run.request.outputEdge,
                                   run.request.slew, run.request.load);
    verdict.solverSwitches = solver.crossed;
    verdict.solverSeen = solver.seen();
    figures.rangeVerdicts.push_back(verdict);
    if (verdict.solverSwitches && verdict.spiceSwitches)
      figures.rangeDelays.push_back(compare(run.label + " delay", solver.delay, spice.value("delay"), timingBound));
  }
}

// Run every pin edge's reference-driver deck in ngspice and compare the capacitance it gives.
void validateCapacitance(const CellSetup &setup, const CellResult &result, const std::string &runFolder, int workers,
                         ValidationFigures &figures, std::ostream &log)
{
  // write one deck for each pin and edge
  std::vector<SpiceJob> jobs;
  for (const auto &[pin, capacitance] : result.capacitance)
    for (const PinEdgeCapacitance *edge : {&capacitance.rise, &capacitance.fall}) {
      if (!(edge->resistance > 0.0))
        throw Failure("validate: " + pin + " has no reference driver on a " + edgeName(edge->request.inputEdge));
      std::string folder = runFolder + "/capacitance/" + pin + "_" + edgeName(edge->request.inputEdge);
      std::filesystem::create_directories(folder);
      std::ofstream(folder + "/pin.sp") << pointDeck(setup, edge->request, edge->window);
      jobs.push_back({folder, "pin.sp", {}});
    }
  log << "  validate: " << jobs.size() << " reference-driver runs in ngspice on " << workers << " workers\n";
  std::vector<SpiceRun> runs = runSpiceJobs(jobs, std::max(1, workers));

  // take the capacitance from ngspice's delay of the same driver
  std::size_t k = 0;
  for (const auto &[pin, capacitance] : result.capacitance) {
    double reference[2] = {0.0, 0.0};
    for (int e = 0; e < 2; ++e) {
      const PinEdgeCapacitance &edge = e == 0 ? capacitance.rise : capacitance.fall;
      SpiceResults spice = parseSpiceOutput(runs[k++].logText);
      Edge inputEdge = edge.request.inputEdge;
      reference[e] = referenceDriverCapacitance(spice.value("driver_delay"), edge.resistance,
                                                setup.thresholds.input(inputEdge), inputEdge);
      log << "    " << pin << " " << edgeName(inputEdge) << ": ngspice full-swing charge "
          << inputCapacitance(spice.value("charge_in"), setup.railVoltage(setup.cell.pin(pin).relatedPower), inputEdge)
                 * 1e15
          << " fF\n";
    }

    // compare what the Liberty model of the cell carries for the pin
    const PinModel *model = nullptr;
    for (const PinModel &candidate : result.model.pins)
      if (candidate.name == pin)
        model = &candidate;
    if (!model || !model->riseCapacitance || !model->fallCapacitance)
      throw Failure("validate: the Liberty model of " + result.cell + " has no rise and fall capacitance on " + pin);
    PinCapacitance written;
    written.rise.capacitance = *model->riseCapacitance;
    written.fall.capacitance = *model->fallCapacitance;
    for (const Comparison &comparison : capacitanceComparisons(pin, written, reference[0], reference[1]))
      figures.capacitance.push_back(comparison);
  }
}

}  // namespace

std::vector<Comparison> capacitanceComparisons(const std::string &pin, const PinCapacitance &written,
                                               double referenceRise, double referenceFall)
{
  return {compare(pin + " rise_capacitance", written.rise.capacitance, referenceRise, capacitanceBound),
          compare(pin + " fall_capacitance", written.fall.capacitance, referenceFall, capacitanceBound)};
}

std::vector<RailPair> rangeCheckPairs(const RangeProof &proof)
{
  if (!proof.proven)
    throw Failure("validate: the ranges are not proven, so no pair is checked");

  // take the four ends together, then each end's first failing pair
  const MillivoltRange &in = proof.input, &out = proof.output;
  std::vector<RailPair> pairs{{in.lowMillivolts, out.highMillivolts},
                              {in.highMillivolts, out.lowMillivolts},
                              {in.lowMillivolts, out.lowMillivolts},
                              {in.highMillivolts, out.highMillivolts}};
  for (const auto &end : proof.ends)
    if (end.firstFailing)
      pairs.push_back(end.firstFailing->pair);

  // keep each pair once
  std::vector<RailPair> unique;
  for (const auto &pair : pairs)
    if (std::find(unique.begin(), unique.end(), pair) == unique.end())
      unique.push_back(pair);
  return unique;
}

std::vector<HandFigure> handCalculation(const CellSetup &setup, const DeviceLibrary &devices, const CellResult &result)
{
  // find the transistors on the output net
  std::string text = "* output stage of " + setup.cell.fullName() + "\n.include " + setup.netlist + "\nxcell";
  for (const auto &port : setup.cell.ports)
    text += " " + port;
  text += " " + setup.cell.fullName() + "\n.end\n";
  Deck deck = parseDeckText(text, "output stage", ".");
  std::string output = setup.cell.outputPin().name;
  auto onOutput = [&](const std::string &node) {
    std::string name = lowerCase(node), pin = lowerCase(output);
    return name == pin || name.rfind("xcell." + pin + ".", 0) == 0;
  };

  std::vector<HandFigure> figures;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    // sum the pull-up or pull-down devices of one geometry
    const MosfetCard *card = nullptr;
    double multiplier = 0.0;
    for (const auto &mosfet : deck.mosfets) {
      if (!onOutput(mosfet.drain) && !onOutput(mosfet.source))
        continue;
      if (devices.mosfet(mosfet.geometry).isPmos() != (edge == Edge::Rise))
        continue;
      if (card && !(card->geometry == mosfet.geometry))
        throw Failure("hand calculation: the output stage mixes geometries");
      card = &mosfet;
      multiplier += mosfet.multiplier;
    }
    if (!card)
      throw Failure("hand calculation: no output transistor for the " + std::string(edgeName(edge)));

    // take the measured 1/P at the fastest slew and largest load of the data arc
    const ArcEdgeResult *arcEdge = nullptr;
    for (const auto &candidate : result.arcEdges)
      if (candidate.edges.output == edge && setup.cell.pin(candidate.arc.relatedPin).role == PinRole::Data)
        arcEdge = &candidate;
    if (!arcEdge)
      throw Failure("hand calculation: no data arc with an output " + std::string(edgeName(edge)));
    HandFigure figure;
    figure.outputEdge = edge;
    figure.device = card->geometry.key();
    SquareLaw law = squareLawFromTable(devices.mosfet(card->geometry), setup.deck.vpwr, multiplier);
    figure.beta = law.beta;
    figure.threshold = law.threshold;
    figure.measured = arcEdge->points.front().back().figures.timeConstant;
    figure.hand = handTimeConstant(law, setup.deck.vpwr, arcEdge->loads.back(), edge,
                                   setup.header.thresholds.slewLower(edge), setup.header.thresholds.slewUpper(edge));
    figures.push_back(figure);
  }
  return figures;
}

ValidationSample validationSample(std::size_t slews, std::size_t loads)
{
  if (slews < 4 || loads < 4)
    throw Failure("validation: the grid needs at least 4 points an axis");
  ValidationSample sample;
  for (std::size_t i : {std::size_t(0), slews / 2, slews - 1})
    for (std::size_t j : {std::size_t(0), loads / 2, loads - 1})
      sample.gridPoints.emplace_back(i, j);
  sample.centres = {{1, 1}, {slews / 2 - 1, loads - 3}, {slews - 3, loads / 2 - 1}, {slews - 2, loads - 2}};
  return sample;
}

std::vector<AddedPoint> addedPoints(const RefinedArc &refined, const std::vector<double> &simulatedSlews,
                                    const std::vector<double> &simulatedLoads)
{
  const LookupTable &table = refined.delay;
  table.check();
  refined.transition.check();
  if (refined.transition.index1 != table.index1 || refined.transition.index2 != table.index2)
    throw Failure("validate: the delay and transition tables of an arc differ in their indices");

  // check that every simulated value is still in the index
  auto contains = [](const std::vector<double> &index, double value) {
    return std::find(index.begin(), index.end(), value) != index.end();
  };
  for (double slew : simulatedSlews)
    if (!contains(table.index1, slew))
      throw Failure("validate: a simulated slew is missing from the refined table");
  for (double load : simulatedLoads)
    if (!contains(table.index2, load))
      throw Failure("validate: a simulated load is missing from the refined table");

  // take every entry whose slew or load was not simulated
  std::vector<AddedPoint> points;
  for (std::size_t i = 0; i < table.index1.size(); ++i)
    for (std::size_t j = 0; j < table.index2.size(); ++j)
      if (!contains(simulatedSlews, table.index1[i]) || !contains(simulatedLoads, table.index2[j]))
        points.push_back({i, j, table.index1[i], table.index2[j]});
  return points;
}

ValidationFigures validateCell(const CellSetup &setup, const DeviceLibrary &devices, const CellResult &result,
                               const std::string &runFolder, int workers, std::ostream &log)
{
  ValidationFigures figures;
  std::vector<Batch> batches;

  // gather the sample of every arc and edge
  for (const auto &arcEdge : result.arcEdges) {
    Batch batch;
    batch.arcEdge = &arcEdge;
    ValidationSample sample = validationSample(arcEdge.slews.size(), arcEdge.loads.size());
    auto request = [&](double slew, double load) {
      PointRequest point;
      point.inputPin = arcEdge.arc.relatedPin;
      point.outputPin = arcEdge.arc.outputPin;
      point.sideStates = arcEdge.arc.sideStates;
      point.inputEdge = arcEdge.edges.input;
      point.outputEdge = arcEdge.edges.output;
      point.slew = slew;
      point.load = load;
      return point;
    };
    for (auto [i, j] : sample.gridPoints) {
      batch.requests.push_back(request(arcEdge.slews[i], arcEdge.loads[j]));
      batch.isCentre.push_back(false);
      batch.cells.emplace_back(i, j);
    }
    for (auto [i, j] : sample.centres) {
      batch.requests.push_back(request(0.5 * (arcEdge.slews[i] + arcEdge.slews[i + 1]),
                                       0.5 * (arcEdge.loads[j] + arcEdge.loads[j + 1])));
      batch.isCentre.push_back(true);
      batch.cells.emplace_back(i, j);
    }

    // give each grid point the window that characterisation used, and each centre a first window
    for (std::size_t k = 0; k < batch.requests.size(); ++k) {
      auto [i, j] = batch.cells[k];
      batch.windows.push_back(batch.isCentre[k] ? pointWindow(setup, batch.requests[k], 0)
                                                : arcEdge.points[i][j].window);
    }
    batch.isAdded.assign(batch.requests.size(), false);

    // add every entry of the added rows and columns, with a first window
    // They share the batch's process, since each process loads the model library once.
    std::vector<AddedPoint> added = addedPoints(arcEdge.refined, arcEdge.slews, arcEdge.loads);
    figures.addedEntries += long(added.size());
    log << "  validate: " << arcEdge.arc.name() << " " << edgeName(arcEdge.edges.output) << " has "
        << added.size() << " added entries\n";
    for (const AddedPoint &point : added) {
      batch.requests.push_back(request(point.slew, point.load));
      batch.isCentre.push_back(false);
      batch.isAdded.push_back(true);
      batch.cells.emplace_back(point.row, point.column);
      batch.windows.push_back(pointWindow(setup, batch.requests.back(), 0));
    }
    std::string name = arcEdge.arc.relatedPin + "_" + edgeName(arcEdge.edges.output);
    batch.folder = runFolder + "/" + name;
    batches.push_back(batch);
  }
  if (figures.addedEntries == 0)
    log << "  validate: no table of this cell has an added row or column, so no filled entry is compared"
        << " with ngspice\n";

  // write every batch deck
  for (auto &batch : batches) {
    std::vector<NamedArcPoint> points;
    for (std::size_t k = 0; k < batch.requests.size(); ++k)
      points.push_back({"p" + std::to_string(k), arcPoint(setup, batch.requests[k], batch.windows[k])});
    std::filesystem::create_directories(batch.folder);
    std::ofstream(batch.folder + "/batch.sp")
        << arcBatch(setup.arcTemplate, [&](const IsolationArcPoint &point) { return pointValues(setup, point); },
                    points);
  }

  // run the batches on the workers, one ngspice process each
  log << "  validate: " << batches.size() << " ngspice batches on " << workers << " workers\n";
  std::vector<SpiceJob> jobs;
  for (const auto &batch : batches)
    jobs.push_back({batch.folder, "batch.sp"});
  std::vector<SpiceRun> runs = runSpiceJobs(jobs, std::max(1, workers));
  for (std::size_t b = 0; b < batches.size(); ++b) {
    batches[b].results = parsePointOutput(runs[b].logText);
    figures.spiceCpuSeconds += runs[b].cpuSeconds;
  }
  figures.spiceBatches = long(batches.size());

  // measure one library load alone, to take it out of the per-point cost
  std::string loadFolder = runFolder + "/load";
  std::filesystem::create_directories(loadFolder);
  std::ofstream(loadFolder + "/load.sp") << "* model library load alone\n.lib " << setup.deck.models << " "
                                         << setup.deck.process << "\nvload a 0 1\nrload a 0 1k\n.op\n"
                                         << ".control\nrun\nprint v(a)\nquit\n.endc\n.end\n";
  figures.spiceLoadCpuSeconds = runSpice(loadFolder, "load.sp").cpuSeconds;

  // compare each point
  for (const auto &batch : batches) {
    const ArcEdgeResult &arcEdge = *batch.arcEdge;
    if (batch.results.size() != batch.requests.size())
      throw Failure("validate: the batch of " + arcEdge.arc.name() + " gave " + std::to_string(batch.results.size())
                    + " points, not " + std::to_string(batch.requests.size()));
    for (std::size_t k = 0; k < batch.requests.size(); ++k) {
      const PointRequest &request = batch.requests[k];
      const SpiceResults &spice = batch.results[k].second;
      std::string label = pointLabel(arcEdge, request.slew, request.load);
      double spiceDelay = spice.value("delay");
      double spiceTransition = spice.value("slew_time") / setup.header.slewDerate;
      figures.spicePoints++;

      // compare the written entry at an added point
      if (batch.isAdded[k]) {
        auto [row, column] = batch.cells[k];
        figures.addedPoints.push_back(
            compare(label + " delay", arcEdge.refined.delay.values[row][column], spiceDelay, timingBound));
        figures.addedPoints.push_back(compare(label + " transition", arcEdge.refined.transition.values[row][column],
                                              spiceTransition, timingBound));
        continue;
      }

      if (!batch.isCentre[k]) {
        // compare the solver on the same deck
        PointResult solver = runPointIn(setup, devices, request, batch.windows[k]);
        figures.solverPoints++;
        figures.solverCpuSeconds += solver.cpuSeconds;
        figures.solverTiming.push_back(compare(label + " delay", solver.delay, spiceDelay, timingBound));
        figures.solverTiming.push_back(compare(label + " transition", solver.transition, spiceTransition, timingBound));
        std::map<std::string, double> rails = deckRails(setup, pointDeck(setup, request, batch.windows[k]));
        for (const auto &[rail, source] : railSources(setup)) {
          if (rails.at(rail) == 0.0)
            continue;
          figures.solverEnergy.push_back(compare(label + " energy " + rail, solver.suppliedEnergy.at(rail),
                                                 spiceRailEnergy(setup, spice, rails, rail, source), energyBound));
        }
        continue;
      }

      // compare the closed form where no fit has been
      const MidpointPrediction *prediction = nullptr;
      for (const auto &midpoint : arcEdge.refined.midpoints)
        if (midpoint.pass == 1 && midpoint.kind == MidpointKind::Centre
            && std::fabs(midpoint.slew - request.slew) <= 1e-9 * request.slew
            && std::fabs(midpoint.load - request.load) <= 1e-9 * request.load)
          prediction = &midpoint;
      if (!prediction)
        throw Failure("validate: no closed-form prediction at " + label);
      figures.closedForm.push_back(compare(label + " delay", prediction->delay.predicted, spiceDelay, timingBound));
      figures.closedForm.push_back(
          compare(label + " transition", prediction->transition.predicted, spiceTransition, timingBound));
      figures.interpolation.push_back(compare(label + " delay",
                                              arcEdge.refined.delay.interpolate(request.slew, request.load),
                                              spiceDelay, timingBound));
      figures.interpolation.push_back(compare(label + " transition",
                                              arcEdge.refined.transition.interpolate(request.slew, request.load),
                                              spiceTransition, timingBound));
    }
  }

  // run a level shifter's range pairs in ngspice
  if (result.ranges) {
    log << "  ranges proven by the solver in characterisation:\n";
    std::ostringstream proof;
    writeRangeProof(*result.ranges, proof);
    std::istringstream lines(proof.str());
    for (std::string line; std::getline(lines, line);)
      log << "    " << line << "\n";
    validateRanges(setup, devices, *result.ranges, runFolder, workers, figures, log);
  }

  // run every pin's reference driver in ngspice
  validateCapacitance(setup, result, runFolder, workers, figures, log);

  // compare the output stage with the square law
  figures.handCalculation = handCalculation(setup, devices, result);
  log << "  square-law hand calculation of the output stage (factor 1.5):\n";
  for (const auto &hand : figures.handCalculation)
    log << "    output " << edgeName(hand.outputEdge) << " through " << hand.device << ": beta " << hand.beta * 1e6
        << " uA/V^2, Vt " << hand.threshold << " V, 1/P " << hand.measured * 1e12 << " ps against "
        << hand.hand * 1e12 << " ps by hand, ratio " << hand.ratio() << (hand.passes() ? ", passes" : ", FAILS")
        << "\n";

  // print every figure
  auto print = [&](const char *title, const std::vector<Comparison> &set) {
    log << "  " << title << ":\n";
    for (const auto &comparison : set)
      log << "    " << comparison.text() << "\n";
    if (!set.empty())
      log << "  worst " << title << ": " << worst(set).text() << "\n";
  };
  print("solver delay and transition against ngspice", figures.solverTiming);
  print("solver energy per rail against ngspice INTEG", figures.solverEnergy);
  print("closed form against ngspice at unseen midpoints", figures.closedForm);
  print("written entries against ngspice at added points", figures.addedPoints);
  print("written tables against ngspice at the same midpoints (printed, signoff judges these)", figures.interpolation);
  print("written input capacitance against ngspice's reference driver", figures.capacitance);
  if (figures.rangesJudged) {
    log << "  range pairs, solver against ngspice on the same decks (X must cross half of VPWR within 2 ns):\n";
    for (const auto &verdict : figures.rangeVerdicts)
      log << "    " << verdict.label << ": solver " << (verdict.solverSwitches ? "switches" : "does not switch")
          << " (" << verdict.solverSeen << "), ngspice " << (verdict.spiceSwitches ? "switches" : "does not switch")
          << (verdict.agrees() ? ", agree" : ", DISAGREE") << "\n";
    print("range pair delays against ngspice", figures.rangeDelays);
  }
  // name every gated set that fails
  auto verdict = [&](const char *title, const std::vector<Comparison> &set) {
    for (const auto &comparison : set)
      if (!comparison.passes()) {
        log << "  " << title << " FAILS, worst: " << worst(set).text() << "\n";
        return;
      }
  };
  verdict("solver delay and transition", figures.solverTiming);
  verdict("solver energy per rail", figures.solverEnergy);
  verdict("closed form at unseen midpoints", figures.closedForm);
  verdict("written entries at added points", figures.addedPoints);
  verdict("range pair delays", figures.rangeDelays);
  verdict("input capacitance", figures.capacitance);
  for (const auto &range : figures.rangeVerdicts)
    if (!range.agrees()) {
      log << "  range pair verdicts FAIL: " << range.label << "\n";
      break;
    }

  log << "  cost per point: solver " << figures.solverCpuSeconds / std::max(1L, figures.solverPoints)
      << " s CPU, ngspice " << spicePointCpuSeconds(figures) << " s CPU without the library load of "
      << figures.spiceLoadCpuSeconds << " s, ratio " << solverCostRatio(figures) << " (the design asks for 0.2 or less)\n";
  log << "  cost: solver " << figures.solverCpuSeconds << " s CPU for " << figures.solverPoints
      << " points, ngspice " << figures.spiceCpuSeconds << " s CPU for " << figures.spicePoints
      << " points (library loads included), " << figures.addedEntries << " of them at added points\n";
  if (figures.rangesJudged)
    log << "  cost of the range pairs, left out of the figures above: ngspice " << figures.rangeSpiceCpuSeconds
        << " s CPU for " << figures.rangeVerdicts.size() << " runs, each with its own library load\n";
  return figures;
}

double spicePointCpuSeconds(const ValidationFigures &figures)
{
  if (figures.spicePoints < 1)
    throw Failure("validate: no ngspice point was run");
  double analysis = figures.spiceCpuSeconds - figures.spiceBatches * figures.spiceLoadCpuSeconds;
  return analysis / double(figures.spicePoints);
}

double solverCostRatio(const ValidationFigures &figures)
{
  if (figures.solverPoints < 1)
    throw Failure("validate: no solver point was run");
  double spice = spicePointCpuSeconds(figures);
  if (!(spice > 0.0))
    throw Failure("validate: the ngspice cost without library loads is not positive");
  return figures.solverCpuSeconds / double(figures.solverPoints) / spice;
}

bool validationPasses(const ValidationFigures &figures)
{
  if (figures.handCalculation.empty())
    return false;
  for (const auto &hand : figures.handCalculation)
    if (!hand.passes())
      return false;
  for (const auto *set : {&figures.solverTiming, &figures.solverEnergy, &figures.closedForm, &figures.capacitance}) {
    if (set->empty())
      return false;
    for (const auto &comparison : *set)
      if (!comparison.passes())
        return false;
  }

  // agree on every range pair of a level shifter
  if (figures.rangesJudged) {
    if (figures.rangeVerdicts.empty())
      return false;
    for (const auto &verdict : figures.rangeVerdicts)
      if (!verdict.agrees())
        return false;
    for (const auto &comparison : figures.rangeDelays)
      if (!comparison.passes())
        return false;
  }

  // compare every added entry, of which a cell may have none
  if (figures.addedEntries < 0 || figures.addedPoints.size() != 2 * std::size_t(figures.addedEntries))
    return false;
  for (const auto &comparison : figures.addedPoints)
    if (!comparison.passes())
      return false;
  return true;
}

}  // namespace otpole
