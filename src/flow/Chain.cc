// Inverter chains of the paper's section 3.3

#include "flow/Chain.hh"

#include "arcs/Corner.hh"
#include "common/Failure.hh"
#include "common/Text.hh"
#include "flow/CellSetup.hh"
#include "liberty/KitHeader.hh"
#include "measure/DeckTemplate.hh"
#include "measure/SpiceRunner.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/Transient.hh"
#include "tables/DeviceTables.hh"
#include "tables/Ngspice.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <sstream>
#include <thread>

namespace otpole {

namespace {

const char *const inverterPrefix = "sky130_fd_sc_hd__inv_";
const char *const inverterPorts = "a vgnd vnb vpb vpwr y";

// Allow this much time a stage for the wave to pass, and this much more for the first stage's slow
// input and the last node's settling. At tt the 29-stage wave takes 0.8 ns of the 2.1 ns this gives it,
// and checkWaveFits fails a run whose wave does not fit.
const double stageAllowance = 60e-12;
const double settleAllowance = 0.4e-9;

// The paper's worst errors of section 3.3, printed for comparison only.
const double paperFourStage = 0.108;
const double paperTwentyNineStage = 0.132;
const double paperOptimisation = 0.084;

std::string fullInverter(int size)
{
  return inverterPrefix + std::to_string(size);
}

double threadCpuSeconds()
{
  timespec now{};
  clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
  return double(now.tv_sec) + 1e-9 * double(now.tv_nsec);
}

double allowance(double reference, const ErrorBound &bound)
{
  return std::max(bound.relative * std::fabs(reference), bound.absolute);
}

std::string format(const char *pattern, double a)
{
  char text[64];
  std::snprintf(text, sizeof text, pattern, a);
  return text;
}

// Print a whole line at once, since the ngspice runner prints from its own threads.
void say(const std::string &line)
{
  std::fputs((line + "\n").c_str(), stdout);
  std::fflush(stdout);
}

}  // namespace

ChainSpec fourStageChain()
{
  ChainSpec chain;
  chain.name = "chain4";
  for (int size : {1, 2, 4, 8})
    chain.stages.push_back(fullInverter(size));
  chain.load = fullInverter(16);
  chain.taper = 2.0;
  return chain;
}

ChainSpec twentyNineStageChain()
{
  // The kit's sizes run from 1 to 16, so a taper above 1 runs out of sizes within four stages.
  ChainSpec chain;
  chain.name = "chain29";
  chain.stages.assign(29, fullInverter(1));
  chain.load = fullInverter(1);
  chain.taper = 1.0;
  return chain;
}

int inverterSize(const std::string &cell)
{
  std::string prefix = inverterPrefix;
  if (cell.compare(0, prefix.size(), prefix) != 0 || cell.size() == prefix.size())
    throw Failure("chain: " + cell + " is not a kit inverter");
  std::string digits = cell.substr(prefix.size());
  if (!std::all_of(digits.begin(), digits.end(), [](char c) { return c >= '0' && c <= '9'; }) || digits.size() > 3)
    throw Failure("chain: " + cell + " is not a kit inverter");
  int size = std::stoi(digits);
  if (size < 1)
    throw Failure("chain: " + cell + " is not a kit inverter");
  return size;
}

void checkTaper(const ChainSpec &chain)
{
  if (chain.stages.empty())
    throw Failure("chain " + chain.name + ": no stages");
  if (!(chain.taper >= 1.0) || !std::isfinite(chain.taper))
    throw Failure("chain " + chain.name + ": the taper is not a number of at least 1");
  std::vector<std::string> cells = chain.stages;
  cells.push_back(chain.load);
  for (std::size_t k = 1; k < cells.size(); ++k) {
    double ratio = double(inverterSize(cells[k])) / double(inverterSize(cells[k - 1]));
    if (std::fabs(ratio - chain.taper) > 1e-12)
      throw Failure("chain " + chain.name + ": " + shortCellName(cells[k]) + " after " + shortCellName(cells[k - 1])
                    + " breaks the taper of " + format("%g", chain.taper));
  }
}

std::vector<std::string> chainNodes(const ChainSpec &chain)
{
  std::vector<std::string> nodes;
  for (std::size_t k = 0; k <= chain.stages.size(); ++k)
    nodes.push_back("n" + std::to_string(k));
  return nodes;
}

std::string chainStageLines(const std::string &stageTemplate, const ChainSpec &chain)
{
  checkTaper(chain);
  std::vector<std::string> nodes = chainNodes(chain);
  std::string lines;
  auto add = [&](const std::string &label, const std::string &name, const std::string &in, const std::string &out,
                 const std::string &cell) {
    std::string filled = fillTemplate(stageTemplate, {{"label", label}, {"name", name}, {"in_node", in},
                                                      {"out_node", out}, {"cell", cell}});
    if (!filled.empty() && filled.back() != '\n')
      filled += "\n";
    lines += filled;
  };

  // fill the stages, then the load on the last node
  std::size_t count = chain.stages.size();
  for (std::size_t k = 0; k < count; ++k)
    add("stage " + std::to_string(k + 1) + " of " + std::to_string(count) + ", " + shortCellName(chain.stages[k]),
        "s" + std::to_string(k + 1), nodes[k], nodes[k + 1], chain.stages[k]);
  add("load, " + shortCellName(chain.load), "load", nodes.back(), "nload", chain.load);
  return lines;
}

std::string chainMeasureLines(const std::string &measureTemplate, const std::vector<std::string> &nodes,
                              double riseLevel, double fallLevel)
{
  if (nodes.empty())
    throw Failure("chain: no nodes to measure");
  std::string lines;
  for (const std::string &node : nodes) {
    std::string filled = fillTemplate(measureTemplate, {{"node", node},
                                                        {"rise_level", deckNumber(riseLevel)},
                                                        {"fall_level", deckNumber(fallLevel)}});
    if (!filled.empty() && filled.back() != '\n')
      filled += "\n";
    lines += filled;
  }
  return lines;
}

ChainWindow chainWindow(std::size_t stages, double ramp)
{
  if (stages == 0 || !(ramp > 0.0) || !std::isfinite(ramp))
    throw Failure("chain window: no stages or no input edge");
  ChainWindow window;
  double passage = double(stages) * stageAllowance + settleAllowance;
  window.riseStart = 0.1e-9;
  window.fallStart = window.riseStart + ramp + passage;
  window.stop = window.fallStart + ramp + passage;

  // cap the step at a thousandth of the run, within 1 ps and 5 ps, as the arc decks do
  window.step = std::max(1e-12, std::min(5e-12, window.stop / 1000.0));
  return window;
}

std::string pulsePwl(const EdgeShape &rise, const EdgeShape &fall, double riseStart, double fallStart, double high)
{
  // check both shapes through the single-edge writer
  edgePwl(rise, riseStart, 0.0, high, Edge::Rise);
  edgePwl(fall, fallStart, 0.0, high, Edge::Fall);
  if (!(fallStart > riseStart + rise.back().first))
    throw Failure("input pulse: the fall starts before the rise has ended");

  // hold low, rise, hold high, fall
  std::string text = "0 0";
  for (const auto &[time, share] : rise)
    text += " " + deckNumber(riseStart + time) + " " + deckNumber(share * high);
  for (const auto &[time, share] : fall)
    text += " " + deckNumber(fallStart + time) + " " + deckNumber((1.0 - share) * high);
  return text;
}

std::string chainDeck(const ChainTemplates &templates, const ChainSpec &chain, const ChainDeckSetting &setting)
{
  if (setting.models.empty() || setting.process.empty() || setting.netlist.empty() || setting.inputPwl.empty())
    throw Failure("chain deck: models, process, netlist or input is missing");
  if (!(setting.vpwr > 0.0) || !(setting.riseLevel > 0.0 && setting.riseLevel < setting.vpwr)
      || !(setting.fallLevel > 0.0 && setting.fallLevel < setting.vpwr))
    throw Failure("chain deck: VPWR or a delay threshold is not usable");
  const ChainWindow &window = setting.window;
  if (!(window.step > 0.0) || !(window.stop > window.fallStart) || !(window.fallStart > window.riseStart))
    throw Failure("chain deck: the window is not usable");

  // drop each block's last line end, since the template ends its line
  auto block = [](std::string text) {
    if (!text.empty() && text.back() == '\n')
      text.pop_back();
    return text;
  };
  std::map<std::string, std::string> values = {
      {"stage_count", std::to_string(chain.stages.size())},
      {"taper", format("%g", chain.taper)},
      {"load_cell", chain.load},
      {"models", setting.models},
      {"process", setting.process},
      {"netlist", setting.netlist},
      {"temp", deckNumber(setting.temperature)},
      {"vpwr", deckNumber(setting.vpwr)},
      {"in_pwl", setting.inputPwl},
      {"t_step", deckNumber(window.step)},
      {"t_stop", deckNumber(window.stop)},
      {"stages", block(chainStageLines(templates.stage, chain))},
      {"measures", block(chainMeasureLines(templates.measure, chainNodes(chain), setting.riseLevel, setting.fallLevel))}};
  return fillTemplate(templates.deck, values, {"stages", "measures"});
}

std::string kitSubcircuits(const std::string &kitText, const std::vector<std::string> &cells)
{
  std::string copied;
  std::vector<std::string> done;
  for (const std::string &cell : cells) {
    if (std::find(done.begin(), done.end(), cell) != done.end())
      continue;
    done.push_back(cell);

    // find the block and its ports
    std::istringstream reader(kitText);
    std::string block;
    bool inside = false, ended = false;
    for (std::string line; std::getline(reader, line);) {
      std::istringstream words(lowerCase(line));
      std::string first, name;
      words >> first >> name;
      if (!inside && first == ".subckt" && name == lowerCase(cell)) {
        std::string ports, port;
        while (words >> port)
          ports += (ports.empty() ? "" : " ") + port;
        if (ports != inverterPorts)
          throw Failure("kit netlist: " + cell + " has ports '" + ports + "', not '" + inverterPorts + "'");
        inside = true;
      }
      if (!inside)
        continue;
      block += line + "\n";
      if (first == ".ends") {
        ended = true;
        break;
      }
    }
    if (!inside)
      throw Failure("kit netlist: no subcircuit " + cell);
    if (!ended)
      throw Failure("kit netlist: the subcircuit " + cell + " has no .ends");
    copied += block;
  }
  return copied;
}

std::vector<NodeCrossings> spiceNodeCrossings(const std::string &logText, const std::vector<std::string> &nodes)
{
  SpiceResults results = parseSpiceOutput(logText);
  std::vector<NodeCrossings> crossings;
  for (const std::string &node : nodes) {
    NodeCrossings crossing;
    crossing.rise = results.value(node + "_rise");
    crossing.fall = results.value(node + "_fall");
    crossings.push_back(crossing);
  }
  return crossings;
}

std::vector<StageCrossings> chainStageCrossings(const std::vector<NodeCrossings> &nodes)
{
  if (nodes.size() < 2)
    throw Failure("chain: fewer than two nodes give no stage");
  std::vector<StageCrossings> stages;
  for (std::size_t k = 1; k < nodes.size(); ++k) {
    StageCrossings stage;
    stage.risingInput = {nodes[k - 1].rise, nodes[k].fall};
    stage.fallingInput = {nodes[k - 1].fall, nodes[k].rise};
    stages.push_back(stage);
  }
  return stages;
}

void checkWaveFits(const std::vector<NodeCrossings> &nodes, const ChainWindow &window, const std::string &who)
{
  for (std::size_t k = 0; k < nodes.size(); ++k) {
    bool risesFirst = k % 2 == 0;
    double first = risesFirst ? nodes[k].rise : nodes[k].fall;
    double second = risesFirst ? nodes[k].fall : nodes[k].rise;
    std::string node = "n" + std::to_string(k);
    if (!(first > window.riseStart && first < window.fallStart))
      throw Failure(who + ": node " + node + " crosses its first wave at " + format("%.4g", first * 1e9)
                    + " ns, outside the pulse from " + format("%.4g", window.riseStart * 1e9) + " ns to "
                    + format("%.4g", window.fallStart * 1e9) + " ns; the pulse is too short for the chain");
    if (!(second > window.fallStart && second < window.stop))
      throw Failure(who + ": node " + node + " crosses its return wave at " + format("%.4g", second * 1e9)
                    + " ns, outside " + format("%.4g", window.fallStart * 1e9) + " ns to "
                    + format("%.4g", window.stop * 1e9) + " ns");
  }
}

SolverChain runSolverChain(const std::string &deckText, const std::string &deckName, const DeviceLibrary &devices,
                           const std::vector<std::string> &nodes, const EdgeThresholds &rise,
                           const EdgeThresholds &fall, double vpwr, const ChainWindow &window)
{
  double begin = threadCpuSeconds();
  SolverChain result;

  // solve the filled deck
  Deck deck = parseDeckText(deckText, deckName, ".");
  Circuit circuit = buildCircuit(deck, devices);
  TransientResult run = runTransient(circuit);
  result.steps = run.statistics.acceptedSteps;

  for (std::size_t k = 0; k < nodes.size(); ++k) {
    Waveform waveform = run.voltage(nodes[k]);
    // end the window where the run ended, since the deck spells the stop time to nine digits
    if (waveform.stop() < window.stop - 1e-15)
      throw Failure(deckName + ": the run ended before the window did");
    double stop = std::min(window.stop, waveform.stop());

    // take the input's crossings and fit every stage node's two edges
    NodeCrossings crossing;
    if (k == 0) {
      crossing.rise = thresholdCrossing(waveform, Edge::Rise, rise.delay, 0.0, vpwr, waveform.start());
      crossing.fall = thresholdCrossing(waveform, Edge::Fall, fall.delay, 0.0, vpwr, waveform.start());
    } else {
      result.rises.push_back(fitStage(waveform, Edge::Rise, rise, 0.0, vpwr));
      result.falls.push_back(fitStage(waveform, Edge::Fall, fall, 0.0, vpwr));
      crossing.rise = result.rises.back().delayCrossing;
      crossing.fall = result.falls.back().delayCrossing;
    }

    // check one crossing each way and the settled levels
    if (waveform.crossing(rise.delay * vpwr, Edge::Rise, crossing.rise + 1e-15)
        || waveform.crossing(fall.delay * vpwr, Edge::Fall, crossing.fall + 1e-15))
      throw Failure(deckName + ": node " + nodes[k] + " crosses its delay threshold more than once a way");
    double firstLevel = k % 2 == 0 ? vpwr : 0.0;
    double secondLevel = vpwr - firstLevel;
    if (std::fabs(waveform.at(window.fallStart) - firstLevel) > 0.01 * vpwr
        || std::fabs(waveform.at(stop) - secondLevel) > 0.01 * vpwr)
      throw Failure(deckName + ": node " + nodes[k] + " has not settled by the return edge or the stop");
    result.nodes.push_back(crossing);
  }
  result.cpuSeconds = threadCpuSeconds() - begin;
  return result;
}

std::vector<Comparison> ChainComparison::stageFigures() const
{
  std::vector<Comparison> figures;
  for (std::size_t k = 0; k < rise.size(); ++k) {
    figures.push_back(rise[k]);
    figures.push_back(fall[k]);
    figures.push_back(average[k]);
  }
  return figures;
}

ChainComparison compareChain(const PairDelays &solver, const PairDelays &spice, const ErrorBound &bound)
{
  if (solver.stages.size() != spice.stages.size() || solver.stages.empty())
    throw Failure("chain: the solver and ngspice give different numbers of stages");
  ChainComparison result;
  for (std::size_t k = 0; k < solver.stages.size(); ++k) {
    std::string stage = "stage " + std::to_string(k + 1);
    result.rise.push_back(compare(stage + " rise", solver.stages[k].rise, spice.stages[k].rise, bound));
    result.fall.push_back(compare(stage + " fall", solver.stages[k].fall, spice.stages[k].fall, bound));
    result.average.push_back(compare(stage + " average", solver.stages[k].average, spice.stages[k].average, bound));
  }
  result.riseSum = compare("rise sum", solver.riseSum, spice.riseSum, bound);
  result.fallSum = compare("fall sum", solver.fallSum, spice.fallSum, bound);
  result.total = compare("total T_D", solver.total, spice.total, bound);
  return result;
}

double relativeError(const Comparison &comparison)
{
  if (comparison.reference == 0.0)
    throw Failure("comparison at " + comparison.point + ": no relative error against a zero reference");
  return comparison.error() / std::fabs(comparison.reference);
}

const Comparison &worstRelative(const std::vector<Comparison> &comparisons)
{
  if (comparisons.empty())
    throw Failure("chain: no figures to pick the worst of");
  const Comparison *found = &comparisons.front();
  for (const Comparison &comparison : comparisons)
    if (std::fabs(relativeError(comparison)) > std::fabs(relativeError(*found)))
      found = &comparison;
  return *found;
}

StageGate stageGate(const std::string &label, const StagePairDelay &solver, const StagePairDelay &spice,
                    const ErrorBound &bound)
{
  StageGate gate;
  gate.rise = compare(label + " rise", solver.rise, spice.rise, bound);
  gate.fall = compare(label + " fall", solver.fall, spice.fall, bound);
  gate.separation = std::fabs(spice.rise - spice.fall);
  gate.needed = 2.0 * std::max(allowance(spice.rise, bound), allowance(spice.fall, bound));
  return gate;
}

namespace {

struct ChainOptions
{
  std::string corner;
  int workers = 1;
  double slew = 0.0;  // zero takes the middle slew of the inv_1 grid
  FlowPaths paths;
};

ChainOptions parseChainOptions(int argc, char **argv, const char *usage)
{
  ChainOptions options;
  options.workers = int(std::max(1u, std::thread::hardware_concurrency()));
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "--corner")
      options.corner = optionValue(argc, argv, k, usage);
    else if (word == "--workers")
      options.workers = wholeNumberOption(optionValue(argc, argv, k, usage), "--workers", 1);
    else if (word == "--runs")
      options.paths.runs = optionValue(argc, argv, k, usage);
    else if (word == "--tables")
      options.paths.tables = optionValue(argc, argv, k, usage);
    else if (word == "--slew")
      options.slew = positiveNumberOption(optionValue(argc, argv, k, usage), "--slew") * 1e-9;
    else
      throw Failure("unknown option " + word + "; usage: " + usage);
  }
  if (options.corner.empty())
    throw Failure(std::string("a corner is needed; usage: ") + usage);
  return options;
}

// One chain from deck to figures.
struct ChainRun
{
  ChainSpec spec;
  std::string folder;
  std::string deckText;
  ChainWindow window;
  SolverChain solver;
  std::vector<NodeCrossings> spiceNodes;
  double spiceCpuSeconds = 0.0;
  PairDelays solverDelays;
  PairDelays spiceDelays;
  ChainComparison comparison;
};

std::string ps(double seconds)
{
  return format("%.2f", seconds * 1e12);
}

std::string percent(double share)
{
  return format("%+.2f%%", share * 100.0);
}

std::string row(const std::vector<std::string> &cells, const std::vector<int> &widths)
{
  std::string text;
  for (std::size_t k = 0; k < cells.size(); ++k) {
    std::string cell = cells[k];
    int width = k < widths.size() ? widths[k] : 10;
    if (int(cell.size()) < width)
      cell = std::string(width - cell.size(), ' ') + cell;
    text += (k ? "  " : "") + cell;
  }
  return text;
}

std::string chainReport(const ChainRun &run, const std::string &header, double loadCpuSeconds)
{
  const ChainComparison &c = run.comparison;
  std::ostringstream text;
  text << header;
  std::string cells;
  for (const auto &cell : run.spec.stages)
    cells += (cells.empty() ? "" : " ") + shortCellName(cell);
  if (run.spec.stages.size() > 8)
    cells = std::to_string(run.spec.stages.size()) + " x " + shortCellName(run.spec.stages.front());
  text << run.spec.name << ": " << run.spec.stages.size() << " stages (" << cells << "), taper "
       << format("%g", run.spec.taper) << ", loaded by " << shortCellName(run.spec.load) << "\n";
  text << "  window: input rises at " << format("%.4g", run.window.riseStart * 1e9) << " ns, falls at "
       << format("%.4g", run.window.fallStart * 1e9) << " ns, stop " << format("%.4g", run.window.stop * 1e9)
       << " ns, step " << format("%.3g", run.window.step * 1e12) << " ps\n";
  text << "  pair delays in ps (equation 1), otpole solver with the pole fit against ngspice on the same deck:\n";
  std::vector<int> widths{7, 7, 9, 9, 8, 9, 9, 8, 9, 9, 8};
  text << "  " << row({"stage", "cell", "rise", "ngspice", "error", "fall", "ngspice", "error", "average", "ngspice",
                       "error"}, widths) << "\n";
  for (std::size_t k = 0; k < c.rise.size(); ++k)
    text << "  " << row({std::to_string(k + 1), shortCellName(run.spec.stages[k]), ps(c.rise[k].value),
                         ps(c.rise[k].reference), percent(relativeError(c.rise[k])), ps(c.fall[k].value),
                         ps(c.fall[k].reference), percent(relativeError(c.fall[k])), ps(c.average[k].value),
                         ps(c.average[k].reference), percent(relativeError(c.average[k]))}, widths) << "\n";
  text << "  " << row({"sum", "", ps(c.riseSum.value), ps(c.riseSum.reference), percent(relativeError(c.riseSum)),
                       ps(c.fallSum.value), ps(c.fallSum.reference), percent(relativeError(c.fallSum)),
                       ps(c.total.value), ps(c.total.reference), percent(relativeError(c.total))}, widths) << "\n";
  text << "  total pair delay T_D (equation 2): solver " << ps(c.total.value) << " ps, ngspice "
       << ps(c.total.reference) << " ps, error " << percent(relativeError(c.total)) << "\n";
  const Comparison &worst = worstRelative(c.stageFigures());
  text << "  worst stage error: " << percent(relativeError(worst)) << " (" << worst.point << ", "
       << ps(worst.value) << " ps against " << ps(worst.reference) << " ps), printed, not gated\n";
  double residual = 0.0;
  for (const auto *fits : {&run.solver.rises, &run.solver.falls})
    for (const auto &fit : *fits)
      residual = std::max(residual, fit.residualWorst);
  text << "  pole fit shape, information only: worst residual " << format("%.2f", residual * 100.0)
       << "% of the swing between the slew thresholds\n"
       << "  (each fit meets its 50% crossing exactly, so the pair delays above do not depend on the shape)\n";
  text << "  CPU seconds, information only: solver " << format("%.2f", run.solver.cpuSeconds) << " s ("
       << run.solver.steps << " steps), ngspice " << format("%.2f", run.spiceCpuSeconds)
       << " s, of which one load of the model library alone takes " << format("%.2f", loadCpuSeconds) << " s\n";
  return text.str();
}

std::string paperNote()
{
  std::ostringstream text;
  text << "paper, for comparison only (section 3.3 of the paper on transient pair delay of CMOS inverter chains):\n"
       << "  worst errors " << format("%.1f", paperFourStage * 100) << "% for 4 stages and "
       << format("%.1f", paperTwentyNineStage * 100) << "% for 29 stages (power-delay product over chip area),\n"
       << "  and " << format("%.1f", paperOptimisation * 100) << "% for T_D in its optimisation loop.\n"
       << "  The paper compares its analytic model with SPICE. otpole compares its own solver with the pole fit\n"
       << "  against ngspice on the same filled deck. The paper's run-time ratios are not a test.\n";
  return text.str();
}

}  // namespace

int chainMain(int argc, char **argv)
{
  const char *usage = "otpole chain --corner NAME [--workers N] [--runs DIR] [--tables DIR] [--slew NS]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    ChainOptions options = parseChainOptions(argc, argv, usage);
    const FlowPaths &paths = options.paths;

    // read the corner, the kit header and the inv_1 grid
    Corner corner = loadCorner(paths.cornerFile(options.corner));
    double vpwr = corner.railVoltage("VPWR");
    std::string inv1 = fullInverter(1);
    KitHeader header = readKitHeader(kitLibertyPath(corner), {inv1});
    header.thresholds.check();
    const std::vector<double> &slews = header.cell(inv1).table("Y", "cell_rise", "A").slews;
    double slew = slews[slews.size() / 2];
    std::string slewNote = "the middle slew of the inv_1 grid";
    if (options.slew > 0.0) {
      auto found = std::find_if(slews.begin(), slews.end(),
                                [&](double s) { return std::fabs(s - options.slew) <= 1e-6 * s; });
      if (found == slews.end())
        throw Failure("--slew " + format("%g", options.slew * 1e9) + " ns is not a slew of the inv_1 grid");
      slew = *found;
      slewNote = "a slew of the inv_1 grid chosen by --slew";
    }

    // take the delay thresholds, which a chain node serves as both input and output
    EdgeThresholds rise, fall;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      if (header.thresholds.input(edge) != header.thresholds.output(edge))
        throw Failure("the kit's input and output delay thresholds differ on the " + std::string(edgeName(edge))
                      + ", and a chain node is both");
      EdgeThresholds &set = edge == Edge::Rise ? rise : fall;
      set.slewLower = header.thresholds.slewLower(edge);
      set.delay = header.thresholds.output(edge);
      set.slewUpper = header.thresholds.slewUpper(edge);
      checkThresholds(set);
    }
    EdgeShape riseShape = header.inputEdge(slew, Edge::Rise);
    EdgeShape fallShape = header.inputEdge(slew, Edge::Fall);
    double ramp = std::max(riseShape.back().first, fallShape.back().first);
    say("chain: " + corner.name + ", VPWR " + format("%g", vpwr) + " V, input from the kit's driver waveform \""
        + header.driverWaveform.name + "\" at " + format("%g", slew * 1e9) + " ns (" + slewNote + ")");

    // read the templates, the kit netlist and the tables
    ChainTemplates templates{readTemplate(paths.deckFile("inverter_chain.sp")),
                             readTemplate(paths.deckFile("inverter_chain_stage.sp")),
                             readTemplate(paths.deckFile("inverter_chain_measure.sp"))};
    const char *root = std::getenv("PDK_ROOT");
    if (!root || !*root)
      throw Failure("PDK_ROOT is not set");
    std::string kitNetlist = std::string(root) + "/" + corner.kit + "/libs.ref/" + corner.library + "/spice/"
        + corner.library + ".spice";
    std::string kitText = readTextFile(kitNetlist);
    std::string tableFolder = paths.tableFolder(tableIdentity(corner));
    if (!std::filesystem::is_directory(tableFolder))
      throw Failure("no device tables at " + tableFolder);
    TableSet tables(tableFolder, tableIdentity(corner));

    // write each chain's run folder and deck
    std::vector<ChainRun> runs;
    for (ChainSpec spec : {fourStageChain(), twentyNineStageChain()}) {
      checkTaper(spec);
      ChainRun run;
      run.spec = spec;
      run.folder = std::filesystem::absolute(paths.runs + "/chain/" + corner.name + "/" + spec.name).lexically_normal().string();
      std::filesystem::create_directories(run.folder);
      std::vector<std::string> cells = spec.stages;
      cells.push_back(spec.load);
      std::ofstream(run.folder + "/inverters.spice")
          << "* kit inverters copied at run time from " << kitNetlist << "\n" << kitSubcircuits(kitText, cells);

      ChainDeckSetting setting;
      setting.models = modelLibraryPath();
      setting.process = corner.process;
      setting.temperature = corner.temperature;
      setting.vpwr = vpwr;
      setting.netlist = run.folder + "/inverters.spice";
      setting.window = run.window = chainWindow(spec.stages.size(), ramp);
      setting.inputPwl = pulsePwl(riseShape, fallShape, run.window.riseStart, run.window.fallStart, vpwr);
      setting.riseLevel = rise.delay * vpwr;
      setting.fallLevel = fall.delay * vpwr;
      run.deckText = chainDeck(templates, spec, setting);
      std::ofstream(run.folder + "/chain.sp") << run.deckText;
      say("chain: " + spec.name + " deck written to " + run.folder + "/chain.sp");

      // load the tables of its geometries before any timing
      Deck deck = parseDeckText(run.deckText, spec.name, ".");
      for (const Geometry &geometry : deck.geometries()) {
        tables.intrinsic(geometry);
        say("chain: " + spec.name + " uses " + geometry.key());
      }
      runs.push_back(run);
    }

    // run ngspice on every deck beside the solver
    std::vector<SpiceJob> jobs;
    for (const auto &run : runs)
      jobs.push_back({run.folder, "chain.sp"});

    // time one load of the model library alone, to tell ngspice's analysis apart from it
    std::string loadFolder =
        std::filesystem::absolute(paths.runs + "/chain/" + corner.name + "/load").lexically_normal().string();
    std::filesystem::create_directories(loadFolder);
    std::ofstream(loadFolder + "/load.sp") << "* model library load alone\n.lib " << modelLibraryPath() << " "
                                           << corner.process << "\nvload a 0 1\nrload a 0 1k\n.op\n"
                                           << ".control\nrun\nprint v(a)\nquit\n.endc\n.end\n";
    jobs.push_back({loadFolder, "load.sp"});
    int workers = options.workers;
    auto spice = std::async(std::launch::async, [jobs, workers]() { return runSpiceJobs(jobs, workers); });

    // run the solver on the same decks
    std::string failure;
    for (auto &run : runs) {
      try {
        say("chain: solver started on " + run.spec.name);
        run.solver = runSolverChain(run.deckText, run.spec.name, tables, chainNodes(run.spec), rise, fall, vpwr,
                                    run.window);
        checkWaveFits(run.solver.nodes, run.window, run.spec.name + " solver");
        run.solverDelays = pairDelays(chainStageCrossings(run.solver.nodes));
        say("chain: solver finished " + run.spec.name + " in " + format("%.2f", run.solver.cpuSeconds) + " s of CPU, "
            + std::to_string(run.solver.steps) + " steps");
      } catch (const std::exception &error) {
        failure = failure.empty() ? std::string(error.what()) : failure;
      }
    }
    std::vector<SpiceRun> spiceRuns;
    try {
      spiceRuns = spice.get();
    } catch (const std::exception &error) {
      failure = failure.empty() ? std::string(error.what()) : failure + "; " + error.what();
    }
    if (!failure.empty())
      throw Failure(failure);

    // read ngspice's crossings and compare
    for (std::size_t k = 0; k < runs.size(); ++k) {
      ChainRun &run = runs[k];
      run.spiceCpuSeconds = spiceRuns[k].cpuSeconds;
      run.spiceNodes = spiceNodeCrossings(spiceRuns[k].logText, chainNodes(run.spec));
      checkWaveFits(run.spiceNodes, run.window, run.spec.name + " ngspice");
      run.spiceDelays = pairDelays(chainStageCrossings(run.spiceNodes));
      run.comparison = compareChain(run.solverDelays, run.spiceDelays, timingBound);
    }

    // gate stage 1 of the 4-stage chain
    const ChainRun &gated = runs.front();
    StageGate gate = stageGate(gated.spec.name + " stage 1 (" + shortCellName(gated.spec.stages.front()) + ")",
                               gated.solverDelays.stages.front(), gated.spiceDelays.stages.front(), timingBound);
    std::ostringstream gateText;
    gateText << "gate: pair delays of one inverter stage against ngspice, 5% or 2 ps on each edge\n"
             << "  " << gate.rise.text() << "\n"
             << "  " << gate.fall.text() << "\n"
             << "  ngspice's rise and fall differ by " << ps(gate.separation) << " ps, "
             << (gate.separated() ? "more than" : "NOT more than") << " twice the larger allowance ("
             << ps(gate.needed) << " ps), so a swap of rise and fall " << (gate.separated() ? "would" : "would NOT")
             << " fail\n"
             << "  gate " << (gate.passes() ? "passes" : "FAILS") << "\n";

    // print and write each chain's report
    std::string folder = paths.output + "/report/chains";
    std::filesystem::create_directories(folder);
    std::string input = "input: kit driver waveform \"" + header.driverWaveform.name + "\" at "
        + format("%g", slew * 1e9) + " ns (" + slewNote + "), " + corner.name + ", VPWR " + format("%g", vpwr)
        + " V\n";
    for (const auto &run : runs) {
      std::string text = chainReport(run, input, spiceRuns.back().cpuSeconds);
      if (&run == &runs.front())
        text += gateText.str();
      text += paperNote();
      std::ofstream(folder + "/" + run.spec.name + ".txt") << text;
      say(text);
    }
    say("chain: reports written to " + folder);
    say(gate.passes() ? "chain: PASS" : "chain: FAIL");
    return gate.passes() ? 0 : 1;
  } catch (const std::exception &error) {
    std::fputs(("chain: " + std::string(error.what()) + "\n").c_str(), stderr);
    say("chain: FAIL");
    return 1;
  }
}

}  // namespace otpole
