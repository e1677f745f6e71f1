// Characterisation cost against ngspice

#pragma once

#include "flow/CellSetup.hh"
#include "flow/PointRun.hh"

#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// The points of one arc and output edge that characterisation simulated, which are the kit grid of
// that arc and edge, and the entries of the written delay table that the closed form filled instead.
struct CostArcEdge
{
  std::string name;  // "A to X rise"
  std::vector<PointRequest> requests;
  long addedEntries = 0;
};

struct CostPlan
{
  std::string cell;  // full name
  std::vector<CostArcEdge> arcEdges;

  long points() const;
  long addedEntries() const;
};

// The simulated points of every arc and output edge of the cell. Each point of the kit grid must
// stand in the index of the written library's cell_rise or cell_fall of that arc within one part in
// a million, which shows that the library was written from these runs. Throws Failure, naming the
// library, when it is missing or garbled, does not hold the cell or an arc's table, or lacks a
// simulated slew or load.
CostPlan costPlan(const CellSetup &setup, const std::string &libraryPath);

// How ngspice runs a plan: one process a point, each loading the model library, as a characteriser
// that calls ngspice for every point does, or one process an arc and edge holding all its points,
// as validation does.
enum class SpiceMode { PerPoint, Batched };

const char *spiceModeName(SpiceMode mode);

// What ngspice spent on one cell's plan in one mode.
struct SpiceCost
{
  double cpuSeconds = 0.0;  // every process's user and system time
  long runs = 0;            // ngspice processes
  long points = 0;
  std::vector<std::vector<double>> delays;  // by arc and edge, then point, in s
};

// Run every plan's points in ngspice in one mode, at most `workers` processes at a time and one
// thread each, on decks filled from the cell's arc template in the first window that
// characterisation tries. Each cell's decks go under runFolder/CELL/ARC_EDGE. Every run must end
// well and give each point's delay and slew_time. Runs on, and then throws Failure naming the cell,
// the arc and edge and the point of the first failed run in job order. program names another
// executable in place of ngspice for tests.
std::vector<SpiceCost> runSpiceCost(const std::vector<CellSetup> &setups, const std::vector<CostPlan> &plans,
                                    SpiceMode mode, const std::string &runFolder, int workers,
                                    const std::string &program = "ngspice");

// The largest difference between the delays of two modes at the same point, in s. Throws Failure
// when the two do not hold the same points.
double largestDelayDifference(const std::vector<SpiceCost> &first, const std::vector<SpiceCost> &second);

// One fresh characterisation of one cell by a child process.
struct CharacteriseCost
{
  double cpuSeconds = 0.0;  // the child's CPU and that of every process it waited for
  std::string library;      // the library it wrote in the scratch folder
  std::string log;          // its printed output
};

// Characterise one cell with "PROGRAM characterise --corner CORNER --cell CELL --output SCRATCH"
// and the extra arguments, after removing the scratch folder, so that no kept entry is reused and
// the project's own library is not touched. The CPU comes from wait4, whose usage on Linux holds the
// child's own time and that of every descendant it waited for, its ngspice leakage runs among them.
// Throws Failure, with the child's "characterise:" lines, when it fails, does not run the cell or
// writes no library.
CharacteriseCost characteriseCost(const std::string &program, const std::string &corner, const std::string &cell,
                                  const std::string &scratch, const std::vector<std::string> &arguments);

// The figures of one cell, or of every cell together.
struct CellCost
{
  std::string cell;
  double otpoleCpuSeconds = 0.0;
  long points = 0;        // simulated points, each run by ngspice in both modes
  long addedEntries = 0;  // table entries from the closed form, run by neither
  double perPointCpuSeconds = 0.0;
  double batchedCpuSeconds = 0.0;
};

// otpole's CPU over ngspice's in each mode.
struct CostRatios
{
  double perPoint = 0.0;
  double batched = 0.0;
};

// Throws Failure, naming the cell, when it has no point or a CPU figure is not positive and finite.
CostRatios costRatios(const CellCost &cost);

// The sum of every cell, named "total". Throws Failure on no cells.
CellCost totalCost(const std::vector<CellCost> &cells);

struct CostReport
{
  std::string corner;
  int workers = 1;
  std::vector<CellCost> cells;
  double largestDelayDifference = 0.0;  // s, between the two ngspice modes
  double wallSeconds = 0.0;
};

// Write the table of every cell and the total, with what the ngspice side leaves out.
void writeCostReport(const CostReport &report, std::ostream &out);

}  // namespace otpole
