// Device table sweeps

#pragma once

#include "common/DeviceModel.hh"
#include "tables/DeviceTables.hh"
#include "tables/Hermite.hh"

#include <set>
#include <string>
#include <vector>

namespace otpole {

// Every corner is swept over the same range, whatever its rails.
constexpr double sweepLow = -0.6;
constexpr double sweepHigh = 2.7;
// Storage limits of the tables.
constexpr double tableBytesPerGeometry = 40e6;
constexpr double tableBytesPerWorker = 1e9;

struct TableBuildRequest
{
  TableIdentity identity;
  std::vector<Geometry> geometries;
  std::string library;  // path of sky130.lib.spice
  std::string folder;   // folder that receives the tables
  int workers = 1;
  double step = 0.05;   // grid step in volts
  std::string deckFolder;  // empty means the project's decks/tables
  bool keepRawFiles = false;
  std::set<std::string> keptJunctions;  // models whose junction table in the folder is kept as it is
};

struct TableBuildReport
{
  int pointsPerAxis = 0;
  double bytesPerGeometry = 0.0;
  double bytesPerWorker = 0.0;
  double ngspiceCpuSeconds = 0.0;
  double assemblyCpuSeconds = 0.0;
  std::vector<std::string> files;
};

// Sweeps the geometries in ngspice and writes one intrinsic table per geometry and one
// junction table per model into the folder. Throws Failure on any run or check that fails.
TableBuildReport buildTables(const TableBuildRequest &request);

// Axis of the sweep range at the given step; throws Failure unless the step divides the range.
UniformAxis sweepAxis(const std::string &name, double step);

// Geometry from its command-line form model:w:l[:nf], e.g. sky130_fd_pr__nfet_01v8:0.42:0.15.
Geometry parseGeometry(const std::string &text);

// Throws Failure unless the process is one that the kit's library names here (tt, ss, ff).
void checkProcess(const std::string &process);

// Checks the storage limits; returns bytes per geometry and per worker.
std::pair<double, double> checkStorage(int pointsPerAxis, int geometryCount, int workers);

// Junction probe geometry: width, area and perimeter of one instance, with the perimeter never
// below the width, so that the perimeter past the gate edge is never negative.
struct JunctionProbe
{
  double width;
  double area;
  double perimeter;
};
// Zero geometry first, then three instances at the first width that separate area, perimeter and
// gate edge, then one at the second width that separates the gate edge from gmin, then a check.
const std::vector<JunctionProbe> &junctionProbes();

}  // namespace otpole
