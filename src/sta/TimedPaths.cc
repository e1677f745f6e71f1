// Timed paths through the written library against ngspice

#include "sta/TimedPaths.hh"

#include "arcs/BooleanFunction.hh"
#include "arcs/TomlReader.hh"
#include "common/Failure.hh"
#include "common/Program.hh"
#include "common/Text.hh"
#include "measure/DeckTemplate.hh"
#include "measure/SpiceRunner.hh"
#include "sta/PowerReport.hh"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <optional>
#include <set>
#include <sstream>

namespace otpole {

namespace {

namespace fs = std::filesystem;

const char *const reportEnd = "otpole paths: report complete";

PathCell readPathCell(const TomlTable &entry, const std::string &role)
{
  PathCell stage;
  stage.cell = entry.string(role);
  if (!isPlainWord(stage.cell))
    entry.fail(role, "'" + stage.cell + "' is not a plain word");
  stage.pin = entry.string(role + "_pin");
  if (!isPlainWord(stage.pin))
    entry.fail(role + "_pin", "'" + stage.pin + "' is not a plain word");

  // read each side pin's level, 0 or 1
  TomlTable side = entry.table(role + "_side");
  for (const std::string &pin : side.keys()) {
    if (!isPlainWord(pin))
      side.fail(pin, "'" + pin + "' is not a plain word");
    if (pin == stage.pin)
      side.fail(pin, "the path pin cannot also be a side pin");
    long long level = side.integer(pin);
    if (level != 0 && level != 1)
      side.fail(pin, "expected 0 or 1, not " + std::to_string(level));
    stage.sideLevels[pin] = level == 1;
  }
  return stage;
}

// The volts of a pin's related power or ground rail.
double pinRail(const Corner &corner, const CellDescription &cell, const std::string &pin, bool high)
{
  const SignalPin &signal = cell.pin(pin);
  return corner.railVoltage(cell.rail(high ? signal.relatedPower : signal.relatedGround).voltageName);
}

std::string percentText(double share)
{
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f%%", 100.0 * share);
  return text;
}

std::string fixed(double value, int digits)
{
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

std::string sideText(const PathCell &stage)
{
  if (stage.sideLevels.empty())
    return "-";
  std::string text;
  for (const auto &[pin, high] : stage.sideLevels)
    text += (text.empty() ? "" : " ") + pin + "=" + (high ? "1" : "0");
  return text;
}

// Refuse a file name that Tcl would split or substitute.
void checkTclWord(const std::string &text, const std::string &what)
{
  if (text.empty() || text.find_first_of(" \t\r\n[]{}$\"\\;") != std::string::npos)
    throw Failure("path script: the " + what + " '" + text + "' is not one plain Tcl word");
}

// The net of each signal pin of one instance.
std::map<std::string, std::string> instanceNets(const CellDescription &cell, const PathCell &stage,
                                                const std::string &prefix, const std::string &input,
                                                const std::string &output)
{
  std::map<std::string, std::string> nets;
  for (const SignalPin &pin : cell.pins) {
    if (pin.direction == PinDirection::Output)
      nets[pin.name] = output;
    else if (pin.name == stage.pin)
      nets[pin.name] = input;
    else
      nets[pin.name] = prefix + "_" + pin.name;
  }
  return nets;
}

// A load's output net: the first reaches a port, and the others end at their own open nets.
std::string loadOutputNet(const PathCells &cells, int index)
{
  return "load" + std::to_string(index) + "_" + cells.load.outputPin().name;
}

}  // namespace

std::vector<PathCircuit> readPathList(const std::string &path)
{
  TomlTable top = TomlTable::parseFile(path);
  top.allowOnly({"circuit"});
  std::vector<PathCircuit> circuits;
  std::set<std::string> names;
  for (const TomlTable &entry : top.tables("circuit")) {
    entry.allowOnly({"name", "driver", "driver_pin", "driver_side", "load", "load_pin", "load_side", "count",
                     "slews_ns"});

    // read the name, both cells and the count
    PathCircuit circuit;
    circuit.name = entry.string("name");
    if (!isPlainWord(circuit.name))
      entry.fail("name", "'" + circuit.name + "' is not a plain word");
    if (!names.insert(circuit.name).second)
      entry.fail("name", "circuit " + circuit.name + " is given twice");
    circuit.driver = readPathCell(entry, "driver");
    circuit.load = readPathCell(entry, "load");
    if (entry.isString("count")) {
      if (entry.string("count") != "max_capacitance")
        entry.fail("count", "expected a number of loads or max_capacitance, not " + entry.string("count"));
      circuit.countToMaxCapacitance = true;
    } else {
      long long count = entry.integer("count");
      if (count < 1)
        entry.fail("count", "expected 1 or more loads, not " + std::to_string(count));
      circuit.count = int(count);
    }

    // read the slews in ns
    std::set<double> seen;
    for (double slew : entry.numbers("slews_ns")) {
      if (!(slew > 0.0))
        entry.fail("slews_ns", "a slew of " + deckNumber(slew) + " ns is not positive");
      if (!seen.insert(slew).second)
        entry.fail("slews_ns", "the slew " + deckNumber(slew) + " ns is given twice");
      circuit.slews.push_back(slew * 1e-9);
    }
    circuits.push_back(circuit);
  }
  return circuits;
}

Edge stageOutputEdge(const std::string &circuit, const CellDescription &cell, const PathCell &stage,
                     Edge inputEdge)
{
  std::string where = "circuit " + circuit + ": " + cell.name + " ";

  // check the path pin
  const SignalPin *pin = nullptr;
  for (const SignalPin &candidate : cell.pins)
    if (candidate.name == stage.pin)
      pin = &candidate;
  if (!pin || pin->direction != PinDirection::Input)
    throw Failure(where + "has no input pin " + stage.pin);

  // check that the side levels give every other input once
  for (const std::string &input : cell.inputPins())
    if (input != stage.pin && !stage.sideLevels.count(input))
      throw Failure(where + "input " + input + " has no side level");
  for (const auto &[side, level] : stage.sideLevels) {
    std::vector<std::string> inputs = cell.inputPins();
    if (side == stage.pin || std::find(inputs.begin(), inputs.end(), side) == inputs.end())
      throw Failure(where + "has no other input pin " + side + " to hold at " + (level ? "1" : "0"));
  }

  // evaluate the output with the path pin low and high
  BooleanFunction function = parseFunction(cell.outputPin().function);
  std::map<std::string, bool> values = stage.sideLevels;
  values[stage.pin] = false;
  bool low = function.evaluate(values);
  values[stage.pin] = true;
  bool high = function.evaluate(values);
  if (low == high)
    throw Failure(where + "output " + cell.outputPin().name + " holds at " + (low ? "1" : "0") + " while " + stage.pin
                  + " moves, with " + sideText(stage));
  return low ? opposite(inputEdge) : inputEdge;
}

void checkPathCircuit(const PathCircuit &circuit, const PathCells &cells)
{
  if (circuit.driver.cell != cells.driver.name || circuit.load.cell != cells.load.name)
    throw Failure("circuit " + circuit.name + ": the cells given are not its driver and load");
  stageOutputEdge(circuit.name, cells.driver, circuit.driver, Edge::Rise);
  stageOutputEdge(circuit.name, cells.load, circuit.load, Edge::Rise);
}

double rampTime(const LibraryHeader &header, double slew, Edge edge)
{
  if (!(slew > 0.0) || !std::isfinite(slew))
    throw Failure("input ramp: a slew of " + deckNumber(std::isfinite(slew) ? slew : 0.0) + " s is not positive");
  double share = header.thresholds.slewUpper(edge) - header.thresholds.slewLower(edge);
  if (!(share > 0.0) || !(header.slewDerate > 0.0))
    throw Failure("input ramp: the library has no usable slew thresholds or slew derate");
  return slew * header.slewDerate / share;
}

KitHeader readPathLibrary(const std::string &path, const std::vector<PathCircuit> &circuits,
                          const std::map<std::string, CellDescription> &cells)
{
  if (!fs::is_regular_file(path))
    throw Failure("no library " + path + " to time the paths on");

  // read the header and every cell that the circuits use
  std::vector<std::string> names;
  for (const auto &[name, cell] : cells)
    names.push_back(cell.fullName());
  KitHeader header;
  try {
    header = readKitHeader(path, names);
  } catch (const Failure &failure) {
    throw Failure("library " + path + " cannot time the paths of sta/paths.toml: " + failure.what());
  }

  // check the delay tables of every path pin
  for (const PathCircuit &circuit : circuits)
    for (const PathCell *stage : {&circuit.driver, &circuit.load}) {
      const CellDescription &cell = cells.at(stage->cell);
      for (const char *kind : {"cell_rise", "cell_fall"}) {
        try {
          header.cell(cell.fullName()).table(cell.outputPin().name, kind, stage->pin);
        } catch (const Failure &failure) {
          throw Failure("library " + path + " cannot time circuit " + circuit.name + ": " + failure.what());
        }
      }
    }
  return header;
}

int loadsToMaxCapacitance(const KitHeader &header, const PathCircuit &circuit, const PathCells &cells)
{
  std::string where = "circuit " + circuit.name + ": ";

  // read the driver's limit
  const KitPin &output = header.cell(cells.driver.fullName()).pin(cells.driver.outputPin().name);
  if (!output.maxCapacitance)
    throw Failure(where + cells.driver.name + " " + output.name + " has no max_capacitance in the library");

  // take the load pin's greatest figure
  const KitPin &input = header.cell(cells.load.fullName()).pin(circuit.load.pin);
  double greatest = 0.0;
  for (const std::optional<double> &figure : {input.capacitance, input.riseCapacitance, input.fallCapacitance})
    if (figure)
      greatest = std::max(greatest, *figure);
  if (!(greatest > 0.0))
    throw Failure(where + cells.load.name + " " + input.name + " has no capacitance above 0 in the library");

  // count the loads that fit
  // Allow a part in 10^9, since a limit that is an exact multiple of the figure can divide just short.
  double loads = std::floor(*output.maxCapacitance / greatest * (1.0 + 1e-9));
  if (loads < 1.0)
    throw Failure(where + "one " + cells.load.name + " " + input.name + " of " + deckNumber(greatest * 1e15)
                  + " fF exceeds the max_capacitance of " + deckNumber(*output.maxCapacitance * 1e15) + " fF");
  return int(loads);
}

std::string loadOutputPort(const PathCells &cells)
{
  return loadOutputNet(cells, 0);
}

std::string pathNetlist(const PathCircuit &circuit, const PathCells &cells)
{
  // name the ports
  std::vector<std::string> inputs{pathInput};
  for (const auto &[pin, level] : circuit.driver.sideLevels)
    inputs.push_back("driver_" + pin);
  for (const auto &[pin, level] : circuit.load.sideLevels)
    inputs.push_back("load_" + pin);
  std::vector<std::string> outputs{pathDrive, loadOutputPort(cells)};

  // declare them
  std::ostringstream text;
  text << moduleOpening(pathModule, inputs, outputs);

  // place the driver and the loads, each pin in the cell's order
  auto instance = [&](const CellDescription &cell, const std::string &name,
                      const std::map<std::string, std::string> &nets, bool openOutput) {
    text << "  " << cell.fullName() << " " << name << " (";
    for (std::size_t k = 0; k < cell.pins.size(); ++k) {
      const SignalPin &pin = cell.pins[k];
      bool open = openOutput && pin.direction == PinDirection::Output;
      text << (k ? ", " : "") << "." << pin.name << "(" << (open ? "" : nets.at(pin.name)) << ")";
    }
    text << ");\n";
  };
  instance(cells.driver, "driver", instanceNets(cells.driver, circuit.driver, "driver", pathInput, pathDrive), false);
  for (int k = 0; k < circuit.count; ++k)
    instance(cells.load, "load" + std::to_string(k),
             instanceNets(cells.load, circuit.load, "load", pathDrive, loadOutputNet(cells, k)), k > 0);
  text << "endmodule\n";
  return text.str();
}

std::string pathScript(const std::string &templateText, const std::string &library, const std::string &netlist,
                       const PathCircuit &circuit, const PathCells &cells, const LibraryHeader &header,
                       double slew)
{
  checkTclWord(library, "library");
  checkTclWord(netlist, "netlist");
  if (!(slew > 0.0) || !std::isfinite(slew) || !(header.units.time.scale > 0.0))
    throw Failure("path script: circuit " + circuit.name + " has no usable slew or time unit");

  // hold each side pin by case analysis
  std::string cases;
  for (const auto &[pin, high] : circuit.driver.sideLevels)
    cases += std::string(cases.empty() ? "" : "\n") + "set_case_analysis " + (high ? "1" : "0") + " [get_ports driver_"
             + pin + "]";
  for (const auto &[pin, high] : circuit.load.sideLevels)
    cases += std::string(cases.empty() ? "" : "\n") + "set_case_analysis " + (high ? "1" : "0") + " [get_ports load_"
             + pin + "]";
  if (cases.empty())
    cases = "# the circuit has no side pins";

  // fill the template
  std::map<std::string, std::string> values{
      {"library", library},
      {"netlist", netlist},
      {"module", pathModule},
      {"input", pathInput},
      {"slew", deckNumber(slew / header.units.time.scale)},
      {"case_analysis", cases},
      {"driver_output", pathDrive},
      {"load_output", loadOutputPort(cells)},
  };
  return fillTemplate(templateText, values, {"case_analysis"});
}

double PathNode::threshold(const Thresholds &thresholds, Edge inputEdge) const
{
  Edge own = edge(inputEdge);
  double share = input ? thresholds.input(own) : thresholds.output(own);
  return low + share * (high - low);
}

std::vector<PathNode> pathNodes(const PathCircuit &circuit, const PathCells &cells, const Corner &corner)
{
  // take the input on the rails of the driver's path pin
  PathNode in;
  in.net = pathInput;
  in.low = pinRail(corner, cells.driver, circuit.driver.pin, false);
  in.high = pinRail(corner, cells.driver, circuit.driver.pin, true);
  in.input = true;

  // follow the path through the driver and the first load
  const SignalPin &driverOutput = cells.driver.outputPin();
  PathNode drive;
  drive.net = pathDrive;
  drive.pin = "driver/" + driverOutput.name;
  drive.cell = cells.driver.name;
  drive.low = pinRail(corner, cells.driver, driverOutput.name, false);
  drive.high = pinRail(corner, cells.driver, driverOutput.name, true);
  drive.inverted = stageOutputEdge(circuit.name, cells.driver, circuit.driver, Edge::Rise) == Edge::Fall;

  const SignalPin &loadOutput = cells.load.outputPin();
  PathNode load;
  load.net = loadOutputPort(cells);
  load.pin = "load0/" + loadOutput.name;
  load.cell = cells.load.name;
  load.low = pinRail(corner, cells.load, loadOutput.name, false);
  load.high = pinRail(corner, cells.load, loadOutput.name, true);
  load.inverted = drive.inverted != (stageOutputEdge(circuit.name, cells.load, circuit.load, Edge::Rise) == Edge::Fall);

  for (const PathNode *node : {&in, &drive, &load})
    if (!(node->high > node->low))
      throw Failure("circuit " + circuit.name + ": net " + node->net + " has its power rail at or below its ground");
  return {in, drive, load};
}

std::string deckOptions(const std::string &templateText)
{
  std::istringstream reader(templateText);
  std::vector<std::string> found;
  for (std::string line; std::getline(reader, line);)
    if (lowerCase(trimmed(line)).rfind(".options", 0) == 0)
      found.push_back(trimmed(line));
  if (found.size() != 1)
    throw Failure("the deck template has " + std::to_string(found.size()) + " .options lines, where one is needed");
  return found.front();
}

std::vector<std::string> subcircuitPorts(const std::string &netlistText, const std::string &cell)
{
  std::istringstream reader(netlistText);
  std::vector<std::string> ports;
  int found = 0;
  bool reading = false;
  for (std::string line; std::getline(reader, line);) {
    std::vector<std::string> items = words(line);

    // continue the .subckt line on its + lines
    if (reading && !items.empty() && items.front().rfind("+", 0) == 0) {
      items.front().erase(0, 1);
      for (const auto &item : items)
        if (!item.empty())
          ports.push_back(item);
      continue;
    }
    reading = false;

    // take the cell's .subckt line
    if (items.size() >= 2 && lowerCase(items[0]) == ".subckt" && lowerCase(items[1]) == lowerCase(cell)) {
      ++found;
      ports.assign(items.begin() + 2, items.end());
      reading = true;
    }
  }
  if (found != 1)
    throw Failure("the netlist holds " + std::to_string(found) + " .subckt " + cell + ", where one is needed");
  return ports;
}

PathTiming pathTiming(const LibraryHeader &header, double slew, double settle)
{
  if (!(settle > 0.0) || !std::isfinite(settle))
    throw Failure("path deck: a wait of " + deckNumber(std::isfinite(settle) ? settle : 0.0)
                  + " s after each edge is not positive");
  PathTiming timing;
  timing.start = pathEdgeStart;
  timing.riseRamp = rampTime(header, slew, Edge::Rise);
  timing.fallRamp = rampTime(header, slew, Edge::Fall);
  timing.stop = timing.start + std::max(timing.riseRamp, timing.fallRamp) + settle;
  return timing;
}

std::string pathDeck(const PathDeckSetting &setting, const PathCircuit &circuit, const PathCells &cells,
                     const std::map<std::string, std::vector<std::string>> &ports, double slew, double settle)
{
  const Corner &corner = setting.corner;
  std::vector<PathNode> nodes = pathNodes(circuit, cells, corner);
  PathTiming timing = pathTiming(setting.header, slew, settle);
  const Thresholds &thresholds = setting.header.thresholds;

  // check each cell's ports against its netlist
  for (const CellDescription *cell : {&cells.driver, &cells.load}) {
    auto found = ports.find(cell->fullName());
    if (found == ports.end())
      throw Failure("path deck: no netlist ports of " + cell->fullName());
    if (found->second != cell->ports)
      throw Failure("path deck: the netlist's ports of " + cell->fullName() + " differ from cells/" + cell->name
                    + ".toml");
  }

  // load the models and netlists
  std::ostringstream text;
  text << "* otpole timed path " << circuit.name << " at an input slew of " << deckNumber(slew * 1e12)
       << " ps, rising and then falling, each from its operating point\n";
  text << ".lib " << setting.models << " " << setting.process << "\n";
  text << ".include " << setting.netlists << "/" << cells.driver.fullName() << ".spice\n";
  if (cells.load.fullName() != cells.driver.fullName())
    text << ".include " << setting.netlists << "/" << cells.load.fullName() << ".spice\n";
  text << ".temp " << deckNumber(setting.temperature) << "\n";
  text << setting.options << "\n";

  // drive every rail of both cells
  std::set<std::string> rails;
  for (const CellDescription *cell : {&cells.driver, &cells.load})
    for (const Rail &rail : cell->rails)
      rails.insert(rail.voltageName);
  text << "\n* rails\n";
  for (const auto &rail : rails) {
    if (!isPlainWord(rail))
      throw Failure("path deck: rail '" + rail + "' is not a plain word");
    text << "vrail_" << rail << " " << rail << " 0 " << deckNumber(corner.railVoltage(rail)) << "\n";
  }

  // hold the side pins
  text << "\n* side pins\n";
  for (const auto &[pin, high] : circuit.driver.sideLevels)
    text << "vside_driver_" << pin << " driver_" << pin << " 0 "
         << deckNumber(pinRail(corner, cells.driver, pin, high)) << "\n";
  for (const auto &[pin, high] : circuit.load.sideLevels)
    text << "vside_load_" << pin << " load_" << pin << " 0 " << deckNumber(pinRail(corner, cells.load, pin, high))
         << "\n";

  // give the input ramp of each edge
  const PathNode &in = nodes.front();
  auto ramp = [&](Edge inputEdge) {
    bool rising = inputEdge == Edge::Rise;
    double from = rising ? in.low : in.high, to = rising ? in.high : in.low;
    double time = rising ? timing.riseRamp : timing.fallRamp;
    return "0 " + deckNumber(from) + " " + deckNumber(timing.start) + " " + deckNumber(from) + " "
           + deckNumber(timing.start + time) + " " + deckNumber(to);
  };
  text << "\n* input, ramped by the control block\n";
  text << "vin " << in.net << " 0 pwl(" << ramp(Edge::Rise) << ")\n";

  // place the driver and the loads
  auto instance = [&](const CellDescription &cell, const std::string &name,
                      const std::map<std::string, std::string> &nets) {
    text << "x" << name;
    for (const std::string &port : cell.ports) {
      auto net = nets.find(port);
      text << " " << (net != nets.end() ? net->second : cell.rail(port).voltageName);
    }
    text << " " << cell.fullName() << "\n";
  };
  text << "\n* driver and loads\n";
  instance(cells.driver, "driver", instanceNets(cells.driver, circuit.driver, "driver", pathInput, pathDrive));
  for (int k = 0; k < circuit.count; ++k)
    instance(cells.load, "load" + std::to_string(k),
             instanceNets(cells.load, circuit.load, "load", pathDrive, loadOutputNet(cells, k)));

  // run each input edge from its own operating point
  // A second edge after the first would start from the slow tail of a heavily loaded net.
  text << "\n.control\n";
  for (Edge inputEdge : {Edge::Rise, Edge::Fall}) {
    std::string edge = edgeName(inputEdge);
    text << "echo otpole point " << edge << "\n";
    text << "alter @vin[pwl] = [ " << ramp(inputEdge) << " ]\n";

    // run one step past the end measure, since ngspice refuses a find at its own rounded stop time
    text << "tran " << deckNumber(pathTimeStep) << " " << deckNumber(timing.stop + pathTimeStep) << "\n";

    // measure each node's crossing, and its volts before the edge and at the end
    for (const PathNode &node : nodes)
      text << "meas tran t_" << lowerCase(node.net) << "_" << edge << " when v(" << node.net
           << ")=" << deckNumber(node.threshold(thresholds, inputEdge)) << " " << edgeName(node.edge(inputEdge))
           << "=1 td=" << deckNumber(timing.start) << "\n";
    for (const PathNode &node : nodes) {
      std::string name = "v_" + lowerCase(node.net) + "_" + edge;
      text << "meas tran " << name << "_start find v(" << node.net << ") at=" << deckNumber(timing.start) << "\n";
      text << "meas tran " << name << "_end find v(" << node.net << ") at=" << deckNumber(timing.stop) << "\n";
    }
  }
  text << "quit\n.endc\n.end\n";
  return text.str();
}

std::map<std::string, SpiceResults> pathEdgeResults(const std::string &logText)
{
  std::map<std::string, SpiceResults> edges;
  for (auto &[name, results] : parsePointOutput(logText))
    edges[name] = results;
  if (edges.size() != 2 || !edges.count("rise") || !edges.count("fall"))
    throw Failure("path deck results: the log holds " + std::to_string(edges.size())
                  + " edges, where one rising and one falling are needed");
  return edges;
}

std::vector<double> spiceArrivals(const SpiceResults &results, const std::vector<PathNode> &nodes,
                                  const Thresholds &thresholds, const PathTiming &timing, Edge inputEdge)
{
  if (nodes.empty() || !nodes.front().input)
    throw Failure("path deck results: the first node is not the input");
  std::string edge = edgeName(inputEdge);

  // check that each node starts and ends in the states that the input gives it
  std::vector<double> crossings;
  for (const PathNode &node : nodes) {
    std::string name = lowerCase(node.net);
    double swing = node.high - node.low;
    double lowLevel = node.low + thresholds.slewLower(Edge::Fall) * swing;
    double highLevel = node.low + thresholds.slewUpper(Edge::Rise) * swing;
    bool endsHigh = node.edge(inputEdge) == Edge::Rise;
    const std::pair<const char *, bool> states[] = {{"start", !endsHigh}, {"end", endsHigh}};
    for (const auto &[when, high] : states) {
      double volts = results.value("v_" + name + "_" + edge + "_" + when);
      if (high ? !(volts >= highLevel) : !(volts <= lowLevel))
        throw Failure("path deck: net " + node.net + " is at " + deckNumber(volts) + " V at the " + when + " of the "
                      + edge + " transient, not "
                      + (high ? "above " + deckNumber(highLevel) : "below " + deckNumber(lowLevel))
                      + " V, so it has not settled");
    }

    // take the crossing inside the run
    double crossing = results.value("t_" + name + "_" + edge);
    if (!(crossing > timing.start && crossing < timing.stop))
      throw Failure("path deck: net " + node.net + " crosses at " + deckNumber(crossing) + " s after the " + edge
                    + " input, outside its window");
    crossings.push_back(crossing);
  }

  // give each stage's arrival after the input's crossing
  std::vector<double> arrivals;
  for (std::size_t k = 1; k < crossings.size(); ++k)
    arrivals.push_back(crossings[k] - crossings.front());
  return arrivals;
}

std::vector<StaPath> parseStaReport(const std::string &text)
{
  std::vector<StaPath> paths;
  std::istringstream reader(text);
  std::vector<std::pair<std::string, std::size_t>> columns;  // heading and the column of its last letter
  bool open = false, table = false, ended = false;
  int lineNumber = 0;
  auto fail = [&](const std::string &problem, const std::string &line) {
    throw Failure("OpenSTA report line " + std::to_string(lineNumber) + ": " + problem + ": '" + trimmed(line) + "'");
  };

  for (std::string line; std::getline(reader, line);) {
    ++lineNumber;
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    std::string bare = trimmed(line);
    std::vector<std::string> items = words(line);

    // fail on an error or an empty answer
    if (lowerCase(bare).rfind("error", 0) == 0)
      fail("OpenSTA reports an error", line);
    if (bare == "No paths found.")
      fail("OpenSTA found no path", line);
    if (bare == reportEnd) {
      if (open)
        fail("the last path is cut short", line);
      ended = true;
      continue;
    }
    if (ended && !bare.empty())
      fail("text after the end of the report", line);

    // open a path at its startpoint
    if (bare.rfind("Startpoint:", 0) == 0) {
      if (open)
        fail("a path is cut short before its data arrival time", line);
      if (items.size() < 2)
        fail("a startpoint without a name", line);
      paths.emplace_back();
      paths.back().startpoint = items[1];
      open = true;
      table = false;
      columns.clear();
      continue;
    }
    if (!open)
      continue;
    if (bare.rfind("Endpoint:", 0) == 0) {
      if (items.size() < 2 || !paths.back().endpoint.empty())
        fail("an endpoint that is missing or given twice", line);
      paths.back().endpoint = items[1];
      continue;
    }

    // find the columns in the table's heading
    if (!table) {
      if (!items.empty() && items.back() == "Description") {
        if (paths.back().endpoint.empty())
          fail("a table before its endpoint", line);
        std::size_t at = 0;
        for (const auto &item : items) {
          at = line.find(item, at);
          columns.emplace_back(item, at + item.size());
          at += item.size();
        }
        if (std::none_of(columns.begin(), columns.end(), [](const auto &c) { return c.first == "Time"; }))
          fail("a table without a Time column", line);
        table = true;
      }
      continue;
    }
    if (bare.empty() || bare.find_first_not_of('-') == std::string::npos)
      continue;

    // read each figure by the column that it ends under
    std::map<std::string, double> figures;
    std::size_t marker = items.size();
    std::size_t at = 0;
    for (std::size_t k = 0; k < items.size(); ++k) {
      at = line.find(items[k], at);
      std::size_t end = at + items[k].size();
      at = end;
      if (items[k] == "^" || items[k] == "v") {
        marker = k;
        break;
      }
      double value = 0.0;
      if (!wholeNumber(items[k], value)) {
        if (k > 0 && bare.find("data arrival time") != std::string::npos)
          break;
        fail("a figure that does not parse", line);
      }
      auto column = std::find_if(columns.begin(), columns.end(), [&](const auto &c) { return c.second == end; });
      if (column == columns.end() || figures.count(column->first))
        fail("a figure under no column", line);
      figures[column->first] = value;
    }

    // close the path at its data arrival time
    if (bare.size() > 17 && bare.compare(bare.size() - 17, 17, "data arrival time") == 0) {
      if (marker != items.size() || items.size() != 4 || figures.size() != 1 || !figures.count("Time"))
        fail("a data arrival time that does not parse", line);
      if (paths.back().rows.empty())
        fail("a data arrival time with no rows", line);
      paths.back().dataArrival = figures.at("Time");
      if (paths.back().dataArrival != paths.back().rows.back().arrival)
        fail("a data arrival time that differs from the last row's arrival", line);
      open = false;
      table = false;
      continue;
    }

    // read a row's edge, arrival and pin
    if (marker == items.size())
      fail("a row without an edge", line);
    if (!figures.count("Time"))
      fail("a row without an arrival", line);
    std::vector<std::string> description(items.begin() + marker + 1, items.end());
    if (description.size() == 3 && description[0] == "input" && description[1] == "external"
        && description[2] == "delay")
      continue;
    if (description.size() != 2 || description[1].front() != '(' || description[1].back() != ')')
      fail("a row whose pin does not parse", line);
    paths.back().rows.push_back({description[0], items[marker] == "^" ? Edge::Rise : Edge::Fall, figures.at("Time")});
  }

  // require the last line of the script
  if (open)
    throw Failure("OpenSTA report: the last path is cut short before its data arrival time");
  if (!ended)
    throw Failure("OpenSTA report: no line '" + std::string(reportEnd) + "', so the script did not run to its end");
  return paths;
}

std::vector<double> staArrivals(const std::vector<StaPath> &paths, const std::string &input, Edge inputEdge,
                                const std::string &endpoint, const std::vector<std::string> &pins,
                                const std::vector<Edge> &edges, double timeScale)
{
  std::string what = std::string("the ") + edgeName(inputEdge) + " path from " + input + " to " + endpoint;
  if (pins.size() != edges.size())
    throw Failure("OpenSTA report: " + what + " has " + std::to_string(pins.size()) + " pins and "
                  + std::to_string(edges.size()) + " edges");

  // find the one path from the input's edge to the endpoint
  const StaPath *found = nullptr;
  int count = 0;
  for (const StaPath &path : paths) {
    if (path.startpoint != input || path.endpoint != endpoint || path.rows.empty())
      continue;
    if (path.rows.front().pin != input || path.rows.front().edge != inputEdge)
      continue;
    found = &path;
    ++count;
  }
  if (count != 1)
    throw Failure("OpenSTA report: " + what + " is reported " + std::to_string(count) + " times, where once is needed");

  // take each pin's arrival on its edge
  std::vector<double> arrivals;
  for (std::size_t k = 0; k < pins.size(); ++k) {
    std::vector<const StaRow *> rows;
    for (const StaRow &row : found->rows)
      if (row.pin == pins[k])
        rows.push_back(&row);
    if (rows.size() != 1)
      throw Failure("OpenSTA report: " + what + " has " + std::to_string(rows.size()) + " rows of " + pins[k]
                    + ", where one is needed");
    if (rows.front()->edge != edges[k])
      throw Failure("OpenSTA report: " + what + " reaches " + pins[k] + " on a " + edgeName(rows.front()->edge)
                    + ", not a " + edgeName(edges[k]));
    arrivals.push_back(rows.front()->arrival * timeScale);
  }
  return arrivals;
}

double PathResult::staDelay() const
{
  if (stages.empty())
    throw Failure("path " + circuit + " has no stages");
  return stages.back().sta;
}

double PathResult::spiceDelay() const
{
  if (stages.empty())
    throw Failure("path " + circuit + " has no stages");
  return stages.back().spice;
}

double PathResult::error() const
{
  return pathError(staDelay(), spiceDelay());
}

bool PathResult::passes() const
{
  return pathPasses(staDelay(), spiceDelay());
}

double pathError(double sta, double spice)
{
  if (!std::isfinite(sta) || !std::isfinite(spice) || !(spice > 0.0))
    throw Failure("path error: delays of " + std::to_string(sta) + " s in OpenSTA and " + std::to_string(spice)
                  + " s in ngspice cannot be compared");
  return (sta - spice) / spice;
}

bool pathPasses(double sta, double spice)
{
  return std::abs(pathError(sta, spice)) <= pathErrorLimit;
}

std::size_t worstPath(const std::vector<PathResult> &paths)
{
  if (paths.empty())
    throw Failure("no paths to pick the worst of");
  std::size_t worst = 0;
  for (std::size_t k = 1; k < paths.size(); ++k)
    if (std::abs(paths[k].error()) > std::abs(paths[worst].error()))
      worst = k;
  return worst;
}

double pathSettle(const std::vector<PathResult> &paths)
{
  if (paths.empty())
    throw Failure("no paths to size the settling wait by");
  double latest = 0.0;
  for (const PathResult &path : paths)
    for (const StageArrival &stage : path.stages) {
      if (!std::isfinite(stage.sta))
        throw Failure("path " + path.circuit + ": OpenSTA's arrival at " + stage.pin + " is not finite");
      latest = std::max(latest, stage.sta);
    }
  return std::max(pathSettleTime, pathSettleFactor * latest);
}

bool writePathReport(const PathRunSummary &summary, const std::vector<PathResult> &paths, std::ostream &out)
{
  if (paths.empty())
    throw Failure("no paths to report");

  // describe the run
  out << "otpole paths at " << summary.corner << "\n";
  out << "  library   " << summary.library << "\n";
  out << "  ngspice   " << summary.netlists << ", models " << summary.process << " at " << deckNumber(summary.temperature)
      << " C\n";
  out << "  rails     ";
  std::string separator;
  for (const auto &[rail, volts] : summary.rails) {
    out << separator << rail << " " << deckNumber(volts) << " V";
    separator = ", ";
  }
  out << "\n\n";
  out << "Each path runs from the input port, driven by a linear ramp of the given slew, through the driver to\n"
         "its output net drive, or on through the first load to its output. Arrivals are in ps from the input's\n"
         "crossing. A path fails when OpenSTA's delay differs from ngspice's by more than "
      << deckNumber(100.0 * pathErrorLimit) << "% of ngspice's.\n\n";

  // list the circuits
  int width = 9;
  for (const PathResult &path : paths)
    width = std::max(width, int(path.circuit.size()) + 2);
  for (const PathCircuit &circuit : summary.circuits)
    width = std::max(width, int(circuit.name.size()) + 2);
  out << std::left << std::setw(width) << "circuit" << std::setw(26) << "driver" << std::setw(12) << "side"
      << "loads\n";
  for (const PathCircuit &circuit : summary.circuits)
    out << std::left << std::setw(width) << circuit.name << std::setw(26) << circuit.driver.cell + " " + circuit.driver.pin
        << std::setw(12) << sideText(circuit.driver) << circuit.count << " x " << circuit.load.cell << " "
        << circuit.load.pin << ", side " << sideText(circuit.load) << "\n";
  out << "\n";

  // print every path with each stage in both tools
  out << std::left << std::setw(width) << "circuit" << std::right << std::setw(6) << "loads" << std::setw(9) << "slew ns"
      << "  " << std::left << std::setw(6) << "input" << std::setw(10) << "endpoint" << std::right << std::setw(13)
      << "driver sta" << std::setw(9) << "ngspice" << std::setw(11) << "load sta" << std::setw(9) << "ngspice"
      << std::setw(10) << "error" << "  verdict\n";
  int failed = 0;
  for (const PathResult &path : paths) {
    out << std::left << std::setw(width) << path.circuit << std::right << std::setw(6) << path.count << std::setw(9)
        << fixed(path.slew * 1e9, 3) << "  " << std::left << std::setw(6) << edgeName(path.inputEdge)
        << std::setw(10) << path.endpoint << std::right;
    for (std::size_t k = 0; k < 2; ++k) {
      if (k < path.stages.size())
        out << std::setw(k == 0 ? 13 : 11) << fixed(path.stages[k].sta * 1e12, 2) << std::setw(9)
            << fixed(path.stages[k].spice * 1e12, 2);
      else
        out << std::setw(k == 0 ? 13 : 11) << "-" << std::setw(9) << "-";
    }
    bool passes = path.passes();
    failed += passes ? 0 : 1;
    out << std::setw(10) << percentText(path.error()) << "  " << (passes ? "pass" : "FAIL") << "\n";
  }

  // give the worst path and the verdict
  const PathResult &worst = paths[worstPath(paths)];
  out << "\nworst path: " << worst.circuit << ", slew " << fixed(worst.slew * 1e9, 3) << " ns, "
      << edgeName(worst.inputEdge) << " to " << worst.endpoint << ", OpenSTA " << fixed(worst.staDelay() * 1e12, 2)
      << " ps against ngspice " << fixed(worst.spiceDelay() * 1e12, 2) << " ps, error "
      << percentText(worst.error()) << "\n";
  out << "ran " << summary.scripts << " OpenSTA scripts and " << summary.decks << " ngspice decks on " << summary.workers
      << (summary.workers == 1 ? " worker" : " workers") << " in " << fixed(summary.wallSeconds, 1)
      << " s, ngspice CPU " << fixed(summary.spiceCpuSeconds, 1) << " s\n";
  if (failed == 0)
    out << "paths: PASS, all " << paths.size() << " paths within " << deckNumber(100.0 * pathErrorLimit) << "%\n";
  else
    out << "paths: FAIL, " << failed << " of " << paths.size() << " paths differ from ngspice by more than "
        << deckNumber(100.0 * pathErrorLimit) << "%\n";
  return failed == 0;
}

bool runTimedPaths(const PathRunRequest &request, std::ostream &progress)
{
  auto begin = std::chrono::steady_clock::now();
  std::string root = request.root;

  // remove the last report, so that a run that cannot finish leaves none
  std::error_code ignored;
  fs::remove(request.reportPath, ignored);

  // read the corner, the circuits and their cells
  Corner corner = loadCorner(root + "/corners/" + request.corner + ".toml");
  std::vector<PathCircuit> circuits = readPathList(root + "/sta/paths.toml");
  std::map<std::string, CellDescription> cells;
  for (const PathCircuit &circuit : circuits)
    for (const std::string &name : {circuit.driver.cell, circuit.load.cell}) {
      if (cells.count(name))
        continue;
      CellDescription cell = loadCell(root + "/cells/" + name + ".toml");
      checkCornerRails(corner, cell);
      cells[name] = cell;
    }
  for (const PathCircuit &circuit : circuits)
    checkPathCircuit(circuit, {cells.at(circuit.driver.cell), cells.at(circuit.load.cell)});
  progress << "paths: " << circuits.size() << " circuits of sta/paths.toml at " << corner.name << "\n";

  // read the library and refuse one that lacks a cell
  KitHeader header = readPathLibrary(request.library, circuits, cells);
  progress << "paths: " << request.library << " holds the " << cells.size() << " cells that the circuits use\n";

  // count the loads of each circuit filled to max_capacitance
  for (PathCircuit &circuit : circuits) {
    if (!circuit.countToMaxCapacitance)
      continue;
    PathCells pair{cells.at(circuit.driver.cell), cells.at(circuit.load.cell)};
    circuit.count = loadsToMaxCapacitance(header, circuit, pair);
    progress << "paths: " << circuit.name << " drives " << circuit.count << " loads, the most that "
             << circuit.driver.cell << "'s max_capacitance allows\n";
  }

  // find the tools
  std::optional<std::string> sta = programPath(request.staProgram);
  if (!sta)
    throw Failure(request.staProgram + " is not on PATH or cannot be run, so no path can be timed");
  if (!programPath(request.spiceProgram))
    throw Failure(request.spiceProgram + " is not on PATH or cannot be run, so no path can be timed");

  // read the netlists' ports, the options and the script template
  PathDeckSetting setting;
  setting.models = request.models;
  setting.process = corner.process;
  setting.temperature = corner.temperature;
  setting.options = deckOptions(readTemplate(root + "/decks/isolation_arc.sp"));
  setting.netlists = fs::absolute(root + "/netlists/extracted").lexically_normal().string();
  setting.corner = corner;
  setting.header = header;
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto &[name, cell] : cells) {
    std::string netlist = setting.netlists + "/" + cell.fullName() + ".spice";
    ports[cell.fullName()] = subcircuitPorts(readTextFile(netlist), cell.fullName());
  }
  std::string script = readTemplate(root + "/sta/path_delays.tcl");
  std::string library = fs::absolute(request.library).lexically_normal().string();

  // write each circuit's Verilog, and its script at each slew
  struct Job
  {
    const PathCircuit *circuit;
    double slew;
    std::string folder;
    double settle;
  };
  std::vector<Job> jobs;
  fs::remove_all(request.runFolder);
  for (const PathCircuit &circuit : circuits) {
    PathCells pair{cells.at(circuit.driver.cell), cells.at(circuit.load.cell)};
    std::string folder = fs::absolute(request.runFolder + "/" + circuit.name).lexically_normal().string();
    fs::create_directories(folder);
    std::string netlist = folder + "/" + circuit.name + ".v";
    writeTextFile(netlist, pathNetlist(circuit, pair));
    for (double slew : circuit.slews) {
      std::string slewFolder = folder + "/slew_" + deckNumber(slew * 1e12) + "ps";
      fs::create_directories(slewFolder);
      writeTextFile(slewFolder + "/path_delays.tcl", pathScript(script, library, netlist, circuit, pair, header, slew));
      jobs.push_back({&circuit, slew, slewFolder, 0.0});
    }
  }
  progress << "paths: wrote " << jobs.size() << " scripts under " << request.runFolder << "\n";

  // time every path in OpenSTA
  double timeScale = header.units.time.scale;
  std::vector<std::vector<PathResult>> results(jobs.size());
  for (std::size_t j = 0; j < jobs.size(); ++j) {
    const Job &job = jobs[j];
    const PathCircuit &circuit = *job.circuit;
    PathCells pair{cells.at(circuit.driver.cell), cells.at(circuit.load.cell)};
    ProgramCall call{*sta, {"sta", "-no_init", "-no_splash", "-exit", "path_delays.tcl"}, job.folder + "/sta.log",
                     job.folder, {}};
    ProgramRun run = runProgram(call, "sta");
    std::string log = readTextFile(job.folder + "/sta.log");
    if (!run.succeeded())
      throw Failure("sta " + run.how() + " on " + job.folder + "/path_delays.tcl, see sta.log beside it");
    std::vector<StaPath> reported;
    try {
      reported = parseStaReport(log);
    } catch (const Failure &failure) {
      throw Failure(job.folder + "/sta.log: " + failure.what());
    }

    // take each stage's arrival for both input edges and both endpoints
    std::vector<PathNode> nodes = pathNodes(circuit, pair, corner);
    for (Edge inputEdge : {Edge::Rise, Edge::Fall})
      for (std::size_t end = 1; end < nodes.size(); ++end) {
        std::vector<std::string> pins{pathInput};
        std::vector<Edge> edges{inputEdge};
        for (std::size_t k = 1; k <= end; ++k) {
          pins.push_back(nodes[k].pin);
          edges.push_back(nodes[k].edge(inputEdge));
        }
        pins.push_back(nodes[end].net);
        edges.push_back(nodes[end].edge(inputEdge));
        std::vector<double> arrivals;
        try {
          arrivals = staArrivals(reported, pathInput, inputEdge, nodes[end].net, pins, edges, timeScale);
        } catch (const Failure &failure) {
          throw Failure(job.folder + "/sta.log: " + failure.what());
        }
        PathResult path;
        path.circuit = circuit.name;
        path.count = circuit.count;
        path.slew = job.slew;
        path.inputEdge = inputEdge;
        path.endpoint = nodes[end].net;
        for (std::size_t k = 1; k <= end; ++k)
          path.stages.push_back({nodes[k].pin, nodes[k].cell, arrivals[k], 0.0});
        results[j].push_back(path);
      }
    progress << "paths: OpenSTA timed " << circuit.name << " at " << deckNumber(job.slew * 1e12) << " ps\n";
  }

  // write each deck with a wait that OpenSTA's latest arrival sizes
  std::vector<SpiceJob> spiceJobs;
  for (std::size_t j = 0; j < jobs.size(); ++j) {
    Job &job = jobs[j];
    PathCells pair{cells.at(job.circuit->driver.cell), cells.at(job.circuit->load.cell)};
    job.settle = pathSettle(results[j]);
    writeTextFile(job.folder + "/path.sp", pathDeck(setting, *job.circuit, pair, ports, job.slew, job.settle));
    spiceJobs.push_back({job.folder, "path.sp", {}});
  }
  progress << "paths: wrote " << spiceJobs.size() << " decks under " << request.runFolder << "\n";

  // run every deck in ngspice, one process a deck
  std::vector<std::string> failures;
  std::vector<SpiceRun> runs = runSpiceJobs(spiceJobs, request.workers, request.spiceProgram, &failures);
  std::string failed;
  for (std::size_t j = 0; j < jobs.size(); ++j)
    if (!failures[j].empty())
      failed += "\n  " + jobs[j].folder + ": " + failures[j];
  if (!failed.empty())
    throw Failure("ngspice failed on these decks:" + failed);

  // take each stage's arrival from ngspice
  std::vector<PathResult> paths;
  double spiceCpu = 0.0;
  for (std::size_t j = 0; j < jobs.size(); ++j) {
    const Job &job = jobs[j];
    const PathCircuit &circuit = *job.circuit;
    PathCells pair{cells.at(circuit.driver.cell), cells.at(circuit.load.cell)};
    spiceCpu += runs[j].cpuSeconds;
    std::map<Edge, std::vector<double>> arrivals;
    try {
      std::map<std::string, SpiceResults> edges = pathEdgeResults(runs[j].logText);
      for (Edge inputEdge : {Edge::Rise, Edge::Fall})
        arrivals[inputEdge] = spiceArrivals(edges.at(edgeName(inputEdge)), pathNodes(circuit, pair, corner),
                                            header.thresholds, pathTiming(header, job.slew, job.settle), inputEdge);
    } catch (const Failure &failure) {
      throw Failure(runs[j].log + ": " + failure.what());
    }
    for (PathResult &path : results[j]) {
      for (std::size_t k = 0; k < path.stages.size(); ++k)
        path.stages[k].spice = arrivals.at(path.inputEdge)[k];
      paths.push_back(path);
    }
  }

  // print the report and write it
  PathRunSummary summary;
  summary.corner = corner.name;
  summary.library = request.library;
  summary.netlists = "netlists/extracted";
  summary.process = corner.process;
  summary.temperature = corner.temperature;
  for (const auto &[name, cell] : cells)
    for (const Rail &rail : cell.rails)
      summary.rails[rail.voltageName] = corner.railVoltage(rail.voltageName);
  summary.circuits = circuits;
  summary.scripts = int(jobs.size());
  summary.decks = int(spiceJobs.size());
  summary.workers = request.workers;
  summary.spiceCpuSeconds = spiceCpu;
  summary.wallSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
  std::ostringstream text;
  bool passes = writePathReport(summary, paths, text);
  progress << "\n" << text.str();
  fs::create_directories(fs::path(request.reportPath).parent_path());
  writeTextFile(request.reportPath, text.str());
  progress << "paths: written to " << request.reportPath << "\n";
  return passes;
}

}  // namespace otpole
