// Strict TOML reading

#pragma once

#include <toml++/toml.hpp>

#include <initializer_list>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace otpole {

// One table of a parsed file. Every failure names the file and the full key.
class TomlTable
{
public:
  // Throws Failure with the file and line when the file is missing or not TOML.
  static TomlTable parseFile(const std::string &path);

  const std::string &file() const { return *file_; }
  std::string keyPath(const std::string &key) const;
  [[noreturn]] void fail(const std::string &key, const std::string &problem) const;

  // Throws Failure on the first key that is not in the list.
  void allowOnly(std::initializer_list<const char *> keys) const;

  bool has(const std::string &key) const;
  bool isString(const std::string &key) const;
  std::string string(const std::string &key) const;
  std::optional<std::string> optionalString(const std::string &key) const;
  double number(const std::string &key) const;
  long long integer(const std::string &key) const;
  bool boolean(const std::string &key) const;
  std::optional<bool> optionalBoolean(const std::string &key) const;
  std::vector<std::string> strings(const std::string &key) const;
  std::vector<double> numbers(const std::string &key) const;
  // One string or a list of strings, as signoff takes include and lib.
  std::vector<std::string> stringOrStrings(const std::string &key) const;
  TomlTable table(const std::string &key) const;
  std::vector<TomlTable> tables(const std::string &key) const;

  // Keys in sorted order, as toml++ keeps them
  std::vector<std::string> keys() const;

private:
  TomlTable(std::shared_ptr<const toml::table> document, const toml::table *table,
            std::shared_ptr<const std::string> file, std::string prefix);

  const toml::node &node(const std::string &key) const;

  std::shared_ptr<const toml::table> document_;
  const toml::table *table_ = nullptr;
  std::shared_ptr<const std::string> file_;
  std::string prefix_;
};

}  // namespace otpole
