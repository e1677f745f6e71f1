// SPICE deck reader

#pragma once

#include "common/DeviceModel.hh"

#include <optional>
#include <string>
#include <vector>

namespace otpole {

// Where a card came from, for messages.
struct DeckLocation
{
  std::string file;
  int line = 0;

  std::string text() const;  // file:line
};

// The tolerances of the deck's .options, with ngspice's defaults where the deck sets none.
struct SimulatorOptions
{
  double reltol = 1e-3;
  double abstol = 1e-12;
  double vntol = 1e-6;
  double chgtol = 1e-14;
  double trtol = 7.0;
  double gmin = 1e-12;
};

// The .tran card, TSTEP TSTOP [TSTART [TMAX]] in seconds.
struct TranCard
{
  bool present = false;
  double step = 0.0;
  double stop = 0.0;
  double start = 0.0;
  double maxStep = 0.0;  // zero when the card gives none
};

struct LibraryCard
{
  std::string path;
  std::string section;
};

// Flattened elements. Node and element names keep their spelling; names inside an instance
// carry the instance path, as in xcell.a_68_297#. Ground is spelled "0".
struct ResistorCard
{
  std::string name, nodeA, nodeB;
  double resistance = 0.0;
  DeckLocation where;
};

struct CapacitorCard
{
  std::string name, nodeA, nodeB;
  double capacitance = 0.0;
  DeckLocation where;
};

struct VoltageSourceCard
{
  std::string name, positive, negative;
  bool piecewise = false;
  double value = 0.0;          // the DC value
  std::vector<double> times;   // the PWL corners when piecewise
  std::vector<double> values;
  DeckLocation where;
};

// A kit transistor line, X name d g s b sky130_fd_pr__... with w, l, ad, as, pd, ps, nf, m and mult.
struct MosfetCard
{
  std::string name, drain, gate, source, bulk;
  Geometry geometry;            // model name in lower case, W and L in um
  double drainArea = 0.0;       // um^2
  double sourceArea = 0.0;
  double drainPerimeter = 0.0;  // um
  double sourcePerimeter = 0.0;
  double multiplier = 1.0;      // m times mult
  DeckLocation where;
};

struct InitialCondition
{
  std::string node;
  double voltage = 0.0;
  DeckLocation where;
};

struct Deck
{
  std::string path;
  std::string title;
  std::vector<LibraryCard> libraries;  // recorded, never read
  std::optional<double> temperature;
  SimulatorOptions options;
  std::vector<std::string> ignoredOptions;
  TranCard tran;
  std::vector<std::string> measures;  // .meas lines as written
  std::vector<ResistorCard> resistors;
  std::vector<CapacitorCard> capacitors;
  std::vector<VoltageSourceCard> sources;
  std::vector<MosfetCard> mosfets;
  std::vector<InitialCondition> initialConditions;

  // The distinct transistor geometries, sorted.
  std::vector<Geometry> geometries() const;
};

// Read a deck file and the files it includes. Throws Failure with file and line on anything
// outside the supported subset.
Deck parseDeck(const std::string &path);

// Read a deck from text, with includes relative to directory.
Deck parseDeckText(const std::string &text, const std::string &name = "deck",
                   const std::string &directory = ".");

}  // namespace otpole
