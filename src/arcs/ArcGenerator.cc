// Arc generator

#include "arcs/ArcGenerator.hh"

#include "arcs/InputStates.hh"
#include "common/Failure.hh"

#include <algorithm>

namespace otpole {

std::string Arc::name() const
{
  return relatedPin + " to " + outputPin;
}

Edge Arc::outputEdge(Edge input) const
{
  for (const EdgePair &pair : edges)
    if (pair.input == input)
      return pair.output;
  throw Failure("arc " + name() + " pairs no output edge with input " + edgeName(input));
}

EnablePolarity enablePolarity(Level activeLevel)
{
  // assert by moving to the active level
  if (activeLevel == Level::High)
    return {Level::Low, Edge::Rise};
  return {Level::High, Edge::Fall};
}

namespace {

std::string describe(const InputVector &inputs)
{
  if (inputs.empty())
    return "no side state";
  std::string text;
  for (const auto &[pin, level] : inputs)
    text += (text.empty() ? "" : " ") + pin + "=" + (isHigh(level) ? "1" : "0");
  return text;
}

std::string arcLabel(const CellDescription &cell, const Arc &arc)
{
  return cell.name + " arc " + arc.name();
}

// Evaluate the output with the pin low and high
std::pair<bool, bool> cofactorsAt(const BooleanFunction &function, const std::string &pin, InputVector inputs)
{
  inputs[pin] = Level::Low;
  bool low = function.evaluate(inputs);
  inputs[pin] = Level::High;
  bool high = function.evaluate(inputs);
  return {low, high};
}

std::vector<EdgePair> edgesOfSense(TimingSense sense)
{
  return {{Edge::Rise, outputEdge(sense, Edge::Rise)}, {Edge::Fall, outputEdge(sense, Edge::Fall)}};
}

// Build an arc whose sense is read from the function at the side states
Arc arcFromFunction(const CellDescription &cell, const BooleanFunction &function, const std::string &pin,
                    const InputVector &sideStates)
{
  Arc arc;
  arc.relatedPin = pin;
  arc.outputPin = cell.outputPin().name;
  arc.sideStates = sideStates;
  auto [low, high] = cofactorsAt(function, pin, sideStates);
  if (low == high)
    throw Failure(arcLabel(cell, arc) + ": with " + describe(sideStates) + " the function " + function.text() +
                  " holds " + arc.outputPin + " at " + (low ? "1" : "0") + ", so it does not depend on " + pin);
  arc.sense = high ? TimingSense::PositiveUnate : TimingSense::NegativeUnate;
  arc.edges = edgesOfSense(arc.sense);
  return arc;
}

// Find the first side state of the other inputs under which the output follows the pin
InputVector sensitisingState(const CellDescription &cell, const BooleanFunction &function, const std::string &pin)
{
  std::vector<std::string> others;
  for (const std::string &input : cell.inputPins())
    if (input != pin)
      others.push_back(input);
  BooleanFunction difference = booleanDifference(function, pin);
  for (const InputVector &state : allInputVectors(others))
    if (difference.evaluate(state))
      return state;
  throw Failure(cell.name + " arc " + pin + " to " + cell.outputPin().name + ": the function " + function.text() +
                " does not depend on " + pin);
}

// Build the enable arc from "asserting the enable drives the output to the clamp value"
Arc enableArcOf(const CellDescription &cell, const IsolationSpec &isolation, const EnablePolarity &polarity)
{
  Arc arc;
  arc.relatedPin = isolation.enablePin;
  arc.outputPin = cell.outputPin().name;
  arc.enableArc = true;

  // hold the data at the value that the clamp does not force
  for (const std::string &input : cell.inputPins())
    if (input != isolation.enablePin)
      arc.sideStates[input] = opposite(isolation.clamp);

  // pair asserting with the move to the clamp value
  Edge toClamp = isHigh(isolation.clamp) ? Edge::Rise : Edge::Fall;
  EdgePair asserting{polarity.assertingEdge, toClamp};
  EdgePair releasing{opposite(polarity.assertingEdge), opposite(toClamp)};
  arc.edges = asserting.input == Edge::Rise ? std::vector<EdgePair>{asserting, releasing}
                                            : std::vector<EdgePair>{releasing, asserting};
  arc.sense = arc.outputEdge(Edge::Rise) == Edge::Rise ? TimingSense::PositiveUnate : TimingSense::NegativeUnate;
  return arc;
}

// Check that the asserted enable forces the clamp value whatever the data
void checkClamp(const CellDescription &cell, const BooleanFunction &function, const IsolationSpec &isolation,
                const EnablePolarity &polarity)
{
  Level active = opposite(polarity.inactive);
  for (InputVector inputs : allInputVectors(cell.inputPins())) {
    if (inputs[isolation.enablePin] != active)
      continue;
    if (levelOf(function.evaluate(inputs)) != isolation.clamp)
      throw Failure(cell.name + " arc " + isolation.enablePin + " to " + cell.outputPin().name + ": with " +
                    describe(inputs) + " the function " + function.text() + " does not give the clamp value " +
                    (isHigh(isolation.clamp) ? "1" : "0"));
  }
}

// Build an isolation cell's arcs from its polarity and clamp
std::vector<Arc> isolationArcs(const CellDescription &cell, const BooleanFunction &function)
{
  if (!cell.isolation)
    throw Failure(cell.name + ": an isolation cell without an enable description");
  const IsolationSpec &isolation = *cell.isolation;
  EnablePolarity polarity = enablePolarity(isolation.activeLevel);

  // check the enable arc first, since its sense comes from the description alone
  Arc enableArc = enableArcOf(cell, isolation, polarity);
  checkArc(cell, function, enableArc);
  checkClamp(cell, function, isolation, polarity);

  // build the data arcs with the enable released
  std::vector<Arc> arcs;
  for (const std::string &pin : cell.inputPins()) {
    if (pin == isolation.enablePin) {
      arcs.push_back(enableArc);
      continue;
    }
    arcs.push_back(arcFromFunction(cell, function, pin, {{isolation.enablePin, polarity.inactive}}));
    checkArc(cell, function, arcs.back());
  }
  return arcs;
}

}  // namespace

std::vector<Arc> generateArcs(const CellDescription &cell)
{
  BooleanFunction function = outputFunction(cell);
  if (cell.kind == CellKind::Isolation)
    return isolationArcs(cell, function);

  // take a level shifter's senses from the function
  std::vector<Arc> arcs;
  for (const std::string &pin : cell.inputPins())
    arcs.push_back(arcFromFunction(cell, function, pin, sensitisingState(cell, function, pin)));

  // check every arc against the function
  for (const Arc &arc : arcs)
    checkArc(cell, function, arc);
  return arcs;
}

void checkArc(const CellDescription &cell, const BooleanFunction &function, const Arc &arc)
{
  std::string label = arcLabel(cell, arc);

  // check the pins and the side states
  if (arc.outputPin != cell.outputPin().name)
    throw Failure(label + ": " + arc.outputPin + " is not the output");
  if (arc.timingType != "combinational")
    throw Failure(label + ": timing type " + arc.timingType + " is not combinational");
  std::vector<std::string> inputs = cell.inputPins();
  if (std::find(inputs.begin(), inputs.end(), arc.relatedPin) == inputs.end())
    throw Failure(label + ": " + arc.relatedPin + " is not an input");
  for (const std::string &input : inputs) {
    bool held = arc.sideStates.count(input) > 0;
    if (input == arc.relatedPin && held)
      throw Failure(label + ": the side states hold the related pin");
    if (input != arc.relatedPin && !held)
      throw Failure(label + ": no side state for " + input);
  }
  if (arc.sideStates.size() != inputs.size() - 1)
    throw Failure(label + ": a side state for a pin that is not an input");

  // check that the side states make the output depend on the pin
  bool depends = booleanDifference(function, arc.relatedPin).evaluate(arc.sideStates);
  auto [low, high] = cofactorsAt(function, arc.relatedPin, arc.sideStates);
  if (!depends)
    throw Failure(label + ": with " + describe(arc.sideStates) + " the function " + function.text() + " holds " +
                  arc.outputPin + " at " + (low ? "1" : "0") + ", so it does not depend on " + arc.relatedPin);

  // check the sense against the cofactors
  TimingSense functionSense = high ? TimingSense::PositiveUnate : TimingSense::NegativeUnate;
  if (arc.sense != functionSense)
    throw Failure(label + ": stated " + senseName(arc.sense) + ", but with " + describe(arc.sideStates) +
                  " the function " + function.text() + " is " + senseName(functionSense));

  // check that no other side state reverses the sense
  std::vector<std::string> others;
  for (const std::string &input : inputs)
    if (input != arc.relatedPin)
      others.push_back(input);
  for (const InputVector &state : allInputVectors(others)) {
    auto [otherLow, otherHigh] = cofactorsAt(function, arc.relatedPin, state);
    if (otherLow != otherHigh && otherHigh != high)
      throw Failure(label + ": the function " + function.text() + " is not unate in " + arc.relatedPin +
                    ", it reverses with " + describe(state));
  }

  // check each edge pairing
  if (arc.edges.size() != 2 || arc.edges[0].input != Edge::Rise || arc.edges[1].input != Edge::Fall)
    throw Failure(label + ": expected one pairing for the input rise and then one for the input fall");
  for (const EdgePair &pair : arc.edges) {
    bool after = pair.input == Edge::Rise ? high : low;
    Edge expected = after ? Edge::Rise : Edge::Fall;
    if (pair.output != expected)
      throw Failure(label + ": " + arc.relatedPin + " " + edgeName(pair.input) + " is paired with " +
                    arc.outputPin + " " + edgeName(pair.output) + ", but the function gives " +
                    arc.outputPin + " " + edgeName(expected));
  }
}

}  // namespace otpole
