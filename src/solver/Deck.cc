// SPICE deck reader

#include "solver/Deck.hh"

#include "common/Failure.hh"
#include "common/Text.hh"
#include "solver/SpiceNumber.hh"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace otpole {

namespace {

// Deeper nesting of includes or instances than this is taken as a loop.
const int maxNestingDepth = 16;

const std::string devicePrefix = "sky130_fd_pr__";

std::string trimmed(const std::string &text)
{
  std::size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos)
    return "";
  std::size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

bool isGround(const std::string &node)
{
  std::string name = lowerCase(node);
  return name == "0" || name == "gnd";
}

[[noreturn]] void fail(const DeckLocation &where, const std::string &message)
{
  throw Failure(where.text() + ": " + message);
}

// One card after continuation lines are joined and comments removed.
struct Line
{
  std::string text;
  DeckLocation where;
};

struct Token
{
  enum class Kind { Word, Equals, Open, Close };
  Kind kind;
  std::string text;
};

// Split a card into words and the symbols =, ( and ). Commas separate words as blanks do.
std::vector<Token> tokenize(const std::string &text)
{
  std::vector<Token> tokens;
  std::string word;
  auto flush = [&]() {
    if (!word.empty())
      tokens.push_back({Token::Kind::Word, word});
    word.clear();
  };
  for (char c : text) {
    if (std::isspace(static_cast<unsigned char>(c)) || c == ',') {
      flush();
    } else if (c == '=' || c == '(' || c == ')') {
      flush();
      Token::Kind kind = c == '=' ? Token::Kind::Equals : c == '(' ? Token::Kind::Open : Token::Kind::Close;
      tokens.push_back({kind, std::string(1, c)});
    } else {
      word += c;
    }
  }
  flush();
  return tokens;
}

// Remove a ; comment, or a $ comment that starts a word.
std::string withoutInlineComment(const std::string &text)
{
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] == ';')
      return text.substr(0, i);
    if (text[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
      return text.substr(0, i);
  }
  return text;
}

double number(const std::string &text, const DeckLocation &where, const std::string &what)
{
  auto value = readSpiceNumber(text);
  if (!value)
    fail(where, what + " is not a number: '" + text + "'");
  return *value;
}

// Text after the first word of a card, with quotes removed.
std::string argumentText(const std::string &text)
{
  std::size_t space = text.find_first_of(" \t");
  if (space == std::string::npos)
    return "";
  std::string rest = trimmed(text.substr(space));
  if (rest.size() >= 2 && (rest.front() == '"' || rest.front() == '\'') && rest.back() == rest.front())
    rest = rest.substr(1, rest.size() - 2);
  return rest;
}

struct InstanceCard
{
  std::string name;
  std::vector<std::string> nodes;
  std::string subcircuit;
  std::vector<std::pair<std::string, std::string>> parameters;
  DeckLocation where;
};

// The cards of the top level or of one .subckt, with local node names.
struct Body
{
  std::string name;
  std::vector<std::string> ports;
  std::vector<ResistorCard> resistors;
  std::vector<CapacitorCard> capacitors;
  std::vector<VoltageSourceCard> sources;
  std::vector<InstanceCard> instances;
  DeckLocation where;
};

class Reader
{
public:
  Deck deck;

  void readText(const std::string &text, const std::string &file, const std::filesystem::path &directory,
                int depth, bool hasTitle);
  void finish();

private:
  void readLine(const Line &line, const std::filesystem::path &directory, int depth);
  void readDotCard(const Line &line, const std::vector<Token> &tokens, const std::filesystem::path &directory,
                   int depth);
  void readElement(const Line &line, const std::vector<Token> &tokens);
  void readSource(const Line &line, const std::vector<Token> &tokens);
  void readInstance(const Line &line, const std::vector<Token> &tokens);
  void readOptions(const Line &line, const std::vector<Token> &tokens);
  void readInitialConditions(const Line &line, const std::vector<Token> &tokens);
  void flatten(const Body &body, const std::string &prefix, const std::vector<std::string> &actual, int depth);
  void addMosfet(const InstanceCard &instance, const std::string &name, const std::vector<std::string> &nodes);

  Body top_;
  std::map<std::string, Body> subcircuits_;
  Body *current_ = &top_;
  bool inControl_ = false;
  bool ended_ = false;
};

void Reader::readText(const std::string &text, const std::string &file, const std::filesystem::path &directory,
                      int depth, bool hasTitle)
{
  std::istringstream stream(text);
  std::string physical;
  int number = 0;
  std::optional<Line> pending;

  // join continuation lines into cards
  auto flush = [&]() {
    if (pending && !ended_)
      readLine(*pending, directory, depth);
    pending.reset();
  };
  while (std::getline(stream, physical)) {
    ++number;
    if (!physical.empty() && physical.back() == '\r')
      physical.pop_back();
    if (hasTitle && number == 1) {
      deck.title = trimmed(physical);
      continue;
    }
    std::string content = trimmed(physical);
    if (content.empty() || content[0] == '*')
      continue;

    // append a continuation line
    if (content[0] == '+' && !inControl_) {
      if (!pending)
        fail({file, number}, "continuation line with no card before it");
      pending->text += " " + trimmed(withoutInlineComment(content.substr(1)));
      continue;
    }

    // read the card before this line, which may open a .control block or end the deck
    flush();
    if (ended_)
      break;

    // skip a .control block
    if (inControl_) {
      std::vector<Token> words = tokenize(content);
      if (!words.empty() && lowerCase(words.front().text) == ".endc")
        inControl_ = false;
      continue;
    }

    content = trimmed(withoutInlineComment(content));
    if (!content.empty())
      pending = Line{content, {file, number}};
  }
  flush();
}

void Reader::readLine(const Line &line, const std::filesystem::path &directory, int depth)
{
  std::vector<Token> tokens = tokenize(line.text);
  if (tokens.empty())
    return;
  if (tokens.front().kind != Token::Kind::Word)
    fail(line.where, "card starts with '" + tokens.front().text + "'");
  if (tokens.front().text[0] == '.')
    readDotCard(line, tokens, directory, depth);
  else
    readElement(line, tokens);
}

void Reader::readDotCard(const Line &line, const std::vector<Token> &tokens, const std::filesystem::path &directory,
                         int depth)
{
  std::string card = lowerCase(tokens.front().text);
  const DeckLocation &where = line.where;

  // take the cards allowed inside a subcircuit
  if (card == ".ends") {
    if (current_ == &top_)
      fail(where, ".ends with no .subckt");
    if (tokens.size() > 1 && lowerCase(tokens[1].text) != lowerCase(current_->name))
      fail(where, ".ends " + tokens[1].text + " closes .subckt " + current_->name);
    current_ = &top_;
    return;
  }
  if (current_ != &top_)
    fail(where, "card " + tokens.front().text + " inside .subckt " + current_->name);

  if (card == ".subckt") {
    if (tokens.size() < 2)
      fail(where, ".subckt with no name");
    Body body;
    body.name = tokens[1].text;
    body.where = where;
    for (std::size_t i = 2; i < tokens.size(); ++i) {
      if (tokens[i].kind != Token::Kind::Word || (i + 1 < tokens.size() && tokens[i + 1].kind == Token::Kind::Equals))
        fail(where, "parameters on .subckt " + body.name + " are not supported");
      body.ports.push_back(tokens[i].text);
    }
    std::string key = lowerCase(body.name);
    if (subcircuits_.count(key))
      fail(where, "subcircuit " + body.name + " is defined twice");
    current_ = &(subcircuits_[key] = std::move(body));
    return;
  }
  if (card == ".include" || card == ".inc") {
    std::string target = argumentText(line.text);
    if (target.empty())
      fail(where, ".include with no file");
    if (depth + 1 > maxNestingDepth)
      fail(where, "includes nest deeper than " + std::to_string(maxNestingDepth) + " files");
    std::filesystem::path path(target);
    if (path.is_relative())
      path = directory / path;
    std::ifstream file(path);
    if (!file)
      fail(where, "cannot read included file " + path.string());
    std::stringstream text;
    text << file.rdbuf();
    readText(text.str(), path.string(), path.parent_path(), depth + 1, false);

    // refuse a subcircuit that the included file leaves open
    // Name the included file here, since the including deck's next card would be blamed otherwise.
    if (current_ != &top_)
      fail(current_->where, ".subckt " + current_->name + " has no .ends before the end of the file");
    ended_ = false;
    return;
  }
  if (card == ".lib") {
    std::string rest = argumentText(line.text);
    std::istringstream words(rest);
    LibraryCard library;
    words >> library.path >> library.section;
    std::string extra;
    if (library.section.empty() || (words >> extra))
      fail(where, ".lib needs a file and a section");
    deck.libraries.push_back(library);
    return;
  }
  if (card == ".temp") {
    if (tokens.size() != 2)
      fail(where, ".temp needs one value");
    deck.temperature = number(tokens[1].text, where, "temperature");
    return;
  }
  if (card == ".options" || card == ".option") {
    readOptions(line, tokens);
    return;
  }
  if (card == ".tran") {
    std::vector<double> values;
    for (std::size_t i = 1; i < tokens.size(); ++i) {
      if (tokens[i].kind != Token::Kind::Word)
        fail(where, ".tran takes numbers only");
      values.push_back(number(tokens[i].text, where, ".tran value"));
    }
    if (values.size() < 2 || values.size() > 4)
      fail(where, ".tran needs TSTEP TSTOP [TSTART [TMAX]]");
    deck.tran.present = true;
    deck.tran.step = values[0];
    deck.tran.stop = values[1];
    deck.tran.start = values.size() > 2 ? values[2] : 0.0;
    deck.tran.maxStep = values.size() > 3 ? values[3] : 0.0;
    if (!(deck.tran.step > 0) || !(deck.tran.stop > deck.tran.start) || deck.tran.start < 0 || deck.tran.maxStep < 0)
      fail(where, ".tran values out of order");
    return;
  }
  if (card == ".meas" || card == ".measure") {
    deck.measures.push_back(line.text);
    return;
  }
  if (card == ".ic") {
    readInitialConditions(line, tokens);
    return;
  }
  if (card == ".control") {
    inControl_ = true;
    return;
  }
  if (card == ".end") {
    ended_ = true;
    return;
  }
  fail(where, "unsupported card " + tokens.front().text);
}

void Reader::readOptions(const Line &line, const std::vector<Token> &tokens)
{
  // Options that change nothing the solver computes. Any other key fails.
  static const std::set<std::string> harmless = {"acct", "noacct", "nomod", "nopage", "noinit", "numdgt",
                                                 "savecurrents", "warn"};
  for (std::size_t i = 1; i < tokens.size(); ++i) {
    if (tokens[i].kind != Token::Kind::Word)
      fail(line.where, "garbled .options");
    std::string key = lowerCase(tokens[i].text);
    std::optional<std::string> value;
    if (i + 1 < tokens.size() && tokens[i + 1].kind == Token::Kind::Equals) {
      if (i + 2 >= tokens.size() || tokens[i + 2].kind != Token::Kind::Word)
        fail(line.where, "option " + key + " has no value");
      value = tokens[i + 2].text;
      i += 2;
    }
    double *target = nullptr;
    if (key == "reltol")
      target = &deck.options.reltol;
    else if (key == "abstol")
      target = &deck.options.abstol;
    else if (key == "vntol")
      target = &deck.options.vntol;
    else if (key == "chgtol")
      target = &deck.options.chgtol;
    else if (key == "trtol")
      target = &deck.options.trtol;
    else if (key == "gmin")
      target = &deck.options.gmin;
    if (target) {
      if (!value)
        fail(line.where, "option " + key + " has no value");
      *target = number(*value, line.where, "option " + key);
      if (!(*target > 0))
        fail(line.where, "option " + key + " must be positive");
      continue;
    }

    // accept the settings the solver already follows
    if (key == "method" && value && lowerCase(*value) == "trap") {
      deck.ignoredOptions.push_back(key);
      continue;
    }
    if (key == "scale" && value && std::abs(number(*value, line.where, "option scale") - 1e-6) < 1e-18) {
      deck.ignoredOptions.push_back(key);
      continue;
    }
    if (harmless.count(key)) {
      deck.ignoredOptions.push_back(key);
      continue;
    }
    fail(line.where, "unsupported option " + key);
  }
}

void Reader::readInitialConditions(const Line &line, const std::vector<Token> &tokens)
{
  // read groups of v ( node ) = value
  std::size_t i = 1;
  while (i < tokens.size()) {
    if (i + 5 > tokens.size() || lowerCase(tokens[i].text) != "v" || tokens[i + 1].kind != Token::Kind::Open
        || tokens[i + 2].kind != Token::Kind::Word || tokens[i + 3].kind != Token::Kind::Close
        || tokens[i + 4].kind != Token::Kind::Equals || i + 5 >= tokens.size())
      fail(line.where, ".ic takes V(node)=value only");
    InitialCondition condition;
    condition.node = isGround(tokens[i + 2].text) ? "0" : tokens[i + 2].text;
    condition.voltage = number(tokens[i + 5].text, line.where, ".ic value");
    condition.where = line.where;
    if (condition.node == "0")
      fail(line.where, ".ic on the ground node");
    deck.initialConditions.push_back(condition);
    i += 6;
  }
  if (i == 1)
    fail(line.where, ".ic with no value");
}

void Reader::readElement(const Line &line, const std::vector<Token> &tokens)
{
  const DeckLocation &where = line.where;
  const std::string &name = tokens.front().text;
  char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));

  if (kind == 'r' || kind == 'c') {
    if (tokens.size() != 4 || tokens[1].kind != Token::Kind::Word || tokens[2].kind != Token::Kind::Word
        || tokens[3].kind != Token::Kind::Word)
      fail(where, "element " + name + " needs two nodes and a value only");
    double value = number(tokens[3].text, where, "value of " + name);
    if (kind == 'r') {
      if (!(value > 0))
        fail(where, "resistor " + name + " is not positive");
      current_->resistors.push_back({name, tokens[1].text, tokens[2].text, value, where});
    } else {
      if (value < 0)
        fail(where, "capacitor " + name + " is negative");
      current_->capacitors.push_back({name, tokens[1].text, tokens[2].text, value, where});
    }
    return;
  }
  if (kind == 'v') {
    readSource(line, tokens);
    return;
  }
  if (kind == 'x') {
    readInstance(line, tokens);
    return;
  }
  fail(where, "unsupported element " + name);
}

void Reader::readSource(const Line &line, const std::vector<Token> &tokens)
{
  const DeckLocation &where = line.where;
  const std::string &name = tokens.front().text;
  if (tokens.size() < 4 || tokens[1].kind != Token::Kind::Word || tokens[2].kind != Token::Kind::Word)
    fail(where, "source " + name + " needs two nodes and a value");
  VoltageSourceCard source;
  source.name = name;
  source.positive = tokens[1].text;
  source.negative = tokens[2].text;
  source.where = where;

  std::size_t i = 3;
  std::string word = lowerCase(tokens[i].text);
  if (word == "dc") {
    if (tokens.size() != 5 || tokens[4].kind != Token::Kind::Word)
      fail(where, "source " + name + " needs one DC value");
    source.value = number(tokens[4].text, where, "value of " + name);
  } else if (word == "pwl") {
    // read the corners of pwl ( t1 v1 t2 v2 ... )
    if (i + 1 >= tokens.size() || tokens[i + 1].kind != Token::Kind::Open || tokens.back().kind != Token::Kind::Close)
      fail(where, "source " + name + " has a garbled pwl()");
    std::vector<double> numbers;
    for (std::size_t k = i + 2; k + 1 < tokens.size(); ++k) {
      if (tokens[k].kind != Token::Kind::Word)
        fail(where, "source " + name + " has a garbled pwl()");
      numbers.push_back(number(tokens[k].text, where, "pwl value of " + name));
    }
    if (numbers.size() < 2 || numbers.size() % 2 != 0)
      fail(where, "source " + name + " needs time and value pairs in pwl()");
    source.piecewise = true;
    for (std::size_t k = 0; k < numbers.size(); k += 2) {
      if (!source.times.empty() && !(numbers[k] > source.times.back()))
        fail(where, "pwl times of " + name + " do not increase");
      if (numbers[k] < 0)
        fail(where, "pwl time of " + name + " is negative");
      source.times.push_back(numbers[k]);
      source.values.push_back(numbers[k + 1]);
    }
    source.value = source.values.front();
  } else {
    if (tokens.size() != 4 || tokens[3].kind != Token::Kind::Word)
      fail(where, "source " + name + " needs one value, DC value or pwl(...)");
    source.value = number(tokens[3].text, where, "value of " + name);
  }
  current_->sources.push_back(source);
}

void Reader::readInstance(const Line &line, const std::vector<Token> &tokens)
{
  InstanceCard instance;
  instance.name = tokens.front().text;
  instance.where = line.where;

  // split the words into nodes, the subcircuit name and parameters
  std::vector<std::string> words;
  std::size_t i = 1;
  while (i < tokens.size() && !(i + 1 < tokens.size() && tokens[i + 1].kind == Token::Kind::Equals)) {
    if (tokens[i].kind != Token::Kind::Word)
      fail(line.where, "instance " + instance.name + " is garbled");
    words.push_back(tokens[i].text);
    ++i;
  }
  while (i < tokens.size()) {
    if (i + 2 >= tokens.size() || tokens[i].kind != Token::Kind::Word || tokens[i + 1].kind != Token::Kind::Equals
        || tokens[i + 2].kind != Token::Kind::Word)
      fail(line.where, "instance " + instance.name + " has a garbled parameter");
    instance.parameters.emplace_back(lowerCase(tokens[i].text), tokens[i + 2].text);
    i += 3;
  }
  if (words.size() < 2)
    fail(line.where, "instance " + instance.name + " needs nodes and a subcircuit name");
  instance.subcircuit = words.back();
  words.pop_back();
  instance.nodes = words;
  current_->instances.push_back(instance);
}

void Reader::addMosfet(const InstanceCard &instance, const std::string &name, const std::vector<std::string> &nodes)
{
  const DeckLocation &where = instance.where;
  if (nodes.size() != 4)
    fail(where, "transistor " + instance.name + " needs four nodes (d g s b)");
  MosfetCard mosfet;
  mosfet.name = name;
  mosfet.drain = nodes[0];
  mosfet.gate = nodes[1];
  mosfet.source = nodes[2];
  mosfet.bulk = nodes[3];
  mosfet.geometry.model = lowerCase(instance.subcircuit);
  mosfet.where = where;

  // read the geometry parameters
  bool haveWidth = false, haveLength = false;
  double m = 1.0, mult = 1.0;
  for (const auto &[key, text] : instance.parameters) {
    double value = number(text, where, "parameter " + key + " of " + instance.name);
    if (key == "w") {
      mosfet.geometry.width = value;
      haveWidth = true;
    } else if (key == "l") {
      mosfet.geometry.length = value;
      haveLength = true;
    } else if (key == "ad") {
      mosfet.drainArea = value;
    } else if (key == "as") {
      mosfet.sourceArea = value;
    } else if (key == "pd") {
      mosfet.drainPerimeter = value;
    } else if (key == "ps") {
      mosfet.sourcePerimeter = value;
    } else if (key == "nf") {
      if (value < 1 || value != static_cast<double>(static_cast<long>(value)) || value > 1000)
        fail(where, "nf of " + instance.name + " is not a whole number of fingers");
      mosfet.geometry.fingers = static_cast<int>(value);
    } else if (key == "m") {
      m = value;
    } else if (key == "mult") {
      mult = value;
    } else {
      fail(where, "unsupported parameter " + key + " on transistor " + instance.name);
    }
  }
  if (!haveWidth || !haveLength)
    fail(where, "transistor " + instance.name + " needs w and l");
  if (!(mosfet.geometry.width > 0) || !(mosfet.geometry.length > 0))
    fail(where, "transistor " + instance.name + " has a size that is not positive");
  if (mosfet.drainArea < 0 || mosfet.sourceArea < 0 || mosfet.drainPerimeter < 0 || mosfet.sourcePerimeter < 0)
    fail(where, "transistor " + instance.name + " has a negative junction size");
  mosfet.multiplier = m * mult;
  if (!(mosfet.multiplier > 0))
    fail(where, "multiplier of " + instance.name + " is not positive");
  deck.mosfets.push_back(mosfet);
}

void Reader::flatten(const Body &body, const std::string &prefix, const std::vector<std::string> &actual, int depth)
{
  // map local node names to flat ones
  std::map<std::string, std::size_t> portIndex;
  for (std::size_t i = 0; i < body.ports.size(); ++i)
    portIndex[lowerCase(body.ports[i])] = i;
  auto node = [&](const std::string &local) -> std::string {
    if (isGround(local))
      return "0";
    if (prefix.empty())
      return local;
    auto port = portIndex.find(lowerCase(local));
    if (port != portIndex.end())
      return actual[port->second];
    return prefix + "." + local;
  };
  auto element = [&](const std::string &name) { return prefix.empty() ? name : prefix + "." + name; };

  // copy the elements
  for (ResistorCard resistor : body.resistors) {
    resistor.name = element(resistor.name);
    resistor.nodeA = node(resistor.nodeA);
    resistor.nodeB = node(resistor.nodeB);
    deck.resistors.push_back(resistor);
  }
  for (CapacitorCard capacitor : body.capacitors) {
    capacitor.name = element(capacitor.name);
    capacitor.nodeA = node(capacitor.nodeA);
    capacitor.nodeB = node(capacitor.nodeB);
    deck.capacitors.push_back(capacitor);
  }
  for (VoltageSourceCard source : body.sources) {
    source.name = element(source.name);
    source.positive = node(source.positive);
    source.negative = node(source.negative);
    deck.sources.push_back(source);
  }

  // expand the instances
  for (const InstanceCard &instance : body.instances) {
    std::vector<std::string> nodes;
    for (const std::string &local : instance.nodes)
      nodes.push_back(node(local));
    auto definition = subcircuits_.find(lowerCase(instance.subcircuit));
    if (definition != subcircuits_.end()) {
      const Body &child = definition->second;
      if (!instance.parameters.empty())
        fail(instance.where, "parameters on instance " + instance.name + " of " + child.name + " are not supported");
      if (nodes.size() != child.ports.size())
        fail(instance.where, "instance " + instance.name + " gives " + std::to_string(nodes.size())
                                 + " nodes to " + child.name + ", which has " + std::to_string(child.ports.size()));
      if (depth + 1 > maxNestingDepth)
        fail(instance.where, "instances nest deeper than " + std::to_string(maxNestingDepth) + " levels");
      flatten(child, element(instance.name), nodes, depth + 1);
    } else if (lowerCase(instance.subcircuit).compare(0, devicePrefix.size(), devicePrefix) == 0) {
      addMosfet(instance, element(instance.name), nodes);
    } else {
      fail(instance.where, "undefined subcircuit " + instance.subcircuit + " in instance " + instance.name);
    }
  }
}

void Reader::finish()
{
  if (current_ != &top_)
    fail(current_->where, ".subckt " + current_->name + " has no .ends");
  if (inControl_)
    fail({deck.path, 0}, ".control has no .endc");
  flatten(top_, "", {}, 0);

  // check that flat names are unique
  std::set<std::string> names;
  auto check = [&](const std::string &name, const DeckLocation &where) {
    if (!names.insert(lowerCase(name)).second)
      fail(where, "element name " + name + " is used twice");
  };
  for (const auto &card : deck.resistors)
    check(card.name, card.where);
  for (const auto &card : deck.capacitors)
    check(card.name, card.where);
  for (const auto &card : deck.sources)
    check(card.name, card.where);
  for (const auto &card : deck.mosfets)
    check(card.name, card.where);
}

}  // namespace

std::string DeckLocation::text() const
{
  return file + ":" + std::to_string(line);
}

std::vector<Geometry> Deck::geometries() const
{
  std::set<Geometry> distinct;
  for (const MosfetCard &mosfet : mosfets)
    distinct.insert(mosfet.geometry);
  return {distinct.begin(), distinct.end()};
}

Deck parseDeckText(const std::string &text, const std::string &name, const std::string &directory)
{
  Reader reader;
  reader.deck.path = name;
  reader.readText(text, name, directory, 0, true);
  reader.finish();
  return std::move(reader.deck);
}

Deck parseDeck(const std::string &path)
{
  std::ifstream file(path);
  if (!file)
    throw Failure("cannot read deck " + path);
  std::stringstream text;
  text << file.rdbuf();
  std::filesystem::path directory = std::filesystem::path(path).parent_path();
  if (directory.empty())
    directory = ".";
  return parseDeckText(text.str(), path, directory.string());
}

}  // namespace otpole
