// Supply-path rule tests

#include "extract/SupplyPaths.hh"

#include "common/Failure.hh"

#include <gtest/gtest.h>

using namespace otpole;

namespace {

Device transistor(const std::string &name, const std::string &drain, const std::string &source,
                  const std::string &bulk)
{
  Device device;
  device.name = name;
  device.model = "sky130_fd_pr__nfet_01v8";
  device.terminals = {drain, "A", source, bulk};
  device.width = 0.42;
  device.length = 0.15;
  return device;
}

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

// One NMOS with its source on VGND.s, reached from the VGND label through two resistors.
Netlist singlePath(double ohms)
{
  Netlist netlist;
  netlist.cell = "rail";
  netlist.ports = {"A", "VGND", "X"};
  netlist.devices = {transistor("X0", "X", "VGND.s", "VGND")};
  netlist.resistors = {{"R0", "VGND", "VGND.n", 400.0}, {"R1", "VGND.n", "VGND.s", ohms - 400.0}};
  return netlist;
}

}  // namespace

TEST(SupplyPaths, JustUnderTheLimitPassesAndJustOverFails)
{
  std::printf("judging a source 999.5 ohm from VGND\n");
  Netlist under = singlePath(999.5);
  SupplyReport report = checkSupplyPaths(under, prefixMap(under), {"VGND"});
  ASSERT_EQ(report.worst.size(), 1u);
  EXPECT_NEAR(report.worst[0].resistance, 999.5, 1e-9);
  EXPECT_TRUE(report.violations.empty());
  EXPECT_NO_THROW(requireSupplyPaths(report));

  std::printf("judging a source 1000.5 ohm from VGND\n");
  Netlist over = singlePath(1000.5);
  report = checkSupplyPaths(over, prefixMap(over), {"VGND"});
  ASSERT_EQ(report.violations.size(), 1u);
  try {
    requireSupplyPaths(report);
    FAIL() << "a path of 1000.5 ohm passed";
  } catch (const Failure &failure) {
    std::string message = failure.what();
    std::printf("  %s\n", message.c_str());
    EXPECT_NE(message.find("VGND"), std::string::npos);
    EXPECT_NE(message.find("source of X0"), std::string::npos);
    EXPECT_NE(message.find("1000.5 ohm"), std::string::npos);
  }
}

TEST(SupplyPaths, TheLeastResistancePathCounts)
{
  for (int order = 0; order < 2; ++order) {
    std::printf("judging a source with a 5 kOhm path and a parallel 600 ohm path, %s listed first\n",
                order == 0 ? "5 kOhm" : "600 ohm");
    Netlist netlist = singlePath(5000.0);
    Element shortcut{"R2", "VGND", "VGND.s", 600.0};
    if (order == 0)
      netlist.resistors.push_back(shortcut);
    else
      netlist.resistors.insert(netlist.resistors.begin(), shortcut);
    SupplyReport report = checkSupplyPaths(netlist, prefixMap(netlist), {"VGND"});
    EXPECT_NEAR(report.worst[0].resistance, 600.0, 1e-9);
    EXPECT_TRUE(report.violations.empty());
  }
}

TEST(SupplyPaths, TheWorstTerminalIsNamedInEitherOrder)
{
  // two sources, 1500 ohm and 2500 ohm from the label
  Netlist netlist;
  netlist.cell = "rail";
  netlist.ports = {"A", "VGND", "X"};
  netlist.resistors = {{"R0", "VGND", "VGND.near", 1500.0}, {"R1", "VGND", "VGND.far", 2500.0}};
  Device near = transistor("Xnear", "X", "VGND.near", "VGND");
  Device far = transistor("Xfar", "X", "VGND.far", "VGND");

  for (int order = 0; order < 2; ++order) {
    std::printf("judging the two sources with the %s one first\n", order == 0 ? "nearer" : "farther");
    netlist.devices = order == 0 ? std::vector<Device>{near, far} : std::vector<Device>{far, near};
    SupplyReport report = checkSupplyPaths(netlist, prefixMap(netlist), {"VGND"});
    ASSERT_EQ(report.worst.size(), 1u);
    EXPECT_EQ(report.worst[0].device, "Xfar");
    EXPECT_NEAR(report.worst[0].resistance, 2500.0, 1e-9);
    ASSERT_EQ(report.violations.size(), 2u);
    EXPECT_EQ(report.violations[0].device, "Xfar");
    try {
      requireSupplyPaths(report);
      FAIL() << "two paths over the limit passed";
    } catch (const Failure &failure) {
      EXPECT_NE(std::string(failure.what()).find("Xfar"), std::string::npos);
      EXPECT_NE(std::string(failure.what()).find("2500 ohm"), std::string::npos);
    }
  }

  std::printf("judging two passing sources, 300 and 700 ohm, in both orders\n");
  netlist.resistors = {{"R0", "VGND", "VGND.near", 300.0}, {"R1", "VGND", "VGND.far", 700.0}};
  for (int order = 0; order < 2; ++order) {
    netlist.devices = order == 0 ? std::vector<Device>{near, far} : std::vector<Device>{far, near};
    SupplyReport report = checkSupplyPaths(netlist, prefixMap(netlist), {"VGND"});
    EXPECT_EQ(report.worst[0].device, "Xfar");
    EXPECT_NEAR(report.worst[0].resistance, 700.0, 1e-9);
  }
}

TEST(SupplyPaths, UnreachableTerminalsFailAndBulkIsNotJudged)
{
  std::printf("judging a drain that no resistor joins to its label\n");
  Netlist netlist;
  netlist.cell = "rail";
  netlist.ports = {"A", "VPWR", "VNB", "X"};
  netlist.devices = {transistor("X0", "VPWR.island", "X", "VNB.far")};
  netlist.resistors = {{"R0", "VNB", "VNB.far", 1e9}};
  SupplyReport report = checkSupplyPaths(netlist, prefixMap(netlist), {"VPWR", "VNB"});
  ASSERT_EQ(report.violations.size(), 1u);
  EXPECT_FALSE(report.violations[0].reachable);
  EXPECT_EQ(report.violations[0].net, "VPWR");
  try {
    requireSupplyPaths(report);
    FAIL() << "an unreachable drain passed";
  } catch (const Failure &failure) {
    std::printf("  %s\n", failure.what());
    EXPECT_NE(std::string(failure.what()).find("not reachable"), std::string::npos);
  }

  std::printf("judging a supply net that has no label node\n");
  netlist.devices = {transistor("X0", "X", "VGND.s", "VNB")};
  netlist.resistors = {{"R0", "VGND.s", "VGND.t", 1.0}};
  report = checkSupplyPaths(netlist, prefixMap(netlist), {"VGND"});
  ASSERT_EQ(report.violations.size(), 1u);
  EXPECT_FALSE(report.violations[0].reachable);
}
