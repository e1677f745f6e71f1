// Running a command's main in a folder

#pragma once

#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace otpole::testing {

struct CommandOutcome
{
  int status = 0;
  std::string printed;  // what the command wrote to standard output

  bool says(const std::string &text) const { return printed.find(text) != std::string::npos; }
};

// Run the command's main from the folder with the words after its name, taking what it prints.
inline CommandOutcome runCommand(int (*command)(int, char **), const std::string &name,
                                 const std::filesystem::path &folder, std::vector<std::string> words)
{
  words.insert(words.begin(), name);
  std::vector<char *> argv;
  for (auto &word : words)
    argv.push_back(word.data());

  // run from the folder with standard output taken
  std::filesystem::path before = std::filesystem::current_path();
  std::filesystem::current_path(folder);
  std::ostringstream printed;
  std::streambuf *saved = std::cout.rdbuf(printed.rdbuf());
  CommandOutcome outcome;
  outcome.status = command(int(argv.size()), argv.data());
  std::cout.rdbuf(saved);
  std::filesystem::current_path(before);
  outcome.printed = printed.str();
  return outcome;
}

}  // namespace otpole::testing
