// Device model interfaces shared by the tables and the solver

#pragma once

#include <array>
#include <string>

namespace otpole {

// One transistor geometry, as the extracted netlist names it (W and L in um).
struct Geometry
{
  std::string model;  // e.g. sky130_fd_pr__nfet_01v8
  double width = 0.0;
  double length = 0.0;
  int fingers = 1;

  bool operator<(const Geometry &other) const;
  bool operator==(const Geometry &other) const;
  std::string key() const;  // e.g. sky130_fd_pr__nfet_01v8_w0.420_l0.150_nf1
};

// Intrinsic MOSFET figures at one bias, in real polarity.
// Voltages are terminal voltages minus the bulk voltage. Currents flow into the terminal.
// Charges are terminal charges in coulombs. Each gradient is with respect to (vgb, vdb, vsb).
struct MosfetEval
{
  double drainCurrent = 0.0;
  double bulkCurrent = 0.0;
  double gateCharge = 0.0;
  double drainCharge = 0.0;
  double sourceCharge = 0.0;
  double bulkCharge = 0.0;
  std::array<double, 3> drainCurrentGrad{};
  std::array<double, 3> bulkCurrentGrad{};
  std::array<double, 3> gateChargeGrad{};
  std::array<double, 3> drainChargeGrad{};
  std::array<double, 3> sourceChargeGrad{};
  std::array<double, 3> bulkChargeGrad{};
};

class MosfetModel
{
public:
  virtual ~MosfetModel() = default;
  virtual const Geometry &geometry() const = 0;
  virtual bool isPmos() const = 0;
  // Throws Failure when a voltage lies outside the swept range.
  virtual void evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const = 0;
};

// Diffusion-to-bulk junction figures of one terminal, in real polarity.
// v is the diffusion voltage minus the bulk voltage; current and charge are at the diffusion terminal.
struct JunctionEval
{
  double current = 0.0;
  double charge = 0.0;
  double conductance = 0.0;  // d current / d v
  double capacitance = 0.0;  // d charge / d v
};

class JunctionModel
{
public:
  virtual ~JunctionModel() = default;
  virtual const std::string &model() const = 0;
  // area in um^2 and perimeter in um, as the netlist gives AD/AS and PD/PS; width is the
  // device width in um, so that the gate-edge part already held in the intrinsic table is not counted twice.
  virtual void evaluate(double v, double area, double perimeter, double width, JunctionEval &out) const = 0;
};

// The models of one corner, by geometry and by junction model name.
class DeviceLibrary
{
public:
  virtual ~DeviceLibrary() = default;
  // Both throw Failure when the corner has no such table.
  virtual const MosfetModel &mosfet(const Geometry &geometry) const = 0;
  virtual const JunctionModel &junction(const std::string &model) const = 0;
};

}  // namespace otpole
