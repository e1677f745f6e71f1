// Circuit for the solver

#include "solver/Circuit.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <algorithm>
#include <cctype>

namespace otpole {

namespace {

bool isGround(const std::string &name)
{
  std::string key = lowerCase(name);
  return key == "0" || key == "gnd";
}

}  // namespace

double CircuitSource::at(double time) const
{
  if (!piecewise)
    return value;
  if (time <= times.front())
    return values.front();
  if (time >= times.back())
    return values.back();
  auto upper = std::upper_bound(times.begin(), times.end(), time);
  std::size_t i = static_cast<std::size_t>(upper - times.begin()) - 1;
  double share = (time - times[i]) / (times[i + 1] - times[i]);
  return values[i] + share * (values[i + 1] - values[i]);
}

int Circuit::addNode(const std::string &name)
{
  if (isGround(name))
    return -1;
  std::string key = lowerCase(name);
  auto found = nodeIndex_.find(key);
  if (found != nodeIndex_.end())
    return found->second;
  int index = nodeCount();
  nodeIndex_.emplace(key, index);
  nodeNames.push_back(name);
  return index;
}

int Circuit::node(const std::string &name) const
{
  if (isGround(name))
    return -1;
  auto found = nodeIndex_.find(lowerCase(name));
  if (found == nodeIndex_.end())
    throw Failure("circuit " + title + " has no node " + name);
  return found->second;
}

bool Circuit::hasNode(const std::string &name) const
{
  return isGround(name) || nodeIndex_.count(lowerCase(name)) > 0;
}

int Circuit::source(const std::string &name) const
{
  auto found = sourceIndex_.find(lowerCase(name));
  if (found == sourceIndex_.end())
    throw Failure("circuit " + title + " has no source " + name);
  return found->second;
}

void Circuit::setDcSource(const std::string &name, double volts)
{
  CircuitSource &target = sources[static_cast<std::size_t>(source(name))];
  target.piecewise = false;
  target.value = volts;
  target.times.clear();
  target.values.clear();
}

std::vector<double> Circuit::breakpoints() const
{
  std::vector<double> times;
  for (const CircuitSource &source : sources)
    if (source.piecewise)
      times.insert(times.end(), source.times.begin(), source.times.end());
  std::sort(times.begin(), times.end());
  times.erase(std::unique(times.begin(), times.end()), times.end());
  return times;
}

Circuit buildCircuit(const Deck &deck, const DeviceLibrary &library)
{
  Circuit circuit;
  circuit.title = deck.title;
  circuit.options = deck.options;
  circuit.tran = deck.tran;

  // number the nodes and copy the linear elements
  for (const ResistorCard &card : deck.resistors)
    circuit.resistors.push_back({circuit.addNode(card.nodeA), circuit.addNode(card.nodeB), 1.0 / card.resistance});
  for (const CapacitorCard &card : deck.capacitors)
    circuit.capacitors.push_back({circuit.addNode(card.nodeA), circuit.addNode(card.nodeB), card.capacitance});
  for (const VoltageSourceCard &card : deck.sources) {
    CircuitSource source;
    source.name = card.name;
    source.positive = circuit.addNode(card.positive);
    source.negative = circuit.addNode(card.negative);
    if (source.positive == source.negative)
      throw Failure(card.where.text() + ": source " + card.name + " has both ends on one node");
    source.piecewise = card.piecewise;
    source.value = card.value;
    source.times = card.times;
    source.values = card.values;
    circuit.sourceIndex_.emplace(lowerCase(card.name), circuit.sourceCount());
    circuit.sources.push_back(std::move(source));
  }

  // attach the device models
  for (const MosfetCard &card : deck.mosfets) {
    CircuitMosfet mosfet;
    mosfet.name = card.name;
    mosfet.drain = circuit.addNode(card.drain);
    mosfet.gate = circuit.addNode(card.gate);
    mosfet.source = circuit.addNode(card.source);
    mosfet.bulk = circuit.addNode(card.bulk);
    try {
      mosfet.model = &library.mosfet(card.geometry);
    } catch (const Failure &failure) {
      throw Failure(card.where.text() + ": no device table for geometry " + card.geometry.key() + " of transistor "
                    + card.name + " (" + failure.what() + ")");
    }
    mosfet.drainArea = card.drainArea;
    mosfet.sourceArea = card.sourceArea;
    mosfet.drainPerimeter = card.drainPerimeter;
    mosfet.sourcePerimeter = card.sourcePerimeter;
    mosfet.junctionWidth = card.geometry.width * card.geometry.fingers;
    mosfet.multiplier = card.multiplier;
    if (card.drainArea > 0 || card.sourceArea > 0 || card.drainPerimeter > 0 || card.sourcePerimeter > 0) {
      try {
        mosfet.junction = &library.junction(card.geometry.model);
      } catch (const Failure &failure) {
        throw Failure(card.where.text() + ": no junction table for model " + card.geometry.model
                      + " of transistor " + card.name + " (" + failure.what() + ")");
      }
    }
    circuit.mosfets.push_back(mosfet);
  }

  // resolve the initial conditions
  for (const InitialCondition &condition : deck.initialConditions) {
    if (!circuit.hasNode(condition.node))
      throw Failure(condition.where.text() + ": .ic names unknown node " + condition.node);
    circuit.initialConditions.emplace_back(circuit.node(condition.node), condition.voltage);
  }
  return circuit;
}

}  // namespace otpole
