// Short-circuit energy of a stage

#pragma once

#include "common/DeviceModel.hh"
#include "common/Waveform.hh"

#include <string>

namespace otpole {

// Drain current per square that defines a constant-current threshold, A.
constexpr double thresholdCurrentPerSquare = 100e-9;

// The gate-source voltage magnitude at which a device's drain current reaches current, with the
// drain drainVoltage away from the source and the source on the bulk. A PMOS is read in its real
// polarity, so its gate and drain sit below the source. Throws Failure when the table's range
// holds no such voltage or the current is not positive.
double constantCurrentThreshold(const MosfetModel &model, double drainVoltage, double current);

// The threshold current of a geometry with m devices in parallel: 100 nA times W/L times m.
double thresholdCurrent(const Geometry &geometry, double multiplier);

// The three times of section 2.2 of the paper on transient pair delay of CMOS inverter chains,
// for one stage transition, s. The window opens when the input turns the pulling device on and
// closes when the input turns the opposing device off: a rising input passes Vtn and then
// VDD - |Vtp|, a falling input passes VDD - |Vtp| and then Vtn. The middle time is where the
// output leaves the linear region of the opposing device, which carries the through current,
// held inside the window. Where VDD - |Vtp| is not above Vtn both devices are never on together,
// and the window is empty.
struct ShortCircuitWindow
{
  bool empty = true;
  double start = 0.0;       // t1
  double saturation = 0.0;  // t2
  double stop = 0.0;        // t3
};

// The window of one transition. vtn and vtp are magnitudes. Throws Failure on a rail or
// threshold that is not positive, or when the input does not cross a bound of a window that
// is not empty.
ShortCircuitWindow shortCircuitWindow(const Waveform &input, const Waveform &output, Edge inputEdge, double rail,
                                      double vtn, double vtp, double after);

// The window as text, "empty window (VDD - |Vtp| 0.34 V is not above Vtn 0.78 V)" or
// "t1 1.234 ns, t2 1.250 ns, t3 1.301 ns".
std::string windowText(const ShortCircuitWindow &window, double rail, double vtn, double vtp);

// Rail voltage times the integral of the opposing device's current over the window, split at
// the middle time, J. An empty window gives zero in both parts.
struct ShortCircuitEnergy
{
  double linear = 0.0;     // from t1 to t2
  double saturated = 0.0;  // from t2 to t3
  double total() const { return linear + saturated; }
};

// opposingCurrent flows from the stage output towards the rail that the opposing device ties it
// to, so it is positive while current shoots through. Throws Failure on a window outside the
// waveform or a result that is not finite.
ShortCircuitEnergy shortCircuitEnergy(const ShortCircuitWindow &window, const Waveform &opposingCurrent, double rail);

}  // namespace otpole
