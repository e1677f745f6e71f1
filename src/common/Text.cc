// Text helpers

#include "common/Text.hh"

#include "common/Failure.hh"

#include <cctype>

namespace otpole {

std::string lowerCase(std::string text)
{
  for (char &c : text)
    c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string trimmed(const std::string &text)
{
  std::size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos)
    return "";
  std::size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::string optionValue(int argc, char **argv, int &index, const std::string &usage)
{
  if (index + 1 >= argc)
    throw Failure(std::string(argv[index]) + " needs a value; usage: " + usage);
  return argv[++index];
}

}  // namespace otpole
