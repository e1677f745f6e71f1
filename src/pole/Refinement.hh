// Grid refinement of one arc and edge

#pragma once

#include "common/LookupTable.hh"
#include "common/Waveform.hh"
#include "pole/ClosedForm.hh"
#include "pole/StageFit.hh"

#include <vector>

namespace otpole {

// The simulated grid of one arc and output edge. points[i][j] holds the output stage's figures
// at slews[i] (input transition, s) and loads[j] (F). Every point was simulated.
struct ArcGrid
{
  std::vector<double> slews;
  std::vector<double> loads;
  std::vector<std::vector<PointFigures>> points;
};

struct RefinementSettings
{
  Edge outputEdge = Edge::Rise;
  EdgeThresholds thresholds;      // of the output edge
  double slewDerate = 0.0;        // slew_derate_from_library, which must be set
  double relativeBound = 0.025;   // share of the prediction
  double absoluteBound = 1e-12;   // s
  int passes = 3;                 // passes that may add points
};

// Bilinear interpolation of one table against the closed form at one midpoint.
// A miss needs both |difference| > absoluteBound and |difference| > relativeBound |predicted|.
struct FigureCheck
{
  double predicted = 0.0;      // closed form, s
  double interpolated = 0.0;   // bilinear in the current table, s
  double difference = 0.0;     // interpolated - predicted, s
  double boundRatio = 0.0;     // how many times the bound the difference is; above 1 is a miss
  bool miss = false;
};

FigureCheck checkFigure(double predicted, double interpolated, double relativeBound,
                        double absoluteBound);

enum class MidpointKind { Slew, Load, Centre };
enum class Axis { Slew, Load };

const char *midpointKindName(MidpointKind kind);
const char *axisName(Axis axis);

// One midpoint of the grid of a pass, with what the closed form predicts there.
struct MidpointPrediction
{
  int pass = 0;
  MidpointKind kind = MidpointKind::Slew;
  double slew = 0.0;
  double load = 0.0;
  PointFigures figures;        // closed-form td and 1/P
  PointFigures formResidual;   // worst residual of each form at its block's simulated points
  FigureCheck delay;
  FigureCheck transition;

  bool miss() const { return delay.miss || transition.miss; }
  double boundRatio() const;  // the larger of the two tables
};

// An index point that refinement added, with the worst miss that asked for it.
struct AddedIndex
{
  Axis axis = Axis::Slew;
  double value = 0.0;
  int pass = 0;
  MidpointPrediction cause;
};

struct RefinedArc
{
  LookupTable delay;        // s
  LookupTable transition;   // s
  std::vector<AddedIndex> added;
  std::vector<MidpointPrediction> midpoints;   // every midpoint of every pass, in order
  int passes = 0;                               // passes that added points
  MidpointPrediction worst;                     // largest bound ratio of the final pass
};

// First index of the 3-point block that the closed form uses for a value along one axis.
// Of the blocks that contain the value's interval, it takes the one whose centre is nearest,
// measured in ln s along the slew axis (logarithmic) and in C along the load axis. A tie goes to
// the lower block, and the block always lies inside the index. Throws Failure for a value outside
// the index or an index of fewer than three points.
std::size_t blockStart(const std::vector<double> &index, double value, bool logarithmic);

// Refine the delay and transition tables of one arc and edge on one joint grid.
// Entries at simulated points are the measured values. Each pass predicts every midpoint of the
// current grid (in slew at each load, in load at each slew, and each cell centre) by the closed
// form of td and 1/P over the block chosen by blockStart on the simulated grid, and compares it
// with bilinear interpolation of both tables. A slew midpoint or cell centre that misses adds its
// slew, and a load midpoint that misses adds its load. Entries of new rows and columns come from
// the closed form. Up to settings.passes passes may add points, and a miss found by the pass
// after that throws Failure, as does a malformed grid.
// Added points cannot remove a difference that comes from the closed form missing a simulated
// point, since the measured entry stays in the table. A grid whose forms miss their own points
// by about twice the bound therefore ends in Failure at the pass limit.
RefinedArc refineArc(const ArcGrid &grid, const RefinementSettings &settings);

}  // namespace otpole
