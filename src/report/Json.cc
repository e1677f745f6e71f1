// JSON reader

#include "report/Json.hh"

#include "common/Failure.hh"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace otpole {

namespace {

// Nest no deeper than this, so that a garbled file cannot exhaust the stack.
constexpr int deepestNesting = 200;

class Parser
{
public:
  Parser(const std::string &text, const std::string &source) : text_(text), source_(source) {}

  JsonValue document()
  {
    JsonValue value = parseValue(0);
    skipBlanks();
    if (at_ != text_.size())
      fail("text after the value");
    return value;
  }

private:
  [[noreturn]] void fail(const std::string &problem) const
  {
    int line = 1;
    for (std::size_t k = 0; k < at_ && k < text_.size(); ++k)
      line += text_[k] == '\n';
    throw Failure(source_ + ":" + std::to_string(line) + ": JSON " + problem);
  }

  void skipBlanks()
  {
    while (at_ < text_.size() && (text_[at_] == ' ' || text_[at_] == '\t' || text_[at_] == '\n' || text_[at_] == '\r'))
      ++at_;
  }

  bool takeWord(const char *word)
  {
    std::string expected = word;
    if (text_.compare(at_, expected.size(), expected) != 0)
      return false;
    at_ += expected.size();
    return true;
  }

  void expect(char c)
  {
    skipBlanks();
    if (at_ >= text_.size() || text_[at_] != c)
      fail(std::string("expects '") + c + "'");
    ++at_;
  }

  JsonValue parseValue(int depth)
  {
    if (depth > deepestNesting)
      fail("nests too deep");
    skipBlanks();
    if (at_ >= text_.size())
      fail("ends where a value should be");
    JsonValue value;
    char c = text_[at_];
    if (c == '{') {
      parseObject(value, depth);
    } else if (c == '[') {
      parseArray(value, depth);
    } else if (c == '"') {
      value.kind = JsonValue::Kind::String;
      value.text = parseString();
    } else if (takeWord("null")) {
      value.kind = JsonValue::Kind::Null;
    } else if (takeWord("true")) {
      value.kind = JsonValue::Kind::Boolean;
      value.boolean = true;
    } else if (takeWord("false")) {
      value.kind = JsonValue::Kind::Boolean;
    } else if (takeWord("NaN")) {
      value.kind = JsonValue::Kind::Number;
      value.number = std::numeric_limits<double>::quiet_NaN();
    } else if (takeWord("Infinity")) {
      value.kind = JsonValue::Kind::Number;
      value.number = std::numeric_limits<double>::infinity();
    } else if (takeWord("-Infinity")) {
      value.kind = JsonValue::Kind::Number;
      value.number = -std::numeric_limits<double>::infinity();
    } else {
      value.kind = JsonValue::Kind::Number;
      value.number = parseNumber();
    }
    return value;
  }

  void parseObject(JsonValue &value, int depth)
  {
    value.kind = JsonValue::Kind::Object;
    ++at_;
    skipBlanks();
    if (at_ < text_.size() && text_[at_] == '}') {
      ++at_;
      return;
    }
    while (true) {
      skipBlanks();
      if (at_ >= text_.size() || text_[at_] != '"')
        fail("expects a member name");
      std::string key = parseString();
      expect(':');
      value.members.emplace_back(key, parseValue(depth + 1));
      skipBlanks();
      if (at_ < text_.size() && text_[at_] == ',') {
        ++at_;
        continue;
      }
      expect('}');
      return;
    }
  }

  void parseArray(JsonValue &value, int depth)
  {
    value.kind = JsonValue::Kind::Array;
    ++at_;
    skipBlanks();
    if (at_ < text_.size() && text_[at_] == ']') {
      ++at_;
      return;
    }
    while (true) {
      value.items.push_back(parseValue(depth + 1));
      skipBlanks();
      if (at_ < text_.size() && text_[at_] == ',') {
        ++at_;
        continue;
      }
      expect(']');
      return;
    }
  }

  double parseNumber()
  {
    // check the grammar, since strtod also reads hex, inf and leading blanks
    std::size_t start = at_;
    if (at_ < text_.size() && text_[at_] == '-')
      ++at_;
    std::size_t digits = at_;
    while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_])))
      ++at_;
    if (at_ == digits)
      fail("expects a value");
    if (at_ < text_.size() && text_[at_] == '.') {
      std::size_t fraction = ++at_;
      while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_])))
        ++at_;
      if (at_ == fraction)
        fail("has a number with no digits after its point");
    }
    if (at_ < text_.size() && (text_[at_] == 'e' || text_[at_] == 'E')) {
      ++at_;
      if (at_ < text_.size() && (text_[at_] == '+' || text_[at_] == '-'))
        ++at_;
      std::size_t exponent = at_;
      while (at_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[at_])))
        ++at_;
      if (at_ == exponent)
        fail("has a number with no exponent digits");
    }
    return std::strtod(text_.substr(start, at_ - start).c_str(), nullptr);
  }

  unsigned hexDigits()
  {
    if (at_ + 4 > text_.size())
      fail("has a short \\u escape");
    unsigned code = 0;
    for (int k = 0; k < 4; ++k) {
      char c = text_[at_++];
      code <<= 4;
      if (c >= '0' && c <= '9')
        code |= unsigned(c - '0');
      else if (c >= 'a' && c <= 'f')
        code |= unsigned(c - 'a' + 10);
      else if (c >= 'A' && c <= 'F')
        code |= unsigned(c - 'A' + 10);
      else
        fail("has a bad \\u escape");
    }
    return code;
  }

  static void appendUtf8(std::string &out, unsigned code)
  {
    if (code < 0x80) {
      out += char(code);
    } else if (code < 0x800) {
      out += char(0xC0 | (code >> 6));
      out += char(0x80 | (code & 0x3F));
    } else if (code < 0x10000) {
      out += char(0xE0 | (code >> 12));
      out += char(0x80 | ((code >> 6) & 0x3F));
      out += char(0x80 | (code & 0x3F));
    } else {
      out += char(0xF0 | (code >> 18));
      out += char(0x80 | ((code >> 12) & 0x3F));
      out += char(0x80 | ((code >> 6) & 0x3F));
      out += char(0x80 | (code & 0x3F));
    }
  }

  std::string parseString()
  {
    ++at_;
    std::string out;
    while (true) {
      if (at_ >= text_.size())
        fail("has an unterminated string");
      char c = text_[at_++];
      if (c == '"')
        return out;
      if (static_cast<unsigned char>(c) < 0x20)
        fail("has a control character in a string");
      if (c != '\\') {
        out += c;
        continue;
      }
      if (at_ >= text_.size())
        fail("has an unterminated string");
      char escape = text_[at_++];
      switch (escape) {
      case '"': out += '"'; break;
      case '\\': out += '\\'; break;
      case '/': out += '/'; break;
      case 'b': out += '\b'; break;
      case 'f': out += '\f'; break;
      case 'n': out += '\n'; break;
      case 'r': out += '\r'; break;
      case 't': out += '\t'; break;
      case 'u': {
        unsigned code = hexDigits();
        // join a surrogate pair into one code point
        if (code >= 0xD800 && code < 0xDC00 && text_.compare(at_, 2, "\\u") == 0) {
          at_ += 2;
          unsigned low = hexDigits();
          if (low < 0xDC00 || low >= 0xE000)
            fail("has an unpaired surrogate");
          code = 0x10000 + ((code - 0xD800) << 10) + (low - 0xDC00);
        }
        appendUtf8(out, code);
        break;
      }
      default:
        fail(std::string("has an unknown escape \\") + escape);
      }
    }
  }

  const std::string &text_;
  const std::string &source_;
  std::size_t at_ = 0;
};

}  // namespace

const JsonValue *JsonValue::find(const std::string &key) const
{
  if (kind != Kind::Object)
    return nullptr;
  for (const auto &member : members)
    if (member.first == key)
      return &member.second;
  return nullptr;
}

JsonValue parseJson(const std::string &text, const std::string &source)
{
  return Parser(text, source).document();
}

JsonValue readJsonFile(const std::string &path)
{
  std::ifstream file(path, std::ios::binary);
  if (!file)
    throw Failure(path + ": cannot open");
  std::ostringstream text;
  text << file.rdbuf();
  return parseJson(text.str(), path);
}

}  // namespace otpole
