// Extracted cell tests on tiny_buffer

#include "extract/Canonical.hh"
#include "extract/Capacitance.hh"
#include "extract/ExtractedCell.hh"
#include "extract/KitFiles.hh"

#include "CaseFiles.hh"
#include "common/Failure.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <random>
#include <regex>
#include <sstream>

using namespace otpole;

namespace {

ExtractionRuns tinyRuns()
{
  ExtractionRuns runs;
  runs.lvs = caseNetlist("tiny.lvs.spice");
  runs.lumped = caseNetlist("tiny.lumped.spice");
  runs.resistive = caseNetlist("tiny.resistive.spice");
  runs.ports = readCdlPorts(casePath("tiny.cdl"), "tiny_buffer");
  runs.supplyNets = {"VPWR", "VGND", "VPB", "VNB"};
  return runs;
}

std::string tinyText(const ExtractionRuns &runs)
{
  ExtractedCell cell = buildExtractedCell(runs);
  requireExtractedCell(cell);
  return formatNetlist(cell.netlist, netlistHeader(runs.lumped.cell));
}

// Shuffle the element lines of a netlist and renumber extresist's sub-node suffixes, as a second
// Magic run would.
Netlist shuffledNetlist(const std::string &name, unsigned seed)
{
  std::istringstream input(caseText(name));
  std::vector<std::string> head;
  std::vector<std::string> body;
  std::string line;
  while (std::getline(input, line)) {
    if (line.empty() || line[0] == '*' || line[0] == '.')
      head.push_back(line);
    else
      body.push_back(line);
  }
  std::mt19937 generator(seed);
  std::shuffle(body.begin(), body.end(), generator);
  std::regex suffix(R"(\.([tn])([0-9]+)\b)");
  std::string text;
  for (const std::string &line : head)
    if (line.rfind(".ends", 0) != 0)
      text += line + "\n";
  for (std::string line : body) {
    std::string renumbered;
    auto begin = std::sregex_iterator(line.begin(), line.end(), suffix);
    std::size_t last = 0;
    for (auto match = begin; match != std::sregex_iterator(); ++match) {
      int number = std::stoi((*match)[2]);
      renumbered += line.substr(last, match->position() - last) + "." + (*match)[1].str() +
                    std::to_string((5 * number + 3) % 11);
      last = match->position() + match->length();
    }
    text += renumbered + line.substr(last) + "\n";
  }
  text += ".ends\n";
  std::istringstream stream(text);
  return parseSpiceNetlist(stream, name + " shuffled");
}

}  // namespace

TEST(ExtractedCell, PortsFollowTheCdlOrder)
{
  std::printf("writing tiny_buffer, whose extraction lists ports in another order than the CDL\n");
  std::string text = tinyText(tinyRuns());
  EXPECT_NE(text.find("\n.subckt tiny_buffer A VPWR VGND VNB VPB X\n"), std::string::npos);
  EXPECT_EQ(text.find(".subckt tiny_buffer A VGND"), std::string::npos);

  std::printf("refusing a CDL with a port that the layout does not have\n");
  ExtractionRuns runs = tinyRuns();
  runs.ports.push_back("KAPWR");
  EXPECT_THROW(buildExtractedCell(runs), Failure);
}

TEST(ExtractedCell, ShuffledInputGivesTheSameText)
{
  std::string reference = tinyText(tinyRuns());
  std::printf("reference netlist:\n%s", reference.c_str());
  for (unsigned seed : {1u, 2u, 3u}) {
    std::printf("writing tiny_buffer from inputs shuffled with seed %u\n", seed);
    ExtractionRuns runs = tinyRuns();
    runs.lumped = shuffledNetlist("tiny.lumped.spice", seed);
    runs.resistive = shuffledNetlist("tiny.resistive.spice", seed + 10);
    std::reverse(runs.supplyNets.begin(), runs.supplyNets.end());
    EXPECT_EQ(tinyText(runs), reference);
  }
}

TEST(ExtractedCell, WrittenCapacitanceEqualsTheCOnlyRunPerNet)
{
  std::printf("building tiny_buffer and summing capacitance per net\n");
  ExtractionRuns runs = tinyRuns();
  ExtractedCell cell = buildExtractedCell(runs);
  std::map<std::string, double> expected = capacitancePerNet(runs.lumped.capacitors, identityMap(runs.lumped));
  std::map<std::string, double> written = capacitancePerNet(cell.netlist.capacitors, cell.map);
  for (const auto &[net, value] : expected) {
    std::printf("  %s C-only %.6g F, written %.6g F\n", net.c_str(), value, written[net]);
    EXPECT_NEAR(written[net], value, 1e-9 * value + 1e-30);
  }
  EXPECT_NEAR(cell.lumpedCapacitance, 1.89e-15, 1e-27);
  EXPECT_NEAR(cell.resistiveCapacitance, 2.73e-15, 1e-27);
}

TEST(ExtractedCell, SupplyPathsOfTheTinyCell)
{
  std::printf("judging the supply paths of tiny_buffer\n");
  ExtractedCell cell = buildExtractedCell(tinyRuns());
  ASSERT_EQ(cell.supplies.worst.size(), 2u);
  for (const SupplyPath &path : cell.supplies.worst)
    std::printf("  %s\n", path.describe().c_str());
  EXPECT_EQ(cell.supplies.worst[0].net, "VPWR");
  EXPECT_NEAR(cell.supplies.worst[0].resistance, 55.5 + 270.75, 1e-9);
  EXPECT_EQ(cell.supplies.worst[1].net, "VGND");
  EXPECT_NEAR(cell.supplies.worst[1].resistance, 40.5 + 330.75, 1e-9);
  EXPECT_TRUE(cell.supplies.violations.empty());
}

TEST(ExtractedCell, RunsThatDisagreeFail)
{
  std::printf("giving the LVS run a wider device than the C-only run\n");
  ExtractionRuns runs = tinyRuns();
  runs.lvs.devices[2].width = 0.7;
  EXPECT_THROW(buildExtractedCell(runs), Failure);

  std::printf("moving a gate of the resistive run to another net\n");
  runs = tinyRuns();
  runs.resistive.devices[3].terminals[Gate] = "A.t1";
  EXPECT_THROW(buildExtractedCell(runs), Failure);

  std::printf("joining two nets with a resistor\n");
  runs = tinyRuns();
  runs.resistive.resistors.push_back({"R99", "A.n0", "X", 10.0});
  EXPECT_THROW(buildExtractedCell(runs), Failure);

  std::printf("naming a node that matches no net\n");
  runs = tinyRuns();
  runs.resistive.capacitors.push_back({"C99", "nokit.t0", "VNB", 1e-16});
  EXPECT_THROW(buildExtractedCell(runs), Failure);

  std::printf("cutting net X in two\n");
  runs = tinyRuns();
  runs.resistive.resistors.erase(runs.resistive.resistors.begin() + 14);
  ExtractedCell cell = buildExtractedCell(runs);
  EXPECT_THROW(requireExtractedCell(cell), Failure);

  std::printf("pushing a VGND source past the limit\n");
  runs = tinyRuns();
  runs.resistive.resistors[5].value = 1000.5 - 40.5;
  cell = buildExtractedCell(runs);
  EXPECT_THROW(requireExtractedCell(cell), Failure);
  runs.resistive.resistors[5].value = 999.5 - 40.5;
  cell = buildExtractedCell(runs);
  EXPECT_NO_THROW(requireExtractedCell(cell));
}

TEST(ExtractedCell, WritesFixedFormatsAndNoControlLines)
{
  std::printf("checking the written lines of tiny_buffer\n");
  std::string text = tinyText(tinyRuns());
  EXPECT_EQ(text.rfind("* tiny_buffer, extracted from the kit layout\n", 0), 0u);
  EXPECT_NE(text.find("\nX1 a_10_20.1 A.1 VGND.1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.1092 "
                      "pd=1.36 ps=1.36\n"),
            std::string::npos);
  EXPECT_NE(text.find("\nR5 VGND.0 VGND.2 330.75\n"), std::string::npos);
  EXPECT_NE(text.find("\nC10 VGND VNB 2.29687e-16\n"), std::string::npos);
  EXPECT_EQ(text.substr(text.size() - 6), ".ends\n");

  std::printf("checking that no control line or size option appears\n");
  for (const char *word : {".option", ".lib", ".include", ".param", " nf=", " m="})
    EXPECT_EQ(text.find(word), std::string::npos) << word;

  std::printf("writing nf and m where they are not 1\n");
  ExtractionRuns runs = tinyRuns();
  for (Netlist *run : {&runs.lvs, &runs.lumped, &runs.resistive}) {
    run->devices[0].fingers = 2;
    run->devices[0].multiplier = 3;
  }
  text = tinyText(runs);
  EXPECT_NE(text.find(" ps=1.36 nf=2 m=3\n"), std::string::npos);
}
