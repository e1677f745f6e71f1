// Stage pole fit

#include "pole/StageFit.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace otpole {

namespace {

// Number of samples for the shape residual
constexpr int residualSamples = 200;

std::string percent(double share)
{
  std::ostringstream text;
  text << share * 100.0 << "%";
  return text.str();
}

std::string levelName(double share, double low, double high)
{
  std::ostringstream text;
  text << percent(share) << " level (" << low + share * (high - low) << " V)";
  return text.str();
}

}  // namespace

void checkThresholds(const EdgeThresholds &thresholds)
{
  // The delay crossing anchors the search for both slew crossings, so it must lie between them.
  bool ordered = thresholds.slewLower > 0.0 && thresholds.slewLower < thresholds.delay
      && thresholds.delay < thresholds.slewUpper && thresholds.slewUpper < 1.0;
  if (!ordered) {
    std::ostringstream text;
    text << "stage fit: thresholds " << thresholds.slewLower << ", " << thresholds.delay << ", "
         << thresholds.slewUpper << " are not ordered inside (0, 1)";
    throw Failure(text.str());
  }
}

double shareTime(Edge edge, double share)
{
  if (!(share > 0.0 && share < 1.0))
    throw Failure("stage fit: a threshold share lies outside (0, 1)");
  return edge == Edge::Rise ? -std::log(1.0 - share) : -std::log(share);
}

double slewSpan(Edge edge, const EdgeThresholds &thresholds)
{
  checkThresholds(thresholds);
  return std::abs(shareTime(edge, thresholds.slewUpper) - shareTime(edge, thresholds.slewLower));
}

double fittedValue(const StageFit &fit, double t)
{
  double decay = t > fit.initialDelay ? std::exp(-fit.pole * (t - fit.initialDelay)) : 1.0;
  double share = fit.edge == Edge::Rise ? 1.0 - decay : decay;
  return fit.low + share * (fit.high - fit.low);
}

double thresholdCrossing(const Waveform &waveform, Edge edge, double share, double low,
                         double high, double after)
{
  if (waveform.time().size() < 2)
    throw Failure("stage fit: the waveform has fewer than two samples");
  if (!(std::isfinite(low) && std::isfinite(high) && high > low))
    throw Failure("stage fit: the high level is not above the low level");

  // find the crossing in the expected direction
  double level = low + share * (high - low);
  auto crossing = waveform.crossing(level, edge, after);
  if (crossing)
    return *crossing;

  // name the wrong-way crossing when there is one
  std::ostringstream text;
  auto wrongWay = waveform.crossing(level, opposite(edge), after);
  if (wrongWay) {
    text << "stage fit: the output moves the wrong way, it should " << edgeName(edge)
         << " through the " << levelName(share, low, high) << " but it does "
         << edgeName(opposite(edge)) << " through it at " << *wrongWay << " s";
    throw Failure(text.str());
  }
  text << "stage fit: the " << edgeName(edge) << " never crosses the "
       << levelName(share, low, high) << " after " << after << " s";
  double from = std::max(after, waveform.start());
  if (from < waveform.stop())
    text << ", the waveform stays within " << waveform.minimum(from, waveform.stop()) << " V to "
         << waveform.maximum(from, waveform.stop()) << " V";
  throw Failure(text.str());
}

StageFit fitStage(const Waveform &output, Edge outputEdge, const EdgeThresholds &thresholds,
                  double low, double high)
{
  // check the inputs
  checkThresholds(thresholds);
  if (output.time().size() < 2)
    throw Failure("stage fit: the waveform has fewer than two samples");

  // find the delay crossing
  StageFit fit;
  fit.edge = outputEdge;
  fit.low = low;
  fit.high = high;
  fit.delayCrossing =
      thresholdCrossing(output, outputEdge, thresholds.delay, low, high, output.start());

  // find the slew crossings on either side of it
  // A rising edge passes the lower threshold first and a falling edge the upper one.
  double nearShare = outputEdge == Edge::Rise ? thresholds.slewLower : thresholds.slewUpper;
  double farShare = outputEdge == Edge::Rise ? thresholds.slewUpper : thresholds.slewLower;
  auto nearCrossing =
      output.lastCrossing(low + nearShare * (high - low), outputEdge, fit.delayCrossing);
  if (!nearCrossing) {
    std::ostringstream text;
    text << "stage fit: the " << edgeName(outputEdge) << " never crosses the "
         << levelName(nearShare, low, high) << " before its delay crossing at "
         << fit.delayCrossing << " s";
    throw Failure(text.str());
  }
  fit.slewStart = *nearCrossing;
  fit.slewEnd = thresholdCrossing(output, outputEdge, farShare, low, high, fit.delayCrossing);
  fit.slewTime = fit.slewEnd - fit.slewStart;
  if (!(fit.slewTime > 0.0))
    throw Failure("stage fit: the slew thresholds are crossed at the same time");

  // set the pole from the slew time
  // P comes from the slew-threshold time alone, because a least-squares fit over the whole edge
  // makes the slew-threshold time 11% to 35% too long on these cells.
  fit.pole = slewSpan(outputEdge, thresholds) / fit.slewTime;

  // place td so the delay crossing is exact
  fit.initialDelay = fit.delayCrossing - shareTime(outputEdge, thresholds.delay) / fit.pole;

  // sample the shape residual between the slew crossings
  double sumSquares = 0.0, worst = 0.0;
  for (int k = 0; k <= residualSamples; ++k) {
    double t = fit.slewStart + fit.slewTime * k / residualSamples;
    double difference = (output.at(t) - fittedValue(fit, t)) / (high - low);
    sumSquares += difference * difference;
    worst = std::max(worst, std::abs(difference));
  }
  fit.residualRms = std::sqrt(sumSquares / (residualSamples + 1));
  fit.residualWorst = worst;
  return fit;
}

}  // namespace otpole
