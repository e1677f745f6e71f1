// otpole command

#include "flow/Chain.hh"
#include "flow/Commands.hh"
#include "flow/Pending.hh"
#include "report/Command.hh"
#include "tables/Command.hh"

#include <cstring>
#include <iostream>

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
    {"validate", otpole::validateMain, "compare the solver and the closed form with ngspice"},
    {"simulate", otpole::simulateMain, "run the solver on a filled deck and print its statistics"},
    {"tables", otpole::tablesMain, "sweep device tables for geometries given by hand"},
    {"pending", otpole::pendingMain, "print signoff/pending and refuse accuracy gates on it"},
    {"report", otpole::reportMain, "judge each cell's kit median from signoff's reference tables and plot the errors"},
    {"chain", otpole::chainMain, "compare the solver's pair delays on two kit inverter chains with ngspice"},
};

void usage()
{
  std::cerr << "usage: otpole COMMAND [options]\n";
  for (const auto &command : commands)
    std::cerr << "  " << command.name << "  " << command.summary << "\n";
}

}  // namespace

int main(int argc, char **argv)
{
  if (argc < 2) {
    usage();
    return 2;
  }
  for (const auto &command : commands)
    if (std::strcmp(argv[1], command.name) == 0)
      return command.run(argc - 1, argv + 1);
  std::cerr << "otpole: unknown command " << argv[1] << "\n";
  usage();
  return 2;
}
