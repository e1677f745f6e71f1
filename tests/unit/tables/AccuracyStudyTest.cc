// Accuracy study judging tests

#include "common/Failure.hh"
#include "tables/AccuracyStudy.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

using namespace otpole;

TEST(AccuracyStudy, BoundIsOnePercentOrTheFloor)
{
  EXPECT_DOUBLE_EQ(allowedError(-2.0, 0.001), 0.02);
  EXPECT_DOUBLE_EQ(allowedError(0.05, 0.001), 0.001);
}

TEST(AccuracyStudy, JustInsidePassesAndJustPastFails)
{
  // judge an error of 1% less a little, then 1% and a little, of a large value
  std::printf("judging errors just inside and just past 1%% of the value\n");
  WorstError inside, past;
  inside.add(100.0, 100.0 + 0.999, 0.01, {0, 0, 0});
  past.add(100.0, 100.0 + 1.001, 0.01, {0, 0, 0});
  EXPECT_TRUE(inside.passes());
  EXPECT_FALSE(past.passes());

  // judge an error just inside and just past the floor of a small value
  std::printf("judging errors just inside and just past the floor\n");
  WorstError floorInside, floorPast;
  floorInside.add(1e-9, 1e-9 + 0.999e-7, 1e-7, {0, 0, 0});
  floorPast.add(1e-9, 1e-9 + 1.001e-7, 1e-7, {0, 0, 0});
  EXPECT_TRUE(floorInside.passes());
  EXPECT_FALSE(floorPast.passes());
}

TEST(AccuracyStudy, WorstIsPickedInEitherOrder)
{
  // feed a small and a large error in both orders
  std::printf("feeding unequal errors in both orders\n");
  WorstError smallFirst, largeFirst;
  smallFirst.add(10.0, 10.01, 0.0, {1, 1, 1});
  smallFirst.add(10.0, 10.05, 0.0, {2, 2, 2});
  largeFirst.add(10.0, 10.05, 0.0, {2, 2, 2});
  largeFirst.add(10.0, 10.01, 0.0, {1, 1, 1});
  for (const WorstError *worst : {&smallFirst, &largeFirst}) {
    EXPECT_NEAR(worst->error(), 0.05, 1e-12);
    EXPECT_EQ(worst->where()[0], 2.0);
    EXPECT_EQ(worst->count(), 2);
  }

  // judge by the ratio to the bound, not by the bare error
  WorstError byRatio;
  byRatio.add(1000.0, 1005.0, 0.0, {1, 0, 0});  // 0.5 of its bound
  byRatio.add(1.0, 1.008, 0.0, {2, 0, 0});      // 0.8 of its bound
  EXPECT_EQ(byRatio.where()[0], 2.0);
  WorstError byRatioReversed;
  byRatioReversed.add(1.0, 1.008, 0.0, {2, 0, 0});
  byRatioReversed.add(1000.0, 1005.0, 0.0, {1, 0, 0});
  EXPECT_EQ(byRatioReversed.where()[0], 2.0);
}

TEST(AccuracyStudy, MissingOrGarbledFigureFails)
{
  std::printf("judging a figure with no comparison and one with a NaN\n");
  WorstError none;
  EXPECT_FALSE(none.passes());
  WorstError garbled;
  garbled.add(1.0, std::nan(""), 0.1, {0, 0, 0});
  EXPECT_FALSE(garbled.passes());
  WorstError zero;
  zero.add(0.0, 1e-30, 0.0, {0, 0, 0});
  EXPECT_FALSE(zero.passes());
}

TEST(AccuracyStudy, CheckNamesEveryMiss)
{
  StudyFigure good{"g1", "drain_current", "A", "(vgb, vdb, vsb)", {}};
  good.worst.add(1.0, 1.001, 0.0, {0, 0, 0});
  StudyFigure bad{"g2", "gate_charge", "C", "(vgb, vdb, vsb)", {}};
  bad.worst.add(1.0, 1.02, 0.0, {0, 0, 0});
  std::printf("checking a study with one missed figure\n");
  EXPECT_NO_THROW(checkStudy({good}));
  try {
    checkStudy({good, bad});
    FAIL() << "a missed figure passed";
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find("g2 gate_charge"), std::string::npos);
  }
  EXPECT_THROW(checkStudy({}), Failure);
  StudyFigure empty{"g3", "bulk_charge", "C", "(vgb, vdb, vsb)", {}};
  EXPECT_THROW(checkStudy({good, empty}), Failure);
  EXPECT_NE(formatStudy("title", {good, bad}).find("MISSES"), std::string::npos);
}

TEST(AccuracyStudy, SampleIsFixedAndOffTheGrid)
{
  VoltageRange range{-0.4, 2.5};
  std::printf("drawing 200 bias points twice with seed %llu\n", static_cast<unsigned long long>(studySeed));
  auto first = studySample(range, 0.05, 200, studySeed);
  auto second = studySample(range, 0.05, 200, studySeed);
  auto other = studySample(range, 0.05, 200, studySeed + 1);
  ASSERT_EQ(first.size(), 200u);
  EXPECT_EQ(first, second);
  EXPECT_NE(first, other);

  // check every table coordinate against the grid
  auto offGrid = [](double coordinate, double origin) {
    double position = (coordinate - origin) / 0.05;
    return std::fabs(position - std::round(position)) >= 0.05;
  };
  int reverse = 0;
  for (const auto &p : first) {
    for (double v : p) {
      EXPECT_GE(v, -0.4);
      EXPECT_LE(v, 2.5);
    }
    EXPECT_TRUE(offGrid(p[0], -0.4));
    EXPECT_TRUE(offGrid(std::fabs(p[1] - p[2]), 0.0));
    EXPECT_TRUE(offGrid(std::min(p[1], p[2]), -0.4));
    reverse += p[1] < p[2];
  }

  // expect both forward and reverse operation in the sample
  EXPECT_GT(reverse, 50);
  EXPECT_LT(reverse, 150);
  EXPECT_THROW(studySample(range, 0.05, 0, studySeed), Failure);
}
