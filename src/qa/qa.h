// Table QA on coupled nets
#pragma once
#include <string>
#include <vector>

namespace islet::qa {

// Aggressor switching of use case 2, named as in miller.csv
enum class Mode { Quiet, InPhase, AntiPhase };

const std::vector<Mode>& all_modes();     // quiet, in, anti
std::string mode_name(Mode mode);         // quiet, in or anti
Mode mode_from_name(const std::string& name);  // throws Error naming the known modes

// Methods held to the direct ngspice delay. nldm_elmore_k1 is the shipped
// method with the plain lumped load, reported as findings only.
inline const std::vector<std::string> kMethods = {"nldm_elmore", "sta", "nldm_elmore_k1"};

// One method's delay at one point of an arc on a net
struct Row {
  std::string cell;          // full driver name
  std::string flavour;       // R
  std::string corner;        // TT
  std::string arc;           // A->Y, or A->Y when B
  std::string net;
  std::string role;          // tuning or holdout
  double length = 0;         // um
  double spacing = 0;        // um
  std::string mode;          // quiet, in or anti
  double k = 0;              // the factor the method used; NaN where none was found
  double slew = 0;           // s, input 10-90 per the corner's thresholds
  std::string edge;          // rise or fall, of the receiver pin
  std::string method;        // one of kMethods
  double delay = 0;          // s; NaN for a failed point
  double direct = 0;         // s, the ngspice reference; NaN where it failed
  double receiver_slew = 0;  // s, of the ngspice reference
  std::string reason;        // why the point failed; empty where it has both delays

  bool judged() const { return reason.empty(); }
  double error() const { return delay - direct; }                 // s
  double error_pct() const;                                       // throws Error for a zero reference
};

// Percent limit of the findings, the specification's median bound of the shipped method
constexpr double kFindingPct = 25;

// Action for a row, or empty where the row is no finding. Rules in order:
// a failed point by its cause, a factor above 2, an error past the bound by
// its sign, and every k = 1 row.
std::string action_for(const Row& row);

// Median of the absolute values; the mean of the middle two for an even
// count. Throws Error for an empty list or a value that is not finite.
double median_absolute(const std::vector<double>& values);

// Index of the value of greatest absolute size; the first of equal sizes.
// Throws Error for an empty list or a value that is not finite.
size_t greatest_absolute(const std::vector<double>& values);

// qa.csv and the findings list, each with a first comment line naming the command
std::string rows_csv(const std::vector<Row>& rows, const std::string& command);
std::string findings_csv(const std::vector<Row>& rows, const std::string& command);

// Median and greatest absolute percent error of one method over a set of rows
struct Summary {
  std::string corner, mode, method;
  size_t judged = 0, failed = 0;
  double median_abs_pct = 0, worst_pct = 0;   // worst keeps its sign; NaN with no judged row
  std::string worst_point;                    // net, arc, slew and edge of the worst
};

// Summaries over the rows given, by corner, mode and method, then over every
// mode of a corner (mode "all")
std::vector<Summary> summarise(const std::vector<Row>& rows);

}  // namespace islet::qa
