// Programs on PATH

#pragma once

#include <optional>
#include <string>
#include <vector>

namespace otpole {

// The path of an executable program: the name itself when it holds a slash, otherwise the first
// folder of PATH that holds it. Empty when there is none, or when the named file cannot be run.
std::optional<std::string> programPath(const std::string &program);

// How a program's process ended, and the CPU time that it used.
struct ProgramRun
{
  bool exited = false;     // ended by exit rather than by a signal
  int code = 0;            // exit status, or the signal's number
  double cpuSeconds = 0.0; // user and system time of the process

  bool succeeded() const { return exited && code == 0; }
  std::string how() const;  // "exited with 1" or "ended by signal 11"
};

// Where and how a program runs. An empty folder is this one, and an empty environment is this
// process's own.
struct ProgramCall
{
  std::string executable;               // a path from programPath
  std::vector<std::string> arguments;   // the first is the program's name
  std::string output;                   // file that takes its output and errors
  std::string folder;
  std::vector<std::string> environment;
};

// Run a program with no input and wait for it. Throws Failure, after what, when it cannot start
// or its process is lost.
ProgramRun runProgram(const ProgramCall &call, const std::string &what);

}  // namespace otpole
