// Cubic Hermite interpolation tests

#include "common/Failure.hh"
#include "tables/Hermite.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

using namespace otpole;

namespace {

// A function of degree two in each variable, which the interpolant reproduces exactly.
double triQuadratic(double x, double y, double z)
{
  return (1 + 0.5 * x - 0.3 * x * x) * (2 - 0.7 * y + 0.2 * y * y) * (0.5 + z + 0.4 * z * z) + 0.25 * x * y * z
      + 0.1 * x * x * z;
}

std::array<double, 3> triQuadraticGradient(double x, double y, double z)
{
  double fx = 1 + 0.5 * x - 0.3 * x * x, gx = 0.5 - 0.6 * x;
  double fy = 2 - 0.7 * y + 0.2 * y * y, gy = -0.7 + 0.4 * y;
  double fz = 0.5 + z + 0.4 * z * z, gz = 1 + 0.8 * z;
  return {gx * fy * fz + 0.25 * y * z + 0.2 * x * z, fx * gy * fz + 0.25 * x * z, fx * fy * gz + 0.25 * x * y + 0.1 * x * x};
}

// Uneven axes: different starts, steps and counts, the last at the minimum of four points.
HermiteGrid3 quadraticGrid()
{
  std::array<UniformAxis, 3> axes = {UniformAxis{"x", -0.4, 0.3, 6}, UniformAxis{"y", 0.0, 0.25, 5},
                                     UniformAxis{"z", 1.0, 0.5, 4}};
  std::vector<double> values;
  for (int i = 0; i < axes[0].count; ++i)
    for (int j = 0; j < axes[1].count; ++j)
      for (int k = 0; k < axes[2].count; ++k) {
        double x = axes[0].at(i), y = axes[1].at(j), z = axes[2].at(k);
        values.push_back(triQuadratic(x, y, z));
        values.push_back(-3.0 * triQuadratic(y, z, x));
      }
  return HermiteGrid3(axes, 2, values);
}

void expectReproduced(const HermiteGrid3 &grid, double x, double y, double z)
{
  double values[2];
  std::array<double, 3> gradients[2];
  grid.evaluate({x, y, z}, values, gradients);
  EXPECT_NEAR(values[0], triQuadratic(x, y, z), 1e-12 * (1 + std::fabs(values[0])));
  EXPECT_NEAR(values[1], -3.0 * triQuadratic(y, z, x), 1e-12 * (1 + std::fabs(values[1])));
  auto exact = triQuadraticGradient(x, y, z);
  for (int a = 0; a < 3; ++a)
    EXPECT_NEAR(gradients[0][a], exact[a], 1e-10 * (1 + std::fabs(exact[a])));
}

}  // namespace

TEST(Hermite, CornersAllDiffer)
{
  HermiteGrid3 grid = quadraticGrid();
  std::printf("checking that the eight corners of the synthetic table differ\n");
  std::vector<double> corners;
  for (int i : {0, 5})
    for (int j : {0, 4})
      for (int k : {0, 3})
        corners.push_back(grid.node(i, j, k, 0));
  for (std::size_t a = 0; a < corners.size(); ++a)
    for (std::size_t b = a + 1; b < corners.size(); ++b)
      EXPECT_NE(corners[a], corners[b]);
}

TEST(Hermite, ReproducesTriQuadraticOffGrid)
{
  HermiteGrid3 grid = quadraticGrid();

  // read inside a middle cell, off the grid in all axes
  std::printf("reading a tri-quadratic off the grid in all three axes\n");
  expectReproduced(grid, 0.37, 0.61, 1.73);

  // read in the first interval of every axis
  std::printf("reading the first interval of every axis\n");
  expectReproduced(grid, -0.33, 0.07, 1.11);

  // read in the last interval of every axis
  std::printf("reading the last interval of every axis\n");
  expectReproduced(grid, 1.03, 0.93, 2.41);

  // read the far corner exactly
  expectReproduced(grid, 1.1, 1.0, 2.5);
}

TEST(Hermite, GradientMatchesFiniteDifference)
{
  // take a function that the interpolant does not reproduce
  std::array<UniformAxis, 3> axes = {UniformAxis{"x", 0.0, 0.2, 7}, UniformAxis{"y", -1.0, 0.3, 6},
                                     UniformAxis{"z", 0.5, 0.25, 5}};
  std::vector<double> values;
  for (int i = 0; i < 7; ++i)
    for (int j = 0; j < 6; ++j)
      for (int k = 0; k < 5; ++k)
        values.push_back(std::exp(axes[0].at(i)) * std::sin(axes[1].at(j) + 2 * axes[2].at(k)));
  HermiteGrid3 grid(axes, 1, values);

  // compare the analytic gradient with central differences of the interpolant
  std::printf("checking gradients by finite difference at three points\n");
  for (auto point : {std::array<double, 3>{0.31, -0.47, 0.83}, std::array<double, 3>{1.17, 0.43, 1.43},
                     std::array<double, 3>{0.05, -0.95, 0.52}}) {
    double value;
    std::array<double, 3> gradient;
    grid.evaluate(point, &value, &gradient);
    for (int a = 0; a < 3; ++a) {
      double h = 1e-6;
      auto up = point, down = point;
      up[a] += h;
      down[a] -= h;
      double vu, vd;
      grid.evaluate(up, &vu, nullptr);
      grid.evaluate(down, &vd, nullptr);
      EXPECT_NEAR(gradient[a], (vu - vd) / (2 * h), 1e-6 * (1 + std::fabs(gradient[a])));
    }
  }
}

TEST(Hermite, SlopeIsContinuousAcrossNodes)
{
  UniformAxis axis{"v", 0.0, 0.1, 8};
  std::vector<double> values;
  for (int i = 0; i < 8; ++i)
    values.push_back(std::exp(3 * axis.at(i)));
  HermiteCurve curve(axis, 1, values);

  // compare the slopes just either side of each inner node
  std::printf("checking that the slope has no jump at the inner nodes\n");
  for (int i = 1; i < 7; ++i) {
    double left, right;
    curve.evaluate(axis.at(i) - 1e-9, 0, &left);
    curve.evaluate(axis.at(i) + 1e-9, 0, &right);
    EXPECT_NEAR(left, right, 1e-6 * std::fabs(left));
  }
}

TEST(Hermite, CurveReproducesQuadraticToTheEnds)
{
  UniformAxis axis{"v", -0.4, 0.05, 9};
  std::vector<double> values;
  for (int i = 0; i < 9; ++i) {
    double v = axis.at(i);
    values.push_back(2 - v + 3 * v * v);
    values.push_back(-v * v);
  }
  HermiteCurve curve(axis, 2, values);
  std::printf("reading a quadratic in the first, a middle and the last interval\n");
  for (double v : {-0.38, -0.17, -0.011}) {
    double slope;
    EXPECT_NEAR(curve.evaluate(v, 0, &slope), 2 - v + 3 * v * v, 1e-13);
    EXPECT_NEAR(slope, -1 + 6 * v, 1e-11);
    EXPECT_NEAR(curve.evaluate(v, 1), -v * v, 1e-13);
  }
}

TEST(Hermite, PointOutsideTheGridFails)
{
  HermiteGrid3 grid = quadraticGrid();
  double values[2];
  std::printf("reading just inside and just past each end of each axis\n");
  EXPECT_NO_THROW(grid.evaluate({-0.4, 0.0, 1.0}, values, nullptr));
  EXPECT_NO_THROW(grid.evaluate({1.1, 1.0, 2.5}, values, nullptr));
  EXPECT_THROW(grid.evaluate({-0.4 - 1e-6, 0.5, 1.5}, values, nullptr), Failure);
  EXPECT_THROW(grid.evaluate({1.1 + 1e-6, 0.5, 1.5}, values, nullptr), Failure);
  EXPECT_THROW(grid.evaluate({0.5, -1e-6, 1.5}, values, nullptr), Failure);
  EXPECT_THROW(grid.evaluate({0.5, 1.0 + 1e-6, 1.5}, values, nullptr), Failure);
  EXPECT_THROW(grid.evaluate({0.5, 0.5, 1.0 - 1e-6}, values, nullptr), Failure);
  EXPECT_THROW(grid.evaluate({0.5, 0.5, 2.5 + 1e-6}, values, nullptr), Failure);
  EXPECT_THROW(grid.evaluate({std::nan(""), 0.5, 1.5}, values, nullptr), Failure);
}

TEST(Hermite, MalformedGridFails)
{
  std::printf("building grids with too few points or values\n");
  EXPECT_NO_THROW(HermiteCurve(UniformAxis{"v", 0, 1, 4}, 1, std::vector<double>(4, 1.0)));
  EXPECT_THROW(HermiteCurve(UniformAxis{"v", 0, 1, 3}, 1, std::vector<double>(3, 1.0)), Failure);
  EXPECT_THROW(HermiteCurve(UniformAxis{"v", 0, 0, 4}, 1, std::vector<double>(4, 1.0)), Failure);
  EXPECT_THROW(HermiteCurve(UniformAxis{"v", 0, 1, 4}, 1, std::vector<double>(5, 1.0)), Failure);
  std::array<UniformAxis, 3> axes = {UniformAxis{"x", 0, 1, 4}, UniformAxis{"y", 0, 1, 4}, UniformAxis{"z", 0, 1, 4}};
  EXPECT_THROW(HermiteGrid3(axes, 2, std::vector<double>(127, 0.0)), Failure);
}
