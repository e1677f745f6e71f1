// Files of a SPICE model library

#include "tables/ModelFiles.hh"

#include "common/Failure.hh"
#include "common/Text.hh"

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>

namespace otpole {

namespace {

namespace fs = std::filesystem;

// Deeper nesting than this is taken as a loop.
constexpr int maxDepth = 32;

// The words of a card, with quotes taken off.
std::vector<std::string> cardWords(const std::string &line)
{
  std::vector<std::string> words;
  std::istringstream stream(line);
  for (std::string word; stream >> word;) {
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
      word = word.substr(1, word.size() - 2);
    words.push_back(word);
  }
  return words;
}

class Closure
{
public:
  std::set<std::string> files;

  // Follow a file, all of it, or only one section of it.
  void follow(const fs::path &path, const std::string &section, int depth)
  {
    if (depth > maxDepth)
      throw Failure(path.string() + ": includes nest deeper than " + std::to_string(maxDepth) + " files");
    std::string name = fs::absolute(path).lexically_normal().string();
    if (!visited_.insert({name, lowerCase(section)}).second)
      return;
    std::ifstream in(name);
    if (!in)
      throw Failure("cannot read model file " + name);
    files.insert(name);

    // walk the cards, keeping track of the section
    bool wanted = section.empty();
    bool found = section.empty();
    std::string open;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
      ++number;
      std::vector<std::string> words = cardWords(line);
      if (words.empty() || words[0][0] == '*')
        continue;
      std::string card = lowerCase(words[0]);
      std::string where = name + ":" + std::to_string(number);

      // open and close sections
      if (card == ".lib" && words.size() == 2) {
        open = lowerCase(words[1]);
        if (!section.empty() && open == lowerCase(section))
          wanted = found = true;
        continue;
      }
      if (card == ".endl") {
        if (!section.empty())
          wanted = false;
        open.clear();
        continue;
      }
      if (!wanted)
        continue;

      // follow what the section reads
      if (card == ".include" || card == ".inc") {
        if (words.size() < 2)
          throw Failure(where + ": .include names no file");
        follow(fs::path(name).parent_path() / words[1], "", depth + 1);
      } else if (card == ".lib") {
        if (words.size() < 3)
          throw Failure(where + ": .lib names no file and section");
        follow(fs::path(name).parent_path() / words[1], words[2], depth + 1);
      }
    }
    if (!found)
      throw Failure(name + " has no section " + section);
  }

private:
  std::set<std::pair<std::string, std::string>> visited_;
};

}  // namespace

std::vector<std::string> modelFiles(const std::string &library, const std::string &section)
{
  Closure closure;
  closure.follow(library, section, 0);
  return {closure.files.begin(), closure.files.end()};
}

}  // namespace otpole
