// Closed form tests

#include "common/Failure.hh"
#include "common/LookupTable.hh"
#include "pole/ClosedForm.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace otpole;

namespace {

constexpr double ps = 1e-12, ns = 1e-9, fF = 1e-15;

using Figure = std::function<double(double slew, double load)>;

std::vector<std::vector<double>> sample(const std::vector<double> &slews,
                                        const std::vector<double> &loads, const Figure &figure)
{
  std::vector<std::vector<double>> values;
  for (double slew : slews) {
    values.emplace_back();
    for (double load : loads)
      values.back().push_back(figure(slew, load));
  }
  return values;
}

// The quadratic in ln s through three points, as Lagrange's formula gives it.
Figure quadraticThrough(const double (&slews)[3], const double (&values)[3])
{
  double x[3], y[3];
  for (int k = 0; k < 3; ++k) {
    x[k] = std::log(slews[k]);
    y[k] = values[k];
  }
  return [=](double slew, double) {
    double u = std::log(slew), sum = 0.0;
    for (int k = 0; k < 3; ++k) {
      double term = y[k];
      for (int m = 0; m < 3; ++m)
        if (m != k)
          term *= (u - x[m]) / (x[k] - x[m]);
      sum += term;
    }
    return sum;
  };
}

// A delay that peaks inside a slew interval, made of a Gaussian bump in ln s on a floor and a
// load term. Its parameters put it through the three ngspice figures of design-review finding 1
// at 1.31 fF (121.1 ps at 0.282 ns, 132.3 ps at 0.651 ns, 128.6 ps at 1.5 ns). It is not of the
// closed form's shape, so the form has to approximate it.
double peakedDelay(double slew, double load)
{
  double u = (std::log(slew / ns) + 0.20743) / 1.5;
  return 79.4216 * ps + 53.4598 * ps * std::exp(-0.5 * u * u)
      + 2.0 * ps / fF * (load - 1.31 * fF);
}

}  // namespace

TEST(ClosedForm, GivesBackItsOwnShape)
{
  // sample f = a0 + a1 x + a2 x^2 + a3 C + a4 x C with x = ln(s / 1 ns)
  std::printf("fitting a figure of the closed form's own shape\n");
  Figure figure = [](double slew, double load) {
    double x = std::log(slew / ns), c = load / fF;
    return (60.0 - 8.0 * x - 3.0 * x * x + 4.5 * c + 0.7 * x * c) * ps;
  };
  std::vector<double> slews{0.05 * ns, 0.12 * ns, 0.28 * ns}, loads{0.5 * fF, 1.3 * fF, 3.5 * fF};
  ClosedForm form = fitClosedForm(slews, loads, sample(slews, loads, figure));

  // evaluate off the grid
  for (double slew : {0.05 * ns, 0.085 * ns, 0.2 * ns})
    for (double load : {0.5 * fF, 0.9 * fF, 2.4 * fF})
      EXPECT_NEAR(form.evaluate(slew, load), figure(slew, load), 1e-9 * ps);
  std::printf("  worst residual %.3g s\n", form.worstResidual());
  EXPECT_LT(form.worstResidual(), 1e-9 * ps);
}

TEST(ClosedForm, FollowsFindingOneThroughItsFigures)
{
  // put a quadratic in ln s through the three ngspice figures of finding 1
  std::printf("fitting a delay through the three figures of finding 1, 0.651 ns left out\n");
  Figure figure = quadraticThrough({0.282 * ns, 0.651 * ns, 1.5 * ns},
                                   {121.1 * ps, 132.3 * ps, 128.6 * ps});
  std::vector<double> slews{0.282 * ns, 1.5 * ns, 3.5 * ns}, loads{0.5 * fF, 1.31 * fF, 3.0 * fF};
  std::vector<std::vector<double>> values = sample(slews, loads, figure);
  ClosedForm form = fitClosedForm(slews, loads, values);

  // predict 0.651 ns from points that leave it out
  LookupTable table{slews, loads, values};
  double predicted = form.evaluate(0.651 * ns, 1.31 * fF);
  double bilinear = table.interpolate(0.651 * ns, 1.31 * fF);
  std::printf("  closed form %.2f ps, bilinear %.2f ps, ngspice 132.3 ps\n", predicted / ps,
              bilinear / ps);
  EXPECT_NEAR(predicted, 132.3 * ps, 0.01 * 132.3 * ps);
  EXPECT_LT(bilinear, 0.95 * 132.3 * ps);
}

TEST(ClosedForm, PredictsPeakInsideSlewInterval)
{
  // fit the peaked delay over a block whose middle interval holds the peak
  std::printf("fitting a delay that peaks inside the interval 0.282 ns to 1.5 ns\n");
  EXPECT_NEAR(peakedDelay(0.282 * ns, 1.31 * fF), 121.1 * ps, 0.01 * ps);
  EXPECT_NEAR(peakedDelay(0.651 * ns, 1.31 * fF), 132.3 * ps, 0.01 * ps);
  EXPECT_NEAR(peakedDelay(1.5 * ns, 1.31 * fF), 128.6 * ps, 0.01 * ps);
  std::vector<double> slews{0.282 * ns, 1.5 * ns, 3.5 * ns}, loads{0.5 * fF, 1.31 * fF, 3.0 * fF};
  std::vector<std::vector<double>> values = sample(slews, loads, peakedDelay);
  ClosedForm form = fitClosedForm(slews, loads, values);
  LookupTable table{slews, loads, values};

  // compare both at the midpoint and at 0.651 ns
  for (double slew : {0.5 * (0.282 + 1.5) * ns, 0.651 * ns}) {
    double truth = peakedDelay(slew, 1.31 * fF);
    double predicted = form.evaluate(slew, 1.31 * fF);
    double bilinear = table.interpolate(slew, 1.31 * fF);
    std::printf("  at %.4g ns: curve %.2f ps, closed form %.2f ps (%+.2f%%), "
                "bilinear %.2f ps (%+.2f%%)\n",
                slew / ns, truth / ps, predicted / ps, 100 * (predicted / truth - 1), bilinear / ps,
                100 * (bilinear / truth - 1));
    EXPECT_NEAR(predicted, truth, 0.01 * truth);
    EXPECT_GT(std::abs(bilinear - truth), 0.05 * truth);
  }
}

TEST(ClosedForm, MalformedBlockFails)
{
  std::printf("fitting malformed blocks\n");
  std::vector<double> slews{0.05 * ns, 0.12 * ns, 0.28 * ns}, loads{0.5 * fF, 1.3 * fF, 3.5 * fF};
  Figure flat = [](double, double) { return 50 * ps; };
  std::vector<std::vector<double>> values = sample(slews, loads, flat);

  // reject too few slews, a repeated slew, a slew at zero and a load out of order
  std::vector<double> twoSlews{0.05 * ns, 0.12 * ns};
  EXPECT_THROW(fitClosedForm(twoSlews, loads, sample(twoSlews, loads, flat)), Failure);
  EXPECT_THROW(fitClosedForm({0.05 * ns, 0.05 * ns, 0.28 * ns}, loads, values), Failure);
  EXPECT_THROW(fitClosedForm({0.0, 0.12 * ns, 0.28 * ns}, loads, values), Failure);
  EXPECT_THROW(fitClosedForm(slews, {0.5 * fF, 3.5 * fF, 1.3 * fF}, values), Failure);

  // reject a missing row, a short row and a value that is not a number
  std::vector<std::vector<double>> missingRow(values.begin(), values.end() - 1);
  EXPECT_THROW(fitClosedForm(slews, loads, missingRow), Failure);
  std::vector<std::vector<double>> shortRow = values;
  shortRow[1].pop_back();
  EXPECT_THROW(fitClosedForm(slews, loads, shortRow), Failure);
  std::vector<std::vector<double>> garbled = values;
  garbled[2][0] = std::nan("");
  EXPECT_THROW(fitClosedForm(slews, loads, garbled), Failure);

  // refuse to extrapolate
  ClosedForm form = fitClosedForm(slews, loads, values);
  EXPECT_NEAR(form.evaluate(0.1 * ns, 1.0 * fF), 50 * ps, 1e-9 * ps);
  EXPECT_THROW(form.evaluate(0.3 * ns, 1.0 * fF), Failure);
  EXPECT_THROW(form.evaluate(0.1 * ns, 0.4 * fF), Failure);
}

TEST(ClosedForm, TableFiguresFromPoleAndDelay)
{
  // turn td = 30 ps and 1/P = 40 ps into table figures for 20/50/80 thresholds
  std::printf("turning td and 1/P into delay and transition\n");
  PointFigures figures{30 * ps, 40 * ps};
  TableFigures rising = tableFigures(figures, Edge::Rise, EdgeThresholds{0.2, 0.5, 0.8}, 1.0);
  EXPECT_NEAR(rising.delay, 30 * ps + std::log(2.0) * 40 * ps, 1e-9 * ps);
  EXPECT_NEAR(rising.transition, std::log(4.0) * 40 * ps, 1e-9 * ps);

  // take the falling analogue and a derate of 0.75 on 10/40/90 thresholds
  TableFigures falling = tableFigures(figures, Edge::Fall, EdgeThresholds{0.1, 0.4, 0.9}, 0.75);
  EXPECT_NEAR(falling.delay, 30 * ps + std::log(1 / 0.4) * 40 * ps, 1e-9 * ps);
  EXPECT_NEAR(falling.transition, std::log(9.0) * 40 * ps / 0.75, 1e-9 * ps);
  TableFigures risingTenNinety =
      tableFigures(figures, Edge::Rise, EdgeThresholds{0.1, 0.4, 0.9}, 0.75);
  EXPECT_NEAR(risingTenNinety.delay, 30 * ps + std::log(1 / 0.6) * 40 * ps, 1e-9 * ps);

  // reject a derate or 1/P that is not positive
  EXPECT_THROW(tableFigures(figures, Edge::Rise, EdgeThresholds{0.2, 0.5, 0.8}, 0.0), Failure);
  PointFigures noPole{30 * ps, 0.0};
  EXPECT_THROW(tableFigures(noPole, Edge::Rise, EdgeThresholds{0.2, 0.5, 0.8}, 1.0), Failure);
}
