// Bad input to otpole characterise

#include "CommandRun.hh"

#include "flow/Commands.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

struct Outcome
{
  int status = 0;
  std::string printed;
  bool libraryWritten = false;

  bool says(const std::string &text) const { return printed.find(text) != std::string::npos; }
};

// One file of the copy in place of another, or the case's text changed in one place
struct Replacement
{
  std::string caseFile;  // relative to tests/cases, or empty to remove the replaced file
  std::string replaced;  // relative to the project root
  std::string from = "";
  std::string to = "";
};

// Run the command in a copy of the project's cells, corners, decks and signoff files with files replaced.
Outcome characteriseWith(const std::string &name, const std::vector<Replacement> &replacements,
                         const std::string &corner, const std::vector<std::string> &cells)
{
  std::string source = OTPOLE_SOURCE_DIR;
  fs::path root = fs::temp_directory_path() / ("otpole_bad_input_" + name);
  fs::remove_all(root);
  fs::create_directories(root);
  for (const char *folder : {"cells", "corners", "decks", "signoff"})
    fs::copy(source + "/" + folder, root / folder, fs::copy_options::recursive);

  // hold the shifted corner back in the copy
  // A run that passes the input checks then stops before any cell runs, since the copy has no tables.
  std::ofstream(root / "signoff" / "pending", std::ios::app)
      << "otpole_shift:liberty:tt_025C_1v80_in1v20/present  held back in this copy of the bad input tests\n";

  // replace or remove the files
  for (const Replacement &replacement : replacements) {
    if (replacement.caseFile.empty()) {
      fs::remove(root / replacement.replaced);
      continue;
    }
    std::ifstream file(source + "/tests/cases/" + replacement.caseFile);
    std::ostringstream text;
    text << file.rdbuf();
    std::string content = text.str();
    EXPECT_FALSE(content.empty()) << "no case file " << replacement.caseFile;
    if (!replacement.from.empty()) {
      std::size_t at = content.find(replacement.from);
      EXPECT_NE(at, std::string::npos) << replacement.caseFile << " has no " << replacement.from;
      if (at != std::string::npos)
        content.replace(at, replacement.from.size(), replacement.to);
    }
    std::ofstream(root / replacement.replaced, std::ios::binary | std::ios::trunc) << content;
  }

  // run from the copy
  std::vector<std::string> words{"--corner", corner, "--netlists", source + "/netlists/extracted"};
  for (const auto &cell : cells) {
    words.push_back("--cell");
    words.push_back(cell);
  }
  otpole::testing::CommandOutcome run = otpole::testing::runCommand(otpole::characteriseMain, "otpole", root, words);
  Outcome outcome;
  outcome.status = run.status;
  outcome.printed = run.printed;
  outcome.libraryWritten = fs::exists(root / "build" / "lib");
  std::cout << "  " << name << ": exit " << outcome.status << ", " << outcome.printed;
  return outcome;
}

void expectStop(const Outcome &outcome, const std::vector<std::string> &named)
{
  EXPECT_EQ(outcome.status, 1);
  EXPECT_FALSE(outcome.libraryWritten);
  EXPECT_TRUE(outcome.says("stopped, no library written"));
  EXPECT_FALSE(outcome.says("characterise: running")) << "a cell ran";
  for (const auto &word : named)
    EXPECT_TRUE(outcome.says(word)) << "the message does not name " << word;
}

// The input passes these checks, and the corner held back in the copy then stops the run before any cell runs.
void expectPassedToPending(const Outcome &outcome, const std::vector<std::string> &named)
{
  EXPECT_EQ(outcome.status, 1);
  EXPECT_FALSE(outcome.libraryWritten);
  EXPECT_FALSE(outcome.says("stopped, no library written"));
  EXPECT_TRUE(outcome.says("otpole_shift:liberty:tt_025C_1v80_in1v20/present"));
  EXPECT_TRUE(outcome.says("stopped before any run"));
  for (const auto &word : named)
    EXPECT_TRUE(outcome.says(word)) << "the output does not name " << word;
}

const char *const shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1";
const char *const shifterIn = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2";
const char *const isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const char *const shifted = "tt_025C_1v80_in1v20";
const char *const shiftedFile = "corners/tt_025C_1v80_in1v20.toml";
const char *const shiftConfiguration = "signoff/otpole_shift.toml";

}  // namespace

TEST(BadInput, TypeAgainstRailsStops)
{
  Outcome outcome = characteriseWith("type", {{"arcs/level_shifter_type_hl.toml", "cells/lpflow_lsbuf_lh_isowell_tap_1.toml"}},
                                     shifted, {shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "HL", "LOWLVPWR", "1.2", "1.8"});
}

TEST(BadInput, DataPinOnOutputRailStops)
{
  Outcome outcome = characteriseWith("data_rail", {{"arcs/level_shifter_data_on_output_rail.toml",
                                                   "cells/lpflow_lsbuf_lh_isowell_tap_1.toml"}},
                                     "tt_025C_1v80", {shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "VPWR"});
}

TEST(BadInput, MissingInputRailStops)
{
  Outcome outcome = characteriseWith("missing_rail", {{"arcs/corner_missing_input_rail.toml", shiftedFile}}, shifted,
                                     {shifter});
  expectStop(outcome, {shifter, "LOWLVPWR", "missing"});
}

TEST(BadInput, InputRailAtZeroStops)
{
  Outcome outcome = characteriseWith("zero_rail", {{"arcs/corner_input_rail_zero.toml", "corners/tt_025C_1v80.toml"}},
                                     "tt_025C_1v80", {shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "LOWLVPWR", "0 V"});
}

TEST(BadInput, InputRailBelowZeroStops)
{
  Outcome outcome = characteriseWith("negative_rail", {{"arcs/corner_input_rail_negative.toml", "corners/tt_025C_1v80.toml"}},
                                     "tt_025C_1v80", {shifter});
  expectStop(outcome, {shifter, "LOWLVPWR", "-0.1"});
}

TEST(BadInput, OneBadCellStopsTheOthersToo)
{
  // put the good cell first, so that it would be characterised if the check came late
  Outcome outcome = characteriseWith("with_good_cell", {{"arcs/corner_input_rail_zero.toml", "corners/tt_025C_1v80.toml"}},
                                     "tt_025C_1v80", {isolation, shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "LOWLVPWR"});
  EXPECT_EQ(outcome.printed.find("left out"), std::string::npos);
}

TEST(BadInput, RailsAgainstTheConfigurationBiasStop)
{
  // take the shifted corner's configuration with LOWLVPWR at 1.0 V
  std::cout << "characterising against a configuration that biases LOWLVPWR at 1.0 V\n";
  Outcome outcome = characteriseWith("bias_lowlvpwr", {{"bias/shift_lowlvpwr_1v00.toml", shiftConfiguration}},
                                     shifted, {shifterIn, shifter});
  expectStop(outcome, {"corner tt_025C_1v80_in1v20 sets LOWLVPWR to 1.2 V where signoff/otpole_shift.toml applies "
                       "1 V to " + std::string(shifter),
                       "(bias \"1.0\" of [[cell]] in signoff/otpole_shift.toml)",
                       "; signoff would simulate the library at other rails"});

  // let the other shifter through, whose VPWRIN the configuration holds at 1.2 V
  std::cout << "characterising the other shifter against the same configuration\n";
  Outcome other = characteriseWith("bias_lowlvpwr_other", {{"bias/shift_lowlvpwr_1v00.toml", shiftConfiguration}},
                                   shifted, {shifterIn});
  expectPassedToPending(other, {"agrees with signoff/otpole_shift.toml on 4 rails"});
}

TEST(BadInput, ReleaseCornerAgreesWithItsConfiguration)
{
  std::cout << "characterising both shifters against the committed configuration\n";
  Outcome outcome = characteriseWith("bias_release", {}, shifted, {shifter, shifterIn});
  expectPassedToPending(outcome, {"agrees with signoff/otpole_shift.toml on 8 rails"});
}

TEST(BadInput, BiasJustPastToleranceStops)
{
  std::cout << "characterising against LOWLVPWR 2 uV and then 0.5 uV above the corner's\n";
  Outcome past = characteriseWith("bias_past", {{"bias/past_tolerance.toml", shiftConfiguration}}, shifted, {shifter});
  expectStop(past, {"sets LOWLVPWR to 1.2 V where signoff/otpole_shift.toml applies 1.200002 V to " +
                    std::string(shifter)});
  Outcome inside = characteriseWith("bias_inside", {{"bias/inside_tolerance.toml", shiftConfiguration}}, shifted,
                                    {shifter});
  expectPassedToPending(inside, {"agrees with signoff/otpole_shift.toml on 4 rails"});
}

TEST(BadInput, RailWithoutBiasStops)
{
  std::cout << "characterising against a configuration that leaves LOWLVPWR at vdd\n";
  Outcome outcome = characteriseWith("bias_none", {{"bias/no_bias.toml", shiftConfiguration}}, shifted, {shifter});
  expectStop(outcome, {"sets LOWLVPWR to 1.2 V where signoff/otpole_shift.toml applies 1.8 V to " +
                       std::string(shifter) + " (no bias, so vdd for a primary_power rail)"});
}

TEST(BadInput, MissingOrGarbledConfigurationStops)
{
  std::cout << "characterising without the configuration, then with garbled ones\n";
  Outcome missing = characteriseWith("configuration_missing", {{"", shiftConfiguration}}, shifted, {shifter});
  expectStop(missing, {"corner tt_025C_1v80_in1v20 names the signoff configuration signoff/otpole_shift.toml, which "
                       "cannot be read: signoff/otpole_shift.toml: cannot open the file"});
  Outcome garbled = characteriseWith("configuration_garbled", {{"bias/garbled.toml", shiftConfiguration}}, shifted,
                                     {shifter});
  expectStop(garbled, {"which cannot be read: signoff/otpole_shift.toml: line 3"});
  Outcome include = characteriseWith("configuration_include", {{"", "signoff/otpole_shift.limits.toml"}}, shifted,
                                     {shifter});
  expectStop(include, {"signoff/otpole_shift.limits.toml: cannot open the file, included from signoff/otpole_shift.toml"});
  Outcome unreadable = characteriseWith("configuration_bias_open", {{"bias/bias_open.toml", shiftConfiguration}},
                                        shifted, {shifter});
  expectStop(unreadable, {"port LOWLVPWR: bias \"open\" cannot be read"});
  Outcome absent = characteriseWith("configuration_other_corner", {{"bias/missing_corner.toml", shiftConfiguration}},
                                    shifted, {shifter});
  expectStop(absent, {"which has no [[corner]] tt_025C_1v80_in1v20"});
}

TEST(BadInput, MovedRailUnderTheShiftedNameStops)
{
  // stop on the name, before the bias, and give both voltages
  std::cout << "characterising with LOWLVPWR moved to 1.0 V under the name tt_025C_1v80_in1v20\n";
  Outcome outcome = characteriseWith("moved_lowlvpwr", {{"bias/corner_lowlvpwr_1v00.toml", shiftedFile}}, shifted,
                                     {shifter});
  expectStop(outcome, {"key rails.LOWLVPWR: the name tt_025C_1v80_in1v20 gives 1.2 V, not 1 V"});
}

TEST(BadInput, RangeStudyPastTheTablesStops)
{
  std::cout << "characterising with the range study asking for VPWR up to 2.15 V\n";
  Outcome outcome = characteriseWith("range_2v15", {{"arcs/corner_range_study_2v15.toml", shiftedFile}}, shifted,
                                     {shifter});
  expectStop(outcome, {"corner tt_025C_1v80_in1v20 asks the range study for VPWR up to 2.15 V, above 2.1 V, the "
                       "highest rail that the device tables (-0.4 V to 2.5 V) answer with 0.4 V of room for overshoot"});

  std::cout << "characterising with the range study asking for VPWR up to 2.1 V\n";
  Outcome limit = characteriseWith("range_2v10", {{"arcs/corner_range_study_2v15.toml", shiftedFile,
                                                   "output = [0.8, 2.15]", "output = [0.8, 2.1]"}},
                                   shifted, {shifter});
  expectPassedToPending(limit, {});
}

TEST(BadInput, RangeStudyMissingTheKitStatementStops)
{
  // reach the kit's 1.2 V by one step, then miss it by one
  std::cout << "characterising with the input span 0.8 V to 1.2 V, then to 1.15 V\n";
  Outcome touching = characteriseWith("range_touching", {{"arcs/corner_range_study_2v15.toml", shiftedFile,
                                                          "input = [0.8, 2.1]\noutput = [0.8, 2.15]",
                                                          "input = [0.8, 1.2]"}},
                                      shifted, {shifter, shifterIn});
  expectPassedToPending(touching, {});
  Outcome missing = characteriseWith("range_missing", {{"arcs/corner_range_study_2v15.toml", shiftedFile,
                                                        "input = [0.8, 2.1]\noutput = [0.8, 2.15]",
                                                        "input = [0.8, 1.15]"}},
                                     shifted, {shifterIn});
  expectStop(missing, {"cell lpflow_lsbuf_lh_hl_isowell_tap_2 at corner tt_025C_1v80_in1v20: the kit states "
                       "input_voltage_range 1.2 V to 2.1 V, which the range study's span of VPWRIN, 0.8 V to 1.15 V, "
                       "does not reach"});
}
