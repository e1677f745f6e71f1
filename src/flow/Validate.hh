// Validation against ngspice

#pragma once

#include "flow/Characterise.hh"
#include "measure/Comparison.hh"

#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// The fixed sample of one arc and edge: grid points by index and cell centres by lower index.
struct ValidationSample
{
  std::vector<std::pair<std::size_t, std::size_t>> gridPoints;
  std::vector<std::pair<std::size_t, std::size_t>> centres;
};

// Nine grid points (first, middle and last of each axis) and four cell centres that no fit saw.
ValidationSample validationSample(std::size_t slews, std::size_t loads);

// An entry of a refined table whose slew or load was not simulated, by its row and column.
struct AddedPoint
{
  std::size_t row = 0;
  std::size_t column = 0;
  double slew = 0.0;  // s
  double load = 0.0;  // F
};

// Every entry of the added rows and columns of one arc and edge, row by row. These entries are
// the closed form's only written output. Throws Failure when the delay and transition tables
// differ in their indices or a simulated value is missing from them.
std::vector<AddedPoint> addedPoints(const RefinedArc &refined, const std::vector<double> &simulatedSlews,
                                    const std::vector<double> &simulatedLoads);

// The output stage's 1/P against the square-law hand calculation, at the fastest slew and largest load.
struct HandFigure
{
  Edge outputEdge = Edge::Rise;
  std::string device;
  double beta = 0.0;
  double threshold = 0.0;
  double measured = 0.0;  // s
  double hand = 0.0;      // s
  double ratio() const { return measured / hand; }
  bool passes() const { return ratio() <= 1.5 && ratio() >= 1.0 / 1.5; }
};

// A level shifter's verdict at one pair of rails and one edge, from the solver and from ngspice
// on the same filled deck.
struct RangeVerdict
{
  std::string label;  // "1.20 V in, 2.10 V out, rise"
  bool solverSwitches = false;
  bool spiceSwitches = false;
  std::string solverSeen;
  bool agrees() const { return solverSwitches == spiceSwitches; }
};

struct ValidationFigures
{
  std::vector<HandFigure> handCalculation;
  std::vector<Comparison> solverTiming;
  std::vector<Comparison> solverEnergy;
  std::vector<Comparison> closedForm;
  std::vector<Comparison> addedPoints;    // written entries at added points, two per entry
  long addedEntries = 0;                  // entries of added rows and columns in the cell's tables
  std::vector<Comparison> interpolation;  // bilinear in the written tables, printed only
  std::vector<Comparison> capacitance;    // each pin edge's written capacitance against ngspice's reference driver
  bool rangesJudged = false;              // a level shifter's range pairs were run in ngspice
  std::vector<RangeVerdict> rangeVerdicts;
  std::vector<Comparison> rangeDelays;    // at edges that switch in both
  double rangeSpiceCpuSeconds = 0.0;      // kept apart from the per-point cost
  double solverCpuSeconds = 0.0;
  double spiceCpuSeconds = 0.0;
  double spiceLoadCpuSeconds = 0.0;  // one load of the model library, measured alone
  long spiceBatches = 0;
  long solverPoints = 0;
  long spicePoints = 0;
};

// Compare one characterised cell with ngspice on the same decks. Prints every figure.
ValidationFigures validateCell(const CellSetup &setup, const DeviceLibrary &devices, const CellResult &result,
                               const std::string &runFolder, int workers, std::ostream &log);

// The square-law hand calculation of both output edges.
std::vector<HandFigure> handCalculation(const CellSetup &setup, const DeviceLibrary &devices, const CellResult &result);

// ngspice CPU seconds per point without the library loads, and the solver's per point over it.
double spicePointCpuSeconds(const ValidationFigures &figures);
double solverCostRatio(const ValidationFigures &figures);

// The capacitance that the cell's Liberty model carries for one pin against the capacitance that
// ngspice's run of the same reference-driver decks gives, rise and then fall.
std::vector<Comparison> capacitanceComparisons(const std::string &pin, const PinCapacitance &written,
                                               double referenceRise, double referenceFall);

// The pairs of rails at which validation runs a level shifter's edges in ngspice: the four ends
// of the claimed ranges together, and the first failing pair outside each end.
std::vector<RailPair> rangeCheckPairs(const RangeProof &proof);

// Pass when every gated figure is within its bound. The added points are gated too. A cell with no
// added entry has none to compare, and fewer comparisons than two per added entry fail.
bool validationPasses(const ValidationFigures &figures);


}  // namespace otpole
