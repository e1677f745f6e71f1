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
