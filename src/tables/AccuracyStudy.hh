// Device accuracy study

#pragma once

#include "common/DeviceModel.hh"
#include "tables/DeviceTables.hh"
#include "tables/Hermite.hh"
#include "tables/TableSpan.hh"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace otpole {

// Fixed seed of the study's bias sample.
constexpr std::uint64_t studySeed = 1;

// Allowed error of one figure: 1% of the reference value or the floor, whichever is larger.
double allowedError(double reference, double floor);

// The worst of one figure's errors, judged against its allowed error.
class WorstError
{
public:
  // Adds one comparison; where is the bias at which it was made.
  void add(double reference, double estimate, double floor, const std::array<double, 3> &where);

  int count() const { return count_; }
  double ratio() const { return ratio_; }  // worst error over its allowed error
  double error() const { return error_; }
  double allowed() const { return allowed_; }
  double reference() const { return reference_; }
  const std::array<double, 3> &where() const { return where_; }
  // A figure that saw no comparison cannot pass.
  bool passes() const { return count_ > 0 && ratio_ <= 1.0; }

private:
  int count_ = 0;
  double ratio_ = -1.0;
  double error_ = 0.0;
  double allowed_ = 0.0;
  double reference_ = 0.0;
  std::array<double, 3> where_{};
};

// One line of the study: a quantity of one geometry.
struct StudyFigure
{
  std::string geometry;
  std::string quantity;
  std::string unit;
  std::string coordinates;  // what the three numbers of `where` mean
  WorstError worst;
};

// A fixed sample of bias points (vgb, vdb, vsb) in the n-type frame, uniform over the range.
// A point is kept only when vgb, |vds| and the lower of vdb and vsb, the coordinates in which
// the tables are read, all lie at least a twentieth of a step away from every grid node.
std::vector<std::array<double, 3>> studySample(const VoltageRange &range, double step, int count, std::uint64_t seed);

// Text of the study's figures, one line per figure.
std::string formatStudy(const std::string &title, const std::vector<StudyFigure> &figures);

// Throws Failure naming every figure that misses its bound or saw no comparison.
void checkStudy(const std::vector<StudyFigure> &figures);

struct StudyRequest
{
  TableIdentity identity;
  std::vector<Geometry> geometries;
  std::string library;
  std::string folder;  // corner folder that holds the tables and receives accuracy.txt
  int workers = 1;
  int samples = 200;
  std::uint64_t seed = studySeed;
  double onVoltage = 1.8;   // |vgs| = |vds| of the on-current, and the height of the charge steps
  std::string deckFolder;   // empty means the project's decks/tables
};

struct StudyReport
{
  std::vector<StudyFigure> figures;
  double ngspiceCpuSeconds = 0.0;
  double ownCpuSeconds = 0.0;
};

// Compares the tables with ngspice .op at the sample and with a transient of a full device
// at real diffusion areas, prints the figures, writes them to FOLDER/accuracy.txt and throws
// Failure when any figure misses its bound.
StudyReport runAccuracyStudy(const StudyRequest &request);

}  // namespace otpole
