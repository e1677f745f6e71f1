// otpole-netlist, the final step of extract/extract.sh

#include "extract/Canonical.hh"
#include "extract/ExtractedCell.hh"
#include "extract/KitFiles.hh"

#include "common/Failure.hh"

#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>

using namespace otpole;

namespace {

const char *usage =
    "usage: otpole-netlist --cell CELL --cdl FILE --lvs-report FILE --lvs-netlist FILE\n"
    "                      --lumped FILE --resistive FILE --supplies NET,NET,... --output FILE\n";

std::vector<std::string> splitList(const std::string &text)
{
  std::vector<std::string> items;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ','))
    if (!item.empty())
      items.push_back(item);
  return items;
}

// Print, for every internal net that drives a gate, the nodes at its drivers and at the gates.
void printStageNets(const ExtractedCell &cell)
{
  std::set<std::string> ports(cell.netlist.ports.begin(), cell.netlist.ports.end());
  std::map<std::string, std::set<std::string>> gateNodes;
  std::map<std::string, std::set<std::string>> channelNodes;
  for (const Device &device : cell.netlist.devices) {
    gateNodes[cell.map.netOf(device.terminals[Gate])].insert(device.terminals[Gate]);
    for (int terminal : {Drain, Source})
      channelNodes[cell.map.netOf(device.terminals[terminal])].insert(device.terminals[terminal]);
  }
  for (const auto &[net, gates] : gateNodes) {
    if (ports.count(net) || !channelNodes.count(net))
      continue;
    std::string line = "stage net " + net + ": drivers at";
    for (const std::string &node : channelNodes[net])
      line += " " + node;
    line += "; gates at";
    for (const std::string &node : gates)
      line += " " + node;
    std::printf("%s\n", line.c_str());
  }
}

int run(const std::map<std::string, std::string> &options)
{
  auto option = [&](const std::string &name) {
    auto found = options.find(name);
    if (found == options.end() || found->second.empty())
      throw Failure("missing --" + name + "\n" + usage);
    return found->second;
  };
  std::string cellName = option("cell");
  std::string output = option("output");

  // remove any earlier netlist, so a failed run leaves none
  std::remove(output.c_str());

  // read netgen's verdict
  std::printf("reading the LVS report of %s\n", cellName.c_str());
  std::string verdict = requireLvsMatch(option("lvs-report"));
  std::printf("netgen: %s\n", verdict.c_str());

  // read the runs
  std::printf("reading the CDL ports and the three extracted netlists\n");
  ExtractionRuns runs;
  runs.ports = readCdlPorts(option("cdl"), cellName);
  runs.lvs = readSpiceNetlist(option("lvs-netlist"));
  runs.lumped = readSpiceNetlist(option("lumped"));
  runs.resistive = readSpiceNetlist(option("resistive"));
  runs.supplyNets = splitList(option("supplies"));
  if (runs.lumped.cell != cellName)
    throw Failure("the C-only netlist holds " + runs.lumped.cell + ", not " + cellName);

  // build the netlist
  std::printf("combining %zu devices, %zu resistors and the C-only capacitance\n", runs.resistive.devices.size(),
              runs.resistive.resistors.size());
  ExtractedCell cell = buildExtractedCell(runs);
  std::printf("wiring capacitance: C-only run %.4f fF, extresist run %.4f fF\n", cell.lumpedCapacitance * 1e15,
              cell.resistiveCapacitance * 1e15);

  // report the worst supply path of each supply net
  for (const SupplyPath &path : cell.supplies.worst)
    std::printf("worst supply path %s\n", path.describe().c_str());
  printStageNets(cell);
  requireExtractedCell(cell);

  // write the canonical netlist
  std::string text = formatNetlist(cell.netlist, netlistHeader(cellName));
  std::ofstream file(output);
  file << text;
  file.close();
  if (!file)
    throw Failure("cannot write " + output);
  std::printf("wrote %s with %zu devices, %zu resistors and %zu capacitors\n", output.c_str(),
              cell.netlist.devices.size(), cell.netlist.resistors.size(), cell.netlist.capacitors.size());
  return 0;
}

}  // namespace

int main(int argc, char **argv)
{
  // read --name value pairs
  std::map<std::string, std::string> options;
  for (int i = 1; i < argc; ++i) {
    std::string word = argv[i];
    if (word.rfind("--", 0) != 0 || i + 1 >= argc) {
      std::fprintf(stderr, "%s", usage);
      return 2;
    }
    options[word.substr(2)] = argv[++i];
  }

  try {
    return run(options);
  } catch (const Failure &failure) {
    std::fprintf(stderr, "otpole-netlist: %s\n", failure.what());
    return 1;
  }
}
