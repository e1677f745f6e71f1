// Library entries of a corner

#include "flow/LibraryEntries.hh"

#include "common/Failure.hh"
#include "flow/TableStamp.hh"
#include "tables/DeviceTables.hh"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <unistd.h>

namespace otpole {

namespace {

namespace fs = std::filesystem;

const char *const entrySuffix = ".entry";
const char *const stampSuffix = ".stamp";

std::string cellList(const std::vector<std::string> &cells)
{
  std::string text;
  for (const auto &cell : cells)
    text += (text.empty() ? "" : ", ") + shortCellName(cell);
  return text;
}

// Whether the entry of a cell not run now is current, and if not, why.
std::pair<bool, std::string> judgeKeptEntry(const FlowPaths &paths, const Corner &corner, const std::string &cell)
{
  try {
    CellDescription description = loadCell(paths.cellFile(cell));
    std::vector<StampItem> inputs = entryInputs(paths, corner, description);
    StampVerdict verdict = judgeStamp(entryStampPath(paths, corner.name, cell), inputs);
    return {verdict.current, verdict.reason};
  } catch (const Failure &failure) {
    return {false, std::string("its inputs cannot be read (") + failure.what() + ")"};
  }
}

}  // namespace

std::string entryFolder(const FlowPaths &paths, const std::string &corner)
{
  return paths.output + "/lib/" + corner + "/cells";
}

std::string entryPath(const FlowPaths &paths, const std::string &corner, const std::string &cell)
{
  return entryFolder(paths, corner) + "/" + cell + entrySuffix;
}

std::string entryStampPath(const FlowPaths &paths, const std::string &corner, const std::string &cell)
{
  return entryFolder(paths, corner) + "/" + cell + stampSuffix;
}

std::vector<StampItem> entryInputs(const FlowPaths &paths, const Corner &corner, const CellDescription &cell)
{
  StampRecord record;

  // take the cell and the corner with every rail
  record.addFile("cell description " + paths.cellFile(cell.name), paths.cellFile(cell.name));
  record.addFile("corner file " + paths.cornerFile(corner.name), paths.cornerFile(corner.name));

  // take the netlist and the tables of its geometries, which a current table stamp must cover
  std::string netlist = paths.netlists + "/" + cell.fullName() + ".spice";
  record.addFile("netlist " + netlist, netlist);
  std::string tableFolder = paths.tableFolder(tableIdentity(corner));
  std::vector<StampItem> tables = tableInputs(corner);
  for (const auto &item : tables)
    record.inputs.push_back({"table input " + item.name, item.digest});
  std::string reason;
  std::map<std::string, Geometry> covered = coveredGeometries(tableStampPath(tableFolder), tables, reason);
  std::set<std::string> models;
  for (const Geometry &geometry : cellGeometries(paths, cell)) {
    if (!covered.count(geometry.key()))
      throw Failure("no current stamp covers the table of " + geometry.key() + " at " + corner.name
                    + (covered.empty() ? " (" + reason + ")" : "") + "; sweep the corner for the cell first");
    std::string table = intrinsicTablePath(tableFolder, geometry);
    record.addFile("device table " + table, table);
    models.insert(geometry.model);
  }
  for (const auto &model : models) {
    std::string table = junctionTablePath(tableFolder, model);
    record.addFile("junction table " + table, table);
  }

  // take the kit's header, grids and areas
  std::string liberty = kitLibertyPath(corner);
  record.addFile("kit Liberty " + liberty, liberty);
  std::string lef = kitFiles("sky130hd", "tt_025C_1v80").lef;
  record.addFile("kit LEF " + lef, lef);

  // take every deck template
  std::vector<std::string> decks;
  for (const auto &file : fs::directory_iterator(paths.root + "/decks"))
    if (file.is_regular_file() && file.path().extension() == ".sp")
      decks.push_back(file.path().filename().string());
  std::sort(decks.begin(), decks.end());
  for (const auto &deck : decks)
    record.addFile("deck template " + paths.deckFile(deck), paths.deckFile(deck));

  // take this program
  record.addFile("otpole program", "/proc/self/exe");
  return record.inputs;
}

void keepEntry(const FlowPaths &paths, const std::string &corner, const LibertyEntry &entry,
               const std::vector<StampItem> &inputs)
{
  // write the entry first and the stamp last, so that a stamp never vouches for a half entry
  fs::create_directories(entryFolder(paths, corner));
  std::string stamp = entryStampPath(paths, corner, entry.cell);
  std::error_code ignored;
  fs::remove(stamp, ignored);
  std::string path = entryPath(paths, corner, entry.cell);
  writeLibertyEntryFile(entry, path);
  StampRecord record;
  record.inputs = inputs;
  record.addOutput(path);
  writeStamp(stamp, "the library entry of " + entry.cell + " at " + corner, record);
}

bool dropEntry(const FlowPaths &paths, const std::string &corner, const std::string &cell)
{
  std::error_code ignored;
  bool hadStamp = fs::remove(entryStampPath(paths, corner, cell), ignored);
  bool hadEntry = fs::remove(entryPath(paths, corner, cell), ignored);
  return hadStamp || hadEntry;
}

std::vector<std::string> entryCells(const FlowPaths &paths, const std::string &corner)
{
  std::vector<std::string> cells;
  std::string folder = entryFolder(paths, corner);
  if (!fs::is_directory(folder))
    return cells;
  for (const auto &file : fs::directory_iterator(folder)) {
    std::string name = file.path().filename().string();
    std::string suffix = stampSuffix;
    if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
      cells.push_back(name.substr(0, name.size() - suffix.size()));
  }
  std::sort(cells.begin(), cells.end());
  return cells;
}

LibraryContents writeCornerLibrary(const FlowPaths &paths, const Corner &corner, const LibraryModel &header,
                                   const std::vector<std::string> &current,
                                   const std::map<std::string, std::string> &refused, std::ostream &log)
{
  LibraryContents contents;
  std::vector<LibertyEntry> entries;
  for (const auto &cell : entryCells(paths, corner.name)) {
    bool runNow = std::find(current.begin(), current.end(), cell) != current.end();

    // judge again an entry that this run did not make or check
    std::string reason;
    if (!runNow && refused.count(cell)) {
      reason = refused.at(cell);
    } else if (!runNow) {
      auto [kept, why] = judgeKeptEntry(paths, corner, cell);
      if (!kept)
        reason = why;
    }

    // read the entry, dropping one that is stale or does not read
    if (reason.empty()) {
      try {
        LibertyEntry entry = readLibertyEntryFile(entryPath(paths, corner.name, cell));
        if (entry.cell != cell)
          throw Failure("the entry holds " + entry.cell);
        entries.push_back(entry);
        contents.cells.push_back(cell);
        continue;
      } catch (const Failure &failure) {
        reason = std::string("its entry does not read (") + failure.what() + ")";
      }
    }
    dropEntry(paths, corner.name, cell);
    contents.dropped.push_back(cell);
    log << "characterise: dropped " << cell << " from the library at " << corner.name << ", since " << reason
        << "; characterise it again to put it back\n";
  }

  // write the library, or remove an old one that no entry supports
  std::string path = paths.libraryFile(corner.name);
  if (entries.empty()) {
    std::error_code ignored;
    if (fs::remove(path, ignored))
      log << "characterise: removed " << path << ", since no cell of it is current\n";
    return contents;
  }
  std::ostringstream text;
  writeLibertyEntries(header, entries, text);
  fs::create_directories(fs::path(path).parent_path());
  std::string partial = path + ".part" + std::to_string(::getpid());
  {
    std::ofstream out(partial, std::ios::binary);
    out << text.str();
    out.close();
    if (!out)
      throw Failure("cannot write " + partial);
  }
  fs::rename(partial, path);
  contents.path = path;
  log << "characterise: wrote " << entries.size() << (entries.size() == 1 ? " cell to " : " cells to ") << path
      << ": " << cellList(contents.cells) << "\n";
  return contents;
}

}  // namespace otpole
