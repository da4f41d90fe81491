// Library report from a sign-off run
#include "app/library_report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

#include <nlohmann/json.hpp>

#include "common/error.h"

namespace islet::app {

namespace {

using json = nlohmann::json;

std::string fixed(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

const json& need(const json& object, const std::string& key, const std::string& where) {
  if (!object.is_object() || !object.contains(key)) throw Error(where + " has no " + key);
  return object.at(key);
}

}  // namespace

LibraryReport read_library_report(const std::string& json_text, const std::string& source, double bound_pct,
                                  double bound_ps) {
  if (!(bound_pct > 0) || !(bound_ps > 0)) throw Error("the arc bound must be positive");
  json root;
  try {
    root = json::parse(json_text);
  } catch (const json::exception& error) {
    throw Error(source + ": not JSON: " + error.what());
  }

  LibraryReport report;
  const json& verdict = need(root, "verdict", source);
  if (!verdict.is_string()) throw Error(source + ": verdict is not text");
  report.verdict = verdict.get<std::string>();
  const json& checks = need(root, "checks", source);
  need(checks, "arcs", source + " checks");

  // every item named CELL/corner/... counts for that cell and corner
  for (const auto& [check, body] : checks.items()) {
    const std::string where = source + " check " + check;
    const json& items = need(body, "items", where);
    if (!items.is_array()) throw Error(where + ": items is not a list");
    for (const json& item : items) {
      const json& name_node = need(item, "name", where + " item");
      const json& status_node = need(item, "status", where + " item");
      if (!name_node.is_string() || !status_node.is_string()) throw Error(where + ": an item's name or status is not text");
      const std::string name = name_node.get<std::string>(), status = status_node.get<std::string>();
      const auto first = name.find('/');
      if (first == std::string::npos || name.find("_ASAP7_") == std::string::npos) continue;
      const auto second = name.find('/', first + 1);
      if (second == std::string::npos) continue;
      const std::string cell = name.substr(0, first), corner = name.substr(first + 1, second - first - 1);
      const std::string rest = name.substr(second + 1);
      if (std::find(report.cells.begin(), report.cells.end(), cell) == report.cells.end()) report.cells.push_back(cell);
      if (std::find(report.corners.begin(), report.corners.end(), corner) == report.corners.end())
        report.corners.push_back(corner);
      CellCorner& entry = report.entries[{cell, corner}];
      ++entry.items;
      if (status != "pass") {
        ++entry.failed;
        entry.failures.push_back(check + ":" + name);
        if (rest == "present") entry.present = false;
      }

      // delay and slew items carry the table value and the simulated range
      if (check != "arcs" || (rest.rfind("delay/", 0) != 0 && rest.rfind("slew/", 0) != 0)) continue;
      const json& table = need(item, "table_ps", where + " item " + name);
      const json& simulated = need(item, "ngspice_ps", where + " item " + name);
      if (!table.is_number() || !simulated.is_array() || simulated.empty())
        throw Error(where + " item " + name + ": table_ps or ngspice_ps is garbled");
      double low = INFINITY, high = -INFINITY;
      for (const json& value : simulated) {
        if (!value.is_number()) throw Error(where + " item " + name + ": ngspice_ps holds a value that is not a number");
        low = std::min(low, value.get<double>());
        high = std::max(high, value.get<double>());
      }
      const double table_ps = table.get<double>();
      if (!std::isfinite(table_ps) || !std::isfinite(low) || !std::isfinite(high))
        throw Error(where + " item " + name + ": a figure is not finite");

      // a slow ramp into a fast cell can give a negative delay
      ArcError error;
      error.item = name;
      const double nearest = std::clamp(table_ps, low, high);
      error.error_ps = std::fabs(table_ps - nearest);
      error.error_pct = error.error_ps == 0 ? 0 : nearest == 0 ? INFINITY : 100 * error.error_ps / std::fabs(nearest);
      error.bound_use = std::min(error.error_pct / bound_pct, error.error_ps / bound_ps);
      if (!entry.has_worst || error.bound_use > entry.worst.bound_use) {
        entry.worst = error;
        entry.has_worst = true;
      }
    }
  }

  // median error against the kit, per corner
  const json& figures = need(root, "figures", source);
  for (const auto& [key, value] : figures.items()) {
    const std::string prefix = "kit_median_error_";
    if (key.rfind(prefix, 0) != 0) continue;
    const auto end = key.find('_', prefix.size());
    if (end == std::string::npos) throw Error(source + ": figure " + key + " names no corner");
    const json& number = value.is_object() ? need(value, "value", source + " figure " + key) : value;
    if (!number.is_number()) throw Error(source + ": figure " + key + " is not a number");
    report.kit_median_pct[key.substr(prefix.size(), end - prefix.size())] = number.get<double>();
  }
  if (report.cells.empty()) throw Error(source + ": no item names a cell");
  return report;
}

std::map<std::string, double> analysis_per_kind(const std::string& csv_text, const std::string& source) {
  std::istringstream lines(csv_text);
  std::string line;
  if (!std::getline(lines, line)) throw Error(source + " is empty");
  std::vector<std::string> header;
  std::istringstream words(line);
  for (std::string word; std::getline(words, word, ',');) header.push_back(word);
  const auto cell_column = std::find(header.begin(), header.end(), "cell") - header.begin();
  const auto seconds_column = std::find(header.begin(), header.end(), "analysis_s") - header.begin();
  if (cell_column == static_cast<long>(header.size()) || seconds_column == static_cast<long>(header.size()))
    throw Error(source + ":1: no cell or analysis_s column");

  std::map<std::string, double> per_kind;
  for (int number = 2; std::getline(lines, line); ++number) {
    std::vector<std::string> fields;
    std::istringstream row(line);
    for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
    if (fields.size() != header.size()) throw Error(source + ":" + std::to_string(number) + ": garbled row: " + line);
    const std::string& cell = fields[static_cast<size_t>(cell_column)];
    const auto split = cell.find("_ASAP7_");
    char* end = nullptr;
    const double seconds = std::strtod(fields[static_cast<size_t>(seconds_column)].c_str(), &end);
    if (split == std::string::npos || end == fields[static_cast<size_t>(seconds_column)].c_str() || *end ||
        !std::isfinite(seconds) || seconds < 0)
      throw Error(source + ":" + std::to_string(number) + ": garbled row: " + line);
    per_kind[cell.substr(0, split)] += seconds;
  }
  return per_kind;
}

std::string library_markdown(const LibraryReport& report, const std::string& run_text,
                             const std::map<std::string, double>& cpu_per_kind) {
  std::ostringstream out;
  out << "# Library report\n\n";
  out << "Generated by `islet report-library` from the sign-off report of " << run_text
      << "; do not edit.\n\n";
  out << "Each entry gives the cell's result at that corner and its worst delay or slew item of the arcs check. "
         "The error is the distance from the table value to the nearest ngspice figure of the states that the "
         "timing group allows, and the worst item is the one that uses most of the bound of 5% or 2 ps. "
         "A cell that is left out of a library names the failing items on `signoff/pending` instead.\n\n";
  out << "Sign-off verdict: " << report.verdict << "\n\n";

  out << "| cell |";
  for (const auto& corner : report.corners) out << " " << corner << " |";
  out << "\n|---|";
  for (size_t k = 0; k < report.corners.size(); ++k) out << "---|";
  out << "\n";
  for (const auto& cell : report.cells) {
    out << "| " << cell << " |";
    for (const auto& corner : report.corners) {
      auto found = report.entries.find({cell, corner});
      if (found == report.entries.end()) {
        out << " not judged |";
        continue;
      }
      const CellCorner& entry = found->second;
      if (!entry.present) {
        out << " left out |";
        continue;
      }
      out << " " << (entry.failed == 0 ? "pass" : std::to_string(entry.failed) + " of " +
                                                        std::to_string(entry.items) + " items failed");
      if (entry.has_worst)
        out << ", " << fixed(entry.worst.error_pct, 2) << "% (" << fixed(entry.worst.error_ps, 2) << " ps)";
      out << " |";
    }
    out << "\n";
  }
  out << "| median error against the kit |";
  for (const auto& corner : report.corners) {
    auto found = report.kit_median_pct.find(corner);
    out << " " << (found == report.kit_median_pct.end() ? "not given" : fixed(found->second, 2) + "%") << " |";
  }
  out << "\n";

  // worst item of all
  const CellCorner* worst = nullptr;
  for (const auto& [key, entry] : report.entries)
    if (entry.has_worst && (!worst || entry.worst.bound_use > worst->worst.bound_use)) worst = &entry;
  if (worst)
    out << "\nThe worst arc item is `" << worst->worst.item << "`, " << fixed(worst->worst.error_pct, 2) << "% or "
        << fixed(worst->worst.error_ps, 2) << " ps off.\n";

  if (!cpu_per_kind.empty()) {
    out << "\nngspice analysis time per cell kind, summed over flavours and corners (`analysis_s` of "
           "`build/reports/char.csv`):\n\n| cell kind | analysis |\n|---|---|\n";
    for (const auto& [kind, seconds] : cpu_per_kind)
      out << "| " << kind << " | " << fixed(seconds / 3600, 2) << " h |\n";
  }
  return out.str();
}

}  // namespace islet::app
