// signoff file tests

#include "CaseFiles.hh"
#include "report/SignoffFiles.hh"

using namespace otpole;
using namespace otpole::testing;

TEST(SignoffFiles, ReadsTheProjectsConfiguration)
{
  std::printf("reading signoff/otpole.toml and the limits file it includes\n");
  SignoffConfiguration configuration =
      readSignoffConfiguration(sourcePath("signoff/otpole.toml"), std::string(OTPOLE_SOURCE_DIR));
  EXPECT_EQ(configuration.name, "otpole");
  ASSERT_EQ(configuration.corners.size(), 3u);
  EXPECT_EQ(configuration.corners[0].name, "tt_025C_1v80");
  EXPECT_EQ(configuration.corners[1].name, "ss_100C_1v60");
  EXPECT_EQ(configuration.corners[2].name, "ff_n40C_1v95");
  ASSERT_EQ(configuration.corners[0].libraries.size(), 1u);
  EXPECT_EQ(configuration.corners[0].libraries[0], "build/lib/tt_025C_1v80/otpole_tt_025C_1v80.lib");
  EXPECT_TRUE(configuration.corners[1].libraries.empty());
}

TEST(SignoffFiles, ConfigurationNameAndLoops)
{
  std::printf("reading a name key, a name with a variable, an include loop and a missing file\n");
  std::string folder = testFolder();
  writeText(folder + "/named.toml", "name = \"other\"\n[[corner]]\nname = \"tt_025C_1v80\"\n");
  EXPECT_EQ(readSignoffConfiguration(folder + "/named.toml", folder).name, "other");
  writeText(folder + "/variable.toml", "name = \"x-$variant\"\n[[corner]]\nname = \"tt_025C_1v80\"\n");
  failureOf([&] { readSignoffConfiguration(folder + "/variable.toml", folder); });
  writeText(folder + "/loop.toml", "include = \"loop.toml\"\n");
  failureOf([&] { readSignoffConfiguration(folder + "/loop.toml", folder); });
  writeText(folder + "/none.toml", "kind = \"models\"\n");
  failureOf([&] { readSignoffConfiguration(folder + "/none.toml", folder); });
  failureOf([&] { readSignoffConfiguration(folder + "/missing.toml", folder); });
}

TEST(SignoffFiles, ReadsTheReferenceItemAndFigure)
{
  std::printf("reading the reference item, figure and absences of the recorded case\n");
  SignoffReport report = readSignoffReport(casePath("report.json"));
  EXPECT_EQ(report.name, "otpole");
  EXPECT_EQ(report.version, "1.6c");
  SignoffReference reference = signoffReference(report, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(reference.figurePct, 8.922450506095533);
  ASSERT_TRUE(reference.entries.has_value());
  EXPECT_EQ(*reference.entries, 24u);
  EXPECT_EQ(reference.furthestCell, "sky130_fd_sc_hd__lpflow_inputiso1p_1");
  EXPECT_DOUBLE_EQ(*reference.furthestPct, 8.92);
  EXPECT_EQ(reference.status, "pass");

  auto cells = absentCells(report, "tt_025C_1v80");
  ASSERT_TRUE(cells.has_value());
  ASSERT_EQ(cells->size(), 2u);
  EXPECT_EQ((*cells)[0].name, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1");
  EXPECT_NE((*cells)[0].pending.find("not characterised yet"), std::string::npos);
  EXPECT_TRUE(absentCells(report, "ss_100C_1v60")->empty());
  auto corner = absentCorner(report, "ss_100C_1v60");
  ASSERT_TRUE(corner.has_value());
  EXPECT_EQ(corner->pending, "corner not characterised yet; its device tables are not swept");
  EXPECT_FALSE(absentCorner(report, "tt_025C_1v80").has_value());
}

TEST(SignoffFiles, ReportWithoutReferenceOrFigureFails)
{
  std::printf("reading reports with no reference check, no item of the corner, no figure and a null figure\n");
  std::string folder = testFolder();
  std::string text = readText(casePath("report.json"));
  auto reportFrom = [&](const std::string &name, const std::string &changed) {
    return readSignoffReport(writeText(folder + "/" + name, changed));
  };
  SignoffReport noCheck = reportFrom("no_check.json", replaced(text, "\"reference\": {", "\"referenced\": {"));
  failureOf([&] { signoffReference(noCheck, "tt_025C_1v80"); });
  SignoffReport noItem =
      reportFrom("no_item.json", replaced(text, "\"tt_025C_1v80/extracted\"", "\"tt_025C_1v80/plain\""));
  failureOf([&] { signoffReference(noItem, "tt_025C_1v80"); });
  std::string figure = "\"kit_median_error_tt_025C_1v80_extracted_pct\"";
  std::string plain = "\"kit_median_error_tt_025C_1v80_plain_pct\"";
  SignoffReport noFigure =
      reportFrom("no_figure.json", replaced(text, "\"figures\": {\n    " + figure, "\"figures\": {\n    " + plain));
  failureOf([&] { signoffReference(noFigure, "tt_025C_1v80"); });
  SignoffReport nullFigure =
      reportFrom("null_figure.json", replaced(text, figure + ": 8.922450506095533", figure + ": null"));
  failureOf([&] { signoffReference(nullFigure, "tt_025C_1v80"); });
  failureOf([&] { signoffReference(readSignoffReport(casePath("report.json")), "ss_100C_1v60"); });
  failureOf([&] { reportFrom("no_name.json", replaced(text, "\"name\": \"otpole\",", "")); });
  failureOf([&] { reportFrom("garbled.json", text.substr(0, text.size() / 2)); });
  failureOf([&] { readSignoffReport(folder + "/missing.json"); });
}
