// signoff's configuration and report

#include "report/SignoffFiles.hh"

#include "arcs/TomlReader.hh"
#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <regex>
#include <set>

namespace otpole {

namespace {

// Follow no more includes than this, so that a loop fails.
constexpr int deepestInclude = 8;

void readCorners(const std::string &path, const std::string &root, int depth, SignoffConfiguration &configuration)
{
  if (depth > deepestInclude)
    throw Failure(path + ": includes nest deeper than " + std::to_string(deepestInclude) + " files");
  TomlTable top = TomlTable::parseFile(path);

  // read the included files first
  if (top.has("include"))
    for (const auto &include : top.stringOrStrings("include"))
      readCorners(root + "/" + include, root, depth + 1, configuration);

  // add the corners, joining entries of one name
  if (!top.has("corner"))
    return;
  for (const auto &table : top.tables("corner")) {
    std::string name = table.string("name");
    auto found = std::find_if(configuration.corners.begin(), configuration.corners.end(),
                              [&](const SignoffCornerEntry &entry) { return entry.name == name; });
    if (found == configuration.corners.end()) {
      configuration.corners.push_back({name, {}});
      found = configuration.corners.end() - 1;
    }
    if (table.has("lib"))
      for (const auto &library : table.stringOrStrings("lib"))
        found->libraries.push_back(library);
  }
}

const JsonValue *member(const JsonValue &value, std::initializer_list<const char *> keys)
{
  const JsonValue *at = &value;
  for (const char *key : keys) {
    at = at->find(key);
    if (!at)
      return nullptr;
  }
  return at;
}

std::string stringMember(const JsonValue &value, const char *key)
{
  const JsonValue *found = value.find(key);
  return found && found->isString() ? found->text : "";
}

// Failed liberty items CELL/CORNER/present, or the item CORNER/present
std::vector<SignoffAbsence> failedPresence(const SignoffReport &report, const std::string &corner, bool cells)
{
  std::vector<SignoffAbsence> found;
  const JsonValue *items = member(report.json, {"checks", "liberty", "items"});
  if (!items || !items->isArray())
    return found;
  std::string suffix = (cells ? "/" : "") + corner + "/present";
  for (const auto &item : items->items) {
    std::string name = stringMember(item, "name");
    if (stringMember(item, "status") != "fail" || name.size() < suffix.size()
        || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0)
      continue;
    // skip items about pending rows, such as pending/CELL/CORNER/present
    std::string owner = name.substr(0, name.size() - suffix.size());
    if (cells == owner.empty() || owner.find('/') != std::string::npos)
      continue;
    found.push_back({cells ? owner : corner, stringMember(item, "text"), stringMember(item, "pending")});
  }
  return found;
}

}  // namespace

SignoffConfiguration readSignoffConfiguration(const std::string &path, const std::string &root)
{
  SignoffConfiguration configuration;
  configuration.path = path;

  // take the name key or the file's name
  TomlTable top = TomlTable::parseFile(path);
  configuration.name = top.optionalString("name").value_or(std::filesystem::path(path).stem().string());
  if (configuration.name.find('$') != std::string::npos)
    throw Failure(path + ": the name " + configuration.name + " takes [vars]; give the signoff folder with --signoff");

  readCorners(path, root, 0, configuration);
  if (configuration.corners.empty())
    throw Failure(path + ": the configuration and its includes list no corner");
  return configuration;
}

SignoffReport readSignoffReport(const std::string &path)
{
  SignoffReport report;
  report.path = path;
  report.json = readJsonFile(path);
  if (!report.json.isObject())
    throw Failure(path + ": signoff's report is not a JSON object");
  report.name = stringMember(report.json, "name");
  if (report.name.empty())
    throw Failure(path + ": signoff's report names no configuration");
  report.version = stringMember(report.json, "version");
  report.verdict = stringMember(report.json, "verdict");
  if (const JsonValue *inputs = report.json.find("inputs"))
    for (const auto &[file, digest] : inputs->members)
      if (digest.isString())
        report.inputs[file] = digest.text;
  return report;
}

SignoffReference signoffReference(const SignoffReport &report, const std::string &corner)
{
  SignoffReference reference;
  reference.item = corner + "/extracted";

  // find the corner's item of the reference check
  const JsonValue *check = member(report.json, {"checks", "reference"});
  if (!check || !check->isObject())
    throw Failure(report.path + ": signoff's report has no reference check");
  const JsonValue *items = check->find("items");
  bool found = false;
  if (items && items->isArray())
    for (const auto &item : items->items)
      if (stringMember(item, "name") == reference.item) {
        reference.status = stringMember(item, "status");
        reference.text = stringMember(item, "text");
        found = true;
      }
  if (!found)
    throw Failure(report.path + ": the reference check has no item " + reference.item);

  // read the figure
  std::string figure = "kit_median_error_" + corner + "_extracted_pct";
  const JsonValue *value = member(report.json, {"figures", figure.c_str()});
  if (!value || !value->isNumber() || !std::isfinite(value->number))
    throw Failure(report.path + ": signoff's report has no figure " + figure);
  reference.figurePct = value->number;

  // read the count and the furthest cell from the text
  std::smatch parts;
  if (std::regex_search(reference.text, parts, std::regex("the median of ([0-9]+) entries")))
    reference.entries = std::stoul(parts[1]);
  if (std::regex_search(reference.text, parts, std::regex("([^ ;]+) is furthest, at ([0-9.]+) ?%"))) {
    reference.furthestCell = parts[1];
    reference.furthestPct = std::stod(parts[2]);
  }
  return reference;
}

std::optional<std::vector<SignoffAbsence>> absentCells(const SignoffReport &report, const std::string &corner)
{
  if (!member(report.json, {"checks", "liberty", "items"}))
    return std::nullopt;
  return failedPresence(report, corner, true);
}

std::optional<SignoffAbsence> absentCorner(const SignoffReport &report, const std::string &corner)
{
  std::vector<SignoffAbsence> found = failedPresence(report, corner, false);
  if (found.empty())
    return std::nullopt;
  return found.front();
}

}  // namespace otpole
