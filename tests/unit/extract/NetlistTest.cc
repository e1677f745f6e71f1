// Netlist reader tests

#include "extract/Netlist.hh"

#include "CaseFiles.hh"
#include "common/Failure.hh"

#include <gtest/gtest.h>

#include <sstream>

using namespace otpole;

namespace {

Netlist parseText(const std::string &text)
{
  std::istringstream stream(text);
  return parseSpiceNetlist(stream, "inline");
}

}  // namespace

TEST(Netlist, ReadsNumbersWithScaleSuffixes)
{
  std::printf("reading numbers with suffixes\n");
  EXPECT_DOUBLE_EQ(parseSpiceNumber("0.09136f"), 0.09136e-15);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("253.421"), 253.421);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1.5k"), 1500.0);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2Meg"), 2e6);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("-4.81234f"), -4.81234e-15);

  std::printf("rejecting garbled numbers\n");
  EXPECT_THROW(parseSpiceNumber(""), Failure);
  EXPECT_THROW(parseSpiceNumber("f"), Failure);
  EXPECT_THROW(parseSpiceNumber("1.5x"), Failure);
  EXPECT_THROW(parseSpiceNumber("nan"), Failure);
}

TEST(Netlist, ReadsTheThreeRunsOfTheTinyCell)
{
  std::printf("reading the LVS, C-only and resistive netlists of tiny_buffer\n");
  Netlist lvs = caseNetlist("tiny.lvs.spice");
  Netlist lumped = caseNetlist("tiny.lumped.spice");
  Netlist resistive = caseNetlist("tiny.resistive.spice");
  EXPECT_EQ(lvs.cell, "tiny_buffer");
  EXPECT_EQ(lvs.devices.size(), 4u);
  EXPECT_EQ(lvs.devices[3].terminals[Gate], "a_10_20#");
  EXPECT_DOUBLE_EQ(lvs.devices[3].width, 1.0);
  EXPECT_DOUBLE_EQ(lvs.devices[3].drainArea, 0.26);
  EXPECT_EQ(lumped.capacitors.size(), 12u);
  EXPECT_EQ(resistive.resistors.size(), 15u);
  EXPECT_EQ(resistive.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));
}

TEST(Netlist, MissingOrGarbledFilesFail)
{
  std::printf("reading a file that does not exist\n");
  EXPECT_THROW(readSpiceNetlist(casePath("nokit.spice")), Failure);

  std::printf("reading a file cut off inside its .subckt\n");
  EXPECT_THROW(caseNetlist("garbled.spice"), Failure);

  std::printf("reading netlists with a wrong statement each\n");
  const std::string device = "X0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1\n";
  EXPECT_NO_THROW(parseText(".subckt c a\n" + device + ".ends\n"));
  EXPECT_THROW(parseText(""), Failure);
  EXPECT_THROW(parseText(".subckt c a\n.ends\n"), Failure);
  EXPECT_THROW(parseText(".subckt c a\n" + device + ".option scale=1u\n.ends\n"), Failure);
  EXPECT_THROW(parseText(".subckt c a\n" + device + ".ends\n.subckt d a\n" + device + ".ends\n"), Failure);
  EXPECT_THROW(parseText(device + ".subckt c a\n" + device + ".ends\n"), Failure);
  EXPECT_THROW(parseText(".subckt c a\nX0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1\n.ends\n"),
               Failure);
  EXPECT_THROW(parseText(".subckt c a\nX0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1 "
                         "sa=0.2\n.ends\n"),
               Failure);
  EXPECT_THROW(parseText(".subckt c a\nX0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1 "
                         "m=1.5\n.ends\n"),
               Failure);
  EXPECT_THROW(parseText(".subckt c a\n" + device + "R0 a b\n.ends\n"), Failure);
  EXPECT_THROW(parseText(".subckt c a\n" + device + "C0 a b 1q\n.ends\n"), Failure);
  EXPECT_THROW(parseText("+ a\n.subckt c a\n" + device + ".ends\n"), Failure);
}
