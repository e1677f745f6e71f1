// Timed path tests

#include "arcs/CellDescription.hh"
#include "arcs/Corner.hh"
#include "common/Failure.hh"
#include "measure/DeckTemplate.hh"
#include "sta/TimedPaths.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <optional>
#include <set>
#include <sstream>
#include <string>

using namespace otpole;

namespace {

std::string source(const std::string &name)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/" + name;
}

std::string stCase(const std::string &name)
{
  return std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/sta/" + name;
}

std::string readFile(const std::string &path)
{
  std::ifstream file(path);
  EXPECT_TRUE(file) << "cannot read " << path;
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

CellDescription cell(const std::string &name)
{
  return loadCell(source("cells/" + name + ".toml"));
}

PathCells smallCells()
{
  return {cell("lpflow_inputiso1p_1"), cell("lpflow_lsbuf_lh_hl_isowell_tap_2")};
}

PathCircuit smallCircuit()
{
  return readPathList(stCase("paths_small.toml")).front();
}

// The sky130 header: delays at 50%, slews between 20% and 80%, no derate, times in ns.
LibraryHeader kitHeader()
{
  LibraryHeader header;
  header.thresholds = {50, 50, 50, 50, 20, 20, 80, 80};
  header.slewDerate = 1.0;
  header.units.time = {"1ns", 1e-9};
  return header;
}

std::map<std::string, std::vector<std::string>> netlistPorts(const PathCells &cells)
{
  std::map<std::string, std::vector<std::string>> ports;
  for (const CellDescription *described : {&cells.driver, &cells.load})
    ports[described->fullName()] = subcircuitPorts(
        readFile(source("netlists/extracted/" + described->fullName() + ".spice")), described->fullName());
  return ports;
}

PathDeckSetting smallSetting()
{
  PathDeckSetting setting;
  setting.models = "/kit/sky130.lib.spice";
  setting.process = "tt";
  setting.temperature = 25.0;
  setting.options = deckOptions(readTemplate(source("decks/isolation_arc.sp")));
  setting.netlists = "/netlists";
  setting.corner = loadCorner(source("corners/tt_025C_1v80.toml"));
  setting.header = kitHeader();
  return setting;
}

// A path to the driver's output with the given delays in ps.
PathResult path(const std::string &name, double sta, double spice)
{
  PathResult result;
  result.circuit = name;
  result.slew = 0.047e-9;
  result.endpoint = "drive";
  result.stages.push_back({"driver/X", "lpflow_inputiso1p_1", sta * 1e-12, spice * 1e-12});
  return result;
}

std::string replaced(std::string text, const std::string &from, const std::string &to)
{
  std::size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "the case report has no '" << from << "'";
  if (at != std::string::npos)
    text.replace(at, from.size(), to);
  return text;
}

// The rise path from in to drive of a parsed report, in seconds.
std::vector<double> riseToDrive(const std::string &report)
{
  return staArrivals(parseStaReport(report), "in", Edge::Rise, "drive", {"in", "driver/X", "drive"},
                     {Edge::Rise, Edge::Rise, Edge::Rise}, 1e-9);
}

// Results of a path deck in which every node settles and crosses inside its window.
SpiceResults settledResults()
{
  SpiceResults results;
  for (const char *net : {"in", "drive", "load0_x"}) {
    results.add(std::string("v_") + net + "_rise_start", 0.0);
    results.add(std::string("v_") + net + "_rise_end", 1.8);
    results.add(std::string("v_") + net + "_fall_start", 1.8);
    results.add(std::string("v_") + net + "_fall_end", 0.0);
  }
  results.add("t_in_rise", 0.239e-9);
  results.add("t_in_fall", 0.239e-9);
  results.add("t_drive_rise", 0.350e-9);
  results.add("t_drive_fall", 0.482e-9);
  results.add("t_load0_x_rise", 0.580e-9);
  results.add("t_load0_x_fall", 0.692e-9);
  return results;
}

SpiceResults withValue(const SpiceResults &results, const std::string &name, double value)
{
  SpiceResults changed;
  for (const auto &[key, old] : results.values())
    changed.add(key, key == name ? value : old);
  return changed;
}

SpiceResults without(const SpiceResults &results, const std::string &name)
{
  SpiceResults changed;
  for (const auto &[key, value] : results.values())
    if (key != name)
      changed.add(key, value);
  return changed;
}

}  // namespace

TEST(PathList, ReadsTheProjectList)
{
  std::printf("reading sta/paths.toml and checking each circuit against its cells\n");
  std::vector<PathCircuit> circuits = readPathList(source("sta/paths.toml"));
  ASSERT_EQ(circuits.size(), 19u);
  std::set<std::pair<std::string, std::string>> loadPins;
  for (const PathCircuit &circuit : circuits) {
    loadPins.insert({circuit.load.cell, circuit.load.pin});
    if (circuit.countToMaxCapacitance) {
      ASSERT_EQ(circuit.slews.size(), 2u) << circuit.name;
      EXPECT_NEAR(circuit.slews[0], 0.01e-9, 1e-21) << circuit.name;
      EXPECT_NEAR(circuit.slews[1], 0.047e-9, 1e-21) << circuit.name;
      continue;
    }
    std::vector<double> slews{0.047e-9};
    if (circuit.count == 12)
      slews = {0.01e-9, 0.047e-9, 0.41e-9};
    else if (circuit.count < 16)
      slews = {0.047e-9, 0.41e-9};
    ASSERT_EQ(circuit.slews.size(), slews.size()) << circuit.name;
    for (std::size_t k = 0; k < slews.size(); ++k)
      EXPECT_NEAR(circuit.slews[k], slews[k], 1e-21) << circuit.name;
    EXPECT_NO_THROW(checkPathCircuit(circuit, {cell(circuit.driver.cell), cell(circuit.load.cell)})) << circuit.name;
    EXPECT_NE(circuit.load.cell, "lpflow_lsbuf_lh_isowell_tap_1") << "the tt library leaves that shifter out";
  }

  std::printf("checking that the circuits of issues 27 and 31 and the twelve-pin loads are listed\n");
  auto listed = [&](const std::string &driver, int count, const std::string &load, const std::string &pin) {
    for (const PathCircuit &circuit : circuits)
      if (circuit.driver.cell == driver && circuit.driver.pin == "A" && circuit.count == count
          && circuit.load.cell == load && circuit.load.pin == pin)
        return true;
    return false;
  };
  const std::string shifter = "lpflow_lsbuf_lh_hl_isowell_tap_2";
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 1, shifter, "A"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 4, shifter, "A"));
  EXPECT_TRUE(listed("lpflow_inputiso0n_1", 4, shifter, "A"));
  for (int count : {8, 16, 25})
    EXPECT_TRUE(listed("lpflow_inputiso1p_1", count, shifter, "A")) << count << " shifters";
  EXPECT_TRUE(listed("lpflow_inputiso0n_1", 8, shifter, "A"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 12, "lpflow_inputiso1p_1", "A"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 12, "lpflow_inputiso1p_1", "SLEEP"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 96, "lpflow_inputiso1p_1", "A"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 96, "lpflow_inputiso1p_1", "SLEEP"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 96, "lpflow_inputiso0n_1", "A"));
  EXPECT_TRUE(listed("lpflow_inputiso1p_1", 96, "lpflow_inputiso0n_1", "SLEEP_B"));

  std::printf("checking that both isolation cells drive SLEEP pins to their max_capacitance\n");
  for (const char *driver : {"lpflow_inputiso1p_1", "lpflow_inputiso0n_1"}) {
    bool filled = false;
    for (const PathCircuit &circuit : circuits)
      filled = filled || (circuit.driver.cell == driver && circuit.countToMaxCapacitance
                          && circuit.load.cell == "lpflow_inputiso1p_1" && circuit.load.pin == "SLEEP");
    EXPECT_TRUE(filled) << driver;
  }

  std::printf("checking that every input pin of the tt library is driven by a library cell\n");
  for (const char *name : {"lpflow_inputiso1p_1", "lpflow_inputiso0n_1", "lpflow_lsbuf_lh_hl_isowell_tap_2"})
    for (const std::string &pin : cell(name).inputPins())
      EXPECT_TRUE(loadPins.count({name, pin})) << name << " " << pin << " is driven by no circuit";
}

TEST(PathList, BadListsFail)
{
  std::printf("refusing a level of 2, a slew of 0, no loads, a count word other than max_capacitance, a name given "
              "twice, an unknown key and no file\n");
  for (const char *name : {"paths_level_two.toml", "paths_slew_zero.toml", "paths_no_loads.toml",
                           "paths_count_word.toml", "paths_name_twice.toml", "paths_unknown_key.toml",
                           "paths_missing.toml"})
    EXPECT_THROW(readPathList(stCase(name)), Failure) << name;

  std::printf("refusing a blocked path, a side pin with no level and a pin that the load lacks\n");
  for (const char *name : {"paths_blocked.toml", "paths_side_missing.toml", "paths_no_pin.toml"}) {
    PathCircuit circuit = readPathList(stCase(name)).front();
    EXPECT_THROW(checkPathCircuit(circuit, {cell(circuit.driver.cell), cell(circuit.load.cell)}), Failure) << name;
  }
  try {
    PathCircuit blocked = readPathList(stCase("paths_blocked.toml")).front();
    checkPathCircuit(blocked, {cell(blocked.driver.cell), cell(blocked.load.cell)});
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find("holds at 1"), std::string::npos) << failure.what();
  }
}

TEST(PathList, StageEdgesFollowTheFunction)
{
  std::printf("taking each stage's output edge from its function and side levels\n");
  PathCell sleep{"lpflow_inputiso1p_1", "SLEEP", {{"A", false}}};
  EXPECT_EQ(stageOutputEdge("case", cell("lpflow_inputiso1p_1"), sleep, Edge::Rise), Edge::Rise);
  PathCell enable{"lpflow_inputiso0n_1", "SLEEP_B", {{"A", true}}};
  EXPECT_EQ(stageOutputEdge("case", cell("lpflow_inputiso0n_1"), enable, Edge::Fall), Edge::Fall);
  PathCell held{"lpflow_inputiso0n_1", "SLEEP_B", {{"A", false}}};
  EXPECT_THROW(stageOutputEdge("case", cell("lpflow_inputiso0n_1"), held, Edge::Rise), Failure);
}

TEST(PathRamp, FullSwingFromTheSlewThresholds)
{
  std::printf("47 ps between 20%% and 80%% with no derate is a ramp of 47 / 0.6 = 78.333 ps\n");
  LibraryHeader header = kitHeader();
  EXPECT_NEAR(rampTime(header, 47e-12, Edge::Rise), 78.333333e-12, 1e-18);
  EXPECT_NEAR(rampTime(header, 47e-12, Edge::Fall), 78.333333e-12, 1e-18);

  std::printf("100 ps with a derate of 0.75 is 93.75 ps between 10%% and 90%% and 187.5 ps between 30%% and 70%%\n");
  header.thresholds = {50, 50, 50, 50, 10, 30, 90, 70};
  header.slewDerate = 0.75;
  EXPECT_NEAR(rampTime(header, 100e-12, Edge::Rise), 93.75e-12, 1e-18);
  EXPECT_NEAR(rampTime(header, 100e-12, Edge::Fall), 187.5e-12, 1e-18);
  EXPECT_THROW(rampTime(header, 0.0, Edge::Rise), Failure);

  std::printf("starting both edges together and stopping after the longer ramp and the settling time\n");
  PathTiming timing = pathTiming(kitHeader(), 0.41e-9, 3.5e-9);
  EXPECT_NEAR(timing.riseRamp, 0.683333e-9, 1e-15);
  EXPECT_DOUBLE_EQ(timing.start, pathEdgeStart);
  EXPECT_NEAR(timing.stop, pathEdgeStart + std::max(timing.riseRamp, timing.fallRamp) + 3.5e-9, 1e-18);

  std::printf("taking the longer ramp in either order\n");
  LibraryHeader skewed = kitHeader();
  skewed.thresholds = {50, 50, 50, 50, 10, 30, 90, 70};
  skewed.slewDerate = 0.75;
  EXPECT_NEAR(pathTiming(skewed, 100e-12, 1e-9).stop, pathEdgeStart + 187.5e-12 + 1e-9, 1e-18);
  skewed.thresholds = {50, 50, 50, 50, 30, 10, 70, 90};
  EXPECT_NEAR(pathTiming(skewed, 100e-12, 1e-9).stop, pathEdgeStart + 187.5e-12 + 1e-9, 1e-18);

  std::printf("refusing a settling time that is not positive\n");
  EXPECT_THROW(pathTiming(kitHeader(), 0.41e-9, 0.0), Failure);
  EXPECT_THROW(pathTiming(kitHeader(), 0.41e-9, std::nan("")), Failure);
}

TEST(PathTiming, SettleFollowsTheLatestArrival)
{
  // make a path whose stages arrive at the given times
  auto path = [](double driver, double load) {
    PathResult result;
    result.circuit = "settle";
    result.stages = {{"driver/X", "lpflow_inputiso1p_1", driver, 0.0}, {"load0/X", "lpflow_inputiso1p_1", load, 0.0}};
    return result;
  };

  std::printf("keeping the shortest wait for a light circuit\n");
  EXPECT_DOUBLE_EQ(pathSettle({path(0.1e-9, 0.3e-9)}), pathSettleTime);
  EXPECT_DOUBLE_EQ(pathSettle({path(0.1e-9, pathSettleTime / pathSettleFactor)}), pathSettleTime);

  std::printf("waiting twice the latest arrival just past the shortest wait\n");
  double past = pathSettleTime / pathSettleFactor * 1.01;
  EXPECT_DOUBLE_EQ(pathSettle({path(0.1e-9, past)}), pathSettleFactor * past);

  std::printf("taking the latest arrival in either order, of stages and of paths\n");
  EXPECT_DOUBLE_EQ(pathSettle({path(1.2e-9, 1.5e-9)}), 3.0e-9);
  EXPECT_DOUBLE_EQ(pathSettle({path(1.5e-9, 1.2e-9)}), 3.0e-9);
  EXPECT_DOUBLE_EQ(pathSettle({path(1.0e-9, 1.1e-9), path(1.4e-9, 1.5e-9)}), 3.0e-9);
  EXPECT_DOUBLE_EQ(pathSettle({path(1.4e-9, 1.5e-9), path(1.0e-9, 1.1e-9)}), 3.0e-9);

  std::printf("refusing no paths and an arrival that is not finite\n");
  EXPECT_THROW(pathSettle({}), Failure);
  EXPECT_THROW(pathSettle({path(0.1e-9, std::nan(""))}), Failure);
}

TEST(PathLibrary, MissingCellIsRefused)
{
  std::printf("refusing a library without the shifter that a circuit loads\n");
  PathCells cells = smallCells();
  std::map<std::string, CellDescription> byName{{cells.driver.name, cells.driver}, {cells.load.name, cells.load}};
  try {
    readPathLibrary(stCase("inputiso1p_only.lib"), {smallCircuit()}, byName);
    ADD_FAILURE() << "a library without lpflow_lsbuf_lh_hl_isowell_tap_2 was taken";
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find("lpflow_lsbuf_lh_hl_isowell_tap_2"), std::string::npos)
        << failure.what();
  }

  std::printf("taking the same library for a circuit of its one cell, and refusing a pin with no table\n");
  std::vector<PathCircuit> circuits = readPathList(source("sta/paths.toml"));
  std::map<std::string, CellDescription> iso{{"lpflow_inputiso1p_1", cell("lpflow_inputiso1p_1")}};
  PathCircuit intoA, intoSleep;
  for (const PathCircuit &circuit : circuits) {
    if (circuit.name == "inputiso1p_into_inputiso1p_a_4")
      intoA = circuit;
    if (circuit.name == "inputiso1p_into_inputiso1p_sleep_4")
      intoSleep = circuit;
  }
  LibraryHeader header = readPathLibrary(stCase("inputiso1p_only.lib"), {intoA}, iso);
  EXPECT_DOUBLE_EQ(header.thresholds.slewUpper(Edge::Rise), 0.8);
  EXPECT_DOUBLE_EQ(header.units.time.scale, 1e-9);
  EXPECT_THROW(readPathLibrary(stCase("inputiso1p_only.lib"), {intoSleep}, iso), Failure);
  EXPECT_THROW(readPathLibrary(stCase("no_such.lib"), {intoA}, iso), Failure);
}

namespace {

// A library of lpflow_inputiso1p_1 alone, with the given max_capacitance on X and figures on SLEEP, in fF.
KitHeader capacitanceLibrary(std::optional<double> maxCapacitance, std::optional<double> capacitance,
                             std::optional<double> rise, std::optional<double> fall)
{
  auto farads = [](std::optional<double> figure) {
    return figure ? std::optional<double>(*figure * 1e-15) : std::nullopt;
  };
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
  cell.pins.push_back({"X", std::nullopt, std::nullopt, std::nullopt, farads(maxCapacitance)});
  cell.pins.push_back({"SLEEP", farads(capacitance), farads(rise), farads(fall), std::nullopt});
  KitHeader header;
  header.cells.push_back(cell);
  return header;
}

// lpflow_inputiso1p_1 into its own SLEEP pins, filled to max_capacitance.
PathCircuit intoSleep()
{
  PathCircuit circuit;
  circuit.name = "into_sleep";
  circuit.driver = {"lpflow_inputiso1p_1", "A", {{"SLEEP", false}}};
  circuit.load = {"lpflow_inputiso1p_1", "SLEEP", {{"A", false}}};
  circuit.countToMaxCapacitance = true;
  return circuit;
}

}  // namespace

TEST(PathLibrary, LoadsToMaxCapacitance)
{
  PathCells iso{cell("lpflow_inputiso1p_1"), cell("lpflow_inputiso1p_1")};

  std::printf("counting the SLEEP pins of 1.535 fF that 164.8 fF allows\n");
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(164.8, 1.43, 1.535, 1.324), intoSleep(), iso), 107);

  std::printf("taking a limit of exactly ten pins, and one just short of it\n");
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(15.0, 1.5, std::nullopt, std::nullopt), intoSleep(), iso), 10);
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(14.999, 1.5, std::nullopt, std::nullopt), intoSleep(), iso), 9);

  std::printf("taking the greatest figure whichever edge holds it\n");
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(15.0, 1.0, 1.5, 1.2), intoSleep(), iso), 10);
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(15.0, 1.0, 1.2, 1.5), intoSleep(), iso), 10);
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(15.0, 1.5, 1.2, 1.0), intoSleep(), iso), 10);

  std::printf("refusing a driver without max_capacitance, a pin without capacitance and a pin above the limit\n");
  EXPECT_THROW(loadsToMaxCapacitance(capacitanceLibrary(std::nullopt, 1.5, 1.5, 1.5), intoSleep(), iso), Failure);
  EXPECT_THROW(loadsToMaxCapacitance(capacitanceLibrary(15.0, std::nullopt, std::nullopt, std::nullopt), intoSleep(),
                                     iso),
               Failure);
  EXPECT_THROW(loadsToMaxCapacitance(capacitanceLibrary(15.0, 0.0, 0.0, 0.0), intoSleep(), iso), Failure);
  EXPECT_THROW(loadsToMaxCapacitance(capacitanceLibrary(1.4, 1.0, 1.5, 1.2), intoSleep(), iso), Failure);
  EXPECT_EQ(loadsToMaxCapacitance(capacitanceLibrary(1.5, 1.0, 1.5, 1.2), intoSleep(), iso), 1);
  EXPECT_THROW(loadsToMaxCapacitance(KitHeader(), intoSleep(), iso), Failure);

  std::printf("leaving each count of max_capacitance in sta/paths.toml at 1 until the library is read\n");
  for (const PathCircuit &circuit : readPathList(source("sta/paths.toml"))) {
    if (circuit.countToMaxCapacitance) {
      EXPECT_EQ(circuit.count, 1) << circuit.name << " has a count before the library is read";
    }
  }
}

TEST(PathStaReport, ReadsEveryPath)
{
  std::printf("reading the four paths of an OpenSTA report\n");
  std::string report = readFile(stCase("report_inputiso1p_into_shifter_1.txt"));
  std::vector<StaPath> paths = parseStaReport(report);
  ASSERT_EQ(paths.size(), 4u);
  std::vector<double> rise = riseToDrive(report);
  EXPECT_NEAR(rise[1], 0.123345e-9, 1e-18);
  std::vector<double> fall = staArrivals(paths, "in", Edge::Fall, "load0_X", {"in", "driver/X", "load0/X", "load0_X"},
                                         {Edge::Fall, Edge::Fall, Edge::Fall, Edge::Fall}, 1e-9);
  EXPECT_NEAR(fall[1], 0.252955e-9, 1e-18);
  EXPECT_NEAR(fall[2], 0.461267e-9, 1e-18);
  EXPECT_NEAR(fall[3], 0.461267e-9, 1e-18);
}

TEST(PathStaReport, GarbledCutAndMissingFiguresFail)
{
  std::string report = readFile(stCase("report_inputiso1p_into_shifter_1.txt"));
  const std::string row = "   0.006783    0.090268    0.123345    0.123345 ^ driver/X";

  std::printf("refusing a garbled arrival, a figure under no column and a row without its arrival\n");
  EXPECT_THROW(parseStaReport(replaced(report, row, "   0.006783    0.090268    0.123345    0.12x345 ^ driver/X")),
               Failure);
  EXPECT_THROW(parseStaReport(replaced(report, row, "   0.006783    0.090268    0.123345   0.123345  ^ driver/X")),
               Failure);
  EXPECT_THROW(parseStaReport(replaced(report, row, "   0.006783    0.090268    0.123345            ^ driver/X")),
               Failure);
  EXPECT_THROW(parseStaReport(replaced(report, row, "   0.006783    0.090268    0.123345    nan      ^ driver/X")),
               Failure);

  std::printf("refusing a data arrival time that is garbled, missing or unequal to the last row\n");
  const std::string arrival = "                                       0.123345   data arrival time";
  EXPECT_THROW(parseStaReport(replaced(report, arrival, "                                       0.1233x5   data arrival time")),
               Failure);
  EXPECT_THROW(parseStaReport(replaced(report, arrival, "                                                  data arrival time")),
               Failure);
  EXPECT_THROW(parseStaReport(replaced(report, arrival, "                                       0.123346   data arrival time")),
               Failure);

  std::printf("refusing a report cut inside a path, one without its last line, and an empty one\n");
  EXPECT_THROW(parseStaReport(report.substr(0, report.find("load0/X"))), Failure);
  EXPECT_THROW(parseStaReport(replaced(report, "otpole paths: report complete", "")), Failure);
  EXPECT_THROW(parseStaReport(""), Failure);

  std::printf("refusing an error line, no path found and a row whose pin does not parse\n");
  EXPECT_THROW(parseStaReport("Error 511: path_delays.tcl line 1, report_checks command failed.\n" + report), Failure);
  EXPECT_THROW(parseStaReport(replaced(report, "Startpoint: in (input port)", "No paths found.")), Failure);
  EXPECT_THROW(parseStaReport(replaced(report, "^ driver/X (sky130_fd_sc_hd__lpflow_inputiso1p_1)", "^ driver/X")),
               Failure);

  std::printf("refusing a missing path, a path given twice, a missing pin and a pin on the wrong edge\n");
  std::string secondPath = report.substr(report.find("Startpoint:", 1));
  EXPECT_THROW(riseToDrive(secondPath), Failure);
  std::string first = report.substr(0, report.find("Startpoint:", 1));
  EXPECT_THROW(riseToDrive(first + report), Failure);
  EXPECT_THROW(riseToDrive(replaced(report, "^ driver/X", "^ driver/Y")), Failure);
  EXPECT_THROW(staArrivals(parseStaReport(report), "in", Edge::Rise, "drive", {"in", "driver/X", "drive"},
                           {Edge::Rise, Edge::Fall, Edge::Rise}, 1e-9),
               Failure);
  EXPECT_NO_THROW(riseToDrive(report));
}

TEST(PathVerdict, JustInsideAndJustPastTenPercent)
{
  std::printf("passing 109.99 ps and 90.01 ps against 100 ps, failing 110.01 ps and 89.99 ps\n");
  EXPECT_TRUE(pathPasses(109.99e-12, 100e-12));
  EXPECT_FALSE(pathPasses(110.01e-12, 100e-12));
  EXPECT_TRUE(pathPasses(90.01e-12, 100e-12));
  EXPECT_FALSE(pathPasses(89.99e-12, 100e-12));
  EXPECT_TRUE(path("inside", 109.99, 100.0).passes());
  EXPECT_FALSE(path("past", 110.01, 100.0).passes());
  EXPECT_NEAR(path("past", 110.01, 100.0).error(), 0.1001, 1e-9);

  std::printf("refusing to compare with an ngspice delay that is zero or not a number\n");
  EXPECT_THROW(pathError(100e-12, 0.0), Failure);
  EXPECT_THROW(pathError(100e-12, std::numeric_limits<double>::quiet_NaN()), Failure);
  EXPECT_THROW(pathError(std::numeric_limits<double>::quiet_NaN(), 100e-12), Failure);
}

TEST(PathVerdict, WorstPathInBothOrders)
{
  std::printf("picking -14%% over +12%% and +15%% over -14%%, in both orders\n");
  PathResult up = path("up", 112.0, 100.0), down = path("down", 86.0, 100.0), most = path("most", 115.0, 100.0);
  EXPECT_EQ(worstPath({up, down}), 1u);
  EXPECT_EQ(worstPath({down, up}), 0u);
  EXPECT_EQ(worstPath({most, down}), 0u);
  EXPECT_EQ(worstPath({down, most}), 1u);
  EXPECT_THROW(worstPath({}), Failure);

  std::printf("reporting a failing run with its worst path\n");
  PathRunSummary summary;
  summary.corner = "tt_025C_1v80";
  std::ostringstream failing;
  EXPECT_FALSE(writePathReport(summary, {down, up}, failing));
  EXPECT_NE(failing.str().find("worst path: down"), std::string::npos) << failing.str();
  EXPECT_NE(failing.str().find("paths: FAIL, 2 of 2 paths"), std::string::npos) << failing.str();
  std::ostringstream passing;
  EXPECT_TRUE(writePathReport(summary, {path("near", 104.0, 100.0)}, passing));
  EXPECT_NE(passing.str().find("paths: PASS"), std::string::npos) << passing.str();
  EXPECT_THROW(writePathReport(summary, {}, passing), Failure);
}

TEST(PathText, VerilogOfASmallCircuit)
{
  std::printf("writing the Verilog of an isolation cell driving one shifter\n");
  EXPECT_EQ(pathNetlist(smallCircuit(), smallCells()), readFile(stCase("small_circuit.v")));
}

TEST(PathText, DeckOfASmallCircuit)
{
  std::printf("writing the ngspice deck of an isolation cell driving one shifter at 47 ps\n");
  PathCells cells = smallCells();
  EXPECT_EQ(pathDeck(smallSetting(), smallCircuit(), cells, netlistPorts(cells), 0.047e-9, pathSettleTime),
            readFile(stCase("small_circuit.sp")));

  std::printf("refusing ports that differ from the description, and a netlist or template without its line\n");
  std::map<std::string, std::vector<std::string>> ports = netlistPorts(cells);
  std::swap(ports[cells.load.fullName()][0], ports[cells.load.fullName()][1]);
  EXPECT_THROW(pathDeck(smallSetting(), smallCircuit(), cells, ports, 0.047e-9, pathSettleTime), Failure);
  EXPECT_THROW(subcircuitPorts(".subckt other A X\n.ends\n", cells.load.fullName()), Failure);
  EXPECT_THROW(deckOptions("* no options\n.end\n"), Failure);
}

TEST(PathSpice, EachEdgeOfTheLog)
{
  std::printf("splitting a deck's log into its rising and falling edges\n");
  std::string log = "otpole point rise\nt_drive_rise         =  3.500000e-10\n"
                    "otpole point fall\nt_drive_fall         =  4.820000e-10\n";
  std::map<std::string, SpiceResults> edges = pathEdgeResults(log);
  EXPECT_DOUBLE_EQ(edges.at("rise").value("t_drive_rise"), 0.35e-9);
  EXPECT_DOUBLE_EQ(edges.at("fall").value("t_drive_fall"), 0.482e-9);
  EXPECT_FALSE(edges.at("rise").contains("t_drive_fall"));

  std::printf("refusing a log without an edge, with an edge twice or with a third point\n");
  EXPECT_THROW(pathEdgeResults("otpole point rise\nt_drive_rise         =  3.500000e-10\n"), Failure);
  EXPECT_THROW(pathEdgeResults(log + "otpole point rise\nt_drive_rise         =  3.500000e-10\n"), Failure);
  EXPECT_THROW(pathEdgeResults(log + "otpole point other\nt_drive_rise         =  3.500000e-10\n"), Failure);
  EXPECT_THROW(pathEdgeResults(""), Failure);
}

TEST(PathText, ScriptOfASmallCircuit)
{
  std::printf("filling sta/path_delays.tcl for one circuit at 47 ps\n");
  std::string templateText = readTemplate(source("sta/path_delays.tcl"));
  PathCircuit circuit = smallCircuit();
  std::string script = pathScript(templateText, "/lib/otpole.lib", "/run/small.v", circuit, smallCells(), kitHeader(),
                                  0.047e-9);
  EXPECT_NE(script.find("read_liberty /lib/otpole.lib\n"), std::string::npos);
  EXPECT_NE(script.find("set_input_transition 0.047 [get_ports in]\n"), std::string::npos);
  EXPECT_NE(script.find("set_case_analysis 0 [get_ports driver_SLEEP]\n"), std::string::npos);
  EXPECT_NE(script.find("-rise_from [get_ports in] -to [get_ports load0_X]"), std::string::npos);
  EXPECT_NE(script.find("-fall_from [get_ports in] -to [get_ports drive]"), std::string::npos);
  EXPECT_NE(script.find("otpole paths: report complete"), std::string::npos);
  EXPECT_THROW(pathScript(templateText, "/my lib/otpole.lib", "/run/small.v", circuit, smallCells(), kitHeader(),
                          0.047e-9),
               Failure);
}

TEST(PathSpice, ArrivalsOfASettledDeck)
{
  std::printf("taking each stage's arrival after the input's crossing\n");
  PathCells cells = smallCells();
  std::vector<PathNode> nodes = pathNodes(smallCircuit(), cells, loadCorner(source("corners/tt_025C_1v80.toml")));
  PathTiming timing = pathTiming(kitHeader(), 0.047e-9, pathSettleTime);
  Thresholds thresholds = kitHeader().thresholds;
  std::vector<double> rising = spiceArrivals(settledResults(), nodes, thresholds, timing, Edge::Rise);
  std::vector<double> falling = spiceArrivals(settledResults(), nodes, thresholds, timing, Edge::Fall);
  ASSERT_EQ(rising.size(), 2u);
  ASSERT_EQ(falling.size(), 2u);
  EXPECT_NEAR(rising[0], 0.111e-9, 1e-18);
  EXPECT_NEAR(falling[0], 0.243e-9, 1e-18);
  EXPECT_NEAR(rising[1], 0.341e-9, 1e-18);
  EXPECT_NEAR(falling[1], 0.453e-9, 1e-18);

  std::printf("refusing a missing measure, an unsettled node and a crossing outside its window\n");
  auto refused = [&](const SpiceResults &results, Edge edge) {
    EXPECT_THROW(spiceArrivals(results, nodes, thresholds, timing, edge), Failure);
  };
  refused(without(settledResults(), "t_load0_x_fall"), Edge::Fall);
  refused(without(settledResults(), "v_drive_rise_end"), Edge::Rise);
  refused(withValue(settledResults(), "v_load0_x_rise_end", 1.2), Edge::Rise);
  refused(withValue(settledResults(), "v_load0_x_fall_end", 0.6), Edge::Fall);
  refused(withValue(settledResults(), "v_drive_rise_start", 0.5), Edge::Rise);
  refused(withValue(settledResults(), "v_drive_fall_start", 1.2), Edge::Fall);
  refused(withValue(settledResults(), "t_drive_rise", 2.4e-9), Edge::Rise);
  refused(withValue(settledResults(), "t_drive_fall", 0.1e-9), Edge::Fall);

  std::printf("reading only the measures of the deck's own edge\n");
  EXPECT_NO_THROW(spiceArrivals(without(settledResults(), "t_drive_fall"), nodes, thresholds, timing, Edge::Rise));
  EXPECT_NO_THROW(spiceArrivals(without(settledResults(), "t_drive_rise"), nodes, thresholds, timing, Edge::Fall));
}
