// signoff's reference table

#include "report/ReferenceTable.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>

namespace otpole {

namespace {

const std::vector<std::string> columns = {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"};

// Split one line of comma-separated fields, with double quotes around a field that holds a comma.
std::vector<std::string> splitFields(const std::string &line, const std::string &where)
{
  std::vector<std::string> fields;
  std::string field;
  bool quoted = false;
  for (std::size_t k = 0; k < line.size(); ++k) {
    char c = line[k];
    if (quoted) {
      if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
        field += '"';
        ++k;
      } else if (c == '"') {
        quoted = false;
      } else {
        field += c;
      }
    } else if (c == '"' && field.empty()) {
      quoted = true;
    } else if (c == ',') {
      fields.push_back(field);
      field.clear();
    } else {
      field += c;
    }
  }
  if (quoted)
    throw Failure(where + ": a quoted field is not closed");
  fields.push_back(field);
  return fields;
}

double readNumber(const std::string &text, const std::string &column, const std::string &where)
{
  std::string value = trimmed(text);
  char *end = nullptr;
  double number = value.empty() ? 0.0 : std::strtod(value.c_str(), &end);
  if (value.empty() || end != value.c_str() + value.size())
    throw Failure(where + ": " + column + " \"" + text + "\" is not a number");
  if (!std::isfinite(number))
    throw Failure(where + ": " + column + " \"" + text + "\" is not finite");
  return number;
}

}  // namespace

TableKind tableKind(const std::string &table)
{
  if (table == "cell_rise" || table == "cell_fall")
    return TableKind::Delay;
  if (table == "rise_transition" || table == "fall_transition")
    return TableKind::Transition;
  return TableKind::Other;
}

const char *tableKindName(TableKind kind)
{
  switch (kind) {
  case TableKind::Delay: return "delay";
  case TableKind::Transition: return "transition";
  case TableKind::Other: break;
  }
  return "other";
}

double ReferenceRow::signedErrorPct() const
{
  return 100.0 * (ownPs - kitPs) / kitPs;
}

double ReferenceRow::absoluteErrorPct() const
{
  return std::fabs(signedErrorPct());
}

ReferenceTable parseReferenceTable(std::istream &in, const std::string &source)
{
  ReferenceTable table;
  table.path = source;

  // find each column in the header
  std::string line;
  if (!std::getline(in, line) || trimmed(line).empty())
    throw Failure(source + ": the reference table is empty, with no header");
  std::vector<std::string> header = splitFields(trimmed(line), source + ":1");
  std::map<std::string, std::size_t> position;
  for (std::size_t k = 0; k < header.size(); ++k)
    position[trimmed(header[k])] = k;
  for (const auto &column : columns)
    if (!position.count(column))
      throw Failure(source + ":1: the header has no column " + column);

  // read each row
  int number = 1;
  while (std::getline(in, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    std::vector<std::string> fields = splitFields(trimmed(line), where);
    if (fields.size() != header.size())
      throw Failure(where + ": the row has " + std::to_string(fields.size()) + " fields where the header has "
                    + std::to_string(header.size()));
    ReferenceRow row;
    row.cell = trimmed(fields[position["cell"]]);
    row.arc = trimmed(fields[position["arc"]]);
    row.timingType = trimmed(fields[position["timing_type"]]);
    row.table = trimmed(fields[position["table"]]);
    row.index = trimmed(fields[position["index"]]);
    row.line = number;
    if (row.cell.empty() || row.arc.empty() || row.table.empty())
      throw Failure(where + ": the row names no cell, arc or table");
    row.ownPs = readNumber(fields[position["own_ps"]], "own_ps", where);
    row.kitPs = readNumber(fields[position["kit_ps"]], "kit_ps", where);
    if (row.kind() == TableKind::Other) {
      ++table.otherRows;
      continue;
    }
    if (row.kitPs <= 0.0)
      throw Failure(where + ": kit_ps " + fields[position["kit_ps"]]
                    + " is not above zero, so no relative error exists");
    table.rows.push_back(row);
  }
  if (in.bad())
    throw Failure(source + ": read error");
  if (table.rows.empty())
    throw Failure(source + ": the reference table holds no delay or transition rows");
  return table;
}

ReferenceTable readReferenceTable(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw Failure(path + ": no reference table; signoff writes one for each corner whose kit tables it compared");
  return parseReferenceTable(in, path);
}

}  // namespace otpole
