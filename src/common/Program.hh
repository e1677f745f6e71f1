// Programs on PATH

#pragma once

#include <optional>
#include <string>

namespace otpole {

// The path of an executable program: the name itself when it holds a slash, otherwise the first
// folder of PATH that holds it. Empty when there is none, or when the named file cannot be run.
std::optional<std::string> programPath(const std::string &program);

}  // namespace otpole
