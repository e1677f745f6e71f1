// Reuse of library entries, run by make after characterisation

#include "common/Program.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

const std::string source = OTPOLE_SOURCE_DIR;
const std::string corner = "tt_025C_1v80";
const std::string tables = "tt_025C";
const std::string isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string activeLow = "sky130_fd_sc_hd__lpflow_inputiso0n_1";
const std::string shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2";
const std::string libraryPath = "build/lib/" + corner + "/otpole_" + corner + ".lib";

std::string readText(const fs::path &path)
{
  std::ifstream in(path, std::ios::binary);
  return std::string(std::istreambuf_iterator<char>(in), {});
}

struct Outcome
{
  int status = -1;
  std::string printed;

  bool says(const std::string &text) const { return printed.find(text) != std::string::npos; }
};

// Run the built otpole in a folder, keeping its output among the test runs and printing its verdicts.
Outcome runOtpole(const fs::path &folder, const std::vector<std::string> &words)
{
  otpole::ProgramCall call;
  call.executable = OTPOLE_PROGRAM;
  call.arguments = {"otpole"};
  call.arguments.insert(call.arguments.end(), words.begin(), words.end());
  static int count = 0;
  fs::create_directories(OTPOLE_TEST_RUNS);
  call.output = (fs::path(OTPOLE_TEST_RUNS) / ("otpole_" + std::to_string(++count) + ".out")).string();
  call.folder = folder.string();
  otpole::ProgramRun run = otpole::runProgram(call, "otpole");
  Outcome outcome;
  outcome.status = run.exited ? run.code : 128 + run.code;
  outcome.printed = readText(call.output);
  for (std::size_t at = 0; at < outcome.printed.size();) {
    std::size_t end = outcome.printed.find('\n', at);
    std::string line = outcome.printed.substr(at, end - at);
    if (line.rfind("characterise:", 0) == 0 || line.rfind("sweep:", 0) == 0)
      std::cout << "  " << line << "\n";
    at = end == std::string::npos ? end : end + 1;
  }
  std::cout << "  exit " << outcome.status << "\n";
  return outcome;
}

Outcome characterise(const fs::path &folder, const std::string &cell)
{
  return runOtpole(folder, {"characterise", "--corner", corner, "--cell", cell});
}

// A project copy whose cells, corners, decks and signoff files can be edited, with the built netlists
// linked, the tables linked or copied, and the corner's library entries copied.
fs::path projectCopy(const std::string &name, bool copyTables = false)
{
  fs::path root = fs::path(OTPOLE_TEST_RUNS) / name;
  fs::remove_all(root);
  fs::create_directories(root / "build" / "lib");
  if (copyTables)
    fs::create_directories(root / "build" / "tables");
  for (const char *folder : {"cells", "corners", "decks", "signoff"})
    fs::copy(source + "/" + folder, root / folder, fs::copy_options::recursive);
  fs::create_directory_symlink(source + "/build/extracted", root / "build" / "extracted");
  if (copyTables)
    fs::copy(source + "/build/tables/" + tables, root / "build" / "tables" / tables, fs::copy_options::recursive);
  else
    fs::create_directory_symlink(source + "/build/tables", root / "build" / "tables");
  fs::copy(source + "/build/lib/" + corner, root / "build" / "lib" / corner, fs::copy_options::recursive);
  return root;
}

// The text of one cell's group in a library, or nothing when the library lacks the cell.
std::string cellGroup(const std::string &library, const std::string &cell)
{
  std::size_t start = library.find("\n  cell (\"" + cell + "\") {");
  if (start == std::string::npos)
    return "";
  std::size_t end = library.find("\n  cell (", start + 1);
  if (end == std::string::npos)
    end = library.rfind("\n}");
  return library.substr(start, end - start);
}

int cellCount(const std::string &library)
{
  std::regex cell("\n  cell \\(");
  return int(std::distance(std::sregex_iterator(library.begin(), library.end(), cell), std::sregex_iterator()));
}

void replaceLine(const fs::path &path, const std::string &from, const std::string &to)
{
  std::string text = readText(path);
  std::size_t at = text.find(from);
  ASSERT_NE(at, std::string::npos) << path << " has no line " << from;
  text.replace(at, from.size(), to);
  std::ofstream(path, std::ios::binary) << text;
}

}  // namespace

TEST(Reuse, SecondRunRunsNothing)
{
  std::cout << "running the default cells again in the project, whose entries make has just written\n";
  std::string before = readText(source + "/" + libraryPath);
  ASSERT_FALSE(before.empty()) << "run make characterise first";
  Outcome outcome = runOtpole(source, {"characterise", "--corner", corner, "--cell", isolation, "--cell", activeLow,
                                    "--cell", shifter});
  EXPECT_EQ(outcome.status, 0);
  EXPECT_FALSE(outcome.says("characterise: running"));
  EXPECT_TRUE(outcome.says("characterise: reusing " + isolation));
  EXPECT_TRUE(outcome.says("characterise: reusing " + shifter));
  EXPECT_EQ(readText(source + "/" + libraryPath), before);
}

TEST(Reuse, CellOfChangedInputRunsAloneAndTheOthersStay)
{
  std::cout << "changing one cell's description in a copy\n";
  fs::path root = projectCopy("own_input");
  std::string before = readText(root / libraryPath);
  {
    std::ofstream description(root / "cells" / "lpflow_inputiso1p_1.toml", std::ios::app);
    description << "\n# A comment that changes the file's content and nothing else.\n";
  }
  Outcome outcome = characterise(root, isolation);
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(outcome.says("running " + isolation + " at " + corner + ", since cell description"));
  EXPECT_FALSE(outcome.says("dropped"));

  // keep the other two cells as they were
  std::string after = readText(root / libraryPath);
  EXPECT_EQ(cellCount(after), 3);
  for (const auto &cell : {activeLow, shifter}) {
    EXPECT_FALSE(cellGroup(after, cell).empty()) << cell;
    EXPECT_EQ(cellGroup(after, cell), cellGroup(before, cell)) << cell;
  }
  EXPECT_FALSE(cellGroup(after, isolation).empty());
}

TEST(Reuse, MovedInputRailRunsTheShifterAgain)
{
  std::cout << "moving VPWRIN from 1.80 V to 1.20 V in a copy's corner file\n";
  fs::path root = projectCopy("moved_rail");
  std::string before = readText(root / libraryPath);
  replaceLine(root / "corners" / (corner + ".toml"), "VPWRIN = 1.80", "VPWRIN = 1.20");

  // stop while signoff would still simulate VPWRIN at vdd
  Outcome stopped = characterise(root, shifter);
  EXPECT_EQ(stopped.status, 1);
  EXPECT_TRUE(stopped.says("stopped, no library written: corner " + corner + " sets VPWRIN to 1.2 V where "
                           "signoff/otpole.toml applies 1.8 V to " + shifter));
  EXPECT_EQ(readText(root / libraryPath), before);

  // move the configuration's bias with the rail
  std::cout << "moving the copy's signoff bias of VPWRIN with it\n";
  {
    std::ofstream configuration(root / "signoff" / "otpole.toml", std::ios::app);
    configuration << "\n[[cell]]\nname = \"" << shifter << "\"\nbias = {VPWRIN = \"1.2\"}\n";
  }
  Outcome outcome = characterise(root, shifter);
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(outcome.says("running " + shifter + " at " + corner + ", since corner file"));

  // drop the cells that were not run, since their corner moved too
  EXPECT_TRUE(outcome.says("dropped " + isolation));
  EXPECT_TRUE(outcome.says("dropped " + activeLow));
  std::string after = readText(root / libraryPath);
  EXPECT_EQ(cellCount(after), 1);
  EXPECT_NE(after.find("voltage_map (\"VPWRIN\", 1.2);"), std::string::npos);

  // find the shifter's tables moved with its input rail
  std::string oldGroup = cellGroup(before, shifter), newGroup = cellGroup(after, shifter);
  ASSERT_FALSE(newGroup.empty());
  std::size_t oldRise = oldGroup.find("cell_rise"), newRise = newGroup.find("cell_rise");
  ASSERT_NE(oldRise, std::string::npos);
  ASSERT_NE(newRise, std::string::npos);
  std::string oldValues = oldGroup.substr(oldGroup.find("values", oldRise), 60);
  std::string newValues = newGroup.substr(newGroup.find("values", newRise), 60);
  std::cout << "  cell_rise at VPWRIN 1.80 V: " << oldValues << "\n  cell_rise at VPWRIN 1.20 V: " << newValues << "\n";
  EXPECT_NE(oldValues, newValues);
}

TEST(Reuse, FailedRunDropsItsEntry)
{
  std::cout << "breaking the isolation cells' function deck in a copy, so that the run fails\n";
  fs::path root = projectCopy("failed_run");
  replaceLine(root / "decks" / "isolation_function.sp", "vvpwr VPWR 0 {vpwr}", "vvpwr VPWR 0 0");
  Outcome outcome = characterise(root, isolation);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(outcome.says(isolation + " left out of the library"));
  EXPECT_TRUE(outcome.says("dropped the earlier entry of " + isolation));

  // keep nothing stale, since every entry read the changed deck
  EXPECT_TRUE(outcome.says("dropped " + activeLow));
  EXPECT_TRUE(outcome.says("dropped " + shifter));
  EXPECT_FALSE(fs::exists(root / libraryPath));
  EXPECT_FALSE(fs::exists(root / "build" / "lib" / corner / "cells" / (isolation + ".entry")));
}

TEST(Reuse, DamagedEntryIsDropped)
{
  std::cout << "editing a kept entry by hand in a copy\n";
  fs::path root = projectCopy("damaged_entry");
  fs::path entry = root / "build" / "lib" / corner / "cells" / (activeLow + ".entry");
  {
    std::ofstream edit(entry, std::ios::app);
    edit << "\n";
  }
  Outcome outcome = characterise(root, shifter);
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(outcome.says("reusing " + shifter));
  EXPECT_TRUE(outcome.says("dropped " + activeLow));
  EXPECT_EQ(cellCount(readText(root / libraryPath)), 2);
}

TEST(Reuse, MissingTableLeavesNoStaleLibrary)
{
  std::cout << "removing a device table of the shifter in a copy\n";
  fs::path root = projectCopy("missing_table", true);
  fs::path table = root / "build" / "tables" / tables / "sky130_fd_pr__pfet_01v8_hvt_w0.790_l0.150_nf1.tbl";
  ASSERT_TRUE(fs::remove(table));
  Outcome outcome = characterise(root, shifter);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(outcome.says(shifter + " left out of the library"));
  EXPECT_TRUE(outcome.says("sweep the corner for the cell first"));

  // drop every entry, since no current stamp covers the tables any more
  EXPECT_TRUE(outcome.says("dropped the earlier entry of " + shifter));
  EXPECT_TRUE(outcome.says("dropped " + isolation));
  EXPECT_FALSE(fs::exists(root / libraryPath));
}

TEST(Reuse, KeptCellThatTurnsPendingIsDropped)
{
  std::cout << "listing lpflow_inputiso0n_1 as pending in a copy\n";
  fs::path root = projectCopy("turns_pending");
  {
    std::ofstream pending(root / "signoff" / "pending", std::ios::app);
    pending << "otpole:liberty:" << activeLow << "/" << corner << "/present  a row written by the test\n";
  }
  Outcome outcome = characterise(root, isolation);
  EXPECT_EQ(outcome.status, 0);
  EXPECT_TRUE(outcome.says("reusing " + isolation));
  EXPECT_TRUE(outcome.says("dropped " + activeLow));
  EXPECT_TRUE(outcome.says("a row written by the test"));
  std::string after = readText(root / libraryPath);
  EXPECT_EQ(cellCount(after), 2);
  EXPECT_TRUE(cellGroup(after, activeLow).empty());
}

TEST(Reuse, AddedGeometryKeepsTheOtherTables)
{
  std::cout << "taking one geometry out of a copy's table stamp and sweeping the shifter again\n";
  fs::path root = projectCopy("added_geometry", true);
  fs::path folder = root / "build" / "tables" / tables;
  fs::path junction = folder / "sky130_fd_pr__pfet_01v8_hvt.junction.tbl";
  std::string junctionBefore = readText(junction);

  // forget the geometry in the stamp and on disk
  const std::string key = "sky130_fd_pr__pfet_01v8_hvt_w0.790_l0.150_nf1";
  std::string stamp = readText(folder / "tables.stamp"), kept;
  std::istringstream lines(stamp);
  for (std::string line; std::getline(lines, line);)
    if (line.find(":0.79:") == std::string::npos && line.find(key) == std::string::npos)
      kept += line + "\n";
  ASSERT_LT(kept.size(), stamp.size());
  std::ofstream(folder / "tables.stamp", std::ios::binary) << kept;
  fs::remove(folder / (key + ".tbl"));

  // sweep it alone and keep the model's junction table as it was
  Outcome sweep = runOtpole(root, {"sweep", "--corner", corner, "--cell", shifter});
  EXPECT_EQ(sweep.status, 0);
  EXPECT_TRUE(sweep.says("sweeping 1 geometry without a table, and keeping 4"));
  EXPECT_TRUE(fs::exists(folder / (key + ".tbl")));
  EXPECT_EQ(readText(junction), junctionBefore);

  // reuse a cell that does not use the new geometry
  Outcome again = characterise(root, isolation);
  EXPECT_EQ(again.status, 0);
  EXPECT_TRUE(again.says("reusing " + isolation));
}

TEST(Reuse, CornerAtAnotherSupplyReadsTheSameTables)
{
  std::cout << "adding a corner at VPWR 1.60 V to a copy and characterising an isolation cell there\n";
  fs::path root = projectCopy("another_supply", true);
  fs::path folder = root / "build" / "tables" / tables;
  std::string stampBefore = readText(folder / "tables.stamp");

  // write the corner under its own name, with no kit library of its own and a configuration at 1.6 V
  const std::string moved = "tt_025C_1v60";
  fs::copy_file(root / "corners" / (corner + ".toml"), root / "corners" / (moved + ".toml"));
  replaceLine(root / "corners" / (moved + ".toml"), "name = \"" + corner + "\"", "name = \"" + moved + "\"");
  replaceLine(root / "corners" / (moved + ".toml"), "VPWR = 1.80", "VPWR = 1.60");
  replaceLine(root / "corners" / (moved + ".toml"), "VPB = 1.80", "VPB = 1.60");
  replaceLine(root / "corners" / (moved + ".toml"), "kit_reference = true", "kit_reference = false");
  replaceLine(root / "corners" / (moved + ".toml"), "configuration = \"otpole\"", "configuration = \"otpole_1v60\"");
  std::ofstream(root / "signoff" / "otpole_1v60.toml")
      << "kind = \"models\"\nkit = \"sky130hd\"\n\n[[corner]]\nname = \"" << moved
      << "\"\nprocess = \"tt\"\nvdd = 1.6\ntemp = 25\n\n[library]\ncells = [\"" << isolation << "\"]\n";

  // find the tables of tt at 25 C, with no sweep
  Outcome sweep = runOtpole(root, {"sweep", "--corner", moved, "--cell", isolation});
  EXPECT_EQ(sweep.status, 0);
  EXPECT_TRUE(sweep.says("into the tables of tt_025C"));
  EXPECT_TRUE(sweep.says("reusing the tables and study in build/tables/tt_025C"));
  EXPECT_EQ(readText(folder / "tables.stamp"), stampBefore);
  EXPECT_FALSE(fs::exists(root / "build" / "tables" / moved));

  // characterise the cell at the moved rail from them
  Outcome run = runOtpole(root, {"characterise", "--corner", moved, "--cell", isolation});
  EXPECT_EQ(run.status, 0);
  std::string library = readText(root / "build" / "lib" / moved / ("otpole_" + moved + ".lib"));
  EXPECT_NE(library.find("voltage_map (\"VPWR\", 1.6);"), std::string::npos);
  EXPECT_EQ(cellCount(library), 1);
}
