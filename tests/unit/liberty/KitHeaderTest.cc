// Kit header reader tests

#include "TestFiles.hh"

#include "common/Failure.hh"
#include "liberty/KitHeader.hh"
#include "liberty/LibertyParser.hh"

#include <gtest/gtest.h>

#include <zlib.h>

#include <cmath>

using namespace otpole;
using namespace otpole::testing;

namespace {

const char *const kIsolationCell = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

// Read a mutated copy of the derate case.
KitHeader readMutatedCase(const std::string &name, const std::string &from, const std::string &to,
                          const std::vector<std::string> &cells = {"case_iso_1"})
{
  std::string path = scratchFile(name);
  writeText(path, replaced(readText(caseFile("derate075_ramp.lib")), from, to));
  return readKitHeader(path, cells);
}

void writeGzip(const std::string &path, const std::string &text)
{
  gzFile file = gzopen(path.c_str(), "wb");
  ASSERT_NE(file, nullptr);
  ASSERT_EQ(gzwrite(file, text.data(), unsigned(text.size())), int(text.size()));
  ASSERT_EQ(gzclose(file), Z_OK);
}

void expectAxis(const std::vector<double> &axis, const std::vector<double> &expected, double scale)
{
  ASSERT_EQ(axis.size(), expected.size());
  for (std::size_t i = 0; i < axis.size(); ++i)
    EXPECT_NEAR(axis[i], expected[i] * scale, 1e-9 * expected[i] * scale) << "entry " << i;
}

}  // namespace

TEST(KitHeader, KitTtHeaderAndGrids)
{
  std::printf("reading the kit's tt header\n");
  KitHeader header = readKitHeader(kitTtLiberty(), {kIsolationCell});

  // check thresholds as percentages and shares
  const Thresholds &thresholds = header.thresholds;
  EXPECT_DOUBLE_EQ(thresholds.inputRisePercent, 50.0);
  EXPECT_DOUBLE_EQ(thresholds.outputFallPercent, 50.0);
  EXPECT_DOUBLE_EQ(thresholds.slewLowerRisePercent, 20.0);
  EXPECT_DOUBLE_EQ(thresholds.slewUpperFallPercent, 80.0);
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    EXPECT_DOUBLE_EQ(thresholds.input(edge), 0.5);
    EXPECT_DOUBLE_EQ(thresholds.output(edge), 0.5);
    EXPECT_DOUBLE_EQ(thresholds.slewLower(edge), 0.2);
    EXPECT_DOUBLE_EQ(thresholds.slewUpper(edge), 0.8);
  }
  EXPECT_DOUBLE_EQ(header.slewDerate, 1.0);

  // check technology, defaults and footprint
  // The kit's limit is its largest table slew, and its default pin capacitances are zero.
  EXPECT_EQ(header.technology, "cmos");
  EXPECT_NEAR(header.defaults.maxTransition, 1.5e-9, 1e-24);
  EXPECT_DOUBLE_EQ(header.defaults.fanoutLoad, 1.0);
  EXPECT_DOUBLE_EQ(header.defaults.inoutPinCapacitance, 0.0);
  EXPECT_DOUBLE_EQ(header.defaults.inputPinCapacitance, 0.0);
  EXPECT_DOUBLE_EQ(header.defaults.outputPinCapacitance, 0.0);
  EXPECT_EQ(header.cell(kIsolationCell).footprint, "sky130_fd_sc_hd__inputiso1p");

  // check the units and the energy convention
  EXPECT_EQ(header.units.time.text, "1ns");
  EXPECT_DOUBLE_EQ(header.units.time.scale, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.voltage.scale, 1.0);
  EXPECT_DOUBLE_EQ(header.units.current.scale, 1e-3);
  EXPECT_DOUBLE_EQ(header.units.leakagePower.scale, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.pullingResistance.scale, 1e3);
  EXPECT_DOUBLE_EQ(header.units.capacitiveLoadScale, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.energyScale(), 1e-12);

  // check the driver waveform
  std::printf("checking the driver waveform\n");
  ASSERT_TRUE(header.hasDriverWaveform);
  const DriverWaveform &waveform = header.driverWaveform;
  EXPECT_EQ(waveform.name, "ramp");
  ASSERT_EQ(waveform.slews.size(), 8u);
  EXPECT_NEAR(waveform.slews.front(), 0.01e-9, 1e-24);
  EXPECT_NEAR(waveform.slews.back(), 1.5e-9, 1e-24);
  expectAxis(waveform.voltages, {0.0, 0.5, 1.0}, 1.0);
  EXPECT_NEAR(waveform.times.back().back(), 2.5e-9, 1e-21);

  // check the grids of the data and enable arcs
  std::printf("checking the grids of %s\n", kIsolationCell);
  const KitCell &cell = header.cell(kIsolationCell);
  std::vector<double> slews = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
  std::vector<double> loads = {0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805};
  for (const char *related : {"A", "SLEEP"}) {
    for (const char *kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      const KitTable &table = cell.table("X", kind, related);
      expectAxis(table.slews, slews, 1e-9);
      expectAxis(table.loads, loads, 1e-12);
    }
    const KitTable &power = cell.table("X", "rise_power", related);
    EXPECT_EQ(power.slews.size(), 7u);
    EXPECT_EQ(power.loads.size(), 7u);
    const KitTable &input = cell.table(related, "fall_power", "");
    EXPECT_EQ(input.slews.size(), 7u);
    EXPECT_TRUE(input.loads.empty());
  }
  EXPECT_THROW(cell.table("X", "cell_rise", "VPWR"), Failure);
}

TEST(KitHeader, KitDriverWaveformEdge)
{
  KitHeader header = readKitHeader(kitTtLiberty(), {});

  // follow the waveform at one of its own slews
  // The kit's waveform is a ramp whose full swing is the slew over 0.6, written to ten decimals,
  // so the hand figure holds to about 1e-9 ns.
  std::printf("checking the input edge at 10 ps and 300 ps\n");
  auto edge = header.inputEdge(0.01e-9);
  ASSERT_EQ(edge.size(), 3u);
  EXPECT_DOUBLE_EQ(edge.front().first, 0.0);
  EXPECT_NEAR(edge.back().first, 0.01e-9 / 0.6, 1e-18);
  EXPECT_DOUBLE_EQ(edge.back().second, 1.0);

  // interpolate between 282 ps and 500 ps
  edge = header.inputEdge(0.3e-9);
  EXPECT_NEAR(edge[1].first, 0.25e-9, 1e-17);
  EXPECT_NEAR(edge[2].first, 0.5e-9, 1e-17);

  // take the ends and refuse slews just past them
  std::printf("checking slews at and just past the waveform's ends\n");
  EXPECT_NEAR(header.inputEdge(1.5e-9).back().first, 2.5e-9, 1e-18);
  EXPECT_NO_THROW(header.inputEdge(1.5e-9 * (1 + 1e-10)));
  EXPECT_THROW(header.inputEdge(1.5e-9 * (1 + 1e-8)), Failure);
  EXPECT_THROW(header.inputEdge(0.01e-9 * (1 - 1e-8)), Failure);
  EXPECT_THROW(header.inputEdge(0.0), Failure);
  EXPECT_THROW(header.inputEdge(-0.1e-9), Failure);
  EXPECT_THROW(header.inputEdge(NAN), Failure);
}

TEST(KitHeader, DerateCaseGivesStraightRamp)
{
  std::printf("reading the derate 0.75 case\n");
  KitHeader header = readKitHeader(caseFile("derate075_ramp.lib"), {"case_iso_1"});
  EXPECT_DOUBLE_EQ(header.slewDerate, 0.75);
  EXPECT_FALSE(header.hasDriverWaveform);
  EXPECT_DOUBLE_EQ(header.units.time.scale, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.capacitiveLoadScale, 1e-15);
  EXPECT_DOUBLE_EQ(header.units.leakagePower.scale, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.current.scale, 1e-6);

  // check the ramp by hand, 100 ps * 0.75 / (0.8 - 0.2) = 125 ps for a rise
  std::printf("checking the ramp of each edge\n");
  auto rise = header.inputEdge(100e-12, Edge::Rise);
  ASSERT_EQ(rise.size(), 2u);
  EXPECT_DOUBLE_EQ(rise[0].first, 0.0);
  EXPECT_DOUBLE_EQ(rise[0].second, 0.0);
  EXPECT_NEAR(rise[1].first, 125e-12, 1e-24);
  EXPECT_DOUBLE_EQ(rise[1].second, 1.0);
  EXPECT_NEAR(header.inputEdge(100e-12).back().first, 125e-12, 1e-24);

  // and 100 ps * 0.75 / (0.9 - 0.1) = 93.75 ps for a fall
  auto fall = header.inputEdge(100e-12, Edge::Fall);
  EXPECT_NEAR(fall[1].first, 93.75e-12, 1e-24);

  // check the axes of a template whose load axis comes first
  std::printf("checking grid axes and template indices\n");
  const KitCell &cell = header.cell("case_iso_1");
  const KitTable &power = cell.table("X", "rise_power", "A", "VPWR");
  expectAxis(power.slews, {10, 100, 1000}, 1e-12);
  expectAxis(power.loads, {0.5, 20}, 1e-15);
  const KitTable &delay = cell.table("X", "cell_rise", "A");
  expectAxis(delay.slews, {10, 100, 1000}, 1e-12);
  expectAxis(delay.loads, {0.5, 20}, 1e-15);

  // take the template's index where the table has none
  expectAxis(cell.table("A", "rise_power", "", "VPWR").slews, {5, 50, 500}, 1e-12);
  EXPECT_THROW(cell.table("X", "cell_fall", "A"), Failure);
  EXPECT_THROW(header.cell("case_other_1"), Failure);
}

TEST(KitHeader, DerateCaseDefaultsAndFootprints)
{
  std::printf("reading the derate case's technology, defaults and footprints\n");
  KitHeader header = readKitHeader(caseFile("derate075_ramp.lib"), {"case_iso_1", "case_other_1"});
  EXPECT_EQ(header.technology, "cmos");

  // take times in ps and capacitances in fF
  const LibraryDefaults &defaults = header.defaults;
  EXPECT_NEAR(defaults.maxTransition, 1000e-12, 1e-24);
  EXPECT_DOUBLE_EQ(defaults.fanoutLoad, 1.25);
  EXPECT_NEAR(defaults.inoutPinCapacitance, 1.5e-15, 1e-27);
  EXPECT_NEAR(defaults.inputPinCapacitance, 2.0e-15, 1e-27);
  EXPECT_NEAR(defaults.outputPinCapacitance, 0.5e-15, 1e-27);

  // give a cell without cell_footprint an empty one
  EXPECT_EQ(header.cell("case_iso_1").footprint, "case_iso");
  EXPECT_EQ(header.cell("case_other_1").footprint, "");
}

TEST(KitHeader, KitSsInputLimitIsTheDefault)
{
  // At ss 1.60 V the kit's grid runs past default_max_transition, and its inputs keep the default.
  std::printf("reading the kit's ss_100C_1v60 header\n");
  std::string path = kitPath("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib");
  KitHeader header = readKitHeader(path, {kIsolationCell});
  const KitTable &grid = header.cell(kIsolationCell).table("X", "cell_rise", "A");
  std::printf("  default_max_transition %g ns, last slew %g ns\n", header.defaults.maxTransition * 1e9,
              grid.slews.back() * 1e9);
  EXPECT_LT(header.defaults.maxTransition, grid.slews.back());
  EXPECT_DOUBLE_EQ(header.inputMaxTransition(grid.slews.back()), header.defaults.maxTransition);
}

TEST(KitHeader, InputMaxTransitionAtTheLastSlew)
{
  LibraryHeader header;
  header.defaults.maxTransition = 1.5e-9;

  // take the default at, below and within a rounding error of the last slew
  std::printf("limiting inputs with a default of 1.5 ns\n");
  EXPECT_DOUBLE_EQ(header.inputMaxTransition(1.5e-9), 1.5e-9);
  EXPECT_DOUBLE_EQ(header.inputMaxTransition(5.0e-9), 1.5e-9);
  EXPECT_DOUBLE_EQ(header.inputMaxTransition(1.5e-9 * (1 - 1e-10)), 1.5e-9);

  // refuse a default just past the last slew, a missing default and a slew that is no number
  std::printf("refusing a default past the last slew or missing\n");
  expectFailure([&] { header.inputMaxTransition(1.5e-9 * (1 - 1e-8)); }, "lies past the largest table slew");
  expectFailure([&] { header.inputMaxTransition(NAN); }, "asked for a largest slew");
  expectFailure([&] { header.inputMaxTransition(0.0); }, "asked for a largest slew");
  header.defaults.maxTransition = 0.0;
  expectFailure([&] { header.inputMaxTransition(1.5e-9); }, "has no default_max_transition");
}

TEST(KitHeader, GzippedCaseReadsAsPlain)
{
  std::printf("reading a gzipped copy of the derate case\n");
  std::string path = scratchFile("derate075_ramp.lib.gz");
  writeGzip(path, readText(caseFile("derate075_ramp.lib")));
  KitHeader header = readKitHeader(path, {"case_iso_1"});
  EXPECT_DOUBLE_EQ(header.slewDerate, 0.75);
  EXPECT_EQ(header.cell("case_iso_1").tables.size(), 5u);
}

TEST(KitHeader, HdllHeaderHasDerateAndNoWaveform)
{
  std::printf("reading the hdll tt header through gzip\n");
  KitHeader header = readKitHeader(
      kitPath("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"), {"sky130_fd_sc_hdll__inputiso1p_1"});
  EXPECT_DOUBLE_EQ(header.slewDerate, 0.75);
  EXPECT_FALSE(header.hasDriverWaveform);
  EXPECT_NEAR(header.inputEdge(0.6e-9).back().first, 0.6e-9 * 0.75 / 0.6, 1e-20);
  EXPECT_EQ(header.cell("sky130_fd_sc_hdll__inputiso1p_1").table("X", "cell_rise", "A").slews.size(), 7u);
}

TEST(KitHeader, MissingThresholdFails)
{
  std::printf("reading the case without a threshold, the derate or a unit\n");
  expectFailure([] { readMutatedCase("no_threshold.lib", "output_threshold_pct_fall : 50.0;", ""); },
                "has no 'output_threshold_pct_fall'");
  expectFailure([] { readMutatedCase("no_derate.lib", "slew_derate_from_library : 0.75;", ""); },
                "has no 'slew_derate_from_library'");
  expectFailure([] { readMutatedCase("no_unit.lib", "time_unit : \"1ps\";", ""); }, "has no 'time_unit'");
}

TEST(KitHeader, MissingDefaultFails)
{
  std::printf("reading the case without technology or one of the defaults\n");
  expectFailure([] { readMutatedCase("no_technology.lib", "technology (\"cmos\");", ""); },
                "the library has no technology");
  for (const char *line : {"default_fanout_load : 1.25;", "default_inout_pin_cap : 1.5;",
                           "default_input_pin_cap : 2.0;", "default_max_transition : 1000.0;",
                           "default_output_pin_cap : 0.5;"}) {
    std::string attribute = std::string(line).substr(0, std::string(line).find(' '));
    expectFailure([&] { readMutatedCase("no_" + attribute + ".lib", line, ""); }, "has no '" + attribute + "'");
  }
}

TEST(KitHeader, GarbledDefaultFails)
{
  std::printf("reading cases with garbled technology, defaults and footprint\n");
  expectFailure([] { readMutatedCase("simple_technology.lib", "technology (\"cmos\");", "technology : cmos;"); },
                "is not technology (name)");
  expectFailure([] { readMutatedCase("fpga_technology.lib", "(\"cmos\")", "(\"fpga\")"); },
                "technology 'fpga' is not cmos");
  expectFailure([] { readMutatedCase("garbled_max_transition.lib", "transition : 1000.0;", "transition : 10x0;"); },
                "default_max_transition is not a number");
  expectFailure(
      [] { readMutatedCase("complex_fanout.lib", "default_fanout_load : 1.25;", "default_fanout_load (1.25);"); },
      "'default_fanout_load' at line");
  expectFailure([] { readMutatedCase("empty_footprint.lib", "\"case_iso\"", "\"\""); },
                "cell case_iso_1 has an empty cell_footprint");
  expectFailure([] { readMutatedCase("complex_footprint.lib", "cell_footprint : \"case_iso\";",
                                     "cell_footprint (\"case_iso\", \"b\");"); },
                "'cell_footprint' at line");
}

TEST(KitHeader, DefaultsJustPastTheirLimits)
{
  // keep default_max_transition above zero and the other defaults at zero or more
  std::printf("reading defaults at and just past their limits\n");
  EXPECT_NEAR(readMutatedCase("small_max_transition.lib", "transition : 1000.0;", "transition : 1e-6;")
                  .defaults.maxTransition,
              1e-18, 1e-30);
  expectFailure([] { readMutatedCase("zero_max_transition.lib", "transition : 1000.0;", "transition : 0;"); },
                "default_max_transition is not positive");
  EXPECT_DOUBLE_EQ(
      readMutatedCase("zero_input_cap.lib", "input_pin_cap : 2.0;", "input_pin_cap : 0;").defaults.inputPinCapacitance,
      0.0);
  expectFailure([] { readMutatedCase("negative_input_cap.lib", "input_pin_cap : 2.0;", "input_pin_cap : -1e-9;"); },
                "default_input_pin_cap is negative");
  expectFailure([] { readMutatedCase("negative_fanout.lib", "fanout_load : 1.25;", "fanout_load : -1e-9;"); },
                "default_fanout_load is negative");
}

TEST(KitHeader, GarbledValueFails)
{
  std::printf("reading cases with garbled values\n");
  expectFailure([] { readMutatedCase("garbled_derate.lib", "library : 0.75;", "library : 0.7x5;"); },
                "slew_derate_from_library is not a number");
  expectFailure([] { readMutatedCase("garbled_index.lib", "index_2(\"0.5, 20\");", "index_2(\"0.5, ,20\");"); },
                "index_2 entry 2 is empty");
  expectFailure([] { readMutatedCase("garbled_unit.lib", "\"1ps\"", "\"1pw\""); }, "time_unit '1pw' is not in s");
  expectFailure(
      [] { readMutatedCase("garbled_order.lib", "index_1(\"10, 100, 1000\");", "index_1(\"100, 10, 1000\");"); },
      "does not increase");
}

TEST(KitHeader, DerateJustPastOneFails)
{
  std::printf("reading derates of 1, just past 1 and 0\n");
  EXPECT_DOUBLE_EQ(readMutatedCase("derate_one.lib", "library : 0.75;", "library : 1.0;").slewDerate, 1.0);
  expectFailure([] { readMutatedCase("derate_past_one.lib", "library : 0.75;", "library : 1.0001;"); },
                "lies outside (0, 1]");
  expectFailure([] { readMutatedCase("derate_zero.lib", "library : 0.75;", "library : 0;"); }, "lies outside (0, 1]");
}

TEST(KitHeader, ThresholdsOutOfOrderFail)
{
  std::printf("reading thresholds out of order or outside the swing\n");
  expectFailure([] { readMutatedCase("slew_order.lib", "fall : 90.0;", "fall : 10.0;"); }, "is not below its upper");
  expectFailure([] { readMutatedCase("threshold_swing.lib", "input_threshold_pct_rise : 50.0;",
                                     "input_threshold_pct_rise : 100.0;"); },
                "lies outside the swing");
}

TEST(KitHeader, UnreadableTemplateFails)
{
  std::printf("reading tables on templates that this reader cannot take\n");
  expectFailure([] { readMutatedCase("unknown_variable.lib", "variable_2 : \"input_transition_time\";",
                                     "variable_2 : \"related_pin_transition\";"); },
                "has the variable 'related_pin_transition'");
  expectFailure(
      [] { readMutatedCase("unknown_template.lib", "cell_rise (\"delay_3x2\")", "cell_rise (\"delay_9x9\")"); },
      "names the unknown template 'delay_9x9'");
}

TEST(KitHeader, TruncatedFileFails)
{
  std::printf("reading the case cut inside its first cell, a string and a comment\n");
  std::string text = readText(caseFile("derate075_ramp.lib"));
  std::string path = scratchFile("truncated.lib");
  writeText(path, text.substr(0, text.find("pin (\"X\")")));
  expectFailure([&] { readKitHeader(path, {"case_iso_1"}); }, "truncated: the file ends inside group 'cell'");
  writeText(path, text.substr(0, text.find("\"1ps\"") + 2));
  expectFailure([&] { readKitHeader(path, {}); }, "truncated: the file ends inside a string");
  writeText(path, text.substr(0, 20));
  expectFailure([&] { readKitHeader(path, {}); }, "truncated: the file ends inside a comment");
}

TEST(KitHeader, TruncatedGzipFails)
{
  std::printf("reading a gzipped copy cut in half\n");
  std::string whole = scratchFile("whole.lib.gz");
  writeGzip(whole, readText(caseFile("derate075_ramp.lib")));
  std::string bytes = readText(whole);
  std::string cut = scratchFile("cut.lib.gz");
  writeText(cut, bytes.substr(0, bytes.size() / 2));
  expectFailure([&] { readKitHeader(cut, {"case_iso_1"}); }, "truncated");
}

TEST(KitHeader, MissingCellOrFileFails)
{
  std::printf("reading a missing cell, a missing file and an empty file\n");
  expectFailure([] { readKitHeader(caseFile("derate075_ramp.lib"), {"case_missing_1"}); }, "has no cell case_missing_1");
  expectFailure([] { readKitHeader(caseFile("no_such_file.lib"), {}); }, "cannot open");
  std::string path = scratchFile("empty.lib");
  writeText(path, "");
  expectFailure([&] { readKitHeader(path, {}); }, "the file is empty");
}

TEST(KitHeader, SyntaxErrorsFail)
{
  std::printf("parsing broken Liberty text\n");
  EXPECT_NO_THROW(parseLibertyText("library (x) { a : b; g (c) { d (1, \"2\"); } }"));
  expectFailure([] { parseLibertyText("library (x) { a : b }"); }, "expected ';'");
  expectFailure([] { parseLibertyText("library (x) { a : b; } library (y) { }"); }, "text after the library group");
  expectFailure([] { parseLibertyText("library (x) { a (1, 2 }"); }, "expected ',' or ')'");
  expectFailure([] { parseLibertyText("library (x) { /* open comment }"); }, "inside a comment");
  expectFailure([] { parseLibertyText("cell (x) { }"); }, "expected 'library'");
  expectFailure([] { parseLibertyText("library (x) { a : b; \\ c : d; }"); }, "a backslash that does not end a line");
  expectFailure([] { parseLibertyText("library (x) { a : b; a : c; }").value("a"); }, "stated twice");
}

TEST(KitHeader, KitNames)
{
  std::printf("naming the kit files of sky130hd, sky130hdll and nokit\n");
  KitFiles hd = kitFiles("sky130hd", "tt_025C_1v80");
  EXPECT_EQ(hd.liberty, kitTtLiberty());
  EXPECT_EQ(hd.cellPrefix, "sky130_fd_sc_hd__");
  KitFiles hdll = kitFiles("sky130hdll", "tt_025C_1v80");
  EXPECT_EQ(hdll.cellPrefix, "sky130_fd_sc_hdll__");
  EXPECT_NE(hdll.liberty.find(".lib.gz"), std::string::npos);
  expectFailure([] { kitFiles("nokit", "tt_025C_1v80"); }, "unknown kit 'nokit'");
  expectFailure([] { kitFiles("sky130hd", "tt_025C_1v80_in1v20"); }, "has no file");
  expectFailure([] { kitFiles("sky130hd", ""); }, "is not a corner name");
}

TEST(KitHeader, KitNamesNeedPdkRoot)
{
  // unset PDK_ROOT for one call and put it back
  std::printf("naming kit files without PDK_ROOT\n");
  const char *root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  std::string saved = root;
  unsetenv("PDK_ROOT");
  expectFailure([] { kitFiles("sky130hd", "tt_025C_1v80"); }, "PDK_ROOT is not set");
  setenv("PDK_ROOT", saved.c_str(), 1);
}

namespace {

const char *const kFootprintLine = "cell_footprint : \"case_iso\";";

// Read the derate case with extra lines in case_iso_1
KitHeader readCaseWithLines(const std::string &name, const std::string &lines)
{
  return readMutatedCase(name, kFootprintLine, std::string(kFootprintLine) + "\n        " + lines);
}

}  // namespace

TEST(KitHeader, VoltageRangesPresent)
{
  // give the two ranges different ends, so that a swap between them shows
  std::printf("reading case_iso_1 with both voltage ranges\n");
  KitHeader header = readCaseWithLines(
      "voltage_ranges.lib", "input_voltage_range(1.2, 2.1);\n        output_voltage_range(1.5, 1.95);");
  const KitCell &cell = header.cell("case_iso_1");
  ASSERT_TRUE(cell.inputVoltageRange.has_value());
  ASSERT_TRUE(cell.outputVoltageRange.has_value());
  EXPECT_DOUBLE_EQ(cell.inputVoltageRange->first, 1.2);
  EXPECT_DOUBLE_EQ(cell.inputVoltageRange->second, 2.1);
  EXPECT_DOUBLE_EQ(cell.outputVoltageRange->first, 1.5);
  EXPECT_DOUBLE_EQ(cell.outputVoltageRange->second, 1.95);

  // take one range without the other
  std::printf("reading case_iso_1 with the output range only\n");
  KitHeader outputOnly = readCaseWithLines("output_range_only.lib", "output_voltage_range(1.5, 1.95);");
  const KitCell &output = outputOnly.cell("case_iso_1");
  EXPECT_FALSE(output.inputVoltageRange.has_value());
  ASSERT_TRUE(output.outputVoltageRange.has_value());
  EXPECT_DOUBLE_EQ(output.outputVoltageRange->first, 1.5);
}

TEST(KitHeader, VoltageRangesInMillivolts)
{
  // scale the ends by the library's voltage unit
  std::printf("reading the ranges with a voltage unit of 1mV\n");
  std::string path = scratchFile("voltage_ranges_mv.lib");
  std::string text = replaced(readText(caseFile("derate075_ramp.lib")), "voltage_unit : \"1V\";",
                              "voltage_unit : \"1mV\";");
  writeText(path, replaced(text, kFootprintLine,
                           std::string(kFootprintLine) + "\n        input_voltage_range(1200, 2100);"));
  KitHeader header = readKitHeader(path, {"case_iso_1"});
  const KitCell &cell = header.cell("case_iso_1");
  ASSERT_TRUE(cell.inputVoltageRange.has_value());
  EXPECT_DOUBLE_EQ(cell.inputVoltageRange->first, 1.2);
  EXPECT_DOUBLE_EQ(cell.inputVoltageRange->second, 2.1);
}

TEST(KitHeader, VoltageRangesAbsent)
{
  std::printf("reading cells without voltage ranges\n");
  KitHeader header = readKitHeader(caseFile("derate075_ramp.lib"), {"case_iso_1", "case_other_1"});
  for (const char *name : {"case_iso_1", "case_other_1"}) {
    EXPECT_FALSE(header.cell(name).inputVoltageRange.has_value()) << name;
    EXPECT_FALSE(header.cell(name).outputVoltageRange.has_value()) << name;
  }
}

TEST(KitHeader, GarbledVoltageRangeFails)
{
  std::printf("reading garbled voltage ranges\n");
  expectFailure([] { readCaseWithLines("range_garbled.lib", "input_voltage_range(1.2x, 2.1);"); },
                "cell case_iso_1 input_voltage_range at line");
  expectFailure([] { readCaseWithLines("range_garbled_high.lib", "output_voltage_range(1.2, 2..1);"); },
                "high end is not a number");
  expectFailure([] { readCaseWithLines("range_one.lib", "input_voltage_range(1.2);"); },
                "cell case_iso_1 input_voltage_range at line");
  expectFailure([] { readCaseWithLines("range_three.lib", "output_voltage_range(1.2, 1.8, 2.1);"); },
                "cell case_iso_1 output_voltage_range at line");
  expectFailure([] { readCaseWithLines("range_quoted.lib", "input_voltage_range(\"1.2, 2.1\");"); },
                "is not two numbers (low, high)");
  expectFailure([] { readCaseWithLines("range_simple.lib", "input_voltage_range : 1.2;"); },
                "is not two numbers (low, high)");
  expectFailure([] { readCaseWithLines("range_twice.lib", "input_voltage_range(1.2, 2.1);\n"
                                                          "        input_voltage_range(1.2, 2.1);"); },
                "stated twice in cell (case_iso_1)");
}

TEST(KitHeader, ReversedVoltageRangeFails)
{
  // take equal ends, and refuse a low end just above the high end and both ends swapped
  std::printf("reading voltage ranges with equal, just reversed and swapped ends\n");
  KitHeader header = readCaseWithLines("range_equal.lib", "input_voltage_range(1.5, 1.5);");
  const KitCell &cell = header.cell("case_iso_1");
  ASSERT_TRUE(cell.inputVoltageRange.has_value());
  EXPECT_DOUBLE_EQ(cell.inputVoltageRange->first, 1.5);
  EXPECT_DOUBLE_EQ(cell.inputVoltageRange->second, 1.5);
  expectFailure([] { readCaseWithLines("range_just_reversed.lib", "input_voltage_range(1.501, 1.5);"); },
                "cell case_iso_1 input_voltage_range at line");
  expectFailure([] { readCaseWithLines("range_reversed.lib", "output_voltage_range(2.1, 1.2);"); },
                "has its low end 2.1 above its high end 1.2");
}

TEST(KitHeader, KitLevelShifterVoltageRanges)
{
  // read both level shifters and an isolation cell from the kit's tt file
  std::printf("reading the kit's voltage ranges of both level shifters\n");
  std::vector<std::string> shifters = {"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
                                       "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2"};
  KitHeader header = readKitHeader(kitTtLiberty(), {shifters[0], shifters[1], kIsolationCell});
  for (const std::string &name : shifters) {
    const KitCell &cell = header.cell(name);
    ASSERT_TRUE(cell.inputVoltageRange.has_value()) << name;
    ASSERT_TRUE(cell.outputVoltageRange.has_value()) << name;
    std::printf("  %s input %g V to %g V, output %g V to %g V\n", name.c_str(), cell.inputVoltageRange->first,
                cell.inputVoltageRange->second, cell.outputVoltageRange->first, cell.outputVoltageRange->second);
    EXPECT_DOUBLE_EQ(cell.inputVoltageRange->first, 1.2);
    EXPECT_DOUBLE_EQ(cell.inputVoltageRange->second, 2.1);
    EXPECT_DOUBLE_EQ(cell.outputVoltageRange->first, 1.2);
    EXPECT_DOUBLE_EQ(cell.outputVoltageRange->second, 2.1);
  }
  EXPECT_FALSE(header.cell(kIsolationCell).inputVoltageRange.has_value());
  EXPECT_FALSE(header.cell(kIsolationCell).outputVoltageRange.has_value());
}

TEST(KitHeader, PinCapacitances)
{
  // read the plain figure, and no figure where the pin has none
  std::printf("reading the pin capacitances of case_iso_1\n");
  KitHeader plain = readKitHeader(caseFile("derate075_ramp.lib"), {"case_iso_1"});
  const KitPin &input = plain.cell("case_iso_1").pin("A");
  ASSERT_TRUE(input.capacitance.has_value());
  EXPECT_NEAR(*input.capacitance, 1.5e-15, 1e-24);
  EXPECT_FALSE(input.riseCapacitance.has_value());
  EXPECT_FALSE(input.maxCapacitance.has_value());
  EXPECT_FALSE(plain.cell("case_iso_1").pin("X").capacitance.has_value());

  // read unequal rise, fall and max figures, so that a swap shows
  std::printf("reading rise, fall and max capacitance\n");
  std::string path = scratchFile("pin_capacitances.lib");
  std::string text = replaced(readText(caseFile("derate075_ramp.lib")), "capacitance : 1.5;",
                              "capacitance : 1.5;\n rise_capacitance : 1.75;\n fall_capacitance : 1.25;");
  writeText(path, replaced(text, "function : \"A\";", "function : \"A\";\n max_capacitance : 20.5;"));
  KitHeader header = readKitHeader(path, {"case_iso_1"});
  const KitCell &cell = header.cell("case_iso_1");
  EXPECT_NEAR(*cell.pin("A").riseCapacitance, 1.75e-15, 1e-24);
  EXPECT_NEAR(*cell.pin("A").fallCapacitance, 1.25e-15, 1e-24);
  EXPECT_NEAR(*cell.pin("X").maxCapacitance, 20.5e-15, 1e-24);
  EXPECT_FALSE(cell.pin("X").riseCapacitance.has_value());
  expectFailure([&] { cell.pin("B"); }, "cell case_iso_1 has no pin B");
}

TEST(KitHeader, GarbledPinCapacitanceFails)
{
  std::printf("reading a garbled and a negative pin capacitance\n");
  expectFailure([] { readMutatedCase("pin_capacitance_garbled.lib", "capacitance : 1.5;", "capacitance : 1.5f;"); },
                "cell case_iso_1 pin A capacitance is not a number");
  expectFailure([] { readMutatedCase("pin_capacitance_negative.lib", "capacitance : 1.5;",
                                     "capacitance : 1.5;\n rise_capacitance : -0.01;"); },
                "cell case_iso_1 pin A rise_capacitance is -0.01");
}
