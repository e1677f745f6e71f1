// Liberty writer

#pragma once

#include "liberty/LibertyModel.hh"

#include <cstddef>
#include <ostream>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace otpole {

// Throws Failure if the model would give a library that a reader rejects or misreads, such as a
// missing figure, a number that is not finite, a table whose shape is wrong, or a pin or rail that
// is named but not defined.
void checkLibrary(const LibraryModel &library);

// Check the model, then write it in the library's units with a fixed number format, so that the
// same model always gives the same text. Nothing is written if the check fails.
void writeLiberty(const LibraryModel &library, std::ostream &out);

// Write the library to a file. Throws Failure if the check fails or the file cannot be written.
void writeLibertyFile(const LibraryModel &library, const std::string &path);

// The table shapes that a library's templates must cover: delay and power tables by rows and
// columns, and input-pin power tables by length.
struct TableShapes
{
  std::set<std::pair<std::size_t, std::size_t>> delay;
  std::set<std::pair<std::size_t, std::size_t>> power;
  std::set<std::size_t> input;

  void add(const CellModel &cell);
  void add(const TableShapes &other);
};

// One cell's group as the library writes it, and the shapes of its tables. A corner's library is
// written from such entries, so that a cell run now joins the cells kept from earlier runs.
struct LibertyEntry
{
  std::string cell;
  std::string text;
  TableShapes shapes;
};

// Check the cell in the context of the library's header and rails, as checkLibrary does, and
// write its group. Throws Failure on anything checkLibrary refuses.
LibertyEntry libertyEntry(const LibraryModel &library, const CellModel &cell);

// Write the library's header, the templates of every entry's shapes and the entries' groups, in
// the order given. The library's own cells are ignored. The text is read back before it goes out,
// and nothing is written when the header check, a repeated cell or the read fails.
void writeLibertyEntries(const LibraryModel &library, const std::vector<LibertyEntry> &entries, std::ostream &out);

// Keep an entry in a file, and read it back. Reading throws Failure on a file that is missing,
// garbled, or holds anything but one cell group of the entry's name.
void writeLibertyEntryFile(const LibertyEntry &entry, const std::string &path);
LibertyEntry readLibertyEntryFile(const std::string &path);

// The writer's fixed number format, with ten significant digits and no negative zero.
std::string libertyNumber(double value);

}  // namespace otpole
