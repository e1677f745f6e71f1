// ngspice runner

#pragma once

#include <set>
#include <string>
#include <vector>

namespace otpole {

struct SpiceRun
{
  std::string log;       // path of the log that ngspice wrote
  std::string logText;
  double cpuSeconds = 0.0;  // user and system time of the ngspice process
};

// One deck in its run folder, for a batch of runs.
struct SpiceJob
{
  std::string folder;
  std::string deck;
  std::set<std::string> mayFail;  // measures whose failure is an answer, not an error
};

// Run "ngspice -b DECK -o LOG" in the run folder on one thread: OMP_NUM_THREADS=1, and a
// .spiceinit in the run folder that sets num_threads=1. LOG is the deck's name with ".log" in place
// of its extension, and the program's own output goes to ".out" beside it. Throws Failure on a
// missing deck, a program that cannot start, a non-zero exit, a missing log, and an error line in
// the log or the program's output. An error line that says a measure named in mayFail failed is
// allowed, since the caller reads that failure as an answer. No time limit is set. program names
// another executable in its place for tests.
SpiceRun runSpice(const std::string &runFolder, const std::string &deckName, const std::string &program = "ngspice",
                  const std::set<std::string> &mayFail = {});

// Run the jobs as separate ngspice processes, at most `parallel` at a time, and print each start and
// finish. Every job runs even when one fails; then the first failure, in job order, is thrown, unless
// failures is given, which then receives each job's failure text, empty for a job that passed.
std::vector<SpiceRun> runSpiceJobs(const std::vector<SpiceJob> &jobs, int parallel,
                                   const std::string &program = "ngspice",
                                   std::vector<std::string> *failures = nullptr);

// The line in which `ngspice -v` gives its version and build, such as "** ngspice-45 : Circuit level
// simulation program" followed by its build lines, run once a process. Throws Failure when ngspice
// cannot be run or prints no version.
std::string spiceVersion(const std::string &program = "ngspice");

// The lines of an ngspice log or output that report an error: a line that begins with "error",
// and lines that say a simulation was interrupted or aborted or that its timestep became too small.
std::vector<std::string> spiceErrorLines(const std::string &text);

}  // namespace otpole
