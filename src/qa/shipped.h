// Shipped NLDM plus Elmore
#pragma once
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "char/logic.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "measure/measure.h"
#include "spef/spef.h"

namespace islet::qa {

// SI scale of a library's time_unit and capacitive_load_unit
struct LibraryUnits {
  double time = 0;         // s per unit, 1e-12 for "1ps"
  double capacitance = 0;  // F per unit, 1e-15 for (1,ff)
};

// Throws Error naming the source and line when either unit is missing or garbled
LibraryUnits read_units(const liberty::Group& library, const std::string& source);

// Delay tables of one arc, from a shipped library or from ISLET's own
struct ArcTables {
  liberty::Table cell_rise, cell_fall;
  std::string source;      // Liberty file
  int line = 0;            // related_pin line of the timing group
  std::string when;        // empty for a group without when
  std::string cell;
  std::string input, output;
  LibraryUnits units;
};

// Timing group of arc.output with related_pin arc.input whose when holds under
// arc.side, or the one group of that input without when where the input has no
// conditional group. Both tables must use a template whose variable_1 is
// input_net_transition and variable_2 total_output_net_capacitance. Throws
// Error naming the source, the cell and the arc for no match, two matches, a
// missing or garbled table, or a when that cannot be evaluated.
ArcTables find_arc(const liberty::Group& library, const std::string& source, const std::string& cell,
                   const logic::ArcState& arc);

// Cell delay in s at an input slew (s) and output load (F), bilinear inside
// the table. A point outside either axis throws Error starting "outside the
// shipped table", because a table is never extrapolated.
double delay(const ArcTables& arc, measure::Edge output_edge, double slew, double load);

// Receiver pin capacitance in F, and the attribute it came from
struct PinCapacitance {
  double value = 0;
  std::string attribute;   // rise_capacitance, fall_capacitance or capacitance
};

// rise_capacitance for a rising pin and fall_capacitance for a falling one,
// or capacitance where the pin has no value for that edge. Throws Error naming
// the source, cell and pin when none is given or the value is not a positive number.
PinCapacitance receiver_capacitance(const liberty::Group& library, const std::string& source, const std::string& cell,
                                    const std::string& pin, measure::Edge pin_edge);

// Shipped Liberty files of every corner and flavour. A file is read to list
// its cells when it is first searched, and parsed at most once, when a cell
// in it is first asked for. Nothing is ever written back.
class ShippedLibraries {
 public:
  explicit ShippedLibraries(const kit::KitRecord& record);
  // (corner, flavour) -> files in config.mk order
  explicit ShippedLibraries(std::map<std::pair<std::string, std::string>, std::vector<std::string>> files);

  struct Found {
    const liberty::Group* library = nullptr;
    std::string source;
  };

  // Library group of the first file of that corner and flavour holding the
  // cell. Throws Error naming the corner, flavour and cell when no file holds
  // it, or the file when it cannot be read or parsed.
  Found find(const std::string& corner, const std::string& flavour, const std::string& cell);

  size_t parsed_files() const { return parsed_.size(); }

 private:
  const liberty::Group& parse(const std::string& file, const std::string& text);

  std::map<std::pair<std::string, std::string>, std::vector<std::string>> files_;
  std::map<std::string, std::vector<std::string>> listings_;  // file -> cell names found in its text
  std::map<std::string, std::unique_ptr<liberty::Group>> parsed_;
};

// Ground capacitance plus k times coupling capacitance of every node of a net,
// in F and in file order. Throws Error naming the SPEF, the net and the node
// when a value is negative, and for a k that is not finite or a missing net.
std::vector<std::pair<std::string, double>> node_capacitances(const spef::Spef& spef, const std::string& net,
                                                              double k);

// Total ground capacitance + k x total coupling capacitance + receiver pin, in F
double lumped_load(const spef::Spef& spef, const std::string& net, double k, double receiver_pin);

// First moment (no 0.69 factor) of the RC tree from the net's driver pin to
// its one receiver pin, in s. Every node holds its node_capacitances value and
// the receiver node also the receiver pin (F). Throws Error naming the SPEF
// and the net for a loop, a floating node, a missing or second receiver, a
// net without resistors, or a resistor that is not positive.
double elmore_delay(const spef::Spef& spef, const std::string& net, double k, double receiver_pin);

}  // namespace islet::qa
