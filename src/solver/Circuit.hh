// Circuit for the solver

#pragma once

#include "common/DeviceModel.hh"
#include "solver/Deck.hh"

#include <string>
#include <unordered_map>
#include <vector>

namespace otpole {

// Node numbers count from 0, and ground is -1.
struct CircuitResistor
{
  int nodeA = -1, nodeB = -1;
  double conductance = 0.0;
};

struct CircuitCapacitor
{
  int nodeA = -1, nodeB = -1;
  double capacitance = 0.0;
};

struct CircuitSource
{
  std::string name;
  int positive = -1, negative = -1;
  bool piecewise = false;
  double value = 0.0;
  std::vector<double> times;
  std::vector<double> values;

  // The source voltage at a time. A PWL holds its first value before its first corner and its last after.
  double at(double time) const;
};

// A transistor with its models. The models belong to the DeviceLibrary, which must outlive the circuit.
struct CircuitMosfet
{
  std::string name;
  int drain = -1, gate = -1, source = -1, bulk = -1;
  const MosfetModel *model = nullptr;
  const JunctionModel *junction = nullptr;  // null when the netlist gives no junction area or perimeter
  double drainArea = 0.0, sourceArea = 0.0;
  double drainPerimeter = 0.0, sourcePerimeter = 0.0;
  double junctionWidth = 0.0;  // W times nf, in um
  double multiplier = 1.0;
};

class Circuit
{
public:
  std::string title;
  SimulatorOptions options;
  TranCard tran;
  std::vector<std::string> nodeNames;  // spelled as first met while numbering
  std::vector<CircuitResistor> resistors;
  std::vector<CircuitCapacitor> capacitors;
  std::vector<CircuitSource> sources;
  std::vector<CircuitMosfet> mosfets;
  std::vector<std::pair<int, double>> initialConditions;

  int nodeCount() const { return static_cast<int>(nodeNames.size()); }
  int sourceCount() const { return static_cast<int>(sources.size()); }

  // Node number by case-insensitive name, -1 for ground. Throws Failure for an unknown node.
  int node(const std::string &name) const;
  bool hasNode(const std::string &name) const;

  // Source number by case-insensitive name. Throws Failure for an unknown source.
  int source(const std::string &name) const;

  // Make a source a DC source of the given voltage, as the function check does for each input vector.
  void setDcSource(const std::string &name, double volts);

  // The sorted distinct PWL corner times of every source.
  std::vector<double> breakpoints() const;

private:
  int addNode(const std::string &name);

  std::unordered_map<std::string, int> nodeIndex_;
  std::unordered_map<std::string, int> sourceIndex_;

  friend Circuit buildCircuit(const Deck &deck, const DeviceLibrary &library);
};

// Number the nodes and attach a model to every transistor. Throws Failure naming the
// geometry and the transistor when the library has no table for it.
Circuit buildCircuit(const Deck &deck, const DeviceLibrary &library);

}  // namespace otpole
