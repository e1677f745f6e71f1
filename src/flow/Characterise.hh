// Cell characterisation

#pragma once

#include "common/DeviceModel.hh"
#include "flow/CellSetup.hh"
#include "flow/PointRun.hh"
#include "flow/VoltageRanges.hh"
#include "liberty/LibertyModel.hh"
#include "pole/PairDelay.hh"
#include "pole/Refinement.hh"

#include <functional>
#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// Every simulated point of one arc and output edge, and its refined tables.
struct ArcEdgeResult
{
  Arc arc;
  EdgePair edges;
  std::vector<double> slews;
  std::vector<double> loads;
  std::vector<std::vector<PointResult>> points;  // [slew][load]
  ArcGrid grid;                                  // the simulated figures that refinement fitted
  RefinementSettings settings;
  RefinedArc refined;
};

// Leakage power of every input state on every rail, from ngspice.
struct LeakageResult
{
  // by Liberty when string, then by rail name, in watts
  std::map<std::string, std::map<std::string, double>> power;
  double cpuSeconds = 0.0;
};

// One edge of an input pin's capacitance, found by a reference driver with which a capacitor of the
// figure would have an edge of referenceEdgeShare of the pin's max_transition, at the smallest load
// of the pin's arc.
struct PinEdgeCapacitance
{
  double capacitance = 0.0;  // F, written as rise_capacitance or fall_capacitance
  double resistance = 0.0;   // ohms of the reference driver
  double pinSlew = 0.0;      // s, the pin's edge as a table slew
  double targetSlew = 0.0;   // s, the table slew that the resistance was sized for
  double driverDelay = 0.0;  // s
  double fullSwing = 0.0;    // F, charge over the whole swing divided by the swing
  double swing = 0.0;        // V, the pin's rail
  PointRequest request;      // the run that gave the figures, for validation
  PointWindow window;
};

struct PinCapacitance
{
  PinEdgeCapacitance rise;
  PinEdgeCapacitance fall;
};

// Share of an input's max_transition that a capacitor of the pin's figure spans with the reference
// driver. Liberty holds one figure an edge, and this share balances a driver of a few of the
// library's pins, timed slow, against one near its max_capacitance, timed fast.
constexpr double referenceEdgeShare = 0.67;

// Runs of the reference driver allowed for sizing its resistance to one pin edge.
constexpr int referenceDriverRuns = 10;

// Largest share by which the pin's edge may miss the slew that its driver was sized for.
constexpr double referenceSlewTolerance = 0.01;

// The resistance of a reference driver whose edge spans targetTime between the slew thresholds
// within referenceSlewTolerance. Each run gives the edge time at a resistance. The second run scales
// the first resistance by the share that it missed by, and each later one follows the slope of log
// edge time over log resistance through the last two runs. Once runs lie on both sides of the
// target, each next run takes the secant in log time over log resistance between the closest run on
// each side, or the middle of the two in log resistance after two runs in a row on one side. Throws
// Failure when referenceDriverRuns runs do not size it or a run gives no edge time.
double sizeReferenceDriver(double targetTime, double resistance, const std::function<double(double)> &edgeTime);

// The capacitance of one input pin edge from a reference driver, whose resistance R is sized until
// R times the measured figure gives a capacitor's edge of the slew within referenceSlewTolerance,
// starting from the full-swing capacitance. Throws Failure naming the pin and edge when
// referenceDriverRuns runs do not size it.
PinEdgeCapacitance referenceDriverEdge(const CellSetup &setup, const DeviceLibrary &devices, const Arc &arc,
                                       const EdgePair &edges, double slew, double load, double fullSwing,
                                       double swing);

// Energy of an input pin's edges with the output held, by rail, each edge measured after the
// opposite edge so that a floating node starts where the last edge left it.
struct InputPower
{
  std::vector<double> slews;
  std::map<std::string, std::vector<double>> rise;  // J, by rail
  std::map<std::string, std::vector<double>> fall;  // J, by rail
};

struct CellResult
{
  std::string cell;
  std::vector<ArcEdgeResult> arcEdges;
  std::map<std::string, PinCapacitance> capacitance;
  std::map<std::string, InputPower> inputPower;
  LeakageResult leakage;
  std::optional<RangeProof> ranges;  // level shifters only
  std::map<std::string, PairDelays> pairDelays;  // by arc name, at the grid's middle point
  long solverRuns = 0;
  double solverCpuSeconds = 0.0;
  CellModel model;
};

// Check the stated function: the DC state of every input vector, and every output edge by a
// transient from the opposite state. Throws Failure naming the vector or edge that disagrees.
void checkFunction(const CellSetup &setup, const DeviceLibrary &devices, std::ostream &log);

// Leakage of every input state from ngspice .op runs with gmin at 1e-15 S.
LeakageResult measureLeakage(const CellSetup &setup, const std::string &runFolder, std::ostream &log);

// Simulate every grid point of one arc and edge and refine its tables.
ArcEdgeResult characteriseArcEdge(const CellSetup &setup, const DeviceLibrary &devices, const Arc &arc,
                                  const EdgePair &edges, std::ostream &log);

// The whole cell: function, arcs, refinement, capacitance, input power, leakage and its Liberty model.
CellResult characteriseCell(const CellSetup &setup, const DeviceLibrary &devices, const std::string &runFolder,
                            std::ostream &log);

// One leakage group for each input state, holding the sum over every rail's source, since OpenSTA
// keeps one group for each when and ignores related_pg_pin on leakage. Throws Failure for a state
// with no rail.
std::vector<LeakageModel> leakageModels(const LeakageResult &leakage);

// The library around the characterised cells.
LibraryModel libraryModel(const CellSetup &setup, const std::vector<CellModel> &cells);

// Each stage's short-circuit energy beside its C VDD^2 term and supply energy, for a point run
// that measured them. Throws Failure when a stage has no energy figures.
void writeStageEnergies(const PointResult &point, std::ostream &out);

// A short text report of one cell.
void writeCellReport(const CellResult &result, std::ostream &out);


}  // namespace otpole
