// Stamp of a corner's device tables

#pragma once

#include "arcs/Corner.hh"
#include "common/DeviceModel.hh"
#include "common/Stamp.hh"

#include <map>
#include <string>
#include <vector>

namespace otpole {

// The stamp in a corner's table folder.
std::string tableStampPath(const std::string &folder);

// The inputs of a corner's tables other than their geometries: the model files of the corner's
// process, ngspice's version, the table decks, the grid and the study's sample. The supply is none
// of them.
std::vector<StampItem> tableInputs(const Corner &corner);

// The geometries, by key, whose tables a current stamp covers. With no stamp, an unreadable one,
// changed inputs or a changed table, the answer is empty and reason says why.
std::map<std::string, Geometry> coveredGeometries(const std::string &stamp, const std::vector<StampItem> &inputs,
                                                  std::string &reason);

// Stamp the tables of every geometry given, their models' junction tables and the study.
void writeTableStamp(const std::string &folder, const std::string &corner, const std::vector<StampItem> &inputs,
                     const std::map<std::string, Geometry> &geometries);

}  // namespace otpole
