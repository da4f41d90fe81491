// Effective coupling from ring delay
#include "ring/coupling.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>

#include "common/error.h"

namespace islet::ring {

namespace {

std::string ps(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g ps", seconds * 1e12);
  return text;
}

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

const std::vector<Case>& crossed_cases() {
  static const std::vector<Case> cases = {Case::Quiet, Case::InPhase, Case::AntiPhase};
  return cases;
}

// Victim's coupling to both aggressors, F
double victim_coupling(const spef::Spef& spef) {
  double total = 0;
  for (const auto& cap : spef::couplings(spef, "v")) total += cap.value;
  return total * spef.capacitance.si;
}

// Victim's ground and coupling capacitance, F
double victim_capacitance(const spef::Spef& spef) {
  const spef::Net* net = spef.net("v");
  if (!net) throw Error(spef.design + " has no net v");
  double total = 0;
  for (const auto& cap : net->ground) total += cap.value;
  return total * spef.capacitance.si + victim_coupling(spef);
}

// Victim's resistance from driver to receiver, ohm
double victim_resistance(const spef::Spef& spef) {
  const spef::Net* net = spef.net("v");
  if (!net) throw Error(spef.design + " has no net v");
  const auto stage = spef::stage(spef, *net);
  return spef::resistance(*net, stage.driver->name, stage.receivers.front()->name) * spef.resistance.si;
}

// Stage delay of a grounded factor, from the rings with no coupling and Tp
double expected_grounded(double no_cc, double tp, double k) {
  if (!std::isfinite(no_cc) || !std::isfinite(tp)) return 0;
  return std::max(no_cc + k * (tp - no_cc), 0.0);
}

std::string state_name(Bisection::State state) {
  switch (state) {
    case Bisection::State::Ends: return "ends";
    case Bisection::State::Running: return "running";
    case Bisection::State::Met: return "met";
    case Bisection::State::Below: return "below";
    case Bisection::State::Above: return "above";
    case Bisection::State::TooManySteps: return "steps";
  }
  return "?";
}

}  // namespace

std::string ModeFigures::name() const { return case_name(c); }

std::string missed_limits(const MethodResult& result, const ModeFigures& mode) {
  std::string missed;
  auto add = [&](const std::string& text) { missed += (missed.empty() ? "" : "; ") + text; };
  const double c1_model = result.ring.sweep ? result.ring.sweep->c1_model : kNaN;
  if (std::isfinite(result.c1) && std::fabs(result.c1 - c1_model) > kC1Limit)
    add("C1 " + number(result.c1) + " lies " + number(std::fabs(result.c1 - c1_model)) + " from the layer model's " +
        number(c1_model) + " (limit " + number(kC1Limit) + ")");
  if (mode.reproduced && mode.reproduction.ratio > 1)
    add("the grounded Ceff ring lies " + ps(std::fabs(mode.reproduction.error)) + " from the crossed ring (bound " +
        ps(mode.reproduction.bound) + ")");
  if (mode.bisected && std::fabs(mode.bisected_k - mode.miller.k) > kBisectionLimit)
    add("the formula's k " + number(mode.miller.k) + " lies " + number(std::fabs(mode.bisected_k - mode.miller.k)) +
        " from the bisection's " + number(mode.bisected_k) + " (limit " + number(kBisectionLimit) + ")");
  return missed;
}

SweepNets sweep_nets(const wire::IndexRow& row, const kit::KitRecord& record, const std::vector<double>& lengths,
                     bool extend, const std::string& command) {
  wire::NetSettings settings;
  settings.sections = row.sections;
  settings.holdout_from = 0;
  settings.holdout_to = 0;
  wire::NetGroup group;
  group.driver = row.driver;
  group.receiver = row.receiver;
  group.layer = row.layer;
  group.spacing = row.spacing;
  group.tuning.assign(1, row.length);
  group.line = row.line;
  settings.groups = {group};

  // Driver's limit from the row's own length
  const auto own = wire::plan_nets(settings, record);
  if (own.size() != 1) throw Error("ring: the sweep of " + row.name + " planned " + std::to_string(own.size()) + " nets");
  SweepNets sweep;
  sweep.c1_model = layer_share(own.front().split.coupling, own.front().split.ground);

  // Double the longest length until it reaches the net's own, while the driver's limit allows
  std::vector<double> wanted = lengths;
  while (extend && !wanted.empty() && wanted.back() < row.length && wanted.back() * 2 <= own.front().length_limit)
    wanted.push_back(wanted.back() * 2);
  for (double length : wanted) {
    if (length > own.front().length_limit) {
      sweep.dropped.push_back(length);
      continue;
    }
    sweep.lengths.push_back(length);
  }
  if (sweep.lengths.size() < 3)
    throw Error("ring: the sweep of " + row.name + " keeps " + std::to_string(sweep.lengths.size()) +
                " lengths within the driver's limit of " + number(own.front().length_limit) +
                " um; C1 needs three or more");

  // Generate each length
  settings.groups.front().tuning = sweep.lengths;
  const auto nets = wire::plan_nets(settings, record);
  for (const auto& net : nets) sweep.spefs.push_back(wire::net_spef(net, settings, record.layers, command));
  const auto& longest = sweep.spefs.back();
  sweep.resistance_per_um = victim_resistance(longest) / sweep.lengths.back();
  sweep.capacitance_per_um = victim_capacitance(longest) / sweep.lengths.back();
  return sweep;
}

std::vector<MethodResult> run_method(const kit::KitRecord& kit, const std::vector<MethodRing>& rings,
                                     engine::Pool& pool, const Settings& settings,
                                     const MethodSettings& method, const Sources& sources,
                                     const std::string& deck_dir, std::ostream* progress) {
  std::vector<MethodResult> results(rings.size());
  auto say = [&](const std::string& text) {
    if (progress) *progress << "ring method: " << text << "\n" << std::flush;
  };
  auto keep = [&](size_t n, const Result& result) { results[n].rings.push_back(result); };

  // Phase 1: the seven cases
  say("phase 1: the seven cases of " + std::to_string(rings.size()) + " rings");
  std::vector<Request> requests;
  for (const auto& ring : rings)
    for (Case c : all_cases()) requests.push_back({ring.ring, c, 1, 0});
  auto done = run_requests(kit, requests, pool, settings, sources, deck_dir, progress);
  std::vector<std::map<Case, double>> delays(rings.size());
  for (size_t n = 0; n < rings.size(); ++n) {
    auto& result = results[n];
    result.ring = rings[n];
    result.coupling = victim_coupling(*rings[n].ring.spef);
    result.lowest_k = lowest_feasible_k(*rings[n].ring.spef);
    result.wire_resistance = victim_resistance(*rings[n].ring.spef);
    for (size_t i = 0; i < all_cases().size(); ++i) {
      const auto& ring_result = done[n * all_cases().size() + i];
      keep(n, ring_result);
      if (ring_result.ok) delays[n][ring_result.c] = ring_result.fit.stage_delay;
    }
    auto delay = [&](Case c) { return delays[n].count(c) ? delays[n][c] : kNaN; };
    result.t0 = delay(Case::T0);
    result.tp = delay(Case::Tp);
    result.twice_cc = delay(Case::TwiceCc);
    result.no_cc = delay(Case::NoCc);
    for (Case c : crossed_cases()) {
      ModeFigures mode;
      mode.c = c;
      mode.delay = delay(c);
      result.modes.push_back(mode);
    }
  }

  // Phase 2: the sweeps and both ends of every bisection
  struct Slot {
    size_t ring;
    int kind;        // 0 coupling part, 1 full, 2 low end, 3 high end
    size_t length;
  };
  std::vector<Slot> slots;
  requests.clear();
  for (size_t n = 0; n < rings.size(); ++n) {
    const auto& ring = rings[n];
    auto& result = results[n];
    if (!std::isfinite(result.t0) || !std::isfinite(result.tp)) continue;
    result.lengths = ring.sweep->lengths;
    result.coupling_delays.assign(result.lengths.size(), kNaN);
    result.full_delays.assign(result.lengths.size(), kNaN);
    for (size_t i = 0; i < result.lengths.size(); ++i) {
      Ring swept = ring.ring;
      swept.spef = &ring.sweep->spefs[i];
      swept.net = swept.spef->design;
      const double scale = result.lengths[i] / ring.length;
      const double wire = (result.tp - result.t0) * scale;
      requests.push_back({swept, Case::CouplingOnly, 1, result.t0 + wire * ring.sweep->c1_model});
      slots.push_back({n, 0, i});
      if (ring.generated && result.lengths[i] == ring.length) {
        result.full_delays[i] = result.tp;
        continue;
      }
      requests.push_back({swept, Case::Tp, 1, result.t0 + wire});
      slots.push_back({n, 1, i});
    }
    for (double k : {result.lowest_k, kBracketTop}) {
      requests.push_back({ring.ring, Case::Grounded, k, expected_grounded(result.no_cc, result.tp, k)});
      slots.push_back({n, k == kBracketTop ? 3 : 2, 0});
    }
  }
  say("phase 2: " + std::to_string(requests.size()) + " rings of the length sweeps and the bisection brackets");
  done = run_requests(kit, requests, pool, settings, sources, deck_dir, progress);
  std::vector<double> low_end(rings.size(), kNaN), high_end(rings.size(), kNaN);
  std::vector<std::string> end_reason(rings.size());
  for (size_t s = 0; s < slots.size(); ++s) {
    const auto& slot = slots[s];
    const auto& ring_result = done[s];
    keep(slot.ring, ring_result);
    auto& result = results[slot.ring];
    const double delay = ring_result.ok ? ring_result.fit.stage_delay : kNaN;
    if (!ring_result.ok && slot.kind < 2 && result.c1_reason.empty())
      result.c1_reason = "the sweep ring at " + number(result.lengths[slot.length]) + " um failed: " + ring_result.reason;
    if (!ring_result.ok && slot.kind >= 2)
      end_reason[slot.ring] = "the bracket ring at k " + number(ring_result.k) + " failed: " + ring_result.reason;
    if (slot.kind == 0) result.coupling_delays[slot.length] = delay;
    if (slot.kind == 1) result.full_delays[slot.length] = delay;
    if (slot.kind == 2) low_end[slot.ring] = delay;
    if (slot.kind == 3) high_end[slot.ring] = delay;
  }

  // C1, linearity and the Miller figures
  std::vector<std::vector<Bisection>> bisections(rings.size());
  for (size_t n = 0; n < rings.size(); ++n) {
    auto& result = results[n];
    const std::string where = result.ring.ring.net + " " + result.ring.ring.corner;
    if (!std::isfinite(result.t0) || !std::isfinite(result.tp)) {
      result.c1_reason = "T0 or Tp failed";
    } else if (result.c1_reason.empty()) {
      try {
        const Line coupling = fit_line(result.lengths, result.coupling_delays);
        const Line full = fit_line(result.lengths, result.full_delays);
        result.c1 = c1_from_slopes(coupling.slope, full.slope);
        result.coupling_residual = worst_residual(result.lengths, result.coupling_delays, coupling);
        result.full_residual = worst_residual(result.lengths, result.full_delays, full);
        result.on_resistance = on_resistance(result.lengths, result.full_delays, result.ring.sweep->resistance_per_um,
                                             result.ring.sweep->capacitance_per_um);
        result.linear = result.coupling_residual.fraction <= kLinearityLimit &&
                        result.full_residual.fraction <= kLinearityLimit;
        if (!result.linear) {
          const bool full_worse = result.full_residual.fraction > result.coupling_residual.fraction;
          const auto& worst = full_worse ? result.full_residual : result.coupling_residual;
          result.findings.push_back(where + ": the " + (full_worse ? "Tp" : "coupling-part") +
                                    " sweep departs from its line by " + number(worst.fraction * 100) + "% at " +
                                    number(result.lengths[worst.index]) + " um (limit " +
                                    number(kLinearityLimit * 100) + "%); Rwire/Ron = " +
                                    number(result.wire_resistance / result.on_resistance));
        }
      } catch (const Error& error) {
        result.c1_reason = error.what();
      }
    }

    for (auto& mode : result.modes) {
      if (!std::isfinite(result.c1)) {
        mode.miller_reason = "no C1: " + result.c1_reason;
      } else if (!std::isfinite(mode.delay)) {
        mode.miller_reason = "the " + mode.name() + " ring failed";
      } else {
        try {
          mode.miller = miller(result.t0, result.tp, mode.delay, result.c1);
          mode.ceff = mode.miller.k * result.coupling;
        } catch (const Error& error) {
          mode.miller_reason = error.what();
        }
      }
      if (!mode.miller_reason.empty()) {
        mode.reproduction_reason = mode.bisection_reason = mode.miller_reason;
        mode.bisection_state = "not run";
      }
    }

    // Bisections fed with their ends
    for (auto& mode : result.modes) {
      const bool ready = mode.miller_reason.empty();
      bisections[n].emplace_back(result.lowest_k, kBracketTop, ready ? mode.delay : 0,
                                 ready ? 0.005 * (result.tp - result.t0) * result.c1 : 1, method.max_steps);
      if (!mode.miller_reason.empty()) continue;
      if (!std::isfinite(low_end[n]) || !std::isfinite(high_end[n])) {
        mode.bisection_reason = end_reason[n].empty() ? "a bracket ring failed" : end_reason[n];
        mode.bisection_state = "not run";
        continue;
      }
      auto& bisection = bisections[n].back();
      try {
        bisection.feed(result.lowest_k, low_end[n]);
        bisection.feed(kBracketTop, high_end[n]);
      } catch (const Error& error) {
        mode.bisection_state = "not run";
        mode.bisection_reason = error.what();
      }
    }
  }

  // Phase 3 on: the grounded Ceff rings, then a midpoint of every open bisection
  struct Step {
    size_t ring, mode;
    bool reproduction;
  };
  for (int round = 0;; ++round) {
    std::vector<Step> steps;
    requests.clear();
    for (size_t n = 0; n < rings.size(); ++n) {
      auto& result = results[n];
      for (size_t m = 0; m < result.modes.size(); ++m) {
        auto& mode = result.modes[m];
        if (round == 0 && mode.miller_reason.empty()) {
          if (mode.miller.k < result.lowest_k) {
            mode.reproduction_reason = "Ceff lies below the feasible range: k " + number(mode.miller.k) +
                                       " under the lowest feasible " + number(result.lowest_k);
            result.findings.push_back(result.ring.ring.net + " " + result.ring.ring.corner + " " + mode.name() +
                                      ": " + mode.reproduction_reason);
          } else {
            requests.push_back({result.ring.ring, Case::Grounded, mode.miller.k, mode.delay});
            steps.push_back({n, m, true});
          }
        }
        if (!mode.miller_reason.empty() || !mode.bisection_state.empty()) continue;
        auto& bisection = bisections[n][m];
        if (bisection.decided()) continue;
        for (double k : bisection.next()) {
          requests.push_back({result.ring.ring, Case::Grounded, k, mode.delay});
          steps.push_back({n, m, false});
        }
      }
    }
    if (requests.empty()) break;
    say("phase " + std::to_string(round + 3) + ": " + std::to_string(requests.size()) +
        " grounded rings" + (round == 0 ? " (Ceff and the first bisection step)" : " (bisection steps)"));
    done = run_requests(kit, requests, pool, settings, sources, deck_dir, progress);
    for (size_t s = 0; s < steps.size(); ++s) {
      const auto& step = steps[s];
      const auto& ring_result = done[s];
      keep(step.ring, ring_result);
      auto& mode = results[step.ring].modes[step.mode];
      if (step.reproduction) {
        if (!ring_result.ok) {
          mode.reproduction_reason = "the Ceff ring failed: " + ring_result.reason;
          continue;
        }
        mode.grounded_delay = ring_result.fit.stage_delay;
        mode.reproduction = reproduction(mode.delay, mode.grounded_delay);
        mode.reproduced = true;
        continue;
      }
      if (!ring_result.ok) {
        mode.bisection_state = "not run";
        mode.bisection_reason = "the ring at k " + number(ring_result.k) + " failed: " + ring_result.reason;
        continue;
      }
      try {
        bisections[step.ring][step.mode].feed(ring_result.k, ring_result.fit.stage_delay);
      } catch (const Error& error) {
        mode.bisection_state = "not run";
        mode.bisection_reason = error.what();
      }
    }
  }

  // Decide every point
  for (size_t n = 0; n < rings.size(); ++n) {
    auto& result = results[n];
    result.judged = std::isfinite(result.c1) ? 1 : 0;
    for (size_t m = 0; m < result.modes.size(); ++m) {
      auto& mode = result.modes[m];
      const auto& bisection = bisections[n][m];
      if (mode.bisection_state.empty()) {
        mode.bisection_state = state_name(bisection.state());
        mode.steps = bisection.steps();
        if (bisection.state() == Bisection::State::Met) {
          mode.bisected = true;
          mode.bisected_k = bisection.k();
        } else {
          mode.bisection_reason = bisection.reason();
          if (bisection.state() == Bisection::State::Below)
            result.findings.push_back(result.ring.ring.net + " " + result.ring.ring.corner + " " + mode.name() +
                                      ": the crossed delay lies below the feasible range: " + mode.bisection_reason);
        }
      }
      result.judged += mode.reproduced + mode.bisected;
    }
    result.failed = result.planned - result.judged;
  }
  return results;
}

}  // namespace islet::ring
