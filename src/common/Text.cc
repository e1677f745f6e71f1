// Text helpers

#include "common/Text.hh"

#include "common/Failure.hh"

#include <cctype>
#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <iterator>
#include <sstream>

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

std::string readTextFile(const std::string &path)
{
  std::ifstream in(path, std::ios::binary);
  if (!in)
    throw Failure("cannot read " + path);
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

void writeTextFile(const std::string &path, const std::string &text)
{
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out)
    throw Failure("cannot write " + path);
}

std::vector<std::string> words(const std::string &line)
{
  std::istringstream reader(line);
  std::vector<std::string> found;
  for (std::string word; reader >> word;)
    found.push_back(word);
  return found;
}

bool isPlainWord(const std::string &name)
{
  if (name.empty())
    return false;
  for (unsigned char c : name)
    if (!std::isalnum(c) && c != '_')
      return false;
  return true;
}

bool wholeNumber(const std::string &text, double &value)
{
  if (text.empty())
    return false;
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

std::string optionValue(int argc, char **argv, int &index, const std::string &usage)
{
  if (index + 1 >= argc)
    throw Failure(std::string(argv[index]) + " needs a value; usage: " + usage);
  return argv[++index];
}

bool asksForHelp(int argc, char **argv)
{
  for (int k = 1; k < argc; ++k)
    if (std::string(argv[k]) == "--help" || std::string(argv[k]) == "-h")
      return true;
  return false;
}

bool answersHelp(int argc, char **argv, const std::string &usage)
{
  if (!asksForHelp(argc, argv))
    return false;
  std::cout << "usage: " << usage << "\n";
  return true;
}

int wholeNumberOption(const std::string &text, const std::string &option, int least)
{
  // read every character, so that 2x or 1.5 is refused rather than cut
  const char *start = text.c_str();
  char *end = nullptr;
  errno = 0;
  long value = std::strtol(start, &end, 10);
  bool whole = !text.empty() && !std::isspace(static_cast<unsigned char>(text[0])) && *end == '\0' && errno == 0
      && value >= INT_MIN && value <= INT_MAX;
  if (!whole)
    throw Failure(option + " needs a whole number, not '" + text + "'");
  if (value < least)
    throw Failure(option + " must be at least " + std::to_string(least) + ", not " + text);
  return int(value);
}

double realNumberOption(const std::string &text, const std::string &option)
{
  // refuse anything but digits, signs, a point and an exponent, so that inf, nan and hex are refused too
  bool plain = !text.empty() && text.find_first_not_of("0123456789+-.eE") == std::string::npos;
  const char *start = text.c_str();
  char *end = nullptr;
  errno = 0;
  double value = plain ? std::strtod(start, &end) : 0.0;
  if (!plain || end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Failure(option + " needs a number, not '" + text + "'");
  return value;
}

double positiveNumberOption(const std::string &text, const std::string &option)
{
  double value = realNumberOption(text, option);
  if (!(value > 0.0))
    throw Failure(option + " must be above 0, not " + text);
  return value;
}

}  // namespace otpole
