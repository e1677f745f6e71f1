// Level-shifter latch against ngspice

#include "flow/CellSetup.hh"
#include "flow/Switching.hh"
#include "measure/DeckTemplate.hh"
#include "measure/LevelShifterDecks.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"
#include "tables/DeviceTables.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>

using namespace otpole;

namespace {

const char *const corner = "tt_025C_1v80";

}  // namespace

// Design-review finding 8: at LOWLVPWR 0.8 V and VPWR 2.1 V the latch holds X high in DC with A high,
// but A rising from the opposite state does not reach it. The DC state is ngspice's, since the
// solver's operating point does not converge there (miss:solver-latch-dc).
TEST(Shifter, DcStateIsNoProofOfSwitching)
{
  FlowPaths paths;
  CellSetup setup = loadCellSetup(paths, corner, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1");
  TableSet tables(paths.tableFolder(tableIdentity(setup.corner)), tableIdentity(setup.corner));
  CellSetup moved = withShifterRails(setup, 0.8, 2.1);

  // solve the DC state with A high in ngspice
  std::string folder = std::filesystem::absolute("build/runs/shifter/latch").string();
  std::filesystem::create_directories(folder);
  std::ofstream(folder + "/function.sp")
      << fillTemplate(moved.functionTemplate, levelShifterFunctionValues(moved.deck, "A", true));
  double held = parseSpiceOutput(runSpice(folder, "function.sp").logText).value("out_level");
  std::cout << "  ngspice DC with A at 0.8 V: X at " << held << " V" << std::endl;
  EXPECT_GT(held, 0.9 * 2.1);

  // run A rising from the opposite state in the solver
  const KitTable &grid = moved.grid("A", Edge::Rise);
  double slew = grid.slews[grid.slews.size() / 2];
  EdgeSwitch shown = switchEdge(moved, tables, "A", {}, Edge::Rise, Edge::Rise, slew, rangeLoad);
  std::cout << "  solver: " << shown.seen() << std::endl;
  EXPECT_TRUE(shown.startsOpposite);
  EXPECT_FALSE(shown.crossed);

  // run the same filled deck in ngspice
  PointRequest request = switchRequest(moved, "A", {}, Edge::Rise, Edge::Rise, slew, rangeLoad);
  std::ofstream(folder + "/switch.sp") << pointDeck(moved, request, switchWindow(moved, request));
  std::set<std::string> failed;
  SpiceResults spice = parseSpiceOutput(runSpice(folder, "switch.sp", "ngspice", {"delay", "slew_time"}).logText,
                                       {"delay", "slew_time"}, failed);
  bool spiceSwitches = !failed.count("delay") && spice.value("delay") <= switchingLimit;
  std::cout << "  ngspice: " << (spiceSwitches ? "X rose within 2 ns" : "X did not rise within 2 ns") << std::endl;
  EXPECT_FALSE(spiceSwitches);
}
