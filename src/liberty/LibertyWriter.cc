// Liberty writer

#include "liberty/LibertyWriter.hh"

#include "common/Failure.hh"
#include "liberty/LibertyParser.hh"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace otpole {

namespace {

const char *pgTypeName(LibertyPgType type)
{
  switch (type) {
  case LibertyPgType::PrimaryPower:
    return "primary_power";
  case LibertyPgType::PrimaryGround:
    return "primary_ground";
  case LibertyPgType::BackupPower:
    return "backup_power";
  case LibertyPgType::Nwell:
    return "nwell";
  case LibertyPgType::Pwell:
    return "pwell";
  }
  return "";
}

const char *senseName(LibertySense sense)
{
  switch (sense) {
  case LibertySense::PositiveUnate:
    return "positive_unate";
  case LibertySense::NegativeUnate:
    return "negative_unate";
  case LibertySense::NonUnate:
    return "non_unate";
  }
  return "";
}

bool isBias(LibertyPgType type)
{
  return type == LibertyPgType::Nwell || type == LibertyPgType::Pwell;
}

std::string shapeName(const char *kind, std::size_t rows, std::size_t columns)
{
  return std::string(kind) + "_" + std::to_string(rows) + "x" + std::to_string(columns);
}

std::string shapeName(const char *kind, std::size_t rows)
{
  return std::string(kind) + "_" + std::to_string(rows);
}

// Checks one cell, naming it in every message.
class CellChecker
{
public:
  CellChecker(const CellModel &cell, const std::set<std::string> &rails) : cell_(cell), rails_(rails)
  {
    for (const PgPinModel &pg : cell.pgPins)
      pgTypes_[pg.name] = pg.type;
    for (const PinModel &pin : cell.pins)
      if (pin.direction == LibertyDirection::Input)
        inputs_.insert(pin.name);
  }

  void check() const
  {
    // check the cell's own figures
    if (cell_.name.empty())
      fail("a cell has no name");
    finite(cell_.area, "area");
    if (!(cell_.area > 0.0))
      fail("area is not positive");
    if (!cell_.cellLeakagePower)
      fail("cell_leakage_power is missing");
    finite(*cell_.cellLeakagePower, "cell_leakage_power");
    if (cell_.isLevelShifter && cell_.levelShifterType != "LH" && cell_.levelShifterType != "HL"
        && cell_.levelShifterType != "HL_LH")
      fail("level_shifter_type '" + cell_.levelShifterType + "' is not LH, HL or HL_LH");
    if (!cell_.isLevelShifter && (!cell_.levelShifterType.empty() || cell_.inputVoltageRange || cell_.outputVoltageRange))
      fail("has level-shifter attributes but is not a level shifter");
    for (const auto *range : {&cell_.inputVoltageRange, &cell_.outputVoltageRange}) {
      if (!*range)
        continue;
      finite((*range)->first, "voltage range");
      finite((*range)->second, "voltage range");
      if (!((*range)->first < (*range)->second))
        fail("a voltage range does not increase");
    }

    // check the pg pins
    std::set<std::string> names;
    for (const PgPinModel &pg : cell_.pgPins) {
      if (pg.name.empty() || !names.insert(pg.name).second)
        fail("pg_pin '" + pg.name + "' is empty or stated twice");
      if (!rails_.count(pg.voltageName))
        fail("pg_pin " + pg.name + " names voltage '" + pg.voltageName + "', which has no voltage_map");
      if (!pg.relatedBiasPin.empty() && !(pgTypes_.count(pg.relatedBiasPin) && isBias(pgTypes_.at(pg.relatedBiasPin))))
        fail("pg_pin " + pg.name + " names related_bias_pin '" + pg.relatedBiasPin + "', which is no nwell or pwell");
    }

    // check each signal pin
    int enables = 0;
    int data = 0;
    for (const PinModel &pin : cell_.pins) {
      if (pin.name.empty() || !names.insert(pin.name).second)
        fail("pin '" + pin.name + "' is empty or stated twice");
      checkPin(pin);
      enables += pin.isolationCellEnablePin;
      data += pin.isolationCellDataPin;
    }
    if (cell_.isIsolationCell && (enables == 0 || data == 0))
      fail("is an isolation cell without an enable pin and a data pin");

    // check the leakage groups
    // OpenSTA keeps one group of each when and drops the others without a word, so a state's leakage
    // must come as one total.
    std::set<std::string> states;
    for (const LeakageModel &leakage : cell_.leakage) {
      if (!states.insert(leakage.when).second)
        fail("has two leakage_power groups when '" + leakage.when + "'");
      finite(leakage.power, "leakage_power when '" + leakage.when + "'");
      if (!leakage.relatedPgPin.empty())
        pgPin(leakage.relatedPgPin, "leakage_power when '" + leakage.when + "'");
    }
  }

private:
  [[noreturn]] void fail(const std::string &message) const
  {
    throw Failure("liberty writer: cell " + cell_.name + ": " + message);
  }

  void finite(double value, const std::string &what) const
  {
    if (!std::isfinite(value))
      fail(what + " is not a finite number");
  }

  void pgPin(const std::string &name, const std::string &what) const
  {
    if (!pgTypes_.count(name))
      fail(what + " names '" + name + "', which is no pg_pin of the cell");
  }

  void table(const LookupTable &table, const std::string &what) const
  {
    try {
      table.check();
    } catch (const Failure &failure) {
      fail(what + ": " + failure.what());
    }
    if (!(table.index1.front() > 0.0) || table.index2.front() < 0.0)
      fail(what + " has a slew that is not positive or a negative load");
    for (double x : table.index1)
      finite(x, what + " index_1");
    for (double x : table.index2)
      finite(x, what + " index_2");
    for (const auto &row : table.values)
      for (double x : row)
        finite(x, what + " values");
  }

  void slewTable(const SlewTable &table, const std::string &what) const
  {
    if (table.slews.size() < 2 || table.values.size() != table.slews.size())
      fail(what + " has fewer than two slews or a value count that differs from them");
    for (std::size_t i = 0; i < table.slews.size(); ++i) {
      finite(table.slews[i], what + " index_1");
      finite(table.values[i], what + " values");
      if (i == 0 ? !(table.slews[i] > 0.0) : !(table.slews[i] > table.slews[i - 1]))
        fail(what + " index_1 is not positive and increasing");
    }
  }

  void optionalFigure(const std::optional<double> &figure, const std::string &what) const
  {
    if (figure) {
      finite(*figure, what);
      if (*figure < 0.0)
        fail(what + " is negative");
    }
  }

  void checkPin(const PinModel &pin) const
  {
    std::string where = "pin " + pin.name;

    // check the rails of the pin
    if (!pgTypes_.count(pin.relatedPowerPin) || isBias(pgTypes_.at(pin.relatedPowerPin))
        || pgTypes_.at(pin.relatedPowerPin) == LibertyPgType::PrimaryGround)
      fail(where + " has related_power_pin '" + pin.relatedPowerPin + "', which is no power pg_pin");
    if (!pgTypes_.count(pin.relatedGroundPin) || pgTypes_.at(pin.relatedGroundPin) != LibertyPgType::PrimaryGround)
      fail(where + " has related_ground_pin '" + pin.relatedGroundPin + "', which is no ground pg_pin");
    if (!pin.inputSignalLevel.empty() && !rails_.count(pin.inputSignalLevel))
      fail(where + " has input_signal_level '" + pin.inputSignalLevel + "', which has no voltage_map");

    // check the figures of each direction
    optionalFigure(pin.capacitance, where + " capacitance");
    optionalFigure(pin.riseCapacitance, where + " rise_capacitance");
    optionalFigure(pin.fallCapacitance, where + " fall_capacitance");
    optionalFigure(pin.maxTransition, where + " max_transition");
    optionalFigure(pin.maxCapacitance, where + " max_capacitance");
    if (pin.direction == LibertyDirection::Input) {
      if (!pin.capacitance || !pin.riseCapacitance || !pin.fallCapacitance)
        fail(where + " is an input without capacitance, rise_capacitance and fall_capacitance");
      if (!pin.function.empty() || !pin.timing.empty() || !pin.outputPower.empty())
        fail(where + " is an input with a function, timing or output power");
    } else {
      if (pin.function.empty())
        fail(where + " is an output without a function");
      if (!pin.maxTransition || !pin.maxCapacitance)
        fail(where + " is an output without max_transition and max_capacitance");
      if (!pin.inputPower.empty() || pin.isolationCellEnablePin || pin.isolationCellDataPin || pin.levelShifterDataPin
          || !pin.inputSignalLevel.empty())
        fail(where + " is an output with input-pin attributes");
    }

    // check the arcs and power groups
    for (const TimingArcModel &arc : pin.timing) {
      std::string what = where + " timing from " + arc.relatedPin;
      if (!inputs_.count(arc.relatedPin))
        fail(what + ": related_pin is no input of the cell");
      table(arc.cellRise, what + " cell_rise");
      table(arc.cellFall, what + " cell_fall");
      table(arc.riseTransition, what + " rise_transition");
      table(arc.fallTransition, what + " fall_transition");
    }
    for (const OutputPowerModel &power : pin.outputPower) {
      std::string what = where + " internal_power from " + power.relatedPin;
      if (!inputs_.count(power.relatedPin))
        fail(what + ": related_pin is no input of the cell");
      if (!power.relatedPgPin.empty())
        pgPin(power.relatedPgPin, what);
      table(power.risePower, what + " rise_power");
      table(power.fallPower, what + " fall_power");
    }
    for (const InputPowerModel &power : pin.inputPower) {
      std::string what = where + " internal_power";
      if (!power.relatedPgPin.empty())
        pgPin(power.relatedPgPin, what);
      slewTable(power.risePower, what + " rise_power");
      slewTable(power.fallPower, what + " fall_power");
    }
  }

  const CellModel &cell_;
  const std::set<std::string> &rails_;
  std::map<std::string, LibertyPgType> pgTypes_;
  std::set<std::string> inputs_;
};

// Writes Liberty text with the library's units and an indent of two spaces a level.
class Writer
{
public:
  Writer(const LibraryModel &library, std::ostream &out) : library_(library), units_(library.header.units), out_(out)
  {
  }

  void write()
  {
    TableShapes shapes;
    for (const CellModel &cell : library_.cells)
      shapes.add(cell);
    writeOpening(shapes);
    for (const CellModel &cell : library_.cells)
      writeCell(cell);
    writeClosing();
  }

  // Write the header and the templates of the shapes, leaving the library group open at depth 1.
  void writeOpening(const TableShapes &shapes)
  {
    line("library (\"" + library_.name + "\") {");
    ++depth_;
    writeHeader();
    writeTemplates(shapes);
  }

  void writeClosing()
  {
    --depth_;
    line("}");
  }

  // Write one cell's group at the depth of a library's cells.
  void writeCellGroup(const CellModel &cell)
  {
    depth_ = 1;
    writeCell(cell);
  }

private:
  void line(const std::string &text)
  {
    out_ << std::string(2 * depth_, ' ') << text << '\n';
  }

  void simple(const std::string &name, const std::string &value)
  {
    line(name + " : " + value + ";");
  }

  void quoted(const std::string &name, const std::string &value)
  {
    simple(name, "\"" + value + "\"");
  }

  void open(const std::string &type, const std::string &argument)
  {
    line(type + " (" + (argument.empty() ? std::string() : "\"" + argument + "\"") + ") {");
    ++depth_;
  }

  void close()
  {
    --depth_;
    line("}");
  }

  std::string list(const std::vector<double> &values, double scale)
  {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i)
      text += (i ? ", " : "") + libertyNumber(values[i] / scale);
    return "\"" + text + "\"";
  }

  double time() const { return units_.time.scale; }
  double load() const { return units_.capacitiveLoadScale; }
  double voltage() const { return units_.voltage.scale; }

  void writeHeader()
  {
    const LibraryHeader &header = library_.header;
    const Thresholds &thresholds = header.thresholds;

    // write the technology, delay model and units
    line("technology (" + header.technology + ");");
    simple("delay_model", "table_lookup");
    quoted("time_unit", units_.time.text);
    quoted("voltage_unit", units_.voltage.text);
    quoted("current_unit", units_.current.text);
    quoted("leakage_power_unit", units_.leakagePower.text);
    quoted("pulling_resistance_unit", units_.pullingResistance.text);
    line("capacitive_load_unit (" + libertyNumber(units_.capacitiveLoadValue) + ", \"" + units_.capacitiveLoadText
         + "\");");

    // write the defaults
    const LibraryDefaults &defaults = header.defaults;
    simple("default_max_transition", libertyNumber(defaults.maxTransition / time()));
    simple("default_fanout_load", libertyNumber(defaults.fanoutLoad));
    simple("default_inout_pin_cap", libertyNumber(defaults.inoutPinCapacitance / load()));
    simple("default_input_pin_cap", libertyNumber(defaults.inputPinCapacitance / load()));
    simple("default_output_pin_cap", libertyNumber(defaults.outputPinCapacitance / load()));

    // write the thresholds and the slew derate
    simple("input_threshold_pct_rise", libertyNumber(thresholds.inputRisePercent));
    simple("input_threshold_pct_fall", libertyNumber(thresholds.inputFallPercent));
    simple("output_threshold_pct_rise", libertyNumber(thresholds.outputRisePercent));
    simple("output_threshold_pct_fall", libertyNumber(thresholds.outputFallPercent));
    simple("slew_lower_threshold_pct_rise", libertyNumber(thresholds.slewLowerRisePercent));
    simple("slew_lower_threshold_pct_fall", libertyNumber(thresholds.slewLowerFallPercent));
    simple("slew_upper_threshold_pct_rise", libertyNumber(thresholds.slewUpperRisePercent));
    simple("slew_upper_threshold_pct_fall", libertyNumber(thresholds.slewUpperFallPercent));
    simple("slew_derate_from_library", libertyNumber(header.slewDerate));

    // write the corner's rails and conditions
    const OperatingConditionsModel &conditions = library_.conditions;
    simple("nom_process", libertyNumber(conditions.process));
    simple("nom_temperature", libertyNumber(conditions.temperature));
    simple("nom_voltage", libertyNumber(conditions.voltage / voltage()));
    for (const RailModel &rail : library_.rails)
      line("voltage_map (\"" + rail.name + "\", " + libertyNumber(rail.voltage / voltage()) + ");");
    open("operating_conditions", conditions.name);
    simple("process", libertyNumber(conditions.process));
    simple("temperature", libertyNumber(conditions.temperature));
    simple("voltage", libertyNumber(conditions.voltage / voltage()));
    close();
    quoted("default_operating_conditions", conditions.name);
  }

  void writeTemplates(const TableShapes &shapes)
  {
    // write one template a shape, with placeholder indices that every table overrides
    for (const auto &shape : shapes.delay)
      writeTemplate("lu_table_template", shapeName("delay_template", shape.first, shape.second),
                    {"input_net_transition", "total_output_net_capacitance"}, {shape.first, shape.second});
    for (const auto &shape : shapes.power)
      writeTemplate("power_lut_template", shapeName("power_template", shape.first, shape.second),
                    {"input_transition_time", "total_output_net_capacitance"}, {shape.first, shape.second});
    for (std::size_t size : shapes.input)
      writeTemplate("power_lut_template", shapeName("power_template", size), {"input_transition_time"}, {size});

    // write the driver waveform on its own template
    const LibraryHeader &header = library_.header;
    if (!header.hasDriverWaveform)
      return;
    const DriverWaveform &waveform = header.driverWaveform;
    std::string name = shapeName("driver_waveform_template", waveform.slews.size(), waveform.voltages.size());
    writeTemplate("lu_table_template", name, {"input_net_transition", "normalized_voltage"},
                  {waveform.slews.size(), waveform.voltages.size()});
    open("normalized_driver_waveform", name);
    if (!waveform.name.empty())
      quoted("driver_waveform_name", waveform.name);
    line("index_1 (" + list(waveform.slews, time()) + ");");
    line("index_2 (" + list(waveform.voltages, 1.0) + ");");
    writeRows(waveform.times, time());
    close();
  }

  void writeTemplate(const char *type, const std::string &name, const std::vector<const char *> &variables,
                     const std::vector<std::size_t> &sizes)
  {
    open(type, name);
    for (std::size_t axis = 0; axis < variables.size(); ++axis)
      simple("variable_" + std::to_string(axis + 1), variables[axis]);
    for (std::size_t axis = 0; axis < sizes.size(); ++axis) {
      std::vector<double> placeholder;
      for (std::size_t i = 0; i < sizes[axis]; ++i)
        placeholder.push_back(double(i + 1));
      line("index_" + std::to_string(axis + 1) + " (" + list(placeholder, 1.0) + ");");
    }
    close();
  }

  void writeRows(const std::vector<std::vector<double>> &rows, double scale)
  {
    for (std::size_t i = 0; i < rows.size(); ++i) {
      std::string text = list(rows[i], scale);
      bool last = i + 1 == rows.size();
      if (i == 0)
        line("values (" + text + (last ? ");" : ", \\"));
      else
        line("  " + text + (last ? ");" : ", \\"));
    }
  }

  void writeTable(const char *type, const char *kind, const LookupTable &table, double scale)
  {
    open(type, shapeName(kind, table.index1.size(), table.index2.size()));
    line("index_1 (" + list(table.index1, time()) + ");");
    line("index_2 (" + list(table.index2, load()) + ");");
    writeRows(table.values, scale);
    close();
  }

  void writeSlewTable(const char *type, const SlewTable &table)
  {
    open(type, shapeName("power_template", table.slews.size()));
    line("index_1 (" + list(table.slews, time()) + ");");
    line("values (" + list(table.values, units_.energyScale()) + ");");
    close();
  }

  void writeCell(const CellModel &cell)
  {
    open("cell", cell.name);

    // write the cell's own attributes
    simple("area", libertyNumber(cell.area));
    if (!cell.footprint.empty())
      quoted("cell_footprint", cell.footprint);
    simple("cell_leakage_power", libertyNumber(*cell.cellLeakagePower / units_.leakagePower.scale));
    if (cell.isIsolationCell)
      simple("is_isolation_cell", "true");
    if (cell.isLevelShifter) {
      simple("is_level_shifter", "true");
      simple("level_shifter_type", cell.levelShifterType);
    }
    if (cell.inputVoltageRange)
      line("input_voltage_range (" + libertyNumber(cell.inputVoltageRange->first / voltage()) + ", "
           + libertyNumber(cell.inputVoltageRange->second / voltage()) + ");");
    if (cell.outputVoltageRange)
      line("output_voltage_range (" + libertyNumber(cell.outputVoltageRange->first / voltage()) + ", "
           + libertyNumber(cell.outputVoltageRange->second / voltage()) + ");");
    const LibraryHeader &header = library_.header;
    if (header.hasDriverWaveform && !header.driverWaveform.name.empty()) {
      quoted("driver_waveform_rise", header.driverWaveform.name);
      quoted("driver_waveform_fall", header.driverWaveform.name);
    }

    // write the pg pins
    for (const PgPinModel &pg : cell.pgPins) {
      open("pg_pin", pg.name);
      simple("pg_type", pgTypeName(pg.type));
      quoted("voltage_name", pg.voltageName);
      if (isBias(pg.type))
        simple("physical_connection", "device_layer");
      if (!pg.relatedBiasPin.empty())
        quoted("related_bias_pin", pg.relatedBiasPin);
      close();
    }

    // write the leakage per state and rail
    for (const LeakageModel &leakage : cell.leakage) {
      open("leakage_power", "");
      if (!leakage.when.empty())
        quoted("when", leakage.when);
      if (!leakage.relatedPgPin.empty())
        quoted("related_pg_pin", leakage.relatedPgPin);
      simple("value", libertyNumber(leakage.power / units_.leakagePower.scale));
      close();
    }

    for (const PinModel &pin : cell.pins)
      writePin(pin);
    close();
  }

  void writePin(const PinModel &pin)
  {
    open("pin", pin.name);

    // write direction, rails and figures
    simple("direction", pin.direction == LibertyDirection::Input ? "input" : "output");
    quoted("related_power_pin", pin.relatedPowerPin);
    quoted("related_ground_pin", pin.relatedGroundPin);
    if (!pin.function.empty())
      quoted("function", pin.function);
    if (!pin.powerDownFunction.empty())
      quoted("power_down_function", pin.powerDownFunction);
    if (pin.capacitance)
      simple("capacitance", libertyNumber(*pin.capacitance / load()));
    if (pin.riseCapacitance)
      simple("rise_capacitance", libertyNumber(*pin.riseCapacitance / load()));
    if (pin.fallCapacitance)
      simple("fall_capacitance", libertyNumber(*pin.fallCapacitance / load()));
    if (pin.maxTransition)
      simple("max_transition", libertyNumber(*pin.maxTransition / time()));
    if (pin.maxCapacitance)
      simple("max_capacitance", libertyNumber(*pin.maxCapacitance / load()));

    // write the power-intent attributes that hold
    if (pin.alwaysOn)
      simple("always_on", "true");
    if (pin.isolationCellEnablePin)
      simple("isolation_cell_enable_pin", "true");
    if (pin.isolationCellDataPin)
      simple("isolation_cell_data_pin", "true");
    if (pin.levelShifterDataPin)
      simple("level_shifter_data_pin", "true");
    if (!pin.inputSignalLevel.empty())
      quoted("input_signal_level", pin.inputSignalLevel);

    // write the arcs
    for (const TimingArcModel &arc : pin.timing) {
      open("timing", "");
      quoted("related_pin", arc.relatedPin);
      simple("timing_sense", senseName(arc.sense));
      simple("timing_type", "combinational");
      writeTable("cell_rise", "delay_template", arc.cellRise, time());
      writeTable("cell_fall", "delay_template", arc.cellFall, time());
      writeTable("rise_transition", "delay_template", arc.riseTransition, time());
      writeTable("fall_transition", "delay_template", arc.fallTransition, time());
      close();
    }

    // write the internal power of outputs and inputs
    // Energies go out in capacitive_load_unit times voltage_unit squared, the unit that OpenSTA
    // reads them in, which is picojoules per transition for the kit's 1pf and 1V.
    for (const OutputPowerModel &power : pin.outputPower) {
      open("internal_power", "");
      quoted("related_pin", power.relatedPin);
      if (!power.relatedPgPin.empty())
        quoted("related_pg_pin", power.relatedPgPin);
      writeTable("rise_power", "power_template", power.risePower, units_.energyScale());
      writeTable("fall_power", "power_template", power.fallPower, units_.energyScale());
      close();
    }
    for (const InputPowerModel &power : pin.inputPower) {
      open("internal_power", "");
      if (!power.relatedPgPin.empty())
        quoted("related_pg_pin", power.relatedPgPin);
      writeSlewTable("rise_power", power.risePower);
      writeSlewTable("fall_power", power.fallPower);
      close();
    }
    close();
  }

  const LibraryModel &library_;
  const Units &units_;
  std::ostream &out_;
  int depth_ = 0;
};

}  // namespace

void TableShapes::add(const CellModel &cell)
{
  for (const PinModel &pin : cell.pins) {
    for (const TimingArcModel &arc : pin.timing)
      for (const LookupTable *table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition})
        delay.insert({table->index1.size(), table->index2.size()});
    for (const OutputPowerModel &power : pin.outputPower)
      for (const LookupTable *table : {&power.risePower, &power.fallPower})
        this->power.insert({table->index1.size(), table->index2.size()});
    for (const InputPowerModel &power : pin.inputPower)
      for (const SlewTable *table : {&power.risePower, &power.fallPower})
        input.insert(table->slews.size());
  }
}

void TableShapes::add(const TableShapes &other)
{
  delay.insert(other.delay.begin(), other.delay.end());
  power.insert(other.power.begin(), other.power.end());
  input.insert(other.input.begin(), other.input.end());
}

std::string libertyNumber(double value)
{
  if (!std::isfinite(value))
    throw Failure("liberty writer: a number is not finite");
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  std::string result = text;
  return result == "-0" ? "0" : result;
}

void checkLibrary(const LibraryModel &library)
{
  const LibraryHeader &header = library.header;
  if (library.name.empty())
    throw Failure("liberty writer: the library has no name");

  // check the header taken from the kit
  if (header.technology != "cmos")
    throw Failure("liberty writer: technology '" + header.technology + "' is not cmos");
  const LibraryDefaults &defaults = header.defaults;
  if (!(defaults.maxTransition > 0.0) || !std::isfinite(defaults.maxTransition))
    throw Failure("liberty writer: default_max_transition is missing or not a positive finite number");
  for (double figure : {defaults.fanoutLoad, defaults.inoutPinCapacitance, defaults.inputPinCapacitance,
                        defaults.outputPinCapacitance})
    if (!(figure >= 0.0) || !std::isfinite(figure))
      throw Failure("liberty writer: a default fanout load or pin capacitance is negative or not finite");
  header.thresholds.check();
  if (!(header.slewDerate > 0.0 && header.slewDerate <= 1.0))
    throw Failure("liberty writer: slew_derate_from_library lies outside (0, 1]");
  const Units &units = header.units;
  for (const Unit *unit : {&units.time, &units.voltage, &units.current, &units.leakagePower, &units.pullingResistance})
    if (unit->text.empty() || !(unit->scale > 0.0))
      throw Failure("liberty writer: a unit of the header is missing");
  if (units.capacitiveLoadText.empty() || !(units.capacitiveLoadScale > 0.0) || !(units.capacitiveLoadValue > 0.0))
    throw Failure("liberty writer: capacitive_load_unit is missing");
  if (header.hasDriverWaveform) {
    const DriverWaveform &waveform = header.driverWaveform;
    if (waveform.slews.empty() || waveform.voltages.size() < 2 || waveform.times.size() != waveform.slews.size())
      throw Failure("liberty writer: the driver waveform has the wrong shape");
    for (const auto &row : waveform.times)
      if (row.size() != waveform.voltages.size())
        throw Failure("liberty writer: the driver waveform has the wrong shape");
  }

  // check the corner
  const OperatingConditionsModel &conditions = library.conditions;
  if (conditions.name.empty())
    throw Failure("liberty writer: the operating conditions have no name");
  for (double figure : {conditions.process, conditions.temperature, conditions.voltage})
    if (!std::isfinite(figure))
      throw Failure("liberty writer: the operating conditions hold a number that is not finite");
  if (!(conditions.voltage > 0.0))
    throw Failure("liberty writer: the operating voltage is not positive");
  std::set<std::string> rails;
  for (const RailModel &rail : library.rails) {
    if (rail.name.empty() || !rails.insert(rail.name).second)
      throw Failure("liberty writer: rail '" + rail.name + "' is empty or stated twice");
    if (!std::isfinite(rail.voltage))
      throw Failure("liberty writer: rail " + rail.name + " has a voltage that is not finite");
  }

  // check every cell
  std::set<std::string> cells;
  for (const CellModel &cell : library.cells) {
    if (!cells.insert(cell.name).second)
      throw Failure("liberty writer: cell " + cell.name + " is stated twice");
    CellChecker(cell, rails).check();
  }
}

void writeLiberty(const LibraryModel &library, std::ostream &out)
{
  // check first and build the whole text, so that a failure writes nothing
  checkLibrary(library);
  std::ostringstream text;
  Writer(library, text).write();
  out << text.str();
  if (!out)
    throw Failure("liberty writer: the output stream failed");
}

void writeLibertyFile(const LibraryModel &library, const std::string &path)
{
  std::ostringstream text;
  writeLiberty(library, text);
  std::ofstream file(path, std::ios::binary);
  if (!file)
    throw Failure("liberty writer: cannot open " + path);
  file << text.str();
  file.close();
  if (!file)
    throw Failure("liberty writer: cannot write " + path);
}

LibertyEntry libertyEntry(const LibraryModel &library, const CellModel &cell)
{
  // check the cell in the library's context
  LibraryModel alone = library;
  alone.cells = {cell};
  checkLibrary(alone);

  // write its group and note its shapes
  LibertyEntry entry;
  entry.cell = cell.name;
  std::ostringstream text;
  Writer(alone, text).writeCellGroup(cell);
  entry.text = text.str();
  entry.shapes.add(cell);
  return entry;
}

void writeLibertyEntries(const LibraryModel &library, const std::vector<LibertyEntry> &entries, std::ostream &out)
{
  // check the header and that no cell comes twice
  LibraryModel header = library;
  header.cells.clear();
  checkLibrary(header);
  TableShapes shapes;
  std::set<std::string> names;
  for (const LibertyEntry &entry : entries) {
    if (!names.insert(entry.cell).second)
      throw Failure("liberty writer: cell " + entry.cell + " is stated twice");
    shapes.add(entry.shapes);
  }

  // write the whole text and read it back before it goes out
  std::ostringstream text;
  Writer writer(header, text);
  writer.writeOpening(shapes);
  for (const LibertyEntry &entry : entries)
    text << entry.text;
  writer.writeClosing();
  parseLibertyText(text.str());
  out << text.str();
  if (!out)
    throw Failure("liberty writer: the output stream failed");
}

void writeLibertyEntryFile(const LibertyEntry &entry, const std::string &path)
{
  std::ofstream file(path, std::ios::binary);
  file << "otpole library entry " << entry.cell << "\n";
  for (const auto &shape : entry.shapes.delay)
    file << "delay " << shape.first << " " << shape.second << "\n";
  for (const auto &shape : entry.shapes.power)
    file << "power " << shape.first << " " << shape.second << "\n";
  for (std::size_t size : entry.shapes.input)
    file << "input " << size << "\n";
  file << "group\n" << entry.text;
  file.close();
  if (!file)
    throw Failure("liberty writer: cannot write " + path);
}

LibertyEntry readLibertyEntryFile(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  if (!file)
    throw Failure(path + ": cannot open the library entry");

  // read the cell's name
  LibertyEntry entry;
  std::string line;
  const std::string title = "otpole library entry ";
  if (!std::getline(file, line) || line.compare(0, title.size(), title) != 0 || line.size() == title.size())
    throw Failure(path + ": not an otpole library entry");
  entry.cell = line.substr(title.size());

  // read the shapes up to the group
  int number = 1;
  bool group = false;
  while (!group && std::getline(file, line)) {
    ++number;
    std::istringstream words(line);
    std::string kind;
    std::size_t rows = 0, columns = 0;
    words >> kind;
    bool read = false;
    if (kind == "group")
      group = read = true;
    else if (kind == "delay" || kind == "power")
      read = bool(words >> rows >> columns) && rows > 0 && columns > 0;
    else if (kind == "input")
      read = bool(words >> rows) && rows > 0;
    std::string rest;
    if (!read || (words >> rest))
      throw Failure(path + ":" + std::to_string(number) + ": cannot read '" + line + "'");
    if (kind == "delay")
      entry.shapes.delay.insert({rows, columns});
    else if (kind == "power")
      entry.shapes.power.insert({rows, columns});
    else if (kind == "input")
      entry.shapes.input.insert(rows);
  }
  if (!group)
    throw Failure(path + ": the entry has no cell group");

  // take the group and check that it is one cell of that name
  std::ostringstream text;
  text << file.rdbuf();
  entry.text = text.str();
  LibertyGroup library = parseLibertyText("library (entry) {\n" + entry.text + "}\n");
  auto cells = library.children("cell");
  if (cells.size() != 1 || library.groups.size() != 1 || cells.front()->name() != entry.cell)
    throw Failure(path + ": the entry does not hold exactly the cell " + entry.cell);
  return entry;
}

}  // namespace otpole
