// Library report from a sign-off run
#pragma once
#include <map>
#include <string>
#include <vector>

namespace islet::app {

// Error of one delay or slew item: how far the table lies from the nearest
// ngspice figure of the states its group allows (0 inside their range)
struct ArcError {
  std::string item;
  double error_ps = 0;
  double error_pct = 0;
  double bound_use = 0;  // the smaller of error_pct / bound_pct and error_ps / bound_ps
};

// Verdict and worst arc of one cell at one corner
struct CellCorner {
  int items = 0;
  int failed = 0;
  bool present = true;
  bool has_worst = false;
  ArcError worst;
  std::vector<std::string> failures;  // names of the items that did not pass
};

struct LibraryReport {
  std::vector<std::string> cells;    // in order of first appearance
  std::vector<std::string> corners;  // lower case, in order of first appearance
  std::map<std::pair<std::string, std::string>, CellCorner> entries;
  std::map<std::string, double> kit_median_pct;  // corner -> median error against the kit
  std::string verdict;
};

// Read signoff's report.json text; throws Error naming the source on a
// missing section, a garbled item or an unreadable file
LibraryReport read_library_report(const std::string& json_text, const std::string& source, double bound_pct,
                                  double bound_ps);

// ngspice analysis seconds per cell kind from char.csv text; throws Error
// naming the source and line on a garbled row or a missing column
std::map<std::string, double> analysis_per_kind(const std::string& csv_text, const std::string& source);

// Markdown of the report: one row per cell, one column per corner
std::string library_markdown(const LibraryReport& report, const std::string& run_text,
                             const std::map<std::string, double>& cpu_per_kind);

}  // namespace islet::app
