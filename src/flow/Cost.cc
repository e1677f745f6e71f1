// Characterisation cost against ngspice

#include "flow/Cost.hh"

#include "common/Failure.hh"
#include "common/Program.hh"
#include "liberty/KitHeader.hh"
#include "measure/IsolationDecks.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <optional>
#include <regex>
#include <sstream>

namespace otpole {

namespace {

namespace fs = std::filesystem;

std::string readFile(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

bool holdsValue(const std::vector<double> &index, double value)
{
  return std::any_of(index.begin(), index.end(),
                     [&](double entry) { return std::fabs(entry - value) <= 1e-6 * std::fabs(value); });
}

std::string pointName(std::size_t k)
{
  return "p" + std::to_string(k);
}

// One ngspice process: one point, or every point of an arc and edge.
struct CostJob
{
  std::size_t cell = 0;
  std::size_t arcEdge = 0;
  std::string folder;
  std::string deck;
  std::vector<std::string> names;   // p0, p1, ...
  std::vector<std::string> labels;  // cell, arc, edge and point of each name
  std::string batchLabel;           // cell, arc and edge, for a batch
};

// The delay of every point of a job, checking that each gave its slew too.
std::vector<double> jobDelays(const CostJob &job, const std::string &logText, SpiceMode mode)
{
  std::vector<double> delays;
  if (mode == SpiceMode::PerPoint) {
    SpiceResults results = parseSpiceOutput(logText);
    results.value("slew_time");
    delays.push_back(results.value("delay"));
    return delays;
  }
  std::vector<std::pair<std::string, SpiceResults>> points = parsePointOutput(logText);
  if (points.size() != job.names.size())
    throw Failure("the batch gave " + std::to_string(points.size()) + " points, not " + std::to_string(job.names.size()));
  for (std::size_t k = 0; k < points.size(); ++k) {
    if (points[k].first != job.names[k])
      throw Failure("the batch gave point " + points[k].first + " where " + job.names[k] + " was due");
    points[k].second.value("slew_time");
    delays.push_back(points[k].second.value("delay"));
  }
  return delays;
}

// The point that a failed job names: its only point, the point that a message names, or the last
// point that a batch reached.
std::string failedPoint(const CostJob &job, const std::string &message)
{
  if (job.labels.size() == 1)
    return job.labels.front();
  auto labelOf = [&](const std::string &name) -> std::string {
    auto found = std::find(job.names.begin(), job.names.end(), name);
    return found == job.names.end() ? std::string() : job.labels[std::size_t(found - job.names.begin())];
  };

  // take a point that the message names
  static const std::regex named("point (p[0-9]+)");
  std::smatch match;
  if (std::regex_search(message, match, named) && !labelOf(match[1]).empty())
    return labelOf(match[1]);

  // take the last point that the batch's log reached
  std::string log = job.folder + "/" + fs::path(job.deck).replace_extension(".log").string();
  std::istringstream lines(readFile(log));
  std::string reached;
  static const std::regex marker("\\s*otpole point (p[0-9]+)\\s*");
  for (std::string line; std::getline(lines, line);)
    if (std::regex_match(line, match, marker))
      reached = match[1];
  if (!labelOf(reached).empty())
    return labelOf(reached) + " (the last point that the batch reached)";
  return job.batchLabel;
}

// Every line of a child characterisation that begins with its name.
std::string characteriseLines(const std::string &log)
{
  std::string lines;
  std::istringstream reader(log);
  for (std::string line; std::getline(reader, line);)
    if (line.rfind("characterise: ", 0) == 0)
      lines += (lines.empty() ? "" : " | ") + line;
  return lines.empty() ? "it printed no characterise line" : lines;
}

void checkFigure(double value, const std::string &what, const std::string &cell)
{
  if (!std::isfinite(value) || !(value > 0.0))
    throw Failure(cell + ": the " + what + " CPU is " + std::to_string(value) + " s, where a positive figure is due");
}

}  // namespace

long CostPlan::points() const
{
  long count = 0;
  for (const auto &arcEdge : arcEdges)
    count += long(arcEdge.requests.size());
  return count;
}

long CostPlan::addedEntries() const
{
  long count = 0;
  for (const auto &arcEdge : arcEdges)
    count += arcEdge.addedEntries;
  return count;
}

CostPlan costPlan(const CellSetup &setup, const std::string &libraryPath)
{
  std::string cell = setup.cell.fullName();

  // read the written library's grids of the cell
  if (!fs::is_regular_file(libraryPath))
    throw Failure("no library " + libraryPath + " to take the simulated points of " + cell + " from");
  KitHeader library;
  try {
    library = readKitHeader(libraryPath, {cell});
  } catch (const Failure &failure) {
    throw Failure(libraryPath + " gives no tables of " + cell + ": " + failure.what());
  }
  const KitCell &written = library.cell(cell);

  // take the kit grid of every arc and edge, which characterisation simulates point by point
  CostPlan plan;
  plan.cell = cell;
  for (const auto &arc : setup.arcs)
    for (const auto &edges : arc.edges) {
      CostArcEdge arcEdge;
      arcEdge.name = arc.name() + " " + edgeName(edges.output);
      const KitTable &grid = setup.grid(arc.relatedPin, edges.output);
      std::string kind = edges.output == Edge::Rise ? "cell_rise" : "cell_fall";
      const KitTable *table = nullptr;
      try {
        table = &written.table(arc.outputPin, kind, arc.relatedPin);
      } catch (const Failure &failure) {
        throw Failure(libraryPath + " has no " + kind + " of " + cell + " " + arc.name() + ": " + failure.what());
      }

      // check that the library holds every simulated slew and load
      for (double slew : grid.slews)
        if (!holdsValue(table->slews, slew))
          throw Failure(libraryPath + ": the " + kind + " of " + cell + " " + arc.name() + " lacks the simulated slew "
                        + std::to_string(slew * 1e9) + " ns, so it was not written from these runs");
      for (double load : grid.loads)
        if (!holdsValue(table->loads, load))
          throw Failure(libraryPath + ": the " + kind + " of " + cell + " " + arc.name() + " lacks the simulated load "
                        + std::to_string(load * 1e15) + " fF, so it was not written from these runs");
      arcEdge.addedEntries = long(table->slews.size() * table->loads.size()) - long(grid.slews.size() * grid.loads.size());

      // ask for every grid point as characterisation does
      for (double slew : grid.slews)
        for (double load : grid.loads)
          arcEdge.requests.push_back(arcPointRequest(arc, edges, slew, load));
      plan.arcEdges.push_back(arcEdge);
    }
  if (plan.arcEdges.empty())
    throw Failure(cell + " has no arc to run");
  return plan;
}

const char *spiceModeName(SpiceMode mode)
{
  return mode == SpiceMode::PerPoint ? "per point" : "batched";
}

std::vector<SpiceCost> runSpiceCost(const std::vector<CellSetup> &setups, const std::vector<CostPlan> &plans,
                                    SpiceMode mode, const std::string &runFolder, int workers,
                                    const std::string &program)
{
  if (setups.size() != plans.size())
    throw Failure("ngspice cost: " + std::to_string(plans.size()) + " plans for " + std::to_string(setups.size())
                  + " cells");
  if (workers < 1)
    throw Failure("ngspice cost: at least one worker is needed");

  // write every deck of the mode
  std::vector<CostJob> jobs;
  std::vector<SpiceCost> costs(plans.size());
  for (std::size_t c = 0; c < plans.size(); ++c) {
    const CellSetup &setup = setups[c];
    const CostPlan &plan = plans[c];
    if (plan.cell != setup.cell.fullName())
      throw Failure("ngspice cost: the plan of " + plan.cell + " stands where " + setup.cell.fullName() + " is due");
    costs[c].delays.resize(plan.arcEdges.size());
    for (std::size_t a = 0; a < plan.arcEdges.size(); ++a) {
      const CostArcEdge &arcEdge = plan.arcEdges[a];
      if (arcEdge.requests.empty())
        throw Failure("ngspice cost: " + plan.cell + " " + arcEdge.name + " has no point");
      const PointRequest &first = arcEdge.requests.front();
      std::string folder = runFolder + "/" + setup.cell.name + "/" + first.inputPin + "_" + edgeName(first.outputEdge);
      fs::create_directories(folder);
      CostJob batch;
      batch.cell = c;
      batch.arcEdge = a;
      batch.folder = folder;
      batch.deck = "batch.sp";
      batch.batchLabel = plan.cell + ", " + arcEdge.name + ", the batch of " + std::to_string(arcEdge.requests.size())
                       + " points";
      std::vector<NamedArcPoint> points;
      for (std::size_t k = 0; k < arcEdge.requests.size(); ++k) {
        const PointRequest &request = arcEdge.requests[k];
        PointWindow window = pointWindow(setup, request, 0);
        std::string label = plan.cell + ", " + request.name();
        if (mode == SpiceMode::PerPoint) {
          CostJob job;
          job.cell = c;
          job.arcEdge = a;
          job.folder = folder;
          job.deck = pointName(k) + ".sp";
          job.names = {pointName(k)};
          job.labels = {label};
          std::ofstream(folder + "/" + job.deck) << pointDeck(setup, request, window);
          jobs.push_back(job);
          continue;
        }
        points.push_back({pointName(k), arcPoint(setup, request, window)});
        batch.names.push_back(pointName(k));
        batch.labels.push_back(label);
      }
      if (mode == SpiceMode::Batched) {
        std::ofstream(folder + "/" + batch.deck)
            << arcBatch(setup.arcTemplate, [&](const IsolationArcPoint &point) { return pointValues(setup, point); },
                        points);
        jobs.push_back(batch);
      }
    }
  }

  // run the jobs on the workers, one ngspice process and one thread each
  std::printf("cost: %zu ngspice runs %s on %d workers\n", jobs.size(), spiceModeName(mode), workers);
  std::fflush(stdout);
  std::vector<SpiceJob> spiceJobs;
  for (const CostJob &job : jobs)
    spiceJobs.push_back({job.folder, job.deck, {}});
  std::vector<std::string> failures;
  std::vector<SpiceRun> runs = runSpiceJobs(spiceJobs, workers, program, &failures);

  // read every point's delay, naming the point of each failed run
  std::vector<std::vector<double>> delays(jobs.size());
  for (std::size_t k = 0; k < jobs.size(); ++k) {
    if (failures[k].empty()) {
      try {
        delays[k] = jobDelays(jobs[k], runs[k].logText, mode);
      } catch (const std::exception &error) {
        failures[k] = error.what();
      }
    }
    if (!failures[k].empty())
      failures[k] = failedPoint(jobs[k], failures[k]) + ": " + failures[k];
  }

  // fail on the first failed run in job order
  long failed = long(std::count_if(failures.begin(), failures.end(), [](const std::string &text) { return !text.empty(); }));
  for (const auto &failure : failures)
    if (!failure.empty())
      throw Failure("ngspice " + std::string(spiceModeName(mode)) + " failed on " + failure + " (" + std::to_string(failed)
                    + " of " + std::to_string(jobs.size()) + " runs failed)");

  // sum each cell's runs
  for (std::size_t k = 0; k < jobs.size(); ++k) {
    SpiceCost &cost = costs[jobs[k].cell];
    cost.cpuSeconds += runs[k].cpuSeconds;
    cost.runs++;
    cost.points += long(delays[k].size());
    std::vector<double> &arcDelays = cost.delays[jobs[k].arcEdge];
    arcDelays.insert(arcDelays.end(), delays[k].begin(), delays[k].end());
  }
  return costs;
}

double largestDelayDifference(const std::vector<SpiceCost> &first, const std::vector<SpiceCost> &second)
{
  if (first.size() != second.size())
    throw Failure("the two ngspice modes ran " + std::to_string(first.size()) + " and " + std::to_string(second.size())
                  + " cells");
  double largest = 0.0;
  for (std::size_t c = 0; c < first.size(); ++c) {
    if (first[c].delays.size() != second[c].delays.size())
      throw Failure("the two ngspice modes ran different arcs");
    for (std::size_t a = 0; a < first[c].delays.size(); ++a) {
      if (first[c].delays[a].size() != second[c].delays[a].size())
        throw Failure("the two ngspice modes ran different points");
      for (std::size_t k = 0; k < first[c].delays[a].size(); ++k)
        largest = std::max(largest, std::fabs(first[c].delays[a][k] - second[c].delays[a][k]));
    }
  }
  return largest;
}

CharacteriseCost characteriseCost(const std::string &program, const std::string &corner, const std::string &cell,
                                  const std::string &scratch, const std::vector<std::string> &arguments)
{
  // start from an empty scratch folder, so that no entry is kept
  std::optional<std::string> executable = programPath(program);
  if (!executable)
    throw Failure("the program " + program + " cannot be run");
  fs::remove_all(scratch);
  fs::create_directories(scratch);

  // run the child and take its CPU and its descendants'
  ProgramCall call;
  call.executable = *executable;
  call.arguments = {program, "characterise", "--corner", corner, "--cell", cell, "--output", scratch};
  call.arguments.insert(call.arguments.end(), arguments.begin(), arguments.end());
  call.output = scratch + "/characterise.log";
  ProgramRun run = runProgram(call, "otpole characterise of " + cell);
  CharacteriseCost cost;
  cost.cpuSeconds = run.cpuSeconds;
  cost.log = readFile(call.output);

  // check that it ran the cell and wrote a library
  if (!run.succeeded())
    throw Failure("otpole characterise of " + cell + " at " + corner + " " + run.how() + ": "
                  + characteriseLines(cost.log) + " (log " + call.output + ")");
  if (cost.log.find("characterise: running " + cell + " ") == std::string::npos)
    throw Failure("otpole characterise did not run " + cell + " at " + corner + " afresh: " + characteriseLines(cost.log)
                  + " (log " + call.output + ")");
  FlowPaths paths;
  paths.output = scratch;
  cost.library = paths.libraryFile(corner);
  if (!fs::is_regular_file(cost.library))
    throw Failure("otpole characterise of " + cell + " at " + corner + " wrote no library " + cost.library);
  return cost;
}

CostRatios costRatios(const CellCost &cost)
{
  if (cost.points < 1)
    throw Failure(cost.cell + ": no point was run");
  checkFigure(cost.otpoleCpuSeconds, "otpole", cost.cell);
  checkFigure(cost.perPointCpuSeconds, "ngspice per point", cost.cell);
  checkFigure(cost.batchedCpuSeconds, "ngspice batched", cost.cell);
  CostRatios ratios;
  ratios.perPoint = cost.otpoleCpuSeconds / cost.perPointCpuSeconds;
  ratios.batched = cost.otpoleCpuSeconds / cost.batchedCpuSeconds;
  return ratios;
}

CellCost totalCost(const std::vector<CellCost> &cells)
{
  if (cells.empty())
    throw Failure("no cell to total");
  CellCost total;
  total.cell = "total";
  for (const auto &cell : cells) {
    total.otpoleCpuSeconds += cell.otpoleCpuSeconds;
    total.points += cell.points;
    total.addedEntries += cell.addedEntries;
    total.perPointCpuSeconds += cell.perPointCpuSeconds;
    total.batchedCpuSeconds += cell.batchedCpuSeconds;
  }
  return total;
}

void writeCostReport(const CostReport &report, std::ostream &out)
{
  // take every ratio first, so that a bad figure writes nothing
  std::vector<CellCost> rows = report.cells;
  rows.push_back(totalCost(report.cells));
  std::vector<CostRatios> ratios;
  for (const auto &row : rows)
    ratios.push_back(costRatios(row));
  std::size_t width = 5;
  for (const auto &row : rows)
    width = std::max(width, shortCellName(row.cell).size());

  // write one row a cell and the total
  out << "Cost at " << report.corner << ", in CPU seconds\n\n";
  out << std::left << std::setw(int(width)) << "cell" << std::right << std::setw(12) << "otpole" << std::setw(8)
      << "points" << std::setw(20) << "ngspice per point" << std::setw(18) << "ngspice batched" << std::setw(18)
      << "otpole/per point" << std::setw(16) << "otpole/batched" << "\n";
  for (std::size_t k = 0; k < rows.size(); ++k) {
    const CellCost &row = rows[k];
    out << std::left << std::setw(int(width)) << shortCellName(row.cell) << std::right << std::fixed
        << std::setprecision(1) << std::setw(12) << row.otpoleCpuSeconds << std::setw(8) << row.points << std::setw(20)
        << row.perPointCpuSeconds << std::setw(18) << row.batchedCpuSeconds << std::setprecision(3) << std::setw(18)
        << ratios[k].perPoint << std::setw(16) << ratios[k].batched << "\n";
  }
  out << std::defaultfloat << std::setprecision(6) << "\n";

  // say what each side holds
  const CellCost &total = rows.back();
  out << "otpole is the CPU of one fresh otpole characterise of each cell, from the device tables already swept, and of"
         " every process it waited for, its ngspice leakage run among them.\n";
  out << "ngspice per point runs one process a point, each loading the model library itself. ngspice batched runs one"
         " process for each arc and output edge. Both run the arc template at the kit grid points that characterisation"
         " simulated, in the first window it tries, and their delays agree within "
      << std::fixed << std::setprecision(3) << report.largestDelayDifference * 1e12 << std::defaultfloat
      << std::setprecision(6) << " ps. ngspice ran on " << report.workers << " workers, one thread a process.\n\n";

  // say what the ngspice side leaves out
  out << "The ngspice side runs the arc points alone, so both ratios favour ngspice. It leaves out the function check,"
         " a level shifter's range proof, the input-pin power runs, the leakage run, the table loads and the Liberty"
         " writing, all of which otpole's figure holds. ";
  if (total.addedEntries > 0)
    out << "It also leaves out the " << total.addedEntries
        << " table entries that otpole filled from the closed form, which a characteriser that ran ngspice at every"
           " table point would run too. ";
  else
    out << "No table entry came from the closed form. ";
  out << "The solver runs a point again in a longer window when its output has not settled, and otpole's figure holds"
         " that time. Input capacitance comes from the arc runs on both sides.\n\n";
  out << "Wall time " << std::fixed << std::setprecision(1) << report.wallSeconds << std::defaultfloat
      << std::setprecision(6) << " s\n";
}

}  // namespace otpole
