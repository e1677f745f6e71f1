// OpenSTA power report tests

#include "common/Failure.hh"
#include "sta/PowerReport.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>

using namespace otpole;

namespace {

// The group table as OpenSTA 3.1 prints it with -digits 6.
std::string report(const std::string &totalRow)
{
  return "Group                    Internal    Switching      Leakage        Total\n"
         "                            Power        Power        Power        Power (Watts)\n"
         "------------------------------------------------------------------------\n"
         "Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n"
         "Combinational        1.003148e-06 0.000000e+00 2.827015e-12 1.003151e-06 100.0%\n"
         "------------------------------------------------------------------------\n"
         + totalRow + "                           100.0%         0.0%         0.0%\n";
}

}  // namespace

TEST(PowerReport, ReadsTheTotalLeakage)
{
  std::printf("reading the leakage column of the Total row\n");
  double leakage = reportedLeakage(report("Total                1.003148e-06 0.000000e+00 2.827015e-12 1.003151e-06 100.0%\n"));
  EXPECT_DOUBLE_EQ(leakage, 2.827015e-12);
}

TEST(PowerReport, MissingOrGarbledReportsFail)
{
  std::printf("refusing an empty report, a table with no Total row, a short row and a garbled figure\n");
  EXPECT_THROW(reportedLeakage(""), Failure);
  EXPECT_THROW(reportedLeakage("Error: cell not found\n"), Failure);
  EXPECT_THROW(reportedLeakage(report("")), Failure);
  EXPECT_THROW(reportedLeakage(report("Total                1.003148e-06 0.000000e+00\n")), Failure);
  EXPECT_THROW(reportedLeakage(report("Total                1.003148e-06 0.000000e+00 2.8e-12x 1.003151e-06 100.0%\n")), Failure);
  EXPECT_THROW(reportedLeakage(report("Total                1.003148e-06 0.000000e+00 nan 1.003151e-06 100.0%\n")), Failure);
  EXPECT_THROW(reportedLeakage(report("Total                1.003148e-06 0.000000e+00 -2e-12 1.003151e-06 100.0%\n")), Failure);
}

TEST(PowerReport, NetlistHoldsOneInstance)
{
  std::printf("writing a one-instance netlist and refusing names that are not plain words\n");
  std::string text = oneInstanceNetlist("sky130_fd_sc_hd__lpflow_inputiso1p_1", {"A", "SLEEP"}, {"X"});
  EXPECT_EQ(text, "module top (A, SLEEP, X);\n  input A;\n  input SLEEP;\n  output X;\n"
                  "  sky130_fd_sc_hd__lpflow_inputiso1p_1 cell (.A(A), .SLEEP(SLEEP), .X(X));\nendmodule\n");
  EXPECT_THROW(oneInstanceNetlist("cell", {"A B"}, {"X"}), Failure);
  EXPECT_THROW(oneInstanceNetlist("cell", {}, {}), Failure);
  EXPECT_THROW(oneInstanceNetlist("bad cell", {"A"}, {"X"}), Failure);
}

TEST(PowerReport, ScriptHoldsEachInputAtItsLevel)
{
  std::printf("writing case analysis for a low and a high input\n");
  std::string text = leakageScript("lib.lib", "top.v", {{"A", false}, {"SLEEP", true}});
  EXPECT_NE(text.find("set_case_analysis 0 A\n"), std::string::npos);
  EXPECT_NE(text.find("set_case_analysis 1 SLEEP\n"), std::string::npos);
  EXPECT_NE(text.find("report_power -digits 6\n"), std::string::npos);
  EXPECT_LT(text.find("read_liberty lib.lib"), text.find("read_verilog top.v"));
}
