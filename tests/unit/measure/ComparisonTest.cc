// Validation comparison tests

#include "common/Failure.hh"
#include "measure/Comparison.hh"

#include <gtest/gtest.h>

#include <iostream>
#include <limits>

using namespace otpole;

namespace {

const double ps = 1e-12;
const double fJ = 1e-15;

}  // namespace

TEST(Comparison, FailsOnlyWhenBothAllowancesAreExceeded)
{
  // past 5% and past 2 ps
  EXPECT_FALSE(compare("p", 105.01 * ps, 100 * ps, timingBound).passes());
  EXPECT_FALSE(compare("p", 94.99 * ps, 100 * ps, timingBound).passes());

  // just inside 5%, far past 2 ps
  EXPECT_TRUE(compare("p", 104.99 * ps, 100 * ps, timingBound).passes());

  // far past 5%, just inside 2 ps
  EXPECT_TRUE(compare("p", 11.99 * ps, 10 * ps, timingBound).passes());
  EXPECT_TRUE(compare("p", 8.01 * ps, 10 * ps, timingBound).passes());

  // just past 2 ps where 5% is smaller
  EXPECT_FALSE(compare("p", 12.01 * ps, 10 * ps, timingBound).passes());
}

TEST(Comparison, EnergyBound)
{
  EXPECT_FALSE(compare("p", 105.01 * fJ, 100 * fJ, energyBound).passes());
  EXPECT_TRUE(compare("p", 104.99 * fJ, 100 * fJ, energyBound).passes());
  EXPECT_TRUE(compare("p", 11.99 * fJ, 10 * fJ, energyBound).passes());
  EXPECT_FALSE(compare("p", 12.01 * fJ, 10 * fJ, energyBound).passes());
  EXPECT_FALSE(compare("p", -2.01 * fJ, 0.0, energyBound).passes());
  EXPECT_TRUE(compare("p", -1.99 * fJ, 0.0, energyBound).passes());
}

TEST(Comparison, WorstInBothOrders)
{
  // take one figure at 3% and one at 7% of 100 ps
  Comparison small = compare("s0p1_c5", 103 * ps, 100 * ps, timingBound);
  Comparison large = compare("s1p5_c10", 93 * ps, 100 * ps, timingBound);
  EXPECT_EQ(worst({small, large}).point, "s1p5_c10");
  EXPECT_EQ(worst({large, small}).point, "s1p5_c10");
  std::cout << worst({small, large}).text() << std::endl;
  EXPECT_FALSE(worst({small, large}).passes());

  // rank by the share of the allowance used: 95% for 1.9 ps on 10 ps, 98% for 4.9 ps on 100 ps
  Comparison fast = compare("fast", 11.9 * ps, 10 * ps, timingBound);
  Comparison slow = compare("slow", 104.9 * ps, 100 * ps, timingBound);
  EXPECT_EQ(worst({fast, slow}).point, "slow");
  EXPECT_EQ(worst({slow, fast}).point, "slow");
}

TEST(Comparison, UnusableInputFails)
{
  EXPECT_THROW(worst({}), Failure);
  EXPECT_THROW(compare("p", std::numeric_limits<double>::quiet_NaN(), 1.0, timingBound), Failure);
  EXPECT_THROW(compare("p", 1.0, std::numeric_limits<double>::infinity(), timingBound), Failure);
  EXPECT_THROW(compare("p", 1.0, 1.0, ErrorBound{0.05, 0.0}), Failure);
}
