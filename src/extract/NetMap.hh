// Nets of the resistive run's sub-nodes

#pragma once

#include "extract/Netlist.hh"

#include <map>
#include <string>
#include <vector>

namespace otpole {

// Each node of the resistive netlist belongs to one net of the C-only netlist.
struct NetMap
{
  std::map<std::string, std::string> netOfNode;
  std::map<std::string, std::vector<std::string>> nodesOfNet;  // nodes sorted by name

  const std::string &netOf(const std::string &node) const;
};

// Every node of a netlist, in name order.
std::vector<std::string> nodesOf(const Netlist &netlist);

// Map the resistive run's sub-nodes (NET.t3, NET.n0, ...) to the C-only run's nets.
// A node is placed by its name and by the resistors that join it to other nodes; a group of nodes
// joined by resistors must name exactly one net. Any conflict throws Failure.
NetMap mapSubNodes(const Netlist &resistive, const Netlist &lumped);

// The identity map of a netlist whose nodes are its nets.
NetMap identityMap(const Netlist &netlist);

// Require OTHER to hold the same devices as REFERENCE, in any order, with the same model and sizes
// and with every terminal on the same net. Throws Failure naming a device that one side lacks.
void requireSameDevices(const Netlist &reference, const NetMap &referenceMap, const Netlist &other,
                        const NetMap &otherMap, const std::string &otherName);

// Require the nodes of every net to be joined by resistors. Throws Failure naming a split net.
void requireConnectedNets(const Netlist &netlist, const NetMap &map);

}  // namespace otpole
