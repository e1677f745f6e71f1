// Output edges shown by transient

#pragma once

#include "common/DeviceModel.hh"
#include "flow/CellSetup.hh"
#include "flow/PointRun.hh"
#include "flow/VoltageRanges.hh"

#include <string>

namespace otpole {

// The longest time from the input's crossing to the output's that counts as switching.
constexpr double switchingLimit = 2e-9;

// One output edge run from the opposite state.
struct EdgeSwitch
{
  std::string pin;
  Edge inputEdge = Edge::Rise;
  Edge outputEdge = Edge::Rise;
  double inputRail = 0.0;   // V, the deck's source on the pin's rail
  double outputRail = 0.0;  // V, the deck's source on the output's rail
  double startLevel = 0.0;  // V, the output before the input moves
  bool startsOpposite = false;
  bool crossed = false;     // the output crossed half its rail within switchingLimit
  double delay = 0.0;       // s, when crossed
  double levelAtLimit = 0.0;  // V, the output switchingLimit after the input's crossing

  // "X rose in 512.3 ps" or "X at 1.3e-08 V 2 ns after A rose"
  std::string seen() const;
};

// The cell at other rail voltages: the data pin's rail at inputVolts and VPWR with its bias at
// outputVolts. Throws Failure for a cell that is not a level shifter or a level at 0 V or below.
CellSetup withShifterRails(const CellSetup &setup, double inputVolts, double outputVolts);

// The request and window of one edge run from the opposite state: the window runs to a little
// past switchingLimit after the input's last corner.
PointRequest switchRequest(const CellSetup &setup, const std::string &pin, const InputVector &side, Edge inputEdge,
                           Edge outputEdge, double slew, double load);
PointWindow switchWindow(const CellSetup &setup, const PointRequest &request);

// Run one edge of a pin with the solver from the opposite state, at a slew and load, with the
// other inputs held at side. The output passes when it starts within a tenth of its rail of the
// opposite level and crosses half its rail within switchingLimit of the input's crossing. Throws
// Failure when the solver fails or the input never crosses.
EdgeSwitch switchEdge(const CellSetup &setup, const DeviceLibrary &devices, const std::string &pin,
                      const InputVector &side, Edge inputEdge, Edge outputEdge, double slew, double load);

// The load on X at which a pair of rails is judged.
constexpr double rangeLoad = 10e-15;

// Both output edges of a level shifter from the opposite state at one pair of rails, at the kit's
// middle slew and rangeLoad. The pair switches when both edges do.
PairOutcome shifterPair(const CellSetup &setup, const DeviceLibrary &devices, const RailPair &pair);

// The range study of a level shifter over the corner's span on each rail, starting from the kit's
// statement for the cell within that span. Throws Failure when the kit states no range or when its
// statement for a rail lies wholly outside the span.
RangeSettings shifterRangeSettings(const CellSetup &setup);

// The input and output ranges that transients at the corner's process and temperature prove,
// within the kit's statement for the cell and the corner's span. Throws Failure as
// shifterRangeSettings does.
RangeProof proveShifterRanges(const CellSetup &setup, const DeviceLibrary &devices);

}  // namespace otpole
