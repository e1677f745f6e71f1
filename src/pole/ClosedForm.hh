// Closed form over a block of simulated points

#pragma once

#include "common/Waveform.hh"
#include "pole/StageFit.hh"

#include <array>
#include <vector>

namespace otpole {

// The output stage's figures at one point: td measured from the input's delay-threshold crossing,
// and 1/P. Both in seconds.
struct PointFigures
{
  double initialDelay = 0.0;
  double timeConstant = 0.0;
};

// Take the figures of a fitted output stage, given the input's delay-threshold crossing.
PointFigures pointFigures(const StageFit &output, double inputCrossing);

// Table entries that follow from td and 1/P, s. delay is td plus the time the exponential takes
// to reach the output delay threshold. transition is the time between the slew thresholds divided
// by slew_derate_from_library.
struct TableFigures
{
  double delay = 0.0;
  double transition = 0.0;
};

// Throws Failure on garbled thresholds, a derate that is not positive or 1/P that is not positive.
TableFigures tableFigures(const PointFigures &figures, Edge outputEdge,
                          const EdgeThresholds &thresholds, double slewDerate);

// f(s, C) = a0 + a1 u + a2 u^2 + a3 w + a4 u w, with u = (ln s - logCentre) / logHalfWidth and
// w = (C - loadCentre) / loadHalfWidth. This spans the same functions as quadratic in ln s and
// linear in C with a cross term, and the scaling keeps the least-squares system well conditioned
// for slews in seconds and loads in farads.
class ClosedForm
{
public:
  ClosedForm(std::array<double, 5> coefficients, double logCentre, double logHalfWidth,
             double loadCentre, double loadHalfWidth, double slewLow, double slewHigh,
             double loadLow, double loadHigh, double worstResidual);

  // Throws Failure outside the block, where the form would extrapolate.
  double evaluate(double slew, double load) const;

  const std::array<double, 5> &coefficients() const { return coefficients_; }

  // Largest difference between the form and a fitted value, in the figure's unit.
  double worstResidual() const { return worstResidual_; }

private:
  std::array<double, 5> coefficients_;
  double logCentre_, logHalfWidth_, loadCentre_, loadHalfWidth_;
  double slewLow_, slewHigh_, loadLow_, loadHigh_;
  double worstResidual_;
};

// Fit the form by least squares to values[i][j] at slews[i] (s, positive, increasing) and
// loads[j] (F, increasing). It needs at least three slews and two loads. The refinement passes
// 3 by 3 blocks. Throws Failure on a malformed block or a rank-deficient system.
ClosedForm fitClosedForm(const std::vector<double> &slews, const std::vector<double> &loads,
                         const std::vector<std::vector<double>> &values);

}  // namespace otpole
