// Liberty writer tests

#include "SampleLibrary.hh"
#include "TestFiles.hh"

#include "common/Failure.hh"
#include "liberty/KitHeader.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyWriter.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace otpole;
using namespace otpole::testing;

namespace {

std::string written(const LibraryModel &library)
{
  std::ostringstream text;
  writeLiberty(library, text);
  return text.str();
}

const LibertyGroup &child(const LibertyGroup &group, const std::string &type, const std::string &name)
{
  for (const LibertyGroup &candidate : group.groups)
    if (candidate.type == type && candidate.name() == name)
      return candidate;
  throw Failure("test: no " + type + " (" + name + ") in " + group.type);
}

// Expect the check to fail for the stated reason and the stream to stay empty.
void expectRefused(const LibraryModel &library, const std::string &what, const std::string &mentions)
{
  std::printf("refusing %s\n", what.c_str());
  std::ostringstream text;
  expectFailure([&] { writeLiberty(library, text); }, mentions);
  EXPECT_TRUE(text.str().empty()) << what;
}

}  // namespace

TEST(LibertyWriter, TwoWritesAreByteIdentical)
{
  std::printf("writing the sample library twice\n");
  LibraryModel library = sampleLibrary();
  std::string first = written(library);
  std::string second = written(sampleLibrary());
  EXPECT_FALSE(first.empty());
  EXPECT_EQ(first, second);

  // write through the file path as well
  std::string path = scratchFile("identical.lib");
  writeLibertyFile(library, path);
  EXPECT_EQ(readText(path), first);
}

TEST(LibertyWriter, ParsesBackInLibraryUnits)
{
  std::printf("parsing the written library back\n");
  LibertyGroup library = parseLibertyText(written(sampleLibrary()));
  EXPECT_EQ(library.name(), "otpole_sample_tt_025C_1v80");
  EXPECT_EQ(library.value("delay_model"), "table_lookup");
  EXPECT_EQ(library.value("slew_derate_from_library"), "1");
  EXPECT_EQ(library.value("slew_upper_threshold_pct_fall"), "80");
  EXPECT_EQ(library.value("nom_voltage"), "1.8");
  EXPECT_EQ(library.value("default_operating_conditions"), "tt_025C_1v80");

  // check technology and defaults in ns and pF
  ASSERT_NE(library.find("technology"), nullptr);
  EXPECT_TRUE(library.find("technology")->complex);
  EXPECT_EQ(library.find("technology")->values, (std::vector<std::string>{"cmos"}));
  EXPECT_EQ(library.value("default_max_transition"), "1.25");
  EXPECT_EQ(library.value("default_fanout_load"), "1.5");
  EXPECT_EQ(library.value("default_inout_pin_cap"), "0.00075");
  EXPECT_EQ(library.value("default_input_pin_cap"), "0.002");
  EXPECT_EQ(library.value("default_output_pin_cap"), "0.0005");

  // check every rail of the corner in voltage_map
  int maps = 0;
  for (const LibertyAttribute &attribute : library.attributes) {
    if (attribute.name != "voltage_map")
      continue;
    ++maps;
    if (attribute.values.front() == "LOWLVPWR") {
      EXPECT_EQ(attribute.values.back(), "1.2");
    }
  }
  EXPECT_EQ(maps, 6);

  // check cell, pin and pg_pin attributes
  const LibertyGroup &iso = child(library, "cell", "otpole_sample_iso_1");
  EXPECT_EQ(iso.value("area"), "7.5");
  EXPECT_EQ(iso.value("cell_footprint"), "otpole_sample_iso");
  EXPECT_EQ(iso.value("is_isolation_cell"), "true");
  EXPECT_EQ(iso.value("cell_leakage_power"), "0.005");
  EXPECT_EQ(child(iso, "pg_pin", "KAPWR").value("pg_type"), "backup_power");
  EXPECT_EQ(child(iso, "pg_pin", "VPWR").value("related_bias_pin"), "VPB");
  EXPECT_EQ(child(iso, "pg_pin", "VNB").value("pg_type"), "pwell");
  const LibertyGroup &enable = child(iso, "pin", "SLEEP");
  EXPECT_EQ(enable.value("isolation_cell_enable_pin"), "true");
  EXPECT_EQ(enable.value("always_on"), "true");
  EXPECT_EQ(enable.value("related_power_pin"), "KAPWR");
  EXPECT_EQ(enable.value("capacitance"), "0.005");
  EXPECT_EQ(enable.value("rise_capacitance"), "0.0052");
  EXPECT_EQ(enable.value("fall_capacitance"), "0.0048");
  EXPECT_EQ(iso.children("leakage_power").size(), 4u);
  EXPECT_EQ(iso.children("leakage_power").front()->value("value"), "0.003");
  EXPECT_EQ(iso.children("leakage_power").front()->find("related_pg_pin"), nullptr);

  // check one table in ns and pF, and one in pJ
  const LibertyGroup &output = child(iso, "pin", "X");
  EXPECT_EQ(output.value("power_down_function"), "(!KAPWR+VGND)");
  const LibertyGroup *timing = output.children("timing").at(1);
  EXPECT_EQ(timing->value("related_pin"), "SLEEP");
  EXPECT_EQ(timing->value("timing_sense"), "negative_unate");
  EXPECT_EQ(timing->value("timing_type"), "combinational");
  const LibertyGroup *rise = timing->children("cell_rise").at(0);
  EXPECT_EQ(rise->find("index_1")->values.front(), "0.01, 0.2, 1.5");
  EXPECT_EQ(rise->find("index_2")->values.front(), "0.0005, 0.01, 0.16");
  double first = 8e-12 + 40e-12 + 0.25 * 0.01e-9 + 2.5e3 * 0.0005e-12;
  std::vector<double> delays = parseLibertyNumberList(rise->find("values")->values.front(), "cell_rise");
  EXPECT_NEAR(delays.front(), first / 1e-9, 1e-9);
  const LibertyGroup *power = output.children("internal_power").at(0);
  EXPECT_EQ(power->value("related_pg_pin"), "KAPWR");
  std::vector<double> energies =
      parseLibertyNumberList(power->children("rise_power").at(0)->find("values")->values.front(), "rise_power");
  EXPECT_NEAR(energies.front(), (6e-15 + 2e-6 * 0.01e-9 + 0.02 * 0.0005e-12) / 1e-12, 1e-12);

  // check the shifter's attributes
  const LibertyGroup &shifter = child(library, "cell", "otpole_sample_ls_1");
  EXPECT_EQ(shifter.value("level_shifter_type"), "LH");
  EXPECT_EQ(shifter.find("cell_footprint"), nullptr);
  EXPECT_EQ(shifter.find("input_voltage_range")->values, (std::vector<std::string>{"1.2", "1.95"}));
  EXPECT_EQ(child(shifter, "pin", "A").value("input_signal_level"), "LOWLVPWR");
  EXPECT_EQ(child(shifter, "pin", "A").value("level_shifter_data_pin"), "true");
  EXPECT_EQ(child(shifter, "pin", "X").children("internal_power").size(), 2u);
}

TEST(LibertyWriter, ReadsBackThroughKitHeader)
{
  std::printf("reading the written library back as a kit header\n");
  LibraryModel library = sampleLibrary();
  std::string path = scratchFile("readback.lib");
  writeLibertyFile(library, path);
  KitHeader header = readKitHeader(path, {"otpole_sample_iso_1", "otpole_sample_ls_1"});

  // compare header, units and input edge, whose times were written to ten digits
  EXPECT_DOUBLE_EQ(header.thresholds.slewLower(Edge::Fall), 0.2);
  EXPECT_DOUBLE_EQ(header.slewDerate, 1.0);
  EXPECT_DOUBLE_EQ(header.units.energyScale(), 1e-12);
  EXPECT_EQ(header.technology, "cmos");
  const LibraryDefaults &defaults = library.header.defaults;
  EXPECT_NEAR(header.defaults.maxTransition, defaults.maxTransition, 1e-9 * defaults.maxTransition);
  EXPECT_DOUBLE_EQ(header.defaults.fanoutLoad, defaults.fanoutLoad);
  EXPECT_NEAR(header.defaults.inoutPinCapacitance, defaults.inoutPinCapacitance, 1e-9 * defaults.inoutPinCapacitance);
  EXPECT_NEAR(header.defaults.inputPinCapacitance, defaults.inputPinCapacitance, 1e-9 * defaults.inputPinCapacitance);
  EXPECT_NEAR(header.defaults.outputPinCapacitance, defaults.outputPinCapacitance,
              1e-9 * defaults.outputPinCapacitance);
  EXPECT_EQ(header.cell("otpole_sample_iso_1").footprint, "otpole_sample_iso");
  EXPECT_EQ(header.cell("otpole_sample_ls_1").footprint, "");
  ASSERT_TRUE(header.hasDriverWaveform);
  EXPECT_EQ(header.driverWaveform.name, "ramp");
  auto edge = header.inputEdge(0.5e-9);
  auto expected = library.header.inputEdge(0.5e-9);
  ASSERT_EQ(edge.size(), expected.size());
  for (std::size_t i = 0; i < edge.size(); ++i)
    EXPECT_NEAR(edge[i].first, expected[i].first, 1e-9 * expected[i].first);

  // compare a grid of each kind
  const LookupTable &model = library.cells[0].pins[2].timing[1].fallTransition;
  const KitTable &table = header.cell("otpole_sample_iso_1").table("X", "fall_transition", "SLEEP");
  ASSERT_EQ(table.slews.size(), model.index1.size());
  for (std::size_t i = 0; i < table.slews.size(); ++i) {
    EXPECT_NEAR(table.slews[i], model.index1[i], 1e-9 * model.index1[i]);
    EXPECT_NEAR(table.loads[i], model.index2[i], 1e-9 * model.index2[i]);
  }
  EXPECT_EQ(header.cell("otpole_sample_ls_1").table("X", "rise_power", "A", "LOWLVPWR").loads.size(), 3u);
  EXPECT_EQ(header.cell("otpole_sample_ls_1").table("A", "fall_power", "", "LOWLVPWR").slews.size(), 3u);
}

TEST(LibertyWriter, DefaultsSitBesideTheUnits)
{
  // put technology first, and the defaults after the last unit and before the thresholds
  std::printf("checking where technology and the defaults are written\n");
  std::string text = written(sampleLibrary());
  std::size_t technology = text.find("  technology (cmos);\n");
  std::size_t delayModel = text.find("  delay_model : table_lookup;\n");
  std::size_t loadUnit = text.find("  capacitive_load_unit (");
  std::size_t firstDefault = text.find("  default_max_transition : ");
  std::size_t lastDefault = text.find("  default_output_pin_cap : ");
  std::size_t thresholds = text.find("  input_threshold_pct_rise : ");
  std::size_t footprint = text.find("    cell_footprint : \"otpole_sample_iso\";\n");
  for (std::size_t at : {technology, delayModel, loadUnit, firstDefault, lastDefault, thresholds, footprint})
    ASSERT_NE(at, std::string::npos);
  EXPECT_LT(technology, delayModel);
  EXPECT_LT(loadUnit, firstDefault);
  EXPECT_LT(lastDefault, thresholds);
  EXPECT_LT(text.find("cell (\"otpole_sample_iso_1\")"), footprint);
  EXPECT_LT(footprint, text.find("pg_pin (\"KAPWR\")"));

  // write default pin capacitances of zero, as the kit has them
  LibraryModel zero = sampleLibrary();
  zero.header.defaults.inputPinCapacitance = 0.0;
  EXPECT_NE(written(zero).find("  default_input_pin_cap : 0;\n"), std::string::npos);
}

TEST(LibertyWriter, GridsMayDifferBetweenTables)
{
  std::printf("writing one table on a refined grid\n");
  // add a refined slew to one table only
  LibraryModel library = sampleLibrary();
  LookupTable &refined = library.cells[0].pins[2].timing[0].cellRise;
  refined.index1.insert(refined.index1.begin() + 1, 0.1e-9);
  refined.values.insert(refined.values.begin() + 1, {1e-10, 2e-10, 3e-10});
  std::string text = written(library);
  EXPECT_NE(text.find("delay_template_4x3"), std::string::npos);
  EXPECT_NE(text.find("delay_template_3x3"), std::string::npos);
  EXPECT_NE(text.find("index_1 (\"0.01, 0.1, 0.2, 1.5\");"), std::string::npos);
}

TEST(LibertyWriter, BrokenModelsAreRefused)
{
  std::printf("writing broken models\n");
  LibraryModel library;

  library = sampleLibrary();
  library.cells[0].pins[2].timing[0].cellRise.values[1][2] = NAN;
  expectRefused(library, "a NaN delay", "cell_rise values is not a finite number");

  library = sampleLibrary();
  library.cells[0].pins[2].timing[0].cellFall.values.pop_back();
  expectRefused(library, "a table with a row missing", "row count differs");

  library = sampleLibrary();
  library.cells[0].pins[2].timing[0].riseTransition.index2 = {0.01e-12, 0.0005e-12, 0.16e-12};
  expectRefused(library, "a load index that does not increase", "index_2 does not increase");

  library = sampleLibrary();
  library.cells[0].pgPins[0].voltageName = "VDDX";
  expectRefused(library, "a pg_pin on a rail with no voltage_map", "names voltage 'VDDX', which has no voltage_map");

  library = sampleLibrary();
  library.cells[0].pins[2].outputPower[0].relatedPgPin = "VDDX";
  expectRefused(library, "power on a rail that is no pg_pin", "names 'VDDX', which is no pg_pin");

  library = sampleLibrary();
  library.cells[0].leakage[0].relatedPgPin = "VDDX";
  expectRefused(library, "leakage on a rail that is no pg_pin", "names 'VDDX', which is no pg_pin");

  library = sampleLibrary();
  library.cells[0].leakage.push_back({library.cells[0].leakage[1].when, "VPWR", 1e-12});
  expectRefused(library, "two leakage groups of one state", "has two leakage_power groups when '!A&!SLEEP'");

  library = sampleLibrary();
  library.cells[0].pins[2].timing[0].relatedPin = "X";
  expectRefused(library, "an arc from a pin that is no input", "related_pin is no input");

  library = sampleLibrary();
  library.cells[0].pins[0].capacitance.reset();
  expectRefused(library, "an input without capacitance", "is an input without capacitance");

  library = sampleLibrary();
  library.cells[0].pins[2].maxCapacitance.reset();
  expectRefused(library, "an output without max_capacitance", "without max_transition and max_capacitance");

  library = sampleLibrary();
  library.cells[0].pins[0].relatedGroundPin = "VPWR";
  expectRefused(library, "a related_ground_pin that is a power pin", "which is no ground pg_pin");

  library = sampleLibrary();
  library.cells[0].pins[0].relatedPowerPin = "VPB";
  expectRefused(library, "a related_power_pin that is a well", "which is no power pg_pin");

  library = sampleLibrary();
  library.cells[1].levelShifterType = "LX";
  expectRefused(library, "an unknown level_shifter_type", "level_shifter_type 'LX'");

  library = sampleLibrary();
  library.cells[1].pins[0].inputSignalLevel = "VDDX";
  expectRefused(library, "an input_signal_level with no voltage_map", "input_signal_level 'VDDX'");

  library = sampleLibrary();
  library.cells[1].inputVoltageRange = std::make_pair(1.95, 1.2);
  expectRefused(library, "a voltage range that runs backwards", "voltage range does not increase");

  library = sampleLibrary();
  library.cells[0].cellLeakagePower.reset();
  expectRefused(library, "a cell without cell_leakage_power", "cell_leakage_power is missing");

  library = sampleLibrary();
  library.cells[0].pins[1].inputPower[0].risePower.values.pop_back();
  expectRefused(library, "an input power table with a value missing", "value count that differs");

  library = sampleLibrary();
  library.cells.push_back(library.cells[0]);
  expectRefused(library, "a cell stated twice", "is stated twice");

  library = sampleLibrary();
  library.rails.push_back({"VPWR", 1.6});
  expectRefused(library, "a rail stated twice", "is empty or stated twice");

  library = sampleLibrary();
  library.header.slewDerate = 0.0;
  expectRefused(library, "a derate of zero", "slew_derate_from_library lies outside");

  library = sampleLibrary();
  library.header.technology.clear();
  expectRefused(library, "a header without technology", "technology '' is not cmos");

  library = sampleLibrary();
  library.header.defaults.maxTransition = 0.0;
  expectRefused(library, "a default_max_transition of zero", "default_max_transition is missing");

  library = sampleLibrary();
  library.header.defaults.inputPinCapacitance = -1e-21;
  expectRefused(library, "a negative default_input_pin_cap", "pin capacitance is negative or not finite");

  library = sampleLibrary();
  library.header.defaults.fanoutLoad = NAN;
  expectRefused(library, "a default_fanout_load that is no number", "pin capacitance is negative or not finite");

  library = sampleLibrary();
  library.header.units.time = {};
  expectRefused(library, "a missing time unit", "a unit of the header is missing");

  library = sampleLibrary();
  library.conditions.name.clear();
  expectRefused(library, "operating conditions without a name", "operating conditions have no name");
}

TEST(LibertyWriter, NumberFormat)
{
  std::printf("checking the number format\n");
  EXPECT_EQ(libertyNumber(0.1234567890123), "0.123456789");
  EXPECT_EQ(libertyNumber(-0.0), "0");
  EXPECT_EQ(libertyNumber(1.5e-5), "1.5e-05");
  EXPECT_EQ(libertyNumber(1.8), "1.8");
  EXPECT_THROW(libertyNumber(NAN), Failure);
  EXPECT_THROW(libertyNumber(INFINITY), Failure);
}

namespace {

// A folder of this test's own for entry files.
std::string entryFolder(const std::string &name)
{
  std::string folder = ::testing::TempDir() + "otpole_entries_" + name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

std::string fromEntries(const LibraryModel &library, const std::vector<LibertyEntry> &entries)
{
  std::ostringstream text;
  writeLibertyEntries(library, entries, text);
  return text.str();
}

}  // namespace

TEST(LibertyEntries, LibraryFromEntriesEqualsTheWholeWrite)
{
  std::printf("writing each cell as an entry, keeping it in a file and writing the library from the files\n");
  LibraryModel library = sampleLibrary();
  LookupTable &refined = library.cells[0].pins[2].timing[0].cellRise;
  refined.index1.insert(refined.index1.begin() + 1, 0.1e-9);
  refined.values.insert(refined.values.begin() + 1, {1e-10, 2e-10, 3e-10});
  std::string folder = entryFolder("whole");
  std::vector<LibertyEntry> entries;
  for (const CellModel &cell : library.cells) {
    std::string path = folder + "/" + cell.name + ".entry";
    writeLibertyEntryFile(libertyEntry(library, cell), path);
    entries.push_back(readLibertyEntryFile(path));
  }
  EXPECT_EQ(fromEntries(library, entries), written(library));

  // keep one cell's templates only where that cell alone is written
  LibraryModel alone = library;
  alone.cells = {library.cells[1]};
  EXPECT_EQ(fromEntries(library, {entries[1]}), written(alone));
  EXPECT_EQ(fromEntries(library, {entries[1]}).find("delay_template_4x3"), std::string::npos);
}

TEST(LibertyEntries, EntryIsCheckedAsTheLibraryIs)
{
  std::printf("making entries of broken cells\n");
  LibraryModel library = sampleLibrary();
  CellModel broken = library.cells[0];
  broken.pins[2].timing[0].cellRise.values[1][2] = NAN;
  EXPECT_THROW(libertyEntry(library, broken), Failure);
  CellModel unknownRail = library.cells[0];
  unknownRail.pgPins[0].voltageName = "VDDIO";
  EXPECT_THROW(libertyEntry(library, unknownRail), Failure);
}

TEST(LibertyEntries, RepeatedCellIsRefused)
{
  LibraryModel library = sampleLibrary();
  LibertyEntry entry = libertyEntry(library, library.cells[0]);
  std::ostringstream text;
  EXPECT_THROW(writeLibertyEntries(library, {entry, entry}, text), Failure);
  EXPECT_TRUE(text.str().empty());
}

TEST(LibertyEntries, GarbledEntryFilesFail)
{
  std::printf("reading garbled entry files\n");
  LibraryModel library = sampleLibrary();
  std::string folder = entryFolder("garbled");
  std::string good = folder + "/good.entry";
  writeLibertyEntryFile(libertyEntry(library, library.cells[0]), good);
  std::string text;
  {
    std::ifstream in(good);
    text.assign(std::istreambuf_iterator<char>(in), {});
  }
  std::string group = text.substr(text.find("group\n"));

  // break the title, a shape line, the group and the cell's name
  std::string otherCell = libertyEntry(library, library.cells[1]).text;
  std::vector<std::pair<std::string, std::string>> cases = {
      {"no title", text.substr(text.find('\n') + 1)},
      {"a shape of no size", "otpole library entry otpole_sample_iso_1\ndelay 0 3\n" + group},
      {"a shape with a word too many", "otpole library entry otpole_sample_iso_1\ninput 3 3\n" + group},
      {"an unknown line", "otpole library entry otpole_sample_iso_1\ntemplate 3\n" + group},
      {"no group", "otpole library entry otpole_sample_iso_1\ndelay 3 3\n"},
      {"a group cut short", text.substr(0, text.size() - 8)},
      {"another cell's group", "otpole library entry otpole_sample_iso_1\ngroup\n" + otherCell},
      {"two cells", text + otherCell}};
  for (const auto &[what, broken] : cases) {
    std::printf("  %s\n", what.c_str());
    std::string path = folder + "/broken.entry";
    writeText(path, broken);
    EXPECT_THROW(readLibertyEntryFile(path), Failure) << what;
  }
  EXPECT_THROW(readLibertyEntryFile(folder + "/absent.entry"), Failure);
  EXPECT_NO_THROW(readLibertyEntryFile(good));
}
