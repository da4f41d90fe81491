// Message scan, deck load errors and point records
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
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

// One netlist line as ngspice reads it, with its continuation lines joined
struct SourceLine {
  size_t file = 0;
  size_t number = 0;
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
    size_t number = 0;
    for (std::string line; std::getline(in, line);) {
      ++number;
      if (!line.empty() && line.back() == '\r') line.pop_back();
      std::string key = normalised(line);
      if (key.empty() || key[0] == '*') continue;
      if (key[0] == '+' && lines.size() > start) {
        lines.back().text += " " + trimmed(line.substr(line.find('+') + 1));
        lines.back().key = normalised(lines.back().text);
        continue;
      }
      lines.push_back({file, number, line, line, key});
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
};

}  // namespace

std::string deck_load_reason(const Job& job, const std::vector<std::string>& output) {
  Netlist netlist;
  std::string deck_label = job.source.empty() ? "of the deck of job " + job.name
                                              : "of the deck filled from " + job.source + " (job " + job.name + ")";
  netlist.add("", job.deck, 0);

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

      std::string where = found->file == 0 ? "line " + std::to_string(found->number) + " " + deck_label
                                           : netlist.files[found->file] + " line " + std::to_string(found->number);
      return "deck load: " + where + ": " + trimmed(found->first) + ": " + detail;
    }
  return "";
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
