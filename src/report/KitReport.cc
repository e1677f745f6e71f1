// Kit median report of a corner

#include "report/KitReport.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "liberty/LibertyParser.hh"
#include "common/Sha256.hh"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <set>
#include <sstream>

#include <glob.h>

namespace otpole {

namespace {

std::string fixed(double value, int decimals)
{
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  std::string printed = text.str();
  if (printed.find_first_not_of("-0.") == std::string::npos && printed[0] == '-')
    printed.erase(0, 1);
  return printed;
}

std::string percent(double value, int decimals = 2)
{
  return fixed(value, decimals) + "%";
}

std::string signedPercent(double value)
{
  return (value >= 0.0 ? "+" : "") + percent(value);
}

std::string optionalPercent(const std::optional<double> &value)
{
  return value ? percent(*value) : "none";
}

// Expand a lib entry of the configuration as signoff does with *, in sorted order.
std::vector<std::string> expandLibrary(const std::string &pattern)
{
  if (pattern.find('$') != std::string::npos)
    throw Failure("lib " + pattern + " takes a variable, which the report does not expand");
  glob_t found{};
  int status = ::glob(pattern.c_str(), 0, nullptr, &found);
  std::vector<std::string> paths;
  if (status == 0)
    for (std::size_t k = 0; k < found.gl_pathc; ++k)
      paths.emplace_back(found.gl_pathv[k]);
  ::globfree(&found);
  if (paths.empty())
    throw Failure("lib " + pattern + " matches no file");
  return paths;
}

std::string verdictOf(const CellMedian &cell)
{
  return cell.kept ? "kept" : "left out";
}

std::string worstEntry(const CellMedian &cell)
{
  const ReferenceRow &row = cell.worstRow;
  return row.arc + " " + row.table + " (" + row.index + "), " + fixed(row.ownPs, 1) + " ps against "
      + fixed(row.kitPs, 1) + " ps, " + signedPercent(row.signedErrorPct());
}

std::string absenceText(const SignoffAbsence &absence)
{
  if (!absence.pending.empty())
    return absence.name + " (signoff/pending: " + absence.pending + ")";
  return absence.name + " (not on signoff/pending: " + absence.text + ")";
}

void rstRow(std::ostream &out, const std::vector<std::string> &fields)
{
  for (std::size_t k = 0; k < fields.size(); ++k)
    out << (k == 0 ? "   * - " : "     - ") << fields[k] << "\n";
}

}  // namespace

std::string leftOutKey(const std::string &configuration, const std::string &cell, const std::string &corner)
{
  return configuration + ":liberty:" + cell + "/" + corner + "/present";
}

std::vector<std::string> libraryCellNames(const std::string &path)
{
  // keep the cell groups and nothing inside them
  LibertyFilter filter;
  filter.keepGroup = [](const LibertyGroup &parent, const LibertyGroup &group) {
    return parent.type == "library" && group.type == "cell";
  };
  filter.keepArguments = [](const LibertyGroup &, const std::string &) { return false; };
  LibertyGroup library = readLibertyFile(path, filter);
  std::vector<std::string> names;
  for (const LibertyGroup *cell : library.children("cell"))
    names.push_back(cell->name());
  return names;
}

CornerReport judgeCorner(const CornerJob &job, std::ostream &log)
{
  if (!job.signoff)
    throw Failure("judging " + job.corner.name + " needs signoff's report");
  CornerReport report;
  report.corner = job.corner.name;
  report.configuration = job.configuration;
  report.kitReference = job.corner.kitReference;
  report.signoffPath = job.signoff->path;
  report.signoffVersion = job.signoff->version;
  report.signoffVerdict = job.signoff->verdict;
  log << "report: " << report.corner << ": corner file " << job.corner.path << ", kit reference "
      << (report.kitReference ? "yes" : "none") << "\n";

  // read the cells of each library
  std::set<std::string> inLibrary;
  for (const auto &pattern : job.libraries) {
    for (const auto &path : expandLibrary(pattern)) {
      report.libraries.push_back(path);
      auto names = libraryCellNames(path);
      log << "report: " << report.corner << ": " << path << " holds " << names.size()
          << (names.size() == 1 ? " cell\n" : " cells\n");
      for (const auto &name : names)
        if (inLibrary.insert(name).second)
          report.libraryCells.push_back(name);

      // require the library that signoff read
      auto judged = job.signoff->inputs.find(path);
      if (judged == job.signoff->inputs.end()) {
        report.notes.push_back("signoff's report gives no digest of " + path
                               + ", so the report cannot tell that signoff read this file");
      } else if (fileSha256(path) != judged->second) {
        report.failures.push_back(path + " changed after signoff's run, so signoff's reference table is not of this "
                                  "library; run signoff again before the report");
      }
    }
  }

  // list the cells that signoff found missing
  if (auto absent = absentCells(*job.signoff, report.corner))
    report.absentCells = *absent;
  else
    report.notes.push_back("signoff's report has no liberty check, so cells missing from the library are not listed");

  // leave a corner without kit tables unjudged
  std::string referencePath = job.signoffFolder + "/models/reference." + report.corner + ".csv";
  if (!report.kitReference) {
    report.noReferenceCells = report.libraryCells;
    log << "report: " << report.corner << ": the kit ships no tables at this corner, so no cell is judged\n";
    if (std::filesystem::exists(referencePath))
      report.notes.push_back(referencePath + " is not read, since " + job.corner.path + " says kit_reference = false");
    return report;
  }

  // leave a corner without a library unjudged
  if (report.libraries.empty()) {
    report.cornerAbsence = absentCorner(*job.signoff, report.corner);
    if (!report.cornerAbsence)
      report.cornerAbsence = SignoffAbsence{report.corner, "the configuration gives no lib at this corner", ""};
    log << "report: " << report.corner << ": no library at this corner, so no cell is judged\n";
    return report;
  }

  // read signoff's figure and reference table
  report.signoff = signoffReference(*job.signoff, report.corner);
  log << "report: " << report.corner << ": signoff's " << report.signoff->item << " item says \""
      << report.signoff->text << "\"\n";
  ReferenceTable table = readReferenceTable(referencePath);
  report.referencePath = referencePath;
  report.rows = table.rows;
  report.otherRows = table.otherRows;
  log << "report: " << report.corner << ": " << referencePath << " holds " << table.rows.size()
      << " delay and transition entries";
  if (table.otherRows)
    log << " and " << table.otherRows << " entries of other tables, which the median leaves out";
  log << "\n";

  // compare the pooled median with signoff's figure
  report.medians = kitMedians(report.rows);
  const CornerMedians &medians = *report.medians;
  report.pooled = PooledCheck{medians.pooledPct, report.signoff->figurePct, signoffTolerancePct};
  log << "report: " << report.corner << ": pooled median " << fixed(report.pooled->ownPct, 4)
      << "% against signoff's " << fixed(report.pooled->signoffPct, 4) << "%, difference "
      << fixed(report.pooled->difference(), 4) << " points\n";
  if (!report.pooled->agrees())
    report.failures.push_back("the pooled median " + fixed(report.pooled->ownPct, 4)
                              + "% differs from signoff's figure " + fixed(report.pooled->signoffPct, 4)
                              + "% by more than " + fixed(signoffTolerancePct, 2)
                              + " points, so the report's median is not signoff's");
  if (report.signoff->entries && *report.signoff->entries != medians.entries)
    report.failures.push_back("signoff counted " + std::to_string(*report.signoff->entries) + " entries, and "
                              + referencePath + " holds " + std::to_string(medians.entries)
                              + " delay and transition entries");
  if (!report.signoff->entries)
    report.notes.push_back("signoff's text gives no count of entries, so only the median is compared");

  // judge each cell against the bound
  for (const auto &cell : medians.cells) {
    log << "report: " << report.corner << ": " << cell.cell << " median " << percent(cell.medianPct) << " over "
        << cell.entries << " entries, " << verdictOf(cell) << "\n";
    if (!inLibrary.count(cell.cell)) {
      report.failures.push_back(referencePath + " has entries of " + cell.cell
                                + ", which no library of the corner holds; run signoff again before the report");
      continue;
    }
    if (!cell.kept)
      report.failures.push_back(cell.cell + " has a kit median of " + percent(cell.medianPct) + ", over "
                                + percent(kitMedianBoundPct, 0)
                                + ", and is still in the library; leave it out and list it in signoff/pending as "
                                + leftOutKey(report.configuration, cell.cell, report.corner) + " with its median "
                                + percent(cell.medianPct));
  }

  // list the cells of the library with no kit entries
  std::set<std::string> withRows;
  for (const auto &cell : medians.cells)
    withRows.insert(cell.cell);
  for (const auto &cell : report.libraryCells)
    if (!withRows.count(cell))
      report.noReferenceCells.push_back(cell);
  return report;
}

void writeCornerText(const CornerReport &report, std::ostream &out)
{
  const int label = 20;
  auto line = [&](const std::string &name, const std::string &text) {
    out << std::left << std::setw(label) << name << text << "\n";
  };
  out << "Kit median per cell at " << report.corner << ", configuration " << report.configuration << "\n\n";
  line("signoff report",
       report.signoffPath + ", signoff " + report.signoffVersion + ", verdict " + report.signoffVerdict);
  for (const auto &library : report.libraries)
    line("library", library);
  if (report.libraries.empty())
    line("library", "none");
  line("kit reference",
       report.kitReference ? "the kit ships tables at this corner" : "none, the kit ships no tables at this corner");
  if (report.cornerAbsence) {
    const SignoffAbsence &absence = *report.cornerAbsence;
    line("not judged", "no library at this corner, "
                           + (absence.pending.empty() ? "and signoff/pending has no row for it: " + absence.text
                                                      : "listed in signoff/pending: " + absence.pending));
  }

  // show the medians
  if (report.judged()) {
    const CornerMedians &medians = *report.medians;
    line("reference table",
         report.referencePath + ", " + std::to_string(medians.entries) + " delay and transition entries");
    if (report.otherRows)
      line("", std::to_string(report.otherRows) + " entries of other tables, left out of the median");
    line("pooled median", percent(report.pooled->ownPct, 4) + " over " + std::to_string(medians.entries) + " entries");
    std::string count = report.signoff->entries ? " over " + std::to_string(*report.signoff->entries) + " entries" : "";
    line("signoff's figure", percent(report.pooled->signoffPct, 4) + count + ", difference "
                                 + fixed(report.pooled->difference(), 4) + " points, tolerance "
                                 + fixed(report.pooled->tolerancePct, 2)
                                 + (report.pooled->agrees() ? ", agrees" : ", DIFFERS"));
    line("bound", "a cell whose median is over " + percent(kitMedianBoundPct, 0) + " is left out of the library");
    out << "\n";

    std::size_t width = 4;
    for (const auto &cell : medians.cells)
      width = std::max(width, cell.cell.size());
    out << std::left << std::setw(int(width) + 2) << "cell" << std::right << std::setw(8) << "entries" << std::setw(10)
        << "median" << std::setw(10) << "delay" << std::setw(12) << "transition" << "  " << std::left << std::setw(10)
        << "verdict" << "worst entry\n";
    for (const auto &cell : medians.cells)
      out << std::left << std::setw(int(width) + 2) << cell.cell << std::right << std::setw(8) << cell.entries
          << std::setw(10) << percent(cell.medianPct) << std::setw(10) << optionalPercent(cell.delayMedianPct)
          << std::setw(12) << optionalPercent(cell.transitionMedianPct) << "  " << std::left << std::setw(10)
          << verdictOf(cell) << worstEntry(cell) << "\n";
    out << "\n";
    const CellMedian &worst = medians.worstCell();
    std::string signoffWorst;
    if (!report.signoff->furthestCell.empty())
      signoffWorst = ", signoff names " + report.signoff->furthestCell + " furthest"
          + (report.signoff->furthestPct ? ", at " + percent(*report.signoff->furthestPct) : "");
    line("worst cell", worst.cell + " at " + percent(worst.medianPct) + signoffWorst);
  }

  // list what has no reference and what is missing
  auto list = [&](const std::string &name, const std::vector<std::string> &entries) {
    if (entries.empty())
      line(name, "none");
    for (std::size_t k = 0; k < entries.size(); ++k)
      line(k == 0 ? name : "", entries[k]);
  };
  list("no kit entries", report.noReferenceCells);
  std::vector<std::string> absent;
  for (const auto &absence : report.absentCells)
    absent.push_back(absenceText(absence));
  list("not in the library", absent);
  for (const auto &plot : report.plots)
    line("histogram", plot.png + ", " + arcClassName(plot.arcClass) + " arcs, " + std::to_string(plot.delayEntries)
                          + " delay and " + std::to_string(plot.transitionEntries) + " transition entries");
  for (const auto &note : report.notes)
    line("note", note);
  for (const auto &failure : report.failures)
    line("FAIL", failure);
  line("verdict", report.passes() ? "pass" : "FAIL");
}

void writeSummary(const std::vector<CornerReport> &reports, const std::string &configuration, const std::string &run,
                  std::ostream &out)
{
  if (trimmed(run).empty())
    throw Failure("a summary needs the name of the run that made it; give --run");
  if (run.find('\n') != std::string::npos || run.find('\r') != std::string::npos)
    throw Failure("the run's name must be one line");

  // say where the page comes from
  out << "Kit tables per cell\n"
      << "===================\n\n"
      << "This page is generated by ``otpole report`` from signoff's reference tables of the configuration ``"
      << configuration << "``, so edit the report rather than the page. The run that made it is " << trimmed(run)
      << ".\n\n"
      << "For each cell, the median is taken of the relative error \\|own - kit\\| / kit over those of its delay and "
         "transition entries that the kit's table of the corner also has. A cell whose median is over "
      << percent(kitMedianBoundPct, 0) << " is left out of the library and listed in ``signoff/pending``.\n";

  // give each judged corner a table
  std::vector<std::string> noReferenceCorners, noReferenceCells;
  for (const auto &report : reports) {
    if (!report.kitReference)
      noReferenceCorners.push_back(report.corner);
    for (const auto &cell : report.noReferenceCells)
      if (report.kitReference)
        noReferenceCells.push_back(cell + " at " + report.corner);
    out << "\n" << report.corner << "\n" << std::string(report.corner.size(), '-') << "\n\n";
    if (!report.kitReference) {
      out << "The kit ships no tables at this corner, so no cell is judged against them.\n";
      continue;
    }
    if (!report.judged()) {
      out << "No library is written at this corner yet, so no cell is judged.";
      if (report.cornerAbsence && !report.cornerAbsence->pending.empty())
        out << " ``signoff/pending`` gives the reason \"" << report.cornerAbsence->pending << "\".";
      out << "\n";
      continue;
    }
    const CornerMedians &medians = *report.medians;
    out << "The pooled median is " << percent(report.pooled->ownPct, 4) << " over " << medians.entries
        << " entries, and signoff's figure is " << percent(report.pooled->signoffPct, 4) << ".\n\n"
        << ".. list-table::\n   :header-rows: 1\n\n";
    rstRow(out, {"Cell", "Entries", "Median", "Verdict"});
    for (const auto &cell : medians.cells)
      rstRow(out, {cell.cell, std::to_string(cell.entries), percent(cell.medianPct), verdictOf(cell)});
    if (!report.absentCells.empty()) {
      out << "\nThese cells are not in the library of this corner.\n\n";
      for (const auto &absence : report.absentCells)
        out << "* " << absence.name << (absence.pending.empty() ? "" : ", " + absence.pending) << "\n";
    }
  }

  // list what has no reference
  out << "\nNo kit reference\n----------------\n\n";
  if (noReferenceCorners.empty() && noReferenceCells.empty())
    out << "Every corner and every written cell of this configuration has the kit's tables.\n";
  for (const auto &corner : noReferenceCorners)
    out << "* corner " << corner << ", where the kit ships no tables\n";
  for (const auto &cell : noReferenceCells)
    out << "* cell " << cell << ", which has no entry in the kit's table\n";
}

}  // namespace otpole
