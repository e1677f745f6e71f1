// DC operating point

#pragma once

#include "solver/Circuit.hh"

#include <string>
#include <vector>

namespace otpole {

// Every limit is a count.
struct OperatingPointOptions
{
  double time = 0.0;          // PWL sources are read at this time
  int maxIterations = 100;    // Newton iterations of one solve
  int maxGminSteps = 40;      // solves during gmin stepping, the final one included
  int maxSourceSteps = 100;   // solves during source stepping
  double gminStart = 1e-2;    // first shunt conductance of gmin stepping, in siemens
  double stepLimit = 0.5;     // largest node voltage change of one Newton iteration, in volts
};

enum class OperatingPointMethod { Newton, GminStepping, SourceStepping };

const char *methodName(OperatingPointMethod method);

struct OperatingPoint
{
  std::vector<std::string> nodeNames;
  std::vector<double> nodeVoltages;
  std::vector<std::string> sourceNames;
  std::vector<double> sourceCurrents;  // as ngspice's i(vname), into the positive terminal

  OperatingPointMethod method = OperatingPointMethod::Newton;
  int gminSteps = 0;
  int sourceSteps = 0;
  long newtonIterations = 0;
  long factorisations = 0;
  long fallbackFactorisations = 0;

  // Both look names up case-insensitively and throw Failure for an unknown name.
  double voltage(const std::string &node) const;
  double current(const std::string &source) const;
};

// Newton from zero, then gmin stepping, then source stepping. Throws Failure when all three fail.
OperatingPoint solveOperatingPoint(const Circuit &circuit, const OperatingPointOptions &options = {});

class Engine;

// The same on an engine that the transient goes on to use, leaving the solution in the engine.
OperatingPoint solveOperatingPoint(Engine &engine, const Circuit &circuit, const OperatingPointOptions &options);

}  // namespace otpole
