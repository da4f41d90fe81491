// Liberty functions and arcs
#include "char/logic.h"

#include <algorithm>
#include <cctype>
#include <set>

#include "common/error.h"

namespace islet::logic {

struct Function::Node {
  enum class Kind { Pin, Constant, Not, And, Or, Xor } kind;
  std::string pin;
  bool constant = false;
  std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;
using Kind = Function::Node::Kind;

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse() {
    NodePtr node = parse_or();
    skip();
    if (pos_ != text_.size()) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
    return node;
  }

 private:
  void skip() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw Error("function \"" + text_ + "\": " + what + " at column " + std::to_string(pos_ + 1));
  }

  static NodePtr make(Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  NodePtr parse_or() {
    NodePtr left = parse_xor();
    for (;;) {
      skip();
      if (pos_ < text_.size() && (text_[pos_] == '+' || text_[pos_] == '|')) {
        ++pos_;
        left = make(Kind::Or, left, parse_xor());
      } else {
        return left;
      }
    }
  }

  NodePtr parse_xor() {
    NodePtr left = parse_and();
    for (;;) {
      skip();
      if (pos_ < text_.size() && text_[pos_] == '^') {
        ++pos_;
        left = make(Kind::Xor, left, parse_and());
      } else {
        return left;
      }
    }
  }

  // Explicit * or & and juxtaposition both mean AND
  NodePtr parse_and() {
    NodePtr left = parse_unary();
    for (;;) {
      skip();
      if (pos_ >= text_.size()) return left;
      char c = text_[pos_];
      if (c == '*' || c == '&') {
        ++pos_;
        left = make(Kind::And, left, parse_unary());
      } else if (c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
        left = make(Kind::And, left, parse_unary());
      } else {
        return left;
      }
    }
  }

  NodePtr parse_unary() {
    skip();
    if (pos_ >= text_.size()) fail("missing operand");
    NodePtr node;
    if (text_[pos_] == '!') {
      ++pos_;
      node = make(Kind::Not, parse_unary());
    } else if (text_[pos_] == '(') {
      ++pos_;
      node = parse_or();
      skip();
      if (pos_ >= text_.size() || text_[pos_] != ')') fail("missing ')'");
      ++pos_;
    } else {
      size_t start = pos_;
      while (pos_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_'))
        ++pos_;
      if (start == pos_) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
      std::string name = text_.substr(start, pos_ - start);
      auto leaf = std::make_shared<Function::Node>();
      if (name == "0" || name == "1") {
        leaf->kind = Kind::Constant;
        leaf->constant = name == "1";
      } else {
        leaf->kind = Kind::Pin;
        leaf->pin = name;
      }
      node = leaf;
    }
    // postfix complement
    for (;;) {
      skip();
      if (pos_ < text_.size() && text_[pos_] == '\'') {
        ++pos_;
        node = make(Kind::Not, node);
      } else {
        return node;
      }
    }
  }

  const std::string& text_;
  size_t pos_ = 0;
};

bool eval(const Function::Node& node, const std::map<std::string, bool>& values) {
  switch (node.kind) {
    case Kind::Pin: {
      auto it = values.find(node.pin);
      if (it == values.end()) throw Error("function pin " + node.pin + " has no value");
      return it->second;
    }
    case Kind::Constant: return node.constant;
    case Kind::Not: return !eval(*node.left, values);
    case Kind::And: return eval(*node.left, values) && eval(*node.right, values);
    case Kind::Or: return eval(*node.left, values) || eval(*node.right, values);
    case Kind::Xor: return eval(*node.left, values) != eval(*node.right, values);
  }
  return false;
}

void collect(const Function::Node& node, std::vector<std::string>& pins) {
  if (node.kind == Kind::Pin) {
    for (const auto& pin : pins)
      if (pin == node.pin) return;
    pins.push_back(node.pin);
  }
  if (node.left) collect(*node.left, pins);
  if (node.right) collect(*node.right, pins);
}

}  // namespace

Function Function::parse(const std::string& text) {
  Function function;
  function.text_ = text;
  function.root_ = Parser(text).parse();
  return function;
}

bool Function::evaluate(const std::map<std::string, bool>& values) const {
  return eval(*root_, values);
}

std::vector<std::string> Function::pins() const {
  std::vector<std::string> pins;
  collect(*root_, pins);
  return pins;
}

std::string when_text(const std::map<std::string, bool>& side, const std::vector<std::string>& order) {
  std::string text;
  for (const auto& pin : order) {
    auto it = side.find(pin);
    if (it == side.end()) continue;
    if (!text.empty()) text += " & ";
    text += (it->second ? "" : "!") + pin;
  }
  return text;
}

std::string sdf_text(const std::map<std::string, bool>& side, const std::vector<std::string>& order) {
  std::string text;
  for (const auto& pin : order) {
    auto it = side.find(pin);
    if (it == side.end()) continue;
    if (!text.empty()) text += " & ";
    text += (it->second ? "" : "~") + pin;
  }
  return text;
}

std::vector<ArcState> derive_arcs(const std::string& output, const Function& function,
                                  const std::vector<std::string>& inputs) {
  std::set<std::string> known(inputs.begin(), inputs.end());
  for (const auto& pin : function.pins())
    if (!known.count(pin))
      throw Error("function of " + output + " uses " + pin + ", which is not an input of the cell");

  std::vector<ArcState> arcs;
  for (const auto& input : inputs) {
    std::vector<std::string> side_pins;
    for (const auto& pin : inputs)
      if (pin != input) side_pins.push_back(pin);

    // enumerate side states in binary order, first side pin most significant
    std::vector<ArcState> states;
    const size_t count = size_t{1} << side_pins.size();
    for (size_t code = 0; code < count; ++code) {
      std::map<std::string, bool> values;
      for (size_t k = 0; k < side_pins.size(); ++k)
        values[side_pins[k]] = (code >> (side_pins.size() - 1 - k)) & 1u;
      values[input] = false;
      bool low = function.evaluate(values);
      values[input] = true;
      bool high = function.evaluate(values);
      if (low == high) continue;

      ArcState state;
      state.input = input;
      state.output = output;
      for (const auto& pin : side_pins) state.side[pin] = values[pin];
      state.positive = high;
      states.push_back(state);
    }

    if (states.size() > 1)
      for (auto& state : states) {
        state.when = when_text(state.side, side_pins);
        state.sdf_cond = sdf_text(state.side, side_pins);
      }
    arcs.insert(arcs.end(), states.begin(), states.end());
  }
  return arcs;
}

std::vector<TimingGroup> timing_groups(const std::vector<ArcState>& arcs) {
  std::vector<TimingGroup> groups;
  std::vector<std::pair<std::string, std::string>> pairs;
  for (const auto& arc : arcs)
    if (std::find(pairs.begin(), pairs.end(), std::make_pair(arc.output, arc.input)) == pairs.end())
      pairs.push_back({arc.output, arc.input});

  for (const auto& [output, input] : pairs) {
    TimingGroup fallback{input, output, "", "", "", {}};
    bool positive = false, negative = false;
    for (size_t a = 0; a < arcs.size(); ++a) {
      if (arcs[a].output != output || arcs[a].input != input) continue;
      const std::string sense = arcs[a].positive ? "positive_unate" : "negative_unate";
      groups.push_back({input, output, arcs[a].when, arcs[a].sdf_cond, sense, {a}});
      fallback.states.push_back(a);
      (arcs[a].positive ? positive : negative) = true;
    }

    // default group of an input with several states
    if (fallback.states.size() < 2) continue;
    fallback.sense = positive && negative ? "non_unate" : positive ? "positive_unate" : "negative_unate";
    groups.push_back(fallback);
  }
  return groups;
}

}  // namespace islet::logic
