// Kit Liberty header and index grids

#pragma once

#include "common/Waveform.hh"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace otpole {

// Delay and slew thresholds as the library states them, in percent of the swing.
struct Thresholds
{
  double inputRisePercent = 0.0;
  double inputFallPercent = 0.0;
  double outputRisePercent = 0.0;
  double outputFallPercent = 0.0;
  double slewLowerRisePercent = 0.0;
  double slewLowerFallPercent = 0.0;
  double slewUpperRisePercent = 0.0;
  double slewUpperFallPercent = 0.0;

  // The same thresholds as shares of the swing (0.5, 0.2, 0.8 in sky130).
  double input(Edge edge) const;
  double output(Edge edge) const;
  double slewLower(Edge edge) const;
  double slewUpper(Edge edge) const;

  // Throws Failure unless each threshold lies inside the swing and lower is below upper.
  void check() const;
};

// A Liberty unit as written (for example "1ns") and its size in SI units (1e-9 s).
struct Unit
{
  std::string text;
  double scale = 0.0;
};

struct Units
{
  Unit time;
  Unit voltage;
  Unit current;
  Unit leakagePower;
  Unit pullingResistance;

  // capacitive_load_unit (1, "pf") is kept as its two arguments, and its scale is in farads.
  double capacitiveLoadValue = 0.0;
  std::string capacitiveLoadText;
  double capacitiveLoadScale = 0.0;

  // Size in joules of one unit of an internal_power table. Liberty derives it from the
  // capacitance and voltage units (C V^2), so with 1pf and 1V an entry is in picojoules.
  double energyScale() const { return capacitiveLoadScale * voltage.scale * voltage.scale; }
};

// The normalized_driver_waveform gives, for each table slew, the time at which the input reaches
// each share of its swing. Times and slews are in seconds.
struct DriverWaveform
{
  std::string name;
  std::vector<double> slews;
  std::vector<double> voltages;
  std::vector<std::vector<double>> times;
};

// Defaults of the library group, with times in seconds and capacitances in farads.
struct LibraryDefaults
{
  double maxTransition = 0.0;
  double fanoutLoad = 0.0;
  double inoutPinCapacitance = 0.0;
  double inputPinCapacitance = 0.0;
  double outputPinCapacitance = 0.0;
};

// A written library takes its technology, defaults, thresholds, derate, units and input edge over
// from the kit. Every voltage comes from the corner file instead.
struct LibraryHeader
{
  std::string technology;
  LibraryDefaults defaults;
  Thresholds thresholds;
  double slewDerate = 0.0;
  Units units;
  bool hasDriverWaveform = false;
  DriverWaveform driverWaveform;

  // The max_transition of an input pin, which the kit sets to default_max_transition. Throws Failure
  // where that lies past the largest slew of the cell's tables, since a reader would then extrapolate.
  double inputMaxTransition(double largestSlew) const;

  // The input edge for a table slew, both in seconds, as (time, share of swing) points from 0 to 1
  // of the swing, starting at time 0. A falling input follows 1 minus the share. With a driver
  // waveform the times are interpolated linearly between its slews, and a slew outside them throws
  // Failure. Without one the edge is a straight ramp whose full swing takes
  // slew * slew_derate_from_library / (upper - lower slew threshold) of the given edge.
  std::vector<std::pair<double, double>> inputEdge(double slew, Edge edge = Edge::Rise) const;
};

// The index grid of one kit table. Slews are in seconds and loads in farads, whichever order the
// table's template gives its variables. An input pin's power table has no loads.
struct KitTable
{
  std::string pin;
  std::string kind;  // cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
  std::string relatedPin;
  std::string relatedPgPin;
  std::string when;
  std::vector<double> slews;
  std::vector<double> loads;
};

// The capacitance attributes of one pin in farads, each where the library gives it.
struct KitPin
{
  std::string name;
  std::optional<double> capacitance;
  std::optional<double> riseCapacitance;
  std::optional<double> fallCapacitance;
  std::optional<double> maxCapacitance;
};

struct KitCell
{
  std::string name;
  std::string footprint;  // empty where the kit gives the cell no cell_footprint
  std::vector<KitTable> tables;
  std::vector<KitPin> pins;

  // The cell's stated input_voltage_range and output_voltage_range as (low, high) in volts. The kit
  // states them for level shifters only, so other cells leave them empty.
  std::optional<std::pair<double, double>> inputVoltageRange;
  std::optional<std::pair<double, double>> outputVoltageRange;

  // The one table that matches exactly. Throws Failure if there is none or more than one.
  const KitTable &table(const std::string &pin, const std::string &kind, const std::string &relatedPin,
                        const std::string &relatedPgPin = "") const;

  // The pin of that name. Throws Failure if the cell has none.
  const KitPin &pin(const std::string &name) const;
};

struct KitHeader : LibraryHeader
{
  std::string libraryName;
  std::vector<KitCell> cells;

  // The requested cell of that full name, for example sky130_fd_sc_hd__lpflow_inputiso1p_1.
  const KitCell &cell(const std::string &name) const;
};

// Read the header of a kit Liberty file, plain or gzipped, and the index grids, footprints and pin
// capacitances of the named cells. Value arrays are skipped, except the driver waveform's. Throws
// Failure on a missing cell, threshold, derate or unit, a garbled value, an unparsed construct or a
// truncated file. Liberty lets a library leave out technology, default_max_transition,
// default_fanout_load and the three default pin capacitances, but the reader requires them, since
// the written library copies them and default_max_transition sets its input limits. A cell without
// cell_footprint is valid Liberty that only keeps the cell out of footprint swaps, so the reader
// takes it as optional. A voltage range that is not two numbers, or whose low end lies above its high
// end, throws Failure naming the cell. A pin capacitance that is not a number, or is negative, throws
// Failure naming the pin.
KitHeader readKitHeader(const std::string &path, const std::vector<std::string> &cells);

// Where a kit keeps its files under $PDK_ROOT. The kits are sky130hd and sky130hdll.
struct KitFiles
{
  std::string liberty;
  std::string lef;
  std::string cellPrefix;  // for example sky130_fd_sc_hd__
};

// The kit's files for a corner such as tt_025C_1v80. Throws Failure for any other kit name, an unset
// PDK_ROOT or a corner for which the kit ships no Liberty.
KitFiles kitFiles(const std::string &kit, const std::string &corner);

}  // namespace otpole
