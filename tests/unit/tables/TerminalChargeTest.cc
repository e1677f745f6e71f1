// Terminal charge tests

#include "common/Failure.hh"
#include "tables/TerminalCharge.hh"

#include <gtest/gtest.h>

#include <cstdio>

using namespace otpole;

namespace {

// Overlap charge 2 v (drain) and 3 v (source); gate-edge charge 5 v and 7 v.
ChargeCorrection linearCorrection()
{
  UniformAxis overlap{"vgx", -3.0, 0.5, 13};
  UniformAxis edge{"vxb", -0.5, 0.5, 8};
  std::vector<double> o, e;
  for (int i = 0; i < overlap.count; ++i)
    o.insert(o.end(), {2 * overlap.at(i), 3 * overlap.at(i)});
  for (int i = 0; i < edge.count; ++i)
    e.insert(e.end(), {5 * edge.at(i), 7 * edge.at(i)});
  return ChargeCorrection{HermiteCurve(overlap, 2, o), HermiteCurve(edge, 2, e), 0.5};
}

}  // namespace

TEST(TerminalCharge, AddsOverlapAndGateEdge)
{
  ChargeCorrection correction = linearCorrection();
  ReportedBias bias{1.0, 0.6, -0.2, 10.0, -3.0, -4.0, -3.0};

  // add the pieces by hand: vgd = 0.4, vgs = 1.0, vgb = 1.2, vdb = 0.8, vsb = 0.2
  std::printf("adding overlap and gate-edge charges in forward operation\n");
  auto charges = terminalCharges(bias, correction);
  EXPECT_NEAR(charges[0], 10.0 + 0.8 + 3.0 + 0.6, 1e-12);
  EXPECT_NEAR(charges[1], -3.0 - 0.8 + 4.0, 1e-12);
  EXPECT_NEAR(charges[2], -4.0 - 3.0 + 1.4, 1e-12);
  EXPECT_NEAR(charges[3], -3.0 - 0.6 - 4.0 - 1.4, 1e-12);
  EXPECT_NEAR(charges[0] + charges[1] + charges[2] + charges[3], 0.0, 1e-12);
}

TEST(TerminalCharge, SwapsDrainAndSourceOutputsInReverse)
{
  ChargeCorrection correction = linearCorrection();

  // BSIM4 reports the charge of the acting drain; with vds < 0 that is the source terminal
  std::printf("reading reported charges with vds below zero\n");
  ReportedBias bias{1.0, -0.3, -0.2, 10.0, -3.0, -4.0, -3.0};
  auto charges = terminalCharges(bias, correction);
  double vgd = 1.3, vdb = -0.1, vsb = 0.2;
  EXPECT_NEAR(charges[1], -4.0 - 2 * vgd + 5 * vdb, 1e-12);
  EXPECT_NEAR(charges[2], -3.0 - 3 * 1.0 + 7 * vsb, 1e-12);
}

TEST(TerminalCharge, IntegratesFromZero)
{
  // integrate a capacitance that is linear in v; the Hermite rule is exact for it
  UniformAxis axis{"v", -0.45, 0.005, 601};
  std::vector<double> capacitance;
  for (int i = 0; i < axis.count; ++i)
    capacitance.push_back(2e-16 + 3e-17 * axis.at(i));
  std::printf("integrating a linear capacitance from 0 V\n");
  auto charge = integrateFromZero(axis, capacitance);
  for (int i : {0, 45, 90, 91, 300, 600}) {
    double v = axis.at(i);
    EXPECT_NEAR(charge[i], 2e-16 * v + 1.5e-17 * v * v, 1e-28);
  }

  // refuse an axis that does not pass through 0 V, or a sample count that differs
  EXPECT_THROW(integrateFromZero(UniformAxis{"v", 0.1, 0.5, 5}, std::vector<double>(5, 1.0)), Failure);
  EXPECT_THROW(integrateFromZero(UniformAxis{"v", -0.33, 0.2, 5}, std::vector<double>(5, 1.0)), Failure);
  EXPECT_THROW(integrateFromZero(axis, std::vector<double>(600, 1.0)), Failure);
}
