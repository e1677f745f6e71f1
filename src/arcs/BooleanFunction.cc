// Liberty Boolean functions

#include "arcs/BooleanFunction.hh"

#include "common/Failure.hh"

#include <cctype>
#include <vector>

namespace otpole {

struct BooleanFunction::Node
{
  enum class Kind { Constant, Variable, Not, And, Or, Xor };

  Kind kind = Kind::Constant;
  bool value = false;
  std::string name;
  std::shared_ptr<const Node> left;
  std::shared_ptr<const Node> right;
};

namespace {

using Node = BooleanFunction::Node;
using NodePointer = std::shared_ptr<const Node>;

NodePointer makeConstant(bool value)
{
  auto node = std::make_shared<Node>();
  node->kind = Node::Kind::Constant;
  node->value = value;
  return node;
}

NodePointer makeVariable(const std::string &name)
{
  auto node = std::make_shared<Node>();
  node->kind = Node::Kind::Variable;
  node->name = name;
  return node;
}

NodePointer makeOperator(Node::Kind kind, NodePointer left, NodePointer right = nullptr)
{
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

// Token stream

enum class TokenKind { Name, Constant, Not, Postfix, And, Or, Xor, Open, Close, End };

struct Token
{
  TokenKind kind;
  std::string text;
  std::size_t position;
};

[[noreturn]] void garbled(const std::string &expression, std::size_t position, const std::string &problem)
{
  throw Failure("function \"" + expression + "\": " + problem + " at character " + std::to_string(position + 1));
}

std::vector<Token> tokenize(const std::string &expression)
{
  std::vector<Token> tokens;
  std::size_t at = 0;
  while (at < expression.size()) {
    char c = expression[at];

    // skip blanks
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
      continue;
    }

    // read a pin name
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      std::size_t start = at;
      while (at < expression.size() &&
             (std::isalnum(static_cast<unsigned char>(expression[at])) || expression[at] == '_'))
        ++at;
      tokens.push_back({TokenKind::Name, expression.substr(start, at - start), start});
      continue;
    }

    // read a constant
    if (std::isdigit(static_cast<unsigned char>(c))) {
      std::size_t start = at;
      while (at < expression.size() && std::isalnum(static_cast<unsigned char>(expression[at])))
        ++at;
      std::string text = expression.substr(start, at - start);
      if (text != "0" && text != "1")
        garbled(expression, start, "constant \"" + text + "\" is neither 0 nor 1");
      tokens.push_back({TokenKind::Constant, text, start});
      continue;
    }

    // read an operator
    TokenKind kind;
    switch (c) {
    case '!': kind = TokenKind::Not; break;
    case '\'': kind = TokenKind::Postfix; break;
    case '&':
    case '*': kind = TokenKind::And; break;
    case '|':
    case '+': kind = TokenKind::Or; break;
    case '^': kind = TokenKind::Xor; break;
    case '(': kind = TokenKind::Open; break;
    case ')': kind = TokenKind::Close; break;
    default: garbled(expression, at, std::string("unexpected character '") + c + "'");
    }
    tokens.push_back({kind, std::string(1, c), at});
    ++at;
  }
  tokens.push_back({TokenKind::End, "", expression.size()});
  return tokens;
}

// Recursive descent parser

class Parser
{
public:
  explicit Parser(const std::string &expression) : expression_(expression), tokens_(tokenize(expression)) {}

  NodePointer parse()
  {
    if (peek().kind == TokenKind::End)
      garbled(expression_, 0, "empty expression");
    NodePointer root = parseOr();
    if (peek().kind != TokenKind::End)
      garbled(expression_, peek().position, "unexpected \"" + peek().text + "\"");
    return root;
  }

private:
  const Token &peek() const { return tokens_[next_]; }
  const Token &take() { return tokens_[next_++]; }

  bool startsOperand() const
  {
    TokenKind kind = peek().kind;
    return kind == TokenKind::Name || kind == TokenKind::Constant || kind == TokenKind::Open ||
           kind == TokenKind::Not;
  }

  NodePointer parseOr()
  {
    NodePointer left = parseAnd();
    while (peek().kind == TokenKind::Or) {
      take();
      left = makeOperator(Node::Kind::Or, left, parseAnd());
    }
    return left;
  }

  NodePointer parseAnd()
  {
    NodePointer left = parseXor();
    for (;;) {
      // take an explicit operator or a juxtaposed operand, which Liberty reads as AND
      if (peek().kind == TokenKind::And)
        take();
      else if (!startsOperand())
        return left;
      left = makeOperator(Node::Kind::And, left, parseXor());
    }
  }

  NodePointer parseXor()
  {
    NodePointer left = parseUnary();
    while (peek().kind == TokenKind::Xor) {
      take();
      left = makeOperator(Node::Kind::Xor, left, parseUnary());
    }
    return left;
  }

  NodePointer parseUnary()
  {
    if (peek().kind == TokenKind::Not) {
      take();
      return makeOperator(Node::Kind::Not, parseUnary());
    }
    NodePointer operand = parsePrimary();
    while (peek().kind == TokenKind::Postfix) {
      take();
      operand = makeOperator(Node::Kind::Not, operand);
    }
    return operand;
  }

  NodePointer parsePrimary()
  {
    const Token &token = take();
    switch (token.kind) {
    case TokenKind::Name:
      return makeVariable(token.text);
    case TokenKind::Constant:
      return makeConstant(token.text == "1");
    case TokenKind::Open: {
      NodePointer inner = parseOr();
      if (peek().kind != TokenKind::Close)
        garbled(expression_, peek().position, "missing \")\"");
      take();
      return inner;
    }
    case TokenKind::End:
      garbled(expression_, token.position, "missing operand at the end");
    default:
      garbled(expression_, token.position, "missing operand before \"" + token.text + "\"");
    }
  }

  const std::string &expression_;
  std::vector<Token> tokens_;
  std::size_t next_ = 0;
};

// Tree walks

template <typename Lookup>
bool evaluateNode(const Node &node, const Lookup &lookup)
{
  switch (node.kind) {
  case Node::Kind::Constant: return node.value;
  case Node::Kind::Variable: return lookup(node.name);
  case Node::Kind::Not: return !evaluateNode(*node.left, lookup);
  case Node::Kind::And: return evaluateNode(*node.left, lookup) && evaluateNode(*node.right, lookup);
  case Node::Kind::Or: return evaluateNode(*node.left, lookup) || evaluateNode(*node.right, lookup);
  case Node::Kind::Xor: return evaluateNode(*node.left, lookup) != evaluateNode(*node.right, lookup);
  }
  throw Failure("function node of unknown kind");
}

NodePointer substitute(const NodePointer &node, const std::string &variable, bool value)
{
  switch (node->kind) {
  case Node::Kind::Constant:
    return node;
  case Node::Kind::Variable:
    return node->name == variable ? makeConstant(value) : node;
  case Node::Kind::Not:
    return makeOperator(node->kind, substitute(node->left, variable, value));
  default:
    return makeOperator(node->kind, substitute(node->left, variable, value),
                        substitute(node->right, variable, value));
  }
}

void collectVariables(const Node &node, std::set<std::string> &names)
{
  if (node.kind == Node::Kind::Variable)
    names.insert(node.name);
  if (node.left)
    collectVariables(*node.left, names);
  if (node.right)
    collectVariables(*node.right, names);
}

std::string nodeText(const Node &node)
{
  switch (node.kind) {
  case Node::Kind::Constant: return node.value ? "1" : "0";
  case Node::Kind::Variable: return node.name;
  case Node::Kind::Not: return "!" + nodeText(*node.left);
  case Node::Kind::And: return "(" + nodeText(*node.left) + "&" + nodeText(*node.right) + ")";
  case Node::Kind::Or: return "(" + nodeText(*node.left) + "|" + nodeText(*node.right) + ")";
  case Node::Kind::Xor: return "(" + nodeText(*node.left) + "^" + nodeText(*node.right) + ")";
  }
  throw Failure("function node of unknown kind");
}

}  // namespace

BooleanFunction::BooleanFunction(std::shared_ptr<const Node> root) : root_(std::move(root)) {}

bool BooleanFunction::evaluate(const std::map<std::string, bool> &values) const
{
  if (!root_)
    throw Failure("evaluating an empty function");
  return evaluateNode(*root_, [&](const std::string &name) {
    auto found = values.find(name);
    if (found == values.end())
      throw Failure("function " + text() + ": no value for " + name);
    return found->second;
  });
}

bool BooleanFunction::evaluate(const InputVector &values) const
{
  std::map<std::string, bool> converted;
  for (const auto &[name, level] : values)
    converted[name] = isHigh(level);
  return evaluate(converted);
}

BooleanFunction BooleanFunction::cofactor(const std::string &variable, bool value) const
{
  if (!root_)
    throw Failure("cofactor of an empty function");
  return BooleanFunction(substitute(root_, variable, value));
}

std::set<std::string> BooleanFunction::variables() const
{
  std::set<std::string> names;
  if (root_)
    collectVariables(*root_, names);
  return names;
}

std::string BooleanFunction::text() const
{
  return root_ ? nodeText(*root_) : "";
}

BooleanFunction parseFunction(const std::string &expression)
{
  Parser parser(expression);
  return BooleanFunction(parser.parse());
}

BooleanFunction booleanDifference(const BooleanFunction &function, const std::string &variable)
{
  BooleanFunction low = function.cofactor(variable, false);
  BooleanFunction high = function.cofactor(variable, true);
  return BooleanFunction(makeOperator(Node::Kind::Xor, low.root_, high.root_));
}

}  // namespace otpole
