// Kit Liberty header and index grids

#include "liberty/KitHeader.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "liberty/LibertyParser.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>

namespace otpole {

namespace {

const char *const kTableKinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char *const kPowerKinds[] = {"rise_power", "fall_power"};

// A table template's variables and its own index vectors, as text until a variable gives the unit.
struct Template
{
  std::vector<std::string> variables;
  std::vector<std::string> indices;
};

using Templates = std::map<std::string, Template>;

bool sameText(const std::string &a, const std::string &b)
{
  return a.size() == b.size() && std::equal(a.begin(), a.end(), b.begin(), [](char x, char y) {
           return std::tolower(static_cast<unsigned char>(x)) == std::tolower(static_cast<unsigned char>(y));
         });
}

double prefixScale(const std::string &prefix, const std::string &what)
{
  if (prefix.empty())
    return 1.0;
  if (prefix == "f")
    return 1e-15;
  if (prefix == "p")
    return 1e-12;
  if (prefix == "n")
    return 1e-9;
  if (prefix == "u")
    return 1e-6;
  if (prefix == "m")
    return 1e-3;
  if (prefix == "k" || prefix == "K")
    return 1e3;
  if (prefix == "M")
    return 1e6;
  throw Failure("liberty: " + what + " has an unknown prefix '" + prefix + "'");
}

// Split "1ns" into its number, prefix and base unit, and check the base unit.
double unitScale(const std::string &text, const std::string &base, const std::string &what)
{
  std::size_t digits = 0;
  while (digits < text.size() && (std::isdigit(static_cast<unsigned char>(text[digits])) || text[digits] == '.'))
    ++digits;
  if (text.size() < base.size() || !sameText(text.substr(text.size() - base.size()), base))
    throw Failure("liberty: " + what + " '" + text + "' is not in " + base);
  if (digits > text.size() - base.size())
    throw Failure("liberty: " + what + " '" + text + "' is garbled");
  double count = digits == 0 ? 1.0 : parseLibertyNumber(text.substr(0, digits), what);
  std::string prefix = text.substr(digits, text.size() - base.size() - digits);
  double scale = count * prefixScale(prefix, what);
  if (!(scale > 0))
    throw Failure("liberty: " + what + " '" + text + "' is not positive");
  return scale;
}

Unit readUnit(const LibertyGroup &library, const std::string &attribute, const std::string &base)
{
  Unit unit;
  unit.text = library.value(attribute);
  unit.scale = unitScale(unit.text, base, attribute);
  return unit;
}

double readPercent(const LibertyGroup &library, const std::string &attribute)
{
  return parseLibertyNumber(library.value(attribute), attribute);
}

Units readUnits(const LibertyGroup &library)
{
  Units units;
  units.time = readUnit(library, "time_unit", "s");
  units.voltage = readUnit(library, "voltage_unit", "V");
  units.current = readUnit(library, "current_unit", "A");
  units.leakagePower = readUnit(library, "leakage_power_unit", "W");
  units.pullingResistance = readUnit(library, "pulling_resistance_unit", "ohm");

  // read capacitive_load_unit (1, "pf")
  const LibertyAttribute *load = library.find("capacitive_load_unit");
  if (!load)
    throw Failure("liberty: the library has no capacitive_load_unit");
  if (!load->complex || load->values.size() != 2)
    throw Failure("liberty: capacitive_load_unit at line " + std::to_string(load->line) + " is not (value, unit)");
  units.capacitiveLoadValue = parseLibertyNumber(load->values[0], "capacitive_load_unit");
  units.capacitiveLoadText = load->values[1];
  units.capacitiveLoadScale =
      units.capacitiveLoadValue * unitScale(units.capacitiveLoadText, "f", "capacitive_load_unit");
  if (!(units.capacitiveLoadScale > 0))
    throw Failure("liberty: capacitive_load_unit is not positive");
  return units;
}

std::string readTechnology(const LibertyGroup &library)
{
  const LibertyAttribute *technology = library.find("technology");
  if (!technology)
    throw Failure("liberty: the library has no technology");
  if (!technology->complex || technology->values.size() != 1)
    throw Failure("liberty: technology at line " + std::to_string(technology->line) + " is not technology (name)");
  if (technology->values.front() != "cmos")
    throw Failure("liberty: technology '" + technology->values.front() + "' is not cmos");
  return technology->values.front();
}

double readDefault(const LibertyGroup &library, const std::string &attribute, double scale)
{
  double value = parseLibertyNumber(library.value(attribute), attribute);
  if (value < 0.0)
    throw Failure("liberty: " + attribute + " is negative");
  return value * scale;
}

LibraryDefaults readDefaults(const LibertyGroup &library, const Units &units)
{
  LibraryDefaults defaults;
  defaults.maxTransition = readDefault(library, "default_max_transition", units.time.scale);
  if (!(defaults.maxTransition > 0.0))
    throw Failure("liberty: default_max_transition is not positive");
  defaults.fanoutLoad = readDefault(library, "default_fanout_load", 1.0);
  defaults.inoutPinCapacitance = readDefault(library, "default_inout_pin_cap", units.capacitiveLoadScale);
  defaults.inputPinCapacitance = readDefault(library, "default_input_pin_cap", units.capacitiveLoadScale);
  defaults.outputPinCapacitance = readDefault(library, "default_output_pin_cap", units.capacitiveLoadScale);
  return defaults;
}

Templates readTemplates(const LibertyGroup &library)
{
  Templates templates;
  for (const LibertyGroup &group : library.groups) {
    if (group.type != "lu_table_template" && group.type != "power_lut_template")
      continue;
    Template entry;
    for (int axis = 1; axis <= 3; ++axis) {
      const LibertyAttribute *variable = group.find("variable_" + std::to_string(axis));
      if (!variable)
        break;
      if (variable->complex || variable->values.size() != 1)
        throw Failure("liberty: template " + group.name() + " has a garbled variable_" + std::to_string(axis));
      entry.variables.push_back(variable->values.front());
      const LibertyAttribute *index = group.find("index_" + std::to_string(axis));
      entry.indices.push_back(index && index->values.size() == 1 ? index->values.front() : std::string());
    }
    templates[group.name()] = entry;
  }
  return templates;
}

// The text of a table's index_N, or its template's where the table has none.
std::string indexText(const LibertyGroup &table, const Template &entry, std::size_t axis)
{
  const LibertyAttribute *own = table.find("index_" + std::to_string(axis + 1));
  if (own) {
    if (!own->complex || own->values.size() != 1)
      throw Failure("liberty: index_" + std::to_string(axis + 1) + " at line " + std::to_string(own->line)
                    + " is not one quoted list");
    return own->values.front();
  }
  if (entry.indices[axis].empty())
    throw Failure("liberty: " + table.type + " at line " + std::to_string(table.line) + " has no index_"
                  + std::to_string(axis + 1));
  return entry.indices[axis];
}

void checkIncreasing(const std::vector<double> &axis, double least, const std::string &what)
{
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (axis[i] < least)
      throw Failure("liberty: " + what + " has an entry below " + std::to_string(least));
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw Failure("liberty: " + what + " does not increase");
  }
}

// Read a table's slew and load axes in SI units, whatever order its template gives them.
void readGrid(const LibertyGroup &table, const Templates &templates, const Units &units, KitTable &grid)
{
  std::string where = table.type + " at line " + std::to_string(table.line);
  auto found = templates.find(table.name());
  if (found == templates.end())
    throw Failure("liberty: " + where + " names the unknown template '" + table.name() + "'");
  const Template &entry = found->second;
  if (entry.variables.empty() || entry.variables.size() > 2)
    throw Failure("liberty: " + where + " uses template '" + table.name() + "' with "
                  + std::to_string(entry.variables.size()) + " variables");

  // sort each axis by its variable
  bool haveSlews = false;
  bool haveLoads = false;
  for (std::size_t axis = 0; axis < entry.variables.size(); ++axis) {
    const std::string &variable = entry.variables[axis];
    std::string what = where + " index_" + std::to_string(axis + 1);
    std::vector<double> values = parseLibertyNumberList(indexText(table, entry, axis), what);
    if ((variable == "input_net_transition" || variable == "input_transition_time") && !haveSlews) {
      for (double &value : values)
        value *= units.time.scale;
      checkIncreasing(values, 0.0, what);
      grid.slews = values;
      haveSlews = true;
    } else if (variable == "total_output_net_capacitance" && !haveLoads) {
      for (double &value : values)
        value *= units.capacitiveLoadScale;
      checkIncreasing(values, 0.0, what);
      grid.loads = values;
      haveLoads = true;
    } else {
      throw Failure("liberty: " + what + " has the variable '" + variable + "', which this reader does not take");
    }
  }
  if (!haveSlews)
    throw Failure("liberty: " + where + " has no slew axis");
}

std::string optionalValue(const LibertyGroup &group, const std::string &attribute)
{
  return group.find(attribute) ? group.value(attribute) : std::string();
}

// A pin capacitance in farads, where the pin gives it.
std::optional<double> readPinCapacitance(const LibertyGroup &pin, const std::string &pinName, const std::string &cell,
                                         const Units &units, const std::string &attribute)
{
  if (!pin.find(attribute))
    return std::nullopt;
  std::string what = "cell " + cell + " pin " + pinName + " " + attribute;
  double value = parseLibertyNumber(pin.value(attribute), what) * units.capacitiveLoadScale;
  if (!(value >= 0.0) || !std::isfinite(value))
    throw Failure("liberty: " + what + " is " + pin.value(attribute) + ", where a capacitance of 0 or more is needed");
  return value;
}

void readPin(const LibertyGroup &pin, const std::string &pinName, const Templates &templates, const Units &units,
             KitCell &cell)
{
  // read the capacitances
  KitPin capacitances;
  capacitances.name = pinName;
  capacitances.capacitance = readPinCapacitance(pin, pinName, cell.name, units, "capacitance");
  capacitances.riseCapacitance = readPinCapacitance(pin, pinName, cell.name, units, "rise_capacitance");
  capacitances.fallCapacitance = readPinCapacitance(pin, pinName, cell.name, units, "fall_capacitance");
  capacitances.maxCapacitance = readPinCapacitance(pin, pinName, cell.name, units, "max_capacitance");
  cell.pins.push_back(capacitances);

  // read the timing groups by related pin
  for (const LibertyGroup *timing : pin.children("timing")) {
    std::vector<std::string> related = words(optionalValue(*timing, "related_pin"));
    if (related.empty())
      throw Failure("liberty: timing group at line " + std::to_string(timing->line) + " has no related_pin");
    for (const char *kind : kTableKinds) {
      std::vector<const LibertyGroup *> tables = timing->children(kind);
      if (tables.size() > 1)
        throw Failure("liberty: timing group at line " + std::to_string(timing->line) + " has two " + kind);
      if (tables.empty())
        continue;
      for (const std::string &relatedPin : related) {
        KitTable grid{pinName, kind, relatedPin, "", optionalValue(*timing, "when"), {}, {}};
        readGrid(*tables.front(), templates, units, grid);
        if (grid.loads.empty())
          throw Failure("liberty: " + std::string(kind) + " at line " + std::to_string(tables.front()->line)
                        + " has no load axis");
        cell.tables.push_back(grid);
      }
    }
  }

  // read the internal power groups by related pin and rail
  for (const LibertyGroup *power : pin.children("internal_power")) {
    std::vector<std::string> related = words(optionalValue(*power, "related_pin"));
    if (related.empty())
      related.push_back("");
    for (const char *kind : kPowerKinds) {
      std::vector<const LibertyGroup *> tables = power->children(kind);
      if (tables.size() > 1)
        throw Failure("liberty: internal_power group at line " + std::to_string(power->line) + " has two " + kind);
      if (tables.empty())
        continue;
      for (const std::string &relatedPin : related) {
        KitTable grid{pinName, kind, relatedPin, optionalValue(*power, "related_pg_pin"),
                      optionalValue(*power, "when"), {}, {}};
        readGrid(*tables.front(), templates, units, grid);
        cell.tables.push_back(grid);
      }
    }
  }
}

// Read a cell's input_voltage_range or output_voltage_range, where it states one
std::optional<std::pair<double, double>> readVoltageRange(const LibertyGroup &cell, const std::string &attribute,
                                                          const Units &units)
{
  const LibertyAttribute *range = cell.find(attribute);
  if (!range)
    return std::nullopt;
  std::string where = "cell " + cell.name() + " " + attribute + " at line " + std::to_string(range->line);
  if (!range->complex || range->values.size() != 2)
    throw Failure("liberty: " + where + " is not two numbers (low, high)");
  double low = parseLibertyNumber(range->values[0], where + " low end") * units.voltage.scale;
  double high = parseLibertyNumber(range->values[1], where + " high end") * units.voltage.scale;
  if (low > high)
    throw Failure("liberty: " + where + " has its low end " + range->values[0] + " above its high end " +
                  range->values[1]);
  return std::make_pair(low, high);
}

DriverWaveform readDriverWaveform(const LibertyGroup &group, const Templates &templates, const Units &units)
{
  std::string where = "normalized_driver_waveform at line " + std::to_string(group.line);
  auto found = templates.find(group.name());
  if (found == templates.end())
    throw Failure("liberty: " + where + " names the unknown template '" + group.name() + "'");
  const Template &entry = found->second;
  if (entry.variables != std::vector<std::string>{"input_net_transition", "normalized_voltage"})
    throw Failure("liberty: " + where + " has a template whose variables are not input_net_transition and "
                  "normalized_voltage");

  // read both axes
  DriverWaveform waveform;
  waveform.name = optionalValue(group, "driver_waveform_name");
  waveform.slews = parseLibertyNumberList(indexText(group, entry, 0), where + " index_1");
  for (double &slew : waveform.slews)
    slew *= units.time.scale;
  checkIncreasing(waveform.slews, 0.0, where + " index_1");
  waveform.voltages = parseLibertyNumberList(indexText(group, entry, 1), where + " index_2");
  checkIncreasing(waveform.voltages, 0.0, where + " index_2");
  if (waveform.voltages.size() < 2 || waveform.voltages.front() != 0.0 || waveform.voltages.back() != 1.0)
    throw Failure("liberty: " + where + " index_2 does not run from 0 to 1");

  // read one row of times per slew
  const LibertyAttribute *values = group.find("values");
  if (!values)
    throw Failure("liberty: " + where + " has no values");
  if (values->values.size() != waveform.slews.size())
    throw Failure("liberty: " + where + " has " + std::to_string(values->values.size()) + " rows for "
                  + std::to_string(waveform.slews.size()) + " slews");
  for (std::size_t row = 0; row < values->values.size(); ++row) {
    std::string what = where + " values row " + std::to_string(row + 1);
    std::vector<double> times = parseLibertyNumberList(values->values[row], what);
    if (times.size() != waveform.voltages.size())
      throw Failure("liberty: " + what + " has " + std::to_string(times.size()) + " entries for "
                    + std::to_string(waveform.voltages.size()) + " voltages");
    for (double &time : times)
      time *= units.time.scale;
    checkIncreasing(times, -INFINITY, what);
    waveform.times.push_back(times);
  }
  return waveform;
}

}  // namespace

double Thresholds::input(Edge edge) const
{
  return (edge == Edge::Rise ? inputRisePercent : inputFallPercent) / 100.0;
}

double Thresholds::output(Edge edge) const
{
  return (edge == Edge::Rise ? outputRisePercent : outputFallPercent) / 100.0;
}

double Thresholds::slewLower(Edge edge) const
{
  return (edge == Edge::Rise ? slewLowerRisePercent : slewLowerFallPercent) / 100.0;
}

double Thresholds::slewUpper(Edge edge) const
{
  return (edge == Edge::Rise ? slewUpperRisePercent : slewUpperFallPercent) / 100.0;
}

void Thresholds::check() const
{
  // keep every threshold inside the swing
  const double all[] = {inputRisePercent,     inputFallPercent,     outputRisePercent,    outputFallPercent,
                        slewLowerRisePercent, slewLowerFallPercent, slewUpperRisePercent, slewUpperFallPercent};
  for (double percent : all)
    if (!(percent > 0.0 && percent < 100.0))
      throw Failure("liberty: a threshold of " + std::to_string(percent) + "% lies outside the swing");

  // keep each lower slew threshold below its upper one
  if (!(slewLowerRisePercent < slewUpperRisePercent) || !(slewLowerFallPercent < slewUpperFallPercent))
    throw Failure("liberty: a lower slew threshold is not below its upper one");
}

std::vector<std::pair<double, double>> LibraryHeader::inputEdge(double slew, Edge edge) const
{
  if (!(slew > 0.0) || !std::isfinite(slew))
    throw Failure("liberty: input edge asked for a slew of " + std::to_string(slew) + " s");

  // draw a straight ramp where the library has no driver waveform
  if (!hasDriverWaveform) {
    double share = thresholds.slewUpper(edge) - thresholds.slewLower(edge);
    if (!(share > 0.0) || !(slewDerate > 0.0))
      throw Failure("liberty: the header has no usable slew thresholds or derate for a ramp");
    return {{0.0, 0.0}, {slew * slewDerate / share, 1.0}};
  }

  // find the two slews of the waveform around this one
  // A slew read back through the time unit can miss an end of the axis by a rounding error, so
  // a miss of one part in 1e9 is taken as the end itself.
  const DriverWaveform &waveform = driverWaveform;
  const std::vector<double> &slews = waveform.slews;
  double first = slews.front();
  double last = slews.back();
  if (slew < first * (1.0 - 1e-9) || slew > last * (1.0 + 1e-9))
    throw Failure("liberty: a slew of " + std::to_string(slew) + " s lies outside the driver waveform's slews ("
                  + std::to_string(first) + " s to " + std::to_string(last) + " s)");
  slew = std::clamp(slew, first, last);
  std::size_t lower = 0;
  double weight = 0.0;
  if (slews.size() > 1) {
    lower = std::size_t(std::upper_bound(slews.begin(), slews.end(), slew) - slews.begin());
    lower = std::min(lower == 0 ? 0 : lower - 1, slews.size() - 2);
    weight = (slew - slews[lower]) / (slews[lower + 1] - slews[lower]);
  }

  // blend the two rows and start the edge at time zero
  std::vector<std::pair<double, double>> points;
  const std::vector<double> &below = waveform.times[lower];
  const std::vector<double> &above = waveform.times[slews.size() > 1 ? lower + 1 : lower];
  double start = (1.0 - weight) * below.front() + weight * above.front();
  for (std::size_t j = 0; j < waveform.voltages.size(); ++j)
    points.emplace_back((1.0 - weight) * below[j] + weight * above[j] - start, waveform.voltages[j]);
  return points;
}

double LibraryHeader::inputMaxTransition(double largestSlew) const
{
  if (!(largestSlew > 0.0) || !std::isfinite(largestSlew))
    throw Failure("liberty: input max_transition asked for a largest slew of " + std::to_string(largestSlew) + " s");
  if (!(defaults.maxTransition > 0.0))
    throw Failure("liberty: the header has no default_max_transition for an input's max_transition");

  // take the limit itself where it misses the last slew by a rounding error of the time unit
  if (defaults.maxTransition > largestSlew * (1.0 + 1e-9))
    throw Failure("liberty: default_max_transition of " + std::to_string(defaults.maxTransition * 1e9)
                  + " ns lies past the largest table slew of " + std::to_string(largestSlew * 1e9) + " ns");
  return defaults.maxTransition;
}

const KitTable &KitCell::table(const std::string &pin, const std::string &kind, const std::string &relatedPin,
                               const std::string &relatedPgPin) const
{
  const KitTable *found = nullptr;
  int count = 0;
  for (const KitTable &candidate : tables) {
    if (candidate.pin == pin && candidate.kind == kind && candidate.relatedPin == relatedPin
        && candidate.relatedPgPin == relatedPgPin) {
      found = &candidate;
      ++count;
    }
  }
  std::string what = name + " " + pin + " " + kind + " related to '" + relatedPin + "'"
                     + (relatedPgPin.empty() ? std::string() : " on " + relatedPgPin);
  if (count == 0)
    throw Failure("liberty: the kit has no table " + what);
  if (count > 1)
    throw Failure("liberty: the kit has " + std::to_string(count) + " tables " + what);
  return *found;
}

const KitPin &KitCell::pin(const std::string &pinName) const
{
  for (const KitPin &candidate : pins)
    if (candidate.name == pinName)
      return candidate;
  throw Failure("liberty: cell " + name + " has no pin " + pinName);
}

const KitCell &KitHeader::cell(const std::string &name) const
{
  for (const KitCell &candidate : cells)
    if (candidate.name == name)
      return candidate;
  throw Failure("liberty: cell " + name + " was not read from " + libraryName);
}

KitHeader readKitHeader(const std::string &path, const std::vector<std::string> &cells)
{
  // keep only the requested cells and the driver waveform's values
  std::set<std::string> wanted(cells.begin(), cells.end());
  LibertyFilter filter;
  filter.keepGroup = [&](const LibertyGroup &parent, const LibertyGroup &group) {
    return !(parent.type == "library" && group.type == "cell") || wanted.count(group.name()) > 0;
  };
  filter.keepArguments = [](const LibertyGroup &parent, const std::string &attribute) {
    return attribute != "values" || parent.type == "normalized_driver_waveform";
  };
  LibertyGroup library = readLibertyFile(path, filter);

  // read technology, units, defaults, thresholds and derate
  KitHeader header;
  header.libraryName = library.name();
  header.technology = readTechnology(library);
  header.units = readUnits(library);
  header.defaults = readDefaults(library, header.units);
  Thresholds &thresholds = header.thresholds;
  thresholds.inputRisePercent = readPercent(library, "input_threshold_pct_rise");
  thresholds.inputFallPercent = readPercent(library, "input_threshold_pct_fall");
  thresholds.outputRisePercent = readPercent(library, "output_threshold_pct_rise");
  thresholds.outputFallPercent = readPercent(library, "output_threshold_pct_fall");
  thresholds.slewLowerRisePercent = readPercent(library, "slew_lower_threshold_pct_rise");
  thresholds.slewLowerFallPercent = readPercent(library, "slew_lower_threshold_pct_fall");
  thresholds.slewUpperRisePercent = readPercent(library, "slew_upper_threshold_pct_rise");
  thresholds.slewUpperFallPercent = readPercent(library, "slew_upper_threshold_pct_fall");
  thresholds.check();
  header.slewDerate = parseLibertyNumber(library.value("slew_derate_from_library"), "slew_derate_from_library");
  if (!(header.slewDerate > 0.0 && header.slewDerate <= 1.0))
    throw Failure("liberty: slew_derate_from_library " + std::to_string(header.slewDerate) + " lies outside (0, 1]");

  // read the driver waveform where there is one
  Templates templates = readTemplates(library);
  std::vector<const LibertyGroup *> waveforms = library.children("normalized_driver_waveform");
  if (waveforms.size() > 1)
    throw Failure("liberty: " + path + " has more than one normalized_driver_waveform, which this reader does not take");
  if (!waveforms.empty()) {
    header.hasDriverWaveform = true;
    header.driverWaveform = readDriverWaveform(*waveforms.front(), templates, header.units);
  }

  // read the index grids of each requested cell
  for (const std::string &name : cells) {
    const LibertyGroup *found = nullptr;
    for (const LibertyGroup *candidate : library.children("cell")) {
      if (candidate->name() != name)
        continue;
      if (found)
        throw Failure("liberty: " + path + " has cell " + name + " twice");
      found = candidate;
    }
    if (!found)
      throw Failure("liberty: " + path + " has no cell " + name);
    KitCell cell;
    cell.name = name;
    cell.footprint = optionalValue(*found, "cell_footprint");
    if (found->find("cell_footprint") && cell.footprint.empty())
      throw Failure("liberty: cell " + name + " has an empty cell_footprint");
    cell.inputVoltageRange = readVoltageRange(*found, "input_voltage_range", header.units);
    cell.outputVoltageRange = readVoltageRange(*found, "output_voltage_range", header.units);
    for (const LibertyGroup *pin : found->children("pin"))
      for (const std::string &pinName : pin->arguments)
        readPin(*pin, pinName, templates, header.units, cell);
    header.cells.push_back(cell);
  }
  return header;
}

KitFiles kitFiles(const std::string &kit, const std::string &corner)
{
  // name the files of a known kit
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Failure("liberty: PDK_ROOT is not set");
  std::string pdk = root;
  KitFiles files;
  if (kit == "sky130hd") {
    files.liberty = pdk + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
    files.lef = pdk + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    files.cellPrefix = "sky130_fd_sc_hd__";
  } else if (kit == "sky130hdll") {
    files.liberty = pdk + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__" + corner + ".lib.gz";
    files.lef = pdk + "/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";
    files.cellPrefix = "sky130_fd_sc_hdll__";
  } else {
    throw Failure("liberty: unknown kit '" + kit + "'; the kits are sky130hd and sky130hdll");
  }

  // check that the kit ships both files for this corner
  if (corner.empty() || corner.find('/') != std::string::npos)
    throw Failure("liberty: '" + corner + "' is not a corner name");
  for (const std::string &file : {files.liberty, files.lef})
    if (!std::ifstream(file))
      throw Failure("liberty: kit " + kit + " has no file " + file);
  return files;
}

}  // namespace otpole
