// Model card copy
#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <string>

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

// Check that the rest of a card line from pos holds only name = value pairs
bool holds_only_pairs(const std::string& line, size_t pos) {
  for (;;) {
    while (pos < line.size() && (is_blank(line[pos]) || line[pos] == '(' || line[pos] == ')')) ++pos;
    if (pos >= line.size()) return true;
    if (!is_name_start(line[pos])) return false;
    while (pos < line.size() && is_name_char(line[pos])) ++pos;
    pos = skip_blanks(line, pos);
    if (pos >= line.size() || line[pos] != '=') return false;
    pos = skip_blanks(line, pos + 1);
    size_t end = value_end(line, pos);
    if (!is_value(line.substr(pos, end - pos))) return false;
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

}  // namespace

std::string copy_model_card(const std::string& text, const std::string& source_name) {
  std::string copy;
  copy.reserve(text.size());
  bool in_card = false;
  size_t pos = 0;
  size_t number = 0;
  while (pos < text.size()) {
    ++number;
    size_t newline = text.find('\n', pos);
    size_t line_end = newline == std::string::npos ? text.size() : newline;
    std::string line = text.substr(pos, line_end - pos);
    std::string ending = newline == std::string::npos ? "" : "\n";
    pos = newline == std::string::npos ? text.size() : newline + 1;
    if (!line.empty() && line.back() == '\r') {
      line.pop_back();
      ending.insert(0, "\r");
    }

    // Refuse a line that no card of the kit holds, because ngspice would blame the card's model
    const std::string where = source_name + ":" + std::to_string(number) + ": ";
    const std::string excerpt = line.substr(0, 80);
    size_t first = skip_blanks(line, 0);
    bool comment_or_blank = first >= line.size() || line[first] == '*';
    if (starts_with_directive(line, ".model")) {
      size_t start = model_parameters_start(line);
      if (word_count(line, start) != 3 || !holds_only_pairs(line, start))
        throw Error(where + "not a '.model NAME TYPE name = value ...' line: " + excerpt);
      in_card = true;
      copy += strip_parameters(line, start) + ending;
    } else if (first < line.size() && line[first] == '+') {
      if (!in_card) throw Error(where + "continuation line before the first .model line: " + excerpt);
      if (!holds_only_pairs(line, first + 1))
        throw Error(where + "continuation line that is not name = value pairs: " + excerpt);
      std::string stripped = strip_parameters(line, first + 1);
      // Drop a continuation line that held nothing but dropped names
      if (skip_blanks(stripped, first + 1) < stripped.size() || skip_blanks(line, first + 1) >= line.size())
        copy += stripped + ending;
    } else if (comment_or_blank) {
      copy += line + ending;
    } else {
      throw Error(where + "not a comment, a .model line or a + line of name = value pairs: " + excerpt);
    }
  }
  return copy;
}

}  // namespace islet::kit
