// ngspice output reader tests

#include "common/Failure.hh"
#include "measure/SpiceOutput.hh"

#include <gtest/gtest.h>

#include <fstream>
#include <iostream>
#include <sstream>

using namespace otpole;

namespace {

std::string caseText(const std::string &name)
{
  std::string path = std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/measure/" + name;
  std::ifstream file(path);
  if (!file)
    throw Failure("missing case " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

void expectFailureNaming(const std::string &text, const std::string &part)
{
  try {
    parseSpiceOutput(text);
    FAIL() << "the output was read";
  } catch (const Failure &failure) {
    std::cout << failure.what() << std::endl;
    EXPECT_NE(std::string(failure.what()).find(part), std::string::npos) << failure.what();
  }
}

}  // namespace

TEST(SpiceOutput, ReadsArcMeasures)
{
  SpiceResults results = parseSpiceOutput(caseText("arc_a_rise.txt"));
  EXPECT_DOUBLE_EQ(results.value("delay"), 1.038095e-10);
  EXPECT_DOUBLE_EQ(results.value("slew_time"), 5.967979e-11);
  EXPECT_DOUBLE_EQ(results.value("energy_vpwr"), 2.05000e-14);
  EXPECT_DOUBLE_EQ(results.value("energy_vpb"), -2.99859e-17);
  EXPECT_DOUBLE_EQ(results.value("charge_in"), 1.96228e-15);
  EXPECT_DOUBLE_EQ(results.value("DELAY"), 1.038095e-10);
  EXPECT_EQ(results.values().size(), 5u);
  EXPECT_THROW(results.value("transition"), Failure);
}

TEST(SpiceOutput, ReadsLeakagePrints)
{
  SpiceResults results = parseSpiceOutput(caseText("leakage.txt"));
  EXPECT_DOUBLE_EQ(results.value("leakage_vpwr_data0_enable0"), 1.594709e-13);
  EXPECT_DOUBLE_EQ(results.value("leakage_vpb_data1_enable1"), 4.072567e-12);
  EXPECT_EQ(results.values().size(), 8u);
}

TEST(SpiceOutput, FailedMeasureNamesIt)
{
  expectFailureNaming(caseText("arc_wrong_way.txt"), "measure delay failed");
}

TEST(SpiceOutput, FailedParamMeasureNamesIt)
{
  EXPECT_THROW(parsePointOutput(caseText("batch_param_failed.txt")), Failure);
  expectFailureNaming("transition          =   failed\n", "measure transition failed");
}

TEST(SpiceOutput, GarbledOutputFails)
{
  expectFailureNaming(caseText("arc_garbled.txt"), "garbled");
  expectFailureNaming("delay = nan\n", "garbled");
  expectFailureNaming("delay = 1e-10\ndelay = 2e-10\n", "twice");
  expectFailureNaming("", "no results");
  expectFailureNaming("\x7f" "ELF\x02\x01 binary\n", "no results");
}

TEST(SpiceOutput, IgnoresLinesThatAreNotResults)
{
  SpiceResults results =
      parseSpiceOutput("Stack = 0 bytes.\nTotal analysis time (seconds) = 0.07\n-i(vvpwr)*1.8 = 2.29e-13\n"
                       "delay               =  1.0e-10 targ=  2.8e-10 trig=  1.8e-10\n");
  EXPECT_EQ(results.values().size(), 1u);
  EXPECT_DOUBLE_EQ(results.value("delay"), 1.0e-10);
}

TEST(SpiceOutput, SplitsBatchPoints)
{
  auto points = parsePointOutput(caseText("batch.txt"));
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].first, "p0");
  EXPECT_EQ(points[1].first, "p1");
  EXPECT_DOUBLE_EQ(points[0].second.value("delay"), 9.202803e-11);
  EXPECT_DOUBLE_EQ(points[1].second.value("delay"), 5.716665e-11);
  EXPECT_EQ(points[1].second.values().size(), 5u);
}

TEST(SpiceOutput, GarbledBatchFails)
{
  EXPECT_THROW(parsePointOutput("delay = 1e-10\notpole point p0\ndelay = 1e-10\n"), Failure);
  EXPECT_THROW(parsePointOutput("otpole point p0\ndelay = 1e-10\notpole point p0\ndelay = 1e-10\n"), Failure);
  EXPECT_THROW(parsePointOutput("otpole point p0\notpole point p1\ndelay = 1e-10\n"), Failure);
  EXPECT_THROW(parsePointOutput("otpole point p0\ndelay = 1e-10\notpole point p1\n"), Failure);
  EXPECT_THROW(parsePointOutput(caseText("arc_a_rise.txt")), Failure);
}
