// Isolation cell decks

#pragma once

#include "common/Waveform.hh"
#include "measure/Measurements.hh"

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace otpole {

// An input edge as the header reader gives it: (time from the edge's start in seconds, share of the
// swing reached), from (0, 0) to a last point at share 1.
using EdgeShape = std::vector<std::pair<double, double>>;

// The corner list of a PWL source, "0 LOW START LOW t1 v1 ...", for the edge placed at start and
// running from low to high on a rise or from high to low on a fall. Throws Failure on a shape that
// does not start at (0, 0), does not end at share 1, has times that do not increase or shares
// outside [0, 1], on a start that is not positive, and on high not above low.
std::string edgePwl(const EdgeShape &shape, double start, double low, double high, Edge edge);

// The same corner list with the opposite edge first, placed at oppositeStart, and the edge itself at
// start, so that the measured edge starts from the state that the opposite edge left. Throws Failure
// as edgePwl does, and when the measured edge starts before the opposite edge has ended.
std::string afterOppositePwl(const EdgeShape &shape, double oppositeStart, double start, double low, double high,
                             Edge edge);

// What every isolation deck of a cell and corner shares.
struct DeckSetting
{
  std::string cell;      // subcircuit name, sky130_fd_sc_hd__lpflow_inputiso1p_1
  std::string ports;     // node list in the CDL's port order, "A SLEEP VGND VNB VPB VPWR X"
  std::string netlist;   // path of the netlist that holds the subcircuit
  std::string models;    // path of libs.tech/combined/sky130.lib.spice
  std::string process;   // library section: tt, ss or ff
  double temperature = 25.0;
  double vpwr = 0.0;     // volts of vvpwr, which also feeds VPB on an isolation deck

  // Level-shifter decks only: the data pin's rail, its source's volts and the volts of vvpb.
  std::string inputRail;
  double inputRailLevel = 0.0;
  double vpb = 0.0;
};

// The values that every deck of a cell shares: cell, ports, netlist, models, process, temp and
// vpwr. Throws Failure naming the deck kind on a missing value, naming the cell and the value when
// VPWR is not above 0 V, and on a temperature that is not finite.
std::map<std::string, std::string> sharedDeckValues(const DeckSetting &setting, const std::string &deck);

// One point of one arc in decks/isolation_arc.sp or decks/level_shifter_arc.sp. Every input of an
// isolation cell is on VPWR, so each threshold is filled as its share of vpwr and a high side state
// as vpwr itself. A level shifter has no side pin.
struct IsolationArcPoint
{
  std::string inputPin;
  std::string sidePin;  // empty on a level-shifter deck
  bool sideHigh = false;
  Edge inputEdge = Edge::Rise;
  Edge outputEdge = Edge::Rise;
  EdgeShape inputShape;
  double load = 0.0;     // farads
  double start = 0.0;    // start of the input edge and of the measurement window, seconds
  double oppositeEdgeStart = 0.0;  // start of an opposite edge ahead of the measured one, or 0 for none
  double step = 0.0;     // .tran step, seconds
  double stop = 0.0;     // end of the run and of the measurement window, seconds
  double driverResistance = 0.0;  // ohms of a reference driver's resistor, 0 on an arc deck
  MeasureThresholds thresholds;
};

// The input's corner list of a point: its edge alone, or after the opposite edge when the point
// sets oppositeEdgeStart.
std::string inputPwl(const IsolationArcPoint &point, double vpwr);

// Put a point's edge, load and window into deck values: in_pin, in_pwl from 0 V to inputHigh,
// load, t_start, t_step, t_stop, in_edge and out_edge, and resistance where the point has a
// reference driver. Throws Failure naming the deck kind and the
// cell on unusable thresholds, window or load, or an edge that does not end before the run stops.
void putEdgeValues(std::map<std::string, std::string> &values, const std::string &deck, const std::string &cell,
                   const IsolationArcPoint &point, double inputHigh);

// Put the point's thresholds into deck values as shares of the two rails: in_mid on the input
// rail, and out_mid, out_slew_trig and out_slew_targ on the output rail.
void putThresholds(std::map<std::string, std::string> &values, const IsolationArcPoint &point, double inputRail,
                   double outputRail);

// Values for decks/isolation_arc.sp.
std::map<std::string, std::string> isolationArcValues(const DeckSetting &setting, const IsolationArcPoint &point);

// Values for decks/isolation_leakage.sp, whose four input states are written in the template.
std::map<std::string, std::string> isolationLeakageValues(const DeckSetting &setting, const std::string &dataPin,
                                                          const std::string &enablePin);

// Values for decks/isolation_function.sp at one input state.
std::map<std::string, std::string> isolationFunctionValues(const DeckSetting &setting, const std::string &dataPin,
                                                           const std::string &enablePin, bool dataHigh,
                                                           bool enableHigh);

struct NamedArcPoint
{
  std::string name;
  IsolationArcPoint point;
};

// The values of one point's deck.
using PointValues = std::function<std::map<std::string, std::string>(const IsolationArcPoint &)>;

// One deck that runs several points of one arc and edge in a single ngspice process, filled by
// values, which must give in_pwl and load. Throws Failure as isolationArcBatch does.
std::string arcBatch(const std::string &templateText, const PointValues &values,
                     const std::vector<NamedArcPoint> &points);

// One deck that runs several points of one arc and edge in a single ngspice process, so the model
// library is loaded once. The deck is filled from the first point, and a .control block alters the
// load (cload) and the input edge (vin) before each run and echoes "otpole point NAME" ahead of the
// run's measures. Points may differ only in load and input shape, since the .meas lines are fixed.
// Throws Failure on no points, a repeated or malformed name, points that differ in anything else,
// or a template that already has a .control block.
std::string isolationArcBatch(const std::string &templateText, const DeckSetting &setting,
                              const std::vector<NamedArcPoint> &points);

}  // namespace otpole
