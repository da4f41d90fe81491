// Characterisation stages
#pragma once
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "char/char.h"

namespace islet::characterise::stages {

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
  std::string leakage_path;
};

// One characterisation: its cells and arcs, the pool they run in and the failure records
struct Run {
  explicit Run(Environment environment) : env(std::move(environment)) {}
  Environment env;
  engine::Pool* pool = nullptr;
  std::vector<engine::FailedPoint>* failed = nullptr;
  std::vector<CellTask> cells;
  std::vector<ArcTask> arcs;
};

// Timing of one point: window lengths grow with load and ramp
struct Timing {
  double t1 = 0, t2 = 0, tstop = 0;
};

// Points of one job: the arc, its (slew, load) points and their timing
struct Pending {
  size_t arc = 0;
  std::vector<std::pair<double, double>> points;
  std::vector<Timing> timing;
};

// (slew, load) points wanted of each arc
using Wanted = std::vector<std::pair<size_t, std::vector<std::pair<double, double>>>>;

// Deck names and texts
std::string number(double value);
std::string node_of(const std::string& pin);
std::string ports_line(const kit::CellRecord& cell);
std::vector<std::string> deck_files(const kit::KitRecord& kit, const kit::CornerRecord& corner,
                                    const kit::CellRecord& cell, const std::string& template_path);
double ramp_scale(double lower_pct, double upper_pct, double derate);
std::string tran_line(double step_ps, double tstop);
std::string job_name(const CellTask& cell, const ArcTask& arc);   // CELL/CORNER/A->Y/WHEN
std::string arc_text(const CellTask& cell, const ArcTask& arc);   // CELL/CORNER A->Y when WHEN
const std::vector<double>& vector_of(const engine::PointResult& result, const std::string& name);

// DC supply current of an arc's static state, NaN where its leakage point failed
double state_current(const CellTask& cell, const logic::ArcState& state, bool input_high);

// Tasks and jobs
void build_tasks(Run& run, const std::vector<std::pair<std::string, std::string>>& cell_corners);
Timing point_timing(const Environment& env, const CellTask& cell, double slew_s, double load_f,
                    double settle_per_load_ps);
void make_jobs(const Run& run, const Wanted& wanted, std::vector<engine::Job>& jobs, std::vector<Pending>& pending);
Wanted grid_points(const std::vector<ArcTask>& arcs, bool with_midpoints);

// Leakage: one op point per input state, and arcs whose states have none are left out
void measure_leakage(Run& run);
void skip_arcs_without_leakage(Run& run);

// Window of each arc at its largest load and fastest ramp
void calibrate_windows(Run& run);

// Initial grid, midpoint checks and refinement passes; then one grid per input's states
void run_points(Run& run, const Wanted& wanted);
void refine_grids(Run& run);
void share_state_grids(Run& run);

// Timing, power, pin capacitance and leakage of each cell
std::vector<CellResult> assemble(Run& run);

}  // namespace islet::characterise::stages
