// Canonical node names, element order and netlist text

#include "extract/Canonical.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>
#include <tuple>

namespace otpole {

namespace {

// One incidence of a node on an element, for refinement.
struct Incidence
{
  int element = 0;
  int role = 0;
};

// An element reduced to its kind, its parameter rank and its terminals with roles.
struct Part
{
  int kind = 0;
  int parameter = 0;
  std::vector<std::pair<int, int>> terminals;  // (role, node)
};

std::string deviceParameters(const Device &device)
{
  std::string text = device.model;
  for (double value : {device.width, device.length, device.drainArea, device.sourceArea, device.drainPerimeter,
                       device.sourcePerimeter})
    text += " " + formatNumber(value);
  text += " " + std::to_string(device.fingers) + " " + std::to_string(device.multiplier);
  return text;
}

// Rank a list of keys by sorted order, so equal keys share a rank.
template <typename Key>
std::vector<int> ranksOf(const std::vector<Key> &keys, int &count)
{
  std::vector<Key> sorted = keys;
  std::sort(sorted.begin(), sorted.end());
  sorted.erase(std::unique(sorted.begin(), sorted.end()), sorted.end());
  std::vector<int> ranks(keys.size());
  for (std::size_t i = 0; i < keys.size(); ++i)
    ranks[i] = static_cast<int>(std::lower_bound(sorted.begin(), sorted.end(), keys[i]) - sorted.begin());
  count = static_cast<int>(sorted.size());
  return ranks;
}

// Refine colours until no class splits further.
int refine(std::vector<int> &colours, const std::vector<Part> &parts, const std::vector<std::vector<Incidence>> &incidences)
{
  int count = static_cast<int>(std::set<int>(colours.begin(), colours.end()).size());
  while (true) {
    // build each node's signature from its colour and its neighbourhood
    std::vector<std::vector<long long>> signatures(colours.size());
    for (std::size_t node = 0; node < colours.size(); ++node) {
      std::vector<std::vector<long long>> entries;
      for (const Incidence &incidence : incidences[node]) {
        const Part &part = parts[incidence.element];
        std::vector<long long> entry = {part.kind, part.parameter, incidence.role};
        for (const auto &[role, other] : part.terminals) {
          entry.push_back(role);
          entry.push_back(colours[other]);
        }
        entries.push_back(entry);
      }
      std::sort(entries.begin(), entries.end());
      std::vector<long long> &signature = signatures[node];
      signature.push_back(colours[node]);
      for (const std::vector<long long> &entry : entries) {
        signature.push_back(static_cast<long long>(entry.size()));
        signature.insert(signature.end(), entry.begin(), entry.end());
      }
    }

    // rank the signatures
    int newCount = 0;
    std::vector<int> newColours = ranksOf(signatures, newCount);
    colours = newColours;
    if (newCount == count)
      return count;
    count = newCount;
  }
}

}  // namespace

std::string formatNumber(double value)
{
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::map<std::string, std::string> canonicalNodeNames(const Netlist &netlist, const NetMap &map)
{
  // index the nodes
  std::vector<std::string> nodes = nodesOf(netlist);
  std::map<std::string, int> indexOf;
  for (std::size_t i = 0; i < nodes.size(); ++i)
    indexOf[nodes[i]] = static_cast<int>(i);

  // reduce every element to a part with a ranked parameter
  std::vector<std::pair<int, std::string>> parameterKeys;
  std::vector<Part> parts;
  for (const Device &device : netlist.devices) {
    Part part;
    part.kind = 0;
    for (int t = 0; t < 4; ++t)
      part.terminals.push_back({t, indexOf.at(device.terminals[t])});
    parts.push_back(part);
    parameterKeys.push_back({0, deviceParameters(device)});
  }
  for (int kind : {1, 2}) {
    const std::vector<Element> &elements = kind == 1 ? netlist.resistors : netlist.capacitors;
    for (const Element &element : elements) {
      Part part;
      part.kind = kind;
      part.terminals = {{0, indexOf.at(element.first)}, {0, indexOf.at(element.second)}};
      parts.push_back(part);
      parameterKeys.push_back({kind, formatNumber(element.value)});
    }
  }
  int parameterCount = 0;
  std::vector<int> parameterRanks = ranksOf(parameterKeys, parameterCount);
  std::vector<std::vector<Incidence>> incidences(nodes.size());
  for (std::size_t p = 0; p < parts.size(); ++p) {
    parts[p].parameter = parameterRanks[p];
    for (const auto &[role, node] : parts[p].terminals)
      incidences[node].push_back({static_cast<int>(p), role});
  }

  // colour each node by its net and whether it carries the net's own name
  std::vector<std::pair<std::string, int>> startKeys;
  for (const std::string &node : nodes) {
    const std::string &net = map.netOf(node);
    startKeys.push_back({net, node == net ? 0 : 1});
  }
  int count = 0;
  std::vector<int> colours = ranksOf(startKeys, count);

  // refine, and split a remaining class by singling out one member
  // A class that refinement cannot split is taken to be symmetric, so the member chosen does
  // not change the text that is written.
  count = refine(colours, parts, incidences);
  while (count < static_cast<int>(nodes.size())) {
    std::map<int, int> firstOf;
    std::map<int, int> sizeOf;
    for (std::size_t node = 0; node < nodes.size(); ++node) {
      if (!firstOf.count(colours[node]))
        firstOf[colours[node]] = static_cast<int>(node);
      ++sizeOf[colours[node]];
    }
    int chosen = -1;
    for (const auto &[colour, size] : sizeOf)
      if (size > 1) {
        chosen = firstOf[colour];
        break;
      }
    colours[chosen] = count;
    count = refine(colours, parts, incidences);
  }

  // name the nodes of each net in colour order
  std::map<std::string, std::string> names;
  std::set<std::string> used;
  for (const auto &[net, members] : map.nodesOfNet) {
    std::vector<std::pair<int, std::string>> ordered;
    for (const std::string &node : members)
      ordered.push_back({colours[indexOf.at(node)], node});
    std::sort(ordered.begin(), ordered.end());
    std::string stem = net;
    if (!stem.empty() && stem.back() == '#')
      stem.pop_back();
    int next = 0;
    for (const auto &[colour, node] : ordered) {
      std::string name;
      if (node == net || members.size() == 1)
        name = net;
      else
        name = stem + "." + std::to_string(next++);
      if (!used.insert(name).second)
        throw Failure("two nodes would both be named " + name);
      names[node] = name;
    }
  }
  return names;
}

Netlist renameNodes(const Netlist &netlist, const std::map<std::string, std::string> &names)
{
  auto renamed = [&](const std::string &node) {
    auto found = names.find(node);
    if (found == names.end())
      throw Failure("node " + node + " has no new name");
    return found->second;
  };
  Netlist result = netlist;
  for (Device &device : result.devices)
    for (std::string &terminal : device.terminals)
      terminal = renamed(terminal);
  for (std::vector<Element> *elements : {&result.resistors, &result.capacitors})
    for (Element &element : *elements) {
      element.first = renamed(element.first);
      element.second = renamed(element.second);
    }
  for (std::string &port : result.ports)
    port = renamed(port);
  return result;
}

Netlist canonicalOrder(const Netlist &netlist, const std::vector<std::string> &ports)
{
  // check the port names
  std::set<std::string> own(netlist.ports.begin(), netlist.ports.end());
  std::set<std::string> given(ports.begin(), ports.end());
  if (own != given || given.size() != ports.size())
    throw Failure("the ports of " + netlist.cell + " differ from the CDL's ports");
  Netlist result;
  result.cell = netlist.cell;
  result.ports = ports;

  // sort devices by content
  result.devices = netlist.devices;
  auto deviceKey = [](const Device &device) {
    return std::make_tuple(device.model, device.terminals, formatNumber(device.width), formatNumber(device.length),
                           formatNumber(device.drainArea), formatNumber(device.sourceArea),
                           formatNumber(device.drainPerimeter), formatNumber(device.sourcePerimeter), device.fingers,
                           device.multiplier);
  };
  std::sort(result.devices.begin(), result.devices.end(),
            [&](const Device &a, const Device &b) { return deviceKey(a) < deviceKey(b); });
  for (std::size_t i = 0; i < result.devices.size(); ++i)
    result.devices[i].name = "X" + std::to_string(i);

  // orient and sort two-terminal elements
  auto ordered = [](std::vector<Element> elements, const std::string &prefix, bool positive) {
    for (Element &element : elements) {
      if (element.first == element.second)
        throw Failure(prefix + " element " + element.name + " has both ends on " + element.first);
      if (positive && !(element.value > 0.0))
        throw Failure(prefix + " element " + element.name + " has a value that is not positive");
      if (element.second < element.first)
        std::swap(element.first, element.second);
    }
    auto key = [](const Element &element) {
      return std::make_tuple(element.first, element.second, formatNumber(element.value));
    };
    std::sort(elements.begin(), elements.end(), [&](const Element &a, const Element &b) { return key(a) < key(b); });
    for (std::size_t i = 0; i < elements.size(); ++i)
      elements[i].name = prefix + std::to_string(i);
    return elements;
  };
  result.resistors = ordered(netlist.resistors, "R", true);
  result.capacitors = ordered(netlist.capacitors, "C", true);
  return result;
}

std::string formatNetlist(const Netlist &netlist, const std::vector<std::string> &header)
{
  std::ostringstream text;

  // write the header and the port line
  for (const std::string &line : header)
    text << "* " << line << "\n";
  text << "\n.subckt " << netlist.cell;
  for (const std::string &port : netlist.ports)
    text << " " << port;
  text << "\n";

  // write devices in um
  for (const Device &device : netlist.devices) {
    text << device.name;
    for (const std::string &terminal : device.terminals)
      text << " " << terminal;
    text << " " << device.model << " w=" << formatNumber(device.width) << " l=" << formatNumber(device.length)
         << " ad=" << formatNumber(device.drainArea) << " as=" << formatNumber(device.sourceArea)
         << " pd=" << formatNumber(device.drainPerimeter) << " ps=" << formatNumber(device.sourcePerimeter);
    if (device.fingers != 1)
      text << " nf=" << device.fingers;
    if (device.multiplier != 1)
      text << " m=" << device.multiplier;
    text << "\n";
  }

  // write resistors in ohms and capacitors in farads
  for (const Element &resistor : netlist.resistors)
    text << resistor.name << " " << resistor.first << " " << resistor.second << " " << formatNumber(resistor.value) << "\n";
  for (const Element &capacitor : netlist.capacitors)
    text << capacitor.name << " " << capacitor.first << " " << capacitor.second << " " << formatNumber(capacitor.value)
         << "\n";
  text << ".ends\n";
  return text.str();
}

}  // namespace otpole
