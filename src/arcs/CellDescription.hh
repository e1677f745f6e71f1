// Cell descriptions

#pragma once

#include "arcs/Logic.hh"

#include <optional>
#include <string>
#include <vector>

namespace otpole {

enum class CellKind { Isolation, LevelShifter };

enum class PgType { PrimaryPower, PrimaryGround, BackupPower, Nwell, Pwell };

enum class PinDirection { Input, Output };

enum class PinRole { None, Data, Enable };

// Liberty spellings, e.g. primary_power
const char *pgTypeName(PgType type);
const char *cellKindName(CellKind kind);
const char *pinRoleName(PinRole role);

// A power or ground port with its Liberty pg_pin attributes
struct Rail
{
  std::string name;
  PgType type = PgType::PrimaryPower;
  std::string voltageName;
  std::string relatedBias;  // empty where the kit ties no bias pin to the rail
};

struct SignalPin
{
  std::string name;
  PinDirection direction = PinDirection::Input;
  PinRole role = PinRole::None;  // inputs only
  std::string relatedPower;
  std::string relatedGround;
  bool alwaysOn = false;
  std::string function;           // outputs only, Liberty syntax as written
  std::string powerDownFunction;  // outputs only
};

// The output net of one stage in the signal path
struct Stage
{
  std::string cdlName;
  std::string extractedName;
  std::string rail;
  std::vector<std::string> pins;  // related pins whose path runs through the stage
  std::vector<Edge> inputEdges;   // edges of those pins whose path runs through the stage
};

struct IsolationSpec
{
  std::string enablePin;
  Level activeLevel = Level::High;
  Level clamp = Level::Low;
};

struct LevelShifterSpec
{
  std::string type;  // LH, HL or HL_LH
  std::string dataPin;
};

struct CellDescription
{
  std::string path;
  std::string name;     // e.g. lpflow_inputiso1p_1
  std::string library;  // e.g. sky130_fd_sc_hd
  CellKind kind = CellKind::Isolation;
  std::vector<std::string> ports;  // CDL order
  std::vector<Rail> rails;         // CDL order
  std::vector<SignalPin> pins;     // CDL order
  std::vector<Stage> stages;       // input to output
  std::optional<IsolationSpec> isolation;
  std::optional<LevelShifterSpec> levelShifter;

  // e.g. sky130_fd_sc_hd__lpflow_inputiso1p_1
  std::string fullName() const;

  // Each throws Failure on a name that the cell does not have.
  const SignalPin &pin(const std::string &pinName) const;
  const Rail &rail(const std::string &railName) const;

  std::vector<std::string> inputPins() const;
  const SignalPin &outputPin() const;

  // Stage outputs on the path from one edge of an input pin, from input to output
  std::vector<Stage> stagesOnPath(const std::string &pinName, Edge inputEdge) const;
};

// Throws Failure naming the file and key on a missing, unknown or garbled key. A level shifter's
// data pin must be related to a primary_power rail other than the output's related power.
CellDescription loadCell(const std::string &path);

}  // namespace otpole
