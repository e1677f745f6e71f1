// Count limit tests

#include "AnalyticDevices.hh"
#include "common/Failure.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/OperatingPoint.hh"
#include "solver/Transient.hh"

#include <gtest/gtest.h>

using namespace otpole;
using namespace otpole::testing;

namespace {

const char *rcDeck = "rc\n"
                     ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
                     "vin in 0 pwl(0 0 100p 0 200p 1)\n"
                     "r1 in out 1k\n"
                     "c1 out 0 100f\n"
                     ".tran 1p 500p\n";

const char *inverterDeck = "inverter\n"
                           ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
                           "vdd vdd 0 1.8\n"
                           "vin in 0 pwl(0 0 100p 0 200p 1.8)\n"
                           "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                           "xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                           "cl out 0 5f\n"
                           ".tran 1p 600p\n";

std::string expectFailure(const std::function<void()> &action)
{
  try {
    action();
  } catch (const Failure &failure) {
    std::cout << "failed as expected: " << failure.what() << std::endl;
    return failure.what();
  }
  ADD_FAILURE() << "no Failure thrown";
  return "";
}

bool contains(const std::string &text, const std::string &piece)
{
  return text.find(piece) != std::string::npos;
}

}  // namespace

TEST(Limits, NewtonIterationsPerStep)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText(rcDeck), library);
  TransientOptions options = transientOptions(circuit);

  // a linear step needs a second iteration to show convergence
  options.maxNewtonIterations = 2;
  TransientResult result = runTransient(circuit, options);
  std::cout << "two iterations: " << result.statistics.acceptedSteps << " steps" << std::endl;
  options.maxNewtonIterations = 1;
  std::string message = expectFailure([&] { runTransient(circuit, options); });
  EXPECT_TRUE(contains(message, "10 solves in a row failed"));
  EXPECT_TRUE(contains(message, "1 Newton iterations"));
}

TEST(Limits, TenHalvingsEndTheRun)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  Geometry n = geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15);
  Circuit circuit = buildCircuit(parseDeckText(inverterDeck), library);

  // count the calls of a clean run
  FailingWindow counter(library.mosfet(n), 0, 0, false);
  circuit.mosfets[0].model = &counter;
  runTransient(circuit);
  long middle = counter.calls() / 2;
  std::cout << "clean run: " << counter.calls() << " model calls" << std::endl;

  // fail nine solves in a row in the middle of the edge
  FailingWindow nine(library.mosfet(n), middle, 9, false);
  circuit.mosfets[0].model = &nine;
  TransientResult result = runTransient(circuit);
  std::cout << "nine failures: " << result.statistics.failedSolves << " failed solves" << std::endl;
  EXPECT_EQ(result.statistics.failedSolves, 9);
  EXPECT_EQ(result.statistics.longestHalvingRun, 9);
  EXPECT_NEAR(result.voltage("out").at(600e-12), 0.0, 1e-3);

  // fail ten
  FailingWindow ten(library.mosfet(n), middle, 10, false);
  circuit.mosfets[0].model = &ten;
  std::string message = expectFailure([&] { runTransient(circuit); });
  EXPECT_TRUE(contains(message, "10 solves in a row failed"));
  EXPECT_TRUE(contains(message, "planted model failure"));
}

TEST(Limits, NotANumberEndsTheRun)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  Geometry n = geometry("sky130_fd_pr__nfet_01v8", 0.65, 0.15);
  Circuit circuit = buildCircuit(parseDeckText(inverterDeck), library);
  FailingWindow broken(library.mosfet(n), 200, 1000000000, true);
  circuit.mosfets[0].model = &broken;
  std::string message = expectFailure([&] { runTransient(circuit); });
  EXPECT_TRUE(contains(message, "not finite"));
}

TEST(Limits, AcceptedSteps)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText(rcDeck), library);
  TransientOptions options = transientOptions(circuit);
  long needed = runTransient(circuit, options).statistics.acceptedSteps;
  std::cout << "the run takes " << needed << " steps" << std::endl;
  options.maxSteps = needed;
  EXPECT_EQ(runTransient(circuit, options).statistics.acceptedSteps, needed);
  options.maxSteps = needed - 1;
  EXPECT_TRUE(contains(expectFailure([&] { runTransient(circuit, options); }), "steps"));
}

TEST(Limits, RejectionsInARow)
{
  // use tight tolerances and a long largest step, so that the truncation test rejects steps
  AnalyticLibrary library;
  addInverterDevices(library);
  Circuit circuit = buildCircuit(parseDeckText(inverterDeck), library);
  TransientOptions options = transientOptions(circuit);
  options.tolerances.reltol = 1e-6;
  options.tolerances.trtol = 1.0;
  options.maxStep = 50e-12;
  TransientResult result = runTransient(circuit, options);
  int run = result.statistics.longestRejectionRun;
  std::cout << result.statistics.rejectedSteps << " rejections, longest run " << run << std::endl;
  ASSERT_GE(run, 1);
  options.maxRejections = run + 1;
  EXPECT_NO_THROW(runTransient(circuit, options));
  options.maxRejections = run;
  EXPECT_TRUE(contains(expectFailure([&] { runTransient(circuit, options); }), "truncation-error test"));
}

TEST(Limits, OperatingPointIterations)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText("divider\nv1 top 0 1\nr1 top mid 1k\nr2 mid 0 1k\n"), library);
  OperatingPointOptions options;
  options.maxIterations = 2;
  EXPECT_EQ(solveOperatingPoint(circuit, options).method, OperatingPointMethod::Newton);
  options.maxIterations = 1;
  std::string message = expectFailure([&] { solveOperatingPoint(circuit, options); });
  EXPECT_TRUE(contains(message, "gmin stepping"));
  EXPECT_TRUE(contains(message, "source stepping"));
}

TEST(Limits, GminAndSourceSteps)
{
  AnalyticLibrary library;
  library.add<ArctanDevice>(geometry("sky130_fd_pr__nfet_01v8", 1, 1), 1e-6, 0.05);
  Circuit circuit = buildCircuit(parseDeckText("arctan\nvref ref 0 0.77\n"
                                               "x1 n ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nrweak n 0 1meg\n"),
                                 library);

  // find how many gmin steps the circuit needs
  OperatingPointOptions options;
  OperatingPoint point = solveOperatingPoint(circuit, options);
  ASSERT_EQ(point.method, OperatingPointMethod::GminStepping);
  int gminSteps = point.gminSteps;
  std::cout << "gmin stepping takes " << gminSteps << " solves" << std::endl;
  options.maxGminSteps = gminSteps;
  EXPECT_EQ(solveOperatingPoint(circuit, options).method, OperatingPointMethod::GminStepping);

  // one fewer falls through to source stepping
  options.maxGminSteps = gminSteps - 1;
  point = solveOperatingPoint(circuit, options);
  ASSERT_EQ(point.method, OperatingPointMethod::SourceStepping);
  int sourceSteps = point.sourceSteps;
  std::cout << "source stepping takes " << sourceSteps << " solves" << std::endl;
  EXPECT_NEAR(point.voltage("n"), solveOperatingPoint(circuit).voltage("n"), 1e-3);
  options.maxSourceSteps = sourceSteps;
  EXPECT_EQ(solveOperatingPoint(circuit, options).method, OperatingPointMethod::SourceStepping);
  options.maxSourceSteps = sourceSteps - 1;
  std::string message = expectFailure([&] { solveOperatingPoint(circuit, options); });
  EXPECT_TRUE(contains(message, "source stepping used its"));
}

TEST(Limits, TightestNodeSetsTheStepInEitherOrder)
{
  // two RC branches of unequal time constants, declared in both orders
  AnalyticLibrary library;
  std::string head = "two branches\n.options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
                     "vin in 0 pwl(0 0 100p 0 150p 1)\n";
  std::string fast = "r1 in fast 1k\nc1 fast 0 20f\n", slow = "r2 in slow 1k\nc2 slow 0 500f\n";
  std::string tail = ".tran 1p 1n 0 100p\n";
  Circuit fastFirst = buildCircuit(parseDeckText(head + fast + slow + tail), library);
  Circuit slowFirst = buildCircuit(parseDeckText(head + slow + fast + tail), library);
  Circuit slowAlone = buildCircuit(parseDeckText(head + slow + tail), library);
  TransientResult a = runTransient(fastFirst), b = runTransient(slowFirst), c = runTransient(slowAlone);
  std::cout << "steps: fast first " << a.statistics.acceptedSteps << ", slow first " << b.statistics.acceptedSteps
            << ", slow alone " << c.statistics.acceptedSteps << std::endl;
  EXPECT_EQ(a.times(), b.times());
  EXPECT_GT(a.statistics.acceptedSteps, c.statistics.acceptedSteps);
  EXPECT_EQ(a.voltage("fast").at(300e-12), b.voltage("fast").at(300e-12));
}

TEST(Limits, ReusedFactorsGiveTheSameEdge)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  Circuit circuit = buildCircuit(parseDeckText(inverterDeck), library);
  TransientOptions options = transientOptions(circuit);
  TransientResult fresh = runTransient(circuit, options);
  options.reuseFactors = true;
  TransientResult reused = runTransient(circuit, options);
  std::cout << "factorisations: " << fresh.statistics.factorisations << " fresh, " << reused.statistics.factorisations
            << " reused" << std::endl;
  EXPECT_LT(reused.statistics.factorisations, fresh.statistics.factorisations);
  double a = *fresh.voltage("out").crossing(0.9, Edge::Fall, 0.0);
  double b = *reused.voltage("out").crossing(0.9, Edge::Fall, 0.0);
  EXPECT_NEAR(a, b, 1e-3 * (a - 150e-12));
}

TEST(Limits, MissingTranFails)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText("no tran\nv1 a 0 1\nr1 a 0 1k\n"), library);
  EXPECT_TRUE(contains(expectFailure([&] { runTransient(circuit); }), "no .tran"));
  TransientOptions options = transientOptions(circuit);
  options.stop = 1e-9;
  options.step = 1e-12;
  options.maxStep = 1e-12;
  options.maxHalvings = 0;
  EXPECT_TRUE(contains(expectFailure([&] { runTransient(circuit, options); }), "below one"));
}
