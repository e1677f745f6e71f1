// Terminal charges from ngspice's BSIM4 outputs

#pragma once

#include "tables/Hermite.hh"

#include <array>

namespace otpole {

// The charges that BSIM4's qg, qd, qs and qb outputs leave out, as 1-D curves of one
// device geometry. All values are in the n-type frame (a PMOS as its mirror image).
struct ChargeCorrection
{
  // Gate-side overlap charge against gate minus diffusion voltage.
  // Quantity 0 is the gate-drain overlap, quantity 1 the gate-source overlap.
  HermiteCurve overlap;
  // Gate-edge junction charge at the diffusion against diffusion minus bulk voltage.
  // Quantity 0 is the drain junction, quantity 1 the source junction.
  HermiteCurve gateEdge;
  // Gate-bulk overlap capacitance in farads.
  double gateBulkOverlap = 0.0;
};

// One bias point as ngspice reports it for the model instance, in the n-type frame.
// The voltages are the internal vgs, vds and vbs; the charges are the qg, qd, qs, qb outputs.
struct ReportedBias
{
  double vgs = 0.0;
  double vds = 0.0;
  double vbs = 0.0;
  double gateCharge = 0.0;
  double drainCharge = 0.0;
  double sourceCharge = 0.0;
  double bulkCharge = 0.0;
};

// Gate, drain, source and bulk terminal charges, in the n-type frame.
std::array<double, 4> terminalCharges(const ReportedBias &bias, const ChargeCorrection &correction);

// Running integral of sampled values on a uniform axis, zero where the axis passes 0 V.
// Each interval is integrated as the cubic Hermite curve through the samples.
std::vector<double> integrateFromZero(const UniformAxis &axis, const std::vector<double> &samples);

}  // namespace otpole
