// Waveform measurements
#pragma once
#include <string>
#include <vector>

namespace islet::measure {

enum class Edge { Rise, Fall };

// Thresholds as fractions of the swing, from the conventions record
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;
  double output_rise = 0.5, output_fall = 0.5;
  double slew_lower_rise = 0.1, slew_upper_rise = 0.9;
  double slew_lower_fall = 0.1, slew_upper_fall = 0.9;
  double slew_derate = 1.0;
};

struct Trace {
  const std::vector<double>& time;
  const std::vector<double>& value;
};

// First crossing of level in the given direction at or after time `after`,
// by linear interpolation between the two bracketing points. Throws Error
// when there is none.
double crossing(const Trace& trace, double level, Edge edge, double after = 0.0);

// Input threshold to output threshold, low rail 0 and high rail vdd
double delay(const Trace& input, Edge input_edge, const Trace& output, Edge output_edge,
             double vdd, const Thresholds& thresholds, double after = 0.0);

// Lower to upper slew threshold over the derate
double slew(const Trace& output, Edge edge, double vdd, const Thresholds& thresholds,
            double after = 0.0);

// Trapezoidal integral of value over [t0, t1], interpolating the ends
double integral(const Trace& trace, double t0, double t1);

// Mean of value over [t0, t1]
double average(const Trace& trace, double t0, double t1);

}  // namespace islet::measure
