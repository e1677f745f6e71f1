// Waveform tests

#include "common/Failure.hh"
#include "common/Waveform.hh"

#include <gtest/gtest.h>

using namespace otpole;

TEST(Waveform, LinearCrossingBothEdges)
{
  Waveform w({0, 1, 2, 3}, {0, 1, 1, 0});
  EXPECT_NEAR(*w.crossing(0.5, Edge::Rise, 0), 0.5, 1e-12);
  EXPECT_NEAR(*w.crossing(0.5, Edge::Fall, 0), 2.5, 1e-12);
  EXPECT_FALSE(w.crossing(0.5, Edge::Rise, 1.0).has_value());
  EXPECT_NEAR(*w.lastCrossing(0.5, Edge::Rise, 3), 0.5, 1e-12);
}

TEST(Waveform, HermiteFollowsCubic)
{
  // sample t^3 with exact slopes, so the Hermite curve is exact
  std::vector<double> t{0, 0.5, 1.0}, v, s;
  for (double x : t) {
    v.push_back(x * x * x);
    s.push_back(3 * x * x);
  }
  Waveform w(t, v, s);
  EXPECT_NEAR(w.at(0.3), 0.027, 1e-12);
  EXPECT_NEAR(*w.crossing(0.125, Edge::Rise, 0), 0.5, 1e-9);
  EXPECT_NEAR(w.integral(0, 1), 0.25, 1e-12);
  EXPECT_NEAR(w.integral(0.2, 0.7), (0.7 * 0.7 * 0.7 * 0.7 - 0.2 * 0.2 * 0.2 * 0.2) / 4, 1e-12);
}

TEST(Waveform, GarbledInputFails)
{
  EXPECT_THROW(Waveform({0, 1}, {0}), Failure);
  EXPECT_THROW(Waveform({0, 0}, {0, 1}), Failure);
  Waveform w({0, 1}, {0, 1});
  EXPECT_THROW(w.at(2.0), Failure);
  EXPECT_THROW(w.integral(-1, 0.5), Failure);
}
