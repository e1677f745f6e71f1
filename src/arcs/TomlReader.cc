// Strict TOML reading

#include "arcs/TomlReader.hh"

#include "common/Failure.hh"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace otpole {

TomlTable::TomlTable(std::shared_ptr<const toml::table> document, const toml::table *table,
                     std::shared_ptr<const std::string> file, std::string prefix)
    : document_(std::move(document)), table_(table), file_(std::move(file)), prefix_(std::move(prefix))
{
}

TomlTable TomlTable::parseFile(const std::string &path)
{
  // open the file first, so a missing file is not reported as a syntax error
  std::ifstream probe(path);
  if (!probe)
    throw Failure(path + ": cannot open the file");

  // parse it
  std::shared_ptr<const toml::table> document;
  try {
    document = std::make_shared<const toml::table>(toml::parse_file(path));
  } catch (const toml::parse_error &error) {
    throw Failure(path + ": line " + std::to_string(error.source().begin.line) + ": " +
                  std::string(error.description()));
  }
  return TomlTable(document, document.get(), std::make_shared<const std::string>(path), "");
}

std::string TomlTable::keyPath(const std::string &key) const
{
  return prefix_.empty() ? key : prefix_ + "." + key;
}

void TomlTable::fail(const std::string &key, const std::string &problem) const
{
  throw Failure(*file_ + ": key " + keyPath(key) + ": " + problem);
}

void TomlTable::allowOnly(std::initializer_list<const char *> keys) const
{
  for (const auto &[key, value] : *table_) {
    std::string name(key.str());
    bool known = std::any_of(keys.begin(), keys.end(), [&](const char *allowed) { return name == allowed; });
    if (!known)
      fail(name, "unknown key");
  }
}

bool TomlTable::has(const std::string &key) const
{
  return table_->contains(key);
}

const toml::node &TomlTable::node(const std::string &key) const
{
  const toml::node *found = table_->get(key);
  if (!found)
    fail(key, "missing");
  return *found;
}

std::string TomlTable::string(const std::string &key) const
{
  const toml::node &value = node(key);
  if (!value.is_string())
    fail(key, "expected a string");
  std::string text = *value.value<std::string>();
  if (text.empty())
    fail(key, "empty string");
  return text;
}

bool TomlTable::isString(const std::string &key) const
{
  return node(key).is_string();
}

std::optional<std::string> TomlTable::optionalString(const std::string &key) const
{
  if (!has(key))
    return std::nullopt;
  return string(key);
}

double TomlTable::number(const std::string &key) const
{
  const toml::node &value = node(key);
  if (!value.is_number())
    fail(key, "expected a number");
  double number = *value.value<double>();
  if (!std::isfinite(number))
    fail(key, "expected a finite number");
  return number;
}

long long TomlTable::integer(const std::string &key) const
{
  const toml::node &value = node(key);
  if (!value.is_integer())
    fail(key, "expected an integer");
  return *value.value<long long>();
}

bool TomlTable::boolean(const std::string &key) const
{
  const toml::node &value = node(key);
  if (!value.is_boolean())
    fail(key, "expected true or false");
  return *value.value<bool>();
}

std::optional<bool> TomlTable::optionalBoolean(const std::string &key) const
{
  if (!has(key))
    return std::nullopt;
  return boolean(key);
}

std::vector<std::string> TomlTable::stringOrStrings(const std::string &key) const
{
  if (node(key).is_string())
    return {string(key)};
  if (!node(key).is_array())
    fail(key, "expected a string or a list of strings");
  return strings(key);
}

std::vector<std::string> TomlTable::strings(const std::string &key) const
{
  const toml::node &value = node(key);
  const toml::array *array = value.as_array();
  if (!array)
    fail(key, "expected a list of strings");
  std::vector<std::string> result;
  for (std::size_t index = 0; index < array->size(); ++index) {
    const toml::node &element = *array->get(index);
    std::string where = key + "[" + std::to_string(index) + "]";
    if (!element.is_string())
      fail(where, "expected a string");
    std::string text = *element.value<std::string>();
    if (text.empty())
      fail(where, "empty string");
    result.push_back(text);
  }
  if (result.empty())
    fail(key, "empty list");
  return result;
}

std::vector<double> TomlTable::numbers(const std::string &key) const
{
  const toml::array *array = node(key).as_array();
  if (!array)
    fail(key, "expected a list of numbers");
  std::vector<double> result;
  for (std::size_t index = 0; index < array->size(); ++index) {
    const toml::node &element = *array->get(index);
    std::string where = key + "[" + std::to_string(index) + "]";
    if (!element.is_number())
      fail(where, "expected a number");
    double number = *element.value<double>();
    if (!std::isfinite(number))
      fail(where, "expected a finite number");
    result.push_back(number);
  }
  if (result.empty())
    fail(key, "empty list");
  return result;
}

TomlTable TomlTable::table(const std::string &key) const
{
  const toml::table *inner = node(key).as_table();
  if (!inner)
    fail(key, "expected a table");
  return TomlTable(document_, inner, file_, keyPath(key));
}

std::vector<TomlTable> TomlTable::tables(const std::string &key) const
{
  const toml::array *array = node(key).as_array();
  if (!array)
    fail(key, "expected an array of tables");
  if (array->empty())
    fail(key, "empty list");
  if (!array->is_array_of_tables())
    fail(key, "expected an array of tables");
  std::vector<TomlTable> result;
  for (std::size_t index = 0; index < array->size(); ++index)
    result.push_back(TomlTable(document_, array->get(index)->as_table(), file_,
                               keyPath(key) + "[" + std::to_string(index) + "]"));
  return result;
}

std::vector<std::string> TomlTable::keys() const
{
  std::vector<std::string> result;
  for (const auto &[key, value] : *table_)
    result.emplace_back(key.str());
  return result;
}

}  // namespace otpole
