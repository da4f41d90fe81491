// Liberty reader
#include <cmath>
#include <cstdlib>

#include "common/error.h"
#include "liberty/liberty.h"

namespace islet::liberty {

const std::string* Group::attribute(const std::string& name) const {
  for (const auto& [key, value] : simple)
    if (key == name) return &value;
  return nullptr;
}

int Group::attribute_line(const std::string& name) const {
  for (size_t i = 0; i < simple.size() && i < simple_lines.size(); ++i)
    if (simple[i].first == name) return simple_lines[i];
  for (size_t i = 0; i < complex.size() && i < complex_lines.size(); ++i)
    if (complex[i].first == name) return complex_lines[i];
  return 0;
}

const std::vector<std::string>* Group::complex_attribute(const std::string& name) const {
  for (const auto& [key, values] : complex)
    if (key == name) return &values;
  return nullptr;
}

std::vector<const Group*> Group::children(const std::string& child_type) const {
  std::vector<const Group*> found;
  for (const auto& group : groups)
    if (group.type == child_type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& child_type, const std::string& arg) const {
  for (const auto& group : groups)
    if (group.type == child_type && !group.args.empty() && group.args.front() == arg) return &group;
  return nullptr;
}

namespace {

enum class Kind { Word, String, LeftParen, RightParen, LeftBrace, RightBrace, Colon, Semicolon, Comma, End };

struct Token {
  Kind kind = Kind::End;
  std::string text;
  int line = 0;
  bool newline_before = false;  // a line break separates it from the previous token
};

const char* kind_name(Kind kind) {
  switch (kind) {
    case Kind::Word: return "word";
    case Kind::String: return "string";
    case Kind::LeftParen: return "'('";
    case Kind::RightParen: return "')'";
    case Kind::LeftBrace: return "'{'";
    case Kind::RightBrace: return "'}'";
    case Kind::Colon: return "':'";
    case Kind::Semicolon: return "';'";
    case Kind::Comma: return "','";
    case Kind::End: return "end of file";
  }
  return "token";
}

bool is_word_char(char c) {
  switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
      return false;
    default:
      return true;
  }
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + message);
  }

  const Token& peek() {
    if (!has_peeked_) {
      peeked_ = scan();
      has_peeked_ = true;
    }
    return peeked_;
  }

  Token next() {
    peek();
    has_peeked_ = false;
    return std::move(peeked_);
  }

 private:
  // Skip blanks, comments and backslash line continuations
  bool skip_space() {
    bool newline = false;
    const size_t size = text_.size();
    while (pos_ < size) {
      char c = text_[pos_];
      if (c == '\n') {
        newline = true;
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '\\') {
        size_t after = pos_ + 1;
        while (after < size && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r')) ++after;
        if (after < size && text_[after] != '\n') break;
        pos_ = after < size ? after + 1 : after;
        ++line_;
      } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') {
        int start_line = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) fail(start_line, "comment is not closed");
        for (size_t i = pos_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = close + 2;
      } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '/') {
        while (pos_ < size && text_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
    return newline;
  }

  Token scan() {
    Token token;
    token.newline_before = skip_space();
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    switch (c) {
      case '(': token.kind = Kind::LeftParen; ++pos_; return token;
      case ')': token.kind = Kind::RightParen; ++pos_; return token;
      case '{': token.kind = Kind::LeftBrace; ++pos_; return token;
      case '}': token.kind = Kind::RightBrace; ++pos_; return token;
      case ':': token.kind = Kind::Colon; ++pos_; return token;
      case ';': token.kind = Kind::Semicolon; ++pos_; return token;
      case ',': token.kind = Kind::Comma; ++pos_; return token;
      default: break;
    }

    // Read a quoted string, in which a backslash-newline is a continuation
    if (c == '"') {
      token.kind = Kind::String;
      size_t i = pos_ + 1;
      while (i < text_.size() && text_[i] != '"') {
        if (text_[i] == '\\' && i + 1 < text_.size() && text_[i + 1] == '\n') {
          ++line_;
          i += 2;
          continue;
        }
        if (text_[i] == '\\' && i + 2 < text_.size() && text_[i + 1] == '\r' && text_[i + 2] == '\n') {
          ++line_;
          i += 3;
          continue;
        }
        if (text_[i] == '\n') ++line_;
        token.text.push_back(text_[i]);
        ++i;
      }
      if (i >= text_.size()) fail(token.line, "string is not closed");
      pos_ = i + 1;
      return token;
    }

    token.kind = Kind::Word;
    size_t end = pos_;
    while (end < text_.size() && is_word_char(text_[end])) ++end;
    token.text.assign(text_, pos_, end - pos_);
    pos_ = end;
    return token;
  }

  const std::string& text_;
  const std::string& source_;
  size_t pos_ = 0;
  int line_ = 1;
  Token peeked_;
  bool has_peeked_ = false;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source) {}

  Group parse_file() {
    Token first = lexer_.next();
    if (first.kind == Kind::End) lexer_.fail(first.line, "no Liberty group found");
    if (first.kind != Kind::Word) lexer_.fail(first.line, std::string("expected a group name, found ") + describe(first));
    Group top;
    top.type = first.text;
    expect(Kind::LeftParen, top.type);
    top.args = read_args();
    Token brace = lexer_.next();
    if (brace.kind != Kind::LeftBrace)
      lexer_.fail(brace.line, "expected '{' after " + top.type + " (...), found " + describe(brace));
    read_body(top, first.line);

    Token rest = lexer_.next();
    while (rest.kind == Kind::Semicolon) rest = lexer_.next();
    if (rest.kind != Kind::End)
      lexer_.fail(rest.line, std::string("unexpected ") + describe(rest) + " after the closing '}' of " + top.type);
    return top;
  }

 private:
  static std::string describe(const Token& token) {
    if (token.kind == Kind::Word) return "'" + token.text + "'";
    if (token.kind == Kind::String) return "\"" + token.text + "\"";
    return kind_name(token.kind);
  }

  void expect(Kind kind, const std::string& after) {
    Token token = lexer_.next();
    if (token.kind != kind)
      lexer_.fail(token.line, std::string("expected ") + kind_name(kind) + " after " + after + ", found " + describe(token));
  }

  // Read arguments up to the closing parenthesis, split at commas
  std::vector<std::string> read_args() {
    std::vector<std::string> args;
    std::string current;
    bool pending = false;
    for (;;) {
      Token token = lexer_.next();
      switch (token.kind) {
        case Kind::Word:
        case Kind::String:
          if (pending && !current.empty()) current.push_back(' ');
          current += token.text;
          pending = true;
          break;
        case Kind::Comma:
          args.push_back(std::move(current));
          current.clear();
          pending = true;
          break;
        case Kind::RightParen:
          if (pending) args.push_back(std::move(current));
          return args;
        default:
          lexer_.fail(token.line, std::string("unexpected ") + describe(token) + " in an argument list");
      }
    }
  }

  void read_body(Group& group, int open_line) {
    for (;;) {
      Token token = lexer_.next();
      if (token.kind == Kind::RightBrace) return;
      if (token.kind == Kind::Semicolon) continue;
      if (token.kind == Kind::End)
        lexer_.fail(token.line, "missing '}' for " + group.type + " (" + join(group.args) + ") opened at line " +
                                    std::to_string(open_line));
      if (token.kind != Kind::Word)
        lexer_.fail(token.line, std::string("unexpected ") + describe(token) + " in " + group.type);

      Token after = lexer_.next();
      if (after.kind == Kind::Colon) {
        group.simple.emplace_back(std::move(token.text), read_value(token.line));
        group.simple_lines.push_back(token.line);
      } else if (after.kind == Kind::LeftParen) {
        std::vector<std::string> args = read_args();
        const Token& following = lexer_.peek();
        if (following.kind == Kind::LeftBrace) {
          lexer_.next();
          Group child;
          child.type = std::move(token.text);
          child.args = std::move(args);
          read_body(child, token.line);
          group.groups.push_back(std::move(child));
        } else {
          if (following.kind == Kind::Semicolon) lexer_.next();
          group.complex.emplace_back(std::move(token.text), std::move(args));
          group.complex_lines.push_back(token.line);
        }
      } else {
        lexer_.fail(after.line, "expected ':' or '(' after '" + token.text + "', found " + describe(after));
      }
    }
  }

  // Read a simple attribute value, ended by ';' or by the end of its line
  std::string read_value(int line) {
    std::string value;
    bool any = false;
    for (;;) {
      const Token& token = lexer_.peek();
      if (token.kind == Kind::Semicolon) {
        lexer_.next();
        break;
      }
      if (token.kind == Kind::RightBrace || token.kind == Kind::End || (any && token.newline_before)) break;
      if (token.kind != Kind::Word && token.kind != Kind::String)
        lexer_.fail(token.line, std::string("unexpected ") + describe(token) + " in an attribute value");
      if (any) value.push_back(' ');
      value += lexer_.next().text;
      any = true;
    }
    if (!any) lexer_.fail(line, "attribute has no value");
    return value;
  }

  static std::string join(const std::vector<std::string>& items) {
    std::string joined;
    for (size_t i = 0; i < items.size(); ++i) {
      if (i) joined += ", ";
      joined += items[i];
    }
    return joined;
  }

  Lexer lexer_;
};

}  // namespace

Group parse(const std::string& text, const std::string& source_name) {
  return Parser(text, source_name).parse_file();
}

std::vector<double> parse_numbers(const std::string& text, const std::string& where) {
  auto separator = [](char c) {
    return c == ',' || c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\\';
  };
  std::vector<double> numbers;
  size_t pos = 0;
  while (pos < text.size()) {
    while (pos < text.size() && separator(text[pos])) ++pos;
    if (pos >= text.size()) break;

    size_t end = pos;
    while (end < text.size() && !separator(text[end])) ++end;
    std::string token = text.substr(pos, end - pos);
    char* stop = nullptr;
    double value = std::strtod(token.c_str(), &stop);
    if (stop != token.c_str() + token.size() || !std::isfinite(value))
      throw Error(where + ": '" + token + "' is not a number");
    numbers.push_back(value);
    pos = end;
  }
  return numbers;
}

}  // namespace islet::liberty
