// SPICE number reader

#include "solver/SpiceNumber.hh"

#include "common/Failure.hh"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace otpole {

namespace {

bool isDigit(char c)
{
  return std::isdigit(static_cast<unsigned char>(c)) != 0;
}

bool isLetter(char c)
{
  return std::isalpha(static_cast<unsigned char>(c)) != 0;
}

char lower(char c)
{
  return static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
}

}  // namespace

std::optional<double> readSpiceNumber(const std::string &text)
{
  std::size_t position = 0, size = text.size();

  // read the sign and the mantissa
  std::string mantissa;
  if (position < size && (text[position] == '+' || text[position] == '-'))
    mantissa += text[position++];
  int digits = 0;
  while (position < size && isDigit(text[position])) {
    mantissa += text[position++];
    ++digits;
  }
  if (position < size && text[position] == '.') {
    mantissa += text[position++];
    while (position < size && isDigit(text[position])) {
      mantissa += text[position++];
      ++digits;
    }
  }
  if (digits == 0)
    return std::nullopt;

  // read the exponent
  long exponent = 0;
  if (position < size && lower(text[position]) == 'e') {
    std::size_t next = position + 1;
    bool negative = false;
    if (next < size && (text[next] == '+' || text[next] == '-'))
      negative = text[next++] == '-';
    int exponentDigits = 0;
    long value = 0;
    while (next < size && isDigit(text[next]) && exponentDigits < 6) {
      value = value * 10 + (text[next++] - '0');
      ++exponentDigits;
    }
    if (exponentDigits == 0 || (next < size && isDigit(text[next])))
      return std::nullopt;
    exponent = negative ? -value : value;
    position = next;
  }

  // read the scale suffix
  // The suffix is folded into the decimal exponent so that 420000u reads as exactly 0.42.
  double factor = 1.0;
  std::string rest;
  for (std::size_t i = position; i < size; ++i)
    rest += lower(text[i]);
  std::size_t suffixLength = 0;
  if (rest.compare(0, 3, "meg") == 0) {
    exponent += 6;
    suffixLength = 3;
  } else if (rest.compare(0, 3, "mil") == 0) {
    factor = 25.4e-6;
    suffixLength = 3;
  } else if (!rest.empty()) {
    switch (rest[0]) {
    case 't': exponent += 12; break;
    case 'g': exponent += 9; break;
    case 'k': exponent += 3; break;
    case 'm': exponent -= 3; break;
    case 'u': exponent -= 6; break;
    case 'n': exponent -= 9; break;
    case 'p': exponent -= 12; break;
    case 'f': exponent -= 15; break;
    default: break;
    }
    if (std::string("tgkmunpf").find(rest[0]) != std::string::npos)
      suffixLength = 1;
  }

  // accept only unit letters after the suffix
  for (std::size_t i = suffixLength; i < rest.size(); ++i)
    if (!isLetter(rest[i]))
      return std::nullopt;

  std::string scaled = mantissa + "e" + std::to_string(exponent);
  char *end = nullptr;
  double value = std::strtod(scaled.c_str(), &end);
  if (end != scaled.c_str() + scaled.size() || !std::isfinite(value))
    return std::nullopt;
  return value * factor;
}

double parseSpiceNumber(const std::string &text)
{
  auto value = readSpiceNumber(text);
  if (!value)
    throw Failure("not a number: '" + text + "'");
  return *value;
}

}  // namespace otpole
