// Signoff bias check

#include "flow/BiasCheck.hh"

#include "arcs/Corner.hh"
#include "arcs/TomlReader.hh"
#include "common/Failure.hh"
#include "common/Text.hh"
#include "flow/CellSetup.hh"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <utility>

namespace otpole {

namespace {

namespace fs = std::filesystem;

const char *const usageText =
    "usage: otpole bias CONFIG...\n"
    "  Checks that each signoff configuration simulates at the rails of corners/CORNER.toml: the corner's\n"
    "  process, temperature and vdd, and every bias voltage of its cells, within 1e-06 V. Run it from the\n"
    "  project root. It exits 0 when all agree, 1 on a mismatch or a check that cannot run, and 2 without a file.\n";

std::string volts(double value)
{
  std::ostringstream text;
  text.precision(10);
  text << value << " V";
  return text.str();
}

std::string degrees(double value)
{
  std::ostringstream text;
  text.precision(10);
  text << value << " C";
  return text.str();
}

bool same(double left, double right)
{
  return std::fabs(left - right) <= biasTolerance;
}

std::string cornerFile(const std::string &corner)
{
  return FlowPaths{}.cornerFile(corner);
}

std::string cellFile(const std::string &cell)
{
  return FlowPaths{}.cellFile(cell);
}

std::string counted(std::size_t count, const std::string &one, const std::string &many)
{
  return std::to_string(count) + " " + (count == 1 ? one : many);
}

std::string plural(std::size_t count, const std::string &word)
{
  return counted(count, word, word + "s");
}

// Read the include key, a path or a list of paths
std::vector<std::string> includedPaths(const TomlTable &top)
{
  if (!top.has("include"))
    return {};
  return top.stringOrStrings("include");
}

// Read a bias table, whose values are texts or plain numbers
std::map<std::string, std::string> biasTexts(const TomlTable &owner)
{
  std::map<std::string, std::string> texts;
  if (!owner.has("bias"))
    return texts;
  TomlTable bias = owner.table("bias");
  for (const std::string &port : bias.keys()) {
    try {
      texts[port] = bias.string(port);
      continue;
    } catch (const Failure &) {
    }
    try {
      std::ostringstream number;
      number.precision(17);
      number << bias.number(port);
      texts[port] = number.str();
    } catch (const Failure &) {
      bias.fail(port, "expected a voltage text or a number");
    }
  }
  return texts;
}

// Add bias texts, refusing a port that another file sets otherwise
void addBias(std::map<std::string, BiasText> &into, const std::map<std::string, std::string> &texts,
             const std::string &file, const std::string &owner)
{
  for (const auto &[port, text] : texts) {
    auto found = into.find(port);
    if (found != into.end() && found->second.text != text)
      throw Failure(file + ": " + owner + " gives port " + port + " the bias \"" + text + "\", but " +
                    found->second.file + " gives it \"" + found->second.text + "\"");
    into[port] = {text, file};
  }
}

void addCell(SignoffConfiguration &configuration, const std::string &cell)
{
  if (std::find(configuration.cells.begin(), configuration.cells.end(), cell) == configuration.cells.end())
    configuration.cells.push_back(cell);
}

// One field of a corner entry and the file that gives it
template <typename Value>
struct CornerField
{
  std::optional<Value> value;
  std::string file;

  // Take the field from one more file, which must not give another value
  void merge(const std::optional<Value> &given, const std::string &givenFile, const std::string &corner,
             const std::string &key)
  {
    if (!given)
      return;
    if (value && *value != *given) {
      std::ostringstream text;
      text.precision(10);
      text << givenFile << ": corner " << corner << " gives " << key << " " << *given << ", but " << file
           << " gives " << *value;
      throw Failure(text.str());
    }
    value = given;
    file = givenFile;
  }
};

// A corner entry, which the files may split between them as they add up
struct CornerParts
{
  std::string name;
  CornerField<double> vdd;
  CornerField<std::string> process;
  CornerField<double> temperature;
};

// The files being read, outermost first, to find include loops
struct OpenFile
{
  std::string identity;
  std::string path;
};

// What the reading of one configuration has gathered so far
struct Reading
{
  SignoffConfiguration configuration;
  std::vector<CornerParts> corners;
  std::vector<OpenFile> open;
  std::set<std::string> done;
};

// Read the corner entries of one file into those of the earlier files
void readCorners(const TomlTable &top, const std::string &path, Reading &reading)
{
  if (!top.has("corner"))
    return;
  for (const TomlTable &entry : top.tables("corner")) {
    std::string name = entry.string("name");
    auto found = std::find_if(reading.corners.begin(), reading.corners.end(),
                              [&](const CornerParts &corner) { return corner.name == name; });
    if (found == reading.corners.end()) {
      reading.corners.push_back({name, {}, {}, {}});
      found = reading.corners.end() - 1;
    }
    std::optional<double> vdd, temperature;
    if (entry.has("vdd"))
      vdd = entry.number("vdd");
    if (entry.has("temp"))
      temperature = entry.number("temp");
    found->vdd.merge(vdd, path, name, "vdd");
    found->process.merge(entry.optionalString("process"), path, name, "process");
    found->temperature.merge(temperature, path, name, "temp");
  }
}

// Read one file and, before its own entries, the files that it includes
void readFile(const std::string &path, Reading &reading)
{
  // refuse a file that includes itself
  std::string identity = fs::weakly_canonical(fs::absolute(path)).string();
  auto loop = std::find_if(reading.open.begin(), reading.open.end(),
                           [&](const OpenFile &file) { return file.identity == identity; });
  if (loop != reading.open.end()) {
    std::string chain;
    for (auto file = loop; file != reading.open.end(); ++file)
      chain += file->path + " includes ";
    throw Failure("include loop: " + chain + path);
  }

  // read a file that two others include only once
  if (reading.done.count(identity))
    return;
  reading.done.insert(identity);
  TomlTable top = TomlTable::parseFile(path);
  SignoffConfiguration &configuration = reading.configuration;
  configuration.files.push_back(path);

  // read the included files
  reading.open.push_back({identity, path});
  for (const std::string &included : includedPaths(top)) {
    try {
      readFile(included, reading);
    } catch (const Failure &failure) {
      if (std::string(failure.what()).rfind("include loop", 0) == 0)
        throw;
      throw Failure(std::string(failure.what()) + ", included from " + path);
    }
  }
  reading.open.pop_back();
  readCorners(top, path, reading);

  // read the library's cells and bias
  if (top.has("library")) {
    TomlTable library = top.table("library");
    if (library.has("cells"))
      for (const std::string &cell : library.strings("cells"))
        addCell(configuration, cell);
    addBias(configuration.libraryBias, biasTexts(library), path, "[library]");
  }

  // read the cell entries
  if (top.has("cell"))
    for (const TomlTable &entry : top.tables("cell")) {
      std::string cell = entry.string("name");
      addCell(configuration, cell);
      addBias(configuration.cellBias[cell], biasTexts(entry), path, "[[cell]] " + cell);
    }
}

// The corner file's side of one [[corner]] entry
struct CornerRails
{
  const SignoffCorner *entry = nullptr;
  std::string file;
  std::optional<std::map<std::string, double>> rails;  // empty when even the rails cannot be read
};

// Read the rails as written, for a corner file that loadCorner refuses
std::optional<std::map<std::string, double>> writtenRails(const std::string &file)
{
  try {
    TomlTable rails = TomlTable::parseFile(file).table("rails");
    std::map<std::string, double> voltages;
    for (const std::string &rail : rails.keys())
      voltages[rail] = rails.number(rail);
    return voltages;
  } catch (const Failure &) {
    return std::nullopt;
  }
}

// Tallies of one run
struct Tally
{
  int mismatches = 0;
  int failures = 0;
  std::set<std::string> corners;
  std::set<std::string> cells;
};

// Check one corner entry against its file
CornerRails checkCorner(const SignoffConfiguration &configuration, const SignoffCorner &entry, std::ostream &out,
                        Tally &tally)
{
  CornerRails side;
  side.entry = &entry;
  side.file = cornerFile(entry.name);
  tally.corners.insert(entry.name);
  std::string where = configuration.path + ", corner " + entry.name;
  std::vector<std::string> mismatches;

  // load the corner file
  std::optional<Corner> corner;
  try {
    corner = loadCorner(side.file);
    if (corner->name != entry.name)
      throw Failure(side.file + ": key name: \"" + corner->name + "\", not " + entry.name);
    side.rails = corner->rails;
  } catch (const Failure &failure) {
    ++tally.failures;
    out << "bias:   FAILED " << where << ": " << failure.what() << "\n";
    corner.reset();

    // compare the rails as written anyway, so that a moved rail still shows both voltages
    side.rails = writtenRails(side.file);
    if (side.rails)
      out << "bias:     comparing the rails of " << side.file << " as written\n";
  }

  // compare process and temperature
  if (corner && entry.process && *entry.process != corner->process)
    mismatches.push_back("process " + *entry.process + ", but " + side.file + " sets " + corner->process);
  if (corner && entry.temperature && !same(*entry.temperature, corner->temperature))
    mismatches.push_back("temp " + degrees(*entry.temperature) + ", but " + side.file + " sets temperature " +
                         degrees(corner->temperature));

  // compare vdd with VPWR
  if (side.rails) {
    auto vpwr = side.rails->find("VPWR");
    if (vpwr == side.rails->end()) {
      ++tally.failures;
      out << "bias:   FAILED " << where << ": " << side.file << " sets no VPWR to compare with vdd\n";
    } else if (!same(entry.vdd, vpwr->second)) {
      mismatches.push_back("vdd " + volts(entry.vdd) + ", but " + side.file + " sets VPWR " + volts(vpwr->second));
    }
  }

  // print the corner's line
  for (const std::string &mismatch : mismatches)
    out << "bias:   MISMATCH " << where << ": " << mismatch << "\n";
  tally.mismatches += int(mismatches.size());
  if (corner && mismatches.empty())
    out << "bias:   corner " << entry.name << ": process " << corner->process << ", "
        << degrees(corner->temperature) << ", vdd " << volts(entry.vdd) << ", as " << side.file << "\n";
  return side;
}

bool hasRail(const CellDescription &cell, const std::string &port)
{
  return std::any_of(cell.rails.begin(), cell.rails.end(), [&](const Rail &rail) { return rail.name == port; });
}

// Check one cell's rails at every corner
void checkCell(const SignoffConfiguration &configuration, const std::string &name,
               const std::vector<CornerRails> &corners, std::ostream &out, Tally &tally)
{
  tally.cells.insert(name);
  std::string where = configuration.path + ", cell " + name;

  // load the description
  CellDescription cell;
  try {
    cell = loadCell(cellFile(name));
    if (name != cell.fullName() && name != cell.name)
      throw Failure(cellFile(name) + " describes " + cell.fullName());
  } catch (const Failure &failure) {
    ++tally.failures;
    out << "bias:   FAILED " << where << ": " << failure.what() << "\n";
    return;
  }
  int failures = 0;
  int mismatches = 0;

  // refuse a cell bias on a port that is no rail
  auto own = configuration.cellBias.find(name);
  if (own != configuration.cellBias.end())
    for (const auto &[port, bias] : own->second)
      if (!hasRail(cell, port)) {
        ++failures;
        out << "bias:   FAILED " << where << ", port " << port << ": bias \"" << bias.text << "\" in " << bias.file
            << " names no power or ground rail of the cell\n";
      }

  // compare each rail at each corner
  int compared = 0;
  for (const Rail &rail : cell.rails) {
    AppliedBias applied;
    try {
      applied = appliedBias(configuration, name, rail);
    } catch (const Failure &failure) {
      ++failures;
      out << "bias:   FAILED " << configuration.path << ": " << failure.what() << "\n";
      continue;
    }
    for (const CornerRails &corner : corners) {
      if (!corner.rails)
        continue;
      std::string place = configuration.path + ", corner " + corner.entry->name + ", cell " + name + ", port " +
                          rail.name;
      auto written = corner.rails->find(rail.voltageName);
      if (written == corner.rails->end()) {
        ++failures;
        out << "bias:   FAILED " << place << ": " << corner.file << " sets no voltage " << rail.voltageName << "\n";
        continue;
      }
      ++compared;
      double signoff = applied.formula.at(corner.entry->vdd);
      if (!same(signoff, written->second)) {
        ++mismatches;
        out << "bias:   MISMATCH " << place << ": signoff applies " << volts(signoff) << " (" << applied.source
            << "), but " << corner.file << " sets " << rail.voltageName << " to " << volts(written->second) << "\n";
      }
    }
  }

  // print the cell's line
  tally.failures += failures;
  tally.mismatches += mismatches;
  std::string verdict = compared == 0 ? "none compared" : "all equal";
  if (failures + mismatches != 0)
    verdict = counted(mismatches, "mismatch", "mismatches") + ", " + plural(failures, "failure");
  out << "bias:   cell " << name << ": " << plural(cell.rails.size(), "rail") << " at "
      << plural(corners.size(), "corner") << ", " << compared << " compared, " << verdict << "\n";
}

// Check one configuration
void checkConfiguration(const std::string &path, std::ostream &out, Tally &tally)
{
  // read the configuration and its includes
  SignoffConfiguration configuration;
  try {
    configuration = readSignoffConfiguration(path);
  } catch (const Failure &failure) {
    ++tally.failures;
    out << "bias: FAILED " << path << ": " << failure.what() << "\n";
    return;
  }
  std::string includes;
  for (std::size_t k = 1; k < configuration.files.size(); ++k)
    includes += (k == 1 ? ", including " : " and ") + configuration.files[k];
  out << "bias: " << path << includes << ": " << plural(configuration.corners.size(), "corner") << ", "
      << plural(configuration.cells.size(), "cell") << "\n";

  // check the corners, then the cells at every corner
  std::vector<CornerRails> corners;
  for (const SignoffCorner &entry : configuration.corners)
    corners.push_back(checkCorner(configuration, entry, out, tally));
  for (const std::string &cell : configuration.cells)
    checkCell(configuration, cell, corners, out, tally);

  // read the library bias that no cell took
  for (const auto &[port, bias] : configuration.libraryBias) {
    try {
      readBiasText(bias.text);
    } catch (const Failure &failure) {
      ++tally.failures;
      out << "bias:   FAILED " << path << ", [library] port " << port << " in " << bias.file << ": "
          << failure.what() << "\n";
    }
  }
}

}  // namespace

SignoffConfiguration readSignoffConfiguration(const std::string &path)
{
  Reading reading;
  reading.configuration.path = path;
  readFile(path, reading);
  SignoffConfiguration &configuration = reading.configuration;

  // put each corner together from its parts
  for (const CornerParts &parts : reading.corners) {
    if (!parts.vdd.value)
      throw Failure(path + ": corner " + parts.name + " has no vdd in the file or the files it includes");
    configuration.corners.push_back({parts.name, *parts.vdd.value, parts.process.value, parts.temperature.value});
  }

  // refuse a configuration that gives nothing to check
  if (configuration.corners.empty())
    throw Failure(path + ": no [[corner]] entry in the file or the files it includes");
  if (configuration.cells.empty())
    throw Failure(path + ": no cell in [library].cells or [[cell]], in the file or the files it includes");
  return configuration;
}

BiasFormula readBiasText(const std::string &text)
{
  // match one or two terms, each vdd or a number
  static const std::string number = "[0-9]+(?:\\.[0-9]*)?(?:[eE][+-]?[0-9]+)?|\\.[0-9]+(?:[eE][+-]?[0-9]+)?";
  static const std::regex pattern("\\s*([+-]?(?:" + number + ")|vdd)\\s*(?:([+-])\\s*(" + number + "|vdd)\\s*)?");
  std::smatch parts;
  if (!std::regex_match(text, parts, pattern))
    throw Failure("bias \"" + text + "\" cannot be read: it is not a number, vdd, or vdd plus or minus a number");

  // add up the terms
  BiasFormula formula;
  auto add = [&](const std::string &term, double sign) {
    if (term == "vdd")
      formula.vddShare += sign;
    else
      formula.offset += sign * std::stod(term);
  };
  add(parts[1], 1.0);
  if (parts[2].matched)
    add(parts[3], parts[2] == "-" ? -1.0 : 1.0);
  return formula;
}

AppliedBias appliedBias(const SignoffConfiguration &configuration, const std::string &cell, const Rail &rail)
{
  // find the bias text, the cell's own first
  const BiasText *bias = nullptr;
  std::string owner;
  auto own = configuration.cellBias.find(cell);
  if (own != configuration.cellBias.end() && own->second.count(rail.name)) {
    bias = &own->second.at(rail.name);
    owner = "[[cell]]";
  } else if (configuration.libraryBias.count(rail.name)) {
    bias = &configuration.libraryBias.at(rail.name);
    owner = "[library]";
  }

  // read it
  AppliedBias applied;
  if (bias) {
    try {
      applied.formula = readBiasText(bias->text);
    } catch (const Failure &failure) {
      throw Failure("cell " + cell + ", port " + rail.name + ": " + failure.what() + " (" + owner + " in " +
                    bias->file + ")");
    }
    applied.source = "bias \"" + bias->text + "\" of " + owner + " in " + bias->file;
    return applied;
  }

  // take the default of the rail's type
  bool powered = rail.type == PgType::PrimaryPower || rail.type == PgType::BackupPower || rail.type == PgType::Nwell;
  applied.formula.vddShare = powered ? 1.0 : 0.0;
  applied.source = std::string("no bias, so ") + (powered ? "vdd" : "0 V") + " for a " + pgTypeName(rail.type) +
                   " rail";
  return applied;
}

int checkCornerBias(const Corner &corner, const std::vector<CellDescription> &cells, const std::string &path)
{
  std::string names = "corner " + corner.name + " names the signoff configuration " + path;

  // read the configuration and its includes
  SignoffConfiguration configuration;
  try {
    configuration = readSignoffConfiguration(path);
  } catch (const Failure &failure) {
    throw Failure(names + ", which cannot be read: " + failure.what());
  }

  // find the vdd of the corner's entry
  auto entry = std::find_if(configuration.corners.begin(), configuration.corners.end(),
                            [&](const SignoffCorner &candidate) { return candidate.name == corner.name; });
  if (entry == configuration.corners.end())
    throw Failure(names + ", which has no [[corner]] " + corner.name + " in it or the files it includes");

  // compare every rail of each cell under each name that the configuration lists it by
  int compared = 0;
  for (const CellDescription &cell : cells)
    for (const std::string &listed : configuration.cells) {
      if (listed != cell.fullName() && listed != cell.name)
        continue;
      for (const Rail &rail : cell.rails) {
        AppliedBias applied;
        try {
          applied = appliedBias(configuration, listed, rail);
        } catch (const Failure &failure) {
          throw Failure("corner " + corner.name + ": " + failure.what());
        }
        double signoff = applied.formula.at(entry->vdd);
        double written = corner.railVoltage(rail.voltageName);
        ++compared;
        if (same(signoff, written))
          continue;
        std::string port = rail.name == rail.voltageName ? "" : "port " + rail.name + " of ";
        throw Failure("corner " + corner.name + " sets " + rail.voltageName + " to " + volts(written) + " where " +
                      path + " applies " + volts(signoff) + " to " + port + listed + " (" + applied.source +
                      "); signoff would simulate the library at other rails");
      }
    }
  return compared;
}

BiasSummary checkBias(const std::vector<std::string> &configurations, std::ostream &out)
{
  out << "bias: voltages count as equal within " << biasTolerance << " V, temperatures within " << biasTolerance
      << " C\n";

  // check each configuration
  Tally tally;
  for (const std::string &path : configurations)
    checkConfiguration(path, out, tally);

  // print the verdict
  BiasSummary summary;
  summary.configurations = int(configurations.size());
  summary.corners = int(tally.corners.size());
  summary.cells = int(tally.cells.size());
  summary.mismatches = tally.mismatches;
  summary.failures = tally.failures;
  std::string counts = plural(configurations.size(), "configuration") + ", " +
                       plural(tally.corners.size(), "corner") + ", " + plural(tally.cells.size(), "cell");
  if (summary.passes())
    out << "bias: PASS, " << counts << "\n";
  else
    out << "bias: FAIL, " << counts << ", " << counted(summary.mismatches, "mismatch", "mismatches") << " and "
        << counted(summary.failures, "check", "checks") << " that could not run\n";
  return summary;
}

int biasMain(int argc, char **argv)
{
  if (asksForHelp(argc, argv)) {
    std::cout << usageText;
    return 0;
  }

  // take the configurations
  std::vector<std::string> configurations;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (!word.empty() && word[0] == '-') {
      std::cerr << "bias: unknown option " << word << "\n" << usageText;
      return 2;
    }
    configurations.push_back(word);
  }
  if (configurations.empty()) {
    std::cerr << "bias: no configuration given\n" << usageText;
    return 2;
  }

  // check them
  try {
    return checkBias(configurations, std::cout).passes() ? 0 : 1;
  } catch (const std::exception &error) {
    std::cout << "bias: FAIL, the check stopped: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace otpole
