// LEF area reader tests

#include "TestFiles.hh"

#include "common/Failure.hh"
#include "liberty/LefArea.hh"

#include <gtest/gtest.h>

using namespace otpole;
using namespace otpole::testing;

TEST(LefArea, KitCells)
{
  // multiply the SIZE of each macro by hand
  std::printf("reading areas from the kit LEF\n");
  std::string lef = kitPath("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
  EXPECT_NEAR(readLefArea(lef, "sky130_fd_sc_hd__lpflow_inputiso1p_1"), 2.3 * 2.72, 1e-12);
  EXPECT_NEAR(readLefArea(lef, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"), 6.44 * 5.44, 1e-12);
  expectFailure([&] { readLefArea(lef, "sky130_fd_sc_hd__lpflow_nosuchcell_1"); }, "has no MACRO");

  // read the merged hdll LEF as well
  std::string hdll = kitPath("sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef");
  EXPECT_NEAR(readLefArea(hdll, "sky130_fd_sc_hdll__inputiso1p_1"), 2.3 * 2.72, 1e-12);
}

TEST(LefArea, CaseMacros)
{
  std::printf("reading the case LEF\n");
  std::string lef = caseFile("cells.lef");
  EXPECT_NEAR(readLefArea(lef, "case_good_1"), 2.3 * 2.72, 1e-12);
  expectFailure([&] { readLefArea(lef, "case_nosize_1"); }, "0 SIZE statements");
  expectFailure([&] { readLefArea(lef, "case_garbled_1"); }, "is not a number");
  expectFailure([&] { readLefArea(lef, "case_twosizes_1"); }, "2 SIZE statements");
  expectFailure([&] { readLefArea(lef, "case_twice_1"); }, "twice");
  expectFailure([&] { readLefArea(lef, "casesite"); }, "has no MACRO");
  expectFailure([] { readLefArea(caseFile("no_such.lef"), "case_good_1"); }, "cannot open");
}

TEST(LefArea, TruncatedMacroFails)
{
  std::printf("reading a LEF cut inside a macro\n");
  std::string text = readText(caseFile("cells.lef"));
  std::string path = scratchFile("truncated.lef");
  writeText(path, text.substr(0, text.find("END case_good_1")));
  expectFailure([&] { readLefArea(path, "case_good_1"); }, "ends inside MACRO");
}
