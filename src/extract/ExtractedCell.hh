// Extracted cell netlist from Magic's runs

#pragma once

#include "extract/NetMap.hh"
#include "extract/Netlist.hh"
#include "extract/SupplyPaths.hh"

#include <string>
#include <vector>

namespace otpole {

// The three netlists that extract.tcl writes, with the CDL ports and the supply nets.
struct ExtractionRuns
{
  Netlist lvs;        // M lines that netgen compared with the kit CDL
  Netlist lumped;     // devices and capacitors, no resistance
  Netlist resistive;  // devices, resistors and capacitors from extresist
  std::vector<std::string> ports;        // CDL port order
  std::vector<std::string> supplyNets;   // supply ports to judge
};

struct ExtractedCell
{
  Netlist netlist;        // canonical names and order, capacitors from the C-only run
  NetMap map;             // canonical node to net
  SupplyReport supplies;  // worst path of each supply net
  double lumpedCapacitance = 0.0;
  double resistiveCapacitance = 0.0;
};

// Combine the runs into one netlist: devices and resistors of the resistive run, capacitance of
// the C-only run. The devices of all three runs must agree net for net. The supply-path report is
// filled in but not enforced; call requireExtractedCell on the result.
ExtractedCell buildExtractedCell(const ExtractionRuns &runs);

// Enforce the supply-path rule, then require every net's nodes to be joined by resistors.
void requireExtractedCell(const ExtractedCell &cell);

// The comment lines at the top of a written netlist.
std::vector<std::string> netlistHeader(const std::string &cell);

}  // namespace otpole
