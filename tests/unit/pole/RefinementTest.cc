// Grid refinement tests

#include "common/Failure.hh"
#include "pole/Refinement.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iterator>

using namespace otpole;

namespace {

constexpr double ps = 1e-12, ns = 1e-9, fF = 1e-15;

using Figure = std::function<double(double slew, double load)>;

// Simulate a grid from figures of td and 1/P.
ArcGrid makeGrid(const std::vector<double> &slews, const std::vector<double> &loads,
                 const Figure &initialDelay, const Figure &timeConstant)
{
  ArcGrid grid{slews, loads, {}};
  for (double slew : slews) {
    grid.points.emplace_back();
    for (double load : loads)
      grid.points.back().push_back({initialDelay(slew, load), timeConstant(slew, load)});
  }
  return grid;
}

// Settings of a rising output with 20/50/80 thresholds and no derate
RefinementSettings risingSettings()
{
  RefinementSettings settings;
  settings.outputEdge = Edge::Rise;
  settings.thresholds = {0.2, 0.5, 0.8};
  settings.slewDerate = 1.0;
  return settings;
}

// Finding 1's delay, which peaks inside the slew interval from 0.282 ns to 1.5 ns
double peakedDelay(double slew, double load)
{
  double u = (std::log(slew / ns) + 0.20743) / 1.5;
  return 79.4216 * ps + 53.4598 * ps * std::exp(-0.5 * u * u) + 2.0 * ps / fF * (load - 1.31 * fF);
}

// td of that delay with a constant 1/P
Figure peakedInitialDelay(double timeConstant)
{
  return [timeConstant](double slew, double load) { return peakedDelay(slew, load) - std::log(2.0) * timeConstant; };
}

Figure constant(double value)
{
  return [value](double, double) { return value; };
}

// Logarithm of the arithmetic over the geometric mean of an interval's ends. Linear interpolation
// of c ln s falls short of it at the arithmetic midpoint by c times this.
double midpointGap(double low, double high)
{
  return std::log(0.5 * (low + high) / std::sqrt(low * high));
}

std::vector<double> addedValues(const RefinedArc &arc, Axis axis)
{
  std::vector<double> values;
  for (const AddedIndex &added : arc.added)
    if (added.axis == axis)
      values.push_back(added.value);
  return values;
}

void printAdded(const RefinedArc &arc)
{
  for (const AddedIndex &added : arc.added)
    if (added.fromOtherEdge)
      std::printf("  added %s %.5g to match the other edge\n", axisName(added.axis),
                  added.axis == Axis::Slew ? added.value / ns : added.value / fF);
    else
      std::printf("  pass %d added %s %.5g (cause: %s midpoint at %.4g ns, %.4g fF, ratio %.3f)\n",
                  added.pass, axisName(added.axis),
                  added.axis == Axis::Slew ? added.value / ns : added.value / fF,
                  midpointKindName(added.cause.kind), added.cause.slew / ns, added.cause.load / fF,
                  added.cause.boundRatio());
}

bool contains(const std::vector<double> &values, double value)
{
  return std::find(values.begin(), values.end(), value) != values.end();
}

// Slews and loads of a 7 by 7 grid, spaced about evenly in log
const std::vector<double> sevenSlews{0.01 * ns, 0.025 * ns, 0.06 * ns, 0.14 * ns,
                                     0.3 * ns,  0.7 * ns,   1.6 * ns};
const std::vector<double> sevenLoads{0.5 * fF, 1.4 * fF,  3.6 * fF, 9.5 * fF,
                                     25 * fF,  68 * fF,   180 * fF};

}  // namespace

TEST(Refinement, MissNeedsBothBounds)
{
  // pass each bound alone, then both, just past and just inside
  std::printf("checking the miss rule on either side of 1 ps and 2.5%%\n");
  EXPECT_TRUE(checkFigure(20 * ps, 21.01 * ps, 0.025, 1 * ps).miss);
  EXPECT_FALSE(checkFigure(20 * ps, 20.99 * ps, 0.025, 1 * ps).miss);
  EXPECT_FALSE(checkFigure(200 * ps, 204.98 * ps, 0.025, 1 * ps).miss);
  EXPECT_TRUE(checkFigure(200 * ps, 205.02 * ps, 0.025, 1 * ps).miss);
  EXPECT_TRUE(checkFigure(200 * ps, 194.98 * ps, 0.025, 1 * ps).miss);
  EXPECT_FALSE(checkFigure(20 * ps, 19.01 * ps, 0.025, 1 * ps).miss);

  // express the difference in units of the looser bound
  EXPECT_NEAR(checkFigure(20 * ps, 22 * ps, 0.025, 1 * ps).boundRatio, 2.0, 1e-9);
  EXPECT_NEAR(checkFigure(200 * ps, 210 * ps, 0.025, 1 * ps).boundRatio, 2.0, 1e-9);
  EXPECT_NEAR(checkFigure(0.0, 0.5 * ps, 0.025, 1 * ps).boundRatio, 0.5, 1e-9);
  EXPECT_THROW(checkFigure(std::nan(""), 1 * ps, 0.025, 1 * ps), Failure);
}

TEST(Refinement, BlockRule)
{
  // pick the block whose centre is nearest in ln s
  std::printf("choosing blocks along a slew and a load index\n");
  std::vector<double> slews{1, 2, 4, 8, 16};
  EXPECT_EQ(blockStart(slews, 1.5, true), 0u);
  EXPECT_EQ(blockStart(slews, 2.0, true), 0u);
  EXPECT_EQ(blockStart(slews, 3.0, true), 1u);
  EXPECT_EQ(blockStart(slews, 2.5, true), 0u);
  EXPECT_EQ(blockStart(slews, 12.0, true), 2u);
  EXPECT_EQ(blockStart(slews, 16.0, true), 2u);

  // break a tie towards the lower block along the load
  std::vector<double> loads{0, 1, 2, 3};
  EXPECT_EQ(blockStart(loads, 1.5, false), 0u);
  EXPECT_EQ(blockStart(loads, 2.0, false), 1u);
  EXPECT_EQ(blockStart(loads, 2.5, false), 1u);

  // refuse a point outside the index or a short index
  EXPECT_THROW(blockStart(loads, 3.5, false), Failure);
  EXPECT_THROW(blockStart({1, 2}, 1.5, true), Failure);
}

TEST(Refinement, TableWithinBoundAddsNothing)
{
  // simulate a 7 by 7 grid of a figure of the closed form's shape whose curvature is mild
  std::printf("refining a 7 by 7 grid that bilinear interpolation already follows\n");
  Figure initialDelay = [](double slew, double load) {
    return 40 * ps + 2 * ps * std::log(slew / ns) + 3 * ps / fF * load;
  };
  Figure timeConstant = [](double, double load) { return 20 * ps + 1.5 * ps / fF * load; };
  RefinementSettings settings = risingSettings();
  ArcGrid grid = makeGrid(sevenSlews, sevenLoads, initialDelay, timeConstant);
  RefinedArc arc = refineArc(grid, settings);

  // expect 120 midpoints in one pass and no added point
  std::printf("  %zu midpoints, %zu added, worst ratio %.3f\n", arc.midpoints.size(),
              arc.added.size(), arc.worst.boundRatio());
  EXPECT_EQ(arc.midpoints.size(), 120u);
  auto isCentre = [](const MidpointPrediction &m) { return m.kind == MidpointKind::Centre; };
  EXPECT_EQ(std::count_if(arc.midpoints.begin(), arc.midpoints.end(), isCentre), 36);
  EXPECT_TRUE(arc.added.empty());
  EXPECT_EQ(arc.passes, 0);
  EXPECT_LT(arc.worst.boundRatio(), 1.0);

  // keep the measured entries
  EXPECT_EQ(arc.delay.index1, sevenSlews);
  EXPECT_EQ(arc.delay.index2, sevenLoads);
  TableFigures corner =
      tableFigures(grid.points[6][6], settings.outputEdge, settings.thresholds, 1.0);
  EXPECT_DOUBLE_EQ(arc.delay.values[6][6], corner.delay);
  EXPECT_DOUBLE_EQ(arc.transition.values[6][6], corner.transition);
}

TEST(Refinement, PeakInsideSlewIntervalIsAdded)
{
  // simulate the peaked delay of finding 1 with 0.651 ns left out
  // The peak then lies inside the interval from 0.282 ns to 1.5 ns.
  std::printf("refining a delay that peaks inside a slew interval\n");
  const double timeConstant = 45 * ps;
  Figure initialDelay = peakedInitialDelay(timeConstant);
  std::vector<double> slews{0.122 * ns, 0.282 * ns, 1.5 * ns, 3.5 * ns};
  std::vector<double> loads{0.5 * fF, 1.31 * fF, 3.0 * fF};
  RefinedArc arc = refineArc(makeGrid(slews, loads, initialDelay, constant(timeConstant)),
                             risingSettings());
  printAdded(arc);

  // find the first pass's prediction at the midpoint near the peak
  const double middle = 0.5 * (slews[1] + slews[2]);
  const MidpointPrediction *peak = nullptr;
  for (const MidpointPrediction &m : arc.midpoints)
    if (m.pass == 1 && m.kind == MidpointKind::Slew && m.slew == middle && m.load == 1.31 * fF)
      peak = &m;
  ASSERT_NE(peak, nullptr);
  double truth = peakedDelay(middle, 1.31 * fF);
  std::printf("  at %.4g ns: curve %.2f ps, closed form %.2f ps, bilinear %.2f ps\n", middle / ns,
              truth / ps, peak->delay.predicted / ps, peak->delay.interpolated / ps);

  // expect the closed form within 1%, bilinear far off, and the midpoint added
  EXPECT_NEAR(peak->delay.predicted, truth, 0.01 * truth);
  EXPECT_GT(std::abs(peak->delay.interpolated - truth), 0.05 * truth);
  EXPECT_TRUE(peak->delay.miss);
  EXPECT_TRUE(contains(addedValues(arc, Axis::Slew), middle));
  EXPECT_TRUE(contains(arc.delay.index1, middle));

  // fill the new row from the closed form
  const std::vector<double> &rows = arc.delay.index1;
  auto row = std::find(rows.begin(), rows.end(), middle) - rows.begin();
  EXPECT_NEAR(arc.delay.values[row][1], peak->delay.predicted, 1e-6 * ps);
  EXPECT_LT(arc.worst.boundRatio(), 1.0);
  std::printf("  %d passes added points, grid now %zu by %zu\n", arc.passes,
              arc.delay.index1.size(), arc.delay.index2.size());
}

TEST(Refinement, AbsoluteBoundJustPastAndJustInside)
{
  // make delay = c ln s on slews whose second interval alone has a visible gap
  // The delay sits near 20 ps, so 2.5% is 0.5 ps and the 1 ps bound decides.
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  const double gap = midpointGap(0.2 * ns, 1.0 * ns), middle = 0.5 * (slews[1] + slews[2]);
  for (double target : {1.01 * ps, 0.99 * ps}) {
    std::printf("refining with a %.2f ps gap at the 0.6 ns midpoint\n", target / ps);
    double slope = target / gap;
    Figure initialDelay = [=](double slew, double) {
      return 20 * ps + slope * std::log(slew / middle) - std::log(2.0) * 10 * ps;
    };
    RefinedArc arc = refineArc(makeGrid(slews, loads, initialDelay, constant(10 * ps)),
                               risingSettings());
    printAdded(arc);
    bool past = target > 1 * ps;
    EXPECT_EQ(contains(addedValues(arc, Axis::Slew), middle), past);
    EXPECT_EQ(arc.added.size(), past ? 1u : 0u);
  }
}

TEST(Refinement, RelativeBoundJustPastAndJustInside)
{
  // make the same gap 5 ps, and set the predicted delay so that 5 ps is just past or inside 2.5%
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  const double gap = midpointGap(0.2 * ns, 1.0 * ns), middle = 0.5 * (slews[1] + slews[2]);
  const double slope = 5 * ps / gap;
  for (double share : {0.0253, 0.0247}) {
    double level = 5 * ps / share;
    std::printf("refining with a 5 ps gap at %.2f%% of a %.1f ps delay\n", 100 * share, level / ps);
    Figure initialDelay = [=](double slew, double) {
      return level + slope * std::log(slew / middle) - std::log(2.0) * 10 * ps;
    };
    RefinedArc arc = refineArc(makeGrid(slews, loads, initialDelay, constant(10 * ps)),
                               risingSettings());
    printAdded(arc);
    bool past = share > 0.025;
    EXPECT_EQ(contains(addedValues(arc, Axis::Slew), middle), past);
    EXPECT_EQ(arc.added.size(), past ? 1u : 0u);
  }
}

TEST(Refinement, TransitionMissRefinesBothTables)
{
  // vary 1/P with ln s so that the transition misses and the delay, half as sensitive, does not
  std::printf("refining a grid where only the transition misses\n");
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  const double gap = midpointGap(0.2 * ns, 1.0 * ns), middle = 0.5 * (slews[1] + slews[2]);
  const double slope = 1.5 * ps / (std::log(4.0) * gap);
  Figure timeConstant = [=](double slew, double) {
    return 15 * ps + slope * std::log(slew / middle);
  };
  RefinedArc arc = refineArc(makeGrid(slews, loads, constant(5 * ps), timeConstant),
                             risingSettings());
  printAdded(arc);

  // expect one added slew caused by the transition, in both tables
  ASSERT_EQ(arc.added.size(), 1u);
  EXPECT_EQ(arc.added[0].value, middle);
  EXPECT_TRUE(arc.added[0].cause.transition.miss);
  EXPECT_FALSE(arc.added[0].cause.delay.miss);
  EXPECT_EQ(arc.delay.index1, arc.transition.index1);
  EXPECT_EQ(arc.delay.index2, arc.transition.index2);
  EXPECT_TRUE(contains(arc.delay.index1, middle));
}

TEST(Refinement, WorstMissIsKeptInBothOrders)
{
  // let the gap grow with the load, then shrink with it, so the worst miss sits at either end
  // The slopes of 4.25 to 6.5 ps give gaps of 1.2 to 1.9 ps at 0.6 ns, all misses, and under
  // 1 ps once 0.6 ns is added.
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  const double middle = 0.5 * (slews[1] + slews[2]);
  for (bool growing : {true, false}) {
    std::printf("refining with a gap that %s with the load\n", growing ? "grows" : "shrinks");
    Figure initialDelay = [=](double slew, double load) {
      double slope = growing ? 3.5 * ps + 0.75 * ps / fF * load : 7.25 * ps - 0.75 * ps / fF * load;
      return 10 * ps + slope * std::log(slew / middle);
    };
    RefinedArc arc = refineArc(makeGrid(slews, loads, initialDelay, constant(10 * ps)),
                               risingSettings());
    printAdded(arc);

    // expect one added slew whose cause is the slew midpoint at the worst load
    ASSERT_EQ(arc.added.size(), 1u);
    EXPECT_EQ(arc.added[0].value, middle);
    EXPECT_EQ(arc.added[0].cause.kind, MidpointKind::Slew);
    EXPECT_EQ(arc.added[0].cause.load, growing ? 4 * fF : 1 * fF);
    for (const MidpointPrediction &m : arc.midpoints) {
      if (m.pass == 1) {
        EXPECT_LE(m.boundRatio(), arc.added[0].cause.boundRatio());
      }
    }
  }
}

TEST(Refinement, FinalWorstInBothOrders)
{
  // keep every gap inside the bound and let it grow, then shrink, with the load
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  for (bool growing : {true, false}) {
    std::printf("reporting the worst midpoint with a gap that %s with the load\n",
                growing ? "grows" : "shrinks");
    Figure initialDelay = [=](double slew, double load) {
      double slope = growing ? 0.5 * ps + 0.5 * ps / fF * load : 3 * ps - 0.5 * ps / fF * load;
      return 10 * ps + slope * std::log(slew / ns);
    };
    RefinedArc arc = refineArc(makeGrid(slews, loads, initialDelay, constant(10 * ps)),
                               risingSettings());
    std::printf("  worst at %.3g ns, %.3g fF, ratio %.3f\n", arc.worst.slew / ns,
                arc.worst.load / fF, arc.worst.boundRatio());
    EXPECT_TRUE(arc.added.empty());
    EXPECT_EQ(arc.worst.kind, MidpointKind::Slew);
    EXPECT_DOUBLE_EQ(arc.worst.slew, 0.5 * (slews[1] + slews[2]));
    EXPECT_EQ(arc.worst.load, growing ? 4 * fF : 1 * fF);
  }

  // take the larger of the two tables in either order
  MidpointPrediction prediction;
  prediction.delay.boundRatio = 0.4;
  prediction.transition.boundRatio = 0.7;
  EXPECT_EQ(prediction.boundRatio(), 0.7);
  std::swap(prediction.delay, prediction.transition);
  EXPECT_EQ(prediction.boundRatio(), 0.7);
}

TEST(Refinement, PassLimitJustPastAndJustInside)
{
  // make a gap that takes two passes to close
  // It is 2.2 ps on the simulated grid, 1.3 ps after one pass and 0.66 ps after two.
  std::vector<double> slews{0.01 * ns, 0.1 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  Figure initialDelay = [](double slew, double) { return 40 * ps + 4 * ps * std::log(slew / ns); };
  ArcGrid grid = makeGrid(slews, loads, initialDelay, constant(10 * ps));

  // allow two passes
  std::printf("refining with two passes allowed\n");
  RefinementSettings settings = risingSettings();
  settings.passes = 2;
  RefinedArc arc = refineArc(grid, settings);
  printAdded(arc);
  EXPECT_EQ(arc.passes, 2);
  EXPECT_LT(arc.worst.boundRatio(), 1.0);

  // allow one pass, and none
  for (int passes : {1, 0}) {
    std::printf("refining with %d passes allowed\n", passes);
    settings.passes = passes;
    try {
      refineArc(grid, settings);
      ADD_FAILURE() << "refinement within " << passes << " passes did not fail";
    } catch (const Failure &failure) {
      std::printf("  %s\n", failure.what());
    }
  }
}

TEST(Refinement, MalformedGridFails)
{
  std::printf("refining malformed grids\n");
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  ArcGrid good = makeGrid(slews, loads, constant(20 * ps), constant(10 * ps));
  RefinementSettings settings = risingSettings();
  EXPECT_NO_THROW(refineArc(good, settings));

  // reject short, unordered or non-positive indices
  ArcGrid shortIndex = makeGrid({0.1 * ns, 0.2 * ns}, loads, constant(20 * ps), constant(10 * ps));
  EXPECT_THROW(refineArc(shortIndex, settings), Failure);
  ArcGrid unordered =
      makeGrid({0.1 * ns, 1.0 * ns, 0.2 * ns}, loads, constant(20 * ps), constant(10 * ps));
  EXPECT_THROW(refineArc(unordered, settings), Failure);
  ArcGrid zeroSlew =
      makeGrid({0.0, 0.2 * ns, 1.0 * ns}, loads, constant(20 * ps), constant(10 * ps));
  EXPECT_THROW(refineArc(zeroSlew, settings), Failure);

  // reject a missing row, a short row, td that is not a number and 1/P at zero
  ArcGrid missingRow = good;
  missingRow.points.pop_back();
  EXPECT_THROW(refineArc(missingRow, settings), Failure);
  ArcGrid shortRow = good;
  shortRow.points[1].pop_back();
  EXPECT_THROW(refineArc(shortRow, settings), Failure);
  ArcGrid garbled = good;
  garbled.points[2][1].initialDelay = std::nan("");
  EXPECT_THROW(refineArc(garbled, settings), Failure);
  ArcGrid noPole = good;
  noPole.points[0][0].timeConstant = 0.0;
  EXPECT_THROW(refineArc(noPole, settings), Failure);

  // reject garbled settings
  RefinementSettings badDerate = settings;
  badDerate.slewDerate = 0.0;
  EXPECT_THROW(refineArc(good, badDerate), Failure);
  RefinementSettings badThresholds = settings;
  badThresholds.thresholds = {0.5, 0.2, 0.8};
  EXPECT_THROW(refineArc(good, badThresholds), Failure);

  // reject settings the header stage never filled
  EXPECT_THROW(refineArc(good, RefinementSettings{}), Failure);
}

TEST(Refinement, FormMissingSimulatedPointFails)
{
  // move the centre point of a grid of the closed form's own shape off that shape
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 0.4 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  Figure shape = [](double slew, double load) {
    return 40 * ps + 2 * ps * std::log(slew / ns) + 3 * ps / fF * load;
  };
  for (double offset : {0.5 * ps, 6 * ps}) {
    std::printf("refining with the centre point %.1f ps off the closed form's shape\n",
                offset / ps);
    ArcGrid grid = makeGrid(slews, loads, shape, constant(10 * ps));
    grid.points[1][1].initialDelay += offset;

    // expect nothing added for a small offset and a failure for a large one
    try {
      RefinedArc arc = refineArc(grid, risingSettings());
      printAdded(arc);
      std::printf("  %zu added, worst ratio %.3f, form residual %.3g s\n", arc.added.size(),
                  arc.worst.boundRatio(), arc.worst.formResidual.initialDelay);
      EXPECT_LT(offset, 1 * ps);
      EXPECT_TRUE(arc.added.empty());
    } catch (const Failure &failure) {
      std::printf("  %s\n", failure.what());
      EXPECT_GT(offset, 1 * ps);
    }
  }
}

namespace {

// Make 1/P give a chosen transition at each simulated slew, plus a share of the load
// The slews must be those the shape lists. With 20/80 thresholds and no derate, transition is
// ln 4 times 1/P.
Figure transitionShape(const std::vector<double> &slews, const std::vector<double> &transitions,
                       double perFarad)
{
  return [=](double slew, double load) {
    auto found = std::find(slews.begin(), slews.end(), slew);
    EXPECT_NE(found, slews.end());
    return (transitions[found - slews.begin()] + perFarad * load) / std::log(4.0);
  };
}

// Check that every column of a table is monotone in slew, in the given direction
bool columnsMonotone(const LookupTable &table, bool rising)
{
  for (std::size_t j = 0; j < table.index2.size(); ++j)
    for (std::size_t i = 0; i + 1 < table.index1.size(); ++i) {
      double step = table.values[i + 1][j] - table.values[i][j];
      if (rising ? step < 0.0 : step > 0.0) {
        std::printf("  column %zu steps %s from %.4f ps to %.4f ps at %.6g ns\n", j,
                    rising ? "down" : "up", table.values[i][j] / ps, table.values[i + 1][j] / ps,
                    table.index1[i + 1] / ns);
        return false;
      }
    }
  return true;
}

// Print the first column of both tables
void printColumn(const RefinedArc &arc)
{
  for (std::size_t i = 0; i < arc.delay.index1.size(); ++i)
    std::printf("  %.6g ns: delay %.4f ps, transition %.4f ps\n", arc.delay.index1[i] / ns,
                arc.delay.values[i][0] / ps, arc.transition.values[i][0] / ps);
}

}  // namespace

TEST(Refinement, MonotoneLimitOnNumbers)
{
  // hold a fill between rising and falling neighbours
  std::printf("limiting fills between monotone neighbours\n");
  EXPECT_EQ(monotoneLimit(1.5, {1, 2, 3, 4}, 1), 2.0);
  EXPECT_EQ(monotoneLimit(3.5, {1, 2, 3, 4}, 1), 3.0);
  EXPECT_EQ(monotoneLimit(2.5, {1, 2, 3, 4}, 1), 2.5);
  EXPECT_EQ(monotoneLimit(3.5, {4, 3, 2, 1}, 1), 3.0);
  EXPECT_EQ(monotoneLimit(1.5, {4, 3, 2, 1}, 1), 2.0);

  // count equal neighbours as monotone
  EXPECT_EQ(monotoneLimit(1.9, {2, 2, 3, 3}, 1), 2.0);
  EXPECT_EQ(monotoneLimit(3.1, {2, 2, 3, 3}, 1), 3.0);
  EXPECT_EQ(monotoneLimit(2.2, {2, 2, 2, 2}, 1), 2.0);

  // leave a peak free, and limit only by the four points around the interval
  std::printf("leaving fills free around a peak\n");
  EXPECT_EQ(monotoneLimit(5.0, {1, 3, 4, 2}, 1), 5.0);
  EXPECT_EQ(monotoneLimit(0.5, {5, 1, 2, 3}, 1), 0.5);
  EXPECT_EQ(monotoneLimit(5.0, {1, 3, 4, 2, 0}, 0), 3.0);
  EXPECT_EQ(monotoneLimit(5.0, {1, 2, 3, 4, 0}, 1), 3.0);
  EXPECT_EQ(monotoneLimit(5.0, {1, 2, 3, 4, 0}, 2), 5.0);

  // limit in the first and last interval and on an axis of two points
  std::printf("limiting at the ends of an axis\n");
  EXPECT_EQ(monotoneLimit(4.5, {4, 3, 2, 1}, 0), 4.0);
  EXPECT_EQ(monotoneLimit(4.5, {1, 2, 3, 4}, 2), 4.0);
  EXPECT_EQ(monotoneLimit(2.5, {1, 2, 3, 4}, 2), 3.0);
  EXPECT_EQ(monotoneLimit(3.5, {5, 1, 2, 3}, 2), 3.0);
  EXPECT_EQ(monotoneLimit(0.5, {3, 4, 2, 1}, 2), 1.0);
  EXPECT_EQ(monotoneLimit(3.0, {1, 2}, 0), 2.0);

  // refuse a short axis, an interval past the end and values that are not numbers
  EXPECT_THROW(monotoneLimit(1.0, {1}, 0), Failure);
  EXPECT_THROW(monotoneLimit(1.0, {1, 2, 3}, 2), Failure);
  EXPECT_THROW(monotoneLimit(1.0, {1, std::nan(""), 3}, 0), Failure);
  EXPECT_THROW(monotoneLimit(std::nan(""), {1, 2, 3}, 0), Failure);
}

TEST(Refinement, RisingRowWhoseFormDipsStaysMonotone)
{
  // give the transition a knee, flat and then rising, as A to X fall of lpflow_inputiso1p_1
  // The quadratic through 100, 101 and 160 ps dips to about 94 ps at 0.202 ns.
  std::printf("refining a rising row whose closed form dips below its neighbours\n");
  std::vector<double> slews{0.01 * ns,   0.023 * ns,  0.053 * ns, 0.1225 * ns,
                            0.2823 * ns, 0.6507 * ns, 1.5 * ns};
  std::vector<double> loads{0.5 * fF, 1.3 * fF, 3.5 * fF};
  std::vector<double> shape{100 * ps, 100 * ps, 100 * ps, 100 * ps, 101 * ps, 160 * ps, 250 * ps};
  ArcGrid grid = makeGrid(slews, loads, constant(5 * ps), transitionShape(slews, shape, 2 * ps / fF));
  RefinedArc arc = refineArc(grid, risingSettings());
  printAdded(arc);
  printColumn(arc);

  // expect both tables monotone, and the fill at 0.202 ns inside its neighbours
  EXPECT_TRUE(columnsMonotone(arc.transition, true));
  EXPECT_TRUE(columnsMonotone(arc.delay, true));
  TableFigures fill = filledEntry(grid, risingSettings(), 0.2024 * ns, 0.5 * fF);
  std::printf("  fill at 0.2024 ns: transition %.4f ps\n", fill.transition / ps);
  EXPECT_GE(fill.transition, 101 * ps - 1e-6 * ps);
  EXPECT_LE(fill.transition, 102 * ps + 1e-6 * ps);
}

TEST(Refinement, FallingRowLimitedInLastInterval)
{
  // fall steeply and then level off in the last interval, where the quadratic dips below both ends
  std::printf("refining a falling row whose form dips in its last interval\n");
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 0.4 * ns, 0.8 * ns};
  std::vector<double> loads{1 * fF, 2 * fF, 4 * fF};
  std::vector<double> shape{250 * ps, 160 * ps, 101 * ps, 100 * ps};
  ArcGrid grid = makeGrid(slews, loads, constant(5 * ps), transitionShape(slews, shape, 1 * ps / fF));
  RefinedArc arc = refineArc(grid, risingSettings());
  printAdded(arc);
  printColumn(arc);

  // expect both tables to fall monotonely and the last interval's fill held between its ends
  EXPECT_TRUE(columnsMonotone(arc.transition, false));
  EXPECT_TRUE(columnsMonotone(arc.delay, false));
  TableFigures fill = filledEntry(grid, risingSettings(), 0.6 * ns, 1 * fF);
  std::printf("  fill at 0.6 ns: transition %.4f ps\n", fill.transition / ps);
  EXPECT_NEAR(fill.transition, 101 * ps, 1e-6 * ps);
}

TEST(Refinement, FillLimitedAlongLoadThenSlew)
{
  // make the transition flat in load up to 2 fF and then rise, so the line in C overshoots at 1.5 fF,
  // and give the slew axis a knee whose quadratic dips at 0.3 ns
  std::printf("filling points off the grid in load, and in both slew and load\n");
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 0.4 * ns, 0.8 * ns};
  std::vector<double> loads{1 * fF, 2 * fF, 4 * fF, 8 * fF};
  std::vector<double> shape{100 * ps, 100 * ps, 101 * ps, 160 * ps};
  Figure timeConstant = [&](double slew, double load) {
    double inLoad = load <= 2 * fF ? 0.0 : 15 * ps / fF * (load - 2 * fF);
    return transitionShape(slews, shape, 0.0)(slew, load) + inLoad / std::log(4.0);
  };
  ArcGrid grid = makeGrid(slews, loads, constant(5 * ps), timeConstant);
  RefinementSettings settings = risingSettings();

  // hold an added load on a simulated row between its simulated neighbours
  TableFigures onRow = filledEntry(grid, settings, 0.2 * ns, 1.5 * fF);
  std::printf("  at 0.2 ns and 1.5 fF: transition %.4f ps, delay %.4f ps\n", onRow.transition / ps,
              onRow.delay / ps);
  EXPECT_NEAR(onRow.transition, 100 * ps, 1e-6 * ps);
  EXPECT_NEAR(onRow.delay, 5 * ps + 50 * ps, 1e-6 * ps);

  // limit a point off both axes in load at the rows first, then in slew
  TableFigures offBoth = filledEntry(grid, settings, 0.3 * ns, 1.5 * fF);
  std::printf("  at 0.3 ns and 1.5 fF: transition %.4f ps\n", offBoth.transition / ps);
  EXPECT_GE(offBoth.transition, 100 * ps - 1e-6 * ps);
  EXPECT_LE(offBoth.transition, 101 * ps + 1e-6 * ps);

  // return measured entries at simulated points, and refuse a point outside the grid
  TableFigures measured = filledEntry(grid, settings, 0.4 * ns, 4 * fF);
  EXPECT_NEAR(measured.transition, 131 * ps, 1e-6 * ps);
  EXPECT_THROW(filledEntry(grid, settings, 0.9 * ns, 1.5 * fF), Failure);
}

TEST(Refinement, PeakedRowIsNotLimited)
{
  // take the peaked delay of finding 1 with 0.651 ns left out, whose peak lies above both neighbours
  std::printf("filling inside a slew interval that holds a peak\n");
  const double timeConstant = 45 * ps;
  Figure initialDelay = peakedInitialDelay(timeConstant);
  std::vector<double> slews{0.122 * ns, 0.282 * ns, 1.5 * ns, 3.5 * ns};
  std::vector<double> loads{0.5 * fF, 1.31 * fF, 3.0 * fF};
  ArcGrid grid = makeGrid(slews, loads, initialDelay, constant(timeConstant));
  const double middle = 0.5 * (slews[1] + slews[2]);

  // expect the fill above both neighbours and within 1% of the curve
  TableFigures fill = filledEntry(grid, risingSettings(), middle, 1.31 * fF);
  double low = peakedDelay(slews[1], 1.31 * fF), high = peakedDelay(slews[2], 1.31 * fF);
  std::printf("  neighbours %.2f and %.2f ps, fill %.2f ps, curve %.2f ps\n", low / ps, high / ps,
              fill.delay / ps, peakedDelay(middle, 1.31 * fF) / ps);
  EXPECT_GT(fill.delay, std::max(low, high) + 1 * ps);
  EXPECT_NEAR(fill.delay, peakedDelay(middle, 1.31 * fF), 0.01 * peakedDelay(middle, 1.31 * fF));
}

TEST(Refinement, ExtendedEdgesShareOneIndex)
{
  // refine two edges of one grid that add different slews
  // The rising edge follows 2.5 ps ln s and adds 0.055 ns. The falling edge follows the square of
  // ln s and adds 0.6 ns.
  std::printf("refining two edges that add different slews\n");
  std::vector<double> slews{0.01 * ns, 0.1 * ns, 0.2 * ns, 1.0 * ns};
  std::vector<double> loads{1 * fF, 2 * fF, 4 * fF};
  Figure rising = [](double slew, double load) {
    return 20 * ps + 2.5 * ps * std::log(slew / ns) + 1 * ps / fF * load;
  };
  Figure falling = [](double slew, double load) {
    double v = std::log(slew / (0.01 * ns));
    return 20 * ps + 1 * ps * v * v + 1 * ps / fF * load;
  };
  RefinementSettings riseSettings = risingSettings();
  RefinementSettings fallSettings = risingSettings();
  fallSettings.outputEdge = Edge::Fall;
  ArcGrid riseGrid = makeGrid(slews, loads, rising, constant(10 * ps));
  ArcGrid fallGrid = makeGrid(slews, loads, falling, constant(12 * ps));
  RefinedArc rise = refineArc(riseGrid, riseSettings);
  RefinedArc fall = refineArc(fallGrid, fallSettings);
  printAdded(rise);
  printAdded(fall);
  ASSERT_NE(rise.delay.index1, fall.delay.index1);
  RefinedArc riseBefore = rise, fallBefore = fall;

  // extend both to the union of their indices
  std::vector<double> unionSlews, unionLoads;
  std::set_union(rise.delay.index1.begin(), rise.delay.index1.end(), fall.delay.index1.begin(),
                 fall.delay.index1.end(), std::back_inserter(unionSlews));
  std::set_union(rise.delay.index2.begin(), rise.delay.index2.end(), fall.delay.index2.begin(),
                 fall.delay.index2.end(), std::back_inserter(unionLoads));
  extendArc(riseGrid, riseSettings, rise, unionSlews, unionLoads);
  extendArc(fallGrid, fallSettings, fall, unionSlews, unionLoads);
  printAdded(rise);
  printAdded(fall);

  // expect one index in all four tables
  EXPECT_EQ(rise.delay.index1, fall.delay.index1);
  EXPECT_EQ(rise.delay.index2, fall.delay.index2);
  EXPECT_EQ(rise.transition.index1, fall.transition.index1);
  EXPECT_EQ(rise.delay.index1, rise.transition.index1);
  EXPECT_EQ(fall.delay.index1, unionSlews);

  // expect every entry that was there to be unchanged, measured ones included
  for (const auto *pair : {&rise, &fall}) {
    const RefinedArc &after = *pair;
    const RefinedArc &before = pair == &rise ? riseBefore : fallBefore;
    for (std::size_t i = 0; i < before.delay.index1.size(); ++i)
      for (std::size_t j = 0; j < before.delay.index2.size(); ++j) {
        auto row = std::find(after.delay.index1.begin(), after.delay.index1.end(),
                             before.delay.index1[i]) - after.delay.index1.begin();
        auto column = std::find(after.delay.index2.begin(), after.delay.index2.end(),
                                before.delay.index2[j]) - after.delay.index2.begin();
        ASSERT_LT(std::size_t(row), after.delay.index1.size());
        EXPECT_EQ(after.delay.values[row][column], before.delay.values[i][j]);
        EXPECT_EQ(after.transition.values[row][column], before.transition.values[i][j]);
      }
  }

  // record the other edge's slews as added, filled from this edge's own limited form
  for (const auto *pair : {&rise, &fall}) {
    const RefinedArc &arc = *pair;
    const ArcGrid &grid = pair == &rise ? riseGrid : fallGrid;
    const RefinementSettings &settings = pair == &rise ? riseSettings : fallSettings;
    std::size_t fromOther = 0;
    for (const AddedIndex &added : arc.added) {
      if (!added.fromOtherEdge)
        continue;
      ++fromOther;
      EXPECT_EQ(added.pass, 0);
      auto row = std::find(arc.delay.index1.begin(), arc.delay.index1.end(), added.value)
          - arc.delay.index1.begin();
      ASSERT_LT(std::size_t(row), arc.delay.index1.size());
      for (std::size_t j = 0; j < arc.delay.index2.size(); ++j) {
        TableFigures fill = filledEntry(grid, settings, added.value, arc.delay.index2[j]);
        EXPECT_EQ(arc.delay.values[row][j], fill.delay);
        EXPECT_EQ(arc.transition.values[row][j], fill.transition);
      }
    }
    EXPECT_EQ(fromOther, 1u);
  }
}

TEST(Refinement, ExtensionRefusesBadIndices)
{
  std::printf("extending to indices that drop a value, do not increase or leave the grid\n");
  std::vector<double> slews{0.1 * ns, 0.2 * ns, 1.0 * ns}, loads{1 * fF, 2 * fF, 4 * fF};
  ArcGrid grid = makeGrid(slews, loads, constant(20 * ps), constant(10 * ps));
  RefinedArc arc = refineArc(grid, risingSettings());
  EXPECT_THROW(extendArc(grid, risingSettings(), arc, {0.1 * ns, 1.0 * ns}, loads), Failure);
  EXPECT_THROW(extendArc(grid, risingSettings(), arc, {0.1 * ns, 0.6 * ns, 0.2 * ns, 1.0 * ns}, loads),
               Failure);
  EXPECT_THROW(extendArc(grid, risingSettings(), arc, {0.1 * ns, 0.2 * ns, 1.0 * ns, 1.5 * ns}, loads),
               Failure);
  EXPECT_THROW(extendArc(grid, risingSettings(), arc, slews, {0.5 * fF, 1 * fF, 2 * fF, 4 * fF}), Failure);

  // extend to the same indices without change
  RefinedArc same = arc;
  extendArc(grid, risingSettings(), same, slews, loads);
  EXPECT_EQ(same.delay.values, arc.delay.values);
  EXPECT_TRUE(same.added.empty());
}
