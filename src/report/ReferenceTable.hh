// signoff's reference table

#pragma once

#include <istream>
#include <string>
#include <vector>

namespace otpole {

// Delay tables are cell_rise and cell_fall, transition tables rise_transition and fall_transition.
enum class TableKind { Delay, Transition, Other };

TableKind tableKind(const std::string &table);
const char *tableKindName(TableKind kind);

// One entry of the written library that the kit's table of the corner also has
struct ReferenceRow
{
  std::string cell;
  std::string arc;  // e.g. A-X
  std::string timingType;
  std::string table;
  std::string index;  // e.g. "0 3"
  double ownPs = 0.0;
  double kitPs = 0.0;
  int line = 0;

  TableKind kind() const { return tableKind(table); }

  // 100 (own - kit) / kit
  double signedErrorPct() const;
  double absoluteErrorPct() const;
};

struct ReferenceTable
{
  std::string path;
  std::vector<ReferenceRow> rows;  // delay and transition entries, in file order
  std::size_t otherRows = 0;       // entries of other tables, such as constraints, which the median leaves out
};

// Reads models/reference.CORNER.csv with the columns cell, arc, timing_type, table, index, own_ps
// and kit_ps in any order. Throws Failure naming the source and line on a missing column, a row with
// another number of fields than the header, a number that does not read whole or is not finite, a
// delay or transition entry of the kit of zero or less, and a table with no delay or transition rows.
ReferenceTable parseReferenceTable(std::istream &in, const std::string &source);

// Throws Failure on a missing file, as parseReferenceTable does on its text.
ReferenceTable readReferenceTable(const std::string &path);

}  // namespace otpole
