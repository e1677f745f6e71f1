// Deck template filling

#include "measure/DeckTemplate.hh"

#include "common/Failure.hh"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace otpole {

namespace {

bool nameStart(char c)
{
  return (c >= 'a' && c <= 'z') || c == '_';
}

bool nameCharacter(char c)
{
  return nameStart(c) || (c >= '0' && c <= '9');
}

// Line number of a position, for messages.
int lineOf(const std::string &text, std::size_t position)
{
  int line = 1;
  for (std::size_t i = 0; i < position && i < text.size(); ++i)
    if (text[i] == '\n')
      ++line;
  return line;
}

// Calls visit(name, start, end) for each placeholder, end just past its closing brace.
template <typename Visit>
void scanPlaceholders(const std::string &text, Visit visit)
{
  std::size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (c == '}')
      throw Failure("deck template: stray '}' on line " + std::to_string(lineOf(text, i)));
    if (c != '{') {
      ++i;
      continue;
    }

    // read the name up to the closing brace
    std::size_t end = i + 1;
    while (end < text.size() && nameCharacter(text[end]))
      ++end;
    if (end == i + 1 || !nameStart(text[i + 1]) || end >= text.size() || text[end] != '}')
      throw Failure("deck template: malformed placeholder on line " + std::to_string(lineOf(text, i)));
    visit(text.substr(i + 1, end - i - 1), i, end + 1);
    i = end + 1;
  }
}

}  // namespace

std::set<std::string> placeholderNames(const std::string &templateText)
{
  std::set<std::string> names;
  scanPlaceholders(templateText, [&](const std::string &name, std::size_t, std::size_t) { names.insert(name); });
  return names;
}

std::string fillTemplate(const std::string &templateText, const std::map<std::string, std::string> &values)
{
  return fillTemplate(templateText, values, {});
}

std::string fillTemplate(const std::string &templateText, const std::map<std::string, std::string> &values,
                         const std::set<std::string> &blocks)
{
  // check the values against the template's names
  std::set<std::string> names = placeholderNames(templateText);
  std::string missing, unused;
  for (const std::string &name : names)
    if (values.find(name) == values.end())
      missing += (missing.empty() ? "" : ", ") + name;
  for (const auto &[name, value] : values) {
    if (names.find(name) == names.end())
      unused += (unused.empty() ? "" : ", ") + name;
    else if (value.empty())
      throw Failure("deck template: empty value for {" + name + "}");
    else if (value.find_first_of("\r\n") != std::string::npos && blocks.find(name) == blocks.end())
      throw Failure("deck template: value for {" + name + "} spans lines");
  }
  if (!missing.empty())
    throw Failure("deck template: no value for " + missing);
  if (!unused.empty())
    throw Failure("deck template: values not used by the template: " + unused);

  // substitute in one pass, so that a value is never read as a template
  std::string filled;
  std::size_t copied = 0;
  scanPlaceholders(templateText, [&](const std::string &name, std::size_t start, std::size_t end) {
    filled.append(templateText, copied, start - copied);
    filled += values.at(name);
    copied = end;
  });
  filled.append(templateText, copied, std::string::npos);
  return filled;
}

std::string readTemplate(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  if (!file)
    throw Failure("deck template: cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  if (text.str().empty())
    throw Failure("deck template: " + path + " is empty");
  return text.str();
}

std::string deckNumber(double value)
{
  if (!std::isfinite(value))
    throw Failure("deck template: a value that is not finite");
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value == 0.0 ? 0.0 : value);
  return text;
}

}  // namespace otpole
