// Square-law hand calculation of the output stage

#include "flow/HandCheck.hh"

#include "common/Failure.hh"

#include <cmath>

namespace otpole {

double squareLawCurrent(const SquareLaw &law, double vgs, double vds)
{
  double overdrive = vgs - law.threshold;
  if (overdrive <= 0.0)
    return 0.0;
  if (vds < overdrive)
    return law.beta * (overdrive * vds - 0.5 * vds * vds);
  return 0.5 * law.beta * overdrive * overdrive;
}

SquareLaw squareLawFromTable(const MosfetModel &model, double rail, double multiplier)
{
  // read two saturated currents
  double sign = model.isPmos() ? -1.0 : 1.0;
  double low = 0.75 * rail, high = rail;
  MosfetEval eval;
  model.evaluate(sign * low, sign * rail, 0.0, eval);
  double currentLow = std::fabs(eval.drainCurrent) * multiplier;
  model.evaluate(sign * high, sign * rail, 0.0, eval);
  double currentHigh = std::fabs(eval.drainCurrent) * multiplier;
  if (!(currentHigh > currentLow && currentLow > 0.0))
    throw Failure(model.geometry().key() + ": the table gives no square-law fit");

  // solve sqrt(2 I / beta) = Vgs - Vt through both
  double rootLow = std::sqrt(currentLow), rootHigh = std::sqrt(currentHigh);
  SquareLaw law;
  law.threshold = (low * rootHigh - high * rootLow) / (rootHigh - rootLow);
  law.beta = 2.0 * std::pow((rootHigh - rootLow) / (high - low), 2);
  return law;
}

double handTimeConstant(const SquareLaw &law, double rail, double load, Edge outputEdge, double slewLower,
                        double slewUpper)
{
  if (!(load > 0.0 && rail > 0.0 && slewLower > 0.0 && slewUpper > slewLower && slewUpper < 1.0))
    throw Failure("hand calculation: garbled load, rail or thresholds");

  // integrate C dV / I between the thresholds by the midpoint rule
  const int pieces = 2000;
  double time = 0.0;
  for (int k = 0; k < pieces; ++k) {
    double share = slewLower + (slewUpper - slewLower) * (k + 0.5) / pieces;
    double output = share * rail;
    double vds = outputEdge == Edge::Rise ? rail - output : output;
    double current = squareLawCurrent(law, rail, vds);
    if (current <= 0.0)
      throw Failure("hand calculation: the square law gives no current at " + std::to_string(output) + " V");
    time += load * rail * (slewUpper - slewLower) / pieces / current;
  }

  // divide by the exponential's span between the same shares
  double span = outputEdge == Edge::Rise ? std::log((1.0 - slewLower) / (1.0 - slewUpper))
                                         : std::log(slewUpper / slewLower);
  return time / span;
}

}  // namespace otpole
