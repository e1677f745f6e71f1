// Voltage span of the device tables

#pragma once

namespace otpole {

// The study draws its sample from the specification's range, -0.4 V to 2.5 V. The tables reach
// 0.2 V further each way as room for a floating node's overshoot, where forward-biased junction
// currents grow too fast for the grid step to hold the bound.
constexpr double studyLow = -0.4;
constexpr double studyHigh = 2.5;

// Leave as much room above the highest rail as the study reaches below ground, so that a node may
// overshoot a rail as far as it may undershoot ground and still stay where the study judged the tables.
constexpr double overshootRoom = 0.0 - studyLow;
constexpr double highestRail = studyHigh - overshootRoom;

}  // namespace otpole
