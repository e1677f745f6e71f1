// Cell description tests

#include "arcs/CellDescription.hh"
#include "common/Failure.hh"

#include "TestFiles.hh"

#include <gtest/gtest.h>

using namespace otpole;
using namespace otpole::testing;

namespace {

std::vector<std::string> railNames(const CellDescription &cell)
{
  std::vector<std::string> names;
  for (const Rail &rail : cell.rails)
    names.push_back(rail.name);
  return names;
}

std::vector<std::string> stageNames(const std::vector<Stage> &stages)
{
  std::vector<std::string> names;
  for (const Stage &stage : stages)
    names.push_back(stage.cdlName);
  return names;
}

// Load a copy of a release cell with one piece of text replaced, which must fail naming the key
void expectRejected(const std::string &cell, const std::string &from, const std::string &to, const std::string &key)
{
  std::string path = mutated(cellPath(cell), from, to, cell + "_mutated.toml");
  std::string message = failureOf([&] { loadCell(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
  EXPECT_NE(message.find("key " + key), std::string::npos) << message;
}

}  // namespace

TEST(CellDescription, AllReleaseCellsLoad)
{
  for (const std::string &name : releaseCells()) {
    std::cout << "  loading " << name << "\n";
    CellDescription cell = loadCell(cellPath(name));
    EXPECT_EQ(cell.name, name);
    EXPECT_EQ(cell.fullName(), "sky130_fd_sc_hd__" + name);
    EXPECT_EQ(cell.outputPin().name, "X");
    EXPECT_EQ(cell.rails.size() + cell.pins.size(), cell.ports.size());
  }
}

TEST(CellDescription, InputIsolationHighClampOne)
{
  CellDescription cell = loadCell(cellPath("lpflow_inputiso1p_1"));
  EXPECT_EQ(cell.kind, CellKind::Isolation);
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"}));
  EXPECT_EQ(railNames(cell), (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
  ASSERT_TRUE(cell.isolation.has_value());
  EXPECT_EQ(cell.isolation->enablePin, "SLEEP");
  EXPECT_EQ(cell.isolation->activeLevel, Level::High);
  EXPECT_EQ(cell.isolation->clamp, Level::High);
  EXPECT_FALSE(cell.levelShifter.has_value());
  EXPECT_EQ(cell.pin("SLEEP").role, PinRole::Enable);
  EXPECT_EQ(cell.pin("A").role, PinRole::Data);
  EXPECT_EQ(cell.outputPin().function, "A | SLEEP");
  EXPECT_EQ(cell.rail("VPWR").relatedBias, "VPB");
  EXPECT_EQ(cell.rail("VNB").type, PgType::Pwell);

  // check the stage names on both paths
  std::vector<Stage> path = cell.stagesOnPath("SLEEP", Edge::Fall);
  EXPECT_EQ(stageNames(path), (std::vector<std::string>{"net36", "X"}));
  EXPECT_EQ(path[0].extractedName, "a_68_297#");
}

TEST(CellDescription, InputIsolationLowClampZero)
{
  CellDescription cell = loadCell(cellPath("lpflow_inputiso0n_1"));
  ASSERT_TRUE(cell.isolation.has_value());
  EXPECT_EQ(cell.isolation->enablePin, "SLEEP_B");
  EXPECT_EQ(cell.isolation->activeLevel, Level::Low);
  EXPECT_EQ(cell.isolation->clamp, Level::Low);
  EXPECT_EQ(cell.inputPins(), (std::vector<std::string>{"A", "SLEEP_B"}));
}

TEST(CellDescription, KeeperCellCarriesBackupPower)
{
  CellDescription cell = loadCell(cellPath("lpflow_isobufsrckapwr_16"));
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}));
  EXPECT_EQ(cell.rail("KAPWR").type, PgType::BackupPower);
  EXPECT_EQ(cell.pin("SLEEP").relatedPower, "KAPWR");
  EXPECT_EQ(cell.pin("A").relatedPower, "VPWR");
  EXPECT_EQ(cell.outputPin().relatedPower, "KAPWR");
  EXPECT_TRUE(cell.pin("SLEEP").alwaysOn);
  EXPECT_TRUE(cell.outputPin().alwaysOn);
  EXPECT_FALSE(cell.pin("A").alwaysOn);
  EXPECT_EQ(stageNames(cell.stagesOnPath("A", Edge::Rise)), (std::vector<std::string>{"net58", "net66", "Ab", "X"}));
  EXPECT_EQ(stageNames(cell.stagesOnPath("SLEEP", Edge::Rise)), (std::vector<std::string>{"net66", "Ab", "X"}));
  EXPECT_EQ(cell.stagesOnPath("SLEEP", Edge::Rise)[1].rail, "KAPWR");
}

TEST(CellDescription, LevelShiftersHaveNoPwellPort)
{
  for (std::string name : {"lpflow_lsbuf_lh_isowell_tap_1", "lpflow_lsbuf_lh_hl_isowell_tap_2"}) {
    std::cout << "  checking " << name << "\n";
    CellDescription cell = loadCell(cellPath(name));
    EXPECT_EQ(cell.kind, CellKind::LevelShifter);
    ASSERT_TRUE(cell.levelShifter.has_value());
    EXPECT_EQ(cell.levelShifter->dataPin, "A");
    EXPECT_THROW(cell.rail("VNB"), Failure);
    EXPECT_EQ(cell.outputPin().relatedPower, "VPWR");
  }
  CellDescription low = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));
  EXPECT_EQ(low.levelShifter->type, "LH");
  EXPECT_EQ(low.pin("A").relatedPower, "LOWLVPWR");
  EXPECT_EQ(low.ports, (std::vector<std::string>{"A", "LOWLVPWR", "VGND", "VPB", "VPWR", "X"}));
  CellDescription both = loadCell(cellPath("lpflow_lsbuf_lh_hl_isowell_tap_2"));
  EXPECT_EQ(both.levelShifter->type, "HL_LH");
  EXPECT_EQ(both.pin("A").relatedPower, "VPWRIN");
}

TEST(CellDescription, ShifterPathDependsOnTheEdge)
{
  CellDescription cell = loadCell(cellPath("lpflow_lsbuf_lh_isowell_tap_1"));
  EXPECT_EQ(stageNames(cell.stagesOnPath("A", Edge::Rise)),
            (std::vector<std::string>{"a_714_58#", "a_620_911#", "a_1028_32#", "X"}));
  EXPECT_EQ(stageNames(cell.stagesOnPath("A", Edge::Fall)),
            (std::vector<std::string>{"a_505_297#", "a_620_911#", "a_1028_32#", "X"}));
  EXPECT_EQ(cell.stagesOnPath("A", Edge::Fall)[0].rail, "LOWLVPWR");
  EXPECT_THROW(cell.stagesOnPath("X", Edge::Rise), Failure);
  EXPECT_THROW(cell.stagesOnPath("B", Edge::Rise), Failure);
}

TEST(CellDescription, MissingKeyFails)
{
  std::string message = failureOf([] { loadCell(casePath("cell_missing_key.toml")); });
  EXPECT_NE(message.find("cell_missing_key.toml"), std::string::npos);
  EXPECT_NE(message.find("key isolation.active_level: missing"), std::string::npos);
  expectRejected("lpflow_inputiso1p_1", "function = \"A | SLEEP\"\n", "", "pins[2].function");
  expectRejected("lpflow_inputiso1p_1", "related_ground = \"VGND\"\n", "", "pins[0].related_ground");
  expectRejected("lpflow_inputiso1p_1", "extracted = \"a_68_297#\"\n", "", "stages[0].extracted");
  expectRejected("lpflow_lsbuf_lh_isowell_tap_1", "data_pin = \"A\"\n", "", "level_shifter.data_pin");
}

TEST(CellDescription, UnknownKeyFails)
{
  std::string message = failureOf([] { loadCell(casePath("cell_unknown_key.toml")); });
  EXPECT_NE(message.find("cell_unknown_key.toml"), std::string::npos);
  EXPECT_NE(message.find("key isolation.clamp_strength: unknown key"), std::string::npos);
  expectRejected("lpflow_inputiso1p_1", "library =", "vendor = \"x\"\nlibrary =", "vendor");
  expectRejected("lpflow_inputiso1p_1", "role = \"data\"\n", "role = \"data\"\nfunction = \"A\"\n", "pins[0].function");
  expectRejected("lpflow_inputiso1p_1", "power_down_function = \"!VPWR + VGND\"\n",
                 "power_down_function = \"!VPWR + VGND\"\nrole = \"data\"\n", "pins[2].role");
  expectRejected("lpflow_lsbuf_lh_isowell_tap_1", "[level_shifter]", "[isolation]\nenable = \"A\"\n\n[level_shifter]",
                 "isolation");
}

TEST(CellDescription, ClampJustPastEachLimitFails)
{
  expectRejected("lpflow_inputiso1p_1", "clamp = 1", "clamp = 2", "isolation.clamp");
  expectRejected("lpflow_inputiso1p_1", "clamp = 1", "clamp = -1", "isolation.clamp");
  expectRejected("lpflow_inputiso1p_1", "clamp = 1", "clamp = \"1\"", "isolation.clamp");
  expectRejected("lpflow_inputiso1p_1", "clamp = 1", "clamp = 1.0", "isolation.clamp");
}

TEST(CellDescription, GarbledValuesFail)
{
  expectRejected("lpflow_inputiso1p_1", "active_level = \"high\"", "active_level = \"hgih\"", "isolation.active_level");
  expectRejected("lpflow_inputiso1p_1", "kind = \"isolation\"", "kind = \"isolator\"", "kind");
  expectRejected("lpflow_inputiso1p_1", "function = \"A | SLEEP\"", "function = \"A | \"", "pins[2].function");
  expectRejected("lpflow_inputiso1p_1", "function = \"A | SLEEP\"", "function = \"A | VPWR\"", "pins[2].function");
  expectRejected("lpflow_inputiso1p_1", "power_down_function = \"!VPWR + VGND\"", "power_down_function = \"!VDD\"",
                 "pins[2].power_down_function");
  expectRejected("lpflow_inputiso1p_1", "pg_type = \"pwell\"", "pg_type = \"p_well\"", "rails[1].pg_type");
  expectRejected("lpflow_inputiso1p_1", "related_power = \"VPWR\"", "related_power = \"VGND\"",
                 "pins[0].related_power");
  expectRejected("lpflow_inputiso1p_1", "related_ground = \"VGND\"", "related_ground = \"VPWR\"",
                 "pins[0].related_ground");
  expectRejected("lpflow_inputiso1p_1", "enable = \"SLEEP\"", "enable = \"A\"", "isolation.enable");
  expectRejected("lpflow_inputiso1p_1", "direction = \"input\"", "direction = \"in\"", "pins[0].direction");
  expectRejected("lpflow_inputiso1p_1", "related_bias = \"VNB\"", "related_bias = \"VPWR\"", "rails[0].related_bias");
  expectRejected("lpflow_inputiso1p_1", "input_edges = [\"rise\", \"fall\"]", "input_edges = [\"up\"]",
                 "stages[0].input_edges");
  expectRejected("lpflow_inputiso1p_1", "pins = [\"A\", \"SLEEP\"]", "pins = [\"A\", \"B\"]", "stages[0].pins");
  expectRejected("lpflow_isobufsrckapwr_16", "always_on = true", "always_on = \"yes\"", "pins[1].always_on");
  expectRejected("lpflow_lsbuf_lh_isowell_tap_1", "type = \"LH\"", "type = \"LHL\"", "level_shifter.type");
}

TEST(CellDescription, PortsMustMatchRailsAndPins)
{
  expectRejected("lpflow_inputiso1p_1", "\"VPWR\", \"X\"]", "\"VPWR\", \"X\", \"Y\"]", "ports");
  expectRejected("lpflow_inputiso1p_1", "\"VPB\", \"VPWR\"", "\"VPB\", \"VPB\"", "ports");
  expectRejected("lpflow_lsbuf_lh_isowell_tap_1", "name = \"LOWLVPWR\"", "name = \"VNB\"", "rails[0].name");
}

TEST(CellDescription, PathMustReachTheOutput)
{
  // drop the output stage, so the paths end at net36
  std::string path = writeText("no_output_stage.toml", [] {
    std::string text = readText(cellPath("lpflow_inputiso1p_1"));
    return text.substr(0, text.rfind("[[stages]]"));
  }());
  std::string message = failureOf([&] { loadCell(path); });
  EXPECT_NE(message.find("key stages"), std::string::npos);
  EXPECT_NE(message.find("ends at net36"), std::string::npos);

  // take SLEEP off the output stage of lpflow_isobufsrc_8
  expectRejected("lpflow_isobufsrc_8", "pins = [\"A\", \"SLEEP\"]", "pins = [\"A\"]", "stages");
}

TEST(CellDescription, MissingOrGarbledFileFails)
{
  std::string message = failureOf([] { loadCell(casePath("no_such_cell.toml")); });
  EXPECT_NE(message.find("no_such_cell.toml"), std::string::npos);
  std::string garbled = writeText("garbled_cell.toml", "name = \"lpflow_inputiso1p_1\"\nports = [\"A\",\n");
  message = failureOf([&] { loadCell(garbled); });
  EXPECT_NE(message.find("garbled_cell.toml: line"), std::string::npos);
}

TEST(CellDescription, LevelShifterDataOnOutputRailFails)
{
  std::cout << "  loading level_shifter_data_on_output_rail.toml\n";
  std::string message = failureOf([] { loadCell(casePath("level_shifter_data_on_output_rail.toml")); });
  EXPECT_NE(message.find("level_shifter_data_on_output_rail.toml"), std::string::npos) << message;
  EXPECT_NE(message.find("key level_shifter.data_pin"), std::string::npos) << message;
  EXPECT_NE(message.find("lpflow_lsbuf_lh_isowell_tap_1"), std::string::npos) << message;
  EXPECT_NE(message.find("data pin A is related to VPWR"), std::string::npos) << message;
  EXPECT_NE(message.find("same rail as output X"), std::string::npos) << message;

  // move the other shifter's data pin onto its output rail
  std::string path = mutated(cellPath("lpflow_lsbuf_lh_hl_isowell_tap_2"), "related_power = \"VPWRIN\"",
                             "related_power = \"VPWR\"", "data_on_output_rail.toml");
  message = failureOf([&] { loadCell(path); });
  EXPECT_NE(message.find("lpflow_lsbuf_lh_hl_isowell_tap_2"), std::string::npos) << message;
  EXPECT_NE(message.find("data pin A is related to VPWR"), std::string::npos) << message;
}

TEST(CellDescription, LevelShifterDataOnBackupPowerFails)
{
  // make the input rail a backup power rail, which readPins still takes for a pin
  std::string path = mutated(cellPath("lpflow_lsbuf_lh_isowell_tap_1"),
                             "name = \"LOWLVPWR\"\npg_type = \"primary_power\"",
                             "name = \"LOWLVPWR\"\npg_type = \"backup_power\"", "data_on_backup_power.toml");
  std::string message = failureOf([&] { loadCell(path); });
  EXPECT_NE(message.find("key level_shifter.data_pin"), std::string::npos) << message;
  EXPECT_NE(message.find("lpflow_lsbuf_lh_isowell_tap_1"), std::string::npos) << message;
  EXPECT_NE(message.find("data pin A is related to LOWLVPWR, which is not a primary_power rail"), std::string::npos)
      << message;
}
