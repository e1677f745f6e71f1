// Grid refinement tests

#include "common/Failure.hh"
#include "pole/Refinement.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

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
  Figure delay = [](double slew, double load) {
    double u = (std::log(slew / ns) + 0.20743) / 1.5;
    return 79.4216 * ps + 53.4598 * ps * std::exp(-0.5 * u * u)
        + 2.0 * ps / fF * (load - 1.31 * fF);
  };
  const double timeConstant = 45 * ps;
  Figure initialDelay = [&](double slew, double load) {
    return delay(slew, load) - std::log(2.0) * timeConstant;
  };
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
  double truth = delay(middle, 1.31 * fF);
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
