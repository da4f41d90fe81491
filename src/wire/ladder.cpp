// Coupled ladder decks
#include "wire/ladder.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "char/char.h"
#include "common/error.h"
#include "common/files.h"
#include "common/spice.h"
#include "measure/measure.h"

namespace islet::wire {

namespace {

std::string spice_node(const std::string& node) {
  std::string name = "n_" + node;
  for (auto& c : name)
    if (c == ':' || c == '/' || c == '[' || c == ']') c = '_';
  return name;
}

struct Ends {
  std::string near, far;
};

Ends ends_of(const spef::Spef& spef, const std::string& net_name) {
  const spef::Net* net = spef.net(net_name);
  if (!net) throw Error("SPEF " + spef.design + " has no net " + net_name);
  Ends ends;
  for (const auto& connection : net->connections) {
    if (connection.direction == 'O' && ends.near.empty()) ends.near = connection.name;
    if (connection.direction == 'I' && ends.far.empty()) ends.far = connection.name;
  }
  if (ends.near.empty() || ends.far.empty())
    throw Error("SPEF " + spef.design + " net " + net_name + " lacks a driver or a receiver pin in *CONN");
  return ends;
}

}  // namespace

std::string ladder_subckt(const spef::Spef& spef, const std::string& name, const LadderMode& mode) {
  const double farad = spef.capacitance.si, ohm = spef.resistance.si;
  std::ostringstream out;
  std::vector<std::string> ports;
  for (const char* net : {"v", "a1", "a2"}) {
    const Ends ends = ends_of(spef, net);
    if (!mode.aggressors && std::string(net) != "v") continue;
    ports.push_back(spice_node(ends.near));
    ports.push_back(spice_node(ends.far));
  }
  out << ".subckt " << name;
  for (const auto& port : ports) out << " " << port;
  out << "\n";

  // Nodes of the victim
  std::set<std::string> victim_nodes;
  if (const spef::Net* victim = spef.net("v")) {
    for (const auto& connection : victim->connections) victim_nodes.insert(connection.name);
    for (const auto& cap : victim->ground) victim_nodes.insert(cap.node);
    for (const auto& resistor : victim->resistors) victim_nodes.insert(resistor.from), victim_nodes.insert(resistor.to);
  }

  // Place every element; a coupling capacitor listed by both nets once
  std::set<std::pair<std::string, std::string>> placed;
  long count = 0;
  for (const auto& net : spef.nets) {
    const bool victim = net.name == "v";
    if (!mode.aggressors && !victim) continue;
    for (const auto& resistor : net.resistors)
      out << "r" << ++count << " " << spice_node(resistor.from) << " " << spice_node(resistor.to) << " "
          << spice_text(resistor.value * ohm) << "\n";
    for (const auto& cap : net.ground) {
      const double scale = victim ? mode.ground_scale : 1.0;
      if (scale == 0) continue;
      out << "c" << ++count << " " << spice_node(cap.node) << " 0 " << spice_text(cap.value * farad * scale) << "\n";
    }
    if (mode.coupling_scale == 0) continue;
    for (const auto& cap : net.coupling) {
      auto pair = std::minmax(cap.node, cap.other);
      if (!placed.insert({pair.first, pair.second}).second) continue;
      const double value = cap.value * farad * mode.coupling_scale;
      if (mode.aggressors) {
        out << "c" << ++count << " " << spice_node(cap.node) << " " << spice_node(cap.other) << " " << spice_text(value)
            << "\n";
      } else {
        // victim alone: the aggressor side goes to ground
        const std::string& own = victim_nodes.count(cap.node) ? cap.node : cap.other;
        if (!victim_nodes.count(own))
          throw Error("SPEF " + spef.design + " net v lists a coupling capacitor between " + cap.node + " and " +
                      cap.other + ", neither of them on v");
        out << "c" << ++count << " " << spice_node(own) << " 0 " << spice_text(value) << "\n";
      }
    }
  }
  out << ".ends " << name << "\n";
  return out.str();
}

engine::Job ramp_job(const spef::Spef& spef, const std::string& deck_dir, double vdd, double slew, double load,
                     double step) {
  const std::string path = deck_dir + "/ladder.sp";
  const std::string subckt = "ladder_" + spef.design;
  engine::Job job;
  job.name = spef.design + "/ramp";
  job.source = path;
  job.deck = characterise::fill_template(read_file(path),
                                         {{"NET", spef.design},
                                          {"SLEW", spice_text(slew)},
                                          {"LOAD", spice_text(load)},
                                          {"VDD", spice_text(vdd)},
                                          {"LADDER", ladder_subckt(spef, subckt)},
                                          {"SUBCKT", subckt}},
                                         path);
  job.files = {path};
  job.analysis = "tran " + spice_text(step) + " 3n 0 " + spice_text(step);
  job.points.push_back({});
  return job;
}

double far_end_delay(const engine::PointResult& result, double vdd) {
  if (!result.ok) throw Error("ladder ramp failed: " + result.reason);
  const auto& time = result.vectors.at("time");
  const measure::Trace near{time, result.vectors.at("v(vnear)")};
  const measure::Trace far{time, result.vectors.at("v(vfar)")};
  const double start = measure::crossing(near, vdd / 2, measure::Edge::Rise);
  return measure::crossing(far, vdd / 2, measure::Edge::Rise) - start;
}

}  // namespace islet::wire
