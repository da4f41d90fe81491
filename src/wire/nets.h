// Coupled net generator
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "spef/spef.h"

namespace islet::wire {

// Aggressor switching bound on the victim's coupling when its length is limited
constexpr double kMillerBound = 3;
// Largest lumped load a net may put on its driver, over the shipped table's largest
constexpr double kLoadOverTable = 2;

// Nets of one driver, receiver, layer and spacing
struct NetGroup {
  std::string driver, receiver;     // full cell names
  std::string layer;                // M2
  double spacing = 0;               // um
  std::vector<double> tuning;       // um; these lengths take the role tuning
  int holdout = 0;                  // lengths drawn by the seed, role holdout
  int line = 0;                     // configuration line, for messages
  std::string output;               // driver output on the wire; empty for its first output
  bool release = false;             // release set only; never written into tests/cases
};

struct NetSettings {
  int sections = 10;                // pi sections per net
  std::uint64_t seed = 1;
  double holdout_from = 20, holdout_to = 160;  // um, range of the drawn lengths
  std::vector<NetGroup> groups;
  std::string source;               // configuration file, for messages
};

// Groups of a net set: "ci" keeps the groups not marked release, "release"
// keeps every group. Throws Error for another name, or when a CI group follows
// a release group, because the release draws would then move the CI lengths.
NetSettings net_set(const NetSettings& settings, const std::string& set);

struct Net {
  std::string name;                 // INVx1_R_M2_s18_l40, FAx1_R_SN_M2_s18_l40
  std::string driver, receiver;
  std::string driver_input, driver_output, receiver_input, receiver_output;
  std::vector<std::string> driver_sides, receiver_sides;  // other inputs, tied to side ports
  std::string layer;
  double spacing = 0, length = 0;   // um
  int sections = 0;
  std::string role;                 // tuning or holdout
  double resistance = 0;            // per um, library unit
  Spacing split;                    // per um
  double length_limit = 0;          // um, from the driver's table
  double table_load = 0;            // shipped table's largest load of the driver
  double receiver_pin = 0;          // shipped receiver pin capacitance
};

// Nets of the settings, in configuration order; tuning lengths first within a
// group, then the drawn ones. Throws Error for a length past the driver's
// limit, a layer or spacing the model refuses, an output the driver lacks or
// a name given twice, naming the configuration file and line when known.
std::vector<Net> plan_nets(const NetSettings& settings, const kit::KitRecord& record);

// Largest length of a driver and receiver on a split (um)
double length_limit(double table_load, double receiver_pin, const Spacing& split);

// Lengths drawn for one group: whole um from `from` to `to`, distinct and not
// in `taken`. Throws Error when the range holds too few.
std::vector<double> draw_lengths(std::uint64_t& state, int count, double from, double to,
                                 const std::vector<double>& taken);

// Detailed SPEF of a net: victim v between aggressors a1 and a2
spef::Spef net_spef(const Net& net, const NetSettings& settings, const wire::LayerModel& model,
                    const std::string& command);

// Stage netlist that OpenSTA links with the SPEF. Every side input is tied
// to the port side, except that a driver with two or more side inputs gives
// each its own port side_PIN, so that one state of the driver can be set.
std::string net_verilog(const Net& net, const std::string& command);

// tests/cases/index.csv
std::string index_csv(const std::vector<Net>& nets, const std::string& command);

// One row of index.csv
struct IndexRow {
  std::string name, layer, driver, receiver, role;
  double spacing = 0, length = 0;   // um
  int sections = 0;
  std::string origin;               // generated or extracted
  std::string sha256;               // of the SPEF file, extracted nets only
  int line = 0;
};

// Read index.csv; throws Error naming the file and line of a row that does
// not parse or repeats a net, and the file when its header is not the generator's
std::vector<IndexRow> read_index(const std::string& text, const std::string& source);

// Largest relative difference between a generated net's totals and the per-um
// figures of its comments times its length. The six-digit rounding of the
// generator's values stays below 1e-5.
constexpr double kTotalTolerance = 1e-4;

// Parse the SPEF of an index row once it is held to the row: a generated net
// to its generator comments and its own totals, an extracted net to its
// SHA-256. Throws Error naming the index line and the SPEF line with both values.
spef::Spef read_case(const IndexRow& row, const std::string& index_source, const std::string& spef_path,
                     const std::string& text);

// Write every net into a folder and remove the files an earlier run of the
// generator left there for nets no longer configured; returns the files written
std::vector<std::string> write_nets(const std::vector<Net>& nets, const NetSettings& settings,
                                    const wire::LayerModel& model, const std::string& folder,
                                    const std::string& command);

}  // namespace islet::wire
