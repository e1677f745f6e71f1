// Flow commands

#include "flow/Commands.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "common/Stamp.hh"
#include "flow/Characterise.hh"
#include "flow/LibraryEntries.hh"
#include "flow/Pending.hh"
#include "flow/Validate.hh"
#include "liberty/LibertyWriter.hh"
#include "measure/SpiceRunner.hh"
#include "tables/AccuracyStudy.hh"
#include "tables/DeviceTables.hh"
#include "tables/ModelFiles.hh"
#include "tables/Ngspice.hh"
#include "tables/TableBuilder.hh"

#include <algorithm>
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

FlowOptions parseOptions(int argc, char **argv, const char *usage)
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
    else
      throw Failure("unknown option " + word + "; usage: " + usage);
  }
  if (options.corner.empty() || options.cells.empty())
    throw Failure(std::string("a corner and at least one cell are needed; usage: ") + usage);
  return options;
}

CornerIdentity identityOf(const Corner &corner)
{
  return {corner.name, corner.process, corner.temperature};
}

std::string tableStampPath(const std::string &folder)
{
  return folder + "/tables.stamp";
}

const std::string geometryPrefix = "geometry ";

// A geometry in the form that parseGeometry reads, model:w:l:nf.
std::string geometryText(const Geometry &geometry)
{
  std::ostringstream text;
  text.precision(12);
  text << geometry.model << ":" << geometry.width << ":" << geometry.length << ":" << geometry.fingers;
  return text.str();
}

// The inputs of a corner's tables other than their geometries: the models, ngspice, its decks and
// the grid. The supply is none of them, so every corner of one process and temperature could share
// them, though each corner keeps its own folder.
std::vector<StampItem> tableInputs(const Corner &corner)
{
  StampRecord record;
  record.addText("process", corner.process);
  std::ostringstream temperature;
  temperature << corner.temperature;
  record.addText("temperature", temperature.str());
  for (const auto &file : modelFiles(modelLibraryPath(), corner.process))
    record.addFile("model file " + file, file);
  record.addText("ngspice version", spiceVersion());

  // take the deck templates in name order
  std::vector<std::string> decks;
  for (const auto &file : fs::directory_iterator(defaultTableDeckFolder()))
    if (file.is_regular_file())
      decks.push_back(file.path().string());
  std::sort(decks.begin(), decks.end());
  for (const auto &deck : decks)
    record.addFile("table deck " + deck, deck);

  // take the grid and the study's sample
  std::ostringstream settings;
  StudyRequest study;
  settings << "grid step " << TableBuildRequest{}.step << " V from " << sweepLow << " V to " << sweepHigh
           << " V; study of " << study.samples << " points a geometry, seed " << study.seed << ", from " << studyLow
           << " V to " << studyHigh << " V";
  record.addText("table settings", settings.str());
  return record.inputs;
}

// The geometries that a current table stamp covers, by key, or none with the reason it is not current.
std::map<std::string, Geometry> coveredGeometries(const std::string &stamp, const std::vector<StampItem> &inputs,
                                                  std::string &reason)
{
  if (!fs::exists(stamp)) {
    reason = "it has no stamp yet";
    return {};
  }

  // split the stored geometries from the other inputs
  StampRecord stored;
  try {
    stored = readStamp(stamp);
  } catch (const Failure &failure) {
    reason = std::string("its stamp is unreadable (") + failure.what() + ")";
    return {};
  }
  std::map<std::string, Geometry> covered;
  std::vector<StampItem> others;
  try {
    for (const auto &item : stored.inputs) {
      if (item.name.compare(0, geometryPrefix.size(), geometryPrefix) != 0) {
        others.push_back(item);
        continue;
      }
      Geometry geometry = parseGeometry(item.name.substr(geometryPrefix.size()));
      covered[geometry.key()] = geometry;
    }
  } catch (const Failure &failure) {
    reason = std::string("its stamp names a geometry that does not read (") + failure.what() + ")";
    return {};
  }

  // judge the other inputs and the tables on disk
  stored.inputs = others;
  StampVerdict verdict = judgeRecord(stored, inputs);
  if (!verdict.current) {
    reason = verdict.reason;
    return {};
  }
  return covered;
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
  if (asksForHelp(argc, argv)) {
    std::cout << "usage: " << usage << "\n";
    return 0;
  }
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    std::string folder = options.paths.tableFolder(corner.name);

    // collect every geometry of the cells
    std::set<Geometry> geometries;
    for (const auto &cell : options.cells)
      for (const auto &geometry : cellGeometries(options.paths, loadCell(options.paths.cellFile(cell))))
        geometries.insert(geometry);
    std::cout << "sweep: " << geometries.size() << " geometries at " << corner.name << "\n";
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
      std::cout << "sweep: sweeping " << list.size() << " geometries, since " << reason << "\n";
    else
      std::cout << "sweep: sweeping " << list.size() << " geometries that have no table yet, and keeping "
                << covered.size() << "\n";

    // sweep what is missing, with no stamp standing while the tables change
    std::error_code ignored;
    fs::remove(stamp, ignored);
    fs::create_directories(folder);
    std::string earlierStudy;
    if (!covered.empty() && fs::exists(folder + "/accuracy.txt"))
      earlierStudy = readTextFile(folder + "/accuracy.txt");
    TableBuildReport built = buildTables(corner.name, corner.process, corner.temperature, list, modelLibraryPath(),
                                         folder, options.workers);
    std::cout << "sweep: " << built.pointsPerAxis << " points an axis, " << built.bytesPerGeometry / 1e6
              << " MB a geometry, ngspice CPU " << built.ngspiceCpuSeconds << " s\n";

    // run the device accuracy study
    StudyRequest study;
    study.identity = identityOf(corner);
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
    StampRecord record;
    record.inputs = inputs;
    std::set<std::string> models;
    for (const auto &geometry : list)
      covered[geometry.key()] = geometry;
    for (const auto &[key, geometry] : covered) {
      record.addText(geometryPrefix + geometryText(geometry), key);
      record.addOutput(intrinsicTablePath(folder, geometry));
      models.insert(geometry.model);
    }
    for (const auto &model : models)
      record.addOutput(junctionTablePath(folder, model));
    record.addOutput(folder + "/accuracy.txt");
    writeStamp(stamp, "the device tables of " + corner.name, record);
    std::cout << "sweep: stamped " << covered.size() << " geometries in " << stamp << "\n";
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "sweep: " << failure.what() << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "sweep: " << error.what() << "\n";
    return 1;
  }
}

int supportedMain(int argc, char **argv)
{
  const char *usage = "otpole supported --corner NAME --cell CELL... [--try]";
  if (asksForHelp(argc, argv)) {
    std::cout << "usage: " << usage << "\n";
    return 0;
  }
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    std::vector<std::string> problems = supportProblems(options.paths, corner, options.cells);
    if (!supportAllows(problems, options.tryAnyway, "supported"))
      return 1;
    if (problems.empty())
      std::cout << "supported: " << options.cells.size() << " cells at " << corner.name << " are supported\n";
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "supported: " << failure.what() << "\n";
    return 1;
  }
}

int characteriseMain(int argc, char **argv)
{
  const char *usage = "otpole characterise --corner NAME --cell CELL... [--workers N] [--netlists DIR] [--try]";
  if (asksForHelp(argc, argv)) {
    std::cout << "usage: " << usage << "\n";
    return 0;
  }
  try {
    FlowOptions options = parseOptions(argc, argv, usage);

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
      } catch (const Failure &failure) {
        std::cout << "characterise: stopped, no library written: " << failure.what() << "\n";
        return 1;
      }
    }

    // refuse what the project does not support yet, unless asked to try
    if (!supportAllows(supportProblems(options.paths, corner, options.cells), options.tryAnyway, "characterise"))
      return 1;
    TableSet tables(options.paths.tableFolder(corner.name), identityOf(corner));
    LibraryModel header = libraryModel(setups.front(), {});

    // characterise each cell whose entry is not current, dropping the entry of any that fails
    std::vector<std::string> current, failed;
    for (const auto &setup : setups) {
      const std::string &cell = setup.cell.fullName();
      std::vector<StampItem> inputs = entryInputs(options.paths, corner, setup.cell);
      StampVerdict verdict = judgeStamp(entryStampPath(options.paths, corner.name, cell), inputs);
      if (verdict.current) {
        std::cout << "characterise: reusing " << cell << " at " << corner.name << ", since its " << inputs.size()
                  << " inputs are unchanged\n";
        current.push_back(cell);
        continue;
      }
      std::cout << "characterise: running " << cell << " at " << corner.name << ", since " << verdict.reason << "\n";
      try {
        std::string runFolder = options.paths.runs + "/characterise/" + corner.name + "/" + setup.cell.name;
        CellResult result = characteriseCell(setup, tables, runFolder, std::cout);
        std::string reportFolder = options.paths.reportFolder(corner.name, cell);
        fs::create_directories(reportFolder);
        std::ofstream report(reportFolder + "/characterise.txt");
        writeCellReport(result, report);
        writeCellReport(result, std::cout);
        keepEntry(options.paths, corner.name, libertyEntry(header, result.model), inputs);
        current.push_back(cell);
      } catch (const Failure &failure) {
        std::cout << "characterise: " << cell << " left out of the library: " << failure.what() << "\n";
        if (dropEntry(options.paths, corner.name, cell))
          std::cout << "characterise: dropped the earlier entry of " << cell << ", since its run failed\n";
        failed.push_back(cell);
      }
    }

    // write the library of every current entry
    writeCornerLibrary(options.paths, corner, header, current, std::cout);
    if (!failed.empty()) {
      std::cout << "characterise: FAIL, " << failed.size() << " cells failed\n";
      return 1;
    }
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "characterise: " << failure.what() << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "characterise: " << error.what() << "\n";
    return 1;
  }
}

int validateMain(int argc, char **argv)
{
  const char *usage = "otpole validate --corner NAME --cell CELL... [--workers N]";
  if (asksForHelp(argc, argv)) {
    std::cout << "usage: " << usage << "\n";
    return 0;
  }
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    TableSet tables(options.paths.tableFolder(corner.name), identityOf(corner));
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
  } catch (const Failure &failure) {
    std::cerr << "validate: " << failure.what() << "\n";
    std::cout << "validate: FAIL\n";
    return 1;
  }
}

}  // namespace otpole
