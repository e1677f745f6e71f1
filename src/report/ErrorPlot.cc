// Kit error histograms

#include "report/ErrorPlot.hh"

#include "common/Failure.hh"
#include "common/Program.hh"
#include "common/Text.hh"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>


namespace otpole {

namespace {

std::string readFile(const std::string &path)
{
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::string shortName(const std::string &cell)
{
  std::size_t separator = cell.find("__");
  return separator == std::string::npos ? cell : cell.substr(separator + 2);
}

std::string findProgram(const std::string &program)
{
  std::optional<std::string> path = programPath(program);
  if (!path)
    throw Failure("plot: " + program + " is not on PATH or cannot be run; install Debian's gnuplot-nox");
  return *path;
}

// Quote a string for gnuplot's single quotes, in which '' stands for one quote.
std::string gnuplotString(const std::string &text)
{
  std::string out = "'";
  for (char c : text)
    out += c == '\'' ? std::string("''") : std::string(1, c);
  return out + "'";
}

// Run the program with its output and errors in the log, and fail on a non-zero exit.
void runPlotProgram(const std::string &program, const std::vector<std::string> &arguments, const std::string &log)
{
  ProgramCall call;
  call.executable = findProgram(program);
  call.arguments = arguments;
  call.arguments.insert(call.arguments.begin(), program);
  call.output = log;
  ProgramRun run = runProgram(call, "plot");
  if (!run.succeeded()) {
    std::string message = trimmed(readFile(log));
    throw Failure("plot: " + program + " " + run.how() + (message.empty() ? "" : ": " + message) + " (log " + log + ")");
  }
}

}  // namespace

const char *arcClassName(ArcClass arcClass)
{
  return arcClass == ArcClass::Enable ? "enable" : "data";
}

ArcClass arcClassOf(const CellDescription &cell, const std::string &arc)
{
  std::size_t dash = arc.find('-');
  if (dash == std::string::npos || dash == 0 || dash + 1 == arc.size() || arc.find('-', dash + 1) != std::string::npos)
    throw Failure(cell.name + ": arc " + arc + " is not written FROM-TO");
  std::string from = arc.substr(0, dash), to = arc.substr(dash + 1);
  if (to != cell.outputPin().name)
    throw Failure(cell.name + ": arc " + arc + " ends on " + to + ", not on the output " + cell.outputPin().name);
  const SignalPin &pin = cell.pin(from);
  if (pin.role == PinRole::Enable)
    return ArcClass::Enable;
  if (pin.role == PinRole::Data)
    return ArcClass::Data;
  throw Failure(cell.name + ": pin " + from + " of arc " + arc + " is neither a data nor an enable pin");
}

std::vector<ArcClass> classifyRows(const std::vector<ReferenceRow> &rows, const std::string &cellsFolder)
{
  std::map<std::string, CellDescription> cells;
  std::vector<ArcClass> classes;
  for (const auto &row : rows) {
    auto found = cells.find(row.cell);
    if (found == cells.end())
      found = cells.emplace(row.cell, loadCell(cellsFolder + "/" + shortName(row.cell) + ".toml")).first;
    classes.push_back(arcClassOf(found->second, row.arc));
  }
  return classes;
}

std::vector<ErrorPlot> plotErrors(const std::vector<ReferenceRow> &rows, const std::vector<ArcClass> &classes,
                                  const PlotSettings &settings, std::ostream &log)
{
  if (rows.size() != classes.size())
    throw Failure("plot: " + std::to_string(rows.size()) + " rows with " + std::to_string(classes.size()) + " classes");
  std::filesystem::create_directories(settings.folder);
  if (!std::filesystem::is_regular_file(settings.script))
    throw Failure("plot: no plot script " + settings.script);

  std::vector<ErrorPlot> plots;
  for (ArcClass arcClass : {ArcClass::Data, ArcClass::Enable}) {
    std::string stem = settings.folder + "/kit_error_" + arcClassName(arcClass);
    ErrorPlot plot;
    plot.arcClass = arcClass;
    plot.png = stem + ".png";

    // write the signed errors of each table kind
    std::map<TableKind, std::string> files;
    for (TableKind kind : {TableKind::Delay, TableKind::Transition}) {
      std::ostringstream data;
      std::size_t count = 0;
      data << "# " << settings.corner << ", " << arcClassName(arcClass) << " arcs, " << tableKindName(kind)
           << " tables: 100 (own - kit) / kit in percent, cell, arc, table, index\n";
      for (std::size_t k = 0; k < rows.size(); ++k) {
        if (classes[k] != arcClass || rows[k].kind() != kind)
          continue;
        const ReferenceRow &row = rows[k];
        data << std::setprecision(8) << row.signedErrorPct() << " " << row.cell << " " << row.arc << " "
             << row.table << " \"" << row.index << "\"\n";
        ++count;
      }
      (kind == TableKind::Delay ? plot.delayEntries : plot.transitionEntries) = count;
      if (count == 0)
        continue;
      files[kind] = stem + "_" + tableKindName(kind) + ".dat";
      std::ofstream out(files[kind]);
      out << data.str();
      if (!out)
        throw Failure("plot: cannot write " + files[kind]);
    }
    if (files.empty()) {
      log << "report: " << settings.corner << " has no " << arcClassName(arcClass) << " arcs, so it has no "
          << arcClassName(arcClass) << " histogram\n";
      continue;
    }

    // run gnuplot on the script
    std::error_code ignored;
    std::filesystem::remove(plot.png, ignored);
    std::string heading = settings.corner + ", " + arcClassName(arcClass) + " arcs against the kit's tables";
    std::string variables = "delay=" + gnuplotString(files.count(TableKind::Delay) ? files[TableKind::Delay] : "")
        + "; transition=" + gnuplotString(files.count(TableKind::Transition) ? files[TableKind::Transition] : "")
        + "; output=" + gnuplotString(plot.png) + "; heading=" + gnuplotString(heading);
    log << "report: plotting " << plot.delayEntries << " delay and " << plot.transitionEntries
        << " transition entries of " << arcClassName(arcClass) << " arcs to " << plot.png << "\n";
    runPlotProgram(settings.program, {"-e", variables, settings.script}, stem + ".gnuplot.log");
    if (!std::filesystem::is_regular_file(plot.png) || std::filesystem::file_size(plot.png) == 0)
      throw Failure("plot: " + settings.program + " wrote no " + plot.png);
    plots.push_back(plot);
  }
  return plots;
}

}  // namespace otpole
