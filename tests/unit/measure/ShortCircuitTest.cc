// Short-circuit window and energy tests

#include "common/Failure.hh"
#include "measure/ShortCircuit.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

using namespace otpole;

namespace {

// An exponential device: I = base exp((Vgs - 0.5) / 0.1) times W/L, with no drain dependence.
class ExponentialDevice : public MosfetModel
{
public:
  ExponentialDevice(bool pmos, double base) : pmos_(pmos), base_(base)
  {
    geometry_.model = pmos ? "test_pmos" : "test_nmos";
    geometry_.width = 1.0;
    geometry_.length = 0.25;
  }
  const Geometry &geometry() const override { return geometry_; }
  bool isPmos() const override { return pmos_; }
  void evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const override
  {
    if (std::fabs(vgb) > 2.7 || std::fabs(vdb) > 2.7 || std::fabs(vsb) > 2.7)
      throw Failure("outside the range");
    double sign = pmos_ ? -1.0 : 1.0;
    out = MosfetEval{};
    out.drainCurrent = sign * base_ * 4.0 * std::exp((sign * (vgb - vsb) - 0.5) / 0.1);
  }

private:
  Geometry geometry_;
  bool pmos_;
  double base_;
};

// A straight ramp from one level to another between two times, held outside them.
Waveform ramp(double t0, double t1, double from, double to)
{
  return Waveform({0.0, t0, t1, 10e-9}, {from, from, to, to});
}

const double ns = 1e-9;

}  // namespace

TEST(ShortCircuit, ConstantCurrentThresholdOfBothPolarities)
{
  // take the gate voltage where the current is 100 nA per square
  for (bool pmos : {false, true})
    for (double base : {1e-7, 1e-9}) {
      ExponentialDevice device(pmos, base);
      double current = thresholdCurrent(device.geometry(), 1.0);
      double threshold = constantCurrentThreshold(device, 1.8, current);
      double expected = 0.5 + 0.1 * std::log(100e-9 / base);
      std::cout << "  " << device.geometry().model << " base " << base << " A: threshold " << threshold << " V\n";
      EXPECT_NEAR(threshold, expected, 1e-9);
    }
}

TEST(ShortCircuit, ThresholdCurrentScalesWithSquaresAndMultiplier)
{
  Geometry geometry{"test_nmos", 0.65, 0.15, 1};
  EXPECT_NEAR(thresholdCurrent(geometry, 1.0), 100e-9 * 0.65 / 0.15, 1e-15);
  EXPECT_NEAR(thresholdCurrent(geometry, 3.0), 300e-9 * 0.65 / 0.15, 1e-15);
  EXPECT_THROW(thresholdCurrent(Geometry{"test_nmos", 0.0, 0.15, 1}, 1.0), Failure);
}

TEST(ShortCircuit, ThresholdOutsideTheRangeFails)
{
  // a device that conducts the current with no gate voltage, and one that never reaches it
  ExponentialDevice leaky(false, 1e-3);
  EXPECT_THROW(constantCurrentThreshold(leaky, 1.8, 400e-9), Failure);
  ExponentialDevice dead(false, 1e-20);
  EXPECT_THROW(constantCurrentThreshold(dead, 1.8, 400e-9), Failure);
  ExponentialDevice good(false, 1e-7);
  EXPECT_THROW(constantCurrentThreshold(good, 1.8, 0.0), Failure);
  EXPECT_THROW(constantCurrentThreshold(good, -1.0, 400e-9), Failure);
}

TEST(ShortCircuit, WindowOfARisingInput)
{
  // input 0 to 1.8 V over 1 ns from 1 ns, output 1.8 V to 0 over 1 ns from 1.5 ns
  Waveform input = ramp(1 * ns, 2 * ns, 0.0, 1.8);
  Waveform output = ramp(1.5 * ns, 2.5 * ns, 1.8, 0.0);
  ShortCircuitWindow window = shortCircuitWindow(input, output, Edge::Rise, 1.8, 0.4, 0.5, 0.0);
  std::cout << "  " << windowText(window, 1.8, 0.4, 0.5) << "\n";
  ASSERT_FALSE(window.empty);
  EXPECT_NEAR(window.start, (1.0 + 0.4 / 1.8) * ns, 1e-15);
  EXPECT_NEAR(window.stop, (1.0 + 1.3 / 1.8) * ns, 1e-15);

  // the PMOS leaves its linear region where the output falls to the input plus 0.5 V
  // 1.8 - 1.8 (t - 1.5) = 1.8 (t - 1) + 0.5 gives t = (1.8 * 1.5 + 1.8 - 0.5 + 1.8) / 3.6 in ns.
  double t2 = (1.8 * 1.5 + 1.8 - 0.5 + 1.8) / 3.6;
  EXPECT_NEAR(window.saturation, t2 * ns, 1e-14);
  EXPECT_LE(window.start, window.saturation);
  EXPECT_LE(window.saturation, window.stop);
}

TEST(ShortCircuit, WindowOfAFallingInput)
{
  // input 1.8 V to 0 over 1 ns from 1 ns, output 0 to 1.8 V over 1 ns from 1.5 ns
  Waveform input = ramp(1 * ns, 2 * ns, 1.8, 0.0);
  Waveform output = ramp(1.5 * ns, 2.5 * ns, 0.0, 1.8);
  ShortCircuitWindow window = shortCircuitWindow(input, output, Edge::Fall, 1.8, 0.4, 0.5, 0.0);
  std::cout << "  " << windowText(window, 1.8, 0.4, 0.5) << "\n";
  ASSERT_FALSE(window.empty);
  EXPECT_NEAR(window.start, (1.0 + 0.5 / 1.8) * ns, 1e-15);
  EXPECT_NEAR(window.stop, (1.0 + 1.4 / 1.8) * ns, 1e-15);

  // the NMOS leaves its linear region where the output rises to the input less 0.4 V
  // 1.8 (t - 1.5) = 1.8 - 1.8 (t - 1) - 0.4 gives t = (1.8 * 1.5 + 1.8 + 1.8 - 0.4) / 3.6 in ns.
  double t2 = (1.8 * 1.5 + 1.8 + 1.8 - 0.4) / 3.6;
  EXPECT_NEAR(window.saturation, t2 * ns, 1e-14);
}

TEST(ShortCircuit, ReversedWindowIsEmpty)
{
  // the 1.2 V rail with BSIM4's vth: VDD - |Vtp| = 0.34 V lies below Vtn = 0.78 V
  Waveform input = ramp(1 * ns, 2 * ns, 0.0, 1.2);
  Waveform output = ramp(1.5 * ns, 2.5 * ns, 1.2, 0.0);
  ShortCircuitWindow window = shortCircuitWindow(input, output, Edge::Rise, 1.2, 0.78, 0.86, 0.0);
  std::string text = windowText(window, 1.2, 0.78, 0.86);
  std::cout << "  " << text << "\n";
  EXPECT_TRUE(window.empty);
  EXPECT_NE(text.find("empty window"), std::string::npos);
  ShortCircuitEnergy energy = shortCircuitEnergy(window, ramp(1 * ns, 2 * ns, 1e-3, 1e-3), 1.2);
  EXPECT_EQ(energy.total(), 0.0);
}

TEST(ShortCircuit, WindowJustOpenAndJustShut)
{
  // VDD - |Vtp| a millivolt above Vtn opens the window, and equal to it shuts it
  Waveform input = ramp(1 * ns, 2 * ns, 0.0, 1.2);
  Waveform output = ramp(1.5 * ns, 2.5 * ns, 1.2, 0.0);
  ShortCircuitWindow open = shortCircuitWindow(input, output, Edge::Rise, 1.2, 0.5, 0.699, 0.0);
  EXPECT_FALSE(open.empty);
  EXPECT_NEAR(open.stop - open.start, 0.001 / 1.2 * ns, 1e-16);
  ShortCircuitWindow shut = shortCircuitWindow(input, output, Edge::Rise, 1.2, 0.5, 0.7, 0.0);
  EXPECT_TRUE(shut.empty);
}

TEST(ShortCircuit, MiddleTimeHeldInsideTheWindow)
{
  // an output already saturated at t1 puts t2 on t1, one still linear at t3 puts it on t3
  Waveform input = ramp(1 * ns, 2 * ns, 0.0, 1.8);
  Waveform early = ramp(0.5 * ns, 0.6 * ns, 1.8, 0.0);
  ShortCircuitWindow first = shortCircuitWindow(input, early, Edge::Rise, 1.8, 0.4, 0.5, 0.0);
  EXPECT_DOUBLE_EQ(first.saturation, first.start);
  Waveform late = ramp(5 * ns, 6 * ns, 1.8, 0.0);
  ShortCircuitWindow last = shortCircuitWindow(input, late, Edge::Rise, 1.8, 0.4, 0.5, 0.0);
  EXPECT_NEAR(last.saturation, last.stop, 1e-18);
}

TEST(ShortCircuit, EnergyIsTheRailTimesTheChargeInEachPart)
{
  // a constant 1 mA through the window
  Waveform input = ramp(1 * ns, 2 * ns, 0.0, 1.8);
  Waveform output = ramp(1.5 * ns, 2.5 * ns, 1.8, 0.0);
  ShortCircuitWindow window = shortCircuitWindow(input, output, Edge::Rise, 1.8, 0.4, 0.5, 0.0);
  Waveform current({0.0, 10 * ns}, {1e-3, 1e-3});
  ShortCircuitEnergy energy = shortCircuitEnergy(window, current, 1.8);
  std::cout << "  linear " << energy.linear * 1e15 << " fJ, saturated " << energy.saturated * 1e15 << " fJ\n";
  EXPECT_NEAR(energy.linear, 1.8 * 1e-3 * (window.saturation - window.start), 1e-21);
  EXPECT_NEAR(energy.saturated, 1.8 * 1e-3 * (window.stop - window.saturation), 1e-21);
  EXPECT_NEAR(energy.total(), 1.8 * 1e-3 * 0.9 / 1.8 * ns, 1e-21);
}

TEST(ShortCircuit, MissingOrGarbledInputsFail)
{
  Waveform input = ramp(1 * ns, 2 * ns, 0.0, 1.8);
  Waveform output = ramp(1.5 * ns, 2.5 * ns, 1.8, 0.0);

  // thresholds and rails that are not positive
  EXPECT_THROW(shortCircuitWindow(input, output, Edge::Rise, 1.8, -0.4, 0.5, 0.0), Failure);
  EXPECT_THROW(shortCircuitWindow(input, output, Edge::Rise, 0.0, 0.4, 0.5, 0.0), Failure);
  EXPECT_THROW(shortCircuitWindow(input, output, Edge::Rise, 1.8, 0.4, std::nan(""), 0.0), Failure);

  // an input that never reaches the upper bound
  Waveform stuck = ramp(1 * ns, 2 * ns, 0.0, 0.9);
  EXPECT_THROW(shortCircuitWindow(stuck, output, Edge::Rise, 1.8, 0.4, 0.5, 0.0), Failure);

  // a current that does not cover the window
  ShortCircuitWindow window = shortCircuitWindow(input, output, Edge::Rise, 1.8, 0.4, 0.5, 0.0);
  Waveform short_({1.5 * ns, 1.6 * ns}, {1e-3, 1e-3});
  EXPECT_THROW(shortCircuitEnergy(window, short_, 1.8), Failure);
  EXPECT_THROW(shortCircuitEnergy(window, Waveform(), 1.8), Failure);
}
