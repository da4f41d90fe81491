// Ring oscillator on coupled nets
#include "ring/ring.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <cstdio>
#include <iostream>
#include <set>
#include <sstream>

#include "char/char.h"
#include "char/logic.h"
#include "common/files.h"
#include "common/spice.h"
#include "ring/bus.h"
#include "wire/ladder.h"

namespace islet::ring {

namespace {

std::string flavour_of(const std::string& cell) { return cell.substr(cell.rfind('_') + 1); }

// Output of a cell for one input value with the stage's side inputs
bool output_for(const StageKind& kind, const kit::CellRecord& cell, const std::string& input,
                const std::string& output, bool value) {
  auto function = cell.functions.find(output);
  if (function == cell.functions.end())
    throw Error("ring: cell " + cell.name + " has no output " + output + " with a function");
  std::map<std::string, bool> values = input == kind.input ? kind.side : std::map<std::string, bool>{};
  values[input] = value;
  return logic::Function::parse(function->second).evaluate(values);
}

// Pins of a driver or receiver copy with the side inputs tied
std::map<std::string, std::string> pins(const StageKind& kind, const std::string& input, const std::string& output) {
  std::map<std::string, std::string> nodes;
  for (const auto& [pin, level] : kind.side) nodes[pin] = level ? "vdd" : "vss";
  nodes[kind.input] = input;
  nodes[kind.output] = output;
  return nodes;
}

// Wire driven by each aggressor's receiver: the victim's, its coupling
// grounded at the same equivalent per side (Cg, Cg + 4 Cc, Cg + 2 Cc)
wire::LadderMode load_mode(Case c) {
  wire::LadderMode mode;
  mode.aggressors = false;
  mode.coupling_scale = c == Case::AntiPhase ? 2 : c == Case::Quiet ? 1 : 0;
  return mode;
}

// Rising crossings of level after `from`, linearly interpolated
std::vector<double> rising_crossings(const measure::Trace& trace, double level, double from) {
  std::vector<double> times;
  for (size_t i = 1; i < trace.time.size(); ++i) {
    if (trace.time[i] < from) continue;
    const double v0 = trace.value[i - 1], v1 = trace.value[i];
    if (v0 < level && v1 >= level) {
      const double t = trace.time[i - 1] + (level - v0) / (v1 - v0) * (trace.time[i] - trace.time[i - 1]);
      if (t >= from) times.push_back(t);
    }
  }
  return times;
}

}  // namespace

// Shared bus pieces

std::string instance(const std::string& name, const kit::CellRecord& cell,
                     const std::map<std::string, std::string>& nodes, const std::string& command) {
  std::string line = "x" + name;
  for (const auto& port : cell.ports) {
    auto it = nodes.find(port);
    if (it != nodes.end()) {
      line += " " + it->second;
    } else if (port == "VDD") {
      line += " vdd";
    } else if (port == "VSS") {
      line += " vss";
    } else if (std::find(cell.outputs.begin(), cell.outputs.end(), port) != cell.outputs.end()) {
      line += " open_" + name + "_" + port;
    } else {
      throw Error(command + ": input " + port + " of " + cell.name + " in instance " + name + " has no node");
    }
  }
  return line + " " + cell.name;
}

bool has_aggressors(Case c) { return c == Case::Quiet || c == Case::InPhase || c == Case::AntiPhase; }

std::string aggressor_source(Case c, const std::string& node, const std::string& victim_input, double vdd,
                             double quiet_level) {
  switch (c) {
    case Case::InPhase:
      return "b" + node + " " + node + " 0 v = v(" + victim_input + ")";
    case Case::AntiPhase:
      return "b" + node + " " + node + " 0 v = " + spice_text(vdd) + " - v(" + victim_input + ")";
    default:
      return "v" + node + " " + node + " 0 " + spice_text(quiet_level);
  }
}

wire::LadderMode ladder_mode(Case c, double k) {
  wire::LadderMode mode;
  if (c == Case::AntiPhase) mode.outer_scale = 2;
  if (c == Case::Quiet) mode.outer_scale = 1;
  if (has_aggressors(c)) return mode;
  mode.aggressors = false;
  if (c == Case::TwiceCc) mode.coupling_scale = 2;
  if (c == Case::NoCc) mode.coupling_scale = 0;
  if (c == Case::Grounded) mode.coupling_scale = k;
  if (c == Case::CouplingOnly) mode.ground_scale = 0;
  return mode;
}

std::string header_text(const std::string& path, const kit::CornerRecord& corner) {
  const std::string text = read_file(path);
  std::istringstream lines(text);
  std::string line, out;
  int number_of_line = 0;
  bool model = false;
  while (std::getline(lines, line)) {
    ++number_of_line;
    const std::string where = path + ":" + std::to_string(number_of_line);
    std::istringstream words(line);
    std::string keyword, value;
    words >> keyword;
    std::string lower = keyword;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    if (lower == ".include" || lower == ".inc" || lower == ".lib") {
      words >> value;
      if (value.size() >= 2 && (value.front() == '"' || value.front() == '\''))
        value = value.substr(1, value.size() - 2);
      std::error_code error;
      if (!std::filesystem::equivalent(value, corner.model_source, error))
        throw Error(where + ": includes " + value + ", which is not the kit's model card of corner " + corner.name +
                    " (" + corner.model_source + ")");
      out += ".include \"" + corner.model_copy + "\"\n";
      model = true;
      continue;
    }
    if (lower == ".temp") {
      words >> value;
      char* end = nullptr;
      const double temp = std::strtod(value.c_str(), &end);
      if (value.empty() || *end || std::fabs(temp - corner.conventions.nom_temperature) > 1e-9)
        throw Error(where + ": .temp " + value + " is not corner " + corner.name + "'s " +
                    spice_text(corner.conventions.nom_temperature));
    }
    out += line + "\n";
  }
  if (!model) throw Error(path + ": includes no model card");
  return out;
}

Includes deck_includes(const kit::CornerRecord& corner, const std::vector<const kit::CellRecord*>& cells,
                       const Sources& sources, const std::string& command) {
  Includes includes;
  if (sources.header.empty()) {
    includes.text = ".include \"" + corner.model_copy + "\"\n.temp " +
                    spice_text(corner.conventions.nom_temperature) + "\n";
    includes.files.push_back(corner.model_copy);
  } else {
    includes.text = header_text(sources.header, corner);
    includes.files.push_back(sources.header);
    includes.files.push_back(corner.model_copy);
  }
  if (sources.netlist.empty()) {
    for (const auto* record : cells) {
      includes.text += ".include \"" + record->netlist + "\"\n";
      includes.files.push_back(record->netlist);
    }
  } else {
    const std::string text = read_file(sources.netlist);
    for (const auto* record : cells)
      if (text.find(".subckt " + record->name + " ") == std::string::npos &&
          text.find(".SUBCKT " + record->name + " ") == std::string::npos)
        throw Error(command + ": netlist " + sources.netlist + " has no subcircuit " + record->name);
    includes.text += ".include \"" + sources.netlist + "\"\n";
    includes.files.push_back(sources.netlist);
  }
  return includes;
}

const std::vector<Case>& all_cases() {
  static const std::vector<Case> cases = {Case::T0,      Case::Tp,        Case::Quiet, Case::InPhase,
                                          Case::AntiPhase, Case::TwiceCc, Case::NoCc};
  return cases;
}

std::string case_name(Case c) {
  switch (c) {
    case Case::T0: return "T0";
    case Case::Tp: return "Tp";
    case Case::Quiet: return "quiet";
    case Case::InPhase: return "in";
    case Case::AntiPhase: return "anti";
    case Case::TwiceCc: return "2Cc";
    case Case::NoCc: return "0";
    case Case::Grounded: return "k";
    case Case::CouplingOnly: return "cc";
  }
  return "?";
}

Case case_from_name(const std::string& name) {
  std::string known;
  for (Case c : all_cases()) {
    if (case_name(c) == name) return c;
    known += (known.empty() ? "" : ", ") + case_name(c);
  }
  throw Error("ring: unknown case " + name + " (cases: " + known + ")");
}

std::vector<StageKind> stage_kinds(const std::string& base) {
  if (base == "INVx1") return {{"INVx1", "A", "Y", {}, false}};
  if (base == "BUFx4f") return {{"BUFx4f", "A", "Y", {}, true}};
  if (base == "NAND2xp5") return {{"NAND2xp5", "A", "Y", {{"B", true}}, false}};
  if (base == "AOI22xp5") return {{"AOI22xp5", "A1", "Y", {{"A2", true}, {"B1", false}, {"B2", false}}, false}};
  if (base == "XOR2xp5") return {{"XOR2xp5", "A", "Y", {{"B", true}}, false}};
  if (base == "FAx1")
    return {{"FAx1", "A", "CON", {{"B", true}, {"CI", false}}, false},
            {"FAx1", "A", "SN", {{"B", false}, {"CI", false}}, false}};
  throw Error("ring: no ring stage for cell kind " + base +
              " (kinds: INVx1, BUFx4f, NAND2xp5, AOI22xp5, XOR2xp5, FAx1)");
}

void check_stage(const StageKind& kind, const kit::CellRecord& cell) {
  for (const auto& [pin, level] : kind.side)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw Error("ring: " + cell.name + " has no input " + pin + " to hold at " + (level ? "1" : "0"));
  const bool low = output_for(kind, cell, kind.input, kind.output, false);
  const bool high = output_for(kind, cell, kind.input, kind.output, true);
  const bool inverting = low && !high, following = !low && high;
  if (kind.pre_inverter ? !following : !inverting)
    throw Error("ring: " + cell.name + " " + kind.input + " to " + kind.output + " with the side inputs held is " +
                (inverting ? "inverting" : following ? "non-inverting" : "constant") + ", so it cannot form a stage" +
                (kind.pre_inverter ? " behind an INVx1" : ""));
}

PeriodFit measure_period(const measure::Trace& trace, double vdd, const Settings& settings) {
  const auto& time = trace.time;
  const auto& value = trace.value;
  if (time.size() != value.size()) throw Error("ring: time and node vectors differ in length");
  if (time.size() < 2) throw Error("ring: the trace has fewer than two points");
  for (size_t i = 0; i < time.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(value[i])) throw Error("ring: the trace holds a value that is not a number");
    if (i > 0 && time[i] < time[i - 1]) throw Error("ring: time runs backwards in the trace");
  }
  if (!(vdd > 0)) throw Error("ring: supply must be positive");

  // End of the first full swing: both rails reached
  const double low = settings.swing_fraction * vdd, high = (1 - settings.swing_fraction) * vdd;
  double reached_low = -1, reached_high = -1;
  for (size_t i = 0; i < time.size() && (reached_low < 0 || reached_high < 0); ++i) {
    if (reached_low < 0 && value[i] <= low) reached_low = time[i];
    if (reached_high < 0 && value[i] >= high) reached_high = time[i];
  }
  if (reached_low < 0 || reached_high < 0)
    throw NotSettled("no full swing by " + spice_text(time.back() * 1e12) + " ps", 0);

  PeriodFit fit;
  fit.swing_time = std::max(reached_low, reached_high);
  const auto crossings = rising_crossings(trace, vdd / 2, fit.swing_time);
  fit.crossings = static_cast<int>(crossings.size());

  // First window of repeating periods after the settling periods
  const int window = settings.window_periods;
  double best = std::numeric_limits<double>::infinity();
  for (int first = settings.settle_periods; first + window < fit.crossings; ++first) {
    double shortest = std::numeric_limits<double>::infinity(), longest = 0;
    for (int i = 0; i < window; ++i) {
      const double period = crossings[first + i + 1] - crossings[first + i];
      shortest = std::min(shortest, period);
      longest = std::max(longest, period);
    }
    const double mean = (crossings[first + window] - crossings[first]) / window;
    const double spread = (longest - shortest) / mean;
    best = std::min(best, spread);
    if (spread <= settings.period_tolerance) {
      fit.window_first = first;
      fit.window_start = crossings[first];
      fit.spread = spread;
      fit.period = mean;
      fit.stage_delay = mean / (2.0 * settings.stages);
      return fit;
    }
  }
  std::string text = std::to_string(fit.crossings) + " rising crossings after the first full swing";
  if (std::isfinite(best)) {
    char spread[64];
    std::snprintf(spread, sizeof spread, "%.3g%%", best * 100);
    text += ", best window spread " + std::string(spread);
  }
  double needed = 0;
  if (fit.crossings >= 2) {
    const double last = crossings[fit.crossings - 1] - crossings[fit.crossings - 2];
    needed = fit.swing_time + (settings.settle_periods + settings.window_periods + 2) * last;
  }
  throw NotSettled("period did not repeat within " + spice_text(settings.period_tolerance * 100) + "% by " +
                       spice_text(time.back() * 1e12) + " ps: " + text,
                   needed);
}

double step_of(Case c, const Settings& settings) {
  return c == Case::T0 ? std::min(settings.t0_step_ps, settings.step_ps) : settings.step_ps;
}

double longest_tstop(const Settings& settings, double expected) {
  const double fixed = settings.tstop_ns * 1e-9 * std::pow(2.0, settings.max_runs - 1);
  if (!(expected > 0) || !std::isfinite(expected)) return fixed;
  return std::max(fixed, settings.max_periods * 2.0 * settings.stages * expected);
}

double next_tstop(double tstop, double needed, const Settings& settings, double expected) {
  return std::min(longest_tstop(settings, expected), std::max(2 * tstop, needed));
}

engine::Job ring_job(const kit::KitRecord& kit, const Ring& ring, Case c, double tstop, const Settings& settings,
                     const Sources& sources, const std::string& deck_dir, double k) {
  const auto& corner = kit.corner(ring.corner);
  const auto& cell = kit.cell(ring.cell);
  const kit::CellRecord* inverter =
      ring.kind.pre_inverter ? &kit.cell("INVx1_ASAP7_75t_" + flavour_of(ring.cell)) : nullptr;
  const kit::CellRecord& receiver = inverter ? *inverter : cell;
  check_stage(ring.kind, cell);
  if (c != Case::T0 && !ring.spef) throw Error("ring: case " + case_name(c) + " of " + ring.cell + " needs a net");
  if (settings.stages < 3 || settings.stages % 2 == 0)
    throw Error("ring: " + std::to_string(settings.stages) + " stages cannot oscillate; use an odd count of 3 or more");
  const double vdd = corner.conventions.nom_voltage;

  // Models and netlists: the kit's copies, or the files signoff hands over
  std::vector<const kit::CellRecord*> used = {&cell};
  if (inverter) used.push_back(inverter);
  const Includes deck = deck_includes(corner, used, sources, "ring");
  const std::string& includes = deck.text;
  std::vector<std::string> files = deck.files;

  // Aggressor drivers held low: the input level that gives a low output
  double quiet_level = 0;
  if (!output_for(ring.kind, cell, ring.kind.input, ring.kind.output, true)) quiet_level = vdd;

  // Wire of every stage, and the wire each aggressor receiver drives
  std::string ladder, load;
  if (c != Case::T0) ladder = wire::ladder_subckt(*ring.spef, "ring_wire", ladder_mode(c, k));
  if (has_aggressors(c)) load = wire::ladder_subckt(*ring.spef, "ring_load", load_mode(c));

  std::ostringstream stages;
  std::string saves;
  for (int stage = 0; stage < settings.stages; ++stage) {
    const std::string number = std::to_string(stage);
    const std::string in = "in" + number;
    const std::string next = "in" + std::to_string((stage + 1) % settings.stages);
    const std::string out = c == Case::T0 ? next : "out" + number;
    stages << "* stage " << stage << "\n";
    std::string driven = in;
    if (inverter) {
      driven = "mid" + number;
      stages << instance("p" + number, *inverter, {{"A", in}, {"Y", driven}}, "ring") << "\n";
    }
    stages << instance("d" + number, cell, pins(ring.kind, driven, out), "ring") << "\n";
    if (c == Case::T0) continue;
    if (!has_aggressors(c)) {
      stages << "xl" << stage << " " << out << " " << next << " ring_wire\n";
      continue;
    }
    std::string ports = out + " " + next;
    for (int j = 1; j <= 2; ++j) {
      const std::string tag = number + "_" + std::to_string(j);
      const std::string far = "af" + tag, load_near = "ro" + tag, load_far = "rf" + tag;
      ports += " an" + tag + " " + far;
      stages << aggressor_source(c, "ag" + tag, driven, vdd, quiet_level) << "\n";
      stages << instance("a" + tag, cell, pins(ring.kind, "ag" + tag, "an" + tag), "ring") << "\n";

      // Mirror the victim's next stage on the receiver, ending on a receiver of its own
      std::map<std::string, std::string> end_pins;
      if (inverter) {
        stages << instance("r" + tag, *inverter, {{"A", far}, {"Y", "ri" + tag}}, "ring") << "\n";
        stages << instance("b" + tag, cell, pins(ring.kind, "ri" + tag, load_near), "ring") << "\n";
        end_pins = {{"A", load_far}};
      } else {
        stages << instance("r" + tag, cell, pins(ring.kind, far, load_near), "ring") << "\n";
        end_pins = pins(ring.kind, load_far, "");
        end_pins.erase(ring.kind.output);
      }
      stages << "xw" << tag << " " << load_near << " " << load_far << " ring_load\n";
      stages << instance("e" + tag, receiver, end_pins, "ring") << "\n";
    }
    stages << "xl" << stage << " " << ports << " ring_wire\n";
  }
  saves = "v(in1)";
  if (c == Case::Quiet) saves += " v(af0_1)";

  // The compiled device model is keyed too, as for the arc decks
  const std::string path = deck_dir + "/ring.sp";
  files.insert(files.begin(), path);
  files.push_back(kit.osdi);
  const std::string case_text = case_name(c) + (c == Case::Grounded ? "=" + spice_text(k) : "");
  engine::Job job;
  job.name = ring.cell + (stage_kinds(ring.kind.base).size() > 1 ? ":" + ring.kind.output : "") + "/" +
             ring.corner + "/" + (ring.net.empty() ? "none" : ring.net) + "/" + case_text;
  job.source = path;
  job.deck = characterise::fill_template(read_file(path),
                                         {{"CELL", ring.cell},
                                          {"OUTPUT", ring.kind.output},
                                          {"CASE", case_text},
                                          {"NET", ring.net.empty() ? "none" : ring.net},
                                          {"CORNER", ring.corner},
                                          {"INCLUDES", includes},
                                          {"VDD", spice_text(vdd)},
                                          {"LADDER", ladder.empty() ? "* none: outputs tied to the next inputs" : ladder},
                                          {"LOAD", load.empty() ? "* none: no aggressors" : load},
                                          {"STAGES", stages.str()},
                                          {"SAVES", saves}},
                                         path);
  job.files = files;
  const double step = step_of(c, settings) * 1e-12;
  job.analysis = "tran " + spice_text(step) + " " + spice_text(tstop) + " 0 " + spice_text(step);
  job.points.push_back({});
  return job;
}

namespace {

// Period, first-stage edges and quiet far end of one ring run
void measure_ring(const engine::PointResult& point, double vdd, const Settings& settings, Result& result) {
  const auto& time = point.vectors.at("time");
  const measure::Trace in0{time, point.vectors.at("v(in0)")}, in1{time, point.vectors.at("v(in1)")};
  result.fit = measure_period(in0, vdd, settings);

  // First stage's own edges at the window's start
  const measure::Thresholds thresholds;
  const double rise = result.fit.window_start;
  const double fall = measure::crossing(in0, vdd / 2, measure::Edge::Fall, rise);
  result.fall_delay = measure::crossing(in1, vdd / 2, measure::Edge::Fall, rise) - rise;
  result.rise_delay = measure::crossing(in1, vdd / 2, measure::Edge::Rise, fall) - fall;
  result.rise_slew = measure::slew(in0, measure::Edge::Rise, vdd, thresholds, rise - result.fit.period / 4);
  result.fall_slew = measure::slew(in0, measure::Edge::Fall, vdd, thresholds, fall - result.fit.period / 4);
  if (result.c == Case::Quiet) {
    // Far end of one quiet aggressor after the first full swing
    const auto& far = point.vectors.at("v(af0_1)");
    double bump = 0;
    for (size_t i = 0; i < time.size(); ++i)
      if (time[i] >= result.fit.swing_time) bump = std::max(bump, far[i]);
    result.far_end_bump = bump;
  }
}

}  // namespace

double first_tstop(double expected, const Settings& settings) {
  const double shortest = settings.tstop_ns * 1e-9;
  if (!(expected > 0) || !std::isfinite(expected)) return shortest;

  // Swing, settling and window periods, with two to spare
  const double period = 2.0 * settings.stages * expected;
  const double wanted = (settings.settle_periods + settings.window_periods + 4) * period;
  return std::min(longest_tstop(settings, expected), std::max(shortest, wanted));
}

std::vector<Result> run_rings(const kit::KitRecord& kit, const std::vector<Ring>& rings,
                              const std::vector<Case>& cases, engine::Pool& pool, const Settings& settings,
                              const Sources& sources, const std::string& deck_dir, std::ostream* progress) {
  std::vector<Request> requests;
  for (const auto& ring : rings)
    for (Case c : cases) requests.push_back({ring, c, 1, 0});
  return run_requests(kit, requests, pool, settings, sources, deck_dir, progress);
}

std::vector<Result> run_requests(const kit::KitRecord& kit, const std::vector<Request>& requests,
                                 engine::Pool& pool, const Settings& settings, const Sources& sources,
                                 const std::string& deck_dir, std::ostream* progress) {
  if (settings.max_runs < 1) throw Error("ring: max_runs must be at least 1");
  std::vector<Result> results;
  for (const auto& request : requests) {
    Result result;
    result.ring = request.ring;
    result.c = request.c;
    result.k = request.k;
    result.expected = request.expected;
    result.tstop = first_tstop(request.expected, settings);
    results.push_back(result);
  }

  // Run the rings left, doubling tstop for those that have not settled
  std::vector<bool> unsettled(results.size(), false);
  std::vector<double> needed(results.size(), 0.0);
  std::vector<size_t> open(results.size());
  for (size_t i = 0; i < open.size(); ++i) open[i] = i;
  for (int run = 1; run <= settings.max_runs && !open.empty(); ++run) {
    std::vector<engine::Job> jobs;
    for (size_t index : open) {
      auto& result = results[index];
      unsettled[index] = false;
      if (run > 1) result.tstop = next_tstop(result.tstop, needed[index], settings, result.expected);
      result.runs = run;
      jobs.push_back(ring_job(kit, result.ring, result.c, result.tstop, settings, sources, deck_dir, result.k));
    }
    if (progress)
      *progress << "ring: run " << run << " of at most " << settings.max_runs << ": " << jobs.size() << " rings\n"
                << std::flush;
    // measure each ring as it arrives, so that no run's vectors outlive it
    std::vector<bool> measured(open.size(), false);
    const auto outcomes = pool.run(jobs, [&](size_t n, size_t, const engine::PointResult& point) {
      auto& result = results[open[n]];
      measured[n] = true;
      const double vdd = kit.corner(result.ring.corner).conventions.nom_voltage;
      try {
        measure_ring(point, vdd, settings, result);
        result.ok = true;
        result.reason.clear();
      } catch (const NotSettled& error) {
        result.reason = error.what();
        unsettled[open[n]] = true;
        needed[open[n]] = error.needed;
      } catch (const std::out_of_range&) {
        result.reason = "the run saved no v(in0) or far-end vector";
      } catch (const Error& error) {
        result.reason = error.what();
      }
    });

    std::vector<size_t> again;
    for (size_t n = 0; n < open.size(); ++n) {
      auto& result = results[open[n]];
      const auto& point = outcomes[n].at(0);
      if (point.stats.analysis_seconds > 0) result.analysis_seconds += point.stats.analysis_seconds;
      if (!point.ok) {
        unsettled[open[n]] = false;
        result.reason = "simulation failed: " + point.reason;
        continue;
      }
      if (!measured[n]) throw Error("ring: the pool passed " + jobs[n].name + " without measuring it");
      if (unsettled[open[n]] && run < settings.max_runs) again.push_back(open[n]);
    }
    open = again;
  }
  for (size_t i = 0; i < results.size(); ++i)
    if (!results[i].ok && unsettled[i])
      results[i].reason = "not settled after " + std::to_string(results[i].runs) + " runs: " + results[i].reason;
  return results;
}

}  // namespace islet::ring
