// Inverter chain tests

#include "common/Failure.hh"
#include "flow/Chain.hh"
#include "measure/DeckTemplate.hh"
#include "solver/Deck.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace otpole;

namespace {

std::string deckPath(const std::string &name)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/decks/" + name;
}

ChainTemplates repositoryTemplates()
{
  return {readTemplate(deckPath("inverter_chain.sp")), readTemplate(deckPath("inverter_chain_stage.sp")),
          readTemplate(deckPath("inverter_chain_measure.sp"))};
}

std::vector<std::string> linesOf(const std::string &text)
{
  std::vector<std::string> lines;
  std::istringstream reader(text);
  for (std::string line; std::getline(reader, line);)
    lines.push_back(line);
  return lines;
}

// The measures of a 2-stage chain as ngspice writes them.
std::string twoStageLog()
{
  return "  Measurements for Transient Analysis\n"
         "n0_rise             =   2.02062e-10\n"
         "n0_fall             =   1.04618e-09\n"
         "n1_rise             =   1.13956e-09\n"
         "n1_fall             =   2.49630e-10\n"
         "n2_rise             =   3.05288e-10\n"
         "n2_fall             =   1.17423e-09\n"
         "Total analysis time (seconds) = 0.697372\n";
}

void expectFailure(const std::string &log, const std::string &part)
{
  try {
    spiceNodeCrossings(log, {"n0", "n1", "n2"});
    FAIL() << "the log was read";
  } catch (const Failure &failure) {
    std::printf("  failed as it should: %s\n", failure.what());
    EXPECT_NE(std::string(failure.what()).find(part), std::string::npos) << failure.what();
  }
}

StagePairDelay delays(double rise, double fall)
{
  return {rise, fall, 0.5 * (rise + fall)};
}

}  // namespace

TEST(Chain, StageOrderAndTaper)
{
  std::printf("checking the stage order and taper of both chains\n");
  ChainSpec four = fourStageChain();
  ASSERT_EQ(four.stages.size(), 4u);
  EXPECT_EQ(four.stages[0], "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(four.stages[1], "sky130_fd_sc_hd__inv_2");
  EXPECT_EQ(four.stages[2], "sky130_fd_sc_hd__inv_4");
  EXPECT_EQ(four.stages[3], "sky130_fd_sc_hd__inv_8");
  EXPECT_EQ(four.load, "sky130_fd_sc_hd__inv_16");
  EXPECT_EQ(four.taper, 2.0);
  EXPECT_NO_THROW(checkTaper(four));

  ChainSpec long29 = twentyNineStageChain();
  ASSERT_EQ(long29.stages.size(), 29u);
  for (const auto &cell : long29.stages)
    EXPECT_EQ(cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(long29.load, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(long29.taper, 1.0);
  EXPECT_NO_THROW(checkTaper(long29));

  std::printf("breaking the taper in a stage and in the load\n");
  ChainSpec broken = four;
  std::swap(broken.stages[1], broken.stages[2]);
  EXPECT_THROW(checkTaper(broken), Failure);
  broken = four;
  broken.load = "sky130_fd_sc_hd__inv_12";
  EXPECT_THROW(checkTaper(broken), Failure);
  broken = four;
  broken.taper = 3.0;
  EXPECT_THROW(checkTaper(broken), Failure);
  broken.stages.clear();
  EXPECT_THROW(checkTaper(broken), Failure);

  std::printf("reading inverter sizes from names\n");
  EXPECT_EQ(inverterSize("sky130_fd_sc_hd__inv_16"), 16);
  EXPECT_THROW(inverterSize("sky130_fd_sc_hd__buf_1"), Failure);
  EXPECT_THROW(inverterSize("nokit__inv_1"), Failure);
  EXPECT_THROW(inverterSize("sky130_fd_sc_hd__inv_"), Failure);
  EXPECT_THROW(inverterSize("sky130_fd_sc_hd__inv_1x"), Failure);
  EXPECT_THROW(inverterSize("sky130_fd_sc_hd__inv_0"), Failure);
}

TEST(Chain, StageLinesRunInputToOutput)
{
  std::printf("filling the stage template for the 4-stage chain\n");
  std::string lines = chainStageLines(readTemplate(deckPath("inverter_chain_stage.sp")), fourStageChain());
  std::vector<std::string> instances;
  for (const auto &line : linesOf(lines))
    if (!line.empty() && line[0] == 'x')
      instances.push_back(line);
  ASSERT_EQ(instances.size(), 5u);
  EXPECT_EQ(instances[0], "xs1 n0 VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(instances[1], "xs2 n1 VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_2");
  EXPECT_EQ(instances[2], "xs3 n2 VGND VNB VPB VPWR n3 sky130_fd_sc_hd__inv_4");
  EXPECT_EQ(instances[3], "xs4 n3 VGND VNB VPB VPWR n4 sky130_fd_sc_hd__inv_8");
  EXPECT_EQ(instances[4], "xload n4 VGND VNB VPB VPWR nload sky130_fd_sc_hd__inv_16");

  std::vector<std::string> nodes = chainNodes(twentyNineStageChain());
  ASSERT_EQ(nodes.size(), 30u);
  EXPECT_EQ(nodes.front(), "n0");
  EXPECT_EQ(nodes.back(), "n29");
}

TEST(Chain, FilledMeasures)
{
  std::printf("filling the measure template for two nodes\n");
  std::string lines = chainMeasureLines(readTemplate(deckPath("inverter_chain_measure.sp")), {"n0", "n1"}, 0.9, 0.8);
  std::vector<std::string> measures;
  for (const auto &line : linesOf(lines))
    if (line.rfind(".meas", 0) == 0)
      measures.push_back(line);
  ASSERT_EQ(measures.size(), 4u);
  EXPECT_EQ(measures[0], ".meas tran n0_rise when v(n0)=0.9 rise=1");
  EXPECT_EQ(measures[1], ".meas tran n0_fall when v(n0)=0.8 fall=1");
  EXPECT_EQ(measures[2], ".meas tran n1_rise when v(n1)=0.9 rise=1");
  EXPECT_EQ(measures[3], ".meas tran n1_fall when v(n1)=0.8 fall=1");
  EXPECT_THROW(chainMeasureLines(readTemplate(deckPath("inverter_chain_measure.sp")), {}, 0.9, 0.9), Failure);
}

TEST(Chain, SolverReadsTheFilledDeck)
{
  std::printf("filling a whole 4-stage deck and reading it with the solver's deck reader\n");
  std::string folder = std::string(OTPOLE_TEST_RUNS) + "/chain_deck";
  std::filesystem::create_directories(folder);

  // stand in for the kit inverters with resistors, since no kit file is copied into tests
  std::ofstream netlist(folder + "/inverters.spice");
  for (int size : {1, 2, 4, 8, 16})
    netlist << ".subckt sky130_fd_sc_hd__inv_" << size << " A VGND VNB VPB VPWR Y\nr1 A Y 1k\n.ends\n";
  netlist.close();

  ChainDeckSetting setting;
  setting.models = "/nowhere/sky130.lib.spice";
  setting.process = "tt";
  setting.vpwr = 1.8;
  setting.netlist = folder + "/inverters.spice";
  EdgeShape ramp = {{0.0, 0.0}, {0.2e-9, 1.0}};
  setting.window = chainWindow(4, 0.2e-9);
  setting.inputPwl = pulsePwl(ramp, ramp, setting.window.riseStart, setting.window.fallStart, 1.8);
  setting.riseLevel = 0.9;
  setting.fallLevel = 0.9;
  std::string text = chainDeck(repositoryTemplates(), fourStageChain(), setting);
  Deck deck = parseDeckText(text, "chain4", folder);
  EXPECT_EQ(deck.measures.size(), 10u);
  EXPECT_EQ(deck.resistors.size(), 5u);
  ASSERT_EQ(deck.sources.size(), 5u);
  EXPECT_NEAR(deck.tran.stop, setting.window.stop, 1e-18);
  EXPECT_EQ(placeholderNames(text).size(), 0u);
}

TEST(Chain, PulseAndWindow)
{
  std::printf("placing the input pulse in the window\n");
  ChainWindow window = chainWindow(29, 0.2e-9);
  EXPECT_GT(window.fallStart, window.riseStart + 0.2e-9);
  EXPECT_NEAR(window.stop - window.fallStart, window.fallStart - window.riseStart, 1e-15);
  EXPECT_GE(window.step, 1e-12);
  EXPECT_LE(window.step, 5e-12);
  EXPECT_THROW(chainWindow(0, 0.2e-9), Failure);

  EdgeShape ramp = {{0.0, 0.0}, {0.1e-9, 0.5}, {0.2e-9, 1.0}};
  EXPECT_EQ(pulsePwl(ramp, ramp, 1e-10, 1e-9, 1.8), "0 0 1e-10 0 2e-10 0.9 3e-10 1.8 1e-09 1.8 1.1e-09 0.9 1.2e-09 0");
  EXPECT_THROW(pulsePwl(ramp, ramp, 1e-10, 2.9e-10, 1.8), Failure);
}

TEST(Chain, KitSubcircuitsAreCopiedWhole)
{
  std::printf("copying subcircuits out of a netlist text\n");
  std::string text = "* a netlist\n.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nr1 A Y 2k\n.ends\n"
                     ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nr1 A Y 1k\n.ends\n"
                     ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nr1 A X 1k\n.ends\n";
  std::string copied = kitSubcircuits(text, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1"});
  EXPECT_EQ(copied, ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nr1 A Y 1k\n.ends\n"
                    ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nr1 A Y 2k\n.ends\n");
  EXPECT_THROW(kitSubcircuits(text, {"sky130_fd_sc_hd__inv_4"}), Failure);
  EXPECT_THROW(kitSubcircuits(text, {"sky130_fd_sc_hd__buf_1"}), Failure);
  EXPECT_THROW(kitSubcircuits(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nr1 A Y 1k\n",
                              {"sky130_fd_sc_hd__inv_1"}),
               Failure);
}

TEST(Chain, NgspiceOutputIntoCrossings)
{
  std::printf("reading the crossings of a 2-stage log\n");
  std::vector<NodeCrossings> nodes = spiceNodeCrossings(twoStageLog(), {"n0", "n1", "n2"});
  ASSERT_EQ(nodes.size(), 3u);
  EXPECT_DOUBLE_EQ(nodes[0].rise, 2.02062e-10);
  EXPECT_DOUBLE_EQ(nodes[1].fall, 2.49630e-10);
  EXPECT_DOUBLE_EQ(nodes[2].fall, 1.17423e-09);

  std::printf("forming the stages: a rising input makes the output fall\n");
  std::vector<StageCrossings> stages = chainStageCrossings(nodes);
  ASSERT_EQ(stages.size(), 2u);
  PairDelays pair = pairDelays(stages);
  EXPECT_NEAR(pair.stages[0].rise, 2.49630e-10 - 2.02062e-10, 1e-22);
  EXPECT_NEAR(pair.stages[0].fall, 1.13956e-09 - 1.04618e-09, 1e-22);
  EXPECT_NEAR(pair.stages[1].rise, 1.17423e-09 - 1.13956e-09, 1e-22);
  EXPECT_NEAR(pair.stages[1].fall, 3.05288e-10 - 2.49630e-10, 1e-22);
  EXPECT_THROW(chainStageCrossings({nodes[0]}), Failure);

  std::printf("failing on a missing, failed or garbled measure\n");
  std::string log = twoStageLog();
  std::string missing = log;
  missing.erase(missing.find("n1_fall"), std::string("n1_fall             =   2.49630e-10\n").size());
  expectFailure(missing, "n1_fall");
  std::string failed = log;
  failed.replace(failed.find("2.49630e-10"), 11, "failed");
  expectFailure(failed, "n1_fall");
  std::string garbled = log;
  garbled.replace(garbled.find("2.49630e-10"), 11, "2.4963x-10");
  expectFailure(garbled, "garbled");
  expectFailure("", "no results");
}

TEST(Chain, WaveMustFitThePulse)
{
  std::printf("checking that each wave crosses inside its half of the pulse\n");
  ChainWindow window;
  window.riseStart = 0.1e-9;
  window.fallStart = 1e-9;
  window.stop = 2e-9;
  std::vector<NodeCrossings> nodes = {{0.2e-9, 1.1e-9}, {1.2e-9, 0.3e-9}, {0.4e-9, 1.3e-9}};
  EXPECT_NO_THROW(checkWaveFits(nodes, window, "test"));
  nodes[2].rise = 1.01e-9;
  EXPECT_THROW(checkWaveFits(nodes, window, "test"), Failure);
  nodes[2].rise = 0.4e-9;
  nodes[1].rise = 2.01e-9;
  EXPECT_THROW(checkWaveFits(nodes, window, "test"), Failure);
}

TEST(Chain, GateJustInsideAndJustPastEachEdge)
{
  // ngspice gives 50 ps and 100 ps, so the allowances are 2.5 ps and 5 ps
  StagePairDelay spice = delays(50e-12, 100e-12);
  for (double sign : {1.0, -1.0}) {
    std::printf("moving the rise %s ngspice's by just under and just over 2.5 ps\n", sign > 0 ? "above" : "below");
    EXPECT_TRUE(stageGate("stage 1", delays(50e-12 + sign * 2.49e-12, 100e-12), spice, timingBound).passes());
    EXPECT_FALSE(stageGate("stage 1", delays(50e-12 + sign * 2.51e-12, 100e-12), spice, timingBound).passes());

    std::printf("moving the fall %s ngspice's by just under and just over 5 ps\n", sign > 0 ? "above" : "below");
    EXPECT_TRUE(stageGate("stage 1", delays(50e-12, 100e-12 + sign * 4.99e-12), spice, timingBound).passes());
    EXPECT_FALSE(stageGate("stage 1", delays(50e-12, 100e-12 + sign * 5.01e-12), spice, timingBound).passes());
  }

  std::printf("taking 2 ps where 5%% is less\n");
  StagePairDelay fast = delays(20e-12, 40e-12);
  EXPECT_TRUE(stageGate("stage 1", delays(21.99e-12, 40e-12), fast, timingBound).passes());
  EXPECT_FALSE(stageGate("stage 1", delays(22.01e-12, 40e-12), fast, timingBound).passes());
}

TEST(Chain, GateCatchesSwapsAndFactorsOfTwo)
{
  StagePairDelay spice = delays(50e-12, 100e-12);
  std::printf("swapping rise and fall\n");
  StageGate swapped = stageGate("stage 1", delays(100e-12, 50e-12), spice, timingBound);
  EXPECT_TRUE(swapped.separated());
  EXPECT_FALSE(swapped.passes());

  std::printf("doubling and halving both edges\n");
  EXPECT_FALSE(stageGate("stage 1", delays(100e-12, 200e-12), spice, timingBound).passes());
  EXPECT_FALSE(stageGate("stage 1", delays(25e-12, 50e-12), spice, timingBound).passes());
  EXPECT_TRUE(stageGate("stage 1", spice, spice, timingBound).passes());

  std::printf("refusing a point where rise and fall are too close for a swap to show\n");
  // 50 ps and 56 ps allow 2.5 ps and 2.8 ps, so the edges must be more than 5.6 ps apart
  StagePairDelay apart = delays(50e-12, 56e-12);
  StageGate justApart = stageGate("stage 1", apart, apart, timingBound);
  EXPECT_NEAR(justApart.needed, 5.6e-12, 1e-18);
  EXPECT_TRUE(justApart.passes());
  StagePairDelay close = delays(50e-12, 55e-12);
  StageGate tooClose = stageGate("stage 1", close, close, timingBound);
  EXPECT_FALSE(tooClose.separated());
  EXPECT_FALSE(tooClose.passes());
  StagePairDelay closeBelow = delays(55e-12, 50e-12);
  EXPECT_FALSE(stageGate("stage 1", closeBelow, closeBelow, timingBound).passes());
}

TEST(Chain, WorstErrorInBothOrders)
{
  std::printf("picking the worst relative error with the larger one first and last\n");
  Comparison small = compare("small", 101e-12, 100e-12, timingBound);
  Comparison large = compare("large", 30.9e-12, 30e-12, timingBound);
  EXPECT_EQ(worstRelative({small, large}).point, "large");
  EXPECT_EQ(worstRelative({large, small}).point, "large");

  std::printf("comparing magnitudes of errors of both signs\n");
  Comparison low = compare("low", 96e-12, 100e-12, timingBound);
  Comparison high = compare("high", 103e-12, 100e-12, timingBound);
  EXPECT_EQ(worstRelative({low, high}).point, "low");
  EXPECT_EQ(worstRelative({high, low}).point, "low");
  EXPECT_NEAR(relativeError(low), -0.04, 1e-12);

  std::printf("failing on no figures and on a zero reference\n");
  EXPECT_THROW(worstRelative({}), Failure);
  EXPECT_THROW(relativeError(compare("zero", 1e-12, 0.0, timingBound)), Failure);
}

TEST(Chain, ComparisonOfTwoRuns)
{
  std::printf("comparing the solver's pair delays with ngspice's, stage by stage and in total\n");
  std::vector<NodeCrossings> spiceNodes = {{100e-12, 1000e-12}, {1100e-12, 150e-12}, {180e-12, 1160e-12}};
  std::vector<NodeCrossings> solverNodes = {{100e-12, 1000e-12}, {1101e-12, 151e-12}, {181e-12, 1163e-12}};
  PairDelays spice = pairDelays(chainStageCrossings(spiceNodes));
  PairDelays solver = pairDelays(chainStageCrossings(solverNodes));
  ChainComparison comparison = compareChain(solver, spice, timingBound);
  ASSERT_EQ(comparison.rise.size(), 2u);
  EXPECT_NEAR(comparison.rise[0].error(), 1e-12, 1e-21);
  EXPECT_NEAR(comparison.fall[0].error(), 1e-12, 1e-21);
  EXPECT_NEAR(comparison.rise[1].error(), 2e-12, 1e-21);
  EXPECT_NEAR(comparison.total.reference, 0.5 * (50e-12 + 100e-12 + 30e-12 + 60e-12), 1e-21);
  EXPECT_EQ(comparison.stageFigures().size(), 6u);
  EXPECT_EQ(worstRelative(comparison.stageFigures()).point, "stage 2 rise");

  PairDelays one = pairDelays({chainStageCrossings(spiceNodes).front()});
  EXPECT_THROW(compareChain(one, spice, timingBound), Failure);
}
