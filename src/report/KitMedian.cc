// Kit median per cell

#include "report/KitMedian.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <map>

namespace otpole {

double median(std::vector<double> values)
{
  if (values.empty())
    throw Failure("the median of no values");
  std::sort(values.begin(), values.end());
  std::size_t middle = values.size() / 2;
  if (values.size() % 2 == 1)
    return values[middle];
  return 0.5 * (values[middle - 1] + values[middle]);
}

CornerMedians kitMedians(const std::vector<ReferenceRow> &rows, double boundPct)
{
  if (rows.empty())
    throw Failure("no delay or transition entries to take a median of");

  // gather the errors of each cell
  struct Errors
  {
    std::vector<double> all, delay, transition;
    const ReferenceRow *worst = nullptr;
  };
  std::vector<std::string> order;
  std::map<std::string, Errors> byCell;
  std::vector<double> pooled;
  for (const auto &row : rows) {
    if (row.kind() == TableKind::Other)
      throw Failure("line " + std::to_string(row.line) + ": table " + row.table + " is neither delay nor transition");
    double error = row.absoluteErrorPct();
    if (!byCell.count(row.cell))
      order.push_back(row.cell);
    Errors &errors = byCell[row.cell];
    errors.all.push_back(error);
    (row.kind() == TableKind::Delay ? errors.delay : errors.transition).push_back(error);
    if (!errors.worst || error > errors.worst->absoluteErrorPct())
      errors.worst = &row;
    pooled.push_back(error);
  }

  // take each cell's median and judge it
  CornerMedians medians;
  medians.entries = pooled.size();
  medians.pooledPct = median(pooled);
  for (const auto &cell : order) {
    const Errors &errors = byCell[cell];
    CellMedian figure;
    figure.cell = cell;
    figure.entries = errors.all.size();
    figure.medianPct = median(errors.all);
    if (!errors.delay.empty())
      figure.delayMedianPct = median(errors.delay);
    if (!errors.transition.empty())
      figure.transitionMedianPct = median(errors.transition);
    figure.worstRow = *errors.worst;
    figure.kept = figure.medianPct <= boundPct;
    medians.cells.push_back(figure);
  }

  // name the worst cell
  for (std::size_t k = 1; k < medians.cells.size(); ++k)
    if (medians.cells[k].medianPct > medians.cells[medians.worst].medianPct)
      medians.worst = k;
  return medians;
}

double PooledCheck::difference() const
{
  return ownPct - signoffPct;
}

bool PooledCheck::agrees() const
{
  return std::isfinite(signoffPct) && std::fabs(difference()) <= tolerancePct;
}

}  // namespace otpole
