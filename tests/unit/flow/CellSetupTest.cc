// Cell set-up tests

#include "flow/CellSetup.hh"

#include "arcs/CellDescription.hh"
#include "common/Failure.hh"
#include "liberty/KitHeader.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>
#include <vector>

using namespace otpole;

namespace {

// The isolation cell's description with the grids of a case file in place of the kit's.
CellSetup caseSetup(const std::string &caseName)
{
  CellSetup setup;
  setup.cell = loadCell(std::string(OTPOLE_SOURCE_DIR) + "/cells/lpflow_inputiso1p_1.toml");
  setup.header = readKitHeader(std::string(OTPOLE_SOURCE_DIR) + "/tests/cases/flow/" + caseName,
                               {setup.cell.fullName()});
  return setup;
}

void expectAxis(const std::vector<double> &axis, const std::vector<double> &expected, double scale)
{
  ASSERT_EQ(axis.size(), expected.size());
  for (std::size_t i = 0; i < axis.size(); ++i)
    EXPECT_NEAR(axis[i], expected[i] * scale, 1e-9 * expected[i] * scale) << "entry " << i;
}

}  // namespace

TEST(CellSetup, GridFollowsTheOutputEdge)
{
  std::printf("reading a case whose cell_rise and cell_fall grids differ\n");
  CellSetup setup = caseSetup("rise_fall_grids.lib");
  ASSERT_EQ(setup.cell.fullName(), "sky130_fd_sc_hd__lpflow_inputiso1p_1");

  // take cell_rise for a rising output
  std::printf("checking the grid of a rising output\n");
  const KitTable &rise = setup.grid("A", Edge::Rise);
  EXPECT_EQ(rise.kind, "cell_rise");
  expectAxis(rise.slews, {0.01, 0.1, 1.0}, 1e-9);
  expectAxis(rise.loads, {0.001, 0.01, 0.1}, 1e-12);

  // take cell_fall for a falling output
  std::printf("checking the grid of a falling output\n");
  const KitTable &fall = setup.grid("A", Edge::Fall);
  EXPECT_EQ(fall.kind, "cell_fall");
  expectAxis(fall.slews, {0.02, 0.05, 0.3, 0.8}, 1e-9);
  expectAxis(fall.loads, {0.0005, 0.004, 0.03, 0.15}, 1e-12);
}

TEST(CellSetup, MissingGridFails)
{
  // refuse an arc that the case gives no tables
  std::printf("asking for the grid of an arc without tables\n");
  CellSetup setup = caseSetup("rise_fall_grids.lib");
  EXPECT_THROW(setup.grid("SLEEP", Edge::Rise), Failure);
  EXPECT_THROW(setup.grid("SLEEP", Edge::Fall), Failure);
}
