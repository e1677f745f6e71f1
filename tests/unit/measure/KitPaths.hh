// Kit paths for the measure tests

#pragma once

#include "common/Failure.hh"

#include <cstdlib>
#include <string>

namespace otpole {

// The kit's root from PDK_ROOT. A missing PDK_ROOT fails the test that asks.
inline std::string pdkRoot()
{
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Failure("PDK_ROOT is not set, so the kit's files have no path");
  return root;
}

// The kit's combined model library, which the deck tests write into their .lib lines.
inline std::string kitModelLibrary()
{
  return pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

}  // namespace otpole
