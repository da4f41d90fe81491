// Measurement tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "common/error.h"
#include "measure/measure.h"

using islet::Error;
using namespace islet::measure;

namespace {

void progress(const std::string& text) { std::cout << "[measure] " << text << std::endl; }

// Expect an Error whose message contains every fragment
template <typename Call>
void expect_error(Call call, const std::vector<std::string>& fragments) {
  try {
    call();
    ADD_FAILURE() << "no Error thrown";
  } catch (const Error& error) {
    std::string message = error.what();
    for (const auto& fragment : fragments)
      EXPECT_NE(message.find(fragment), std::string::npos)
          << "message \"" << message << "\" does not name \"" << fragment << "\"";
  }
}

// Pulse: rises over 0..10, high until 20, falls over 20..30, rises again over 40..50
const std::vector<double> kPulseTime{0, 10, 20, 30, 40, 50, 60};
const std::vector<double> kPulseValue{0, 1, 1, 0, 0, 1, 1};

}  // namespace

TEST(MeasureCrossing, RisingAndFallingRamps) {
  progress("crossings on straight ramps");
  std::vector<double> time{0, 10, 20, 30, 40};
  std::vector<double> rising{0, 0, 1, 1, 1};
  std::vector<double> falling{1, 1, 0, 0, 0};
  EXPECT_DOUBLE_EQ(crossing({time, rising}, 0.5, Edge::Rise), 15.0);
  EXPECT_DOUBLE_EQ(crossing({time, rising}, 0.25, Edge::Rise), 12.5);
  EXPECT_DOUBLE_EQ(crossing({time, falling}, 0.5, Edge::Fall), 15.0);
  EXPECT_DOUBLE_EQ(crossing({time, falling}, 0.75, Edge::Fall), 12.5);
}

TEST(MeasureCrossing, ExactlyOnSample) {
  progress("crossing that lands on a sample");
  std::vector<double> time{0, 10, 20, 30};
  std::vector<double> rising{0, 0.5, 1, 1};
  std::vector<double> falling{1, 0.5, 0, 0};
  EXPECT_EQ(crossing({time, rising}, 0.5, Edge::Rise), 10.0);
  EXPECT_EQ(crossing({time, falling}, 0.5, Edge::Fall), 10.0);

  // A trace that starts on the level has not crossed it there
  std::vector<double> from_level{0.5, 1, 0, 1};
  EXPECT_DOUBLE_EQ(crossing({time, from_level}, 0.5, Edge::Rise), 25.0);
}

TEST(MeasureCrossing, AfterSkipsEarlierCrossing) {
  progress("crossings at and after a start time");
  Trace pulse{kPulseTime, kPulseValue};
  EXPECT_DOUBLE_EQ(crossing(pulse, 0.5, Edge::Rise), 5.0);
  EXPECT_DOUBLE_EQ(crossing(pulse, 0.5, Edge::Rise, 5.0), 5.0);
  EXPECT_DOUBLE_EQ(crossing(pulse, 0.5, Edge::Rise, 5.0 + 1e-9), 45.0);
  EXPECT_DOUBLE_EQ(crossing(pulse, 0.5, Edge::Rise, 6.0), 45.0);

  // A start inside the bracketing interval still finds its crossing
  EXPECT_DOUBLE_EQ(crossing(pulse, 0.5, Edge::Rise, 42.0), 45.0);

  // A start exactly on the last sample accepts a crossing there
  std::vector<double> time{0, 10};
  std::vector<double> value{0, 1};
  EXPECT_DOUBLE_EQ(crossing({time, value}, 1.0, Edge::Rise, 10.0), 10.0);
}

TEST(MeasureCrossing, WrongDirectionIsNotTaken) {
  progress("edges in the other direction are skipped");
  Trace pulse{kPulseTime, kPulseValue};
  EXPECT_DOUBLE_EQ(crossing(pulse, 0.5, Edge::Fall), 25.0);

  std::vector<double> time{0, 10, 20};
  std::vector<double> falling{1, 0, 0};
  expect_error([&] { crossing({time, falling}, 0.5, Edge::Rise); }, {"rising", "0.5"});
}

TEST(MeasureCrossing, MissingCrossingThrows) {
  progress("missing crossings");
  Trace pulse{kPulseTime, kPulseValue};
  expect_error([&] { crossing(pulse, 1.5, Edge::Rise); }, {"rising", "1.5"});
  expect_error([&] { crossing(pulse, -0.25, Edge::Fall); }, {"falling", "-0.25"});
  expect_error([&] { crossing(pulse, 0.5, Edge::Fall, 25.0 + 1e-9); }, {"falling", "0.5"});
  expect_error([&] { crossing(pulse, 0.5, Edge::Rise, 61.0); }, {"rising"});
  expect_error([&] { crossing(pulse, std::nan(""), Edge::Rise); }, {"level"});
}

TEST(MeasureDelay, EdgesAndSense) {
  progress("delay on both edges of an inverting stage");
  // Input rises over 10..20 and falls over 60..70; output falls over 20..40 and rises over 80..90
  std::vector<double> time{0, 10, 20, 40, 60, 70, 80, 90, 100};
  std::vector<double> input{0, 0, 0.7, 0.7, 0.7, 0, 0, 0, 0};
  std::vector<double> output{0.7, 0.7, 0.7, 0, 0, 0, 0, 0.7, 0.7};
  Trace in{time, input}, out{time, output};
  Thresholds half;
  EXPECT_NEAR(delay(in, Edge::Rise, out, Edge::Fall, 0.7, half), 15.0, 1e-9);
  EXPECT_NEAR(delay(in, Edge::Fall, out, Edge::Rise, 0.7, half), 20.0, 1e-9);

  // Swapping either edge picks the other transition
  EXPECT_NEAR(delay(in, Edge::Rise, out, Edge::Rise, 0.7, half), 70.0, 1e-9);
  EXPECT_NEAR(delay(in, Edge::Fall, out, Edge::Fall, 0.7, half), -35.0, 1e-9);
}

TEST(MeasureDelay, ThresholdsPerEdge) {
  progress("delay thresholds other than 50%");
  std::vector<double> time{0, 10, 20, 40, 60, 70, 80, 90, 100};
  std::vector<double> input{0, 0, 0.7, 0.7, 0.7, 0, 0, 0, 0};
  std::vector<double> output{0.7, 0.7, 0.7, 0, 0, 0, 0, 0.7, 0.7};
  Trace in{time, input}, out{time, output};

  // Rising input at 30% (13), falling output at 70% (26)
  Thresholds thresholds;
  thresholds.input_rise = 0.3;
  thresholds.output_fall = 0.7;
  EXPECT_NEAR(delay(in, Edge::Rise, out, Edge::Fall, 0.7, thresholds), 13.0, 1e-9);

  // The other edge's thresholds leave this arc alone
  thresholds.input_fall = 0.9;
  thresholds.output_rise = 0.1;
  EXPECT_NEAR(delay(in, Edge::Rise, out, Edge::Fall, 0.7, thresholds), 13.0, 1e-9);

  // Falling input at 90% (61), rising output at 10% (81)
  EXPECT_NEAR(delay(in, Edge::Fall, out, Edge::Rise, 0.7, thresholds), 20.0, 1e-9);
}

TEST(MeasureDelay, BadArgumentsThrow) {
  progress("delay limits");
  std::vector<double> time{0, 10, 20};
  std::vector<double> rising{0, 1, 1};
  std::vector<double> falling{1, 0, 0};
  Trace in{time, rising}, out{time, falling};
  Thresholds thresholds;
  expect_error([&] { delay(in, Edge::Rise, out, Edge::Fall, 0.0, thresholds); }, {"supply"});
  expect_error([&] { delay(in, Edge::Rise, out, Edge::Fall, -1.0, thresholds); }, {"supply"});

  thresholds.input_rise = 1.0;
  EXPECT_NEAR(delay(in, Edge::Rise, out, Edge::Fall, 1.0, thresholds), -5.0, 1e-9);
  thresholds.input_rise = 1.0001;
  expect_error([&] { delay(in, Edge::Rise, out, Edge::Fall, 1.0, thresholds); }, {"input"});
}

TEST(MeasureSlew, DerateAndThresholds) {
  progress("slew with derate and threshold pairs");
  std::vector<double> time{0, 100, 200};
  std::vector<double> rising{0, 1, 1};
  std::vector<double> falling{1, 0, 0};
  Trace rise{time, rising}, fall{time, falling};

  Thresholds thresholds;
  EXPECT_NEAR(slew(rise, Edge::Rise, 1.0, thresholds), 80.0, 1e-9);
  EXPECT_NEAR(slew(fall, Edge::Fall, 1.0, thresholds), 80.0, 1e-9);

  thresholds.slew_derate = 0.6;
  EXPECT_NEAR(slew(rise, Edge::Rise, 1.0, thresholds), 80.0 / 0.6, 1e-9);
  EXPECT_NEAR(slew(fall, Edge::Fall, 1.0, thresholds), 80.0 / 0.6, 1e-9);

  thresholds.slew_derate = 1.0;
  thresholds.slew_lower_rise = 0.2;
  thresholds.slew_upper_rise = 0.8;
  EXPECT_NEAR(slew(rise, Edge::Rise, 1.0, thresholds), 60.0, 1e-9);
  EXPECT_NEAR(slew(fall, Edge::Fall, 1.0, thresholds), 80.0, 1e-9);

  // Falling edge passes 90% at 10 and 20% at 80
  thresholds.slew_lower_fall = 0.2;
  EXPECT_NEAR(slew(fall, Edge::Fall, 1.0, thresholds), 70.0, 1e-9);
}

TEST(MeasureSlew, LimitsThrow) {
  progress("slew limits");
  std::vector<double> time{0, 100, 200};
  std::vector<double> rising{0, 1, 1};
  Trace rise{time, rising};

  Thresholds thresholds;
  thresholds.slew_derate = 1e-3;
  EXPECT_NEAR(slew(rise, Edge::Rise, 1.0, thresholds), 80000.0, 1e-6);
  thresholds.slew_derate = 0.0;
  expect_error([&] { slew(rise, Edge::Rise, 1.0, thresholds); }, {"derate"});
  thresholds.slew_derate = -0.6;
  expect_error([&] { slew(rise, Edge::Rise, 1.0, thresholds); }, {"derate"});

  thresholds = Thresholds();
  thresholds.slew_lower_rise = 0.9;
  expect_error([&] { slew(rise, Edge::Rise, 1.0, thresholds); }, {"lower"});

  // A rail that stops short of the upper threshold has no slew
  std::vector<double> short_rise{0, 0.85, 0.85};
  expect_error([&] { slew({time, short_rise}, Edge::Rise, 1.0, Thresholds()); }, {"rising", "0.9"});
}

TEST(MeasureSlew, DipBeforeTheEdgeIsNotItsStart) {
  progress("slew of a falling output that dips through 90% before its edge");
  // dips to 0.8 at 20 (through 0.9 at 10), back to 1 at 40, then falls from 60 to 160
  std::vector<double> time{0, 20, 40, 60, 160, 200};
  std::vector<double> dip{1, 0.8, 1, 1, 0, 0};
  EXPECT_NEAR(slew({time, dip}, Edge::Fall, 1.0, Thresholds()), 80.0, 1e-9);

  // a dip that stays above 0.9 leaves the same slew
  std::vector<double> shallow{1, 0.95, 1, 1, 0, 0};
  EXPECT_NEAR(slew({time, shallow}, Edge::Fall, 1.0, Thresholds()), 80.0, 1e-9);

  // the rising mirror: a bump through 10% before the edge
  std::vector<double> bump{0, 0.2, 0, 0, 1, 1};
  EXPECT_NEAR(slew({time, bump}, Edge::Rise, 1.0, Thresholds()), 80.0, 1e-9);

  // a dip through 50% is the edge's own middle: the slew starts at the first
  // crossing of 0.9 and ends at the first crossing of 0.1 after it
  std::vector<double> deep{1, 0.4, 1, 1, 0, 0};
  EXPECT_NEAR(slew({time, deep}, Edge::Fall, 1.0, Thresholds()), 60 + 90 - 20.0 / 6, 1e-9);

  // the dip's own return crossing of 0.9 comes after its fall, so a dip that
  // recovers before the middle leaves only the last fall through 0.9
  std::vector<double> late_time{0, 20, 25, 30, 130, 200};
  std::vector<double> late{1, 0.85, 0.95, 1, 0, 0};
  EXPECT_NEAR(slew({late_time, late}, Edge::Fall, 1.0, Thresholds()), 80.0, 1e-9);
}

TEST(MeasureIntegral, TriangleAndConstant) {
  progress("integrals with ends between samples");
  std::vector<double> time{0, 10, 20};
  std::vector<double> triangle{0, 10, 0};
  Trace peak{time, triangle};
  EXPECT_DOUBLE_EQ(integral(peak, 0, 20), 100.0);
  EXPECT_DOUBLE_EQ(integral(peak, 5, 15), 75.0);
  EXPECT_DOUBLE_EQ(integral(peak, 2, 4), 6.0);
  EXPECT_DOUBLE_EQ(integral(peak, 7, 7), 0.0);
  EXPECT_DOUBLE_EQ(average(peak, 5, 15), 7.5);

  std::vector<double> steps{0, 10, 20, 30};
  std::vector<double> constant{2, 2, 2, 2};
  Trace flat{steps, constant};
  EXPECT_DOUBLE_EQ(integral(flat, 2.5, 27.5), 50.0);
  EXPECT_DOUBLE_EQ(integral(flat, 12, 17), 10.0);
  EXPECT_DOUBLE_EQ(average(flat, 2.5, 27.5), 2.0);
}

TEST(MeasureIntegral, WindowLimits) {
  progress("integral windows at the trace ends");
  std::vector<double> time{0, 10, 20};
  std::vector<double> triangle{0, 10, 0};
  Trace peak{time, triangle};
  EXPECT_DOUBLE_EQ(integral(peak, 0, 20), 100.0);
  expect_error([&] { integral(peak, 0, 20 + 1e-9); }, {"window"});
  expect_error([&] { integral(peak, -1e-9, 20); }, {"window"});
  expect_error([&] { integral(peak, 15, 5); }, {"after"});
  expect_error([&] { average(peak, 7, 7); }, {"average"});
}

TEST(MeasureTrace, GarbledTracesThrow) {
  progress("garbled traces");
  std::vector<double> two_time{0, 1};
  std::vector<double> two_value{0, 1};
  EXPECT_DOUBLE_EQ(integral({two_time, two_value}, 0, 1), 0.5);

  std::vector<double> one_time{0};
  std::vector<double> one_value{0};
  expect_error([&] { integral({one_time, one_value}, 0, 0); }, {"at least 2"});

  std::vector<double> empty;
  expect_error([&] { crossing({empty, empty}, 0.5, Edge::Rise); }, {"at least 2"});

  std::vector<double> three_value{0, 1, 2};
  expect_error([&] { crossing({two_time, three_value}, 0.5, Edge::Rise); }, {"2 time points", "3 values"});

  std::vector<double> repeated{0, 1, 1};
  expect_error([&] { integral({repeated, three_value}, 0, 1); }, {"does not increase"});

  std::vector<double> backwards{0, 2, 1};
  expect_error([&] { crossing({backwards, three_value}, 0.5, Edge::Rise); }, {"does not increase"});

  std::vector<double> with_nan{0, std::nan(""), 2};
  std::vector<double> time{0, 1, 2};
  expect_error([&] { average({time, with_nan}, 0, 2); }, {"not finite"});

  std::vector<double> with_inf{0, 1, std::numeric_limits<double>::infinity()};
  expect_error([&] { integral({with_inf, three_value}, 0, 1); }, {"not finite"});
}
