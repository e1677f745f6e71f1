// Cells and corners that stand on the pending list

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
};

// Run a command from the project root, or from a copy whose pending list is replaced.
Outcome run(int (*command)(int, char **), std::vector<std::string> words, const std::string &pending = "")
{
  fs::path root = OTPOLE_SOURCE_DIR;
  if (!pending.empty()) {
    root = fs::temp_directory_path() / "otpole_supported";
    fs::remove_all(root);
    fs::create_directories(root / "signoff");
    for (const char *folder : {"cells", "corners", "decks"})
      fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
    std::ofstream(root / "signoff" / "pending") << pending;
  }
  fs::path before = fs::current_path();
  fs::current_path(root);
  words.insert(words.begin(), "otpole");
  std::vector<char *> argv;
  for (auto &word : words)
    argv.push_back(word.data());
  std::ostringstream printed;
  std::streambuf *saved = std::cout.rdbuf(printed.rdbuf());
  Outcome outcome;
  outcome.status = command(int(argv.size()), argv.data());
  std::cout.rdbuf(saved);
  fs::current_path(before);
  outcome.printed = printed.str();
  std::cout << "  exit " << outcome.status << ": " << outcome.printed;
  return outcome;
}

bool says(const Outcome &outcome, const std::string &text)
{
  return outcome.printed.find(text) != std::string::npos;
}

const std::string isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2";
const std::string buffer = "sky130_fd_sc_hd__lpflow_isobufsrc_8";

}  // namespace

TEST(Supported, ReleasedCellsPass)
{
  Outcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation, "--cell", shifter});
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(says(outcome, "2 cells at tt_025C_1v80 are supported"));
}

TEST(Supported, PendingCellIsRefusedByItsRow)
{
  Outcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation, "--cell", buffer});
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(says(outcome, buffer + " at tt_025C_1v80 is not supported yet"));
  EXPECT_TRUE(says(outcome, "otpole:liberty:" + buffer + "/tt_025C_1v80/present"));
  EXPECT_FALSE(says(outcome, isolation + " at"));
  EXPECT_TRUE(says(outcome, "add --try"));
}

TEST(Supported, PendingCornerIsRefusedForEveryCell)
{
  Outcome slow = run(otpole::supportedMain, {"--corner", "ss_100C_1v60", "--cell", isolation});
  EXPECT_EQ(slow.status, 1);
  EXPECT_TRUE(says(slow, "otpole:liberty:ss_100C_1v60/present"));
  Outcome shifted = run(otpole::supportedMain, {"--corner", "tt_025C_1v80_in1v20", "--cell", shifter});
  EXPECT_EQ(shifted.status, 1);
  EXPECT_TRUE(says(shifted, "otpole_shift:liberty:tt_025C_1v80_in1v20/present"));
}

TEST(Supported, CellThatTheCornerDoesNotListIsRefused)
{
  Outcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80_in1v20", "--cell", isolation}, "# empty\n");
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(says(outcome, "does not list it"));
}

TEST(Supported, TryRunsAnyway)
{
  Outcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", buffer, "--try"});
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(says(outcome, "not supported yet"));
  EXPECT_TRUE(says(outcome, "trying anyway"));
}

TEST(Supported, RowOfAnotherCellOrCheckDoesNotRefuse)
{
  std::string pending = "otpole:liberty:" + buffer + "/tt_025C_1v80/present  not built\n"
                        "otpole:faults:enable_polarity  not caught\n";
  Outcome outcome = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation}, pending);
  EXPECT_EQ(outcome.status, 0);
}

TEST(Supported, MissingOrGarbledListFails)
{
  fs::path root = fs::temp_directory_path() / "otpole_supported_missing";
  fs::remove_all(root);
  fs::create_directories(root);
  for (const char *folder : {"cells", "corners"})
    fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
  fs::path before = fs::current_path();
  fs::current_path(root);
  std::vector<std::string> words = {"otpole", "--corner", "tt_025C_1v80", "--cell", isolation};
  std::vector<char *> argv;
  for (auto &word : words)
    argv.push_back(word.data());
  int status = otpole::supportedMain(int(argv.size()), argv.data());
  fs::current_path(before);
  EXPECT_EQ(status, 1);

  Outcome garbled = run(otpole::supportedMain, {"--corner", "tt_025C_1v80", "--cell", isolation}, "keywithoutreason\n");
  EXPECT_EQ(garbled.status, 1);
}

TEST(Supported, CharacteriseRefusesAPendingCellBeforeAnyRun)
{
  fs::path root = fs::temp_directory_path() / "otpole_supported_characterise";
  fs::remove_all(root);
  fs::create_directories(root / "signoff");
  for (const char *folder : {"cells", "corners", "decks"})
    fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
  fs::copy_file(fs::path(OTPOLE_SOURCE_DIR) / "signoff" / "pending", root / "signoff" / "pending");
  fs::path before = fs::current_path();
  fs::current_path(root);
  std::vector<std::string> words = {"otpole", "--corner", "tt_025C_1v80", "--netlists",
                                    std::string(OTPOLE_SOURCE_DIR) + "/netlists/extracted", "--cell", buffer};
  std::vector<char *> argv;
  for (auto &word : words)
    argv.push_back(word.data());
  std::ostringstream printed;
  std::streambuf *saved = std::cout.rdbuf(printed.rdbuf());
  int status = otpole::characteriseMain(int(argv.size()), argv.data());
  std::cout.rdbuf(saved);
  fs::current_path(before);
  std::cout << "  exit " << status << ": " << printed.str();
  EXPECT_EQ(status, 1);
  EXPECT_NE(printed.str().find("stopped before any run"), std::string::npos);
  EXPECT_FALSE(fs::exists(root / "build" / "lib"));
  EXPECT_FALSE(fs::exists(root / "build" / "runs"));
}
