// Device tables of one process and temperature

#include "tables/DeviceTables.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace otpole {

std::string TableIdentity::name() const
{
  // write the temperature as the kit's corner names do
  std::string code = formatNumber(std::fabs(temperature));
  std::replace(code.begin(), code.end(), '.', 'p');
  std::size_t digits = temperature < 0 ? 2 : 3;
  if (code.find('p') == std::string::npos && code.size() < digits)
    code.insert(0, digits - code.size(), '0');
  return process + "_" + (temperature < 0 ? "n" : "") + code + "C";
}

namespace {

const char *const intrinsicNames[IntrinsicQuantityCount] = {
    "drain_current", "bulk_current", "gate_charge", "drain_charge", "source_charge", "bulk_charge"};

const char *const junctionNames[JunctionQuantityCount] = {
    "area_current", "perimeter_current", "gate_edge_current", "zero_geometry_current", "area_charge",
    "perimeter_charge"};

const char *const nmosAxes[3] = {"vgb", "vds", "vsb"};
const char *const pmosAxes[3] = {"vbg", "vsd", "vbs"};

void setIdentity(TableFile &file, const char *kind, const TableIdentity &identity, const std::string &model, bool pmos)
{
  file.setField("kind", kind);
  file.setField("process", identity.process);
  file.setField("temperature", formatNumber(identity.temperature));
  file.setField("model", model);
  file.setField("polarity", pmos ? "p" : "n");
  file.setField("frame", pmos ? "bulk minus terminal, values negated" : "terminal minus bulk");
}

void expectIdentity(const TableFile &file, const char *kind, const TableIdentity &identity, const std::string &model)
{
  file.expectField("kind", kind);
  file.expectField("process", identity.process);
  file.expectField("temperature", formatNumber(identity.temperature));
  file.expectField("model", model);
  file.expectField("polarity", isPmosModel(model) ? "p" : "n");
}

void expectQuantities(const TableBlock &block, std::size_t axisCount, const std::vector<std::string> &names)
{
  if (block.axes.size() != axisCount || block.quantities != names)
    throw Failure("table block " + block.name + " does not hold the expected axes and quantities");
}

std::vector<std::string> nameList(const char *const *names, int count)
{
  return std::vector<std::string>(names, names + count);
}

// Throw unless a bias in the n-type frame lies in the range; the message gives the real voltage.
void checkRange(const VoltageRange &range, double coordinate, bool pmos, const char *name, const std::string &owner)
{
  double tolerance = 1e-9;
  if (coordinate >= range.low - tolerance && coordinate <= range.high + tolerance)
    return;
  double low = pmos ? -range.high : range.low;
  double high = pmos ? -range.low : range.high;
  char text[240];
  std::snprintf(text, sizeof text, ": %s = %.6g V is outside the swept range %.6g V to %.6g V", name,
                pmos ? -coordinate : coordinate, low, high);
  throw Failure(owner + text);
}

bool covers(const UniformAxis &axis, double low, double high)
{
  double tolerance = 1e-9;
  return axis.start <= low + tolerance && axis.stop() >= high - tolerance;
}

void setRange(TableFile &file, const VoltageRange &range)
{
  file.setField("range_low", formatNumber(range.low));
  file.setField("range_high", formatNumber(range.high));
}

double numberField(const TableFile &file, const std::string &key)
{
  const std::string &text = file.field(key);
  try {
    std::size_t used = 0;
    double value = std::stod(text, &used);
    if (used == text.size())
      return value;
  } catch (const std::exception &) {
  }
  throw Failure("table field " + key + " has a garbled number '" + text + "'");
}

VoltageRange readRange(const TableFile &file)
{
  return VoltageRange{numberField(file, "range_low"), numberField(file, "range_high")};
}

}  // namespace

bool isPmosModel(const std::string &model)
{
  bool p = model.find("pfet") != std::string::npos || model.find("pmos") != std::string::npos;
  bool n = model.find("nfet") != std::string::npos || model.find("nmos") != std::string::npos;
  if (p == n)
    throw Failure("cannot tell the polarity of device model '" + model + "'");
  return p;
}

const char *intrinsicQuantityName(int quantity)
{
  if (quantity < 0 || quantity >= IntrinsicQuantityCount)
    throw Failure("no intrinsic table quantity " + std::to_string(quantity));
  return intrinsicNames[quantity];
}

const char *junctionQuantityName(int quantity)
{
  if (quantity < 0 || quantity >= JunctionQuantityCount)
    throw Failure("no junction table quantity " + std::to_string(quantity));
  return junctionNames[quantity];
}

IntrinsicTable::IntrinsicTable(Geometry geometry, HermiteGrid3 grid, ChargeCorrection correction, VoltageRange range)
    : geometry_(std::move(geometry)), grid_(std::move(grid)), correction_(std::move(correction)), range_(range)
{
  pmos_ = isPmosModel(geometry_.model);
  key_ = geometry_.key();
  if (grid_.quantityCount() != IntrinsicQuantityCount)
    throw Failure(geometry_.key() + ": intrinsic table has the wrong number of quantities");
  const char *const *names = pmos_ ? pmosAxes : nmosAxes;
  for (int a = 0; a < 3; ++a)
    if (grid_.axes()[a].name != names[a])
      throw Failure(geometry_.key() + ": intrinsic table axis " + grid_.axes()[a].name + " where " + names[a]
                    + " was expected");

  // check that the grid covers the folded range
  const auto &axes = grid_.axes();
  if (!(range_.high > range_.low) || !covers(axes[0], range_.low, range_.high)
      || std::fabs(axes[1].start) > 1e-12 || !covers(axes[1], 0.0, range_.high - range_.low)
      || !covers(axes[2], range_.low, range_.high))
    throw Failure(geometry_.key() + ": intrinsic table grid does not cover its stated voltage range");
}

void IntrinsicTable::evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const
{
  // map the bias into the n-type frame and check it
  double sign = pmos_ ? -1.0 : 1.0;
  double gate = sign * vgb;
  double drain = sign * vdb;
  double source = sign * vsb;
  checkRange(range_, gate, pmos_, "vgb", key_);
  checkRange(range_, drain, pmos_, "vdb", key_);
  checkRange(range_, source, pmos_, "vsb", key_);

  // fold reverse operation onto the forward grid by exchanging drain and source
  bool reverse = drain < source;
  std::array<double, 3> point = {gate, reverse ? source - drain : drain - source, reverse ? drain : source};
  double values[IntrinsicQuantityCount];
  std::array<double, 3> gradients[IntrinsicQuantityCount];
  grid_.evaluate(point, values, gradients);

  // map gradients over (vgb, |vds|, lower diffusion) back to (vgb, vdb, vsb)
  auto unfold = [reverse](const std::array<double, 3> &t) {
    return reverse ? std::array<double, 3>{t[0], t[2] - t[1], t[1]} : std::array<double, 3>{t[0], t[1], t[2] - t[1]};
  };

  // exchange drain and source figures back
  // The table holds no gate current, so the source current is minus the drain and bulk currents.
  double drainCurrent = values[DrainCurrent];
  std::array<double, 3> drainCurrentGrad = gradients[DrainCurrent];
  int drainCharge = DrainCharge;
  int sourceCharge = SourceCharge;
  if (reverse) {
    drainCurrent = -(values[DrainCurrent] + values[BulkCurrent]);
    for (int a = 0; a < 3; ++a)
      drainCurrentGrad[a] = -(gradients[DrainCurrent][a] + gradients[BulkCurrent][a]);
    std::swap(drainCharge, sourceCharge);
  }

  // return to real polarity
  // A mirrored value is -T(-v), so its gradient with respect to v is +T'(-v).
  out.drainCurrent = sign * drainCurrent;
  out.bulkCurrent = sign * values[BulkCurrent];
  out.gateCharge = sign * values[GateCharge];
  out.drainCharge = sign * values[drainCharge];
  out.sourceCharge = sign * values[sourceCharge];
  out.bulkCharge = sign * values[BulkCharge];
  out.drainCurrentGrad = unfold(drainCurrentGrad);
  out.bulkCurrentGrad = unfold(gradients[BulkCurrent]);
  out.gateChargeGrad = unfold(gradients[GateCharge]);
  out.drainChargeGrad = unfold(gradients[drainCharge]);
  out.sourceChargeGrad = unfold(gradients[sourceCharge]);
  out.bulkChargeGrad = unfold(gradients[BulkCharge]);
}

double IntrinsicTable::largestMagnitude(int quantity) const
{
  // visit only nodes that a bias inside the range can reach
  // The forward grid runs vds up to the full span above every source voltage, so its far corner
  // lies past the range, where charges are larger than any that a caller can ask for.
  const auto &axes = grid_.axes();
  double largest = 0.0;
  for (int i = 0; i < axes[0].count; ++i)
    for (int j = 0; j < axes[1].count; ++j)
      for (int k = 0; k < axes[2].count; ++k)
        if (axes[1].at(j) + axes[2].at(k) <= range_.high + 1e-9)
          largest = std::max(largest, std::fabs(grid_.node(i, j, k, quantity)));
  return largest;
}

TableFile IntrinsicTable::toFile(const TableIdentity &identity) const
{
  TableFile file;
  setIdentity(file, "intrinsic", identity, geometry_.model, pmos_);
  file.setField("geometry", geometry_.key());
  file.setField("width", formatNumber(geometry_.width));
  file.setField("length", formatNumber(geometry_.length));
  file.setField("fingers", std::to_string(geometry_.fingers));
  file.setField("junctions", "gate edge only, area zero and perimeter equal to the width");
  file.setField("fold", "forward half only; vds < 0 is read by exchanging drain and source");
  setRange(file, range_);
  char number[64];
  std::snprintf(number, sizeof number, "%.17g", correction_.gateBulkOverlap);
  file.setField("gate_bulk_overlap", number);

  // store the 3-D table and the two correction curves
  TableBlock intrinsic{"intrinsic", {grid_.axes()[0], grid_.axes()[1], grid_.axes()[2]},
                       nameList(intrinsicNames, IntrinsicQuantityCount), grid_.values()};
  TableBlock overlap{"overlap", {correction_.overlap.axis()}, {"gate_drain_overlap_charge", "gate_source_overlap_charge"},
                     correction_.overlap.values()};
  TableBlock gateEdge{"gate_edge", {correction_.gateEdge.axis()}, {"drain_gate_edge_charge", "source_gate_edge_charge"},
                      correction_.gateEdge.values()};
  file.blocks = {intrinsic, overlap, gateEdge};
  return file;
}

std::unique_ptr<IntrinsicTable> IntrinsicTable::fromFile(const TableFile &file, const TableIdentity &identity,
                                                         const Geometry &geometry)
{
  // check that the file is the one asked for
  expectIdentity(file, "intrinsic", identity, geometry.model);
  file.expectField("geometry", geometry.key());

  // rebuild the table and its correction curves
  const TableBlock &intrinsic = file.block("intrinsic");
  expectQuantities(intrinsic, 3, nameList(intrinsicNames, IntrinsicQuantityCount));
  const TableBlock &overlap = file.block("overlap");
  expectQuantities(overlap, 1, {"gate_drain_overlap_charge", "gate_source_overlap_charge"});
  const TableBlock &gateEdge = file.block("gate_edge");
  expectQuantities(gateEdge, 1, {"drain_gate_edge_charge", "source_gate_edge_charge"});
  ChargeCorrection correction;
  correction.overlap = HermiteCurve(overlap.axes[0], 2, overlap.values);
  correction.gateEdge = HermiteCurve(gateEdge.axes[0], 2, gateEdge.values);
  const std::string &gateBulk = file.field("gate_bulk_overlap");
  try {
    std::size_t used = 0;
    correction.gateBulkOverlap = std::stod(gateBulk, &used);
    if (used != gateBulk.size())
      throw Failure("");
  } catch (const std::exception &) {
    throw Failure(geometry.key() + ": garbled gate_bulk_overlap '" + gateBulk + "'");
  }
  HermiteGrid3 grid({intrinsic.axes[0], intrinsic.axes[1], intrinsic.axes[2]}, IntrinsicQuantityCount,
                    intrinsic.values);
  return std::make_unique<IntrinsicTable>(geometry, std::move(grid), std::move(correction), readRange(file));
}

JunctionTable::JunctionTable(std::string model, HermiteCurve curve, VoltageRange range)
    : model_(std::move(model)), curve_(std::move(curve)), range_(range)
{
  pmos_ = isPmosModel(model_);
  owner_ = model_ + " junction";
  if (curve_.quantityCount() != JunctionQuantityCount)
    throw Failure(model_ + ": junction table has the wrong number of quantities");
  const char *expected = pmos_ ? "vbd" : "vdb";
  if (curve_.axis().name != expected)
    throw Failure(model_ + ": junction table axis " + curve_.axis().name + " where " + expected + " was expected");
  if (!(range_.high > range_.low) || !covers(curve_.axis(), range_.low, range_.high))
    throw Failure(model_ + ": junction table does not cover its stated voltage range");
}

void JunctionTable::evaluate(double v, double area, double perimeter, double width, JunctionEval &out) const
{
  // map the bias into the stored frame
  double sign = pmos_ ? -1.0 : 1.0;
  double u = sign * v;
  checkRange(range_, u, pmos_, "vdb", owner_);

  // read the area, perimeter and gate-edge parts
  double slope[JunctionQuantityCount];
  double value[JunctionQuantityCount];
  for (int q = 0; q < JunctionQuantityCount; ++q)
    value[q] = curve_.evaluate(u, q, &slope[q]);
  double isolation = perimeter - width;

  // sum the currents of a diffusion that reaches past the gate edge
  // BSIM4 gives a diffusion with neither area nor perimeter past the gate edge a fixed diode,
  // which the intrinsic table already holds, and counts a perimeter below the width as negative.
  double current = 0.0;
  double conductance = 0.0;
  if (area > 0.0 || isolation > 0.0) {
    current = area * value[AreaCurrent] + isolation * value[PerimeterCurrent] + width * value[GateEdgeCurrent]
        - value[ZeroGeometryCurrent];
    conductance = area * slope[AreaCurrent] + isolation * slope[PerimeterCurrent] + width * slope[GateEdgeCurrent]
        - slope[ZeroGeometryCurrent];
  }

  // sum the charges; BSIM4 drops a negative sidewall under reverse bias only
  double charge = area * value[AreaCharge];
  double capacitance = area * slope[AreaCharge];
  if (isolation > 0.0 || u <= 0.0) {
    charge += isolation * value[PerimeterCharge];
    capacitance += isolation * slope[PerimeterCharge];
  }

  // return to real polarity
  out.current = sign * current;
  out.charge = sign * charge;
  out.conductance = conductance;
  out.capacitance = capacitance;
}

TableFile JunctionTable::toFile(const TableIdentity &identity) const
{
  TableFile file;
  setIdentity(file, "junction", identity, model_, pmos_);
  file.setField("perimeter", "isolation edge only, the stated perimeter less the device width");
  file.setField("sweep", "diffusion minus bulk in the n-type frame");
  setRange(file, range_);
  file.blocks = {TableBlock{"junction", {curve_.axis()}, nameList(junctionNames, JunctionQuantityCount), curve_.values()}};
  return file;
}

std::unique_ptr<JunctionTable> JunctionTable::fromFile(const TableFile &file, const TableIdentity &identity,
                                                       const std::string &model)
{
  expectIdentity(file, "junction", identity, model);
  const TableBlock &block = file.block("junction");
  expectQuantities(block, 1, nameList(junctionNames, JunctionQuantityCount));
  return std::make_unique<JunctionTable>(model, HermiteCurve(block.axes[0], JunctionQuantityCount, block.values),
                                         readRange(file));
}

std::string intrinsicTablePath(const std::string &folder, const Geometry &geometry)
{
  return folder + "/" + geometry.key() + ".tbl";
}

std::string junctionTablePath(const std::string &folder, const std::string &model)
{
  return folder + "/" + model + ".junction.tbl";
}

TableSet::TableSet(std::string folder, TableIdentity identity) : folder_(std::move(folder)), identity_(std::move(identity))
{
}

const IntrinsicTable &TableSet::intrinsic(const Geometry &geometry) const
{
  std::lock_guard<std::mutex> lock(mutex_);
  auto found = intrinsics_.find(geometry);
  if (found != intrinsics_.end())
    return *found->second;
  std::string path = intrinsicTablePath(folder_, geometry);
  try {
    auto table = IntrinsicTable::fromFile(readTableFile(path), identity_, geometry);
    return *intrinsics_.emplace(geometry, std::move(table)).first->second;
  } catch (const Failure &failure) {
    throw Failure(std::string("tables ") + identity_.name() + " have no usable table for " + geometry.key() + ": "
                  + failure.what());
  }
}

const JunctionModel &TableSet::junction(const std::string &model) const
{
  std::lock_guard<std::mutex> lock(mutex_);
  auto found = junctions_.find(model);
  if (found != junctions_.end())
    return *found->second;
  std::string path = junctionTablePath(folder_, model);
  try {
    auto table = JunctionTable::fromFile(readTableFile(path), identity_, model);
    return *junctions_.emplace(model, std::move(table)).first->second;
  } catch (const Failure &failure) {
    throw Failure(std::string("tables ") + identity_.name() + " have no usable junction table for " + model + ": "
                  + failure.what());
  }
}

}  // namespace otpole
