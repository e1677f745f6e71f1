// Closed form over a block of simulated points

#include "pole/ClosedForm.hh"

#include "common/Failure.hh"

#include <Eigen/Dense>

#include <cmath>
#include <sstream>

namespace otpole {

namespace {

void checkIndex(const std::vector<double> &index, const char *name, std::size_t least)
{
  if (index.size() < least) {
    std::ostringstream text;
    text << "closed form: " << name << " has " << index.size() << " points, it needs " << least;
    throw Failure(text.str());
  }
  for (std::size_t i = 0; i < index.size(); ++i) {
    if (!std::isfinite(index[i]))
      throw Failure(std::string("closed form: ") + name + " has a value that is not finite");
    if (i > 0 && !(index[i] > index[i - 1]))
      throw Failure(std::string("closed form: ") + name + " does not increase");
  }
}

}  // namespace

PointFigures pointFigures(const StageFit &output, double inputCrossing)
{
  if (!(output.pole > 0.0) || !std::isfinite(inputCrossing))
    throw Failure("closed form: the stage fit or the input crossing is garbled");
  return {output.initialDelay - inputCrossing, output.timeConstant()};
}

TableFigures tableFigures(const PointFigures &figures, Edge outputEdge,
                          const EdgeThresholds &thresholds, double slewDerate)
{
  checkThresholds(thresholds);
  if (!(slewDerate > 0.0) || !std::isfinite(slewDerate))
    throw Failure("closed form: slew_derate_from_library is not positive");
  if (!(figures.timeConstant > 0.0) || !std::isfinite(figures.timeConstant)
      || !std::isfinite(figures.initialDelay))
    throw Failure("closed form: 1/P is not positive or td is not finite");

  TableFigures table;
  table.delay =
      figures.initialDelay + shareTime(outputEdge, thresholds.delay) * figures.timeConstant;
  table.transition = slewSpan(outputEdge, thresholds) * figures.timeConstant / slewDerate;
  return table;
}

ClosedForm::ClosedForm(std::array<double, 5> coefficients, double logCentre, double logHalfWidth,
                       double loadCentre, double loadHalfWidth, double slewLow, double slewHigh,
                       double loadLow, double loadHigh, double worstResidual)
    : coefficients_(coefficients), logCentre_(logCentre), logHalfWidth_(logHalfWidth),
      loadCentre_(loadCentre), loadHalfWidth_(loadHalfWidth), slewLow_(slewLow),
      slewHigh_(slewHigh), loadLow_(loadLow), loadHigh_(loadHigh), worstResidual_(worstResidual)
{
}

double ClosedForm::evaluate(double slew, double load) const
{
  if (!(slew >= slewLow_ && slew <= slewHigh_ && load >= loadLow_ && load <= loadHigh_)) {
    std::ostringstream text;
    text << "closed form: point (" << slew << " s, " << load << " F) lies outside the block ["
         << slewLow_ << ", " << slewHigh_ << "] s by [" << loadLow_ << ", " << loadHigh_ << "] F";
    throw Failure(text.str());
  }
  double u = (std::log(slew) - logCentre_) / logHalfWidth_;
  double w = (load - loadCentre_) / loadHalfWidth_;
  const auto &a = coefficients_;
  return a[0] + a[1] * u + a[2] * u * u + a[3] * w + a[4] * u * w;
}

ClosedForm fitClosedForm(const std::vector<double> &slews, const std::vector<double> &loads,
                         const std::vector<std::vector<double>> &values)
{
  // check the block
  checkIndex(slews, "the slew index", 3);
  checkIndex(loads, "the load index", 2);
  if (!(slews.front() > 0.0))
    throw Failure("closed form: a slew is not positive");
  if (values.size() != slews.size())
    throw Failure("closed form: row count differs from the slew index");
  for (const auto &row : values) {
    if (row.size() != loads.size())
      throw Failure("closed form: column count differs from the load index");
    for (double value : row)
      if (!std::isfinite(value))
        throw Failure("closed form: a value is not finite");
  }

  // scale both variables onto [-1, 1]
  double logLow = std::log(slews.front()), logHigh = std::log(slews.back());
  double logCentre = 0.5 * (logLow + logHigh), logHalfWidth = 0.5 * (logHigh - logLow);
  double loadCentre = 0.5 * (loads.front() + loads.back());
  double loadHalfWidth = 0.5 * (loads.back() - loads.front());

  // build the least-squares system
  Eigen::Index rows = Eigen::Index(slews.size() * loads.size());
  Eigen::MatrixXd design(rows, 5);
  Eigen::VectorXd target(rows);
  Eigen::Index row = 0;
  for (std::size_t i = 0; i < slews.size(); ++i)
    for (std::size_t j = 0; j < loads.size(); ++j, ++row) {
      double u = (std::log(slews[i]) - logCentre) / logHalfWidth;
      double w = (loads[j] - loadCentre) / loadHalfWidth;
      design.row(row) << 1.0, u, u * u, w, u * w;
      target(row) = values[i][j];
    }

  // solve it by pivoted QR
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
  if (solver.rank() < 5)
    throw Failure("closed form: the block does not determine the five coefficients");
  Eigen::VectorXd solution = solver.solve(target);
  std::array<double, 5> coefficients;
  for (int k = 0; k < 5; ++k)
    coefficients[k] = solution(k);

  // keep the worst residual at the fitted points
  double worstResidual = (design * solution - target).cwiseAbs().maxCoeff();
  return ClosedForm(coefficients, logCentre, logHalfWidth, loadCentre, loadHalfWidth,
                    slews.front(), slews.back(), loads.front(), loads.back(), worstResidual);
}

}  // namespace otpole
