// ngspice raw file reader tests

#include "common/Failure.hh"
#include "tables/RawFile.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <iterator>

using namespace otpole;

namespace {

const std::string fixture = std::string(OTPOLE_TABLE_CASES) + "/divider.rawdata";

std::string copyWith(const std::string &name, const std::function<void(std::string &)> &change)
{
  std::ifstream in(fixture, std::ios::binary);
  std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  change(bytes);
  std::string path = testing::TempDir() + name;
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << bytes;
  return path;
}

}  // namespace

TEST(RawFile, ReadsBothPlotsOfTheDivider)
{
  std::printf("reading %s\n", fixture.c_str());
  auto plots = readRawFile(fixture);
  ASSERT_EQ(plots.size(), 2u);

  // check the sweep: v(out) is three quarters of v(in)
  const RawPlot &sweep = plots[0];
  EXPECT_EQ(sweep.plotName, "DC transfer characteristic");
  ASSERT_EQ(sweep.points, 5);
  auto in = sweep.vector("v(in)");
  auto out = sweep.vector("V(OUT)");
  auto current = sweep.vector("i(v1)");
  for (int p = 0; p < 5; ++p) {
    EXPECT_NEAR(in[p], 0.5 * p, 1e-12);
    EXPECT_NEAR(out[p], 0.75 * in[p], 1e-9);
    EXPECT_NEAR(current[p], -in[p] / 4000.0, 1e-12);
  }

  // check the operating point
  const RawPlot &op = plots[1];
  ASSERT_EQ(op.points, 1);
  EXPECT_NEAR(op.at(0, op.column("v(out)")), 1.125, 1e-9);
  EXPECT_NEAR(op.at(0, op.column("in")), 1.5, 1e-12);
}

TEST(RawFile, MissingVectorFails)
{
  auto plots = readRawFile(fixture);
  EXPECT_THROW(plots[0].column("v(nowhere)"), Failure);
  EXPECT_THROW(readRawFile(testing::TempDir() + "absent.rawdata"), Failure);
}

TEST(RawFile, TruncatedOrGarbledFileFails)
{
  // cut the last value of the second plot
  std::printf("reading a raw file cut short inside its values\n");
  std::string cut = copyWith("cut.rawdata", [](std::string &bytes) { bytes.resize(bytes.size() - 3); });
  EXPECT_THROW(readRawFile(cut), Failure);

  // cut the second plot inside its header
  std::string header = copyWith("header.rawdata", [](std::string &bytes) {
    bytes.resize(bytes.rfind("Variables:"));
  });
  EXPECT_THROW(readRawFile(header), Failure);

  // garble a variable line and the count
  std::printf("reading raw files with garbled headers\n");
  std::string variable = copyWith("variable.rawdata", [](std::string &bytes) {
    bytes.replace(bytes.find("\t1\tv(in)"), 3, "\t7\t");
  });
  EXPECT_THROW(readRawFile(variable), Failure);
  std::string count = copyWith("count.rawdata", [](std::string &bytes) {
    bytes.replace(bytes.find("No. Points: 5"), 13, "No. Points: x");
  });
  EXPECT_THROW(readRawFile(count), Failure);
  std::string complex = copyWith("complex.rawdata", [](std::string &bytes) {
    bytes.replace(bytes.find("Flags: real"), 11, "Flags: complex");
  });
  EXPECT_THROW(readRawFile(complex), Failure);
}
