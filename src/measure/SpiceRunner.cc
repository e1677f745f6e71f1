// ngspice runner

#include "measure/SpiceRunner.hh"

#include "common/Failure.hh"
#include "common/Program.hh"
#include "common/Text.hh"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <sstream>
#include <thread>

#include <unistd.h>

extern char **environ;

namespace otpole {

namespace {

std::string readFile(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// Find the program on PATH, since the child may only call exec after fork.
std::string findProgram(const std::string &program)
{
  std::optional<std::string> path = programPath(program);
  if (!path)
    throw Failure("ngspice run: " + program + " is not on PATH or cannot be run");
  return *path;
}

std::string joined(const std::vector<std::string> &lines)
{
  std::string text;
  for (std::size_t i = 0; i < lines.size() && i < 3; ++i)
    text += (i ? " | " : "") + lines[i];
  return text;
}

}  // namespace

std::vector<std::string> spiceErrorLines(const std::string &text)
{
  std::vector<std::string> lines;
  std::istringstream reader(text);
  for (std::string line; std::getline(reader, line);) {
    std::string lower = lowerCase(line);
    std::size_t first = lower.find_first_not_of(" \t");
    bool error = first != std::string::npos && lower.compare(first, 5, "error") == 0;
    if (error || lower.find("simulation interrupted") != std::string::npos
        || lower.find("simulation(s) aborted") != std::string::npos
        || lower.find("timestep too small") != std::string::npos)
      lines.push_back(line.substr(first == std::string::npos ? 0 : first));
  }
  return lines;
}

std::string spiceVersion(const std::string &program)
{
  static std::mutex mutex;
  static std::map<std::string, std::string> versions;
  std::lock_guard<std::mutex> lock(mutex);
  auto found = versions.find(program);
  if (found != versions.end())
    return found->second;

  // run ngspice -v into a file of this process
  namespace fs = std::filesystem;
  std::string output = (fs::temp_directory_path() / ("otpole_ngspice_version." + std::to_string(::getpid()))).string();
  ProgramCall call;
  call.executable = findProgram(program);
  call.arguments = {program, "-v"};
  call.output = output;
  ProgramRun run = runProgram(call, "ngspice version");
  std::ifstream in(output);
  std::string text, line;
  while (std::getline(in, line))
    if (line.find("ngspice-") != std::string::npos || lowerCase(line).find("compiled") != std::string::npos
        || lowerCase(line).find("creation date") != std::string::npos)
      text += trimmed(line) + "\n";
  std::error_code ignored;
  fs::remove(output, ignored);

  // keep only an answer that names the version
  if (!run.succeeded() || text.find("ngspice-") == std::string::npos)
    throw Failure(program + " -v gave no version (" + run.how() + ")");
  versions[program] = text;
  return text;
}

SpiceRun runSpice(const std::string &runFolder, const std::string &deckName, const std::string &program,
                  const std::set<std::string> &mayFail)
{
  namespace fs = std::filesystem;

  // check the deck and name the log
  fs::path folder = fs::absolute(runFolder);
  fs::path deck = folder / deckName;
  if (!fs::is_regular_file(deck))
    throw Failure("ngspice run: no deck " + deck.string());
  fs::path log = folder / fs::path(deckName).replace_extension(".log");
  fs::path output = folder / fs::path(deckName).replace_extension(".out");
  std::error_code ignored;
  fs::remove(log, ignored);

  // hold ngspice to one thread
  // ngspice built with OpenMP sets its own thread count (2 unless num_threads is set) and ignores
  // OMP_NUM_THREADS, and "-D num_threads=1" did not stop its second thread, so the run folder gets
  // a .spiceinit that sets the variable.
  // Write it under a name of this run and rename it, since runs of a batch may share a folder and an
  // ngspice starting beside a half-written file would run with two threads.
  std::string spiceInit = (folder / ".spiceinit").string();
  std::ostringstream unique;
  unique << spiceInit << "." << ::getpid() << "." << std::this_thread::get_id();
  {
    std::ofstream init(unique.str());
    init << "set num_threads=1\n";
    if (!init)
      throw Failure("ngspice run: cannot write " + unique.str());
  }
  if (std::rename(unique.str().c_str(), spiceInit.c_str()) != 0)
    throw Failure("ngspice run: cannot write " + spiceInit);

  // pass ngspice one thread through its environment too
  ProgramCall call;
  call.executable = findProgram(program);
  std::string deckText = deck.filename().string(), outputText = output.string();
  call.arguments = {program, "-b", deckText, "-o", log.filename().string()};
  call.output = outputText;
  call.folder = folder.string();
  for (char **entry = environ; *entry; ++entry)
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0)
      call.environment.emplace_back(*entry);
  call.environment.emplace_back("OMP_NUM_THREADS=1");

  // run the program in the run folder
  ProgramRun process = runProgram(call, "ngspice run");

  // fail on the exit status, a missing log or an error line
  std::string outputLines = readFile(outputText);
  if (!process.succeeded()) {
    std::vector<std::string> errors = spiceErrorLines(fs::exists(log) ? readFile(log.string()) : outputLines);
    throw Failure("ngspice run: " + deckText + " " + process.how() + (errors.empty() ? "" : ": " + joined(errors)));
  }
  if (!fs::is_regular_file(log))
    throw Failure("ngspice run: " + deckText + " left no log " + log.string());
  SpiceRun run{log.string(), readFile(log.string()), process.cpuSeconds};
  std::vector<std::string> errors = spiceErrorLines(run.logText);
  std::vector<std::string> outputErrors = spiceErrorLines(outputLines);
  errors.insert(errors.end(), outputErrors.begin(), outputErrors.end());

  // allow the failure of a measure that the caller reads as an answer
  std::vector<std::string> kept;
  for (const auto &line : errors) {
    std::istringstream words(lowerCase(line));
    std::string first, second, name;
    words >> first >> second >> name;
    if (!(first == "error:" && second == "measure" && mayFail.count(name)))
      kept.push_back(line);
  }
  errors = kept;
  if (!errors.empty())
    throw Failure("ngspice run: " + deckText + " reported " + joined(errors));
  return run;
}

std::vector<SpiceRun> runSpiceJobs(const std::vector<SpiceJob> &jobs, int parallel, const std::string &program,
                                   std::vector<std::string> *failuresOut)
{
  if (parallel < 1)
    throw Failure("ngspice run: at least one worker is needed");
  std::vector<SpiceRun> runs(jobs.size());
  std::vector<std::string> failures(jobs.size());
  std::mutex printing;

  // take jobs in order on each worker thread
  std::atomic<std::size_t> next{0};
  auto work = [&]() {
    for (std::size_t k = next++; k < jobs.size(); k = next++) {
      const SpiceJob &job = jobs[k];
      {
        std::lock_guard<std::mutex> lock(printing);
        std::printf("ngspice started on %s/%s\n", job.folder.c_str(), job.deck.c_str());
        std::fflush(stdout);
      }
      try {
        runs[k] = runSpice(job.folder, job.deck, program, job.mayFail);
      } catch (const std::exception &failure) {
        failures[k] = failure.what();
      }
      std::lock_guard<std::mutex> lock(printing);
      std::printf("ngspice finished %s/%s in %.1f s of CPU%s\n", job.folder.c_str(), job.deck.c_str(),
                  runs[k].cpuSeconds, failures[k].empty() ? "" : ", with an error");
      std::fflush(stdout);
    }
  };
  std::vector<std::thread> threads;
  for (int w = 0; w < std::min<int>(parallel, int(jobs.size())); ++w)
    threads.emplace_back(work);
  for (auto &thread : threads)
    thread.join();

  // hand the failures over, or report the first in job order
  if (failuresOut) {
    *failuresOut = failures;
    return runs;
  }
  for (const auto &failure : failures)
    if (!failure.empty())
      throw Failure(failure);
  return runs;
}

}  // namespace otpole
