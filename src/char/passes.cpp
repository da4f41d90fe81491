// Grid stages: initial grid, refinement passes and shared state grids
#include <cmath>
#include <iostream>
#include <sstream>
#include <tuple>

#include "char/grid.h"
#include "char/stages.h"
#include "common/error.h"

namespace islet::characterise::stages {

// Run the given (slew, load) points of every arc, one job per arc and load column
void run_points(Run& run, const Wanted& wanted) {
  const Settings& settings = run.env.settings;
  std::vector<engine::Job> jobs;
  std::vector<Pending> pending;
  make_jobs(run, wanted, jobs, pending);
  if (jobs.empty()) return;

  // figures of each point as it arrives
  std::vector<std::vector<EdgePair>> figures(jobs.size());
  for (size_t j = 0; j < jobs.size(); ++j) figures[j].resize(jobs[j].points.size());
  auto measured = engine::run_measured(
      *run.pool, jobs, "measurement",
      [&](size_t job, size_t k, const engine::PointResult& result) {
        const ArcTask& arc = run.arcs[pending[job].arc];
        const CellTask& cell = run.cells[arc.cell_index];
        const auto& c = cell.corner_record->conventions;
        const auto point = pending[job].points[k];
        PointSetup setup;
        setup.vdd = c.nom_voltage;
        setup.slew = point.first * c.time_scale;
        setup.load = point.second * c.capacitance_scale;
        setup.t1 = pending[job].timing[k].t1;
        setup.t2 = pending[job].timing[k].t2;
        setup.tstop = pending[job].timing[k].tstop;
        setup.positive = arc.state.positive;
        setup.energy_scale = c.capacitance_scale;  // library energy unit: capacitance unit x V^2
        setup.capacitance_scale = c.capacitance_scale;
        setup.time_scale = c.time_scale;
        setup.settle_tolerance = settings.settle_tolerance;
        setup.leakage_input_low = state_current(cell, arc.state, false);
        setup.leakage_input_high = state_current(cell, arc.state, true);
        for (const auto& other : cell.record->outputs)
          if (other != arc.state.output) setup.other_output_nodes.push_back(node_of(other));
        figures[job][k] =
            measure_point(result, node_of(arc.state.input), node_of(arc.state.output), setup, thresholds_of(c));
      },
      *run.failed);

  for (size_t j = 0; j < jobs.size(); ++j) {
    ArcTask& arc = run.arcs[pending[j].arc];
    CellTask& cell = run.cells[arc.cell_index];
    for (size_t k = 0; k < pending[j].points.size(); ++k) {
      const auto point = pending[j].points[k];
      ++cell.points;
      if (measured.passed(j, k)) {
        arc.results[point] = figures[j][k];
        continue;
      }
      arc.failed.insert(point);
      cell.failures.push_back(jobs[j].name + " point " + number(point.first) + "," + number(point.second) + ": " +
                              measured.reasons[j][k]);
    }
  }
}

namespace {

// Mark the intervals around each midpoint whose simulated figures miss half
// the bound against the table's centre estimate; true when any does
bool mark_midpoint_misses(ArcTask& arc, const Settings& settings, std::vector<bool>& slew_marks,
                          std::vector<bool>& load_marks) {
  const double bound_ps = settings.bound_ps / 2;
  const double bound_fraction = settings.bound_fraction / 2;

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
  return any;
}

}  // namespace

// Grid and midpoint passes: a table whose midpoints miss half the bound gets
// the marked intervals split, up to the configured passes and points
void refine_grids(Run& run) {
  const Settings& settings = run.env.settings;
  for (int pass = 0; pass <= settings.passes; ++pass) {
    auto wanted = grid_points(run.arcs, true);
    if (wanted.empty()) break;
    std::cout << "char: pass " << pass << ", " << wanted.size() << " tables\n" << std::flush;
    run_points(run, wanted);

    for (const auto& entry : wanted) {
      ArcTask& arc = run.arcs[entry.first];
      if (!arc.failed.empty()) {
        arc.done = true;
        continue;
      }
      std::vector<bool> slew_marks(arc.slew.size() - 1, false), load_marks(arc.load.size() - 1, false);
      const bool any = mark_midpoint_misses(arc, settings, slew_marks, load_marks);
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
}

// The states of one input share one grid, the union of their refined
// grids, so that the default group takes the slowest state at every entry.
void share_state_grids(Run& run) {
  std::map<std::tuple<size_t, std::string, std::string>, std::vector<size_t>> siblings;
  for (size_t a = 0; a < run.arcs.size(); ++a)
    siblings[{run.arcs[a].cell_index, run.arcs[a].state.output, run.arcs[a].state.input}].push_back(a);
  Wanted shared;
  size_t shared_points = 0;
  for (const auto& [key, members] : siblings) {
    if (members.size() < 2) continue;
    bool usable = true;
    std::set<double> slews, loads;
    for (size_t a : members) {
      if (!run.arcs[a].failed.empty() || run.arcs[a].missed) usable = false;
      slews.insert(run.arcs[a].slew.begin(), run.arcs[a].slew.end());
      loads.insert(run.arcs[a].load.begin(), run.arcs[a].load.end());
    }
    if (!usable) continue;
    for (size_t a : members) {
      ArcTask& arc = run.arcs[a];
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
    run_points(run, shared);
  }
}

}  // namespace islet::characterise::stages
