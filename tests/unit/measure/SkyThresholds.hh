// Thresholds of sky130_fd_sc_hd for the measure tests

#pragma once

#include "measure/Measurements.hh"

namespace otpole {

// 50% delay thresholds and 20% to 80% slew thresholds on both edges, as the kit's header gives.
inline MeasureThresholds skyThresholds(double derate = 1.0)
{
  MeasureThresholds thresholds;
  thresholds.inputRise = thresholds.inputFall = 0.5;
  thresholds.outputRise = thresholds.outputFall = 0.5;
  thresholds.slewLowerRise = thresholds.slewLowerFall = 0.2;
  thresholds.slewUpperRise = thresholds.slewUpperFall = 0.8;
  thresholds.slewDerate = derate;
  return thresholds;
}

}  // namespace otpole
