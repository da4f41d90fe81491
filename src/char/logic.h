// Liberty functions and the arcs they imply
#pragma once
#include <cstddef>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace islet::logic {

// Parsed Boolean function in Liberty syntax: ! ' * & + | ^, juxtaposition as AND, 0 and 1
class Function {
 public:
  static Function parse(const std::string& text);  // throws Error on bad syntax
  bool evaluate(const std::map<std::string, bool>& values) const;  // throws on an unset pin
  std::vector<std::string> pins() const;           // in order of first use
  const std::string& text() const { return text_; }

  struct Node;
 private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

// One sensitising state of an input for one output
struct ArcState {
  std::string input;
  std::string output;
  std::map<std::string, bool> side;   // side-input values
  bool positive = false;              // output follows the input
  std::string when;                   // Liberty when, empty where it is the only state
  std::string sdf_cond;
};

// Every state of every side input that lets `input` through to `output`.
// `inputs` are all the cell's inputs; when is written only where an input
// has more than one sensitising state.
std::vector<ArcState> derive_arcs(const std::string& output, const Function& function,
                                  const std::vector<std::string>& inputs);

// One timing group of an output: a sensitising state, or the default group
// (no when) of an input with more than one state, which holds the slowest
// state at every table entry
struct TimingGroup {
  std::string input;
  std::string output;
  std::string when;
  std::string sdf_cond;
  std::string sense;                  // positive_unate, negative_unate or non_unate
  std::vector<std::size_t> states;    // indices into the arcs it was built from
};

// Groups of derived arcs: each state's own, then a default group per input
// that has more than one state
std::vector<TimingGroup> timing_groups(const std::vector<ArcState>& arcs);

// Liberty when and SDF condition for a side-input state ("A2 & !B1", "A2 & ~B1")
std::string when_text(const std::map<std::string, bool>& side, const std::vector<std::string>& order);
std::string sdf_text(const std::map<std::string, bool>& side, const std::vector<std::string>& order);

}  // namespace islet::logic
