// Delay, slew, energy and capacitance measurements

#pragma once

#include "common/Waveform.hh"

#include <limits>
#include <string>

namespace otpole {

// The library's thresholds as shares of the swing (0.5, 0.2 and 0.8 in sky130_fd_sc_hd), one set
// per edge, and slew_derate_from_library. A share applies to the voltage of the source that the
// deck ties to the pin's related rail. Unset members stay NaN and fail the check.
struct MeasureThresholds
{
  double inputRise = std::numeric_limits<double>::quiet_NaN();
  double inputFall = std::numeric_limits<double>::quiet_NaN();
  double outputRise = std::numeric_limits<double>::quiet_NaN();
  double outputFall = std::numeric_limits<double>::quiet_NaN();
  double slewLowerRise = std::numeric_limits<double>::quiet_NaN();
  double slewLowerFall = std::numeric_limits<double>::quiet_NaN();
  double slewUpperRise = std::numeric_limits<double>::quiet_NaN();
  double slewUpperFall = std::numeric_limits<double>::quiet_NaN();
  double slewDerate = std::numeric_limits<double>::quiet_NaN();

  double input(Edge edge) const;
  double output(Edge edge) const;
  double slewLower(Edge edge) const;
  double slewUpper(Edge edge) const;

  // Throws Failure unless every share lies strictly inside (0, 1), each lower slew threshold lies
  // below its upper one, and the derate is positive.
  void check() const;
};

// One run of an arc: its pins, the edge on each, and the voltage of the source on each pin's
// related rail.
struct ArcRun
{
  std::string inputPin;
  std::string outputPin;
  Edge inputEdge = Edge::Rise;
  Edge outputEdge = Edge::Rise;
  double inputRail = 0.0;
  double outputRail = 0.0;

  // "SLEEP to X rise", naming the output edge as Liberty does.
  std::string name() const;
};

// Throws Failure unless the output's first crossing of its threshold is in the arc's direction.
// When it moved the other way, the message names the arc and gives the delay on that edge, as in
// "arc SLEEP to X rise: output fell, delay on the fall 41.2 ps".
void checkDirection(const Waveform &input, const Waveform &output, const ArcRun &run,
                    const MeasureThresholds &thresholds);

// Output crossing at the output threshold less input crossing at the input threshold, first
// crossings in each edge's direction, after the direction check.
double delay(const Waveform &input, const Waveform &output, const ArcRun &run, const MeasureThresholds &thresholds);

// Time from the output's first slew threshold to its second (lower then upper on a rise, upper then
// lower on a fall), not yet derated.
double slewTime(const Waveform &output, const ArcRun &run, const MeasureThresholds &thresholds);

// A slew-threshold time as a Liberty transition: divided by slew_derate_from_library.
double transition(double slewTime, const MeasureThresholds &thresholds);

// Charge drawn from a source over [from, to]. The branch current is as SPICE reports it, flowing
// into the source's positive terminal, so a source that delivers charge has a negative current.
double chargeDrawn(const Waveform &branchCurrent, double from, double to);

// Supply energy less the rail's leakage power over the window [from, to].
double lessLeakage(double suppliedEnergy, double from, double to, double leakagePower);

// Energy drawn from a rail whose source holds railVoltage: voltage times the charge drawn over
// [from, to], less the rail's leakage power over that window.
double railEnergy(double railVoltage, const Waveform &branchCurrent, double from, double to, double leakagePower);

// Energy of a rail less the load's C V^2 when this rail charges the load on a rising output.
// Otherwise the rail's energy is returned as it is.
double internalEnergy(double railEnergy, double load, double railVoltage, Edge outputEdge, bool chargesLoad);

// Charge drawn from the input source over the edge divided by the swing. A falling input returns
// charge, so its charge is divided by the negative swing. Throws Failure on a charge of the wrong
// sign or a swing that is not positive.
double inputCapacitance(double chargeDrawn, double swing, Edge inputEdge);

// The lumped capacitance that a reference driver, a resistor from an ideal step, brings to the
// input threshold (a share of the swing) in driverDelay: the delay over R ln(1 / (1 - threshold))
// on a rise and over R ln(1 / threshold) on a fall. Throws Failure on a delay or resistance that is
// not positive and a threshold outside (0, 1).
double referenceDriverCapacitance(double driverDelay, double resistance, double threshold, Edge inputEdge);

// The time constants that an RC edge takes between its slew thresholds, shares of the swing:
// ln((1 - lower) / (1 - upper)) on a rise and ln(upper / lower) on a fall. Throws Failure unless
// 0 < lower < upper < 1.
double rcSlewTimeConstants(double lower, double upper, Edge edge);

}  // namespace otpole
