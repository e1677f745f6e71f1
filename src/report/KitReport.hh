// Kit median report of a corner

#pragma once

#include "arcs/Corner.hh"
#include "report/ErrorPlot.hh"
#include "report/KitMedian.hh"
#include "report/SignoffFiles.hh"

#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace otpole {

struct CornerJob
{
  std::string configuration;           // signoff's configuration, e.g. otpole
  Corner corner;                       // from corners/CORNER.toml
  std::vector<std::string> libraries;  // the configuration's lib entries of the corner
  std::string signoffFolder;           // e.g. build/signoff/otpole
  const SignoffReport *signoff = nullptr;
};

struct CornerReport
{
  std::string corner;
  std::string configuration;
  bool kitReference = true;
  std::vector<std::string> libraries;  // found files
  std::vector<std::string> libraryCells;
  std::optional<SignoffAbsence> cornerAbsence;  // the corner has no library
  std::vector<SignoffAbsence> absentCells;      // cells that signoff found missing from the library
  std::string signoffPath;
  std::string signoffVersion;
  std::string signoffVerdict;
  std::string referencePath;
  std::size_t otherRows = 0;
  std::vector<ReferenceRow> rows;
  std::optional<CornerMedians> medians;
  std::optional<SignoffReference> signoff;
  std::optional<PooledCheck> pooled;
  std::vector<std::string> noReferenceCells;  // in the library with no rows in the reference table
  std::vector<ErrorPlot> plots;
  std::vector<std::string> notes;
  std::vector<std::string> failures;

  bool judged() const { return medians.has_value(); }
  bool passes() const { return failures.empty(); }
};

// The pending key of a cell left out of a corner's library
std::string leftOutKey(const std::string &configuration, const std::string &cell, const std::string &corner);

// The cell names of a Liberty file. Throws Failure on a file that does not read.
std::vector<std::string> libraryCellNames(const std::string &path);

// Judge every cell of the corner's library against the kit median bound and compare the pooled
// median with signoff's figure. A judgement that fails is in failures. Throws Failure when an input
// is missing or garbled: a library, the reference table, or signoff's reference item and figure.
CornerReport judgeCorner(const CornerJob &job, std::ostream &log);

// The report of build/report/CORNER/kit_report.txt
void writeCornerText(const CornerReport &report, std::ostream &out);

// The short reStructuredText summary for the repository. Throws Failure when the run is blank or
// spans lines, since the summary must name the run that made it.
void writeSummary(const std::vector<CornerReport> &reports, const std::string &configuration, const std::string &run,
                  std::ostream &out);

}  // namespace otpole
