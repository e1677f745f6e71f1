// Text helpers

#pragma once

#include <string>

namespace otpole {

// The text in lower case, byte by byte.
std::string lowerCase(std::string text);

// The text without leading and trailing blanks, tabs and carriage returns.
std::string trimmed(const std::string &text);

}  // namespace otpole
