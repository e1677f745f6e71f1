// Stage pair delays

#pragma once

#include <vector>

namespace otpole {

// Delay-threshold crossings of a stage's input and output in one run, s.
struct CrossingPair
{
  double input = 0.0;
  double output = 0.0;
};

// The crossings of one stage in the run where its input rises and in the run where it falls.
struct StageCrossings
{
  CrossingPair risingInput;
  CrossingPair fallingInput;
};

// Rise, fall and average pair delays of one stage (t_u, t_d and t_a of equation 1 of the paper
// on transient pair delay of CMOS inverter chains), s. A stage whose output crosses before its
// input gives a negative pair delay, which is kept as measured.
struct StagePairDelay
{
  double rise = 0.0;
  double fall = 0.0;
  double average = 0.0;
};

// Pair delays of every stage and their sums. total is the total pair delay T_D of equation 2.
struct PairDelays
{
  std::vector<StagePairDelay> stages;
  double riseSum = 0.0;
  double fallSum = 0.0;
  double total = 0.0;
};

// Throws Failure on an empty stage list or a crossing that is not a finite time.
PairDelays pairDelays(const std::vector<StageCrossings> &stages);

}  // namespace otpole
