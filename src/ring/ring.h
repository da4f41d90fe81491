// Ring oscillator on coupled nets
#pragma once
#include <iosfwd>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "common/error.h"
#include "engine/engine.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "spef/spef.h"

namespace islet::ring {

// The plan's seven cases, then the method's own: the victim alone with its
// coupling grounded times a factor k, and with the ground part removed
enum class Case { T0, Tp, Quiet, InPhase, AntiPhase, TwiceCc, NoCc, Grounded, CouplingOnly };

// The plan's seven, in the order of its table
const std::vector<Case>& all_cases();
std::string case_name(Case c);              // T0 Tp quiet in anti 2Cc 0 k cc
Case case_from_name(const std::string& name);  // throws Error naming the known cases

// How one cell kind forms an inverting ring stage
struct StageKind {
  std::string base;                         // INVx1
  std::string input;                        // switching input pin
  std::string output;                       // output that drives the wire
  std::map<std::string, bool> side;         // other inputs, held non-controlling
  bool pre_inverter = false;                // an INVx1 of the same flavour drives the input
};

// Ring stages of a cell kind; FAx1 has one for CON and one for SN. Throws
// Error for a kind with no ring.
std::vector<StageKind> stage_kinds(const std::string& base);

// Check a stage against the cell's Liberty function: inverting, or following
// its input behind the INVx1. Throws Error naming the cell and the pins.
void check_stage(const StageKind& kind, const kit::CellRecord& cell);

struct Settings {
  int stages = 5;
  double step_ps = 1.0;                     // maximum transient step
  // T0 has no wire and its edges last a few ps, so at 1 ps its stage delay
  // still moves by over 0.1% when the step is halved
  double t0_step_ps = 0.5;
  double tstop_ns = 2.0;                    // first run of a ring
  int max_runs = 4;                         // runs of one ring, tstop doubled each time
  // A ring with an expected stage delay may run this many of its periods, so
  // that a slow ring is not cut at the fixed length
  int max_periods = 20;
  int settle_periods = 2;                   // after the first full swing
  int window_periods = 3;
  double period_tolerance = 0.001;          // spread of the window's periods over their mean
  double swing_fraction = 0.1;              // a full swing reaches within this of each rail
};

// A ring that has not settled by the end of its run
struct NotSettled : Error {
  NotSettled(const std::string& what, double needed) : Error(what), needed(needed) {}
  double needed = 0;  // s, a run length that would hold the window at the last period seen; 0 when unknown
};

struct PeriodFit {
  double swing_time = 0;                    // s, the first full swing ends
  int crossings = 0;                        // rising middle crossings after it
  int window_first = 0;                     // index of the window's first crossing
  double window_start = 0;                  // s, its time
  double spread = 0;                        // of the window's periods over their mean
  double period = 0;                        // s, mean over the window
  double stage_delay = 0;                   // s, period over twice the stage count
};

// Settled period of a ring node from its rising crossings of vdd/2. Throws
// NotSettled when no window repeats within the tolerance, and Error for a
// garbled trace.
PeriodFit measure_period(const measure::Trace& trace, double vdd, const Settings& settings);

// Length of the next run of a ring that has not settled: twice the last, or
// the length the last period asks for when that is longer, never past the
// longest run: tstop_ns doubled max_runs - 1 times, or max_periods periods of
// an expected stage delay when that is longer
double next_tstop(double tstop, double needed, const Settings& settings, double expected = 0);
double longest_tstop(const Settings& settings, double expected = 0);

// One ring: a cell kind on a net at a corner
struct Ring {
  std::string cell;                         // full name of the cell under test
  StageKind kind;
  std::string corner;                       // TT
  std::string net;                          // net name in the cases folder
  const spef::Spef* spef = nullptr;
};

// Model header and cell netlist to use in place of the kit's copies, as
// signoff hands them to a bench; empty for the kit's own
struct Sources {
  std::string header;
  std::string netlist;
};

// Maximum step of a case, ps
double step_of(Case c, const Settings& settings);

// Deck of one case, tstop in seconds; k is the coupling factor of Grounded
engine::Job ring_job(const kit::KitRecord& kit, const Ring& ring, Case c, double tstop, const Settings& settings,
                     const Sources& sources, const std::string& deck_dir, double k = 1);

struct Result {
  Ring ring;
  Case c = Case::T0;
  double k = 1;                             // coupling factor of Grounded
  double expected = 0;                      // s, stage delay expected, 0 when unknown
  bool ok = false;
  std::string reason;                       // why the ring failed
  PeriodFit fit;
  int runs = 0;
  double tstop = 0;                         // s, of the last run
  double analysis_seconds = 0;              // ngspice analysis over every run, cached runs as measured
  double far_end_bump = std::numeric_limits<double>::quiet_NaN();  // V, quiet case only
  // First stage at the window's start, 50% to 50% and 10% to 90%, s
  double fall_delay = 0;                    // in0 rising to in1 falling
  double rise_delay = 0;                    // in0 falling to in1 rising
  double rise_slew = 0, fall_slew = 0;      // of in0
};

// One ring run asked for. An expected stage delay sets the first run long
// enough for the settling and the window, so that it seldom runs twice.
struct Request {
  Ring ring;
  Case c = Case::T0;
  double k = 1;
  double expected = 0;                      // s, 0 when unknown
};

// Length of a ring's first run
double first_tstop(double expected, const Settings& settings);

// Run every request through the pool; a ring that has not settled runs again
// for longer (next_tstop), up to max_runs runs in all
std::vector<Result> run_requests(const kit::KitRecord& kit, const std::vector<Request>& requests,
                                 engine::Pool& pool, const Settings& settings, const Sources& sources,
                                 const std::string& deck_dir, std::ostream* progress);

// Every case of every ring
std::vector<Result> run_rings(const kit::KitRecord& kit, const std::vector<Ring>& rings,
                              const std::vector<Case>& cases, engine::Pool& pool, const Settings& settings,
                              const Sources& sources, const std::string& deck_dir, std::ostream* progress);

}  // namespace islet::ring
