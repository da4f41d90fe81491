// Coupling figures from ring delays
#include "ring/method.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <tuple>

#include "common/error.h"
#include "common/spice.h"
#include "common/table.h"

namespace islet::ring {

namespace {

const char* kMillerHeader = "cell,flavour,corner,layer,spacing_um,length_um,mode,k,net";

void check_finite(double value, const char* what) {
  if (!std::isfinite(value)) throw Error(std::string("ring: ") + what + " is not finite");
}

void check_points(const std::vector<double>& x, const std::vector<double>& y, const char* what) {
  if (x.size() != y.size())
    throw Error(std::string("ring: ") + what + " has " + std::to_string(x.size()) + " x values and " +
                std::to_string(y.size()) + " y values");
  for (size_t i = 0; i < x.size(); ++i)
    if (!std::isfinite(x[i]) || !std::isfinite(y[i]))
      throw Error(std::string("ring: ") + what + " point " + std::to_string(i) + " (" + general_text(x[i]) + ", " +
                  general_text(y[i]) + ") is not finite");
}

std::string where(const spef::Spef& spef, int line) {
  if (spef.source.empty()) return "SPEF " + spef.design + ": ";
  if (line <= 0) return spef.source + ": ";
  return spef.source + ":" + std::to_string(line) + ": ";
}

bool same_length(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

}  // namespace

Line fit_line(const std::vector<double>& x, const std::vector<double>& y) {
  check_points(x, y, "line fit");
  if (x.size() < 2) throw Error("ring: line fit needs two points or more, got " + std::to_string(x.size()));

  // Centre the sums to keep small slopes on large offsets
  const double count = static_cast<double>(x.size());
  double mean_x = 0, mean_y = 0;
  for (size_t i = 0; i < x.size(); ++i) {
    mean_x += x[i];
    mean_y += y[i];
  }
  mean_x /= count;
  mean_y /= count;
  double sxx = 0, sxy = 0;
  for (size_t i = 0; i < x.size(); ++i) {
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
    sxy += (x[i] - mean_x) * (y[i] - mean_y);
  }
  if (!(sxx > 0)) throw Error("ring: line fit has every x at " + general_text(x.front()) + ", so no slope");

  Line line;
  line.slope = sxy / sxx;
  line.intercept = mean_y - line.slope * mean_x;
  return line;
}

Residual worst_residual(const std::vector<double>& x, const std::vector<double>& y, const Line& line) {
  check_points(x, y, "residual");
  if (x.empty()) throw Error("ring: residual of a line over no point");
  check_finite(line.slope, "slope of the fitted line");
  check_finite(line.intercept, "intercept of the fitted line");

  Residual worst;
  for (size_t i = 0; i < x.size(); ++i) {
    if (!(y[i] > 0))
      throw Error("ring: residual at point " + std::to_string(i) + " (x " + general_text(x[i]) + ") over y " +
                  general_text(y[i]) + ", which is not positive");
    const double fraction = std::fabs(y[i] - (line.intercept + line.slope * x[i])) / y[i];
    if (i == 0 || fraction > worst.fraction) worst = {fraction, i};
  }
  return worst;
}

double c1_from_slopes(double coupling_slope, double full_slope) {
  check_finite(coupling_slope, "slope with the coupling part alone");
  check_finite(full_slope, "slope with coupling and ground parts");
  if (!(full_slope > 0))
    throw Error("ring: C1 needs a positive slope of delay against length with coupling and ground parts, got " +
                general_text(full_slope) + " s/um");
  return coupling_slope / full_slope;
}

double layer_share(double coupling_per_side, double ground) {
  check_finite(coupling_per_side, "coupling per side of the layer model");
  check_finite(ground, "ground part of the layer model");
  if (coupling_per_side < 0 || ground < 0)
    throw Error("ring: layer model has a negative part, Cc " + general_text(coupling_per_side) + " and Cg " +
                general_text(ground));
  const double total = 2 * coupling_per_side + ground;
  if (!(total > 0)) throw Error("ring: layer model has no capacitance, 2 Cc + Cg is " + general_text(total));
  return 2 * coupling_per_side / total;
}

Miller miller(double t0, double tp, double delay, double c1) {
  check_finite(t0, "T0");
  check_finite(tp, "Tp");
  check_finite(delay, "crossed delay");
  check_finite(c1, "C1");
  if (!(tp - t0 > 0))
    throw Error("ring: Tp " + general_text(tp) + " s does not exceed T0 " + general_text(t0) + " s, so the wire adds no delay");
  if (!(c1 > 0)) throw Error("ring: C1 " + general_text(c1) + " is not positive");

  Miller result;
  result.dcc = std::fabs(delay - tp) / ((tp - t0) * c1);
  result.k = delay < tp ? 1 - result.dcc : 1 + result.dcc;
  return result;
}

Reproduction reproduction(double crossed, double grounded) {
  check_finite(crossed, "crossed delay");
  check_finite(grounded, "grounded delay");
  if (!(crossed > 0)) throw Error("ring: crossed delay " + general_text(crossed) + " s is not positive");

  Reproduction result;
  result.error = grounded - crossed;
  result.bound = std::max(kReproductionFraction * crossed, kReproductionFloor);
  result.ratio = std::fabs(result.error) / result.bound;
  return result;
}

double lowest_feasible_k(const spef::Spef& spef) {
  const std::string victim = "v";
  const spef::Net* net = spef.net(victim);
  if (!net) throw Error(where(spef, 0) + "no victim net " + victim);

  // Sum each node's ground and coupling parts; a lumped net is one node
  const bool lumped = net->resistors.empty();
  auto node_of = [&](const std::string& node) { return lumped ? victim : node; };
  std::map<std::string, double> ground, coupling;
  std::map<std::string, int> ground_lines, coupling_lines;
  for (const auto& cap : net->ground) {
    ground[node_of(cap.node)] += cap.value;
    ground_lines.emplace(node_of(cap.node), cap.line);
  }
  for (const auto& cap : spef::couplings(spef, victim)) {
    coupling[node_of(cap.node)] += cap.value;
    coupling_lines.emplace(node_of(cap.node), cap.line);
  }
  if (coupling.empty()) throw Error(where(spef, net->line) + "victim " + victim + " has no coupling capacitor");

  // Take the highest of the nodes' limits -Cg/Cc
  bool limited = false;
  double lowest = 0;
  for (const auto& [node, cg] : ground) {
    if (coupling.count(node) || cg >= 0) continue;
    throw Error(where(spef, ground_lines[node]) + "node " + node + " of " + victim + " has a negative ground part " +
                general_text(cg) + " and no coupling, so no k leaves it at or above zero");
  }
  for (const auto& [node, cc] : coupling) {
    if (cc < 0)
      throw Error(where(spef, coupling_lines[node]) + "node " + node + " of " + victim + " has a negative coupling " +
                  general_text(cc));
    if (cc == 0) continue;
    const double limit = -ground[node] / cc;
    if (!limited || limit > lowest) lowest = limit;
    limited = true;
  }
  if (!limited) throw Error(where(spef, net->line) + "victim " + victim + " has only zero coupling capacitors");
  return lowest;
}

Bisection::Bisection(double low, double high, double target, double tolerance, int max_steps)
    : low_(low), high_(high), target_(target), tolerance_(tolerance), max_steps_(max_steps) {
  check_finite(low, "bisection low end");
  check_finite(high, "bisection high end");
  check_finite(target, "bisection target");
  check_finite(tolerance, "bisection tolerance");
  if (!(low < high))
    throw Error("ring: bisection low end " + general_text(low) + " is not below its high end " + general_text(high));
  if (!(tolerance > 0)) throw Error("ring: bisection tolerance " + general_text(tolerance) + " s is not positive");
  if (max_steps < 1) throw Error("ring: bisection needs one step or more, got " + std::to_string(max_steps));
}

std::vector<double> Bisection::next() const {
  if (state_ == State::Ends) {
    std::vector<double> ends;
    if (!have_low_) ends.push_back(low_);
    if (!have_high_) ends.push_back(high_);
    return ends;
  }
  if (state_ == State::Running) return {mid_};
  return {};
}

void Bisection::feed(double k, double delay) {
  if (!std::isfinite(delay))
    throw Error("ring: bisection delay at k " + general_text(k) + " is not finite");

  // Take an end, then judge the straddle once both are in
  if (state_ == State::Ends) {
    if (k == low_ && !have_low_) {
      low_delay_ = delay;
      have_low_ = true;
    } else if (k == high_ && !have_high_) {
      high_delay_ = delay;
      have_high_ = true;
    } else {
      throw Error("ring: bisection was fed k " + exact_text(k) + ", which is not an end still waiting for its delay");
    }
    if (!have_low_ || !have_high_) return;
    if (high_delay_ < low_delay_)
      throw Error("ring: bisection delay falls with k, " + general_text(low_delay_) + " s at k " + general_text(low_) + " and " +
                  general_text(high_delay_) + " s at k " + general_text(high_));
    if (std::fabs(low_delay_ - target_) <= tolerance_) {
      met_ = low_;
      state_ = State::Met;
    } else if (std::fabs(high_delay_ - target_) <= tolerance_) {
      met_ = high_;
      state_ = State::Met;
    } else if (target_ < low_delay_) {
      state_ = State::Below;
    } else if (target_ > high_delay_) {
      state_ = State::Above;
    } else {
      mid_ = (low_ + high_) / 2;
      state_ = State::Running;
    }
    return;
  }

  if (state_ != State::Running || k != mid_)
    throw Error("ring: bisection was fed k " + exact_text(k) + " where it waits for " +
                (state_ == State::Running ? "k " + exact_text(mid_) : std::string("no factor")));

  // Narrow the bracket to the side of the target
  ++steps_;
  if (std::fabs(delay - target_) <= tolerance_) {
    met_ = k;
    state_ = State::Met;
    return;
  }
  if (delay < target_) {
    low_ = k;
    low_delay_ = delay;
  } else {
    high_ = k;
    high_delay_ = delay;
  }
  if (steps_ >= max_steps_) {
    state_ = State::TooManySteps;
    return;
  }
  mid_ = (low_ + high_) / 2;
}

double Bisection::k() const {
  if (state_ != State::Met) throw Error("ring: bisection has no factor: " + reason());
  return met_;
}

std::string Bisection::reason() const {
  const std::string target = "target " + general_text(target_) + " s";
  const std::string tolerance = " within " + general_text(tolerance_) + " s";
  switch (state_) {
    case State::Ends:
      return "waiting for the delays at k " + general_text(low_) + " and " + general_text(high_);
    case State::Running:
      return "waiting for the delay at k " + general_text(mid_) + " after " + std::to_string(steps_) + " steps";
    case State::Met:
      return "met at k " + general_text(met_) + " after " + std::to_string(steps_) + " steps";
    case State::Below:
      return target + " lies below the delay " + general_text(low_delay_) + " s at the lowest feasible k " + general_text(low_);
    case State::Above:
      return target + " lies above the delay " + general_text(high_delay_) + " s at the top of the bracket, k " +
             general_text(high_);
    case State::TooManySteps:
      return std::to_string(steps_) + " midpoints left the " + target + tolerance + " between " +
             general_text(low_delay_) + " s at k " + exact_text(low_) + " and " + general_text(high_delay_) + " s at k " +
             exact_text(high_);
  }
  return "";
}

double on_resistance(const std::vector<double>& lengths_um, const std::vector<double>& delays,
                     double resistance_per_um, double capacitance_per_um) {
  check_points(lengths_um, delays, "on-resistance sweep");
  check_finite(resistance_per_um, "wire resistance per um");
  check_finite(capacitance_per_um, "wire capacitance per um");
  if (resistance_per_um < 0) throw Error("ring: wire resistance " + general_text(resistance_per_um) + " ohm/um is negative");
  if (!(capacitance_per_um > 0))
    throw Error("ring: wire capacitance " + general_text(capacitance_per_um) + " F/um is not positive");

  // Remove the wire's own term and fit the rest against length
  std::vector<double> driver(delays.size());
  for (size_t i = 0; i < delays.size(); ++i)
    driver[i] = delays[i] - 0.4 * resistance_per_um * capacitance_per_um * lengths_um[i] * lengths_um[i];
  const Line line = fit_line(lengths_um, driver);
  const double ron = line.slope / (0.7 * capacitance_per_um);
  if (!(ron > 0)) throw Error("ring: fitted on-resistance " + general_text(ron) + " ohm is not positive");
  return ron;
}

std::string miller_csv(const std::vector<MillerRow>& rows, const std::string& command) {
  std::ostringstream out;
  out << "# Written by `" << command << "`; do not edit\n";
  out << kMillerHeader << "\n";
  for (const auto& row : rows) {
    for (const auto& field : {row.cell, row.flavour, row.corner, row.layer, row.mode, row.net})
      if (field.empty() || field.find_first_of(",\r\n") != std::string::npos)
        throw Error("ring: Miller row of net '" + row.net + "' has a field '" + field +
                    "' that is empty or holds a comma or line break");
    out << row.cell << "," << row.flavour << "," << row.corner << "," << row.layer << "," << exact_text(row.spacing) << ","
        << exact_text(row.length) << "," << row.mode << "," << exact_text(row.k) << "," << row.net << "\n";
  }
  return out.str();
}

std::vector<MillerRow> read_miller(const std::string& text, const std::string& source) {
  std::vector<MillerRow> rows;
  std::map<std::tuple<std::string, std::string, std::string, std::string, double, double, std::string>, int> first;
  for (const auto& table_row : read_table(text, source, kMillerHeader, "a table of Miller factors")) {
    const auto& fields = table_row.fields;
    const std::string& where = table_row.where;
    for (const auto& field : fields)
      if (field.empty()) throw Error(where + ": an empty field");
    MillerRow row;
    row.cell = fields[0];
    row.flavour = fields[1];
    row.corner = fields[2];
    row.layer = fields[3];
    row.spacing = table_row.number(4, "spacing_um", true);
    row.length = table_row.number(5, "length_um", true);
    row.mode = fields[6];
    row.k = table_row.number(7, "k", false);
    row.net = fields[8];
    row.line = table_row.line;
    if (row.mode != "quiet" && row.mode != "in" && row.mode != "anti")
      throw Error(where + ": mode '" + row.mode + "' is not quiet, in or anti");

    // Refuse a second row of a key
    const auto key = std::make_tuple(row.cell, row.flavour, row.corner, row.layer, row.spacing, row.length, row.mode);
    const auto [earlier, fresh] = first.emplace(key, row.line);
    if (!fresh)
      throw Error(where + ": " + row.cell + " " + row.flavour + " " + row.corner + " " + row.layer + " at " +
                  fields[4] + " um, " + fields[5] + " um long, mode " + row.mode +
                  " is given again; its first row is " + source + ":" + std::to_string(earlier->second));
    rows.push_back(row);
  }
  return rows;
}

MillerLookup lookup_k(const std::vector<MillerRow>& rows, const std::string& cell, const std::string& flavour,
                      const std::string& corner, const std::string& layer, double spacing, const std::string& mode,
                      double length) {
  const std::string key = cell + " " + flavour + " " + corner + " " + layer + " at " + general_text(spacing) +
                          " um, mode " + mode;
  if (!std::isfinite(length) || !(length > 0))
    throw Error("ring: Miller factor of " + key + " asked for length " + general_text(length) + " um");

  // Gather the key's rows by length
  std::vector<const MillerRow*> measured;
  for (const auto& row : rows)
    if (row.cell == cell && row.flavour == flavour && row.corner == corner && row.layer == layer &&
        same_length(row.spacing, spacing) && row.mode == mode)
      measured.push_back(&row);
  if (measured.empty()) throw Error("ring: no Miller factor for " + key);
  std::sort(measured.begin(), measured.end(),
            [](const MillerRow* a, const MillerRow* b) { return a->length < b->length; });
  for (size_t i = 1; i < measured.size(); ++i)
    if (same_length(measured[i - 1]->length, measured[i]->length))
      throw Error("ring: Miller factor of " + key + " is given twice at " + general_text(measured[i]->length) +
                  " um (lines " + std::to_string(measured[i - 1]->line) + " and " +
                  std::to_string(measured[i]->line) + ")");

  // Hold the nearest factor outside the measured lengths
  MillerLookup result;
  const MillerRow& first = *measured.front();
  const MillerRow& last = *measured.back();
  if (length < first.length && !same_length(length, first.length)) {
    result = {first.k, false, first.length};
    return result;
  }
  if (length > last.length && !same_length(length, last.length)) {
    result = {last.k, false, last.length};
    return result;
  }

  // Interpolate between the two measured lengths around it
  result.inside = true;
  for (size_t i = 0; i < measured.size(); ++i) {
    const MillerRow& upper = *measured[i];
    if (same_length(length, upper.length)) {
      result.k = upper.k;
      result.nearest = upper.length;
      return result;
    }
    if (upper.length < length) continue;
    const MillerRow& lower = *measured[i - 1];
    const double span = upper.length - lower.length;
    if (!(span > 0)) throw Error("ring: Miller factor of " + key + " has no span between its lengths");
    const double weight = (length - lower.length) / span;
    result.k = lower.k + weight * (upper.k - lower.k);
    result.nearest = weight < 0.5 ? lower.length : upper.length;
    return result;
  }
  throw Error("ring: Miller factor of " + key + " found no interval for " + general_text(length) + " um");
}

}  // namespace islet::ring
