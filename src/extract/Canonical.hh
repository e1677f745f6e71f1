// Canonical node names, element order and netlist text

#pragma once

#include "extract/NetMap.hh"
#include "extract/Netlist.hh"

#include <map>
#include <string>
#include <vector>

namespace otpole {

// Name every node from the circuit alone, so that Magic's run-to-run numbering of sub-nodes
// (NET.t0, NET.n3, ...) and the order of lines do not reach the written file.
// A node named like its net keeps that name, a net with one node takes the net's name, and the
// other nodes of a net become STEM.0, STEM.1, ... where STEM is the net name without a final '#'.
// The order inside a net comes from colour refinement over devices, resistors and capacitors.
std::map<std::string, std::string> canonicalNodeNames(const Netlist &netlist, const NetMap &map);

// Apply new node names to devices, resistors and capacitors.
Netlist renameNodes(const Netlist &netlist, const std::map<std::string, std::string> &names);

// Sort devices, resistors and capacitors by content and name them X0.., R0.., C0...
// PORTS must hold the same names as the netlist's own ports and becomes the written order.
Netlist canonicalOrder(const Netlist &netlist, const std::vector<std::string> &ports);

// Format a netlist that canonicalOrder returned, with HEADER as comment lines above it.
std::string formatNetlist(const Netlist &netlist, const std::vector<std::string> &header);

// Fixed number format of every written value.
std::string formatNumber(double value);

}  // namespace otpole
