// Nets of the resistive run's sub-nodes

#include "extract/NetMap.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <numeric>
#include <set>

namespace otpole {

namespace {

// Union-find over node indices
class Groups
{
public:
  explicit Groups(std::size_t size) : parent_(size)
  {
    std::iota(parent_.begin(), parent_.end(), 0);
  }

  std::size_t root(std::size_t item)
  {
    while (parent_[item] != item) {
      parent_[item] = parent_[parent_[item]];
      item = parent_[item];
    }
    return item;
  }

  void join(std::size_t first, std::size_t second)
  {
    std::size_t a = root(first);
    std::size_t b = root(second);
    if (a != b)
      parent_[std::max(a, b)] = std::min(a, b);
  }

private:
  std::vector<std::size_t> parent_;
};

// Strip extresist's sub-node suffix (.t3 or .n12) from a node name.
std::string stemOf(const std::string &node)
{
  std::size_t dot = node.rfind('.');
  if (dot == std::string::npos || dot + 2 >= node.size())
    return node;
  if (node[dot + 1] != 't' && node[dot + 1] != 'n')
    return node;
  for (std::size_t i = dot + 2; i < node.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(node[i])))
      return node;
  return node.substr(0, dot);
}

}  // namespace

const std::string &NetMap::netOf(const std::string &node) const
{
  auto found = netOfNode.find(node);
  if (found == netOfNode.end())
    throw Failure("node " + node + " belongs to no net");
  return found->second;
}

std::vector<std::string> nodesOf(const Netlist &netlist)
{
  std::set<std::string> nodes(netlist.ports.begin(), netlist.ports.end());
  for (const Device &device : netlist.devices)
    nodes.insert(device.terminals.begin(), device.terminals.end());
  for (const Element &element : netlist.resistors) {
    nodes.insert(element.first);
    nodes.insert(element.second);
  }
  for (const Element &element : netlist.capacitors) {
    nodes.insert(element.first);
    nodes.insert(element.second);
  }
  return {nodes.begin(), nodes.end()};
}

NetMap identityMap(const Netlist &netlist)
{
  NetMap map;
  for (const std::string &node : nodesOf(netlist)) {
    map.netOfNode[node] = node;
    map.nodesOfNet[node].push_back(node);
  }
  return map;
}

NetMap mapSubNodes(const Netlist &resistive, const Netlist &lumped)
{
  // index the nodes of both runs
  std::vector<std::string> nodes = nodesOf(resistive);
  std::map<std::string, std::size_t> indexOf;
  for (std::size_t i = 0; i < nodes.size(); ++i)
    indexOf[nodes[i]] = i;
  std::vector<std::string> lumpedNodes = nodesOf(lumped);
  std::set<std::string> nets(lumpedNodes.begin(), lumpedNodes.end());

  // join nodes through resistors
  Groups groups(nodes.size());
  for (const Element &resistor : resistive.resistors)
    groups.join(indexOf.at(resistor.first), indexOf.at(resistor.second));

  // collect the nets that the names in each group claim
  std::vector<std::set<std::string>> claims(nodes.size());
  for (std::size_t i = 0; i < nodes.size(); ++i) {
    std::string stem = stemOf(nodes[i]);
    std::size_t group = groups.root(i);
    if (nets.count(nodes[i]))
      claims[group].insert(nodes[i]);
    else if (nets.count(stem))
      claims[group].insert(stem);
    else if (nets.count(stem + "#"))
      claims[group].insert(stem + "#");
  }

  // give each node the one net of its group
  NetMap map;
  for (std::size_t i = 0; i < nodes.size(); ++i) {
    const std::set<std::string> &claim = claims[groups.root(i)];
    if (claim.empty())
      throw Failure("node " + nodes[i] + " of the resistive run matches no net of the C-only run");
    if (claim.size() > 1)
      throw Failure("node " + nodes[i] + " of the resistive run joins nets " + *claim.begin() + " and " + *claim.rbegin());
    map.netOfNode[nodes[i]] = *claim.begin();
    map.nodesOfNet[*claim.begin()].push_back(nodes[i]);
  }
  return map;
}

void requireSameDevices(const Netlist &reference, const NetMap &referenceMap, const Netlist &other,
                        const NetMap &otherMap, const std::string &otherName)
{
  // describe each device by its model, sizes and nets
  auto describe = [](const Device &device, const NetMap &map) {
    std::string text = device.model;
    for (int t = 0; t < 4; ++t)
      text += " " + map.netOf(device.terminals[t]);
    for (double value : {device.width, device.length, device.drainArea, device.sourceArea, device.drainPerimeter,
                         device.sourcePerimeter}) {
      char number[32];
      std::snprintf(number, sizeof number, " %.6g", value);
      text += number;
    }
    return text + " nf=" + std::to_string(device.fingers) + " m=" + std::to_string(device.multiplier);
  };
  std::multiset<std::string> expected;
  for (const Device &device : reference.devices)
    expected.insert(describe(device, referenceMap));
  std::multiset<std::string> found;
  for (const Device &device : other.devices)
    found.insert(describe(device, otherMap));

  // name the first device that one side lacks
  if (expected == found)
    return;
  for (const std::string &device : expected)
    if (found.count(device) < expected.count(device))
      throw Failure(otherName + " lacks a device of the reference: " + device);
  for (const std::string &device : found)
    if (expected.count(device) < found.count(device))
      throw Failure(otherName + " has a device that the reference lacks: " + device);
}

void requireConnectedNets(const Netlist &netlist, const NetMap &map)
{
  // join nodes through resistors
  std::vector<std::string> nodes = nodesOf(netlist);
  std::map<std::string, std::size_t> indexOf;
  for (std::size_t i = 0; i < nodes.size(); ++i)
    indexOf[nodes[i]] = i;
  Groups groups(nodes.size());
  for (const Element &resistor : netlist.resistors)
    groups.join(indexOf.at(resistor.first), indexOf.at(resistor.second));

  // count the groups of each net
  for (const auto &[net, members] : map.nodesOfNet) {
    std::set<std::size_t> parts;
    for (const std::string &node : members)
      parts.insert(groups.root(indexOf.at(node)));
    if (parts.size() > 1)
      throw Failure("net " + net + " falls into " + std::to_string(parts.size()) + " parts that no resistor joins");
  }
}

}  // namespace otpole
