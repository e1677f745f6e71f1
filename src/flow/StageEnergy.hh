// Stage energy figures

#pragma once

#include "measure/ShortCircuit.hh"
#include "solver/Circuit.hh"
#include "solver/Transient.hh"

#include <string>
#include <vector>

namespace otpole {

// One stage transition's short-circuit energy beside its C VDD^2 term and its supply energy.
// Currents are the channel currents of the stage's transistors, read from the device tables at
// the run's node voltages, so no capacitive current of a terminal is counted.
struct StageEnergy
{
  double rail = 0.0;                 // V
  double vtn = 0.0;                  // V, least constant-current threshold of the NMOS on the stage input
  double vtp = 0.0;                  // V, least magnitude of the PMOS on the stage input
  ShortCircuitWindow window;
  ShortCircuitEnergy shortCircuit;   // J
  double switchedCapacitance = 0.0;  // F, charge moved onto the output net over its voltage change
  double capacitiveEnergy = 0.0;     // J, the C VDD^2 term
  double supplyEnergy = 0.0;         // J, rail times the charge that the stage's PMOS deliver to the output net
};

// The nodes of one net of the cell instance xcell: its top-level port, if any, and every
// sub-node of the net inside the cell. Throws Failure when the circuit has none.
std::vector<int> netNodes(const Circuit &circuit, const std::string &net);

// Current into a transistor's drain over the run, in real polarity, at the run's step times.
Waveform drainCurrent(const Circuit &circuit, const TransientResult &run, const CircuitMosfet &mosfet);

// Where a stage sits in a run: the nets and the nodes whose waveforms the window is read from.
struct StagePlace
{
  std::string inputNet;    // pin or extracted net that drives the stage's gates
  std::string outputNet;   // extracted net of the stage output
  std::string inputNode;   // node of the input waveform
  std::string outputNode;  // node of the output waveform
  Edge inputEdge = Edge::Rise;
  double rail = 0.0;
  double start = 0.0;      // run window, s
  double stop = 0.0;
};

// Whether the stage's input net drives the gate of at least one NMOS and one PMOS, as an inverter's
// does. A latch's set node drives one polarity only, and the paper's window does not apply to it.
bool drivesBothPolarities(const Circuit &circuit, const StagePlace &place);

// The ngspice names of a stage's channel currents, for a second simulation of its energy figures:
// the vectors to save and the expressions of the opposing and the pulling-up current at the
// output net, each counted as stageEnergy counts it.
struct StageCurrentProbes
{
  std::string saves;     // "@m.xcell.x1.msky130_fd_pr__nfet_01v8[id] ..."
  std::string opposing;  // "@m...[id] * (2 * (v(a) gt v(b)) - 1) + ..."
  std::string pullUp;
};
StageCurrentProbes stageCurrentProbes(const Circuit &circuit, const StagePlace &place);

// The energy figures of one stage transition. Throws Failure when the stage has no transistor of
// either polarity on its input or output net, or when its output does not move.
StageEnergy stageEnergy(const Circuit &circuit, const TransientResult &run, const StagePlace &place);

}  // namespace otpole
