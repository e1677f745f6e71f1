// Kit report tests

#include "CaseFiles.hh"
#include "report/Command.hh"
#include "report/KitReport.hh"
#include "common/Sha256.hh"

using namespace otpole;
using namespace otpole::testing;

namespace {

const std::string inputiso1p = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

// A signoff folder with the given report.json and reference table of tt_025C_1v80
struct Case
{
  std::string folder;
  SignoffReport signoff;
  CornerJob job;
};

Case makeCase(const std::string &reportText, const std::string &referenceText,
              const std::string &corner = "tt_025C_1v80")
{
  Case made;
  made.folder = testFolder();
  writeText(made.folder + "/signoff/report.json", reportText);
  if (!referenceText.empty())
    writeText(made.folder + "/signoff/models/reference.tt_025C_1v80.csv", referenceText);
  made.signoff = readSignoffReport(made.folder + "/signoff/report.json");
  made.job.configuration = "otpole";
  made.job.corner = loadCorner(sourcePath("corners/" + corner + ".toml"));
  made.job.libraries = {casePath("otpole_tt_025C_1v80.lib")};
  made.job.signoffFolder = made.folder + "/signoff";
  return made;
}

CornerReport judge(Case &made)
{
  made.job.signoff = &made.signoff;
  CornerReport report = judgeCorner(made.job, std::cout);
  for (const auto &failure : report.failures)
    std::printf("  failure: %s\n", failure.c_str());
  return report;
}

bool mentions(const std::vector<std::string> &lines, const std::string &text)
{
  for (const auto &line : lines)
    if (line.find(text) != std::string::npos)
      return true;
  return false;
}

// The pooled median of the recorded case, as the report computes it
double casePooled()
{
  return kitMedians(readReferenceTable(casePath("reference.tt_025C_1v80.csv")).rows).pooledPct;
}

}  // namespace

TEST(KitReport, RecordedCasePasses)
{
  std::printf("judging the recorded case at tt_025C_1v80\n");
  Case made = makeCase(readText(casePath("report.json")), readText(casePath("reference.tt_025C_1v80.csv")));
  CornerReport report = judge(made);
  EXPECT_TRUE(report.passes());
  ASSERT_TRUE(report.judged());
  EXPECT_EQ(report.libraryCells, std::vector<std::string>{inputiso1p});
  ASSERT_EQ(report.medians->cells.size(), 1u);
  EXPECT_TRUE(report.medians->cells[0].kept);
  EXPECT_TRUE(report.pooled->agrees());
  EXPECT_TRUE(report.noReferenceCells.empty());
  EXPECT_EQ(report.absentCells.size(), 2u);
  std::ostringstream text;
  writeCornerText(report, text);
  std::printf("%s", text.str().c_str());
  EXPECT_NE(text.str().find("verdict             pass"), std::string::npos);
}

TEST(KitReport, PooledMedianJustPastTheToleranceFails)
{
  double pooled = casePooled();
  for (double offset : {0.0101, -0.0101}) {
    std::printf("judging with signoff's figure %+.4f points from the pooled median\n", offset);
    Case made = makeCase(caseReport(pooled + offset, 24), readText(casePath("reference.tt_025C_1v80.csv")));
    CornerReport report = judge(made);
    EXPECT_FALSE(report.passes());
    EXPECT_TRUE(mentions(report.failures, "is not signoff's"));
  }
  std::printf("judging with signoff's figure 0.0099 points from the pooled median\n");
  Case near = makeCase(caseReport(pooled + 0.0099, 24), readText(casePath("reference.tt_025C_1v80.csv")));
  EXPECT_TRUE(judge(near).passes());
}

TEST(KitReport, CountThatDiffersFromSignoffsFails)
{
  std::printf("judging with signoff's text counting 25 entries against the table's 24\n");
  Case made = makeCase(caseReport(8.922450506095533, 25), readText(casePath("reference.tt_025C_1v80.csv")));
  CornerReport report = judge(made);
  EXPECT_FALSE(report.passes());
  EXPECT_TRUE(mentions(report.failures, "signoff counted 25 entries"));
}

TEST(KitReport, CellOverTheBoundInTheLibraryFails)
{
  std::printf("judging a library cell at 10.01%% and then at 9.99%%\n");
  for (double middle : {10.01, 9.99}) {
    std::vector<ReferenceRow> rows = {row(inputiso1p, "A-X", "cell_rise", 5.0),
                                      row(inputiso1p, "SLEEP-X", "cell_fall", middle),
                                      row(inputiso1p, "A-X", "rise_transition", 20.0)};
    Case made = makeCase(caseReport(middle, 3), referenceText(rows));
    CornerReport report = judge(made);
    ASSERT_TRUE(report.judged());
    EXPECT_NEAR(report.medians->cells[0].medianPct, middle, 1e-9);
    if (middle > kitMedianBoundPct) {
      EXPECT_FALSE(report.passes());
      EXPECT_TRUE(mentions(report.failures, "leave it out and list it in signoff/pending as otpole:liberty:"
                                                + inputiso1p + "/tt_025C_1v80/present with its median 10.01%"));
    } else {
      EXPECT_TRUE(report.passes());
    }
    std::ostringstream text;
    writeCornerText(report, text);
    EXPECT_NE(text.str().find(middle > kitMedianBoundPct ? "left out" : "kept"), std::string::npos);
  }
}

TEST(KitReport, RowsOfACellNotInTheLibraryFail)
{
  std::printf("judging a table with rows of a cell that the library does not hold\n");
  std::vector<ReferenceRow> rows = {row(inputiso1p, "A-X", "cell_rise", 5.0),
                                    row("sky130_fd_sc_hd__lpflow_isobufsrc_8", "A-X", "cell_rise", 5.0)};
  Case made = makeCase(caseReport(5.0, 2), referenceText(rows));
  CornerReport report = judge(made);
  EXPECT_FALSE(report.passes());
  EXPECT_TRUE(mentions(report.failures, "which no library of the corner holds"));
}

TEST(KitReport, LibraryCellWithoutRowsIsListed)
{
  std::printf("judging a library of two cells where the table has rows of one\n");
  Case made = makeCase(readText(casePath("report.json")), readText(casePath("reference.tt_025C_1v80.csv")));
  std::string library = replaced(readText(casePath("otpole_tt_025C_1v80.lib")), "\n}\n",
                                 "\n  cell (\"sky130_fd_sc_hd__lpflow_inputiso0n_1\") {\n    area : 6.256;\n  }\n}\n");
  made.job.libraries = {writeText(made.folder + "/two_cells.lib", library)};
  CornerReport report = judge(made);
  EXPECT_TRUE(report.passes());
  EXPECT_EQ(report.noReferenceCells, std::vector<std::string>{"sky130_fd_sc_hd__lpflow_inputiso0n_1"});
}

TEST(KitReport, LibraryThatChangedAfterSignoffFails)
{
  std::printf("judging a library whose digest differs from the one signoff recorded, then one that matches\n");
  std::string library = casePath("otpole_tt_025C_1v80.lib");
  std::string wrong = replaced(readText(casePath("report.json")), "\"inputs\": {}",
                               "\"inputs\": {\"" + library + "\": \"" + std::string(64, '0') + "\"}");
  Case stale = makeCase(wrong, readText(casePath("reference.tt_025C_1v80.csv")));
  CornerReport report = judge(stale);
  EXPECT_FALSE(report.passes());
  EXPECT_TRUE(mentions(report.failures, "changed after signoff's run"));

  std::string right = replaced(readText(casePath("report.json")), "\"inputs\": {}",
                               "\"inputs\": {\"" + library + "\": \"" + fileSha256(library) + "\"}");
  Case fresh = makeCase(right, readText(casePath("reference.tt_025C_1v80.csv")));
  CornerReport freshReport = judge(fresh);
  EXPECT_TRUE(freshReport.passes());
  EXPECT_FALSE(mentions(freshReport.notes, "gives no digest"));
}

TEST(KitReport, MissingOrGarbledInputsFail)
{
  std::printf("judging with no reference table, a garbled one, no figure and no library file\n");
  Case noTable = makeCase(readText(casePath("report.json")), "");
  noTable.job.signoff = &noTable.signoff;
  failureOf([&] { judgeCorner(noTable.job, std::cout); });

  Case garbled = makeCase(readText(casePath("report.json")),
                          replaced(readText(casePath("reference.tt_025C_1v80.csv")), "257.154", "257,154"));
  garbled.job.signoff = &garbled.signoff;
  failureOf([&] { judgeCorner(garbled.job, std::cout); });

  std::string figure = "\"kit_median_error_tt_025C_1v80_extracted_pct\": 8.922450506095533";
  Case noFigure = makeCase(replaced(readText(casePath("report.json")), figure, "\"other\": 1"),
                           readText(casePath("reference.tt_025C_1v80.csv")));
  noFigure.job.signoff = &noFigure.signoff;
  failureOf([&] { judgeCorner(noFigure.job, std::cout); });

  Case noLibrary = makeCase(readText(casePath("report.json")), readText(casePath("reference.tt_025C_1v80.csv")));
  noLibrary.job.libraries = {noLibrary.folder + "/missing.lib"};
  noLibrary.job.signoff = &noLibrary.signoff;
  failureOf([&] { judgeCorner(noLibrary.job, std::cout); });
}

TEST(KitReport, CornerWithoutKitTablesIsListed)
{
  std::printf("judging tt_025C_1v80_in1v20, whose corner file says kit_reference = false\n");
  Case made = makeCase(readText(casePath("report.json")), "", "tt_025C_1v80_in1v20");
  CornerReport report = judge(made);
  EXPECT_FALSE(report.kitReference);
  EXPECT_FALSE(report.judged());
  EXPECT_TRUE(report.passes());
  EXPECT_EQ(report.noReferenceCells, std::vector<std::string>{inputiso1p});
  std::ostringstream summary;
  writeSummary({report}, "otpole_shift", "a named run", summary);
  std::printf("%s", summary.str().c_str());
  EXPECT_NE(summary.str().find("* corner tt_025C_1v80_in1v20, where the kit ships no tables"), std::string::npos);
}

TEST(KitReport, CornerWithoutLibraryIsListed)
{
  std::printf("judging ss_100C_1v60, which the configuration gives no library\n");
  Case made = makeCase(readText(casePath("report.json")), "", "ss_100C_1v60");
  made.job.libraries.clear();
  CornerReport report = judge(made);
  EXPECT_TRUE(report.passes());
  EXPECT_FALSE(report.judged());
  ASSERT_TRUE(report.cornerAbsence.has_value());
  EXPECT_EQ(report.cornerAbsence->pending, "corner not characterised yet; its device tables are not swept");
}

TEST(KitReport, SummaryNeedsARunName)
{
  std::printf("writing the summary with an empty run, a blank run, a two-line run and a named run\n");
  Case made = makeCase(readText(casePath("report.json")), readText(casePath("reference.tt_025C_1v80.csv")));
  CornerReport report = judge(made);
  std::ostringstream out;
  failureOf([&] { writeSummary({report}, "otpole", "", out); });
  failureOf([&] { writeSummary({report}, "otpole", "  \t", out); });
  failureOf([&] { writeSummary({report}, "otpole", "one\ntwo", out); });
  EXPECT_TRUE(out.str().empty());
  writeSummary({report}, "otpole", "the recorded case", out);
  std::printf("%s", out.str().c_str());
  std::string text = out.str();
  EXPECT_NE(text.find("generated by ``otpole report``"), std::string::npos);
  EXPECT_NE(text.find("The run that made it is the recorded case."), std::string::npos);
  EXPECT_NE(text.find("   * - " + inputiso1p + "\n     - 24\n     - 8.92%\n     - kept"), std::string::npos);
  EXPECT_NE(text.find("signoff's figure is 8.9225%"), std::string::npos);
}

TEST(KitReport, CommandRefusesASummaryWithoutARun)
{
  std::printf("running otpole report with --summary and no --run, and with a blank --run\n");
  std::string folder = testFolder();
  std::string summary = folder + "/kit_report.rst";
  std::string config = sourcePath("signoff/otpole.toml");
  std::vector<std::string> words = {"report", "--config", config, "--out", folder, "--summary", summary};
  auto run = [](std::vector<std::string> arguments) {
    std::vector<char *> argv;
    for (auto &argument : arguments)
      argv.push_back(argument.data());
    return reportMain(int(argv.size()), argv.data());
  };
  EXPECT_NE(run(words), 0);
  words.insert(words.end(), {"--run", " "});
  EXPECT_NE(run(words), 0);
  EXPECT_FALSE(std::filesystem::exists(summary));
}
