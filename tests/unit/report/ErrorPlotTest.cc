// Kit error histogram tests

#include "CaseFiles.hh"
#include "report/ErrorPlot.hh"

using namespace otpole;
using namespace otpole::testing;

namespace {

PlotSettings settingsIn(const std::string &folder)
{
  return PlotSettings{"tt_025C_1v80", folder, sourcePath("src/report/kit_error_histogram.gp")};
}

}  // namespace

TEST(ErrorPlot, ClassesFromTheCellDescriptions)
{
  std::printf("classing the arcs of an isolation cell and a level shifter\n");
  CellDescription isolation = loadCell(sourcePath("cells/lpflow_inputiso1p_1.toml"));
  EXPECT_EQ(arcClassOf(isolation, "A-X"), ArcClass::Data);
  EXPECT_EQ(arcClassOf(isolation, "SLEEP-X"), ArcClass::Enable);
  CellDescription inverted = loadCell(sourcePath("cells/lpflow_inputiso0n_1.toml"));
  EXPECT_EQ(arcClassOf(inverted, "SLEEP_B-X"), ArcClass::Enable);
  CellDescription shifter = loadCell(sourcePath("cells/lpflow_lsbuf_lh_isowell_tap_1.toml"));
  EXPECT_EQ(arcClassOf(shifter, "A-X"), ArcClass::Data);
}

TEST(ErrorPlot, UnreadableArcsFail)
{
  std::printf("classing arcs with no dash, two dashes, another output and an unknown pin\n");
  CellDescription isolation = loadCell(sourcePath("cells/lpflow_inputiso1p_1.toml"));
  failureOf([&] { arcClassOf(isolation, "AX"); });
  failureOf([&] { arcClassOf(isolation, "A-X-Y"); });
  failureOf([&] { arcClassOf(isolation, "A-Y"); });
  failureOf([&] { arcClassOf(isolation, "B-X"); });
  failureOf([] { classifyRows({row("sky130_fd_sc_hd__nokit_1", "A-X", "cell_rise", 1.0)}, sourcePath("cells")); });
}

TEST(ErrorPlot, PlotsTheRecordedCase)
{
  std::printf("plotting the recorded case with gnuplot\n");
  std::string folder = testFolder();
  ReferenceTable table = readReferenceTable(casePath("reference.tt_025C_1v80.csv"));
  auto classes = classifyRows(table.rows, sourcePath("cells"));
  auto plots = plotErrors(table.rows, classes, settingsIn(folder), std::cout);
  ASSERT_EQ(plots.size(), 2u);
  EXPECT_EQ(plots[0].arcClass, ArcClass::Data);
  EXPECT_EQ(plots[0].delayEntries, 9u);
  EXPECT_EQ(plots[0].transitionEntries, 6u);
  EXPECT_EQ(plots[1].arcClass, ArcClass::Enable);
  EXPECT_EQ(plots[1].delayEntries, 6u);
  EXPECT_EQ(plots[1].transitionEntries, 3u);
  for (const auto &plot : plots)
    EXPECT_GT(std::filesystem::file_size(plot.png), 1000u) << plot.png;
  std::string data = readText(folder + "/kit_error_enable_transition.dat");
  EXPECT_NE(data.find("SLEEP-X rise_transition \"0 0\""), std::string::npos);
}

TEST(ErrorPlot, ClassWithoutRowsIsNamed)
{
  std::printf("plotting a level shifter, which has no enable arcs\n");
  std::string folder = testFolder();
  std::vector<ReferenceRow> rows = {row("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "A-X", "cell_rise", 3.0),
                                    row("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "A-X", "cell_fall", -2.0)};
  std::ostringstream log;
  auto plots = plotErrors(rows, classifyRows(rows, sourcePath("cells")), settingsIn(folder), log);
  std::printf("%s", log.str().c_str());
  ASSERT_EQ(plots.size(), 1u);
  EXPECT_EQ(plots[0].transitionEntries, 0u);
  EXPECT_NE(log.str().find("has no enable arcs"), std::string::npos);
}

TEST(ErrorPlot, MissingOrFailingGnuplotFails)
{
  std::printf("plotting with a program that is not on PATH, one that fails, and no script\n");
  std::string folder = testFolder();
  std::vector<ReferenceRow> rows = {row("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A-X", "cell_rise", 3.0)};
  std::vector<ArcClass> classes = {ArcClass::Data};
  PlotSettings missing = settingsIn(folder);
  missing.program = "otpole-no-such-gnuplot";
  EXPECT_NE(failureOf([&] { plotErrors(rows, classes, missing, std::cout); }).find("not on PATH"), std::string::npos);
  PlotSettings failing = settingsIn(folder);
  failing.program = "false";
  EXPECT_NE(failureOf([&] { plotErrors(rows, classes, failing, std::cout); }).find("exited with 1"), std::string::npos);
  PlotSettings noScript = settingsIn(folder);
  noScript.script = folder + "/missing.gp";
  failureOf([&] { plotErrors(rows, classes, noScript, std::cout); });
  PlotSettings badScript = settingsIn(folder);
  badScript.script = writeText(folder + "/bad.gp", "plot nosuchfunction(x)\n");
  std::string message = failureOf([&] { plotErrors(rows, classes, badScript, std::cout); });
  EXPECT_NE(message.find("nosuchfunction"), std::string::npos);
}
