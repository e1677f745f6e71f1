// Capacitance placement on the sub-nodes of resistive nets

#include "extract/Capacitance.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <tuple>

namespace otpole {

namespace {

// Shares of one net's nodes, in node-name order.
struct Shares
{
  std::vector<std::string> nodes;
  std::vector<double> fractions;
};

Shares sharesOf(const std::string &net, const NetMap &map, const std::map<std::string, double> &weightOfNode)
{
  auto found = map.nodesOfNet.find(net);
  if (found == map.nodesOfNet.end())
    throw Failure("net " + net + " of the C-only run has no node in the resistive run");

  // weigh each node by its extresist capacitance
  Shares shares;
  shares.nodes = found->second;
  double total = 0.0;
  for (const std::string &node : shares.nodes) {
    auto weight = weightOfNode.find(node);
    double value = weight == weightOfNode.end() ? 0.0 : weight->second;
    shares.fractions.push_back(value);
    total += value;
  }

  // normalise, or spread evenly where extresist put nothing
  for (double &fraction : shares.fractions)
    fraction = total > 0.0 ? fraction / total : 1.0 / static_cast<double>(shares.nodes.size());
  return shares;
}

// Capacitors with ends in name order, sorted by ends and value.
std::vector<Element> sortedCapacitors(std::vector<Element> capacitors)
{
  for (Element &capacitor : capacitors)
    if (capacitor.second < capacitor.first)
      std::swap(capacitor.first, capacitor.second);
  std::sort(capacitors.begin(), capacitors.end(), [](const Element &a, const Element &b) {
    return std::tie(a.first, a.second, a.value) < std::tie(b.first, b.second, b.value);
  });
  return capacitors;
}

// Cumulative ends of a net's intervals on [0, 1], the last one exactly 1.
std::vector<double> intervalEnds(const Shares &shares)
{
  std::vector<double> ends;
  double sum = 0.0;
  for (double fraction : shares.fractions) {
    sum += fraction;
    ends.push_back(std::min(sum, 1.0));
  }
  ends.back() = 1.0;
  return ends;
}

}  // namespace

std::vector<Element> placeCapacitance(const Netlist &lumped, const Netlist &resistive, const NetMap &map)
{
  // weigh the resistive run's nodes
  // Both lists are summed in sorted order, so that shuffled input lines give the same last digits.
  std::vector<Element> weights = sortedCapacitors(resistive.capacitors);
  std::map<std::string, double> weightOfNode;
  for (const Element &capacitor : weights) {
    weightOfNode[capacitor.first] += capacitor.value;
    weightOfNode[capacitor.second] += capacitor.value;
  }

  // give no share to a node whose sum is negative
  // extresist writes a few negative capacitors (-4.8 fF on the KAPWR label of
  // lpflow_isobufsrckapwr_16), which are corrections and not places where charge sits.
  for (auto &[node, weight] : weightOfNode)
    weight = std::max(weight, 0.0);

  // split each C-only capacitor along both nets' cumulative shares
  std::vector<Element> placed;
  for (const Element &capacitor : sortedCapacitors(lumped.capacitors)) {
    if (capacitor.value < 0.0)
      throw Failure("capacitor " + capacitor.name + " of the C-only run is negative");
    if (capacitor.value == 0.0 || capacitor.first == capacitor.second)
      continue;
    Shares first = sharesOf(capacitor.first, map, weightOfNode);
    Shares second = sharesOf(capacitor.second, map, weightOfNode);
    std::vector<double> endsFirst = intervalEnds(first);
    std::vector<double> endsSecond = intervalEnds(second);
    std::size_t i = 0;
    std::size_t j = 0;
    double start = 0.0;
    while (true) {
      // take the overlap of the current pair of intervals
      double end = std::min(endsFirst[i], endsSecond[j]);
      if (end > start) {
        placed.push_back({"", first.nodes[i], second.nodes[j], capacitor.value * (end - start)});
        start = end;
      }

      // move past whichever interval ended
      bool lastFirst = i + 1 == endsFirst.size();
      bool lastSecond = j + 1 == endsSecond.size();
      if (lastFirst && lastSecond)
        break;
      if (!lastFirst && (endsFirst[i] <= endsSecond[j] || lastSecond))
        ++i;
      else
        ++j;
    }
  }

  // merge pieces between the same two nodes
  std::map<std::pair<std::string, std::string>, double> merged;
  for (const Element &piece : placed) {
    auto key = std::minmax(piece.first, piece.second);
    merged[{key.first, key.second}] += piece.value;
  }
  std::vector<Element> result;
  for (const auto &[key, value] : merged)
    result.push_back({"", key.first, key.second, value});
  return result;
}

std::map<std::string, double> capacitancePerNet(const std::vector<Element> &capacitors, const NetMap &map)
{
  std::map<std::string, double> totals;
  for (const Element &capacitor : capacitors) {
    const std::string &first = map.netOf(capacitor.first);
    const std::string &second = map.netOf(capacitor.second);
    totals[first] += capacitor.value;
    if (second != first)
      totals[second] += capacitor.value;
  }
  return totals;
}

std::map<std::pair<std::string, std::string>, double> capacitancePerPair(const std::vector<Element> &capacitors,
                                                                         const NetMap &map)
{
  std::map<std::pair<std::string, std::string>, double> totals;
  for (const Element &capacitor : capacitors) {
    auto key = std::minmax(map.netOf(capacitor.first), map.netOf(capacitor.second));
    if (key.first != key.second)
      totals[{key.first, key.second}] += capacitor.value;
  }
  return totals;
}

double totalCapacitance(const std::vector<Element> &capacitors)
{
  double total = 0.0;
  for (const Element &capacitor : capacitors)
    total += capacitor.value;
  return total;
}

}  // namespace otpole
