// Cell and corner set-up

#include "flow/CellSetup.hh"

#include "common/Failure.hh"
#include "measure/DeckTemplate.hh"
#include "solver/Deck.hh"

#include <cstdlib>
#include <filesystem>
#include <set>

namespace otpole {

namespace {

const char *const cellPrefix = "sky130_fd_sc_hd__";

std::string absolute(const std::string &path)
{
  return std::filesystem::absolute(path).lexically_normal().string();
}

}  // namespace

std::string FlowPaths::cornerFile(const std::string &corner) const
{
  return root + "/corners/" + corner + ".toml";
}

std::string FlowPaths::configurationFile(const std::string &configuration) const
{
  std::filesystem::path path = std::filesystem::path(root) / "signoff" / (configuration + ".toml");
  return path.lexically_normal().string();
}

std::string FlowPaths::cellFile(const std::string &cell) const
{
  return root + "/cells/" + shortCellName(cell) + ".toml";
}

std::string FlowPaths::deckFile(const std::string &name) const
{
  return root + "/decks/" + name;
}

std::string FlowPaths::tableFolder(const TableIdentity &identity) const
{
  return tables + "/" + identity.name();
}

TableIdentity tableIdentity(const Corner &corner)
{
  return {corner.process, corner.temperature};
}

std::string FlowPaths::libraryFile(const std::string &corner) const
{
  return output + "/lib/" + corner + "/otpole_" + corner + ".lib";
}

std::string FlowPaths::reportFolder(const std::string &corner, const std::string &cell) const
{
  return output + "/report/" + corner + "/" + shortCellName(cell);
}

std::string shortCellName(const std::string &name)
{
  std::string prefix = cellPrefix;
  if (name.compare(0, prefix.size(), prefix) == 0)
    return name.substr(prefix.size());
  return name;
}

std::string modelLibraryPath()
{
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Failure("PDK_ROOT is not set");
  std::string path = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
  if (!std::filesystem::exists(path))
    throw Failure("the model library is missing: " + path);
  return path;
}

std::vector<Geometry> cellGeometries(const FlowPaths &paths, const CellDescription &cell)
{
  // instantiate the cell once, since the reader flattens only what a deck uses
  std::string path = absolute(paths.netlists + "/" + cell.fullName() + ".spice");
  if (!std::filesystem::exists(path))
    throw Failure("the extracted netlist is missing: " + path);
  std::string text = "* geometries of " + cell.fullName() + "\n.include " + path + "\nxcell";
  for (const auto &port : cell.ports)
    text += " " + port;
  text += " " + cell.fullName() + "\n.end\n";

  // collect each geometry once
  Deck netlist = parseDeckText(text, "geometries", ".");
  std::set<Geometry> geometries;
  for (const auto &geometry : netlist.geometries())
    geometries.insert(geometry);
  return {geometries.begin(), geometries.end()};
}

const KitTable &CellSetup::grid(const std::string &relatedPin, Edge outputEdge) const
{
  const KitCell &kitCell = header.cell(cell.fullName());
  return kitCell.table(cell.outputPin().name, outputEdge == Edge::Rise ? "cell_rise" : "cell_fall", relatedPin);
}

EdgeThresholds CellSetup::edgeThresholds(Edge edge) const
{
  EdgeThresholds edgeThresholds;
  edgeThresholds.slewLower = header.thresholds.slewLower(edge);
  edgeThresholds.delay = header.thresholds.output(edge);
  edgeThresholds.slewUpper = header.thresholds.slewUpper(edge);
  checkThresholds(edgeThresholds);
  return edgeThresholds;
}

double CellSetup::railVoltage(const std::string &rail) const
{
  return corner.railVoltage(cell.rail(rail).voltageName);
}

const SignalPin &CellSetup::dataPin() const
{
  for (const auto &pin : cell.pins)
    if (pin.direction == PinDirection::Input && pin.role == PinRole::Data)
      return pin;
  throw Failure(cell.name + ": no data pin");
}

const SignalPin &CellSetup::enablePin() const
{
  for (const auto &pin : cell.pins)
    if (pin.direction == PinDirection::Input && pin.role == PinRole::Enable)
      return pin;
  throw Failure(cell.name + ": no enable pin");
}

CellSetup loadCellSetup(const FlowPaths &paths, const std::string &cornerName, const std::string &cellName)
{
  CellSetup setup;

  // read the corner and the cell
  setup.corner = loadCorner(paths.cornerFile(cornerName));
  setup.cell = loadCell(paths.cellFile(cellName));
  checkCornerRails(setup.corner, setup.cell);

  // read the kit header and this cell's grids
  setup.header = readKitHeader(kitLibertyPath(setup.corner), {setup.cell.fullName()});
  setup.header.thresholds.check();
  KitFiles files = kitFiles("sky130hd", "tt_025C_1v80");
  setup.lef = files.lef;

  // generate and check the arcs
  setup.arcs = generateArcs(setup.cell);

  // gather the deck setting
  setup.netlist = absolute(paths.netlists + "/" + setup.cell.fullName() + ".spice");
  if (!std::filesystem::exists(setup.netlist))
    throw Failure("the extracted netlist is missing: " + setup.netlist);
  setup.deck.cell = setup.cell.fullName();
  for (const auto &port : setup.cell.ports)
    setup.deck.ports += (setup.deck.ports.empty() ? "" : " ") + port;
  setup.deck.netlist = setup.netlist;
  setup.deck.models = modelLibraryPath();
  setup.deck.process = setup.corner.process;
  setup.deck.temperature = setup.corner.temperature;
  setup.deck.vpwr = setup.railVoltage("VPWR");
  if (setup.cell.kind == CellKind::LevelShifter) {
    setup.deck.inputRail = setup.dataPin().relatedPower;
    setup.deck.inputRailLevel = setup.railVoltage(setup.deck.inputRail);
    setup.deck.vpb = setup.railVoltage("VPB");
  }

  // take the thresholds as shares of the rail
  const Thresholds &kit = setup.header.thresholds;
  setup.thresholds.inputRise = kit.input(Edge::Rise);
  setup.thresholds.inputFall = kit.input(Edge::Fall);
  setup.thresholds.outputRise = kit.output(Edge::Rise);
  setup.thresholds.outputFall = kit.output(Edge::Fall);
  setup.thresholds.slewLowerRise = kit.slewLower(Edge::Rise);
  setup.thresholds.slewLowerFall = kit.slewLower(Edge::Fall);
  setup.thresholds.slewUpperRise = kit.slewUpper(Edge::Rise);
  setup.thresholds.slewUpperFall = kit.slewUpper(Edge::Fall);
  setup.thresholds.slewDerate = setup.header.slewDerate;
  setup.thresholds.check();

  // read the templates
  std::string kind = setup.cell.kind == CellKind::LevelShifter ? "level_shifter" : "isolation";
  setup.arcTemplate = readTemplate(paths.deckFile(kind + "_arc.sp"));
  setup.pinTemplate = readTemplate(paths.deckFile(kind + "_pin.sp"));
  setup.functionTemplate = readTemplate(paths.deckFile(kind + "_function.sp"));
  setup.leakageTemplate = readTemplate(paths.deckFile(kind + "_leakage.sp"));
  return setup;
}

}  // namespace otpole
