// islet commands
#pragma once
#include <string>
#include <vector>

#include "app/config.h"

namespace islet::app {

int command_kit(const Config& config, bool print);
int command_write_manifest(const Config& config);
// `command` is the subcommand as typed, e.g. "char --sample ci"; the samples name it
int command_char(const Config& config, const std::vector<std::string>& cells, const std::string& sample,
                 const std::string& command);
int command_run(const Config& config);
// Write the nets of a set (ci or release) as SPEF and Verilog with index.csv
// into `folder`; an empty folder means tests/cases for ci, BUILD/cases for release
int command_nets(const Config& config, const std::string& folder, const std::string& set = "ci");
// Read detailed SPEF files and print each net's totals; exits 1 at the first bad file
int command_read_spef(const std::vector<std::string>& files);
int command_report_library(const Config& config, const std::string& report_json, const std::string& char_csv,
                           const std::string& out, const std::string& run_text);
// What `islet ring` runs
struct RingOptions {
  std::string cell;                       // full name
  std::string output;                     // FAx1: CON or SN; empty for every ring of the kind
  std::vector<std::string> nets;          // names in the cases folder
  std::vector<std::string> corners;       // empty for the configuration's
  std::vector<std::string> cases;         // empty for all seven
  std::string cases_dir = "tests/cases";
  std::string csv;                        // default build/reports/ring.csv
  std::string header, netlist;            // signoff's model header and cell netlist
  bool bench = false;                     // print figures as name = number
};
int command_ring(const Config& config, const RingOptions& options);

// What `islet qa` runs
struct QaOptions {
  std::vector<std::string> nets;          // names in the cases folder; empty for every net
  std::vector<std::string> corners;       // empty for the configuration's
  std::string cell;                       // only the nets this cell drives
  std::string cases_dir = "tests/cases";
  std::string miller;                     // default build/reports/miller.csv
  std::string libraries;                  // ISLET Liberty folder, default build/lib
  std::string csv;                        // default build/reports/qa.csv
  std::string header, netlist;            // signoff's model header and cell netlist
  bool bench = false;                     // print the holdout figures as name = number
};
int command_qa(const Config& config, const QaOptions& options);

int command_bench_engine(const Config& config, const std::string& cell, int runs);

}  // namespace islet::app
