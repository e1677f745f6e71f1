// Two-axis lookup table

#pragma once

#include <vector>

namespace otpole {

// A Liberty-style table: values[i][j] at (index1[i], index2[j]), read by bilinear interpolation.
struct LookupTable
{
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<std::vector<double>> values;

  // Throws Failure on a malformed table or a point outside the index range.
  double interpolate(double x1, double x2) const;
  void check() const;
};

// Linear interpolation of values over one increasing index, as Liberty reads a one-axis table.
// Throws Failure on fewer than two points, sizes that differ, an index that does not increase or a
// point outside the index range.
double interpolateLine(const std::vector<double> &index, const std::vector<double> &values, double x);

}  // namespace otpole
