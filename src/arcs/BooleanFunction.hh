// Liberty Boolean functions

#pragma once

#include "arcs/Logic.hh"

#include <map>
#include <memory>
#include <set>
#include <string>

namespace otpole {

// An expression in Liberty function syntax. Operators, from the tightest binding:
// ! (prefix) and ' (postfix), then ^, then & * and juxtaposition, then | +.
class BooleanFunction
{
public:
  struct Node;

  BooleanFunction() = default;
  explicit BooleanFunction(std::shared_ptr<const Node> root);

  // Throws Failure when a variable has no value or the function is empty.
  bool evaluate(const std::map<std::string, bool> &values) const;
  bool evaluate(const InputVector &values) const;

  // The function with one variable fixed
  BooleanFunction cofactor(const std::string &variable, bool value) const;

  std::set<std::string> variables() const;

  // Fully parenthesised form with ! & | ^, for messages
  std::string text() const;

  bool empty() const { return !root_; }

private:
  friend BooleanFunction booleanDifference(const BooleanFunction &function, const std::string &variable);

  std::shared_ptr<const Node> root_;
};

// Throws Failure naming the position of the first garbled token.
BooleanFunction parseFunction(const std::string &expression);

// The function that is true wherever the output depends on the variable:
// f with the variable at 0, exclusive-or f with the variable at 1.
BooleanFunction booleanDifference(const BooleanFunction &function, const std::string &variable);

}  // namespace otpole
