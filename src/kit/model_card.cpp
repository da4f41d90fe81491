// Model card copy and comparison
#include <algorithm>
#include <cctype>
#include <cstddef>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "common/error.h"
#include "kit/kit.h"

namespace islet::kit {

namespace {

// The OSDI build of BSIM-CMG does not know these, and ngspice warns for each
bool is_dropped(std::string name) {
  std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
  return name == "version" || name == "coremod" || name == "capmod" || name == "nseg";
}

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }
bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

size_t skip_blanks(const std::string& text, size_t pos) {
  while (pos < text.size() && is_blank(text[pos])) ++pos;
  return pos;
}

// Find the end of the value at pos, a quoted or braced expression or a plain word
size_t value_end(const std::string& text, size_t pos) {
  if (pos >= text.size()) return pos;
  char open = text[pos];
  char close = open == '\'' ? '\'' : open == '{' ? '}' : open == '"' ? '"' : '\0';
  if (close) {
    size_t end = text.find(close, pos + 1);
    return end == std::string::npos ? text.size() : end + 1;
  }
  while (pos < text.size() && !is_blank(text[pos]) && text[pos] != '(' && text[pos] != ')') ++pos;
  return pos;
}

// Remove the dropped name = value pairs from the parameter part of one card line
std::string strip_parameters(const std::string& line, size_t start) {
  std::string kept = line.substr(0, start);
  size_t pos = start;
  while (pos < line.size()) {
    if (!is_name_start(line[pos]) || (pos > 0 && is_name_char(line[pos - 1]))) {
      kept.push_back(line[pos++]);
      continue;
    }
    size_t name_end = pos;
    while (name_end < line.size() && is_name_char(line[name_end])) ++name_end;
    size_t equals = skip_blanks(line, name_end);
    if (equals >= line.size() || line[equals] != '=') {
      kept.append(line, pos, name_end - pos);
      pos = name_end;
      continue;
    }
    size_t value = skip_blanks(line, equals + 1);
    size_t end = value_end(line, value);
    if (is_dropped(line.substr(pos, name_end - pos))) {
      pos = skip_blanks(line, end);
    } else {
      kept.append(line, pos, end - pos);
      pos = end;
    }
  }
  return kept;
}

// Find where the parameters start on a .model line, after ".model NAME TYPE"
size_t model_parameters_start(const std::string& line) {
  size_t pos = 0;
  for (int word = 0; word < 3 && pos < line.size(); ++word) {
    pos = skip_blanks(line, pos);
    while (pos < line.size() && !is_blank(line[pos]) && line[pos] != '(') ++pos;
  }
  return pos;
}

// A number with an optional scale suffix, or a quoted or braced expression
bool is_value(const std::string& text) {
  if (text.empty()) return false;
  char open = text[0];
  if (open == '\'' || open == '"') return text.size() >= 2 && text.back() == open;
  if (open == '{') return text.size() >= 2 && text.back() == '}';
  char* stop = nullptr;
  std::strtod(text.c_str(), &stop);
  if (stop == text.c_str()) return false;
  const char* rest = stop;
  return std::all_of(rest, text.c_str() + text.size(),
                     [](char c) { return std::isalpha(static_cast<unsigned char>(c)); });
}

using Pairs = std::vector<std::pair<std::string, std::string>>;

// Check that the rest of a card line from pos holds only name = value pairs, and collect them
bool holds_only_pairs(const std::string& line, size_t pos, Pairs& pairs) {
  for (;;) {
    while (pos < line.size() && (is_blank(line[pos]) || line[pos] == '(' || line[pos] == ')')) ++pos;
    if (pos >= line.size()) return true;
    if (!is_name_start(line[pos])) return false;
    size_t name_start = pos;
    while (pos < line.size() && is_name_char(line[pos])) ++pos;
    std::string name = line.substr(name_start, pos - name_start);
    pos = skip_blanks(line, pos);
    if (pos >= line.size() || line[pos] != '=') return false;
    pos = skip_blanks(line, pos + 1);
    size_t end = value_end(line, pos);
    std::string value = line.substr(pos, end - pos);
    if (!is_value(value)) return false;
    pairs.emplace_back(std::move(name), std::move(value));
    pos = end;
  }
}

// Count the words of ".model NAME TYPE" before the parameters
size_t word_count(const std::string& line, size_t end) {
  size_t count = 0;
  for (size_t pos = skip_blanks(line, 0); pos < end; pos = skip_blanks(line, pos)) {
    ++count;
    while (pos < end && !is_blank(line[pos])) ++pos;
  }
  return count;
}

bool starts_with_directive(const std::string& line, const char* directive) {
  size_t pos = skip_blanks(line, 0);
  size_t length = std::char_traits<char>::length(directive);
  if (line.size() < pos + length) return false;
  for (size_t i = 0; i < length; ++i)
    if (std::tolower(static_cast<unsigned char>(line[pos + i])) != directive[i]) return false;
  return pos + length == line.size() || is_blank(line[pos + length]);
}

enum class LineKind { Model, Continuation, CommentOrBlank };

struct CardLine {
  size_t number = 0;
  std::string text;                   // without its line ending
  std::string ending;                 // "\n", "\r\n" or nothing at the end of the file
  LineKind kind = LineKind::CommentOrBlank;
  size_t parameters = 0;              // where the name = value pairs start
  Pairs pairs;                        // name = value pairs, as written
};

// Walk the lines of a model card file. A line that no card of the kit holds is
// refused, because ngspice would blame the card's model for it.
void for_each_line(const std::string& text, const std::string& source_name,
                   const std::function<void(const CardLine&)>& visit) {
  bool in_card = false;
  size_t pos = 0;
  CardLine line;
  while (pos < text.size()) {
    ++line.number;
    size_t newline = text.find('\n', pos);
    size_t line_end = newline == std::string::npos ? text.size() : newline;
    line.text = text.substr(pos, line_end - pos);
    line.ending = newline == std::string::npos ? "" : "\n";
    pos = newline == std::string::npos ? text.size() : newline + 1;
    if (!line.text.empty() && line.text.back() == '\r') {
      line.text.pop_back();
      line.ending.insert(0, "\r");
    }

    const std::string where = source_name + ":" + std::to_string(line.number) + ": ";
    const std::string excerpt = line.text.substr(0, 80);
    size_t first = skip_blanks(line.text, 0);
    line.pairs.clear();
    if (starts_with_directive(line.text, ".model")) {
      line.kind = LineKind::Model;
      line.parameters = model_parameters_start(line.text);
      if (word_count(line.text, line.parameters) != 3 || !holds_only_pairs(line.text, line.parameters, line.pairs))
        throw Error(where + "not a '.model NAME TYPE name = value ...' line: " + excerpt);
      in_card = true;
    } else if (first < line.text.size() && line.text[first] == '+') {
      line.kind = LineKind::Continuation;
      line.parameters = first + 1;
      if (!in_card) throw Error(where + "continuation line before the first .model line: " + excerpt);
      if (!holds_only_pairs(line.text, line.parameters, line.pairs))
        throw Error(where + "continuation line that is not name = value pairs: " + excerpt);
    } else if (first >= line.text.size() || line.text[first] == '*') {
      line.kind = LineKind::CommentOrBlank;
    } else {
      throw Error(where + "not a comment, a .model line or a + line of name = value pairs: " + excerpt);
    }
    visit(line);
  }
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string join(const std::vector<std::string>& items, const std::string& separator) {
  std::string joined;
  for (size_t i = 0; i < items.size(); ++i) joined += (i ? separator : "") + items[i];
  return joined;
}

// "FF", "FF and SS", "FF, SS and XX"
std::string join_corners(const std::vector<std::string>& corners) {
  if (corners.size() < 2) return join(corners, "");
  std::vector<std::string> head(corners.begin(), corners.end() - 1);
  return join(head, ", ") + " and " + corners.back();
}

// Names of a list in a message, the first few of a long list
std::string listed(const std::vector<std::string>& names) {
  const size_t shown = std::min(names.size(), kListedParameters);
  std::vector<std::string> head(names.begin(), names.begin() + static_cast<std::ptrdiff_t>(shown));
  std::string text = join(head, ", ");
  if (names.size() > shown) text += " and " + std::to_string(names.size() - shown) + " more";
  return text;
}

struct Card {
  std::string name;                   // as written
  size_t line = 0;
  std::vector<std::string> order;     // lower-case parameter names in file order
  std::map<std::string, std::pair<std::string, std::string>> parameters;  // lower case -> as written, value
};

// The shipped FF pmos_lvt card sets qmtcencv = 0 where the TT and SS cards
// leave it out. 0 is its BSIM-CMG default, so a card may lack these names
// where another corner's card sets exactly this value.
const std::map<std::string, double> kOmittedDefaults = {{"qmtcencv", 0}};

bool is_omitted_default(const std::string& name, const std::string& value) {
  auto found = kOmittedDefaults.find(name);
  if (found == kOmittedDefaults.end()) return false;
  char* stop = nullptr;
  double number = std::strtod(value.c_str(), &stop);
  return stop != value.c_str() && *stop == '\0' && number == found->second;
}

// Cards of one file by lower-case name
std::map<std::string, Card> read_cards(const std::string& text, const std::string& source_name) {
  std::map<std::string, Card> cards;
  Card* card = nullptr;
  for_each_line(text, source_name, [&](const CardLine& line) {
    if (line.kind == LineKind::Model) {
      // Take NAME of ".model NAME TYPE"
      const std::string& text = line.text;
      size_t begin = skip_blanks(text, 0);
      while (begin < text.size() && !is_blank(text[begin])) ++begin;
      begin = skip_blanks(text, begin);
      size_t end = begin;
      while (end < text.size() && !is_blank(text[end]) && text[end] != '(') ++end;
      const std::string name = text.substr(begin, end - begin);
      auto [entry, added] = cards.emplace(lower(name), Card{name, line.number, {}, {}});
      if (!added)
        throw Error(source_name + ":" + std::to_string(line.number) + ": second .model card " + name +
                    ", the first is at line " + std::to_string(entry->second.line));
      card = &entry->second;
    }
    for (const auto& [name, value] : line.pairs) {
      const std::string key = lower(name);
      if (card->parameters.emplace(key, std::make_pair(name, value)).second) card->order.push_back(key);
    }
  });
  if (cards.empty()) throw Error(source_name + ": no .model card found");
  return cards;
}

}  // namespace

std::string copy_model_card(const std::string& text, const std::string& source_name) {
  std::string copy;
  copy.reserve(text.size());
  for_each_line(text, source_name, [&](const CardLine& line) {
    if (line.kind == LineKind::CommentOrBlank) {
      copy += line.text + line.ending;
      return;
    }
    std::string stripped = strip_parameters(line.text, line.parameters);
    // Drop a continuation line that held nothing but dropped names
    bool emptied = skip_blanks(stripped, line.parameters) >= stripped.size() &&
                   skip_blanks(line.text, line.parameters) < line.text.size();
    if (line.kind == LineKind::Model || !emptied) copy += stripped + line.ending;
  });
  return copy;
}

void compare_model_cards(const std::vector<ModelCardFile>& files) {
  if (files.size() < 2) throw Error("model cards of at least two corners are needed to compare them");
  std::vector<std::map<std::string, Card>> cards;
  for (const auto& file : files) cards.push_back(read_cards(file.text, file.source));

  std::vector<std::string> problems;
  for (size_t a = 0; a < files.size(); ++a) {
    // Find the cards that other corners hold and this one lacks
    std::map<std::string, std::pair<std::string, std::vector<std::string>>> absent;  // card -> as written, corners
    for (size_t b = 0; b < files.size(); ++b) {
      if (b == a) continue;
      for (const auto& [key, card] : cards[b]) {
        if (cards[a].count(key)) continue;
        auto& entry = absent[key];
        if (entry.first.empty()) entry.first = card.name;
        entry.second.push_back(files[b].corner);
      }
    }
    std::map<std::vector<std::string>, std::vector<std::string>> absent_by_corners;
    for (const auto& [key, entry] : absent) absent_by_corners[entry.second].push_back(entry.first);
    for (const auto& [corners, names] : absent_by_corners)
      problems.push_back(files[a].source + ": no .model card " + join(names, ", ") + ", which the " +
                         join_corners(corners) + (corners.size() > 1 ? " cards hold" : " card holds"));

    // Find the parameters that the same card of another corner holds
    for (const auto& [key, card] : cards[a]) {
      std::map<std::vector<std::string>, std::pair<std::vector<std::string>, std::vector<std::string>>> missing;
      for (size_t b = 0; b < files.size(); ++b) {
        auto other = cards[b].find(key);
        if (b == a || other == cards[b].end()) continue;
        std::vector<std::string> names;
        for (const auto& name : other->second.order) {
          const auto& [written, value] = other->second.parameters.at(name);
          if (!card.parameters.count(name) && !is_omitted_default(name, value)) names.push_back(written);
        }
        if (names.empty()) continue;
        std::vector<std::string> sorted = names;
        std::sort(sorted.begin(), sorted.end());
        auto& entry = missing[sorted];
        if (entry.first.empty()) entry.first = names;
        entry.second.push_back(files[b].corner);
      }
      for (const auto& [sorted, entry] : missing) {
        const auto& [names, corners] = entry;
        problems.push_back(files[a].source + ":" + std::to_string(card.line) + ": card " + card.name + " lacks " +
                           std::to_string(names.size()) + (names.size() == 1 ? " parameter" : " parameters") +
                           " of the " + card.name + " " + (corners.size() > 1 ? "cards" : "card") + " of " +
                           join_corners(corners) + ": " + listed(names));
      }
    }
  }
  if (!problems.empty())
    throw Error("the model files of the corners do not hold the same cards and parameter names, so one may be "
                "cut short or edited:\n  " + join(problems, "\n  "));
}

}  // namespace islet::kit
