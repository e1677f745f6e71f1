// Cell and corner set-up

#pragma once

#include "arcs/ArcGenerator.hh"
#include "arcs/CellDescription.hh"
#include "arcs/Corner.hh"
#include "common/DeviceModel.hh"
#include "liberty/KitHeader.hh"
#include "measure/IsolationDecks.hh"
#include "measure/Measurements.hh"
#include "pole/StageFit.hh"
#include "tables/DeviceTables.hh"

#include <string>
#include <vector>

namespace otpole {

// Where the flow finds its inputs and puts its outputs, relative to the project root.
struct FlowPaths
{
  std::string root = ".";
  std::string netlists = "build/extracted";
  std::string tables = "build/tables";
  std::string runs = "build/runs";
  std::string output = "build";

  std::string cornerFile(const std::string &corner) const;
  std::string configurationFile(const std::string &configuration) const;  // signoff/NAME.toml
  std::string cellFile(const std::string &cell) const;
  std::string deckFile(const std::string &name) const;
  std::string tableFolder(const TableIdentity &identity) const;
  std::string libraryFile(const std::string &corner) const;
  std::string reportFolder(const std::string &corner, const std::string &cell) const;
};

// Everything that the decks and measurements of one cell at one corner share.
struct CellSetup
{
  Corner corner;
  CellDescription cell;
  KitHeader header;
  std::vector<Arc> arcs;
  DeckSetting deck;
  MeasureThresholds thresholds;
  std::string arcTemplate;
  std::string pinTemplate;  // the reference driver's deck of an input pin
  std::string functionTemplate;
  std::string leakageTemplate;
  std::string netlist;
  std::string lef;

  // The kit grid of one arc's delay tables: slews in seconds and loads in farads.
  const KitTable &grid(const std::string &relatedPin, Edge outputEdge) const;
  EdgeThresholds edgeThresholds(Edge edge) const;
  double railVoltage(const std::string &rail) const;
  const SignalPin &dataPin() const;
  const SignalPin &enablePin() const;
};

// The cell's short name from a full or short one: sky130_fd_sc_hd__lpflow_inputiso1p_1 gives
// lpflow_inputiso1p_1.
std::string shortCellName(const std::string &name);

// Load and check one cell at one corner. Throws Failure on anything missing.
CellSetup loadCellSetup(const FlowPaths &paths, const std::string &corner, const std::string &cell);

// The device tables that serve a corner, shared by every corner of its process and temperature.
TableIdentity tableIdentity(const Corner &corner);

// The kit's combined model library under $PDK_ROOT.
std::string modelLibraryPath();

// Every transistor geometry of the cell's extracted netlist, sorted. Throws Failure when the
// netlist is missing or does not read.
std::vector<Geometry> cellGeometries(const FlowPaths &paths, const CellDescription &cell);

}  // namespace otpole
