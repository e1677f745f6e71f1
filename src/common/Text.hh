// Text helpers

#pragma once

#include <string>

namespace otpole {

// The text in lower case, byte by byte.
std::string lowerCase(std::string text);

// The text without leading and trailing blanks, tabs and carriage returns.
std::string trimmed(const std::string &text);

// The value that follows the option at argv[index], moving index onto it. Throws Failure naming
// the option and the usage when the command line ends first.
std::string optionValue(int argc, char **argv, int &index, const std::string &usage);

}  // namespace otpole
