// Capacitance placement tests

#include "extract/Capacitance.hh"

#include "CaseFiles.hh"
#include "common/Failure.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace otpole;

namespace {

// A map where each node's net is its name up to the first dot.
NetMap prefixMap(const Netlist &netlist)
{
  NetMap map;
  for (const std::string &node : nodesOf(netlist)) {
    std::string net = node.substr(0, node.find('.'));
    map.netOfNode[node] = net;
    map.nodesOfNet[net].push_back(node);
  }
  return map;
}

Netlist twoNetCase()
{
  Netlist netlist;
  netlist.cell = "pair";
  netlist.ports = {"A", "B"};
  netlist.resistors = {{"R0", "A", "A.1", 10.0}, {"R1", "A.1", "A.2", 10.0}, {"R2", "B", "B.1", 10.0}};
  return netlist;
}

void expectNear(double actual, double expected)
{
  EXPECT_NEAR(actual, expected, 1e-12 * std::max(1.0, std::fabs(expected)) + 1e-30);
}

}  // namespace

TEST(Capacitance, TotalsOfTheTinyCellEqualTheCOnlyRun)
{
  std::printf("placing the C-only capacitance of tiny_buffer on its sub-nodes\n");
  Netlist lumped = caseNetlist("tiny.lumped.spice");
  Netlist resistive = caseNetlist("tiny.resistive.spice");
  NetMap map = mapSubNodes(resistive, lumped);
  std::vector<Element> placed = placeCapacitance(lumped, resistive, map);

  std::printf("comparing per-net totals\n");
  std::map<std::string, double> expected = capacitancePerNet(lumped.capacitors, identityMap(lumped));
  std::map<std::string, double> actual = capacitancePerNet(placed, map);
  ASSERT_EQ(actual.size(), expected.size());
  for (const auto &[net, value] : expected) {
    std::printf("  %s C-only %.6g F, placed %.6g F\n", net.c_str(), value, actual[net]);
    expectNear(actual[net], value);
  }

  std::printf("comparing per-pair totals\n");
  auto expectedPairs = capacitancePerPair(lumped.capacitors, identityMap(lumped));
  auto actualPairs = capacitancePerPair(placed, map);
  for (const auto &[pair, value] : expectedPairs)
    expectNear(actualPairs[pair], value);
  EXPECT_NEAR(totalCapacitance(placed), totalCapacitance(lumped.capacitors), 1e-27);

  std::printf("checking that the extresist run counted more\n");
  EXPECT_GT(totalCapacitance(resistive.capacitors), totalCapacitance(lumped.capacitors));
}

TEST(Capacitance, SharesFollowTheExtresistWeights)
{
  std::printf("splitting 3 fF between A (weights 1, 2, 0) and B (weights 1, 1)\n");
  Netlist lumped;
  lumped.cell = "pair";
  lumped.ports = {"A", "B"};
  lumped.capacitors = {{"C0", "A", "B", 3e-15}};
  Netlist resistive = twoNetCase();
  resistive.capacitors = {{"C0", "A", "G", 1e-15}, {"C1", "A.1", "G", 2e-15}, {"C2", "B", "G", 1e-15},
                          {"C3", "B.1", "G", 1e-15}};
  NetMap map = prefixMap(resistive);
  std::vector<Element> placed = placeCapacitance(lumped, resistive, map);

  // sum what each node carries
  std::map<std::string, double> onNode;
  for (const Element &capacitor : placed) {
    onNode[capacitor.first] += capacitor.value;
    onNode[capacitor.second] += capacitor.value;
  }
  expectNear(onNode["A"], 1e-15);
  expectNear(onNode["A.1"], 2e-15);
  EXPECT_EQ(onNode.count("A.2"), 0u);
  expectNear(onNode["B"], 1.5e-15);
  expectNear(onNode["B.1"], 1.5e-15);
  EXPECT_LE(placed.size(), 3u + 2u - 1u);
}

TEST(Capacitance, ZeroAndNegativeWeights)
{
  std::printf("spreading evenly over a net that extresist gave no capacitance\n");
  Netlist lumped;
  lumped.cell = "pair";
  lumped.ports = {"A", "B"};
  lumped.capacitors = {{"C0", "A", "B", 3e-15}};
  Netlist resistive = twoNetCase();
  NetMap map = prefixMap(resistive);
  std::map<std::string, double> onNode;
  for (const Element &capacitor : placeCapacitance(lumped, resistive, map)) {
    onNode[capacitor.first] += capacitor.value;
    onNode[capacitor.second] += capacitor.value;
  }
  expectNear(onNode["A"], 1e-15);
  expectNear(onNode["A.1"], 1e-15);
  expectNear(onNode["A.2"], 1e-15);

  std::printf("giving no share to a node whose extresist sum is negative\n");
  resistive.capacitors = {{"C0", "A", "G", -4e-15}, {"C1", "A.1", "G", 1e-15}, {"C2", "A.2", "G", 3e-15}};
  onNode.clear();
  for (const Element &capacitor : placeCapacitance(lumped, resistive, map)) {
    onNode[capacitor.first] += capacitor.value;
    onNode[capacitor.second] += capacitor.value;
  }
  EXPECT_EQ(onNode.count("A"), 0u);
  expectNear(onNode["A.1"], 0.75e-15);
  expectNear(onNode["A.2"], 2.25e-15);
}

TEST(Capacitance, BadCOnlyInputFails)
{
  Netlist resistive = twoNetCase();
  NetMap map = prefixMap(resistive);

  std::printf("placing a negative C-only capacitor\n");
  Netlist lumped;
  lumped.capacitors = {{"C0", "A", "B", -1e-15}};
  EXPECT_THROW(placeCapacitance(lumped, resistive, map), Failure);

  std::printf("placing a capacitor on a net that the resistive run does not have\n");
  lumped.capacitors = {{"C0", "A", "nokit", 1e-15}};
  EXPECT_THROW(placeCapacitance(lumped, resistive, map), Failure);
}
