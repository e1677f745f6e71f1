// Stage energy tests on analytic devices

#include "../solver/AnalyticDevices.hh"
#include "common/Failure.hh"
#include "flow/StageEnergy.hh"
#include "solver/Deck.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

using namespace otpole;
using namespace otpole::testing;

namespace {

const double rail = 1.8;

// A deck that drives the two-pull-down stage with one edge of 1 ns and loads it with 5 fF.
// The edge is slow so that the through current outweighs what the gate couples onto the output.
std::string stageDeck(Edge inputEdge)
{
  std::string low = inputEdge == Edge::Rise ? "0" : "1.8";
  std::string high = inputEdge == Edge::Rise ? "1.8" : "0";
  return "* two pull-down stage, one edge\n"
         ".include " OTPOLE_FLOW_CASES "/two_pulldown_stage.spice\n"
         ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
         "vvpwr VPWR 0 1.8\nvvgnd VGND 0 0\nvvpb VPB 0 1.8\nvvnb VNB 0 0\n"
         "vin A 0 pwl(0 " + low + " 0.1n " + low + " 1.1n " + high + ")\n"
         "cload X 0 5f\n"
         "xcell A VGND VNB VPB VPWR X two_pulldown_stage\n"
         ".tran 1p 2n\n.end\n";
}

// The stage's three devices with an NMOS threshold of each pull-down given.
void addDevices(AnalyticLibrary &library, double wideThreshold, double narrowThreshold)
{
  EkvParameters wide, narrow, p;
  wide.threshold = wideThreshold;
  narrow.threshold = narrowThreshold;
  p.pmos = true;
  p.transconductance = 50e-6;
  library.add<EkvMosfet>(geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15), wide);
  library.add<EkvMosfet>(geometry("sky130_fd_pr__nfet_01v8", 0.42, 0.15), narrow);
  library.add<EkvMosfet>(geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), p);
}

struct StageRun
{
  Circuit circuit;
  TransientResult run;
  StagePlace place;
};

StageRun runStage(const AnalyticLibrary &library, Edge inputEdge)
{
  StageRun stage{buildCircuit(parseDeckText(stageDeck(inputEdge), "two pull-down stage", "."), library), {}, {}};
  stage.run = runTransient(stage.circuit);
  stage.place.inputNet = stage.place.inputNode = "A";
  stage.place.outputNet = stage.place.outputNode = "X";
  stage.place.inputEdge = inputEdge;
  stage.place.rail = rail;
  stage.place.start = 0.0;
  stage.place.stop = 2e-9;
  return stage;
}

double thresholdOf(const AnalyticLibrary &library, double width)
{
  const MosfetModel &model = library.mosfet(geometry("sky130_fd_pr__nfet_01v8", width, 0.15));
  return constantCurrentThreshold(model, rail, thresholdCurrent(model.geometry(), 1.0));
}

}  // namespace

TEST(StageEnergy, NetNodesTakeThePortAndItsSubNodes)
{
  AnalyticLibrary library;
  addDevices(library, 0.45, 0.45);
  Circuit circuit = buildCircuit(parseDeckText(stageDeck(Edge::Rise), "two pull-down stage", "."), library);
  std::vector<int> nodes = netNodes(circuit, "X");
  std::cout << "  net X has " << nodes.size() << " nodes\n";
  EXPECT_EQ(nodes.size(), 2u);
  EXPECT_EQ(netNodes(circuit, "A").size(), 3u);
  EXPECT_THROW(netNodes(circuit, "a_99_99#"), Failure);
}

TEST(StageEnergy, LeastThresholdOnTheInputInBothOrders)
{
  // give the lower threshold to each pull-down in turn
  for (bool wideLower : {true, false}) {
    AnalyticLibrary library;
    addDevices(library, wideLower ? 0.40 : 0.50, wideLower ? 0.50 : 0.40);
    StageRun stage = runStage(library, Edge::Rise);
    StageEnergy energy = stageEnergy(stage.circuit, stage.run, stage.place);
    double expected = std::min(thresholdOf(library, 0.65), thresholdOf(library, 0.42));
    std::cout << "  " << (wideLower ? "wide" : "narrow") << " pull-down lower: Vtn " << energy.vtn << " V, expected "
              << expected << " V\n";
    EXPECT_NEAR(energy.vtn, expected, 1e-9);
    EXPECT_NEAR(energy.vtn, thresholdOf(library, wideLower ? 0.65 : 0.42), 1e-9);
  }
}

TEST(StageEnergy, RisingOutputDrawsItsChargeAndItsShortCircuit)
{
  // the PMOS charges the load and the stage's own capacitance, and the pull-downs shoot through
  AnalyticLibrary library;
  addDevices(library, 0.45, 0.45);
  StageRun stage = runStage(library, Edge::Fall);
  StageEnergy energy = stageEnergy(stage.circuit, stage.run, stage.place);
  std::cout << "  " << windowText(energy.window, rail, energy.vtn, energy.vtp) << ", short-circuit "
            << energy.shortCircuit.total() * 1e15 << " fJ, C " << energy.switchedCapacitance * 1e15 << " fF, C VDD^2 "
            << energy.capacitiveEnergy * 1e15 << " fJ, supply " << energy.supplyEnergy * 1e15 << " fJ\n";
  ASSERT_FALSE(energy.window.empty);
  EXPECT_GT(energy.shortCircuit.total(), 0.0);

  // the switched capacitance holds the 5 fF load, the 1 fF wire and the devices' own, and not twice that
  EXPECT_GT(energy.switchedCapacitance, 6e-15);
  EXPECT_LT(energy.switchedCapacitance, 12e-15);

  // the supply gives C VDD^2 and the through current, which flows almost all inside the window
  EXPECT_GT(energy.supplyEnergy, energy.capacitiveEnergy);
  EXPECT_NEAR(energy.supplyEnergy - energy.capacitiveEnergy, energy.shortCircuit.total(),
              0.2 * energy.shortCircuit.total());
}

TEST(StageEnergy, FallingOutputDrawsOnlyItsShortCircuit)
{
  AnalyticLibrary library;
  addDevices(library, 0.45, 0.45);
  StageRun stage = runStage(library, Edge::Rise);
  StageEnergy energy = stageEnergy(stage.circuit, stage.run, stage.place);
  std::cout << "  " << windowText(energy.window, rail, energy.vtn, energy.vtp) << ", short-circuit "
            << energy.shortCircuit.total() * 1e15 << " fJ, supply " << energy.supplyEnergy * 1e15 << " fJ\n";
  EXPECT_GT(energy.shortCircuit.total(), 0.0);

  // the PMOS gives only the through current, so the supply stays near the short-circuit energy
  EXPECT_NEAR(energy.supplyEnergy, energy.shortCircuit.total(), 0.2 * energy.shortCircuit.total());
}

TEST(StageEnergy, StageWithoutAPolarityOnItsInputFails)
{
  // the load capacitor's net drives no gate, so no threshold can be read from it
  AnalyticLibrary library;
  addDevices(library, 0.45, 0.45);
  StageRun stage = runStage(library, Edge::Rise);
  stage.place.inputNet = "X";
  EXPECT_THROW(stageEnergy(stage.circuit, stage.run, stage.place), Failure);
}
