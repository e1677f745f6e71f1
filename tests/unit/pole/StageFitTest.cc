// Stage pole fit tests

#include "common/Failure.hh"
#include "pole/StageFit.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace otpole;

namespace {

// Build a straight ramp of duration T from one level to the other, starting at t0.
Waveform ramp(Edge edge, double t0, double duration, double low, double high)
{
  double from = edge == Edge::Rise ? low : high;
  double to = edge == Edge::Rise ? high : low;
  return Waveform({0.0, t0, t0 + duration, t0 + duration + 1e-9}, {from, from, to, to});
}

// Sample a delayed exponential with exact slopes, so the Hermite curve follows it closely.
Waveform exponential(Edge edge, double pole, double initialDelay, double low, double high)
{
  std::vector<double> t, v, s;
  double swing = high - low;
  double before = edge == Edge::Rise ? low : high;
  t.push_back(0.0);
  v.push_back(before);
  s.push_back(0.0);
  const int samples = 400;
  for (int k = 0; k <= samples; ++k) {
    double time = initialDelay + 12.0 / pole * k / samples;
    double decay = std::exp(-pole * (time - initialDelay));
    t.push_back(time);
    v.push_back(edge == Edge::Rise ? low + swing * (1.0 - decay) : low + swing * decay);
    s.push_back((edge == Edge::Rise ? 1.0 : -1.0) * swing * pole * decay);
  }
  return Waveform(t, v, s);
}

std::string failureText(const Waveform &waveform, Edge edge, const EdgeThresholds &thresholds,
                        double low, double high)
{
  try {
    fitStage(waveform, edge, thresholds, low, high);
  } catch (const Failure &failure) {
    return failure.what();
  }
  return "";
}

const EdgeThresholds twentyEighty{0.2, 0.5, 0.8};

}  // namespace

TEST(StageFit, StraightRampBothEdges)
{
  const double t0 = 100e-12, duration = 300e-12;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    // fit a 300 ps ramp from 0 V to 1.8 V
    std::printf("fitting a %s ramp of 300 ps\n", edgeName(edge));
    StageFit fit = fitStage(ramp(edge, t0, duration, 0.0, 1.8), edge, twentyEighty, 0.0, 1.8);

    // compare with td = 0.2 T and 1/P = 0.6 T / ln 4
    std::printf("  td - t0 = %.6g T, 1/P = %.6g T, residual rms %.4f worst %.4f of the swing\n",
                (fit.initialDelay - t0) / duration, fit.timeConstant() / duration, fit.residualRms,
                fit.residualWorst);
    EXPECT_NEAR(fit.initialDelay - t0, 0.2 * duration, 1e-9 * duration);
    EXPECT_NEAR(fit.timeConstant(), 0.6 / std::log(4.0) * duration, 1e-9 * duration);
    EXPECT_NEAR(fit.timeConstant(), 0.43 * duration, 0.005 * duration);
    EXPECT_NEAR(fit.slewTime, 0.6 * duration, 1e-9 * duration);

    // check that the fitted edge gives back the delay and the transition
    EXPECT_NEAR(fittedValue(fit, fit.delayCrossing), 0.9, 1e-9);
    double fittedSpan = std::log(4.0) * fit.timeConstant();
    EXPECT_NEAR(fittedSpan, fit.slewTime, 1e-9 * duration);
    EXPECT_GT(fit.residualWorst, 0.0);
  }
}

TEST(StageFit, RampOnRaisedLowLevel)
{
  // fit a falling ramp between 0.3 V and 1.5 V
  std::printf("fitting a falling ramp between 0.3 V and 1.5 V\n");
  const double duration = 200e-12;
  StageFit fit = fitStage(ramp(Edge::Fall, 50e-12, duration, 0.3, 1.5), Edge::Fall,
                          twentyEighty, 0.3, 1.5);
  EXPECT_NEAR(fit.initialDelay, 50e-12 + 0.2 * duration, 1e-9 * duration);
  EXPECT_NEAR(fit.timeConstant(), 0.6 / std::log(4.0) * duration, 1e-9 * duration);
  EXPECT_NEAR(fittedValue(fit, fit.delayCrossing), 0.9, 1e-9);
}

TEST(StageFit, ExactExponentialGivesBackPoleAndDelay)
{
  const double pole = 1.0 / 80e-12, initialDelay = 130e-12;
  EdgeThresholds tenNinety{0.1, 0.5, 0.9};
  for (Edge edge : {Edge::Rise, Edge::Fall})
    for (const EdgeThresholds &thresholds : {twentyEighty, tenNinety}) {
      // fit an exponential with 1/P = 80 ps and td = 130 ps
      std::printf("fitting an exact %s exponential, thresholds %.0f/%.0f/%.0f%%\n", edgeName(edge),
                  thresholds.slewLower * 100, thresholds.delay * 100, thresholds.slewUpper * 100);
      StageFit fit = fitStage(exponential(edge, pole, initialDelay, 0.0, 1.8), edge, thresholds,
                              0.0, 1.8);
      std::printf("  P error %.3g, td error %.3g s, residual rms %.3g\n", fit.pole / pole - 1.0,
                  fit.initialDelay - initialDelay, fit.residualRms);
      EXPECT_NEAR(fit.pole / pole, 1.0, 1e-6);
      EXPECT_NEAR(fit.initialDelay, initialDelay, 1e-6 * initialDelay);
      EXPECT_LT(fit.residualWorst, 1e-6);
    }
}

TEST(StageFit, ThresholdNeverCrossedFails)
{
  // stop a rising output at 0.6 of the swing, short of the 80% threshold
  std::printf("fitting a rise that stops at 60%% of the swing\n");
  Waveform stalled({0, 100e-12, 400e-12, 1e-9}, {0, 0, 1.08, 1.08});
  std::string text = failureText(stalled, Edge::Rise, twentyEighty, 0.0, 1.8);
  std::printf("  %s\n", text.c_str());
  EXPECT_NE(text.find("80% level"), std::string::npos);

  // keep a rising output below the 50% threshold
  Waveform low({0, 100e-12, 400e-12, 1e-9}, {0, 0, 0.5, 0.5});
  text = failureText(low, Edge::Rise, twentyEighty, 0.0, 1.8);
  std::printf("  %s\n", text.c_str());
  EXPECT_NE(text.find("never crosses the 50% level"), std::string::npos);

  // start a rising output above the 20% threshold
  Waveform late({0, 100e-12, 400e-12, 1e-9}, {0.5, 0.5, 1.8, 1.8});
  text = failureText(late, Edge::Rise, twentyEighty, 0.0, 1.8);
  std::printf("  %s\n", text.c_str());
  EXPECT_NE(text.find("20% level"), std::string::npos);
}

TEST(StageFit, WrongWayFails)
{
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    // give the fit the opposite edge
    std::printf("fitting a %s as a %s\n", edgeName(opposite(edge)), edgeName(edge));
    std::string text =
        failureText(ramp(opposite(edge), 100e-12, 300e-12, 0.0, 1.8), edge, twentyEighty, 0.0, 1.8);
    std::printf("  %s\n", text.c_str());
    EXPECT_NE(text.find("wrong way"), std::string::npos);
  }
}

TEST(StageFit, GarbledInputFails)
{
  Waveform good = ramp(Edge::Rise, 100e-12, 300e-12, 0.0, 1.8);

  // reject thresholds out of order or outside (0, 1)
  std::printf("fitting with garbled thresholds, levels and waveforms\n");
  EXPECT_THROW(fitStage(good, Edge::Rise, EdgeThresholds{0.8, 0.5, 0.2}, 0.0, 1.8), Failure);
  EXPECT_THROW(fitStage(good, Edge::Rise, EdgeThresholds{0.2, 0.9, 0.8}, 0.0, 1.8), Failure);
  EXPECT_THROW(fitStage(good, Edge::Rise, EdgeThresholds{0.0, 0.5, 0.8}, 0.0, 1.8), Failure);
  EXPECT_THROW(fitStage(good, Edge::Rise, EdgeThresholds{0.2, 0.5, 1.0}, 0.0, 1.8), Failure);
  EXPECT_THROW(fitStage(good, Edge::Rise, EdgeThresholds{}, 0.0, 1.8), Failure);

  // reject levels that do not make a swing
  EXPECT_THROW(fitStage(good, Edge::Rise, twentyEighty, 1.8, 0.0), Failure);
  EXPECT_THROW(fitStage(good, Edge::Rise, twentyEighty, 0.0, std::nan("")), Failure);

  // reject an empty or single-sample waveform
  EXPECT_THROW(fitStage(Waveform(), Edge::Rise, twentyEighty, 0.0, 1.8), Failure);
  EXPECT_THROW(fitStage(Waveform({0.0}, {0.0}), Edge::Rise, twentyEighty, 0.0, 1.8), Failure);
}
