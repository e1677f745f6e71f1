// ngspice runner tests

#include "common/Failure.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>

using namespace otpole;

namespace {

std::string runFolder(const std::string &name)
{
  std::string folder = std::string(OTPOLE_TEST_RUNS) + "/runner/" + name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

void writeText(const std::string &path, const std::string &text)
{
  std::ofstream file(path);
  file << text;
}

// A stand-in for ngspice that runs the given shell lines with $2 as the deck and $4 as the log.
std::string fakeProgram(const std::string &folder, const std::string &lines)
{
  std::string path = folder + "/fake-ngspice";
  writeText(path, "#!/bin/sh\n" + lines + "\n");
  std::filesystem::permissions(path, std::filesystem::perms::owner_all);
  return path;
}

void expectFailure(const std::string &folder, const std::string &program, const std::string &part)
{
  try {
    runSpice(folder, "probe.sp", program);
    FAIL() << "the run passed";
  } catch (const Failure &failure) {
    std::cout << failure.what() << std::endl;
    EXPECT_NE(std::string(failure.what()).find(part), std::string::npos) << failure.what();
  }
}

const std::string rcDeck = "* RC probe\n"
                           "vin in 0 pwl(0 0 1e-10 0 2e-10 1)\n"
                           "r1 in out 1k\n"
                           "c1 out 0 1p\n"
                           ".tran 1p 5n\n"
                           ".meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
                           ".end\n";

}  // namespace

TEST(SpiceRunner, RunsNgspiceOnOneThread)
{
  // run a small RC deck in real ngspice
  std::string folder = runFolder("rc");
  writeText(folder + "/probe.sp", rcDeck);
  std::cout << "running ngspice on " << folder << "/probe.sp" << std::endl;
  SpiceRun run = runSpice(folder, "probe.sp");
  EXPECT_EQ(run.log, folder + "/probe.log");

  // expect about ln 2 RC, 693 ps
  double delay = parseSpiceOutput(run.logText).value("delay");
  std::cout << "RC delay " << delay * 1e12 << " ps" << std::endl;
  EXPECT_GT(delay, 0.6e-9);
  EXPECT_LT(delay, 0.7e-9);
}

TEST(SpiceRunner, PassesOneThreadAndTheLogName)
{
  std::string folder = runFolder("environment");
  writeText(folder + "/probe.sp", rcDeck);
  std::string program = fakeProgram(folder, "echo \"threads = $OMP_NUM_THREADS deck $2\" > \"$4\"");
  SpiceRun run = runSpice(folder, "probe.sp", program);
  EXPECT_EQ(run.logText, "threads = 1 deck probe.sp\n");

  // expect the thread count that ngspice reads at start
  std::ifstream init(folder + "/.spiceinit");
  std::string line;
  std::getline(init, line);
  EXPECT_EQ(line, "set num_threads=1");
}

TEST(SpiceRunner, NonZeroExitFails)
{
  std::string folder = runFolder("exit");
  writeText(folder + "/probe.sp", rcDeck);
  expectFailure(folder, fakeProgram(folder, "echo 'delay = 1e-10' > \"$4\"\nexit 1"), "exited with 1");
}

TEST(SpiceRunner, MissingLogFails)
{
  std::string folder = runFolder("nolog");
  writeText(folder + "/probe.sp", rcDeck);
  expectFailure(folder, fakeProgram(folder, "exit 0"), "left no log");
}

TEST(SpiceRunner, ErrorLineFails)
{
  std::string folder = runFolder("errorline");
  writeText(folder + "/probe.sp", rcDeck);
  expectFailure(folder,
                fakeProgram(folder, "printf 'delay = 1e-10\\nError: unknown subckt: xcell a x inv\\n' > \"$4\""),
                "unknown subckt");
  expectFailure(folder, fakeProgram(folder, "printf 'doAnalyses: TRAN:  Timestep too small\\n' > \"$4\""),
                "Timestep too small");
}

TEST(SpiceRunner, MissingDeckOrProgramFails)
{
  std::string folder = runFolder("missing");
  EXPECT_THROW(runSpice(folder, "probe.sp"), Failure);
  writeText(folder + "/probe.sp", rcDeck);
  EXPECT_THROW(runSpice(folder, "probe.sp", "otpole-no-such-program"), Failure);
}

TEST(SpiceRunner, RealErrorsFailTheRun)
{
  // include a file that does not exist
  std::string folder = runFolder("include");
  writeText(folder + "/probe.sp", "* missing include\n.include no_such_file.spice\n" + rcDeck.substr(rcDeck.find('\n') + 1));
  expectFailure(folder, "ngspice", "no_such_file.spice");
}

TEST(SpiceRunner, ErrorLinesAreFound)
{
  std::string log = "Circuit: * probe\nWarning: singular matrix:  check node v1#branch\n"
                    "Error: measure  delay  trig(TARG) : out of interval\n"
                    "run simulation(s) aborted\n"
                    "    Simulation interrupted due to error!\n"
                    "delay = 1e-10\n";
  std::vector<std::string> lines = spiceErrorLines(log);
  ASSERT_EQ(lines.size(), 3u);
  EXPECT_EQ(lines[0], "Error: measure  delay  trig(TARG) : out of interval");
  EXPECT_TRUE(spiceErrorLines("Circuit: * probe\ndelay = 1e-10\n").empty());
}

TEST(SpiceRunner, JobsShareAFolderAndReportTheFirstFailure)
{
  std::printf("running four jobs in one folder on two workers\n");
  std::string folder = runFolder("jobs");
  for (int k = 0; k < 4; ++k)
    writeText(folder + "/job" + std::to_string(k) + ".sp", "* job\n.end\n");
  std::string program = fakeProgram(folder, "echo \"name = 1\" > \"$4\"");
  std::vector<SpiceJob> jobs;
  for (int k = 0; k < 4; ++k)
    jobs.push_back({folder, "job" + std::to_string(k) + ".sp"});
  std::vector<SpiceRun> runs = runSpiceJobs(jobs, 2, program);
  ASSERT_EQ(runs.size(), 4u);
  for (int k = 0; k < 4; ++k)
    EXPECT_NE(runs[k].log.find("job" + std::to_string(k) + ".log"), std::string::npos);

  // fail the third job only, and still run the fourth
  std::printf("failing one job of four\n");
  std::string failing = fakeProgram(folder, "if [ \"$2\" = job2.sp ]; then exit 3; fi\necho \"name = 1\" > \"$4\"");
  try {
    runSpiceJobs(jobs, 2, failing);
    ADD_FAILURE() << "a failed job passed";
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find("job2.sp"), std::string::npos) << failure.what();
  }
  EXPECT_THROW(runSpiceJobs(jobs, 0, program), Failure);
}

TEST(SpiceRunner, OnlyNamedMeasuresMayFail)
{
  std::string folder = runFolder("mayfail");
  writeText(folder + "/probe.sp", rcDeck);
  std::string program = fakeProgram(
      folder, "printf 'charge = 1e-15\\nError: measure  delay  trig(TARG) : out of interval\\n' > \"$4\"");

  // allow the named measure
  SpiceRun run = runSpice(folder, "probe.sp", program, {"delay"});
  std::cout << "allowed: " << run.logText;
  EXPECT_NE(run.logText.find("charge = 1e-15"), std::string::npos);

  // refuse it unnamed, under another name, and beside another error
  expectFailure(folder, program, "measure  delay");
  try {
    runSpice(folder, "probe.sp", program, {"slew_time"});
    FAIL() << "a measure outside the list was allowed";
  } catch (const Failure &failure) {
    std::cout << failure.what() << std::endl;
  }
  std::string twoErrors = fakeProgram(
      folder, "printf 'Error: measure  delay  trig(TARG) : out of interval\\nError: unknown subckt\\n' > \"$4\"");
  try {
    runSpice(folder, "probe.sp", twoErrors, {"delay"});
    FAIL() << "another error passed beside an allowed measure";
  } catch (const Failure &failure) {
    std::cout << failure.what() << std::endl;
    EXPECT_NE(std::string(failure.what()).find("unknown subckt"), std::string::npos);
  }
}
