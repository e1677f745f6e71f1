// Device tables against ngspice on one coarse geometry (filter with *Ngspice*)

#include "common/Failure.hh"
#include "tables/AccuracyStudy.hh"
#include "tables/Ngspice.hh"
#include "tables/TableBuilder.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>

using namespace otpole;

TEST(TablesNgspice, CoarseGridIsCaughtByTheStudy)
{
  const char *root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set, so the ngspice test cannot run";

  // sweep one NMOS at a 0.1 V step
  std::printf("sweeping sky130_fd_pr__nfet_01v8 W 0.42 L 0.15 at a 0.1 V step in ngspice\n");
  TableBuildRequest request;
  request.identity = TableIdentity{"tt", 25.0};
  request.geometries = {Geometry{"sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1}};
  request.library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
  request.folder = testing::TempDir() + "otpole_tables_ngspice";
  request.workers = 2;
  request.step = 0.1;
  makeFolder(request.folder);
  TableBuildReport built = buildTables(request);
  EXPECT_EQ(built.pointsPerAxis, 34);
  EXPECT_EQ(built.files.size(), 2u);

  // study it: the charge steps must pass, and the drain current at this step must miss
  // A 0.1 V step gave a worst drain-current error of 1.47 times the bound here, so the study must throw.
  std::printf("studying the coarse table against 200 ngspice operating points\n");
  StudyRequest study;
  study.identity = request.identity;
  study.geometries = request.geometries;
  study.library = request.library;
  study.folder = request.folder;
  study.workers = 2;
  EXPECT_THROW(runAccuracyStudy(study), Failure);
  std::string report = readTextFile(request.folder + "/accuracy.txt");
  auto line = [&](const std::string &quantity) {
    std::size_t at = report.find(" " + quantity + " ");
    return at == std::string::npos ? std::string() : report.substr(at, report.find('\n', at) - at);
  };
  EXPECT_NE(line("drain_current").find("MISSES"), std::string::npos);
  for (const char *step : {"step_gate_charge", "step_drain_charge", "step_source_charge", "step_bulk_charge"}) {
    ASSERT_FALSE(line(step).empty()) << step;
    EXPECT_EQ(line(step).find("MISSES"), std::string::npos) << step;
  }
}

TEST(TablesNgspice, JunctionSplitHoldsAtSlowHotCorner)
{
  const char *root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set, so the ngspice test cannot run";

  // sweep one PMOS at ss and 100 C, where the probes' forward currents reach tens of microamperes
  // Before the probes were swept without diffusion and body resistance, this build stopped on the
  // junction current's split at 0.65 V forward.
  std::printf("sweeping sky130_fd_pr__pfet_01v8_hvt W 1.0 L 0.15 at ss and 100 C at a 0.1 V step in ngspice\n");
  TableBuildRequest request;
  request.identity = TableIdentity{"ss", 100.0};
  request.geometries = {Geometry{"sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1}};
  request.library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
  request.folder = testing::TempDir() + "otpole_tables_ngspice_ss";
  request.workers = 2;
  request.step = 0.1;
  makeFolder(request.folder);
  TableBuildReport built = buildTables(request);
  EXPECT_EQ(built.files.size(), 2u);
}
