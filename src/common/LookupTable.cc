// Two-axis lookup table

#include "common/LookupTable.hh"

#include "common/Failure.hh"

#include <algorithm>

namespace otpole {

namespace {

std::size_t lowerIndex(const std::vector<double> &index, double x)
{
  if (x < index.front() || x > index.back())
    throw Failure("lookup table: point outside the index range");
  auto upper = std::upper_bound(index.begin(), index.end(), x);
  std::size_t i = upper == index.begin() ? 0 : std::size_t(upper - index.begin()) - 1;
  return std::min(i, index.size() - 2);
}

}  // namespace

void LookupTable::check() const
{
  if (index1.size() < 2 || index2.size() < 2)
    throw Failure("lookup table: an index has fewer than two points");
  for (std::size_t i = 1; i < index1.size(); ++i)
    if (!(index1[i] > index1[i - 1]))
      throw Failure("lookup table: index_1 does not increase");
  for (std::size_t j = 1; j < index2.size(); ++j)
    if (!(index2[j] > index2[j - 1]))
      throw Failure("lookup table: index_2 does not increase");
  if (values.size() != index1.size())
    throw Failure("lookup table: row count differs from index_1");
  for (const auto &row : values)
    if (row.size() != index2.size())
      throw Failure("lookup table: column count differs from index_2");
}

double LookupTable::interpolate(double x1, double x2) const
{
  check();

  // find the cell of the grid
  std::size_t i = lowerIndex(index1, x1);
  std::size_t j = lowerIndex(index2, x2);
  double u = (x1 - index1[i]) / (index1[i + 1] - index1[i]);
  double v = (x2 - index2[j]) / (index2[j + 1] - index2[j]);

  // blend the four corners
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
      + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
}

double interpolateLine(const std::vector<double> &index, const std::vector<double> &values, double x)
{
  // check the line
  if (index.size() < 2)
    throw Failure("lookup line: fewer than two points");
  if (values.size() != index.size())
    throw Failure("lookup line: value count differs from the index");
  for (std::size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw Failure("lookup line: the index does not increase");

  // blend the two neighbours
  std::size_t i = lowerIndex(index, x);
  double u = (x - index[i]) / (index[i + 1] - index[i]);
  return (1 - u) * values[i] + u * values[i + 1];
}

}  // namespace otpole
