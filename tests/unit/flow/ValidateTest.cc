// Validation sample and verdict tests

#include "common/Failure.hh"
#include "flow/Validate.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <set>

using namespace otpole;

namespace {

// Every set passing, for a verdict test to spoil one figure of
ValidationFigures passingFigures()
{
  ValidationFigures figures;
  figures.solverTiming.push_back(compare("delay", 101e-12, 100e-12, timingBound));
  figures.solverEnergy.push_back(compare("energy", 10.1e-15, 10e-15, energyBound));
  figures.closedForm.push_back(compare("midpoint", 99e-12, 100e-12, timingBound));
  figures.capacitance.push_back(compare("A rise_capacitance", 5.2e-15, 5.25e-15, capacitanceBound));
  HandFigure hand;
  hand.measured = 1.2e-10;
  hand.hand = 1e-10;
  figures.handCalculation.push_back(hand);
  return figures;
}

}  // namespace

TEST(Validate, FixedSampleOfTheKitGrid)
{
  std::printf("drawing the validation sample of a 7 by 7 grid\n");
  ValidationSample sample = validationSample(7, 7);
  std::set<std::pair<std::size_t, std::size_t>> grid(sample.gridPoints.begin(), sample.gridPoints.end());
  EXPECT_EQ(grid.size(), 9u);
  EXPECT_TRUE(grid.count({0, 0}) && grid.count({3, 3}) && grid.count({6, 6}) && grid.count({0, 6}));
  std::set<std::pair<std::size_t, std::size_t>> centres(sample.centres.begin(), sample.centres.end());
  EXPECT_EQ(centres.size(), 4u);
  for (auto [i, j] : sample.centres) {
    EXPECT_LT(i + 1, 7u);
    EXPECT_LT(j + 1, 7u);
  }
  EXPECT_THROW(validationSample(3, 7), Failure);
  EXPECT_THROW(validationSample(7, 3), Failure);
}

TEST(Validate, VerdictNeedsEverySetAndEveryFigure)
{
  std::printf("checking the verdict on empty, failing and passing sets\n");
  ValidationFigures figures;
  EXPECT_FALSE(validationPasses(figures));

  // fill every set with a passing figure
  figures = passingFigures();
  EXPECT_TRUE(validationPasses(figures));

  // fail it by one figure just past both bounds
  figures.closedForm.push_back(compare("midpoint", 100e-12 * 1.051 + 1e-15, 100e-12, timingBound));
  EXPECT_FALSE(validationPasses(figures));
  figures.closedForm.pop_back();

  // fail it by the hand calculation
  figures.handCalculation.front().measured = 1.6e-10;
  EXPECT_FALSE(validationPasses(figures));
}

TEST(Validate, CostWithoutLibraryLoads)
{
  std::printf("checking the solver's cost against ngspice without the library loads\n");
  ValidationFigures figures;
  EXPECT_THROW(spicePointCpuSeconds(figures), Failure);

  // take four loads of 8 s out of 52 s over 40 points
  figures.spiceCpuSeconds = 52.0;
  figures.spiceLoadCpuSeconds = 8.0;
  figures.spiceBatches = 4;
  figures.spicePoints = 40;
  figures.solverCpuSeconds = 1.8;
  figures.solverPoints = 30;
  EXPECT_NEAR(spicePointCpuSeconds(figures), 0.5, 1e-12);
  EXPECT_NEAR(solverCostRatio(figures), 0.12, 1e-12);

  // refuse loads that swallow the whole run
  figures.spiceLoadCpuSeconds = 13.0;
  EXPECT_THROW(solverCostRatio(figures), Failure);
}

namespace {

// A refined table of 4 by 4 whose second slew and third load were added
RefinedArc refinedWithAddedRowAndColumn(std::vector<double> &simulatedSlews, std::vector<double> &simulatedLoads)
{
  simulatedSlews = {0.01e-9, 0.1e-9, 1.0e-9};
  simulatedLoads = {1e-15, 2e-15, 8e-15};
  RefinedArc refined;
  refined.delay.index1 = refined.transition.index1 = {0.01e-9, 0.055e-9, 0.1e-9, 1.0e-9};
  refined.delay.index2 = refined.transition.index2 = {1e-15, 2e-15, 5e-15, 8e-15};
  for (std::size_t i = 0; i < 4; ++i) {
    refined.delay.values.emplace_back();
    refined.transition.values.emplace_back();
    for (std::size_t j = 0; j < 4; ++j) {
      refined.delay.values.back().push_back(10e-12 * double(i + 1) + 1e-12 * double(j));
      refined.transition.values.back().push_back(20e-12 * double(i + 1) + 2e-12 * double(j));
    }
  }
  return refined;
}

}  // namespace

TEST(Validate, AddedPointsAreTheEntriesOfAddedRowsAndColumns)
{
  std::printf("listing the added entries of a 4 by 4 table with one added row and column\n");
  std::vector<double> slews, loads;
  RefinedArc refined = refinedWithAddedRowAndColumn(slews, loads);
  std::vector<AddedPoint> points = addedPoints(refined, slews, loads);
  std::set<std::pair<std::size_t, std::size_t>> found;
  for (const AddedPoint &point : points) {
    std::printf("  row %zu column %zu at %.4g ns, %.4g fF\n", point.row, point.column, point.slew * 1e9,
                point.load * 1e15);
    EXPECT_EQ(point.slew, refined.delay.index1[point.row]);
    EXPECT_EQ(point.load, refined.delay.index2[point.column]);
    found.insert({point.row, point.column});
  }

  // expect the whole of row 1 and column 2, each once
  std::set<std::pair<std::size_t, std::size_t>> expected{{1, 0}, {1, 1}, {1, 2}, {1, 3},
                                                         {0, 2}, {2, 2}, {3, 2}};
  EXPECT_EQ(points.size(), 7u);
  EXPECT_EQ(found, expected);

  // find none in a table of simulated points only
  RefinedArc plain;
  plain.delay.index1 = plain.transition.index1 = slews;
  plain.delay.index2 = plain.transition.index2 = loads;
  plain.delay.values = plain.transition.values = std::vector<std::vector<double>>(3, std::vector<double>(3, 1e-11));
  EXPECT_TRUE(addedPoints(plain, slews, loads).empty());

  // refuse tables whose indices differ or that lost a simulated value
  RefinedArc differing = refined;
  differing.transition.index1[1] = 0.06e-9;
  EXPECT_THROW(addedPoints(differing, slews, loads), Failure);
  RefinedArc lost = refined;
  std::vector<double> moreLoads = {1e-15, 2e-15, 3e-15, 8e-15};
  EXPECT_THROW(addedPoints(lost, slews, moreLoads), Failure);
}

TEST(Validate, AddedPointJustPastAndJustInsideTheBound)
{
  // pass with one added entry compared just inside 5%
  std::printf("judging an added point just inside and just past 5%%\n");
  ValidationFigures figures = passingFigures();
  figures.addedEntries = 1;
  figures.addedPoints.push_back(compare("added delay", 100e-12 * 1.049, 100e-12, timingBound));
  figures.addedPoints.push_back(compare("added transition", 200e-12 * 0.951, 200e-12, timingBound));
  EXPECT_TRUE(validationPasses(figures));

  // fail it just past 5%, above and below the reference
  ValidationFigures high = figures;
  high.addedPoints[0] = compare("added delay", 100e-12 * 1.051, 100e-12, timingBound);
  EXPECT_FALSE(validationPasses(high));
  ValidationFigures low = figures;
  low.addedPoints[1] = compare("added transition", 200e-12 * 0.949, 200e-12, timingBound);
  EXPECT_FALSE(validationPasses(low));

  // fail a cell whose added entries were not all compared
  ValidationFigures missing = figures;
  missing.addedPoints.pop_back();
  EXPECT_FALSE(validationPasses(missing));
  ValidationFigures none = figures;
  none.addedPoints.clear();
  EXPECT_FALSE(validationPasses(none));

  // pass a cell that has no added entry at all
  ValidationFigures plain = passingFigures();
  EXPECT_TRUE(validationPasses(plain));
}

namespace {

// A proven proof of input and output 1.20 V to 2.10 V whose low ends fail just outside
RangeProof provenRanges()
{
  RangeProof proof;
  proof.proven = true;
  proof.input = {1200, 2100};
  proof.output = {1200, 2100};
  RangeEnd inputLow{"input low", 1200, 2100, false, PairOutcome{{950, 2100}, false, "X stayed low"}, {}};
  RangeEnd inputHigh{"input high", 2100, 1200, true, std::nullopt, {}};
  RangeEnd outputLow{"output low", 1200, 2100, false, PairOutcome{{2100, 1000}, false, "X stayed low"}, {}};
  RangeEnd outputHigh{"output high", 2100, 1200, true, std::nullopt, {}};
  proof.ends = {inputLow, inputHigh, outputLow, outputHigh};
  return proof;
}

void expectPairs(const std::vector<RailPair> &pairs, const std::vector<RailPair> &expected)
{
  for (const RailPair &pair : pairs)
    std::printf("  %d mV in, %d mV out\n", pair.inputMillivolts, pair.outputMillivolts);
  ASSERT_EQ(pairs.size(), expected.size());
  for (std::size_t k = 0; k < pairs.size(); ++k) {
    EXPECT_EQ(pairs[k].inputMillivolts, expected[k].inputMillivolts) << "pair " << k;
    EXPECT_EQ(pairs[k].outputMillivolts, expected[k].outputMillivolts) << "pair " << k;
  }
}

}  // namespace

TEST(Validate, RangeCheckPairsAreTheEndsThenTheFirstFailures)
{
  std::printf("listing the range check pairs of a proof with two failing ends\n");
  expectPairs(rangeCheckPairs(provenRanges()),
              {{1200, 2100}, {2100, 1200}, {1200, 1200}, {2100, 2100}, {950, 2100}, {2100, 1000}});
}

TEST(Validate, RangeCheckPairKeptOnce)
{
  std::printf("listing a failing pair that two ends share once\n");
  RangeProof proof = provenRanges();
  proof.ends[2].firstFailing = proof.ends[0].firstFailing;
  expectPairs(rangeCheckPairs(proof), {{1200, 2100}, {2100, 1200}, {1200, 1200}, {2100, 2100}, {950, 2100}});

  std::printf("listing the ends of a range of one input level once each\n");
  proof = provenRanges();
  proof.input = {1200, 1200};
  expectPairs(rangeCheckPairs(proof), {{1200, 2100}, {1200, 1200}, {950, 2100}, {2100, 1000}});
}

TEST(Validate, UnprovenRangesHaveNoCheckPairs)
{
  std::printf("refusing to list pairs of an unproven proof\n");
  RangeProof proof = provenRanges();
  proof.proven = false;
  proof.ends.clear();
  proof.reason = "input low emptied the range";
  EXPECT_THROW(rangeCheckPairs(proof), Failure);
}

namespace {

PinCapacitance pinOf(double rise, double fall)
{
  PinCapacitance pin;
  pin.rise.capacitance = rise;
  pin.fall.capacitance = fall;
  return pin;
}

bool allPass(const std::vector<Comparison> &comparisons)
{
  for (const auto &comparison : comparisons)
    if (!comparison.passes())
      return false;
  return true;
}

}  // namespace

TEST(Validate, CapacitanceJustInsideAndJustPastFivePercent)
{
  std::printf("comparing written capacitance with the reference driver's in ngspice at 5%%\n");
  EXPECT_TRUE(allPass(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 5.2e-15 / 1.049, 6.0e-15 * 1.049)));
  EXPECT_FALSE(allPass(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 5.2e-15 / 1.051, 6.0e-15)));
  EXPECT_FALSE(allPass(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 5.2e-15, 6.0e-15 / 1.051)));
  EXPECT_FALSE(allPass(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 5.2e-15, 6.0e-15 * 1.053)));
}

// Design review of the input capacitance, finding 4: rise and fall exchanged must fail.
TEST(Validate, CapacitanceWithRiseAndFallExchangedFails)
{
  std::printf("exchanging rise and fall of a pin, both ways round\n");
  EXPECT_TRUE(allPass(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 5.2e-15, 6.0e-15)));
  EXPECT_FALSE(allPass(capacitanceComparisons("A", pinOf(6.0e-15, 5.2e-15), 5.2e-15, 6.0e-15)));
  EXPECT_FALSE(allPass(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 6.0e-15, 5.2e-15)));

  std::printf("refusing a reference that is not a number\n");
  EXPECT_THROW(capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), std::nan(""), 6.0e-15), Failure);
}

TEST(Validate, VerdictNeedsTheCapacitance)
{
  std::printf("failing a verdict with no capacitance figure or one past its bound\n");
  ValidationFigures figures = passingFigures();
  figures.capacitance.clear();
  EXPECT_FALSE(validationPasses(figures));
  figures.capacitance = capacitanceComparisons("A", pinOf(5.2e-15, 6.0e-15), 5.2e-15, 6.0e-15 * 1.06);
  EXPECT_FALSE(validationPasses(figures));
}
