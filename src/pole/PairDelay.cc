// Stage pair delays

#include "pole/PairDelay.hh"

#include "common/Failure.hh"

#include <cmath>
#include <string>

namespace otpole {

PairDelays pairDelays(const std::vector<StageCrossings> &stages)
{
  if (stages.empty())
    throw Failure("pair delay: no stages");

  PairDelays result;
  for (std::size_t i = 0; i < stages.size(); ++i) {
    // check the four crossings
    const StageCrossings &stage = stages[i];
    for (double t : {stage.risingInput.input, stage.risingInput.output, stage.fallingInput.input,
                     stage.fallingInput.output})
      if (!std::isfinite(t))
        throw Failure("pair delay: stage " + std::to_string(i + 1)
                      + " has a crossing that is not a finite time");

    // take the delays of equation 1
    StagePairDelay delay;
    delay.rise = stage.risingInput.output - stage.risingInput.input;
    delay.fall = stage.fallingInput.output - stage.fallingInput.input;
    delay.average = 0.5 * (delay.rise + delay.fall);
    result.stages.push_back(delay);

    // add them up for equation 2
    result.riseSum += delay.rise;
    result.fallSum += delay.fall;
  }
  result.total = 0.5 * (result.riseSum + result.fallSum);
  return result;
}

}  // namespace otpole
