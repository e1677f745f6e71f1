// Device table tests: polarity, fold, range and junctions

#include "SyntheticTables.hh"

#include "common/Failure.hh"
#include "tables/DeviceTables.hh"

#include <gtest/gtest.h>

#include <cstdio>

using namespace otpole;

namespace {

const char *const nmos = "sky130_fd_pr__nfet_01v8";
const char *const pmos = "sky130_fd_pr__pfet_01v8_hvt";

void expectBias(const IntrinsicTable &table, double vgb, double vdb, double vsb)
{
  // compare every value with the exact function
  MosfetEval eval;
  table.evaluate(vgb, vdb, vsb, eval);
  auto want = synthetic::expected(table.isPmos(), vgb, vdb, vsb);
  auto got = synthetic::values(eval);
  for (int q = 0; q < IntrinsicQuantityCount; ++q)
    EXPECT_NEAR(got[q], want[q], 1e-11 * (1 + std::fabs(want[q]))) << intrinsicQuantityName(q);

  // compare every gradient with central differences of the exact function
  auto gradients = synthetic::gradients(eval);
  double h = 1e-6;
  for (int a = 0; a < 3; ++a) {
    std::array<double, 3> up = {vgb, vdb, vsb}, down = {vgb, vdb, vsb};
    up[a] += h;
    down[a] -= h;
    auto above = synthetic::expected(table.isPmos(), up[0], up[1], up[2]);
    auto below = synthetic::expected(table.isPmos(), down[0], down[1], down[2]);
    for (int q = 0; q < IntrinsicQuantityCount; ++q)
      EXPECT_NEAR(gradients[q][a], (above[q] - below[q]) / (2 * h), 1e-6 * (1 + std::fabs(gradients[q][a])))
          << intrinsicQuantityName(q) << " along axis " << a;
  }
}

}  // namespace

TEST(DeviceTables, NmosForwardAndReverse)
{
  IntrinsicTable table = synthetic::table(nmos, 0.42);
  std::printf("reading an NMOS table in forward and reverse operation\n");
  expectBias(table, 1.23, 1.71, 0.37);
  expectBias(table, 1.23, 0.37, 1.71);
  expectBias(table, -0.31, 2.41, -0.29);
  expectBias(table, 2.47, -0.38, 2.44);
}

TEST(DeviceTables, FoldIsContinuousAtZeroVds)
{
  IntrinsicTable table = synthetic::table(nmos, 0.42);
  std::printf("reading either side of vds = 0\n");
  MosfetEval forward, reverse;
  table.evaluate(0.9, 0.6 + 1e-9, 0.6, forward);
  table.evaluate(0.9, 0.6 - 1e-9, 0.6, reverse);
  auto a = synthetic::values(forward), b = synthetic::values(reverse);
  // The synthetic table is not a symmetric device, so only the charges of the gate and bulk must meet.
  EXPECT_NEAR(a[GateCharge], b[GateCharge], 1e-6);
  EXPECT_NEAR(a[BulkCharge], b[BulkCharge], 1e-6);
  EXPECT_NEAR(a[BulkCurrent], b[BulkCurrent], 1e-6);
}

TEST(DeviceTables, PmosMirrorsSignsAndKeepsGradients)
{
  IntrinsicTable table = synthetic::table(pmos, 1.0);
  ASSERT_TRUE(table.isPmos());

  // check a bias point by hand: real currents and charges are the negated stored values
  std::printf("reading a PMOS table at vgb = -1.2, vdb = -1.5, vsb = -0.1\n");
  MosfetEval eval;
  table.evaluate(-1.2, -1.5, -0.1, eval);
  double drain = synthetic::stored(DrainCurrent, 1.2, 1.4, 0.1);
  double gate = synthetic::stored(GateCharge, 1.2, 1.4, 0.1);
  ASSERT_GT(drain, 0.0);
  ASSERT_GT(gate, 0.0);
  EXPECT_NEAR(eval.drainCurrent, -drain, 1e-12);
  EXPECT_NEAR(eval.gateCharge, -gate, 1e-12);

  // check that a gradient in real voltage is the stored gradient, sign kept
  double h = 1e-6;
  double stored = (synthetic::stored(DrainCurrent, 1.2, 1.4 + h, 0.1) - synthetic::stored(DrainCurrent, 1.2, 1.4 - h, 0.1))
      / (2 * h);
  EXPECT_NEAR(eval.drainCurrentGrad[1], stored, 1e-6 * std::fabs(stored));

  // check values and gradients everywhere against the exact function
  std::printf("reading a PMOS table in forward and reverse operation\n");
  expectBias(table, -1.2, -1.5, -0.1);
  expectBias(table, -0.2, 0.31, -2.2);
  expectBias(table, 0.35, -2.45, 0.38);
}

TEST(DeviceTables, OutOfRangeFails)
{
  IntrinsicTable n = synthetic::table(nmos, 0.42);
  IntrinsicTable p = synthetic::table(pmos, 1.0);
  MosfetEval eval;

  // read just inside and just past each end for the NMOS
  std::printf("reading just inside and just past the swept range\n");
  EXPECT_NO_THROW(n.evaluate(2.5, -0.4, 2.5, eval));
  EXPECT_THROW(n.evaluate(2.5 + 1e-6, 1.0, 1.0, eval), Failure);
  EXPECT_THROW(n.evaluate(1.0, -0.4 - 1e-6, 1.0, eval), Failure);
  EXPECT_THROW(n.evaluate(1.0, 1.0, 2.5 + 1e-6, eval), Failure);

  // read the mirrored range for the PMOS
  EXPECT_NO_THROW(p.evaluate(-2.5, 0.4, -2.5, eval));
  EXPECT_THROW(p.evaluate(-2.5 - 1e-6, -1.0, -1.0, eval), Failure);
  EXPECT_THROW(p.evaluate(-1.0, 0.4 + 1e-6, -1.0, eval), Failure);
  EXPECT_THROW(p.evaluate(1.0, -1.0, -1.0, eval), Failure);
}

TEST(DeviceTables, PolarityComesFromTheModelName)
{
  EXPECT_FALSE(isPmosModel(nmos));
  EXPECT_TRUE(isPmosModel(pmos));
  EXPECT_THROW(isPmosModel("nokit_device"), Failure);
}

TEST(DeviceTables, JunctionAreaPerimeterAndGateEdge)
{
  // build a junction table whose parts are simple functions of v
  UniformAxis axis{"vdb", -0.45, 0.05, 61};
  std::vector<double> values;
  for (int i = 0; i < axis.count; ++i) {
    double v = axis.at(i);
    values.insert(values.end(), {1e-15 * (1 + v), 2e-16 * (1 + 0.5 * v), 3e-16 * v, 1e-14 * (0.2 + v * v),
                                 1e-15 * v * (1 - 0.1 * v), 1e-16 * v * (1 - 0.2 * v)});
  }
  JunctionTable junction(nmos, HermiteCurve(axis, JunctionQuantityCount, values), VoltageRange{-0.4, 2.5});

  // sum the parts of a real diffusion
  std::printf("reading a junction with area 0.1092 um^2, perimeter 1.36 um, width 0.42 um\n");
  JunctionEval eval;
  double v = 1.3;
  junction.evaluate(v, 0.1092, 1.36, 0.42, eval);
  double isolation = 1.36 - 0.42;
  EXPECT_NEAR(eval.current,
              0.1092 * 1e-15 * (1 + v) + isolation * 2e-16 * (1 + 0.5 * v) + 0.42 * 3e-16 * v - 1e-14 * (0.2 + v * v),
              1e-27);
  EXPECT_NEAR(eval.charge, 0.1092 * 1e-15 * v * (1 - 0.1 * v) + isolation * 1e-16 * v * (1 - 0.2 * v), 1e-28);
  EXPECT_NEAR(eval.capacitance, 0.1092 * 1e-15 * (1 - 0.2 * v) + isolation * 1e-16 * (1 - 0.4 * v), 1e-27);

  // leave a diffusion that ends at the gate edge to the intrinsic table
  std::printf("reading a diffusion with no area and no perimeter past the gate edge\n");
  junction.evaluate(v, 0.0, 0.42, 0.42, eval);
  EXPECT_EQ(eval.current, 0.0);
  EXPECT_EQ(eval.charge, 0.0);

  // drop a negative sidewall under reverse bias only, as BSIM4 does
  std::printf("reading a perimeter below the width on both sides of 0 V\n");
  junction.evaluate(0.5, 0.1, 0.3, 0.42, eval);
  EXPECT_NEAR(eval.charge, 0.1 * 1e-15 * 0.5 * (1 - 0.05), 1e-30);
  junction.evaluate(-0.2, 0.1, 0.3, 0.42, eval);
  EXPECT_NEAR(eval.charge, 0.1 * 1e-15 * -0.2 * 1.02 + (0.3 - 0.42) * 1e-16 * -0.2 * 1.04, 1e-30);

  // mirror the PMOS junction
  JunctionTable mirrored(pmos, HermiteCurve(UniformAxis{"vbd", -0.45, 0.05, 61}, JunctionQuantityCount, values),
                         VoltageRange{-0.4, 2.5});
  JunctionEval p;
  mirrored.evaluate(-1.3, 0.1092, 1.36, 0.42, p);
  junction.evaluate(1.3, 0.1092, 1.36, 0.42, eval);
  EXPECT_NEAR(p.current, -eval.current, 1e-27);
  EXPECT_NEAR(p.charge, -eval.charge, 1e-28);
  EXPECT_NEAR(p.capacitance, eval.capacitance, 1e-27);
  EXPECT_THROW(mirrored.evaluate(0.4 + 1e-6, 0.1, 1.0, 0.42, p), Failure);
  EXPECT_THROW(junction.evaluate(2.5 + 1e-6, 0.1, 1.0, 0.42, eval), Failure);
}

TEST(DeviceTables, LargestMagnitudeStaysInsideTheRange)
{
  IntrinsicTable table = synthetic::table(nmos, 0.42);

  // find the largest drain charge by hand, over nodes with vdb = vds + vsb inside the range and over all nodes
  std::printf("comparing the largest drain charge inside the range with the grid's far corner\n");
  const auto &axes = table.grid().axes();
  double inside = 0.0, everywhere = 0.0;
  for (int i = 0; i < axes[0].count; ++i)
    for (int j = 0; j < axes[1].count; ++j)
      for (int k = 0; k < axes[2].count; ++k) {
        double value = std::fabs(synthetic::stored(DrainCharge, axes[0].at(i), axes[1].at(j), axes[2].at(k)));
        everywhere = std::max(everywhere, value);
        if (axes[1].at(j) + axes[2].at(k) <= 2.5 + 1e-9)
          inside = std::max(inside, value);
      }
  ASSERT_GT(everywhere, inside);
  EXPECT_NEAR(table.largestMagnitude(DrainCharge), inside, 1e-12 * inside);
}
