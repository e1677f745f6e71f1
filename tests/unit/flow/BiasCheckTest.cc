// Signoff bias check tests

#include "CommandRun.hh"

#include "common/Failure.hh"
#include "flow/BiasCheck.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace otpole;

namespace {

namespace fs = std::filesystem;

using Outcome = otpole::testing::CommandOutcome;

// Run otpole bias in a copy of the project's corners, cells, signoff files and bias cases. A replacement
// from tests/cases/bias takes the place of one file of the copy.
Outcome biasWith(const std::string &name, const std::vector<std::string> &words, const std::string &replacement = "",
                 const std::string &replaced = "")
{
  std::string source = OTPOLE_SOURCE_DIR;
  fs::path root = fs::temp_directory_path() / ("otpole_bias_" + name);
  fs::remove_all(root);
  fs::create_directories(root / "tests/cases");
  for (const char *folder : {"cells", "corners", "signoff", "tests/cases/bias"})
    fs::copy(source + "/" + folder, root / folder, fs::copy_options::recursive);
  if (!replacement.empty())
    fs::copy_file(source + "/tests/cases/bias/" + replacement, root / replaced, fs::copy_options::overwrite_existing);

  // run from the copy
  Outcome outcome = otpole::testing::runCommand(biasMain, "bias", root, words);
  std::cout << "  " << name << ": exit " << outcome.status << "\n" << outcome.printed;
  return outcome;
}

std::string testCase(const std::string &file)
{
  return "tests/cases/bias/" + file;
}

void expectNamed(const Outcome &outcome, const std::vector<std::string> &named)
{
  for (const auto &word : named)
    EXPECT_NE(outcome.printed.find(word), std::string::npos) << "the output does not name " << word;
}

void expectFail(const Outcome &outcome, const std::vector<std::string> &named)
{
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.printed.find("bias: FAIL, "), std::string::npos);
  expectNamed(outcome, named);
}

void expectPass(const Outcome &outcome)
{
  EXPECT_EQ(outcome.status, 0);
  EXPECT_NE(outcome.printed.find("bias: PASS, "), std::string::npos);
}

const char *const shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1";

}  // namespace

TEST(BiasCheck, ProjectConfigurationsPass)
{
  Outcome outcome = biasWith("project", {"signoff/otpole.toml", "signoff/otpole_shift.toml"});
  expectPass(outcome);
  expectNamed(outcome, {"bias: PASS, 2 configurations, 4 corners, 6 cells", "within 1e-06 V"});
}

TEST(BiasCheck, MovedInputRailFails)
{
  Outcome outcome = biasWith("moved_rail", {"signoff/otpole_shift.toml"}, "corner_lowlvpwr_1v00.toml",
                             "corners/tt_025C_1v80_in1v20.toml");
  expectFail(outcome, {"MISMATCH signoff/otpole_shift.toml, corner tt_025C_1v80_in1v20, cell " +
                           std::string(shifter) + ", port LOWLVPWR: signoff applies 1.2 V",
                       "sets LOWLVPWR to 1 V"});
}

TEST(BiasCheck, RailMovedUnderAnUnchangedNameFails)
{
  Outcome outcome = biasWith("unnamed_rail", {testCase("shifter_at_typical.toml")}, "corner_tt_lowlvpwr_1v20.toml",
                             "corners/tt_025C_1v80.toml");
  expectFail(outcome, {"port LOWLVPWR: signoff applies 1.8 V (no bias, so vdd", "sets LOWLVPWR to 1.2 V"});
}

TEST(BiasCheck, ToleranceHoldsOneMicrovolt)
{
  Outcome past = biasWith("past_tolerance", {testCase("past_tolerance.toml")});
  expectFail(past, {"port LOWLVPWR: signoff applies 1.200002 V", "sets LOWLVPWR to 1.2 V"});
  expectPass(biasWith("inside_tolerance", {testCase("inside_tolerance.toml")}));
}

TEST(BiasCheck, CornerParametersMustAgree)
{
  expectFail(biasWith("vdd_off", {testCase("vdd_off.toml")}), {"vdd 1.6 V", "sets VPWR 1.8 V"});
  expectFail(biasWith("temperature_off", {testCase("temperature_off.toml")}), {"temp 27 C", "temperature 25 C"});
  expectFail(biasWith("process_off", {testCase("process_off.toml")}), {"process ss", "sets tt"});
}

TEST(BiasCheck, RailWithoutBiasTakesVdd)
{
  expectFail(biasWith("no_bias", {testCase("no_bias.toml")}),
             {"port LOWLVPWR: signoff applies 1.8 V (no bias, so vdd for a primary_power rail)",
              "sets LOWLVPWR to 1.2 V"});
}

TEST(BiasCheck, UnreadableBiasFails)
{
  expectFail(biasWith("bias_open", {testCase("bias_open.toml")}),
             {"cell " + std::string(shifter) + ", port LOWLVPWR: bias \"open\" cannot be read"});
  expectFail(biasWith("bias_parameter", {testCase("bias_parameter.toml")}),
             {"cell " + std::string(shifter) + ", port LOWLVPWR: bias \"vdd - fbb\" cannot be read"});
  expectFail(biasWith("bias_on_signal", {testCase("bias_on_signal.toml")}),
             {"port A: bias \"vdd\"", "names no power or ground rail"});
}

TEST(BiasCheck, UnreadableFilesFail)
{
  expectFail(biasWith("missing_corner", {testCase("missing_corner.toml")}),
             {"corners/tt_100C_1v80.toml: cannot open the file"});
  expectFail(biasWith("missing_include", {testCase("missing_include.toml")}),
             {"absent.limits.toml: cannot open the file, included from tests/cases/bias/missing_include.toml"});
  expectFail(biasWith("garbled", {testCase("garbled.toml")}), {"garbled.toml: line "});
  expectFail(biasWith("missing_configuration", {"signoff/absent.toml"}), {"signoff/absent.toml: cannot open"});
  expectFail(biasWith("include_loop", {testCase("loop_first.toml")}),
             {"include loop: tests/cases/bias/loop_first.toml includes tests/cases/bias/loop_second.toml includes "
              "tests/cases/bias/loop_first.toml"});
  expectFail(biasWith("conflicting_bias", {testCase("conflicting_cell_bias.toml")}),
             {"gives port LOWLVPWR the bias \"1.0\"", "gives it \"1.2\""});
  expectFail(biasWith("conflicting_corner", {testCase("conflicting_corner.toml")}),
             {"corner tt_025C_1v80 gives vdd 1.6, but signoff/otpole.limits.toml gives 1.8"});
}

TEST(BiasCheck, CellBiasWinsOverLibraryBiasInEitherOrder)
{
  Outcome cellFirst = biasWith("cell_then_library", {testCase("cell_bias_then_library.toml")});
  expectPass(cellFirst);
  expectNamed(cellFirst, {"including tests/cases/bias/library_bias_vdd.toml"});
  Outcome libraryFirst = biasWith("library_then_cell", {testCase("library_then_cell_bias.toml")});
  expectPass(libraryFirst);
  expectNamed(libraryFirst, {"including tests/cases/bias/cell_bias_1v20.toml"});
}

TEST(BiasCheck, ReadableBiasFormsPass)
{
  expectPass(biasWith("bias_forms", {testCase("bias_forms.toml")}));
}

TEST(BiasCheck, BiasTexts)
{
  std::printf("reading numbers, vdd and sums of the two\n");
  EXPECT_DOUBLE_EQ(readBiasText("1.2").at(1.8), 1.2);
  EXPECT_DOUBLE_EQ(readBiasText("-0.1").at(1.8), -0.1);
  EXPECT_DOUBLE_EQ(readBiasText("vdd").at(1.8), 1.8);
  EXPECT_DOUBLE_EQ(readBiasText("vdd - 0.3").at(1.8), 1.5);
  EXPECT_DOUBLE_EQ(readBiasText("vdd+0.3").at(1.8), 2.1);
  EXPECT_DOUBLE_EQ(readBiasText("0.3 + vdd").at(1.8), 2.1);
  EXPECT_DOUBLE_EQ(readBiasText(" 1.5e-1 ").at(1.8), 0.15);

  std::printf("refusing every other text\n");
  for (const char *text : {"open", "vdd - fbb", "", "VDD", "1.2 V", "2*vdd", "vdd -", "vdd - 0.3 - 0.1", "1.2.3"})
    EXPECT_THROW(readBiasText(text), Failure) << text;
}

TEST(BiasCheck, UsageAndHelp)
{
  Outcome none = biasWith("no_file", {});
  EXPECT_EQ(none.status, 2);
  Outcome help = biasWith("help", {"--help"});
  EXPECT_EQ(help.status, 0);
  EXPECT_EQ(help.printed.rfind("usage: otpole bias CONFIG...", 0), 0u);
}

namespace {

// The shifted corner and its two level shifters, read from the project's files
Corner shiftedCorner()
{
  return loadCorner(std::string(OTPOLE_SOURCE_DIR) + "/corners/tt_025C_1v80_in1v20.toml");
}

CellDescription projectCell(const std::string &name)
{
  return loadCell(std::string(OTPOLE_SOURCE_DIR) + "/cells/" + name + ".toml");
}

std::string casePath(const std::string &file)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/bias/" + file;
}

// The corner's rails must fail against the configuration, naming each given piece of text
void expectCornerRejected(const std::vector<CellDescription> &cells, const std::string &configuration,
                          const std::vector<std::string> &texts)
{
  try {
    checkCornerBias(shiftedCorner(), cells, configuration);
    ADD_FAILURE() << "the rails passed against " << configuration;
  } catch (const Failure &failure) {
    std::cout << "  rejected: " << failure.what() << "\n";
    for (const std::string &text : texts)
      EXPECT_NE(std::string(failure.what()).find(text), std::string::npos) << "no \"" << text << "\" in "
                                                                           << failure.what();
  }
}

}  // namespace

TEST(BiasCheck, CornerBiasHoldsTheCharacterisedCells)
{
  CellDescription tap1 = projectCell("lpflow_lsbuf_lh_isowell_tap_1");
  CellDescription tap2 = projectCell("lpflow_lsbuf_lh_hl_isowell_tap_2");

  // compare every rail of both shifters against a configuration that agrees
  std::cout << "  both shifters against shift_lowlvpwr_1v00.toml, then each alone\n";
  expectCornerRejected({tap2, tap1}, casePath("shift_lowlvpwr_1v00.toml"),
                       {"corner tt_025C_1v80_in1v20 sets LOWLVPWR to 1.2 V where ",
                        "shift_lowlvpwr_1v00.toml applies 1 V to " + std::string(shifter)});
  EXPECT_EQ(checkCornerBias(shiftedCorner(), {tap2}, casePath("shift_lowlvpwr_1v00.toml")), 4);

  // hold the tolerance just inside and just past
  std::cout << "  LOWLVPWR 0.5 uV and 2 uV above the corner's\n";
  EXPECT_EQ(checkCornerBias(shiftedCorner(), {tap1}, casePath("inside_tolerance.toml")), 4);
  expectCornerRejected({tap1}, casePath("past_tolerance.toml"), {"sets LOWLVPWR to 1.2 V", "applies 1.200002 V"});

  // leave out a cell that the configuration does not list
  std::cout << "  lpflow_lsbuf_lh_hl_isowell_tap_2 against a configuration of the other shifter alone\n";
  EXPECT_EQ(checkCornerBias(shiftedCorner(), {tap2}, casePath("past_tolerance.toml")), 0);
}

TEST(BiasCheck, CornerBiasThatCannotBeCheckedFails)
{
  CellDescription tap1 = projectCell("lpflow_lsbuf_lh_isowell_tap_1");
  expectCornerRejected({tap1}, casePath("absent.toml"), {"names the signoff configuration", "cannot open the file"});
  expectCornerRejected({tap1}, casePath("garbled.toml"), {"which cannot be read", "garbled.toml: line 3"});
  expectCornerRejected({tap1}, casePath("missing_corner.toml"), {"has no [[corner]] tt_025C_1v80_in1v20"});
  expectCornerRejected({tap1}, casePath("bias_open.toml"), {"port LOWLVPWR: bias \"open\" cannot be read"});
  expectCornerRejected({tap1}, casePath("no_bias.toml"),
                       {"applies 1.8 V to " + std::string(shifter) + " (no bias, so vdd for a primary_power rail)"});
}
