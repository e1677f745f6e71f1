// ngspice binary raw files

#pragma once

#include <fstream>
#include <string>
#include <vector>

namespace otpole {

// One plot of a raw file: real values, point by point.
struct RawPlot
{
  std::string plotName;
  std::vector<std::string> names;
  int points = 0;
  std::vector<double> values;  // points x names, point-major

  // Column of a vector by name, ignoring case; an operating-point output that ngspice
  // files as v(@m...[...]) is found by its bare name too. Throws Failure when missing.
  int column(const std::string &name) const;
  double at(int point, int column) const { return values[std::size_t(point) * names.size() + column]; }
  std::vector<double> vector(const std::string &name) const;
};

// Reads the plots of a file that ngspice wrote with filetype=binary and appendwrite.
class RawReader
{
public:
  explicit RawReader(const std::string &path);
  // Reads the next plot; returns false at the end of the file. Throws Failure on a garbled plot.
  bool next(RawPlot &plot);

private:
  std::string path_;
  std::ifstream in_;
};

std::vector<RawPlot> readRawFile(const std::string &path);

}  // namespace otpole
