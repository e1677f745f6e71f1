// Kit CDL ports and netgen's verdict

#pragma once

#include <istream>
#include <string>
#include <vector>

namespace otpole {

// Return the port order of CELL's .SUBCKT in a CDL file. A missing cell or file throws Failure.
std::vector<std::string> parseCdlPorts(std::istream &input, const std::string &cell, const std::string &source);
std::vector<std::string> readCdlPorts(const std::string &cdlPath, const std::string &cell);

// Return netgen's final result line, e.g. "Circuits match uniquely.".
// Throws Failure unless the report says that the circuits match and has no property errors.
std::string parseLvsVerdict(std::istream &input, const std::string &source);
std::string requireLvsMatch(const std::string &reportPath);

}  // namespace otpole
