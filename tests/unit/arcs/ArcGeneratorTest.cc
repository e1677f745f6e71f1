// Arc generator tests

#include "arcs/ArcGenerator.hh"
#include "arcs/InputStates.hh"
#include "common/Failure.hh"

#include "TestFiles.hh"

#include <gtest/gtest.h>

using namespace otpole;
using namespace otpole::testing;

namespace {

const Arc &arcFrom(const std::vector<Arc> &arcs, const std::string &pin)
{
  for (const Arc &arc : arcs)
    if (arc.relatedPin == pin)
      return arc;
  throw Failure("no arc from " + pin);
}

// Check one arc completely
void expectArc(const Arc &arc, const InputVector &sideStates, TimingSense sense, Edge onRise, bool enableArc)
{
  std::cout << "  arc " << arc.name() << " " << senseName(arc.sense) << "\n";
  EXPECT_EQ(arc.outputPin, "X");
  EXPECT_EQ(arc.sideStates, sideStates);
  EXPECT_EQ(arc.sense, sense);
  ASSERT_EQ(arc.edges.size(), 2u);
  EXPECT_EQ(arc.edges[0].input, Edge::Rise);
  EXPECT_EQ(arc.edges[0].output, onRise);
  EXPECT_EQ(arc.edges[1].input, Edge::Fall);
  EXPECT_EQ(arc.edges[1].output, opposite(onRise));
  EXPECT_EQ(arc.enableArc, enableArc);
  EXPECT_EQ(arc.timingType, "combinational");
}

}  // namespace

TEST(ArcGenerator, EnablePolarityOfBothLevels)
{
  EnablePolarity high = enablePolarity(Level::High);
  EXPECT_EQ(high.inactive, Level::Low);
  EXPECT_EQ(high.assertingEdge, Edge::Rise);
  EnablePolarity low = enablePolarity(Level::Low);
  EXPECT_EQ(low.inactive, Level::High);
  EXPECT_EQ(low.assertingEdge, Edge::Fall);
}

TEST(ArcGenerator, ActiveHighEnableClampOne)
{
  // SLEEP rising asserts and drives X to 1
  std::vector<Arc> arcs = generateArcs(loadCell(cellPath("lpflow_inputiso1p_1")));
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].relatedPin, "A");
  expectArc(arcFrom(arcs, "A"), {{"SLEEP", Level::Low}}, TimingSense::PositiveUnate, Edge::Rise, false);
  expectArc(arcFrom(arcs, "SLEEP"), {{"A", Level::Low}}, TimingSense::PositiveUnate, Edge::Rise, true);
}

TEST(ArcGenerator, ActiveLowEnableClampZero)
{
  // SLEEP_B falling asserts and drives X to 0
  std::vector<Arc> arcs = generateArcs(loadCell(cellPath("lpflow_inputiso0n_1")));
  ASSERT_EQ(arcs.size(), 2u);
  expectArc(arcFrom(arcs, "A"), {{"SLEEP_B", Level::High}}, TimingSense::PositiveUnate, Edge::Rise, false);
  const Arc &enable = arcFrom(arcs, "SLEEP_B");
  expectArc(enable, {{"A", Level::High}}, TimingSense::PositiveUnate, Edge::Rise, true);
  EXPECT_EQ(enable.outputEdge(Edge::Fall), Edge::Fall);
}

TEST(ArcGenerator, ActiveHighEnableClampZero)
{
  // SLEEP rising asserts and drives X to 0, so the enable arc is negative
  for (std::string name : {"lpflow_isobufsrc_8", "lpflow_isobufsrckapwr_16"}) {
    std::cout << "  generating " << name << "\n";
    std::vector<Arc> arcs = generateArcs(loadCell(cellPath(name)));
    expectArc(arcFrom(arcs, "A"), {{"SLEEP", Level::Low}}, TimingSense::PositiveUnate, Edge::Rise, false);
    expectArc(arcFrom(arcs, "SLEEP"), {{"A", Level::High}}, TimingSense::NegativeUnate, Edge::Fall, true);
  }
}

TEST(ArcGenerator, LevelShifterSenseFromFunction)
{
  for (std::string name : {"lpflow_lsbuf_lh_isowell_tap_1", "lpflow_lsbuf_lh_hl_isowell_tap_2"}) {
    std::cout << "  generating " << name << "\n";
    std::vector<Arc> arcs = generateArcs(loadCell(cellPath(name)));
    ASSERT_EQ(arcs.size(), 1u);
    expectArc(arcs[0], {}, TimingSense::PositiveUnate, Edge::Rise, false);
  }

  // invert the function, and the sense follows it
  std::string path = mutated(cellPath("lpflow_lsbuf_lh_isowell_tap_1"), "function = \"A\"", "function = \"!A\"",
                             "inverting_shifter.toml");
  std::vector<Arc> arcs = generateArcs(loadCell(path));
  ASSERT_EQ(arcs.size(), 1u);
  expectArc(arcs[0], {}, TimingSense::NegativeUnate, Edge::Fall, false);
}

TEST(ArcGenerator, ContradictingActiveLevelNamesTheArc)
{
  CellDescription cell = loadCell(casePath("contradicting_active_level.toml"));
  std::string message = failureOf([&] { generateArcs(cell); });
  EXPECT_NE(message.find("arc SLEEP to X"), std::string::npos);
  EXPECT_NE(message.find("negative_unate"), std::string::npos);
}

TEST(ArcGenerator, ContradictingClampNamesTheArc)
{
  CellDescription cell = loadCell(casePath("contradicting_clamp.toml"));
  std::string message = failureOf([&] { generateArcs(cell); });
  EXPECT_NE(message.find("arc SLEEP_B to X"), std::string::npos);
}

TEST(ArcGenerator, ContradictingDescriptionsOfEachCell)
{
  // flip the active level, then the clamp, of every isolation cell
  for (std::string name : {"lpflow_isobufsrc_8", "lpflow_isobufsrckapwr_16", "lpflow_inputiso0n_1",
                                  "lpflow_inputiso1p_1"}) {
    CellDescription cell = loadCell(cellPath(name));
    std::string enable = cell.isolation->enablePin;
    std::cout << "  contradicting " << name << "\n";
    CellDescription wrongLevel = cell;
    wrongLevel.isolation->activeLevel = opposite(cell.isolation->activeLevel);
    EXPECT_NE(failureOf([&] { generateArcs(wrongLevel); }).find("arc " + enable + " to X"), std::string::npos);
    CellDescription wrongClamp = cell;
    wrongClamp.isolation->clamp = opposite(cell.isolation->clamp);
    EXPECT_NE(failureOf([&] { generateArcs(wrongClamp); }).find("arc " + enable + " to X"), std::string::npos);
  }
}

TEST(ArcGenerator, CheckCatchesAnInvertedEnableArc)
{
  // invert the enable arc as an inverted polarity would
  CellDescription cell = loadCell(cellPath("lpflow_inputiso1p_1"));
  BooleanFunction function = outputFunction(cell);
  Arc enable = arcFrom(generateArcs(cell), "SLEEP");
  checkArc(cell, function, enable);
  Arc inverted = enable;
  inverted.sense = TimingSense::NegativeUnate;
  for (EdgePair &pair : inverted.edges)
    pair.output = opposite(pair.output);
  EXPECT_NE(failureOf([&] { checkArc(cell, function, inverted); }).find("arc SLEEP to X: stated negative_unate"),
            std::string::npos);

  // invert the edges only
  Arc swapped = enable;
  for (EdgePair &pair : swapped.edges)
    pair.output = opposite(pair.output);
  EXPECT_NE(failureOf([&] { checkArc(cell, function, swapped); }).find("SLEEP rise is paired with X fall"),
            std::string::npos);

  // hold the data at the clamp value, where X no longer follows SLEEP
  Arc clamped = enable;
  clamped.sideStates["A"] = Level::High;
  EXPECT_NE(failureOf([&] { checkArc(cell, function, clamped); }).find("does not depend on SLEEP"), std::string::npos);

  // leave out the side state, then name a pin that is not an input
  Arc bare = enable;
  bare.sideStates.clear();
  EXPECT_THROW(checkArc(cell, function, bare), Failure);
  Arc stray = enable;
  stray.sideStates["B"] = Level::Low;
  EXPECT_THROW(checkArc(cell, function, stray), Failure);
  Arc sequential = enable;
  sequential.timingType = "rising_edge";
  EXPECT_THROW(checkArc(cell, function, sequential), Failure);
}

TEST(ArcGenerator, BinateFunctionFails)
{
  std::string path = mutated(cellPath("lpflow_inputiso1p_1"), "function = \"A | SLEEP\"", "function = \"A ^ SLEEP\"",
                             "binate_isolation.toml");
  std::string message = failureOf([&] { generateArcs(loadCell(path)); });
  EXPECT_NE(message.find("arc SLEEP to X"), std::string::npos);
}

TEST(ArcGenerator, GarbledFunctionFails)
{
  CellDescription cell = loadCell(cellPath("lpflow_inputiso1p_1"));
  cell.pins[2].function = "A |";
  EXPECT_THROW(generateArcs(cell), Failure);
  EXPECT_THROW(leakageStates(cell), Failure);
  EXPECT_THROW(truthTable(cell), Failure);
  EXPECT_THROW(functionEdges(cell), Failure);
}

TEST(ArcGenerator, AllReleaseCellsGenerate)
{
  for (const std::string &name : releaseCells()) {
    CellDescription cell = loadCell(cellPath(name));
    std::vector<Arc> arcs = generateArcs(cell);
    std::cout << "  " << name << " gives " << arcs.size() << " arcs\n";
    EXPECT_EQ(arcs.size(), cell.inputPins().size());
  }
}

TEST(InputStates, LeakageStatesInPortOrder)
{
  std::vector<LeakageState> states = leakageStates(loadCell(cellPath("lpflow_inputiso1p_1")));
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[0].when, "!A&!SLEEP");
  EXPECT_EQ(states[1].when, "!A&SLEEP");
  EXPECT_EQ(states[2].when, "A&!SLEEP");
  EXPECT_EQ(states[3].when, "A&SLEEP");
  EXPECT_EQ(states[0].output, Level::Low);
  EXPECT_EQ(states[1].output, Level::High);
  EXPECT_EQ(states[1].inputs, (InputVector{{"A", Level::Low}, {"SLEEP", Level::High}}));

  std::vector<LeakageState> shifter = leakageStates(loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1")));
  ASSERT_EQ(shifter.size(), 2u);
  EXPECT_EQ(shifter[0].when, "!A");
  EXPECT_EQ(shifter[1].when, "A");
  EXPECT_EQ(leakageStates(loadCell(cellPath("lpflow_inputiso0n_1")))[2].when, "A&!SLEEP_B");
}

TEST(InputStates, TruthTables)
{
  std::vector<TruthRow> rows = truthTable(loadCell(cellPath("lpflow_isobufsrc_8")));
  ASSERT_EQ(rows.size(), 4u);
  std::vector<Level> expected = {Level::Low, Level::Low, Level::High, Level::Low};
  for (std::size_t index = 0; index < rows.size(); ++index)
    EXPECT_EQ(rows[index].output, expected[index]) << index;
  EXPECT_EQ(rows[2].inputs, (InputVector{{"A", Level::High}, {"SLEEP", Level::Low}}));

  std::vector<TruthRow> low = truthTable(loadCell(cellPath("lpflow_inputiso0n_1")));
  EXPECT_EQ(low[3].output, Level::High);
  EXPECT_EQ(low[2].output, Level::Low);
}

TEST(InputStates, FunctionEdgesFromTheOppositeState)
{
  for (const std::string &name : releaseCells()) {
    CellDescription cell = loadCell(cellPath(name));
    BooleanFunction function = outputFunction(cell);
    std::vector<FunctionEdge> edges = functionEdges(cell);
    std::cout << "  " << name << " edges through " << edges[0].pin << "\n";
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_EQ(edges[0].output, Edge::Rise);
    EXPECT_EQ(edges[1].output, Edge::Fall);
    for (const FunctionEdge &edge : edges) {
      // check that one pin moves and the output starts opposite
      EXPECT_EQ(function.evaluate(edge.before), edge.output == Edge::Fall);
      EXPECT_EQ(function.evaluate(edge.after), edge.output == Edge::Rise);
      for (const auto &[pin, level] : edge.before)
        EXPECT_EQ(level != edge.after.at(pin), pin == edge.pin) << pin;
      EXPECT_EQ(edge.after.at(edge.pin), edge.input == Edge::Rise ? Level::High : Level::Low);
    }
  }

  // take the data pin first on an isolation cell
  std::vector<FunctionEdge> edges = functionEdges(loadCell(cellPath("lpflow_inputiso0n_1")));
  EXPECT_EQ(edges[0].pin, "A");
  EXPECT_EQ(edges[0].before, (InputVector{{"A", Level::Low}, {"SLEEP_B", Level::High}}));
  EXPECT_EQ(edges[1].pin, "A");
  EXPECT_EQ(edges[1].input, Edge::Fall);
}

TEST(InputStates, ConstantFunctionHasNoEdge)
{
  CellDescription cell = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));
  cell.pins.back().function = "A | 1";
  EXPECT_NE(failureOf([&] { functionEdges(cell); }).find("X rise"), std::string::npos);
}

TEST(InputStates, WhenConditionNeedsEveryPin)
{
  EXPECT_EQ(whenCondition({"A", "SLEEP"}, {{"A", Level::High}, {"SLEEP", Level::Low}}), "A&!SLEEP");
  EXPECT_THROW(whenCondition({"A", "SLEEP"}, {{"A", Level::High}}), Failure);
  EXPECT_EQ(allInputVectors({}).size(), 1u);
  EXPECT_THROW(allInputVectors(std::vector<std::string>(13, "A")), Failure);
}
