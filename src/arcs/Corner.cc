// Corner definitions

#include "arcs/Corner.hh"

#include "arcs/TomlReader.hh"
#include "common/Failure.hh"
#include "tables/TableSpan.hh"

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
  std::vector<std::string> inputRails;  // the level shifters' input rails, which a name's _in part gives
  std::string outputRail;               // the level shifters' output rail, which a name's supply gives
  std::vector<std::pair<std::string, std::string>> followers;  // rail, the rail whose voltage it takes
};

const std::vector<KnownLibrary> &knownLibraries()
{
  static const std::vector<KnownLibrary> libraries = {
      {"sky130A",
       "sky130_fd_sc_hd",
       {"VPWR", "KAPWR", "LOWLVPWR", "VPWRIN", "VPB", "VGND", "VNB"},
       {"VGND", "VNB"},
       {"LOWLVPWR", "VPWRIN"},
       "VPWR",
       {{"VPB", "VPWR"}}},
  };
  return libraries;
}

// Process sections of the kit's combined model library
const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};

// Keep rails and the range study at or above ground
constexpr double lowestRail = 0.0;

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

// Say why a voltage above the highest rail is refused
std::string tableRoom()
{
  return "above " + volts(highestRail) + ", the highest rail that the device tables (" + volts(studyLow) + " to " +
         volts(studyHigh) + ") answer with " + volts(overshootRoom) + " of room for overshoot";
}

// Join names as "A", "A and B" or "A, B and C"
std::string joined(const std::vector<std::string> &names)
{
  std::string text;
  for (std::size_t k = 0; k < names.size(); ++k)
    text += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
  return text;
}

bool isPlainName(const std::string &text)
{
  std::regex plain("[A-Za-z_][A-Za-z0-9_]*");
  return std::regex_match(text, plain);
}

// Check the name against process, temperature and rails
void checkName(const TomlTable &top, const KnownLibrary &library, const Corner &corner)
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
  double output = corner.railVoltage(library.outputRail);
  if (!sameVoltage(output, supply))
    top.fail("rails." + library.outputRail, "the name " + corner.name + " gives " + volts(supply) + ", not " +
                                                volts(output));
  if (parts[6].length() == 0)
    return;
  double input = std::stod(parts[7]) + std::stod(parts[8]) / 100.0;
  for (const std::string &rail : library.inputRails)
    if (corner.rails.count(rail) && !sameVoltage(corner.rails.at(rail), input))
      top.fail("rails." + rail, "the name " + corner.name + " gives " + volts(input) + ", not " +
                                    volts(corner.rails.at(rail)));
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
    std::string sets = "corner " + corner.name + " sets " + rail + " to " + volts(voltage);
    if (voltage < lowestRail)
      table.fail(rail, sets + ", below " + volts(lowestRail));
    if (voltage > highestRail)
      table.fail(rail, sets + ", " + tableRoom());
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

// Read one rail's span of the range study, [LOW, HIGH] in volts
MillivoltRange readSpan(const TomlTable &study, const std::string &key, const std::string &rails,
                        const Corner &corner)
{
  std::vector<double> ends = study.numbers(key);
  if (ends.size() != 2)
    study.fail(key, "expected two numbers, [LOW, HIGH] in volts, but found " + std::to_string(ends.size()));
  double low = ends[0], high = ends[1];
  std::string asks = "corner " + corner.name + " asks the range study for " + rails;

  // keep the span above ground and within the device tables' room
  if (!(low > lowestRail))
    study.fail(key, asks + " from " + volts(low) + ", not above " + volts(lowestRail));
  if (high > highestRail)
    study.fail(key, asks + " up to " + volts(high) + ", " + tableRoom());
  if (!(low < high))
    study.fail(key, asks + " from " + volts(low) + " up to " + volts(high) + ", whose low end is not below its high end");

  // keep both ends on the study's step
  MillivoltRange span;
  for (bool lowEnd : {true, false}) {
    double millivolts = (lowEnd ? low : high) * 1e3;
    long whole = std::lround(millivolts);
    if (std::fabs(millivolts - double(whole)) > 1e-6 || whole % rangeStudyStepMillivolts != 0)
      study.fail(key, asks + (lowEnd ? " from " : " up to ") + volts(lowEnd ? low : high) + ", off the study's " +
                          std::to_string(rangeStudyStepMillivolts) + " mV step");
    (lowEnd ? span.lowMillivolts : span.highMillivolts) = int(whole);
  }
  return span;
}

// Read the span of the level shifters' range study, or keep the default
void readRangeStudy(const TomlTable &top, const KnownLibrary &library, Corner &corner)
{
  if (!top.has("range_study"))
    return;
  TomlTable study = top.table("range_study");
  study.allowOnly({"input", "output"});
  if (!study.has("input") && !study.has("output"))
    top.fail("range_study", "names neither input nor output");
  if (study.has("input"))
    corner.rangeStudy.input = readSpan(study, "input", joined(library.inputRails), corner);
  if (study.has("output"))
    corner.rangeStudy.output = readSpan(study, "output", library.outputRail, corner);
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
                 "configuration", "cells", "rails", "range_study"});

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
  checkName(top, *library, corner);
  readRangeStudy(top, *library, corner);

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
