// Input states of a cell

#include "arcs/InputStates.hh"

#include "common/Failure.hh"

namespace otpole {

namespace {

// Keep enumeration small, since every vector becomes a DC solve and a leakage run
constexpr std::size_t mostInputs = 12;

}  // namespace

std::vector<InputVector> allInputVectors(const std::vector<std::string> &pins)
{
  if (pins.size() > mostInputs)
    throw Failure("input vectors of " + std::to_string(pins.size()) + " pins, more than " +
                  std::to_string(mostInputs));
  std::vector<InputVector> vectors;
  std::size_t count = std::size_t(1) << pins.size();
  for (std::size_t code = 0; code < count; ++code) {
    InputVector inputs;
    for (std::size_t index = 0; index < pins.size(); ++index) {
      std::size_t bit = pins.size() - 1 - index;
      inputs[pins[index]] = levelOf((code >> bit) & 1);
    }
    vectors.push_back(inputs);
  }
  return vectors;
}

std::string whenCondition(const std::vector<std::string> &pins, const InputVector &inputs)
{
  std::string when;
  for (const std::string &pin : pins) {
    auto found = inputs.find(pin);
    if (found == inputs.end())
      throw Failure("when condition: no level for " + pin);
    if (!when.empty())
      when += "&";
    when += isHigh(found->second) ? pin : "!" + pin;
  }
  return when;
}

BooleanFunction outputFunction(const CellDescription &cell)
{
  const SignalPin &output = cell.outputPin();
  try {
    return parseFunction(output.function);
  } catch (const Failure &failure) {
    throw Failure(cell.name + " pin " + output.name + ": " + failure.what());
  }
}

std::vector<LeakageState> leakageStates(const CellDescription &cell)
{
  BooleanFunction function = outputFunction(cell);
  std::vector<std::string> inputs = cell.inputPins();
  std::vector<LeakageState> states;
  for (const InputVector &vector : allInputVectors(inputs))
    states.push_back({vector, whenCondition(inputs, vector), levelOf(function.evaluate(vector))});
  return states;
}

std::vector<TruthRow> truthTable(const CellDescription &cell)
{
  BooleanFunction function = outputFunction(cell);
  std::vector<TruthRow> rows;
  for (const InputVector &vector : allInputVectors(cell.inputPins()))
    rows.push_back({vector, levelOf(function.evaluate(vector))});
  return rows;
}

std::vector<FunctionEdge> functionEdges(const CellDescription &cell)
{
  BooleanFunction function = outputFunction(cell);

  // order the pins, data first
  std::vector<std::string> order;
  for (const std::string &pin : cell.inputPins())
    if (cell.pin(pin).role == PinRole::Data)
      order.push_back(pin);
  for (const std::string &pin : cell.inputPins())
    if (cell.pin(pin).role != PinRole::Data)
      order.push_back(pin);

  // find the first move of one pin that makes each output edge
  std::vector<FunctionEdge> edges;
  for (Edge target : {Edge::Rise, Edge::Fall}) {
    bool found = false;
    for (const std::string &pin : order) {
      for (const InputVector &before : allInputVectors(cell.inputPins())) {
        InputVector after = before;
        after[pin] = opposite(before.at(pin));
        bool from = function.evaluate(before);
        bool to = function.evaluate(after);
        if (from == to || to != (target == Edge::Rise))
          continue;
        Edge input = isHigh(after.at(pin)) ? Edge::Rise : Edge::Fall;
        edges.push_back({target, pin, input, before, after});
        found = true;
        break;
      }
      if (found)
        break;
    }
    if (!found)
      throw Failure(cell.name + ": no input move makes " + cell.outputPin().name + " " + edgeName(target));
  }
  return edges;
}

}  // namespace otpole
