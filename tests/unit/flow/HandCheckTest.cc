// Square-law hand calculation tests

#include "common/Failure.hh"
#include "flow/HandCheck.hh"
#include "flow/Validate.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace otpole;

namespace {

// A device that follows the square law exactly, in real polarity.
class SquareLawDevice : public MosfetModel
{
public:
  SquareLawDevice(bool pmos, SquareLaw law) : pmos_(pmos), law_(law) { geometry_.model = pmos ? "pfet" : "nfet"; }
  const Geometry &geometry() const override { return geometry_; }
  bool isPmos() const override { return pmos_; }
  void evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const override
  {
    double sign = pmos_ ? -1.0 : 1.0;
    out = MosfetEval();
    out.drainCurrent = sign * squareLawCurrent(law_, sign * (vgb - vsb), sign * (vdb - vsb));
  }

private:
  bool pmos_;
  SquareLaw law_;
  Geometry geometry_;
};

}  // namespace

TEST(HandCheck, SquareLawRegions)
{
  std::printf("checking the linear and saturated square law of section 1.2.2\n");
  SquareLaw law{2e-4, 0.5};
  EXPECT_DOUBLE_EQ(squareLawCurrent(law, 0.4, 1.0), 0.0);
  EXPECT_NEAR(squareLawCurrent(law, 1.5, 0.4), 2e-4 * (1.0 * 0.4 - 0.08), 1e-18);
  EXPECT_NEAR(squareLawCurrent(law, 1.5, 1.2), 0.5 * 2e-4 * 1.0, 1e-18);
}

TEST(HandCheck, FitRecoversBetaAndThresholdForBothPolarities)
{
  for (bool pmos : {false, true}) {
    std::printf("fitting the square law of a %s device\n", pmos ? "PMOS" : "NMOS");
    SquareLawDevice device(pmos, {1.5e-4, 0.45});
    SquareLaw fitted = squareLawFromTable(device, 1.8, 2.0);
    EXPECT_NEAR(fitted.beta, 3e-4, 1e-12);
    EXPECT_NEAR(fitted.threshold, 0.45, 1e-9);
  }
}

TEST(HandCheck, SaturatedEdgeByHand)
{
  // keep the device saturated between 20% and 50% of a 1.8 V rise, so the current is constant
  std::printf("checking 1/P of a saturated rise against C dV / I\n");
  SquareLaw law{1e-4, 1.0};
  double current = 0.5 * 1e-4 * 0.8 * 0.8;
  double time = 10e-15 * 1.8 * (0.5 - 0.2) / current;
  double expected = time / std::log(0.8 / 0.5);
  EXPECT_NEAR(handTimeConstant(law, 1.8, 10e-15, Edge::Rise, 0.2, 0.5), expected, 1e-6 * expected);

  // run the same span as a fall, partly in the linear region, so it takes longer
  double fallTime = handTimeConstant(law, 1.8, 10e-15, Edge::Fall, 0.2, 0.5) * std::log(0.5 / 0.2);
  EXPECT_GT(fallTime, 1.05 * time);
}

TEST(HandCheck, GarbledInputsFail)
{
  SquareLaw law{1e-4, 0.5};
  EXPECT_THROW(handTimeConstant(law, 1.8, 0.0, Edge::Rise, 0.2, 0.8), Failure);
  EXPECT_THROW(handTimeConstant(law, 1.8, 1e-15, Edge::Rise, 0.8, 0.2), Failure);
  EXPECT_THROW(handTimeConstant({1e-4, 2.0}, 1.8, 1e-15, Edge::Rise, 0.2, 0.8), Failure);
  SquareLawDevice off(false, {1e-4, 2.0});
  EXPECT_THROW(squareLawFromTable(off, 1.8, 1.0), Failure);
}

TEST(HandCheck, FactorOfOneAndAHalf)
{
  std::printf("checking the factor 1.5 bound just inside and just past, both ways\n");
  HandFigure figure;
  figure.hand = 100e-12;
  for (double ratio : {1.49, 1.0 / 1.49, 1.0}) {
    figure.measured = ratio * figure.hand;
    EXPECT_TRUE(figure.passes()) << ratio;
  }
  for (double ratio : {1.51, 1.0 / 1.51, 2.0, 0.5}) {
    figure.measured = ratio * figure.hand;
    EXPECT_FALSE(figure.passes()) << ratio;
  }
}
