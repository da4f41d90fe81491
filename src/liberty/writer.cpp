// Liberty writer
#include <cctype>
#include <charconv>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include "common/error.h"
#include "liberty/liberty.h"

namespace islet::liberty {
namespace {

const char* const kInputVoltage = "default_VDD_VSS_input";
const char* const kOutputVoltage = "default_VDD_VSS_output";

// Nine significant digits keep a measured value well inside any QA tolerance
std::string number(double value, const std::string& where) {
  if (!std::isfinite(value)) throw Error(where + ": value is not finite");
  if (value == 0.0) value = 0.0;  // no "-0" in the file
  char text[40];
  auto result = std::to_chars(text, text + sizeof text, value, std::chars_format::general, 9);
  if (result.ec != std::errc()) throw Error(where + ": cannot format value");
  return std::string(text, result.ptr);
}

std::string number_list(const std::vector<double>& values, size_t first, size_t count,
                        const std::string& where) {
  std::string list;
  for (size_t i = first; i < first + count; ++i) {
    if (i > first) list += ", ";
    list += number(values[i], where);
  }
  return list;
}

void check_name(const std::string& name, const std::string& what) {
  bool good = !name.empty() && !std::isdigit(static_cast<unsigned char>(name[0]));
  for (char c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') good = false;
  if (!good) throw Error(what + " name \"" + name + "\" is not a Liberty identifier");
}

void check_text(const std::string& text, const std::string& what) {
  for (char c : text)
    if (c == '"' || c == '\\' || c == '\n' || c == '\r')
      throw Error(what + " \"" + text + "\" contains a quote, backslash or line break");
}

void check_index(const std::vector<double>& index, const std::string& where) {
  if (index.empty()) throw Error(where + ": empty index");
  for (size_t i = 0; i < index.size(); ++i) {
    number(index[i], where + " index");
    if (i > 0 && !(index[i] > index[i - 1])) throw Error(where + ": index does not increase");
  }
}

void check_table(const Table& table, const std::string& where) {
  check_index(table.index1, where + " index_1");
  check_index(table.index2, where + " index_2");
  if (table.values.size() != table.index1.size() * table.index2.size())
    throw Error(where + ": " + std::to_string(table.values.size()) + " values for a " +
                std::to_string(table.index1.size()) + "x" + std::to_string(table.index2.size()) +
                " table");
  for (double value : table.values) number(value, where);
}

using Axes = std::pair<std::vector<double>, std::vector<double>>;

// Template names by index pair, in order of first use
class Templates {
 public:
  explicit Templates(std::string prefix) : prefix_(std::move(prefix)) {}

  void add(const Table& table) {
    Axes axes{table.index1, table.index2};
    if (names_.count(axes)) return;
    std::string size = std::to_string(axes.first.size()) + "x" + std::to_string(axes.second.size());
    std::string name = prefix_ + "_" + size + "_" + std::to_string(++count_by_size_[size]);
    names_[axes] = name;
    order_.push_back(axes);
  }

  const std::string& name(const Table& table) const {
    return names_.at(Axes{table.index1, table.index2});
  }

  const std::vector<Axes>& order() const { return order_; }

 private:
  std::string prefix_;
  std::map<Axes, std::string> names_;
  std::map<std::string, int> count_by_size_;
  std::vector<Axes> order_;
};

class Writer {
 public:
  Writer(const LibraryHeader& header, const std::vector<CellModel>& cells)
      : header_(header), cells_(cells), delay_("delay_template"), power_("power_template") {}

  std::string run() {
    check();
    if (!header_.comment.empty()) out_ << "/* " << header_.comment << " */\n";
    open("library (" + header_.name + ")");
    write_header();
    write_templates();
    write_voltages();
    for (const auto& cell : cells_) write_cell(cell);
    close();
    return out_.str();
  }

 private:
  const LibraryHeader& header_;
  const std::vector<CellModel>& cells_;
  Templates delay_, power_;
  std::ostringstream out_;
  int depth_ = 0;

  void line(const std::string& text) { out_ << std::string(2 * depth_, ' ') << text << '\n'; }
  void open(const std::string& head) {
    line(head + " {");
    ++depth_;
  }
  void close() {
    --depth_;
    line("}");
  }
  void simple(const std::string& name, const std::string& value) { line(name + " : " + value + ";"); }
  void quoted(const std::string& name, const std::string& value) {
    simple(name, "\"" + value + "\"");
  }
  void value(const std::string& name, double number_value, const std::string& where) {
    simple(name, number(number_value, where));
  }

  // Validate the whole model before any text is produced
  void check() {
    check_name(header_.name, "library");
    if (header_.comment.find("*/") != std::string::npos)
      throw Error("library comment contains \"*/\"");
    check_name(header_.operating_conditions, "operating conditions");
    if (!(header_.nom_voltage > 0) || !std::isfinite(header_.nom_voltage))
      throw Error("nominal voltage " + number(header_.nom_voltage, "nom_voltage") +
                  " is not positive");
    number(header_.nom_temperature, "nom_temperature");
    number(header_.nom_process, "nom_process");
    check_percent(header_.input_threshold_pct_rise, "input_threshold_pct_rise");
    check_percent(header_.input_threshold_pct_fall, "input_threshold_pct_fall");
    check_percent(header_.output_threshold_pct_rise, "output_threshold_pct_rise");
    check_percent(header_.output_threshold_pct_fall, "output_threshold_pct_fall");
    check_slew_pair(header_.slew_lower_threshold_pct_rise, header_.slew_upper_threshold_pct_rise,
                    "rise");
    check_slew_pair(header_.slew_lower_threshold_pct_fall, header_.slew_upper_threshold_pct_fall,
                    "fall");
    number(header_.slew_derate_from_library, "slew_derate_from_library");
    if (!(header_.slew_derate_from_library > 0))
      throw Error("slew_derate_from_library is not positive");
    for (const auto* unit : {&header_.time_unit, &header_.voltage_unit, &header_.current_unit,
                             &header_.leakage_power_unit, &header_.pulling_resistance_unit}) {
      if (unit->empty()) throw Error("library unit is empty");
      check_text(*unit, "library unit");
    }
    load_unit();

    if (cells_.empty()) throw Error("library " + header_.name + " has no cells");
    std::set<std::string> cell_names;
    for (const auto& cell : cells_) {
      check_cell(cell);
      if (!cell_names.insert(cell.name).second) throw Error("cell " + cell.name + " appears twice");
    }
  }

  void check_percent(double percent, const std::string& what) {
    number(percent, what);
    if (percent < 0 || percent > 100) throw Error(what + " is outside 0 to 100");
  }

  void check_slew_pair(double lower, double upper, const std::string& edge) {
    check_percent(lower, "slew_lower_threshold_pct_" + edge);
    check_percent(upper, "slew_upper_threshold_pct_" + edge);
    if (!(lower < upper)) throw Error(edge + " slew thresholds are not lower below upper");
  }

  std::pair<std::string, std::string> load_unit() const {
    const std::string& unit = header_.capacitive_load_unit;
    auto comma = unit.find(',');
    if (comma == std::string::npos) throw Error("capacitive_load_unit \"" + unit + "\" has no comma");
    auto trim = [](std::string text) {
      auto begin = text.find_first_not_of(' ');
      auto end = text.find_last_not_of(' ');
      return begin == std::string::npos ? std::string() : text.substr(begin, end - begin + 1);
    };
    std::string scale = trim(unit.substr(0, comma)), name = trim(unit.substr(comma + 1));
    if (scale.empty() || name.empty()) throw Error("capacitive_load_unit \"" + unit + "\" is incomplete");
    check_name(name, "capacitive load unit");
    check_text(scale, "capacitive load scale");
    return {scale, name};
  }

  void check_cell(const CellModel& cell) {
    check_name(cell.name, "cell");
    std::string where = "cell " + cell.name;
    number(cell.area, where + " area");
    if (cell.area < 0) throw Error(where + ": negative area");
    if (cell.outputs.empty()) throw Error(where + " has no output pin");

    std::set<std::string> pins, inputs;
    for (const auto& pin : cell.inputs) {
      check_name(pin.name, where + " pin");
      if (!pins.insert(pin.name).second) throw Error(where + ": pin " + pin.name + " appears twice");
      inputs.insert(pin.name);
      std::string pin_where = where + " pin " + pin.name;
      for (double capacitance : {pin.capacitance, pin.rise_capacitance, pin.fall_capacitance}) {
        number(capacitance, pin_where + " capacitance");
        if (capacitance < 0) throw Error(pin_where + ": negative capacitance");
      }
    }

    for (const auto& pin : cell.outputs) {
      check_name(pin.name, where + " pin");
      if (!pins.insert(pin.name).second) throw Error(where + ": pin " + pin.name + " appears twice");
      std::string pin_where = where + " pin " + pin.name;
      if (pin.function.empty()) throw Error(pin_where + " has no function");
      check_text(pin.function, pin_where + " function");
      number(pin.max_capacitance, pin_where + " max_capacitance");
      if (!(pin.max_capacitance > 0)) throw Error(pin_where + ": max_capacitance is not positive");

      for (const auto& arc : pin.timing) {
        std::string arc_where = pin_where + " timing from " + arc.related_pin;
        if (!inputs.count(arc.related_pin))
          throw Error(arc_where + ": related pin is not an input of the cell");
        if (arc.sense != "positive_unate" && arc.sense != "negative_unate" &&
            arc.sense != "non_unate")
          throw Error(arc_where + ": timing sense \"" + arc.sense + "\" is not a unateness");
        check_text(arc.when, arc_where + " when");
        check_text(arc.sdf_cond, arc_where + " sdf_cond");
        check_table(arc.cell_rise, arc_where + " cell_rise");
        check_table(arc.rise_transition, arc_where + " rise_transition");
        check_table(arc.cell_fall, arc_where + " cell_fall");
        check_table(arc.fall_transition, arc_where + " fall_transition");
        for (const Table* table :
             {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition})
          delay_.add(*table);
      }

      for (const auto& arc : pin.power) {
        std::string arc_where = pin_where + " internal_power from " + arc.related_pin;
        if (!inputs.count(arc.related_pin))
          throw Error(arc_where + ": related pin is not an input of the cell");
        check_text(arc.when, arc_where + " when");
        check_table(arc.rise_power, arc_where + " rise_power");
        check_table(arc.fall_power, arc_where + " fall_power");
        power_.add(arc.rise_power);
        power_.add(arc.fall_power);
      }
    }

    for (const auto& state : cell.leakage) {
      check_text(state.when, where + " leakage when");
      number(state.value, where + " leakage_power");
    }
  }

  void write_header() {
    simple("delay_model", "table_lookup");
    auto [scale, unit] = load_unit();
    line("capacitive_load_unit (" + scale + "," + unit + ");");
    quoted("current_unit", header_.current_unit);
    quoted("leakage_power_unit", header_.leakage_power_unit);
    quoted("pulling_resistance_unit", header_.pulling_resistance_unit);
    quoted("time_unit", header_.time_unit);
    quoted("voltage_unit", header_.voltage_unit);
    std::string vdd = number(header_.nom_voltage, "nom_voltage");
    line("voltage_map (VDD, " + vdd + ");");
    line("voltage_map (VSS, 0);");

    value("input_threshold_pct_fall", header_.input_threshold_pct_fall, "threshold");
    value("input_threshold_pct_rise", header_.input_threshold_pct_rise, "threshold");
    value("nom_process", header_.nom_process, "nom_process");
    value("nom_temperature", header_.nom_temperature, "nom_temperature");
    simple("nom_voltage", vdd);
    value("output_threshold_pct_fall", header_.output_threshold_pct_fall, "threshold");
    value("output_threshold_pct_rise", header_.output_threshold_pct_rise, "threshold");
    value("slew_derate_from_library", header_.slew_derate_from_library, "slew derate");
    value("slew_lower_threshold_pct_fall", header_.slew_lower_threshold_pct_fall, "threshold");
    value("slew_lower_threshold_pct_rise", header_.slew_lower_threshold_pct_rise, "threshold");
    value("slew_upper_threshold_pct_fall", header_.slew_upper_threshold_pct_fall, "threshold");
    value("slew_upper_threshold_pct_rise", header_.slew_upper_threshold_pct_rise, "threshold");

    open("operating_conditions (" + header_.operating_conditions + ")");
    value("process", header_.nom_process, "process");
    value("temperature", header_.nom_temperature, "temperature");
    simple("voltage", vdd);
    close();
    simple("default_operating_conditions", header_.operating_conditions);
  }

  void write_template(const std::string& kind, const std::string& name, const Axes& axes,
                      const std::string& variable_1) {
    open(kind + " (" + name + ")");
    simple("variable_1", variable_1);
    simple("variable_2", "total_output_net_capacitance");
    line("index_1 (\"" + number_list(axes.first, 0, axes.first.size(), name) + "\");");
    line("index_2 (\"" + number_list(axes.second, 0, axes.second.size(), name) + "\");");
    close();
  }

  void write_templates() {
    for (const auto& axes : delay_.order())
      write_template("lu_table_template", delay_.name(Table{axes.first, axes.second, {}}), axes,
                     "input_net_transition");
    for (const auto& axes : power_.order())
      write_template("power_lut_template", power_.name(Table{axes.first, axes.second, {}}), axes,
                     "input_transition_time");
  }

  void write_voltages() {
    std::string vdd = number(header_.nom_voltage, "nom_voltage");
    open(std::string("input_voltage (") + kInputVoltage + ")");
    simple("vil", "0");
    simple("vih", vdd);
    simple("vimin", "0");
    simple("vimax", vdd);
    close();
    open(std::string("output_voltage (") + kOutputVoltage + ")");
    simple("vol", "0");
    simple("voh", vdd);
    simple("vomin", "0");
    simple("vomax", vdd);
    close();
  }

  void write_table(const std::string& type, const std::string& template_name, const Table& table,
                   const std::string& where) {
    open(type + " (" + template_name + ")");
    line("index_1 (\"" + number_list(table.index1, 0, table.index1.size(), where) + "\");");
    line("index_2 (\"" + number_list(table.index2, 0, table.index2.size(), where) + "\");");
    line("values ( \\");
    ++depth_;
    size_t columns = table.index2.size();
    for (size_t row = 0; row < table.index1.size(); ++row) {
      bool last = row + 1 == table.index1.size();
      line("\"" + number_list(table.values, row * columns, columns, where) + "\"" +
           (last ? " \\" : ", \\"));
    }
    --depth_;
    line(");");
    close();
  }

  void write_pg_pin(const std::string& name, const std::string& type) {
    open("pg_pin (" + name + ")");
    simple("direction", "input");
    simple("pg_type", type);
    quoted("voltage_name", name);
    close();
  }

  void write_cell(const CellModel& cell) {
    std::string where = "cell " + cell.name;
    open("cell (" + cell.name + ")");
    value("area", cell.area, where + " area");
    write_pg_pin("VDD", "primary_power");
    write_pg_pin("VSS", "primary_ground");

    for (const auto& state : cell.leakage) {
      open("leakage_power ()");
      value("value", state.value, where + " leakage_power");
      if (!state.when.empty()) quoted("when", state.when);
      simple("related_pg_pin", "VDD");
      close();
    }

    for (const auto& pin : cell.outputs) write_output(cell, pin);
    for (const auto& pin : cell.inputs) write_input(cell, pin);
    close();
  }

  void write_output(const CellModel& cell, const OutputPin& pin) {
    std::string where = "cell " + cell.name + " pin " + pin.name;
    open("pin (" + pin.name + ")");
    simple("direction", "output");
    quoted("function", pin.function);
    simple("related_ground_pin", "VSS");
    simple("related_power_pin", "VDD");
    value("max_capacitance", pin.max_capacitance, where + " max_capacitance");
    simple("output_voltage", kOutputVoltage);

    for (const auto& arc : pin.timing) {
      std::string arc_where = where + " timing from " + arc.related_pin;
      open("timing ()");
      quoted("related_pin", arc.related_pin);
      if (!arc.sdf_cond.empty()) quoted("sdf_cond", arc.sdf_cond);
      simple("timing_sense", arc.sense);
      simple("timing_type", "combinational");
      if (!arc.when.empty()) quoted("when", arc.when);
      write_table("cell_rise", delay_.name(arc.cell_rise), arc.cell_rise, arc_where);
      write_table("rise_transition", delay_.name(arc.rise_transition), arc.rise_transition,
                  arc_where);
      write_table("cell_fall", delay_.name(arc.cell_fall), arc.cell_fall, arc_where);
      write_table("fall_transition", delay_.name(arc.fall_transition), arc.fall_transition,
                  arc_where);
      close();
    }

    for (const auto& arc : pin.power) {
      std::string arc_where = where + " internal_power from " + arc.related_pin;
      open("internal_power ()");
      quoted("related_pin", arc.related_pin);
      if (!arc.when.empty()) quoted("when", arc.when);
      simple("related_pg_pin", "VDD");
      write_table("rise_power", power_.name(arc.rise_power), arc.rise_power, arc_where);
      write_table("fall_power", power_.name(arc.fall_power), arc.fall_power, arc_where);
      close();
    }
    close();
  }

  void write_input(const CellModel& cell, const InputPin& pin) {
    std::string where = "cell " + cell.name + " pin " + pin.name;
    open("pin (" + pin.name + ")");
    simple("direction", "input");
    simple("related_ground_pin", "VSS");
    simple("related_power_pin", "VDD");
    value("capacitance", pin.capacitance, where + " capacitance");
    value("rise_capacitance", pin.rise_capacitance, where + " rise_capacitance");
    value("fall_capacitance", pin.fall_capacitance, where + " fall_capacitance");
    simple("input_voltage", kInputVoltage);
    close();
  }
};

}  // namespace

std::string write_library(const LibraryHeader& header, const std::vector<CellModel>& cells) {
  return Writer(header, cells).run();
}

}  // namespace islet::liberty
