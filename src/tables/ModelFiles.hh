// Files of a SPICE model library

#pragma once

#include <string>
#include <vector>

namespace otpole {

// Every file that ngspice reads for `.lib LIBRARY SECTION`: the library itself, each file that the
// section includes and, in turn, everything those files include or take a section of. Paths are
// resolved against the folder of the file that names them, as ngspice does, and the list is sorted.
// Throws Failure on a file that cannot be read, a section that the library lacks, or an include
// line that names no file.
std::vector<std::string> modelFiles(const std::string &library, const std::string &section);

}  // namespace otpole
