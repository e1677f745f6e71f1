// Stage energy figures

#include "flow/StageEnergy.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "tables/Ngspice.hh"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

namespace otpole {

namespace {

bool contains(const std::vector<int> &nodes, int node)
{
  return std::find(nodes.begin(), nodes.end(), node) != nodes.end();
}

// Node voltage waveform, with ground as zero.
Waveform nodeVoltage(const Circuit &circuit, const TransientResult &run, int node)
{
  return run.voltage(node < 0 ? std::string("0") : circuit.nodeNames[node]);
}

// Sum of waveforms sampled at the same times, each with its sign.
Waveform weightedSum(const std::vector<std::pair<double, Waveform>> &parts, const std::vector<double> &times)
{
  std::vector<double> values(times.size(), 0.0);
  for (const auto &[sign, waveform] : parts)
    for (std::size_t k = 0; k < times.size(); ++k)
      values[k] += sign * waveform.value()[k];
  return Waveform(times, values);
}

}  // namespace

std::vector<int> netNodes(const Circuit &circuit, const std::string &net)
{
  std::string stem = lowerCase(net);
  if (!stem.empty() && stem.back() == '#')
    stem.pop_back();
  std::string inner = "xcell." + stem;

  // collect the port and the sub-nodes
  std::vector<int> nodes;
  for (int n = 0; n < circuit.nodeCount(); ++n) {
    std::string name = lowerCase(circuit.nodeNames[n]);
    if (name == stem || name == stem + "#" || name == inner || name == inner + "#"
        || name.compare(0, inner.size() + 1, inner + ".") == 0)
      nodes.push_back(n);
  }
  if (nodes.empty())
    throw Failure("net " + net + " has no node in the circuit");
  return nodes;
}

Waveform drainCurrent(const Circuit &circuit, const TransientResult &run, const CircuitMosfet &mosfet)
{
  if (!mosfet.model)
    throw Failure(mosfet.name + " has no device model");

  // read the terminal voltages at every step
  const std::vector<double> &times = run.times();
  Waveform drain = nodeVoltage(circuit, run, mosfet.drain);
  Waveform gate = nodeVoltage(circuit, run, mosfet.gate);
  Waveform source = nodeVoltage(circuit, run, mosfet.source);
  Waveform bulk = nodeVoltage(circuit, run, mosfet.bulk);

  // evaluate the table at each step
  std::vector<double> current(times.size());
  MosfetEval eval;
  for (std::size_t k = 0; k < times.size(); ++k) {
    double t = times[k];
    double vb = bulk.at(t);
    mosfet.model->evaluate(gate.at(t) - vb, drain.at(t) - vb, source.at(t) - vb, eval);
    current[k] = mosfet.multiplier * eval.drainCurrent;
  }
  return Waveform(times, current);
}

bool drivesBothPolarities(const Circuit &circuit, const StagePlace &place)
{
  std::vector<int> input = netNodes(circuit, place.inputNet);
  bool nmos = false, pmos = false;
  for (const auto &mosfet : circuit.mosfets)
    if (contains(input, mosfet.gate))
      (mosfet.model->isPmos() ? pmos : nmos) = true;
  return nmos && pmos;
}

StageEnergy stageEnergy(const Circuit &circuit, const TransientResult &run, const StagePlace &place)
{
  StageEnergy energy;
  energy.rail = place.rail;
  std::vector<int> input = netNodes(circuit, place.inputNet);
  std::vector<int> output = netNodes(circuit, place.outputNet);

  // take the least threshold of each polarity on the input
  // The least threshold is the device that conducts first and stops last, which bounds the window.
  double vtn = std::numeric_limits<double>::infinity(), vtp = vtn;
  for (const auto &mosfet : circuit.mosfets) {
    if (!contains(input, mosfet.gate))
      continue;
    double threshold = constantCurrentThreshold(*mosfet.model, place.rail,
                                                thresholdCurrent(mosfet.model->geometry(), mosfet.multiplier));
    double &least = mosfet.model->isPmos() ? vtp : vtn;
    least = std::min(least, threshold);
  }
  if (!std::isfinite(vtn) || !std::isfinite(vtp))
    throw Failure("stage " + place.outputNet + ": net " + place.inputNet + " does not drive an NMOS and a PMOS");
  energy.vtn = vtn;
  energy.vtp = vtp;

  // split the channel currents at the output net by polarity
  // A device with its source on the net carries the drain current back out through the source.
  std::vector<std::pair<double, Waveform>> up, down;
  for (const auto &mosfet : circuit.mosfets) {
    bool drainOn = contains(output, mosfet.drain), sourceOn = contains(output, mosfet.source);
    if (drainOn == sourceOn)
      continue;
    double intoNetTerminal = drainOn ? 1.0 : -1.0;
    Waveform current = drainCurrent(circuit, run, mosfet);
    if (mosfet.model->isPmos())
      up.emplace_back(-intoNetTerminal, current);
    else
      down.emplace_back(intoNetTerminal, current);
  }
  if (up.empty() || down.empty())
    throw Failure("stage " + place.outputNet + " has no PMOS or no NMOS on its output net");
  Waveform pullUp = weightedSum(up, run.times());
  Waveform pullDown = weightedSum(down, run.times());

  // find the window and integrate the opposing current
  Waveform inputVoltage = run.voltage(place.inputNode);
  Waveform outputVoltage = run.voltage(place.outputNode);
  energy.window = shortCircuitWindow(inputVoltage, outputVoltage, place.inputEdge, place.rail, vtn, vtp, place.start);
  const Waveform &opposing = place.inputEdge == Edge::Rise ? pullUp : pullDown;
  energy.shortCircuit = shortCircuitEnergy(energy.window, opposing, place.rail);

  // take the switched capacitance from the charge that moved the output
  double swing = outputVoltage.at(place.stop) - outputVoltage.at(place.start);
  if (std::fabs(swing) < 0.5 * place.rail)
    throw Failure("stage " + place.outputNet + " moved " + std::to_string(swing) + " V, under half its rail");
  double charge = pullUp.integral(place.start, place.stop) - pullDown.integral(place.start, place.stop);
  energy.switchedCapacitance = charge / swing;
  if (!(energy.switchedCapacitance > 0.0))
    throw Failure("stage " + place.outputNet + ": the charge moved against the output's swing");
  energy.capacitiveEnergy = energy.switchedCapacitance * place.rail * place.rail;

  // take the supply energy from the pulling-up current
  energy.supplyEnergy = place.rail * pullUp.integral(place.start, place.stop);
  return energy;
}

StageCurrentProbes stageCurrentProbes(const Circuit &circuit, const StagePlace &place)
{
  StageCurrentProbes probes;
  std::vector<int> output = netNodes(circuit, place.outputNet);
  auto voltage = [&](int node) { return "v(" + (node < 0 ? std::string("0") : lowerCase(circuit.nodeNames[node])) + ")"; };

  // name each device on the output net by its BSIM4 instance
  // ngspice gives a device's [id] as a magnitude from whichever diffusion acts as drain, so the
  // direction comes from the diffusion voltages: the current enters the net when the far
  // diffusion sits higher.
  for (const auto &mosfet : circuit.mosfets) {
    bool drainOn = contains(output, mosfet.drain), sourceOn = contains(output, mosfet.source);
    if (drainOn == sourceOn)
      continue;
    if (mosfet.multiplier != 1.0)
      throw Failure(mosfet.name + ": a multiplier other than 1 has no probe here");
    std::string vector = lowerCase(modelInstance(mosfet.name, mosfet.model->geometry().model)) + "[id]";
    std::string near = voltage(drainOn ? mosfet.drain : mosfet.source);
    std::string far = voltage(drainOn ? mosfet.source : mosfet.drain);
    std::string into = vector + " * (2 * (" + far + " gt " + near + ") - 1)";
    std::string outOf = vector + " * (2 * (" + near + " gt " + far + ") - 1)";
    probes.saves += (probes.saves.empty() ? "" : " ") + vector;
    bool pmos = mosfet.model->isPmos();
    if (pmos)
      probes.pullUp += (probes.pullUp.empty() ? "" : " + ") + into;
    if (pmos && place.inputEdge == Edge::Rise)
      probes.opposing += (probes.opposing.empty() ? "" : " + ") + into;
    if (!pmos && place.inputEdge == Edge::Fall)
      probes.opposing += (probes.opposing.empty() ? "" : " + ") + outOf;
  }
  if (probes.pullUp.empty() || probes.opposing.empty())
    throw Failure("stage " + place.outputNet + " has no PMOS or no NMOS on its output net");
  return probes;
}

}  // namespace otpole
