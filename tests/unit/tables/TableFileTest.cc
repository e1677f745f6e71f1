// Table file tests: round trip, damage and identity

#include "SyntheticTables.hh"

#include "common/Failure.hh"
#include "tables/DeviceTables.hh"
#include "tables/TableFile.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <iterator>
#include <string>
#include <sys/stat.h>

using namespace otpole;

namespace {

const TableIdentity corner{"tt", 25.0};
const Geometry nmosGeometry{"sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1};

std::string folder(const std::string &name)
{
  std::string path = testing::TempDir() + "otpole_tables_" + name;
  mkdir(path.c_str(), 0755);
  return path;
}

std::string readBytes(const std::string &path)
{
  std::ifstream in(path, std::ios::binary);
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

void writeBytes(const std::string &path, const std::string &bytes)
{
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << bytes;
}

std::string writeNmosTable(const std::string &where)
{
  IntrinsicTable table = synthetic::table(nmosGeometry.model, nmosGeometry.width);
  std::string path = intrinsicTablePath(where, nmosGeometry);
  writeTableFile(path, table.toFile(corner));
  return path;
}

}  // namespace

TEST(TableFile, RoundTripKeepsEveryValue)
{
  std::string where = folder("round_trip");
  std::string path = writeNmosTable(where);

  // read it back through the corner's table set
  std::printf("writing and reading %s\n", path.c_str());
  TableSet set(where, corner);
  const IntrinsicTable &loaded = set.intrinsic(nmosGeometry);
  IntrinsicTable original = synthetic::table(nmosGeometry.model, nmosGeometry.width);
  ASSERT_EQ(loaded.grid().values().size(), original.grid().values().size());
  EXPECT_EQ(loaded.grid().values(), original.grid().values());
  EXPECT_EQ(loaded.correction().gateBulkOverlap, original.correction().gateBulkOverlap);
  EXPECT_EQ(loaded.range().low, -0.4);
  EXPECT_EQ(loaded.range().high, 2.5);

  // check that the set hands out the same table twice
  EXPECT_EQ(&set.mosfet(nmosGeometry), &loaded);
}

TEST(TableFile, TruncatedFileFails)
{
  std::string where = folder("truncated");
  std::string path = writeNmosTable(where);
  std::string bytes = readBytes(path);

  // cut one byte, then the whole binary part
  std::printf("reading a table one byte short\n");
  writeBytes(path, bytes.substr(0, bytes.size() - 1));
  EXPECT_THROW(readTableFile(path), Failure);
  writeBytes(path, bytes.substr(0, bytes.find("\nend\n") + 5));
  EXPECT_THROW(readTableFile(path), Failure);
  writeBytes(path, bytes.substr(0, 100));
  EXPECT_THROW(readTableFile(path), Failure);

  // add one byte
  std::printf("reading a table one byte long\n");
  writeBytes(path, bytes + "x");
  EXPECT_THROW(readTableFile(path), Failure);

  // the table set must refuse it too
  writeBytes(path, bytes.substr(0, bytes.size() - 8));
  TableSet set(where, corner);
  EXPECT_THROW(set.mosfet(nmosGeometry), Failure);
}

TEST(TableFile, GarbledFileFails)
{
  std::string where = folder("garbled");
  std::string path = writeNmosTable(where);
  std::string bytes = readBytes(path);

  // flip one bit in the binary part
  std::printf("reading a table with one bit flipped in its values\n");
  std::string damaged = bytes;
  damaged[bytes.size() - 1000] ^= 0x04;
  writeBytes(path, damaged);
  EXPECT_THROW(readTableFile(path), Failure);

  // garble the header
  std::printf("reading tables with garbled headers\n");
  damaged = bytes;
  damaged.replace(damaged.find("axis vgb"), 8, "axis vgb junk");
  writeBytes(path, damaged);
  EXPECT_THROW(readTableFile(path), Failure);
  damaged = bytes;
  damaged.replace(0, 6, "xtpole");
  writeBytes(path, damaged);
  EXPECT_THROW(readTableFile(path), Failure);
  damaged = bytes;
  damaged.replace(damaged.find("quantity drain_current"), 8, "qxantity");
  writeBytes(path, damaged);
  EXPECT_THROW(readTableFile(path), Failure);

  // read a file that is missing
  EXPECT_THROW(readTableFile(where + "/absent.tbl"), Failure);
}

TEST(TableFile, WrongProcessTemperatureOrGeometryFails)
{
  std::string where = folder("identity");
  std::string path = writeNmosTable(where);

  // ask for another process and temperature
  std::printf("asking for the table under another process and temperature\n");
  EXPECT_THROW(TableSet(where, TableIdentity{"ss", 25.0}).mosfet(nmosGeometry), Failure);
  EXPECT_THROW(TableSet(where, TableIdentity{"tt", 100.0}).mosfet(nmosGeometry), Failure);
  EXPECT_THROW(TableSet(where, TableIdentity{"tt", 25.001}).mosfet(nmosGeometry), Failure);
  EXPECT_NO_THROW(TableSet(where, corner).mosfet(nmosGeometry));

  // pass the file off as another geometry of the same model
  std::printf("asking for a geometry whose file holds another geometry\n");
  Geometry wider{nmosGeometry.model, 0.65, 0.15, 1};
  std::rename(path.c_str(), intrinsicTablePath(where, wider).c_str());
  EXPECT_THROW(TableSet(where, corner).mosfet(wider), Failure);

  // ask for a model that has no table
  EXPECT_THROW(TableSet(where, corner).mosfet(Geometry{"nokit_nfet", 0.42, 0.15, 1}), Failure);
  EXPECT_THROW(TableSet(where, corner).junction("nokit_nfet"), Failure);
}

TEST(TableFile, JunctionRoundTripAndWrongModel)
{
  std::string where = folder("junction");
  UniformAxis axis{"vdb", -0.45, 0.05, 61};
  std::vector<double> values(std::size_t(axis.count) * JunctionQuantityCount);
  for (std::size_t i = 0; i < values.size(); ++i)
    values[i] = 1e-15 * double(i % 17);
  JunctionTable table(nmosGeometry.model, HermiteCurve(axis, JunctionQuantityCount, values), VoltageRange{-0.4, 2.5});
  std::string path = junctionTablePath(where, nmosGeometry.model);
  writeTableFile(path, table.toFile(corner));

  // read it back, then under the name of the other polarity
  std::printf("writing and reading %s\n", path.c_str());
  TableSet set(where, corner);
  const auto &loaded = dynamic_cast<const JunctionTable &>(set.junction(nmosGeometry.model));
  EXPECT_EQ(loaded.curve().values(), values);
  std::rename(path.c_str(), junctionTablePath(where, "sky130_fd_pr__pfet_01v8_hvt").c_str());
  EXPECT_THROW(TableSet(where, corner).junction("sky130_fd_pr__pfet_01v8_hvt"), Failure);
}

TEST(TableFile, FolderNamesFollowTheKitsCorners)
{
  // name the tables of each process and temperature
  EXPECT_EQ(TableIdentity({"tt", 25.0}).name(), "tt_025C");
  EXPECT_EQ(TableIdentity({"ss", 100.0}).name(), "ss_100C");
  EXPECT_EQ(TableIdentity({"ff", -40.0}).name(), "ff_n40C");
  EXPECT_EQ(TableIdentity({"tt", 0.0}).name(), "tt_000C");
  EXPECT_EQ(TableIdentity({"tt", 27.5}).name(), "tt_27p5C");
  EXPECT_NE(TableIdentity({"tt", 25.0}).name(), TableIdentity({"tt", -25.0}).name());
}
