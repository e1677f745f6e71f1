// DC check script against the kit under PDK_ROOT

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

namespace {

namespace fs = std::filesystem;

const std::string source = OTPOLE_SOURCE_DIR;
const fs::path runs = fs::path(OTPOLE_TEST_RUNS) / "dc_check";
const std::string netlist = source + "/netlists/extracted/sky130_fd_sc_hd__lpflow_inputiso1p_1.spice";

struct Outcome
{
  int status = 0;
  std::string printed;
};

std::string readText(const fs::path &path)
{
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// Run extract/dc_check.sh on the netlist with the given environment words before it.
Outcome runCheck(const std::string &name, const std::string &environment)
{
  fs::path folder = runs / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::string command = "env " + environment + " OTPOLE_DC_RUN=" + (folder / "run").string() + " bash " + source
      + "/extract/dc_check.sh " + netlist + " >" + (folder / "printed.txt").string() + " 2>&1";
  int raw = std::system(command.c_str());

  Outcome outcome;
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.printed = readText(folder / "printed.txt");
  std::cout << "  " << name << ": exit " << outcome.status << "\n" << outcome.printed << std::flush;
  return outcome;
}

}  // namespace

TEST(DcCheck, RefusesAMissingKit)
{
  // refuse an unset PDK_ROOT
  Outcome unset = runCheck("unset", "-u PDK_ROOT");
  EXPECT_EQ(unset.status, 1);
  EXPECT_NE(unset.printed.find("PDK_ROOT is not set"), std::string::npos);
  EXPECT_EQ(unset.printed.find("running ngspice"), std::string::npos);

  // refuse a PDK_ROOT without the model library
  std::string nokit = (runs / "nokit").string();
  Outcome missing = runCheck("missing", "PDK_ROOT=" + nokit);
  EXPECT_EQ(missing.status, 1);
  EXPECT_NE(missing.printed.find(nokit + "/sky130A/libs.tech/combined/sky130.lib.spice does not exist"),
            std::string::npos);
  EXPECT_EQ(missing.printed.find("running ngspice"), std::string::npos);
}

TEST(DcCheck, TakesTheKitFromPdkRoot)
{
  const char *root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set, so the check has no kit to move";

  // move the kit by a link to another folder
  fs::path moved = runs / "moved_kit";
  fs::remove_all(moved);
  fs::create_directories(moved);
  fs::create_directory_symlink(fs::path(root) / "sky130A", moved / "sky130A");
  std::cout << "  kit linked at " << moved.string() << std::endl;

  // expect the deck to load the moved kit's models and the cell to pass
  Outcome outcome = runCheck("moved", "PDK_ROOT=" + moved.string());
  EXPECT_EQ(outcome.status, 0);
  EXPECT_NE(outcome.printed.find("sky130_fd_sc_hd__lpflow_inputiso1p_1 passes"), std::string::npos);
  std::string deck = readText(runs / "moved" / "run" / "dc_check.sp");
  EXPECT_NE(deck.find(".lib " + moved.string() + "/sky130A/libs.tech/combined/sky130.lib.spice tt\n"),
            std::string::npos)
      << deck;
}
