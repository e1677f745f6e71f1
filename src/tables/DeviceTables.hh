// Device tables of one process and temperature

#pragma once

#include "common/DeviceModel.hh"
#include "tables/Hermite.hh"
#include "tables/TableFile.hh"
#include "tables/TerminalCharge.hh"

#include <map>
#include <memory>
#include <mutex>
#include <string>

namespace otpole {

// What a table depends on besides its geometry and the model files, as its header states it.
// Every corner of one process and temperature shares the tables, since they do not depend on
// the supply.
struct TableIdentity
{
  std::string process;  // tt, ss or ff
  double temperature = 25.0;

  // The folder name, such as tt_025C or ff_n40C.
  std::string name() const;
};

// Terminal voltages, referred to the bulk, that a table answers for.
struct VoltageRange
{
  double low = -0.4;
  double high = 2.5;
};

// True for a PMOS model name; throws Failure for a name that states no polarity.
bool isPmosModel(const std::string &model);

// Quantities of an intrinsic table, in storage order.
enum IntrinsicQuantity {
  DrainCurrent,
  BulkCurrent,
  GateCharge,
  DrainCharge,
  SourceCharge,
  BulkCharge,
  IntrinsicQuantityCount
};
const char *intrinsicQuantityName(int quantity);

// Quantities of a junction table, in storage order. Currents are in A per um^2, A per um
// and A per um of gate edge; the zero-geometry current is the fixed diode that BSIM4 puts
// on a diffusion with neither area nor perimeter, which the intrinsic table already holds.
enum JunctionQuantity {
  AreaCurrent,
  PerimeterCurrent,
  GateEdgeCurrent,
  ZeroGeometryCurrent,
  AreaCharge,
  PerimeterCharge,
  JunctionQuantityCount
};
const char *junctionQuantityName(int quantity);

// The table of one geometry. Stored values are in the n-type frame: a PMOS table holds
// its mirror image over bulk minus terminal voltages, with currents and charges negated.
// The grid holds forward operation only, over (vgb, vds >= 0, vsb); a bias with vds < 0 is read
// by exchanging drain and source, so the kink that BSIM4's charges have at vds = 0 falls on
// the edge of the grid instead of inside a cell.
class IntrinsicTable : public MosfetModel
{
public:
  IntrinsicTable(Geometry geometry, HermiteGrid3 grid, ChargeCorrection correction, VoltageRange range);

  const Geometry &geometry() const override { return geometry_; }
  bool isPmos() const override { return pmos_; }
  void evaluate(double vgb, double vdb, double vsb, MosfetEval &out) const override;

  const HermiteGrid3 &grid() const { return grid_; }
  const ChargeCorrection &correction() const { return correction_; }
  const VoltageRange &range() const { return range_; }
  // Largest magnitude of one quantity over the grid nodes inside the voltage range.
  double largestMagnitude(int quantity) const;

  TableFile toFile(const TableIdentity &identity) const;
  // Throws Failure when the file is not the intrinsic table of this geometry and corner.
  static std::unique_ptr<IntrinsicTable> fromFile(const TableFile &file, const TableIdentity &identity,
                                                  const Geometry &geometry);

private:
  Geometry geometry_;
  std::string key_;  // kept for messages, since evaluate runs in the solver's inner loop
  bool pmos_ = false;
  HermiteGrid3 grid_;
  ChargeCorrection correction_;
  VoltageRange range_;
};

// The area and perimeter junction of one device model, over diffusion minus bulk voltage.
// Width is the whole device width (all fingers), which the kit's models count as gate edge.
class JunctionTable : public JunctionModel
{
public:
  JunctionTable(std::string model, HermiteCurve curve, VoltageRange range);

  const std::string &model() const override { return model_; }
  void evaluate(double v, double area, double perimeter, double width, JunctionEval &out) const override;
  const HermiteCurve &curve() const { return curve_; }

  TableFile toFile(const TableIdentity &identity) const;
  static std::unique_ptr<JunctionTable> fromFile(const TableFile &file, const TableIdentity &identity,
                                                 const std::string &model);

private:
  std::string model_;
  std::string owner_;  // model name for messages
  bool pmos_ = false;
  HermiteCurve curve_;
  VoltageRange range_;
};

// Table file names inside a corner folder.
std::string intrinsicTablePath(const std::string &folder, const Geometry &geometry);
std::string junctionTablePath(const std::string &folder, const std::string &model);

// The device tables of one corner folder, loaded on first use.
class TableSet : public DeviceLibrary
{
public:
  TableSet(std::string folder, TableIdentity identity);

  const MosfetModel &mosfet(const Geometry &geometry) const override { return intrinsic(geometry); }
  const JunctionModel &junction(const std::string &model) const override;
  const IntrinsicTable &intrinsic(const Geometry &geometry) const;

  const std::string &folder() const { return folder_; }
  const TableIdentity &identity() const { return identity_; }

private:
  std::string folder_;
  TableIdentity identity_;
  mutable std::mutex mutex_;
  mutable std::map<Geometry, std::unique_ptr<IntrinsicTable>> intrinsics_;
  mutable std::map<std::string, std::unique_ptr<JunctionTable>> junctions_;
};

}  // namespace otpole
