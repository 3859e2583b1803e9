#include "liberty/function.hpp"

#include <algorithm>
#include <cctype>

#include "common/error.hpp"

namespace rovit {

struct BoolFunction::Node {
  enum class Kind { Constant, Name, Not, And, Or, Xor };
  Kind kind = Kind::Constant;
  bool constant = false;
  std::string name;
  std::shared_ptr<const Node> left;
  std::shared_ptr<const Node> right;
};

namespace {

using Node = BoolFunction::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr makeNode(Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

bool isNameChar(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_';
}

// PARSING
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parseAll() {
    skipSpace();
    if (position_ == text_.size()) fail("empty function");
    auto root = parseOr();
    skipSpace();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return root;
  }

  std::vector<std::string> names;   // first appearance order

 private:
  [[noreturn]] void fail(const std::string& reason) const {
    throw Error("function \"" + text_ + "\": " + reason + " at column " + std::to_string(position_ + 1));
  }

  void skipSpace() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])) != 0) ++position_;
  }

  bool accept(const std::string& symbols) {
    skipSpace();
    if (position_ < text_.size() && symbols.find(text_[position_]) != std::string::npos) {
      ++position_;
      return true;
    }
    return false;
  }

  NodePtr parseOr() {
    auto node = parseAnd();
    while (accept("+|")) node = makeNode(Node::Kind::Or, node, parseAnd());
    return node;
  }

  NodePtr parseAnd() {
    auto node = parseXor();
    while (accept("*&")) node = makeNode(Node::Kind::And, node, parseXor());
    return node;
  }

  NodePtr parseXor() {
    auto node = parseUnary();
    while (accept("^")) node = makeNode(Node::Kind::Xor, node, parseUnary());
    return node;
  }

  NodePtr parseUnary() {
    if (accept("!")) return makeNode(Node::Kind::Not, parseUnary());
    auto node = parsePrimary();
    while (accept("'")) node = makeNode(Node::Kind::Not, node);
    return node;
  }

  NodePtr parsePrimary() {
    skipSpace();
    if (position_ == text_.size()) fail("missing operand");

    if (accept("(")) {
      auto node = parseOr();
      if (!accept(")")) fail("missing ')'");
      return node;
    }

    if (!isNameChar(text_[position_])) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    auto start = position_;
    while (position_ < text_.size() && isNameChar(text_[position_])) ++position_;
    auto word = text_.substr(start, position_ - start);

    auto node = std::make_shared<Node>();
    if (std::isdigit(static_cast<unsigned char>(word[0])) != 0) {
      if (word != "0" && word != "1") {
        position_ = start;
        fail("bad constant or name '" + word + "'");
      }
      node->kind = Node::Kind::Constant;
      node->constant = word == "1";
      return node;
    }
    node->kind = Node::Kind::Name;
    node->name = word;
    if (std::find(names.begin(), names.end(), word) == names.end()) names.push_back(word);
    return node;
  }

  const std::string& text_;
  std::size_t position_ = 0;
};

// EVALUATION
bool evalNode(const Node& node, const std::map<std::string, bool>& values) {
  switch (node.kind) {
    case Node::Kind::Constant:
      return node.constant;
    case Node::Kind::Name: {
      auto found = values.find(node.name);
      if (found == values.end()) throw Error("function input '" + node.name + "' has no value");
      return found->second;
    }
    case Node::Kind::Not:
      return !evalNode(*node.left, values);
    default:
      break;
  }

  // Both sides are evaluated before combining so that an unbound name always throws.
  bool left = evalNode(*node.left, values);
  bool right = evalNode(*node.right, values);
  if (node.kind == Node::Kind::And) return left && right;
  if (node.kind == Node::Kind::Or) return left || right;
  return left != right;
}

}  // namespace

BoolFunction BoolFunction::parse(const std::string& text) {
  Parser parser(text);
  BoolFunction function;
  function.root_ = parser.parseAll();
  function.inputs_ = parser.names;
  function.text_ = text;
  return function;
}

bool BoolFunction::eval(const std::map<std::string, bool>& values) const {
  if (!root_) throw Error("function is empty");
  return evalNode(*root_, values);
}

}  // namespace rovit
