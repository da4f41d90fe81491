// OpenSTA on grounded stages
#include "qa/sta.h"

#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.h"
#include "common/spice.h"
#include "common/files.h"
#include "common/process.h"

namespace islet::qa {

namespace {

std::string where(const spef::Spef& spef, int line) {
  if (spef.source.empty()) return "SPEF " + spef.design + ": ";
  if (line <= 0) return spef.source + ": ";
  return spef.source + ":" + std::to_string(line) + ": ";
}

bool verilog_identifier(const std::string& name) {
  static const std::regex pattern("[A-Za-z_][A-Za-z0-9_$]*");
  return std::regex_match(name, pattern);
}

void check_identifier(const std::string& name, const std::string& what) {
  if (!verilog_identifier(name)) throw Error("qa stage: " + what + " \"" + name + "\" is not a Verilog identifier");
}

const char* edge_name(measure::Edge edge) { return edge == measure::Edge::Rise ? "rise" : "fall"; }

bool holds_warning_or_error(const std::string& line) {
  static const std::regex pattern("\\b(warning|error)\\b", std::regex::icase);
  return std::regex_search(line, pattern);
}

bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  errno = 0;
  value = std::strtod(text.c_str(), &end);
  return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

}  // namespace

spef::Spef grounded_spef(const spef::Spef& coupled, const std::string& net_name, double k, const std::string& command) {
  const spef::Net* net = coupled.net(net_name);
  if (!net) throw Error(where(coupled, 0) + "no net " + net_name + " to ground");
  if (!std::isfinite(k))
    throw Error(where(coupled, net->line) + "grounding factor k of net " + net_name + " is not finite");

  // Sum the ground and coupling parts of each node, in order of first appearance
  struct Node {
    double ground = 0, coupling = 0;
    int line = 0;
  };
  std::vector<std::string> order;
  std::map<std::string, Node> nodes;
  auto node = [&](const std::string& name, int line) -> Node& {
    auto [entry, added] = nodes.emplace(name, Node{0, 0, line});
    if (added) order.push_back(name);
    return entry->second;
  };
  for (const auto& cap : net->ground) node(cap.node, cap.line).ground += cap.value;
  for (const auto& cap : spef::couplings(coupled, net_name)) node(cap.node, cap.line).coupling += cap.value;

  // Copy the header and the net without its coupling section
  spef::Spef grounded = coupled;
  grounded.nets.clear();
  grounded.ports.clear();
  grounded.source.clear();
  grounded.program = command;
  grounded.comments = {"Written by `" + command + "`; do not edit",
                       "net " + net_name + " of " + (coupled.source.empty() ? coupled.design : coupled.source) +
                           " alone, each coupling capacitor grounded at its own node times k = " + exact_text(k),
                       "The coupling is grounded already, so OpenSTA reads this file with no reduction factor."};
  for (const auto& port : coupled.ports)
    for (const auto& connection : net->connections)
      if (connection.kind == 'P' && connection.name == port.name) {
        grounded.ports.push_back(port);
        break;
      }
  spef::Net alone = *net;
  alone.coupling.clear();
  alone.ground.clear();
  alone.total_cap = 0;

  // Ground each node and refuse a negative one
  for (const auto& name : order) {
    const Node& parts = nodes.at(name);
    const double value = parts.ground + k * parts.coupling;
    if (!std::isfinite(value))
      throw Error(where(coupled, parts.line) + "net " + net_name + " node " + name + ": grounded value is not finite");
    if (value < 0)
      throw Error(where(coupled, parts.line) + "net " + net_name + " node " + name + ": ground " +
                  general_text(parts.ground) + " plus k " + general_text(k) + " times coupling " + general_text(parts.coupling) +
                  " is " + general_text(value) + ", a negative capacitor");
    alone.ground.push_back({name, value, 0});
    alone.total_cap += value;
  }
  for (auto& connection : alone.connections) connection.line = 0;
  for (auto& resistor : alone.resistors) resistor.line = 0;
  alone.line = 0;
  grounded.nets.push_back(std::move(alone));
  return grounded;
}

std::string stage_verilog(const StageNetlist& stage, const std::string& command) {
  check_identifier(stage.design, "design");
  check_identifier(stage.driver, "driver cell");
  check_identifier(stage.receiver, "receiver cell");
  check_identifier(stage.arc.input, "driver input");
  check_identifier(stage.arc.output, "driver output");
  check_identifier(stage.receiver_input, "receiver input");
  check_identifier(stage.receiver_output, "receiver output");

  // Give every pin of each instance once
  auto connect = [](const std::string& cell, const std::vector<std::pair<std::string, std::string>>& pins) {
    std::set<std::string> seen;
    std::string text;
    for (const auto& [pin, net] : pins) {
      check_identifier(pin, cell + " pin");
      if (!seen.insert(pin).second) throw Error("qa stage: pin " + pin + " of " + cell + " is given twice");
      text += (text.empty() ? "" : ", ") + std::string(".") + pin + "(" + net + ")";
    }
    return text;
  };
  std::vector<std::pair<std::string, std::string>> driver_pins = {{stage.arc.input, kStageInput}};
  std::string ties;
  for (const auto& [pin, value] : stage.arc.side) {
    driver_pins.emplace_back(pin, value ? "1'b1" : "1'b0");
    ties += (ties.empty() ? "" : ", ") + pin + " = " + (value ? "1" : "0");
  }
  driver_pins.emplace_back(stage.arc.output, "v");
  std::vector<std::pair<std::string, std::string>> receiver_pins = {{stage.receiver_input, "v"}};
  for (const auto& [pin, value] : stage.receiver_sides) receiver_pins.emplace_back(pin, value ? "1'b1" : "1'b0");
  receiver_pins.emplace_back(stage.receiver_output, kStageOutput);

  std::string text = "// Written by `" + command + "`; do not edit\n";
  text += "// Stage " + stage.design + ": " + stage.driver + " drives v from " + stage.arc.input +
          (ties.empty() ? "" : " with " + ties) + " into " + stage.receiver + "\n";
  text += "module " + stage.design + " (" + kStageInput + ", " + kStageOutput + ");\n";
  text += "  input " + kStageInput + ";\n";
  text += "  output " + kStageOutput + ";\n";
  text += "  wire v;\n\n";
  text += "  " + stage.driver + " dv (" + connect(stage.driver, driver_pins) + ");\n";
  text += "  " + stage.receiver + " rv (" + connect(stage.receiver, receiver_pins) + ");\n";
  text += "endmodule\n";
  return text;
}

const StaArrival& StaResult::at(const std::string& mode, size_t slew, measure::Edge edge) const {
  for (const auto& arrival : arrivals)
    if (arrival.mode == mode && arrival.slew == slew && arrival.edge == edge) return arrival;
  throw Error("qa sta: " + log + " holds no " + edge_name(edge) + " arrival for mode " + mode + " at slew " +
              std::to_string(slew));
}

StaResult run_sta(const StaRun& run, const std::string& folder) {
  // Check the inputs before anything is written
  if (run.libraries.empty()) throw Error("qa sta: no Liberty file to read");
  for (const auto& library : run.libraries)
    if (!file_exists(library)) throw Error("qa sta: Liberty file " + library + " does not exist");
  if (!file_exists(run.script)) throw Error("qa sta: script " + run.script + " does not exist");
  if (run.verilog.empty()) throw Error("qa sta: no stage netlist for design " + run.design);
  if (!verilog_identifier(run.design)) throw Error("qa sta: design \"" + run.design + "\" is not a Verilog identifier");
  for (const auto* pin : {&run.input_port, &run.driver_pin, &run.receiver_pin})
    if (pin->empty() || pin->find_first_of(" \t\n") != std::string::npos)
      throw Error("qa sta: pin or port \"" + *pin + "\" of design " + run.design + " is empty or holds a space");
  if (run.spefs.empty()) throw Error("qa sta: no SPEF for design " + run.design);
  std::set<std::string> modes;
  static const std::regex word("[A-Za-z0-9_]+");
  for (const auto& spef : run.spefs) {
    if (!std::regex_match(spef.mode, word))
      throw Error("qa sta: mode \"" + spef.mode + "\" is not a word of letters, digits and _");
    if (!modes.insert(spef.mode).second) throw Error("qa sta: mode " + spef.mode + " is given twice");
  }
  if (run.slews.empty()) throw Error("qa sta: no input slew for design " + run.design);
  for (double slew : run.slews)
    if (!std::isfinite(slew) || !(slew > 0)) throw Error("qa sta: input slew " + general_text(slew) + " s is not positive");
  const std::string sta = find_on_path("sta");
  if (sta.empty()) throw Error("qa sta: sta is not on PATH, so OpenSTA cannot run");

  // Write the netlist and one SPEF per mode
  make_dirs(folder);
  const std::string netlist = folder + "/" + run.design + ".v";
  write_file_atomic(netlist, run.verilog);
  std::string mode_list, spef_list, slew_list;
  for (const auto& spef : run.spefs) {
    const std::string path = folder + "/" + spef.mode + ".spef";
    write_file_atomic(path, spef::write(spef.spef));
    mode_list += (mode_list.empty() ? "" : " ") + spef.mode;
    spef_list += (spef_list.empty() ? "" : "\n") + path;
  }
  for (double slew : run.slews) slew_list += (slew_list.empty() ? "" : " ") + exact_text(slew * 1e12);
  std::string library_list;
  for (const auto& library : run.libraries) library_list += (library_list.empty() ? "" : "\n") + library;

  // Run sta once over every mode
  StaResult result;
  result.log = folder + "/sta.log";
  const std::map<std::string, std::string> variables = {
      {"LIBS", library_list},           {"NETLIST", netlist},           {"DESIGN", run.design},
      {"MODES", mode_list},             {"SPEFS", spef_list},           {"SLEWS_PS", slew_list},
      {"INPUT_PORT", run.input_port},   {"DRIVER_PIN", run.driver_pin}, {"RECEIVER_PIN", run.receiver_pin}};
  const auto start = std::chrono::steady_clock::now();
  const int status = run_program({sta, "-no_init", "-no_splash", "-exit", run.script}, variables, result.log);
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // Fail on the first warning or error line
  const std::string text = read_file(result.log);
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  for (size_t i = 0; i < lines.size(); ++i)
    if (holds_warning_or_error(lines[i]))
      throw Error("qa sta: " + result.log + ":" + std::to_string(i + 1) + ": OpenSTA reported: " + lines[i]);
  if (WIFSIGNALED(status))
    throw Error("qa sta: sta ended on signal " + std::to_string(WTERMSIG(status)) + ", see " + result.log);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error("qa sta: sta exited with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) +
                ", see " + result.log);

  // Read the arrival lines: arrival MODE INDEX SLEW_PS EDGE RECEIVER_PS DRIVER_PS
  bool done = false;
  std::set<std::tuple<std::string, size_t, measure::Edge>> seen;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string at = result.log + ":" + std::to_string(i + 1) + ": ";
    std::istringstream fields(lines[i]);
    std::string keyword;
    fields >> keyword;
    if (keyword == "done") done = true;
    if (keyword != "arrival") continue;

    std::string mode, index_text, slew_text, edge_text, receiver_text, driver_text, extra;
    fields >> mode >> index_text >> slew_text >> edge_text >> receiver_text >> driver_text;
    double index = 0, slew = 0, receiver = 0, driver = 0;
    if (driver_text.empty() || (fields >> extra) || !parse_number(index_text, index) ||
        !parse_number(slew_text, slew) || (edge_text != "rise" && edge_text != "fall"))
      throw Error("qa sta: " + at + "garbled arrival line: " + lines[i]);
    if (!parse_number(receiver_text, receiver) || !parse_number(driver_text, driver))
      throw Error("qa sta: " + at + "arrival is not a finite number of ps, as when no path from " + run.input_port +
                  " reaches the pin: " + lines[i]);
    if (!modes.count(mode)) throw Error("qa sta: " + at + "arrival of a mode this run did not give: " + lines[i]);
    if (index < 0 || index >= run.slews.size() || index != std::floor(index))
      throw Error("qa sta: " + at + "arrival of a slew this run did not give: " + lines[i]);
    const size_t slew_index = static_cast<size_t>(index);
    if (std::fabs(slew * 1e-12 - run.slews[slew_index]) > 1e-9 * run.slews[slew_index])
      throw Error("qa sta: " + at + "slew " + slew_text + " ps is not slew " + std::to_string(slew_index) + ", " +
                  general_text(run.slews[slew_index] * 1e12) + " ps: " + lines[i]);
    const measure::Edge edge = edge_text == "rise" ? measure::Edge::Rise : measure::Edge::Fall;
    if (!seen.insert({mode, slew_index, edge}).second)
      throw Error("qa sta: " + at + "second arrival of one mode, slew and edge: " + lines[i]);
    result.arrivals.push_back({mode, slew_index, edge, receiver * 1e-12, driver * 1e-12, static_cast<int>(i + 1)});
  }

  // Require every mode, slew and edge, and the end of the script
  for (const auto& spef : run.spefs)
    for (size_t slew = 0; slew < run.slews.size(); ++slew)
      for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall})
        if (!seen.count({spef.mode, slew, edge}))
          throw Error("qa sta: " + result.log + " has no " + edge_name(edge) + " arrival for mode " + spef.mode +
                      " at slew " + std::to_string(slew) + " (" + general_text(run.slews[slew] * 1e12) + " ps)");
  if (!done) throw Error("qa sta: " + result.log + " does not end with the script's done line");

  // Sort by mode as run, then slew, then rise before fall
  std::map<std::string, size_t> mode_order;
  for (const auto& spef : run.spefs) mode_order.emplace(spef.mode, mode_order.size());
  std::sort(result.arrivals.begin(), result.arrivals.end(), [&](const StaArrival& a, const StaArrival& b) {
    return std::make_tuple(mode_order.at(a.mode), a.slew, a.edge) <
           std::make_tuple(mode_order.at(b.mode), b.slew, b.edge);
  });
  return result;
}

}  // namespace islet::qa
