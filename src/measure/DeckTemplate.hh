// Deck template filling

#pragma once

#include <map>
#include <set>
#include <string>

namespace otpole {

// Replace every {name} of a deck template by its value. Throws Failure on a placeholder that has
// no value, on a value that the template never uses, on an empty value or one that spans lines,
// and on a brace that does not enclose a placeholder name ([a-z_][a-z0-9_]*).
std::string fillTemplate(const std::string &templateText, const std::map<std::string, std::string> &values);

// The same, except that the values named in blocks may span lines, as a .control block written by
// the table sweeps does.
std::string fillTemplate(const std::string &templateText, const std::map<std::string, std::string> &values,
                         const std::set<std::string> &blocks);

// The placeholder names of a template, each once. Throws Failure on a malformed brace.
std::set<std::string> placeholderNames(const std::string &templateText);

// The text of a template file. Throws Failure if the file is missing or empty.
std::string readTemplate(const std::string &path);

// A number as a deck spells it: plain, in SI units, with nine significant digits.
// Throws Failure on a value that is not finite.
std::string deckNumber(double value);

}  // namespace otpole
