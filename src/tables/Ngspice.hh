// ngspice decks and processes for the device tables

#pragma once

#include "common/DeviceModel.hh"
#include "common/Text.hh"
#include "measure/DeckTemplate.hh"

#include <map>
#include <string>
#include <vector>

namespace otpole {

// Folder of the deck templates for the device tables.
std::string defaultTableDeckFolder();

void makeFolder(const std::string &path);

// Probe path of the BSIM4 instance inside the kit's subcircuit, e.g.
// @m.xm0.msky130_fd_pr__nfet_01v8; the kit names the device after its model.
std::string modelInstance(const std::string &instance, const std::string &model);

// A device instance with an ammeter (a 0 V source) between each metered terminal and its node.
// The ammeter of terminal t of instance x is vt_x, and i(vt_x) is the current into the terminal.
struct MeteredDevice
{
  std::string instance;  // subcircuit instance name, starting with x
  Geometry geometry;
  std::string drain, gate, source, bulk;  // nodes
  double drainArea = 0.0, sourceArea = 0.0, drainPerimeter = 0.0, sourcePerimeter = 0.0;
  bool meterDrain = false, meterGate = false, meterSource = false, meterBulk = false;
  bool noDiffusionResistance = false;  // nrd = nrs = 0 in place of the kit's default of 0.14 / W
};
std::string deviceLines(const MeteredDevice &device);
std::string ammeter(const MeteredDevice &device, char terminal);

// CPU seconds this process has used so far.
double processCpuSeconds();

}  // namespace otpole
