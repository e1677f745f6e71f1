// Kit median per cell

#pragma once

#include "report/ReferenceTable.hh"

#include <optional>
#include <string>
#include <vector>

namespace otpole {

// A cell whose median is over this is left out of the library. No class of arcs has a wider bound.
constexpr double kitMedianBoundPct = 10.0;

// The pooled median must equal signoff's figure within this many percentage points.
constexpr double signoffTolerancePct = 0.01;

// The median, with the mean of the two middle values for an even count. signoff's figure of the
// recorded run matches this definition (see tests/unit/report). Throws Failure on no values.
double median(std::vector<double> values);

struct CellMedian
{
  std::string cell;
  std::size_t entries = 0;
  double medianPct = 0.0;  // of |own - kit| / kit over the delay and transition entries
  std::optional<double> delayMedianPct;
  std::optional<double> transitionMedianPct;
  ReferenceRow worstRow;  // the entry furthest from the kit
  bool kept = true;       // at or under the bound
};

struct CornerMedians
{
  std::size_t entries = 0;
  double pooledPct = 0.0;
  std::vector<CellMedian> cells;  // in the order of their first row
  std::size_t worst = 0;          // index of the cell with the highest median; the first on a tie

  const CellMedian &worstCell() const { return cells.at(worst); }
};

// Throws Failure on no rows or a row of another table than delay and transition.
CornerMedians kitMedians(const std::vector<ReferenceRow> &rows, double boundPct = kitMedianBoundPct);

// The project's pooled median beside signoff's figure
struct PooledCheck
{
  double ownPct = 0.0;
  double signoffPct = 0.0;
  double tolerancePct = signoffTolerancePct;

  double difference() const;
  bool agrees() const;
};

}  // namespace otpole
