// Square-law hand calculation of the output stage

#pragma once

#include "common/DeviceModel.hh"
#include "common/Waveform.hh"

namespace otpole {

// The square law of Principles and Applications of Microelectronic Circuit Design, section 1.2.2,
// in magnitudes: linear Ids = beta [(Vgs - Vt) Vds - Vds^2 / 2], saturated Ids = beta (Vgs - Vt)^2 / 2.
struct SquareLaw
{
  double beta = 0.0;       // A/V^2
  double threshold = 0.0;  // V, magnitude
};

// Drain current magnitude of the square law, zero below threshold.
double squareLawCurrent(const SquareLaw &law, double vgs, double vds);

// Beta and Vt through two saturated points of a table, |Vgs| at 0.75 and 1.0 of the rail with
// |Vds| at the rail and the source on the bulk. Throws Failure on a table that gives no fit.
SquareLaw squareLawFromTable(const MosfetModel &model, double rail, double multiplier);

// 1/P of an output edge from the square law: the time to move the load between the slew thresholds
// with the gate at the full rail, over the span that an exponential takes between the same shares.
// A rising output is pulled up by the PMOS law, a falling one down by the NMOS law.
double handTimeConstant(const SquareLaw &law, double rail, double load, Edge outputEdge, double slewLower,
                        double slewUpper);

}  // namespace otpole
