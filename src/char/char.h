// Cell characterisation
#pragma once
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "char/logic.h"
#include "engine/engine.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "measure/measure.h"

namespace islet::characterise {

struct Settings {
  std::string deck_dir = "decks";
  int initial_points = 8;          // per axis, log-spaced
  size_t max_points = 14;          // per axis after refinement
  int passes = 3;                  // refinement passes
  double bound_fraction = 0.05;    // arc bound; a midpoint is checked at half of it
  double bound_ps = 2.0;
  double step_ps = 0.15;           // arc deck family's maximum transient step, at fast ramps and small loads
  double step_per_slew = 0.02;     // maximum step as a fraction of the input slew, above step_ps
  double step_max_ps = 0.25;       // and never above this, unless the load term is larger
  double step_per_load_ps = 1.5;   // load term: this times the load over the table's largest load
  double lead_ps = 20;             // first input edge starts here
  double settle_base_ps = 100;     // window after a ramp: base + per_load * load / table maximum
  double settle_per_load_ps = 2500;
  double settle_tolerance = 0.01;  // of vdd, at the end of each window
  double settle_margin = 1.25;     // calibrated settling time at the largest load, times this
  bool calibrate = true;           // false keeps settle_per_load_ps, as initial_grid_jobs does
};

// Figures of one point (one rising and one falling input edge)
struct EdgePair {
  double delay_first = 0, transition_first = 0;     // after the rising input edge
  double delay_second = 0, transition_second = 0;   // after the falling input edge
  // library energy unit, leakage and load charge taken off, and shared
  // equally between this output and every other output that switches
  double energy_first = 0, energy_second = 0;
  double charge_rise = 0, charge_fall = 0;          // input charge, library capacitance unit x V
};

struct PointSetup {
  double vdd = 0;
  double slew = 0, load = 0;        // s, F
  double t1 = 0, t2 = 0, tstop = 0; // s
  bool positive = false;            // output follows the input
  double energy_scale = 1e-15;      // J per library energy unit
  double capacitance_scale = 1e-15; // F per library capacitance unit
  double time_scale = 1e-12;        // s per library time unit
  double settle_tolerance = 0.01;
  // DC supply current (A) of the arc's two static states, from the leakage
  // operating points; NaN until measured, which fails the energy
  double leakage_input_low = std::numeric_limits<double>::quiet_NaN();
  double leakage_input_high = std::numeric_limits<double>::quiet_NaN();
  // the cell's other outputs, each loaded with `load`; the charge the supply
  // puts on their loads comes off the energy too
  std::vector<std::string> other_output_nodes;
};

// Measure one point's vectors; throws Error when a crossing is missing, the
// output has not settled at the end of a window or a leakage current is missing
EdgePair measure_point(const engine::PointResult& result, const std::string& input_node,
                       const std::string& output_node, const PointSetup& setup,
                       const measure::Thresholds& thresholds);

measure::Thresholds thresholds_of(const kit::Conventions& conventions);

// Maximum transient step (ps) of an arc point whose input slew is slew_ps and
// whose load is load_ratio times the table's largest load: step_per_slew of
// the slew clamped to [step_ps, step_max_ps], or step_per_load_ps times the
// ratio (at most 1) where that is larger. Throws Error on a slew or ratio
// that is not a positive number, or on bounds out of order.
double max_step_ps(const Settings& settings, double slew_ps, double load_ratio);

// Time from `from` until the trace last lies outside rail +- tolerance, within
// [from, to]; throws Error when it is still outside at `to`
double settle_time(const measure::Trace& trace, double from, double to, double rail, double tolerance);

// Window of one arc after its input ramp at the table's largest load
struct ArcWindow {
  std::string arc;                    // A->Y, with " when ..." where the state is named
  double window_ps = 0;               // settle_base_ps plus the calibrated slope
};

struct CellResult {
  std::string cell;
  std::string corner;
  bool complete = false;              // every point passed and every table met the midpoint check
  std::vector<std::string> failures;  // failed points and misses, one line each
  std::vector<std::string> misses;    // tables still over half the bound, with the error
  int points = 0;                     // points simulated or read from the cache
  std::vector<ArcWindow> windows;     // arcs whose window was calibrated
  liberty::CellModel model;
};

// Characterise cells (full names) at corners; every arc of every cell runs through
// one pool, pass by pass. Failed points also go into `failed`.
std::vector<CellResult> characterise(const kit::KitRecord& kit,
                                     const std::vector<std::pair<std::string, std::string>>& cell_corners,
                                     engine::Pool& pool, const Settings& settings,
                                     std::vector<engine::FailedPoint>& failed);

// Delay and transition tables of one output edge of one state
struct EdgeTable {
  liberty::Table delay, transition;
};

// At every entry, the greatest delay over the states and the transition of
// that state; the states must share one grid
EdgeTable slowest_state(const std::vector<EdgeTable>& states);

// ngspice analysis seconds per (cell, corner) of characterisation points,
// whose jobs are named CELL/CORNER/...; a point that several arcs share (one
// cache key) counts once, for the first arc that used it
std::map<std::pair<std::string, std::string>, double> analysis_by_cell(const std::vector<engine::PointStats>& points);

// Liberty header for one corner from its conventions
liberty::LibraryHeader header_for(const kit::CornerRecord& corner, const std::string& library_name,
                                  const std::string& comment);

// Deck text from a template in the deck folder with @NAME@ fields filled;
// an unknown or unclosed field throws Error naming the template and its line
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& source);

}  // namespace islet::characterise

namespace islet::characterise {

// Jobs of the initial grid of every arc of one cell at one corner, as the
// characterisation runs them; the engine benchmark times these.
std::vector<engine::Job> initial_grid_jobs(const kit::KitRecord& kit, const std::string& cell,
                                           const std::string& corner, const Settings& settings);

}  // namespace islet::characterise
