// ngspice decks and processes for the device tables

#include "tables/Ngspice.hh"

#include "common/Failure.hh"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fcntl.h>
#include <fstream>
#include <iterator>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace otpole {

namespace {

std::string number(double value)
{
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

}  // namespace

std::string defaultTableDeckFolder()
{
  return OTPOLE_TABLE_DECKS;
}

std::string readTextFile(const std::string &path)
{
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw Failure("cannot read " + path);
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

void writeTextFile(const std::string &path, const std::string &text)
{
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out)
    throw Failure("cannot write " + path);
}

void makeFolder(const std::string &path)
{
  // create each missing level
  for (std::size_t slash = path.find('/', 1); ; slash = path.find('/', slash + 1)) {
    std::string level = slash == std::string::npos ? path : path.substr(0, slash);
    if (!level.empty() && mkdir(level.c_str(), 0755) != 0 && errno != EEXIST)
      throw Failure("cannot create folder " + level + ": " + std::strerror(errno));
    if (slash == std::string::npos)
      break;
  }
}

std::string modelInstance(const std::string &instance, const std::string &model)
{
  return "@m." + instance + ".m" + model;
}

std::string ammeter(const MeteredDevice &device, char terminal)
{
  return std::string("v") + terminal + "_" + device.instance;
}

std::string deviceLines(const MeteredDevice &device)
{
  std::string lines;
  auto terminal = [&](char name, const std::string &node, bool metered) {
    if (!metered)
      return node;
    std::string inner = node + "_" + device.instance + "_" + name;
    lines += ammeter(device, name) + " " + node + " " + inner + " 0\n";
    return inner;
  };
  std::string drain = terminal('d', device.drain, device.meterDrain);
  std::string gate = terminal('g', device.gate, device.meterGate);
  std::string source = terminal('s', device.source, device.meterSource);
  std::string bulk = terminal('b', device.bulk, device.meterBulk);
  const Geometry &g = device.geometry;
  lines += device.instance + " " + drain + " " + gate + " " + source + " " + bulk + " " + g.model + " w=" + number(g.width)
      + " l=" + number(g.length) + " nf=" + std::to_string(g.fingers) + " ad=" + number(device.drainArea)
      + " as=" + number(device.sourceArea) + " pd=" + number(device.drainPerimeter)
      + " ps=" + number(device.sourcePerimeter) + "\n";
  return lines;
}

double processCpuSeconds()
{
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

std::vector<NgspiceResult> runNgspice(const std::vector<NgspiceJob> &jobs, int parallel)
{
  if (parallel < 1)
    throw Failure("ngspice needs at least one worker");
  std::vector<NgspiceResult> results(jobs.size());
  std::map<pid_t, std::size_t> running;

  // hold every run to one thread
  // ngspice sets its own OpenMP thread count for BSIM4 (two unless told), which overrides
  // OMP_NUM_THREADS, so each run folder gets a .spiceinit that sets num_threads to 1.
  for (const auto &job : jobs)
    writeTextFile(job.folder + "/.spiceinit", "* One thread per ngspice run\nset num_threads=1\n");
  std::size_t next = 0;
  std::string failure;

  while (next < jobs.size() || !running.empty()) {
    // start jobs while there is room
    while (next < jobs.size() && int(running.size()) < parallel && failure.empty()) {
      const NgspiceJob &job = jobs[next];
      pid_t child = fork();
      if (child < 0)
        throw Failure("cannot start ngspice: " + std::string(std::strerror(errno)));
      if (child == 0) {
        // run one single-threaded ngspice in the job folder
        if (chdir(job.folder.c_str()) != 0)
          _exit(126);
        int log = open(job.log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0)
          _exit(126);
        dup2(log, 1);
        dup2(log, 2);
        setenv("OMP_NUM_THREADS", "1", 1);
        execlp("ngspice", "ngspice", "-b", job.deck.c_str(), static_cast<char *>(nullptr));
        _exit(127);
      }
      std::printf("ngspice started on %s/%s\n", job.folder.c_str(), job.deck.c_str());
      std::fflush(stdout);
      running[child] = next++;
    }
    if (running.empty())
      break;

    // wait for any job and record its CPU time
    int status = 0;
    rusage usage{};
    pid_t done = wait4(-1, &status, 0, &usage);
    if (done < 0)
      throw Failure("lost track of the ngspice processes: " + std::string(std::strerror(errno)));
    auto found = running.find(done);
    if (found == running.end())
      continue;
    std::size_t index = found->second;
    running.erase(found);
    results[index].cpuSeconds = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec
        + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    const NgspiceJob &job = jobs[index];
    bool clean = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    std::printf("ngspice finished %s/%s in %.1f s of CPU%s\n", job.folder.c_str(), job.deck.c_str(),
                results[index].cpuSeconds, clean ? "" : ", with an error");
    std::fflush(stdout);
    if (!clean && failure.empty())
      failure = "ngspice failed on " + job.folder + "/" + job.deck + "; see " + job.folder + "/" + job.log;
  }
  if (!failure.empty())
    throw Failure(failure);
  return results;
}

}  // namespace otpole
