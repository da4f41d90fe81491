// Kit import
#include "kit/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <future>
#include <sstream>

#include "common/error.h"
#include "common/files.h"
#include "kit/manifest.h"
#include "liberty/liberty.h"

namespace islet::kit {

namespace fs = std::filesystem;

const CornerRecord& KitRecord::corner(const std::string& name) const {
  for (const auto& entry : corners)
    if (entry.name == name) return entry;
  throw Error("kit record has no corner " + name);
}

const CellRecord& KitRecord::cell(const std::string& name) const {
  auto found = cells.find(name);
  if (found == cells.end()) throw Error("kit record has no cell " + name);
  return found->second;
}

namespace {

// Cell names of the 7.5-track library
const std::string kCellSuffix = "_ASAP7_75t_";

// ORFS names the corners by case: typical, best and worst
const std::map<std::string, std::string> kCornerCase = {{"TT", "TC"}, {"FF", "BC"}, {"SS", "WC"}};

std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::string trim(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r\n");
  return text.substr(begin, end - begin + 1);
}

std::string join(const std::vector<std::string>& items, const std::string& separator) {
  std::string joined;
  for (size_t i = 0; i < items.size(); ++i) {
    if (i) joined += separator;
    joined += items[i];
  }
  return joined;
}

// Makefile assignments

std::map<std::string, std::string> make_assignments(const std::string& text) {
  std::map<std::string, std::string> assignments;
  std::istringstream stream(text);
  std::string line, logical;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line.back() == '\\') {
      line.pop_back();
      logical += line + " ";
      continue;
    }
    logical += line;
    std::string statement = logical;
    logical.clear();

    size_t hash = statement.find('#');
    if (hash != std::string::npos) statement.erase(hash);
    statement = trim(statement);
    if (statement.rfind("export ", 0) == 0) statement = trim(statement.substr(7));
    if (statement.rfind("override ", 0) == 0) statement = trim(statement.substr(9));

    size_t equals = statement.find('=');
    if (equals == std::string::npos || equals == 0) continue;
    size_t name_end = equals;
    char op = statement[equals - 1];
    if (op == '+') continue;  // appends build the flow's lists, not the templates read here
    if (op == '?' || op == ':') --name_end;
    if (name_end >= 1 && statement[name_end - 1] == ':') --name_end;
    std::string name = trim(statement.substr(0, name_end));
    if (name.empty() || name.find_first_of(" \t$()") != std::string::npos) continue;
    assignments.emplace(name, trim(statement.substr(equals + 1)));
  }
  return assignments;
}

std::string expand(const std::string& value, const std::map<std::string, std::string>& assignments,
                   const std::map<std::string, std::string>& overrides, const std::string& context, int depth = 0) {
  if (depth > 20) throw Error("config.mk: " + context + " refers to itself");
  std::string out;
  size_t pos = 0;
  while (pos < value.size()) {
    if (value[pos] != '$' || pos + 1 >= value.size()) {
      out.push_back(value[pos++]);
      continue;
    }
    char open = value[pos + 1];
    if (open == '$') {
      out.push_back('$');
      pos += 2;
      continue;
    }
    if (open != '(' && open != '{') throw Error("config.mk: cannot resolve '" + value.substr(pos, 2) + "' in " + context);
    char close = open == '(' ? ')' : '}';
    size_t end = value.find(close, pos + 2);
    if (end == std::string::npos) throw Error("config.mk: unclosed reference in " + context);
    std::string name = value.substr(pos + 2, end - pos - 2);
    if (name.find_first_of(" ,$") != std::string::npos)
      throw Error("config.mk: cannot resolve $(" + name + ") in " + context);

    auto forced = overrides.find(name);
    if (forced != overrides.end()) {
      out += forced->second;
    } else {
      auto assigned = assignments.find(name);
      if (assigned == assignments.end())
        throw Error("config.mk: " + context + " uses " + name + ", which config.mk does not set");
      out += expand(assigned->second, assignments, overrides, context, depth + 1);
    }
    pos = end + 1;
  }
  return out;
}

std::string resolve(const std::string& config_mk_text, const std::string& variable,
                    const std::map<std::string, std::string>& overrides) {
  auto assignments = make_assignments(config_mk_text);
  auto found = assignments.find(variable);
  if (found == assignments.end()) throw Error("config.mk does not set " + variable);
  return expand(found->second, assignments, overrides, variable);
}

// Units

double prefix_scale(char prefix) {
  switch (prefix) {
    case 'f': return 1e-15;
    case 'p': return 1e-12;
    case 'n': return 1e-9;
    case 'u': return 1e-6;
    case 'm': return 1e-3;
    case 'k': case 'K': return 1e3;
    case 'M': return 1e6;
    default: return 0;
  }
}

// Header conventions

double header_number(const liberty::Group& library, const std::string& name, const std::string& source) {
  const std::string* text = library.attribute(name);
  if (!text) throw Error(source + ": header has no " + name);
  auto numbers = liberty::parse_numbers(*text, source + ": " + name);
  if (numbers.size() != 1) throw Error(source + ": " + name + " '" + *text + "' is not one number");
  return numbers.front();
}

std::string header_string(const liberty::Group& library, const std::string& name, const std::string& source) {
  const std::string* text = library.attribute(name);
  if (!text) throw Error(source + ": header has no " + name);
  return *text;
}

Conventions conventions_from(const liberty::Group& library, const std::string& source) {
  if (library.type != "library") throw Error(source + ": top group is " + library.type + ", not library");
  Conventions c;
  c.sources.push_back(source);
  c.nom_voltage = header_number(library, "nom_voltage", source);
  c.nom_temperature = header_number(library, "nom_temperature", source);
  c.nom_process = header_number(library, "nom_process", source);
  c.input_threshold_pct_rise = header_number(library, "input_threshold_pct_rise", source);
  c.input_threshold_pct_fall = header_number(library, "input_threshold_pct_fall", source);
  c.output_threshold_pct_rise = header_number(library, "output_threshold_pct_rise", source);
  c.output_threshold_pct_fall = header_number(library, "output_threshold_pct_fall", source);
  c.slew_lower_threshold_pct_rise = header_number(library, "slew_lower_threshold_pct_rise", source);
  c.slew_upper_threshold_pct_rise = header_number(library, "slew_upper_threshold_pct_rise", source);
  c.slew_lower_threshold_pct_fall = header_number(library, "slew_lower_threshold_pct_fall", source);
  c.slew_upper_threshold_pct_fall = header_number(library, "slew_upper_threshold_pct_fall", source);
  c.slew_derate_from_library = header_number(library, "slew_derate_from_library", source);

  // Read the units
  c.time_unit = header_string(library, "time_unit", source);
  c.voltage_unit = header_string(library, "voltage_unit", source);
  c.current_unit = header_string(library, "current_unit", source);
  c.leakage_power_unit = header_string(library, "leakage_power_unit", source);
  c.pulling_resistance_unit = header_string(library, "pulling_resistance_unit", source);
  const auto* load_unit = library.complex_attribute("capacitive_load_unit");
  if (!load_unit || load_unit->size() != 2) throw Error(source + ": header has no capacitive_load_unit (number, unit)");
  c.capacitive_load_unit = trim((*load_unit)[0]) + "," + trim((*load_unit)[1]);
  c.time_scale = unit_scale(c.time_unit, "s", source, "time_unit");
  const double voltage_scale = unit_scale(c.voltage_unit, "V", source, "voltage_unit");
  c.current_scale = unit_scale(c.current_unit, "A", source, "current_unit");
  c.leakage_power_scale = unit_scale(c.leakage_power_unit, "W", source, "leakage_power_unit");
  c.resistance_scale = unit_scale(c.pulling_resistance_unit, "ohm", source, "pulling_resistance_unit");
  c.capacitance_scale = load_scale((*load_unit)[0], (*load_unit)[1], source);

  // Hold the units to those of the Liberty that ISLET writes, in which its windows and limits are set
  const liberty::LibraryHeader written;
  const std::string writer = "the ISLET Liberty writer";
  const size_t comma = written.capacitive_load_unit.find(',');
  const double written_load = load_scale(written.capacitive_load_unit.substr(0, comma),
                                         written.capacitive_load_unit.substr(comma + 1), writer);
  struct Unit {
    const char* attribute;
    std::string value, expected;
    double scale, expected_scale;
  };
  const Unit units[] = {
      {"time_unit", c.time_unit, written.time_unit, c.time_scale,
       unit_scale(written.time_unit, "s", writer, "time_unit")},
      {"voltage_unit", c.voltage_unit, written.voltage_unit, voltage_scale,
       unit_scale(written.voltage_unit, "V", writer, "voltage_unit")},
      {"current_unit", c.current_unit, written.current_unit, c.current_scale,
       unit_scale(written.current_unit, "A", writer, "current_unit")},
      {"pulling_resistance_unit", c.pulling_resistance_unit, written.pulling_resistance_unit, c.resistance_scale,
       unit_scale(written.pulling_resistance_unit, "ohm", writer, "pulling_resistance_unit")},
      {"leakage_power_unit", c.leakage_power_unit, written.leakage_power_unit, c.leakage_power_scale,
       unit_scale(written.leakage_power_unit, "W", writer, "leakage_power_unit")},
      {"capacitive_load_unit", "(" + c.capacitive_load_unit + ")", "(" + written.capacitive_load_unit + ")",
       c.capacitance_scale, written_load},
  };
  std::string wrong;
  for (const Unit& unit : units) {
    if (std::fabs(unit.scale / unit.expected_scale - 1) < 1e-9) continue;
    bool quoted = unit.value.front() != '(';
    auto shown = [&](const std::string& value) { return quoted ? "\"" + value + "\"" : value; };
    wrong += "\n  " + source + ":" + std::to_string(library.attribute_line(unit.attribute)) + ": " + unit.attribute +
             " is " + shown(unit.value) + ", expected " + shown(unit.expected);
  }
  if (!wrong.empty())
    throw Error("a shipped Liberty header does not use the units of the Liberty that ISLET writes:" + wrong);

  // Check that the operating conditions describe the nominal corner
  const std::string* named = library.attribute("default_operating_conditions");
  auto groups = library.children("operating_conditions");
  if (named) {
    c.operating_conditions = *named;
  } else if (!groups.empty() && !groups.front()->args.empty()) {
    c.operating_conditions = groups.front()->args.front();
  } else {
    throw Error(source + ": header has no operating_conditions");
  }
  const liberty::Group* conditions = library.child("operating_conditions", c.operating_conditions);
  if (!conditions) throw Error(source + ": operating_conditions " + c.operating_conditions + " is not defined");
  double voltage = header_number(*conditions, "voltage", source + " operating_conditions");
  double temperature = header_number(*conditions, "temperature", source + " operating_conditions");
  if (std::fabs(voltage - c.nom_voltage) > 1e-9 || std::fabs(temperature - c.nom_temperature) > 1e-9)
    throw Error(source + ": operating_conditions " + c.operating_conditions + " differ from nom_voltage and nom_temperature");
  return c;
}

// Names of the fields in which two headers disagree
std::vector<std::string> disagreements(const Conventions& a, const Conventions& b) {
  std::vector<std::string> fields;
  auto number = [&](const char* name, double x, double y) {
    if (std::fabs(x - y) > 1e-9 * std::max(1.0, std::fabs(x))) fields.push_back(name);
  };
  auto text = [&](const char* name, const std::string& x, const std::string& y) {
    if (x != y) fields.push_back(name);
  };
  number("nom_voltage", a.nom_voltage, b.nom_voltage);
  number("nom_temperature", a.nom_temperature, b.nom_temperature);
  number("input_threshold_pct_rise", a.input_threshold_pct_rise, b.input_threshold_pct_rise);
  number("input_threshold_pct_fall", a.input_threshold_pct_fall, b.input_threshold_pct_fall);
  number("output_threshold_pct_rise", a.output_threshold_pct_rise, b.output_threshold_pct_rise);
  number("output_threshold_pct_fall", a.output_threshold_pct_fall, b.output_threshold_pct_fall);
  number("slew_lower_threshold_pct_rise", a.slew_lower_threshold_pct_rise, b.slew_lower_threshold_pct_rise);
  number("slew_upper_threshold_pct_rise", a.slew_upper_threshold_pct_rise, b.slew_upper_threshold_pct_rise);
  number("slew_lower_threshold_pct_fall", a.slew_lower_threshold_pct_fall, b.slew_lower_threshold_pct_fall);
  number("slew_upper_threshold_pct_fall", a.slew_upper_threshold_pct_fall, b.slew_upper_threshold_pct_fall);
  number("slew_derate_from_library", a.slew_derate_from_library, b.slew_derate_from_library);
  number("time_unit", a.time_scale, b.time_scale);
  number("capacitive_load_unit", a.capacitance_scale, b.capacitance_scale);
  number("current_unit", a.current_scale, b.current_scale);
  number("leakage_power_unit", a.leakage_power_scale, b.leakage_power_scale);
  number("pulling_resistance_unit", a.resistance_scale, b.resistance_scale);
  text("voltage_unit", a.voltage_unit, b.voltage_unit);
  return fields;
}

void require_agreement(const Conventions& first, const Conventions& other) {
  auto fields = disagreements(first, other);
  if (!fields.empty())
    throw Error("shipped Liberty headers " + first.sources.front() + " and " + other.sources.front() +
                " disagree on " + join(fields, ", "));
}

// What the kit stage takes from one shipped cell: logic and index ranges only

struct ShippedCell {
  std::string source;
  std::vector<std::string> supplies;
  std::map<std::string, std::string> directions;  // signal pin -> input or output
  std::map<std::string, std::string> functions;
  TableIndex index;
  double max_capacitance = 0;
  std::map<std::string, double> pin_capacitance;  // input pin -> largest capacitance attribute
};

std::vector<double> index_numbers(const liberty::Group& group, const char* name, const std::string& where) {
  const auto* args = group.complex_attribute(name);
  if (!args) return {};
  std::vector<double> numbers;
  for (const auto& arg : *args) {
    auto parsed = liberty::parse_numbers(arg, where + " " + name);
    numbers.insert(numbers.end(), parsed.begin(), parsed.end());
  }
  return numbers;
}

ShippedCell read_shipped_cell(const liberty::Group& library, const liberty::Group& cell, const std::string& source) {
  const std::string where = source + " cell " + cell.args.front();
  ShippedCell shipped;
  shipped.source = source;
  for (const auto* pg : cell.children("pg_pin"))
    if (!pg->args.empty()) shipped.supplies.push_back(pg->args.front());

  // Read the pins
  const liberty::Group* first_table = nullptr;
  bool have_limit = false;
  for (const auto* pin : cell.children("pin")) {
    if (pin->args.empty()) throw Error(where + ": pin without a name");
    const std::string& name = pin->args.front();
    const std::string* direction = pin->attribute("direction");
    if (!direction) throw Error(where + ": pin " + name + " has no direction");
    if (*direction != "input" && *direction != "output")
      throw Error(where + ": pin " + name + " is " + *direction + "; only input and output pins are supported");
    shipped.directions[name] = *direction;
    if (*direction == "input") {
      bool have_capacitance = false;
      for (const char* attribute : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
        const std::string* value = pin->attribute(attribute);
        if (!value) continue;
        auto numbers = liberty::parse_numbers(*value, where + " pin " + name + " " + attribute);
        if (numbers.size() != 1) throw Error(where + ": pin " + name + " " + attribute + " is not one number");
        double& largest = shipped.pin_capacitance[name];
        largest = have_capacitance ? std::max(largest, numbers.front()) : numbers.front();
        have_capacitance = true;
      }
    }
    if (*direction != "output") continue;

    const std::string* function = pin->attribute("function");
    if (!function) throw Error(where + ": output " + name + " has no function");
    shipped.functions[name] = *function;
    if (const std::string* limit = pin->attribute("max_capacitance")) {
      auto numbers = liberty::parse_numbers(*limit, where + " pin " + name + " max_capacitance");
      if (numbers.size() != 1) throw Error(where + ": pin " + name + " max_capacitance is not one number");
      shipped.max_capacitance = have_limit ? std::min(shipped.max_capacitance, numbers.front()) : numbers.front();
      have_limit = true;
    }
    for (const auto* timing : pin->children("timing")) {
      if (first_table) break;
      for (const auto& table : timing->groups) {
        if (table.type == "cell_rise" || table.type == "cell_fall" || table.type == "rise_transition" ||
            table.type == "fall_transition") {
          first_table = &table;
          break;
        }
      }
    }
  }
  if (shipped.functions.empty()) throw Error(where + ": cell has no output pin");
  if (!have_limit) throw Error(where + ": no output pin gives max_capacitance");
  if (!first_table) throw Error(where + ": cell has no delay table");

  // Take the delay index from the table, or else from its template
  const std::string table_where = where + " " + first_table->type;
  shipped.index.template_name = first_table->args.empty() ? "" : first_table->args.front();
  shipped.index.slew = index_numbers(*first_table, "index_1", table_where);
  shipped.index.load = index_numbers(*first_table, "index_2", table_where);
  if (shipped.index.slew.empty() || shipped.index.load.empty()) {
    const liberty::Group* templ = library.child("lu_table_template", shipped.index.template_name);
    if (!templ) throw Error(table_where + ": template " + shipped.index.template_name + " is not defined");
    const std::string template_where = source + " lu_table_template " + shipped.index.template_name;
    if (shipped.index.slew.empty()) shipped.index.slew = index_numbers(*templ, "index_1", template_where);
    if (shipped.index.load.empty()) shipped.index.load = index_numbers(*templ, "index_2", template_where);
    const std::string* variable_1 = templ->attribute("variable_1");
    if (variable_1 && *variable_1 != "input_net_transition")
      throw Error(template_where + ": variable_1 is " + *variable_1 + ", not input_net_transition");
  }
  if (shipped.index.slew.empty() || shipped.index.load.empty())
    throw Error(table_where + ": delay table has no two-axis index");
  return shipped;
}

// Unit of a scale for the layer table: 1e3 ohm -> kohm, 1e-15 F -> fF
std::string unit_name(double scale, const std::string& base) {
  static const std::vector<std::pair<double, std::string>> prefixes = {
      {1e-15, "f"}, {1e-12, "p"}, {1e-9, "n"}, {1e-6, "u"}, {1e-3, "m"}, {1, ""}, {1e3, "k"}, {1e6, "M"}};
  for (const auto& [size, prefix] : prefixes)
    if (std::fabs(scale / size - 1) < 1e-9) return prefix + base;
  return std::to_string(scale) + " " + base;
}

// One corner and flavour: the shipped files that hold the requested cells

struct ShippedLibrary {
  std::vector<Conventions> headers;            // one per parsed file, in config.mk order
  std::map<std::string, ShippedCell> cells;    // full cell name
};

// Text of a file from its raw bytes; a name ending in .gz is inflated
std::string text_of(const std::string& path, const std::string& bytes) {
  if (path.size() < 3 || path.compare(path.size() - 3, 3, ".gz") != 0) return bytes;
  try {
    return gzip_decompress(bytes);
  } catch (const Error& error) {
    throw Error(path + ": " + error.what());
  }
}

ShippedLibrary read_shipped(const std::vector<std::string>& files, const std::vector<std::string>& cells,
                            const std::map<std::string, std::string>& contents) {
  ShippedLibrary library;
  for (size_t f = 0; f < files.size(); ++f) {
    const std::string& file = files[f];
    std::string text = text_of(file, contents.at(file));

    // Parse a file only when it can hold a requested cell, or for the header when no file does
    bool wanted = false;
    for (const auto& cell : cells)
      if (!library.cells.count(cell) && text.find(cell) != std::string::npos) wanted = true;
    bool last_chance = f + 1 == files.size() && library.headers.empty();
    if (!wanted && !last_chance) continue;

    liberty::Group top = liberty::parse(text, file);
    text.clear();
    text.shrink_to_fit();
    library.headers.push_back(conventions_from(top, file));
    for (const auto* group : top.children("cell")) {
      if (group->args.empty()) continue;
      const std::string& name = group->args.front();
      if (std::find(cells.begin(), cells.end(), name) == cells.end() || library.cells.count(name)) continue;
      library.cells.emplace(name, read_shipped_cell(top, *group, file));
    }
  }
  return library;
}

void check_exists(const std::string& path, const std::string& what) {
  if (!fs::exists(path)) throw Error("missing " + what + " " + path);
}

// Kit and platform file names

std::string model_card_file(const std::string& kit_dir, const std::string& corner) {
  return kit_dir + "/models/ngspice/7nm_" + corner + ".pm";
}

std::string netlist_file(const std::string& kit_dir, const std::string& flavour) {
  return kit_dir + "/netlist/asap7sc7p5t_28_" + flavour + ".sp";
}

std::string lef_file(const std::string& config_mk_text, const std::string& platform_dir, const std::string& flavour) {
  return resolve(config_mk_text, "SC_LEF", {{"PLATFORM_DIR", platform_dir}, {"PRIMARY_VT_TAG", flavour}});
}

// setRC.tcl and rcx_patterns.rules feed the layer model, so the manifest holds them already
std::vector<std::string> layer_files(const std::string& platform_dir) {
  return {platform_dir + "/setRC.tcl", platform_dir + "/rcx_patterns.rules"};
}

std::vector<std::string> files_in_scope(const std::string& config_mk_text, const std::string& kit_dir,
                                        const std::string& platform_dir, const std::vector<std::string>& flavours,
                                        const std::vector<std::string>& corners) {
  std::vector<std::string> files = {platform_dir + "/config.mk"};
  for (const auto& file : layer_files(platform_dir)) files.push_back(file);
  files.push_back(kit_dir + "/models/osdi/bsimcmg.osdi");
  for (const auto& corner : kCorners) files.push_back(model_card_file(kit_dir, corner));
  for (const auto& flavour : flavours) {
    files.push_back(netlist_file(kit_dir, flavour));
    files.push_back(lef_file(config_mk_text, platform_dir, flavour));
    for (const auto& corner : corners)
      for (const auto& file : liberty_files_for(config_mk_text, platform_dir, corner, flavour)) files.push_back(file);
  }

  // Name each file once
  std::vector<std::string> unique;
  for (const auto& file : files)
    if (std::find(unique.begin(), unique.end(), file) == unique.end()) unique.push_back(file);
  return unique;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell, const std::string& source) {
  std::istringstream stream(netlist);
  std::string line;
  std::vector<std::string> words;
  bool in_header = false;
  while (std::getline(stream, line)) {
    auto line_words = split_words(line);
    if (in_header) {
      if (line_words.empty() || line_words.front() != "+") {
        if (line_words.empty() || line_words.front()[0] != '+') break;
        line_words.front().erase(0, 1);
      } else {
        line_words.erase(line_words.begin());
      }
      words.insert(words.end(), line_words.begin(), line_words.end());
      continue;
    }
    if (line_words.size() >= 2 && (line_words[0] == ".subckt" || line_words[0] == ".SUBCKT") && line_words[1] == cell) {
      words.assign(line_words.begin() + 2, line_words.end());
      in_header = true;
    }
  }
  if (!in_header) throw Error("cell " + cell + " has no .subckt line in " + source);
  std::vector<std::string> ports;
  for (const auto& word : words)
    if (!word.empty() && word.find('=') == std::string::npos) ports.push_back(word);
  return ports;
}

std::string format_number(double value) {
  std::ostringstream stream;
  stream << value;
  return stream.str();
}

}  // namespace

// "1ps" with base "s" gives 1e-12
double unit_scale(const std::string& text, const std::string& base, const std::string& source,
                  const std::string& attribute) {
  std::string unit = trim(text);
  char* stop = nullptr;
  double number = std::strtod(unit.c_str(), &stop);
  std::string rest = stop == unit.c_str() ? unit : trim(std::string(stop));
  if (stop == unit.c_str()) number = 1;

  std::string lower_rest = rest, lower_base = base;
  for (auto& c : lower_rest) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  for (auto& c : lower_base) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  bool ends_with_base = lower_rest.size() >= lower_base.size() &&
                        lower_rest.compare(lower_rest.size() - lower_base.size(), lower_base.size(), lower_base) == 0;
  size_t prefix_length = rest.size() - lower_base.size();
  if (!ends_with_base || prefix_length > 1 || !(number > 0))
    throw Error(source + ": " + attribute + " '" + text + "' is not a unit of " + base);
  double scale = prefix_length == 0 ? 1 : prefix_scale(rest[0]);
  if (scale == 0) throw Error(source + ": " + attribute + " '" + text + "' has an unknown prefix");
  return number * scale;
}

// "1" and "ff" of capacitive_load_unit (1,ff) give 1e-15
double load_scale(const std::string& number_text, const std::string& unit_text, const std::string& source) {
  auto number = liberty::parse_numbers(number_text, source + ": capacitive_load_unit");
  if (number.size() != 1 || !(number.front() > 0))
    throw Error(source + ": capacitive_load_unit (" + number_text + "," + unit_text + ") has no positive number");
  return unit_scale(trim(unit_text), "f", source, "capacitive_load_unit") * number.front();
}

std::vector<std::string> liberty_files_for(const std::string& config_mk_text, const std::string& platform_dir,
                                           const std::string& corner, const std::string& flavour) {
  auto found = kCornerCase.find(corner);
  if (found == kCornerCase.end())
    throw Error("unknown corner " + corner + ": config.mk names shipped Liberty for TT, FF and SS only");
  const std::string variable = found->second + "_NLDM_LIB_FILES_T";

  // Split the list before the platform folder goes in, because its path may hold a space
  const std::string marker = "\x01PLATFORM_DIR\x01";
  std::string value = resolve(config_mk_text, variable, {{"PLATFORM_DIR", marker}});
  std::vector<std::string> files;
  for (auto word : split_words(value)) {
    for (size_t at = word.find("PLACEHOLDER"); at != std::string::npos; at = word.find("PLACEHOLDER", at))
      word.replace(at, 11, flavour);
    for (size_t at = word.find(marker); at != std::string::npos; at = word.find(marker, at + platform_dir.size()))
      word.replace(at, marker.size(), platform_dir);
    files.push_back(word);
  }
  if (files.empty()) throw Error("config.mk: " + variable + " is empty");
  return files;
}

double lef_area(const std::string& lef_text, const std::string& macro, const std::string& source_name) {
  std::istringstream stream(lef_text);
  std::string line;
  bool inside = false;
  while (std::getline(stream, line)) {
    size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    auto words = split_words(line);
    if (words.empty()) continue;
    if (!inside) {
      inside = words.size() >= 2 && words[0] == "MACRO" && words[1] == macro;
      continue;
    }
    if (words[0] == "END" && words.size() >= 2 && words[1] == macro) break;
    if (words[0] != "SIZE") continue;
    if (words.size() < 4 || words[2] != "BY")
      throw Error(source_name + ": SIZE of macro " + macro + " is not 'SIZE width BY height'");
    auto width = liberty::parse_numbers(words[1], source_name + " SIZE of " + macro);
    auto height = liberty::parse_numbers(words[3], source_name + " SIZE of " + macro);
    // LEF coordinates are on a 1 nm grid, so the area is exact to 1e-6 um2
    return std::round(width.front() * height.front() * 1e6) / 1e6;
  }
  if (!inside) throw Error("macro " + macro + " is not defined in " + source_name);
  throw Error(source_name + ": macro " + macro + " has no SIZE");
}

Conventions read_conventions(const std::string& liberty_text, const std::string& source_name) {
  return conventions_from(liberty::parse(liberty_text, source_name), source_name);
}

std::vector<std::string> kit_files(const KitOptions& options) {
  const std::string platform_dir = options.flow_home + "/platforms/asap7";
  check_exists(platform_dir + "/config.mk", "platform file");
  return files_in_scope(read_file(platform_dir + "/config.mk"), options.pdk_root + "/asap7", platform_dir,
                        options.flavours.empty() ? kFlavours : options.flavours,
                        options.corners.empty() ? kCorners : options.corners);
}

KitRecord import_kit(const KitOptions& options) {
  if (options.kit != "asap7") throw Error("unknown kit '" + options.kit + "'; only asap7 is supported");
  if (options.cells.empty()) throw Error("kit import needs at least one cell");
  const std::vector<std::string> flavours = options.flavours.empty() ? kFlavours : options.flavours;
  const std::vector<std::string> corners = options.corners.empty() ? kCorners : options.corners;

  const std::string kit_dir = options.pdk_root + "/asap7";
  const std::string platform_dir = options.flow_home + "/platforms/asap7";
  const std::string config_mk = platform_dir + "/config.mk";
  const std::string out_dir = options.build_dir + "/kit";

  KitRecord record;
  record.kit = options.kit;
  record.flavours = flavours;

  // Check every input before the long reads
  check_exists(config_mk, "platform file");
  const std::string config_text = read_file(config_mk);
  record.osdi = kit_dir + "/models/osdi/bsimcmg.osdi";
  check_exists(record.osdi, "kit file");
  for (const auto& corner : corners)
    if (!kCornerCase.count(corner))
      throw Error("unknown corner " + corner + ": " + config_mk + " names shipped Liberty for TT, FF and SS only");
  for (const auto& corner : kCorners) check_exists(model_card_file(kit_dir, corner), "kit file");
  const std::string netlist_dir = kit_dir + "/netlist";
  check_exists(netlist_dir, "kit folder");
  std::map<std::string, std::string> netlist_files, lef_files;
  for (const auto& flavour : flavours) {
    netlist_files[flavour] = netlist_file(kit_dir, flavour);
    if (std::find(kFlavours.begin(), kFlavours.end(), flavour) == kFlavours.end())
      throw Error("unknown flavour " + flavour + " (the kit has R, L, SL): " + netlist_files[flavour] +
                  " is not read");
    check_exists(netlist_files[flavour], "kit file");
    lef_files[flavour] = lef_file(config_text, platform_dir, flavour);
    check_exists(lef_files[flavour], "platform file");
    for (const auto& corner : corners)
      for (const auto& file : liberty_files_for(config_text, platform_dir, corner, flavour))
        check_exists(file, "shipped Liberty file named by " + config_mk + ":");
  }
  for (const auto& file : layer_files(platform_dir)) check_exists(file, "platform file");

  // Check every file against the manifest before anything is written
  const Manifest manifest = read_manifest(options.manifest);
  record.manifest = options.manifest;
  record.files[config_mk] = sha256_hex(config_text);
  check_against_manifest(config_mk, record.files[config_mk], manifest, options);
  std::vector<std::string> files = files_in_scope(config_text, kit_dir, platform_dir, flavours, corners);
  files.erase(std::remove(files.begin(), files.end(), config_mk), files.end());
  std::map<std::string, std::string> contents;
  for (auto& file : read_and_hash(files)) {
    check_against_manifest(file.path, file.sha256, manifest, options);
    record.files[file.path] = file.sha256;
    contents[file.path] = std::move(file.bytes);
  }

  // Compare the model cards of all three corners, because ngspice takes a card cut short at a line end
  std::vector<ModelCardFile> model_files;
  for (const auto& corner : kCorners) {
    const std::string file = model_card_file(kit_dir, corner);
    model_files.push_back({corner, file, contents.at(file)});
  }
  compare_model_cards(model_files);

  // Copy the model cards
  make_dirs(out_dir + "/models");
  for (const auto& corner : corners) {
    CornerRecord entry;
    entry.name = corner;
    entry.model_source = model_card_file(kit_dir, corner);
    entry.model_copy = out_dir + "/models/7nm_" + corner + ".pm";
    write_file_atomic(entry.model_copy, copy_model_card(contents.at(entry.model_source), entry.model_source));
    record.corners.push_back(entry);
  }

  // Import netlists, ports and area
  for (const auto& flavour : flavours) {
    const std::string& netlist_text = contents.at(netlist_files[flavour]);
    const std::string& lef_text = contents.at(lef_files[flavour]);
    make_dirs(out_dir + "/netlist/" + flavour);
    for (const auto& base : options.cells) {
      CellRecord cell;
      cell.base = base;
      cell.flavour = flavour;
      cell.name = base + kCellSuffix + flavour;
      std::string imported = import_cell_netlist(netlist_text, cell.name, netlist_files[flavour]);
      cell.ports = subckt_ports(imported, cell.name, netlist_files[flavour]);
      cell.netlist = out_dir + "/netlist/" + flavour + "/" + cell.name + ".sp";
      write_file_atomic(cell.netlist, imported);
      cell.area = lef_area(lef_text, cell.name, lef_files[flavour]);
      record.cells.emplace(cell.name, cell);
    }
  }

  // Read the shipped Liberty, one task per corner and flavour
  struct Job {
    size_t corner;
    std::string flavour;
    std::vector<std::string> files;
    std::vector<std::string> cells;
  };
  std::vector<Job> jobs;
  for (size_t c = 0; c < record.corners.size(); ++c) {
    for (const auto& flavour : flavours) {
      Job job{c, flavour, liberty_files_for(config_text, platform_dir, record.corners[c].name, flavour), {}};
      for (const auto& base : options.cells) job.cells.push_back(base + kCellSuffix + flavour);
      record.corners[c].liberty[flavour] = job.files;
      jobs.push_back(job);
    }
  }
  std::vector<ShippedLibrary> shipped(jobs.size());
  const size_t workers = 3;  // each parse of a large file holds a few hundred MB
  for (size_t start = 0; start < jobs.size(); start += workers) {
    std::vector<std::future<ShippedLibrary>> running;
    for (size_t j = start; j < std::min(jobs.size(), start + workers); ++j)
      running.push_back(
          std::async(std::launch::async, read_shipped, jobs[j].files, jobs[j].cells, std::cref(contents)));
    for (size_t j = start; j < start + running.size(); ++j) shipped[j] = running[j - start].get();
  }

  // Require one set of conventions per corner
  for (size_t j = 0; j < jobs.size(); ++j) {
    CornerRecord& corner = record.corners[jobs[j].corner];
    const auto& headers = shipped[j].headers;
    for (size_t h = 1; h < headers.size(); ++h) require_agreement(headers.front(), headers[h]);
    if (corner.conventions.sources.empty()) {
      corner.conventions = headers.front();
      corner.conventions.corner = corner.name;
    } else {
      require_agreement(corner.conventions, headers.front());
      corner.conventions.sources.push_back(headers.front().sources.front());
    }
  }

  // Take cell logic and index ranges
  for (size_t j = 0; j < jobs.size(); ++j) {
    const std::string& corner = record.corners[jobs[j].corner].name;
    for (const auto& name : jobs[j].cells) {
      auto found = shipped[j].cells.find(name);
      if (found == shipped[j].cells.end())
        throw Error("cell " + name + " is not in the shipped Liberty files " + join(jobs[j].files, ", "));
      const ShippedCell& lib = found->second;
      CellRecord& cell = record.cells.at(name);

      std::vector<std::string> inputs, outputs;
      for (const auto& port : cell.ports) {
        auto pin = lib.directions.find(port);
        if (pin != lib.directions.end()) {
          (pin->second == "input" ? inputs : outputs).push_back(port);
        } else if (std::find(lib.supplies.begin(), lib.supplies.end(), port) == lib.supplies.end()) {
          throw Error("port " + port + " of " + name + " in " + cell.netlist + " is not a pin of " + lib.source);
        }
      }
      if (inputs.size() + outputs.size() != lib.directions.size())
        throw Error(lib.source + ": " + name + " has pins that are not ports of " + netlist_files[cell.flavour]);

      if (cell.delay_index.empty()) {
        cell.inputs = inputs;
        cell.outputs = outputs;
        cell.functions = lib.functions;
      } else if (cell.inputs != inputs || cell.outputs != outputs || cell.functions != lib.functions) {
        throw Error(lib.source + ": pins or functions of " + name + " differ from those of another corner");
      }
      cell.delay_index[corner] = lib.index;
      cell.max_capacitance[corner] = lib.max_capacitance;
      cell.pin_capacitance[corner] = lib.pin_capacitance;
    }
  }

  // Build the layer model in the first header's units, as OpenROAD reads setRC.tcl
  const auto layer_sources = layer_files(platform_dir);
  const Conventions& units = record.corners.front().conventions;
  record.layers = wire::build_layer_model(contents.at(layer_sources[0]), layer_sources[0],
                                          contents.at(layer_sources[1]), layer_sources[1], units.capacitance_scale,
                                          unit_name(units.resistance_scale, "ohm"),
                                          unit_name(units.capacitance_scale, "F"));
  for (const auto& [layer, spacing] : options.net_splits) {
    try {
      record.layers.split(layer, spacing);
    } catch (const Error& error) {
      throw Error(std::string("a configured net cannot be built: ") + error.what());
    }
  }

  write_file_atomic(out_dir + "/kit.json", to_json(record).dump(2) + "\n");
  return record;
}

std::string summary(const KitRecord& record) {
  std::ostringstream out;
  out << "kit " << record.kit << ", device model " << record.osdi << "\n";
  for (const auto& corner : record.corners) {
    const Conventions& c = corner.conventions;
    out << "\ncorner " << corner.name << "\n";
    out << "  model card    " << corner.model_source << " -> " << corner.model_copy << "\n";
    for (const auto& source : c.sources) out << "  header        " << source << "\n";
    out << "  nominal       " << format_number(c.nom_voltage) << " V, " << format_number(c.nom_temperature)
        << " C, process " << format_number(c.nom_process) << ", operating conditions " << c.operating_conditions
        << "\n";
    out << "  thresholds    input " << c.input_threshold_pct_rise << "/" << c.input_threshold_pct_fall << " %, output "
        << c.output_threshold_pct_rise << "/" << c.output_threshold_pct_fall << " %, slew rise "
        << c.slew_lower_threshold_pct_rise << "-" << c.slew_upper_threshold_pct_rise << " %, slew fall "
        << c.slew_lower_threshold_pct_fall << "-" << c.slew_upper_threshold_pct_fall << " %\n";
    out << "  slew derate   " << c.slew_derate_from_library << "\n";
    out << "  units         time " << c.time_unit << ", capacitance " << c.capacitive_load_unit << ", voltage "
        << c.voltage_unit << ", current " << c.current_unit << ", leakage " << c.leakage_power_unit
        << ", resistance " << c.pulling_resistance_unit << "\n";
    for (const auto& [name, cell] : record.cells) {
      auto index = cell.delay_index.find(corner.name);
      if (index == cell.delay_index.end()) continue;
      out << "  cell " << name << "\n";
      out << "    area " << format_number(cell.area) << " um2, ports " << join(cell.ports, " ") << "\n";
      for (const auto& [pin, function] : cell.functions) out << "    " << pin << " = " << function << "\n";
      const TableIndex& i = index->second;
      out << "    " << i.template_name << ": slew " << format_number(i.slew.front()) << " to "
          << format_number(i.slew.back()) << " (" << i.slew.size() << " points), load "
          << format_number(i.load.front()) << " to " << format_number(i.load.back()) << " (" << i.load.size()
          << " points), max_capacitance " << format_number(cell.max_capacitance.at(corner.name)) << "\n";
    }
  }
  if (!record.layers.layers.empty()) out << "\n" << wire::layer_table(record.layers);
  return out.str();
}

}  // namespace islet::kit
