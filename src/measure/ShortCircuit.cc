// Short-circuit energy of a stage

#include "measure/ShortCircuit.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace otpole {

namespace {

// Bisection steps of a threshold or crossing search, each halving the bracket.
const int bisectionSteps = 60;

std::string volts(double value)
{
  char text[32];
  std::snprintf(text, sizeof text, "%.3f V", value);
  return text;
}

std::string nanoseconds(double value)
{
  char text[32];
  std::snprintf(text, sizeof text, "%.4f ns", value * 1e9);
  return text;
}

// Drain current magnitude at a gate-source and drain-source voltage magnitude.
double currentAt(const MosfetModel &model, double gateVoltage, double drainVoltage)
{
  MosfetEval eval;
  if (model.isPmos())
    model.evaluate(-gateVoltage, -drainVoltage, 0.0, eval);
  else
    model.evaluate(gateVoltage, drainVoltage, 0.0, eval);
  return std::fabs(eval.drainCurrent);
}

// How far the opposing device is from leaving its linear region; it has left at zero or below.
double linearMargin(const Waveform &input, const Waveform &output, Edge inputEdge, double vtn, double vtp, double t)
{
  // a rising input turns the PMOS off, which is linear while the output stays above input + |Vtp|
  if (inputEdge == Edge::Rise)
    return output.at(t) - input.at(t) - vtp;

  // a falling input turns the NMOS off, which is linear while the output stays below input - Vtn
  return input.at(t) - vtn - output.at(t);
}

}  // namespace

double constantCurrentThreshold(const MosfetModel &model, double drainVoltage, double current)
{
  const std::string name = model.geometry().key();
  if (!(current > 0.0) || !std::isfinite(current))
    throw Failure(name + ": threshold current " + std::to_string(current) + " A is not positive");
  if (!(drainVoltage > 0.0) || !std::isfinite(drainVoltage))
    throw Failure(name + ": drain voltage " + std::to_string(drainVoltage) + " V is not positive");

  // bracket the threshold between no gate voltage and the top of the swept range
  double low = 0.0, high = 2.5;
  if (currentAt(model, low, drainVoltage) >= current)
    throw Failure(name + " carries " + std::to_string(current) + " A with no gate voltage, so it has no threshold");
  if (currentAt(model, high, drainVoltage) < current)
    throw Failure(name + " never reaches " + std::to_string(current) + " A within " + volts(high) + " of gate voltage");

  // halve the bracket
  for (int step = 0; step < bisectionSteps; ++step) {
    double middle = 0.5 * (low + high);
    (currentAt(model, middle, drainVoltage) < current ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

double thresholdCurrent(const Geometry &geometry, double multiplier)
{
  if (!(geometry.width > 0.0) || !(geometry.length > 0.0) || !(multiplier > 0.0))
    throw Failure(geometry.key() + ": width, length and multiplier must be positive for a threshold current");
  return thresholdCurrentPerSquare * geometry.width / geometry.length * multiplier;
}

ShortCircuitWindow shortCircuitWindow(const Waveform &input, const Waveform &output, Edge inputEdge, double rail,
                                      double vtn, double vtp, double after)
{
  for (double value : {rail, vtn, vtp})
    if (!(value > 0.0) || !std::isfinite(value))
      throw Failure("short-circuit window: rail " + volts(rail) + ", Vtn " + volts(vtn) + " and |Vtp| " + volts(vtp)
                    + " must be positive");

  // leave the window empty where the devices are never on together
  ShortCircuitWindow window;
  double pmosOff = rail - vtp;
  if (!(pmosOff > vtn))
    return window;

  // find the input's two bounds
  double first = inputEdge == Edge::Rise ? vtn : pmosOff;
  double second = inputEdge == Edge::Rise ? pmosOff : vtn;
  auto start = input.crossing(first, inputEdge, after);
  if (!start)
    throw Failure("short-circuit window: the input never crosses " + volts(first) + " on its " + edgeName(inputEdge));
  auto stop = input.crossing(second, inputEdge, *start);
  if (!stop)
    throw Failure("short-circuit window: the input never crosses " + volts(second) + " on its " + edgeName(inputEdge));
  window.empty = false;
  window.start = *start;
  window.stop = *stop;

  // find where the output leaves the linear region, scanning the samples of both waveforms
  window.saturation = window.stop;
  if (linearMargin(input, output, inputEdge, vtn, vtp, window.start) <= 0.0) {
    window.saturation = window.start;
    return window;
  }
  std::vector<double> times = {window.stop};
  for (const Waveform *waveform : {&input, &output})
    for (double t : waveform->time())
      if (t > window.start && t < window.stop)
        times.push_back(t);
  std::sort(times.begin(), times.end());
  double before = window.start;
  for (double t : times) {
    if (linearMargin(input, output, inputEdge, vtn, vtp, t) > 0.0) {
      before = t;
      continue;
    }

    // refine the crossing between the last two times
    double low = before, high = t;
    for (int step = 0; step < bisectionSteps; ++step) {
      double middle = 0.5 * (low + high);
      (linearMargin(input, output, inputEdge, vtn, vtp, middle) > 0.0 ? low : high) = middle;
    }
    window.saturation = high;
    break;
  }
  return window;
}

std::string windowText(const ShortCircuitWindow &window, double rail, double vtn, double vtp)
{
  if (window.empty)
    return "empty window (VDD - |Vtp| " + volts(rail - vtp) + " is not above Vtn " + volts(vtn) + ")";
  return "t1 " + nanoseconds(window.start) + ", t2 " + nanoseconds(window.saturation) + ", t3 "
         + nanoseconds(window.stop);
}

ShortCircuitEnergy shortCircuitEnergy(const ShortCircuitWindow &window, const Waveform &opposingCurrent, double rail)
{
  ShortCircuitEnergy energy;
  if (window.empty)
    return energy;
  if (!(window.start <= window.saturation && window.saturation <= window.stop))
    throw Failure("short-circuit energy: the window's times are out of order");
  if (opposingCurrent.empty() || window.start < opposingCurrent.start() || window.stop > opposingCurrent.stop())
    throw Failure("short-circuit energy: the window lies outside the device current");

  // integrate each part of the window
  energy.linear = rail * opposingCurrent.integral(window.start, window.saturation);
  energy.saturated = rail * opposingCurrent.integral(window.saturation, window.stop);
  if (!std::isfinite(energy.linear) || !std::isfinite(energy.saturated))
    throw Failure("short-circuit energy: the integral is not finite");
  return energy;
}

}  // namespace otpole
