// Operating point tests

#include "AnalyticDevices.hh"
#include "common/Failure.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/OperatingPoint.hh"

#include <gtest/gtest.h>

using namespace otpole;
using namespace otpole::testing;

namespace {

const char *inverterDeck = "inverter\n"
                           "vdd vdd 0 1.8\n"
                           "vin in 0 0\n"
                           "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8\n"
                           "xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.5 ps=2.5\n"
                           "cl out 0 2f\n";

// A source drives the gate of an arctan device whose drain node has only a weak path to
// ground, so that plain Newton from zero cycles.
std::string arctanDeck(double reference)
{
  return "arctan\n"
         "vref ref 0 " + std::to_string(reference) + "\n"
         "x1 n ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
         "rweak n 0 1meg\n";
}

}  // namespace

TEST(OperatingPoint, DividerAndSourceSign)
{
  Deck deck = parseDeckText("divider\nv1 top 0 1\nr1 top mid 1k\nr2 mid 0 1k\n");
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(deck, library);
  OperatingPoint point = solveOperatingPoint(circuit);
  std::cout << "divider: " << point.newtonIterations << " iterations by " << methodName(point.method) << std::endl;
  EXPECT_EQ(point.method, OperatingPointMethod::Newton);
  EXPECT_NEAR(point.voltage("MID"), 0.5, 1e-9);
  EXPECT_NEAR(point.voltage("top"), 1.0, 1e-12);
  EXPECT_EQ(point.voltage("0"), 0.0);

  // a supply that delivers current reads negative, as ngspice's i(v1); gmin ties each node to ground
  double conductance = 1e-3, gmin = circuit.options.gmin;
  double middle = conductance / (2 * conductance + gmin);
  EXPECT_NEAR(point.voltage("mid"), middle, 1e-12);
  EXPECT_NEAR(point.current("V1"), -(conductance * (1.0 - middle) + gmin * 1.0), 1e-15);
  EXPECT_THROW(point.voltage("nowhere"), Failure);
  EXPECT_THROW(point.current("v9"), Failure);
}

TEST(OperatingPoint, InverterStatesForTheFunctionCheck)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  Circuit circuit = buildCircuit(parseDeckText(inverterDeck), library);

  // solve each input state on one circuit
  for (double input : {0.0, 1.8}) {
    circuit.setDcSource("vin", input);
    OperatingPoint point = solveOperatingPoint(circuit);
    std::cout << "inverter at " << input << " V: out " << point.voltage("out") << " V, i(vdd) "
              << point.current("vdd") << " A, " << point.newtonIterations << " iterations" << std::endl;
    if (input == 0.0)
      EXPECT_GT(point.voltage("out"), 1.79);
    else
      EXPECT_LT(point.voltage("out"), 0.01);
    EXPECT_LE(point.current("vdd"), 0.0);
  }
}

TEST(OperatingPoint, ArctanNeedsStepping)
{
  AnalyticLibrary library;
  library.add<ArctanDevice>(geometry("sky130_fd_pr__nfet_01v8", 1, 1), 1e-6, 0.05);
  Circuit circuit = buildCircuit(parseDeckText(arctanDeck(0.77)), library);
  OperatingPoint point = solveOperatingPoint(circuit);
  std::cout << "arctan: " << methodName(point.method) << ", " << point.gminSteps << " gmin steps, "
            << point.sourceSteps << " source steps, " << point.newtonIterations << " iterations, n at "
            << point.voltage("n") << " V" << std::endl;
  EXPECT_NE(point.method, OperatingPointMethod::Newton);

  // check the solution against KCL at n, to the solver's own convergence tolerance
  double v = point.voltage("n");
  double device = 1e-6 * std::atan((v - 0.77) / 0.05), resistor = v / 1e6;
  double tolerance = circuit.options.reltol * std::max(std::abs(device), std::abs(resistor)) + circuit.options.abstol;
  EXPECT_NEAR(device + resistor + circuit.options.gmin * v, 0.0, tolerance);

  // check that plain Newton alone fails on it
  OperatingPointOptions newtonOnly;
  newtonOnly.maxGminSteps = 0;
  newtonOnly.maxSourceSteps = 0;
  EXPECT_THROW(solveOperatingPoint(circuit, newtonOnly), Failure);
}

TEST(OperatingPoint, InitialConditionHoldsTheNode)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText("hold\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\nr2 b 0 1meg\n.ic v(b)=0.25\n"),
                                 library);
  OperatingPoint point = solveOperatingPoint(circuit);
  EXPECT_NEAR(point.voltage("b"), 0.25, 1e-6);
}

TEST(OperatingPoint, NotANumberFails)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  Geometry n = geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15);
  FailingWindow broken(library.mosfet(n), 1, 1000000, true);
  Circuit circuit = buildCircuit(parseDeckText(inverterDeck), library);
  circuit.mosfets[0].model = &broken;
  try {
    solveOperatingPoint(circuit);
    ADD_FAILURE() << "no Failure thrown";
  } catch (const Failure &failure) {
    std::cout << "failed as expected: " << failure.what() << std::endl;
    EXPECT_NE(std::string(failure.what()).find("not finite"), std::string::npos);
  }
}
