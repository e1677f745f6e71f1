// Kit CDL and netgen report tests

#include "extract/KitFiles.hh"

#include "CaseFiles.hh"
#include "common/Failure.hh"

#include <gtest/gtest.h>

#include <sstream>

using namespace otpole;

TEST(KitFiles, CdlPortsKeepTheirOrderAcrossContinuations)
{
  std::printf("reading the ports of tiny_buffer, whose header continues on a second line\n");
  std::vector<std::string> ports = readCdlPorts(casePath("tiny.cdl"), "tiny_buffer");
  EXPECT_EQ(ports, (std::vector<std::string>{"A", "VPWR", "VGND", "VNB", "VPB", "X"}));

  std::printf("reading the ports of the cell before it\n");
  EXPECT_EQ(readCdlPorts(casePath("tiny.cdl"), "tiny_other"), (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
}

TEST(KitFiles, MissingCellOrFileFails)
{
  std::printf("asking for a cell that the CDL does not hold\n");
  EXPECT_THROW(readCdlPorts(casePath("tiny.cdl"), "nokit_buffer"), Failure);

  std::printf("asking a CDL that does not exist\n");
  EXPECT_THROW(readCdlPorts(casePath("nokit.cdl"), "tiny_buffer"), Failure);

  std::printf("reading a cell defined twice and a cell without ports\n");
  std::istringstream twice(".SUBCKT c a\n.ENDS\n.SUBCKT c a\n.ENDS\n");
  EXPECT_THROW(parseCdlPorts(twice, "c", "inline"), Failure);
  std::istringstream bare(".SUBCKT c\n.ENDS\n");
  EXPECT_THROW(parseCdlPorts(bare, "c", "inline"), Failure);
}

TEST(KitFiles, OnlyAMatchWithoutPropertyErrorsPasses)
{
  std::printf("reading a report of a unique match\n");
  EXPECT_EQ(requireLvsMatch(casePath("lvs_match.txt")), "Circuits match uniquely.");

  std::printf("reading a match with symmetries\n");
  std::istringstream symmetric("Final result: Circuits match correctly.\n");
  EXPECT_EQ(parseLvsVerdict(symmetric, "inline"), "Circuits match correctly.");

  std::printf("reading a match with property errors\n");
  EXPECT_THROW(requireLvsMatch(casePath("lvs_property_errors.txt")), Failure);

  std::printf("reading a mismatch\n");
  EXPECT_THROW(requireLvsMatch(casePath("lvs_mismatch.txt")), Failure);

  std::printf("reading a report cut off before its final result\n");
  EXPECT_THROW(requireLvsMatch(casePath("lvs_cut.txt")), Failure);

  std::printf("reading a report that does not exist\n");
  EXPECT_THROW(requireLvsMatch(casePath("nokit.lvs.txt")), Failure);

  std::printf("reading a report with two final results\n");
  std::istringstream two("Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n");
  EXPECT_THROW(parseLvsVerdict(two, "inline"), Failure);
}
