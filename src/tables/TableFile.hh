// Binary device table files

#pragma once

#include "tables/Hermite.hh"

#include <string>
#include <utility>
#include <vector>

namespace otpole {

// One array of a table file: quantities over a grid of uniform axes.
struct TableBlock
{
  std::string name;
  std::vector<UniformAxis> axes;
  std::vector<std::string> quantities;
  std::vector<double> values;  // axes in order, last axis fastest, then quantities

  std::size_t expectedSize() const;
};

// A table file: named text fields (corner, process, model, ...) and binary blocks.
struct TableFile
{
  std::vector<std::pair<std::string, std::string>> fields;
  std::vector<TableBlock> blocks;

  void setField(const std::string &key, const std::string &value);
  // Both throw Failure when the file has no such field or block.
  const std::string &field(const std::string &key) const;
  const TableBlock &block(const std::string &name) const;
  // Throws Failure naming the field when its value differs from the expected one.
  void expectField(const std::string &key, const std::string &expected) const;
};

// Writes through a temporary file and a rename, so a reader never sees half a table.
void writeTableFile(const std::string &path, const TableFile &file);

// Throws Failure on a missing, truncated, padded or garbled file.
TableFile readTableFile(const std::string &path);

// Text of a temperature or a voltage as the headers state it.
std::string formatNumber(double value);

}  // namespace otpole
