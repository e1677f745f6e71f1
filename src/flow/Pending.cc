// Pending list reader

#include "flow/Pending.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <fstream>
#include <iostream>
#include <sstream>

namespace otpole {

namespace {

std::vector<std::string> splitKey(const std::string &key)
{
  std::vector<std::string> parts;
  std::stringstream stream(key);
  std::string part;
  while (std::getline(stream, part, ':'))
    parts.push_back(part);
  return parts;
}

}  // namespace

std::vector<PendingRow> readPending(std::istream &in, const std::string &source)
{
  std::vector<PendingRow> rows;
  std::string text;
  int number = 0;
  while (std::getline(in, text)) {
    ++number;

    // skip comments and blank lines
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos || text[first] == '#')
      continue;

    // split the key from its reason
    std::istringstream line(text);
    PendingRow row;
    line >> row.key;
    std::getline(line, row.reason);
    auto start = row.reason.find_first_not_of(" \t");
    row.reason = start == std::string::npos ? "" : row.reason.substr(start);
    if (row.reason.empty())
      throw Failure(source + ":" + std::to_string(number) + ": row " + row.key + " gives no reason");
    if (row.key.find(':') == std::string::npos)
      throw Failure(source + ":" + std::to_string(number) + ": key " + row.key + " has no check");
    row.line = number;
    rows.push_back(row);
  }
  if (in.bad())
    throw Failure(source + ": read error");
  return rows;
}

std::vector<PendingRow> readPendingFile(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw Failure(path + ": cannot open the pending list");
  return readPending(in, path);
}

bool namesAccuracyGate(const std::string &key)
{
  // Signoff's accuracy checks are arcs and reference; the project's are validate and the kit median.
  auto parts = splitKey(key);
  for (std::size_t i = 1; i < parts.size(); ++i) {
    const std::string &part = parts[i];
    if (part == "arcs" || part == "reference" || part == "validate")
      return true;
  }
  return parts.size() >= 2 && parts[0] != "spec" && parts[0] != "miss"
      && (parts[1] == "kit-median" || parts[1] == "timed-paths");
}

std::vector<PendingRow> accuracyRows(const std::vector<PendingRow> &rows)
{
  std::vector<PendingRow> found;
  for (const auto &row : rows)
    if (namesAccuracyGate(row.key))
      found.push_back(row);
  return found;
}

bool keyMatches(const std::string &pattern, const std::string &text)
{
  // match greedily, going back to the last star on a miss
  std::size_t p = 0, t = 0, star = std::string::npos, resume = 0;
  while (t < text.size()) {
    if (p < pattern.size() && pattern[p] == '*') {
      star = p++;
      resume = t;
    } else if (p < pattern.size() && pattern[p] == text[t]) {
      ++p;
      ++t;
    } else if (star != std::string::npos) {
      p = star + 1;
      t = ++resume;
    } else {
      return false;
    }
  }
  while (p < pattern.size() && pattern[p] == '*')
    ++p;
  return p == pattern.size();
}

std::vector<PendingRow> absentRows(const std::vector<PendingRow> &rows, const std::string &configuration,
                                   const std::string &corner, const std::string &cell)
{
  std::vector<PendingRow> found;
  for (const auto &row : rows) {
    // split at the first two colons only, as signoff does, and read a missing item as any
    std::size_t first = row.key.find(':');
    std::size_t second = first == std::string::npos ? first : row.key.find(':', first + 1);
    std::string name = row.key.substr(0, first);
    std::string check = first == std::string::npos ? "" : row.key.substr(first + 1, second - first - 1);
    std::string item = second == std::string::npos ? "" : row.key.substr(second + 1);
    if (item.empty())
      item = "*";
    if (check != "liberty" || !keyMatches(name, configuration))
      continue;
    if (keyMatches(item, cell + "/" + corner + "/present") || keyMatches(item, corner + "/present"))
      found.push_back(row);
  }
  return found;
}

int pendingMain(int argc, char **argv)
{
  const char *usage = "otpole pending FILE";
  if (answersHelp(argc, argv, usage))
    return 0;
  if (argc != 2) {
    std::cerr << "usage: " << usage << "\n";
    return 2;
  }
  try {
    // print every open row
    auto rows = readPendingFile(argv[1]);
    std::cout << "pending: " << rows.size() << " open rows in " << argv[1] << "\n";
    for (const auto &row : rows)
      std::cout << "  " << row.key << "  " << row.reason << "\n";

    // refuse accuracy gates on the list
    auto gates = accuracyRows(rows);
    for (const auto &row : gates)
      std::cout << "pending: line " << row.line << " names an accuracy check: " << row.key << "\n";
    if (!gates.empty()) {
      std::cout << "pending: FAIL, an accuracy gate may never be pending\n";
      return 1;
    }
    std::cout << "pending: no accuracy gate is listed\n";
    return 0;
  } catch (const Failure &failure) {
    std::cerr << "pending: " << failure.what() << "\n";
    return 1;
  }
}

}  // namespace otpole
