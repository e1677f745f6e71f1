// Lookup table tests

#include "common/Failure.hh"
#include "common/LookupTable.hh"

#include <gtest/gtest.h>

#include <cstdio>

using namespace otpole;

namespace {

// Build a 3 by 3 table of f = 1 + 2 x1 + 3 x2 + 5 x1 x2 on uneven indices, so all corners differ.
LookupTable bilinearTable()
{
  LookupTable table;
  table.index1 = {0.01, 0.05, 0.25};
  table.index2 = {0.001, 0.004, 0.02};
  for (double x1 : table.index1) {
    std::vector<double> row;
    for (double x2 : table.index2)
      row.push_back(1 + 2 * x1 + 3 * x2 + 5 * x1 * x2);
    table.values.push_back(row);
  }
  return table;
}

}  // namespace

TEST(LookupTable, OffGridInBothAxesAndLastInterval)
{
  LookupTable table = bilinearTable();

  // interpolate inside the first cell, off the grid in both axes
  std::printf("checking a point inside the first cell\n");
  EXPECT_NEAR(table.interpolate(0.03, 0.002), 1 + 0.06 + 0.006 + 5 * 0.03 * 0.002, 1e-12);

  // interpolate inside the last interval of both axes
  std::printf("checking a point in the last interval of both axes\n");
  EXPECT_NEAR(table.interpolate(0.2, 0.015), 1 + 0.4 + 0.045 + 5 * 0.2 * 0.015, 1e-12);

  // hit the far corner exactly
  EXPECT_NEAR(table.interpolate(0.25, 0.02), 1 + 0.5 + 0.06 + 5 * 0.25 * 0.02, 1e-12);
}

TEST(LookupTable, AxesAreNotSwapped)
{
  LookupTable table;
  table.index1 = {0, 1};
  table.index2 = {0, 10};
  table.values = {{1, 2}, {3, 7}};
  EXPECT_NEAR(table.interpolate(1, 0), 3, 1e-12);
  EXPECT_NEAR(table.interpolate(0, 10), 2, 1e-12);
  EXPECT_NEAR(table.interpolate(0.5, 5), (1 + 2 + 3 + 7) / 4.0, 1e-12);
}

TEST(LookupTable, MalformedOrOutsideFails)
{
  LookupTable table = bilinearTable();
  EXPECT_THROW(table.interpolate(0.3, 0.002), Failure);
  EXPECT_THROW(table.interpolate(0.03, 0.0), Failure);
  table.values.pop_back();
  EXPECT_THROW(table.interpolate(0.03, 0.002), Failure);
  LookupTable unsorted = bilinearTable();
  unsorted.index2 = {0.004, 0.001, 0.02};
  EXPECT_THROW(unsorted.check(), Failure);
}

TEST(LookupLine, OffGridAndInTheLastInterval)
{
  std::printf("reading a line of unequal steps between points, at its ends and in its last interval\n");
  std::vector<double> index{0.01, 0.05, 0.12, 0.3};
  std::vector<double> values{-1.0, -0.8, 0.4, 2.2};
  EXPECT_NEAR(interpolateLine(index, values, 0.03), -0.9, 1e-12);
  EXPECT_NEAR(interpolateLine(index, values, 0.06), -0.8 + 1.2 * (0.01 / 0.07), 1e-12);
  EXPECT_NEAR(interpolateLine(index, values, 0.21), 0.4 + 1.8 * 0.5, 1e-12);
  EXPECT_NEAR(interpolateLine(index, values, 0.01), -1.0, 1e-12);
  EXPECT_NEAR(interpolateLine(index, values, 0.3), 2.2, 1e-12);
}

TEST(LookupLine, MalformedOrOutsideFails)
{
  std::printf("refusing a point outside the line, a short line, unequal sizes and a falling index\n");
  std::vector<double> index{0.01, 0.05, 0.12};
  std::vector<double> values{1.0, 2.0, 3.0};
  EXPECT_THROW(interpolateLine(index, values, 0.009), Failure);
  EXPECT_THROW(interpolateLine(index, values, 0.121), Failure);
  EXPECT_THROW(interpolateLine({0.01}, {1.0}, 0.01), Failure);
  EXPECT_THROW(interpolateLine(index, {1.0, 2.0}, 0.02), Failure);
  EXPECT_THROW(interpolateLine({0.01, 0.05, 0.04}, values, 0.02), Failure);
}
