// Programs on PATH

#include "common/Program.hh"

#include "common/Failure.hh"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <sstream>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

extern char **environ;

namespace otpole {

namespace {

std::vector<char *> pointers(std::vector<std::string> &words)
{
  std::vector<char *> list;
  for (std::string &word : words)
    list.push_back(word.data());
  list.push_back(nullptr);
  return list;
}

}  // namespace

std::optional<std::string> programPath(const std::string &program)
{
  // take a path as it is
  if (program.find('/') != std::string::npos) {
    if (::access(program.c_str(), X_OK) != 0)
      return std::nullopt;
    return program;
  }

  // search every folder of PATH, an empty one meaning this folder
  const char *path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  for (std::string folder; std::getline(folders, folder, ':');) {
    std::string candidate = (folder.empty() ? std::string(".") : folder) + "/" + program;
    if (::access(candidate.c_str(), X_OK) == 0)
      return candidate;
  }
  return std::nullopt;
}

std::string ProgramRun::how() const
{
  return exited ? "exited with " + std::to_string(code) : "ended by signal " + std::to_string(code);
}

ProgramRun runProgram(const ProgramCall &call, const std::string &what)
{
  // build every list before forking, since the child may only call exec
  std::vector<std::string> arguments = call.arguments, environment = call.environment;
  std::vector<char *> argv = pointers(arguments);
  std::vector<char *> envp = pointers(environment);
  char **childEnvironment = environment.empty() ? environ : envp.data();

  // start the program with its output in the file
  pid_t child = ::fork();
  if (child < 0)
    throw Failure(what + ": cannot fork: " + std::string(std::strerror(errno)));
  if (child == 0) {
    int sink = ::open(call.output.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (sink < 0 || (!call.folder.empty() && ::chdir(call.folder.c_str()) != 0))
      ::_exit(126);
    ::dup2(sink, 1);
    ::dup2(sink, 2);
    ::close(sink);
    int input = ::open("/dev/null", O_RDONLY);
    if (input >= 0)
      ::dup2(input, 0);
    ::execve(call.executable.c_str(), argv.data(), childEnvironment);
    ::_exit(127);
  }

  // wait for it and take its CPU time
  int status = 0;
  struct rusage usage {};
  while (::wait4(child, &status, 0, &usage) < 0)
    if (errno != EINTR)
      throw Failure(what + ": lost the process of " + call.executable);
  ProgramRun run;
  run.exited = WIFEXITED(status);
  run.code = run.exited ? WEXITSTATUS(status) : WTERMSIG(status);
  run.cpuSeconds = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec
      + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  return run;
}

}  // namespace otpole
