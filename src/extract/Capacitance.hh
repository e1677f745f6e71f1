// Capacitance placement on the sub-nodes of resistive nets

#pragma once

#include "extract/NetMap.hh"
#include "extract/Netlist.hh"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace otpole {

// Place the C-only run's capacitors on the sub-nodes of the resistive run.
//
// Each sub-node's share of its net is its share of the capacitance that the extresist run puts on
// that net (every capacitor that touches the sub-node counts). A C-only capacitor C between nets A
// and B is split so that each sub-node a of A carries C times its share, and each sub-node b of B
// likewise. The pieces pair the sub-nodes of A and B in node-name order, which gives at most
// |A| + |B| - 1 pieces. A node whose extresist capacitance sums below zero gets no share, and a
// net whose extresist capacitance is zero spreads evenly over its nodes.
// Per-net and per-pair totals therefore equal the C-only run's totals, whatever extresist counted.
std::vector<Element> placeCapacitance(const Netlist &lumped, const Netlist &resistive, const NetMap &map);

// Total capacitance on each net; a capacitor counts once for each of its two nets.
std::map<std::string, double> capacitancePerNet(const std::vector<Element> &capacitors, const NetMap &map);

// Total capacitance between each pair of distinct nets, keyed in name order.
std::map<std::pair<std::string, std::string>, double> capacitancePerPair(const std::vector<Element> &capacitors,
                                                                         const NetMap &map);

// Sum of all capacitors.
double totalCapacitance(const std::vector<Element> &capacitors);

}  // namespace otpole
