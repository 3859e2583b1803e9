#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace rovit {

// A Liberty function attribute: names, !, ' (postfix not), * & (and), + | (or), ^ (xor),
// parentheses, 0 and 1. Juxtaposition is not accepted.
class BoolFunction {
 public:
  static BoolFunction parse(const std::string& text);   // throws Error on a syntax error

  bool eval(const std::map<std::string, bool>& values) const;  // throws Error on an unbound name
  const std::vector<std::string>& inputs() const { return inputs_; }  // in order of first appearance
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::vector<std::string> inputs_;
  std::shared_ptr<const Node> root_;
};

}  // namespace rovit
