// One simulated point of an arc

#pragma once

#include "common/DeviceModel.hh"
#include "flow/CellSetup.hh"
#include "flow/StageEnergy.hh"
#include "pole/ClosedForm.hh"
#include "pole/StageFit.hh"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace otpole {

// One point of one arc and edge, or an input-power run whose output holds still.
struct PointRequest
{
  std::string inputPin;
  std::string outputPin;
  InputVector sideStates;
  Edge inputEdge = Edge::Rise;
  Edge outputEdge = Edge::Rise;
  bool outputSwitches = true;
  bool stageEnergy = false;  // also measure each stage's short-circuit and supply energy
  bool oppositeEdgeFirst = false;  // run the opposite input edge first and measure from the second
  double slew = 0.0;  // table slew, s
  double load = 0.0;  // F
  double driverResistance = 0.0;  // ohms; a step through this resistor drives the pin in place of the slew's edge

  std::string name() const;  // "A to X rise, slew 0.1 ns, load 5 fF"
};

// The request of one point of an arc and output edge, with the arc's side states.
PointRequest arcPointRequest(const Arc &arc, const EdgePair &edges, double slew, double load);

// The window and step of a point's run.
struct PointWindow
{
  double oppositeEdgeStart = 0.0;  // 0 when the input makes one edge
  double start = 0.0;
  double step = 0.0;
  double stop = 0.0;
};

struct StageResult
{
  std::string node;
  StageFit fit;
  double inputCrossing = 0.0;  // crossing of the stage's input at its delay threshold, s
  Edge inputEdge = Edge::Rise;
  std::optional<StageEnergy> energy;  // when the request asks for it and the stage is an inverter
  std::string energyNote;             // why a stage asked for energy has none
};

struct PointResult
{
  PointRequest request;
  PointWindow window;
  double delay = 0.0;       // s
  double slewTime = 0.0;    // s, before the derate
  double transition = 0.0;  // s
  std::map<std::string, double> suppliedEnergy;  // J, raw integral of each rail source
  double inputCharge = 0.0;                      // C drawn from the input source
  std::vector<StageResult> stages;               // input to output
  PointFigures figures;                          // output stage td and 1/P
  long solverSteps = 0;
  double cpuSeconds = 0.0;

  // A run with a reference driver only: from the step's crossing to the pin's at the input
  // threshold, and the pin's time between its slew thresholds, before the derate.
  double driverDelay = 0.0;
  double pinSlewTime = 0.0;
};

// The rise time of a reference driver's step, short beside any pin's RC time.
constexpr double referenceStepTime = 1e-12;

// The deck values of a point for the cell's arc template.
IsolationArcPoint arcPoint(const CellSetup &setup, const PointRequest &request, const PointWindow &window);

// The values that fill the cell's arc template at a point: decks/isolation_arc.sp or
// decks/level_shifter_arc.sp, or its pin template (isolation_pin.sp, level_shifter_pin.sp) where
// the point has a reference driver.
std::map<std::string, std::string> pointValues(const CellSetup &setup, const IsolationArcPoint &point);

// The deck text of a point, filled from the cell's arc template or, with a reference driver, its
// pin template.
std::string pointDeck(const CellSetup &setup, const PointRequest &request, const PointWindow &window);

// Largest difference between a deck's rail source and the rail that the run asks for, in volts.
constexpr double railTolerance = 1e-6;

// The volts of the source that a filled deck ties to each rail of the cell, by rail name. Throws
// Failure when a source differs from the rail that the setup's corner gives, by more than railTolerance.
std::map<std::string, double> deckRails(const CellSetup &setup, const std::string &deckText);

// The window of a point, long enough for the slowest edge at its load. A point that asks for the
// opposite edge first gets that edge at 0.1 ns and its own edge one settling time after it.
PointWindow pointWindow(const CellSetup &setup, const PointRequest &request, int attempt);

// Run a point with the solver. Throws Failure when the output moves against the arc, when the
// output has not settled by the end of the last allowed window, or when the solver fails.
PointResult runPoint(const CellSetup &setup, const DeviceLibrary &devices, const PointRequest &request);

// Run a point with the solver in a given window. Throws Failure as runPoint does, and also when the
// output has not settled by the window's end.
PointResult runPointIn(const CellSetup &setup, const DeviceLibrary &devices, const PointRequest &request,
                       const PointWindow &window);

// The rail sources of the isolation decks, by rail name.
std::vector<std::pair<std::string, std::string>> railSources(const CellSetup &setup);

}  // namespace otpole
