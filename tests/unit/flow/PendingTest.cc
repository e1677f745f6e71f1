// Pending list tests

#include "common/Failure.hh"
#include "flow/Pending.hh"

#include <gtest/gtest.h>

#include <sstream>

using namespace otpole;

TEST(Pending, ReadsRowsAndSkipsComments)
{
  std::printf("reading a list with a comment, a blank line and two rows\n");
  std::istringstream in("# open items\n\notpole:liberty:ss_100C_1v60/present  not swept yet\n"
                        "spec:hdll-twins   not built\n");
  auto rows = readPending(in, "case");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].key, "otpole:liberty:ss_100C_1v60/present");
  EXPECT_EQ(rows[0].reason, "not swept yet");
  EXPECT_EQ(rows[1].line, 4);
}

TEST(Pending, AccuracyGatesAreFound)
{
  std::printf("checking keys that name accuracy gates\n");
  EXPECT_TRUE(namesAccuracyGate("otpole:arcs"));
  EXPECT_TRUE(namesAccuracyGate("otpole:arcs:sky130_fd_sc_hd__lpflow_inputiso1p_1/A/X"));
  EXPECT_TRUE(namesAccuracyGate("otpole:reference"));
  EXPECT_TRUE(namesAccuracyGate("otpole_shift:reference:tt_025C_1v80_in1v20"));
  EXPECT_TRUE(namesAccuracyGate("otpole:validate:closed-form"));
  EXPECT_FALSE(namesAccuracyGate("otpole:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/present"));
  EXPECT_FALSE(namesAccuracyGate("otpole:faults:pmos_length"));
  EXPECT_FALSE(namesAccuracyGate("spec:error-histograms"));
  EXPECT_TRUE(namesAccuracyGate("otpole:kit-median"));
  EXPECT_FALSE(namesAccuracyGate("spec:kit-median"));
  EXPECT_FALSE(namesAccuracyGate("miss:solver-dc-latch"));
}

TEST(Pending, GarbledRowsFail)
{
  std::printf("checking a row without a reason and a key without a check\n");
  std::istringstream noReason("otpole:liberty:ss_100C_1v60/present\n");
  EXPECT_THROW(readPending(noReason, "case"), Failure);
  std::istringstream noCheck("otpole   a reason\n");
  EXPECT_THROW(readPending(noCheck, "case"), Failure);
  EXPECT_THROW(readPendingFile("/nonexistent/pending"), Failure);
}

TEST(Pending, KeysMatchWithStars)
{
  std::printf("matching keys with and without stars\n");
  EXPECT_TRUE(keyMatches("otpole", "otpole"));
  EXPECT_FALSE(keyMatches("otpole", "otpole_shift"));
  EXPECT_FALSE(keyMatches("otpole_shift", "otpole"));
  EXPECT_TRUE(keyMatches("otpole*", "otpole_shift"));
  EXPECT_TRUE(keyMatches("*/present", "ss_100C_1v60/present"));
  EXPECT_TRUE(keyMatches("sky130_fd_sc_hd__*/tt_025C_1v80/present", "sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/present"));
  EXPECT_FALSE(keyMatches("sky130_fd_sc_hd__*/tt_025C_1v80/present", "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_100C_1v60/present"));
  EXPECT_TRUE(keyMatches("*", ""));
  EXPECT_FALSE(keyMatches("a*b", "acb_"));
  EXPECT_TRUE(keyMatches("a*b*c", "aXbYbZc"));
}

TEST(Pending, AbsentRowsNameTheCellOrTheCorner)
{
  std::printf("finding the rows that keep a cell or a corner out of the library\n");
  std::istringstream in(
      "otpole:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_8/tt_025C_1v80/present  not built\n"
      "otpole:liberty:ss_100C_1v60/present  corner not characterised\n"
      "otpole_shift:liberty:tt_025C_1v80_in1v20/present  corner not characterised\n"
      "otpole:faults:enable_polarity  a fault row names no cell\n"
      "spec:hdll-twins  not built\n");
  auto rows = readPending(in, "case");
  const std::string cell = "sky130_fd_sc_hd__lpflow_isobufsrc_8";
  const std::string other = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

  // find the cell's row at its corner only
  auto found = absentRows(rows, "otpole", "tt_025C_1v80", cell);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_EQ(found[0].line, 1);
  EXPECT_TRUE(absentRows(rows, "otpole", "tt_025C_1v80", other).empty());
  EXPECT_TRUE(absentRows(rows, "otpole", "ff_n40C_1v95", cell).empty());

  // find a corner's row for every cell, under its own configuration only
  EXPECT_EQ(absentRows(rows, "otpole", "ss_100C_1v60", other).size(), 1u);
  EXPECT_EQ(absentRows(rows, "otpole_shift", "tt_025C_1v80_in1v20", other).size(), 1u);
  EXPECT_TRUE(absentRows(rows, "otpole", "tt_025C_1v80_in1v20", other).empty());
}

TEST(Pending, AbsentRowsReadKeysAsSignoffDoes)
{
  std::printf("reading rows with no item and one whose item holds a colon\n");
  auto count = [](const std::string &row) {
    std::istringstream in(row + "   a reason\n");
    return absentRows(readPending(in, "case"), "otpole", "tt_025C_1v80", "sky130_fd_sc_hd__lpflow_inputiso1p_1").size();
  };
  EXPECT_EQ(count("otpole:liberty"), 1u);
  EXPECT_EQ(count("otpole:liberty:"), 1u);
  EXPECT_EQ(count("otpole:liberty:*:x/tt_025C_1v80/present"), 0u);
  EXPECT_EQ(count("otpole:faults"), 0u);
}
