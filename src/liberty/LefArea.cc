// Cell area from the kit LEF

#include "liberty/LefArea.hh"

#include "common/Failure.hh"
#include "liberty/LibertyParser.hh"

#include <fstream>
#include <sstream>
#include <vector>

namespace otpole {

namespace {

// Split one LEF line into words, with ';' as a word of its own and '#' starting a comment.
std::vector<std::string> lefWords(const std::string &line)
{
  std::vector<std::string> words;
  std::istringstream stream(line);
  for (std::string word; stream >> word;) {
    if (word.front() == '#')
      break;
    if (word.size() > 1 && word.back() == ';') {
      word.pop_back();
      words.push_back(word);
      words.push_back(";");
      continue;
    }
    words.push_back(word);
  }
  return words;
}

}  // namespace

double readLefArea(const std::string &lefPath, const std::string &cell)
{
  std::ifstream file(lefPath);
  if (!file)
    throw Failure("lef: cannot open " + lefPath);

  // gather the words of the macro, from MACRO to its END
  std::vector<std::string> body;
  int macroLine = 0;
  bool inside = false;
  bool closed = false;
  int lineNumber = 0;
  for (std::string line; std::getline(file, line);) {
    ++lineNumber;
    std::vector<std::string> words = lefWords(line);
    if (words.size() >= 2 && words[0] == "MACRO" && words[1] == cell) {
      if (macroLine)
        throw Failure("lef: " + lefPath + " states MACRO " + cell + " twice, at lines " + std::to_string(macroLine)
                      + " and " + std::to_string(lineNumber));
      macroLine = lineNumber;
      inside = true;
      continue;
    }
    if (!inside)
      continue;
    if (words.size() >= 2 && words[0] == "END" && words[1] == cell) {
      inside = false;
      closed = true;
      continue;
    }
    body.insert(body.end(), words.begin(), words.end());
  }
  if (!macroLine)
    throw Failure("lef: " + lefPath + " has no MACRO " + cell);
  if (!closed)
    throw Failure("lef: " + lefPath + " ends inside MACRO " + cell + " opened at line " + std::to_string(macroLine));

  // find the one SIZE statement of the macro
  double area = 0.0;
  int sizes = 0;
  for (std::size_t i = 0; i < body.size(); ++i) {
    if (body[i] != "SIZE")
      continue;
    ++sizes;
    if (i + 4 >= body.size() || body[i + 2] != "BY" || body[i + 4] != ";")
      throw Failure("lef: MACRO " + cell + " has a garbled SIZE statement");
    double width = parseLibertyNumber(body[i + 1], "LEF SIZE width of " + cell);
    double height = parseLibertyNumber(body[i + 3], "LEF SIZE height of " + cell);
    if (!(width > 0.0) || !(height > 0.0))
      throw Failure("lef: MACRO " + cell + " has a SIZE that is not positive");
    area = width * height;
  }
  if (sizes != 1)
    throw Failure("lef: MACRO " + cell + " has " + std::to_string(sizes) + " SIZE statements instead of one");
  return area;
}

}  // namespace otpole
