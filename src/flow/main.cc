// otpole command

#include "common/Stamp.hh"
#include "flow/BiasCheck.hh"
#include "flow/Chain.hh"
#include "flow/Commands.hh"
#include "flow/Pending.hh"
#include "report/Command.hh"
#include "tables/Command.hh"

#include <algorithm>
#include <cstring>
#include <iomanip>
#include <iostream>
#include <string>

namespace {

struct Command
{
  const char *name;
  int (*run)(int, char **);
  const char *summary;
};

const Command commands[] = {
    {"sweep", otpole::sweepMain, "sweep the device tables of a corner for the cells' geometries and study them"},
    {"characterise", otpole::characteriseMain, "characterise cells at a corner and write Liberty"},
    {"supported", otpole::supportedMain, "say whether cells at a corner are supported, or stand on signoff/pending"},
    {"validate", otpole::validateMain, "compare the solver and the closed form with ngspice"},
    {"cost", otpole::costMain, "time a fresh characterisation against ngspice on the same decks and points"},
    {"paths", otpole::pathsMain, "time whole paths through the written library in OpenSTA against ngspice"},
    {"simulate", otpole::simulateMain, "run the solver on a filled deck and print its statistics"},
    {"tables", otpole::tablesMain, "sweep device tables for geometries given by hand"},
    {"tables-study", otpole::tablesStudyMain, "run the device accuracy study on tables swept by hand"},
    {"pending", otpole::pendingMain, "print signoff/pending and refuse accuracy gates on it"},
    {"report", otpole::reportMain, "judge each cell's kit median from signoff's reference tables and plot the errors"},
    {"chain", otpole::chainMain, "compare the solver's pair delays on two kit inverter chains with ngspice"},
    {"stamp", otpole::stampMain, "check or write a stage's stamp of content digests"},
    {"bias", otpole::biasMain, "check that signoff configurations simulate at the rails of their corner files"},
};

void usage(std::ostream &out)
{
  out << "usage: otpole COMMAND [options]\n";
  std::size_t width = 0;
  for (const auto &command : commands)
    width = std::max(width, std::strlen(command.name));
  for (const auto &command : commands)
    out << "  " << std::left << std::setw(int(width)) << command.name << "  " << command.summary << "\n";
  out << "otpole help COMMAND or otpole COMMAND --help prints the options of a command\n";
}

const Command *commandNamed(const char *name)
{
  for (const auto &command : commands)
    if (std::strcmp(name, command.name) == 0)
      return &command;
  return nullptr;
}

}  // namespace

int main(int argc, char **argv)
{
  // list the commands when asked for help or given none
  if (argc < 2) {
    usage(std::cout);
    return 2;
  }
  std::string first = argv[1];
  if (first == "--help" || first == "-h" || (first == "help" && argc == 2)) {
    usage(std::cout);
    return 0;
  }

  // answer help COMMAND as COMMAND --help
  if (first == "help") {
    const Command *command = argc == 3 ? commandNamed(argv[2]) : nullptr;
    if (!command) {
      std::cerr << (argc == 3 ? "otpole: unknown command " + std::string(argv[2]) : "otpole: help takes one command")
                << "\n";
      usage(std::cerr);
      return 2;
    }
    char help[] = "--help";
    char *words[] = {argv[2], help, nullptr};
    return command->run(2, words);
  }

  // run the command
  if (const Command *command = commandNamed(argv[1]))
    return command->run(argc - 1, argv + 1);
  std::cerr << "otpole: unknown command " << argv[1] << "\n";
  usage(std::cerr);
  return 2;
}
