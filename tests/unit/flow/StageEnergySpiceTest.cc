// Stage energy against ngspice on the device tables of two corners

#include "common/Failure.hh"
#include "flow/CellSetup.hh"
#include "flow/PointRun.hh"
#include "flow/StageEnergy.hh"
#include "measure/DeckTemplate.hh"
#include "measure/SpiceOutput.hh"
#include "measure/SpiceRunner.hh"
#include "solver/Circuit.hh"
#include "solver/Deck.hh"
#include "tables/DeviceTables.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>

using namespace otpole;

namespace {

// The specification's bound on the short-circuit energy against ngspice.
const double bound = 0.05;

struct EnergyCase
{
  std::string name;
  std::string corner;
  double rail;       // V, or zero for the corner's own rails
  bool emptyWindows; // VDD - |Vtp| not above Vtn in every stage
  bool slowest;      // the slowest slew and smallest load, or else the grid's middle point
};

void PrintTo(const EnergyCase &energyCase, std::ostream *out)
{
  *out << energyCase.name;
}

// Insert the filled measure block before the deck's .end.
std::string withMeasures(const std::string &deck, const std::string &measures)
{
  std::size_t end = deck.rfind(".end");
  if (end == std::string::npos)
    throw Failure("the arc deck has no .end");
  return deck.substr(0, end) + measures + deck.substr(end);
}

class StageEnergySpice : public ::testing::TestWithParam<EnergyCase>
{
};

}  // namespace

TEST_P(StageEnergySpice, ShortCircuitAndSupplyEnergyAgreeWithNgspice)
{
  const EnergyCase &energyCase = GetParam();
  std::cout << "  case " << energyCase.name << "\n";

  // set the cell up at the corner, at the case's rail
  FlowPaths paths;
  CellSetup setup = loadCellSetup(paths, energyCase.corner, "lpflow_inputiso1p_1");
  if (energyCase.rail > 0.0) {
    for (const char *rail : {"VPWR", "VPB"})
      setup.corner.rails[rail] = energyCase.rail;
    setup.deck.vpwr = energyCase.rail;
  }
  TableSet tables(paths.tableFolder(tableIdentity(setup.corner)), tableIdentity(setup.corner));
  std::string templateText = readTemplate(paths.deckFile("stage_energy_measure.sp"));
  std::string folder = std::filesystem::absolute("build/runs/stage_energy/" + energyCase.name);
  std::filesystem::create_directories(folder);

  // run both edges of A to X at the case's point
  const Arc &arc = setup.arcs.front();
  for (const EdgePair &edges : arc.edges) {
    const KitTable &grid = setup.grid(arc.relatedPin, edges.output);
    PointRequest request =
        arcPointRequest(arc, edges, energyCase.slowest ? grid.slews.back() : grid.slews[grid.slews.size() / 2],
                        energyCase.slowest ? grid.loads.front() : grid.loads[grid.loads.size() / 2]);
    request.stageEnergy = true;
    PointResult result = runPoint(setup, tables, request);
    std::string deck = pointDeck(setup, request, result.window);
    Circuit circuit = buildCircuit(parseDeckText(deck, request.name(), "."), tables);

    // compare every stage in ngspice over the solver's three times
    for (std::size_t s = 0; s < result.stages.size(); ++s) {
      const StageResult &stage = result.stages[s];
      ASSERT_TRUE(stage.energy.has_value());
      const StageEnergy &energy = *stage.energy;
      EXPECT_EQ(energy.window.empty, energyCase.emptyWindows)
          << windowText(energy.window, energy.rail, energy.vtn, energy.vtp);
      StagePlace place;
      place.inputNet = s == 0 ? request.inputPin : setup.cell.stagesOnPath(request.inputPin, request.inputEdge)[s - 1].extractedName;
      place.outputNet = setup.cell.stagesOnPath(request.inputPin, request.inputEdge)[s].extractedName;
      place.inputEdge = stage.inputEdge;
      StageCurrentProbes probes = stageCurrentProbes(circuit, place);
      std::map<std::string, std::string> values = {
          {"cell", setup.cell.fullName()},           {"stage", std::to_string(s + 1)},
          {"device_currents", probes.saves},         {"opposing_current", probes.opposing},
          {"pull_up_current", probes.pullUp},        {"t_one", deckNumber(energy.window.start)},
          {"t_three", deckNumber(energy.window.stop)}, {"t_start", deckNumber(result.window.start)},
          {"t_stop", deckNumber(result.window.stop)}};
      std::string name = arc.relatedPin + "_" + edgeName(edges.input) + "_stage" + std::to_string(s + 1) + ".sp";
      std::ofstream(folder + "/" + name) << withMeasures(deck, fillTemplate(templateText, values));
      SpiceResults spice = parseSpiceOutput(runSpice(folder, name).logText);

      // hold both energies to the bound, or an empty window to zero
      double rail = energy.rail;
      double shortCircuit = rail * spice.value("opposing_charge");
      double supply = rail * spice.value("pull_up_charge");
      double supplyError = energy.supplyEnergy / supply - 1.0;
      std::cout << "  " << request.name() << " stage " << s + 1 << " (input " << edgeName(stage.inputEdge) << "): Vtn "
                << energy.vtn << " V, |Vtp| " << energy.vtp << " V, "
                << windowText(energy.window, rail, energy.vtn, energy.vtp) << "\n";
      if (energy.window.empty) {
        std::cout << "    short-circuit " << energy.shortCircuit.total() * 1e15 << " fJ in an empty window\n";
        EXPECT_EQ(energy.shortCircuit.total(), 0.0);
      } else {
        double shortError = energy.shortCircuit.total() / shortCircuit - 1.0;
        std::cout << "    short-circuit " << energy.shortCircuit.total() * 1e15 << " fJ against " << shortCircuit * 1e15
                  << " fJ (" << 100 * shortError << "%)\n";
        EXPECT_LE(std::fabs(shortError), bound);
      }
      std::cout << "    supply " << energy.supplyEnergy * 1e15 << " fJ against " << supply * 1e15 << " fJ ("
                << 100 * supplyError << "%), C VDD^2 " << energy.capacitiveEnergy * 1e15 << " fJ\n";
      EXPECT_LE(std::fabs(supplyError), bound);
    }
  }
}

INSTANTIATE_TEST_SUITE_P(Corners, StageEnergySpice,
                         ::testing::Values(EnergyCase{"ss_100C_1v60", "ss_100C_1v60", 0.0, false, true},
                                           EnergyCase{"tt_025C_1v80_rail_1v20", "tt_025C_1v80", 1.2, true, true},
                                           EnergyCase{"tt_025C_1v80_middle", "tt_025C_1v80", 0.0, false, false}),
                         [](const auto &info) { return info.param.name; });
