// Stage failure

#pragma once

#include <stdexcept>
#include <string>

namespace otpole {

// A stage that cannot give a trustworthy figure throws this, never a default value.
class Failure : public std::runtime_error
{
public:
  explicit Failure(const std::string &what) : std::runtime_error(what) {}
};

}  // namespace otpole
