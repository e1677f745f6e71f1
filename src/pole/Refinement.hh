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
  PointFigures figures;        // closed-form td and 1/P, before the monotone limit
  PointFigures formResidual;   // worst residual of each form at its block's simulated points
  FigureCheck delay;           // predicted is the limited entry that a fill would write
  FigureCheck transition;

  bool miss() const { return delay.miss || transition.miss; }
  double boundRatio() const;  // the larger of the two tables
};

// An index point that refinement added, with the worst miss that asked for it. A point added by
// extendArc to match the arc's other edge has pass 0, fromOtherEdge set and no cause.
struct AddedIndex
{
  Axis axis = Axis::Slew;
  double value = 0.0;
  int pass = 0;
  MidpointPrediction cause;
  bool fromOtherEdge = false;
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

// Limit a filled entry that lies between the simulated points interval and interval + 1 of one
// axis. values holds the table's entries at every simulated point of that axis. When the entries
// at the points interval - 1 to interval + 2 that exist are monotone in one direction, equal
// neighbours included, the entry is held between the entries at interval and interval + 1.
// Otherwise the curve may peak inside the interval and the entry is returned as it is. Throws
// Failure on fewer than two values, an interval past the last one, or a value that is not finite.
double monotoneLimit(double predicted, const std::vector<double> &values, std::size_t interval);

// The entries that refinement writes at a point: the measured entry at a simulated point, and
// elsewhere the closed form limited by monotoneLimit along each axis whose value is not simulated.
// A point whose slew and load are both off the simulated grid is limited along the load axis at
// the simulated rows first, and then along the slew axis between those limited entries. Throws
// Failure as refineArc does and for a point outside the simulated grid.
TableFigures filledEntry(const ArcGrid &grid, const RefinementSettings &settings, double slew, double load);

// Refine the delay and transition tables of one arc and edge on one joint grid.
// Entries at simulated points are the measured values. Each pass predicts every midpoint of the
// current grid (in slew at each load, in load at each slew, and each cell centre) by the closed
// form of td and 1/P over the block chosen by blockStart on the simulated grid, and compares it
// with bilinear interpolation of both tables. A slew midpoint or cell centre that misses adds its
// slew, and a load midpoint that misses adds its load. Up to settings.passes passes may add points,
// and a miss found by the pass after that throws Failure, as does a malformed grid.
// The prediction is limited before it is compared or written, on the delay and the transition
// separately. Along an axis, an entry between the neighbouring simulated values x_i and x_i+1 is
// held between the table's entries there when the entries at the simulated points x_i-1 to x_i+2
// that exist are monotone in one direction. Where they are not, the closed form stands, so that a
// delay that peaks inside an interval is kept. An entry whose slew and load are both added is
// limited along the load axis at the simulated rows first, and then along the slew axis. New rows
// and columns are filled with the same limited prediction, so each midpoint check compares
// bilinear interpolation with what refinement would write there (filledEntry).
// Added points cannot remove a difference that comes from the closed form missing a simulated
// point, since the measured entry stays in the table. A grid whose forms miss their own points
// by about twice the bound therefore ends in Failure at the pass limit.
RefinedArc refineArc(const ArcGrid &grid, const RefinementSettings &settings);

// Extend refined tables of one arc and edge to the given indices, which must hold every value of
// the current ones and lie inside the simulated grid. New entries come from filledEntry on this
// edge's own grid, and each new value is recorded as an added index with fromOtherEdge set. The
// flow passes the union of both output edges' indices, so that an arc's cell_rise and cell_fall
// carry one index_1 and one index_2. Throws Failure on indices that do not increase, drop a
// current value or leave the simulated grid.
void extendArc(const ArcGrid &grid, const RefinementSettings &settings, RefinedArc &refined,
               const std::vector<double> &slews, const std::vector<double> &loads);

}  // namespace otpole
