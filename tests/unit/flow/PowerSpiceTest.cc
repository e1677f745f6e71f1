// Leakage and input power of the written library against ngspice

#include "common/Failure.hh"
#include "common/LookupTable.hh"
#include "common/Program.hh"
#include "common/Text.hh"
#include "arcs/InputStates.hh"
#include "flow/Characterise.hh"
#include "liberty/KitHeader.hh"
#include "liberty/LibertyParser.hh"
#include "measure/Comparison.hh"
#include "measure/DeckTemplate.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"
#include "sta/PowerReport.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

using namespace otpole;

namespace {

const char *const corner = "tt_025C_1v80";

// Leakage as OpenSTA reads it differs from ngspice only by the printed digits.
const ErrorBound leakageBound{0.01, 1e-16};

// Input-pin energy against a second simulation, 5% or 1 aJ.
const ErrorBound inputEnergyBound{0.05, 1e-18};

std::vector<std::string> libraryCells(const LibertyGroup &library)
{
  std::vector<std::string> cells;
  for (const LibertyGroup *cell : library.children("cell"))
    cells.push_back(cell->name());
  if (cells.empty())
    throw Failure("the written library holds no cell");
  return cells;
}

const LibertyGroup &onlyChild(const LibertyGroup &parent, const std::string &type, const std::string &name)
{
  const LibertyGroup *found = nullptr;
  for (const LibertyGroup *group : parent.children(type))
    if (group->name() == name) {
      if (found)
        throw Failure(type + " " + name + " appears twice");
      found = group;
    }
  if (!found)
    throw Failure("no " + type + " " + name + " in " + parent.type + " " + parent.name());
  return *found;
}

std::vector<double> numbers(const LibertyGroup &table, const std::string &attribute)
{
  const LibertyAttribute *found = table.find(attribute);
  if (!found || found->values.size() != 1)
    throw Failure(table.type + " has no single " + attribute);
  std::vector<double> values;
  std::istringstream reader(found->values.front());
  for (std::string item; std::getline(reader, item, ',');)
    values.push_back(parseLibertyNumber(trimmed(item), attribute));
  return values;
}

}  // namespace

TEST(Power, LeakageInOpenStaEqualsNgspice)
{
  FlowPaths paths;
  std::string libraryPath = paths.libraryFile(corner);
  std::cout << "  reading " << libraryPath << "\n";
  LibertyGroup library = readLibertyFile(libraryPath);
  auto sta = programPath("sta");
  ASSERT_TRUE(sta.has_value()) << "sta is not on PATH";

  for (const auto &cell : libraryCells(library)) {
    // measure every state's leakage in ngspice
    CellSetup setup = loadCellSetup(paths, corner, cell);
    std::string folder = std::filesystem::absolute("build/runs/power/" + shortCellName(cell)).string();
    std::filesystem::create_directories(folder);
    std::ostringstream log;
    LeakageResult leakage = measureLeakage(setup, folder, log);

    // write the one-instance netlist
    std::vector<std::string> outputs{setup.cell.outputPin().name};
    std::ofstream(folder + "/top.v") << oneInstanceNetlist(cell, setup.cell.inputPins(), outputs);

    for (const auto &state : leakageStates(setup.cell)) {
      // report the state's power in OpenSTA
      std::map<std::string, bool> levels;
      for (const auto &[pin, level] : state.inputs)
        levels[pin] = isHigh(level);
      std::ofstream(folder + "/leakage.tcl")
          << leakageScript(std::filesystem::absolute(libraryPath).string(), "top.v", levels);
      ProgramCall call{*sta, {"sta", "-no_init", "-no_splash", "-exit", "leakage.tcl"}, folder + "/leakage.log", folder, {}};
      ProgramRun run = runProgram(call, "sta");
      ASSERT_TRUE(run.succeeded()) << "sta " << run.how();
      std::ifstream in(folder + "/leakage.log");
      std::string report((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
      EXPECT_EQ(report.find("Warning"), std::string::npos) << report;
      EXPECT_EQ(report.find("Error"), std::string::npos) << report;
      double reported = reportedLeakage(report);

      // sum every rail's source in ngspice
      double total = 0.0;
      std::string split;
      for (const auto &[rail, power] : leakage.power.at(state.when)) {
        total += power;
        split += " " + rail + " " + std::to_string(power * 1e12) + " pW";
      }
      Comparison comparison = compare(cell + " " + state.when + " leakage", reported, total, leakageBound);
      std::cout << "  " << comparison.text() << " (ngspice" << split << ")\n";
      EXPECT_TRUE(comparison.passes());
    }
  }
}

TEST(Power, InputPowerAgreesWithSecondDeck)
{
  // run the deck written apart from the templates
  FlowPaths paths;
  const std::string cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
  std::string folder = std::filesystem::absolute("build/runs/power/input_power").string();
  std::filesystem::create_directories(folder);
  std::string deck = readTemplate(std::string(OTPOLE_FLOW_CASES) + "/input_power_inputiso1p_1.sp");
  std::string netlist = std::filesystem::absolute("netlists/extracted/" + cell + ".spice").string();
  std::map<std::string, std::string> values{{"models", modelLibraryPath()}, {"netlist", netlist}};
  std::map<std::string, SpiceResults> results;
  for (const std::string pin : {"A", "SLEEP"}) {
    std::string text = fillTemplate(deck, values);
    if (pin == "SLEEP") {
      // swap the two inputs' sources and name the measures for SLEEP
      std::string moving = "va A 0 pwl(0 0 0.1n 0 0.2n 1.8 2.2n 1.8 2.3n 0 4.3n 0 4.4n 1.8)";
      std::size_t at = text.find(moving);
      ASSERT_NE(at, std::string::npos) << "the deck's A source has changed";
      text.replace(at, moving.size(), "va A 0 1.8");
      at = text.find("vsleep SLEEP 0 1.8");
      ASSERT_NE(at, std::string::npos) << "the deck's SLEEP source has changed";
      text.replace(at, 18, "vsleep SLEEP 0 pwl(0 0 0.1n 0 0.2n 1.8 2.2n 1.8 2.3n 0 4.3n 0 4.4n 1.8)");
    }
    std::ofstream(folder + "/" + pin + ".sp") << text;
    std::cout << "  running the second deck with " << pin << " moving\n";
    results[pin] = parseSpiceOutput(runSpice(folder, pin + ".sp").logText);
  }

  // read the library's input power groups
  std::string libraryPath = paths.libraryFile(corner);
  KitHeader header = readKitHeader(libraryPath, {cell});
  LibertyGroup library = readLibertyFile(libraryPath);
  const LibertyGroup &cellGroup = onlyChild(library, "cell", cell);
  double slew = 0.06e-9;  // 20% to 80% of a 100 ps ramp
  for (const std::string pin : {"A", "SLEEP"}) {
    const LibertyGroup &pinGroup = onlyChild(cellGroup, "pin", pin);
    const SpiceResults &spice = results.at(pin);
    EXPECT_GT(spice.value("x_lowest"), 1.7) << "X left 1 while " << pin << " moved";
    for (const std::string rail : {"VPWR", "VPB"}) {
      const LibertyGroup *power = nullptr;
      for (const LibertyGroup *group : pinGroup.children("internal_power"))
        if (group->find("related_pg_pin") && group->value("related_pg_pin") == rail)
          power = group;
      ASSERT_NE(power, nullptr) << pin << " has no internal_power on " << rail;
      for (const std::string edge : {"rise", "fall"}) {
        const LibertyGroup &table = *power->children(edge + "_power").at(0);
        std::vector<double> slews = numbers(table, "index_1");
        for (double &value : slews)
          value *= header.units.time.scale;
        double library = interpolateLine(slews, numbers(table, "values"), slew) * header.units.energyScale();
        double deckEnergy = spice.value(edge + "_" + lowerCase(rail));
        Comparison comparison = compare(pin + " " + edge + " on " + rail, library, deckEnergy, inputEnergyBound);
        std::cout << "  " << comparison.text() << "\n";
        EXPECT_TRUE(comparison.passes());
      }
    }
  }
}

TEST(Power, ArcPowerPerRailAgreesWithSecondDeck)
{
  // fill the deck written apart from the templates
  FlowPaths paths;
  const std::string cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2";
  const ErrorBound arcEnergyBound{0.05, 1e-16};
  const double slew = 0.06e-9;  // 20% to 80% of a 100 ps ramp
  const double load = 5e-15;
  const double supply = 1.8;
  std::string folder = std::filesystem::absolute("build/runs/power/arc_power").string();
  std::filesystem::create_directories(folder);
  std::string deck = readTemplate(std::string(OTPOLE_FLOW_CASES) + "/arc_power_lsbuf_tap_2.sp");
  ASSERT_NE(deck.find("cload X 0 5f"), std::string::npos) << "the deck's load has changed";
  std::string netlist = std::filesystem::absolute("netlists/extracted/" + cell + ".spice").string();
  std::map<std::string, std::string> values{{"models", modelLibraryPath()}, {"netlist", netlist}};
  std::ofstream(folder + "/arc.sp") << fillTemplate(deck, values);

  // run it once and check that X followed A
  std::cout << "  running the second deck with A rising and then falling\n";
  SpiceResults spice = parseSpiceOutput(runSpice(folder, "arc.sp").logText);
  ASSERT_LT(spice.value("x_before_rise"), 0.1) << "X was not low before A rose";
  ASSERT_GT(spice.value("x_after_rise"), 1.7) << "X did not rise";
  ASSERT_LT(spice.value("x_after_fall"), 0.1) << "X did not fall";

  // read the units and the output pin
  std::string libraryPath = paths.libraryFile(corner);
  std::cout << "  reading " << libraryPath << "\n";
  KitHeader header = readKitHeader(libraryPath, {cell});
  LibertyGroup library = readLibertyFile(libraryPath);
  const LibertyGroup &pinGroup = onlyChild(onlyChild(library, "cell", cell), "pin", "X");

  // interpolate one rail's table at the deck's slew and load, in joules
  auto tableEnergy = [&](const std::string &rail, const std::string &edge) {
    const LibertyGroup *power = nullptr;
    for (const LibertyGroup *group : pinGroup.children("internal_power"))
      if (group->find("related_pin") && group->value("related_pin") == "A" && group->find("related_pg_pin")
          && group->value("related_pg_pin") == rail) {
        if (power)
          throw Failure("X has two internal_power groups from A on " + rail);
        power = group;
      }
    if (!power)
      throw Failure("X has no internal_power from A on " + rail);
    std::vector<const LibertyGroup *> tables = power->children(edge + "_power");
    if (tables.size() != 1)
      throw Failure("X on " + rail + " has " + std::to_string(tables.size()) + " " + edge + "_power tables");
    const LibertyGroup &table = *tables.front();
    LookupTable lookup;
    lookup.index1 = numbers(table, "index_1");
    for (double &value : lookup.index1)
      value *= header.units.time.scale;
    lookup.index2 = numbers(table, "index_2");
    for (double &value : lookup.index2)
      value *= header.units.capacitiveLoadScale;
    const LibertyAttribute *rows = table.find("values");
    if (!rows)
      throw Failure("X on " + rail + " has no " + edge + "_power values");
    for (const std::string &row : rows->values)
      lookup.values.push_back(parseLibertyNumberList(row, rail + " " + edge + "_power values"));

    // keep the load strictly inside an interior load interval
    std::size_t above = 0;
    while (above < lookup.index2.size() && lookup.index2[above] <= load)
      ++above;
    if (above < 2 || above + 1 >= lookup.index2.size() || lookup.index2[above - 1] == load)
      throw Failure("the deck's load of 5 fF is not inside an interior load interval of " + rail + " " + edge
                    + "_power");
    return lookup.interpolate(slew, load) * header.units.energyScale();
  };

  // add back the load's C V^2, which the library takes off VPWR on a rising X
  auto expected = [&](double tableValue, const std::string &rail, const std::string &edge) {
    return tableValue + (rail == "VPWR" && edge == "rise" ? load * supply * supply : 0.0);
  };

  // compare each rail and edge with the deck
  // The library takes the rail's leakage over the window off, and the deck keeps it. That is picowatts
  // over about 3 ns, near 1e-20 J, far below the 0.1 fJ bound, so it is ignored here.
  const std::vector<std::string> rails{"VPWRIN", "VPB", "VPWR"};
  const std::vector<std::string> edges{"rise", "fall"};
  std::map<std::string, std::map<std::string, double>> table;
  std::map<std::string, std::map<std::string, double>> simulated;
  std::vector<Comparison> comparisons;
  for (const std::string &edge : edges)
    for (const std::string &rail : rails) {
      table[edge][rail] = tableEnergy(rail, edge);
      simulated[edge][rail] = spice.value(edge + "_" + lowerCase(rail));
      comparisons.push_back(compare("A to X " + edge + " on " + rail, expected(table[edge][rail], rail, edge),
                                    simulated[edge][rail], arcEnergyBound));
      std::cout << "  " << comparisons.back().text() << "\n";
      EXPECT_TRUE(comparisons.back().passes());
    }
  EXPECT_EQ(comparisons.size(), 6u);

  // check that exchanging VPWRIN and VPWR would fail on some edge
  int swapFailures = 0;
  for (const std::string &edge : edges)
    for (const auto &[rail, other] : std::vector<std::pair<std::string, std::string>>{{"VPWRIN", "VPWR"},
                                                                                      {"VPWR", "VPWRIN"}}) {
      Comparison swapped = compare("A to X " + edge + " on " + rail + " with the table of " + other,
                                   expected(table[edge][other], rail, edge), simulated[edge][rail], arcEnergyBound);
      std::cout << "  swap check: " << swapped.text() << "\n";
      if (!swapped.passes())
        ++swapFailures;
    }
  EXPECT_GT(swapFailures, 0) << "an exchange of VPWRIN and VPWR would pass";

  // check that a factor of 2 either way on a rail above 1 fJ would fail
  int scaledChecks = 0;
  for (const std::string &edge : edges)
    for (const std::string &rail : rails) {
      if (!(std::fabs(table[edge][rail]) > 1e-15))
        continue;
      const std::vector<std::pair<double, std::string>> factors{{2.0, "doubled"}, {0.5, "halved"}};
      for (const auto &[factor, name] : factors) {
        Comparison scaled = compare("A to X " + edge + " on " + rail + " " + name,
                                    expected(factor * table[edge][rail], rail, edge), simulated[edge][rail],
                                    arcEnergyBound);
        std::cout << "  factor check: " << scaled.text() << "\n";
        EXPECT_FALSE(scaled.passes()) << rail << " " << edge << " " << name << " would pass";
        ++scaledChecks;
      }
    }
  EXPECT_GT(scaledChecks, 0) << "no rail holds more than 1 fJ, so no factor of 2 was tried";
}
