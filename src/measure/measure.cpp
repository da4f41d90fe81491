// Waveform measurements
#include "measure/measure.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.h"

namespace islet::measure {
namespace {

std::string format(double number) {
  std::ostringstream out;
  out.precision(9);
  out << number;
  return out.str();
}

const char* edge_name(Edge edge) { return edge == Edge::Rise ? "rising" : "falling"; }

// Divide, failing on a zero denominator or a non-finite result
double divide(double numerator, double denominator, const std::string& what) {
  if (denominator == 0.0 || !std::isfinite(denominator))
    throw Error(what + ": denominator is " + format(denominator));
  double result = numerator / denominator;
  if (!std::isfinite(result)) throw Error(what + ": result is not finite");
  return result;
}

void check_finite(double number, const std::string& what) {
  if (!std::isfinite(number)) throw Error(what + " is not finite");
}

void check_trace(const Trace& trace) {
  const auto& time = trace.time;
  const auto& value = trace.value;
  if (time.size() != value.size())
    throw Error("trace has " + std::to_string(time.size()) + " time points and " +
                std::to_string(value.size()) + " values");
  if (time.size() < 2)
    throw Error("trace has " + std::to_string(time.size()) + " points, at least 2 are needed");
  for (size_t i = 0; i < time.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(value[i]))
      throw Error("trace point " + std::to_string(i) + " is not finite");
    if (i > 0 && !(time[i] > time[i - 1]))
      throw Error("trace time does not increase at point " + std::to_string(i) + " (" +
                  format(time[i - 1]) + " then " + format(time[i]) + ")");
  }
}

void check_fraction(double fraction, const std::string& what) {
  if (!std::isfinite(fraction) || fraction < 0.0 || fraction > 1.0)
    throw Error(what + " threshold " + format(fraction) + " is not a fraction of the swing");
}

void check_vdd(double vdd) {
  if (!std::isfinite(vdd) || vdd <= 0.0) throw Error("supply voltage " + format(vdd) + " is not positive");
}

double crossing_unchecked(const Trace& trace, double level, Edge edge, double after) {
  const auto& time = trace.time;
  const auto& value = trace.value;

  // Skip the intervals that end before `after`
  size_t first = std::lower_bound(time.begin(), time.end(), after) - time.begin();
  first = first == 0 ? 0 : first - 1;

  for (size_t i = first; i + 1 < time.size(); ++i) {
    double v0 = value[i], v1 = value[i + 1];
    bool bracketed = edge == Edge::Rise ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
    if (!bracketed) continue;

    double t = time[i + 1];
    if (v1 != level)
      t = time[i] + (time[i + 1] - time[i]) * divide(level - v0, v1 - v0, "crossing interpolation");
    if (t >= after) return t;
  }
  throw Error(std::string("no ") + edge_name(edge) + " crossing of level " + format(level) +
              " at or after time " + format(after));
}

double threshold(double fraction, double vdd, const std::string& what) {
  check_fraction(fraction, what);
  return fraction * vdd;
}

double value_at(const Trace& trace, double t) {
  const auto& time = trace.time;
  const auto& value = trace.value;
  size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
  if (upper == time.size()) return value.back();
  if (upper == 0) return value.front();
  size_t lower = upper - 1;
  double share = divide(t - time[lower], time[upper] - time[lower], "trace interpolation");
  return value[lower] + share * (value[upper] - value[lower]);
}

}  // namespace

double crossing(const Trace& trace, double level, Edge edge, double after) {
  check_trace(trace);
  check_finite(level, "crossing level");
  check_finite(after, "crossing start time");
  return crossing_unchecked(trace, level, edge, after);
}

double delay(const Trace& input, Edge input_edge, const Trace& output, Edge output_edge,
             double vdd, const Thresholds& thresholds, double after) {
  check_vdd(vdd);
  double input_level = threshold(
      input_edge == Edge::Rise ? thresholds.input_rise : thresholds.input_fall, vdd, "input");
  double output_level = threshold(
      output_edge == Edge::Rise ? thresholds.output_rise : thresholds.output_fall, vdd, "output");

  double input_time = crossing(input, input_level, input_edge, after);
  double output_time = crossing(output, output_level, output_edge, after);
  return output_time - input_time;
}

double slew(const Trace& output, Edge edge, double vdd, const Thresholds& thresholds, double after) {
  check_vdd(vdd);
  bool rise = edge == Edge::Rise;
  double lower = threshold(rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall, vdd,
                           "lower slew");
  double upper = threshold(rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall, vdd,
                           "upper slew");
  if (!(lower < upper))
    throw Error("lower slew threshold " + format(lower) + " is not below upper " + format(upper));
  check_finite(thresholds.slew_derate, "slew derate");
  if (thresholds.slew_derate <= 0.0)
    throw Error("slew derate " + format(thresholds.slew_derate) + " is not positive");

  // A falling edge passes the upper threshold first. The edge starts at the
  // last such crossing before the output passes the middle of the two
  // thresholds, so that a dip through the first threshold ahead of the edge
  // (FAx1's SN when CI falls) is not taken as its start.
  const double start_level = rise ? lower : upper;
  const double middle = crossing(output, 0.5 * (lower + upper), edge, after);
  double first = crossing(output, start_level, edge, after);
  for (;;) {
    double next = 0;
    try {
      next = crossing_unchecked(output, start_level, edge, std::nextafter(first, middle + 1.0));
    } catch (const Error&) {
      break;
    }
    if (next > middle) break;
    first = next;
  }
  double second = crossing(output, rise ? upper : lower, edge, first);
  return divide(second - first, thresholds.slew_derate, "slew derate");
}

double integral(const Trace& trace, double t0, double t1) {
  check_trace(trace);
  check_finite(t0, "integral start");
  check_finite(t1, "integral end");
  const auto& time = trace.time;
  if (t0 > t1) throw Error("integral start " + format(t0) + " is after its end " + format(t1));
  if (t0 < time.front() || t1 > time.back())
    throw Error("integral window " + format(t0) + " to " + format(t1) + " leaves the trace (" +
                format(time.front()) + " to " + format(time.back()) + ")");

  // Sum trapezoids from t0 through the inner samples to t1
  double sum = 0.0;
  double previous_time = t0;
  double previous_value = value_at(trace, t0);
  size_t i = std::upper_bound(time.begin(), time.end(), t0) - time.begin();
  for (; i < time.size() && time[i] < t1; ++i) {
    sum += 0.5 * (previous_value + trace.value[i]) * (time[i] - previous_time);
    previous_time = time[i];
    previous_value = trace.value[i];
  }
  sum += 0.5 * (previous_value + value_at(trace, t1)) * (t1 - previous_time);

  check_finite(sum, "integral");
  return sum;
}

double average(const Trace& trace, double t0, double t1) {
  double area = integral(trace, t0, t1);
  return divide(area, t1 - t0, "average over window " + format(t0) + " to " + format(t1));
}

}  // namespace islet::measure
