// Cost of characterisation against ngspice

#include "CommandRun.hh"

#include "common/Failure.hh"
#include "common/Program.hh"
#include "flow/Commands.hh"
#include "flow/Cost.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

using namespace otpole;

namespace {

namespace fs = std::filesystem;

const std::string shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2";

// A folder of this test's own, since ctest runs the tests side by side.
fs::path testFolder()
{
  fs::path folder = fs::path(OTPOLE_TEST_RUNS) / ::testing::UnitTest::GetInstance()->current_test_info()->name();
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

CellSetup shifterSetup()
{
  FlowPaths paths;
  paths.root = OTPOLE_SOURCE_DIR;
  paths.netlists = std::string(OTPOLE_SOURCE_DIR) + "/netlists/extracted";
  return loadCellSetup(paths, "tt_025C_1v80", shifter);
}

std::string indexText(const std::vector<double> &values, double scale)
{
  std::string text;
  for (double value : values) {
    char number[32];
    std::snprintf(number, sizeof number, "%.10g", value / scale);
    text += (text.empty() ? "" : ", ") + std::string(number);
  }
  return text;
}

// What a written library may do wrong.
struct LibraryCase
{
  std::string cell = shifter;
  bool addSlew = false;   // an added row between the first two slews
  bool dropSlew = false;  // leave out the grid's last slew
  bool withFall = true;
};

// Write a library in the written library's form, with the cell's delay tables on the kit grid of
// the set-up and no values, which the cost never reads.
std::string writeLibrary(const CellSetup &setup, const LibraryCase &library, const fs::path &folder)
{
  std::ostringstream text;
  text << "library (\"case_cost\") {\n"
          "  technology (\"cmos\");\n  delay_model : \"table_lookup\";\n  time_unit : \"1ns\";\n"
          "  voltage_unit : \"1V\";\n  leakage_power_unit : \"1nW\";\n  current_unit : \"1mA\";\n"
          "  pulling_resistance_unit : \"1kohm\";\n  capacitive_load_unit(1.0, \"pf\");\n"
          "  default_fanout_load : 1.0;\n  default_inout_pin_cap : 0.0;\n  default_input_pin_cap : 0.0;\n"
          "  default_max_transition : 1.5;\n  default_output_pin_cap : 0.0;\n"
          "  input_threshold_pct_rise : 50.0;\n  input_threshold_pct_fall : 50.0;\n"
          "  output_threshold_pct_rise : 50.0;\n  output_threshold_pct_fall : 50.0;\n"
          "  slew_lower_threshold_pct_rise : 20.0;\n  slew_upper_threshold_pct_rise : 80.0;\n"
          "  slew_lower_threshold_pct_fall : 20.0;\n  slew_upper_threshold_pct_fall : 80.0;\n"
          "  slew_derate_from_library : 1.0;\n"
          "  lu_table_template (\"delay_template\") {\n    variable_1 : \"input_net_transition\";\n"
          "    variable_2 : \"total_output_net_capacitance\";\n  }\n";
  text << "  cell (\"" << library.cell << "\") {\n    area : 1.0;\n    pin (\"A\") {\n      direction : \"input\";\n"
       << "    }\n    pin (\"X\") {\n      direction : \"output\";\n      timing () {\n        related_pin : \"A\";\n";
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    if (edge == Edge::Fall && !library.withFall)
      continue;
    const KitTable &grid = setup.grid("A", edge);
    std::vector<double> slews = grid.slews;
    if (library.addSlew)
      slews.insert(slews.begin() + 1, 0.5 * (slews[0] + slews[1]));
    if (library.dropSlew)
      slews.pop_back();
    text << "        " << (edge == Edge::Rise ? "cell_rise" : "cell_fall") << " (\"delay_template\") {\n"
         << "          index_1 (\"" << indexText(slews, 1e-9) << "\");\n"
         << "          index_2 (\"" << indexText(grid.loads, 1e-12) << "\");\n        }\n";
  }
  text << "      }\n    }\n  }\n}\n";
  fs::path path = folder / "case_cost.lib";
  std::ofstream(path) << text.str();
  return path.string();
}

// The plan of one point, the grid's first slew and load of the rising output.
CostPlan onePointPlan(const CellSetup &setup, const fs::path &folder)
{
  CostPlan plan = costPlan(setup, writeLibrary(setup, {}, folder));
  plan.arcEdges.resize(1);
  plan.arcEdges.front().requests.resize(1);
  return plan;
}

bool says(const std::string &text, const std::string &piece)
{
  return text.find(piece) != std::string::npos;
}

// Two cells whose ratios differ, so that a total taken as a mean of ratios shows.
std::vector<CellCost> madeUpCells()
{
  CellCost first;
  first.cell = "sky130_fd_sc_hd__lpflow_first_1";
  first.otpoleCpuSeconds = 30.0;
  first.points = 98;
  first.addedEntries = 4;
  first.perPointCpuSeconds = 120.0;
  first.batchedCpuSeconds = 45.0;
  CellCost second;
  second.cell = "sky130_fd_sc_hd__lpflow_second_1";
  second.otpoleCpuSeconds = 10.0;
  second.points = 196;
  second.addedEntries = 10;
  second.perPointCpuSeconds = 80.0;
  second.batchedCpuSeconds = 5.0;
  return {first, second};
}

// The words of a report row that begins with the name.
std::vector<std::string> reportRow(const std::string &report, const std::string &name)
{
  std::istringstream lines(report);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(name + " ", 0) == 0) {
      std::istringstream reader(line);
      std::vector<std::string> words;
      for (std::string word; reader >> word;)
        words.push_back(word);
      return words;
    }
  return {};
}

}  // namespace

TEST(Cost, RatiosTakeOtpoleOverEachMode)
{
  std::printf("taking the ratios of made-up figures\n");
  CellCost cell = madeUpCells().front();
  CostRatios ratios = costRatios(cell);

  // a factor of 2 or an exchange of the modes would move these
  EXPECT_NEAR(ratios.perPoint, 0.25, 1e-12);
  EXPECT_NEAR(ratios.batched, 30.0 / 45.0, 1e-12);
}

TEST(Cost, TotalIsTheRatioOfSums)
{
  std::printf("totalling two made-up cells\n");
  CellCost total = totalCost(madeUpCells());
  EXPECT_EQ(total.cell, "total");
  EXPECT_DOUBLE_EQ(total.otpoleCpuSeconds, 40.0);
  EXPECT_EQ(total.points, 294);
  EXPECT_EQ(total.addedEntries, 14);
  EXPECT_DOUBLE_EQ(total.perPointCpuSeconds, 200.0);
  EXPECT_DOUBLE_EQ(total.batchedCpuSeconds, 50.0);

  // a mean of the cells' ratios would give 0.1875 and 1.333
  CostRatios ratios = costRatios(total);
  EXPECT_NEAR(ratios.perPoint, 0.2, 1e-12);
  EXPECT_NEAR(ratios.batched, 0.8, 1e-12);
}

TEST(Cost, ReportGivesEachColumnItsFigure)
{
  std::printf("writing the report of two made-up cells\n");
  CostReport report;
  report.corner = "tt_025C_1v80";
  report.workers = 4;
  report.cells = madeUpCells();
  report.largestDelayDifference = 0.25e-12;
  report.wallSeconds = 321.0;
  std::ostringstream text;
  writeCostReport(report, text);
  std::printf("%s", text.str().c_str());

  // read each row's columns: cell, otpole, points, per point, batched and the two ratios
  std::vector<std::string> first = reportRow(text.str(), "lpflow_first_1");
  std::vector<std::string> second = reportRow(text.str(), "lpflow_second_1");
  std::vector<std::string> total = reportRow(text.str(), "total");
  ASSERT_EQ(first.size(), 7u);
  ASSERT_EQ(second.size(), 7u);
  ASSERT_EQ(total.size(), 7u);
  EXPECT_EQ(first, (std::vector<std::string>{"lpflow_first_1", "30.0", "98", "120.0", "45.0", "0.250", "0.667"}));
  EXPECT_EQ(second, (std::vector<std::string>{"lpflow_second_1", "10.0", "196", "80.0", "5.0", "0.125", "2.000"}));
  EXPECT_EQ(total, (std::vector<std::string>{"total", "40.0", "294", "200.0", "50.0", "0.200", "0.800"}));

  // say what the ngspice side leaves out, and that it favours ngspice
  for (const char *piece : {"favour ngspice", "function check", "range proof", "input-pin power", "leakage run",
                            "14 table entries", "0.250 ps", "4 workers", "Wall time 321.0 s"})
    EXPECT_TRUE(says(text.str(), piece)) << "the report does not say " << piece;

  // say so when no entry came from the closed form
  for (auto &cell : report.cells)
    cell.addedEntries = 0;
  std::ostringstream none;
  writeCostReport(report, none);
  EXPECT_TRUE(says(none.str(), "No table entry came from the closed form")) << none.str();
  EXPECT_FALSE(says(none.str(), " 0 table entries")) << none.str();
}

TEST(Cost, BadFiguresFail)
{
  std::printf("refusing figures that are not positive\n");
  auto spoiled = [](auto change) {
    CellCost cell = madeUpCells().front();
    change(cell);
    return cell;
  };
  EXPECT_THROW(costRatios(spoiled([](CellCost &cell) { cell.otpoleCpuSeconds = 0.0; })), Failure);
  EXPECT_THROW(costRatios(spoiled([](CellCost &cell) { cell.perPointCpuSeconds = 0.0; })), Failure);
  EXPECT_THROW(costRatios(spoiled([](CellCost &cell) { cell.batchedCpuSeconds = -1.0; })), Failure);
  EXPECT_THROW(costRatios(spoiled([](CellCost &cell) {
                 cell.batchedCpuSeconds = std::numeric_limits<double>::quiet_NaN();
               })),
               Failure);
  EXPECT_THROW(costRatios(spoiled([](CellCost &cell) { cell.points = 0; })), Failure);
  EXPECT_THROW(totalCost({}), Failure);

  // write nothing when one cell is bad
  CostReport report;
  report.corner = "tt_025C_1v80";
  report.cells = madeUpCells();
  report.cells.back().perPointCpuSeconds = 0.0;
  std::ostringstream text;
  EXPECT_THROW(writeCostReport(report, text), Failure);
  EXPECT_EQ(text.str(), "");
}

TEST(Cost, PlanTakesTheSimulatedGridOfEveryArcAndEdge)
{
  std::printf("taking the plan of %s from a library with an added slew\n", shifter.c_str());
  fs::path folder = testFolder();
  CellSetup setup = shifterSetup();
  LibraryCase library;
  library.addSlew = true;
  CostPlan plan = costPlan(setup, writeLibrary(setup, library, folder));
  ASSERT_EQ(plan.arcEdges.size(), 2u);
  EXPECT_EQ(plan.arcEdges[0].name, "A to X rise");
  EXPECT_EQ(plan.arcEdges[1].name, "A to X fall");

  // run the kit grid and no added entry
  const KitTable &grid = setup.grid("A", Edge::Rise);
  std::size_t gridPoints = grid.slews.size() * grid.loads.size();
  EXPECT_EQ(plan.arcEdges[0].requests.size(), gridPoints);
  EXPECT_EQ(plan.points(), long(gridPoints + setup.grid("A", Edge::Fall).slews.size()
                                * setup.grid("A", Edge::Fall).loads.size()));
  EXPECT_EQ(plan.arcEdges[0].addedEntries, long(grid.loads.size()));
  EXPECT_EQ(plan.addedEntries(), long(2 * grid.loads.size()));
  const PointRequest &first = plan.arcEdges[0].requests.front();
  EXPECT_EQ(first.slew, grid.slews.front());
  EXPECT_EQ(first.load, grid.loads.front());
  EXPECT_EQ(plan.arcEdges[0].requests.back().slew, grid.slews.back());
  EXPECT_EQ(plan.arcEdges[1].requests.front().outputEdge, Edge::Fall);
}

TEST(Cost, MissingLibraryFails)
{
  std::printf("asking for the plan from a library that is not there\n");
  CellSetup setup = shifterSetup();
  std::string path = (testFolder() / "no_library.lib").string();
  try {
    costPlan(setup, path);
    FAIL() << "a missing library gave a plan";
  } catch (const Failure &failure) {
    EXPECT_TRUE(says(failure.what(), path)) << failure.what();
  }
}

TEST(Cost, CellAbsentFromTheLibraryFails)
{
  std::printf("asking for the plan of a cell that the library does not hold\n");
  fs::path folder = testFolder();
  CellSetup setup = shifterSetup();
  LibraryCase library;
  library.cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
  try {
    costPlan(setup, writeLibrary(setup, library, folder));
    FAIL() << "a library without the cell gave a plan";
  } catch (const Failure &failure) {
    EXPECT_TRUE(says(failure.what(), shifter)) << failure.what();
  }
}

TEST(Cost, LibraryWithoutASimulatedPointOrTableFails)
{
  std::printf("asking for the plan from libraries that lack a simulated slew or a table\n");
  fs::path folder = testFolder();
  CellSetup setup = shifterSetup();
  LibraryCase dropped;
  dropped.dropSlew = true;
  EXPECT_THROW(costPlan(setup, writeLibrary(setup, dropped, folder)), Failure);
  LibraryCase riseOnly;
  riseOnly.withFall = false;
  EXPECT_THROW(costPlan(setup, writeLibrary(setup, riseOnly, folder)), Failure);
}

TEST(Cost, FailingNgspiceRunFailsNamingCellArcAndPoint)
{
  fs::path folder = testFolder();
  CellSetup setup = shifterSetup();
  CostPlan plan = onePointPlan(setup, folder);

  // fail on a program that exits with an error and on one that leaves no log, in both modes
  for (const char *program : {"/bin/false", "/bin/true"})
    for (SpiceMode mode : {SpiceMode::PerPoint, SpiceMode::Batched}) {
      std::printf("running the point %s with %s in place of ngspice\n", spiceModeName(mode), program);
      try {
        runSpiceCost({setup}, {plan}, mode, (folder / "runs").string(), 1, program);
        ADD_FAILURE() << program << " gave a cost";
      } catch (const Failure &failure) {
        std::string message = failure.what();
        EXPECT_TRUE(says(message, shifter)) << message;
        EXPECT_TRUE(says(message, "A to X rise")) << message;
        EXPECT_TRUE(mode == SpiceMode::Batched || says(message, "slew 0.01 ns, load 0.5 fF")) << message;
      }
    }
}

TEST(Cost, GarbledNgspiceRunFailsNamingThePoint)
{
  fs::path folder = testFolder();
  CellSetup setup = shifterSetup();
  CostPlan plan = onePointPlan(setup, folder);
  plan.arcEdges.front().requests.push_back(costPlan(setup, writeLibrary(setup, {}, folder)).arcEdges[0].requests[1]);
  std::string fake = std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/flow/fake_ngspice.sh";

  // name the second point, whose measure failed in the batch
  std::printf("running a batch whose second point fails\n");
  try {
    runSpiceCost({setup}, {plan}, SpiceMode::Batched, (folder / "runs").string(), 1, fake);
    ADD_FAILURE() << "a failed measure gave a cost";
  } catch (const Failure &failure) {
    std::printf("  %s\n", failure.what());
    EXPECT_TRUE(says(failure.what(), "slew 0.01 ns, load 1.45308 fF")) << failure.what();
  }

  // name each point that gave no delay
  std::printf("running single points that give no delay\n");
  try {
    runSpiceCost({setup}, {plan}, SpiceMode::PerPoint, (folder / "runs").string(), 2, fake);
    ADD_FAILURE() << "a point without a delay gave a cost";
  } catch (const Failure &failure) {
    std::printf("  %s\n", failure.what());
    EXPECT_TRUE(says(failure.what(), "slew 0.01 ns, load 0.5 fF")) << failure.what();
    EXPECT_TRUE(says(failure.what(), "2 of 2 runs failed")) << failure.what();
  }
}

TEST(Cost, PerPointRunsOnePointInNgspice)
{
  std::printf("running one point of %s in ngspice\n", shifter.c_str());
  fs::path folder = testFolder();
  CellSetup setup = shifterSetup();
  CostPlan plan = onePointPlan(setup, folder);
  std::vector<SpiceCost> costs = runSpiceCost({setup}, {plan}, SpiceMode::PerPoint, (folder / "runs").string(), 1);
  ASSERT_EQ(costs.size(), 1u);
  EXPECT_EQ(costs[0].runs, 1);
  EXPECT_EQ(costs[0].points, 1);
  EXPECT_GT(costs[0].cpuSeconds, 0.0);
  ASSERT_EQ(costs[0].delays.size(), 1u);
  ASSERT_EQ(costs[0].delays[0].size(), 1u);
  EXPECT_TRUE(std::isfinite(costs[0].delays[0][0]) && costs[0].delays[0][0] > 0.0) << costs[0].delays[0][0];
  std::printf("one point took %.2f s of CPU, delay %.2f ps\n", costs[0].cpuSeconds, costs[0].delays[0][0] * 1e12);
}

TEST(Cost, ChildCpuHoldsItsDescendants)
{
  fs::path folder = testFolder();
  std::string fake = std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/flow/fake_characterise.sh";

  // time the loop on its own
  std::printf("timing the stand-in's loop as a child\n");
  ProgramCall alone;
  alone.executable = "/bin/sh";
  alone.arguments = {"sh", "-c", "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done"};
  alone.output = (folder / "alone.log").string();
  ProgramRun loop = runProgram(alone, "loop");
  ASSERT_TRUE(loop.succeeded());
  ASSERT_GT(loop.cpuSeconds, 0.0);

  // count the same loop when the child runs it as a grandchild
  std::printf("timing a stand-in characterisation that runs the loop in a grandchild\n");
  CharacteriseCost cost = characteriseCost(fake, "tt_025C_1v80", "nokit_busy", (folder / "busy").string(), {});
  std::printf("loop alone %.3f s, through the stand-in %.3f s of CPU\n", loop.cpuSeconds, cost.cpuSeconds);
  EXPECT_GT(cost.cpuSeconds, 0.5 * loop.cpuSeconds);
  EXPECT_TRUE(fs::is_regular_file(cost.library)) << cost.library;
  EXPECT_EQ(cost.library, (folder / "busy" / "lib" / "tt_025C_1v80" / "otpole_tt_025C_1v80.lib").string());
}

TEST(Cost, FailedOrStaleCharacterisationFails)
{
  fs::path folder = testFolder();
  std::string fake = std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/flow/fake_characterise.sh";

  // fail with the child's lines, which name the arc and point
  std::printf("running a stand-in characterisation that fails\n");
  try {
    characteriseCost(fake, "tt_025C_1v80", "nokit_failing", (folder / "failing").string(), {});
    ADD_FAILURE() << "a failed characterisation gave a cost";
  } catch (const Failure &failure) {
    EXPECT_TRUE(says(failure.what(), "nokit_failing left out of the library: A to X rise")) << failure.what();
  }

  // fail on a reused entry and on a missing library
  std::printf("running stand-ins that reuse an entry and that write no library\n");
  EXPECT_THROW(characteriseCost(fake, "tt_025C_1v80", "nokit_reusing", (folder / "reusing").string(), {}), Failure);
  EXPECT_THROW(characteriseCost(fake, "tt_025C_1v80", "nokit_silent", (folder / "silent").string(), {}), Failure);
  EXPECT_THROW(characteriseCost((folder / "no_program").string(), "tt_025C_1v80", "nokit_busy",
                                (folder / "none").string(), {}),
               Failure);
}

TEST(Cost, CharacteriseWritesUnderItsOutputFolder)
{
  // copy the project's inputs without tables, so the cell fails before any run
  fs::path root = testFolder();
  std::printf("characterising in %s with --output, without tables\n", root.string().c_str());
  for (const char *folder : {"cells", "corners", "decks", "signoff"})
    fs::copy(fs::path(OTPOLE_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
  fs::path project = root / "build" / "lib" / "tt_025C_1v80" / "otpole_tt_025C_1v80.lib";
  fs::path scratch = root / "scratch" / "lib" / "tt_025C_1v80" / "otpole_tt_025C_1v80.lib";
  for (const fs::path &library : {project, scratch}) {
    fs::create_directories(library.parent_path());
    std::ofstream(library) << "earlier library\n";
  }

  // drop the library of the output folder and leave the project's
  otpole::testing::CommandOutcome outcome = otpole::testing::runCommand(
      otpole::characteriseMain, "characterise", root,
      {"--corner", "tt_025C_1v80", "--netlists", std::string(OTPOLE_SOURCE_DIR) + "/netlists/extracted", "--cell",
       "sky130_fd_sc_hd__lpflow_inputiso1p_1", "--output", "scratch"});
  std::printf("exit %d: %s", outcome.status, outcome.printed.c_str());
  EXPECT_EQ(outcome.status, 1);
  EXPECT_FALSE(fs::exists(scratch));
  EXPECT_TRUE(fs::exists(project));
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / "tt_025C_1v80" / "cells"));
}

TEST(Cost, CommandRefusesBadInputBeforeAnyRun)
{
  std::printf("refusing bad workers and an unknown option\n");
  fs::path root = testFolder();
  for (std::vector<std::string> words : {std::vector<std::string>{"--workers", "0"}, {"--workers", "2x"},
                                         {"--output", "scratch"}}) {
    words.insert(words.begin(), {"--corner", "tt_025C_1v80", "--cell", shifter});
    otpole::testing::CommandOutcome outcome = otpole::testing::runCommand(otpole::costMain, "cost", root, words);
    EXPECT_EQ(outcome.status, 1);
    EXPECT_TRUE(outcome.says("cost: FAIL, no report written"));
  }
  EXPECT_FALSE(fs::exists(root / "build"));
}
