// Coupled net generator
#include "wire/nets.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/table.h"
#include "common/files.h"

namespace islet::wire {

namespace {

namespace fs = std::filesystem;

const char* kWrittenBy = "Written by";

std::string general(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

// Name part of a full cell name: INVx1_ASAP7_75t_R -> INVx1_R
std::string short_cell(const std::string& cell) {
  const std::string suffix = "_ASAP7_75t_";
  const auto at = cell.find(suffix);
  if (at == std::string::npos) return cell;
  return cell.substr(0, at) + "_" + cell.substr(at + suffix.size());
}

// Name of a net; a driver with several outputs adds the one on the wire
std::string net_name(const std::string& driver, const std::string& output, const std::string& layer, double spacing,
                     double length) {
  return short_cell(driver) + (output.empty() ? "" : "_" + output) + "_" + layer + "_s" +
         general(std::round(spacing * 1000)) + "_l" + general(length);
}

std::uint64_t split_mix(std::uint64_t& state) {
  std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
  z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
  z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
  return z ^ (z >> 31);
}

std::string file_first_line(const std::string& path) {
  std::ifstream in(path);
  std::string line;
  std::getline(in, line);
  return line;
}

std::string spef_unit(const std::string& unit) {
  if (unit == "fF") return "FF";
  if (unit == "pF") return "PF";
  if (unit == "kohm") return "KOHM";
  if (unit == "ohm") return "OHM";
  throw Error("the library unit " + unit + " has no SPEF name here");
}

double spef_si(const std::string& unit) {
  if (unit == "FF") return 1e-15;
  if (unit == "PF") return 1e-12;
  if (unit == "KOHM") return 1e3;
  return 1;
}

const char* kIndexHeader = "name,layer,spacing_um,length_um,sections,driver,receiver,role,origin,sha256";

// Fields of a CSV line, empty ones kept
bool is_sha256(const std::string& text) {
  return text.size() == 64 && std::all_of(text.begin(), text.end(), [](char c) {
           return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f');
         });
}

bool same(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

// What the generator wrote of a net in its leading comments, with their lines
struct GeneratorComments {
  int net_line = 0, sections_line = 0, per_um_line = 0;
  std::string name, role, driver, receiver, layer, per_um_layer;
  double length = 0, spacing = 0;   // um
  int sections = 0;
  double resistance = 0, coupling = 0, ground = 0;  // per um, SI
};

GeneratorComments generator_comments(const std::string& text, const std::string& path) {
  static const std::regex net_pattern(
      R"(// net (\S+), role (\S+): (\S+) drives (\S+) um of (\S+) at (\S+) um spacing into (\S+))");
  static const std::regex sections_pattern(R"(// victim v between aggressors a1 and a2, (\S+) pi sections each,.*)");
  static const std::regex per_um_pattern(
      R"(// (\S+) per um: R (\S+) (\S+), C (\S+) (\S+) = 2 x Cc (\S+) \+ Cg (\S+), .*)");
  GeneratorComments comments;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("*", 0) == 0) break;
    if (line.rfind("//", 0) != 0) continue;
    const std::string where = path + ":" + std::to_string(number);
    auto number_of = [&](const std::string& field) {
      size_t used = 0;
      double parsed = 0;
      try {
        parsed = std::stod(field, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != field.size() || field.empty() || !(parsed > 0))
        throw Error(where + ": '" + field + "' in the generator comment is not a positive number");
      return parsed;
    };
    auto first = [&](int& seen) {
      if (seen) throw Error(where + ": a second generator comment of its kind, after line " + std::to_string(seen));
      seen = number;
    };
    auto unit_si = [&](const std::string& unit) {
      try {
        return spef_si(spef_unit(unit));
      } catch (const Error& error) {
        throw Error(where + ": " + error.what());
      }
    };
    std::smatch match;
    if (std::regex_match(line, match, net_pattern)) {
      first(comments.net_line);
      comments.name = match[1];
      comments.role = match[2];
      comments.driver = match[3];
      comments.length = number_of(match[4]);
      comments.layer = match[5];
      comments.spacing = number_of(match[6]);
      comments.receiver = match[7];
    } else if (std::regex_match(line, match, sections_pattern)) {
      first(comments.sections_line);
      const double sections = number_of(match[1]);
      if (sections != std::floor(sections))
        throw Error(where + ": sections '" + match[1].str() + "' is not a whole number");
      comments.sections = static_cast<int>(sections);
    } else if (std::regex_match(line, match, per_um_pattern)) {
      first(comments.per_um_line);
      comments.per_um_layer = match[1];
      comments.resistance = number_of(match[2]) * unit_si(match[3]);
      const double capacitance_si = unit_si(match[5]);
      comments.coupling = number_of(match[6]) * capacitance_si;
      comments.ground = number_of(match[7]) * capacitance_si;
    }
  }
  return comments;
}

// Lines of the victim's sections, for messages
}  // namespace

double length_limit(double table_load, double receiver_pin, const Spacing& split) {
  const double per_um = split.ground + 2 * kMillerBound * split.coupling;
  if (!(per_um > 0)) throw Error("length limit: the split gives no capacitance per um");
  return (kLoadOverTable * table_load - receiver_pin) / per_um;
}

std::vector<double> draw_lengths(std::uint64_t& state, int count, double from, double to,
                                 const std::vector<double>& taken) {
  const double low = std::ceil(from), high = std::floor(to);
  std::vector<double> free;
  for (double length = low; length <= high; length += 1)
    if (std::find(taken.begin(), taken.end(), length) == taken.end()) free.push_back(length);
  if (static_cast<int>(free.size()) < count)
    throw Error("cannot draw " + std::to_string(count) + " lengths from " + general(from) + " to " + general(to) +
                " um: " + std::to_string(free.size()) + " whole lengths are free");
  std::vector<double> drawn;
  for (int n = 0; n < count; ++n) {
    const std::size_t pick = split_mix(state) % free.size();
    drawn.push_back(free[pick]);
    free.erase(free.begin() + static_cast<long>(pick));
  }
  return drawn;
}

NetSettings net_set(const NetSettings& settings, const std::string& set) {
  if (set != "ci" && set != "release") throw Error("unknown net set '" + set + "' (sets: ci, release)");
  NetSettings chosen = settings;
  chosen.groups.clear();
  const NetGroup* first_release = nullptr;
  for (const auto& group : settings.groups) {
    if (group.release && !first_release) first_release = &group;
    if (!group.release && first_release) {
      const std::string file = settings.source.empty() ? std::string("nets") : settings.source;
      throw Error(file + ":" + std::to_string(group.line) + ": CI nets group of " + group.driver +
                  " follows the release group of line " + std::to_string(first_release->line) +
                  ", whose draws would move its lengths; list every CI group first");
    }
    if (set == "release" || !group.release) chosen.groups.push_back(group);
  }
  return chosen;
}

std::vector<Net> plan_nets(const NetSettings& settings, const kit::KitRecord& record) {
  if (settings.sections < 1) throw Error("nets: sections must be at least 1");
  std::uint64_t state = settings.seed;
  std::vector<Net> nets;
  std::set<std::string> names;
  for (const auto& group : settings.groups) {
    const std::string line = std::to_string(group.line);
    const std::string at = settings.source.empty()
                               ? "nets group of line " + line + ": "
                               : settings.source + ":" + line + ": nets group of " + group.driver + ": ";
    auto cell_of = [&](const std::string& name) -> const kit::CellRecord& {
      try {
        return record.cell(name);
      } catch (const Error& error) {
        throw Error(at + error.what());
      }
    };
    const kit::CellRecord& driver = cell_of(group.driver);
    const kit::CellRecord& receiver = cell_of(group.receiver);
    if (driver.inputs.empty() || driver.outputs.empty() || receiver.inputs.empty() || receiver.outputs.empty())
      throw Error(at + "driver and receiver need an input and an output");

    // Take the configured output, the first one when none is given
    std::string output = driver.outputs.front();
    if (!group.output.empty()) {
      if (std::find(driver.outputs.begin(), driver.outputs.end(), group.output) == driver.outputs.end()) {
        std::string outputs;
        for (const auto& pin : driver.outputs) outputs += (outputs.empty() ? "" : ", ") + pin;
        throw Error(at + group.driver + " has no output " + group.output + " (outputs: " + outputs + ")");
      }
      output = group.output;
    }

    // Bound the length by the driver's table
    Net base;
    base.driver = group.driver;
    base.receiver = group.receiver;
    base.driver_input = driver.inputs.front();
    base.driver_output = output;
    base.driver_sides.assign(driver.inputs.begin() + 1, driver.inputs.end());
    base.receiver_input = receiver.inputs.front();
    base.receiver_output = receiver.outputs.front();
    base.receiver_sides.assign(receiver.inputs.begin() + 1, receiver.inputs.end());
    base.layer = group.layer;
    base.spacing = group.spacing;
    base.sections = settings.sections;
    try {
      base.resistance = record.layers.layer(group.layer).resistance;
      base.split = record.layers.split(group.layer, group.spacing);
    } catch (const Error& error) {
      throw Error(at + error.what());
    }
    for (const auto& [corner, index] : driver.delay_index)
      base.table_load = std::max(base.table_load, index.load.empty() ? 0.0 : index.load.back());
    if (!(base.table_load > 0)) throw Error(at + group.driver + " has no shipped load index");
    for (const auto& [corner, pins] : receiver.pin_capacitance) {
      auto pin = pins.find(base.receiver_input);
      if (pin != pins.end()) base.receiver_pin = std::max(base.receiver_pin, pin->second);
    }
    if (!(base.receiver_pin > 0))
      throw Error(at + group.receiver + " pin " + base.receiver_input + " has no shipped capacitance");
    base.length_limit = length_limit(base.table_load, base.receiver_pin, base.split);

    // Tuning lengths as listed, holdout lengths drawn below the limit
    std::vector<std::pair<double, std::string>> lengths;
    for (double length : group.tuning) lengths.push_back({length, "tuning"});
    const double top = std::min(settings.holdout_to, std::floor(base.length_limit));
    if (group.holdout > 0) {
      std::vector<double> drawn;
      try {
        drawn = draw_lengths(state, group.holdout, settings.holdout_from, top, group.tuning);
      } catch (const Error& error) {
        throw Error(at + error.what());
      }
      for (double length : drawn) lengths.push_back({length, "holdout"});
    }
    for (const auto& [length, role] : lengths) {
      if (!(length > 0)) throw Error(at + "length " + general(length) + " um is not positive");
      if (length > base.length_limit)
        throw Error(at + general(length) + " um of " + group.layer + " is longer than " + group.driver +
                    " may drive: at the Miller bound of " + general(kMillerBound) + " the load is " +
                    general(length * (base.split.ground + 2 * kMillerBound * base.split.coupling) +
                            base.receiver_pin) +
                    " fF against " + general(kLoadOverTable) + " x " + general(base.table_load) +
                    " fF of the shipped table, so the limit is " + general(base.length_limit) + " um");
      Net net = base;
      net.length = length;
      net.role = role;
      net.name = net_name(group.driver, driver.outputs.size() > 1 ? output : "", group.layer, group.spacing, length);
      if (!names.insert(net.name).second) throw Error(at + "net " + net.name + " is configured twice");
      nets.push_back(net);
    }
  }
  return nets;
}

spef::Spef net_spef(const Net& net, const NetSettings& settings, const wire::LayerModel& model,
                    const std::string& command) {
  spef::Spef out;
  const Layer& layer = model.layer(net.layer);
  const std::string c_unit = model.capacitance_unit, r_unit = model.resistance_unit;
  out.comments = {
      kWrittenBy + std::string(" `") + command + "`; do not edit",
      "net " + net.name + ", role " + net.role + ": " + net.driver + " drives " + general(net.length) + " um of " +
          net.layer + " at " + general(net.spacing) + " um spacing into " + net.receiver,
      "victim v between aggressors a1 and a2, " + std::to_string(net.sections) +
          " pi sections each, coupling between matching nodes",
      "generator: seed " + std::to_string(settings.seed) + ", holdout lengths drawn from " +
          general(settings.holdout_from) + " to " + general(settings.holdout_to) + " um",
      net.layer + " per um: R " + general(net.resistance) + " " + r_unit + ", C " +
          general(2 * net.split.coupling + net.split.ground) + " " + c_unit + " = 2 x Cc " +
          general(net.split.coupling) + " + Cg " + general(net.split.ground) + ", C1 " + general(net.split.share) +
          " (rcx_patterns.rules line " + std::to_string(net.split.line) + " times " + general(layer.scale) +
          ", the C of setRC.tcl line " + std::to_string(layer.set_rc_line) + " over the rules' total at minimum spacing)",
      "length limit " + general(net.length_limit) + " um: " + general(kLoadOverTable) + " x " +
          general(net.table_load) + " " + c_unit + " shipped table load less the receiver pin " +
          general(net.receiver_pin) + " " + c_unit + ", over Cg + 2 x " + general(kMillerBound) + " x Cc"};
  out.design = net.name;
  out.date = "not recorded";
  out.vendor = "ISLET";
  out.program = "islet nets";
  out.version = "1";
  out.design_flow = "NETLIST_TYPE_VERILOG";
  out.capacitance = {1, spef_unit(c_unit), spef_si(spef_unit(c_unit))};
  out.resistance = {1, spef_unit(r_unit), spef_si(spef_unit(r_unit))};

  // Build the three ladders
  const int n = net.sections;
  const double section = net.length / n;
  const std::vector<std::string> wires = {"v", "a1", "a2"};
  const std::vector<std::string> drivers = {"dv", "da1", "da2"};
  const std::vector<std::string> receivers = {"rv", "ra1", "ra2"};
  auto node = [&](size_t wire, int k) {
    if (k == 0) return drivers[wire] + ":" + net.driver_output;
    if (k == n) return receivers[wire] + ":" + net.receiver_input;
    return wires[wire] + ":" + std::to_string(k);
  };
  auto end_weight = [&](int k) { return (k == 0 || k == n) ? 0.5 : 1.0; };
  auto rounded = [](double value) { return std::stod(general(value)); };
  for (size_t wire = 0; wire < wires.size(); ++wire) {
    spef::Net ladder;
    ladder.name = wires[wire];
    ladder.connections.push_back({'I', node(wire, 0), 'O', net.driver});
    ladder.connections.push_back({'I', node(wire, n), 'I', net.receiver});
    for (int k = 0; k <= n; ++k)
      ladder.ground.push_back({node(wire, k), rounded(net.split.ground * section * end_weight(k))});
    for (int k = 0; k <= n; ++k) {
      const double value = rounded(net.split.coupling * section * end_weight(k));
      if (wire == 0) {
        ladder.coupling.push_back({node(0, k), node(1, k), value});
        ladder.coupling.push_back({node(0, k), node(2, k), value});
      } else {
        ladder.coupling.push_back({node(wire, k), node(0, k), value});
      }
    }
    for (int k = 1; k <= n; ++k)
      ladder.resistors.push_back({node(wire, k - 1), node(wire, k), rounded(net.resistance * section)});
    double total = 0;
    for (const auto& cap : ladder.ground) total += cap.value;
    for (const auto& cap : ladder.coupling) total += cap.value;
    ladder.total_cap = rounded(total);
    out.nets.push_back(ladder);
  }
  return out;
}

std::string net_verilog(const Net& net, const std::string& command) {
  std::ostringstream out;
  out << "// " << kWrittenBy << " `" << command << "`; do not edit\n";
  out << "// Stage of net " << net.name << ": " << net.driver << " drives v between aggressors a1 and a2\n";

  // Give the side inputs of a driver with several their own ports
  const bool own_ports = net.driver_sides.size() > 1;
  std::string sides = "side";
  if (own_ports)
    for (const auto& side : net.driver_sides) sides += ", side_" + side;
  out << "module " << net.name << " (in_v, in_a1, in_a2, " << sides << ", out_v, out_a1, out_a2);\n";
  out << "  input in_v, in_a1, in_a2, " << sides << ";\n";
  out << "  output out_v, out_a1, out_a2;\n";
  out << "  wire v, a1, a2;\n\n";
  const std::vector<std::string> wires = {"v", "a1", "a2"};
  for (const auto& wire : wires) {
    out << "  " << net.driver << " d" << wire << " (." << net.driver_input << "(in_" << wire << ")";
    for (const auto& side : net.driver_sides)
      out << ", ." << side << "(" << (own_ports ? "side_" + side : std::string("side")) << ")";
    out << ", ." << net.driver_output << "(" << wire << "));\n";
  }
  for (const auto& wire : wires) {
    out << "  " << net.receiver << " r" << wire << " (." << net.receiver_input << "(" << wire << ")";
    for (const auto& side : net.receiver_sides) out << ", ." << side << "(side)";
    out << ", ." << net.receiver_output << "(out_" << wire << "));\n";
  }
  out << "endmodule\n";
  return out.str();
}

std::string index_csv(const std::vector<Net>& nets, const std::string& command) {
  std::ostringstream out;
  out << "# " << kWrittenBy << " `" << command << "`; do not edit\n";
  out << kIndexHeader << "\n";
  for (const auto& net : nets)
    out << net.name << "," << net.layer << "," << general(net.spacing) << "," << general(net.length) << ","
        << net.sections << "," << net.driver << "," << net.receiver << "," << net.role << ",generated,\n";
  return out.str();
}

std::vector<IndexRow> read_index(const std::string& text, const std::string& source) {
  std::vector<IndexRow> rows;
  std::map<std::string, int> first_lines;
  for (const auto& table_row : read_table(text, source, kIndexHeader, "an index of nets")) {
    const auto& fields = table_row.fields;
    const std::string& where = table_row.where;
    IndexRow row;
    row.name = fields[0];
    row.layer = fields[1];
    row.driver = fields[5];
    row.receiver = fields[6];
    row.role = fields[7];
    row.origin = fields[8];
    row.sha256 = fields[9];
    row.line = table_row.line;
    row.spacing = table_row.number(2, "spacing_um", true);
    row.length = table_row.number(3, "length_um", true);
    const double sections = table_row.number(4, "sections", true);
    if (sections != std::floor(sections)) throw Error(where + ": sections '" + fields[4] + "' is not a whole number");
    row.sections = static_cast<int>(sections);
    for (const auto& text : {row.name, row.layer, row.driver, row.receiver, row.role, row.origin})
      if (text.empty()) throw Error(where + ": an empty field");
    if (row.role != "tuning" && row.role != "holdout")
      throw Error(where + ": role '" + row.role + "' is not tuning or holdout");

    // Check the origin and the hash it needs
    if (row.origin == "generated") {
      if (!row.sha256.empty())
        throw Error(where + ": sha256 '" + row.sha256 + "' is given for a generated net, which is held to its " +
                    "comments instead");
    } else if (row.origin == "extracted") {
      if (!is_sha256(row.sha256))
        throw Error(where + ": sha256 '" + row.sha256 + "' of an extracted net is not 64 lower-case hex digits");
    } else {
      throw Error(where + ": origin '" + row.origin + "' is not generated or extracted");
    }

    // Refuse a second row of a net
    const auto [first, fresh] = first_lines.emplace(row.name, row.line);
    if (!fresh)
      throw Error(where + ": net " + row.name + " is listed again; its first row is " + source + ":" +
                  std::to_string(first->second));
    rows.push_back(row);
  }
  return rows;
}

spef::Spef read_case(const IndexRow& row, const std::string& index_source, const std::string& spef_path,
                     const std::string& text) {
  const std::string index_at = index_source + ":" + std::to_string(row.line);
  auto spef_at = [&](int line) { return line > 0 ? spef_path + ":" + std::to_string(line) : spef_path; };

  // Hold an extracted net to the hash of its bytes
  if (row.origin == "extracted") {
    const std::string sha256 = sha256_hex(text);
    if (sha256 != row.sha256)
      throw Error(spef_path + ": SHA-256 is " + sha256 + ", but " + index_at + " gives " + row.sha256 + " for " +
                  row.name + ", so the file is not the one indexed");
    return spef::read(text, spef_path);
  }
  if (row.origin != "generated")
    throw Error(index_at + ": origin '" + row.origin + "' is not generated or extracted");

  // Hold the index row to the generator comments
  spef::Spef spef = spef::read(text, spef_path);
  const auto comments = generator_comments(text, spef_path);
  auto missing = [&](const char* what) {
    return Error(spef_path + " has no generator comment " + what + ", but " + index_at + " gives " + row.name +
                 " the origin generated");
  };
  if (!comments.net_line) throw missing("'net NAME, role ROLE: DRIVER drives L um of LAYER ...'");
  if (!comments.sections_line) throw missing("'... N pi sections each ...'");
  if (!comments.per_um_line) throw missing("'LAYER per um: R ..., C ... = 2 x Cc ... + Cg ...'");
  auto differ = [&](const std::string& key, const std::string& indexed, const std::string& written, int line) {
    return Error(index_at + ": " + key + " of " + row.name + " is " + indexed + ", but " + spef_at(line) +
                 " gives " + written);
  };
  if (row.name != comments.name)
    throw Error(index_at + ": row of " + row.name + ", but " + spef_at(comments.net_line) + " gives the net " +
                comments.name);
  const std::pair<const char*, std::pair<std::string, std::string>> words[] = {
      {"role", {row.role, comments.role}},
      {"driver", {row.driver, comments.driver}},
      {"receiver", {row.receiver, comments.receiver}},
      {"layer", {row.layer, comments.layer}}};
  for (const auto& [key, pair] : words)
    if (pair.first != pair.second) throw differ(key, pair.first, pair.second, comments.net_line);
  if (!same(row.length, comments.length))
    throw differ("length_um", general(row.length), general(comments.length), comments.net_line);
  if (!same(row.spacing, comments.spacing))
    throw differ("spacing_um", general(row.spacing), general(comments.spacing), comments.net_line);
  if (comments.layer != comments.per_um_layer)
    throw Error(spef_at(comments.per_um_line) + ": per-um figures of " + comments.per_um_layer + ", but " +
                spef_at(comments.net_line) + " gives the layer " + comments.layer);
  if (row.sections != comments.sections)
    throw differ("sections", std::to_string(row.sections), std::to_string(comments.sections),
                 comments.sections_line);

  // Hold the victim's own totals to the comments
  const spef::Net* victim = spef.net("v");
  if (!victim) throw Error(spef_path + " has no *D_NET v, but " + index_at + " gives " + row.name + " as generated");
  const int capacitors_line = !victim->ground.empty() ? victim->ground.front().line : victim->line;
  const int resistors_line = !victim->resistors.empty() ? victim->resistors.front().line : victim->line;
  if (static_cast<int>(victim->resistors.size()) != comments.sections)
    throw Error(spef_at(resistors_line) + ": v has " + std::to_string(victim->resistors.size()) + " resistors, but " +
                spef_at(comments.sections_line) + " and " + index_at + " give " + std::to_string(comments.sections) +
                " sections");
  auto hold_total = [&](const std::string& what, double total, double si, const std::string& unit, double per_um,
                        int line) {
    const double expected = per_um * row.length;
    const double difference = std::abs(total * si - expected) / expected;
    if (!(difference <= kTotalTolerance))
      throw Error(spef_at(line) + ": " + what + " of v is " + general(total) + " " + unit + ", but " +
                  general(row.length) + " um (" + index_at + ") at the per-um figure of " +
                  spef_at(comments.per_um_line) + " gives " + general(expected / si) + " " + unit + ", " +
                  general(100 * difference) + "% apart against " + general(100 * kTotalTolerance) + "%");
  };
  const double capacitance_per_um = 2 * comments.coupling + comments.ground;

  // Take each coupling capacitor once, whichever net lists it
  double capacitance = 0;
  for (const auto& cap : victim->ground) capacitance += cap.value;
  for (const auto& cap : spef::couplings(spef, "v")) capacitance += cap.value;
  const std::string c_unit = spef.capacitance.name, r_unit = spef.resistance.name;
  hold_total("the capacitance", capacitance, spef.capacitance.si, c_unit, capacitance_per_um, capacitors_line);
  hold_total("the *D_NET total", victim->total_cap, spef.capacitance.si, c_unit, capacitance_per_um, victim->line);

  // Hold the victim's cells to the row
  const spef::Stage ends = spef::stage(spef, *victim);
  std::vector<const spef::Connection*> pins = ends.receivers;
  pins.insert(pins.begin(), ends.driver);
  for (const auto* pin : pins) {
    const bool drives = pin == ends.driver;
    const std::string& wanted = drives ? row.driver : row.receiver;
    if (pin->cell != wanted)
      throw Error(spef_at(pin->line) + ": " + (drives ? "driver " : "receiver ") + pin->name + " of v is " +
                  pin->cell + ", but " + index_at + " gives " + wanted);
  }

  // Hold the resistance from the driver to the receiver, parallel resistors combined
  const std::string& far = ends.receivers.front()->name;
  const double resistance = spef::resistance(*victim, ends.driver->name, far);
  hold_total("the resistance from " + ends.driver->name + " to " + far, resistance, spef.resistance.si, r_unit,
             comments.resistance, resistors_line);
  return spef;
}

std::vector<std::string> write_nets(const std::vector<Net>& nets, const NetSettings& settings,
                                    const wire::LayerModel& model, const std::string& folder,
                                    const std::string& command) {
  make_dirs(folder);
  std::vector<std::string> written;
  for (const auto& net : nets) {
    const std::string stem = folder + "/" + net.name;
    write_file_atomic(stem + ".spef", spef::write(net_spef(net, settings, model, command)));
    write_file_atomic(stem + ".v", net_verilog(net, command));
    written.push_back(stem + ".spef");
    written.push_back(stem + ".v");
  }
  write_file_atomic(folder + "/index.csv", index_csv(nets, command));
  written.push_back(folder + "/index.csv");

  // Remove what an earlier run wrote for nets that are gone
  for (const auto& entry : fs::directory_iterator(folder)) {
    const std::string path = entry.path().string();
    const std::string extension = entry.path().extension().string();
    if (extension != ".spef" && extension != ".v") continue;
    if (std::find(written.begin(), written.end(), path) != written.end()) continue;
    const std::string first = file_first_line(path);
    if (first.find(std::string(kWrittenBy) + " `islet") == std::string::npos ||
        first.find(" nets") == std::string::npos)
      continue;
    fs::remove(path);
  }
  return written;
}

}  // namespace islet::wire
