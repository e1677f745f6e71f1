// Liberty library data model

#pragma once

#include "common/LookupTable.hh"
#include "liberty/KitHeader.hh"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace otpole {

// Every figure in the model is in seconds, farads, volts, joules or watts, with area in square
// microns and temperature in degrees Celsius. The writer converts to the library's units.

// A one-axis table over input slew, as an input pin's internal power.
struct SlewTable
{
  std::vector<double> slews;
  std::vector<double> values;
};

// A rail of the corner, written as voltage_map.
struct RailModel
{
  std::string name;
  double voltage = 0.0;
};

struct OperatingConditionsModel
{
  std::string name;
  double process = 1.0;
  double temperature = 25.0;
  double voltage = 0.0;
};

enum class LibertyPgType { PrimaryPower, PrimaryGround, BackupPower, Nwell, Pwell };

struct PgPinModel
{
  std::string name;
  std::string voltageName;     // a rail of the library
  LibertyPgType type = LibertyPgType::PrimaryPower;
  std::string relatedBiasPin;  // empty where the kit has none
};

enum class LibertySense { PositiveUnate, NegativeUnate, NonUnate };

// One combinational arc. Each table has slews on index1 and loads on index2, and refinement may
// give each table its own grid. Values are seconds.
struct TimingArcModel
{
  std::string relatedPin;
  LibertySense sense = LibertySense::PositiveUnate;
  LookupTable cellRise;
  LookupTable cellFall;
  LookupTable riseTransition;
  LookupTable fallTransition;
};

// Internal energy of an output pin per transition, for one input pin and one rail, in joules.
struct OutputPowerModel
{
  std::string relatedPin;
  std::string relatedPgPin;  // empty for one group over the whole cell
  LookupTable risePower;
  LookupTable fallPower;
};

// Internal energy of an input pin per transition, for one rail, in joules.
struct InputPowerModel
{
  std::string relatedPgPin;
  SlewTable risePower;
  SlewTable fallPower;
};

enum class LibertyDirection { Input, Output };

struct PinModel
{
  std::string name;
  LibertyDirection direction = LibertyDirection::Input;
  std::string relatedPowerPin;
  std::string relatedGroundPin;

  // Input pins carry all three capacitances, and output pins carry function and both limits.
  std::optional<double> capacitance;
  std::optional<double> riseCapacitance;
  std::optional<double> fallCapacitance;
  std::optional<double> maxTransition;
  std::optional<double> maxCapacitance;
  std::string function;
  std::string powerDownFunction;

  // Power-intent attributes, written only where true or set.
  bool alwaysOn = false;
  bool isolationCellEnablePin = false;
  bool isolationCellDataPin = false;
  bool levelShifterDataPin = false;
  std::string inputSignalLevel;  // a rail of the library

  std::vector<TimingArcModel> timing;
  std::vector<OutputPowerModel> outputPower;
  std::vector<InputPowerModel> inputPower;
};

// Leakage in one input state on one rail, in watts. An empty when is state-independent.
struct LeakageModel
{
  std::string when;
  std::string relatedPgPin;
  double power = 0.0;
};

struct CellModel
{
  std::string name;
  std::string footprint;  // the kit cell's cell_footprint, written only where set
  double area = 0.0;

  bool isLevelShifter = false;
  std::string levelShifterType;  // LH, HL or HL_LH
  std::optional<std::pair<double, double>> inputVoltageRange;
  std::optional<std::pair<double, double>> outputVoltageRange;
  bool isIsolationCell = false;

  std::vector<PgPinModel> pgPins;
  std::vector<PinModel> pins;
  std::vector<LeakageModel> leakage;
  std::optional<double> cellLeakagePower;
};

struct LibraryModel
{
  std::string name;
  LibraryHeader header;
  OperatingConditionsModel conditions;
  std::vector<RailModel> rails;
  std::vector<CellModel> cells;
};

}  // namespace otpole
