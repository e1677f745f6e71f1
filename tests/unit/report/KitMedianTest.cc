// Kit median tests

#include "CaseFiles.hh"
#include "report/KitMedian.hh"

#include <algorithm>
#include <cmath>

using namespace otpole;
using namespace otpole::testing;

namespace {

std::vector<ReferenceRow> cellRows(const std::string &cell, const std::vector<double> &errors)
{
  const char *tables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  std::vector<ReferenceRow> rows;
  for (std::size_t k = 0; k < errors.size(); ++k)
    rows.push_back(row(cell, k % 2 ? "SLEEP-X" : "A-X", tables[k % 4], errors[k]));
  return rows;
}

const CellMedian &find(const CornerMedians &medians, const std::string &cell)
{
  auto found = std::find_if(medians.cells.begin(), medians.cells.end(),
                            [&](const CellMedian &figure) { return figure.cell == cell; });
  EXPECT_NE(found, medians.cells.end()) << cell;
  return *found;
}

}  // namespace

TEST(KitMedian, OddAndEvenCounts)
{
  std::printf("taking medians of 1, 3 and 4 values, and of none\n");
  EXPECT_DOUBLE_EQ(median({7.0}), 7.0);
  EXPECT_DOUBLE_EQ(median({9.0, 1.0, 4.0}), 4.0);
  EXPECT_DOUBLE_EQ(median({10.0, 1.0, 3.0, 2.0}), 2.5);
  failureOf([] { median({}); });
}

TEST(KitMedian, EvenCountMatchesSignoffsFigure)
{
  // signoff's recorded figure is the mean of the two middle values, not the lower or upper one
  std::printf("comparing three even-count definitions with signoff's figure on the recorded case\n");
  ReferenceTable table = readReferenceTable(casePath("reference.tt_025C_1v80.csv"));
  std::vector<double> errors;
  for (const auto &entry : table.rows)
    errors.push_back(entry.absoluteErrorPct());
  std::sort(errors.begin(), errors.end());
  ASSERT_EQ(errors.size() % 2, 0u);
  double lower = errors[errors.size() / 2 - 1], upper = errors[errors.size() / 2];
  double signoff = 8.922450506095533;
  double mean = median(errors);
  std::printf("  lower middle %.6f, upper middle %.6f, their mean %.6f, signoff %.6f\n", lower, upper, mean, signoff);
  EXPECT_LT(std::fabs(mean - signoff), 0.001);
  EXPECT_GT(std::fabs(lower - signoff), 0.004);
  EXPECT_GT(std::fabs(upper - signoff), 0.004);
}

TEST(KitMedian, CellJustOverTheBoundIsLeftOut)
{
  std::printf("judging a cell at 10.01%% and one at 9.99%%\n");
  auto over = kitMedians(cellRows("over", {9.0, 10.01, 12.0}));
  ASSERT_EQ(over.cells.size(), 1u);
  EXPECT_NEAR(over.cells[0].medianPct, 10.01, 1e-9);
  EXPECT_FALSE(over.cells[0].kept);
  auto under = kitMedians(cellRows("under", {9.0, 9.99, 12.0}));
  EXPECT_NEAR(under.cells[0].medianPct, 9.99, 1e-9);
  EXPECT_TRUE(under.cells[0].kept);

  // write the entry at the bound as 110 ps against 100 ps, since 200 ps times 1.1 rounds above 220 ps
  std::printf("judging a cell at exactly 10%%\n");
  std::vector<ReferenceRow> rows = cellRows("at", {9.0, 10.0, 12.0});
  rows[1].kitPs = 100.0;
  rows[1].ownPs = 110.0;
  auto at = kitMedians(rows);
  EXPECT_EQ(at.cells[0].medianPct, 10.0);
  EXPECT_TRUE(at.cells[0].kept);
}

TEST(KitMedian, SignOfTheErrorDoesNotCount)
{
  std::printf("judging a cell whose errors are all negative\n");
  auto medians = kitMedians(cellRows("fast", {-11.0, -12.0, -13.0}));
  EXPECT_NEAR(medians.cells[0].medianPct, 12.0, 1e-9);
  EXPECT_FALSE(medians.cells[0].kept);
  EXPECT_NEAR(medians.cells[0].worstRow.signedErrorPct(), -13.0, 1e-9);
}

TEST(KitMedian, UnequalCellsInBothOrders)
{
  for (bool lowFirst : {true, false}) {
    std::printf("judging a cell at 4%% and one at 12%%, the %s one first\n", lowFirst ? "low" : "high");
    auto low = cellRows("low", {2.0, 4.0, 6.0, 3.0, 5.0});
    auto high = cellRows("high", {11.0, 12.0, 13.0, 30.0, 1.0});
    std::vector<ReferenceRow> rows;
    // interleave the rows, so that each cell's median must come from its own rows
    for (std::size_t k = 0; k < low.size(); ++k) {
      rows.push_back(lowFirst ? low[k] : high[k]);
      rows.push_back(lowFirst ? high[k] : low[k]);
    }
    auto medians = kitMedians(rows);
    ASSERT_EQ(medians.cells.size(), 2u);
    EXPECT_EQ(medians.cells[0].cell, lowFirst ? "low" : "high");
    EXPECT_NEAR(find(medians, "low").medianPct, 4.0, 1e-9);
    EXPECT_NEAR(find(medians, "high").medianPct, 12.0, 1e-9);
    EXPECT_EQ(find(medians, "low").entries, 5u);
    EXPECT_TRUE(find(medians, "low").kept);
    EXPECT_FALSE(find(medians, "high").kept);
    EXPECT_EQ(medians.worstCell().cell, "high");
    EXPECT_NEAR(find(medians, "high").worstRow.signedErrorPct(), 30.0, 1e-9);
    EXPECT_NEAR(medians.pooledPct, 5.5, 1e-9);
    EXPECT_EQ(medians.entries, 10u);
  }
}

TEST(KitMedian, DelayAndTransitionMedians)
{
  std::printf("splitting a cell's median into delay and transition tables\n");
  std::vector<ReferenceRow> rows = {row("c", "A-X", "cell_rise", 1.0), row("c", "A-X", "cell_fall", 3.0),
                                    row("c", "A-X", "rise_transition", 20.0), row("c", "A-X", "fall_transition", 30.0)};
  auto medians = kitMedians(rows);
  EXPECT_NEAR(*medians.cells[0].delayMedianPct, 2.0, 1e-9);
  EXPECT_NEAR(*medians.cells[0].transitionMedianPct, 25.0, 1e-9);
  EXPECT_NEAR(medians.cells[0].medianPct, 11.5, 1e-9);
  failureOf([] { kitMedians({}); });
  failureOf([] { kitMedians({row("c", "A-X", "rise_constraint", 1.0)}); });
}

TEST(KitMedian, PooledMedianAgainstSignoff)
{
  std::printf("comparing a pooled median with figures 0.0099 and 0.0101 points away\n");
  EXPECT_TRUE((PooledCheck{8.9224, 8.9224 + 0.0099}).agrees());
  EXPECT_TRUE((PooledCheck{8.9224, 8.9224 - 0.0099}).agrees());
  EXPECT_FALSE((PooledCheck{8.9224, 8.9224 + 0.0101}).agrees());
  EXPECT_FALSE((PooledCheck{8.9224, 8.9224 - 0.0101}).agrees());
  EXPECT_FALSE((PooledCheck{8.9224, std::nan("")}).agrees());
}
