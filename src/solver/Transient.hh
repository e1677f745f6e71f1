// Transient analysis

#pragma once

#include "common/Waveform.hh"
#include "solver/Circuit.hh"
#include "solver/OperatingPoint.hh"

#include <string>
#include <unordered_map>
#include <vector>

namespace otpole {

// Times in seconds. Every limit is a count.
struct TransientOptions
{
  double stop = 0.0;
  double step = 0.0;         // the .tran print step, which sets the first step
  double start = 0.0;        // results before this time are dropped
  double maxStep = 0.0;      // largest step
  SimulatorOptions tolerances;
  int maxNewtonIterations = 20;  // Newton iterations of one step
  int maxHalvings = 10;          // failed solves in a row that end the run
  int maxRejections = 50;        // truncation-error rejections in a row that end the run
  long maxSteps = 1000000;       // most accepted steps of one run
  double stepLimit = 0.5;        // largest node voltage change of one Newton iteration, in volts
  bool reuseFactors = false;     // keep LU factors across iterations and steps while they converge fast
  OperatingPointOptions operatingPoint;
};

// The options that the deck sets. Stop, step, start and TMAX come from .tran and the tolerances
// from .options. Without TMAX the largest step is the smaller of the print step and a fiftieth of
// the span, as in ngspice. The truncation-error test alone, at trtol=7, lets an RC edge of 100 ps
// time constant take 30 ps steps and its 50% delay come out 0.4% early, so the print step is what
// holds the solver to the accuracy of the ngspice reference runs. A flow that needs speed more
// than that accuracy can raise maxStep.
TransientOptions transientOptions(const Circuit &circuit);

struct TransientStatistics
{
  long acceptedSteps = 0;
  long rejectedSteps = 0;      // rejected by the truncation-error test
  long failedSolves = 0;       // Newton failures, each followed by a halving
  long newtonIterations = 0;
  long factorisations = 0;
  long fallbackFactorisations = 0;  // made by Eigen's SparseLU after a pivot too small for the fixed order
  int longestRejectionRun = 0;
  int longestHalvingRun = 0;
  int breakpoints = 0;         // breakpoints stepped on, the stop time included
};

class TransientResult
{
public:
  // The accepted step times from the start time on.
  const std::vector<double> &times() const { return times_; }

  // Node voltages are cubic Hermite waveforms through the accepted steps. At each source breakpoint the waveform
  // holds a second sample a millionth of the next step later, so that the slope may change there.
  // Names are case-insensitive, and an unknown name throws Failure.
  Waveform voltage(const std::string &node) const;
  // A source current, as ngspice's i(vname), is joined by straight lines, with a backward Euler
  // step's end current held over that step, so that its integral is the charge that the steps moved.
  Waveform current(const std::string &source) const;

  OperatingPoint initialState;
  TransientStatistics statistics;

private:
  Waveform column(std::size_t index) const;

  std::vector<double> times_;
  std::vector<double> samples_;  // one row of node voltages and source currents per time
  std::vector<char> kinks_;      // set at a breakpoint inside the run
  std::size_t width_ = 0;
  std::unordered_map<std::string, std::size_t> nodeColumns_;
  std::unordered_map<std::string, std::size_t> sourceColumns_;

  friend TransientResult runTransient(const Circuit &circuit, const TransientOptions &options);
};

// Operating point at time zero, then trapezoidal steps with a backward Euler step after each
// breakpoint. Throws Failure when the operating point fails, when ten solves in a row fail, or
// when a count limit is reached.
TransientResult runTransient(const Circuit &circuit, const TransientOptions &options);
TransientResult runTransient(const Circuit &circuit);

}  // namespace otpole
