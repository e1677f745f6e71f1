// Corner tests

#include "arcs/CellDescription.hh"
#include "arcs/Corner.hh"
#include "common/Failure.hh"
#include "tables/TableSpan.hh"

#include "TestFiles.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <map>
#include <utility>

using namespace otpole;
using namespace otpole::testing;

namespace {

// Load a copy of a release corner with one piece of text replaced
std::string mutatedCorner(const std::string &corner, const std::string &from, const std::string &to)
{
  return mutated(cornerPath(corner), from, to, corner + "_mutated.toml");
}

// The copy must fail naming the file and the key
void expectRejected(const std::string &corner, const std::string &from, const std::string &to, const std::string &key)
{
  std::string path = mutatedCorner(corner, from, to);
  std::string message = failureOf([&] { loadCorner(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
  EXPECT_NE(message.find("key " + key), std::string::npos) << message;
}

}  // namespace

TEST(Corner, AllReleaseCornersLoad)
{
  for (const std::string &name : releaseCorners()) {
    std::cout << "  loading " << name << "\n";
    Corner corner = loadCorner(cornerPath(name));
    EXPECT_EQ(corner.name, name);
    EXPECT_EQ(corner.rails.size(), 7u);
    EXPECT_EQ(corner.railVoltage("VPB"), corner.railVoltage("VPWR"));
    EXPECT_EQ(corner.railVoltage("VGND"), 0.0);
    EXPECT_EQ(corner.railVoltage("VNB"), 0.0);
  }
}

TEST(Corner, ReleaseCornerValues)
{
  Corner typical = loadCorner(cornerPath("tt_025C_1v80"));
  EXPECT_EQ(typical.process, "tt");
  EXPECT_EQ(typical.temperature, 25.0);
  EXPECT_TRUE(typical.kitReference);
  EXPECT_EQ(typical.configuration, "otpole");
  EXPECT_EQ(typical.cells.size(), 6u);

  Corner slow = loadCorner(cornerPath("ss_100C_1v60"));
  EXPECT_EQ(slow.process, "ss");
  EXPECT_EQ(slow.temperature, 100.0);
  EXPECT_DOUBLE_EQ(slow.railVoltage("KAPWR"), 1.60);
  EXPECT_DOUBLE_EQ(slow.railVoltage("LOWLVPWR"), 1.60);

  Corner fast = loadCorner(cornerPath("ff_n40C_1v95"));
  EXPECT_EQ(fast.temperature, -40.0);
  EXPECT_DOUBLE_EQ(fast.railVoltage("VPWRIN"), 1.95);

  Corner shifted = loadCorner(cornerPath("tt_025C_1v80_in1v20"));
  EXPECT_DOUBLE_EQ(shifted.railVoltage("VPWR"), 1.80);
  EXPECT_DOUBLE_EQ(shifted.railVoltage("KAPWR"), 1.80);
  EXPECT_DOUBLE_EQ(shifted.railVoltage("LOWLVPWR"), 1.20);
  EXPECT_DOUBLE_EQ(shifted.railVoltage("VPWRIN"), 1.20);
  EXPECT_FALSE(shifted.kitReference);
  EXPECT_EQ(shifted.configuration, "otpole_shift");
  EXPECT_EQ(shifted.kitLiberty, typical.kitLiberty);
  EXPECT_EQ(shifted.cells, (std::vector<std::string>{"lpflow_lsbuf_lh_isowell_tap_1", "lpflow_lsbuf_lh_hl_isowell_tap_2"}));
  EXPECT_THROW(shifted.railVoltage("VDD"), Failure);
}

TEST(Corner, KitLibertyIsOnThisMachine)
{
  for (const std::string &name : releaseCorners()) {
    std::string path = kitLibertyPath(loadCorner(cornerPath(name)));
    std::cout << "  " << name << " reads " << path << "\n";
  }
}

TEST(Corner, KitLibertyWithoutPdkRootFails)
{
  Corner corner = loadCorner(cornerPath("tt_025C_1v80"));
  const char *saved = std::getenv("PDK_ROOT");
  std::string root = saved ? saved : "";
  unsetenv("PDK_ROOT");
  std::string message = failureOf([&] { kitLibertyPath(corner); });
  EXPECT_NE(message.find("PDK_ROOT"), std::string::npos);
  setenv("PDK_ROOT", "/nonexistent", 1);
  EXPECT_THROW(kitLibertyPath(corner), Failure);
  if (saved)
    setenv("PDK_ROOT", root.c_str(), 1);
  else
    unsetenv("PDK_ROOT");
}

TEST(Corner, MissingRailFails)
{
  std::string message = failureOf([] { loadCorner(casePath("corner_missing_rail.toml")); });
  EXPECT_NE(message.find("corner_missing_rail.toml"), std::string::npos);
  EXPECT_NE(message.find("key rails.VNB: missing"), std::string::npos);
  expectRejected("tt_025C_1v80_in1v20", "LOWLVPWR = 1.20\n", "", "rails.LOWLVPWR");
  expectRejected("tt_025C_1v80", "KAPWR = 1.80\n", "", "rails.KAPWR");
}

TEST(Corner, UnknownKitFails)
{
  std::string message = failureOf([] { loadCorner(casePath("corner_nokit.toml")); });
  EXPECT_NE(message.find("key kit: unknown kit nokit"), std::string::npos);
  expectRejected("tt_025C_1v80", "library = \"sky130_fd_sc_hd\"", "library = \"nokit_sc\"", "library");
}

TEST(Corner, UnknownOrMissingKeyFails)
{
  expectRejected("tt_025C_1v80", "process = \"tt\"", "process = \"tt\"\nvoltage = 1.8", "voltage");
  expectRejected("tt_025C_1v80", "VNB = 0.0", "VNB = 0.0\nVDD = 1.8", "rails.VDD");
  expectRejected("tt_025C_1v80", "temperature = 25\n", "", "temperature");
  expectRejected("tt_025C_1v80", "configuration = \"otpole\"\n", "", "configuration");
  expectRejected("tt_025C_1v80", "kit_reference = true\n", "", "kit_reference");
}

TEST(Corner, GarbledValuesFail)
{
  expectRejected("tt_025C_1v80", "VPWR = 1.80", "VPWR = \"1.80\"", "rails.VPWR");
  expectRejected("tt_025C_1v80", "temperature = 25", "temperature = \"25C\"", "temperature");
  expectRejected("tt_025C_1v80", "process = \"tt\"", "process = \"typical\"", "process");
  expectRejected("tt_025C_1v80", "kit_reference = true", "kit_reference = \"yes\"", "kit_reference");
  expectRejected("tt_025C_1v80", "configuration = \"otpole\"", "configuration = \"signoff\"", "configuration");
  expectRejected("tt_025C_1v80", "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v80.db",
                 "kit_liberty");
  expectRejected("tt_025C_1v80", "\"lpflow_inputiso1p_1\",", "\"lpflow_inputiso1p_1\", \"lpflow_inputiso1p_1\",",
                 "cells");
}

TEST(Corner, RailJustPastEachLimitFails)
{
  // check the limits themselves, on a rail that the corner name does not fix
  Corner highest = loadCorner(mutatedCorner("tt_025C_1v80", "KAPWR = 1.80", "KAPWR = 2.10"));
  EXPECT_DOUBLE_EQ(highest.railVoltage("KAPWR"), 2.10);
  Corner lowest = loadCorner(mutatedCorner("tt_025C_1v80", "KAPWR = 1.80", "KAPWR = 0.0"));
  EXPECT_DOUBLE_EQ(lowest.railVoltage("KAPWR"), 0.0);

  // step just past each
  expectRejected("tt_025C_1v80", "KAPWR = 1.80", "KAPWR = 2.11", "rails.KAPWR");
  expectRejected("tt_025C_1v80", "KAPWR = 1.80", "KAPWR = -0.01", "rails.KAPWR");
  expectRejected("tt_025C_1v80", "VGND = 0.0", "VGND = 0.01", "rails.VGND");
  expectRejected("tt_025C_1v80", "VPB = 1.80", "VPB = 1.79", "rails.VPB");
  expectRejected("tt_025C_1v80", "VPB = 1.80", "VPB = 1.81", "rails.VPB");
}

TEST(Corner, RailAboveTheTablesRoomNamesBothValues)
{
  // take the bound from the tables' own span
  EXPECT_DOUBLE_EQ(highestRail, 2.1);
  EXPECT_DOUBLE_EQ(overshootRoom, 0.4);

  // pass 2.1 V and refuse one study step above it
  std::cout << "  KAPWR and LOWLVPWR at 2.1 V and 2.15 V\n";
  loadCorner(mutatedCorner("tt_025C_1v80", "LOWLVPWR = 1.80", "LOWLVPWR = 2.1"));
  std::string path = mutatedCorner("tt_025C_1v80", "KAPWR = 1.80", "KAPWR = 2.15");
  std::string message = failureOf([&] { loadCorner(path); });
  for (const char *text : {"key rails.KAPWR", "corner tt_025C_1v80 sets KAPWR to 2.15 V, above 2.1 V",
                           "the device tables (-0.4 V to 2.5 V) answer with 0.4 V of room for overshoot"})
    EXPECT_NE(message.find(text), std::string::npos) << "no \"" << text << "\" in " << message;
  expectRejected("tt_025C_1v80", "LOWLVPWR = 1.80", "LOWLVPWR = 2.15", "rails.LOWLVPWR");
}

namespace {

// A release corner with a [range_study] table after its rails
std::string studyCorner(const std::string &corner, const std::string &study)
{
  return mutatedCorner(corner, "VNB = 0.0\n", "VNB = 0.0\n\n[range_study]\n" + study + "\n");
}

// The range study must fail naming the file, the key and each given piece of text
void expectStudyRejected(const std::string &study, const std::string &key, const std::vector<std::string> &texts)
{
  std::cout << "  [range_study] " << study << "\n";
  std::string path = studyCorner("tt_025C_1v80_in1v20", study);
  std::string message = failureOf([&] { loadCorner(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
  EXPECT_NE(message.find("key " + key), std::string::npos) << message;
  for (const std::string &text : texts)
    EXPECT_NE(message.find(text), std::string::npos) << "no \"" << text << "\" in " << message;
}

void expectSpan(const MillivoltRange &span, int low, int high)
{
  EXPECT_EQ(span.lowMillivolts, low);
  EXPECT_EQ(span.highMillivolts, high);
}

}  // namespace

TEST(Corner, RangeStudyDefaultsToTodaysSpan)
{
  for (const std::string &name : releaseCorners()) {
    std::cout << "  range study of " << name << "\n";
    Corner corner = loadCorner(cornerPath(name));
    expectSpan(corner.rangeStudy.input, 800, 2100);
    expectSpan(corner.rangeStudy.output, 800, 2100);
  }

  // keep the default of the rail that the table leaves out
  std::cout << "  [range_study] with the output alone\n";
  Corner corner = loadCorner(studyCorner("tt_025C_1v80_in1v20", "output = [1.2, 2.0]"));
  expectSpan(corner.rangeStudy.input, 800, 2100);
  expectSpan(corner.rangeStudy.output, 1200, 2000);
}

TEST(Corner, RangeStudyJustPastTheTablesRoomFails)
{
  // pass the highest rail on each side
  std::cout << "  [range_study] up to 2.1 V on both rails\n";
  Corner highest = loadCorner(studyCorner("tt_025C_1v80_in1v20", "input = [0.8, 2.1]\noutput = [0.8, 2.1]"));
  expectSpan(highest.rangeStudy.input, 800, 2100);
  expectSpan(highest.rangeStudy.output, 800, 2100);

  // refuse one step above it on each side
  const std::string room = "above 2.1 V, the highest rail that the device tables (-0.4 V to 2.5 V) answer with 0.4 V "
                           "of room for overshoot";
  expectStudyRejected("input = [0.8, 2.15]", "range_study.input",
                      {"corner tt_025C_1v80_in1v20 asks the range study for LOWLVPWR and VPWRIN up to 2.15 V, " + room});
  expectStudyRejected("output = [0.8, 2.15]", "range_study.output",
                      {"corner tt_025C_1v80_in1v20 asks the range study for VPWR up to 2.15 V, " + room});

  // refuse the command's case file in the same words
  std::cout << "  loading corner_range_study_2v15.toml\n";
  std::string message = failureOf([] { loadCorner(casePath("corner_range_study_2v15.toml")); });
  EXPECT_NE(message.find("key range_study.output: corner tt_025C_1v80_in1v20 asks the range study for VPWR up to "
                         "2.15 V, " + room),
            std::string::npos)
      << message;
}

TEST(Corner, RangeStudyLowEndJustAboveZero)
{
  std::cout << "  [range_study] from 50 mV on both rails\n";
  Corner lowest = loadCorner(studyCorner("tt_025C_1v80_in1v20", "input = [0.05, 2.1]\noutput = [0.05, 2.1]"));
  expectSpan(lowest.rangeStudy.input, 50, 2100);
  expectSpan(lowest.rangeStudy.output, 50, 2100);
  expectStudyRejected("input = [0.0, 2.1]", "range_study.input", {"for LOWLVPWR and VPWRIN from 0 V, not above 0 V"});
  expectStudyRejected("output = [0.0, 2.1]", "range_study.output", {"for VPWR from 0 V, not above 0 V"});
  expectStudyRejected("output = [-0.05, 2.1]", "range_study.output", {"for VPWR from -0.05 V, not above 0 V"});
}

TEST(Corner, RangeStudyOffStepOrOutOfOrderFails)
{
  expectStudyRejected("input = [0.825, 2.1]", "range_study.input", {"from 0.825 V, off the study's 50 mV step"});
  expectStudyRejected("output = [0.8, 2.075]", "range_study.output", {"up to 2.075 V, off the study's 50 mV step"});
  expectStudyRejected("output = [0.8, 1.2001]", "range_study.output", {"up to 1.2001 V, off the study's 50 mV step"});

  // refuse equal ends and ends in either wrong order
  expectStudyRejected("input = [1.5, 1.5]", "range_study.input", {"from 1.5 V up to 1.5 V, whose low end is not below"});
  expectStudyRejected("input = [2.0, 1.2]", "range_study.input", {"from 2 V up to 1.2 V"});
  expectStudyRejected("output = [1.25, 1.2]", "range_study.output", {"from 1.25 V up to 1.2 V"});
}

TEST(Corner, GarbledRangeStudyFails)
{
  expectStudyRejected("input = [0.8]", "range_study.input", {"expected two numbers, [LOW, HIGH] in volts, but found 1"});
  expectStudyRejected("input = [0.8, 1.5, 2.1]", "range_study.input", {"but found 3"});
  expectStudyRejected("input = []", "range_study.input", {"empty list"});
  expectStudyRejected("output = [\"0.8\", 2.1]", "range_study.output[0]", {"expected a number"});
  expectStudyRejected("output = 2.1", "range_study.output", {"expected a list of numbers"});
  expectStudyRejected("inputs = [0.8, 2.1]", "range_study.inputs", {"unknown key"});
  expectStudyRejected("", "range_study", {"names neither input nor output"});

  // refuse a range study that is not a table
  std::cout << "  range_study = 2.1 before the rails\n";
  std::string path = mutatedCorner("tt_025C_1v80_in1v20", "[rails]", "range_study = 2.1\n\n[rails]");
  std::string message = failureOf([&] { loadCorner(path); });
  EXPECT_NE(message.find("key range_study: expected a table"), std::string::npos) << message;
}

TEST(Corner, NameMustAgreeWithContents)
{
  expectRejected("tt_025C_1v80", "temperature = 25", "temperature = 26", "temperature");
  expectRejected("ff_n40C_1v95", "temperature = -40", "temperature = 40", "temperature");
  expectRejected("tt_025C_1v80", "process = \"tt\"", "process = \"ss\"", "process");
  expectRejected("tt_025C_1v80", "name = \"tt_025C_1v80\"", "name = \"tt_025C_1v81\"", "rails.VPWR");
  expectRejected("tt_025C_1v80_in1v20", "LOWLVPWR = 1.20", "LOWLVPWR = 1.21", "rails.LOWLVPWR");
  expectRejected("tt_025C_1v80_in1v20", "VPWRIN = 1.20", "VPWRIN = 1.19", "rails.VPWRIN");
  expectRejected("tt_025C_1v80", "name = \"tt_025C_1v80\"", "name = \"typical\"", "name");
}

TEST(Corner, KitReferenceMustMatchTheKitFile)
{
  expectRejected("tt_025C_1v80_in1v20", "kit_reference = false", "kit_reference = true", "kit_liberty");
  expectRejected("tt_025C_1v80", "kit_reference = true", "kit_reference = false", "kit_reference");
  expectRejected("ss_100C_1v60", "sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib",
                 "kit_liberty");
}

TEST(Corner, CellVoltageNamesMustBeSet)
{
  Corner corner = loadCorner(cornerPath("tt_025C_1v80"));
  for (const std::string &name : releaseCells()) {
    std::cout << "  rails of " << name << "\n";
    checkCornerRails(corner, loadCell(cellPath(name)));
  }
  std::string path = mutated(cellPath("lpflow_inputiso1p_1"), "voltage_name = \"VPWR\"", "voltage_name = \"VDDX\"",
                             "voltage_name_mutated.toml");
  std::string message = failureOf([&] { checkCornerRails(corner, loadCell(path)); });
  EXPECT_NE(message.find("VDDX"), std::string::npos);
  EXPECT_NE(message.find("cell lpflow_inputiso1p_1"), std::string::npos) << message;
  EXPECT_NE(message.find("no value is set for rail VPWR"), std::string::npos) << message;
}

namespace {

// A release corner with some rails set in memory, past the checks of loadCorner
Corner cornerWith(const std::string &name, const std::map<std::string, double> &rails)
{
  Corner corner = loadCorner(cornerPath(name));
  for (const auto &[rail, voltage] : rails)
    corner.rails[rail] = voltage;
  return corner;
}

// The rails must fail naming the cell and each given piece of text
void expectRailsRejected(const Corner &corner, const CellDescription &cell, const std::vector<std::string> &texts)
{
  std::string message = failureOf([&] { checkCornerRails(corner, cell); });
  EXPECT_NE(message.find("cell " + cell.name), std::string::npos) << message;
  for (const std::string &text : texts)
    EXPECT_NE(message.find(text), std::string::npos) << "no \"" << text << "\" in " << message;
}

}  // namespace

TEST(Corner, MissingInputRailCaseFails)
{
  // check the case file, which loadCorner already refuses
  std::cout << "  loading corner_missing_input_rail.toml\n";
  std::string message = failureOf([] { loadCorner(casePath("corner_missing_input_rail.toml")); });
  EXPECT_NE(message.find("corner_missing_input_rail.toml"), std::string::npos) << message;
  EXPECT_NE(message.find("key rails.LOWLVPWR: missing"), std::string::npos) << message;

  // take the rail out in memory, so the check of the cell's rails sees it
  std::cout << "  checking lpflow_lsbuf_lh_isowell_tap_1 without LOWLVPWR\n";
  Corner corner = loadCorner(cornerPath("tt_025C_1v80_in1v20"));
  corner.rails.erase("LOWLVPWR");
  CellDescription shifter = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));
  expectRailsRejected(corner, shifter, {"rail LOWLVPWR", "no value is set"});
  checkCornerRails(corner, loadCell(cellPath("lpflow_lsbuf_lh_hl_isowell_tap_2")));
}

TEST(Corner, InputRailAtZeroCaseFails)
{
  std::cout << "  loading corner_input_rail_zero.toml\n";
  Corner corner = loadCorner(casePath("corner_input_rail_zero.toml"));
  EXPECT_EQ(corner.railVoltage("LOWLVPWR"), 0.0);

  // fail the one cell on LOWLVPWR and pass the others
  CellDescription shifter = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));
  expectRailsRejected(corner, shifter, {"rail LOWLVPWR", "0 V"});
  for (const std::string &name : releaseCells()) {
    if (name == shifter.name)
      continue;
    std::cout << "  rails of " << name << "\n";
    checkCornerRails(corner, loadCell(cellPath(name)));
  }
}

TEST(Corner, PowerRailJustAboveZeroPasses)
{
  CellDescription shifter = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));
  CellDescription keeper = loadCell(cellPath("lpflow_isobufsrckapwr_16"));

  // check a primary power, a backup power and an n-well rail at +1 mV, 0 and -1 mV
  for (const auto &[rail, cell] : {std::pair<std::string, const CellDescription *>{"LOWLVPWR", &shifter},
                                   {"VPWR", &keeper},
                                   {"KAPWR", &keeper},
                                   {"VPB", &keeper}}) {
    std::cout << "  " << rail << " of " << cell->name << " at 1 mV, 0 V and -1 mV\n";
    checkCornerRails(cornerWith("tt_025C_1v80", {{rail, 0.001}}), *cell);
    expectRailsRejected(cornerWith("tt_025C_1v80", {{rail, 0.0}}), *cell, {"rail " + rail, "is at 0 V"});
    expectRailsRejected(cornerWith("tt_025C_1v80", {{rail, -0.001}}), *cell, {"rail " + rail, "is at -0.001 V"});
  }
}

TEST(Corner, LevelShifterTypeHlCaseFails)
{
  std::cout << "  loading level_shifter_type_hl.toml\n";
  CellDescription cell = loadCell(casePath("level_shifter_type_hl.toml"));
  ASSERT_TRUE(cell.levelShifter.has_value());
  EXPECT_EQ(cell.levelShifter->type, "HL");
  expectRailsRejected(loadCorner(cornerPath("tt_025C_1v80_in1v20")), cell,
                      {"type HL", "input rail LOWLVPWR at 1.2 V", "output rail VPWR at 1.8 V"});
  checkCornerRails(loadCorner(cornerPath("tt_025C_1v80")), cell);
}

TEST(Corner, LevelShifterTypeLhJustPastEqualRails)
{
  CellDescription cell = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));

  // pass equal rails and an input below the output
  std::cout << "  LH with LOWLVPWR at 1.8 V and 1.2 V under VPWR at 1.8 V\n";
  checkCornerRails(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.8}}), cell);
  checkCornerRails(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.2}}), cell);

  // fail an input 1 mV above the output, and the unequal rails the other way round
  std::cout << "  LH with LOWLVPWR 1 mV above VPWR, and 1.8 V over 1.2 V\n";
  expectRailsRejected(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.801}}), cell,
                      {"type LH", "input rail LOWLVPWR at 1.801 V", "output rail VPWR at 1.8 V"});
  expectRailsRejected(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.8}, {"VPWR", 1.2}, {"VPB", 1.2}}), cell,
                      {"type LH", "input rail LOWLVPWR at 1.8 V", "output rail VPWR at 1.2 V"});
}

TEST(Corner, LevelShifterTypeHlJustPastEqualRails)
{
  CellDescription cell = loadCell(casePath("level_shifter_type_hl.toml"));

  // pass equal rails and an input above the output
  std::cout << "  HL with LOWLVPWR at 1.8 V over VPWR at 1.8 V and 1.2 V\n";
  checkCornerRails(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.8}}), cell);
  checkCornerRails(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.8}, {"VPWR", 1.2}, {"VPB", 1.2}}), cell);

  // fail an input 1 mV below the output, and the unequal rails the other way round
  std::cout << "  HL with LOWLVPWR 1 mV below VPWR, and 1.2 V under 1.8 V\n";
  expectRailsRejected(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.799}}), cell,
                      {"type HL", "input rail LOWLVPWR at 1.799 V", "output rail VPWR at 1.8 V"});
  expectRailsRejected(cornerWith("tt_025C_1v80", {{"LOWLVPWR", 1.2}}), cell,
                      {"type HL", "input rail LOWLVPWR at 1.2 V", "output rail VPWR at 1.8 V"});
}

TEST(Corner, LevelShifterTypeHlLhTakesEitherOrder)
{
  CellDescription cell = loadCell(cellPath("lpflow_lsbuf_lh_hl_isowell_tap_2"));
  EXPECT_EQ(cell.levelShifter->type, "HL_LH");
  std::cout << "  HL_LH with VPWRIN at 1.2 V under and 1.8 V over the output\n";
  checkCornerRails(cornerWith("tt_025C_1v80", {{"VPWRIN", 1.2}}), cell);
  checkCornerRails(cornerWith("tt_025C_1v80", {{"VPWRIN", 1.8}, {"VPWR", 1.2}, {"VPB", 1.2}}), cell);
  checkCornerRails(cornerWith("tt_025C_1v80", {{"VPWRIN", 1.8}}), cell);

  // refuse a type that the check does not know, which only a cell built in memory can have
  cell.levelShifter->type = "LHL";
  expectRailsRejected(cornerWith("tt_025C_1v80", {}), cell, {"unknown level shifter type LHL"});
}
