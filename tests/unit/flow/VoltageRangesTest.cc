// Level shifter voltage range tests

#include "common/Failure.hh"
#include "flow/VoltageRanges.hh"

#include <gtest/gtest.h>

#include <map>
#include <sstream>
#include <utility>

using namespace otpole;

namespace {

// A synthetic cell that switches where its rule says and counts its runs.
struct SyntheticCell
{
  explicit SyntheticCell(std::function<bool(int, int)> rule) : switches(std::move(rule)) {}

  std::function<bool(int, int)> switches;
  int runs = 0;
  std::map<std::pair<int, int>, int> runsAt;

  PairProbe probe()
  {
    return [this](const RailPair &pair) {
      ++runs;
      ++runsAt[{pair.inputMillivolts, pair.outputMillivolts}];
      bool on = switches(pair.inputMillivolts, pair.outputMillivolts);
      return PairOutcome{pair, on, on ? "X rose in 512 ps and fell in 431 ps" : "X at 13 nV 2 ns after A rose"};
    };
  }
};

RangeSettings stated(int inputLow, int inputHigh, int outputLow, int outputHigh)
{
  RangeSettings settings;
  settings.statedInput = {inputLow, inputHigh};
  settings.statedOutput = {outputLow, outputHigh};
  return settings;
}

void expectRange(const MillivoltRange &range, int low, int high)
{
  EXPECT_EQ(range.lowMillivolts, low);
  EXPECT_EQ(range.highMillivolts, high);
}

void expectPair(const PairOutcome &outcome, int input, int output)
{
  EXPECT_EQ(outcome.pair.inputMillivolts, input);
  EXPECT_EQ(outcome.pair.outputMillivolts, output);
}

void expectFailureNaming(const RangeSettings &settings, const std::string &value)
{
  SyntheticCell cell{[](int, int) { return true; }};
  try {
    proveRanges(settings, cell.probe());
    ADD_FAILURE() << "settings naming " << value << " were accepted";
  } catch (const Failure &failure) {
    EXPECT_NE(std::string(failure.what()).find(value), std::string::npos) << failure.what();
  }
  EXPECT_EQ(cell.runs, 0);
}

struct RunStopped
{
};

}  // namespace

TEST(VoltageRanges, StatedRangesPassAndEndsFindFirstFailingPairs)
{
  std::printf("proving 1.20..2.10 V on both rails and scanning the ends outward\n");
  SyntheticCell cell{[](int input, int output) { return input >= output - 900 && output >= 1050; }};
  RangeProof proof = proveRanges(stated(1200, 2100, 1200, 2100), cell.probe());
  ASSERT_TRUE(proof.proven);
  expectRange(proof.input, 1200, 2100);
  expectRange(proof.output, 1200, 2100);
  ASSERT_EQ(proof.ends.size(), 4u);

  // input low fails one step out
  EXPECT_EQ(proof.ends[0].name, "input low");
  ASSERT_TRUE(proof.ends[0].firstFailing);
  expectPair(*proof.ends[0].firstFailing, 1150, 2100);
  EXPECT_TRUE(proof.ends[0].passedOutside.empty());

  // output low fails four steps out
  EXPECT_EQ(proof.ends[2].name, "output low");
  ASSERT_TRUE(proof.ends[2].firstFailing);
  expectPair(*proof.ends[2].firstFailing, 2100, 1000);
  ASSERT_EQ(proof.ends[2].passedOutside.size(), 3u);
  expectPair(proof.ends[2].passedOutside[0], 2100, 1150);

  // the high ends sit on the domain's edge
  for (int index : {1, 3}) {
    EXPECT_TRUE(proof.ends[index].atDomainEdge);
    EXPECT_FALSE(proof.ends[index].firstFailing);
    EXPECT_TRUE(proof.ends[index].passedOutside.empty());
  }
  EXPECT_EQ(proof.tried.size(), 9u);
}

TEST(VoltageRanges, BoundaryOneStepInsideRaisesInputLowOnce)
{
  std::printf("moving the input boundary from the stated low end to one step inside it\n");
  SyntheticCell onEnd{[](int input, int) { return input >= 1200; }};
  RangeProof kept = proveRanges(stated(1200, 2100, 1200, 2100), onEnd.probe());
  ASSERT_TRUE(kept.proven);
  expectRange(kept.input, 1200, 2100);

  SyntheticCell inside{[](int input, int) { return input >= 1250; }};
  RangeProof raised = proveRanges(stated(1200, 2100, 1200, 2100), inside.probe());
  ASSERT_TRUE(raised.proven);
  expectRange(raised.input, 1250, 2100);
  expectRange(raised.output, 1200, 2100);
  ASSERT_TRUE(raised.ends[0].firstFailing);
  expectPair(*raised.ends[0].firstFailing, 1200, 2100);
}

TEST(VoltageRanges, FailingReversePairRaisesOutputLow)
{
  std::printf("narrowing on a high input into a low output\n");
  SyntheticCell cell{[](int, int output) { return output >= 1300; }};
  RangeProof proof = proveRanges(stated(1200, 2100, 1200, 2100), cell.probe());
  ASSERT_TRUE(proof.proven);
  expectRange(proof.input, 1200, 2100);
  expectRange(proof.output, 1300, 2100);
  ASSERT_TRUE(proof.ends[2].firstFailing);
  expectPair(*proof.ends[2].firstFailing, 2100, 1250);
}

TEST(VoltageRanges, FailingHighPairLowersOutputHigh)
{
  std::printf("narrowing on both rails high together\n");
  SyntheticCell cell{[](int input, int output) { return input + output <= 4100; }};
  RangeProof proof = proveRanges(stated(1200, 2100, 1200, 2100), cell.probe());
  ASSERT_TRUE(proof.proven);
  expectRange(proof.input, 1200, 2100);
  expectRange(proof.output, 1200, 2000);

  // the output high end holds the input low, where the cell still switches
  const RangeEnd &high = proof.ends[3];
  EXPECT_FALSE(high.atDomainEdge);
  EXPECT_FALSE(high.firstFailing);
  ASSERT_EQ(high.passedOutside.size(), 2u);
  expectPair(high.passedOutside[1], 1200, 2100);
}

TEST(VoltageRanges, UnequalThresholdsMoveTheBlamedEnd)
{
  std::printf("checking a deeper input limit and then a deeper output limit\n");
  SyntheticCell inputDeeper{[](int input, int output) { return input >= 1300 && output >= 1250; }};
  RangeProof first = proveRanges(stated(1200, 2100, 1200, 2100), inputDeeper.probe());
  ASSERT_TRUE(first.proven);
  expectRange(first.input, 1300, 2100);
  expectRange(first.output, 1250, 2100);

  SyntheticCell outputDeeper{[](int input, int output) { return input >= 1250 && output >= 1300; }};
  RangeProof second = proveRanges(stated(1200, 2100, 1200, 2100), outputDeeper.probe());
  ASSERT_TRUE(second.proven);
  expectRange(second.input, 1250, 2100);
  expectRange(second.output, 1300, 2100);
}

TEST(VoltageRanges, NothingSwitchesIsNotProven)
{
  std::printf("running a cell that never switches\n");
  SyntheticCell cell{[](int, int) { return false; }};
  RangeProof proof = proveRanges(stated(1200, 2100, 1200, 2100), cell.probe());
  EXPECT_FALSE(proof.proven);
  EXPECT_TRUE(proof.ends.empty());
  EXPECT_EQ(proof.tried.size(), 19u);
  EXPECT_NE(proof.reason.find("input range emptied"), std::string::npos) << proof.reason;
  EXPECT_NE(proof.reason.find("input 2.10 V output 2.10 V: X at 13 nV"), std::string::npos) << proof.reason;
}

TEST(VoltageRanges, EachPairIsProbedOnce)
{
  std::printf("counting probe runs while narrowing revisits pairs\n");
  SyntheticCell cell{[](int, int output) { return output >= 1300; }};
  RangeProof proof = proveRanges(stated(1200, 2100, 1200, 2100), cell.probe());
  EXPECT_EQ(cell.runs, static_cast<int>(proof.tried.size()));
  EXPECT_EQ(cell.runs, 14);
  for (const auto &[pair, runs] : cell.runsAt)
    EXPECT_EQ(runs, 1) << pair.first << " mV in, " << pair.second << " mV out";
}

TEST(VoltageRanges, BadSettingsFail)
{
  std::printf("checking settings out of order, off the grid, outside the domain and without a step\n");
  expectFailureNaming(stated(2100, 1200, 1200, 2100), "2100");
  expectFailureNaming(stated(1200, 2100, 1225, 2100), "1225");
  expectFailureNaming(stated(750, 2100, 1200, 2100), "750");
  RangeSettings noStep = stated(1200, 2100, 1200, 2100);
  noStep.stepMillivolts = 0;
  expectFailureNaming(noStep, "step 0");
  RangeSettings noRuns = stated(1200, 2100, 1200, 2100);
  noRuns.maximumRuns = 0;
  expectFailureNaming(noRuns, "maximum runs 0");
  RangeSettings offGridInput = stated(1200, 2100, 1200, 2100);
  offGridInput.inputDomain.highMillivolts = 2125;
  expectFailureNaming(offGridInput, "input domain high 2125");
  RangeSettings offGridOutput = stated(1200, 2100, 1200, 2100);
  offGridOutput.outputDomain.highMillivolts = 2125;
  expectFailureNaming(offGridOutput, "output domain high 2125");
  RangeSettings outsideOutput = stated(1200, 2100, 1200, 2100);
  outsideOutput.outputDomain = {800, 2000};
  expectFailureNaming(outsideOutput, "stated output range 1200..2100 mV is outside the domain 800..2000");
  EXPECT_THROW(proveRanges(stated(1200, 2100, 1200, 2100), PairProbe()), Failure);
}

TEST(VoltageRanges, EachRailScansToItsOwnDomain)
{
  // give the input rail the narrower domain, then the output rail
  std::printf("scanning with the input domain 1.00..1.50 V and the output domain 1.20..2.10 V\n");
  RangeSettings narrowInput = stated(1200, 1500, 1200, 2100);
  narrowInput.inputDomain = {1000, 1500};
  narrowInput.outputDomain = {1200, 2100};
  SyntheticCell first{[](int, int) { return true; }};
  RangeProof inputProof = proveRanges(narrowInput, first.probe());
  ASSERT_TRUE(inputProof.proven);
  ASSERT_EQ(inputProof.ends.size(), 4u);
  EXPECT_EQ(inputProof.ends[0].passedOutside.size(), 4u);
  expectPair(inputProof.ends[0].passedOutside.back(), 1000, 2100);
  for (int index : {1, 2, 3})
    EXPECT_TRUE(inputProof.ends[index].atDomainEdge) << inputProof.ends[index].name;

  std::printf("scanning with the input domain 1.20..2.10 V and the output domain 1.00..1.50 V\n");
  RangeSettings narrowOutput = stated(1200, 2100, 1200, 1500);
  narrowOutput.inputDomain = {1200, 2100};
  narrowOutput.outputDomain = {1000, 1500};
  SyntheticCell second{[](int, int) { return true; }};
  RangeProof outputProof = proveRanges(narrowOutput, second.probe());
  ASSERT_TRUE(outputProof.proven);
  ASSERT_EQ(outputProof.ends.size(), 4u);
  EXPECT_EQ(outputProof.ends[2].passedOutside.size(), 4u);
  expectPair(outputProof.ends[2].passedOutside.back(), 2100, 1000);
  for (int index : {0, 1, 3})
    EXPECT_TRUE(outputProof.ends[index].atDomainEdge) << outputProof.ends[index].name;

  // run no pair outside either domain
  for (const SyntheticCell *cell : {&first, &second})
    for (const auto &[pair, runs] : cell->runsAt) {
      const RangeSettings &settings = cell == &first ? narrowInput : narrowOutput;
      EXPECT_GE(pair.first, settings.inputDomain.lowMillivolts);
      EXPECT_LE(pair.first, settings.inputDomain.highMillivolts);
      EXPECT_GE(pair.second, settings.outputDomain.lowMillivolts);
      EXPECT_LE(pair.second, settings.outputDomain.highMillivolts);
    }
}

TEST(VoltageRanges, GarbledOrStoppedProbeFails)
{
  std::printf("checking an answer for another pair, an empty seen text and a stopped run\n");
  PairProbe shifted = [](const RailPair &pair) {
    return PairOutcome{{pair.inputMillivolts + 50, pair.outputMillivolts}, true, "X rose in 512 ps"};
  };
  EXPECT_THROW(proveRanges(stated(1200, 2100, 1200, 2100), shifted), Failure);
  PairProbe silent = [](const RailPair &pair) { return PairOutcome{pair, true, ""}; };
  EXPECT_THROW(proveRanges(stated(1200, 2100, 1200, 2100), silent), Failure);
  PairProbe stopped = [](const RailPair &) -> PairOutcome { throw RunStopped(); };
  EXPECT_THROW(proveRanges(stated(1200, 2100, 1200, 2100), stopped), RunStopped);
}

TEST(VoltageRanges, RunLimitJustPastFails)
{
  std::printf("allowing exactly the 9 runs needed and then one fewer\n");
  auto rule = [](int input, int output) { return input >= output - 900 && output >= 1050; };
  RangeSettings settings = stated(1200, 2100, 1200, 2100);
  settings.maximumRuns = 9;
  SyntheticCell enough{rule};
  EXPECT_TRUE(proveRanges(settings, enough.probe()).proven);
  settings.maximumRuns = 8;
  SyntheticCell scant{rule};
  EXPECT_THROW(proveRanges(settings, scant.probe()), Failure);
  EXPECT_EQ(scant.runs, 8);
}

TEST(VoltageRanges, WriterNamesClaimsPairsAndEnds)
{
  std::printf("writing a proven claim and one that is not proven\n");
  SyntheticCell cell{[](int input, int output) { return input + output <= 4100 && input >= 1150; }};
  std::ostringstream proven;
  writeRangeProof(proveRanges(stated(1200, 2100, 1200, 2100), cell.probe()), proven);
  std::string text = proven.str();
  EXPECT_NE(text.find("input_voltage_range 1.20 V to 2.10 V"), std::string::npos) << text;
  EXPECT_NE(text.find("output_voltage_range 1.20 V to 2.00 V"), std::string::npos) << text;
  EXPECT_NE(text.find("2.10 V in, 2.10 V out, FAIL, X at 13 nV"), std::string::npos) << text;
  EXPECT_NE(text.find("first failing 1.10 V in, 2.00 V out"), std::string::npos) << text;
  EXPECT_NE(text.find("input high 2.10 V with the other rail at 1.20 V: at the domain's edge"), std::string::npos)
      << text;
  EXPECT_NE(text.find("output high 2.00 V with the other rail at 1.20 V: none within the domain"), std::string::npos)
      << text;

  SyntheticCell dead{[](int, int) { return false; }};
  std::ostringstream failed;
  writeRangeProof(proveRanges(stated(2000, 2100, 1200, 2100), dead.probe()), failed);
  EXPECT_NE(failed.str().find("No ranges are claimed: the input range emptied"), std::string::npos) << failed.str();
}
