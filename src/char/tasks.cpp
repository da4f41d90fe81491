// Characterisation tasks, decks and jobs
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include "char/grid.h"
#include "char/stages.h"
#include "common/error.h"

namespace islet::characterise::stages {

std::string number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::string node_of(const std::string& pin) {
  std::string node = pin;
  for (auto& c : node) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return node;
}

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

std::string tran_line(double step_ps, double tstop) {
  return "tran " + number(step_ps * 0.1 * 1e-12) + " " + number(tstop) + " 0 " + number(step_ps * 1e-12);
}

std::string job_name(const CellTask& cell, const ArcTask& arc) {
  const auto& state = arc.state;
  return cell.cell + "/" + cell.corner + "/" + state.input + "->" + state.output +
         (state.when.empty() ? "" : "/" + state.when);
}

std::string arc_text(const CellTask& cell, const ArcTask& arc) {
  const auto& state = arc.state;
  return cell.cell + "/" + cell.corner + " " + state.input + "->" + state.output +
         (state.when.empty() ? "" : " when " + state.when);
}

const std::vector<double>& vector_of(const engine::PointResult& result, const std::string& name) {
  auto it = result.vectors.find(name);
  if (it == result.vectors.end()) throw Error("vector " + name + " missing from the point");
  return it->second;
}

// DC supply current of an arc's static state, NaN where its leakage point failed
double state_current(const CellTask& cell, const logic::ArcState& state, bool input_high) {
  std::map<std::string, bool> levels = state.side;
  levels[state.input] = input_high;
  auto found = cell.supply_current.find(logic::when_text(levels, cell.record->inputs));
  return found == cell.supply_current.end() ? std::numeric_limits<double>::quiet_NaN() : found->second;
}

namespace {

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

}  // namespace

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

void build_tasks(Run& run, const std::vector<std::pair<std::string, std::string>>& cell_corners) {
  const Environment& env = run.env;
  std::vector<CellTask>& cells = run.cells;
  std::vector<ArcTask>& arcs = run.arcs;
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
        arc.files = deck_files(kit, *cell.corner_record, *cell.record, env.arc_path);
        arc.slew = grid::log_axis(slews.front(), slews.back(), settings.initial_points);
        arc.load = grid::log_axis(loads.front(), loads.back(), settings.initial_points);
        cell.arcs.push_back(arcs.size());
        arcs.push_back(std::move(arc));
      }
    }
    cells.push_back(std::move(cell));
  }
}

// One job per arc and load column
void make_jobs(const Run& run, const Wanted& wanted, std::vector<engine::Job>& jobs, std::vector<Pending>& pending) {
  const Environment& env = run.env;
  const auto& cells = run.cells;
  const auto& arcs = run.arcs;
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
      job.name = job_name(cell, arc);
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


Wanted grid_points(const std::vector<ArcTask>& arcs, bool with_midpoints) {
  Wanted wanted;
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

}  // namespace islet::characterise::stages
