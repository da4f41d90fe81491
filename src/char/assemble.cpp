// Model assembly: timing, power, pin capacitance and leakage of each cell
#include <algorithm>
#include <sstream>

#include "char/stages.h"
#include "common/error.h"

namespace islet::characterise::stages {

namespace {

// Input charge of every point, per input pin, for the pin capacitance
struct Charges {
  std::map<std::string, std::vector<double>> rise, fall;
};

// One table of an arc's figures over its grid
liberty::Table arc_table(const ArcTask& arc, double EdgePair::*figure) {
  liberty::Table table;
  table.index1 = arc.slew;
  table.index2 = arc.load;
  for (double s : arc.slew)
    for (double l : arc.load) table.values.push_back(arc.results.at({s, l}).*figure);
  return table;
}

// Delay and transition tables; the first edge follows the input's rise
liberty::TimingArc timing_arc(const ArcTask& arc) {
  liberty::TimingArc timing;
  timing.related_pin = arc.state.input;
  timing.when = arc.state.when;
  timing.sdf_cond = arc.state.sdf_cond;
  timing.sense = arc.state.positive ? "positive_unate" : "negative_unate";
  const auto delay_first = arc_table(arc, &EdgePair::delay_first);
  const auto tran_first = arc_table(arc, &EdgePair::transition_first);
  const auto delay_second = arc_table(arc, &EdgePair::delay_second);
  const auto tran_second = arc_table(arc, &EdgePair::transition_second);
  if (arc.state.positive) {
    timing.cell_rise = delay_first;
    timing.rise_transition = tran_first;
    timing.cell_fall = delay_second;
    timing.fall_transition = tran_second;
  } else {
    timing.cell_fall = delay_first;
    timing.fall_transition = tran_first;
    timing.cell_rise = delay_second;
    timing.rise_transition = tran_second;
  }
  return timing;
}

// Internal energy tables, by the output's edge
liberty::PowerArc power_arc(const ArcTask& arc) {
  liberty::PowerArc power;
  power.related_pin = arc.state.input;
  power.when = arc.state.when;
  const auto energy_first = arc_table(arc, &EdgePair::energy_first);
  const auto energy_second = arc_table(arc, &EdgePair::energy_second);
  power.rise_power = arc.state.positive ? energy_first : energy_second;
  power.fall_power = arc.state.positive ? energy_second : energy_first;
  return power;
}

// Timing and power groups of one output; false when an arc is left out
bool output_pin(const Run& run, CellTask& cell, const std::string& output, Charges& charges,
                liberty::OutputPin& pin) {
  bool complete = true;
  pin.name = output;
  pin.function = cell.record->functions.at(output);
  std::vector<size_t> members;
  std::vector<logic::ArcState> states;
  for (size_t a : cell.arcs)
    if (run.arcs[a].state.output == output) {
      members.push_back(a);
      states.push_back(run.arcs[a].state);
    }

  double max_load = 0;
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
    const ArcTask& arc = run.arcs[members[member]];
    if (!arc.failed.empty()) complete = false;
    if (arc.missed) {
      complete = false;
      cell.misses.push_back(arc_text(cell, arc) + ": " + arc.worst_text);
    }
    if (!arc.failed.empty() || arc.missed) continue;

    for (double s : arc.slew)
      for (double l : arc.load) {
        const auto& figures = arc.results.at({s, l});
        charges.rise[arc.state.input].push_back(figures.charge_rise);
        charges.fall[arc.state.input].push_back(figures.charge_fall);
      }
    max_load = std::max(max_load, arc.load.back());
    const liberty::TimingArc timing = timing_arc(arc);
    written[member] = {{timing.cell_rise, timing.rise_transition}, {timing.cell_fall, timing.fall_transition}};
    pin.timing.push_back(timing);
    pin.power.push_back(power_arc(arc));
  }
  pin.max_capacitance = max_load;
  return complete;
}

double median(std::vector<double> values) {
  if (values.empty()) throw Error("median of no values");
  std::sort(values.begin(), values.end());
  size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

// Pin capacitance is the median over the pin's points of charge over swing
bool input_pins(CellTask& cell, Charges& charges, liberty::CellModel& model) {
  bool complete = true;
  const double vdd = cell.corner_record->conventions.nom_voltage;
  for (const auto& input : cell.record->inputs) {
    liberty::InputPin pin;
    pin.name = input;
    if (charges.rise[input].empty()) {
      complete = false;
      cell.failures.push_back(cell.cell + "/" + cell.corner + " " + input + ": no capacitance measured");
    } else {
      pin.rise_capacitance = median(charges.rise[input]) / vdd;
      pin.fall_capacitance = median(charges.fall[input]) / vdd;
      pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
    }
    model.inputs.push_back(pin);
  }
  return complete;
}

// Leakage per state and the cell average
void cell_leakage(const CellTask& cell, liberty::CellModel& model) {
  if (cell.leakage_failed || cell.leakage.empty()) return;
  double sum = 0;
  for (const auto& [when, value] : cell.leakage) {
    model.leakage.push_back({when, value});
    sum += value;
  }
  model.leakage.push_back({"", sum / cell.leakage.size()});
}

}  // namespace

std::vector<CellResult> assemble(Run& run) {
  std::vector<CellResult> out;
  for (auto& cell : run.cells) {
    CellResult result;
    result.cell = cell.cell;
    result.corner = cell.corner;
    result.points = cell.points;
    liberty::CellModel& model = result.model;
    model.name = cell.cell;
    model.area = cell.record->area;

    bool complete = cell.failures.empty() && !cell.leakage_failed;
    Charges charges;
    for (const auto& output : cell.record->outputs) {
      liberty::OutputPin pin;
      complete = output_pin(run, cell, output, charges, pin) && complete;
      model.outputs.push_back(pin);
    }
    complete = input_pins(cell, charges, model) && complete;
    cell_leakage(cell, model);

    for (size_t a : cell.arcs) {
      const ArcTask& arc = run.arcs[a];
      if (arc.settle_per_load_ps <= 0) continue;
      result.windows.push_back({arc.state.input + "->" + arc.state.output +
                                    (arc.state.when.empty() ? "" : " when " + arc.state.when),
                                run.env.settings.settle_base_ps + arc.settle_per_load_ps});
    }

    result.misses = cell.misses;
    result.failures = cell.failures;
    result.complete = complete && cell.misses.empty();
    out.push_back(std::move(result));
  }
  return out;
}

}  // namespace islet::characterise::stages
