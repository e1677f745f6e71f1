// Deck templates run in ngspice on the kit netlist

#include "common/Failure.hh"
#include "measure/DeckTemplate.hh"
#include "measure/IsolationDecks.hh"
#include "measure/Measurements.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"

#include "KitPaths.hh"
#include "SkyThresholds.hh"

#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

using namespace otpole;

namespace {

const std::string cellName = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

std::string readText(const std::string &path)
{
  std::ifstream file(path);
  if (!file)
    throw Failure("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

void writeText(const std::string &path, const std::string &text)
{
  std::ofstream file(path);
  file << text;
  if (!file)
    throw Failure("cannot write " + path);
}

// Copy the cell's subcircuit out of the kit netlist into the run folder, never into the tree.
std::string kitNetlist()
{
  std::string kit = pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::istringstream lines(readText(kit));
  std::string subcircuit;
  bool inside = false;
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind(".subckt " + cellName + " ", 0) == 0)
      inside = true;
    if (inside)
      subcircuit += line + "\n";
    if (inside && line.rfind(".ends", 0) == 0)
      break;
  }
  if (subcircuit.empty())
    throw Failure("no subcircuit " + cellName + " in " + kit);
  std::filesystem::create_directories(OTPOLE_TEST_RUNS "/kit");
  // write it under a name of this process, since ctest runs the kit tests side by side
  std::string path = OTPOLE_TEST_RUNS "/kit/lpflow_inputiso1p_1." + std::to_string(getpid()) + ".spice";
  writeText(path, subcircuit);
  return path;
}

DeckSetting kitSetting()
{
  return {cellName, "A SLEEP VGND VNB VPB VPWR X", kitNetlist(), kitModelLibrary(), "tt", 25.0, 1.8};
}

// A straight ramp as the tt file's driver waveform gives it: full swing in slew / 0.6.
EdgeShape ramp(double slew)
{
  return {{0.0, 0.0}, {slew / 0.6, 1.0}};
}

IsolationArcPoint arcPoint(const std::string &input, const std::string &side, Edge inputEdge, Edge outputEdge)
{
  IsolationArcPoint point;
  point.inputPin = input;
  point.sidePin = side;
  point.sideHigh = false;
  point.inputEdge = inputEdge;
  point.outputEdge = outputEdge;
  point.inputShape = ramp(0.1e-9);
  point.load = 5e-15;
  point.start = 0.1e-9;
  point.step = 1e-12;
  point.stop = 2e-9;
  point.thresholds = skyThresholds();
  return point;
}

std::string arcTemplate()
{
  return readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_arc.sp");
}

// Add a control block ahead of .end that runs the deck and writes its waveforms.
std::string withWaveforms(const std::string &deck, const std::string &vectors)
{
  std::size_t end = deck.rfind(".end\n");
  if (end == std::string::npos)
    throw Failure("deck has no .end");
  return deck.substr(0, end) + ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata waveforms.data " + vectors
      + "\nquit\n.endc\n" + deck.substr(end);
}

// Read the columns that wrdata wrote, one waveform per vector.
std::map<std::string, Waveform> readWaveforms(const std::string &path)
{
  std::istringstream lines(readText(path));
  std::string header;
  std::getline(lines, header);
  std::istringstream headerWords(header);
  std::vector<std::string> names;
  for (std::string name; headerWords >> name;)
    names.push_back(name);
  if (names.size() < 2 || names.front() != "time")
    throw Failure("garbled waveform header in " + path);
  std::vector<std::vector<double>> columns(names.size());
  for (std::string line; std::getline(lines, line);) {
    std::istringstream row(line);
    for (auto &column : columns) {
      double value;
      if (!(row >> value))
        throw Failure("short waveform row in " + path);
      column.push_back(value);
    }
  }
  std::map<std::string, Waveform> waveforms;
  for (std::size_t i = 1; i < names.size(); ++i)
    waveforms.emplace(names[i], Waveform(columns[0], columns[i]));
  return waveforms;
}

struct ArcCase
{
  std::string folder;
  std::string input;
  std::string side;
  Edge inputEdge;
  Edge outputEdge;
};

// Name a case by its folder in test listings.
void PrintTo(const ArcCase &arcCase, std::ostream *stream)
{
  *stream << arcCase.folder;
}

// Fill, run and read one arc deck, leaving the log and waveforms in the run folder.
SpiceResults runArc(const ArcCase &arcCase, const IsolationArcPoint &point, std::map<std::string, Waveform> &waveforms)
{
  std::string folder = std::string(OTPOLE_TEST_RUNS) + "/kit/" + arcCase.folder;
  std::filesystem::create_directories(folder);
  std::string deck = fillTemplate(arcTemplate(), isolationArcValues(kitSetting(), point));
  writeText(folder + "/arc.sp", withWaveforms(deck, "v(" + point.inputPin + ") v(x) i(vvpwr) i(vvpb) i(vin)"));
  std::cout << "running " << folder << "/arc.sp" << std::endl;
  auto started = std::chrono::steady_clock::now();
  SpiceRun run = runSpice(folder, "arc.sp");
  std::cout << "  ngspice took " << std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()
            << " s" << std::endl;
  waveforms = readWaveforms(folder + "/waveforms.data");
  return parseSpiceOutput(run.logText);
}

class KitArc : public ::testing::TestWithParam<ArcCase>
{
};

}  // namespace

TEST_P(KitArc, MeasuresAgreeWithNgspice)
{
  // run the arc at 0.1 ns and 5 fF
  const ArcCase &arcCase = GetParam();
  IsolationArcPoint point = arcPoint(arcCase.input, arcCase.side, arcCase.inputEdge, arcCase.outputEdge);
  std::map<std::string, Waveform> waveforms;
  SpiceResults results = runArc(arcCase, point, waveforms);
  const Waveform &input = waveforms.at("v(" + arcCase.input + ")");
  const Waveform &output = waveforms.at("v(x)");
  ArcRun run{arcCase.input, "X", arcCase.inputEdge, arcCase.outputEdge, 1.8, 1.8};

  // measure the same waveforms in the measurement code
  double ownDelay = delay(input, output, run, point.thresholds);
  double ownSlew = slewTime(output, run, point.thresholds);
  double ownVpwr = railEnergy(1.8, waveforms.at("i(vvpwr)"), point.start, point.stop, 0.0);
  double ownVpb = railEnergy(1.8, waveforms.at("i(vvpb)"), point.start, point.stop, 0.0);
  double ownCharge = chargeDrawn(waveforms.at("i(vin)"), point.start, point.stop);

  // compare with the template's .meas lines
  // ngspice prints six or seven digits, so one part in 1e4 is well above its rounding.
  double spiceDelay = results.value("delay");
  double spiceSlew = results.value("slew_time");
  double spiceVpwr = results.value("energy_vpwr");
  double spiceVpb = results.value("energy_vpb");
  double spiceCharge = results.value("charge_in");
  EXPECT_NEAR(ownDelay, spiceDelay, 1e-4 * std::fabs(spiceDelay));
  EXPECT_NEAR(ownSlew, spiceSlew, 1e-4 * std::fabs(spiceSlew));
  EXPECT_NEAR(ownVpwr, spiceVpwr, 1e-4 * std::fabs(spiceVpwr) + 1e-21);
  EXPECT_NEAR(ownVpb, spiceVpb, 1e-4 * std::fabs(spiceVpb) + 1e-21);
  EXPECT_NEAR(ownCharge, spiceCharge, 1e-4 * std::fabs(spiceCharge) + 1e-21);

  // take the leakage from the initial state and print the figures
  double leakage = -waveforms.at("i(vvpwr)").value().front() * 1.8;
  double energy = lessLeakage(spiceVpwr, point.start, point.stop, leakage);
  double internal = internalEnergy(energy, point.load, 1.8, run.outputEdge, true);
  double capacitance = inputCapacitance(spiceCharge, 1.8, run.inputEdge);
  char line[400];
  std::snprintf(line, sizeof line,
                "%s: delay %.2f ps, slew time %.2f ps, transition %.2f ps, energy VPWR %.3f fJ (initial power %.2f pW), "
                "VPB %.4f fJ, internal VPWR %.3f fJ, input charge %.4f fC, input capacitance %.4f fF",
                run.name().c_str(), spiceDelay * 1e12, spiceSlew * 1e12,
                transition(spiceSlew, point.thresholds) * 1e12, energy * 1e15, leakage * 1e12, spiceVpb * 1e15,
                internal * 1e15, spiceCharge * 1e15, capacitance * 1e15);
  std::cout << line << std::endl;

  // check the direction of the energy
  EXPECT_GT(ownDelay, 0.0);
  if (run.outputEdge == Edge::Rise) {
    EXPECT_GT(energy, point.load * 1.8 * 1.8);
  }
}

INSTANTIATE_TEST_SUITE_P(Inputiso1p, KitArc,
                         ::testing::Values(ArcCase{"a_rise", "A", "SLEEP", Edge::Rise, Edge::Rise},
                                           ArcCase{"a_fall", "A", "SLEEP", Edge::Fall, Edge::Fall},
                                           ArcCase{"sleep_rise", "SLEEP", "A", Edge::Rise, Edge::Rise},
                                           ArcCase{"sleep_fall", "SLEEP", "A", Edge::Fall, Edge::Fall}),
                         [](const auto &info) { return info.param.folder; });

TEST(KitDeck, WrongWayArcFailsInBothMeasures)
{
  // ask for a falling X while A rises with SLEEP low
  ArcCase wrongWay{"wrong_way", "A", "SLEEP", Edge::Rise, Edge::Fall};
  IsolationArcPoint point = arcPoint("A", "SLEEP", Edge::Rise, Edge::Fall);
  std::map<std::string, Waveform> waveforms;
  EXPECT_THROW(runArc(wrongWay, point, waveforms), Failure);

  // read ngspice's failed measure from the log
  std::string folder = std::string(OTPOLE_TEST_RUNS) + "/kit/wrong_way";
  try {
    parseSpiceOutput(readText(folder + "/arc.log"));
    FAIL() << "the failed delay measure was read";
  } catch (const Failure &failure) {
    std::cout << failure.what() << std::endl;
    EXPECT_NE(std::string(failure.what()).find("measure delay failed"), std::string::npos);
  }

  // measure the same waveforms in the measurement code
  waveforms = readWaveforms(folder + "/waveforms.data");
  ArcRun run{"A", "X", Edge::Rise, Edge::Fall, 1.8, 1.8};
  ArcRun rightWay{"A", "X", Edge::Rise, Edge::Rise, 1.8, 1.8};
  double rise = delay(waveforms.at("v(A)"), waveforms.at("v(x)"), rightWay, point.thresholds);
  char expected[100];
  std::snprintf(expected, sizeof expected, "arc A to X fall: output rose, delay on the rise %.1f ps", rise * 1e12);
  try {
    checkDirection(waveforms.at("v(A)"), waveforms.at("v(x)"), run, point.thresholds);
    FAIL() << "a rising X passed a falling arc";
  } catch (const Failure &failure) {
    std::cout << failure.what() << std::endl;
    EXPECT_STREQ(failure.what(), expected);
  }
}

TEST(KitDeck, BatchRunsPointsInOneProcess)
{
  // run the single-deck point and a slower, heavier one
  NamedArcPoint first{"s0p1_c5", arcPoint("A", "SLEEP", Edge::Rise, Edge::Rise)};
  NamedArcPoint second{"s0p3_c10", arcPoint("A", "SLEEP", Edge::Rise, Edge::Rise)};
  second.point.inputShape = ramp(0.3e-9);
  second.point.load = 10e-15;
  std::string folder = std::string(OTPOLE_TEST_RUNS) + "/kit/batch";
  std::filesystem::create_directories(folder);
  writeText(folder + "/batch.sp", isolationArcBatch(arcTemplate(), kitSetting(), {first, second}));
  std::cout << "running " << folder << "/batch.sp" << std::endl;
  SpiceRun run = runSpice(folder, "batch.sp");
  auto points = parsePointOutput(run.logText);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].first, "s0p1_c5");
  EXPECT_EQ(points[1].first, "s0p3_c10");

  // match the first point against the saved single-deck log of the same point
  SpiceResults single =
      parseSpiceOutput(readText(std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/measure/arc_a_rise.txt"));
  for (const char *name : {"delay", "slew_time", "energy_vpwr", "energy_vpb", "charge_in"})
    EXPECT_EQ(points[0].second.value(name), single.value(name)) << name;
  for (const auto &[name, results] : points)
    std::cout << name << ": delay " << results.value("delay") * 1e12 << " ps, slew time "
              << results.value("slew_time") * 1e12 << " ps, energy VPWR " << results.value("energy_vpwr") * 1e15
              << " fJ" << std::endl;
  EXPECT_GT(points[1].second.value("delay"), points[0].second.value("delay"));
}

TEST(KitDeck, LeakagePerStateAndRail)
{
  // fill and run the four states
  std::string folder = std::string(OTPOLE_TEST_RUNS) + "/kit/leakage";
  std::filesystem::create_directories(folder);
  std::string deck = fillTemplate(readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_leakage.sp"),
                                  isolationLeakageValues(kitSetting(), "A", "SLEEP"));
  writeText(folder + "/leakage.sp", deck);
  std::cout << "running " << folder << "/leakage.sp" << std::endl;
  SpiceResults results = parseSpiceOutput(runSpice(folder, "leakage.sp").logText);

  // print every state and rail
  for (const char *state : {"data0_enable0", "data0_enable1", "data1_enable0", "data1_enable1"})
    for (const char *rail : {"vpwr", "vpb"}) {
      std::string name = std::string("leakage_") + rail + "_" + state;
      double power = results.value(name);
      std::cout << name << " = " << power * 1e12 << " pW" << std::endl;
      EXPECT_GT(power, 0.0) << name;
      EXPECT_LT(power, 1e-9) << name;
    }
}

TEST(KitDeck, FunctionStates)
{
  // run X low (A and SLEEP low) and X clamped high (SLEEP high)
  for (bool sleep : {false, true}) {
    std::string folder = std::string(OTPOLE_TEST_RUNS) + "/kit/function_sleep" + (sleep ? "1" : "0");
    std::filesystem::create_directories(folder);
    std::string deck = fillTemplate(readTemplate(std::string(OTPOLE_SOURCE_DIR) + "/decks/isolation_function.sp"),
                                    isolationFunctionValues(kitSetting(), "A", "SLEEP", false, sleep));
    writeText(folder + "/function.sp", deck);
    std::cout << "running " << folder << "/function.sp" << std::endl;
    double level = parseSpiceOutput(runSpice(folder, "function.sp").logText).value("out_level");
    std::cout << "  A 0, SLEEP " << sleep << ": X at " << level << " V" << std::endl;
    if (sleep)
      EXPECT_GT(level, 0.9 * 1.8);
    else
      EXPECT_LT(level, 0.1 * 1.8);
  }
}
