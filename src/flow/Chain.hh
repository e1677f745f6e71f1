// Inverter chains of the paper's section 3.3

#pragma once

#include "common/DeviceModel.hh"
#include "measure/Comparison.hh"
#include "measure/IsolationDecks.hh"
#include "measure/SpiceOutput.hh"
#include "pole/PairDelay.hh"
#include "pole/StageFit.hh"

#include <string>
#include <vector>

namespace otpole {

// A chain of kit inverters, input to output, and the inverter that loads its last stage.
struct ChainSpec
{
  std::string name;                 // chain4
  std::vector<std::string> stages;  // full cell names
  std::string load;                 // full cell name
  double taper = 1.0;
};

// The 4-stage chain of section 3.3 of the paper on transient pair delay of CMOS inverter chains:
// inv_1, inv_2, inv_4 and inv_8 with a taper of 2, loaded by inv_16 so that the last stage keeps the taper.
ChainSpec fourStageChain();

// The 29-stage chain of the same section: 29 inv_1 with a taper of 1, loaded by one more inv_1.
// The kit's inverter sizes run only from 1 to 16, so a fixed taper above 1 would need sizes past 16
// after at most four steps, and the 29-stage chain cannot taper.
ChainSpec twentyNineStageChain();

// The size of a kit inverter from its name, 4 for sky130_fd_sc_hd__inv_4. Throws Failure for any other cell.
int inverterSize(const std::string &cell);

// Throws Failure unless the chain has stages and every size, the load's included, is the taper times
// the size before it.
void checkTaper(const ChainSpec &chain);

// The nodes of the chain, n0 at the input and nK at the output of stage K. The load's output is nload.
std::vector<std::string> chainNodes(const ChainSpec &chain);

// The three templates of a chain deck: the deck, one stage and one node's measures.
struct ChainTemplates
{
  std::string deck;     // decks/inverter_chain.sp
  std::string stage;    // decks/inverter_chain_stage.sp
  std::string measure;  // decks/inverter_chain_measure.sp
};

// The instance lines of every stage and of the load, one filled stage template each, input to output.
std::string chainStageLines(const std::string &stageTemplate, const ChainSpec &chain);

// The measure lines of every node, one filled measure template each. Levels are in volts.
std::string chainMeasureLines(const std::string &measureTemplate, const std::vector<std::string> &nodes,
                              double riseLevel, double fallLevel);

// The window of a chain run. The pulse rises at riseStart and falls at fallStart.
struct ChainWindow
{
  double riseStart = 0.0;
  double fallStart = 0.0;
  double step = 0.0;  // the .tran step, which is TMAX in both simulators
  double stop = 0.0;
};

// A window in which the wave of every stage passes before the return edge, and again before the stop.
// ramp is the duration of the input edge.
ChainWindow chainWindow(std::size_t stages, double ramp);

// The corner list of a pulse from 0 to high: the rising shape placed at riseStart and the falling one
// at fallStart. Throws Failure on a garbled shape or a fall that starts before the rise has ended.
std::string pulsePwl(const EdgeShape &rise, const EdgeShape &fall, double riseStart, double fallStart, double high);

// What a chain deck needs besides its chain.
struct ChainDeckSetting
{
  std::string models;   // libs.tech/combined/sky130.lib.spice
  std::string process;  // tt
  double temperature = 25.0;
  double vpwr = 0.0;
  std::string netlist;  // the run folder's copy of the kit inverters
  std::string inputPwl;
  ChainWindow window;
  double riseLevel = 0.0;  // delay threshold of a rising node, V
  double fallLevel = 0.0;  // delay threshold of a falling node, V
};

// The filled deck of a chain, the very text that both simulators read.
std::string chainDeck(const ChainTemplates &templates, const ChainSpec &chain, const ChainDeckSetting &setting);

// The .subckt blocks of the named cells in a kit SPICE netlist, in the order asked, each once. Throws
// Failure on a missing cell, a block without .ends, or a port list other than A VGND VNB VPB VPWR Y.
std::string kitSubcircuits(const std::string &kitText, const std::vector<std::string> &cells);

// Delay-threshold crossings of one node, s.
struct NodeCrossings
{
  double rise = 0.0;
  double fall = 0.0;
};

// The crossings of every node from the measures of an ngspice log, NODE_rise and NODE_fall. Throws
// Failure when a measure failed, is missing or is garbled.
std::vector<NodeCrossings> spiceNodeCrossings(const std::string &logText, const std::vector<std::string> &nodes);

// Stage K's crossings from nodes K-1 and K. A stage's rising input makes its output fall, so the
// rise pair delay runs from the input's rise to the output's fall.
std::vector<StageCrossings> chainStageCrossings(const std::vector<NodeCrossings> &nodes);

// Throws Failure unless every node's first wave crosses before the return edge starts and its second
// wave before the stop. Node 0 rises first, and each later node moves opposite to the one before.
void checkWaveFits(const std::vector<NodeCrossings> &nodes, const ChainWindow &window, const std::string &who);

// The solver's run of a chain deck.
struct SolverChain
{
  std::vector<NodeCrossings> nodes;
  std::vector<StageFit> rises;  // stage outputs, node 1 on
  std::vector<StageFit> falls;
  long steps = 0;
  double cpuSeconds = 0.0;
};

// Run the filled deck in the solver and fit every stage node's rise and fall with fitStage. Throws
// Failure when the run fails, a node never crosses or crosses twice, or a node has not settled at the
// return edge or the stop.
SolverChain runSolverChain(const std::string &deckText, const std::string &deckName, const DeviceLibrary &devices,
                           const std::vector<std::string> &nodes, const EdgeThresholds &rise,
                           const EdgeThresholds &fall, double vpwr, const ChainWindow &window);

// The solver's pair delays against ngspice's, stage by stage and in total.
struct ChainComparison
{
  std::vector<Comparison> rise;
  std::vector<Comparison> fall;
  std::vector<Comparison> average;
  Comparison riseSum;
  Comparison fallSum;
  Comparison total;

  // Every stage's rise, fall and average comparison.
  std::vector<Comparison> stageFigures() const;
};

ChainComparison compareChain(const PairDelays &solver, const PairDelays &spice, const ErrorBound &bound);

// Error as a share of the reference. Throws Failure on a zero reference.
double relativeError(const Comparison &comparison);

// The comparison with the largest relative error in magnitude, the first of equals. Throws Failure
// on an empty set.
const Comparison &worstRelative(const std::vector<Comparison> &comparisons);

// The one gate: one stage's rise and fall pair delays against ngspice within the bound, with ngspice's
// rise and fall apart by more than twice the larger allowance, so that a swap of the two fails.
struct StageGate
{
  Comparison rise;
  Comparison fall;
  double separation = 0.0;  // |rise - fall| in ngspice, s
  double needed = 0.0;      // twice the larger allowance, s

  bool separated() const { return separation > needed; }
  bool passes() const { return rise.passes() && fall.passes() && separated(); }
};

StageGate stageGate(const std::string &label, const StagePairDelay &solver, const StagePairDelay &spice,
                    const ErrorBound &bound);

// otpole chain
int chainMain(int argc, char **argv);

}  // namespace otpole
