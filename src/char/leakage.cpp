// Leakage stage: one operating point per input state
#include <cmath>
#include <limits>

#include "char/stages.h"
#include "common/error.h"

namespace islet::characterise::stages {

namespace {

engine::Job leakage_job(const Run& run, const CellTask& cell, std::vector<std::map<std::string, bool>>& states) {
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
  job.deck = fill_template(run.env.leakage_template, fields, run.env.leakage_path);
  job.source = run.env.leakage_path;
  job.files = deck_files(run.env.kit, *cell.corner_record, *cell.record, run.env.leakage_path);
  job.analysis = "op";

  // every input state, the first input as the high bit
  for (size_t code = 0; code < (size_t{1} << inputs.size()); ++code) {
    std::map<std::string, bool> state;
    engine::Point point;
    for (size_t k = 0; k < inputs.size(); ++k) {
      bool high = (code >> (inputs.size() - 1 - k)) & 1u;
      state[inputs[k]] = high;
      point.params["level_" + node_of(inputs[k])] = high ? 1.0 : 0.0;
    }
    states.push_back(state);
    job.points.push_back(point);
  }
  return job;
}

}  // namespace

void measure_leakage(Run& run) {
  std::vector<engine::Job> jobs;
  std::vector<std::vector<std::map<std::string, bool>>> states(run.cells.size());
  for (size_t j = 0; j < run.cells.size(); ++j) jobs.push_back(leakage_job(run, run.cells[j], states[j]));

  // supply current of each state, taken as each point arrives
  std::vector<std::vector<double>> amperes(jobs.size());
  for (size_t j = 0; j < jobs.size(); ++j) amperes[j].assign(jobs[j].points.size(), 0.0);
  auto measured = engine::run_measured(
      *run.pool, jobs, "measurement",
      [&](size_t job, size_t point, const engine::PointResult& result) {
        const auto& current = vector_of(result, "i(vdd)");
        if (current.empty()) throw Error("no operating point value");
        const double value = -current.back();
        if (!std::isfinite(value)) throw Error("supply current is not finite");
        amperes[job][point] = value;
      },
      *run.failed);

  for (size_t j = 0; j < jobs.size(); ++j) {
    CellTask& cell = run.cells[j];
    const auto& c = cell.corner_record->conventions;
    for (size_t k = 0; k < states[j].size(); ++k) {
      ++cell.points;
      std::string when = logic::when_text(states[j][k], cell.record->inputs);
      if (!measured.passed(j, k)) {
        cell.leakage_failed = true;
        cell.failures.push_back(jobs[j].name + " " + when + ": " + measured.reasons[j][k]);
        continue;
      }
      cell.supply_current[when] = amperes[j][k];
      cell.leakage[when] = amperes[j][k] * c.nom_voltage / c.leakage_power_scale;
    }
  }
}

void skip_arcs_without_leakage(Run& run) {
  for (auto& arc : run.arcs) {
    CellTask& cell = run.cells[arc.cell_index];
    if (std::isfinite(state_current(cell, arc.state, false)) && std::isfinite(state_current(cell, arc.state, true)))
      continue;
    arc.done = true;
    arc.failed.insert({arc.slew.front(), arc.load.back()});
    cell.failures.push_back(arc_text(cell, arc) + ": not run, because a leakage point of its states failed");
  }
}

}  // namespace islet::characterise::stages
