// Effective coupling from ring delay
#pragma once
#include <iosfwd>
#include <limits>
#include <string>
#include <vector>

#include "ring/method.h"
#include "ring/ring.h"
#include "wire/nets.h"

namespace islet::ring {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// Sweep nets of one index row: the row's driver, receiver, layer, spacing and
// sections at each length that the driver's limit allows, and with extend the
// longest length doubled until it reaches the net's own length, within the limit
struct SweepNets {
  std::vector<double> lengths;           // um
  std::vector<spef::Spef> spefs;
  std::vector<double> dropped;           // um, past the driver's limit
  double c1_model = 0;                   // layer model share of the spacing
  double resistance_per_um = 0;          // ohm
  double capacitance_per_um = 0;         // F, ground and both couplings
};
SweepNets sweep_nets(const wire::IndexRow& row, const kit::KitRecord& record, const std::vector<double>& lengths,
                     bool extend, const std::string& command);

// One ring with what the method needs beside its net
struct MethodRing {
  Ring ring;
  double length = 0;                     // um, of the ring's own net
  bool generated = false;                // the net is the generator's, so its length's sweep net is the same
  const SweepNets* sweep = nullptr;
};

struct MethodSettings {
  std::vector<double> lengths = {10, 20, 40, 80};  // um, of the sweeps
  bool extend = true;                              // and longer to reach the net's length
  int max_steps = 40;
};

// Figures of one crossed case
struct ModeFigures {
  Case c = Case::InPhase;                // Quiet, InPhase or AntiPhase
  std::string name() const;              // quiet, in, anti
  double delay = kNaN;                   // s, crossed stage delay
  Miller miller{kNaN, kNaN};
  double ceff = kNaN;                    // F, k times the victim's coupling
  std::string miller_reason;             // why there is no Miller figure

  // Grounded Ceff ring
  bool reproduced = false;
  Reproduction reproduction{kNaN, kNaN, kNaN};
  double grounded_delay = kNaN;
  std::string reproduction_reason;

  // Bisection on the grounded factor
  bool bisected = false;
  double bisected_k = kNaN;
  int steps = 0;
  std::string bisection_state;           // met, below, above, steps, not run
  std::string bisection_reason;
};

struct MethodResult {
  MethodRing ring;
  double t0 = kNaN, tp = kNaN, twice_cc = kNaN, no_cc = kNaN;  // s
  double coupling = 0;                   // F, the victim's coupling to both aggressors

  // Sweeps
  std::vector<double> lengths;           // um, run
  std::vector<double> coupling_delays, full_delays;  // s
  double c1 = kNaN;
  std::string c1_reason;
  Residual coupling_residual{kNaN, 0}, full_residual{kNaN, 0};
  double on_resistance = kNaN;           // ohm
  double wire_resistance = kNaN;         // ohm, of the ring's own net
  bool linear = false;

  double lowest_k = kNaN;
  std::vector<ModeFigures> modes;        // quiet, in, anti

  // Gated points: C1, three reproductions and three bisections
  int planned = 7;
  int judged = 0;
  int failed = 0;
  std::vector<std::string> findings;     // one line each

  std::vector<Result> rings;             // every ring run
};

// Limits a mode's figures miss: C1 against the layer model, the grounded
// Ceff ring against its bound, the bisection against the formula; empty when
// they hold or were not measured
std::string missed_limits(const MethodResult& result, const ModeFigures& mode);

// Run the method on each ring: the seven cases, the sweeps, the Miller
// factors, the grounded Ceff rings and the bisections, every phase as one
// batch of the pool
std::vector<MethodResult> run_method(const kit::KitRecord& kit, const std::vector<MethodRing>& rings,
                                     engine::Pool& pool, const Settings& settings,
                                     const MethodSettings& method, const Sources& sources,
                                     const std::string& deck_dir, std::ostream* progress);

}  // namespace islet::ring
