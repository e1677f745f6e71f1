// JSON reader

#pragma once

#include <string>
#include <utility>
#include <vector>

namespace otpole {

// One value of a JSON document. Objects keep their members in file order.
struct JsonValue
{
  enum class Kind { Null, Boolean, Number, String, Array, Object };

  Kind kind = Kind::Null;
  bool boolean = false;
  double number = 0.0;
  std::string text;
  std::vector<JsonValue> items;
  std::vector<std::pair<std::string, JsonValue>> members;

  bool isObject() const { return kind == Kind::Object; }
  bool isArray() const { return kind == Kind::Array; }
  bool isNumber() const { return kind == Kind::Number; }
  bool isString() const { return kind == Kind::String; }

  // The member of that name, or null when there is none or the value is not an object.
  const JsonValue *find(const std::string &key) const;
};

// Throws Failure naming the source and line on text that is not one JSON value. NaN and
// Infinity are read as Python's json module writes them.
JsonValue parseJson(const std::string &text, const std::string &source);

// Throws Failure on a file that cannot be opened, as parseJson does on its text.
JsonValue readJsonFile(const std::string &path);

}  // namespace otpole
