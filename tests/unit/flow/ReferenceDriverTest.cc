// Reference driver sizing tests

#include "common/Failure.hh"
#include "flow/Characterise.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <vector>

using namespace otpole;

TEST(ReferenceDriver, PlainCapacitorIsSizedAtTheSecondRun)
{
  std::printf("sizing a driver for 5 fF whose first guess takes 6.8 fF, to a 122.5 ps edge\n");
  const double target = 122.5e-12, capacitance = 5e-15;
  std::vector<double> tried;
  auto rc = [&](double resistance) {
    tried.push_back(resistance);
    return resistance * capacitance * std::log(4.0);
  };
  double resistance = sizeReferenceDriver(target, target / (std::log(4.0) * 6.8e-15), rc);
  EXPECT_EQ(tried.size(), 2u);
  EXPECT_NEAR(resistance, target / (std::log(4.0) * capacitance), 1e-6);
}

TEST(ReferenceDriver, EdgeJustInsideOnePercentStopsAtOnce)
{
  std::printf("stopping at a first edge 0.99%% long and going on at one 1.01%% long\n");
  std::vector<double> tried;
  auto inside = [&](double resistance) {
    tried.push_back(resistance);
    return 100e-12 * 1.0099;
  };
  EXPECT_DOUBLE_EQ(sizeReferenceDriver(100e-12, 10e3, inside), 10e3);
  EXPECT_EQ(tried.size(), 1u);

  // scale by the miss when the edge lies just past the tolerance, on either side
  for (double miss : {1.0101, 0.9899}) {
    tried.clear();
    auto past = [&](double resistance) {
      tried.push_back(resistance);
      return tried.size() == 1 ? 100e-12 * miss : 100e-12;
    };
    EXPECT_NEAR(sizeReferenceDriver(100e-12, 10e3, past), 10e3 / miss, 1e-9);
    EXPECT_EQ(tried.size(), 2u);
  }
}

TEST(ReferenceDriver, EdgeThatNeverSettlesFailsAfterTheLastRun)
{
  std::printf("failing a pin whose edge stays 2%% long, and one that gives no edge\n");
  int runs = 0;
  auto stubborn = [&](double) {
    ++runs;
    return 102e-12;
  };
  EXPECT_THROW(sizeReferenceDriver(100e-12, 10e3, stubborn), Failure);
  EXPECT_EQ(runs, referenceDriverRuns);
  EXPECT_THROW(sizeReferenceDriver(100e-12, 10e3, [](double) { return std::nan(""); }), Failure);
  EXPECT_THROW(sizeReferenceDriver(100e-12, 10e3, [](double) { return 0.0; }), Failure);
}

// The SLEEP rise of lpflow_inputiso1p_1 at VPWR 1.6 V grew as R to the power 1.39, and scaling by
// the miss alone swung about the target for four runs.
TEST(ReferenceDriver, EdgeGrowingFasterThanTheResistanceIsSizedWithinTheRuns)
{
  std::printf("sizing a pin whose edge grows as R^1.39 from a first guess 14%% high\n");
  const double target = 122.474e-12;
  const double scale = 154.182e-12 / std::pow(55627.9, 1.39);
  int runs = 0;
  auto pin = [&](double resistance) {
    ++runs;
    return scale * std::pow(resistance, 1.39);
  };
  double resistance = sizeReferenceDriver(target, 55627.9, pin);
  EXPECT_LE(runs, referenceDriverRuns);
  EXPECT_NEAR(pin(resistance) / target, 1.0, referenceSlewTolerance);
}

// The A fall of lpflow_inputiso1p_1 at tt went from 0.795 ns to 1.133 ns while R rose 13%, and the
// slope of the last two runs stepped back and forth across a 1 ns target for four runs. The secant of
// the bracket then crept from the slow side for four more.
TEST(ReferenceDriver, EdgeSteepeningNearTheTargetIsSizedInsideItsBracket)
{
  // make an edge of slope 1 in R, then of slope 8 over 4% of R, then 1 again
  const double target = 1e-9;
  auto kinked = [](double resistance) {
    const double knee = 346e3, width = 1.04, time = 0.8e-9;
    if (resistance < knee)
      return time * resistance / knee;
    if (resistance < knee * width)
      return time * std::pow(resistance / knee, 8.0);
    return time * std::pow(width, 8.0) * resistance / (knee * width);
  };

  for (double start : {300e3, 446.8e3, 500e3}) {
    std::printf("sizing a pin whose edge steepens eightfold across the target, from %.0f kohm\n", start / 1e3);
    int runs = 0;
    auto pin = [&](double resistance) {
      ++runs;
      return kinked(resistance);
    };
    double resistance = sizeReferenceDriver(target, start, pin);
    EXPECT_LE(runs, referenceDriverRuns);
    EXPECT_NEAR(kinked(resistance) / target, 1.0, referenceSlewTolerance);
  }
}
