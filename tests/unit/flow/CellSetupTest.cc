// Cell set-up tests

#include "flow/CellSetup.hh"

#include "arcs/CellDescription.hh"
#include "common/Failure.hh"
#include "flow/PointRun.hh"
#include "flow/Switching.hh"
#include "liberty/KitHeader.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>
#include <vector>

using namespace otpole;

namespace {

// The isolation cell's description with the grids of a case file in place of the kit's.
CellSetup caseSetup(const std::string &caseName)
{
  CellSetup setup;
  setup.cell = loadCell(std::string(OTPOLE_SOURCE_DIR) + "/cells/lpflow_inputiso1p_1.toml");
  setup.header = readKitHeader(std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/flow/" + caseName,
                               {setup.cell.fullName()});
  return setup;
}

// A level shifter at the shifted corner, read from the project's files.
CellSetup shifterSetup(const std::string &cell)
{
  FlowPaths paths;
  paths.root = OTPOLE_SOURCE_DIR;
  paths.netlists = std::string(OTPOLE_SOURCE_DIR) + "/netlists/extracted";
  return loadCellSetup(paths, "tt_025C_1v80_in1v20", cell);
}

void expectSpan(const MillivoltRange &span, int low, int high)
{
  EXPECT_EQ(span.lowMillivolts, low);
  EXPECT_EQ(span.highMillivolts, high);
}

// The settings must fail naming each given piece of text
void expectSettingsRejected(const CellSetup &setup, const std::vector<std::string> &texts)
{
  try {
    shifterRangeSettings(setup);
    ADD_FAILURE() << "the range study's settings were accepted";
  } catch (const Failure &failure) {
    std::printf("  rejected: %s\n", failure.what());
    for (const std::string &text : texts)
      EXPECT_NE(std::string(failure.what()).find(text), std::string::npos) << "no \"" << text << "\" in "
                                                                           << failure.what();
  }
}

void expectAxis(const std::vector<double> &axis, const std::vector<double> &expected, double scale)
{
  ASSERT_EQ(axis.size(), expected.size());
  for (std::size_t i = 0; i < axis.size(); ++i)
    EXPECT_NEAR(axis[i], expected[i] * scale, 1e-9 * expected[i] * scale) << "entry " << i;
}

}  // namespace

TEST(CellSetup, GridFollowsTheOutputEdge)
{
  std::printf("reading a case whose cell_rise and cell_fall grids differ\n");
  CellSetup setup = caseSetup("rise_fall_grids.lib");
  ASSERT_EQ(setup.cell.fullName(), "sky130_fd_sc_hd__lpflow_inputiso1p_1");

  // take cell_rise for a rising output
  std::printf("checking the grid of a rising output\n");
  const KitTable &rise = setup.grid("A", Edge::Rise);
  EXPECT_EQ(rise.kind, "cell_rise");
  expectAxis(rise.slews, {0.01, 0.1, 1.0}, 1e-9);
  expectAxis(rise.loads, {0.001, 0.01, 0.1}, 1e-12);

  // take cell_fall for a falling output
  std::printf("checking the grid of a falling output\n");
  const KitTable &fall = setup.grid("A", Edge::Fall);
  EXPECT_EQ(fall.kind, "cell_fall");
  expectAxis(fall.slews, {0.02, 0.05, 0.3, 0.8}, 1e-9);
  expectAxis(fall.loads, {0.0005, 0.004, 0.03, 0.15}, 1e-12);
}

TEST(CellSetup, MissingGridFails)
{
  // refuse an arc that the case gives no tables
  std::printf("asking for the grid of an arc without tables\n");
  CellSetup setup = caseSetup("rise_fall_grids.lib");
  EXPECT_THROW(setup.grid("SLEEP", Edge::Rise), Failure);
  EXPECT_THROW(setup.grid("SLEEP", Edge::Fall), Failure);
}

TEST(CellSetup, RangeStudyStartsFromTheKitStatementWithinTheSpan)
{
  // take the kit's statement whole within the default span
  std::printf("reading lpflow_lsbuf_lh_isowell_tap_1 at the shifted corner\n");
  CellSetup setup = shifterSetup("lpflow_lsbuf_lh_isowell_tap_1");
  RangeSettings settings = shifterRangeSettings(setup);
  expectSpan(settings.inputDomain, 800, 2100);
  expectSpan(settings.outputDomain, 800, 2100);
  expectSpan(settings.statedInput, 1200, 2100);
  expectSpan(settings.statedOutput, 1200, 2100);

  // cut the statement to a narrower span on each rail
  std::printf("narrowing the input span to 1.00..1.50 V and the output span to 1.50..2.00 V\n");
  setup.corner.rangeStudy.input = {1000, 1500};
  setup.corner.rangeStudy.output = {1500, 2000};
  settings = shifterRangeSettings(setup);
  expectSpan(settings.inputDomain, 1000, 1500);
  expectSpan(settings.outputDomain, 1500, 2000);
  expectSpan(settings.statedInput, 1200, 1500);
  expectSpan(settings.statedOutput, 1500, 2000);
}

TEST(CellSetup, RangeStudyJustMissingTheKitStatementFails)
{
  for (const char *cell : {"lpflow_lsbuf_lh_isowell_tap_1", "lpflow_lsbuf_lh_hl_isowell_tap_2"}) {
    CellSetup setup = shifterSetup(cell);
    std::string input = setup.dataPin().relatedPower;

    // reach the statement's low end of 1.2 V on the input rail, then stop one step short of it
    std::printf("%s: input span up to 1.20 V and then 1.15 V\n", cell);
    setup.corner.rangeStudy.input = {800, 1200};
    expectSpan(shifterRangeSettings(setup).statedInput, 1200, 1200);
    setup.corner.rangeStudy.input = {800, 1150};
    expectSettingsRejected(setup, {"cell " + std::string(cell), "input_voltage_range 1.2 V to 2.1 V",
                                   "span of " + input + ", 0.8 V to 1.15 V, does not reach"});

    // do the same on VPWR
    std::printf("%s: output span up to 1.20 V and then 1.15 V\n", cell);
    setup.corner.rangeStudy.input = defaultRangeStudySpan;
    setup.corner.rangeStudy.output = {800, 1200};
    expectSpan(shifterRangeSettings(setup).statedOutput, 1200, 1200);
    setup.corner.rangeStudy.output = {800, 1150};
    expectSettingsRejected(setup, {"output_voltage_range 1.2 V to 2.1 V", "span of VPWR, 0.8 V to 1.15 V"});
  }
}

TEST(CellSetup, DeckRailsMustEqualTheRunsRails)
{
  CellSetup setup = shifterSetup("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1");
  auto deck = [](const std::string &vpwr, const std::string &lowlvpwr) {
    return "* shifter deck\nvvpwr VPWR 0 " + vpwr + "\nvlowlvpwr LOWLVPWR 0 " + lowlvpwr
        + "\nvvpb VPB 0 1.8\nvvgnd VGND 0 0\n.end\n";
  };

  // pass the corner's rails and a source half a microvolt off
  std::printf("reading a deck at the corner's rails, and one with LOWLVPWR 0.5 uV off\n");
  EXPECT_DOUBLE_EQ(deckRails(setup, deck("1.8", "1.2")).at("LOWLVPWR"), 1.2);
  EXPECT_NO_THROW(deckRails(setup, deck("1.8", "1.2000005")));

  // refuse a source just past a microvolt off
  std::printf("reading a deck with LOWLVPWR 1.5 uV off\n");
  try {
    deckRails(setup, deck("1.8", "1.2000015"));
    FAIL() << "a source 1.5 uV off passed";
  } catch (const Failure &failure) {
    std::printf("  %s\n", failure.what());
    EXPECT_NE(std::string(failure.what()).find("ties LOWLVPWR to 1.2000015 V where the run asks for 1.2 V"),
              std::string::npos);
  }

  // refuse VPWR and LOWLVPWR exchanged, naming the first rail of the description
  std::printf("reading a deck with VPWR and LOWLVPWR exchanged\n");
  try {
    deckRails(setup, deck("1.2", "1.8"));
    FAIL() << "exchanged rails passed";
  } catch (const Failure &failure) {
    std::printf("  %s\n", failure.what());
    EXPECT_NE(std::string(failure.what()).find("'* shifter deck' ties LOWLVPWR to 1.8 V where the run asks for 1.2 V "
                                               "at tt_025C_1v80_in1v20"),
              std::string::npos);
  }
}
