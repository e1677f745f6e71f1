// Flow commands

#include "flow/Commands.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "common/Stamp.hh"
#include "flow/BiasCheck.hh"
#include "flow/Characterise.hh"
#include "flow/Cost.hh"
#include "flow/LibraryEntries.hh"
#include "flow/Pending.hh"
#include "flow/Switching.hh"
#include "flow/TableStamp.hh"
#include "flow/Validate.hh"
#include "liberty/LibertyWriter.hh"
#include "measure/SpiceRunner.hh"
#include "sta/TimedPaths.hh"
#include "tables/AccuracyStudy.hh"
#include "tables/DeviceTables.hh"
#include "tables/ModelFiles.hh"
#include "tables/Ngspice.hh"
#include "tables/TableBuilder.hh"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <set>
#include <string>
#include <thread>
#include <vector>

namespace otpole {

namespace {

namespace fs = std::filesystem;

struct FlowOptions
{
  std::string corner;
  std::vector<std::string> cells;
  int workers = 1;
  bool tryAnyway = false;
  FlowPaths paths;
};

// Parse a flow command's options. Only a command that takes --output accepts it, and it moves the
// library, the reports and the run folders under that folder.
FlowOptions parseOptions(int argc, char **argv, const char *usage, bool takesOutput = false)
{
  FlowOptions options;
  options.workers = std::max(1u, std::thread::hardware_concurrency());
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "--corner")
      options.corner = optionValue(argc, argv, k, usage);
    else if (word == "--cell")
      options.cells.push_back(optionValue(argc, argv, k, usage));
    else if (word == "--workers")
      options.workers = wholeNumberOption(optionValue(argc, argv, k, usage), "--workers", 1);
    else if (word == "--netlists")
      options.paths.netlists = optionValue(argc, argv, k, usage);
    else if (word == "--try")
      options.tryAnyway = true;
    else if (word == "--output" && takesOutput) {
      options.paths.output = optionValue(argc, argv, k, usage);
      options.paths.runs = options.paths.output + "/runs";
    } else
      throw Failure("unknown option " + word + "; usage: " + usage);
  }
  if (options.corner.empty() || options.cells.empty())
    throw Failure(std::string("a corner and at least one cell are needed; usage: ") + usage);
  return options;
}

std::string geometryCount(std::size_t count)
{
  return std::to_string(count) + (count == 1 ? " geometry" : " geometries");
}

// Each requested cell that stands on the pending list at the corner, or that the corner file does
// not list, with the reason.
std::vector<std::string> supportProblems(const FlowPaths &paths, const Corner &corner,
                                         const std::vector<std::string> &cells)
{
  std::vector<PendingRow> rows = readPendingFile(paths.root + "/signoff/pending");
  std::vector<std::string> problems;
  for (const auto &cell : cells) {
    std::string full = loadCell(paths.cellFile(cell)).fullName();
    std::string name = shortCellName(full);

    // ask the corner file and the pending list
    if (std::find(corner.cells.begin(), corner.cells.end(), name) == corner.cells.end())
      problems.push_back(full + " is not characterised at " + corner.name + ", since " + corner.path
                         + " does not list it");
    for (const auto &row : absentRows(rows, corner.configuration, corner.name, full))
      problems.push_back(full + " at " + corner.name + " is not supported yet: signoff/pending line "
                         + std::to_string(row.line) + ", " + row.key + ": " + row.reason);
  }
  return problems;
}

// Print the problems and tell whether the run may go on.
bool supportAllows(const std::vector<std::string> &problems, bool tryAnyway, const char *command)
{
  for (const auto &problem : problems)
    std::cout << command << ": " << problem << "\n";
  if (problems.empty())
    return true;
  if (tryAnyway) {
    std::cout << command << ": trying anyway, as --try asks\n";
    return true;
  }
  std::cout << command << ": stopped before any run; add --try (make: TRY=1) to run it anyway\n";
  return false;
}

}  // namespace

int sweepMain(int argc, char **argv)
{
  const char *usage = "otpole sweep --corner NAME --cell CELL... [--workers N] [--netlists DIR]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    std::string folder = options.paths.tableFolder(tableIdentity(corner));

    // collect every geometry of the cells
    std::set<Geometry> geometries;
    for (const auto &cell : options.cells)
      for (const auto &geometry : cellGeometries(options.paths, loadCell(options.paths.cellFile(cell))))
        geometries.insert(geometry);
    std::cout << "sweep: " << geometries.size() << " geometries at " << corner.name << ", into the tables of "
              << tableIdentity(corner).name() << " that every corner of its process and temperature shares\n";
    for (const auto &geometry : geometries)
      std::cout << "  " << geometry.key() << "\n";

    // keep the tables whose stamp still holds
    std::vector<StampItem> inputs = tableInputs(corner);
    std::string stamp = tableStampPath(folder);
    std::string reason;
    std::map<std::string, Geometry> covered = coveredGeometries(stamp, inputs, reason);
    std::vector<Geometry> list;
    for (const auto &geometry : geometries)
      if (!covered.count(geometry.key()))
        list.push_back(geometry);
    if (list.empty()) {
      std::cout << "sweep: reusing the tables and study in " << folder << ", since their " << inputs.size()
                << " inputs are unchanged (" << stamp << ")\n";
      return 0;
    }
    if (covered.empty())
      std::cout << "sweep: sweeping " << geometryCount(list.size()) << ", since " << reason << "\n";
    else
      std::cout << "sweep: sweeping " << geometryCount(list.size()) << " without a table, and keeping "
                << covered.size() << "\n";

    // take away the stamp while the tables change, and every table of other inputs
    std::error_code ignored;
    fs::remove(stamp, ignored);
    fs::create_directories(folder);
    if (covered.empty()) {
      std::vector<fs::path> stale;
      for (const auto &file : fs::directory_iterator(folder))
        if (file.path().extension() == ".tbl")
          stale.push_back(file.path());
      for (const auto &path : stale)
        fs::remove(path);
      if (!stale.empty())
        std::cout << "sweep: removed " << stale.size() << " tables that no current stamp covered\n";
    }

    // sweep the new geometries, keeping the junction tables of the models already covered
    // A junction table's last digits move with the devices beside its probes in the deck, so writing
    // it again would make every entry on that model run again.
    TableBuildRequest request;
    request.identity = tableIdentity(corner);
    request.geometries = list;
    request.library = modelLibraryPath();
    request.folder = folder;
    request.workers = options.workers;
    for (const auto &[key, geometry] : covered)
      request.keptJunctions.insert(geometry.model);
    std::string earlierStudy;
    if (!covered.empty() && fs::exists(folder + "/accuracy.txt"))
      earlierStudy = readTextFile(folder + "/accuracy.txt");
    TableBuildReport built = buildTables(request);
    std::cout << "sweep: " << built.pointsPerAxis << " points an axis, " << built.bytesPerGeometry / 1e6
              << " MB a geometry, ngspice CPU " << built.ngspiceCpuSeconds << " s\n";

    // run the device accuracy study
    StudyRequest study;
    study.identity = tableIdentity(corner);
    study.geometries = list;
    study.library = modelLibraryPath();
    study.folder = folder;
    study.workers = options.workers;
    StudyReport report = runAccuracyStudy(study);
    if (!earlierStudy.empty())
      writeTextFile(folder + "/accuracy.txt", earlierStudy + "\n" + readTextFile(folder + "/accuracy.txt"));
    std::cout << "sweep: accuracy study ngspice CPU " << report.ngspiceCpuSeconds << " s, written to " << folder
              << "/accuracy.txt\n";

    // stamp every geometry that now has a table that passed the study
    for (const auto &geometry : list)
      covered[geometry.key()] = geometry;
    writeTableStamp(folder, corner.name, inputs, covered);
    std::cout << "sweep: stamped " << geometryCount(covered.size()) << " in " << stamp << "\n";
    return 0;
  } catch (const std::exception &error) {
    std::cerr << "sweep: " << error.what() << "\n";
    return 1;
  }
}

int supportedMain(int argc, char **argv)
{
  const char *usage = "otpole supported --corner NAME --cell CELL... [--try]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    std::vector<std::string> problems = supportProblems(options.paths, corner, options.cells);
    if (!supportAllows(problems, options.tryAnyway, "supported"))
      return 1;
    if (problems.empty())
      std::cout << "supported: " << options.cells.size() << " cells at " << corner.name << " are supported\n";
    return 0;
  } catch (const std::exception &error) {
    std::cerr << "supported: " << error.what() << "\n";
    return 1;
  }
}

int characteriseMain(int argc, char **argv)
{
  const char *usage =
      "otpole characterise --corner NAME --cell CELL... [--workers N] [--netlists DIR] [--output DIR] [--try]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    FlowOptions options = parseOptions(argc, argv, usage, true);

    // read the corner, naming the cells that would use it
    Corner corner;
    try {
      corner = loadCorner(options.paths.cornerFile(options.corner));
    } catch (const Failure &failure) {
      std::string cells;
      for (const auto &cell : options.cells)
        cells += (cells.empty() ? "" : ", ") + cell;
      std::cout << "characterise: stopped, no library written: corner " << options.corner << " for " << cells << ": "
                << failure.what() << "\n";
      return 1;
    }

    // load every cell first, so that bad input stops the run before anything is written
    std::vector<CellSetup> setups;
    for (const auto &cell : options.cells) {
      try {
        setups.push_back(loadCellSetup(options.paths, corner.name, cell));
        if (setups.back().cell.kind == CellKind::LevelShifter)
          shifterRangeSettings(setups.back());
      } catch (const Failure &failure) {
        std::cout << "characterise: stopped, no library written: " << failure.what() << "\n";
        return 1;
      }
    }

    // hold the corner's rails to the bias that signoff applies to the same cells
    std::string configuration = options.paths.configurationFile(corner.configuration);
    try {
      std::vector<CellDescription> cells;
      for (const auto &setup : setups)
        cells.push_back(setup.cell);
      int compared = checkCornerBias(corner, cells, configuration);
      std::cout << "characterise: corner " << corner.name << " agrees with " << configuration << " on " << compared
                << (compared == 1 ? " rail" : " rails") << " of the cells that it lists\n";
    } catch (const Failure &failure) {
      std::cout << "characterise: stopped, no library written: " << failure.what() << "\n";
      return 1;
    }

    // refuse what the project does not support yet, unless asked to try
    if (!supportAllows(supportProblems(options.paths, corner, options.cells), options.tryAnyway, "characterise"))
      return 1;
    TableSet tables(options.paths.tableFolder(tableIdentity(corner)), tableIdentity(corner));
    LibraryModel header = libraryModel(setups.front(), {});

    // characterise each cell whose entry is not current, dropping the entry of any that fails
    std::vector<std::string> current, failed;
    for (const auto &setup : setups) {
      const std::string &cell = setup.cell.fullName();
      try {
        std::vector<StampItem> inputs = entryInputs(options.paths, corner, setup.cell);
        StampVerdict verdict = judgeStamp(entryStampPath(options.paths, corner.name, cell), inputs);
        if (verdict.current) {
          std::cout << "characterise: reusing " << cell << " at " << corner.name << ", since its " << inputs.size()
                    << " inputs are unchanged\n";
          current.push_back(cell);
          continue;
        }
        std::cout << "characterise: running " << cell << " at " << corner.name << ", since " << verdict.reason
                  << "\n";
        std::string runFolder = options.paths.runs + "/characterise/" + corner.name + "/" + setup.cell.name;
        CellResult result = characteriseCell(setup, tables, runFolder, std::cout);
        std::string reportFolder = options.paths.reportFolder(corner.name, cell);
        fs::create_directories(reportFolder);
        std::ofstream report(reportFolder + "/characterise.txt");
        writeCellReport(result, report);
        writeCellReport(result, std::cout);
        keepEntry(options.paths, corner.name, libertyEntry(header, result.model), inputs);
        current.push_back(cell);
      } catch (const std::exception &error) {
        std::cout << "characterise: " << cell << " left out of the library: " << error.what() << "\n";
        if (dropEntry(options.paths, corner.name, cell))
          std::cout << "characterise: dropped the earlier entry of " << cell << ", since its run failed\n";
        failed.push_back(cell);
      }
    }

    // leave out kept cells that are not supported now, since only a run with --try may write them
    std::map<std::string, std::string> refused;
    for (const auto &cell : entryCells(options.paths, corner.name)) {
      if (std::find(current.begin(), current.end(), cell) != current.end())
        continue;
      try {
        std::vector<std::string> problems = supportProblems(options.paths, corner, {cell});
        if (!problems.empty())
          refused[cell] = problems.front();
      } catch (const std::exception &error) {
        refused[cell] = error.what();
      }
    }

    // write the library of every current entry, or remove it when that cannot be done
    try {
      writeCornerLibrary(options.paths, corner, header, current, refused, std::cout);
    } catch (const std::exception &error) {
      std::error_code ignored;
      fs::remove(options.paths.libraryFile(corner.name), ignored);
      std::cout << "characterise: FAIL, removed " << options.paths.libraryFile(corner.name)
                << ", since the library could not be written: " << error.what() << "\n";
      return 1;
    }
    if (!failed.empty()) {
      std::cout << "characterise: FAIL, " << failed.size() << " cells failed\n";
      return 1;
    }
    return 0;
  } catch (const std::exception &error) {
    std::cerr << "characterise: " << error.what() << "\n";
    return 1;
  }
}

int validateMain(int argc, char **argv)
{
  const char *usage = "otpole validate --corner NAME --cell CELL... [--workers N]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    TableSet tables(options.paths.tableFolder(tableIdentity(corner)), tableIdentity(corner));
    bool passes = true;

    // characterise again and compare with ngspice
    for (const auto &cell : options.cells) {
      CellSetup setup = loadCellSetup(options.paths, corner.name, cell);
      std::string runFolder = options.paths.runs + "/validate/" + corner.name + "/" + setup.cell.name;
      std::ostringstream quiet;
      CellResult result = characteriseCell(setup, tables, runFolder + "/characterise", quiet);
      std::cout << "validate: " << setup.cell.fullName() << " at " << corner.name << "\n";
      std::ostringstream figuresText;
      ValidationFigures figures = validateCell(setup, tables, result, runFolder, options.workers, figuresText);
      std::cout << figuresText.str();
      std::string reportFolder = options.paths.reportFolder(corner.name, cell);
      std::filesystem::create_directories(reportFolder);
      std::ofstream(reportFolder + "/validate.txt") << figuresText.str();
      bool cellPasses = validationPasses(figures);
      std::cout << "validate: " << setup.cell.fullName() << (cellPasses ? " passes" : " FAILS") << "\n";
      passes = passes && cellPasses;
    }
    std::cout << (passes ? "validate: PASS\n" : "validate: FAIL\n");
    return passes ? 0 : 1;
  } catch (const std::exception &error) {
    std::cerr << "validate: " << error.what() << "\n";
    std::cout << "validate: FAIL\n";
    return 1;
  }
}

int costMain(int argc, char **argv)
{
  const char *usage = "otpole cost --corner NAME --cell CELL... [--workers N] [--netlists DIR] [--try]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    auto begin = std::chrono::steady_clock::now();
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));

    // remove the last report, so that a failed run leaves none
    std::string reportPath = options.paths.output + "/report/cost/" + corner.name + ".txt";
    std::error_code ignored;
    fs::remove(reportPath, ignored);

    // load every cell first, so that bad input stops the run before any child starts
    // A cell named twice would be counted twice, so it is refused.
    std::vector<CellSetup> setups;
    std::set<std::string> named;
    for (const auto &cell : options.cells) {
      setups.push_back(loadCellSetup(options.paths, corner.name, cell));
      if (!named.insert(setups.back().cell.fullName()).second)
        throw Failure(setups.back().cell.fullName() + " is named twice");
    }
    if (!supportAllows(supportProblems(options.paths, corner, options.cells), options.tryAnyway, "cost"))
      return 1;

    // characterise each cell afresh in a child otpole, with its library in a scratch folder
    std::string program = fs::read_symlink("/proc/self/exe").string();
    std::string runFolder = options.paths.runs + "/cost/" + corner.name;
    fs::remove_all(runFolder);
    std::vector<std::string> arguments{"--workers", std::to_string(options.workers), "--netlists",
                                       options.paths.netlists};
    if (options.tryAnyway)
      arguments.push_back("--try");
    std::vector<CostPlan> plans;
    std::vector<CellCost> cells;
    for (const auto &setup : setups) {
      const std::string &cell = setup.cell.fullName();
      std::string scratch = runFolder + "/" + setup.cell.name + "/characterise";
      std::cout << "cost: characterising " << cell << " at " << corner.name << " in a child otpole, output in "
                << scratch << "\n";
      std::cout.flush();
      CharacteriseCost child = characteriseCost(program, corner.name, cell, scratch, arguments);
      plans.push_back(costPlan(setup, child.library));
      CellCost cost;
      cost.cell = cell;
      cost.otpoleCpuSeconds = child.cpuSeconds;
      cost.points = plans.back().points();
      cost.addedEntries = plans.back().addedEntries();
      cells.push_back(cost);
      std::cout << "cost: " << cell << " took otpole " << child.cpuSeconds << " s of CPU, " << cost.points
                << " simulated points and " << cost.addedEntries << " entries from the closed form\n";
    }

    // run the same points in ngspice, one process a point and then one an arc and edge
    std::string spiceFolder = runFolder + "/spice";
    std::vector<SpiceCost> perPoint =
        runSpiceCost(setups, plans, SpiceMode::PerPoint, spiceFolder, options.workers);
    std::vector<SpiceCost> batched = runSpiceCost(setups, plans, SpiceMode::Batched, spiceFolder, options.workers);
    for (std::size_t c = 0; c < cells.size(); ++c) {
      if (perPoint[c].points != cells[c].points || batched[c].points != cells[c].points)
        throw Failure(cells[c].cell + ": ngspice ran " + std::to_string(perPoint[c].points) + " points per point and "
                      + std::to_string(batched[c].points) + " batched, not " + std::to_string(cells[c].points));
      cells[c].perPointCpuSeconds = perPoint[c].cpuSeconds;
      cells[c].batchedCpuSeconds = batched[c].cpuSeconds;
    }

    // write the report
    CostReport report;
    report.corner = corner.name;
    report.workers = options.workers;
    report.cells = cells;
    report.largestDelayDifference = largestDelayDifference(perPoint, batched);
    report.wallSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    std::ostringstream text;
    writeCostReport(report, text);
    fs::create_directories(fs::path(reportPath).parent_path());
    std::ofstream file(reportPath);
    file << text.str();
    if (!file.flush())
      throw Failure("cannot write " + reportPath);
    std::cout << text.str() << "cost: written to " << reportPath << "\n";
    return 0;
  } catch (const std::exception &error) {
    std::cerr << "cost: " << error.what() << "\n";
    std::cout << "cost: FAIL, no report written\n";
    return 1;
  }
}

int pathsMain(int argc, char **argv)
{
  const char *usage = "otpole paths --corner NAME [--workers N] [--library FILE]";
  if (answersHelp(argc, argv, usage))
    return 0;
  try {
    // read the options
    FlowPaths paths;
    PathRunRequest request;
    request.workers = std::max(1u, std::thread::hardware_concurrency());
    for (int k = 1; k < argc; ++k) {
      std::string word = argv[k];
      if (word == "--corner")
        request.corner = optionValue(argc, argv, k, usage);
      else if (word == "--workers")
        request.workers = wholeNumberOption(optionValue(argc, argv, k, usage), "--workers", 1);
      else if (word == "--library")
        request.library = optionValue(argc, argv, k, usage);
      else
        throw Failure("unknown option " + word + "; usage: " + usage);
    }
    if (request.corner.empty())
      throw Failure(std::string("a corner is needed; usage: ") + usage);

    // place the library, the run folders and the report
    request.root = paths.root;
    if (request.library.empty())
      request.library = paths.libraryFile(request.corner);
    request.runFolder = paths.runs + "/paths/" + request.corner;
    request.reportPath = paths.output + "/report/paths/" + request.corner + ".txt";
    request.models = modelLibraryPath();
    return runTimedPaths(request, std::cout) ? 0 : 1;
  } catch (const std::exception &error) {
    std::cerr << "paths: " << error.what() << "\n";
    std::cout << "paths: FAIL, no report written\n";
    return 1;
  }
}

}  // namespace otpole
