// Transient solver tests

#include "AnalyticDevices.hh"
#include "common/Failure.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "solver/Transient.hh"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>

using namespace otpole;
using namespace otpole::testing;

namespace {

const std::string cases = OTPOLE_SOLVER_CASES;

// The exact response of an RC to a ramp from 0 to v over [start, start + rise].
double rampResponse(double t, double start, double rise, double v, double tau)
{
  if (t <= start)
    return 0.0;
  double x = t - start;
  if (x <= rise)
    return v / rise * (x - tau * (1.0 - std::exp(-x / tau)));
  return v - v * tau / rise * (std::exp(rise / tau) - 1.0) * std::exp(-x / tau);
}

double exactCrossing(double level, double start, double rise, double v, double tau)
{
  double low = start, high = start + rise + 50 * tau;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (rampResponse(middle, start, rise, v, tau) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

void report(const std::string &what, const TransientResult &result)
{
  const TransientStatistics &s = result.statistics;
  std::cout << what << ": " << s.acceptedSteps << " steps, " << s.rejectedSteps << " rejected, " << s.failedSolves
            << " failed solves, " << s.newtonIterations << " Newton iterations, " << s.factorisations
            << " factorisations (" << s.fallbackFactorisations << " by SparseLU)" << std::endl;
}

std::string rcDeck(double rise)
{
  char text[512];
  std::snprintf(text, sizeof text,
                "rc ramp\n"
                ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
                "vin in 0 pwl(0 0 100p 0 %.17g 1)\n"
                "r1 in out 1k\n"
                "c1 out 0 100f\n"
                ".tran 1p 1.5n\n",
                100e-12 + rise);
  return text;
}

std::string inverterChainDeck(int stages, double rise, const std::string &options)
{
  std::string text = "inverter chain\n" + options + "\nvdd vdd 0 1.8\n";
  char edge[128];
  std::snprintf(edge, sizeof edge, "vin n0 0 pwl(0 0 100p 0 %.17g 1.8)\n", 100e-12 + rise);
  text += edge;
  for (int i = 0; i < stages; ++i) {
    std::string in = "n" + std::to_string(i), out = "n" + std::to_string(i + 1);
    text += "xn" + std::to_string(i) + " " + out + " " + in
        + " 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8\n";
    text += "xp" + std::to_string(i) + " " + out + " " + in
        + " vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.5 ps=2.5\n";
    text += "cw" + std::to_string(i) + " " + out + " 0 0.5f\n";
  }
  text += "cl n" + std::to_string(stages) + " 0 5f\n.tran 1p 2n\n";
  return text;
}

}  // namespace

TEST(Transient, RcStepMatchesTheExponential)
{
  // approximate a step by a 1 fs ramp, whose exact answer is known too
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText(rcDeck(1e-15)), library);
  TransientResult result = runTransient(circuit);
  report("RC step", result);
  double exact = exactCrossing(0.5, 100e-12, 1e-15, 1.0, 100e-12) - 100e-12;
  double measured = *result.voltage("out").crossing(0.5, Edge::Rise, 0.0) - 100e-12;
  std::cout << "RC step 50% delay " << measured * 1e12 << " ps, exact " << exact * 1e12 << " ps" << std::endl;
  EXPECT_NEAR(exact, 100e-12 * std::log(2.0), 1e-15);
  EXPECT_NEAR(measured, exact, 1e-3 * exact);

  // check the final value and the supply charge
  Waveform out = result.voltage("out");
  EXPECT_NEAR(out.at(1.5e-9), 1.0, 1e-4);
  double charge = -result.current("vin").integral(0.0, 1.5e-9);
  EXPECT_NEAR(charge, 100e-15 * out.at(1.5e-9), 1e-3 * 100e-15);
}

TEST(Transient, RcRampMatchesTheClosedForm)
{
  AnalyticLibrary library;
  double rise = 200e-12;
  Circuit circuit = buildCircuit(parseDeckText(rcDeck(rise)), library);
  TransientResult result = runTransient(circuit);
  report("RC ramp", result);

  // compare the delay from the input's 50% to the output's 50%
  double inputCrossing = *result.voltage("in").crossing(0.5, Edge::Rise, 0.0);
  EXPECT_NEAR(inputCrossing, 200e-12, 1e-18);
  double exact = exactCrossing(0.5, 100e-12, rise, 1.0, 100e-12) - inputCrossing;
  double measured = *result.voltage("out").crossing(0.5, Edge::Rise, 0.0) - inputCrossing;
  std::cout << "RC ramp 50% delay " << measured * 1e12 << " ps, exact " << exact * 1e12 << " ps" << std::endl;
  EXPECT_NEAR(measured, exact, 1e-3 * exact);

  // compare the whole waveform between the samples as well
  Waveform out = result.voltage("out");
  double worst = 0.0;
  for (int i = 0; i <= 1500; ++i) {
    double t = i * 1e-12;
    worst = std::max(worst, std::abs(out.at(t) - rampResponse(t, 100e-12, rise, 1.0, 100e-12)));
  }
  std::cout << "RC ramp worst error " << worst * 1e3 << " mV" << std::endl;
  EXPECT_LT(worst, 1e-3);
}

TEST(Transient, BreakpointsAreStepPoints)
{
  AnalyticLibrary library;
  double corners[3] = {1.234567e-10, 3.3e-10, 7.77e-10};
  char text[512];
  std::snprintf(text, sizeof text,
                "corners\nvin in 0 pwl(0 0 %.10g 0 %.10g 1 %.10g 0.2)\nr1 in out 1k\nc1 out 0 100f\n.tran 1p 1n\n",
                corners[0], corners[1], corners[2]);
  Circuit circuit = buildCircuit(parseDeckText(text), library);
  TransientResult result = runTransient(circuit);
  report("corners", result);
  for (double corner : corners) {
    bool found = std::find(result.times().begin(), result.times().end(), corner) != result.times().end();
    EXPECT_TRUE(found) << "no step at " << corner;
  }
  EXPECT_EQ(result.times().back(), 1e-9);
  EXPECT_EQ(result.statistics.breakpoints, 4);

  // follow the corners of the source exactly between samples
  Waveform in = result.voltage("in");
  for (double t : {1.0e-10, 1.3e-10, 2.0e-10, 3.2e-10, 3.4e-10, 5e-10, 8e-10})
    EXPECT_NEAR(in.at(t), circuit.sources[0].at(t), 1e-9) << "at " << t;
}

TEST(Transient, NonlinearCapacitorConservesCharge)
{
  AnalyticLibrary library;
  Geometry cap = geometry("sky130_fd_pr__nfet_01v8", 1, 1);
  NonlinearCapacitor &model = library.add<NonlinearCapacitor>(cap, 10e-15, 4e-15);
  Deck deck = parseDeckText("nonlinear capacitor\n"
                            ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
                            "vin in 0 pwl(0 0 100p 0 300p 1.5 900p 1.5 1.1n 0.5)\n"
                            "r1 in node 2k\n"
                            "x1 0 node 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                            ".tran 1p 2n\n");
  Circuit circuit = buildCircuit(deck, library);
  TransientResult result = runTransient(circuit);
  report("nonlinear capacitor", result);

  // sum the source current by the trapezoidal rule of the integration and by the dense output
  const std::vector<double> &t = result.times();
  Waveform current = result.current("vin");
  double trapezoid = 0.0;
  for (std::size_t i = 0; i + 1 < t.size(); ++i)
    trapezoid += 0.5 * (current.at(t[i]) + current.at(t[i + 1])) * (t[i + 1] - t[i]);
  double dense = current.integral(0.0, 2e-9);
  double stored = model.charge(result.voltage("node").at(2e-9)) - model.charge(0.0);
  std::cout << "charge stored " << stored << " C, delivered " << -trapezoid << " C (trapezoid), " << -dense
            << " C (dense)" << std::endl;
  EXPECT_NEAR(-trapezoid, stored, 1e-6 * std::abs(stored));
  EXPECT_NEAR(-dense, stored, 1e-3 * std::abs(stored));
}

TEST(Transient, RingingCurrentIntegratesToTheStoredCharge)
{
  // drive a capacitor through 1 ohm, whose 0.1 ps time constant is far below the 5 ps step
  AnalyticLibrary library;
  Deck deck = parseDeckText("stiff rc\n"
                            ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7\n"
                            "vin in 0 pwl(0 0 100p 0 130p 0.9 200p 1.8)\n"
                            "r1 in out 1\n"
                            "c1 out 0 100f\n"
                            ".tran 5p 1n\n");
  Circuit circuit = buildCircuit(deck, library);
  TransientResult result = runTransient(circuit);
  report("stiff RC", result);

  // count the sign changes of the current's step-to-step differences
  Waveform current = result.current("vin");
  int turns = 0;
  for (std::size_t i = 2; i < current.value().size(); ++i) {
    double before = current.value()[i - 1] - current.value()[i - 2];
    double after = current.value()[i] - current.value()[i - 1];
    if (before * after < 0.0)
      ++turns;
  }

  // compare the delivered charge with the stored charge
  double delivered = -current.integral(0.0, 1e-9);
  double stored = 100e-15 * result.voltage("out").at(1e-9);
  std::cout << "stiff RC: " << turns << " turns of the current, delivered " << delivered << " C, stored " << stored
            << " C" << std::endl;
  EXPECT_GT(turns, 0);
  EXPECT_NEAR(delivered, stored, 1e-4 * stored);
}

TEST(Transient, InverterChainSwitchesAndConverges)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  std::string ngspiceOptions = ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7";
  std::string tightOptions = ".options reltol=1e-6 abstol=1e-14 chgtol=1e-18 trtol=1";
  Circuit circuit = buildCircuit(parseDeckText(inverterChainDeck(4, 100e-12, ngspiceOptions)), library);
  Circuit tight = buildCircuit(parseDeckText(inverterChainDeck(4, 100e-12, tightOptions)), library);

  // time the run at the deck's tolerances
  auto begin = std::chrono::steady_clock::now();
  TransientResult result = runTransient(circuit);
  double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
  report("four-stage chain", result);
  std::cout << "four-stage chain took " << elapsed * 1e3 << " ms" << std::endl;
  TransientResult reference = runTransient(tight);
  report("four-stage chain, tight tolerances", reference);

  // check that every stage switches fully
  for (int stage = 1; stage <= 4; ++stage) {
    Waveform out = result.voltage("n" + std::to_string(stage));
    double start = out.at(0.0), end = out.at(2e-9);
    bool rises = stage % 2 == 0;
    EXPECT_NEAR(start, rises ? 0.0 : 1.8, 1e-3) << "stage " << stage;
    EXPECT_NEAR(end, rises ? 1.8 : 0.0, 1e-3) << "stage " << stage;
  }

  // compare the 50% delay with the tight run
  double input = *result.voltage("n0").crossing(0.9, Edge::Rise, 0.0);
  double delay = *result.voltage("n4").crossing(0.9, Edge::Rise, 0.0) - input;
  double referenceDelay = *reference.voltage("n4").crossing(0.9, Edge::Rise, 0.0)
      - *reference.voltage("n0").crossing(0.9, Edge::Rise, 0.0);
  std::cout << "chain delay " << delay * 1e12 << " ps, tight " << referenceDelay * 1e12 << " ps" << std::endl;
  EXPECT_GT(delay, 0.0);
  EXPECT_NEAR(delay, referenceDelay, 1e-3 * referenceDelay);
  for (int stage = 1; stage <= 4; ++stage) {
    Edge edge = stage % 2 == 0 ? Edge::Rise : Edge::Fall;
    std::string node = "n" + std::to_string(stage);
    double a = *result.voltage(node).crossing(0.9, edge, 0.0), b = *reference.voltage(node).crossing(0.9, edge, 0.0);
    EXPECT_NEAR(a, b, 1e-3 * (b - input)) << node;
  }
}

TEST(Transient, LongerStepsKeepTheDelay)
{
  // let the truncation-error test alone set the steps, as a flow that needs speed may
  AnalyticLibrary library;
  addInverterDevices(library);
  std::string options = ".options reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=7";
  Circuit circuit = buildCircuit(parseDeckText(inverterChainDeck(4, 100e-12, options)), library);
  TransientResult bounded = runTransient(circuit);
  TransientOptions longer = transientOptions(circuit);
  longer.maxStep = longer.stop / 50.0;
  TransientResult free = runTransient(circuit, longer);
  report("four-stage chain, print step bound", bounded);
  report("four-stage chain, truncation error only", free);
  auto delay = [](const TransientResult &result) {
    return *result.voltage("n4").crossing(0.9, Edge::Rise, 0.0) - *result.voltage("n0").crossing(0.9, Edge::Rise, 0.0);
  };
  std::cout << "chain delay " << delay(bounded) * 1e12 << " ps bounded, " << delay(free) * 1e12 << " ps free"
            << std::endl;
  EXPECT_NEAR(delay(free), delay(bounded), 1e-3 * delay(bounded));
  EXPECT_LT(free.statistics.acceptedSteps, bounded.statistics.acceptedSteps / 5);
}

TEST(Transient, CellDeckRuns)
{
  AnalyticLibrary library;
  addInverterDevices(library);
  Circuit circuit = buildCircuit(parseDeck(cases + "/buffer_rise.spice"), library);
  auto begin = std::chrono::steady_clock::now();
  TransientResult result = runTransient(circuit);
  double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
  report("buffer cell deck", result);
  std::cout << "buffer cell deck took " << elapsed * 1e3 << " ms" << std::endl;

  // check the output rises and the supply delivers charge
  Waveform x = result.voltage("X");
  EXPECT_NEAR(x.at(0.0), 0.0, 1e-3);
  EXPECT_NEAR(x.at(3e-9), 1.8, 1e-3);
  auto delay = x.crossing(0.9, Edge::Rise, 0.0);
  ASSERT_TRUE(delay.has_value());
  std::cout << "buffer delay " << (*delay - *result.voltage("A").crossing(0.9, Edge::Rise, 0.0)) * 1e12 << " ps"
            << std::endl;
  EXPECT_LT(result.current("vvpwr").integral(0.0, 3e-9), 0.0);
  EXPECT_NO_THROW(result.voltage("xcell.a_68_297#"));
  EXPECT_THROW(result.voltage("xcell.nowhere"), Failure);
  EXPECT_THROW(result.current("vnone"), Failure);
}

TEST(Transient, SourceCurrentSign)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText("sign\nv1 a 0 1\nr1 a 0 1k\nv2 0 b 1\nr2 b 0 1k\n.tran 1p 10p\n"),
                                 library);
  TransientResult result = runTransient(circuit);
  EXPECT_NEAR(result.current("v1").at(5e-12), -1e-3, 1e-12);
  EXPECT_NEAR(result.voltage("b").at(5e-12), -1.0, 1e-12);
  EXPECT_NEAR(result.current("v2").at(5e-12), -1e-3, 1e-12);
}

TEST(Transient, StartTimeDropsEarlierSamples)
{
  AnalyticLibrary library;
  Circuit circuit = buildCircuit(parseDeckText("start\nvin in 0 pwl(0 0 100p 1)\nr1 in out 1k\nc1 out 0 100f\n"
                                               ".tran 1p 1n 0.5n\n"),
                                 library);
  TransientResult result = runTransient(circuit);
  EXPECT_EQ(result.times().front(), 0.5e-9);
  EXPECT_NEAR(result.voltage("out").at(0.5e-9), 1.0 - (std::exp(1.0) - 1.0) * std::exp(-5.0), 1e-4);
}
