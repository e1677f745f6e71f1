// Analytic device models for the solver tests

#pragma once

#include "common/DeviceModel.hh"
#include "common/Failure.hh"

#include <cmath>
#include <functional>
#include <map>
#include <memory>
#include <string>

namespace otpole::testing {

const double thermalVoltage = 0.025852;

// An EKV-style transistor: smooth from weak to strong inversion, with linear charges.
struct EkvParameters
{
  bool pmos = false;
  double threshold = 0.45;    // V, magnitude
  double slope = 1.3;         // subthreshold slope factor n
  double transconductance = 150e-6;  // k' in A/V^2, times W/L
  double gateOxide = 8.5e-15;        // F/um^2
  double overlap = 0.25e-15;         // F/um of width, each side
  double diffusion = 0.5e-15;        // F/um of width, drain and source to bulk
};

class EkvMosfet : public MosfetModel
{
public:
  EkvMosfet(Geometry geometry, EkvParameters parameters) : geometry_(std::move(geometry)), parameters_(parameters) {}

  const Geometry &geometry() const override { return geometry_; }
  bool isPmos() const override { return parameters_.pmos; }

  void evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const override
  {
    // reject voltages outside a table's range, as the real tables do
    if (std::abs(vgb) > 3.0 || std::abs(vdb) > 3.0 || std::abs(vsb) > 3.0)
      throw Failure("analytic model " + geometry_.key() + ": voltage outside its range");
    out = MosfetEval{};
    double sign = parameters_.pmos ? -1.0 : 1.0;
    double g = sign * vgb, d = sign * vdb, s = sign * vsb;

    // take the forward and reverse inversion terms
    double beta = parameters_.transconductance * geometry_.width * geometry_.fingers / geometry_.length;
    double n = parameters_.slope, ut = thermalVoltage;
    double specific = 2.0 * n * beta * ut * ut;
    double pinch = (g - parameters_.threshold) / n;
    double forwardLog, forwardSigmoid, reverseLog, reverseSigmoid;
    softplus((pinch - s) / (2 * ut), forwardLog, forwardSigmoid);
    softplus((pinch - d) / (2 * ut), reverseLog, reverseSigmoid);
    double current = specific * (forwardLog * forwardLog - reverseLog * reverseLog);
    double dGate = specific * (forwardLog * forwardSigmoid - reverseLog * reverseSigmoid) / (ut * n);
    double dDrain = specific * reverseLog * reverseSigmoid / ut;
    double dSource = -specific * forwardLog * forwardSigmoid / ut;

    // mirror the current for a p-channel device; its gradient keeps its sign
    out.drainCurrent = sign * current;
    out.drainCurrentGrad = {dGate, dDrain, dSource};

    // add the linear charges
    double area = geometry_.width * geometry_.fingers * geometry_.length;
    double width = geometry_.width * geometry_.fingers;
    double cgs = 0.5 * parameters_.gateOxide * area + parameters_.overlap * width;
    double cgd = cgs;
    double cgb = 0.1 * parameters_.gateOxide * area;
    double cdb = parameters_.diffusion * width, csb = cdb;
    out.gateCharge = cgs * (vgb - vsb) + cgd * (vgb - vdb) + cgb * vgb;
    out.drainCharge = cgd * (vdb - vgb) + cdb * vdb;
    out.sourceCharge = cgs * (vsb - vgb) + csb * vsb;
    out.bulkCharge = -(out.gateCharge + out.drainCharge + out.sourceCharge);
    out.gateChargeGrad = {cgs + cgd + cgb, -cgd, -cgs};
    out.drainChargeGrad = {-cgd, cgd + cdb, 0.0};
    out.sourceChargeGrad = {-cgs, 0.0, cgs + csb};
    out.bulkChargeGrad = {-(cgs + cgd + cgb - cgd - cgs), -(cdb), -(csb)};
  }

private:
  static void softplus(double x, double &value, double &sigmoid)
  {
    if (x > 35.0) {
      value = x;
      sigmoid = 1.0;
    } else {
      double e = std::exp(x);
      value = std::log1p(e);
      sigmoid = e / (1.0 + e);
    }
  }

  Geometry geometry_;
  EkvParameters parameters_;
};

// A diode-like junction with a linear charge; p-type when the model name holds "pfet".
class DiodeJunction : public JunctionModel
{
public:
  explicit DiodeJunction(std::string model) : model_(std::move(model)) {}

  const std::string &model() const override { return model_; }

  void evaluate(double v, double area, double perimeter, double width, JunctionEval &out) const override
  {
    (void)width;
    bool ptype = model_.find("pfet") != std::string::npos;
    double forward = ptype ? v : -v;
    double saturation = 1e-18 * area + 1e-19 * perimeter;
    double e = std::exp(std::min(forward, 1.2) / thermalVoltage);
    double current = saturation * (e - 1.0);
    double conductance = saturation * e / thermalVoltage;
    out.current = ptype ? current : -current;
    out.conductance = conductance;
    double capacitance = 1e-15 * area + 0.1e-15 * perimeter;
    out.charge = capacitance * v;
    out.capacitance = capacitance;
  }

private:
  std::string model_;
};

// A two-terminal nonlinear capacitor between gate and bulk: Q = c0 v + c3 v^3, no current.
class NonlinearCapacitor : public MosfetModel
{
public:
  NonlinearCapacitor(Geometry geometry, double c0, double c3) : geometry_(std::move(geometry)), c0_(c0), c3_(c3) {}
  const Geometry &geometry() const override { return geometry_; }
  bool isPmos() const override { return false; }
  void evaluate(double vgb, double, double, MosfetEval &out) const override
  {
    out = MosfetEval{};
    out.gateCharge = c0_ * vgb + c3_ * vgb * vgb * vgb;
    out.bulkCharge = -out.gateCharge;
    out.gateChargeGrad = {c0_ + 3 * c3_ * vgb * vgb, 0.0, 0.0};
    out.bulkChargeGrad = {-out.gateChargeGrad[0], 0.0, 0.0};
  }
  double charge(double v) const { return c0_ * v + c3_ * v * v * v; }

private:
  Geometry geometry_;
  double c0_, c3_;
};

// A drain current I0 atan((vdb - vgb) / width), on which Newton from far away cycles.
class ArctanDevice : public MosfetModel
{
public:
  ArctanDevice(Geometry geometry, double scale, double width)
      : geometry_(std::move(geometry)), scale_(scale), width_(width)
  {
  }
  const Geometry &geometry() const override { return geometry_; }
  bool isPmos() const override { return false; }
  void evaluate(double vgb, double vdb, double, MosfetEval &out) const override
  {
    out = MosfetEval{};
    double u = (vdb - vgb) / width_;
    out.drainCurrent = scale_ * std::atan(u);
    double slope = scale_ / (width_ * (1.0 + u * u));
    out.drainCurrentGrad = {-slope, slope, 0.0};
  }

private:
  Geometry geometry_;
  double scale_, width_;
};

// Wraps a model and fails a window of its calls: it throws on the calls numbered
// first to first + count - 1, or gives NaN there when asked to.
class FailingWindow : public MosfetModel
{
public:
  FailingWindow(const MosfetModel &inner, long first, long count, bool notANumber)
      : inner_(inner), first_(first), count_(count), notANumber_(notANumber)
  {
  }
  const Geometry &geometry() const override { return inner_.geometry(); }
  bool isPmos() const override { return inner_.isPmos(); }
  void evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const override
  {
    long call = ++calls_;
    inner_.evaluate(vgb, vdb, vsb, out);
    if (call >= first_ && call < first_ + count_) {
      if (!notANumber_)
        throw Failure("planted model failure at call " + std::to_string(call));
      out.drainCurrent = std::nan("");
    }
  }
  long calls() const { return calls_; }

private:
  const MosfetModel &inner_;
  long first_, count_;
  bool notANumber_;
  mutable long calls_ = 0;
};

// A library of owned models, keyed by geometry and junction model name.
class AnalyticLibrary : public DeviceLibrary
{
public:
  const MosfetModel &mosfet(const Geometry &geometry) const override
  {
    auto found = mosfets_.find(geometry);
    if (found == mosfets_.end())
      throw Failure("analytic library has no table for " + geometry.key());
    return *found->second;
  }
  const JunctionModel &junction(const std::string &model) const override
  {
    auto found = junctions_.find(model);
    if (found == junctions_.end())
      throw Failure("analytic library has no junction " + model);
    return *found->second;
  }

  template <typename Model, typename... Arguments> Model &add(const Geometry &geometry, Arguments &&...arguments)
  {
    auto model = std::make_unique<Model>(geometry, std::forward<Arguments>(arguments)...);
    Model &reference = *model;
    mosfets_[geometry] = std::move(model);
    return reference;
  }
  void replace(const Geometry &geometry, std::unique_ptr<MosfetModel> model) { mosfets_[geometry] = std::move(model); }
  void addJunction(const std::string &model) { junctions_[model] = std::make_unique<DiodeJunction>(model); }

private:
  std::map<Geometry, std::unique_ptr<MosfetModel>> mosfets_;
  std::map<std::string, std::unique_ptr<JunctionModel>> junctions_;
};

inline Geometry geometry(const std::string &model, double width, double length, int fingers = 1)
{
  Geometry result;
  result.model = model;
  result.width = width;
  result.length = length;
  result.fingers = fingers;
  return result;
}

// The kit's inverter geometries with EKV models and junctions.
inline void addInverterDevices(AnalyticLibrary &library)
{
  EkvParameters n;
  EkvParameters p;
  p.pmos = true;
  p.transconductance = 50e-6;
  library.add<EkvMosfet>(geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15), n);
  library.add<EkvMosfet>(geometry("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), p);
  library.addJunction("sky130_fd_pr__nfet_01v8");
  library.addJunction("sky130_fd_pr__pfet_01v8_hvt");
}

}  // namespace otpole::testing
