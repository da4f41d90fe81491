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

std::string spef_name(const spef::Spef& spef) { return spef.source.empty() ? "SPEF " + spef.design : spef.source; }

}  // namespace

std::string ladder_subckt(const spef::Spef& spef, const std::string& name, const LadderMode& mode) {
  const double farad = spef.capacitance.si, ohm = spef.resistance.si;
  if (!mode.aggressors && mode.outer_scale != 0)
    throw Error("ladder of " + spef_name(spef) + ": an outer side of " + spice_text(mode.outer_scale) +
                " needs the aggressors");
  std::ostringstream out;

  // Ends of each wire
  std::map<std::string, spef::Stage> stages;
  std::vector<std::string> ports;
  for (const std::string net_name : {"v", "a1", "a2"}) {
    const spef::Net* net = spef.net(net_name);
    if (!net) throw Error(spef_name(spef) + " has no net " + net_name);
    const auto stage = spef::stage(spef, *net);
    stages.emplace(net_name, stage);
    if (!mode.aggressors && net_name != "v") continue;
    ports.push_back(spice_node(stage.driver->name));
    ports.push_back(spice_node(stage.receivers.front()->name));
  }
  out << ".subckt " << name;
  for (const auto& port : ports) out << " " << port;
  out << "\n";

  // Put every node of a lumped net on its driver
  std::map<std::string, std::string> lumped, pin_of;
  for (const auto& net : spef.nets) {
    if (!net.resistors.empty()) continue;
    auto stage = stages.find(net.name);
    const std::string pin = stage != stages.end() ? stage->second.driver->name : net.name;
    const std::string target = spice_node(pin);
    pin_of[target] = pin;
    for (const auto& connection : net.connections) lumped[connection.name] = target;
    for (const auto& cap : net.ground) lumped[cap.node] = target;
    for (const auto& cap : net.coupling) lumped[cap.node] = target;
  }
  auto node_of = [&](const std::string& node) {
    auto found = lumped.find(node);
    return found != lumped.end() ? found->second : spice_node(node);
  };

  // Place every element, each coupling capacitor once whichever net lists it
  std::set<std::pair<std::string, std::string>> placed;
  long count = 0;
  for (const auto& net : spef.nets) {
    const bool victim = net.name == "v";
    if (!mode.aggressors && !victim) continue;
    for (const auto& resistor : net.resistors)
      out << "r" << ++count << " " << spice_node(resistor.from) << " " << spice_node(resistor.to) << " "
          << spice_text(resistor.value * ohm) << "\n";

    // Short the far port of a lumped wire to its one node
    if (auto stage = stages.find(net.name); net.resistors.empty() && stage != stages.end())
      out << "v" << ++count << " " << spice_node(stage->second.receivers.front()->name) << " "
          << node_of(stage->second.driver->name) << " 0\n";

    if (!mode.aggressors) continue;
    for (const auto& cap : net.ground) {
      const double scale = victim ? mode.ground_scale : 1.0;
      if (scale == 0) continue;
      out << "c" << ++count << " " << node_of(cap.node) << " 0 " << spice_text(cap.value * farad * scale) << "\n";
    }
    if (mode.coupling_scale == 0) continue;
    for (const auto& cap : spef::couplings(spef, net.name)) {
      auto pair = std::minmax(cap.node, cap.other);
      if (!placed.insert({pair.first, pair.second}).second) continue;
      out << "c" << ++count << " " << node_of(cap.node) << " " << node_of(cap.other) << " "
          << spice_text(cap.value * farad * mode.coupling_scale) << "\n";
    }
  }

  // Ground the outer side of each aggressor
  if (mode.aggressors) {
    if (mode.outer_scale != 0)
      for (const auto& cap : spef::couplings(spef, "v"))
        out << "c" << ++count << " " << node_of(cap.other) << " 0 "
            << spice_text(cap.value * farad * mode.outer_scale) << "\n";
    out << ".ends " << name << "\n";
    return out.str();
  }

  // Sum the victim's ground and coupling parts by node
  struct Parts {
    std::string pin;
    double ground = 0, coupling = 0;
  };
  std::vector<std::string> order;
  std::map<std::string, Parts> parts;
  auto parts_of = [&](const std::string& node) -> Parts& {
    const std::string key = node_of(node);
    auto [found, added] = parts.try_emplace(key);
    if (added) {
      order.push_back(key);
      found->second.pin = pin_of.count(key) ? pin_of.at(key) : node;
    }
    return found->second;
  };
  for (const auto& cap : spef.net("v")->ground) parts_of(cap.node).ground += cap.value;
  for (const auto& cap : spef::couplings(spef, "v")) parts_of(cap.node).coupling += cap.value;

  // Place one grounded capacitor per victim node
  for (const auto& key : order) {
    const Parts& node = parts.at(key);
    const double ground = node.ground * mode.ground_scale, coupling = node.coupling * mode.coupling_scale;
    const double sum = ground + coupling;

    // Take a sum within rounding of zero as zero, because the lowest feasible
    // coupling factor cancels the ground part only to the last bit
    const double rounding = 1e-12 * (std::fabs(ground) + std::fabs(coupling));
    if (!(sum >= -rounding)) {
      auto femto = [&](double value) {
        char text[32];
        std::snprintf(text, sizeof text, "%.6g fF", value * farad * 1e15);
        return std::string(text);
      };
      throw Error(spef_name(spef) + ": victim node " + node.pin + " would have " + femto(sum) +
                  " to ground, its ground part " + femto(node.ground) + " times " + spice_text(mode.ground_scale) +
                  " plus its coupling " + femto(node.coupling) + " times " + spice_text(mode.coupling_scale));
    }
    if (sum <= rounding) continue;
    out << "c" << ++count << " " << key << " 0 " << spice_text(sum * farad) << "\n";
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
