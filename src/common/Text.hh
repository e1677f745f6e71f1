// Text helpers

#pragma once

#include <string>
#include <vector>

namespace otpole {

// The text in lower case, byte by byte.
std::string lowerCase(std::string text);

// The text without leading and trailing blanks, tabs and carriage returns.
std::string trimmed(const std::string &text);

// The whole of a file. Throws Failure naming the path when it cannot be read.
std::string readTextFile(const std::string &path);

// Write text as the whole of a file. Throws Failure naming the path when it cannot be written.
void writeTextFile(const std::string &path, const std::string &text);

// The words of a line, split at white space.
std::vector<std::string> words(const std::string &line);

// True for a name of letters, digits and underscores, and at least one of them.
bool isPlainWord(const std::string &name);

// True when the whole text is one finite number, which goes into value.
bool wholeNumber(const std::string &text, double &value);

// The value that follows the option at argv[index], moving index onto it. Throws Failure naming
// the option and the usage when the command line ends first.
std::string optionValue(int argc, char **argv, int &index, const std::string &usage);

// True when the command line asks for help with --help or -h.
bool asksForHelp(int argc, char **argv);

// Print "usage: USAGE" to standard output and give true when the command line asks for help.
bool answersHelp(int argc, char **argv, const std::string &usage);

// The whole number that an option's text gives, at least the least allowed. Throws Failure naming
// the option when the text is not a whole number or is below the least.
int wholeNumberOption(const std::string &text, const std::string &option, int least);

// The finite number that an option's text gives, such as 25 or -40 or 1.5e-3. Throws Failure naming
// the option and the text when the text is anything else.
double realNumberOption(const std::string &text, const std::string &option);

// The same for a number that must be above zero.
double positiveNumberOption(const std::string &text, const std::string &option);

}  // namespace otpole
