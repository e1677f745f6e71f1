// Flow commands

#include "flow/Commands.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "flow/Characterise.hh"
#include "flow/Validate.hh"
#include "liberty/LibertyWriter.hh"
#include "solver/Deck.hh"
#include "tables/AccuracyStudy.hh"
#include "tables/DeviceTables.hh"
#include "tables/TableBuilder.hh"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <set>
#include <string>
#include <thread>
#include <vector>

namespace otpole {

namespace {

struct FlowOptions
{
  std::string corner;
  std::vector<std::string> cells;
  int workers = 1;
  bool reuse = false;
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
      options.workers = std::stoi(optionValue(argc, argv, k, usage));
    else if (word == "--netlists")
      options.paths.netlists = optionValue(argc, argv, k, usage);
    else if (word == "--reuse")
      options.reuse = true;
    else
      throw Failure("unknown option " + word + "; usage: " + usage);
  }
  if (options.corner.empty() || options.cells.empty())
    throw Failure(std::string("a corner and at least one cell are needed; usage: ") + usage);
  if (options.workers < 1)
    throw Failure("--workers must be at least 1");
  return options;
}

CornerIdentity identityOf(const Corner &corner)
{
  return {corner.name, corner.process, corner.temperature};
}

}  // namespace

int sweepMain(int argc, char **argv)
{
  const char *usage = "otpole sweep --corner NAME --cell CELL... [--workers N] [--netlists DIR] [--reuse]";
  try {
    FlowOptions options = parseOptions(argc, argv, usage);
    Corner corner = loadCorner(options.paths.cornerFile(options.corner));
    std::string folder = options.paths.tableFolder(corner.name);

    // collect every geometry of the cells
    std::set<Geometry> geometries;
    for (const auto &cell : options.cells) {
      CellDescription description = loadCell(options.paths.cellFile(cell));
      // instantiate the cell once, since the reader flattens only what a deck uses
      std::string path = std::filesystem::absolute(options.paths.netlists + "/" + description.fullName() + ".spice");
      std::string text = "* geometries of " + description.fullName() + "\n.include " + path + "\nxcell";
      for (const auto &port : description.ports)
        text += " " + port;
      text += " " + description.fullName() + "\n.end\n";
      Deck netlist = parseDeckText(text, "geometries", ".");
      for (const auto &geometry : netlist.geometries())
        geometries.insert(geometry);
    }
    std::cout << "sweep: " << geometries.size() << " geometries at " << corner.name << "\n";
    for (const auto &geometry : geometries)
      std::cout << "  " << geometry.key() << "\n";
    std::vector<Geometry> list(geometries.begin(), geometries.end());

    // keep the tables that load already, when asked to
    if (options.reuse) {
      std::vector<Geometry> missing;
      TableSet tables(folder, identityOf(corner));
      for (const auto &geometry : list) {
        try {
          tables.intrinsic(geometry);
        } catch (const Failure &) {
          missing.push_back(geometry);
        }
      }
      if (missing.empty() && std::filesystem::exists(folder + "/accuracy.txt")) {
        std::cout << "sweep: reusing the tables and study in " << folder << "\n";
        return 0;
      }
      if (!missing.empty()) {
        std::cout << "sweep: " << missing.size() << " geometries have no table yet\n";
        list = missing;
      }
    }
    std::filesystem::create_directories(folder);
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
    std::cout << "sweep: accuracy study ngspice CPU " << report.ngspiceCpuSeconds << " s, written to " << folder
              << "/accuracy.txt\n";
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "sweep: " << failure.what() << "\n";
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "sweep: " << error.what() << "\n";
    return 1;
  }
}

int characteriseMain(int argc, char **argv)
{
  const char *usage = "otpole characterise --corner NAME --cell CELL... [--workers N]";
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
    TableSet tables(options.paths.tableFolder(corner.name), identityOf(corner));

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

    // characterise each cell, leaving out any that fails
    std::vector<CellModel> models;
    std::vector<std::string> failed;
    CellSetup lastSetup;
    for (const auto &setup : setups) {
      const std::string &cell = setup.cell.fullName();
      try {
        std::string runFolder = options.paths.runs + "/characterise/" + corner.name + "/" + setup.cell.name;
        CellResult result = characteriseCell(setup, tables, runFolder, std::cout);
        std::string reportFolder = options.paths.reportFolder(corner.name, cell);
        std::filesystem::create_directories(reportFolder);
        std::ofstream report(reportFolder + "/characterise.txt");
        writeCellReport(result, report);
        writeCellReport(result, std::cout);
        models.push_back(result.model);
        lastSetup = setup;
      } catch (const Failure &failure) {
        std::cout << "characterise: " << cell << " left out of the library: " << failure.what() << "\n";
        failed.push_back(cell);
      }
    }

    // write the library of the cells that passed
    if (!models.empty()) {
      std::string path = options.paths.libraryFile(corner.name);
      std::filesystem::create_directories(std::filesystem::path(path).parent_path());
      writeLibertyFile(libraryModel(lastSetup, models), path);
      std::cout << "characterise: wrote " << models.size() << " cells to " << path << "\n";
    }
    if (!failed.empty()) {
      std::cout << "characterise: FAIL, " << failed.size() << " cells failed\n";
      return 1;
    }
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "characterise: " << failure.what() << "\n";
    return 1;
  }
}

int validateMain(int argc, char **argv)
{
  const char *usage = "otpole validate --corner NAME --cell CELL... [--workers N]";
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
