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
};

// Run the command in a copy of the project's cells, corners and decks with one file replaced.
Outcome characteriseWith(const std::string &name, const std::string &caseFile, const std::string &replaced,
                         const std::string &corner, const std::vector<std::string> &cells)
{
  std::string source = OTPOLE_SOURCE_DIR;
  fs::path root = fs::temp_directory_path() / ("otpole_bad_input_" + name);
  fs::remove_all(root);
  fs::create_directories(root);
  for (const char *folder : {"cells", "corners", "decks"})
    fs::copy(source + "/" + folder, root / folder, fs::copy_options::recursive);
  fs::copy_file(source + "/tests/cases/arcs/" + caseFile, root / replaced, fs::copy_options::overwrite_existing);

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
  EXPECT_NE(outcome.printed.find("stopped, no library written"), std::string::npos);
  for (const auto &word : named)
    EXPECT_NE(outcome.printed.find(word), std::string::npos) << "the message does not name " << word;
}

const char *const shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1";
const char *const isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

}  // namespace

TEST(BadInput, TypeAgainstRailsStops)
{
  Outcome outcome = characteriseWith("type", "level_shifter_type_hl.toml", "cells/lpflow_lsbuf_lh_isowell_tap_1.toml",
                                     "tt_025C_1v80_in1v20", {shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "HL", "LOWLVPWR", "1.2", "1.8"});
}

TEST(BadInput, DataPinOnOutputRailStops)
{
  Outcome outcome = characteriseWith("data_rail", "level_shifter_data_on_output_rail.toml",
                                     "cells/lpflow_lsbuf_lh_isowell_tap_1.toml", "tt_025C_1v80", {shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "VPWR"});
}

TEST(BadInput, MissingInputRailStops)
{
  Outcome outcome = characteriseWith("missing_rail", "corner_missing_input_rail.toml",
                                     "corners/tt_025C_1v80_in1v20.toml", "tt_025C_1v80_in1v20", {shifter});
  expectStop(outcome, {shifter, "LOWLVPWR", "missing"});
}

TEST(BadInput, InputRailAtZeroStops)
{
  Outcome outcome = characteriseWith("zero_rail", "corner_input_rail_zero.toml", "corners/tt_025C_1v80.toml",
                                     "tt_025C_1v80", {shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "LOWLVPWR", "0 V"});
}

TEST(BadInput, InputRailBelowZeroStops)
{
  Outcome outcome = characteriseWith("negative_rail", "corner_input_rail_negative.toml", "corners/tt_025C_1v80.toml",
                                     "tt_025C_1v80", {shifter});
  expectStop(outcome, {shifter, "LOWLVPWR", "-0.1"});
}

TEST(BadInput, OneBadCellStopsTheOthersToo)
{
  // put the good cell first, so that it would be characterised if the check came late
  Outcome outcome = characteriseWith("with_good_cell", "corner_input_rail_zero.toml", "corners/tt_025C_1v80.toml",
                                     "tt_025C_1v80", {isolation, shifter});
  expectStop(outcome, {"lpflow_lsbuf_lh_isowell_tap_1", "LOWLVPWR"});
  EXPECT_EQ(outcome.printed.find("left out"), std::string::npos);
}
