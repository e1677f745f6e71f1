// Signoff bias check

#pragma once

#include "arcs/CellDescription.hh"
#include "arcs/Corner.hh"

#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace otpole {

// Voltages that differ by no more than this count as equal, in volts, and so do temperatures in degrees C.
constexpr double biasTolerance = 1e-6;

// A bias text of a signoff configuration and the file that gives it.
struct BiasText
{
  std::string text;
  std::string file;
};

// One corner of a signoff configuration, from the [[corner]] entries of that name in all its files.
struct SignoffCorner
{
  std::string name;
  double vdd = 0.0;
  std::optional<std::string> process;
  std::optional<double> temperature;
};

// The parts of a signoff configuration and its included files that set a cell's rails.
struct SignoffConfiguration
{
  std::string path;
  std::vector<std::string> files;  // the configuration and every file that it includes, in reading order
  std::vector<SignoffCorner> corners;
  std::vector<std::string> cells;                                  // as written, each once, in reading order
  std::map<std::string, BiasText> libraryBias;                     // by port
  std::map<std::string, std::map<std::string, BiasText>> cellBias;  // by cell, then port
};

// Read a configuration and follow its include key, a path or a list of paths relative to the project
// root. Entries of one corner in several files add up. Throws Failure on a missing or garbled file, an
// include loop, a corner without a name or vdd, a configuration without corners or cells, and a corner
// key or a port's bias at one level that two entries give different values.
SignoffConfiguration readSignoffConfiguration(const std::string &path);

// A bias as a share of vdd plus a constant, so "vdd - 0.3" is one vdd less 0.3 V.
struct BiasFormula
{
  double vddShare = 0.0;
  double offset = 0.0;

  double at(double vdd) const { return vddShare * vdd + offset; }
};

// Read a number, vdd, or vdd plus or minus a number in either order. Throws Failure on any other text,
// such as "open" or a corner parameter.
BiasFormula readBiasText(const std::string &text);

// The bias that signoff applies to one rail of a cell, and where it comes from.
struct AppliedBias
{
  BiasFormula formula;
  std::string source;  // e.g. bias "1.2" of [[cell]] in signoff/otpole_shift.limits.toml
};

// A [[cell]] bias of the port wins over [library].bias, whatever the order of the files. A rail without
// either takes vdd when it is a power, backup power or n-well rail, and 0 V when it is a ground or p-well
// rail. Throws Failure naming the cell, port and text when the text cannot be read.
AppliedBias appliedBias(const SignoffConfiguration &configuration, const std::string &cell, const Rail &rail);

// Hold a corner's rails to the bias that a signoff configuration applies at that corner to each of the
// cells that it lists, within biasTolerance, and return the number of rails compared. Cells that the
// configuration does not list are not compared. Throws Failure on the first rail that differs, naming the
// corner, the rail, both voltages, the configuration and the cell, and on a configuration that is missing,
// does not read, has no entry of the corner or gives a bias that cannot be read.
int checkCornerBias(const Corner &corner, const std::vector<CellDescription> &cells, const std::string &configuration);

// The outcome of checking one or more configurations.
struct BiasSummary
{
  int configurations = 0;
  int corners = 0;  // distinct names over all configurations
  int cells = 0;    // distinct names over all configurations
  int mismatches = 0;
  int failures = 0;  // checks that could not run

  bool passes() const { return mismatches == 0 && failures == 0; }
};

// Check every configuration against corners/NAME.toml and cells/NAME.toml under the current folder,
// printing one line for each corner and cell and a last line with the verdict.
BiasSummary checkBias(const std::vector<std::string> &configurations, std::ostream &out);

// otpole bias
int biasMain(int argc, char **argv);

}  // namespace otpole
