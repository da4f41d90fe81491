// Message scan, deck load errors and point records
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <regex>
#include <sstream>
#include <string>

#include "common/error.h"
#include "common/files.h"
#include "common/spice.h"
#include "engine/cache.h"
#include "engine/engine.h"

namespace islet::engine {

namespace {

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\r\n") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '"') quoted += '"';
    quoted += c;
  }
  return quoted + "\"";
}

std::string params_text(const std::map<std::string, double>& params) {
  std::string text;
  for (const auto& [name, value] : params) {
    if (!text.empty()) text += ' ';
    text += name + "=" + exact_number(value);
  }
  return text;
}

// Keep earlier rows and write the header only into a new file
std::string csv_start(const std::string& path, const std::string& header) {
  auto slash = path.find_last_of('/');
  if (slash != std::string::npos && slash > 0) make_dirs(path.substr(0, slash));
  std::string content = file_exists(path) ? read_file(path) : std::string();
  if (content.empty()) content = header + "\n";
  if (content.back() != '\n') content += '\n';
  return content;
}

// Lower case with single blanks and none around '=', as ngspice echoes a netlist line
std::string normalised(const std::string& text) {
  std::string out;
  bool blank = false;
  for (unsigned char c : text) {
    if (std::isspace(c)) {
      blank = !out.empty();
      continue;
    }
    if (blank && c != '=' && out.back() != '=') out += ' ';
    blank = false;
    out += static_cast<char>(std::tolower(c));
  }
  return out;
}

std::string trimmed(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t");
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(" \t") + 1 - begin);
}

std::string lower_text(const std::string& text) {
  std::string out;
  for (unsigned char c : text) out += static_cast<char>(std::tolower(c));
  return out;
}

// Lower case without blanks, to find an expression however it is spaced
std::string packed(const std::string& text) {
  std::string out;
  for (unsigned char c : text)
    if (!std::isspace(c)) out += static_cast<char>(std::tolower(c));
  return out;
}

bool holds_word(const std::string& text, const std::string& word) {
  auto inside = [](unsigned char c) { return std::isalnum(c) || c == '_'; };
  for (size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1)) {
    const size_t end = at + word.size();
    if ((at == 0 || !inside(text[at - 1])) && (end == text.size() || !inside(text[end]))) return true;
  }
  return false;
}

// One netlist line as ngspice reads it, with its continuation lines joined
struct SourceLine {
  size_t file = 0;
  size_t number = 0;
  size_t counted = 0;                 // number ngspice gives it; the deck's blank lines do not count
  std::string first;                  // the line as written, without its continuation lines
  std::string text;
  std::string key;
};

struct Netlist {
  std::vector<std::string> files;     // included paths; the deck itself is file 0
  std::vector<SourceLine> lines;

  void add(const std::string& label, const std::string& text, int depth) {
    size_t file = files.size();
    files.push_back(label);
    size_t start = lines.size();
    std::istringstream in(text);
    size_t number = 0, counted = 0;
    for (std::string line; std::getline(in, line);) {
      ++number;
      if (!line.empty() && line.back() == '\r') line.pop_back();
      std::string key = normalised(line);
      if (!key.empty() || file > 0) ++counted;
      if (key.empty() || key[0] == '*') continue;
      if (key[0] == '+' && lines.size() > start) {
        lines.back().text += " " + trimmed(line.substr(line.find('+') + 1));
        lines.back().key = normalised(lines.back().text);
        continue;
      }
      lines.push_back({file, number, counted, line, line, key});
    }

    // follow the files this one includes, each once
    if (depth >= 8) return;
    size_t last = lines.size();
    for (size_t i = start; i < last; ++i) {
      std::string path = include_path(lines[i].text);
      if (path.empty() || std::find(files.begin(), files.end(), path) != files.end()) continue;
      std::string content;
      try {
        content = read_file(path);
      } catch (const Error&) {
        continue;
      }
      add(path, content, depth + 1);
    }
  }

  // Path named by an .include line, without its quotes; empty for any other line
  static std::string include_path(const std::string& text) {
    static const std::regex include(R"(^\s*\.inc(lude)?\s+(.*?)\s*$)", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(text, match, include)) return "";
    std::string path = match[2];
    if (path.size() >= 2 && (path[0] == '"' || path[0] == '\'') && path.back() == path[0])
      path = path.substr(1, path.size() - 2);
    return path;
  }

  // ngspice cuts a long line, a model card above all, and ends it with "..."
  const SourceLine* find(const std::string& quoted) const {
    std::string text = trimmed(quoted);
    bool cut = text.size() > 3 && text.compare(text.size() - 3, 3, "...") == 0;
    if (cut) text.erase(text.size() - 3);
    std::string key = normalised(text);
    if (key.empty()) return nullptr;
    for (const auto& line : lines)
      if (line.key == key || (cut && line.key.compare(0, key.size(), key) == 0)) return &line;
    return nullptr;
  }

  const SourceLine* find_include(const std::string& path) const {
    for (const auto& line : lines)
      if (include_path(line.text) == path) return &line;
    return nullptr;
  }

  // Line that ngspice numbers and that holds the text it complains about.
  // ngspice counts from 1 again in a file after a nested include, so the only
  // line of the netlist that holds the text is taken too.
  const SourceLine* find_numbered(size_t number, const std::function<bool(const std::string&)>& holds) const {
    const SourceLine* only = nullptr;
    size_t holding = 0;
    for (const auto& line : lines) {
      if (!holds(line.text)) continue;
      if (line.counted == number) return &line;
      only = &line;
      ++holding;
    }
    return holding == 1 ? only : nullptr;
  }
};

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines(1);
  for (char c : text) {
    if (c == '\n')
      lines.emplace_back();
    else
      lines.back() += c;
  }
  for (auto& line : lines)
    if (!line.empty() && line.back() == '\r') line.pop_back();
  return lines;
}

// One template line as the text between its @NAME@ fields
struct TemplateLine {
  std::vector<std::string> pieces;
  bool whole = false;                 // a field alone on its line, which may fill several lines

  explicit TemplateLine(const std::string& line) {
    pieces.emplace_back();
    for (size_t at = 0; at < line.size(); ++at) {
      size_t close = line[at] == '@' ? line.find('@', at + 1) : std::string::npos;
      if (close == std::string::npos) {
        pieces.back() += line[at];
        continue;
      }
      pieces.emplace_back();
      at = close;
    }
    whole = pieces.size() == 2 && trimmed(pieces[0]).empty() && trimmed(pieces[1]).empty();
  }

  // True when a deck line fills this line, each field taking any text
  bool fits(const std::string& line) const {
    const std::string& first = pieces.front();
    const std::string& last = pieces.back();
    if (pieces.size() == 1) return line == first;
    if (line.size() < first.size() + last.size() || line.compare(0, first.size(), first) != 0 ||
        line.compare(line.size() - last.size(), last.size(), last) != 0)
      return false;
    size_t at = first.size();
    const size_t end = line.size() - last.size();
    for (size_t k = 1; k + 1 < pieces.size(); ++k) {
      size_t found = line.find(pieces[k], at);
      if (found == std::string::npos || found + pieces[k].size() > end) return false;
      at = found + pieces[k].size();
    }
    return true;
  }
};

// Template line (from 1) that a deck line (from 1) was filled from, or 0 when
// the deck does not follow the template
size_t template_line(const std::vector<std::string>& pattern, const std::string& deck, size_t number) {
  std::vector<TemplateLine> shapes;
  for (const auto& line : pattern) shapes.emplace_back(line);
  const std::vector<std::string> filled = split_lines(deck);
  const size_t m = shapes.size(), n = filled.size();

  // fits[i][j]: template lines from i fill the deck lines from j exactly
  std::vector<std::vector<char>> fits(m + 1, std::vector<char>(n + 1, 0));
  fits[m][n] = 1;
  for (size_t i = m; i-- > 0;) {
    bool later = false;
    for (size_t j = n + 1; j-- > 0;) {
      if (shapes[i].whole)
        fits[i][j] = later;
      else
        fits[i][j] = j < n && fits[i + 1][j + 1] && shapes[i].fits(filled[j]);
      later = later || fits[i + 1][j];
    }
  }
  if (!fits[0][0]) return 0;

  // walk the deck, giving a whole-line field the fewest lines that let the rest fit
  size_t j = 0;
  for (size_t i = 0; i < m; ++i) {
    size_t next = j + 1;
    if (shapes[i].whole)
      while (!fits[i + 1][next]) ++next;
    if (number - 1 < next) return i + 1;
    j = next;
  }
  return 0;
}

}  // namespace

std::string deck_load_reason(const Job& job, const std::vector<std::string>& output) {
  Netlist netlist;
  netlist.add("", job.deck, 0);

  // Place a line: its own file, the template the deck was filled from, or the deck itself
  auto placed = [&](const SourceLine& found, const std::string& detail) {
    std::string quote = trimmed(found.first);
    std::string where;
    if (found.file > 0) where = netlist.files[found.file] + " line " + std::to_string(found.number);
    if (where.empty() && !job.source.empty()) {
      std::vector<std::string> pattern;
      try {
        pattern = split_lines(read_file(job.source));
      } catch (const Error&) {
      }
      size_t line = pattern.empty() ? 0 : template_line(pattern, job.deck, found.number);
      if (line > 0) {
        where = job.source + " line " + std::to_string(line);
        const std::string written = trimmed(pattern[line - 1]);
        if (written != quote) quote = written + " (filled as " + quote + ")";
      }
    }
    if (where.empty())
      where = "line " + std::to_string(found.number) +
              (job.source.empty() ? " of the deck of job " + job.name
                                  : " of the deck filled from " + job.source + " (job " + job.name + ")");
    return "deck load: " + where + ": " + quote + ": " + detail;
  };

  // ngspice's expression parser names a line by number only, and the parameter or expression it cannot evaluate
  static const std::regex numbered(R"(^\s*Netlist line no\. (\d{1,9}):\s*$)", std::regex::icase);
  static const std::regex undefined(R"(^Undefined parameter \[(.+)\]$)", std::regex::icase);
  static const std::regex expression(R"(^Expression err: (.+)$)", std::regex::icase);
  for (size_t i = 0; i + 1 < output.size(); ++i) {
    std::smatch match;
    if (!std::regex_match(output[i], match, numbered)) continue;
    const size_t number = std::stoul(match[1]);
    const std::string detail = trimmed(output[i + 1]);
    std::function<bool(const std::string&)> holds;
    if (std::regex_match(detail, match, undefined))
      holds = [word = lower_text(match[1])](const std::string& text) { return holds_word(lower_text(text), word); };
    else if (std::regex_match(detail, match, expression))
      holds = [part = packed(match[1])](const std::string& text) { return packed(text).find(part) != std::string::npos; };
    else
      continue;
    if (const SourceLine* found = netlist.find_numbered(number, holds)) return placed(*found, detail);
  }

  static const std::regex inline_forms[] = {std::regex(R"(unknown subckt: (.*))", std::regex::icase),
                                            std::regex(R"(^Error in line (.*))", std::regex::icase),
                                            std::regex(R"('(.*)' is not a valid)", std::regex::icase)};
  static const std::regex missing_include(R"(Could not find include file (.*?)\s*$)", std::regex::icase);
  static const std::regex framing(
      R"(^(Error on line \d+ or its substitute:|Error in line |Warning: Model issue on line))", std::regex::icase);

  // error lines first, then warnings, because ngspice warns about a line before it fails on it
  for (int pass = 0; pass < 2; ++pass)
    for (size_t i = 0; i < output.size(); ++i) {
      const std::string& flagged = output[i];
      if (!is_flagged_line(flagged)) continue;
      bool error = normalised(flagged).find("error") != std::string::npos;
      if (error != (pass == 0)) continue;

      // the line may be quoted inside the flagged line, on the line after it, or named as a missing include
      const SourceLine* found = nullptr;
      size_t quote = i;
      std::smatch match;
      for (const auto& form : inline_forms)
        if (!found && std::regex_search(flagged, match, form)) found = netlist.find(match[1]);
      if (!found && i + 1 < output.size() && !is_flagged_line(output[i + 1])) {
        found = netlist.find(output[i + 1]);
        quote = i + 1;
      }
      if (!found && std::regex_search(flagged, match, missing_include)) found = netlist.find_include(match[1]);
      if (!found) continue;

      // a framing line says nothing itself; ngspice gives the cause on the line after the quote
      std::string detail = trimmed(flagged);
      if (std::regex_search(flagged, framing) && quote + 1 < output.size() && !trimmed(output[quote + 1]).empty())
        detail = trimmed(output[quote + 1]);
      return placed(*found, detail);
    }
  return "";
}

std::string load_complaint(const std::vector<std::string>& errors) {
  std::vector<std::string> parts;
  std::string framing;
  for (const auto& raw : errors) {
    std::string line = trimmed(raw);
    if (line.empty()) continue;
    if (lower_text(line).find("cannot recover") != std::string::npos) break;

    // join a line that ends in a colon to the line after it, and drop repeats
    if (!framing.empty()) {
      line = framing + " " + line;
      framing.clear();
    } else if (line.back() == ':') {
      framing = line;
      continue;
    }
    if (std::find(parts.begin(), parts.end(), line) == parts.end()) parts.push_back(line);
  }
  if (!framing.empty()) parts.push_back(framing);

  std::string text;
  for (const auto& part : parts) text += (text.empty() ? "" : "; ") + part;
  return text;
}

double analysis_weight(const std::string& analysis) {
  std::istringstream words(analysis);
  std::string name;
  std::vector<double> values;
  words >> name;
  for (std::string word; words >> word;) values.push_back(spice_number(word));
  std::transform(name.begin(), name.end(), name.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  if (name != "tran" || values.size() < 2 || values.size() > 4) return 1;
  const double step = values.size() == 4 ? values[3] : values[0];
  const double span = values[1] - (values.size() >= 3 ? values[2] : 0);
  const double weight = span / step;
  return std::isfinite(weight) && weight >= 1 ? weight : 1;
}

SolverStats parse_solver_stats(const std::vector<std::string>& lines) {
  static const std::regex count(R"(^\s*(Total iterations|Accepted timepoints|Rejected timepoints)\s*=\s*(\d+)\s*$)");
  static const std::regex seconds(R"(^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$)");
  SolverStats stats;
  std::smatch match;
  for (const auto& line : lines) {
    if (std::regex_match(line, match, count)) {
      long value = std::stol(match[2]);
      if (match[1] == "Total iterations") stats.iterations = value;
      if (match[1] == "Accepted timepoints") stats.accepted = value;
      if (match[1] == "Rejected timepoints") stats.rejected = value;
    } else if (std::regex_match(line, match, seconds)) {
      char* stop = nullptr;
      double value = std::strtod(match[1].str().c_str(), &stop);
      if (*stop == '\0' && value >= 0) stats.analysis_seconds = value;
    }
  }
  return stats;
}

bool is_flagged_line(const std::string& line) {
  std::string lower(line);
  std::transform(lower.begin(), lower.end(), lower.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return lower.find("error") != std::string::npos || lower.find("warning") != std::string::npos ||
         lower.find("timestep too small") != std::string::npos;
}

void write_failed_csv(const std::string& path, const std::vector<FailedPoint>& failed) {
  std::string content = csv_start(path, "job,point,params,reason,messages");
  for (const auto& record : failed) {
    std::string params = params_text(record.params);
    std::string messages;
    for (const auto& message : record.messages) {
      if (!messages.empty()) messages += " | ";
      messages += message;
    }
    content += csv_field(record.job) + "," + std::to_string(record.point) + "," + csv_field(params) + "," +
               csv_field(record.reason) + "," + csv_field(messages) + "\n";
  }
  write_file_atomic(path, content);
}

void write_solver_csv(const std::string& path, const std::vector<PointStats>& points) {
  std::string content = csv_start(path, "job,point,params,passed,cached,iterations,accepted,rejected,"
                                        "iterations_per_accepted,analysis_s");
  for (const auto& record : points) {
    const SolverStats& stats = record.stats;
    std::string ratio = stats.accepted > 0 ? exact_number(static_cast<double>(stats.iterations) /
                                                          static_cast<double>(stats.accepted))
                                           : "";
    content += csv_field(record.job) + "," + std::to_string(record.point) + "," +
               csv_field(params_text(record.params)) + "," + (record.passed ? "yes" : "no") + "," +
               (record.cached ? "yes" : "no") + "," +
               std::to_string(stats.iterations) + "," + std::to_string(stats.accepted) + "," +
               std::to_string(stats.rejected) + "," + ratio + "," + exact_number(stats.analysis_seconds) + "\n";
  }
  write_file_atomic(path, content);
}

std::string solver_summary(const std::vector<PointStats>& points) {
  std::vector<std::pair<double, const PointStats*>> ratios;
  size_t missing = 0;
  for (const auto& point : points) {
    if (!point.passed || point.cached) continue;
    if (!point.stats.known()) ++missing;
    if (point.stats.accepted > 0 && point.stats.iterations >= 0)
      ratios.push_back({static_cast<double>(point.stats.iterations) / static_cast<double>(point.stats.accepted), &point});
  }

  // a point whose counts did not come back is said, never passed over
  std::string out;
  if (missing > 0)
    out = "char: " + std::to_string(missing) + " simulated points came back without ngspice's solver counts\n";
  if (ratios.empty()) return out;

  // stable, so that the first of equal worst points is named
  std::stable_sort(ratios.begin(), ratios.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  auto worst = std::find_if(ratios.begin(), ratios.end(), [&](const auto& r) { return r.first == ratios.back().first; });
  const size_t n = ratios.size();
  const double median = n % 2 ? ratios[n / 2].first : (ratios[n / 2 - 1].first + ratios[n / 2].first) / 2;
  char line[512];
  std::snprintf(line, sizeof line,
                "char: Newton iterations per accepted time point over %zu points: median %.2f, worst %.2f (%s point %zu)\n",
                n, median, worst->first, worst->second->job.c_str(), worst->second->point);
  return line + out;
}

void write_retried_csv(const std::string& path, const std::vector<RetriedPoint>& retried) {
  std::string content = csv_start(path, "job,point,params,stage,reason,outcome");
  for (const auto& record : retried)
    content += csv_field(record.job) + "," + std::to_string(record.point) + "," +
               csv_field(params_text(record.params)) + "," + csv_field(record.stage) + "," +
               csv_field(record.reason) + "," + csv_field(record.outcome) + "\n";
  write_file_atomic(path, content);
}

}  // namespace islet::engine
