// Shipped NLDM plus Elmore
#include "qa/shipped.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace islet::qa {

namespace {

std::string number_text(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

std::string at_line(const std::string& source, int line) {
  return line > 0 ? source + ":" + std::to_string(line) : source;
}

// Scale of a unit such as "1ps" or "10ff": the number, if any, times the prefix of the base
std::string arc_text(const logic::ArcState& arc) {
  std::string text = arc.input + " to " + arc.output;
  std::string side;
  for (const auto& [pin, value] : arc.side) side += (side.empty() ? "" : ", ") + pin + "=" + (value ? "1" : "0");
  return side.empty() ? text : text + " with " + side;
}

std::vector<std::string> words(const std::string& text) {
  std::vector<std::string> result;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) result.push_back(word);
  return result;
}

// Names that follow "cell (" in a Liberty text, without parsing it
std::vector<std::string> cell_names(const std::string& text) {
  std::vector<std::string> names;
  auto is_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
  for (size_t at = text.find("cell"); at != std::string::npos; at = text.find("cell", at + 4)) {
    if (at > 0 && is_name(text[at - 1])) continue;
    size_t i = at + 4;
    while (i < text.size() && (text[i] == ' ' || text[i] == '\t')) ++i;
    if (i >= text.size() || text[i] != '(') continue;
    ++i;
    while (i < text.size() && (text[i] == ' ' || text[i] == '\t' || text[i] == '"')) ++i;
    const size_t start = i;
    while (i < text.size() && text[i] != '"' && text[i] != ')' && text[i] != ' ' && text[i] != '\t') ++i;
    if (i > start) names.push_back(text.substr(start, i - start));
  }
  return names;
}

// Table of a timing group, with its template's axes checked
liberty::Table arc_table(const liberty::Group& library, const liberty::Group& timing, const std::string& type,
                         const std::string& where) {
  const auto tables = timing.children(type);
  if (tables.empty()) throw Error(where + ": timing group has no " + type);
  if (tables.size() > 1) throw Error(where + ": timing group has " + std::to_string(tables.size()) + " " + type);
  const liberty::Group& table = *tables.front();

  // Check the template's axes, to avoid reading a load by slew table the wrong way round
  const std::string name = table.args.empty() ? "" : table.args.front();
  const liberty::Group* templ = library.child("lu_table_template", name);
  if (!templ) throw Error(where + ": " + type + " template '" + name + "' is not defined in the library");
  const std::string* variable_1 = templ->attribute("variable_1");
  const std::string* variable_2 = templ->attribute("variable_2");
  if (!variable_1 || *variable_1 != "input_net_transition" || !variable_2 ||
      *variable_2 != "total_output_net_capacitance")
    throw Error(where + ": " + type + " template " + name + " has variable_1 " +
                (variable_1 ? *variable_1 : "(none)") + " and variable_2 " + (variable_2 ? *variable_2 : "(none)") +
                ", not input_net_transition and total_output_net_capacitance");
  return liberty::read_table(table, where);
}

std::string spef_name(const spef::Spef& spef) {
  return spef.source.empty() ? "SPEF " + spef.design : spef.source;
}

const spef::Net& find_net(const spef::Spef& spef, const std::string& name) {
  const spef::Net* net = spef.net(name);
  if (!net) throw Error(spef_name(spef) + ": no net " + name);
  return *net;
}

void check_receiver_pin(const spef::Spef& spef, const std::string& net, double receiver_pin) {
  if (!(receiver_pin > 0) || !std::isfinite(receiver_pin))
    throw Error(spef_name(spef) + ": net " + net + ": receiver pin capacitance " + number_text(receiver_pin) +
                " F is not a positive number");
}

}  // namespace

LibraryUnits read_units(const liberty::Group& library, const std::string& source) {
  LibraryUnits units;
  const std::string* time = library.attribute("time_unit");
  if (!time) throw Error(source + ": library has no time_unit");
  units.time = kit::unit_scale(*time, "s", at_line(source, library.attribute_line("time_unit")), "time_unit");

  const auto* load = library.complex_attribute("capacitive_load_unit");
  if (!load) throw Error(source + ": library has no capacitive_load_unit");
  const std::string where = at_line(source, library.attribute_line("capacitive_load_unit"));
  if (load->size() != 2) throw Error(where + ": capacitive_load_unit needs a number and a unit");
  units.capacitance = kit::load_scale((*load)[0], (*load)[1], where);
  return units;
}

ArcTables find_arc(const liberty::Group& library, const std::string& source, const std::string& cell,
                   const logic::ArcState& arc) {
  const std::string what = "cell " + cell + " arc " + arc_text(arc);
  const liberty::Group* cell_group = library.child("cell", cell);
  if (!cell_group) throw Error(source + ": no cell " + cell + " for arc " + arc_text(arc));
  const liberty::Group* pin = cell_group->child("pin", arc.output);
  if (!pin) throw Error(source + ": " + what + ": the cell has no pin " + arc.output);

  // Sort the input's timing groups into conditional and plain ones
  std::vector<const liberty::Group*> conditional, plain;
  for (const auto* timing : pin->children("timing")) {
    const std::string* related = timing->attribute("related_pin");
    if (!related) {
      const int line = timing->simple_lines.empty() ? 0 : timing->simple_lines.front();
      throw Error(at_line(source, line) + ": " + what + ": a timing group of pin " + arc.output +
                  " has no related_pin");
    }
    const auto pins = words(*related);
    if (std::find(pins.begin(), pins.end(), arc.input) == pins.end()) continue;
    (timing->attribute("when") ? conditional : plain).push_back(timing);
  }

  // Pick the group whose when holds under the side inputs
  std::vector<const liberty::Group*> matches;
  if (!conditional.empty()) {
    for (const auto* timing : conditional) {
      const std::string& when = *timing->attribute("when");
      const std::string at = at_line(source, timing->attribute_line("when"));
      bool holds = false;
      try {
        holds = logic::Function::parse(when).evaluate(arc.side);
      } catch (const Error& error) {
        throw Error(at + ": " + what + ": when \"" + when + "\" cannot be evaluated: " + error.what());
      }
      if (holds) matches.push_back(timing);
    }
    if (matches.empty()) {
      std::string whens;
      for (const auto* timing : conditional) whens += (whens.empty() ? "\"" : ", \"") + *timing->attribute("when") + "\"";
      throw Error(source + ": " + what + ": no timing group holds, under the conditions " + whens);
    }
  } else {
    matches = plain;
    if (matches.empty()) throw Error(source + ": " + what + ": pin " + arc.output + " has no timing group for " + arc.input);
  }
  if (matches.size() > 1) {
    std::string lines;
    for (const auto* timing : matches)
      lines += (lines.empty() ? "" : ", ") + std::to_string(timing->attribute_line("related_pin"));
    throw Error(source + ": " + what + ": " + std::to_string(matches.size()) +
                " timing groups match, at lines " + lines);
  }

  // Read both delay tables
  const liberty::Group& timing = *matches.front();
  ArcTables tables;
  tables.source = source;
  tables.line = timing.attribute_line("related_pin");
  tables.when = timing.attribute("when") ? *timing.attribute("when") : "";
  tables.cell = cell;
  tables.input = arc.input;
  tables.output = arc.output;
  const std::string where = at_line(source, tables.line) + ": " + what;
  tables.cell_rise = arc_table(library, timing, "cell_rise", where);
  tables.cell_fall = arc_table(library, timing, "cell_fall", where);
  tables.units = read_units(library, source);
  return tables;
}

double delay(const ArcTables& arc, measure::Edge output_edge, double slew, double load) {
  const bool rise = output_edge == measure::Edge::Rise;
  const liberty::Table& table = rise ? arc.cell_rise : arc.cell_fall;
  const std::string name = rise ? "cell_rise" : "cell_fall";
  const std::string where = name + " of " + arc.cell + " " + arc.input + " to " + arc.output +
                            (arc.when.empty() ? "" : " when " + arc.when) + " (" + at_line(arc.source, arc.line) + ")";
  if (!(arc.units.time > 0) || !(arc.units.capacitance > 0))
    throw Error(where + ": the library units are not known");

  // Refuse a point off either axis, since the table is never extrapolated
  const double x1 = slew / arc.units.time, x2 = load / arc.units.capacitance;
  struct Axis {
    const char* name;
    const char* unit;
    double value;
    const std::vector<double>& index;
    double scale;
  };
  const Axis axes[] = {{"input slew", "ps", x1, table.index1, arc.units.time / 1e-12},
                       {"load", "fF", x2, table.index2, arc.units.capacitance / 1e-15}};
  for (const Axis& axis : axes) {
    if (axis.index.empty()) throw Error(where + ": the table has an empty " + axis.name + " axis");
    const double first = axis.index.front(), last = axis.index.back();
    const double tolerance = 1e-9 * std::max({std::fabs(last - first), std::fabs(first), std::fabs(last), 1e-30});
    if (axis.value >= first - tolerance && axis.value <= last + tolerance) continue;
    throw Error("outside the shipped table: " + std::string(axis.name) + " " + number_text(axis.value * axis.scale) +
                " " + axis.unit + " against an axis of " + number_text(first * axis.scale) + " to " +
                number_text(last * axis.scale) + " " + axis.unit + " in " + where);
  }
  return table.lookup(x1, x2) * arc.units.time;
}

PinCapacitance receiver_capacitance(const liberty::Group& library, const std::string& source, const std::string& cell,
                                    const std::string& pin, measure::Edge pin_edge) {
  const liberty::Group* cell_group = library.child("cell", cell);
  if (!cell_group) throw Error(source + ": no cell " + cell + " for the receiver pin " + pin);
  const liberty::Group* pin_group = cell_group->child("pin", pin);
  if (!pin_group) throw Error(source + ": cell " + cell + " has no pin " + pin);

  // Take the edge's own value, or capacitance where the pin has none
  const char* edge_attribute = pin_edge == measure::Edge::Rise ? "rise_capacitance" : "fall_capacitance";
  PinCapacitance result;
  const std::string* text = pin_group->attribute(edge_attribute);
  result.attribute = edge_attribute;
  if (!text) {
    text = pin_group->attribute("capacitance");
    result.attribute = "capacitance";
  }
  if (!text)
    throw Error(source + ": cell " + cell + " pin " + pin + " has neither " + edge_attribute + " nor capacitance");
  const std::string at = at_line(source, pin_group->attribute_line(result.attribute)) + ": cell " + cell + " pin " +
                         pin + " " + result.attribute;
  const auto numbers = liberty::parse_numbers(*text, at);
  if (numbers.size() != 1 || !(numbers.front() > 0) || !std::isfinite(numbers.front()))
    throw Error(at + " '" + *text + "' is not one positive number");
  result.value = numbers.front() * read_units(library, source).capacitance;
  return result;
}

ShippedLibraries::ShippedLibraries(const kit::KitRecord& record) {
  for (const auto& corner : record.corners)
    for (const auto& [flavour, files] : corner.liberty) files_[{corner.name, flavour}] = files;
}

ShippedLibraries::ShippedLibraries(std::map<std::pair<std::string, std::string>, std::vector<std::string>> files)
    : files_(std::move(files)) {}

const liberty::Group& ShippedLibraries::parse(const std::string& file, const std::string& text) {
  auto group = std::make_unique<liberty::Group>(liberty::parse(text, file));
  if (group->type != "library") throw Error(file + ": top group is " + group->type + ", not library");
  return *(parsed_[file] = std::move(group));
}

ShippedLibraries::Found ShippedLibraries::find(const std::string& corner, const std::string& flavour,
                                               const std::string& cell) {
  const auto files = files_.find({corner, flavour});
  if (files == files_.end() || files->second.empty())
    throw Error("no shipped Liberty file is known for corner " + corner + " flavour " + flavour);

  for (const auto& file : files->second) {
    // Use a file parsed before
    if (auto known = parsed_.find(file); known != parsed_.end()) {
      if (known->second->child("cell", cell)) return {known->second.get(), file};
      continue;
    }

    // List the cells of a file not yet read, and parse it only when it names the cell
    std::string text;
    auto listed = listings_.find(file);
    if (listed == listings_.end()) {
      text = read_file(file);
      listed = listings_.emplace(file, cell_names(text)).first;
    }
    const auto& names = listed->second;
    if (std::find(names.begin(), names.end(), cell) == names.end()) continue;
    if (text.empty()) text = read_file(file);
    const liberty::Group& library = parse(file, text);
    if (library.child("cell", cell)) return {&library, file};
  }

  std::string names;
  for (const auto& file : files->second) names += "\n  " + file;
  throw Error("no shipped Liberty file of corner " + corner + " flavour " + flavour + " holds cell " + cell +
              ", after a search of" + names);
}

std::vector<std::pair<std::string, double>> node_capacitances(const spef::Spef& spef, const std::string& net_name,
                                                              double k) {
  const spef::Net& net = find_net(spef, net_name);
  if (!std::isfinite(k)) throw Error(spef_name(spef) + ": net " + net_name + ": Miller factor k is not a number");
  if (!(spef.capacitance.si > 0)) throw Error(spef_name(spef) + ": the capacitance unit is not positive");

  // Add up each node's ground and coupling parts, each coupling capacitor once
  std::vector<std::string> order;
  std::map<std::string, std::pair<double, double>> parts;  // ground, coupling in the file unit
  auto part = [&](const std::string& node) -> std::pair<double, double>& {
    auto [it, added] = parts.emplace(node, std::pair<double, double>{0, 0});
    if (added) order.push_back(node);
    return it->second;
  };
  for (const auto& cap : net.ground) part(cap.node).first += cap.value;
  for (const auto& cap : spef::couplings(spef, net_name)) part(cap.node).second += cap.value;

  // Ground the coupling with k and refuse a negative node
  std::vector<std::pair<std::string, double>> nodes;
  for (const auto& node : order) {
    const auto [ground, coupling] = parts.at(node);
    const double value = ground + k * coupling;
    if (value < 0)
      throw Error(spef_name(spef) + ": net " + net_name + " node " + node + " would hold " + number_text(value) + " " +
                  spef.capacitance.name + " once grounded (" + number_text(ground) + " to ground plus k = " +
                  number_text(k) + " times " + number_text(coupling) + " coupling), and a negative capacitance is refused");
    nodes.emplace_back(node, value * spef.capacitance.si);
  }
  return nodes;
}

double lumped_load(const spef::Spef& spef, const std::string& net, double k, double receiver_pin) {
  check_receiver_pin(spef, net, receiver_pin);
  double total = receiver_pin;
  for (const auto& node : node_capacitances(spef, net, k)) total += node.second;
  return total;
}

double elmore_delay(const spef::Spef& spef, const std::string& net_name, double k, double receiver_pin) {
  const spef::Net& net = find_net(spef, net_name);
  check_receiver_pin(spef, net_name, receiver_pin);
  const std::string where = spef_name(spef) + ": net " + net_name;
  const spef::Stage stage = spef::stage(spef, net);
  if (stage.receivers.size() != 1) {
    std::string names;
    for (const auto* receiver : stage.receivers) names += (names.empty() ? "" : ", ") + receiver->name;
    throw Error(where + " has " + std::to_string(stage.receivers.size()) + " receivers (" + names +
                "), but the Elmore delay is taken to exactly one");
  }
  const std::string& driver = stage.driver->name;
  const std::string& receiver = stage.receivers.front()->name;
  if (net.resistors.empty())
    throw Error(where + " has no *RES section, so there is no RC tree from " + driver + " to " + receiver);
  if (!(spef.resistance.si > 0)) throw Error(spef_name(spef) + ": the resistance unit is not positive");

  // Index the nodes and the resistors at each
  std::map<std::string, size_t> index;
  std::vector<std::string> names;
  auto node_of = [&](const std::string& node) {
    auto [it, added] = index.emplace(node, names.size());
    if (added) names.push_back(node);
    return it->second;
  };
  struct Branch {
    size_t to;
    size_t resistor;
  };
  std::vector<std::vector<Branch>> branches;
  for (size_t r = 0; r < net.resistors.size(); ++r) {
    const auto& resistor = net.resistors[r];
    if (!(resistor.value > 0) || !std::isfinite(resistor.value))
      throw Error(at_line(spef_name(spef), resistor.line) + ": net " + net_name + " resistor " + resistor.from + " to " +
                  resistor.to + " is " + number_text(resistor.value) + ", not above zero");
    const size_t a = node_of(resistor.from), b = node_of(resistor.to);
    branches.resize(names.size());
    branches[a].push_back({b, r});
    branches[b].push_back({a, r});
  }
  for (const auto& [pin, role] : {std::pair{driver, "driver"}, std::pair{receiver, "receiver"}})
    if (!index.count(pin)) throw Error(where + ": the " + std::string(role) + " pin " + pin + " is on no resistor");

  // Walk the tree from the driver, refusing a loop
  const size_t none = names.size();
  std::vector<size_t> parent(names.size(), none), parent_resistor(names.size(), none), order;
  std::vector<bool> seen(names.size(), false);
  const size_t root = index.at(driver);
  seen[root] = true;
  order.push_back(root);
  for (size_t next = 0; next < order.size(); ++next) {
    const size_t node = order[next];
    for (const Branch& branch : branches[node]) {
      if (branch.resistor == parent_resistor[node]) continue;
      if (seen[branch.to]) {
        const auto& resistor = net.resistors[branch.resistor];
        throw Error(at_line(spef_name(spef), resistor.line) + ": net " + net_name + " has a loop through the resistor " +
                    resistor.from + " to " + resistor.to + ", but the Elmore delay needs a tree");
      }
      seen[branch.to] = true;
      parent[branch.to] = node;
      parent_resistor[branch.to] = branch.resistor;
      order.push_back(branch.to);
    }
  }

  // Place the node capacitances, refusing a node off the tree
  std::vector<double> capacitance(names.size(), 0.0);
  for (const auto& [node, value] : node_capacitances(spef, net_name, k)) {
    auto found = index.find(node);
    if (found == index.end()) throw Error(where + ": node " + node + " is floating, on no resistor");
    capacitance[found->second] += value;
  }
  for (size_t i = 0; i < names.size(); ++i)
    if (!seen[i]) throw Error(where + ": node " + names[i] + " is floating, not connected to the driver " + driver);
  capacitance[index.at(receiver)] += receiver_pin;

  // Add each node's capacitance to everything upstream, leaves first
  std::vector<double> downstream = capacitance;
  for (size_t i = order.size(); i-- > 1;) downstream[parent[order[i]]] += downstream[order[i]];

  // Sum resistance times downstream capacitance along the path to the receiver
  double elmore = 0;
  for (size_t node = index.at(receiver); node != root; node = parent[node])
    elmore += net.resistors[parent_resistor[node]].value * spef.resistance.si * downstream[node];
  return elmore;
}

}  // namespace islet::qa
