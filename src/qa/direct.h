// Direct ngspice reference of one stage
#pragma once
#include <limits>
#include <string>
#include <vector>

#include "char/logic.h"
#include "engine/engine.h"
#include "kit/kit.h"
#include "qa/qa.h"
#include "ring/ring.h"
#include "spef/spef.h"

namespace islet::qa {

// One arc of a driver on a coupled net, into the receiver at the net's far end
struct StageSpec {
  std::string net;                    // INVx1_R_M2_s18_l30
  const spef::Spef* spef = nullptr;   // victim v between aggressors a1 and a2
  std::string driver;                 // full cell name, as the SPEF's *D of the victim driver
  logic::ArcState arc;                // input, output and side inputs of the driver
  std::string receiver;               // full cell name at the victim's far end
  std::string receiver_pin;           // A
  std::string corner;                 // TT
};

struct DirectSettings {
  double lead_ps = 20;                // rising input edge starts here
  // Window after each ramp: base plus slope times the mode's load over the
  // driver's largest table load. On the longest net that the generator lets
  // INVx1 drive (176 um of M2 at 0.018 um) at SS, the receiver pin comes
  // within 2% of its rail 1.9 ns after the ramp anti-phase and 1.4 ns quiet,
  // against windows of 3.6 ns and 2.0 ns.
  double settle_base_ps = 200;
  double settle_per_load_ps = 2500;
  // Maximum step: step_per_slew of the slew clamped to [step_ps, step_max_ps],
  // or step_per_load_ps times the load ratio (at most 1) where that is larger
  double step_ps = 0.15;
  double step_per_slew = 0.02;
  double step_max_ps = 0.25;
  double step_per_load_ps = 1.5;
  double settle_tolerance = 0.02;     // of vdd, at the start, before the falling input and at the end
  double slew_tolerance = 0.01;       // measured input slew against the point's, relative
};

// Input edges and run length of one point, s
struct DirectTiming {
  double slew = 0;
  double t1 = 0, t2 = 0, tstop = 0;
  double step = 0;                    // maximum step
};

// Load of the stage in a mode as the equal bus puts it on the driver: the
// victim's ground part, its coupling grounded at once quiet, not at all in
// phase and twice against, and the receiver pin, F
double mode_load(const kit::KitRecord& kit, const StageSpec& stage, Mode mode);

// Timing of one slew (s) in a mode. Throws Error for a slew that is not a
// positive number, a driver without a load index at the corner, or settings
// out of range.
DirectTiming direct_timing(const kit::KitRecord& kit, const StageSpec& stage, Mode mode, double slew,
                           const DirectSettings& settings);

// Deck of one stage in one mode, one point per slew (s), named
// CELL/CORNER/NET/A->Y[/WHEN]/MODE. The SPEF must name the stage: the driver
// cell and its output pin on every net, and the receiver cell and pin at
// every far end. Throws Error naming the cell, pin, net or SPEF line otherwise.
engine::Job direct_job(const kit::KitRecord& kit, const StageSpec& stage, Mode mode, const std::vector<double>& slews,
                       const DirectSettings& settings, const ring::Sources& sources, const std::string& deck_dir);

// Driver input (input threshold) to receiver pin (output threshold), and the
// receiver pin's slew, s
struct EdgeFigures {
  double delay = std::numeric_limits<double>::quiet_NaN();
  double slew = std::numeric_limits<double>::quiet_NaN();
};

// By the receiver pin's edge: an inverting arc's pin falls on the rising input
struct DirectFigures {
  EdgeFigures rise, fall;
};

// Figures of one point of a direct job. Throws Error with the reason when a
// vector or crossing is missing, the input ramp is not the point's slew, or
// the receiver pin is not within the settling tolerance of its rail at the
// start, before the falling input edge or at the end of the run.
DirectFigures measure_direct(const engine::PointResult& result, const kit::Conventions& conventions,
                             const StageSpec& stage, double slew, const DirectSettings& settings = {});

}  // namespace islet::qa
