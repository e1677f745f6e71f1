// ngspice output reader tests

#include "common/Failure.hh"
#include "measure/SpiceOutput.hh"

#include <gtest/gtest.h>

#include <fstream>
#include <iostream>
#include <set>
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

namespace {

// Lines of arc_a_rise.txt with the delay failed, in the line form that a param measure gives
const std::string delayLineFailed = "delay               =   failed\n"
                                    "slew_time           =  5.967979e-11 targ=  3.208433e-10 trig=  2.611635e-10\n"
                                    "energy_vpwr         =   2.05000e-14 from=  1.00000e-10 to=  2.00000e-09\n";

// The same with the error lines of arc_wrong_way.txt, as a .meas that found no crossing writes them
const std::string delayErrorFailed =
    "Error: measure  delay  trig(TARG) : out of interval\n"
    " .meas tran delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 fall=1 failed!\n"
    "slew_time           =  5.967979e-11 targ=  3.208433e-10 trig=  2.611635e-10\n"
    "energy_vpwr         =   2.05000e-14 from=  1.00000e-10 to=  2.00000e-09\n";

}  // namespace

TEST(SpiceOutput, MeasureThatMayFailIsListed)
{
  for (const std::string &log : {delayLineFailed, delayErrorFailed}) {
    std::printf("reading a log whose delay failed, with delay allowed to fail\n");
    std::set<std::string> failed;
    SpiceResults results;
    ASSERT_NO_THROW(results = parseSpiceOutput(log, {"delay"}, failed));
    EXPECT_EQ(failed, std::set<std::string>{"delay"});
    EXPECT_FALSE(results.contains("delay"));
    EXPECT_DOUBLE_EQ(results.value("slew_time"), 5.967979e-11);
    EXPECT_DOUBLE_EQ(results.value("energy_vpwr"), 2.05000e-14);
    EXPECT_EQ(results.values().size(), 2u);

    std::printf("refusing the same log when only slew_time may fail, or none\n");
    failed.clear();
    EXPECT_THROW(parseSpiceOutput(log, {"slew_time"}, failed), Failure);
    failed.clear();
    EXPECT_THROW(parseSpiceOutput(log, {}, failed), Failure);
    expectFailureNaming(log, "measure delay failed");
  }

  std::printf("naming the allowed measure in another case\n");
  std::set<std::string> failed;
  EXPECT_NO_THROW(parseSpiceOutput(delayErrorFailed, {"DELAY"}, failed));
  EXPECT_EQ(failed, std::set<std::string>{"delay"});
}

TEST(SpiceOutput, RealLogWithTwoFailedMeasures)
{
  std::printf("reading the wrong-way arc log with delay and slew_time allowed to fail\n");
  std::set<std::string> failed;
  SpiceResults results = parseSpiceOutput(caseText("arc_wrong_way.txt"), {"delay", "slew_time"}, failed);
  EXPECT_EQ(failed, (std::set<std::string>{"delay", "slew_time"}));
  EXPECT_EQ(results.values().size(), 3u);
  EXPECT_DOUBLE_EQ(results.value("charge_in"), 1.96228e-15);

  std::printf("refusing it when only delay may fail\n");
  failed.clear();
  EXPECT_THROW(parseSpiceOutput(caseText("arc_wrong_way.txt"), {"delay"}, failed), Failure);
}

TEST(SpiceOutput, MeasureThatMayFailButPassedIsRead)
{
  std::printf("reading a full arc log with delay and slew_time allowed to fail\n");
  std::set<std::string> failed;
  SpiceResults results = parseSpiceOutput(caseText("arc_a_rise.txt"), {"delay", "slew_time"}, failed);
  EXPECT_TRUE(failed.empty());
  EXPECT_DOUBLE_EQ(results.value("delay"), 1.038095e-10);
  EXPECT_DOUBLE_EQ(results.value("slew_time"), 5.967979e-11);
  EXPECT_EQ(results.values().size(), 5u);
}

TEST(SpiceOutput, MeasureThatFailedAndHasAValueFails)
{
  std::printf("refusing a delay that failed and gave a value, in either order and either form\n");
  std::set<std::string> failed;
  EXPECT_THROW(parseSpiceOutput(delayLineFailed + "delay = 1e-10\n", {"delay"}, failed), Failure);
  failed.clear();
  EXPECT_THROW(parseSpiceOutput("delay = 1e-10\n" + delayLineFailed, {"delay"}, failed), Failure);
  failed.clear();
  EXPECT_THROW(parseSpiceOutput(delayErrorFailed + "delay = 1e-10\n", {"delay"}, failed), Failure);
  failed.clear();
  EXPECT_THROW(parseSpiceOutput("delay = 1e-10\n" + delayErrorFailed, {"delay"}, failed), Failure);
}
