// Liberty syntax reader

#pragma once

#include <functional>
#include <string>
#include <vector>

namespace otpole {

// A simple attribute (name : value;) has one value. A complex attribute (name (a, b);) has its
// arguments as values, each string without its quotes.
struct LibertyAttribute
{
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
};

struct LibertyGroup
{
  std::string type;
  std::vector<std::string> arguments;
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;
  int line = 0;

  // First argument, or an empty string for a group such as timing ().
  std::string name() const;

  // The attribute of that name, or null. Throws Failure if the group states it twice.
  const LibertyAttribute *find(const std::string &attribute) const;

  // The single value of a simple attribute. Throws Failure if it is missing or not simple.
  const std::string &value(const std::string &attribute) const;

  std::vector<const LibertyGroup *> children(const std::string &groupType) const;
};

// Decides what a read keeps. The parser still checks the syntax of everything it drops.
struct LibertyFilter
{
  // Keep a group that opens inside parent. A dropped group is read to its end and discarded.
  std::function<bool(const LibertyGroup &parent, const LibertyGroup &group)> keepGroup;

  // Keep the arguments of a complex attribute. A dropped one is stored with no values.
  std::function<bool(const LibertyGroup &parent, const std::string &attribute)> keepArguments;
};

// Read the library group of a Liberty file, plain or gzipped. Throws Failure on a file that
// cannot be opened, a syntax error, a truncated file or text after the library group.
LibertyGroup readLibertyFile(const std::string &path, const LibertyFilter &filter = {});

// Read Liberty text held in memory, as readLibertyFile does.
LibertyGroup parseLibertyText(const std::string &text, const LibertyFilter &filter = {});

// Convert one number, naming what it is in the message of the Failure that a garbled one throws.
double parseLibertyNumber(const std::string &text, const std::string &what);

// Convert a list such as "0.01, 0.023, 0.053". An empty list or entry throws Failure.
std::vector<double> parseLibertyNumberList(const std::string &text, const std::string &what);

}  // namespace otpole
