// Cell area from the kit LEF

#pragma once

#include <string>

namespace otpole {

// Area in square microns of a MACRO, from its SIZE x BY y. Throws Failure if the file cannot be
// read, the macro is missing or stated twice, its SIZE is missing, stated twice or garbled, or the
// file ends inside the macro.
double readLefArea(const std::string &lefPath, const std::string &cell);

}  // namespace otpole
