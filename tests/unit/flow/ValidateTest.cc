// Validation sample and verdict tests

#include "common/Failure.hh"
#include "flow/Validate.hh"

#include <gtest/gtest.h>

#include <set>

using namespace otpole;

TEST(Validate, FixedSampleOfTheKitGrid)
{
  std::printf("drawing the validation sample of a 7 by 7 grid\n");
  ValidationSample sample = validationSample(7, 7);
  std::set<std::pair<std::size_t, std::size_t>> grid(sample.gridPoints.begin(), sample.gridPoints.end());
  EXPECT_EQ(grid.size(), 9u);
  EXPECT_TRUE(grid.count({0, 0}) && grid.count({3, 3}) && grid.count({6, 6}) && grid.count({0, 6}));
  std::set<std::pair<std::size_t, std::size_t>> centres(sample.centres.begin(), sample.centres.end());
  EXPECT_EQ(centres.size(), 4u);
  for (auto [i, j] : sample.centres) {
    EXPECT_LT(i + 1, 7u);
    EXPECT_LT(j + 1, 7u);
  }
  EXPECT_THROW(validationSample(3, 7), Failure);
  EXPECT_THROW(validationSample(7, 3), Failure);
}

TEST(Validate, VerdictNeedsEverySetAndEveryFigure)
{
  std::printf("checking the verdict on empty, failing and passing sets\n");
  ValidationFigures figures;
  EXPECT_FALSE(validationPasses(figures));

  // fill every set with a passing figure
  figures.solverTiming.push_back(compare("delay", 101e-12, 100e-12, timingBound));
  figures.solverEnergy.push_back(compare("energy", 10.1e-15, 10e-15, energyBound));
  figures.closedForm.push_back(compare("midpoint", 99e-12, 100e-12, timingBound));
  HandFigure hand;
  hand.measured = 1.2e-10;
  hand.hand = 1e-10;
  figures.handCalculation.push_back(hand);
  EXPECT_TRUE(validationPasses(figures));

  // fail it by one figure just past both bounds
  figures.closedForm.push_back(compare("midpoint", 100e-12 * 1.051 + 1e-15, 100e-12, timingBound));
  EXPECT_FALSE(validationPasses(figures));
  figures.closedForm.pop_back();

  // fail it by the hand calculation
  figures.handCalculation.front().measured = 1.6e-10;
  EXPECT_FALSE(validationPasses(figures));
}

TEST(Validate, CostWithoutLibraryLoads)
{
  std::printf("checking the solver's cost against ngspice without the library loads\n");
  ValidationFigures figures;
  EXPECT_THROW(spicePointCpuSeconds(figures), Failure);

  // take four loads of 8 s out of 52 s over 40 points
  figures.spiceCpuSeconds = 52.0;
  figures.spiceLoadCpuSeconds = 8.0;
  figures.spiceBatches = 4;
  figures.spicePoints = 40;
  figures.solverCpuSeconds = 1.8;
  figures.solverPoints = 30;
  EXPECT_NEAR(spicePointCpuSeconds(figures), 0.5, 1e-12);
  EXPECT_NEAR(solverCostRatio(figures), 0.12, 1e-12);

  // refuse loads that swallow the whole run
  figures.spiceLoadCpuSeconds = 13.0;
  EXPECT_THROW(solverCostRatio(figures), Failure);
}
