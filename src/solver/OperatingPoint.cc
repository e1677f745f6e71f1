// DC operating point

#include "solver/OperatingPoint.hh"

#include "common/Failure.hh"
#include "solver/Engine.hh"

#include <cctype>
#include <cstdio>
#include <cmath>

namespace otpole {

namespace {

std::string number(double value)
{
  char text[32];
  std::snprintf(text, sizeof text, "%g", value);
  return text;
}

bool sameName(const std::string &a, const std::string &b)
{
  if (a.size() != b.size())
    return false;
  for (std::size_t i = 0; i < a.size(); ++i)
    if (std::tolower(static_cast<unsigned char>(a[i])) != std::tolower(static_cast<unsigned char>(b[i])))
      return false;
  return true;
}

bool isGround(const std::string &name)
{
  return sameName(name, "0") || sameName(name, "gnd");
}

// Lower the extra shunt from gminStart to nothing, a decade at a time while it converges.
bool stepGmin(Engine &engine, NewtonSetup setup, const OperatingPointOptions &options, double gmin, int &solves,
              std::string &problem)
{
  Eigen::VectorXd none = Eigen::VectorXd::Zero(engine.nodeCount());
  engine.solution().setZero();
  Eigen::VectorXd good = engine.solution();
  bool haveGood = false;
  double goodShunt = 0.0, shunt = options.gminStart, factor = 10.0;
  while (true) {
    // count the solve
    if (solves >= options.maxGminSteps) {
      problem = "gmin stepping used its " + std::to_string(options.maxGminSteps) + " solves";
      return false;
    }
    ++solves;
    setup.shunt = shunt;
    NewtonOutcome outcome = engine.solve(setup, none, none);

    // go down a step after a success
    if (outcome == NewtonOutcome::Converged) {
      if (shunt == 0.0)
        return true;
      good = engine.solution();
      goodShunt = shunt;
      haveGood = true;
      shunt = shunt / factor < gmin ? 0.0 : shunt / factor;
      continue;
    }

    // go back and take a smaller step after a failure
    problem = "gmin stepping at " + number(shunt) + " S: " + engine.problem();
    if (!haveGood)
      return false;
    engine.solution() = good;
    factor = std::sqrt(factor);
    if (factor < 1.01)
      return false;
    shunt = goodShunt / factor < gmin ? 0.0 : goodShunt / factor;
  }
}

// Raise every source from zero to its value, in steps that grow while they converge.
bool stepSources(Engine &engine, NewtonSetup setup, const OperatingPointOptions &options, int &solves,
                 std::string &problem)
{
  Eigen::VectorXd none = Eigen::VectorXd::Zero(engine.nodeCount());
  engine.solution().setZero();
  Eigen::VectorXd good = engine.solution();
  double goodScale = 0.0, scale = 0.0, raise = 0.1;
  bool haveGood = false;
  while (true) {
    // count the solve
    if (solves >= options.maxSourceSteps) {
      problem = "source stepping used its " + std::to_string(options.maxSourceSteps) + " solves";
      return false;
    }
    ++solves;
    setup.sourceScale = scale;
    NewtonOutcome outcome = engine.solve(setup, none, none);

    // raise the sources further after a success
    if (outcome == NewtonOutcome::Converged) {
      if (scale == 1.0)
        return true;
      good = engine.solution();
      goodScale = scale;
      haveGood = true;
      raise *= 1.5;
      scale = std::min(1.0, goodScale + raise);
      continue;
    }

    // go back and raise them less after a failure
    problem = "source stepping at " + number(scale) + " of the source values: " + engine.problem();
    if (!haveGood)
      return false;
    engine.solution() = good;
    raise /= 4.0;
    scale = std::min(1.0, goodScale + raise);
  }
}

}  // namespace

const char *methodName(OperatingPointMethod method)
{
  switch (method) {
  case OperatingPointMethod::Newton: return "Newton";
  case OperatingPointMethod::GminStepping: return "gmin stepping";
  case OperatingPointMethod::SourceStepping: return "source stepping";
  }
  return "unknown";
}

double OperatingPoint::voltage(const std::string &node) const
{
  if (isGround(node))
    return 0.0;
  for (std::size_t i = 0; i < nodeNames.size(); ++i)
    if (sameName(nodeNames[i], node))
      return nodeVoltages[i];
  throw Failure("operating point has no node " + node);
}

double OperatingPoint::current(const std::string &source) const
{
  for (std::size_t i = 0; i < sourceNames.size(); ++i)
    if (sameName(sourceNames[i], source))
      return sourceCurrents[i];
  throw Failure("operating point has no source " + source);
}

OperatingPoint solveOperatingPoint(Engine &engine, const Circuit &circuit, const OperatingPointOptions &options)
{
  OperatingPoint result;
  long iterationsBefore = engine.iterations, factorisationsBefore = engine.factorisations,
       fallbackBefore = engine.fallbackFactorisations;
  NewtonSetup setup;
  setup.time = options.time;
  setup.maxIterations = options.maxIterations;
  setup.stepLimit = options.stepLimit;
  setup.holdInitialConditions = !circuit.initialConditions.empty();
  Eigen::VectorXd none = Eigen::VectorXd::Zero(engine.nodeCount());

  // try Newton from zero
  engine.solution().setZero();
  NewtonOutcome outcome = engine.solve(setup, none, none);
  std::string newtonProblem = engine.problem(), gminProblem, sourceProblem;

  // fall back on gmin stepping and then source stepping
  if (outcome != NewtonOutcome::Converged) {
    result.method = OperatingPointMethod::GminStepping;
    if (!stepGmin(engine, setup, options, circuit.options.gmin, result.gminSteps, gminProblem)) {
      result.method = OperatingPointMethod::SourceStepping;
      if (!stepSources(engine, setup, options, result.sourceSteps, sourceProblem))
        throw Failure("operating point of '" + circuit.title + "' failed. Newton: " + newtonProblem
                      + ". " + gminProblem + ". " + sourceProblem + ".");
    }
  }

  // report the node voltages and source currents
  const Eigen::VectorXd &x = engine.solution();
  for (int i = 0; i < circuit.nodeCount(); ++i) {
    result.nodeNames.push_back(circuit.nodeNames[static_cast<std::size_t>(i)]);
    result.nodeVoltages.push_back(x[i]);
  }
  for (int k = 0; k < circuit.sourceCount(); ++k) {
    result.sourceNames.push_back(circuit.sources[static_cast<std::size_t>(k)].name);
    result.sourceCurrents.push_back(x[circuit.nodeCount() + k]);
  }
  result.newtonIterations = engine.iterations - iterationsBefore;
  result.factorisations = engine.factorisations - factorisationsBefore;
  result.fallbackFactorisations = engine.fallbackFactorisations - fallbackBefore;
  return result;
}

OperatingPoint solveOperatingPoint(const Circuit &circuit, const OperatingPointOptions &options)
{
  Engine engine(circuit, circuit.options);
  return solveOperatingPoint(engine, circuit, options);
}

}  // namespace otpole
