// Terminal charges from ngspice's BSIM4 outputs

#include "tables/TerminalCharge.hh"

#include "common/Failure.hh"

#include <cmath>

namespace otpole {

std::array<double, 4> terminalCharges(const ReportedBias &bias, const ChargeCorrection &correction)
{
  double vgd = bias.vgs - bias.vds;
  double vgb = bias.vgs - bias.vbs;
  double vdb = bias.vds - bias.vbs;
  double vsb = -bias.vbs;

  // swap drain and source outputs in reverse mode
  // BSIM4 reports qd and qs of the terminal that acts as drain, which is the source when vds < 0.
  bool reverse = bias.vds < 0.0;
  double drainIntrinsic = reverse ? bias.sourceCharge : bias.drainCharge;
  double sourceIntrinsic = reverse ? bias.drainCharge : bias.sourceCharge;

  // look up the overlap and gate-edge junction charges
  double overlapDrain = correction.overlap.evaluate(vgd, 0);
  double overlapSource = correction.overlap.evaluate(bias.vgs, 1);
  double edgeDrain = correction.gateEdge.evaluate(vdb, 0);
  double edgeSource = correction.gateEdge.evaluate(vsb, 1);
  double gateBulk = correction.gateBulkOverlap * vgb;

  // add them to the intrinsic charges
  std::array<double, 4> charges;
  charges[0] = bias.gateCharge + overlapDrain + overlapSource + gateBulk;
  charges[1] = drainIntrinsic - overlapDrain + edgeDrain;
  charges[2] = sourceIntrinsic - overlapSource + edgeSource;
  charges[3] = bias.bulkCharge - gateBulk - edgeDrain - edgeSource;
  return charges;
}

std::vector<double> integrateFromZero(const UniformAxis &axis, const std::vector<double> &samples)
{
  axis.check();
  if (samples.size() != std::size_t(axis.count))
    throw Failure("integral on axis " + axis.name + " has the wrong number of samples");

  // find the node at 0 V
  double position = -axis.start / axis.step;
  int zero = int(std::lround(position));
  if (std::fabs(position - zero) > 1e-6 || zero < 0 || zero >= axis.count)
    throw Failure("axis " + axis.name + " has no node at 0 V");

  // estimate node slopes by finite differences
  int last = axis.count - 1;
  std::vector<double> slope(samples.size());
  for (int i = 0; i <= last; ++i) {
    if (i == 0)
      slope[i] = (-3 * samples[0] + 4 * samples[1] - samples[2]) / (2 * axis.step);
    else if (i == last)
      slope[i] = (3 * samples[last] - 4 * samples[last - 1] + samples[last - 2]) / (2 * axis.step);
    else
      slope[i] = (samples[i + 1] - samples[i - 1]) / (2 * axis.step);
  }

  // integrate each interval of the Hermite curve outward from 0 V
  double h = axis.step;
  auto interval = [&](int i) {
    return h * (samples[i] + samples[i + 1]) / 2 + h * h * (slope[i] - slope[i + 1]) / 12;
  };
  std::vector<double> integral(samples.size(), 0.0);
  for (int i = zero + 1; i <= last; ++i)
    integral[i] = integral[i - 1] + interval(i - 1);
  for (int i = zero - 1; i >= 0; --i)
    integral[i] = integral[i + 1] - interval(i);
  return integral;
}

}  // namespace otpole
