// Programs on PATH

#include "common/Program.hh"

#include <cstdlib>
#include <sstream>

#include <unistd.h>

namespace otpole {

std::optional<std::string> programPath(const std::string &program)
{
  // take a path as it is
  if (program.find('/') != std::string::npos) {
    if (::access(program.c_str(), X_OK) != 0)
      return std::nullopt;
    return program;
  }

  // search every folder of PATH, an empty one meaning this folder
  const char *path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  for (std::string folder; std::getline(folders, folder, ':');) {
    std::string candidate = (folder.empty() ? std::string(".") : folder) + "/" + program;
    if (::access(candidate.c_str(), X_OK) == 0)
      return candidate;
  }
  return std::nullopt;
}

}  // namespace otpole
