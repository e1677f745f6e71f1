// Delay, slew, energy and capacitance measurements

#include "measure/Measurements.hh"

#include "common/Failure.hh"

#include <cmath>
#include <cstdio>
#include <optional>

namespace otpole {

namespace {

std::string format(const char *pattern, double value)
{
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

const char *pastTense(Edge edge)
{
  return edge == Edge::Rise ? "rose" : "fell";
}

bool isShare(double share)
{
  return share > 0.0 && share < 1.0;
}

void checkRail(const ArcRun &run, double rail, const char *which)
{
  if (!(rail > 0.0) || !std::isfinite(rail))
    throw Failure("arc " + run.name() + ": " + which + " rail voltage " + format("%g", rail) + " V is not positive");
}

struct ArcCrossings
{
  double input = 0.0;
  double output = 0.0;
};

// Find the input crossing and the output crossing in the arc's direction.
ArcCrossings arcCrossings(const Waveform &input, const Waveform &output, const ArcRun &run,
                          const MeasureThresholds &thresholds)
{
  thresholds.check();
  checkRail(run, run.inputRail, "input");
  checkRail(run, run.outputRail, "output");

  // find the input crossing
  double inputLevel = thresholds.input(run.inputEdge) * run.inputRail;
  std::optional<double> inputCrossing = input.crossing(inputLevel, run.inputEdge, input.start());
  if (!inputCrossing)
    throw Failure("arc " + run.name() + ": input never crossed " + format("%.3g V", inputLevel) + " on its "
                  + edgeName(run.inputEdge));

  // find the first output crossing in each direction
  Edge wanted = run.outputEdge;
  Edge other = opposite(wanted);
  double wantedLevel = thresholds.output(wanted) * run.outputRail;
  double otherLevel = thresholds.output(other) * run.outputRail;
  std::optional<double> right = output.crossing(wantedLevel, wanted, output.start());
  std::optional<double> wrong = output.crossing(otherLevel, other, output.start());

  // fail when the output moved the other way first
  if (wrong && (!right || *wrong < *right))
    throw Failure("arc " + run.name() + ": output " + pastTense(other) + ", delay on the " + edgeName(other) + " "
                  + format("%.1f ps", (*wrong - *inputCrossing) * 1e12));
  if (!right)
    throw Failure("arc " + run.name() + ": output never crossed " + format("%.3g V", wantedLevel) + ", it stayed between "
                  + format("%.3g V", output.minimum(output.start(), output.stop())) + " and "
                  + format("%.3g V", output.maximum(output.start(), output.stop())));
  return {*inputCrossing, *right};
}

}  // namespace

double MeasureThresholds::input(Edge edge) const
{
  return edge == Edge::Rise ? inputRise : inputFall;
}

double MeasureThresholds::output(Edge edge) const
{
  return edge == Edge::Rise ? outputRise : outputFall;
}

double MeasureThresholds::slewLower(Edge edge) const
{
  return edge == Edge::Rise ? slewLowerRise : slewLowerFall;
}

double MeasureThresholds::slewUpper(Edge edge) const
{
  return edge == Edge::Rise ? slewUpperRise : slewUpperFall;
}

void MeasureThresholds::check() const
{
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    if (!isShare(input(edge)) || !isShare(output(edge)) || !isShare(slewLower(edge)) || !isShare(slewUpper(edge)))
      throw Failure(std::string("thresholds: a ") + edgeName(edge) + " threshold is missing or outside the swing");
    if (!(slewLower(edge) < slewUpper(edge)))
      throw Failure(std::string("thresholds: the lower ") + edgeName(edge) + " slew threshold is not below the upper one");
  }
  if (!(slewDerate > 0.0) || !std::isfinite(slewDerate))
    throw Failure("thresholds: slew derate is missing or not positive");
}

std::string ArcRun::name() const
{
  return inputPin + " to " + outputPin + " " + edgeName(outputEdge);
}

void checkDirection(const Waveform &input, const Waveform &output, const ArcRun &run,
                    const MeasureThresholds &thresholds)
{
  arcCrossings(input, output, run, thresholds);
}

double delay(const Waveform &input, const Waveform &output, const ArcRun &run, const MeasureThresholds &thresholds)
{
  ArcCrossings crossings = arcCrossings(input, output, run, thresholds);
  return crossings.output - crossings.input;
}

double slewTime(const Waveform &output, const ArcRun &run, const MeasureThresholds &thresholds)
{
  thresholds.check();
  checkRail(run, run.outputRail, "output");

  // order the thresholds along the edge
  Edge edge = run.outputEdge;
  double lower = thresholds.slewLower(edge) * run.outputRail;
  double upper = thresholds.slewUpper(edge) * run.outputRail;
  double firstLevel = edge == Edge::Rise ? lower : upper;
  double secondLevel = edge == Edge::Rise ? upper : lower;

  // find both crossings in the edge's direction
  std::optional<double> first = output.crossing(firstLevel, edge, output.start());
  if (!first)
    throw Failure("arc " + run.name() + ": output never crossed its first slew threshold " + format("%.3g V", firstLevel));
  std::optional<double> second = output.crossing(secondLevel, edge, *first);
  if (!second)
    throw Failure("arc " + run.name() + ": output never crossed its second slew threshold "
                  + format("%.3g V", secondLevel));
  return *second - *first;
}

double transition(double slewTime, const MeasureThresholds &thresholds)
{
  thresholds.check();
  if (!(slewTime > 0.0) || !std::isfinite(slewTime))
    throw Failure("transition: slew time " + format("%g", slewTime) + " s is not positive");
  return slewTime / thresholds.slewDerate;
}

double chargeDrawn(const Waveform &branchCurrent, double from, double to)
{
  if (!(from < to))
    throw Failure("charge: window " + format("%g", from) + " s to " + format("%g", to) + " s is empty");
  double charge = -branchCurrent.integral(from, to);
  if (!std::isfinite(charge))
    throw Failure("charge: integral is not finite");
  return charge;
}

double lessLeakage(double suppliedEnergy, double from, double to, double leakagePower)
{
  if (!std::isfinite(suppliedEnergy) || !std::isfinite(leakagePower))
    throw Failure("energy: supplied energy or leakage power is not finite");
  if (!(from < to))
    throw Failure("energy: window " + format("%g", from) + " s to " + format("%g", to) + " s is empty");
  return suppliedEnergy - leakagePower * (to - from);
}

double railEnergy(double railVoltage, const Waveform &branchCurrent, double from, double to, double leakagePower)
{
  if (!std::isfinite(railVoltage))
    throw Failure("energy: rail voltage is not finite");
  return lessLeakage(railVoltage * chargeDrawn(branchCurrent, from, to), from, to, leakagePower);
}

double internalEnergy(double railEnergy, double load, double railVoltage, Edge outputEdge, bool chargesLoad)
{
  if (!std::isfinite(railEnergy) || !std::isfinite(railVoltage) || !(load >= 0.0) || !std::isfinite(load))
    throw Failure("internal energy: rail energy, load or rail voltage is missing");
  if (chargesLoad && outputEdge == Edge::Rise)
    return railEnergy - load * railVoltage * railVoltage;
  return railEnergy;
}

double inputCapacitance(double chargeDrawn, double swing, Edge inputEdge)
{
  if (!(swing > 0.0) || !std::isfinite(swing) || !std::isfinite(chargeDrawn))
    throw Failure("input capacitance: swing " + format("%g", swing) + " V or charge is not usable");
  double capacitance = chargeDrawn / (inputEdge == Edge::Rise ? swing : -swing);
  if (!(capacitance > 0.0))
    throw Failure("input capacitance: the input source drew " + format("%.4g C", chargeDrawn) + " on a "
                  + edgeName(inputEdge) + ", against its edge");
  return capacitance;
}

double referenceDriverCapacitance(double driverDelay, double resistance, double threshold, Edge inputEdge)
{
  if (!(driverDelay > 0.0) || !std::isfinite(driverDelay) || !(resistance > 0.0) || !std::isfinite(resistance))
    throw Failure("reference driver: delay " + format("%g", driverDelay) + " s or resistance "
                  + format("%g", resistance) + " ohm is not positive");
  if (!(threshold > 0.0 && threshold < 1.0))
    throw Failure("reference driver: threshold " + format("%g", threshold) + " is not a share of the swing");
  double share = inputEdge == Edge::Rise ? 1.0 - threshold : threshold;
  return driverDelay / (resistance * std::log(1.0 / share));
}

double rcSlewTimeConstants(double lower, double upper, Edge edge)
{
  if (!(lower > 0.0 && lower < upper && upper < 1.0))
    throw Failure("RC slew: thresholds " + format("%g", lower) + " and " + format("%g", upper)
                  + " are not two rising shares of the swing");
  return edge == Edge::Rise ? std::log((1.0 - lower) / (1.0 - upper)) : std::log(upper / lower);
}

}  // namespace otpole
