// Kit error histograms

#pragma once

#include "arcs/CellDescription.hh"
#include "report/ReferenceTable.hh"

#include <ostream>
#include <string>
#include <vector>

namespace otpole {

enum class ArcClass { Data, Enable };

const char *arcClassName(ArcClass arcClass);

// The class of an arc written FROM-TO, such as A-X, from the role of its related pin in the cell's
// description. Throws Failure on another form, an output that is not the cell's, and a pin with no role.
ArcClass arcClassOf(const CellDescription &cell, const std::string &arc);

// The class of each row, from the cells' descriptions in cellsFolder. A cell is named in the rows
// with its library's prefix, e.g. sky130_fd_sc_hd__, and its description file without it.
std::vector<ArcClass> classifyRows(const std::vector<ReferenceRow> &rows, const std::string &cellsFolder);

struct PlotSettings
{
  std::string corner;
  std::string folder;  // for the data, the logs and the PNGs
  std::string script;  // kit_error_histogram.gp
  std::string program = "gnuplot";
};

struct ErrorPlot
{
  ArcClass arcClass = ArcClass::Data;
  std::string png;
  std::size_t delayEntries = 0;
  std::size_t transitionEntries = 0;
};

// Write the signed errors of each arc class and table kind, and run gnuplot on the script once for
// each class that has rows. Prints each step, and names a class with no rows. Throws Failure when
// gnuplot is not on PATH, exits non-zero or writes no PNG, with gnuplot's own message.
std::vector<ErrorPlot> plotErrors(const std::vector<ReferenceRow> &rows, const std::vector<ArcClass> &classes,
                                  const PlotSettings &settings, std::ostream &log);

}  // namespace otpole
