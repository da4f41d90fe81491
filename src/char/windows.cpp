// Window calibration stage
#include <algorithm>
#include <map>

#include "char/stages.h"
#include "common/error.h"

namespace islet::characterise::stages {

// Calibrate each arc's window at its largest load and fastest ramp, in a
// window four times the configured one; the output must settle in it.
void calibrate_windows(Run& run) {
  const Settings& settings = run.env.settings;
  std::vector<engine::Job> jobs;
  std::vector<std::pair<size_t, Timing>> calibrated;
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    const ArcTask& arc = run.arcs[a];
    if (arc.done) continue;
    const CellTask& cell = run.cells[arc.cell_index];
    const auto& c = cell.corner_record->conventions;
    const double slew = arc.slew.front(), load = arc.load.back();
    Timing timing = point_timing(run.env, cell, slew * c.time_scale, load * c.capacitance_scale,
                                 4 * settings.settle_per_load_ps);
    engine::Job job;
    job.name = job_name(cell, arc) + "/window";
    job.deck = arc.deck;
    job.source = run.env.arc_path;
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

  // settling time after each ramp, as each point arrives
  std::vector<double> slopes(jobs.size(), 0.0);
  auto measured = engine::run_measured(
      *run.pool, jobs, "window calibration",
      [&](size_t job, size_t, const engine::PointResult& result) {
        const ArcTask& arc = run.arcs[calibrated[job].first];
        const CellTask& cell = run.cells[arc.cell_index];
        const auto& c = cell.corner_record->conventions;
        const Timing& timing = calibrated[job].second;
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
        slopes[job] = settings.settle_margin * std::max(first, second) / 1e-12;
      },
      *run.failed);

  for (size_t j = 0; j < jobs.size(); ++j) {
    ArcTask& arc = run.arcs[calibrated[j].first];
    CellTask& cell = run.cells[arc.cell_index];
    ++cell.points;
    if (measured.passed(j, 0)) {
      arc.settle_per_load_ps = slopes[j];
      continue;
    }
    arc.done = true;
    arc.failed.insert({arc.slew.front(), arc.load.back()});
    cell.failures.push_back(jobs[j].name + ": " + measured.reasons[j][0]);
  }

  // arcs that time one deck at several outputs share its widest window
  std::map<std::string, double> widest;
  for (const auto& arc : run.arcs)
    if (arc.settle_per_load_ps > 0) widest[arc.deck] = std::max(widest[arc.deck], arc.settle_per_load_ps);
  for (auto& arc : run.arcs)
    if (arc.settle_per_load_ps > 0) arc.settle_per_load_ps = widest.at(arc.deck);
}

}  // namespace islet::characterise::stages
