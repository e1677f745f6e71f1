// Synthetic device tables for the unit tests

#pragma once

#include "tables/DeviceTables.hh"

#include <array>
#include <cmath>

namespace otpole {
namespace synthetic {

// Quantity q of the stored forward table at (x = vgb, y = vds, z = vsb) in the n-type frame;
// degree two in each variable, so the interpolant reproduces it exactly.
inline double stored(int q, double x, double y, double z)
{
  double a = 1.0 + 0.1 * q;
  return a * (1 + 0.5 * x - 0.2 * x * x) * (0.3 + y - 0.1 * y * y) * (2 + (q - 2.5) * 0.2 * z + 0.05 * z * z)
      + 0.01 * q * x * y * z - 0.02 * q;
}

inline HermiteCurve flatCurve(const char *name)
{
  return HermiteCurve(UniformAxis{name, -6.0, 3.0, 4}, 2, std::vector<double>(8, 0.0));
}

// A table of the given model over the design range on a coarse grid.
inline IntrinsicTable table(const std::string &model, double width)
{
  bool pmos = isPmosModel(model);
  std::array<UniformAxis, 3> axes = {UniformAxis{pmos ? "vbg" : "vgb", -0.4, 0.58, 6},
                                     UniformAxis{pmos ? "vsd" : "vds", 0.0, 0.58, 6},
                                     UniformAxis{pmos ? "vbs" : "vsb", -0.4, 0.58, 6}};
  std::vector<double> values;
  for (int i = 0; i < 6; ++i)
    for (int j = 0; j < 6; ++j)
      for (int k = 0; k < 6; ++k)
        for (int q = 0; q < IntrinsicQuantityCount; ++q)
          values.push_back(stored(q, axes[0].at(i), axes[1].at(j), axes[2].at(k)));
  ChargeCorrection correction{flatCurve("vgx"), flatCurve("vxb"), 1e-20};
  return IntrinsicTable(Geometry{model, width, 0.15, 1}, HermiteGrid3(axes, IntrinsicQuantityCount, values),
                        correction, VoltageRange{-0.4, 2.5});
}

// What the table must return at a real bias: the n-type frame, the fold and the polarity.
inline std::array<double, IntrinsicQuantityCount> expected(bool pmos, double vgb, double vdb, double vsb)
{
  double sign = pmos ? -1.0 : 1.0;
  double g = sign * vgb, d = sign * vdb, s = sign * vsb;
  std::array<double, IntrinsicQuantityCount> f;
  bool reverse = d < s;
  for (int q = 0; q < IntrinsicQuantityCount; ++q)
    f[q] = reverse ? stored(q, g, s - d, d) : stored(q, g, d - s, s);
  std::array<double, IntrinsicQuantityCount> out = f;
  if (reverse) {
    out[DrainCurrent] = -(f[DrainCurrent] + f[BulkCurrent]);
    out[DrainCharge] = f[SourceCharge];
    out[SourceCharge] = f[DrainCharge];
  }
  for (double &value : out)
    value *= sign;
  return out;
}

inline std::array<double, IntrinsicQuantityCount> values(const MosfetEval &e)
{
  return {e.drainCurrent, e.bulkCurrent, e.gateCharge, e.drainCharge, e.sourceCharge, e.bulkCharge};
}

inline std::array<std::array<double, 3>, IntrinsicQuantityCount> gradients(const MosfetEval &e)
{
  return {e.drainCurrentGrad, e.bulkCurrentGrad, e.gateChargeGrad, e.drainChargeGrad, e.sourceChargeGrad,
          e.bulkChargeGrad};
}

}  // namespace synthetic
}  // namespace otpole
