// Transient analysis

#include "solver/Transient.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "solver/Engine.hh"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <sstream>

namespace otpole {

namespace {

std::string timeText(double seconds)
{
  std::ostringstream text;
  text << seconds * 1e12 << " ps";
  return text.str();
}

// The last accepted charges, newest first, for the truncation-error estimate.
struct ChargeHistory
{
  std::array<Eigen::VectorXd, 3> charge;
  std::array<double, 3> time{};
  int count = 0;

  void push(const Eigen::VectorXd &newest, double at)
  {
    std::swap(charge[2], charge[1]);
    std::swap(charge[1], charge[0]);
    charge[0] = newest;
    time[2] = time[1];
    time[1] = time[0];
    time[0] = at;
    count = std::min(count + 1, 3);
  }
};

// The largest next step that the local truncation error allows, as SPICE estimates it from
// divided differences of each node charge, of order 1 after backward Euler and 2 after the
// trapezoidal rule. The result is at most twice the step just taken.
double truncationStep(const SimulatorOptions &tolerances, int order, double step, const Eigen::VectorXd &charge,
                      const Eigen::VectorXd &chargeCurrent, const Eigen::VectorXd &previousChargeCurrent,
                      const ChargeHistory &history)
{
  double limit = 2.0 * step;
  if (history.count < order + 1)
    return limit;
  double spacing[3] = {step, history.time[0] - history.time[1], history.time[1] - history.time[2]};
  double factor = order == 1 ? 0.5 : 1.0 / 12.0;
  for (Eigen::Index i = 0; i < charge.size(); ++i) {
    // set the tolerance from the charge current and the charge
    double currentTolerance = tolerances.abstol
        + tolerances.reltol * std::max(std::abs(chargeCurrent[i]), std::abs(previousChargeCurrent[i]));
    double chargeTolerance = tolerances.reltol
        * std::max({std::abs(charge[i]), std::abs(history.charge[0][i]), tolerances.chgtol}) / step;
    double tolerance = std::max(currentTolerance, chargeTolerance);

    // take the divided differences
    double difference[4] = {charge[i], history.charge[0][i], history.charge[1][i], history.charge[2][i]};
    double width[3] = {spacing[0], spacing[1], spacing[2]};
    for (int j = order;;) {
      for (int k = 0; k <= j; ++k)
        difference[k] = (difference[k] - difference[k + 1]) / width[k];
      if (--j < 0)
        break;
      for (int k = 0; k <= j; ++k)
        width[k] = width[k + 1] + spacing[k];
    }

    // turn the error into a step
    double allowed = tolerances.trtol * tolerance / std::max(tolerances.abstol, factor * std::abs(difference[0]));
    if (order == 2)
      allowed = std::sqrt(allowed);
    limit = std::min(limit, allowed);
  }
  return limit;
}

// Slopes of one run of samples between breakpoints, from the quadratic through three samples.
std::vector<double> runSlopes(const std::vector<double> &time, const std::vector<double> &value, std::size_t begin,
                              std::size_t end)
{
  std::vector<double> slope(end - begin + 1);
  if (end == begin + 1) {
    slope[0] = slope[1] = (value[end] - value[begin]) / (time[end] - time[begin]);
    return slope;
  }
  for (std::size_t i = begin; i <= end; ++i) {
    std::size_t middle = std::clamp(i, begin + 1, end - 1);
    double h1 = time[middle] - time[middle - 1], h2 = time[middle + 1] - time[middle];
    double d1 = (value[middle] - value[middle - 1]) / h1, d2 = (value[middle + 1] - value[middle]) / h2;
    if (i < middle)
      slope[i - begin] = d1 - h1 * (d2 - d1) / (h1 + h2);
    else if (i > middle)
      slope[i - begin] = d2 + h2 * (d2 - d1) / (h1 + h2);
    else
      slope[i - begin] = (h2 * d1 + h1 * d2) / (h1 + h2);
  }
  return slope;
}

}  // namespace

TransientOptions transientOptions(const Circuit &circuit)
{
  TransientOptions options;
  options.tolerances = circuit.options;
  if (circuit.tran.present) {
    options.stop = circuit.tran.stop;
    options.step = circuit.tran.step;
    options.start = circuit.tran.start;
    double span = circuit.tran.stop - circuit.tran.start;
    options.maxStep = circuit.tran.maxStep > 0 ? circuit.tran.maxStep : std::min(circuit.tran.step, span / 50.0);
  }
  return options;
}

Waveform TransientResult::column(std::size_t index) const
{
  // gather the column
  std::size_t count = times_.size();
  std::vector<double> value(count);
  for (std::size_t i = 0; i < count; ++i)
    value[i] = samples_[i * width_ + index];
  if (count < 2)
    return Waveform(times_, value);

  // take slopes run by run, the runs split at the breakpoints
  std::vector<double> outTime, outValue, outSlope;
  outTime.reserve(2 * count);
  outValue.reserve(2 * count);
  outSlope.reserve(2 * count);
  std::size_t begin = 0;
  for (std::size_t end = 1; end < count; ++end) {
    if (!kinks_[end] && end + 1 < count)
      continue;
    std::vector<double> slope = runSlopes(times_, value, begin, end);
    for (std::size_t i = begin; i <= end; ++i) {
      double s = slope[i - begin];
      if (i == begin && begin > 0) {
        // give the breakpoint a second sample with the slope of the run after it
        double offset = 1e-6 * (times_[begin + 1] - times_[begin]);
        outTime.push_back(times_[begin] + offset);
        outValue.push_back(value[begin] + offset * s);
      } else {
        outTime.push_back(times_[i]);
        outValue.push_back(value[i]);
      }
      outSlope.push_back(s);
    }
    begin = end;
  }
  return Waveform(std::move(outTime), std::move(outValue), std::move(outSlope));
}

Waveform TransientResult::voltage(const std::string &node) const
{
  std::string key = lowerCase(node);
  if (key == "0" || key == "gnd")
    return Waveform(times_, std::vector<double>(times_.size(), 0.0));
  auto found = nodeColumns_.find(key);
  if (found == nodeColumns_.end())
    throw Failure("transient result has no node " + node);
  return column(found->second);
}

Waveform TransientResult::current(const std::string &source) const
{
  auto found = sourceColumns_.find(lowerCase(source));
  if (found == sourceColumns_.end())
    throw Failure("transient result has no source " + source);

  // join the samples by straight lines
  // The trapezoidal rule makes a branch current ring from step to step, and a cubic through the
  // ringing samples integrates to the wrong charge, a sign flip of a 0.7 fC well charge in one case.
  // The trapezoid of the samples is the charge that a trapezoidal step moved. A backward Euler step,
  // the first and each after a breakpoint, moved its step times its end current, so that current
  // starts a millionth of the step after the step's start.
  std::size_t count = times_.size();
  std::vector<double> time, value;
  time.reserve(count + 16);
  value.reserve(count + 16);
  for (std::size_t i = 0; i < count; ++i) {
    time.push_back(times_[i]);
    value.push_back(samples_[i * width_ + found->second]);
    if (i + 1 < count && (i == 0 || kinks_[i])) {
      time.push_back(times_[i] + 1e-6 * (times_[i + 1] - times_[i]));
      value.push_back(samples_[(i + 1) * width_ + found->second]);
    }
  }
  return Waveform(std::move(time), std::move(value));
}

TransientResult runTransient(const Circuit &circuit)
{
  return runTransient(circuit, transientOptions(circuit));
}

TransientResult runTransient(const Circuit &circuit, const TransientOptions &options)
{
  // check the options
  if (!(options.stop > 0) || !(options.step > 0))
    throw Failure("transient of '" + circuit.title + "' has no stop time or step (no .tran card?)");
  if (!(options.start >= 0 && options.start < options.stop) || !(options.maxStep > 0))
    throw Failure("transient of '" + circuit.title + "' has a start time or largest step out of range");
  if (options.maxHalvings < 1 || options.maxRejections < 1 || options.maxSteps < 1 || options.maxNewtonIterations < 1)
    throw Failure("transient of '" + circuit.title + "' has a count limit below one");

  TransientResult result;
  Engine engine(circuit, options.tolerances);
  int nodes = engine.nodeCount();

  // find the initial state
  OperatingPointOptions operatingPoint = options.operatingPoint;
  operatingPoint.time = 0.0;
  result.initialState = solveOperatingPoint(engine, circuit, operatingPoint);
  long iterationsBefore = engine.iterations, factorisationsBefore = engine.factorisations,
       fallbackBefore = engine.fallbackFactorisations;
  NewtonSetup setup;
  setup.maxIterations = options.maxNewtonIterations;
  setup.stepLimit = options.stepLimit;
  setup.reuseFactors = options.reuseFactors;
  engine.refreshCharges(setup);

  // list the breakpoints
  std::vector<double> breaks;
  for (double t : circuit.breakpoints())
    if (t > 0 && t < options.stop)
      breaks.push_back(t);
  if (options.start > 0)
    breaks.push_back(options.start);
  breaks.push_back(options.stop);
  std::sort(breaks.begin(), breaks.end());
  breaks.erase(std::unique(breaks.begin(), breaks.end()), breaks.end());

  // set up the state of the last accepted point
  Eigen::VectorXd accepted = engine.solution();
  Eigen::VectorXd charge = engine.charge();
  Eigen::VectorXd chargeCurrent = Eigen::VectorXd::Zero(nodes);
  ChargeHistory history;
  history.push(charge, 0.0);
  std::vector<double> times{0.0};
  std::vector<double> samples(accepted.data(), accepted.data() + accepted.size());
  std::vector<char> kinks{0};
  times.reserve(4096);
  samples.reserve(4096 * static_cast<std::size_t>(accepted.size()));
  kinks.reserve(4096);

  // take the first step as SPICE does
  // It is a tenth of the smaller of the print step and a hundredth of the span, cut again below at
  // the breakpoint at time zero.
  double time = 0.0;
  double step = std::min(options.stop / 100.0, options.step) / 10.0;
  double savedStep = step;
  bool atBreakpoint = true, firstStep = true;
  std::size_t nextBreak = 0;
  int halvingRun = 0, rejectionRun = 0;
  TransientStatistics &statistics = result.statistics;

  while (time < options.stop) {
    // shorten the step after a breakpoint
    if (atBreakpoint) {
      double gap = breaks[nextBreak] - time;
      step = std::min(step, 0.1 * std::min(savedStep, gap));
      if (firstStep)
        step /= 10.0;
    }
    step = std::min(step, options.maxStep);

    // land exactly on the next breakpoint
    // A step that ends a billionth of itself short of the breakpoint lands on it, so that no
    // sliver of a step is left.
    double target = time + step;
    bool landing = false;
    if (target >= breaks[nextBreak] - 1e-9 * step) {
      savedStep = step;
      target = breaks[nextBreak];
      step = target - time;
      landing = true;
    }
    if (!(step > 0) || target <= time)
      throw Failure("transient of '" + circuit.title + "' needs a step below the time resolution at "
                    + timeText(time));

    // solve the step
    setup.time = target;
    setup.step = step;
    setup.dynamic = true;
    setup.trapezoidal = !atBreakpoint;
    engine.solution() = accepted;
    NewtonOutcome outcome = engine.solve(setup, charge, chargeCurrent);

    // halve the step after a failed solve
    if (outcome != NewtonOutcome::Converged) {
      ++statistics.failedSolves;
      ++halvingRun;
      statistics.longestHalvingRun = std::max(statistics.longestHalvingRun, halvingRun);
      if (halvingRun >= options.maxHalvings)
        throw Failure("transient of '" + circuit.title + "' failed at " + timeText(time) + ": "
                      + std::to_string(halvingRun) + " solves in a row failed, the last with a step of "
                      + timeText(step) + " (" + engine.problem() + ")");
      step /= 2.0;
      continue;
    }
    halvingRun = 0;

    // test the truncation error
    int order = setup.trapezoidal ? 2 : 1;
    double nextStep = truncationStep(options.tolerances, order, step, engine.charge(), engine.chargeCurrent(),
                                     chargeCurrent, history);
    if (nextStep < 0.9 * step) {
      ++statistics.rejectedSteps;
      ++rejectionRun;
      statistics.longestRejectionRun = std::max(statistics.longestRejectionRun, rejectionRun);
      if (rejectionRun >= options.maxRejections)
        throw Failure("transient of '" + circuit.title + "' failed at " + timeText(time) + ": "
                      + std::to_string(rejectionRun) + " steps in a row failed the truncation-error test");
      step = nextStep;
      continue;
    }
    rejectionRun = 0;

    // accept the step
    if (++statistics.acceptedSteps > options.maxSteps)
      throw Failure("transient of '" + circuit.title + "' used its " + std::to_string(options.maxSteps)
                    + " steps at " + timeText(target));
    time = target;
    accepted = engine.solution();
    charge = engine.charge();
    chargeCurrent = engine.chargeCurrent();
    history.push(charge, time);
    times.push_back(time);
    samples.insert(samples.end(), accepted.data(), accepted.data() + accepted.size());
    kinks.push_back(landing && time < options.stop ? 1 : 0);
    atBreakpoint = landing;
    firstStep = false;
    if (landing) {
      ++statistics.breakpoints;
      ++nextBreak;
    }
    step = nextStep;
  }
  statistics.newtonIterations = engine.iterations - iterationsBefore;
  statistics.factorisations = engine.factorisations - factorisationsBefore;
  statistics.fallbackFactorisations = engine.fallbackFactorisations - fallbackBefore;

  // keep the samples from the start time on
  std::size_t width = static_cast<std::size_t>(engine.size());
  std::size_t first =
      static_cast<std::size_t>(std::lower_bound(times.begin(), times.end(), options.start) - times.begin());
  result.times_.assign(times.begin() + static_cast<long>(first), times.end());
  result.samples_.assign(samples.begin() + static_cast<long>(first * width), samples.end());
  result.kinks_.assign(kinks.begin() + static_cast<long>(first), kinks.end());
  if (!result.kinks_.empty())
    result.kinks_.front() = 0;
  result.width_ = width;
  for (int i = 0; i < nodes; ++i)
    result.nodeColumns_.emplace(lowerCase(circuit.nodeNames[static_cast<std::size_t>(i)]), static_cast<std::size_t>(i));
  for (int k = 0; k < circuit.sourceCount(); ++k)
    result.sourceColumns_.emplace(lowerCase(circuit.sources[static_cast<std::size_t>(k)].name),
                                  static_cast<std::size_t>(nodes + k));
  return result;
}

}  // namespace otpole
