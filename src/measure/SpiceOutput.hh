// ngspice output reader

#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace otpole {

// Named results of one ngspice run: .meas results and printed values, names in lower case.
class SpiceResults
{
public:
  // Throws Failure on a name given twice.
  void add(const std::string &name, double value);

  bool contains(const std::string &name) const;

  // Throws Failure naming the result when the run did not give it.
  double value(const std::string &name) const;

  const std::map<std::string, double> &values() const { return values_; }

private:
  std::map<std::string, double> values_;
};

// Read the "name = value" lines of an ngspice log, as .meas and print write them; trailing
// "targ=", "trig=", "from=" and "to=" fields are allowed. Throws Failure naming the measure when a
// .meas failed, and on a result line whose value is not a finite number, a name given twice, or a
// log with no results at all.
SpiceResults parseSpiceOutput(const std::string &logText);

// The same, except that a measure named in mayFail may fail: it then has no result and is listed
// in failed, which is cleared first. Throws Failure as parseSpiceOutput does, and on a measure that both failed and gave a
// value.
SpiceResults parseSpiceOutput(const std::string &logText, const std::set<std::string> &mayFail,
                              std::set<std::string> &failed);

// Read a batch log, split at its "otpole point NAME" lines, in the order of the points. Throws
// Failure as parseSpiceOutput does, on a result ahead of the first point, on a point named twice
// and on a point with no results.
std::vector<std::pair<std::string, SpiceResults>> parsePointOutput(const std::string &logText);

}  // namespace otpole
