// Cubic Hermite interpolation on uniform grids

#include "tables/Hermite.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace otpole {

namespace {

// Add one node's share of a scaled node slope (slope times step) to the weights.
void addSlopeTerms(const UniformAxis &axis, int node, double valueFactor, double slopeFactor, HermiteWeights &weights)
{
  auto add = [&](int index, double coefficient) {
    weights.value[index - weights.base] += valueFactor * coefficient;
    weights.slope[index - weights.base] += slopeFactor * coefficient;
  };
  int last = axis.count - 1;
  if (node == 0) {
    add(0, -1.5);
    add(1, 2.0);
    add(2, -0.5);
  } else if (node == last) {
    add(last, 1.5);
    add(last - 1, -2.0);
    add(last - 2, 0.5);
  } else {
    add(node + 1, 0.5);
    add(node - 1, -0.5);
  }
}

std::string describe(const UniformAxis &axis)
{
  char text[160];
  std::snprintf(text, sizeof text, "%s from %.6g to %.6g", axis.name.c_str(), axis.start, axis.stop());
  return text;
}

}  // namespace

void UniformAxis::check() const
{
  if (count < 4)
    throw Failure("table axis " + name + " has fewer than four points");
  if (!(step > 0.0) || !std::isfinite(start) || !std::isfinite(step))
    throw Failure("table axis " + name + " has no positive step");
}

HermiteWeights hermiteWeights(const UniformAxis &axis, double x)
{
  // reject a point outside the axis
  double tolerance = 1e-9 * axis.step;
  if (!(x >= axis.start - tolerance && x <= axis.stop() + tolerance)) {
    char text[200];
    std::snprintf(text, sizeof text, "%.9g is outside the table axis ", x);
    throw Failure(text + describe(axis));
  }

  // find the interval and the local coordinate
  double position = (x - axis.start) / axis.step;
  int interval = std::clamp(int(std::floor(position)), 0, axis.count - 2);
  double t = position - interval;

  // evaluate the cubic Hermite basis and its derivative
  double t2 = t * t;
  double t3 = t2 * t;
  double h00 = 2 * t3 - 3 * t2 + 1;
  double h10 = t3 - 2 * t2 + t;
  double h01 = -2 * t3 + 3 * t2;
  double h11 = t3 - t2;
  double d00 = (6 * t2 - 6 * t) / axis.step;
  double d10 = (3 * t2 - 4 * t + 1) / axis.step;
  double d01 = (-6 * t2 + 6 * t) / axis.step;
  double d11 = (3 * t2 - 2 * t) / axis.step;

  // gather the node values and the finite-difference slopes onto four nodes
  HermiteWeights weights;
  weights.base = std::clamp(interval - 1, 0, axis.count - 4);
  weights.value[interval - weights.base] += h00;
  weights.slope[interval - weights.base] += d00;
  weights.value[interval + 1 - weights.base] += h01;
  weights.slope[interval + 1 - weights.base] += d01;
  addSlopeTerms(axis, interval, h10, d10, weights);
  addSlopeTerms(axis, interval + 1, h11, d11, weights);
  return weights;
}

HermiteCurve::HermiteCurve(UniformAxis axis, int quantityCount, std::vector<double> values)
    : axis_(std::move(axis)), quantityCount_(quantityCount), values_(std::move(values))
{
  axis_.check();
  if (quantityCount_ < 1 || values_.size() != std::size_t(axis_.count) * quantityCount_)
    throw Failure("curve on axis " + axis_.name + " has the wrong number of values");
}

double HermiteCurve::evaluate(double x, int quantity, double *slope) const
{
  HermiteWeights weights = hermiteWeights(axis_, x);
  double value = 0.0;
  double derivative = 0.0;
  for (int a = 0; a < 4; ++a) {
    double node = values_[std::size_t(weights.base + a) * quantityCount_ + quantity];
    value += weights.value[a] * node;
    derivative += weights.slope[a] * node;
  }
  if (slope)
    *slope = derivative;
  return value;
}

HermiteGrid3::HermiteGrid3(std::array<UniformAxis, 3> axes, int quantityCount, std::vector<double> values)
    : axes_(std::move(axes)), quantityCount_(quantityCount), values_(std::move(values))
{
  for (const auto &axis : axes_)
    axis.check();
  std::size_t expected = std::size_t(axes_[0].count) * axes_[1].count * axes_[2].count * quantityCount_;
  if (quantityCount_ < 1 || values_.size() != expected)
    throw Failure("3-D table has the wrong number of values");
}

double HermiteGrid3::node(int i, int j, int k, int quantity) const
{
  std::size_t index = (std::size_t(i) * axes_[1].count + j) * axes_[2].count + k;
  return values_[index * quantityCount_ + quantity];
}

void HermiteGrid3::evaluate(const std::array<double, 3> &point, double *values, std::array<double, 3> *gradients) const
{
  // find the weights along each axis
  HermiteWeights w0 = hermiteWeights(axes_[0], point[0]);
  HermiteWeights w1 = hermiteWeights(axes_[1], point[1]);
  HermiteWeights w2 = hermiteWeights(axes_[2], point[2]);

  for (int q = 0; q < quantityCount_; ++q) {
    values[q] = 0.0;
    if (gradients)
      gradients[q] = {0.0, 0.0, 0.0};
  }

  // sum the 64 nodes of the tensor-product stencil
  std::size_t n1 = axes_[1].count;
  std::size_t n2 = axes_[2].count;
  for (int a = 0; a < 4; ++a) {
    for (int b = 0; b < 4; ++b) {
      double vv = w0.value[a] * w1.value[b];
      double sv = w0.slope[a] * w1.value[b];
      double vs = w0.value[a] * w1.slope[b];
      std::size_t row = ((std::size_t(w0.base + a) * n1) + (w1.base + b)) * n2 + w2.base;
      for (int c = 0; c < 4; ++c) {
        const double *node = &values_[(row + c) * quantityCount_];
        double weight = vv * w2.value[c];
        for (int q = 0; q < quantityCount_; ++q)
          values[q] += weight * node[q];
        if (gradients) {
          double g0 = sv * w2.value[c];
          double g1 = vs * w2.value[c];
          double g2 = vv * w2.slope[c];
          for (int q = 0; q < quantityCount_; ++q) {
            gradients[q][0] += g0 * node[q];
            gradients[q][1] += g1 * node[q];
            gradients[q][2] += g2 * node[q];
          }
        }
      }
    }
  }
}

}  // namespace otpole
