// SPICE number reader

#pragma once

#include <optional>
#include <string>

namespace otpole {

// Reads a SPICE number such as 5f, 1.8, 420000u, 1e+06u or 10meg. Letters after the scale
// suffix are a unit and are ignored, as SPICE does (5fF is 5e-15). Gives nothing for any other text.
std::optional<double> readSpiceNumber(const std::string &text);

// The same, but throws Failure naming the text.
double parseSpiceNumber(const std::string &text);

}  // namespace otpole
