// Cells and corners that stand on the pending list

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

using otpole::testing::CommandOutcome;

// Run a command from the project root, or from a copy whose pending list is replaced.
CommandOutcome run(int (*command)(int, char **), const std::vector<std::string> &words, const std::string &pending = "")
{
  fs::path root = OTPOLE_SOURCE_DIR;
  if (!pending.empty()) {
    // Name the copy after the test, since ctest runs tests side by side.
    const ::testing::TestInfo *test = ::testing::UnitTest::GetInstance()->current_test_info();
    root = fs::temp_directory_path() / (std::string("otpole_supported_") + test->name());
    fs::remove_all(root);
    fs::create_directories(root / "signoff");
    for (const char *folder : {"cells", "corners", "decks"})
      fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
    std::ofstream(root / "signoff" / "pending") << pending;
  }
  CommandOutcome outcome = otpole::testing::runCommand(command, "otpole", root, words);
  std::cout << "  exit " << outcome.status << ": " << outcome.printed;
  return outcome;
}

const std::string isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2";
const std::string buffer = "sky130_fd_sc_hd__lpflow_isobufsrc_8";

}  // namespace

TEST(Supported, ReleasedCellsPass)
{
  CommandOutcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation, "--cell", shifter});
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(outcome.says("2 cells at tt_025C_1v80 are supported"));
}

TEST(Supported, PendingCellIsRefusedByItsRow)
{
  CommandOutcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation, "--cell", buffer});
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(outcome.says(buffer + " at tt_025C_1v80 is not supported yet"));
  EXPECT_TRUE(outcome.says("otpole:liberty:" + buffer + "/tt_025C_1v80/present"));
  EXPECT_FALSE(outcome.says(isolation + " at"));
  EXPECT_TRUE(outcome.says("add --try"));
}

TEST(Supported, PendingCornerIsRefusedForEveryCell)
{
  CommandOutcome slow = run(otpole::supportedMain, {"--corner", "ss_100C_1v60", "--cell", isolation});
  EXPECT_EQ(slow.status, 1);
  EXPECT_TRUE(slow.says("otpole:liberty:ss_100C_1v60/present"));
  CommandOutcome fast = run(otpole::supportedMain, {"--corner", "ff_n40C_1v95", "--cell", isolation});
  EXPECT_EQ(fast.status, 1);
  EXPECT_TRUE(fast.says("otpole:liberty:ff_n40C_1v95/present"));
}

TEST(Supported, CellThatTheCornerDoesNotListIsRefused)
{
  CommandOutcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80_in1v20", "--cell", isolation}, "# empty\n");
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(outcome.says("does not list it"));
}

TEST(Supported, TryRunsAnyway)
{
  CommandOutcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", buffer, "--try"});
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(outcome.says("not supported yet"));
  EXPECT_TRUE(outcome.says("trying anyway"));
}

TEST(Supported, RowOfAnotherCellOrCheckDoesNotRefuse)
{
  std::string pending = "otpole:liberty:" + buffer + "/tt_025C_1v80/present  not built\n"
                        "otpole:faults:enable_polarity  not caught\n";
  CommandOutcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation}, pending);
  EXPECT_EQ(outcome.status, 0);
}

TEST(Supported, MissingOrGarbledListFails)
{
  fs::path root = fs::temp_directory_path() / "otpole_supported_missing";
  fs::remove_all(root);
  fs::create_directories(root);
  for (const char *folder : {"cells", "corners"})
    fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
  int status = otpole::testing::runCommand(otpole::supportedMain, "otpole", root,
                                          {"--corner", "tt_025C_1v80", "--cell", isolation})
                   .status;
  EXPECT_EQ(status, 1);

  CommandOutcome garbled = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation}, "keywithoutreason\n");
  EXPECT_EQ(garbled.status, 1);
}

TEST(Supported, CharacteriseRefusesAPendingCellBeforeAnyRun)
{
  fs::path root = fs::temp_directory_path() / "otpole_supported_characterise";
  fs::remove_all(root);
  fs::create_directories(root);
  for (const char *folder : {"cells", "corners", "decks", "signoff"})
    fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
  CommandOutcome outcome = otpole::testing::runCommand(
      otpole::characteriseMain, "otpole", root,
      {"--corner", "tt_025C_1v80", "--netlists", std::string(OTPOLE_SOURCE_DIR) + "/netlists/extracted", "--cell", buffer});
  std::cout << "  exit " << outcome.status << ": " << outcome.printed;
  int status = outcome.status;
  EXPECT_EQ(status, 1);
  EXPECT_TRUE(outcome.says("stopped before any run"));
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
  EXPECT_FALSE(fs::exists(root / "build" / "runs"));
}
