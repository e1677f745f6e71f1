// Test inputs of the extract stage

#pragma once

#include "extract/Netlist.hh"

#include <fstream>
#include <sstream>
#include <string>

namespace otpole {

inline std::string casePath(const std::string &name)
{
  return std::string(OTPOLE_EXTRACT_CASES) + "/" + name;
}

inline std::string caseText(const std::string &name)
{
  std::ifstream file(casePath(name));
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

inline Netlist caseNetlist(const std::string &name)
{
  return readSpiceNetlist(casePath(name));
}

}  // namespace otpole
