// Supply-path rule

#include "extract/SupplyPaths.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cstdio>
#include <limits>
#include <map>
#include <queue>
#include <set>

namespace otpole {

namespace {

using Adjacency = std::map<std::string, std::vector<std::pair<std::string, double>>>;

// Least resistance from SOURCE to every node it reaches.
std::map<std::string, double> leastResistance(const Adjacency &adjacency, const std::string &source)
{
  std::map<std::string, double> distance;
  using Entry = std::pair<double, std::string>;
  std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
  distance[source] = 0.0;
  queue.push({0.0, source});
  while (!queue.empty()) {
    auto [reached, node] = queue.top();
    queue.pop();
    if (reached > distance[node])
      continue;
    auto found = adjacency.find(node);
    if (found == adjacency.end())
      continue;
    for (const auto &[next, ohms] : found->second) {
      double through = reached + ohms;
      auto known = distance.find(next);
      if (known == distance.end() || through < known->second) {
        distance[next] = through;
        queue.push({through, next});
      }
    }
  }
  return distance;
}

// True when A is worse than B: unreachable first, then the greater resistance, then by name.
bool worse(const SupplyPath &a, const SupplyPath &b)
{
  if (a.reachable != b.reachable)
    return !a.reachable;
  if (a.resistance != b.resistance)
    return a.resistance > b.resistance;
  if (a.device != b.device)
    return a.device < b.device;
  return a.terminal < b.terminal;
}

}  // namespace

std::string SupplyPath::describe() const
{
  std::string where = net + ": " + terminalName(terminal) + " of " + device + " at node " + node;
  if (!reachable)
    return where + " is not reachable from the " + net + " port label";
  char ohms[64];
  std::snprintf(ohms, sizeof ohms, "%.6g", resistance);
  return where + " is " + ohms + " ohm from the " + net + " port label";
}

SupplyReport checkSupplyPaths(const Netlist &netlist, const NetMap &map, const std::vector<std::string> &supplyNets,
                              double limit)
{
  // build the resistor network
  Adjacency adjacency;
  for (const Element &resistor : netlist.resistors) {
    if (!(resistor.value >= 0.0))
      throw Failure("resistor " + resistor.name + " has a negative value");
    adjacency[resistor.first].push_back({resistor.second, resistor.value});
    adjacency[resistor.second].push_back({resistor.first, resistor.value});
  }

  SupplyReport report;
  std::set<std::string> nodes;
  for (const auto &[node, net] : map.netOfNode)
    nodes.insert(node);
  for (const std::string &net : supplyNets) {
    // find the distances from the port label
    std::map<std::string, double> distance;
    if (nodes.count(net))
      distance = leastResistance(adjacency, net);

    // judge each source and drain on the net
    std::vector<SupplyPath> paths;
    for (const Device &device : netlist.devices)
      for (int terminal : {Drain, Source}) {
        const std::string &node = device.terminals[terminal];
        if (map.netOf(node) != net)
          continue;
        SupplyPath path{net, device.name, terminal, node, 0.0, true};
        auto found = distance.find(node);
        if (found == distance.end()) {
          path.reachable = false;
          path.resistance = std::numeric_limits<double>::infinity();
        } else {
          path.resistance = found->second;
        }
        paths.push_back(path);
      }
    if (paths.empty())
      continue;

    // keep the worst and every violation
    std::sort(paths.begin(), paths.end(), worse);
    report.worst.push_back(paths.front());
    for (const SupplyPath &path : paths)
      if (!path.reachable || path.resistance > limit)
        report.violations.push_back(path);
  }
  std::sort(report.violations.begin(), report.violations.end(), worse);
  return report;
}

void requireSupplyPaths(const SupplyReport &report, double limit)
{
  if (report.violations.empty())
    return;
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", limit);
  std::string message = "supply-path rule broken (limit " + std::string(text) + " ohm) at " +
                        std::to_string(report.violations.size()) + " terminals; worst " +
                        report.violations.front().describe();
  throw Failure(message);
}

}  // namespace otpole
