// Isolation deck tests

#include "common/Failure.hh"
#include "measure/DeckTemplate.hh"
#include "measure/IsolationDecks.hh"

#include "KitPaths.hh"
#include "SkyThresholds.hh"

#include <gtest/gtest.h>

#include <iostream>

using namespace otpole;

namespace {

DeckSetting setting()
{
  return {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "A SLEEP VGND VNB VPB VPWR X", "/tmp/cell.spice", kitModelLibrary(),
          "tt", 25.0, 1.8};
}

IsolationArcPoint sleepFall()
{
  IsolationArcPoint point;
  point.inputPin = "SLEEP";
  point.sidePin = "A";
  point.sideHigh = false;
  point.inputEdge = Edge::Fall;
  point.outputEdge = Edge::Fall;
  point.inputShape = {{0.0, 0.0}, {0.2e-9, 1.0}};
  point.load = 5e-15;
  point.start = 0.1e-9;
  point.step = 1e-12;
  point.stop = 2e-9;
  point.thresholds = skyThresholds();
  return point;
}

std::string arcTemplate()
{
  return readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_arc.sp");
}

}  // namespace

TEST(InputEdge, RisingAndFallingCorners)
{
  EdgeShape ramp{{0.0, 0.0}, {1e-10, 0.5}, {2e-10, 1.0}};
  EXPECT_EQ(edgePwl(ramp, 1e-10, 0.0, 1.8, Edge::Rise), "0 0 1e-10 0 2e-10 0.9 3e-10 1.8");
  EXPECT_EQ(edgePwl(ramp, 1e-10, 0.0, 1.8, Edge::Fall), "0 1.8 1e-10 1.8 2e-10 0.9 3e-10 0");
  EXPECT_EQ(edgePwl(ramp, 5e-11, 0.2, 1.2, Edge::Rise), "0 0.2 5e-11 0.2 1.5e-10 0.7 2.5e-10 1.2");
}

TEST(InputEdge, OppositeEdgeComesFirst)
{
  std::printf("placing a fall after a rise and a rise after a fall\n");
  EdgeShape ramp{{0.0, 0.0}, {1e-10, 0.5}, {2e-10, 1.0}};
  EXPECT_EQ(afterOppositePwl(ramp, 1e-10, 1e-9, 0.0, 1.8, Edge::Fall),
            "0 0 1e-10 0 2e-10 0.9 3e-10 1.8 1e-09 1.8 1.1e-09 0.9 1.2e-09 0");
  EXPECT_EQ(afterOppositePwl(ramp, 1e-10, 1e-9, 0.0, 1.8, Edge::Rise),
            "0 1.8 1e-10 1.8 2e-10 0.9 3e-10 0 1e-09 0 1.1e-09 0.9 1.2e-09 1.8");

  std::printf("refusing a measured edge that starts as the opposite edge ends, or before\n");
  EXPECT_THROW(afterOppositePwl(ramp, 1e-10, 3e-10, 0.0, 1.8, Edge::Fall), Failure);
  EXPECT_THROW(afterOppositePwl(ramp, 1e-10, 2e-10, 0.0, 1.8, Edge::Fall), Failure);
  EXPECT_NO_THROW(afterOppositePwl(ramp, 1e-10, 3.001e-10, 0.0, 1.8, Edge::Fall));
  EXPECT_THROW(afterOppositePwl({}, 1e-10, 1e-9, 0.0, 1.8, Edge::Fall), Failure);
}

TEST(InputEdge, GarbledShapeFails)
{
  EXPECT_THROW(edgePwl({}, 1e-10, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{0.0, 0.0}}, 1e-10, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{1e-12, 0.0}, {1e-10, 1.0}}, 1e-10, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{0.0, 0.0}, {1e-10, 0.99}}, 1e-10, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{0.0, 0.0}, {1e-10, 1.1}, {2e-10, 1.0}}, 1e-10, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{0.0, 0.0}, {1e-10, 0.5}, {1e-10, 1.0}}, 1e-10, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{0.0, 0.0}, {1e-10, 1.0}}, 0.0, 0.0, 1.8, Edge::Rise), Failure);
  EXPECT_THROW(edgePwl({{0.0, 0.0}, {1e-10, 1.0}}, 1e-10, 1.8, 1.8, Edge::Rise), Failure);
}

TEST(IsolationArc, ThresholdsFollowTheRailSource)
{
  // fill at a moved VPWR
  DeckSetting moved = setting();
  moved.vpwr = 1.2;
  auto values = isolationArcValues(moved, sleepFall());
  EXPECT_EQ(values.at("vpwr"), "1.2");
  EXPECT_EQ(values.at("in_mid"), "0.6");
  EXPECT_EQ(values.at("out_mid"), "0.6");
  EXPECT_EQ(values.at("out_slew_trig"), "0.96");
  EXPECT_EQ(values.at("out_slew_targ"), "0.24");
  EXPECT_EQ(values.at("in_pwl"), "0 1.2 1e-10 1.2 3e-10 0");
  EXPECT_EQ(values.at("in_edge"), "fall");
  EXPECT_EQ(values.at("out_edge"), "fall");
  EXPECT_EQ(values.at("side_level"), "0");

  // fill the real template with no value left over
  std::string deck = fillTemplate(arcTemplate(), values);
  EXPECT_NE(deck.find("vin SLEEP 0 pwl(0 1.2 1e-10 1.2 3e-10 0)"), std::string::npos);
  EXPECT_NE(deck.find(".meas tran slew_time trig v(X) val=0.96 fall=1 targ v(X) val=0.24 fall=1"), std::string::npos);
  EXPECT_NE(deck.find("integ par('-i(vvpwr)*1.2') from=1e-10 to=2e-09"), std::string::npos);
}

TEST(IsolationArc, InputPowerPointRunsTheOppositeEdgeFirst)
{
  std::printf("filling a SLEEP fall that follows a SLEEP rise, with the window on the fall\n");
  IsolationArcPoint point = sleepFall();
  point.oppositeEdgeStart = 0.1e-9;
  point.start = 1.4e-9;
  point.stop = 3e-9;
  auto values = isolationArcValues(setting(), point);
  EXPECT_EQ(values.at("in_pwl"), "0 0 1e-10 0 3e-10 1.8 1.4e-09 1.8 1.6e-09 0");
  EXPECT_EQ(values.at("t_start"), "1.4e-09");

  std::printf("refusing a fall placed before the rise has ended\n");
  point.start = 0.25e-9;
  EXPECT_THROW(isolationArcValues(setting(), point), Failure);
}

TEST(IsolationArc, RisingOutputOrdersSlewThresholds)
{
  IsolationArcPoint point = sleepFall();
  point.outputEdge = Edge::Rise;
  point.sideHigh = true;
  auto values = isolationArcValues(setting(), point);
  EXPECT_EQ(values.at("out_slew_trig"), "0.36");
  EXPECT_EQ(values.at("out_slew_targ"), "1.44");
  EXPECT_EQ(values.at("side_level"), "1.8");
}

TEST(IsolationArc, UnusablePointFails)
{
  IsolationArcPoint point = sleepFall();
  point.sidePin = "SLEEP";
  EXPECT_THROW(isolationArcValues(setting(), point), Failure);
  point = sleepFall();
  point.stop = 0.25e-9;
  EXPECT_THROW(isolationArcValues(setting(), point), Failure);
  point = sleepFall();
  point.thresholds.slewDerate = 0.0;
  EXPECT_THROW(isolationArcValues(setting(), point), Failure);
  DeckSetting noRail = setting();
  noRail.vpwr = 0.0;
  EXPECT_THROW(isolationArcValues(noRail, sleepFall()), Failure);
}

TEST(IsolationArc, BatchAltersLoadAndEdge)
{
  // build two points that differ in slew and load
  NamedArcPoint first{"s1_c1", sleepFall()};
  NamedArcPoint second{"s2_c2", sleepFall()};
  second.point.load = 1e-14;
  second.point.inputShape = {{0.0, 0.0}, {0.5e-9, 1.0}};
  std::string deck = isolationArcBatch(arcTemplate(), setting(), {first, second});
  std::cout << deck << std::endl;

  // find the runs ahead of .end
  std::size_t control = deck.find(".control\n");
  ASSERT_NE(control, std::string::npos);
  EXPECT_NE(deck.find("echo otpole point s2_c2\nalter cload 1e-14\nalter @vin[pwl] = [ 0 1.8 1e-10 1.8 6e-10 0 ]\n"
                      "tran 1e-12 2e-09\n"),
            std::string::npos);
  const std::string ending = "quit\n.endc\n.end\n";
  ASSERT_GT(deck.size(), ending.size());
  EXPECT_EQ(deck.substr(deck.size() - ending.size()), ending);
}

TEST(IsolationArc, BatchRejectsPointsThatDiffer)
{
  NamedArcPoint first{"s1_c1", sleepFall()};
  NamedArcPoint second{"s2_c2", sleepFall()};
  second.point.sideHigh = !first.point.sideHigh;
  EXPECT_THROW(isolationArcBatch(arcTemplate(), setting(), {first, second}), Failure);
  second = first;
  EXPECT_THROW(isolationArcBatch(arcTemplate(), setting(), {first, second}), Failure);
  second.name = "s2 c2";
  EXPECT_THROW(isolationArcBatch(arcTemplate(), setting(), {first, second}), Failure);
  EXPECT_THROW(isolationArcBatch(arcTemplate(), setting(), {}), Failure);
}

TEST(IsolationArc, BatchRunsEachPointInItsOwnWindow)
{
  std::printf("checking that each point of a batch keeps its own window and measures\n");
  NamedArcPoint first{"s1_c1", sleepFall()};
  NamedArcPoint second{"s2_c2", sleepFall()};
  second.point.stop = 3e-9;
  std::string deck = isolationArcBatch(arcTemplate(), setting(), {first, second});

  // find the second point's run and its window in the measures
  std::size_t point = deck.find("echo otpole point s2_c2\n");
  ASSERT_NE(point, std::string::npos);
  std::size_t run = deck.find("tran " + deckNumber(second.point.step) + " 3e-09\n", point);
  EXPECT_NE(run, std::string::npos);
  std::size_t energy = deck.find("meas tran energy_vpwr integ otpole_expression_", point);
  ASSERT_NE(energy, std::string::npos);
  EXPECT_NE(deck.find("to=3e-09", energy), std::string::npos);

  // keep no .meas card in the deck body, where it would run after every point
  EXPECT_EQ(deck.find("\n.meas"), std::string::npos);
}

TEST(IsolationLeakage, FillsTheTemplate)
{
  std::string deck = fillTemplate(readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_leakage.sp"),
                                  isolationLeakageValues(setting(), "A", "SLEEP"));
  EXPECT_NE(deck.find(".options gmin=1e-15"), std::string::npos);
  EXPECT_NE(deck.find("alter venable dc=1.8"), std::string::npos);
  EXPECT_THROW(isolationLeakageValues(setting(), "A", "A"), Failure);
}

TEST(IsolationFunction, FillsOneState)
{
  std::string deck = fillTemplate(readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_function.sp"),
                                  isolationFunctionValues(setting(), "A", "SLEEP", true, false));
  EXPECT_NE(deck.find("vdata A 0 1.8\nvenable SLEEP 0 0\n"), std::string::npos);
}

TEST(IsolationPin, ReferenceDriverHoldsTheSidePinAndStepsThroughItsResistor)
{
  std::printf("filling the pin deck of SLEEP falling with a 15 kOhm reference driver\n");
  std::string pinTemplate = readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_pin.sp");
  IsolationArcPoint point = sleepFall();
  point.inputShape = {{0.0, 0.0}, {1e-12, 1.0}};
  point.driverResistance = 15e3;
  std::string deck = fillTemplate(pinTemplate, isolationArcValues(setting(), point));
  EXPECT_NE(deck.find("vside A 0 0\nvin drive 0 pwl(0 1.8 1e-10 1.8 1.01e-10 0)\nrdrive drive SLEEP 15000\n"),
            std::string::npos);
  EXPECT_NE(deck.find(".meas tran driver_delay trig v(drive) val=0.9 fall=1 targ v(SLEEP) val=0.9 fall=1"),
            std::string::npos);

  // leave the resistance out of an arc deck
  point.driverResistance = 0.0;
  EXPECT_EQ(isolationArcValues(setting(), point).count("resistance"), 0u);
  EXPECT_THROW(fillTemplate(pinTemplate, isolationArcValues(setting(), point)), Failure);
}
