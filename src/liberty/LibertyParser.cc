// Liberty syntax reader

#include "liberty/LibertyParser.hh"

#include "common/Failure.hh"

#include <zlib.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <memory>

namespace otpole {

namespace {

enum class TokenKind { Word, String, Punctuation, End };

struct Token
{
  TokenKind kind = TokenKind::End;
  std::string text;
  int line = 0;
};

// Fills a buffer and returns the byte count, 0 at the end of the input.
using ByteReader = std::function<std::size_t(char *, std::size_t)>;

bool isPunctuation(int c)
{
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool isSpace(int c)
{
  return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v';
}

class Lexer
{
public:
  Lexer(ByteReader reader, std::string source) : reader_(std::move(reader)), source_(std::move(source)) {}

  const std::string &source() const { return source_; }

  Token next()
  {
    skipSpaceAndComments();
    Token token;
    token.line = line_;
    int c = get();
    if (c < 0)
      return token;

    // read a quoted string
    if (c == '"') {
      token.kind = TokenKind::String;
      for (;;) {
        c = get();
        if (c < 0)
          fail(token.line, "truncated: the file ends inside a string");
        if (c == '"')
          break;
        if (c == '\\' && continuesLine())
          continue;
        token.text.push_back(char(c));
      }
      return token;
    }

    // read one punctuation mark
    if (isPunctuation(c)) {
      token.kind = TokenKind::Punctuation;
      token.text.push_back(char(c));
      return token;
    }
    if (c == '\\')
      fail(line_, "a backslash that does not end a line");

    // read a bare word
    token.kind = TokenKind::Word;
    token.text.push_back(char(c));
    for (;;) {
      int p = peek();
      if (p < 0 || isSpace(p) || isPunctuation(p) || p == '"' || p == '\\')
        break;
      token.text.push_back(char(get()));
    }
    return token;
  }

  [[noreturn]] void fail(int line, const std::string &message) const
  {
    throw Failure("liberty: " + source_ + ":" + std::to_string(line) + ": " + message);
  }

private:
  int peek()
  {
    if (position_ == size_ && !refill())
      return -1;
    return static_cast<unsigned char>(buffer_[position_]);
  }

  int get()
  {
    int c = peek();
    if (c < 0)
      return c;
    ++position_;
    if (c == '\n')
      ++line_;
    return c;
  }

  bool refill()
  {
    if (ended_)
      return false;
    size_ = reader_(buffer_, sizeof buffer_);
    position_ = 0;
    if (size_ == 0)
      ended_ = true;
    return size_ > 0;
  }

  // Consume the rest of a line after a backslash, which Liberty reads as a continuation.
  bool continuesLine()
  {
    while (peek() == ' ' || peek() == '\t' || peek() == '\r')
      get();
    if (peek() != '\n')
      return false;
    get();
    return true;
  }

  void skipSpaceAndComments()
  {
    for (;;) {
      int c = peek();
      if (c < 0)
        return;
      if (isSpace(c)) {
        get();
        continue;
      }
      if (c == '\\') {
        int line = line_;
        get();
        if (!continuesLine())
          fail(line, "a backslash that does not end a line");
        continue;
      }
      if (c == '/') {
        // look past the slash for a comment opener
        get();
        if (peek() != '*')
          fail(line_, "a stray '/'");
        get();
        int line = line_;
        int previous = 0;
        for (;;) {
          int d = get();
          if (d < 0)
            fail(line, "truncated: the file ends inside a comment");
          if (previous == '*' && d == '/')
            break;
          previous = d;
        }
        continue;
      }
      return;
    }
  }

  ByteReader reader_;
  std::string source_;
  char buffer_[1 << 16];
  std::size_t size_ = 0;
  std::size_t position_ = 0;
  bool ended_ = false;
  int line_ = 1;
};

class Parser
{
public:
  Parser(Lexer &lexer, const LibertyFilter &filter) : lexer_(lexer), filter_(filter) {}

  LibertyGroup parseLibrary()
  {
    // open the library group
    Token head = lexer_.next();
    if (head.kind == TokenKind::End)
      lexer_.fail(head.line, "the file is empty");
    if (head.kind != TokenKind::Word || head.text != "library")
      lexer_.fail(head.line, "expected 'library' but found '" + head.text + "'");
    expect("(");
    LibertyGroup library;
    library.type = head.text;
    library.line = head.line;
    library.arguments = parseArguments(true);
    expect("{");
    parseBody(library, true);

    // refuse anything after it
    Token rest = lexer_.next();
    if (rest.kind != TokenKind::End)
      lexer_.fail(rest.line, "text after the library group: '" + rest.text + "'");
    return library;
  }

private:
  void expect(const char *punctuation)
  {
    Token token = lexer_.next();
    if (token.kind == TokenKind::End)
      lexer_.fail(token.line, std::string("truncated: the file ends where '") + punctuation + "' belongs");
    if (token.kind != TokenKind::Punctuation || token.text != punctuation)
      lexer_.fail(token.line, std::string("expected '") + punctuation + "' but found '" + token.text + "'");
  }

  std::vector<std::string> parseArguments(bool keep)
  {
    std::vector<std::string> arguments;
    Token token = lexer_.next();
    if (token.kind == TokenKind::Punctuation && token.text == ")")
      return arguments;
    for (;;) {
      if (token.kind == TokenKind::End)
        lexer_.fail(token.line, "truncated: the file ends inside an argument list");
      if (token.kind == TokenKind::Punctuation)
        lexer_.fail(token.line, "expected an argument but found '" + token.text + "'");
      if (keep)
        arguments.push_back(std::move(token.text));

      // take a comma or the closing parenthesis
      Token separator = lexer_.next();
      if (separator.kind == TokenKind::End)
        lexer_.fail(separator.line, "truncated: the file ends inside an argument list");
      if (separator.kind == TokenKind::Punctuation && separator.text == ")")
        return arguments;
      if (separator.kind != TokenKind::Punctuation || separator.text != ",")
        lexer_.fail(separator.line, "expected ',' or ')' but found '" + separator.text + "'");
      token = lexer_.next();
    }
  }

  void parseBody(LibertyGroup &group, bool keep)
  {
    for (;;) {
      Token name = lexer_.next();
      if (name.kind == TokenKind::End)
        lexer_.fail(name.line, "truncated: the file ends inside group '" + group.type + "' opened at line "
                                   + std::to_string(group.line));
      if (name.kind == TokenKind::Punctuation && name.text == "}")
        return;
      if (name.kind != TokenKind::Word)
        lexer_.fail(name.line, "expected an attribute or group name but found '" + name.text + "'");

      Token after = lexer_.next();
      if (after.kind == TokenKind::End)
        lexer_.fail(after.line, "truncated: the file ends after '" + name.text + "'");

      // read a simple attribute
      if (after.kind == TokenKind::Punctuation && after.text == ":") {
        Token value = lexer_.next();
        if (value.kind == TokenKind::End)
          lexer_.fail(value.line, "truncated: the file ends after '" + name.text + " :'");
        if (value.kind == TokenKind::Punctuation)
          lexer_.fail(value.line, "expected a value of '" + name.text + "' but found '" + value.text + "'");
        expect(";");
        if (keep)
          group.attributes.push_back({name.text, {std::move(value.text)}, false, name.line});
        continue;
      }
      if (after.kind != TokenKind::Punctuation || after.text != "(")
        lexer_.fail(after.line, "expected ':' or '(' after '" + name.text + "' but found '" + after.text + "'");

      // read the arguments, keeping them where the filter asks
      bool keepArguments = keep && (!filter_.keepArguments || filter_.keepArguments(group, name.text));
      std::vector<std::string> arguments = parseArguments(keep);
      Token close = lexer_.next();
      if (close.kind == TokenKind::End)
        lexer_.fail(close.line, "truncated: the file ends after '" + name.text + " (...)'");

      // store a complex attribute
      if (close.kind == TokenKind::Punctuation && close.text == ";") {
        if (keep) {
          LibertyAttribute attribute{name.text, {}, true, name.line};
          if (keepArguments)
            attribute.values = std::move(arguments);
          group.attributes.push_back(std::move(attribute));
        }
        continue;
      }
      if (close.kind != TokenKind::Punctuation || close.text != "{")
        lexer_.fail(close.line, "expected ';' or '{' after '" + name.text + " (...)' but found '" + close.text + "'");

      // read a nested group
      LibertyGroup child;
      child.type = name.text;
      child.arguments = std::move(arguments);
      child.line = name.line;
      bool keepChild = keep && (!filter_.keepGroup || filter_.keepGroup(group, child));
      parseBody(child, keepChild);
      if (keepChild)
        group.groups.push_back(std::move(child));
    }
  }

  Lexer &lexer_;
  const LibertyFilter &filter_;
};

struct GzCloser
{
  void operator()(gzFile_s *file) const { gzclose(file); }
};

}  // namespace

std::string LibertyGroup::name() const
{
  return arguments.empty() ? std::string() : arguments.front();
}

const LibertyAttribute *LibertyGroup::find(const std::string &attribute) const
{
  const LibertyAttribute *found = nullptr;
  for (const LibertyAttribute &candidate : attributes) {
    if (candidate.name != attribute)
      continue;
    if (found)
      throw Failure("liberty: '" + attribute + "' stated twice in " + type + " (" + name() + ") at lines "
                    + std::to_string(found->line) + " and " + std::to_string(candidate.line));
    found = &candidate;
  }
  return found;
}

const std::string &LibertyGroup::value(const std::string &attribute) const
{
  const LibertyAttribute *found = find(attribute);
  if (!found)
    throw Failure("liberty: " + type + " (" + name() + ") at line " + std::to_string(line) + " has no '" + attribute
                  + "'");
  if (found->complex || found->values.size() != 1)
    throw Failure("liberty: '" + attribute + "' at line " + std::to_string(found->line) + " is not a simple attribute");
  return found->values.front();
}

std::vector<const LibertyGroup *> LibertyGroup::children(const std::string &groupType) const
{
  std::vector<const LibertyGroup *> found;
  for (const LibertyGroup &group : groups)
    if (group.type == groupType)
      found.push_back(&group);
  return found;
}

LibertyGroup readLibertyFile(const std::string &path, const LibertyFilter &filter)
{
  // open through zlib, which passes plain files through unchanged
  std::unique_ptr<gzFile_s, GzCloser> file(gzopen(path.c_str(), "rb"));
  if (!file)
    throw Failure("liberty: cannot open " + path + ": " + std::strerror(errno));
  gzbuffer(file.get(), 1 << 17);

  // read in chunks and stop on a damaged or cut gzip stream
  ByteReader reader = [&](char *buffer, std::size_t size) -> std::size_t {
    int count = gzread(file.get(), buffer, unsigned(size));
    int code = Z_OK;
    const char *message = gzerror(file.get(), &code);
    if (count < 0 || (code != Z_OK && code != Z_STREAM_END))
      throw Failure("liberty: " + path + ": truncated or damaged compressed data (" + message + ")");
    return std::size_t(count);
  };
  Lexer lexer(reader, path);
  return Parser(lexer, filter).parseLibrary();
}

LibertyGroup parseLibertyText(const std::string &text, const LibertyFilter &filter)
{
  std::size_t offset = 0;
  ByteReader reader = [&](char *buffer, std::size_t size) -> std::size_t {
    std::size_t count = std::min(size, text.size() - offset);
    std::memcpy(buffer, text.data() + offset, count);
    offset += count;
    return count;
  };
  Lexer lexer(reader, "(text)");
  return Parser(lexer, filter).parseLibrary();
}

double parseLibertyNumber(const std::string &text, const std::string &what)
{
  // accept the whole text as one finite number
  std::size_t begin = text.find_first_not_of(" \t\r\n");
  std::size_t end = text.find_last_not_of(" \t\r\n");
  if (begin == std::string::npos)
    throw Failure("liberty: " + what + " is empty");
  std::string trimmed = text.substr(begin, end - begin + 1);
  char *stop = nullptr;
  errno = 0;
  double number = std::strtod(trimmed.c_str(), &stop);
  if (stop != trimmed.c_str() + trimmed.size() || errno == ERANGE || !std::isfinite(number))
    throw Failure("liberty: " + what + " is not a number: '" + text + "'");
  return number;
}

std::vector<double> parseLibertyNumberList(const std::string &text, const std::string &what)
{
  std::vector<double> numbers;
  std::size_t start = 0;
  for (;;) {
    std::size_t comma = text.find(',', start);
    std::string entry = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    numbers.push_back(parseLibertyNumber(entry, what + " entry " + std::to_string(numbers.size() + 1)));
    if (comma == std::string::npos)
      return numbers;
    start = comma + 1;
  }
}

}  // namespace otpole
