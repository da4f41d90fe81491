// Coupling figures from ring delays
#pragma once
#include <cstddef>
#include <string>
#include <vector>

#include "spef/spef.h"

namespace islet::ring {

// Least-squares straight line
struct Line {
  double slope = 0;
  double intercept = 0;
};

// Throws Error for fewer than two points, vectors of different sizes, a value
// that is not finite, or x values that are all equal
Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

// Worst distance of a point from the line over the point's own y; index is
// that point's. Throws Error for sizes that differ, no point, or a y that is
// not positive.
struct Residual {
  double fraction = 0;
  std::size_t index = 0;
};
Residual worst_residual(const std::vector<double>& x, const std::vector<double>& y, const Line& line);

// A sweep is listed past this worst residual
constexpr double kLinearityLimit = 0.02;

// C1: the stage delay's slope against length with the coupling part alone,
// grounded, over its slope with coupling and ground parts. Throws Error when
// the full slope is not positive or either is not finite.
double c1_from_slopes(double coupling_slope, double full_slope);

// Coupling share of a layer model split, per um: 2 Cc / (2 Cc + Cg). Throws
// Error for a part that is negative or not finite, or a sum that is not
// positive.
double layer_share(double coupling_per_side, double ground);

// The measured C1 must lie this close to the layer model's share
constexpr double kC1Limit = 0.05;

// Miller figures of one case against the grounded reference Tp
struct Miller {
  double dcc = 0;  // dCc/Cc = |T - Tp| / ((Tp - T0) C1)
  double k = 0;    // Ceff/Cc: 1 - dcc when T lies below Tp, 1 + dcc above it
};

// Throws Error when Tp - T0 or C1 is not positive, or a delay is not finite
Miller miller(double t0, double tp, double delay, double c1);

// A grounded Ceff ring against the crossed ring
struct Reproduction {
  double error = 0;  // s, grounded minus crossed
  double bound = 0;  // s, 5% of the crossed delay or 2 ps, whichever is larger
  double ratio = 0;  // |error| / bound; the case passes at 1 or below
};
constexpr double kReproductionFraction = 0.05;
constexpr double kReproductionFloor = 2e-12;  // s

// Throws Error for a delay that is not finite or a crossed delay that is not
// positive
Reproduction reproduction(double crossed, double grounded);

// Lowest grounded factor k for which every node of the victim v, its ground
// part plus k times its coupling, stays at or above zero. A node with no
// coupling sets no limit, and a net with no *RES section is one node. Throws
// Error naming the file and line when v is missing, has no coupling, or has a
// node whose coupling is negative or whose negative ground part has no
// coupling to offset it.
double lowest_feasible_k(const spef::Spef& spef);

// The bisected dCc/Cc must lie this close to the formula's
constexpr double kBisectionLimit = 0.05;

// Highest factor of the bisection bracket
constexpr double kBracketTop = 4;

// Bisection on the grounded factor k for the delay of a crossed case. The
// stage delay rises with k. Both ends are run first and must straddle the
// target; then each step runs the midpoint until a delay lies within the
// tolerance of the target. An end within the tolerance is met with no step.
class Bisection {
 public:
  enum class State {
    Ends,          // waiting for the delays at both ends
    Running,       // waiting for a midpoint
    Met,           // a delay within the tolerance
    Below,         // the target lies below the delay at the lowest feasible k
    Above,         // the target lies above the delay at the top of the bracket
    TooManySteps,  // max_steps midpoints without meeting the tolerance
  };

  // Throws Error for low >= high, a tolerance that is not positive or a
  // step count below 1
  Bisection(double low, double high, double target, double tolerance, int max_steps = 40);

  // Factors to run next: both ends at first, then one midpoint; none once decided
  std::vector<double> next() const;

  // Delay of a factor that next() gave; throws Error for any other factor, a
  // delay that is not finite, or ends whose delay falls with k
  void feed(double k, double delay);

  State state() const { return state_; }
  bool decided() const { return state_ != State::Ends && state_ != State::Running; }
  double k() const;        // the met factor; throws Error unless Met
  int steps() const { return steps_; }
  std::string reason() const;  // why it is not Met, with the delays seen

 private:
  double low_, high_, target_, tolerance_;
  int max_steps_;
  State state_ = State::Ends;
  double low_delay_ = 0, high_delay_ = 0;
  bool have_low_ = false, have_high_ = false;
  double mid_ = 0, met_ = 0;
  int steps_ = 0;
};

// On-resistance of the driver from a Tp sweep, fitted as
// TD = T + 0.7 Ron C L + 0.4 R C L^2 with R and C the wire's per-um figures
// (ohm/um and F/um). The receiver's pin term, 0.7 R Ctr L, is left in Ron.
// Throws Error for a fit that is not positive.
double on_resistance(const std::vector<double>& lengths_um, const std::vector<double>& delays,
                     double resistance_per_um, double capacitance_per_um);

// Miller factors measured on tuning nets, for use case 2
struct MillerRow {
  std::string cell;     // INVx1
  std::string flavour;  // R
  std::string corner;   // TT
  std::string layer;    // M2
  double spacing = 0;   // um
  double length = 0;    // um
  std::string mode;     // quiet, in or anti
  double k = 0;
  std::string net;      // the tuning net that gave it
  int line = 0;         // in the file read
};

// build/reports/miller.csv, with a first comment line naming the command.
// Throws Error for a text field that is empty or holds a comma or line break.
std::string miller_csv(const std::vector<MillerRow>& rows, const std::string& command);

// Throws Error naming the source and line of a row that does not parse, a key
// given twice, a mode that is not quiet, in or anti, or a header that differs
std::vector<MillerRow> read_miller(const std::string& text, const std::string& source);

// k for a length: linear in length between the two nearest measured lengths of
// the key, and the nearest measured length's k outside them
struct MillerLookup {
  double k = 0;
  bool inside = false;     // the length lies within the measured lengths
  double nearest = 0;      // um, the nearest measured length, the one used outside them
};

// Throws Error naming the key when no row has it, when two of its rows share
// a length, or for a length that is not positive
MillerLookup lookup_k(const std::vector<MillerRow>& rows, const std::string& cell, const std::string& flavour,
                      const std::string& corner, const std::string& layer, double spacing, const std::string& mode,
                      double length);

}  // namespace islet::ring
