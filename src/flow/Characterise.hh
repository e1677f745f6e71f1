// Cell characterisation

#pragma once

#include "common/DeviceModel.hh"
#include "flow/CellSetup.hh"
#include "flow/PointRun.hh"
#include "flow/VoltageRanges.hh"
#include "liberty/LibertyModel.hh"
#include "pole/PairDelay.hh"
#include "pole/Refinement.hh"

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

struct PinCapacitance
{
  double rise = 0.0;
  double fall = 0.0;
};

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
