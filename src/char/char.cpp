// Cell characterisation
#include "char/char.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>
#include <tuple>

#include "char/grid.h"
#include "common/error.h"
#include "common/files.h"

namespace islet::characterise {

using measure::Edge;
using measure::Trace;

namespace {

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

const std::vector<double>& vector_of(const engine::PointResult& result, const std::string& name) {
  auto it = result.vectors.find(name);
  if (it == result.vectors.end()) throw Error("vector " + name + " missing from the point");
  return it->second;
}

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
    for (const auto& node : setup.other_output_nodes) {
      Trace other{time, vector_of(result, "v(" + node + ")")};
      const double start = value_at(other, from), end = value_at(other, to);
      if (std::fabs(end - start) < 0.5 * vdd) continue;
      const Edge edge = end > start ? Edge::Rise : Edge::Fall;
      load_charge += setup.load * supply_swing(other, from, to, edge, vdd, thresholds);
    }
    return vdd * (drawn - leaked - load_charge) / setup.energy_scale;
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

namespace {

// One timing arc (input, output, side state) of one cell at one corner
struct ArcTask {
  size_t cell_index = 0;
  logic::ArcState state;
  std::string deck;
  std::vector<std::string> files;
  std::vector<double> slew, load;            // library units
  std::map<std::pair<double, double>, EdgePair> results;
  std::set<std::pair<double, double>> failed;
  bool done = false;
  bool missed = false;
  double worst_error = 0;                    // worst midpoint miss, library time unit
  std::string worst_text;
  double settle_per_load_ps = 0;             // calibrated window slope; 0 until calibrated
};

struct CellTask {
  std::string cell, corner;
  const kit::CellRecord* record = nullptr;
  const kit::CornerRecord* corner_record = nullptr;
  double table_max_load = 0;
  std::vector<size_t> arcs;
  std::vector<std::string> failures;
  std::vector<std::string> misses;
  std::map<std::string, double> leakage;     // when -> library unit
  std::map<std::string, double> supply_current;  // when -> A
  bool leakage_failed = false;
  int points = 0;
};

struct Environment {
  const kit::KitRecord& kit;
  const Settings& settings;
  std::string arc_template;
  std::string leakage_template;
  std::string arc_path;
};

std::string node_of(const std::string& pin) { return lower(pin); }

std::string ports_line(const kit::CellRecord& cell) {
  std::string line;
  for (const auto& port : cell.ports) {
    if (!line.empty()) line += ' ';
    line += node_of(port);
  }
  return line;
}

std::vector<std::string> deck_files(const kit::KitRecord& kit, const kit::CornerRecord& corner,
                                    const kit::CellRecord& cell, const std::string& template_path) {
  return {corner.model_copy, cell.netlist, kit.osdi, template_path};
}

double ramp_scale(double lower_pct, double upper_pct, double derate) {
  const double span = (upper_pct - lower_pct) / 100;
  if (!(span > 0)) throw Error("slew thresholds must rise from lower to upper");
  return derate / span;
}

std::string arc_deck(const Environment& env, const CellTask& cell, const logic::ArcState& state) {
  const auto& c = cell.corner_record->conventions;
  std::string side;
  for (const auto& [pin, high] : state.side)
    side += "v" + node_of(pin) + " " + node_of(pin) + " 0 " + (high ? number(c.nom_voltage) : "0") + "\n";
  // A cell with several outputs gets one deck per input state that loads and
  // saves every output, so that arcs of one input edge share their points.
  const auto& outputs = cell.record->outputs;
  const std::string named = outputs.size() > 1 ? outputs.front() : state.output;
  std::string all_outputs = state.output;
  std::string other_loads;
  if (outputs.size() > 1) {
    all_outputs = outputs.front();
    for (size_t k = 1; k < outputs.size(); ++k) {
      all_outputs += " and " + outputs[k];
      other_loads += "cother_" + node_of(outputs[k]) + " " + node_of(outputs[k]) + " 0 {load}\n.save v(" +
                     node_of(outputs[k]) + ")\n";
    }
  }

  std::map<std::string, std::string> fields{
      {"CELL", cell.cell},
      {"INPUT", state.input},
      {"OUTPUT", all_outputs},
      {"CORNER", cell.corner},
      {"MODEL", cell.corner_record->model_copy},
      {"NETLIST", cell.record->netlist},
      {"TEMP", number(c.nom_temperature)},
      {"VDD", number(c.nom_voltage)},
      {"INPUT_NODE", node_of(state.input)},
      {"OUTPUT_NODE", node_of(named)},
      {"T1", number(env.settings.lead_ps * 1e-12)},
      {"RISE_SCALE", number(ramp_scale(c.slew_lower_threshold_pct_rise, c.slew_upper_threshold_pct_rise,
                                       c.slew_derate_from_library))},
      {"FALL_SCALE", number(ramp_scale(c.slew_lower_threshold_pct_fall, c.slew_upper_threshold_pct_fall,
                                       c.slew_derate_from_library))},
      {"SIDE", side},
      {"OTHER_LOADS", other_loads},
      {"PORTS", ports_line(*cell.record)},
  };
  return fill_template(env.arc_template, fields, env.arc_path);
}

// Timing of one point: window lengths grow with load and ramp
struct Timing {
  double t1, t2, tstop;
};

Timing point_timing(const Environment& env, const CellTask& cell, double slew_s, double load_f,
                    double settle_per_load_ps) {
  const auto& c = cell.corner_record->conventions;
  const auto& s = env.settings;
  const double scale_rise = ramp_scale(c.slew_lower_threshold_pct_rise, c.slew_upper_threshold_pct_rise,
                                       c.slew_derate_from_library);
  const double scale_fall = ramp_scale(c.slew_lower_threshold_pct_fall, c.slew_upper_threshold_pct_fall,
                                       c.slew_derate_from_library);
  const double load_ratio = load_f / (cell.table_max_load * c.capacitance_scale);
  const double settle = (s.settle_base_ps + settle_per_load_ps * load_ratio) * 1e-12;
  Timing timing;
  timing.t1 = s.lead_ps * 1e-12;
  timing.t2 = timing.t1 + slew_s * scale_rise + settle;
  timing.tstop = timing.t2 + slew_s * scale_fall + settle;
  return timing;
}

engine::FailedPoint failed_point(const engine::Job& job, size_t point, const std::string& reason) {
  engine::FailedPoint record;
  record.job = job.name;
  record.point = point;
  record.params = job.points.at(point).params;
  record.reason = reason;
  return record;
}

// Where a measurement fails on a cached point, the entry to look at or remove
std::string cache_note(const engine::PointResult& result) {
  if (result.cache_entry.empty()) return "";
  return std::string(result.cached ? " (read from cache entry " : " (cache entry ") + result.cache_entry + ")";
}

// DC supply current of an arc's static state, NaN where its leakage point failed
double state_current(const CellTask& cell, const logic::ArcState& state, bool input_high) {
  std::map<std::string, bool> levels = state.side;
  levels[state.input] = input_high;
  auto found = cell.supply_current.find(logic::when_text(levels, cell.record->inputs));
  return found == cell.supply_current.end() ? std::numeric_limits<double>::quiet_NaN() : found->second;
}

std::string tran_line(double step_ps, double tstop) {
  return "tran " + number(step_ps * 0.1 * 1e-12) + " " + number(tstop) + " 0 " + number(step_ps * 1e-12);
}

}  // namespace

namespace {

void build_tasks(const Environment& env, const std::vector<std::pair<std::string, std::string>>& cell_corners,
                 const std::string& arc_path, std::vector<CellTask>& cells, std::vector<ArcTask>& arcs) {
  const auto& kit = env.kit;
  const auto& settings = env.settings;
  for (const auto& [cell_name, corner_name] : cell_corners) {
    CellTask cell;
    cell.cell = cell_name;
    cell.corner = corner_name;
    cell.record = &kit.cell(cell_name);
    cell.corner_record = &kit.corner(corner_name);
    auto index = cell.record->delay_index.find(corner_name);
    if (index == cell.record->delay_index.end())
      throw Error(cell_name + " has no shipped template index at " + corner_name);
    const auto& slews = index->second.slew;
    const auto& loads = index->second.load;
    if (slews.size() < 2 || loads.size() < 2) throw Error(cell_name + ": template index too short");
    cell.table_max_load = loads.back();

    for (const auto& output : cell.record->outputs) {
      auto function = logic::Function::parse(cell.record->functions.at(output));
      for (const auto& state : logic::derive_arcs(output, function, cell.record->inputs)) {
        ArcTask arc;
        arc.cell_index = cells.size();
        arc.state = state;
        arc.deck = arc_deck(env, cell, state);
        arc.files = deck_files(kit, *cell.corner_record, *cell.record, arc_path);
        arc.slew = grid::log_axis(slews.front(), slews.back(), settings.initial_points);
        arc.load = grid::log_axis(loads.front(), loads.back(), settings.initial_points);
        cell.arcs.push_back(arcs.size());
        arcs.push_back(std::move(arc));
      }
    }
    cells.push_back(std::move(cell));
  }
}

struct Pending {
  size_t arc;
  std::vector<std::pair<double, double>> points;
  std::vector<Timing> timing;
};

// One job per arc and load column
void make_jobs(const Environment& env, const std::vector<CellTask>& cells, const std::vector<ArcTask>& arcs,
               const std::vector<std::pair<size_t, std::vector<std::pair<double, double>>>>& wanted,
               std::vector<engine::Job>& jobs, std::vector<Pending>& pending) {
  for (const auto& [arc_index, points] : wanted) {
    const ArcTask& arc = arcs[arc_index];
    const CellTask& cell = cells[arc.cell_index];
    const auto& c = cell.corner_record->conventions;
    // one job per load column
    std::map<double, std::vector<std::pair<double, double>>> columns;
    for (const auto& point : points) columns[point.second].push_back(point);
    for (const auto& column : columns) {
      const auto& row = column.second;
      engine::Job job;
      job.name = cell.cell + "/" + cell.corner + "/" + arc.state.input + "->" + arc.state.output +
                 (arc.state.when.empty() ? "" : "/" + arc.state.when);
      job.deck = arc.deck;
      job.source = env.arc_path;
      job.files = arc.files;
      Pending entry{arc_index, row, {}};
      double tstop = 0;
      for (const auto& [point_slew, point_load] : row) {
        const double slope = arc.settle_per_load_ps > 0 ? arc.settle_per_load_ps : env.settings.settle_per_load_ps;
        Timing timing = point_timing(env, cell, point_slew * c.time_scale, point_load * c.capacitance_scale, slope);
        entry.timing.push_back(timing);
        tstop = std::max(tstop, timing.tstop);
      }
      // each point stops at the end of its own window, with its own step
      double step = std::numeric_limits<double>::infinity();
      for (size_t k = 0; k < row.size(); ++k) {
        engine::Point point;
        point.params["slew"] = row[k].first * c.time_scale;
        point.params["load"] = row[k].second * c.capacitance_scale;
        point.params["t2"] = entry.timing[k].t2;
        const double point_step =
            max_step_ps(env.settings, row[k].first * c.time_scale / 1e-12, row[k].second / cell.table_max_load);
        point.analysis = tran_line(point_step, entry.timing[k].tstop);
        step = std::min(step, point_step);
        job.points.push_back(point);
      }
      job.analysis = tran_line(step, tstop);
      jobs.push_back(std::move(job));
      pending.push_back(std::move(entry));
    }
  }
}

std::vector<std::pair<size_t, std::vector<std::pair<double, double>>>> grid_points(
    const std::vector<ArcTask>& arcs, bool with_midpoints) {
  std::vector<std::pair<size_t, std::vector<std::pair<double, double>>>> wanted;
  for (size_t a = 0; a < arcs.size(); ++a) {
    const ArcTask& arc = arcs[a];
    if (arc.done) continue;
    std::vector<std::pair<double, double>> points;
    for (double s : arc.slew)
      for (double l : arc.load)
        if (!arc.results.count({s, l}) && !arc.failed.count({s, l})) points.push_back({s, l});
    if (with_midpoints)
      for (double s : grid::midpoints(arc.slew))
        for (double l : grid::midpoints(arc.load))
          if (!arc.results.count({s, l}) && !arc.failed.count({s, l})) points.push_back({s, l});
    wanted.push_back({a, points});
  }
  return wanted;
}

}  // namespace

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
  Environment env{kit, settings, read_file(arc_path), "", arc_path};
  std::vector<CellTask> cells;
  std::vector<ArcTask> arcs;
  build_tasks(env, {{cell, corner}}, arc_path, cells, arcs);
  std::vector<engine::Job> jobs;
  std::vector<Pending> pending;
  make_jobs(env, cells, arcs, grid_points(arcs, false), jobs, pending);
  return jobs;
}

std::vector<CellResult> characterise(const kit::KitRecord& kit,
                                     const std::vector<std::pair<std::string, std::string>>& cell_corners,
                                     engine::Pool& pool, const Settings& settings,
                                     std::vector<engine::FailedPoint>& failed) {
  const std::string arc_path = settings.deck_dir + "/arc.sp";
  const std::string leakage_path = settings.deck_dir + "/leakage.sp";
  Environment env{kit, settings, read_file(arc_path), read_file(leakage_path), arc_path};

  std::vector<CellTask> cells;
  std::vector<ArcTask> arcs;
  build_tasks(env, cell_corners, arc_path, cells, arcs);

  // Leakage first, one op point per input state; the energy of every arc
  // takes the DC current of its states from here
  {
    std::vector<engine::Job> jobs;
    std::vector<std::vector<std::map<std::string, bool>>> states;
    for (auto& cell : cells) {
      const auto& c = cell.corner_record->conventions;
      const auto& inputs = cell.record->inputs;
      std::string levels, sources;
      for (const auto& pin : inputs) {
        levels += (levels.empty() ? "" : " ") + std::string("level_") + node_of(pin) + "=0";
        sources += "v" + node_of(pin) + " " + node_of(pin) + " 0 {level_" + node_of(pin) + "*" +
                   number(c.nom_voltage) + "}\n";
      }
      std::map<std::string, std::string> fields{
          {"CELL", cell.cell},       {"CORNER", cell.corner},
          {"MODEL", cell.corner_record->model_copy},
          {"NETLIST", cell.record->netlist},
          {"LEVELS", levels},        {"TEMP", number(c.nom_temperature)},
          {"VDD", number(c.nom_voltage)},
          {"INPUTS", sources},       {"PORTS", ports_line(*cell.record)},
      };
      engine::Job job;
      job.name = cell.cell + "/" + cell.corner + "/leakage";
      job.deck = fill_template(env.leakage_template, fields, leakage_path);
      job.source = leakage_path;
      job.files = deck_files(kit, *cell.corner_record, *cell.record, leakage_path);
      job.analysis = "op";
      std::vector<std::map<std::string, bool>> cell_states;
      for (size_t code = 0; code < (size_t{1} << inputs.size()); ++code) {
        std::map<std::string, bool> state;
        engine::Point point;
        for (size_t k = 0; k < inputs.size(); ++k) {
          bool high = (code >> (inputs.size() - 1 - k)) & 1u;
          state[inputs[k]] = high;
          point.params["level_" + node_of(inputs[k])] = high ? 1.0 : 0.0;
        }
        cell_states.push_back(state);
        job.points.push_back(point);
      }
      jobs.push_back(std::move(job));
      states.push_back(std::move(cell_states));
    }
    auto results = jobs.empty() ? std::vector<std::vector<engine::PointResult>>{} : pool.run(jobs);
    for (size_t j = 0; j < jobs.size(); ++j) {
      CellTask& cell = cells[j];
      const auto& c = cell.corner_record->conventions;
      for (size_t k = 0; k < states[j].size(); ++k) {
        const auto& result = results[j][k];
        ++cell.points;
        std::string when = logic::when_text(states[j][k], cell.record->inputs);
        if (!result.ok) {
          cell.leakage_failed = true;
          cell.failures.push_back(jobs[j].name + " " + when + ": " + result.reason);
          continue;
        }
        auto record_failure = [&](const std::string& reason) {
          cell.leakage_failed = true;
          cell.failures.push_back(jobs[j].name + " " + when + ": " + reason);
          failed.push_back(failed_point(jobs[j], k, reason));
        };
        try {
          const auto& current = vector_of(result, "i(vdd)");
          if (current.empty()) throw Error("no operating point value");
          const double amperes = -current.back();
          if (!std::isfinite(amperes)) throw Error("supply current is not finite");
          cell.supply_current[when] = amperes;
          cell.leakage[when] = amperes * c.nom_voltage / c.leakage_power_scale;
        } catch (const Error& error) {
          record_failure(std::string("measurement: ") + error.what() + cache_note(result));
        }
      }
    }
  }

  // Leave out an arc whose states have no leakage current before any of its
  // points runs, because its energy could not be measured
  for (auto& arc : arcs) {
    CellTask& cell = cells[arc.cell_index];
    if (std::isfinite(state_current(cell, arc.state, false)) && std::isfinite(state_current(cell, arc.state, true)))
      continue;
    arc.done = true;
    arc.failed.insert({arc.slew.front(), arc.load.back()});
    cell.failures.push_back(cell.cell + "/" + cell.corner + " " + arc.state.input + "->" + arc.state.output +
                            (arc.state.when.empty() ? "" : " when " + arc.state.when) +
                            ": not run, because a leakage point of its states failed");
  }

  // Run the given (slew, load) points of every arc, one job per arc and slew
  auto run_points = [&](const std::vector<std::pair<size_t, std::vector<std::pair<double, double>>>>& wanted) {
    std::vector<engine::Job> jobs;
    std::vector<Pending> pending;
    make_jobs(env, cells, arcs, wanted, jobs, pending);
    if (jobs.empty()) return;

    auto results = pool.run(jobs);
    for (size_t j = 0; j < jobs.size(); ++j) {
      ArcTask& arc = arcs[pending[j].arc];
      CellTask& cell = cells[arc.cell_index];
      const auto& c = cell.corner_record->conventions;
      for (size_t k = 0; k < pending[j].points.size(); ++k) {
        const auto point = pending[j].points[k];
        const auto& result = results[j][k];
        ++cell.points;
        if (!result.ok) {
          arc.failed.insert(point);
          cell.failures.push_back(jobs[j].name + " point " + number(point.first) + "," + number(point.second) +
                                  ": " + result.reason);
          continue;
        }
        PointSetup setup;
        setup.vdd = c.nom_voltage;
        setup.slew = point.first * c.time_scale;
        setup.load = point.second * c.capacitance_scale;
        setup.t1 = pending[j].timing[k].t1;
        setup.t2 = pending[j].timing[k].t2;
        setup.tstop = pending[j].timing[k].tstop;
        setup.positive = arc.state.positive;
        setup.energy_scale = c.capacitance_scale;  // library energy unit: capacitance unit x V^2
        setup.capacitance_scale = c.capacitance_scale;
        setup.time_scale = c.time_scale;
        setup.settle_tolerance = settings.settle_tolerance;
        setup.leakage_input_low = state_current(cell, arc.state, false);
        setup.leakage_input_high = state_current(cell, arc.state, true);
        for (const auto& other : cell.record->outputs)
          if (other != arc.state.output) setup.other_output_nodes.push_back(node_of(other));
        try {
          arc.results[point] = measure_point(result, node_of(arc.state.input), node_of(arc.state.output), setup,
                                             thresholds_of(c));
        } catch (const Error& error) {
          arc.failed.insert(point);
          std::string reason = std::string("measurement: ") + error.what() + cache_note(result);
          cell.failures.push_back(jobs[j].name + " point " + number(point.first) + "," + number(point.second) +
                                  ": " + reason);
          failed.push_back(failed_point(jobs[j], k, reason));
        }
      }
    }
  };

  // Calibrate each arc's window at its largest load and fastest ramp, in a
  // window four times the configured one; the output must settle in it.
  if (settings.calibrate) {
    std::vector<engine::Job> jobs;
    std::vector<std::pair<size_t, Timing>> calibrated;
    for (size_t a = 0; a < arcs.size(); ++a) {
      const ArcTask& arc = arcs[a];
      if (arc.done) continue;
      const CellTask& cell = cells[arc.cell_index];
      const auto& c = cell.corner_record->conventions;
      const double slew = arc.slew.front(), load = arc.load.back();
      Timing timing = point_timing(env, cell, slew * c.time_scale, load * c.capacitance_scale,
                                   4 * settings.settle_per_load_ps);
      engine::Job job;
      job.name = cell.cell + "/" + cell.corner + "/" + arc.state.input + "->" + arc.state.output +
                 (arc.state.when.empty() ? "" : "/" + arc.state.when) + "/window";
      job.deck = arc.deck;
      job.source = env.arc_path;
      job.files = arc.files;
      engine::Point point;
      point.params["slew"] = slew * c.time_scale;
      point.params["load"] = load * c.capacitance_scale;
      point.params["t2"] = timing.t2;
      job.points.push_back(point);
      job.analysis =
          tran_line(max_step_ps(settings, slew * c.time_scale / 1e-12, load / cell.table_max_load), timing.tstop);
      jobs.push_back(std::move(job));
      calibrated.push_back({a, timing});
    }
    auto results = jobs.empty() ? std::vector<std::vector<engine::PointResult>>{} : pool.run(jobs);
    for (size_t j = 0; j < jobs.size(); ++j) {
      ArcTask& arc = arcs[calibrated[j].first];
      CellTask& cell = cells[arc.cell_index];
      const auto& c = cell.corner_record->conventions;
      const Timing& timing = calibrated[j].second;
      const auto& result = results[j][0];
      ++cell.points;
      std::string reason = result.ok ? "" : result.reason;
      if (result.ok) {
        try {
          const auto& time = vector_of(result, "time");
          measure::Trace output{time, vector_of(result, "v(" + node_of(arc.state.output) + ")")};
          const double vdd = c.nom_voltage, tolerance = settings.settle_tolerance * vdd;
          const double ramp_rise = arc.slew.front() * c.time_scale *
                                   ramp_scale(c.slew_lower_threshold_pct_rise, c.slew_upper_threshold_pct_rise,
                                              c.slew_derate_from_library);
          const double ramp_fall = arc.slew.front() * c.time_scale *
                                   ramp_scale(c.slew_lower_threshold_pct_fall, c.slew_upper_threshold_pct_fall,
                                              c.slew_derate_from_library);
          const double rail_first = arc.state.positive ? vdd : 0.0;
          const double first = settle_time(output, timing.t1 + ramp_rise, timing.t2, rail_first, tolerance);
          const double second = settle_time(output, timing.t2 + ramp_fall, std::min(timing.tstop, time.back()),
                                            vdd - rail_first, tolerance);
          arc.settle_per_load_ps = settings.settle_margin * std::max(first, second) / 1e-12;
        } catch (const Error& error) {
          reason = std::string("window calibration: ") + error.what() + cache_note(result);
          failed.push_back(failed_point(jobs[j], 0, reason));
        }
      }
      if (!reason.empty()) {
        arc.done = true;
        arc.failed.insert({arc.slew.front(), arc.load.back()});
        cell.failures.push_back(jobs[j].name + ": " + reason);
      }
    }

    // arcs that time one deck at several outputs share its widest window
    std::map<std::string, double> widest;
    for (const auto& arc : arcs)
      if (arc.settle_per_load_ps > 0) widest[arc.deck] = std::max(widest[arc.deck], arc.settle_per_load_ps);
    for (auto& arc : arcs)
      if (arc.settle_per_load_ps > 0) arc.settle_per_load_ps = widest.at(arc.deck);
  }

  // grid and midpoint passes
  for (int pass = 0; pass <= settings.passes; ++pass) {
    auto wanted = grid_points(arcs, true);
    if (wanted.empty()) break;
    std::cout << "char: pass " << pass << ", " << wanted.size() << " tables\n" << std::flush;
    run_points(wanted);

    for (const auto& entry : wanted) {
      ArcTask& arc = arcs[entry.first];
      if (!arc.failed.empty()) {
        arc.done = true;
        continue;
      }
      const double bound_ps = settings.bound_ps / 2;
      const double bound_fraction = settings.bound_fraction / 2;

      std::vector<bool> slew_marks(arc.slew.size() - 1, false), load_marks(arc.load.size() - 1, false);
      bool any = false;
      arc.worst_error = 0;
      const size_t columns = arc.load.size();
      std::vector<std::vector<double>> tables(4, std::vector<double>(arc.slew.size() * columns));
      for (size_t i = 0; i < arc.slew.size(); ++i)
        for (size_t j = 0; j < columns; ++j) {
          const auto& figures = arc.results.at({arc.slew[i], arc.load[j]});
          tables[0][i * columns + j] = figures.delay_first;
          tables[1][i * columns + j] = figures.transition_first;
          tables[2][i * columns + j] = figures.delay_second;
          tables[3][i * columns + j] = figures.transition_second;
        }
      const auto slew_mid = grid::midpoints(arc.slew);
      const auto load_mid = grid::midpoints(arc.load);
      for (size_t i = 0; i < slew_mid.size(); ++i)
        for (size_t j = 0; j < load_mid.size(); ++j) {
          const auto& figures = arc.results.at({slew_mid[i], load_mid[j]});
          const double simulated[4] = {figures.delay_first, figures.transition_first, figures.delay_second,
                                       figures.transition_second};
          for (int t = 0; t < 4; ++t) {
            double estimate = grid::centre_estimate(tables[t], columns, i, j);
            double error = std::fabs(estimate - simulated[t]);
            if (grid::misses(estimate, simulated[t], bound_fraction, bound_ps)) {
              slew_marks[i] = load_marks[j] = true;
              any = true;
              if (error > arc.worst_error) {
                arc.worst_error = error;
                std::ostringstream text;
                text << "midpoint slew " << slew_mid[i] << " load " << load_mid[j] << ": table "
                     << estimate << " against " << simulated[t];
                arc.worst_text = text.str();
              }
            }
          }
        }
      if (!any) {
        arc.done = true;
        continue;
      }
      if (pass == settings.passes) {
        arc.done = true;
        arc.missed = true;
        continue;
      }
      auto slew = grid::refine(arc.slew, slew_marks, settings.max_points);
      auto load = grid::refine(arc.load, load_marks, settings.max_points);
      if (slew.size() == arc.slew.size() && load.size() == arc.load.size()) {
        arc.done = true;
        arc.missed = true;
        continue;
      }
      arc.slew = slew;
      arc.load = load;
    }
  }

  // The states of one input share one grid, the union of their refined
  // grids, so that the default group takes the slowest state at every entry.
  std::map<std::tuple<size_t, std::string, std::string>, std::vector<size_t>> siblings;
  for (size_t a = 0; a < arcs.size(); ++a)
    siblings[{arcs[a].cell_index, arcs[a].state.output, arcs[a].state.input}].push_back(a);
  std::vector<std::pair<size_t, std::vector<std::pair<double, double>>>> shared;
  size_t shared_points = 0;
  for (const auto& [key, members] : siblings) {
    if (members.size() < 2) continue;
    bool usable = true;
    std::set<double> slews, loads;
    for (size_t a : members) {
      if (!arcs[a].failed.empty() || arcs[a].missed) usable = false;
      slews.insert(arcs[a].slew.begin(), arcs[a].slew.end());
      loads.insert(arcs[a].load.begin(), arcs[a].load.end());
    }
    if (!usable) continue;
    for (size_t a : members) {
      ArcTask& arc = arcs[a];
      arc.slew.assign(slews.begin(), slews.end());
      arc.load.assign(loads.begin(), loads.end());
      std::vector<std::pair<double, double>> points;
      for (double slew : arc.slew)
        for (double load : arc.load)
          if (!arc.results.count({slew, load})) points.push_back({slew, load});
      if (points.empty()) continue;
      shared_points += points.size();
      shared.push_back({a, points});
    }
  }
  if (!shared.empty()) {
    std::cout << "char: shared grids, " << shared_points << " points in " << shared.size() << " tables\n"
              << std::flush;
    run_points(shared);
  }

  // assemble the models
  std::vector<CellResult> out;
  for (auto& cell : cells) {
    CellResult result;
    result.cell = cell.cell;
    result.corner = cell.corner;
    result.points = cell.points;
    result.failures = cell.failures;
    const auto& c = cell.corner_record->conventions;

    liberty::CellModel& model = result.model;
    model.name = cell.cell;
    model.area = cell.record->area;

    std::map<std::string, std::vector<double>> charge_rise, charge_fall;
    double max_load = 0;
    bool complete = cell.failures.empty() && !cell.leakage_failed;
    for (const auto& output : cell.record->outputs) {
      liberty::OutputPin pin;
      pin.name = output;
      pin.function = cell.record->functions.at(output);
      std::vector<size_t> members;
      std::vector<logic::ArcState> states;
      for (size_t a : cell.arcs)
        if (arcs[a].state.output == output) {
          members.push_back(a);
          states.push_back(arcs[a].state);
        }
      std::map<size_t, std::pair<EdgeTable, EdgeTable>> written;  // member -> rise and fall tables
      for (const auto& group : logic::timing_groups(states)) {
        // default group, the slowest state at every entry
        if (group.states.size() > 1) {
          std::vector<EdgeTable> rise, fall;
          for (size_t m : group.states)
            if (written.count(m)) {
              rise.push_back(written.at(m).first);
              fall.push_back(written.at(m).second);
            }
          if (rise.size() != group.states.size()) continue;
          liberty::TimingArc timing;
          timing.related_pin = group.input;
          timing.sense = group.sense;
          const EdgeTable slow_rise = slowest_state(rise), slow_fall = slowest_state(fall);
          timing.cell_rise = slow_rise.delay;
          timing.rise_transition = slow_rise.transition;
          timing.cell_fall = slow_fall.delay;
          timing.fall_transition = slow_fall.transition;
          pin.timing.push_back(timing);
          continue;
        }

        const size_t member = group.states.front();
        const ArcTask& arc = arcs[members[member]];
        if (!arc.failed.empty()) complete = false;
        if (arc.missed) {
          complete = false;
          std::ostringstream text;
          text << cell.cell << "/" << cell.corner << " " << arc.state.input << "->" << output
               << (arc.state.when.empty() ? "" : " when " + arc.state.when) << ": " << arc.worst_text;
          cell.misses.push_back(text.str());
        }
        if (!arc.failed.empty() || arc.missed) continue;

        liberty::TimingArc timing;
        timing.related_pin = arc.state.input;
        timing.when = arc.state.when;
        timing.sdf_cond = arc.state.sdf_cond;
        timing.sense = arc.state.positive ? "positive_unate" : "negative_unate";
        liberty::PowerArc power;
        power.related_pin = arc.state.input;
        power.when = arc.state.when;

        liberty::Table base;
        base.index1 = arc.slew;
        base.index2 = arc.load;
        liberty::Table delay_first = base, tran_first = base, delay_second = base, tran_second = base,
                       energy_first = base, energy_second = base;
        for (double s : arc.slew)
          for (double l : arc.load) {
            const auto& f = arc.results.at({s, l});
            delay_first.values.push_back(f.delay_first);
            tran_first.values.push_back(f.transition_first);
            delay_second.values.push_back(f.delay_second);
            tran_second.values.push_back(f.transition_second);
            energy_first.values.push_back(f.energy_first);
            energy_second.values.push_back(f.energy_second);
            charge_rise[arc.state.input].push_back(f.charge_rise);
            charge_fall[arc.state.input].push_back(f.charge_fall);
          }
        max_load = std::max(max_load, arc.load.back());
        if (arc.state.positive) {
          timing.cell_rise = delay_first;
          timing.rise_transition = tran_first;
          timing.cell_fall = delay_second;
          timing.fall_transition = tran_second;
          power.rise_power = energy_first;
          power.fall_power = energy_second;
        } else {
          timing.cell_fall = delay_first;
          timing.fall_transition = tran_first;
          timing.cell_rise = delay_second;
          timing.rise_transition = tran_second;
          power.fall_power = energy_first;
          power.rise_power = energy_second;
        }
        written[member] = {{timing.cell_rise, timing.rise_transition}, {timing.cell_fall, timing.fall_transition}};
        pin.timing.push_back(timing);
        pin.power.push_back(power);
      }
      pin.max_capacitance = max_load;
      model.outputs.push_back(pin);
    }

    // Pin capacitance is the median over the pin's points of charge over swing.
    auto median = [](std::vector<double> values) {
      if (values.empty()) throw Error("median of no values");
      std::sort(values.begin(), values.end());
      size_t n = values.size();
      return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
    };
    for (const auto& input : cell.record->inputs) {
      liberty::InputPin pin;
      pin.name = input;
      if (charge_rise[input].empty()) {
        complete = false;
        cell.failures.push_back(cell.cell + "/" + cell.corner + " " + input + ": no capacitance measured");
      } else {
        pin.rise_capacitance = median(charge_rise[input]) / c.nom_voltage;
        pin.fall_capacitance = median(charge_fall[input]) / c.nom_voltage;
        pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
      }
      model.inputs.push_back(pin);
    }

    // leakage per state and the cell average
    if (!cell.leakage_failed && !cell.leakage.empty()) {
      double sum = 0;
      for (const auto& [when, value] : cell.leakage) {
        model.leakage.push_back({when, value});
        sum += value;
      }
      model.leakage.push_back({"", sum / cell.leakage.size()});
    }

    for (size_t a : cell.arcs) {
      const ArcTask& arc = arcs[a];
      if (arc.settle_per_load_ps <= 0) continue;
      result.windows.push_back({arc.state.input + "->" + arc.state.output +
                                    (arc.state.when.empty() ? "" : " when " + arc.state.when),
                                settings.settle_base_ps + arc.settle_per_load_ps});
    }

    result.misses = cell.misses;
    result.failures = cell.failures;
    result.complete = complete && cell.misses.empty();
    out.push_back(std::move(result));
  }
  return out;
}

}  // namespace islet::characterise
