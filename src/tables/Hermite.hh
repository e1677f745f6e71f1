// Cubic Hermite interpolation on uniform grids

#pragma once

#include <array>
#include <string>
#include <vector>

namespace otpole {

// One uniform axis of a table: count points from start, step apart.
struct UniformAxis
{
  std::string name;
  double start = 0.0;
  double step = 0.0;
  int count = 0;

  double stop() const { return start + step * (count - 1); }
  double at(int i) const { return start + step * i; }
  // Throws Failure unless the axis has at least four points and a positive step.
  void check() const;
};

// Weights of the four nodes base..base+3 that give the value and the slope at one point.
// Node slopes are central differences inside and second-order one-sided differences at
// the ends, so the curve has a continuous first derivative and reproduces any quadratic.
struct HermiteWeights
{
  int base = 0;
  std::array<double, 4> value{};
  std::array<double, 4> slope{};
};

// Throws Failure when x lies outside the axis.
HermiteWeights hermiteWeights(const UniformAxis &axis, double x);

// Several quantities on a 1-D uniform grid.
class HermiteCurve
{
public:
  HermiteCurve() = default;
  // values[i * quantityCount + q] is quantity q at axis point i.
  HermiteCurve(UniformAxis axis, int quantityCount, std::vector<double> values);

  const UniformAxis &axis() const { return axis_; }
  int quantityCount() const { return quantityCount_; }
  const std::vector<double> &values() const { return values_; }
  double node(int i, int quantity) const { return values_[std::size_t(i) * quantityCount_ + quantity]; }

  // value and slope of one quantity at x; throws Failure outside the axis
  double evaluate(double x, int quantity, double *slope = nullptr) const;

private:
  UniformAxis axis_;
  int quantityCount_ = 0;
  std::vector<double> values_;
};

// Several quantities on a 3-D tensor grid, read by tensor-product cubic Hermite interpolation.
class HermiteGrid3
{
public:
  HermiteGrid3() = default;
  // values[((i * n1 + j) * n2 + k) * quantityCount + q] is quantity q at node (i, j, k).
  HermiteGrid3(std::array<UniformAxis, 3> axes, int quantityCount, std::vector<double> values);

  const std::array<UniformAxis, 3> &axes() const { return axes_; }
  int quantityCount() const { return quantityCount_; }
  const std::vector<double> &values() const { return values_; }
  double node(int i, int j, int k, int quantity) const;

  // Writes quantityCount values and, when gradients is not null, quantityCount gradients.
  // Throws Failure when the point lies outside the grid.
  void evaluate(const std::array<double, 3> &point, double *values, std::array<double, 3> *gradients) const;

private:
  std::array<UniformAxis, 3> axes_;
  int quantityCount_ = 0;
  std::vector<double> values_;
};

}  // namespace otpole
