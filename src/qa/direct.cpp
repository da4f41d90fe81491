// Direct ngspice reference of one stage
#include "qa/direct.h"

#include <algorithm>
#include <cmath>

#include "char/char.h"
#include "char/stages.h"
#include "common/error.h"
#include "common/files.h"
#include "common/spice.h"
#include "measure/measure.h"
#include "ring/bus.h"
#include "wire/ladder.h"

namespace islet::qa {

namespace {

using measure::Edge;
using measure::Trace;

std::string spef_name(const spef::Spef& spef) { return spef.source.empty() ? "SPEF " + spef.design : spef.source; }

std::string where(const spef::Spef& spef, int line) {
  return spef_name(spef) + (line > 0 ? ":" + std::to_string(line) : "");
}

std::string arc_name(const logic::ArcState& arc) {
  return arc.input + "->" + arc.output + (arc.when.empty() ? "" : "/" + arc.when);
}

std::string stage_name(const StageSpec& stage) {
  return stage.driver + "/" + stage.corner + "/" + stage.net + "/" + arc_name(stage.arc);
}

ring::Case case_of(Mode mode) {
  switch (mode) {
    case Mode::Quiet: return ring::Case::Quiet;
    case Mode::InPhase: return ring::Case::InPhase;
    case Mode::AntiPhase: return ring::Case::AntiPhase;
  }
  throw Error("qa: unknown mode");
}

bool listed(const std::vector<std::string>& pins, const std::string& pin) {
  return std::find(pins.begin(), pins.end(), pin) != pins.end();
}

// Check one pin of the SPEF against the cell and pin the stage expects there
void check_pin(const spef::Spef& spef, const spef::Connection& connection, const std::string& net,
               const std::string& role, const std::string& cell, const std::string& pin) {
  const std::string expected = cell + " pin " + pin;
  const std::string at = where(spef, connection.line) + ": " + role + " of net " + net + " is ";
  if (connection.kind != 'I') throw Error(at + "port " + connection.name + ", not " + expected);
  const size_t split = connection.name.rfind(spef.delimiter);
  const std::string named = split == std::string::npos ? "" : connection.name.substr(split + 1);
  if (connection.cell != cell || named != pin)
    throw Error(at + connection.name + " of " + (connection.cell.empty() ? "no cell" : connection.cell) + ", not " +
                expected);
}

// Evaluate the driver's arc function with the side inputs at their levels
bool output_at(const kit::CellRecord& cell, const logic::ArcState& arc, bool input) {
  std::map<std::string, bool> values = arc.side;
  values[arc.input] = input;
  return logic::Function::parse(cell.functions.at(arc.output)).evaluate(values);
}

// Check the arc against the driver: its pins, every side input tied, and its sense
void check_arc(const kit::CellRecord& cell, const StageSpec& stage) {
  const auto& arc = stage.arc;
  const std::string at = "qa: " + stage_name(stage) + ": ";
  if (!listed(cell.inputs, arc.input)) throw Error(at + cell.name + " has no input " + arc.input);
  if (!listed(cell.outputs, arc.output) || !cell.functions.count(arc.output))
    throw Error(at + cell.name + " has no output " + arc.output + " with a function");
  for (const auto& input : cell.inputs)
    if (input != arc.input && !arc.side.count(input))
      throw Error(at + "side input " + input + " of " + cell.name + " has no level");
  for (const auto& [pin, level] : arc.side)
    if (pin == arc.input || !listed(cell.inputs, pin))
      throw Error(at + "side input " + pin + " is not another input of " + cell.name);
  const bool low = output_at(cell, arc, false), high = output_at(cell, arc, true);
  if (low == high) throw Error(at + arc.output + " does not follow " + arc.input + " with these side inputs");
  if (high != arc.positive)
    throw Error(at + "the arc is marked " + (arc.positive ? "positive" : "negative") + " unate, but " + cell.name +
                " makes it " + (high ? "positive" : "negative") + " unate");
}

// Check the receiver's pin, refusing any other input
void check_receiver(const kit::CellRecord& cell, const StageSpec& stage) {
  const std::string at = "qa: " + stage_name(stage) + ": ";
  if (!listed(cell.inputs, stage.receiver_pin))
    throw Error(at + "receiver " + cell.name + " has no input " + stage.receiver_pin);
  for (const auto& input : cell.inputs)
    if (input != stage.receiver_pin)
      throw Error(at + "receiver " + cell.name + " has another input " + input + ", which the stage deck cannot tie");
  if (cell.outputs.empty() || !cell.functions.count(cell.outputs.front()))
    throw Error(at + "receiver " + cell.name + " has no output with a function");
}

// Interpolate a trace at time t, holding its end values outside it
double value_at(const Trace& trace, double t) {
  const auto& time = trace.time;
  const size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
  if (upper == 0) return trace.value.front();
  if (upper == time.size()) return trace.value.back();
  const double span = time[upper] - time[upper - 1];
  if (!(span > 0)) throw Error("time does not increase at " + spice_text(time[upper]));
  return trace.value[upper - 1] + (trace.value[upper] - trace.value[upper - 1]) * (t - time[upper - 1]) / span;
}

const std::vector<double>& vector_of(const engine::PointResult& result, const std::string& name) {
  auto found = result.vectors.find(name);
  if (found == result.vectors.end()) throw Error("vector " + name + " missing from the point");
  return found->second;
}

}  // namespace

double mode_load(const kit::KitRecord& kit, const StageSpec& stage, Mode mode) {
  if (!stage.spef) throw Error("qa: " + stage_name(stage) + " has no SPEF");
  const auto& spef = *stage.spef;
  const spef::Net* victim = spef.net("v");
  if (!victim) throw Error(spef_name(spef) + " has no net v");
  const auto& corner = kit.corner(stage.corner);
  const auto& receiver = kit.cell(stage.receiver);
  auto pins = receiver.pin_capacitance.find(stage.corner);
  if (pins == receiver.pin_capacitance.end() || !pins->second.count(stage.receiver_pin))
    throw Error("qa: " + stage_name(stage) + ": receiver " + receiver.name + " has no capacitance of pin " +
                stage.receiver_pin + " at " + stage.corner);
  double ground = 0, coupling = 0;
  for (const auto& cap : victim->ground) ground += cap.value;
  for (const auto& cap : spef::couplings(spef, "v")) coupling += cap.value;
  const double factor = mode == Mode::AntiPhase ? 2 : mode == Mode::Quiet ? 1 : 0;
  return (ground + factor * coupling) * spef.capacitance.si +
         pins->second.at(stage.receiver_pin) * corner.conventions.capacitance_scale;
}

DirectTiming direct_timing(const kit::KitRecord& kit, const StageSpec& stage, Mode mode, double slew,
                           const DirectSettings& settings) {
  const std::string at = "qa: " + stage_name(stage) + ": ";
  if (!std::isfinite(slew) || !(slew > 0)) throw Error(at + "input slew " + spice_text(slew) + " s is not positive");
  if (!(settings.step_ps > 0) || !(settings.step_max_ps >= settings.step_ps) || !(settings.step_per_slew >= 0) ||
      !std::isfinite(settings.step_max_ps) || !std::isfinite(settings.step_per_slew) ||
      !(settings.step_per_load_ps >= 0) || !std::isfinite(settings.step_per_load_ps))
    throw Error(at + "step_ps " + spice_text(settings.step_ps) + ", step_max_ps " + spice_text(settings.step_max_ps) +
                ", step_per_slew " + spice_text(settings.step_per_slew) + " and step_per_load_ps " +
                spice_text(settings.step_per_load_ps) + " do not make a range");
  if (!(settings.lead_ps > 0) || !(settings.settle_base_ps > 0) || !(settings.settle_per_load_ps >= 0) ||
      !std::isfinite(settings.lead_ps + settings.settle_base_ps + settings.settle_per_load_ps))
    throw Error(at + "lead_ps, settle_base_ps and settle_per_load_ps must be positive numbers");

  // Size the window after each ramp from the mode's load over the driver's largest table load
  const auto& driver = kit.cell(stage.driver);
  const auto& conventions = kit.corner(stage.corner).conventions;
  auto index = driver.delay_index.find(stage.corner);
  if (index == driver.delay_index.end() || index->second.load.empty())
    throw Error(at + driver.name + " has no load index at " + stage.corner);
  const double table_load = index->second.load.back() * conventions.capacitance_scale;
  if (!(table_load > 0))
    throw Error(at + driver.name + "'s largest table load at " + stage.corner + " is not positive");
  const double ratio = mode_load(kit, stage, mode) / table_load;
  const double settle = (settings.settle_base_ps + settings.settle_per_load_ps * ratio) * 1e-12;

  DirectTiming timing;
  timing.slew = slew;
  timing.t1 = settings.lead_ps * 1e-12;
  const double rise = characterise::stages::ramp_scale(conventions.slew_lower_threshold_pct_rise,
                                                       conventions.slew_upper_threshold_pct_rise,
                                                       conventions.slew_derate_from_library);
  const double fall = characterise::stages::ramp_scale(conventions.slew_lower_threshold_pct_fall,
                                                       conventions.slew_upper_threshold_pct_fall,
                                                       conventions.slew_derate_from_library);
  timing.t2 = timing.t1 + slew * rise + settle;
  timing.tstop = timing.t2 + slew * fall + settle;
  const double slew_term = std::clamp(settings.step_per_slew * slew / 1e-12, settings.step_ps, settings.step_max_ps);
  timing.step = std::max(slew_term, settings.step_per_load_ps * std::min(ratio, 1.0)) * 1e-12;
  return timing;
}

engine::Job direct_job(const kit::KitRecord& kit, const StageSpec& stage, Mode mode, const std::vector<double>& slews,
                       const DirectSettings& settings, const ring::Sources& sources, const std::string& deck_dir) {
  if (!stage.spef) throw Error("qa: " + stage_name(stage) + " has no SPEF");
  if (slews.empty()) throw Error("qa: " + stage_name(stage) + ": no input slews");
  const auto& spef = *stage.spef;
  const auto& corner = kit.corner(stage.corner);
  const auto& driver = kit.cell(stage.driver);
  const auto& receiver = kit.cell(stage.receiver);
  check_arc(driver, stage);
  check_receiver(receiver, stage);
  const double vdd = corner.conventions.nom_voltage;
  if (!(vdd > 0)) throw Error("qa: corner " + corner.name + " has no positive supply voltage");

  // Check that every net of the SPEF runs from the driver cell to the receiver cell
  for (const std::string net : {"v", "a1", "a2"}) {
    const spef::Net* found = spef.net(net);
    if (!found) throw Error(spef_name(spef) + " has no net " + net);
    const auto ends = spef::stage(spef, *found);
    check_pin(spef, *ends.driver, net, "driver", driver.name, stage.arc.output);
    check_pin(spef, *ends.receivers.front(), net, "far end", receiver.name, stage.receiver_pin);
  }

  // Feed the aggressor inputs, holding a quiet aggressor low
  const ring::Case c = case_of(mode);
  const double quiet_level = output_at(driver, stage.arc, true) ? 0 : vdd;
  std::string aggressors;
  for (const std::string line : {"a1", "a2"})
    aggressors += ring::aggressor_source(c, line + "_in", "in", vdd, quiet_level) + "\n";

  // Place the drivers and receivers of the three lines
  auto driver_pins = [&](const std::string& input, const std::string& output) {
    std::map<std::string, std::string> nodes;
    for (const auto& [pin, high] : stage.arc.side) nodes[pin] = high ? "vdd" : "vss";
    nodes[stage.arc.input] = input;
    nodes[stage.arc.output] = output;
    return nodes;
  };
  std::string drivers = ring::instance("dv", driver, driver_pins("in", "v_near"), "qa") + "\n";
  std::string receivers = ring::instance("rv", receiver, {{stage.receiver_pin, "v_far"}}, "qa") + "\n";
  for (const std::string line : {"a1", "a2"}) {
    drivers += ring::instance("d" + line, driver, driver_pins(line + "_in", line + "_near"), "qa") + "\n";
    receivers += ring::instance("r" + line, receiver, {{stage.receiver_pin, line + "_far"}}, "qa") + "\n";
  }

  // Start the operating point from the levels every line holds before the
  // first edge. Without them BSIM-CMG leaves a singular matrix at the first
  // Newton step on some stages at SS, and ngspice warns before gmin stepping
  // recovers, which fails the point.
  const bool quiet_input = quiet_level > 0;
  const bool aggressor_input = c == ring::Case::AntiPhase ? true : c == ring::Case::Quiet ? quiet_input : false;
  const std::string receiver_output = receiver.outputs.at(0);
  const auto& receiver_function = receiver.functions.at(receiver_output);
  auto level = [&](bool high) { return high ? spice_text(vdd) : std::string("0"); };
  std::string nodeset = ".nodeset";
  auto add_line = [&](const std::string& line, const std::string& receiver_name, bool input) {
    const bool wire = output_at(driver, stage.arc, input);
    const bool end = logic::Function::parse(receiver_function).evaluate({{stage.receiver_pin, wire}});
    nodeset += " v(" + line + "_near)=" + level(wire) + " v(" + line + "_far)=" + level(wire) + " v(open_" +
               receiver_name + "_" + receiver_output + ")=" + level(end);
  };
  add_line("v", "rv", false);
  add_line("a1", "ra1", aggressor_input);
  add_line("a2", "ra2", aggressor_input);

  // Include the models and netlists
  std::vector<const kit::CellRecord*> used = {&driver};
  if (&receiver != &driver) used.push_back(&receiver);
  const auto includes = ring::deck_includes(corner, used, sources, "qa");

  const auto& conventions = corner.conventions;
  const std::string path = deck_dir + "/stage.sp";
  engine::Job job;
  job.name = stage_name(stage) + "/" + mode_name(mode);
  job.source = path;
  job.deck = characterise::fill_template(
      read_file(path),
      {{"CELL", driver.name},
       {"ARC", stage.arc.input + "->" + stage.arc.output + (stage.arc.when.empty() ? "" : " when " + stage.arc.when)},
       {"NET", stage.net},
       {"MODE", mode_name(mode)},
       {"CORNER", corner.name},
       {"INCLUDES", includes.text},
       {"VDD", spice_text(vdd)},
       {"T1", spice_text(settings.lead_ps * 1e-12)},
       {"RISE_SCALE", spice_text(characterise::stages::ramp_scale(conventions.slew_lower_threshold_pct_rise,
                                                                  conventions.slew_upper_threshold_pct_rise,
                                                                  conventions.slew_derate_from_library))},
       {"FALL_SCALE", spice_text(characterise::stages::ramp_scale(conventions.slew_lower_threshold_pct_fall,
                                                                  conventions.slew_upper_threshold_pct_fall,
                                                                  conventions.slew_derate_from_library))},
       {"AGGRESSORS", aggressors},
       {"DRIVERS", drivers},
       {"LADDER", wire::ladder_subckt(spef, "stage_wire", ring::ladder_mode(c, 1))},
       {"RECEIVERS", receivers},
       {"NODESET", nodeset}},
      path);
  job.files = {path};
  job.files.insert(job.files.end(), includes.files.begin(), includes.files.end());
  job.files.push_back(kit.osdi);

  // Add one point per slew, each stopping at the end of its own window
  double step = std::numeric_limits<double>::infinity(), tstop = 0;
  for (double slew : slews) {
    const auto timing = direct_timing(kit, stage, mode, slew, settings);
    engine::Point point;
    point.params["slew"] = slew;
    point.params["t2"] = timing.t2;
    point.analysis = characterise::stages::tran_line(timing.step / 1e-12, timing.tstop);
    job.points.push_back(point);
    step = std::min(step, timing.step);
    tstop = std::max(tstop, timing.tstop);
  }
  job.analysis = characterise::stages::tran_line(step / 1e-12, tstop);
  return job;
}

DirectFigures measure_direct(const engine::PointResult& result, const kit::Conventions& conventions,
                             const StageSpec& stage, double slew, const DirectSettings& settings) {
  if (!result.ok) throw Error("the point failed: " + result.reason);
  const double vdd = conventions.nom_voltage;
  if (!(vdd > 0))
    throw Error("supply voltage " + spice_text(vdd) + " of corner " + conventions.corner + " is not positive");
  if (!std::isfinite(slew) || !(slew > 0)) throw Error("input slew " + spice_text(slew) + " s is not positive");
  const auto& time = vector_of(result, "time");
  const Trace input{time, vector_of(result, "v(in)")};
  const Trace pin{time, vector_of(result, "v(v_far)")};
  if (input.value.size() != time.size() || pin.value.size() != time.size() || time.size() < 2)
    throw Error("vectors of the point differ in length or hold fewer than 2 values");
  const auto thresholds = characterise::thresholds_of(conventions);

  // Check each input ramp against the point's slew and find where it starts
  auto ramp_start = [&](Edge edge, double after) {
    const bool rise = edge == Edge::Rise;
    const double lower = rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    const double upper = rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    const double measured = measure::slew(input, edge, vdd, thresholds, after);
    if (!(std::fabs(measured - slew) <= settings.slew_tolerance * slew))
      throw Error(std::string("the ") + (rise ? "rising" : "falling") + " input slew is " +
                  spice_text(measured * 1e12) + " ps, not the point's " + spice_text(slew * 1e12) + " ps");
    const double span = (upper - lower) / thresholds.slew_derate;
    if (!(span > 0) || !std::isfinite(span)) throw Error("slew thresholds and derate give no ramp span");
    const double first = measure::crossing(input, (rise ? lower : upper) * vdd, edge, after);
    return first - (rise ? lower : 1 - upper) / span * measured;
  };
  const double t1 = ramp_start(Edge::Rise, 0);
  const double t2 = ramp_start(Edge::Fall, measure::crossing(input, thresholds.input_rise * vdd, Edge::Rise, t1));

  // Check the receiver pin against its rail at the start, before the falling input and at the end
  const bool positive = stage.arc.positive;
  const double tolerance = settings.settle_tolerance * vdd;
  const double start_rail = positive ? 0 : vdd, switched_rail = positive ? vdd : 0;
  auto check_rail = [&](double t, double rail, const std::string& when) {
    const double value = value_at(pin, t);
    if (!(std::fabs(value - rail) <= tolerance))
      throw Error("receiver pin not settled " + when + ": " + spice_text(value) + " V at " + spice_text(t * 1e12) +
                  " ps, more than " + spice_text(settings.settle_tolerance * 100) + "% of " + spice_text(vdd) +
                  " V from " + spice_text(rail) + " V");
  };
  check_rail(t1, start_rail, "at the start");
  check_rail(t2, switched_rail, "before the falling input edge");
  check_rail(time.back(), start_rail, "at the end of the run");

  // Measure both edges and file them by the receiver pin's edge
  const Edge first = positive ? Edge::Rise : Edge::Fall;
  const Edge second = positive ? Edge::Fall : Edge::Rise;
  EdgeFigures after_rise{measure::delay(input, Edge::Rise, pin, first, vdd, thresholds, t1),
                         measure::slew(pin, first, vdd, thresholds, t1)};
  EdgeFigures after_fall{measure::delay(input, Edge::Fall, pin, second, vdd, thresholds, t2),
                         measure::slew(pin, second, vdd, thresholds, t2)};
  for (const auto* figures : {&after_rise, &after_fall})
    if (!std::isfinite(figures->delay) || !std::isfinite(figures->slew))
      throw Error("a delay or slew of the receiver pin is not finite");
  DirectFigures figures;
  figures.rise = positive ? after_rise : after_fall;
  figures.fall = positive ? after_fall : after_rise;
  return figures;
}

}  // namespace islet::qa
