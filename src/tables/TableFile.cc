// Binary device table files

#include "tables/TableFile.hh"

#include "common/Failure.hh"

#include <cstdint>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iterator>
#include <sstream>

namespace otpole {

namespace {

const char *const magicLine = "otpole device table 1";

// Hash the binary part with 64-bit FNV-1a.
std::uint64_t checksum(const char *data, std::size_t size)
{
  std::uint64_t hash = 14695981039346656037ull;
  for (std::size_t i = 0; i < size; ++i) {
    hash ^= static_cast<unsigned char>(data[i]);
    hash *= 1099511628211ull;
  }
  return hash;
}

bool hostIsLittleEndian()
{
  std::uint16_t probe = 1;
  unsigned char first;
  std::memcpy(&first, &probe, 1);
  return first == 1;
}

double parseNumber(const std::string &text, const std::string &path)
{
  std::size_t used = 0;
  double value = 0.0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception &) {
    used = 0;
  }
  if (used == 0 || used != text.size())
    throw Failure(path + ": garbled number '" + text + "' in the header");
  return value;
}

int parseCount(const std::string &text, const std::string &path)
{
  double value = parseNumber(text, path);
  if (value < 1 || value > 1e8 || value != double(int(value)))
    throw Failure(path + ": garbled count '" + text + "' in the header");
  return int(value);
}

}  // namespace

std::size_t TableBlock::expectedSize() const
{
  std::size_t size = quantities.size();
  for (const auto &axis : axes)
    size *= std::size_t(axis.count);
  return size;
}

void TableFile::setField(const std::string &key, const std::string &value)
{
  if (key.empty() || key.find_first_of(" \t\n") != std::string::npos || value.find('\n') != std::string::npos)
    throw Failure("table field '" + key + "' cannot be written");
  for (auto &entry : fields)
    if (entry.first == key) {
      entry.second = value;
      return;
    }
  fields.emplace_back(key, value);
}

const std::string &TableFile::field(const std::string &key) const
{
  for (const auto &entry : fields)
    if (entry.first == key)
      return entry.second;
  throw Failure("table file has no field '" + key + "'");
}

const TableBlock &TableFile::block(const std::string &name) const
{
  for (const auto &entry : blocks)
    if (entry.name == name)
      return entry;
  throw Failure("table file has no block '" + name + "'");
}

void TableFile::expectField(const std::string &key, const std::string &expected) const
{
  const std::string &actual = field(key);
  if (actual != expected)
    throw Failure("table file states " + key + " '" + actual + "' where '" + expected + "' was asked for");
}

std::string formatNumber(double value)
{
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

void writeTableFile(const std::string &path, const TableFile &file)
{
  if (!hostIsLittleEndian())
    throw Failure("table files are little-endian and this host is not");

  // gather the binary part
  std::string data;
  for (const auto &block : file.blocks) {
    if (block.values.size() != block.expectedSize())
      throw Failure("table block " + block.name + " has the wrong number of values");
    data.append(reinterpret_cast<const char *>(block.values.data()), block.values.size() * sizeof(double));
  }

  // write the text header
  std::ostringstream header;
  header << magicLine << "\n";
  for (const auto &entry : file.fields)
    header << "field " << entry.first << " " << entry.second << "\n";
  char number[64];
  for (const auto &block : file.blocks) {
    header << "block " << block.name << " " << block.axes.size() << " " << block.quantities.size() << "\n";
    for (const auto &axis : block.axes) {
      header << "axis " << axis.name;
      std::snprintf(number, sizeof number, " %.17g", axis.start);
      header << number;
      std::snprintf(number, sizeof number, " %.17g", axis.step);
      header << number << " " << axis.count << "\n";
    }
    for (const auto &quantity : block.quantities)
      header << "quantity " << quantity << "\n";
  }
  std::snprintf(number, sizeof number, "%016llx", static_cast<unsigned long long>(checksum(data.data(), data.size())));
  header << "bytes " << data.size() << "\n";
  header << "checksum " << number << "\n";
  header << "end\n";

  // write to a temporary name, then rename
  std::string temporary = path + ".partial";
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out)
      throw Failure("cannot write " + temporary);
    std::string text = header.str();
    out.write(text.data(), std::streamsize(text.size()));
    out.write(data.data(), std::streamsize(data.size()));
    if (!out)
      throw Failure("cannot write " + temporary);
  }
  if (std::rename(temporary.c_str(), path.c_str()) != 0)
    throw Failure("cannot rename " + temporary + " to " + path);
}

TableFile readTableFile(const std::string &path)
{
  if (!hostIsLittleEndian())
    throw Failure("table files are little-endian and this host is not");

  // read the whole file
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw Failure("cannot open table file " + path);
  std::string content((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

  // split off the header
  std::size_t headerEnd = content.find("\nend\n");
  if (content.compare(0, std::strlen(magicLine), magicLine) != 0 || headerEnd == std::string::npos)
    throw Failure(path + " is not an otpole device table");
  std::istringstream header(content.substr(0, headerEnd + 1));
  std::size_t dataStart = headerEnd + 5;

  // parse the header lines
  TableFile file;
  std::string line;
  std::getline(header, line);
  std::size_t bytes = 0;
  std::string statedChecksum;
  bool sawBytes = false;
  while (std::getline(header, line)) {
    std::istringstream words(line);
    std::string keyword;
    words >> keyword;
    if (keyword == "field") {
      std::string key;
      words >> key;
      std::string value;
      std::getline(words, value);
      if (!value.empty() && value[0] == ' ')
        value.erase(0, 1);
      if (key.empty())
        throw Failure(path + ": garbled header line '" + line + "'");
      file.fields.emplace_back(key, value);
    } else if (keyword == "block") {
      std::string name, axisText, quantityText;
      words >> name >> axisText >> quantityText;
      TableBlock block;
      block.name = name;
      int axisCount = parseCount(axisText, path);
      int quantityCount = parseCount(quantityText, path);
      for (int a = 0; a < axisCount; ++a) {
        std::string axisLine, tag, start, step, count;
        if (!std::getline(header, axisLine))
          throw Failure(path + ": header ends inside block " + name);
        std::istringstream axisWords(axisLine);
        UniformAxis axis;
        axisWords >> tag >> axis.name >> start >> step >> count;
        if (tag != "axis")
          throw Failure(path + ": garbled axis line '" + axisLine + "'");
        axis.start = parseNumber(start, path);
        axis.step = parseNumber(step, path);
        axis.count = parseCount(count, path);
        block.axes.push_back(axis);
      }
      for (int q = 0; q < quantityCount; ++q) {
        std::string quantityLine, tag, quantity;
        if (!std::getline(header, quantityLine))
          throw Failure(path + ": header ends inside block " + name);
        std::istringstream quantityWords(quantityLine);
        quantityWords >> tag >> quantity;
        if (tag != "quantity" || quantity.empty())
          throw Failure(path + ": garbled quantity line '" + quantityLine + "'");
        block.quantities.push_back(quantity);
      }
      file.blocks.push_back(block);
    } else if (keyword == "bytes") {
      std::string text;
      words >> text;
      bytes = std::size_t(parseNumber(text, path));
      sawBytes = true;
    } else if (keyword == "checksum") {
      words >> statedChecksum;
    } else {
      throw Failure(path + ": garbled header line '" + line + "'");
    }
  }

  // check the size of the binary part
  std::size_t expected = 0;
  for (const auto &block : file.blocks)
    expected += block.expectedSize() * sizeof(double);
  if (!sawBytes || bytes != expected)
    throw Failure(path + ": header sizes do not agree");
  if (content.size() - dataStart < expected)
    throw Failure(path + " is truncated");
  if (content.size() - dataStart > expected)
    throw Failure(path + " has bytes after its tables");

  // check the checksum
  char number[32];
  std::snprintf(number, sizeof number, "%016llx",
                static_cast<unsigned long long>(checksum(content.data() + dataStart, expected)));
  if (statedChecksum != number)
    throw Failure(path + " fails its checksum");

  // copy the values
  std::size_t offset = dataStart;
  for (auto &block : file.blocks) {
    block.values.resize(block.expectedSize());
    std::memcpy(block.values.data(), content.data() + offset, block.values.size() * sizeof(double));
    offset += block.values.size() * sizeof(double);
  }
  return file;
}

}  // namespace otpole
