// Stage pole fit

#pragma once

#include "common/Waveform.hh"

namespace otpole {

// Thresholds of one output edge, each a share of the swing measured from the low level.
// The library may state a different set for each edge. They start at zero so that a set the
// header stage never filled fails the check instead of passing as 20/50/80.
struct EdgeThresholds
{
  double slewLower = 0.0;
  double delay = 0.0;
  double slewUpper = 0.0;
};

// Throws Failure unless 0 < slewLower < delay < slewUpper < 1.
void checkThresholds(const EdgeThresholds &thresholds);

// Time after td, in units of 1/P, at which the fitted exponential of the edge reaches a share
// of the swing: ln(1/(1 - share)) for a rising edge, ln(1/share) for a falling one.
double shareTime(Edge edge, double share);

// Time between the slew thresholds in units of 1/P: ln((1 - lower)/(1 - upper)) for a rising
// edge, ln(upper/lower) for a falling one. For 20% and 80% both are ln 4.
double slewSpan(Edge edge, const EdgeThresholds &thresholds);

// A stage output fitted as a delayed single exponential (equations 9 and 10 of the paper on
// transient pair delay of CMOS inverter chains), generalised to a swing from low to high.
// Rising: V(t) = low + (high - low) [1 - exp(-P (t - td))] for t after td.
// Falling: V(t) = low + (high - low) exp(-P (t - td)) for t after td.
// Times are in seconds on the waveform's own time axis.
struct StageFit
{
  Edge edge = Edge::Rise;
  double low = 0.0;
  double high = 0.0;
  double pole = 0.0;            // P, 1/s
  double initialDelay = 0.0;    // td, s
  double delayCrossing = 0.0;   // crossing of the delay threshold, s
  double slewStart = 0.0;       // first slew-threshold crossing in time, s
  double slewEnd = 0.0;         // second slew-threshold crossing in time, s
  double slewTime = 0.0;        // slewEnd - slewStart, before any derate, s

  // Shape figures only. The difference between the waveform and the exponential as a share
  // of the swing, sampled between the two slew-threshold crossings.
  double residualRms = 0.0;
  double residualWorst = 0.0;

  double timeConstant() const { return 1.0 / pole; }
};

// Value of the fitted exponential at time t.
double fittedValue(const StageFit &fit, double t);

// Time at which a waveform crosses a share of the swing from low to high in the given direction,
// after a given time. Throws Failure naming the level when there is no such crossing, and says
// so when the waveform crosses it the other way.
double thresholdCrossing(const Waveform &waveform, Edge edge, double share, double low,
                         double high, double after);

// Fit one stage output edge between the levels low and high.
// P comes from the measured time between the slew thresholds and td from the delay-threshold
// crossing, so the fitted edge gives back both the delay and the transition. Throws Failure
// when a threshold is never crossed, the output moves the wrong way, or an input is garbled.
StageFit fitStage(const Waveform &output, Edge outputEdge, const EdgeThresholds &thresholds,
                  double low, double high);

}  // namespace otpole
