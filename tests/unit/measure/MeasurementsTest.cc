// Measurement tests

#include "common/Failure.hh"
#include "measure/Measurements.hh"

#include "SkyThresholds.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

using namespace otpole;

namespace {

ArcRun arc(const std::string &input, Edge inputEdge, Edge outputEdge)
{
  return {input, "X", inputEdge, outputEdge, 1.8, 1.8};
}

const double ps = 1e-12;

// Input ramp from 0 to 1.8 V between 100 ps and 200 ps, crossing 0.9 V at 150 ps.
Waveform risingInput()
{
  return Waveform({0, 100 * ps, 200 * ps, 1000 * ps}, {0, 0, 1.8, 1.8});
}

// Output with a knee: 15 mV/ps from 160 ps to 200 ps, then 30 mV/ps to 240 ps. It crosses
// 0.36 V at 184 ps, 0.9 V at 210 ps and 1.44 V at 228 ps.
Waveform kneeRise()
{
  return Waveform({0, 160 * ps, 200 * ps, 240 * ps, 1000 * ps}, {0, 0, 0.6, 1.8, 1.8});
}

// The same knee mirrored: it crosses 1.44 V at 184 ps, 0.9 V at 210 ps and 0.36 V at 228 ps.
Waveform kneeFall()
{
  return Waveform({0, 160 * ps, 200 * ps, 240 * ps, 1000 * ps}, {1.8, 1.8, 1.2, 0, 0});
}

}  // namespace

TEST(Measure, DelayOnBothEdges)
{
  EXPECT_NEAR(delay(risingInput(), kneeRise(), arc("A", Edge::Rise, Edge::Rise), skyThresholds()), 60 * ps, 1e-6 * ps);
  EXPECT_NEAR(delay(risingInput(), kneeFall(), arc("SLEEP", Edge::Rise, Edge::Fall), skyThresholds()), 60 * ps,
              1e-6 * ps);
}

TEST(Measure, DelayFollowsTheRailVoltage)
{
  // move the output rail to 1.2 V, so 50% is 0.6 V at 200 ps
  ArcRun run = arc("A", Edge::Rise, Edge::Rise);
  run.outputRail = 1.2;
  EXPECT_NEAR(delay(risingInput(), kneeRise(), run, skyThresholds()), 50 * ps, 1e-6 * ps);
}

TEST(Measure, SlewAndDerate)
{
  ArcRun rise = arc("A", Edge::Rise, Edge::Rise);
  ArcRun fall = arc("SLEEP", Edge::Rise, Edge::Fall);
  EXPECT_NEAR(slewTime(kneeRise(), rise, skyThresholds()), 44 * ps, 1e-6 * ps);
  EXPECT_NEAR(slewTime(kneeFall(), fall, skyThresholds()), 44 * ps, 1e-6 * ps);
  EXPECT_NEAR(transition(44 * ps, skyThresholds()), 44 * ps, 1e-6 * ps);
  EXPECT_NEAR(transition(44 * ps, skyThresholds(0.75)), 44 * ps / 0.75, 1e-6 * ps);
  EXPECT_THROW(transition(0.0, skyThresholds()), Failure);
}

TEST(Measure, SlewOnUnequalThresholds)
{
  // take 10% and 90% on the fall: 1.62 V at 172 ps and 0.18 V at 234 ps
  MeasureThresholds thresholds = skyThresholds();
  thresholds.slewLowerFall = 0.1;
  thresholds.slewUpperFall = 0.9;
  EXPECT_NEAR(slewTime(kneeFall(), arc("SLEEP", Edge::Rise, Edge::Fall), thresholds), 62 * ps, 1e-6 * ps);
}

TEST(Measure, WrongWayOutputNamesTheArc)
{
  try {
    delay(risingInput(), kneeFall(), arc("SLEEP", Edge::Rise, Edge::Rise), skyThresholds());
    FAIL() << "a falling output passed a rising arc";
  } catch (const Failure &failure) {
    EXPECT_STREQ(failure.what(), "arc SLEEP to X rise: output fell, delay on the fall 60.0 ps");
  }
}

TEST(Measure, FirstMoveDecidesTheDirection)
{
  // fall first and rise later: the arc said rise, so it fails with the fall's delay
  Waveform fallThenRise({0, 170 * ps, 230 * ps, 500 * ps, 560 * ps, 1000 * ps}, {1.8, 1.8, 0, 0, 1.8, 1.8});
  ArcRun rise = arc("A", Edge::Rise, Edge::Rise);
  try {
    checkDirection(risingInput(), fallThenRise, rise, skyThresholds());
    FAIL() << "an output that fell first passed a rising arc";
  } catch (const Failure &failure) {
    EXPECT_STREQ(failure.what(), "arc A to X rise: output fell, delay on the fall 50.0 ps");
  }

  // rise first and fall later: the rise is measured
  Waveform riseThenFall({0, 170 * ps, 230 * ps, 500 * ps, 560 * ps, 1000 * ps}, {0, 0, 1.8, 1.8, 0, 0});
  EXPECT_NEAR(delay(risingInput(), riseThenFall, rise, skyThresholds()), 50 * ps, 1e-6 * ps);
}

TEST(Measure, OutputThatNeverMovesFails)
{
  Waveform flat({0, 1000 * ps}, {0.01, 0.01});
  EXPECT_THROW(delay(risingInput(), flat, arc("A", Edge::Rise, Edge::Rise), skyThresholds()), Failure);
  EXPECT_THROW(slewTime(flat, arc("A", Edge::Rise, Edge::Rise), skyThresholds()), Failure);
  Waveform still({0, 1000 * ps}, {0.0, 0.0});
  EXPECT_THROW(delay(still, kneeRise(), arc("A", Edge::Rise, Edge::Rise), skyThresholds()), Failure);
  EXPECT_THROW(delay(risingInput(), Waveform(), arc("A", Edge::Rise, Edge::Rise), skyThresholds()), Failure);
}

TEST(Measure, ThresholdsJustOutsideTheSwingFail)
{
  MeasureThresholds thresholds = skyThresholds();
  thresholds.outputRise = 1.0;
  EXPECT_THROW(thresholds.check(), Failure);
  thresholds = skyThresholds();
  thresholds.slewLowerFall = 0.0;
  EXPECT_THROW(thresholds.check(), Failure);
  thresholds = skyThresholds();
  thresholds.slewLowerRise = 0.8;
  EXPECT_THROW(thresholds.check(), Failure);
  EXPECT_THROW(MeasureThresholds().check(), Failure);
  EXPECT_NO_THROW(skyThresholds().check());
}

TEST(Measure, RailEnergyLessLeakage)
{
  // draw a 1 mA triangle from 100 ps to 300 ps over a 10 nA leakage, both out of the source
  Waveform current({0, 100 * ps, 200 * ps, 300 * ps, 1000 * ps}, {-1e-8, -1e-8, -1e-3 - 1e-8, -1e-8, -1e-8});

  // the triangle carries 0.1 pC, and the leakage 10 aC over the nanosecond
  EXPECT_NEAR(chargeDrawn(current, 0, 1000 * ps), 1e-13 + 1e-17, 1e-24);
  EXPECT_NEAR(railEnergy(1.8, current, 0, 1000 * ps, 0.0), 1.8 * (1e-13 + 1e-17), 1e-24);
  EXPECT_NEAR(railEnergy(1.8, current, 0, 1000 * ps, 1.8e-8), 1.8e-13, 1e-24);
  EXPECT_NEAR(lessLeakage(2.05e-14, 1e-10, 2e-9, 1e-12), 2.05e-14 - 1.9e-21, 1e-27);
  EXPECT_THROW(railEnergy(1.8, current, 500 * ps, 500 * ps, 0.0), Failure);
  EXPECT_THROW(railEnergy(1.8, current, 0, 2000 * ps, 0.0), Failure);
}

TEST(Measure, InternalEnergyLessTheLoad)
{
  // take 5 fF at 1.8 V, so C V^2 is 16.2 fJ
  EXPECT_NEAR(internalEnergy(20.5e-15, 5e-15, 1.8, Edge::Rise, true), 4.3e-15, 1e-21);
  EXPECT_NEAR(internalEnergy(20.5e-15, 5e-15, 1.8, Edge::Fall, true), 20.5e-15, 1e-21);
  EXPECT_NEAR(internalEnergy(20.5e-15, 5e-15, 1.8, Edge::Rise, false), 20.5e-15, 1e-21);
  EXPECT_THROW(internalEnergy(20.5e-15, -5e-15, 1.8, Edge::Rise, true), Failure);
}

TEST(Measure, InputCapacitanceOnBothEdges)
{
  // charge 2 fF from 0 to 1.8 V over 100 ps: 36 uA out of the source
  Waveform current({0, 100 * ps, 100.001 * ps, 200 * ps, 200.001 * ps, 1000 * ps}, {0, 0, -36e-6, -36e-6, 0, 0});
  double charge = chargeDrawn(current, 0, 1000 * ps);
  EXPECT_NEAR(charge, 3.6e-15, 1e-20);
  EXPECT_NEAR(inputCapacitance(charge, 1.8, Edge::Rise), 2e-15, 1e-20);
  EXPECT_NEAR(inputCapacitance(-charge, 1.8, Edge::Fall), 2e-15, 1e-20);
  EXPECT_THROW(inputCapacitance(charge, 1.8, Edge::Fall), Failure);
  EXPECT_THROW(inputCapacitance(charge, 0.0, Edge::Rise), Failure);
}

TEST(Measure, ReferenceDriverCapacitanceByHand)
{
  std::printf("checking the reference driver's capacitance against R C ln 2 and its edges\n");

  // bring 5 fF through 10 kOhm to half the swing: 50 ps times ln 2
  double halfway = 10e3 * 5e-15 * std::log(2.0);
  EXPECT_NEAR(referenceDriverCapacitance(halfway, 10e3, 0.5, Edge::Rise), 5e-15, 1e-24);
  EXPECT_NEAR(referenceDriverCapacitance(halfway, 10e3, 0.5, Edge::Fall), 5e-15, 1e-24);

  // reach 30% on a rise in R C ln(1 / 0.7) and on a fall in R C ln(1 / 0.3)
  double riseTime = 10e3 * 5e-15 * std::log(1.0 / 0.7), fallTime = 10e3 * 5e-15 * std::log(1.0 / 0.3);
  EXPECT_NEAR(referenceDriverCapacitance(riseTime, 10e3, 0.3, Edge::Rise), 5e-15, 1e-24);
  EXPECT_NEAR(referenceDriverCapacitance(fallTime, 10e3, 0.3, Edge::Fall), 5e-15, 1e-24);

  // read an edge swapped, which must not give the same figure
  EXPECT_GT(std::fabs(referenceDriverCapacitance(riseTime, 10e3, 0.3, Edge::Fall) - 5e-15), 1e-15);

  // refuse unusable figures
  EXPECT_THROW(referenceDriverCapacitance(0.0, 10e3, 0.5, Edge::Rise), Failure);
  EXPECT_THROW(referenceDriverCapacitance(halfway, -10e3, 0.5, Edge::Rise), Failure);
  EXPECT_THROW(referenceDriverCapacitance(halfway, 10e3, 1.0, Edge::Rise), Failure);
  EXPECT_THROW(referenceDriverCapacitance(std::nan(""), 10e3, 0.5, Edge::Rise), Failure);
}

TEST(Measure, RcSlewTimeConstantsOnBothEdges)
{
  std::printf("checking the time constants of an RC edge between its slew thresholds\n");
  EXPECT_NEAR(rcSlewTimeConstants(0.2, 0.8, Edge::Rise), std::log(4.0), 1e-12);
  EXPECT_NEAR(rcSlewTimeConstants(0.2, 0.8, Edge::Fall), std::log(4.0), 1e-12);
  EXPECT_NEAR(rcSlewTimeConstants(0.1, 0.7, Edge::Rise), std::log(0.9 / 0.3), 1e-12);
  EXPECT_NEAR(rcSlewTimeConstants(0.1, 0.7, Edge::Fall), std::log(7.0), 1e-12);
  EXPECT_THROW(rcSlewTimeConstants(0.8, 0.2, Edge::Rise), Failure);
  EXPECT_THROW(rcSlewTimeConstants(0.0, 0.8, Edge::Rise), Failure);
}
