// Pair delay tests

#include "common/Failure.hh"
#include "pole/PairDelay.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace otpole;

namespace {

constexpr double ps = 1e-12;

}  // namespace

TEST(PairDelay, TwoInverterStagesByHand)
{
  // chain two inverters, so stage 2's input rises in the run where stage 1's input falls
  std::printf("summing the pair delays of two inverter stages\n");
  StageCrossings first{{100 * ps, 142 * ps}, {1100 * ps, 1131 * ps}};
  StageCrossings second{{1131 * ps, 1158 * ps}, {142 * ps, 195 * ps}};
  PairDelays delays = pairDelays({first, second});

  // compare with the hand figures
  // Stage 1 gives 42, 31 and 36.5 ps, and stage 2 gives 27, 53 and 40 ps.
  ASSERT_EQ(delays.stages.size(), 2u);
  EXPECT_NEAR(delays.stages[0].rise, 42 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.stages[0].fall, 31 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.stages[0].average, 36.5 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.stages[1].rise, 27 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.stages[1].fall, 53 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.stages[1].average, 40 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.riseSum, 69 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.fallSum, 84 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.total, 76.5 * ps, 1e-6 * ps);
  std::printf("  total pair delay %.4g ps\n", delays.total / ps);
}

TEST(PairDelay, NegativeStageDelayIsKept)
{
  // let the output cross before the input, as a fast stage on a slow input can
  std::printf("keeping a negative pair delay\n");
  PairDelays delays = pairDelays({StageCrossings{{300 * ps, 290 * ps}, {900 * ps, 950 * ps}}});
  EXPECT_NEAR(delays.stages[0].rise, -10 * ps, 1e-6 * ps);
  EXPECT_NEAR(delays.total, 20 * ps, 1e-6 * ps);
}

TEST(PairDelay, MissingOrGarbledInputFails)
{
  std::printf("passing no stages and a crossing that is not a number\n");
  EXPECT_THROW(pairDelays({}), Failure);
  StageCrossings garbled{{100 * ps, std::nan("")}, {1100 * ps, 1131 * ps}};
  EXPECT_THROW(pairDelays({garbled}), Failure);
  StageCrossings infinite{{100 * ps, 142 * ps}, {INFINITY, 1131 * ps}};
  EXPECT_THROW(pairDelays({infinite}), Failure);
}
