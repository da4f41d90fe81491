// Liberty reader, tables and writer
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace islet::liberty {

// Parsed group: type (name args) { attributes; groups }
struct Group {
  std::string type;                            // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> args;               // group arguments, quotes removed
  std::vector<std::pair<std::string, std::string>> simple;          // name : value
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name (a, b)
  std::vector<Group> groups;
  std::vector<int> simple_lines, complex_lines;  // source line of each attribute

  const std::string* attribute(const std::string& name) const;        // simple, or nullptr
  int attribute_line(const std::string& name) const;  // first simple or complex of that name, or 0
  const std::vector<std::string>* complex_attribute(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& arg) const;
};

// Parse a whole file's text; throws Error with the source name and line on bad syntax
Group parse(const std::string& text, const std::string& source_name);

// Comma or space separated numbers, as in index_1 ("5, 10") or values rows
std::vector<double> parse_numbers(const std::string& text, const std::string& where);

// Two-axis table, values row-major over index1 then index2
struct Table {
  std::vector<double> index1;   // input slew
  std::vector<double> index2;   // output load
  std::vector<double> values;

  double at(size_t i, size_t j) const { return values[i * index2.size() + j]; }
  // Bilinear lookup; throws Error outside the index range
  double lookup(double x1, double x2) const;
  // Bilinear inside the range, and outside it the straight continuation of
  // the first or last interval of each axis, as STA tools extrapolate
  double extrapolate(double x1, double x2) const;
};

Table read_table(const Group& table_group, const std::string& where);

// Library model for the writer
struct TimingArc {
  std::string related_pin;
  std::string when;          // empty where one state serves
  std::string sdf_cond;
  std::string sense;         // positive_unate or negative_unate
  Table cell_rise, cell_fall, rise_transition, fall_transition;
};

struct PowerArc {
  std::string related_pin;
  std::string when;
  Table rise_power, fall_power;
};

struct InputPin {
  std::string name;
  double rise_capacitance = 0, fall_capacitance = 0, capacitance = 0;
};

struct OutputPin {
  std::string name;
  std::string function;
  double max_capacitance = 0;
  std::vector<TimingArc> timing;
  std::vector<PowerArc> power;
};

struct LeakageState {
  std::string when;          // empty for the cell average
  double value = 0;          // leakage power unit
};

struct CellModel {
  std::string name;
  double area = 0;
  std::vector<InputPin> inputs;
  std::vector<OutputPin> outputs;
  std::vector<LeakageState> leakage;
};

struct LibraryHeader {
  std::string name;
  std::string comment;                  // first-line provenance of the generated file
  double nom_voltage = 0, nom_temperature = 0, nom_process = 1;
  std::string operating_conditions;
  double input_threshold_pct_rise = 50, input_threshold_pct_fall = 50;
  double output_threshold_pct_rise = 50, output_threshold_pct_fall = 50;
  double slew_lower_threshold_pct_rise = 10, slew_upper_threshold_pct_rise = 90;
  double slew_lower_threshold_pct_fall = 10, slew_upper_threshold_pct_fall = 90;
  double slew_derate_from_library = 1;
  std::string time_unit = "1ps";
  std::string capacitive_load_unit = "1,ff";
  std::string voltage_unit = "1V", current_unit = "1mA";
  std::string leakage_power_unit = "1pW", pulling_resistance_unit = "1kohm";
};

std::string write_library(const LibraryHeader& header, const std::vector<CellModel>& cells);

}  // namespace islet::liberty
