// Corner definitions

#include "arcs/Corner.hh"

#include "arcs/TomlReader.hh"
#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

namespace otpole {

namespace {

// Rails that every corner of a library sets
struct KnownLibrary
{
  const char *kit;
  const char *library;
  std::vector<std::string> rails;
  std::vector<std::string> groundRails;
  std::vector<std::pair<std::string, std::string>> followers;  // rail, the rail whose voltage it takes
};

const std::vector<KnownLibrary> &knownLibraries()
{
  static const std::vector<KnownLibrary> libraries = {
      {"sky130A",
       "sky130_fd_sc_hd",
       {"VPWR", "KAPWR", "LOWLVPWR", "VPWRIN", "VPB", "VGND", "VNB"},
       {"VGND", "VNB"},
       {{"VPB", "VPWR"}}},
  };
  return libraries;
}

// Process sections of the kit's combined model library
const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};

// Keep rails inside the device tables, which every corner sweeps up to 2.5 V, so that a
// domain at the highest rail still has 0.4 V of room for overshoot.
constexpr double lowestRail = 0.0;
constexpr double highestRail = 2.1;

// Compare voltages written with two decimals
bool sameVoltage(double left, double right)
{
  return std::fabs(left - right) < 0.5e-3;
}

std::string volts(double value)
{
  std::ostringstream text;
  text << value << " V";
  return text.str();
}

bool isPlainName(const std::string &text)
{
  std::regex plain("[A-Za-z_][A-Za-z0-9_]*");
  return std::regex_match(text, plain);
}

// Check the name against process, temperature and rails
void checkName(const TomlTable &top, const Corner &corner)
{
  std::regex pattern("(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]{2})(_in([0-9])v([0-9]{2}))?");
  std::smatch parts;
  if (!std::regex_match(corner.name, parts, pattern))
    top.fail("name", "\"" + corner.name + "\" is not of the form tt_025C_1v80 or tt_025C_1v80_in1v20");
  if (parts[1] != corner.process)
    top.fail("process", corner.process + " disagrees with the name " + corner.name);
  double temperature = std::stod(parts[3]) * (parts[2].length() > 0 ? -1.0 : 1.0);
  if (temperature != corner.temperature)
    top.fail("temperature", "the name " + corner.name + " gives " + std::to_string(static_cast<int>(temperature)) + " C");
  double supply = std::stod(parts[4]) + std::stod(parts[5]) / 100.0;
  if (!sameVoltage(corner.railVoltage("VPWR"), supply))
    top.fail("rails.VPWR", "the name " + corner.name + " gives " + volts(supply));
  if (parts[6].length() == 0)
    return;
  double input = std::stod(parts[7]) + std::stod(parts[8]) / 100.0;
  for (const char *rail : {"LOWLVPWR", "VPWRIN"})
    if (corner.rails.count(rail) && !sameVoltage(corner.rails.at(rail), input))
      top.fail(std::string("rails.") + rail, "the name " + corner.name + " gives " + volts(input));
}

// Read and check the rails
void readRails(const TomlTable &top, const KnownLibrary &library, Corner &corner)
{
  TomlTable table = top.table("rails");
  for (const std::string &key : table.keys())
    if (std::find(library.rails.begin(), library.rails.end(), key) == library.rails.end())
      table.fail(key, "unknown rail of " + std::string(library.library));
  for (const std::string &rail : library.rails) {
    double voltage = table.number(rail);
    if (voltage < lowestRail || voltage > highestRail)
      table.fail(rail, volts(voltage) + " is outside " + volts(lowestRail) + " to " + volts(highestRail));
    corner.rails[rail] = voltage;
  }

  // check the grounds and the rails that follow another
  for (const std::string &rail : library.groundRails)
    if (corner.rails[rail] != 0.0)
      table.fail(rail, "a ground rail is at 0 V, not " + volts(corner.rails[rail]));
  for (const auto &[rail, leader] : library.followers)
    if (corner.rails[rail] != corner.rails[leader])
      table.fail(rail, "follows " + leader + " at " + volts(corner.rails[leader]) + ", not " +
                           volts(corner.rails[rail]));
}

// Check the kit Liberty against the kit reference flag
void checkKitLiberty(const TomlTable &top, const Corner &corner)
{
  std::string folder = "libs.ref/" + corner.library + "/lib/";
  std::regex pattern("libs\\.ref/" + corner.library + "/lib/" + corner.library + "__([A-Za-z0-9_]+)\\.lib");
  std::smatch parts;
  if (!std::regex_match(corner.kitLiberty, parts, pattern))
    top.fail("kit_liberty", "\"" + corner.kitLiberty + "\" is not a Liberty file in " + folder);
  bool sameCorner = parts[1] == corner.name;
  if (corner.kitReference && !sameCorner)
    top.fail("kit_liberty", "a corner with a kit reference reads the kit's own file of " + corner.name);
  if (!corner.kitReference && sameCorner)
    top.fail("kit_reference", "the kit ships " + corner.kitLiberty + ", so the corner has a kit reference");
}

}  // namespace

double Corner::railVoltage(const std::string &voltageName) const
{
  auto found = rails.find(voltageName);
  if (found == rails.end())
    throw Failure("corner " + name + ": no rail " + voltageName);
  return found->second;
}

Corner loadCorner(const std::string &path)
{
  TomlTable top = TomlTable::parseFile(path);
  top.allowOnly({"name", "kit", "library", "process", "temperature", "kit_liberty", "kit_reference",
                 "configuration", "cells", "rails"});

  // find the library's rail set
  Corner corner;
  corner.path = path;
  corner.name = top.string("name");
  corner.kit = top.string("kit");
  corner.library = top.string("library");
  const KnownLibrary *library = nullptr;
  for (const KnownLibrary &candidate : knownLibraries())
    if (corner.kit == candidate.kit && corner.library == candidate.library)
      library = &candidate;
  if (!library) {
    bool knownKit = std::any_of(knownLibraries().begin(), knownLibraries().end(),
                                [&](const KnownLibrary &candidate) { return corner.kit == candidate.kit; });
    if (!knownKit)
      top.fail("kit", "unknown kit " + corner.kit);
    top.fail("library", "unknown library " + corner.library + " of " + corner.kit);
  }

  // read the process and temperature
  corner.process = top.string("process");
  if (std::find(processes.begin(), processes.end(), corner.process) == processes.end())
    top.fail("process", "unknown process " + corner.process);
  corner.temperature = top.number("temperature");

  // read the rails
  readRails(top, *library, corner);
  checkName(top, corner);

  // read the kit file and signoff configuration
  corner.kitLiberty = top.string("kit_liberty");
  corner.kitReference = top.boolean("kit_reference");
  checkKitLiberty(top, corner);
  corner.configuration = top.string("configuration");
  if (!std::regex_match(corner.configuration, std::regex("otpole(_[a-z0-9]+)*")))
    top.fail("configuration", "\"" + corner.configuration + "\" is not an otpole configuration name");

  // read the cells
  corner.cells = top.strings("cells");
  for (const std::string &cell : corner.cells) {
    if (!isPlainName(cell))
      top.fail("cells", "\"" + cell + "\" is not a plain name");
    if (std::count(corner.cells.begin(), corner.cells.end(), cell) > 1)
      top.fail("cells", cell + " is listed twice");
  }
  return corner;
}

std::string kitLibertyPath(const Corner &corner)
{
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Failure("corner " + corner.name + ": PDK_ROOT is not set, so the kit Liberty cannot be found");
  std::string path = std::string(root) + "/" + corner.kit + "/" + corner.kitLiberty;
  if (!std::ifstream(path))
    throw Failure("corner " + corner.name + ": no kit Liberty at " + path);
  return path;
}

void checkCornerRails(const Corner &corner, const CellDescription &cell)
{
  std::string where = "cell " + cell.name + " at corner " + corner.name + ": ";

  // check that every rail has a value
  for (const Rail &rail : cell.rails)
    if (!corner.rails.count(rail.voltageName))
      throw Failure(where + "no value is set for rail " + rail.name + ", since the corner sets no voltage " +
                    rail.voltageName);

  // keep the power rails above 0 V
  for (const Rail &rail : cell.rails) {
    if (rail.type != PgType::PrimaryPower && rail.type != PgType::BackupPower && rail.type != PgType::Nwell)
      continue;
    double voltage = corner.rails.at(rail.voltageName);
    if (!(voltage > 0.0))
      throw Failure(where + "the " + pgTypeName(rail.type) + " rail " + rail.name + " is at " + volts(voltage) +
                    ", not above 0 V");
  }

  // check the shift direction against the input and output rails
  if (!cell.levelShifter)
    return;
  const std::string &type = cell.levelShifter->type;
  const Rail &input = cell.rail(cell.pin(cell.levelShifter->dataPin).relatedPower);
  const Rail &output = cell.rail(cell.outputPin().relatedPower);
  double inputVoltage = corner.rails.at(input.voltageName);
  double outputVoltage = corner.rails.at(output.voltageName);
  std::string rails = "input rail " + input.name + " at " + volts(inputVoltage) + " and output rail " + output.name +
                      " at " + volts(outputVoltage);
  if (type == "LH") {
    if (!(inputVoltage <= outputVoltage))
      throw Failure(where + "a level shifter of type LH needs its input rail at or below its output rail, but has " +
                    rails);
  } else if (type == "HL") {
    if (!(inputVoltage >= outputVoltage))
      throw Failure(where + "a level shifter of type HL needs its input rail at or above its output rail, but has " +
                    rails);
  } else if (type != "HL_LH") {
    throw Failure(where + "unknown level shifter type " + type + ", so its " + rails + " cannot be checked");
  }
}

}  // namespace otpole
