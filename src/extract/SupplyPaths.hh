// Supply-path rule

#pragma once

#include "extract/NetMap.hh"
#include "extract/Netlist.hh"

#include <string>
#include <vector>

namespace otpole {

// No source or drain on a supply net may sit more than this many ohms from the supply's port label.
constexpr double supplyPathLimit = 1000.0;

// The least resistance from a supply port's label node to one device terminal.
struct SupplyPath
{
  std::string net;
  std::string device;
  int terminal = Drain;
  std::string node;
  double resistance = 0.0;
  bool reachable = true;

  std::string describe() const;
};

struct SupplyReport
{
  std::vector<SupplyPath> worst;       // the worst terminal of each supply net that has one
  std::vector<SupplyPath> violations;  // every terminal past the limit or unreachable, worst first
};

// Judge every source and drain terminal on each supply net. The label node is the node named like
// the net. Bulk terminals are not judged, since they reach the rail through well resistance and
// carry almost no current. Resistance is the least-resistance path through the resistor network.
SupplyReport checkSupplyPaths(const Netlist &netlist, const NetMap &map, const std::vector<std::string> &supplyNets,
                              double limit = supplyPathLimit);

// Throw Failure naming the net, terminal and resistance of the worst violation, if there is one.
void requireSupplyPaths(const SupplyReport &report, double limit = supplyPathLimit);

}  // namespace otpole
