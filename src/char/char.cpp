// Cell characterisation
#include "char/char.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "char/stages.h"
#include "common/error.h"
#include "common/files.h"

namespace islet::characterise {

using measure::Edge;
using measure::Trace;
using stages::number;
using stages::vector_of;

namespace {

// Value of a trace at time t by linear interpolation
double value_at(const Trace& trace, double t) {
  const auto& time = trace.time;
  if (time.empty() || t < time.front() || t > time.back())
    throw Error("time " + number(t) + " outside the simulated window ending " +
                (time.empty() ? std::string("nowhere") : number(time.back())));
  auto it = std::lower_bound(time.begin(), time.end(), t);
  size_t k = static_cast<size_t>(it - time.begin());
  if (k == 0) return trace.value[0];
  double t0 = time[k - 1], t1 = time[k];
  if (t1 <= t0) return trace.value[k];
  return trace.value[k - 1] + (trace.value[k] - trace.value[k - 1]) * (t - t0) / (t1 - t0);
}


// Voltage the supply lifts the output by within [from, to]. A rising output is
// charged from its lowest point before it crosses its threshold to its end
// value; a falling one only by the creep that ends the previous edge. Both are
// clipped to the rails, because the input's kick beyond them comes through the
// cell's own capacitance, not from the supply.
double supply_swing(const Trace& output, double from, double to, Edge edge, double vdd,
                    const measure::Thresholds& thresholds) {
  const bool rises = edge == Edge::Rise;
  const double level = (rises ? thresholds.output_rise : thresholds.output_fall) * vdd;
  const double crossed = measure::crossing(output, level, edge, from);
  auto clip = [vdd](double v) { return std::min(vdd, std::max(0.0, v)); };

  // extreme before the threshold crossing
  double extreme = value_at(output, from);
  for (size_t k = 0; k < output.time.size(); ++k) {
    const double t = output.time[k];
    if (t <= from) continue;
    if (t >= crossed) break;
    extreme = rises ? std::min(extreme, output.value[k]) : std::max(extreme, output.value[k]);
  }
  if (rises) return clip(value_at(output, to)) - clip(extreme);
  return std::max(0.0, clip(extreme) - clip(value_at(output, from)));
}

}  // namespace

measure::Thresholds thresholds_of(const kit::Conventions& conventions) {
  measure::Thresholds thresholds;
  thresholds.input_rise = conventions.input_threshold_pct_rise / 100;
  thresholds.input_fall = conventions.input_threshold_pct_fall / 100;
  thresholds.output_rise = conventions.output_threshold_pct_rise / 100;
  thresholds.output_fall = conventions.output_threshold_pct_fall / 100;
  thresholds.slew_lower_rise = conventions.slew_lower_threshold_pct_rise / 100;
  thresholds.slew_upper_rise = conventions.slew_upper_threshold_pct_rise / 100;
  thresholds.slew_lower_fall = conventions.slew_lower_threshold_pct_fall / 100;
  thresholds.slew_upper_fall = conventions.slew_upper_threshold_pct_fall / 100;
  thresholds.slew_derate = conventions.slew_derate_from_library;
  return thresholds;
}

double max_step_ps(const Settings& settings, double slew_ps, double load_ratio) {
  if (!std::isfinite(slew_ps) || !(slew_ps > 0))
    throw Error("step: input slew " + number(slew_ps) + " ps is not a positive number");
  if (!std::isfinite(load_ratio) || !(load_ratio > 0))
    throw Error("step: load ratio " + number(load_ratio) + " is not a positive number");
  if (!(settings.step_ps > 0) || !(settings.step_max_ps >= settings.step_ps) || !(settings.step_per_slew >= 0) ||
      !std::isfinite(settings.step_max_ps) || !std::isfinite(settings.step_per_slew))
    throw Error("step: step_ps " + number(settings.step_ps) + ", step_max_ps " + number(settings.step_max_ps) +
                " and step_per_slew " + number(settings.step_per_slew) + " do not make a range");
  if (!std::isfinite(settings.step_per_load_ps) || !(settings.step_per_load_ps >= 0))
    throw Error("step: step_per_load_ps " + number(settings.step_per_load_ps) + " is not a number of 0 or more");
  const double slew_term = std::clamp(settings.step_per_slew * slew_ps, settings.step_ps, settings.step_max_ps);
  return std::max(slew_term, settings.step_per_load_ps * std::min(load_ratio, 1.0));
}

EdgePair measure_point(const engine::PointResult& result, const std::string& input_node,
                       const std::string& output_node, const PointSetup& setup,
                       const measure::Thresholds& thresholds) {
  const auto& time = vector_of(result, "time");
  const auto& vin = vector_of(result, "v(" + input_node + ")");
  const auto& vout = vector_of(result, "v(" + output_node + ")");
  const auto& isupply = vector_of(result, "i(vdd)");
  const auto& isource = vector_of(result, "i(vin)");
  Trace input{time, vin}, output{time, vout}, supply{time, isupply}, source{time, isource};

  const Edge first = setup.positive ? Edge::Rise : Edge::Fall;
  const Edge second = setup.positive ? Edge::Fall : Edge::Rise;
  const double vdd = setup.vdd;
  if (!(vdd > 0)) throw Error("supply voltage must be positive");

  // settled at the end of each window
  const double tolerance = setup.settle_tolerance * vdd;
  const double end_first = setup.t2;
  // The last accepted point can fall a rounding step short of the stop time.
  if (time.empty() || time.back() < setup.tstop - 1e-15) throw Error("run ended before its stop time");
  const double end_second = std::min(setup.tstop, time.back());
  const double level_first = setup.positive ? vdd : 0.0;
  const double level_second = setup.positive ? 0.0 : vdd;
  if (std::fabs(value_at(output, end_first) - level_first) > tolerance)
    throw Error("output not settled before the second input edge");
  if (std::fabs(value_at(output, end_second) - level_second) > tolerance)
    throw Error("output not settled at the end of the run");

  EdgePair pair;
  pair.delay_first = measure::delay(input, Edge::Rise, output, first, vdd, thresholds, setup.t1);
  pair.transition_first = measure::slew(output, first, vdd, thresholds, setup.t1);
  pair.delay_second = measure::delay(input, Edge::Fall, output, second, vdd, thresholds, setup.t2);
  pair.transition_second = measure::slew(output, second, vdd, thresholds, setup.t2);

  // Internal energy of one window: the supply's charge less the DC leakage of
  // the states before and after the input switches, less the charge the
  // supply put on the load. The load term follows the output's own swing, and
  // the leakage comes from operating points, not from the window's tail,
  // whose current is still mostly load charge; so the energy stays put once
  // the output has settled, however long the window runs.
  auto energy = [&](double from, double to, Edge input_edge, Edge output_edge) {
    const bool input_rises = input_edge == Edge::Rise;
    const double leak_before = input_rises ? setup.leakage_input_low : setup.leakage_input_high;
    const double leak_after = input_rises ? setup.leakage_input_high : setup.leakage_input_low;
    if (!std::isfinite(leak_before) || !std::isfinite(leak_after))
      throw Error(std::string("no leakage current for the state with the input ") + (input_rises ? "low" : "high") +
                  " or " + (input_rises ? "high" : "low"));
    const double input_level = (input_rises ? thresholds.input_rise : thresholds.input_fall) * vdd;
    const double switched = measure::crossing(input, input_level, input_edge, from);
    const double drawn = -measure::integral(supply, from, to);
    const double leaked = leak_before * (switched - from) + leak_after * (to - switched);
    double load_charge = setup.load * supply_swing(output, from, to, output_edge, vdd, thresholds);

    // another output that switches in the window, by where it starts and ends
    int switching = 1;
    for (const auto& node : setup.other_output_nodes) {
      Trace other{time, vector_of(result, "v(" + node + ")")};
      const double start = value_at(other, from), end = value_at(other, to);
      if (std::fabs(end - start) < 0.5 * vdd) continue;
      const Edge edge = end > start ? Edge::Rise : Edge::Fall;
      load_charge += setup.load * supply_swing(other, from, to, edge, vdd, thresholds);
      ++switching;
    }

    // Share the edge's energy equally between the outputs that switch,
    // because STA adds the internal power of every output that toggles.
    return vdd * (drawn - leaked - load_charge) / setup.energy_scale / switching;
  };
  pair.energy_first = energy(setup.t1, end_first, Edge::Rise, first);
  pair.energy_second = energy(setup.t2, end_second, Edge::Fall, second);

  // input charge over each edge's window
  pair.charge_rise = -measure::integral(source, setup.t1, end_first) / setup.capacitance_scale;
  pair.charge_fall = measure::integral(source, setup.t2, end_second) / setup.capacitance_scale;

  // to library time unit
  pair.delay_first /= setup.time_scale;
  pair.transition_first /= setup.time_scale;
  pair.delay_second /= setup.time_scale;
  pair.transition_second /= setup.time_scale;
  return pair;
}

double settle_time(const measure::Trace& trace, double from, double to, double rail, double tolerance) {
  if (trace.time.size() != trace.value.size() || trace.time.size() < 2) throw Error("settle: garbled trace");
  if (!(to > from)) throw Error("settle: empty window");
  if (std::fabs(value_at(trace, to) - rail) > tolerance) throw Error("output not settled at the end of the window");
  double last = from;
  for (size_t k = 0; k < trace.time.size(); ++k) {
    const double t = trace.time[k];
    if (t < from) continue;
    if (t > to) break;
    if (std::fabs(trace.value[k] - rail) > tolerance) last = t;
  }
  return last - from;
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& source) {
  auto where = [&](size_t at) {
    return source + ":" + std::to_string(1 + std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
  };
  std::string out;
  size_t pos = 0;
  while (pos < text.size()) {
    size_t open = text.find('@', pos);
    if (open == std::string::npos) {
      out += text.substr(pos);
      break;
    }
    size_t close = text.find_first_of("@\n", open + 1);
    if (close == std::string::npos || text[close] != '@')
      throw Error(where(open) + ": deck template field opened by @ is not closed on its line");
    std::string name = text.substr(open + 1, close - open - 1);
    auto it = fields.find(name);
    if (it == fields.end()) throw Error(where(open) + ": deck template field @" + name + "@ has no value");
    out += text.substr(pos, open - pos);
    out += it->second;
    pos = close + 1;
  }
  return out;
}

liberty::LibraryHeader header_for(const kit::CornerRecord& corner, const std::string& library_name,
                                  const std::string& comment) {
  const auto& c = corner.conventions;
  liberty::LibraryHeader header;
  header.name = library_name;
  header.comment = comment;
  header.nom_voltage = c.nom_voltage;
  header.nom_temperature = c.nom_temperature;
  header.nom_process = c.nom_process;
  header.operating_conditions = c.operating_conditions;
  header.input_threshold_pct_rise = c.input_threshold_pct_rise;
  header.input_threshold_pct_fall = c.input_threshold_pct_fall;
  header.output_threshold_pct_rise = c.output_threshold_pct_rise;
  header.output_threshold_pct_fall = c.output_threshold_pct_fall;
  header.slew_lower_threshold_pct_rise = c.slew_lower_threshold_pct_rise;
  header.slew_upper_threshold_pct_rise = c.slew_upper_threshold_pct_rise;
  header.slew_lower_threshold_pct_fall = c.slew_lower_threshold_pct_fall;
  header.slew_upper_threshold_pct_fall = c.slew_upper_threshold_pct_fall;
  header.slew_derate_from_library = c.slew_derate_from_library;
  header.time_unit = c.time_unit;
  header.capacitive_load_unit = c.capacitive_load_unit;
  header.voltage_unit = c.voltage_unit;
  header.current_unit = c.current_unit;
  header.leakage_power_unit = c.leakage_power_unit;
  header.pulling_resistance_unit = c.pulling_resistance_unit;
  return header;
}

std::map<std::pair<std::string, std::string>, double> analysis_by_cell(const std::vector<engine::PointStats>& points) {
  std::map<std::pair<std::string, std::string>, double> seconds;
  std::set<std::string> counted;
  for (const auto& point : points) {
    const auto first = point.job.find('/');
    const auto second = point.job.find('/', first == std::string::npos ? first : first + 1);
    if (first == std::string::npos || second == std::string::npos) continue;
    if (!point.key.empty() && !counted.insert(point.key).second) continue;
    seconds[{point.job.substr(0, first), point.job.substr(first + 1, second - first - 1)}] +=
        std::max(0.0, point.stats.analysis_seconds);
  }
  return seconds;
}

EdgeTable slowest_state(const std::vector<EdgeTable>& states) {
  if (states.empty()) throw Error("slowest state of no states");
  EdgeTable result = states.front();
  for (const auto& state : states) {
    if (state.delay.index1 != result.delay.index1 || state.delay.index2 != result.delay.index2 ||
        state.transition.index1 != result.delay.index1 || state.transition.index2 != result.delay.index2 ||
        state.delay.values.size() != result.delay.values.size() ||
        state.transition.values.size() != result.delay.values.size())
      throw Error("states of one input have different grids");
    for (size_t k = 0; k < state.delay.values.size(); ++k)
      if (state.delay.values[k] > result.delay.values[k]) {
        result.delay.values[k] = state.delay.values[k];
        result.transition.values[k] = state.transition.values[k];
      }
  }
  return result;
}

std::vector<engine::Job> initial_grid_jobs(const kit::KitRecord& kit, const std::string& cell,
                                           const std::string& corner, const Settings& settings) {
  const std::string arc_path = settings.deck_dir + "/arc.sp";
  stages::Run run(stages::Environment{kit, settings, read_file(arc_path), "", arc_path, ""});
  stages::build_tasks(run, {{cell, corner}});
  std::vector<engine::Job> jobs;
  std::vector<stages::Pending> pending;
  stages::make_jobs(run, stages::grid_points(run.arcs, false), jobs, pending);
  return jobs;
}

std::vector<CellResult> characterise(const kit::KitRecord& kit,
                                     const std::vector<std::pair<std::string, std::string>>& cell_corners,
                                     engine::Pool& pool, const Settings& settings,
                                     std::vector<engine::FailedPoint>& failed) {
  const std::string arc_path = settings.deck_dir + "/arc.sp";
  const std::string leakage_path = settings.deck_dir + "/leakage.sp";
  stages::Run run(
      stages::Environment{kit, settings, read_file(arc_path), read_file(leakage_path), arc_path, leakage_path});
  run.pool = &pool;
  run.failed = &failed;
  stages::build_tasks(run, cell_corners);

  // Leakage first; the energy of every arc takes the DC current of its states from there
  stages::measure_leakage(run);
  stages::skip_arcs_without_leakage(run);

  if (settings.calibrate) stages::calibrate_windows(run);
  stages::refine_grids(run);
  stages::share_state_grids(run);
  return stages::assemble(run);
}

}  // namespace islet::characterise
