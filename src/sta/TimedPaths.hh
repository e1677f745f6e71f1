// Timed paths through the written library against ngspice

#pragma once

#include "arcs/CellDescription.hh"
#include "arcs/Corner.hh"
#include "common/Waveform.hh"
#include "liberty/KitHeader.hh"
#include "measure/SpiceOutput.hh"

#include <cstddef>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// A path passes when OpenSTA's delay lies within this share of ngspice's delay.
constexpr double pathErrorLimit = 0.10;

// Both input edges of a path deck start after this long, so the operating point holds first.
constexpr double pathEdgeStart = 0.2e-9;

// After the input edges a path deck runs on at least this long, and at least pathSettleFactor times
// the latest arrival that OpenSTA gives the circuit. The deck's results are checked for every node
// ending beyond its slew threshold.
constexpr double pathSettleTime = 2e-9;
constexpr double pathSettleFactor = 2.0;

// The .tran step of a path deck, the largest step of the arc decks. Over the paths of sta/paths.toml at
// tt_025C_1v80, a step of 1 ps with 4 ns of settling moved no ngspice delay by more than 0.41 ps
// (0.09%) and took 2.4 times the CPU.
constexpr double pathTimeStep = 5e-12;

// Names of the path circuit's module, ports and nets, the same in the Verilog and the deck.
constexpr const char *pathModule = "path";
constexpr const char *pathInput = "in";
constexpr const char *pathDrive = "drive";

// A cell of a path circuit: the input pin that the path enters and the level of each other input.
struct PathCell
{
  std::string cell;                        // short name, lpflow_inputiso1p_1
  std::string pin;                         // input pin on the path
  std::map<std::string, bool> sideLevels;  // every other input, true at its high rail
};

// One circuit of sta/paths.toml. The driver's output drives count copies of one load pin, and only
// the first load's output reaches a port. A count of "max_capacitance" is taken from the library as
// the most loads that the driver's max_capacitance allows.
struct PathCircuit
{
  std::string name;
  PathCell driver;
  PathCell load;
  int count = 1;
  bool countToMaxCapacitance = false;
  std::vector<double> slews;  // seconds
};

// Read the circuits of sta/paths.toml, whose slews are in ns. Throws Failure naming the file and key
// on a missing, unknown or garbled key, a name that is not a plain word or is given twice, a level
// other than 0 or 1, a count below 1 or a word other than max_capacitance, and a slew that is not
// positive or is given twice.
std::vector<PathCircuit> readPathList(const std::string &path);

// The cells of one circuit, as cells/CELL.toml describes them.
struct PathCells
{
  CellDescription driver;
  CellDescription load;
};

// The edge at a cell's output when its path pin moves by inputEdge with the side pins at their
// levels. Throws Failure naming the circuit when the path pin is not an input of the cell, when the
// side levels do not give every other input exactly once, and when the output does not follow the
// path pin under them.
Edge stageOutputEdge(const std::string &circuit, const CellDescription &cell, const PathCell &stage,
                     Edge inputEdge);

// Check both cells of a circuit as stageOutputEdge does.
void checkPathCircuit(const PathCircuit &circuit, const PathCells &cells);

// The time that a linear input ramp takes over its whole swing when its time between the library's
// slew thresholds, read through slew_derate_from_library, is the given slew:
// slew * derate / (upper - lower). Throws Failure on a slew that is not positive.
double rampTime(const LibraryHeader &header, double slew, Edge edge);

// The header of the library at path, after checking that it holds every cell of the circuits with a
// delay table from each path pin to the cell's output. Throws Failure naming the library and the
// missing cell or table.
KitHeader readPathLibrary(const std::string &path, const std::vector<PathCircuit> &circuits,
                          const std::map<std::string, CellDescription> &cells);

// The most loads of the circuit's load pin that the driver output's max_capacitance in the library
// allows, by the greatest of the pin's capacitance, rise_capacitance and fall_capacitance. Throws
// Failure naming the circuit when the output has no max_capacitance, the pin has no capacitance above
// 0, or not one load fits.
int loadsToMaxCapacitance(const KitHeader &header, const PathCircuit &circuit, const PathCells &cells);

// The Verilog of a circuit: module path with the input port in, a port for each side pin of the
// driver (driver_PIN) and of the loads (load_PIN), the driver's output net on port drive and the first
// load's output on port load0_PIN. The other loads' outputs are left open.
std::string pathNetlist(const PathCircuit &circuit, const PathCells &cells);

// The output port of the first load, load0_X for a load whose output is X.
std::string loadOutputPort(const PathCells &cells);

// Fill the OpenSTA template sta/path_delays.tcl for one circuit and slew. slew is in seconds and is
// written in the library's time unit. Throws Failure on a file name that Tcl would read as more
// than a word, and as fillTemplate does.
std::string pathScript(const std::string &templateText, const std::string &library, const std::string &netlist,
                       const PathCircuit &circuit, const PathCells &cells, const LibraryHeader &header,
                       double slew);

// A net whose crossings a path deck measures: the input port or a stage's output.
struct PathNode
{
  std::string net;       // in, drive or load0_X
  std::string pin;       // the pin as OpenSTA names it, empty for the input port
  std::string cell;      // short name of the stage's cell, empty for the input port
  double low = 0.0;      // volts of the related ground rail
  double high = 0.0;     // volts of the related power rail
  bool inverted = false; // moves against the input
  bool input = false;    // measured at the input threshold, and at the output threshold otherwise

  // The net's edge for an edge of the input.
  Edge edge(Edge inputEdge) const { return inverted ? opposite(inputEdge) : inputEdge; }

  // The volts at which the net's crossing counts, for an edge of the input.
  double threshold(const Thresholds &thresholds, Edge inputEdge) const;
};

// The input port, the driver's output and the first load's output, in path order.
std::vector<PathNode> pathNodes(const PathCircuit &circuit, const PathCells &cells, const Corner &corner);

// What every deck of a run shares.
struct PathDeckSetting
{
  std::string models;         // libs.tech/combined/sky130.lib.spice
  std::string process;        // section of the model library
  double temperature = 25.0;  // degrees C
  std::string options;        // the .options line of decks/isolation_arc.sp
  std::string netlists;       // folder of the extracted netlists, CELL.spice by full name
  Corner corner;
  LibraryHeader header;
};

// The .options line of a deck template. Throws Failure when the template has none or several.
std::string deckOptions(const std::string &templateText);

// The subcircuit ports of a cell in its netlist, in order. Throws Failure when the netlist has no
// .subckt of the cell or has it twice.
std::vector<std::string> subcircuitPorts(const std::string &netlistText, const std::string &cell);

// The times of both transients of a circuit's deck at one slew: the input edge starts, and the
// transient stops after the longer ramp and the wait.
struct PathTiming
{
  double start = 0.0;
  double riseRamp = 0.0;
  double fallRamp = 0.0;
  double stop = 0.0;
};

PathTiming pathTiming(const LibraryHeader &header, double slew, double settle);

// The ngspice deck of one circuit and slew. Its control block runs a rising and then a falling input
// edge, each from its own operating point, after the lines "otpole point rise" and "otpole point
// fall". It measures when each node crosses its threshold after the edge (t_NET_rise or t_NET_fall)
// and each node's volts at the start of the edge and at the end (v_NET_rise_start and
// v_NET_rise_end, or the same with fall). ports gives the subcircuit ports of each cell by full name,
// in the netlist's order. Throws Failure when a cell's ports differ from its description.
std::string pathDeck(const PathDeckSetting &setting, const PathCircuit &circuit, const PathCells &cells,
                     const std::map<std::string, std::vector<std::string>> &ports, double slew, double settle);

// The results of each edge of a path deck's log, by edge name. Throws Failure unless the log holds
// exactly a rise and a fall, as parsePointOutput reads them.
std::map<std::string, SpiceResults> pathEdgeResults(const std::string &logText);

// Each stage node's arrival after the input's crossing in the transient of one input edge, in
// seconds and in path order without the input port. Throws Failure naming the net when a measure is
// missing, when a node does not start and end beyond the slew thresholds of the states that the input
// gives it, or when a crossing does not lie inside the run.
std::vector<double> spiceArrivals(const SpiceResults &results, const std::vector<PathNode> &nodes,
                                  const Thresholds &thresholds, const PathTiming &timing, Edge inputEdge);

// One path that OpenSTA reports: from an input port's edge to an output port, with the arrival and
// edge of each row.
struct StaRow
{
  std::string pin;
  Edge edge = Edge::Rise;
  double arrival = 0.0;  // library time units
};

struct StaPath
{
  std::string startpoint;
  std::string endpoint;
  std::vector<StaRow> rows;
  double dataArrival = 0.0;  // library time units
};

// The paths of report_checks' full reports in OpenSTA's output, in order. The output must end with
// the line "otpole paths: report complete" that the template prints last. Throws Failure on an Error
// line, a path with no table, a row whose figures do not all parse, a path cut short before its data
// arrival time, a data arrival time that differs from the last row's, "No paths found." and a
// missing last line.
std::vector<StaPath> parseStaReport(const std::string &text);

// The arrival at each named pin of the one reported path from the input's edge to the endpoint, in
// seconds. Throws Failure when no path or several match, when a pin is missing, given twice or
// reached by another edge than expected.
std::vector<double> staArrivals(const std::vector<StaPath> &paths, const std::string &input, Edge inputEdge,
                                const std::string &endpoint, const std::vector<std::string> &pins,
                                const std::vector<Edge> &edges, double timeScale);

// One stage output of a path with its arrival in both tools, in seconds.
struct StageArrival
{
  std::string pin;
  std::string cell;
  double sta = 0.0;
  double spice = 0.0;
};

// One timed path: a circuit, a slew and an input edge, to one endpoint.
struct PathResult
{
  std::string circuit;
  int count = 1;
  double slew = 0.0;  // seconds
  Edge inputEdge = Edge::Rise;
  std::string endpoint;
  std::vector<StageArrival> stages;  // the last stage drives the endpoint

  double staDelay() const;
  double spiceDelay() const;
  double error() const;  // pathError of the endpoint's delays
  bool passes() const;
};

// (sta - spice) / spice. Throws Failure when either delay is not finite or ngspice's is not positive.
double pathError(double sta, double spice);

// True when sta lies within pathErrorLimit of spice.
bool pathPasses(double sta, double spice);

// The index of the path with the largest error in magnitude, the first of equals. Throws Failure on
// no paths.
std::size_t worstPath(const std::vector<PathResult> &paths);

// The wait after each input edge of a circuit's deck: pathSettleFactor times the latest stage arrival
// of its paths in OpenSTA, and never less than pathSettleTime. Throws Failure on no paths or an
// arrival that is not finite.
double pathSettle(const std::vector<PathResult> &paths);

// What the report says about the run besides its paths.
struct PathRunSummary
{
  std::string corner;
  std::string library;
  std::string netlists;
  std::string process;
  double temperature = 0.0;
  std::map<std::string, double> rails;
  std::vector<PathCircuit> circuits;
  int scripts = 0;
  int decks = 0;
  int workers = 0;
  double wallSeconds = 0.0;
  double spiceCpuSeconds = 0.0;
};

// Write the circuits, every path with each stage's arrival in both tools, its error and verdict, the
// worst path and the verdict of the run. Returns true when every path passes. Throws Failure on no
// paths.
bool writePathReport(const PathRunSummary &summary, const std::vector<PathResult> &paths, std::ostream &out);

// Where a run of the gate reads and writes.
struct PathRunRequest
{
  std::string root = ".";      // project root, which holds cells/, decks/, netlists/ and sta/
  std::string corner;
  std::string library;         // the written Liberty
  std::string runFolder;       // every circuit's Verilog, script and deck go under it
  std::string reportPath;
  std::string models;          // libs.tech/combined/sky130.lib.spice
  int workers = 1;
  std::string staProgram = "sta";
  std::string spiceProgram = "ngspice";
};

// Run every path of sta/paths.toml through OpenSTA and ngspice, print the report and write it to
// reportPath, and return true when every path passes. Progress goes to progress. Throws Failure,
// leaving no report, on bad input, a missing or failing tool, and any figure that is missing or does
// not parse.
bool runTimedPaths(const PathRunRequest &request, std::ostream &progress);

}  // namespace otpole
