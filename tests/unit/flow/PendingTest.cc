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
