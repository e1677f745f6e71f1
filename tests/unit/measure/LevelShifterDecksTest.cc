// Level-shifter deck tests

#include "common/Failure.hh"
#include "measure/DeckTemplate.hh"
#include "measure/IsolationDecks.hh"
#include "measure/LevelShifterDecks.hh"

#include "KitPaths.hh"
#include "SkyThresholds.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <sstream>

using namespace otpole;

namespace {

// The input rail at 1.2 V under VPWR and VPB at 1.8 V
DeckSetting setting()
{
  DeckSetting setting;
  setting.cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1";
  setting.ports = "A LOWLVPWR VGND VPB VPWR X";
  setting.netlist = "/tmp/cell.spice";
  setting.models = kitModelLibrary();
  setting.process = "tt";
  setting.temperature = 25.0;
  setting.vpwr = 1.8;
  setting.inputRail = "LOWLVPWR";
  setting.inputRailLevel = 1.2;
  setting.vpb = 1.8;
  return setting;
}

IsolationArcPoint aRise()
{
  IsolationArcPoint point;
  point.inputPin = "A";
  point.inputEdge = Edge::Rise;
  point.outputEdge = Edge::Rise;
  point.inputShape = {{0.0, 0.0}, {0.2e-9, 1.0}};
  point.load = 5e-15;
  point.start = 0.1e-9;
  point.step = 1e-12;
  point.stop = 2e-9;
  point.thresholds = skyThresholds();
  return point;
}

std::string deckTemplate(const std::string &name)
{
  return readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/" + name);
}

// Replace one line of a template, failing when the template no longer holds it
std::string replaced(const std::string &text, const std::string &from, const std::string &to)
{
  std::size_t at = text.find(from);
  if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
    throw Failure("test template: '" + from + "' is not in the template once");
  return text.substr(0, at) + to + text.substr(at + from.size());
}

// The last level of a corner list such as "0 0 1e-10 0 3e-10 1.2"
double lastLevel(const std::string &pwl)
{
  std::istringstream reader(pwl);
  std::string word, last;
  while (reader >> word)
    last = word;
  return std::strtod(last.c_str(), nullptr);
}

void expectFailureNaming(const DeckSetting &bad, const std::string &part)
{
  try {
    levelShifterArcValues(deckTemplate("level_shifter_arc.sp"), bad, aRise());
    FAIL() << "the setting was filled";
  } catch (const Failure &failure) {
    std::string message = failure.what();
    std::printf("  refused: %s\n", message.c_str());
    EXPECT_NE(message.find(bad.cell), std::string::npos) << message;
    EXPECT_NE(message.find(part), std::string::npos) << message;
  }
}

}  // namespace

TEST(RailLevels, ReadsPlainAndDcSources)
{
  std::printf("reading a plain source and a dc source\n");
  auto levels = railLevels("vvpwr VPWR 0 1.8\nvx LOWLVPWR 0 dc 1.2\n", {"VPWR", "LOWLVPWR"});
  EXPECT_EQ(levels.size(), 2u);
  EXPECT_DOUBLE_EQ(levels.at("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(levels.at("LOWLVPWR"), 1.2);

  std::printf("matching node names and dc in any case\n");
  levels = railLevels("VVPWR vpwr 0 1.8\nVx lowlvpwr 0 DC 1.2\n", {"VPWR", "LowLvPwr"});
  EXPECT_DOUBLE_EQ(levels.at("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(levels.at("LowLvPwr"), 1.2);
}

TEST(RailLevels, IgnoresOtherElements)
{
  std::printf("reading VPWR among resistors, capacitors, instances, comments and other sources\n");
  std::string deck = "* vvpwr VPWR 0 9\n"
                     "rleak VPWR 0 1k\n"
                     "cdecouple VPWR 0 1p\n"
                     "ileak VPWR 0 1n\n"
                     "xcell A LOWLVPWR VGND VPB VPWR X cell\n"
                     "vin A 0 pwl(0 0 1e-10 1.2)\n"
                     "vvpb VPB 0 1.5\n"
                     ".meas tran delay trig v(A) val=0.6 rise=1 targ v(X) val=0.9 rise=1\n"
                     "vvpwr VPWR 0 1.8\n";
  auto levels = railLevels(deck, {"VPWR"});
  EXPECT_EQ(levels.size(), 1u);
  EXPECT_DOUBLE_EQ(levels.at("VPWR"), 1.8);
}

TEST(RailLevels, MissingRepeatedOrGarbledSourceFails)
{
  std::printf("refusing a node with no source\n");
  EXPECT_THROW(railLevels("vvpwr VPWR 0 1.8\n", {"VPWR", "LOWLVPWR"}), Failure);
  EXPECT_THROW(railLevels("", {"VPWR"}), Failure);

  std::printf("refusing a node with two sources, in the same or another case\n");
  EXPECT_THROW(railLevels("vvpwr VPWR 0 1.8\nvsecond VPWR 0 1.8\n", {"VPWR"}), Failure);
  EXPECT_THROW(railLevels("vvpwr VPWR 0 1.8\nvsecond vpwr 0 dc 1.2\n", {"VPWR"}), Failure);

  std::printf("refusing garbled values\n");
  EXPECT_THROW(railLevels("vvpwr VPWR 0 1.8x\n", {"VPWR"}), Failure);
  EXPECT_THROW(railLevels("vvpwr VPWR 0 {vpwr}\n", {"VPWR"}), Failure);
  EXPECT_THROW(railLevels("vvpwr VPWR 0 dc\n", {"VPWR"}), Failure);
  EXPECT_THROW(railLevels("vvpwr VPWR 0 nan\n", {"VPWR"}), Failure);

  std::printf("refusing a source that is not plain DC\n");
  EXPECT_THROW(railLevels("vx LOWLVPWR 0 pwl(0 0 1e-10 1.2)\n", {"LOWLVPWR"}), Failure);
  EXPECT_THROW(railLevels("vx LOWLVPWR 0 pwl 0 0 1e-10 1.2\n", {"LOWLVPWR"}), Failure);
  EXPECT_THROW(railLevels("vx LOWLVPWR 0 dc 1.2 ac 1\n", {"LOWLVPWR"}), Failure);
}

TEST(LevelShifterArc, ThresholdsFollowEachPinsRailAtUnequalRails)
{
  std::printf("filling A rise to X rise with LOWLVPWR at 1.2 V and VPWR at 1.8 V\n");
  std::string arcTemplate = deckTemplate("level_shifter_arc.sp");
  auto values = levelShifterArcValues(arcTemplate, setting(), aRise());
  EXPECT_EQ(values.at("in_mid"), "0.6");
  EXPECT_EQ(values.at("out_mid"), "0.9");
  EXPECT_EQ(values.at("out_slew_trig"), "0.36");
  EXPECT_EQ(values.at("out_slew_targ"), "1.44");
  EXPECT_EQ(values.at("in_pwl"), "0 0 1e-10 0 3e-10 1.2");

  // read the filled deck's rail sources
  std::string deck = fillTemplate(arcTemplate, values);
  auto levels = railLevels(deck, {"LOWLVPWR", "VPWR", "VPB"});
  EXPECT_DOUBLE_EQ(levels.at("LOWLVPWR"), 1.2);
  EXPECT_DOUBLE_EQ(levels.at("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(levels.at("VPB"), 1.8);
  EXPECT_NE(deck.find("vlowlvpwr LOWLVPWR 0 1.2\n"), std::string::npos);
  EXPECT_NE(deck.find("vvpwr VPWR 0 1.8\n"), std::string::npos);
  EXPECT_NE(deck.find(".meas tran delay trig v(A) val=0.6 rise=1 targ v(X) val=0.9 rise=1"), std::string::npos);

  std::printf("swapping the slew thresholds on a falling output\n");
  IsolationArcPoint fall = aRise();
  fall.inputEdge = Edge::Fall;
  fall.outputEdge = Edge::Fall;
  values = levelShifterArcValues(arcTemplate, setting(), fall);
  EXPECT_EQ(values.at("in_mid"), "0.6");
  EXPECT_EQ(values.at("out_mid"), "0.9");
  EXPECT_EQ(values.at("out_slew_trig"), "1.44");
  EXPECT_EQ(values.at("out_slew_targ"), "0.36");
  EXPECT_EQ(values.at("in_pwl"), "0 1.2 1e-10 1.2 3e-10 0");
}

// Design review finding 11: with the thresholds taken from the deck's own sources, a deck whose
// rails are exchanged measures at the wrong levels, so the arc fails instead of the cell dropping.
TEST(LevelShifterArc, ExchangedRailSourcesMoveTheThresholdsSoTheArcFails)
{
  std::printf("exchanging the values of the VPWR and LOWLVPWR sources in the template\n");
  std::string exchanged = replaced(deckTemplate("level_shifter_arc.sp"), "vvpwr VPWR 0 {vpwr}\n",
                                   "vvpwr VPWR 0 {in_rail_level}\n");
  exchanged = replaced(exchanged, "v{in_rail_lower} {in_rail} 0 {in_rail_level}\n",
                       "v{in_rail_lower} {in_rail} 0 {vpwr}\n");
  auto values = levelShifterArcValues(exchanged, setting(), aRise());

  // take each threshold from the exchanged sources
  EXPECT_EQ(values.at("in_mid"), "0.9");
  EXPECT_EQ(values.at("out_mid"), "0.6");
  EXPECT_EQ(values.at("out_slew_trig"), "0.24");
  EXPECT_EQ(values.at("out_slew_targ"), "0.96");

  // keep the edge on the setting's input rail
  EXPECT_EQ(values.at("in_pwl"), "0 0 1e-10 0 3e-10 1.2");
  std::string deck = fillTemplate(exchanged, values);
  EXPECT_NE(deck.find("vvpwr VPWR 0 1.2\n"), std::string::npos);
  EXPECT_NE(deck.find("vlowlvpwr LOWLVPWR 0 1.8\n"), std::string::npos);
}

TEST(LevelShifterArc, UnusableSettingOrPointFails)
{
  std::string arcTemplate = deckTemplate("level_shifter_arc.sp");

  std::printf("refusing a side pin and an unusable input pin\n");
  IsolationArcPoint point = aRise();
  point.sidePin = "SLEEP";
  EXPECT_THROW(levelShifterArcValues(arcTemplate, setting(), point), Failure);
  point = aRise();
  point.inputPin = "X";
  EXPECT_THROW(levelShifterArcValues(arcTemplate, setting(), point), Failure);
  point.inputPin = "";
  EXPECT_THROW(levelShifterArcValues(arcTemplate, setting(), point), Failure);

  std::printf("refusing a setting with no input rail\n");
  DeckSetting bad = setting();
  bad.inputRail = "";
  EXPECT_THROW(levelShifterArcValues(arcTemplate, bad, aRise()), Failure);

  std::printf("refusing an input rail that is VPWR or VPB, whose node then has two sources\n");
  bad.inputRail = "VPWR";
  EXPECT_THROW(levelShifterArcValues(arcTemplate, bad, aRise()), Failure);
  bad.inputRail = "VPB";
  EXPECT_THROW(levelShifterArcValues(arcTemplate, bad, aRise()), Failure);

  std::printf("refusing rails at 0 V and below, naming the cell and the value\n");
  bad = setting();
  bad.inputRailLevel = 0.0;
  expectFailureNaming(bad, "LOWLVPWR at 0");
  bad.inputRailLevel = -1.2;
  expectFailureNaming(bad, "LOWLVPWR at -1.2");
  bad = setting();
  bad.vpwr = 0.0;
  expectFailureNaming(bad, "VPWR at 0");
  bad = setting();
  bad.vpb = 0.0;
  expectFailureNaming(bad, "VPB at 0");

  std::printf("accepting rails just above 0 V\n");
  bad = setting();
  bad.inputRailLevel = 1e-3;
  EXPECT_NO_THROW(levelShifterArcValues(arcTemplate, bad, aRise()));

  std::printf("refusing a window that ends before or as the edge ends, and taking one just after\n");
  point = aRise();
  point.stop = 0.25e-9;
  EXPECT_THROW(levelShifterArcValues(arcTemplate, setting(), point), Failure);
  point.stop = 0.3e-9;
  EXPECT_THROW(levelShifterArcValues(arcTemplate, setting(), point), Failure);
  point.stop = 0.3001e-9;
  EXPECT_NO_THROW(levelShifterArcValues(arcTemplate, setting(), point));
}

TEST(LevelShifterFunction, DataHighIsTheInputRail)
{
  std::printf("filling the data pin high at the input rail and low at 0 V\n");
  auto high = levelShifterFunctionValues(setting(), "A", true);
  EXPECT_EQ(high.at("data_level"), "1.2");
  auto low = levelShifterFunctionValues(setting(), "A", false);
  EXPECT_EQ(low.at("data_level"), "0");

  // fill the real template
  std::string deck = fillTemplate(deckTemplate("level_shifter_function.sp"), high);
  EXPECT_NE(deck.find("vdata A 0 1.2\n"), std::string::npos);
  EXPECT_NE(deck.find("vlowlvpwr LOWLVPWR 0 1.2\n"), std::string::npos);
  EXPECT_THROW(levelShifterFunctionValues(setting(), "", true), Failure);
}

TEST(LevelShifterLeakage, FillsEveryPlaceholder)
{
  std::printf("filling the leakage template, which throws on a placeholder left over\n");
  std::string deck;
  EXPECT_NO_THROW(deck = fillTemplate(deckTemplate("level_shifter_leakage.sp"),
                                      levelShifterLeakageValues(setting(), "A")));
  EXPECT_NE(deck.find("alter vdata dc=1.2\n"), std::string::npos);
  EXPECT_NE(deck.find("let leakage_lowlvpwr_data1 = -i(vlowlvpwr) * 1.2\n"), std::string::npos);
  EXPECT_THROW(levelShifterLeakageValues(setting(), ""), Failure);
}

TEST(LevelShifterArc, BatchAltersLoadAndEdgeOnTheInputRail)
{
  std::printf("batching two points of A rise that differ in load\n");
  std::string arcTemplate = deckTemplate("level_shifter_arc.sp");
  DeckSetting shifter = setting();
  PointValues values = [&](const IsolationArcPoint &point) {
    return levelShifterArcValues(arcTemplate, shifter, point);
  };
  NamedArcPoint first{"s1_c1", aRise()};
  NamedArcPoint second{"s1_c2", aRise()};
  second.point.load = 1e-14;
  std::string deck = arcBatch(arcTemplate, values, {first, second});

  // count one load alter per point, and edges that end at the input rail
  int loads = 0, edges = 0;
  std::istringstream reader(deck);
  for (std::string line; std::getline(reader, line);) {
    if (line.rfind("alter cload ", 0) == 0)
      ++loads;
    const std::string edge = "alter @vin[pwl] = [ ";
    if (line.rfind(edge, 0) == 0) {
      ++edges;
      std::string corners = line.substr(edge.size(), line.size() - edge.size() - 2);
      std::printf("  %s\n", line.c_str());
      EXPECT_DOUBLE_EQ(lastLevel(corners), 1.2) << line;
    }
  }
  EXPECT_EQ(loads, 2);
  EXPECT_EQ(edges, 2);
  EXPECT_NE(deck.find("alter cload 5e-15\n"), std::string::npos);
  EXPECT_NE(deck.find("alter cload 1e-14\n"), std::string::npos);
  EXPECT_NE(deck.find("meas tran delay trig v(A) val=0.6 rise=1 targ v(X) val=0.9 rise=1"), std::string::npos);
}

TEST(LevelShifterPin, ReferenceDriverStepsToTheInputRailThroughItsResistor)
{
  std::printf("filling the pin deck of A with a 12 kOhm reference driver and LOWLVPWR at 1.2 V\n");
  std::string pinTemplate = deckTemplate("level_shifter_pin.sp");
  IsolationArcPoint point = aRise();
  point.inputShape = {{0.0, 0.0}, {1e-12, 1.0}};
  point.driverResistance = 12e3;
  auto values = levelShifterArcValues(pinTemplate, setting(), point);
  EXPECT_EQ(values.at("resistance"), "12000");
  EXPECT_EQ(values.at("in_pwl"), "0 0 1e-10 0 1.01e-10 1.2");

  // drive the pin through the resistor and time it from the step at the input rail's half
  std::string deck = fillTemplate(pinTemplate, values);
  EXPECT_NE(deck.find("vin drive 0 pwl(0 0 1e-10 0 1.01e-10 1.2)\nrdrive drive A 12000\n"), std::string::npos);
  EXPECT_NE(deck.find(".meas tran driver_delay trig v(drive) val=0.6 rise=1 targ v(A) val=0.6 rise=1"),
            std::string::npos);

  std::printf("refusing a resistance that is not positive, and the arc template given one\n");
  point.driverResistance = -1.0;
  EXPECT_THROW(levelShifterArcValues(pinTemplate, setting(), point), Failure);
  point.driverResistance = 12e3;
  EXPECT_THROW(levelShifterArcValues(deckTemplate("level_shifter_arc.sp"), setting(), point), Failure);
  point.driverResistance = 0.0;
  EXPECT_THROW(levelShifterArcValues(pinTemplate, setting(), point), Failure);
}
