// Made-up library for the writer tests

#pragma once

#include "liberty/LibertyModel.hh"

#include <functional>

namespace otpole::testing {

// A table over slew and load filled from a made-up formula in SI units.
inline LookupTable sampleTable(const std::function<double(double, double)> &figure)
{
  LookupTable table;
  table.index1 = {0.01e-9, 0.2e-9, 1.5e-9};
  table.index2 = {0.0005e-12, 0.01e-12, 0.16e-12};
  for (double slew : table.index1) {
    std::vector<double> row;
    for (double load : table.index2)
      row.push_back(figure(slew, load));
    table.values.push_back(row);
  }
  return table;
}

inline SlewTable sampleSlewTable(double energy)
{
  SlewTable table;
  table.slews = {0.01e-9, 0.2e-9, 1.5e-9};
  for (double slew : table.slews)
    table.values.push_back(energy * (1.0 + slew / 1e-9 * 0.05));
  return table;
}

inline TimingArcModel sampleArc(const std::string &related, LibertySense sense, double offset)
{
  TimingArcModel arc;
  arc.relatedPin = related;
  arc.sense = sense;
  arc.cellRise = sampleTable([=](double s, double c) { return offset + 40e-12 + 0.25 * s + 2.5e3 * c; });
  arc.cellFall = sampleTable([=](double s, double c) { return offset + 55e-12 + 0.3 * s + 1.8e3 * c; });
  arc.riseTransition = sampleTable([](double s, double c) { return 20e-12 + 0.1 * s + 5.0e3 * c; });
  arc.fallTransition = sampleTable([](double s, double c) { return 15e-12 + 0.08 * s + 3.6e3 * c; });
  return arc;
}

inline OutputPowerModel sampleOutputPower(const std::string &related, const std::string &rail, double scale)
{
  OutputPowerModel power;
  power.relatedPin = related;
  power.relatedPgPin = rail;
  power.risePower = sampleTable([=](double s, double c) { return scale * (6e-15 + 2e-6 * s + 0.02 * c); });
  power.fallPower = sampleTable([=](double s, double c) { return scale * (4e-15 + 1.5e-6 * s - 0.01 * c); });
  return power;
}

inline PinModel sampleInput(const std::string &name, const std::string &power, double capacitance)
{
  PinModel pin;
  pin.name = name;
  pin.direction = LibertyDirection::Input;
  pin.relatedPowerPin = power;
  pin.relatedGroundPin = "VGND";
  pin.capacitance = capacitance;
  pin.riseCapacitance = capacitance * 1.04;
  pin.fallCapacitance = capacitance * 0.96;
  pin.maxTransition = 1.5e-9;
  pin.inputPower.push_back({power, sampleSlewTable(1.1e-15), sampleSlewTable(0.9e-15)});
  return pin;
}

inline LibraryHeader sampleHeader()
{
  LibraryHeader header;
  header.technology = "cmos";
  header.defaults = {1.25e-9, 1.5, 0.75e-15, 2.0e-15, 0.5e-15};
  header.thresholds = {50, 50, 50, 50, 20, 20, 80, 80};
  header.slewDerate = 1.0;
  header.units.time = {"1ns", 1e-9};
  header.units.voltage = {"1V", 1.0};
  header.units.current = {"1mA", 1e-3};
  header.units.leakagePower = {"1nW", 1e-9};
  header.units.pullingResistance = {"1kohm", 1e3};
  header.units.capacitiveLoadValue = 1.0;
  header.units.capacitiveLoadText = "pf";
  header.units.capacitiveLoadScale = 1e-12;

  // draw a ramp driver waveform whose full swing is the slew over 0.6
  header.hasDriverWaveform = true;
  header.driverWaveform.name = "ramp";
  header.driverWaveform.slews = {0.01e-9, 0.2e-9, 1.5e-9};
  header.driverWaveform.voltages = {0.0, 0.5, 1.0};
  for (double slew : header.driverWaveform.slews)
    header.driverWaveform.times.push_back({0.0, 0.5 * slew / 0.6, slew / 0.6});
  return header;
}

// An isolation cell with a backup rail (as lpflow_isobufsrckapwr_16) and a low-to-high shifter
// (as lpflow_lsbuf_lh_isowell_tap_1), with made-up figures. Only the isolation cell has a footprint.
inline LibraryModel sampleLibrary()
{
  LibraryModel library;
  library.name = "otpole_sample_tt_025C_1v80";
  library.header = sampleHeader();
  library.conditions = {"tt_025C_1v80", 1.0, 25.0, 1.8};
  library.rails = {{"VPWR", 1.8}, {"KAPWR", 1.8}, {"LOWLVPWR", 1.2}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};

  // build the isolation cell
  CellModel iso;
  iso.name = "otpole_sample_iso_1";
  iso.area = 7.5;
  iso.footprint = "otpole_sample_iso";
  iso.isIsolationCell = true;
  iso.pgPins = {{"KAPWR", "KAPWR", LibertyPgType::BackupPower, ""},
                {"VGND", "VGND", LibertyPgType::PrimaryGround, "VNB"},
                {"VNB", "VNB", LibertyPgType::Pwell, ""},
                {"VPB", "VPB", LibertyPgType::Nwell, ""},
                {"VPWR", "VPWR", LibertyPgType::PrimaryPower, "VPB"}};
  PinModel data = sampleInput("A", "VPWR", 2.0e-15);
  data.isolationCellDataPin = true;
  PinModel enable = sampleInput("SLEEP", "KAPWR", 5.0e-15);
  enable.isolationCellEnablePin = true;
  enable.alwaysOn = true;
  PinModel output;
  output.name = "X";
  output.direction = LibertyDirection::Output;
  output.relatedPowerPin = "KAPWR";
  output.relatedGroundPin = "VGND";
  output.function = "(A&!SLEEP)";
  output.powerDownFunction = "(!KAPWR+VGND)";
  output.alwaysOn = true;
  output.maxTransition = 1.5e-9;
  output.maxCapacitance = 0.16e-12;
  output.timing = {sampleArc("A", LibertySense::PositiveUnate, 0.0), sampleArc("SLEEP", LibertySense::NegativeUnate, 8e-12)};
  output.outputPower = {sampleOutputPower("A", "KAPWR", 1.0), sampleOutputPower("SLEEP", "KAPWR", 1.2)};
  iso.pins = {data, enable, output};
  iso.leakage = {{"!A&SLEEP", "", 3e-12}, {"!A&!SLEEP", "", 4e-12}, {"A&SLEEP", "", 6e-12}, {"A&!SLEEP", "", 7e-12}};
  iso.cellLeakagePower = (3e-12 + 4e-12 + 6e-12 + 7e-12) / 4.0;
  library.cells.push_back(iso);

  // build the level shifter
  CellModel shifter;
  shifter.name = "otpole_sample_ls_1";
  shifter.area = 30.0;
  shifter.isLevelShifter = true;
  shifter.levelShifterType = "LH";
  shifter.inputVoltageRange = std::make_pair(1.2, 1.95);
  shifter.outputVoltageRange = std::make_pair(1.6, 1.95);
  shifter.pgPins = {{"LOWLVPWR", "LOWLVPWR", LibertyPgType::PrimaryPower, ""},
                    {"VGND", "VGND", LibertyPgType::PrimaryGround, ""},
                    {"VPB", "VPB", LibertyPgType::Nwell, ""},
                    {"VPWR", "VPWR", LibertyPgType::PrimaryPower, "VPB"}};
  PinModel shifted = sampleInput("A", "LOWLVPWR", 4.0e-15);
  shifted.levelShifterDataPin = true;
  shifted.inputSignalLevel = "LOWLVPWR";
  PinModel shifterOutput;
  shifterOutput.name = "X";
  shifterOutput.direction = LibertyDirection::Output;
  shifterOutput.relatedPowerPin = "VPWR";
  shifterOutput.relatedGroundPin = "VGND";
  shifterOutput.function = "(A)";
  shifterOutput.powerDownFunction = "(!LOWLVPWR+!VPWR+VGND)";
  shifterOutput.maxTransition = 1.5e-9;
  shifterOutput.maxCapacitance = 0.15e-12;
  shifterOutput.timing = {sampleArc("A", LibertySense::PositiveUnate, 120e-12)};
  shifterOutput.outputPower = {sampleOutputPower("A", "VPWR", 1.0), sampleOutputPower("A", "LOWLVPWR", 0.3)};
  shifter.pins = {shifted, shifterOutput};
  shifter.leakage = {{"A", "", 7e-12}, {"!A", "", 5e-12}};
  shifter.cellLeakagePower = (7e-12 + 5e-12) / 2.0;
  library.cells.push_back(shifter);
  return library;
}

}  // namespace otpole::testing
