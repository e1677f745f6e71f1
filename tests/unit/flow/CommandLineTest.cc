// Help and bad numbers on the otpole command line

#include "flow/Chain.hh"
#include "flow/Commands.hh"
#include "flow/Pending.hh"
#include "report/Command.hh"
#include "tables/Command.hh"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

using CommandMain = std::function<int(int, char **)>;

struct Outcome
{
  int status = 0;
  std::string out;
  std::string err;
};

// The first line of a stream's text, for the progress lines.
std::string firstLine(const std::string &text)
{
  if (text.empty())
    return "empty";
  return text.substr(0, text.find('\n'));
}

// Call a command's main function with the given words and capture both streams.
Outcome callMain(const CommandMain &run, std::vector<std::string> words)
{
  std::vector<char *> argv;
  for (auto &word : words)
    argv.push_back(word.data());
  argv.push_back(nullptr);
  Outcome outcome;
  testing::internal::CaptureStdout();
  testing::internal::CaptureStderr();
  outcome.status = run(int(words.size()), argv.data());
  std::cout.flush();
  outcome.err = testing::internal::GetCapturedStderr();
  outcome.out = testing::internal::GetCapturedStdout();

  std::string line;
  for (const auto &word : words)
    line += (line.empty() ? "" : " ") + word;
  std::cout << "  " << line << ": exit " << outcome.status << ", stdout " << outcome.out.size() << " bytes, stderr "
            << firstLine(outcome.err) << "\n";
  return outcome;
}

// Run the built otpole program with the given arguments, from the given folder or this one, and
// capture both streams.
Outcome runProgram(const std::string &arguments, const std::string &from = "")
{
  // give each test its own files, since ctest runs the tests at once
  fs::path folder = fs::path(OTPOLE_TEST_RUNS) / testing::UnitTest::GetInstance()->current_test_info()->name();
  fs::create_directories(folder);
  std::string out = (folder / "stdout").string(), err = (folder / "stderr").string();
  std::string command = (from.empty() ? "" : "cd " + from + " && ") + std::string(OTPOLE_PROGRAM) + " " + arguments
      + " >" + out + " 2>" + err;
  int raw = std::system(command.c_str());

  Outcome outcome;
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  auto read = [](const std::string &path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
  };
  outcome.out = read(out);
  outcome.err = read(err);
  std::cout << "  otpole " << arguments << ": exit " << outcome.status << ", stdout " << outcome.out.size()
            << " bytes, stderr " << firstLine(outcome.err) << "\n";
  return outcome;
}

bool holds(const std::string &text, const std::string &piece)
{
  return text.find(piece) != std::string::npos;
}

// Expect a refused number: the given exit, and a message that names the option and the text.
void expectRefused(const Outcome &outcome, int status, const std::string &option, const std::string &text)
{
  EXPECT_EQ(outcome.status, status);
  std::string printed = outcome.out + outcome.err;
  EXPECT_TRUE(holds(printed, option)) << "the message does not name " << option << ": " << printed;
  EXPECT_TRUE(holds(printed, "'" + text + "'") || holds(printed, ", not " + text)) << "the message does not quote "
                                                                                    << text << ": " << printed;
}

struct NamedCommand
{
  std::string name;
  CommandMain run;
};

const std::vector<NamedCommand> &namedCommands()
{
  static const std::vector<NamedCommand> list = {
      {"sweep", otpole::sweepMain},       {"characterise", otpole::characteriseMain},
      {"validate", otpole::validateMain}, {"simulate", otpole::simulateMain},
      {"tables", otpole::tablesMain},     {"tables-study", otpole::tablesStudyMain},
      {"pending", otpole::pendingMain},   {"report", otpole::reportMain},
      {"chain", otpole::chainMain},       {"cost", otpole::costMain},
  };
  return list;
}

const std::string geometry = "sky130_fd_pr__nfet_01v8:0.65:0.15";

// The words of a tables command with every value good except those replaced.
std::vector<std::string> tablesWords(const std::string &command, const std::vector<std::string> &replaced)
{
  std::vector<std::string> words{command, "--process", "tt", "--temp", "25",
                                 "--workers", "1", "--out", (fs::temp_directory_path() / "otpole_no_tables").string()};
  for (std::size_t k = 0; k + 1 < replaced.size(); k += 2) {
    auto found = std::find(words.begin(), words.end(), replaced[k]);
    if (found == words.end()) {
      words.push_back(replaced[k]);
      words.push_back(replaced[k + 1]);
    } else {
      *(found + 1) = replaced[k + 1];
    }
  }
  words.push_back(geometry);
  return words;
}

}  // namespace

TEST(CommandLine, EveryCommandAnswersHelp)
{
  for (const auto &command : namedCommands()) {
    for (const char *flag : {"--help", "-h"}) {
      Outcome outcome = callMain(command.run, {command.name, flag});
      EXPECT_EQ(outcome.status, 0) << command.name << " " << flag;
      EXPECT_EQ(outcome.out.rfind("usage: otpole " + command.name + " ", 0), 0u) << outcome.out;
      EXPECT_EQ(outcome.err, "") << command.name << " " << flag;
    }
  }

  // answer help after other words too
  Outcome late = callMain(otpole::chainMain, {"chain", "--corner", "tt_025C_1v80", "--help"});
  EXPECT_EQ(late.status, 0);
  EXPECT_TRUE(holds(late.out, "usage: otpole chain"));
}

TEST(CommandLine, ChainRefusesBadNumbers)
{
  auto chain = [](const std::string &option, const std::string &value) {
    return callMain(otpole::chainMain, {"chain", "--corner", "tt_025C_1v80", option, value});
  };
  expectRefused(chain("--workers", "abc"), 1, "--workers", "abc");
  expectRefused(chain("--workers", "0"), 1, "--workers", "0");
  expectRefused(chain("--workers", "2x"), 1, "--workers", "2x");
  expectRefused(chain("--workers", "1.5"), 1, "--workers", "1.5");
  expectRefused(chain("--workers", ""), 1, "--workers", "");
  expectRefused(chain("--slew", "abc"), 1, "--slew", "abc");
  expectRefused(chain("--slew", "0"), 1, "--slew", "0");
  expectRefused(chain("--slew", "0.1ns"), 1, "--slew", "0.1ns");
  expectRefused(chain("--slew", ""), 1, "--slew", "");
}

TEST(CommandLine, FlowCommandsRefuseBadWorkers)
{
  for (const auto &run :
       {CommandMain(otpole::sweepMain), CommandMain(otpole::characteriseMain), CommandMain(otpole::costMain)}) {
    Outcome outcome = callMain(run, {"flow", "--corner", "tt_025C_1v80", "--cell", "nokit_cell", "--workers", "abc"});
    expectRefused(outcome, 1, "--workers", "abc");
    EXPECT_FALSE(holds(outcome.out + outcome.err, "stoi"));
  }
}

TEST(CommandLine, TablesRefuseBadNumbers)
{
  // refuse each before any sweep starts, as bad usage
  auto tables = [](const std::vector<std::string> &replaced) {
    return callMain(otpole::tablesMain, tablesWords("tables", replaced));
  };
  expectRefused(tables({"--temp", "abc"}), 2, "--temp", "abc");
  expectRefused(tables({"--temp", "25C"}), 2, "--temp", "25C");
  expectRefused(tables({"--temp", ""}), 2, "--temp", "");
  expectRefused(tables({"--workers", "0"}), 2, "--workers", "0");
  expectRefused(tables({"--workers", "1.5"}), 2, "--workers", "1.5");
  expectRefused(tables({"--step", "0"}), 2, "--step", "0");
  expectRefused(tables({"--step", "0.05V"}), 2, "--step", "0.05V");

  auto study = [](const std::vector<std::string> &replaced) {
    return callMain(otpole::tablesStudyMain, tablesWords("tables-study", replaced));
  };
  expectRefused(study({"--samples", "0"}), 2, "--samples", "0");
  expectRefused(study({"--samples", "many"}), 2, "--samples", "many");
  expectRefused(study({"--seed", "7x"}), 2, "--seed", "7x");
}

TEST(CommandLine, PendingWithoutAFileKeepsItsUsageExit)
{
  Outcome outcome = callMain(otpole::pendingMain, {"pending"});
  EXPECT_EQ(outcome.status, 2);
  EXPECT_TRUE(holds(outcome.err, "usage: otpole pending FILE"));
}

TEST(CommandLine, ProgramListsItsCommands)
{
  // list the commands on stdout for every way of asking
  for (const char *arguments : {"--help", "-h", "help"}) {
    Outcome outcome = runProgram(arguments);
    EXPECT_EQ(outcome.status, 0) << arguments;
    EXPECT_EQ(outcome.out.rfind("usage: otpole COMMAND", 0), 0u) << outcome.out;
    for (const auto &command :
         {"sweep", "characterise", "validate", "cost", "simulate", "tables", "pending", "report", "chain"})
      EXPECT_TRUE(holds(outcome.out, std::string("  ") + command + "  ")) << command << " is not listed";
    EXPECT_EQ(outcome.err, "");
  }

  // list them for no command too, with the usage exit
  Outcome bare = runProgram("");
  EXPECT_EQ(bare.status, 2);
  EXPECT_EQ(bare.out.rfind("usage: otpole COMMAND", 0), 0u) << bare.out;

  // refuse an unknown command
  Outcome unknown = runProgram("nokit");
  EXPECT_EQ(unknown.status, 2);
  EXPECT_TRUE(holds(unknown.err, "unknown command nokit"));
}

TEST(CommandLine, HelpCommandAnswersAsTheCommandDoes)
{
  // take every command that the list names
  std::vector<std::string> commands;
  std::istringstream list(runProgram("--help").out);
  for (std::string line; std::getline(list, line);)
    if (line.rfind("  ", 0) == 0) {
      std::istringstream words(line);
      commands.emplace_back();
      words >> commands.back();
    }
  EXPECT_GE(commands.size(), 8u);

  for (const auto &command : commands) {
    Outcome asked = runProgram("help " + command);
    Outcome direct = runProgram(command + " --help");
    EXPECT_EQ(asked.status, 0) << command;
    EXPECT_EQ(asked.status, direct.status) << command;
    EXPECT_EQ(asked.out, direct.out) << command;
    EXPECT_EQ(asked.err, direct.err) << command;
    EXPECT_EQ(asked.out.rfind("usage: otpole " + command + " ", 0), 0u) << asked.out;
  }

  // refuse help on an unknown command or on two
  Outcome unknown = runProgram("help nokit");
  EXPECT_EQ(unknown.status, 2);
  EXPECT_TRUE(holds(unknown.err, "unknown command nokit"));
  Outcome two = runProgram("help chain report");
  EXPECT_EQ(two.status, 2);
}

TEST(CommandLine, CaseLinesGiveTheirExitAndText)
{
  std::ifstream cases(std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/flow/command_lines.txt");
  ASSERT_TRUE(cases) << "the case file is missing";
  int count = 0;
  for (std::string line; std::getline(cases, line);) {
    if (line.empty() || line[0] == '#')
      continue;

    // split the exit, the arguments and the text
    std::size_t first = line.find(" | "), second = line.find(" | ", first + 3);
    ASSERT_NE(second, std::string::npos) << "a case line needs three parts: " << line;
    int status = std::stoi(line.substr(0, first));
    std::string arguments = line.substr(first + 3, second - first - 3);
    std::string text = line.substr(second + 3);

    // run from the project root
    Outcome outcome = runProgram(arguments, OTPOLE_SOURCE_DIR);
    EXPECT_EQ(outcome.status, status) << arguments;
    EXPECT_TRUE(holds(outcome.out + outcome.err, text)) << arguments << " does not print " << text;
    ++count;
  }
  EXPECT_GE(count, 10);
}
