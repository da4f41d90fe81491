// Ring method figures
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "ring/method.h"
#include "spef/spef.h"

using namespace islet;
using namespace islet::ring;

namespace {

const std::string kSource = ISLET_SOURCE_DIR;
const double kNaN = std::numeric_limits<double>::quiet_NaN();

void progress(const std::string& text) { std::cout << "[ring] " << text << std::endl; }

// Message of the Error an action must throw
std::string failure(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    progress(std::string("refused: ") + error.what());
    return error.what();
  }
  ADD_FAILURE() << "no Error thrown";
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const std::string kSpefHeader = R"(*SPEF "IEEE 1481-1998"
*DESIGN "feasible"
*DATE "unknown"
*VENDOR "islet"
*PROGRAM "islet_tests"
*VERSION "1"
*DESIGN_FLOW "EXTERNAL_LOADS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY
)";

// Sum of the values that end the lines of a *CAP section
std::string total_of(const std::string& caps) {
  double total = 0;
  std::istringstream lines(caps);
  std::string line;
  while (std::getline(lines, line)) total += std::stod(line.substr(line.rfind(' ') + 1));
  std::ostringstream text;
  text.precision(17);
  text << total;
  return text.str();
}

// Victim v of three nodes with the given *CAP lines, then aggressors a1 and a2
std::string victim_spef(const std::string& caps, const std::string& aggressor_caps = "") {
  return kSpefHeader + R"(
*D_NET v )" + total_of(caps) + R"(
*CONN
*I dv:Y O *D INVx1_ASAP7_75t_R
*I rv:A I *D INVx1_ASAP7_75t_R
*CAP
)" + caps + R"(*RES
1 dv:Y v:1 0.1
2 v:1 v:2 0.1
3 v:2 rv:A 0.1
*END

*D_NET a1 )" + total_of("1 a1:1 0.5\n" + aggressor_caps) + R"(
*CONN
*I da1:Y O *D INVx1_ASAP7_75t_R
*CAP
1 a1:1 0.5
)" + aggressor_caps + R"(*END

*D_NET a2 0.5
*CONN
*I da2:Y O *D INVx1_ASAP7_75t_R
*CAP
1 a2:1 0.5
*END
)";
}

spef::Spef parse(const std::string& text) { return spef::read(text, "feasible.spef"); }

MillerRow row_of(const std::string& corner, double spacing, double length, const std::string& mode, double k,
                 const std::string& layer = "M2", const std::string& flavour = "R") {
  MillerRow row;
  row.cell = "INVx1";
  row.flavour = flavour;
  row.corner = corner;
  row.layer = layer;
  row.spacing = spacing;
  row.length = length;
  row.mode = mode;
  row.k = k;
  row.net = "INVx1_" + flavour + "_" + layer + "_l" + std::to_string(static_cast<int>(length));
  return row;
}

const std::string kMillerHeader = "cell,flavour,corner,layer,spacing_um,length_um,mode,k,net\n";

}  // namespace

// Straight-line fit

TEST(RingMethodFit, ExactLines) {
  const Line rising = fit_line({0, 1, 2, 3}, {3, 5, 7, 9});
  EXPECT_NEAR(rising.slope, 2, 1e-12);
  EXPECT_NEAR(rising.intercept, 3, 1e-12);

  const Line falling = fit_line({2, 5}, {1, -5});
  EXPECT_NEAR(falling.slope, -2, 1e-12);
  EXPECT_NEAR(falling.intercept, 5, 1e-12);

  // Check a sweep in um and s, as the rings give it
  const std::vector<double> lengths = {10, 20, 40, 80};
  std::vector<double> delays;
  for (double length : lengths) delays.push_back(12e-12 + 0.25e-12 * length);
  const Line sweep = fit_line(lengths, delays);
  progress("sweep slope " + std::to_string(sweep.slope * 1e12) + " ps/um");
  EXPECT_NEAR(sweep.slope / 0.25e-12, 1, 1e-9);
  EXPECT_NEAR(sweep.intercept / 12e-12, 1, 1e-9);
}

TEST(RingMethodFit, NoisySetByHand) {
  // Check against mean x 1.5, mean y 2.75, Sxx 5 and Sxy 5.5
  const Line line = fit_line({0, 1, 2, 3}, {1, 3, 2, 5});
  EXPECT_NEAR(line.slope, 1.1, 1e-12);
  EXPECT_NEAR(line.intercept, 1.1, 1e-12);

  // Check the same points in reverse order
  const Line reversed = fit_line({3, 2, 1, 0}, {5, 2, 3, 1});
  EXPECT_NEAR(reversed.slope, 1.1, 1e-12);
  EXPECT_NEAR(reversed.intercept, 1.1, 1e-12);
}

TEST(RingMethodFit, RefusesBadPoints) {
  EXPECT_TRUE(contains(failure([] { fit_line({1}, {2}); }), "two points"));
  EXPECT_TRUE(contains(failure([] { fit_line({}, {}); }), "two points"));
  EXPECT_TRUE(contains(failure([] { fit_line({4, 4, 4}, {1, 2, 3}); }), "every x at 4"));
  EXPECT_TRUE(contains(failure([] { fit_line({1, kNaN, 3}, {1, 2, 3}); }), "point 1"));
  EXPECT_TRUE(contains(failure([] { fit_line({1, 2, 3}, {1, 2, INFINITY}); }), "point 2"));
  EXPECT_TRUE(contains(failure([] { fit_line({1, 2, 3}, {1, 2}); }), "3 x values and 2 y values"));
}

// Worst residual

TEST(RingMethodResidual, WorstPointFirstAndLast) {
  const Line line{1, 0};

  // Put the worst point first, then last
  Residual first = worst_residual({1, 2, 3, 4}, {1.1, 2, 3, 4.2}, line);
  EXPECT_EQ(first.index, 0u);
  EXPECT_NEAR(first.fraction, 0.1 / 1.1, 1e-12);
  Residual last = worst_residual({4, 3, 2, 1}, {4.2, 3, 2, 1.1}, line);
  EXPECT_EQ(last.index, 3u);
  EXPECT_NEAR(last.fraction, 0.1 / 1.1, 1e-12);

  // Check unequal residuals in both orders
  Residual high = worst_residual({1, 2, 3, 4}, {1.05, 2, 3, 4.4}, line);
  EXPECT_EQ(high.index, 3u);
  EXPECT_NEAR(high.fraction, 0.4 / 4.4, 1e-12);
  Residual low = worst_residual({4, 3, 2, 1}, {4.4, 3, 2, 1.05}, line);
  EXPECT_EQ(low.index, 0u);
  EXPECT_NEAR(low.fraction, 0.4 / 4.4, 1e-12);
}

TEST(RingMethodResidual, LinearityLimit) {
  const Line line{100, 0};
  const Residual inside = worst_residual({1, 2, 3}, {100, 200, 306.0}, line);
  const Residual past = worst_residual({1, 2, 3}, {100, 200, 306.2}, line);
  progress("residuals " + std::to_string(inside.fraction) + " and " + std::to_string(past.fraction) +
           " against the limit " + std::to_string(kLinearityLimit));
  EXPECT_LE(inside.fraction, kLinearityLimit);
  EXPECT_GT(past.fraction, kLinearityLimit);
}

TEST(RingMethodResidual, RefusesBadPoints) {
  const Line line{1, 0};
  EXPECT_TRUE(contains(failure([&] { worst_residual({1, 2}, {1, 0}, line); }), "not positive"));
  EXPECT_TRUE(contains(failure([&] { worst_residual({1, 2}, {-1, 2}, line); }), "point 0"));
  EXPECT_TRUE(contains(failure([&] { worst_residual({}, {}, line); }), "no point"));
  EXPECT_TRUE(contains(failure([&] { worst_residual({1, 2}, {1}, line); }), "2 x values and 1 y values"));
  EXPECT_TRUE(contains(failure([&] { worst_residual({1, 2}, {1, kNaN}, line); }), "not finite"));
  EXPECT_TRUE(contains(failure([] { worst_residual({1, 2}, {1, 2}, Line{kNaN, 0}); }), "slope"));
}

// C1 and the layer model's share

TEST(RingMethodC1, LayerShareOfTheM2Net) {
  // Use the per-um split of tests/cases/INVx1_R_M2_s18_l40.spef: Cc 0.0832617, Cg 0.0180186, C1 0.90236
  const double share = layer_share(0.0832617, 0.0180186);
  progress("M2 at 0.018 um share " + std::to_string(share));
  EXPECT_NEAR(share, 0.90236, 5e-6);
  EXPECT_DOUBLE_EQ(layer_share(0.1, 0), 1);
  EXPECT_DOUBLE_EQ(layer_share(0, 0.2), 0);
}

TEST(RingMethodC1, SlopeRatio) {
  // Scale both slopes of the M2 split by one driver resistance
  const double scale = 0.7 * 3000 * 1e-15;
  const double c1 = c1_from_slopes(2 * 0.0832617 * scale, (2 * 0.0832617 + 0.0180186) * scale);
  EXPECT_NEAR(c1, 0.90236, 5e-6);
  EXPECT_DOUBLE_EQ(c1_from_slopes(3, 4), 0.75);

  // Check the limit against the layer model just inside and just past it
  const double share = layer_share(0.0832617, 0.0180186);
  EXPECT_LE(std::fabs(c1_from_slopes(share + 0.0499, 1) - share), kC1Limit);
  EXPECT_GT(std::fabs(c1_from_slopes(share - 0.0501, 1) - share), kC1Limit);
}

TEST(RingMethodC1, RefusesBadDenominators) {
  EXPECT_TRUE(contains(failure([] { c1_from_slopes(1, 0); }), "positive slope"));
  EXPECT_TRUE(contains(failure([] { c1_from_slopes(1, -2e-13); }), "positive slope"));
  EXPECT_TRUE(contains(failure([] { c1_from_slopes(kNaN, 1); }), "not finite"));
  EXPECT_TRUE(contains(failure([] { c1_from_slopes(1, INFINITY); }), "not finite"));
  EXPECT_TRUE(contains(failure([] { layer_share(0, 0); }), "no capacitance"));
  EXPECT_TRUE(contains(failure([] { layer_share(-0.1, 0.3); }), "negative part"));
  EXPECT_TRUE(contains(failure([] { layer_share(0.1, -0.3); }), "negative part"));
  EXPECT_TRUE(contains(failure([] { layer_share(kNaN, 0.3); }), "not finite"));
}

// Miller factors

TEST(RingMethodMiller, InPhaseAntiPhaseAndEqual) {
  // Use T0 10 ps, Tp 30 ps and C1 0.8, so 1 ps is 1/16 in dCc/Cc
  const Miller in_phase = miller(10e-12, 30e-12, 28e-12, 0.8);
  EXPECT_NEAR(in_phase.dcc, 0.125, 1e-12);
  EXPECT_NEAR(in_phase.k, 0.875, 1e-12);

  const Miller anti_phase = miller(10e-12, 30e-12, 34e-12, 0.8);
  EXPECT_NEAR(anti_phase.dcc, 0.25, 1e-12);
  EXPECT_NEAR(anti_phase.k, 1.25, 1e-12);

  const Miller equal = miller(10e-12, 30e-12, 30e-12, 0.8);
  EXPECT_EQ(equal.dcc, 0);
  EXPECT_EQ(equal.k, 1);

  // Check a strong in-phase case whose factor turns negative
  const Miller strong = miller(10e-12, 30e-12, 12e-12, 0.8);
  EXPECT_NEAR(strong.k, -0.125, 1e-12);
}

TEST(RingMethodMiller, HandFigure) {
  // Check 5.4 ps over 13.4 ps times 0.90236
  const Miller figure = miller(12.3e-12, 25.7e-12, 31.1e-12, 0.90236);
  progress("dCc/Cc " + std::to_string(figure.dcc) + ", k " + std::to_string(figure.k));
  EXPECT_NEAR(figure.dcc, 0.4465901, 1e-6);
  EXPECT_NEAR(figure.k, 1.4465901, 1e-6);
}

TEST(RingMethodMiller, RefusesBadInputs) {
  EXPECT_TRUE(contains(failure([] { miller(30e-12, 30e-12, 28e-12, 0.8); }), "does not exceed T0"));
  EXPECT_TRUE(contains(failure([] { miller(31e-12, 30e-12, 28e-12, 0.8); }), "does not exceed T0"));
  EXPECT_TRUE(contains(failure([] { miller(10e-12, 30e-12, 28e-12, 0); }), "C1 0 is not positive"));
  EXPECT_TRUE(contains(failure([] { miller(10e-12, 30e-12, 28e-12, -0.5); }), "not positive"));
  EXPECT_TRUE(contains(failure([] { miller(10e-12, 30e-12, kNaN, 0.8); }), "crossed delay"));
  EXPECT_TRUE(contains(failure([] { miller(kNaN, 30e-12, 28e-12, 0.8); }), "T0"));
}

// Reproduction by a grounded ring

TEST(RingMethodReproduction, FivePercentBound) {
  // Use 100 ps, where 5% is 5 ps
  for (double sign : {1.0, -1.0}) {
    const Reproduction inside = reproduction(100e-12, 100e-12 + sign * 4.99e-12);
    const Reproduction past = reproduction(100e-12, 100e-12 + sign * 5.01e-12);
    EXPECT_NEAR(inside.bound, 5e-12, 1e-18);
    EXPECT_NEAR(inside.error, sign * 4.99e-12, 1e-18);
    EXPECT_LE(inside.ratio, 1);
    EXPECT_GT(past.ratio, 1);
  }
}

TEST(RingMethodReproduction, TwoPicosecondFloor) {
  // Use 20 ps, where 5% is 1 ps and the floor rules
  for (double sign : {1.0, -1.0}) {
    const Reproduction inside = reproduction(20e-12, 20e-12 + sign * 1.99e-12);
    const Reproduction past = reproduction(20e-12, 20e-12 + sign * 2.01e-12);
    progress("20 ps ring, ratios " + std::to_string(inside.ratio) + " and " + std::to_string(past.ratio));
    EXPECT_EQ(inside.bound, kReproductionFloor);
    EXPECT_LE(inside.ratio, 1);
    EXPECT_GT(past.ratio, 1);
  }
  EXPECT_TRUE(contains(failure([] { reproduction(0, 20e-12); }), "not positive"));
  EXPECT_TRUE(contains(failure([] { reproduction(20e-12, kNaN); }), "grounded delay"));
}

// Lowest feasible factor

TEST(RingMethodFeasible, TightestNodeInBothOrders) {
  // Give v:1 the limit -0.2/0.2 = -1 and v:2 the limit -0.1/0.4 = -0.25; rv:A has no coupling
  const std::string tight_last = "1 v:1 0.2\n2 v:2 0.1\n3 rv:A 0.3\n4 v:1 a1:1 0.1\n5 v:1 a2:1 0.1\n"
                                 "6 v:2 a1:2 0.4\n";
  const std::string tight_first = "1 rv:A 0.3\n2 v:2 0.1\n3 v:1 0.2\n4 v:2 a1:2 0.4\n5 v:1 a2:1 0.1\n"
                                  "6 v:1 a1:1 0.1\n";
  EXPECT_NEAR(lowest_feasible_k(parse(victim_spef(tight_last))), -0.25, 1e-12);
  EXPECT_NEAR(lowest_feasible_k(parse(victim_spef(tight_first))), -0.25, 1e-12);

  // Swap the nodes' ratios, so the tight node sorts first by name
  const std::string swapped = "1 v:1 0.1\n2 v:2 0.2\n3 rv:A 0.3\n4 v:1 a1:1 0.4\n5 v:2 a1:2 0.1\n"
                              "6 v:2 a2:1 0.1\n";
  EXPECT_NEAR(lowest_feasible_k(parse(victim_spef(swapped))), -0.25, 1e-12);

  // List v:2's coupling under the aggressor alone
  const std::string under_aggressor = "1 v:1 0.2\n2 v:2 0.1\n3 rv:A 0.3\n4 v:1 a1:1 0.1\n5 v:1 a2:1 0.1\n";
  EXPECT_NEAR(lowest_feasible_k(parse(victim_spef(under_aggressor, "2 a1:2 v:2 0.4\n"))), -0.25, 1e-12);

  // A node with coupling and no ground part holds k at zero
  const std::string bare = "1 v:1 0.2\n2 v:1 a1:1 0.2\n3 rv:A a1:1 0.1\n";
  EXPECT_NEAR(lowest_feasible_k(parse(victim_spef(bare))), 0, 1e-12);
}

TEST(RingMethodFeasible, LumpedVictimIsOneNode) {
  // Drop the *RES section, so 0.6 fF of ground over 0.6 fF of coupling
  std::string text = victim_spef("1 v:1 0.2\n2 v:2 0.1\n3 rv:A 0.3\n4 v:1 a1:1 0.1\n5 v:2 a1:2 0.5\n");
  const auto from = text.find("*RES");
  text.erase(from, text.find("*END") - from);
  EXPECT_NEAR(lowest_feasible_k(parse(text)), -1, 1e-12);
}

TEST(RingMethodFeasible, CaseNet) {
  // Each node of the M2 net at 0.018 um has 0.0720745 fF to ground and 2 x 0.333047 fF of coupling
  const spef::Spef spef = spef::read_file(kSource + "/tests/cases/INVx1_R_M2_s18_l40.spef");
  const double lowest = lowest_feasible_k(spef);
  progress("INVx1_R_M2_s18_l40 lowest feasible k " + std::to_string(lowest));
  EXPECT_NEAR(lowest, -0.0720745 / (2 * 0.333047), 1e-6);
}

TEST(RingMethodFeasible, RefusesBadVictims) {
  const std::string none = failure([] { lowest_feasible_k(parse(victim_spef("1 v:1 0.2\n2 v:2 0.1\n"))); });
  EXPECT_TRUE(contains(none, "feasible.spef:")) << none;
  EXPECT_TRUE(contains(none, "no coupling capacitor")) << none;

  const std::string zero = failure([] { lowest_feasible_k(parse(victim_spef("1 v:1 0.2\n2 v:1 a1:1 0\n"))); });
  EXPECT_TRUE(contains(zero, "only zero coupling")) << zero;

  // Turn values negative after reading, as the reader refuses them in a file
  spef::Spef negative = parse(victim_spef("1 v:1 0.2\n2 v:1 a1:1 0.1\n"));
  negative.nets[0].coupling[0].value = -0.1;
  const std::string coupling = failure([&] { lowest_feasible_k(negative); });
  EXPECT_TRUE(contains(coupling, "feasible.spef:22: node v:1")) << coupling;
  EXPECT_TRUE(contains(coupling, "negative coupling")) << coupling;

  spef::Spef unbalanced = parse(victim_spef("1 v:1 0.2\n2 v:2 0.1\n3 v:2 a1:1 0.1\n"));
  unbalanced.nets[0].ground[0].value = -0.2;
  const std::string ground = failure([&] { lowest_feasible_k(unbalanced); });
  EXPECT_TRUE(contains(ground, "feasible.spef:21: node v:1")) << ground;
  EXPECT_TRUE(contains(ground, "no coupling")) << ground;

  std::string renamed = victim_spef("1 v:1 0.2\n2 v:1 a1:1 0.1\n");
  for (auto at = renamed.find("v:"); at != std::string::npos; at = renamed.find("v:", at)) renamed[at] = 'w';
  renamed.replace(renamed.find("*D_NET v"), 8, "*D_NET w");
  const std::string absent = failure([&] { lowest_feasible_k(parse(renamed)); });
  EXPECT_EQ(absent, "feasible.spef: no victim net v");
}

// Bisection on k

TEST(RingMethodBisection, LinearDelayMeetsInLogSteps) {
  // Aim at k = 4/3 on [0, 4], whose midpoints close in by (4/3) / 2^n
  auto delay = [](double k) { return 20e-12 + 8e-12 * k; };
  const double tolerance = 8e-12 / 1024;
  Bisection bisection(0, 4, delay(4.0 / 3), tolerance);
  EXPECT_EQ(bisection.state(), Bisection::State::Ends);
  EXPECT_EQ(bisection.next(), (std::vector<double>{0, 4}));
  while (!bisection.decided())
    for (double k : bisection.next()) bisection.feed(k, delay(k));
  progress("linear delay met at k " + std::to_string(bisection.k()) + " after " + std::to_string(bisection.steps()) +
           " steps");

  // log2 of the bracket over the tolerance, 4 x 1024, less the last half step
  EXPECT_EQ(bisection.state(), Bisection::State::Met);
  EXPECT_EQ(bisection.steps(), static_cast<int>(std::ceil(std::log2(4 * 1024.0))) - 1);
  EXPECT_NEAR(bisection.k(), 4.0 / 3, 1.0 / 1024);
  EXPECT_TRUE(bisection.next().empty());
}

TEST(RingMethodBisection, PlanToleranceTakesAboutTenSteps) {
  // Step k by 0.005 in dCc/Cc from the M2 net's lowest feasible k to the top
  const double t0 = 12e-12, tp = 26e-12, c1 = 0.90236;
  const double low = -0.108205;
  auto delay = [&](double k) { return t0 + (tp - t0) * (1 - c1) + (tp - t0) * c1 * k; };
  const int bound = static_cast<int>(std::ceil(std::log2((kBracketTop - low) / 0.005)));
  for (double wanted : {-0.05, 0.3, 0.77, 1.0, 1.61, 2.9, 3.99}) {
    Bisection bisection(low, kBracketTop, delay(wanted), 0.005 * (tp - t0) * c1);
    while (!bisection.decided())
      for (double k : bisection.next()) bisection.feed(k, delay(k));
    progress("k " + std::to_string(wanted) + " met in " + std::to_string(bisection.steps()) + " steps");
    ASSERT_EQ(bisection.state(), Bisection::State::Met) << bisection.reason();
    EXPECT_LE(bisection.steps(), bound - 1);
    EXPECT_NEAR(bisection.k(), wanted, 0.005 + 1e-9);
  }
}

TEST(RingMethodBisection, EndsInEitherOrder) {
  auto delay = [](double k) { return 20e-12 + 8e-12 * k; };
  Bisection bisection(-0.5, 4, delay(2.2), 1e-13);
  bisection.feed(4, delay(4));
  EXPECT_EQ(bisection.next(), (std::vector<double>{-0.5}));
  bisection.feed(-0.5, delay(-0.5));
  EXPECT_EQ(bisection.state(), Bisection::State::Running);
  EXPECT_EQ(bisection.next(), (std::vector<double>{1.75}));

  // An end within the tolerance is met without a midpoint
  Bisection at_end(0, 4, delay(4) - 0.5e-13, 1e-13);
  at_end.feed(0, delay(0));
  at_end.feed(4, delay(4));
  EXPECT_EQ(at_end.state(), Bisection::State::Met);
  EXPECT_EQ(at_end.k(), 4);
  EXPECT_EQ(at_end.steps(), 0);
}

TEST(RingMethodBisection, TargetOutsideTheBracket) {
  auto delay = [](double k) { return 20e-12 + 8e-12 * k; };

  // Aim just past the tolerance below the low end
  Bisection below(-0.25, 4, delay(-0.25) - 1.01e-13, 1e-13);
  below.feed(-0.25, delay(-0.25));
  below.feed(4, delay(4));
  EXPECT_EQ(below.state(), Bisection::State::Below);
  EXPECT_EQ(below.steps(), 0);
  EXPECT_TRUE(below.next().empty());
  progress("below: " + below.reason());
  EXPECT_TRUE(contains(below.reason(), "lowest feasible k"));

  // Aim just past the tolerance above the high end
  Bisection above(-0.25, 4, delay(4) + 1.01e-13, 1e-13);
  above.feed(4, delay(4));
  above.feed(-0.25, delay(-0.25));
  EXPECT_EQ(above.state(), Bisection::State::Above);
  EXPECT_EQ(above.steps(), 0);
  EXPECT_TRUE(above.next().empty());
  progress("above: " + above.reason());
  EXPECT_TRUE(contains(above.reason(), "top of the bracket"));

  EXPECT_TRUE(contains(failure([&] { below.k(); }), "lies below"));
  EXPECT_TRUE(contains(failure([&] { above.k(); }), "lies above"));
}

TEST(RingMethodBisection, StepDelayRunsOutOfSteps) {
  // Jump from 10 ps to 30 ps at k 1.7, so no delay comes within 1 ps of 20 ps
  auto delay = [](double k) { return k < 1.7 ? 10e-12 : 30e-12; };
  Bisection bisection(0, 4, 20e-12, 1e-12);
  int midpoints = 0;
  while (!bisection.decided()) {
    const auto factors = bisection.next();
    if (bisection.state() == Bisection::State::Running) midpoints += static_cast<int>(factors.size());
    for (double k : factors) bisection.feed(k, delay(k));
  }
  progress("step delay: " + bisection.reason());
  EXPECT_EQ(bisection.state(), Bisection::State::TooManySteps);
  EXPECT_EQ(midpoints, 40);
  EXPECT_EQ(bisection.steps(), 40);
  EXPECT_TRUE(bisection.next().empty());
  EXPECT_TRUE(contains(bisection.reason(), "40 midpoints"));
  EXPECT_TRUE(contains(failure([&] { bisection.k(); }), "40 midpoints"));
}

TEST(RingMethodBisection, RefusesFactorsItDidNotGive) {
  auto delay = [](double k) { return 20e-12 + 8e-12 * k; };
  Bisection bisection(0, 4, delay(1.3), 1e-14);
  EXPECT_TRUE(contains(failure([&] { bisection.feed(1, delay(1)); }), "not an end"));
  bisection.feed(0, delay(0));
  EXPECT_TRUE(contains(failure([&] { bisection.feed(0, delay(0)); }), "not an end"));
  EXPECT_TRUE(contains(failure([&] { bisection.k(); }), "waiting"));
  bisection.feed(4, delay(4));
  EXPECT_TRUE(contains(failure([&] { bisection.feed(4, delay(4)); }), "waits for k 2"));
  EXPECT_TRUE(contains(failure([&] { bisection.feed(2.0000001, delay(2)); }), "waits for k 2"));
  EXPECT_TRUE(contains(failure([&] { bisection.feed(2, kNaN); }), "not finite"));
  EXPECT_TRUE(contains(failure([&] { bisection.k(); }), "waiting"));
  bisection.feed(2, delay(2));
  EXPECT_EQ(bisection.next(), (std::vector<double>{1}));

  // Refuse any factor once decided
  Bisection decided(0, 4, 1e-12, 1e-14);
  decided.feed(0, delay(0));
  decided.feed(4, delay(4));
  ASSERT_EQ(decided.state(), Bisection::State::Below);
  EXPECT_TRUE(contains(failure([&] { decided.feed(2, delay(2)); }), "no factor"));

  // Refuse ends whose delay falls with k
  Bisection falling(0, 4, 30e-12, 1e-14);
  falling.feed(0, 40e-12);
  EXPECT_TRUE(contains(failure([&] { falling.feed(4, 20e-12); }), "falls with k"));
}

TEST(RingMethodBisection, RefusesBadBrackets) {
  EXPECT_TRUE(contains(failure([] { Bisection(1, 1, 2e-11, 1e-13); }), "not below"));
  EXPECT_TRUE(contains(failure([] { Bisection(4, -0.1, 2e-11, 1e-13); }), "not below"));
  EXPECT_TRUE(contains(failure([] { Bisection(0, 4, 2e-11, 0); }), "tolerance"));
  EXPECT_TRUE(contains(failure([] { Bisection(0, 4, 2e-11, -1e-13); }), "tolerance"));
  EXPECT_TRUE(contains(failure([] { Bisection(0, 4, 2e-11, 1e-13, 0); }), "one step"));
  EXPECT_TRUE(contains(failure([] { Bisection(0, 4, kNaN, 1e-13); }), "target"));
}

// Driver on-resistance

TEST(RingMethodRon, SyntheticSweep) {
  // Build TD = 8 ps + 0.7 Ron C L + 0.4 R C L^2 on the M2 figures with Ron 3 kohm
  const double resistance = 46.2311, capacitance = 0.184542e-15, ron = 3000;
  const std::vector<double> lengths = {10, 20, 40, 80, 160};
  std::vector<double> delays;
  for (double length : lengths)
    delays.push_back(8e-12 + 0.7 * ron * capacitance * length + 0.4 * resistance * capacitance * length * length);
  const double fitted = on_resistance(lengths, delays, resistance, capacitance);
  progress("fitted Ron " + std::to_string(fitted) + " ohm");
  EXPECT_NEAR(fitted, 3000, 1e-6);

  // Add the receiver's pin term, 0.7 R Ctr L, which lands in Ron as R Ctr / C
  const double pin = 0.683716e-15;
  std::vector<double> loaded = delays;
  for (size_t i = 0; i < lengths.size(); ++i) loaded[i] += 0.7 * resistance * pin * lengths[i];
  EXPECT_NEAR(on_resistance(lengths, loaded, resistance, capacitance), 3171.2832, 1e-3);
}

TEST(RingMethodRon, RefusesBadSweeps) {
  const std::vector<double> lengths = {10, 20, 40};
  EXPECT_TRUE(contains(failure([&] { on_resistance(lengths, {3e-11, 2e-11, 1e-11}, 46, 0.18e-15); }),
                       "not positive"));
  EXPECT_TRUE(contains(failure([&] { on_resistance(lengths, {1e-11, 2e-11, 3e-11}, 46, 0); }), "F/um"));
  EXPECT_TRUE(contains(failure([&] { on_resistance(lengths, {1e-11, 2e-11, 3e-11}, -46, 0.18e-15); }),
                       "negative"));
  EXPECT_TRUE(contains(failure([&] { on_resistance({10}, {1e-11}, 46, 0.18e-15); }), "two points"));
  EXPECT_TRUE(contains(failure([&] { on_resistance(lengths, {1e-11, 2e-11}, 46, 0.18e-15); }), "3 x values"));
}

// Miller table

TEST(RingMethodTable, RoundTrip) {
  std::vector<MillerRow> rows = {row_of("TT", 0.018, 40, "in", 1.0 / 3), row_of("TT", 0.018, 40, "anti", 0.1 + 0.2),
                                 row_of("SS", 0.036, 80, "quiet", -0.125)};
  const std::string text = miller_csv(rows, "islet ring --corner TT");
  progress("table:\n" + text);
  EXPECT_EQ(text.rfind("# Written by `islet ring --corner TT`; do not edit\n" + kMillerHeader, 0), 0u);

  const auto again = read_miller(text, "miller.csv");
  ASSERT_EQ(again.size(), rows.size());
  for (size_t i = 0; i < rows.size(); ++i) {
    EXPECT_EQ(again[i].cell, rows[i].cell);
    EXPECT_EQ(again[i].flavour, rows[i].flavour);
    EXPECT_EQ(again[i].corner, rows[i].corner);
    EXPECT_EQ(again[i].layer, rows[i].layer);
    EXPECT_EQ(again[i].spacing, rows[i].spacing);
    EXPECT_EQ(again[i].length, rows[i].length);
    EXPECT_EQ(again[i].mode, rows[i].mode);
    EXPECT_EQ(again[i].k, rows[i].k);
    EXPECT_EQ(again[i].net, rows[i].net);
    EXPECT_EQ(again[i].line, static_cast<int>(i) + 3);
  }
  EXPECT_EQ(miller_csv(again, "islet ring --corner TT"), text);

  // Refuse text fields that would not read back
  rows[1].net = "INVx1_R,M2";
  EXPECT_TRUE(contains(failure([&] { miller_csv(rows, "islet ring"); }), "'INVx1_R,M2'"));
  rows[1].net = "INVx1_R_M2_s18_l40";
  rows[2].corner = "";
  EXPECT_TRUE(contains(failure([&] { miller_csv(rows, "islet ring"); }), "empty"));
}

TEST(RingMethodTable, RefusesBadRows) {
  const std::string good = "INVx1,R,TT,M2,0.018,40,in,0.87,INVx1_R_M2_s18_l40\n";
  auto read = [&](const std::string& rows) {
    return failure([&] { read_miller("# Written by `islet ring`\n" + kMillerHeader + good + rows, "miller.csv"); });
  };
  auto expect_at = [](const std::string& message, const std::string& where, const std::string& words) {
    EXPECT_EQ(message.rfind(where + ": ", 0), 0u) << message;
    EXPECT_TRUE(contains(message, words)) << message;
  };
  expect_at(read("INVx1,R,TT,M2,0.0x18,80,in,0.9,n\n"), "miller.csv:4", "spacing_um '0.0x18'");
  expect_at(read("INVx1,R,TT,M2,0.018,80,in,high,n\n"), "miller.csv:4", "k 'high'");
  expect_at(read("INVx1,R,TT,M2,0.018,-80,in,0.9,n\n"), "miller.csv:4", "length_um '-80'");
  expect_at(read("INVx1,R,TT,M2,0.018,80,in,nan,n\n"), "miller.csv:4", "k 'nan'");
  expect_at(read("\nINVx1,R,TT,M2,0.018,80,both,0.9,n\n"), "miller.csv:5", "mode 'both'");
  expect_at(read("INVx1,R,TT,M2,0.0180,40,in,0.9,other\n"), "miller.csv:4", "first row is miller.csv:3");
  expect_at(read("INVx1,R,TT,M2,0.018,80,in,0.9\n"), "miller.csv:4", "8 fields");
  expect_at(read("INVx1,R,TT,,0.018,80,in,0.9,n\n"), "miller.csv:4", "empty field");

  const std::string header = failure(
      [&] { read_miller("# Written by `islet ring`\ncell,flavour,corner,layer,spacing,length_um,mode,k,net\n" + good,
                        "miller.csv"); });
  expect_at(header, "miller.csv:2", "expected the header");
  EXPECT_TRUE(contains(failure([] { read_miller("# Written by `islet ring`\n", "miller.csv"); }), "no header"));
}

TEST(RingMethodTable, LookupBetweenAndOutsideLengths) {
  // Give every length its own k, out of length order
  std::vector<MillerRow> rows = {row_of("TT", 0.018, 40, "anti", 1.37), row_of("TT", 0.018, 10, "anti", 1.30),
                                 row_of("TT", 0.018, 80, "anti", 1.55), row_of("TT", 0.018, 20, "anti", 1.42)};
  auto lookup = [&](double length) { return lookup_k(rows, "INVx1", "R", "TT", "M2", 0.018, "anti", length); };

  const MillerLookup middle = lookup(30);
  EXPECT_NEAR(middle.k, 1.395, 1e-12);
  EXPECT_TRUE(middle.inside);

  const MillerLookup last = lookup(60);
  EXPECT_NEAR(last.k, 1.46, 1e-12);
  EXPECT_TRUE(last.inside);

  const MillerLookup first = lookup(12.5);
  EXPECT_NEAR(first.k, 1.30 + 0.25 * 0.12, 1e-12);
  EXPECT_EQ(first.nearest, 10);

  const MillerLookup measured = lookup(40);
  EXPECT_EQ(measured.k, 1.37);
  EXPECT_TRUE(measured.inside);

  const MillerLookup short_net = lookup(5);
  EXPECT_EQ(short_net.k, 1.30);
  EXPECT_FALSE(short_net.inside);
  EXPECT_EQ(short_net.nearest, 10);

  const MillerLookup long_net = lookup(160);
  EXPECT_EQ(long_net.k, 1.55);
  EXPECT_FALSE(long_net.inside);
  EXPECT_EQ(long_net.nearest, 80);
  progress("k at 5, 30, 60 and 160 um: " + std::to_string(short_net.k) + " " + std::to_string(middle.k) + " " +
           std::to_string(last.k) + " " + std::to_string(long_net.k));

  EXPECT_TRUE(contains(failure([&] { lookup(0); }), "length 0"));
  EXPECT_TRUE(contains(failure([&] { lookup(kNaN); }), "length"));
}

TEST(RingMethodTable, OtherKeysNeverLeak) {
  std::vector<MillerRow> rows = {row_of("TT", 0.018, 20, "anti", 1.42), row_of("TT", 0.018, 40, "anti", 1.37)};

  // Surround the key with rows that would change every answer
  rows.push_back(row_of("TT", 0.018, 30, "in", 9));
  rows.push_back(row_of("TT", 0.018, 10, "quiet", 9));
  rows.push_back(row_of("SS", 0.018, 30, "anti", 9));
  rows.push_back(row_of("FF", 0.018, 100, "anti", 9));
  rows.push_back(row_of("TT", 0.036, 30, "anti", 9));
  rows.push_back(row_of("TT", 0.0180001, 10, "anti", 9));
  rows.push_back(row_of("TT", 0.018, 30, "anti", 9, "M3"));
  rows.push_back(row_of("TT", 0.018, 30, "anti", 9, "M2", "L"));
  auto lookup = [&](double length) { return lookup_k(rows, "INVx1", "R", "TT", "M2", 0.018, "anti", length); };
  EXPECT_NEAR(lookup(30).k, 1.395, 1e-12);
  EXPECT_EQ(lookup(10).k, 1.42);
  EXPECT_EQ(lookup(10).nearest, 20);
  EXPECT_EQ(lookup(100).k, 1.37);
  EXPECT_EQ(lookup(100).nearest, 40);

  // Refuse a key that no row has, naming it
  const std::string missing =
      failure([&] { lookup_k(rows, "INVx1", "R", "TT", "M2", 0.054, "anti", 30); });
  EXPECT_TRUE(contains(missing, "INVx1 R TT M2 at 0.054 um, mode anti")) << missing;
  EXPECT_TRUE(contains(failure([&] { lookup_k(rows, "NAND2xp5", "R", "TT", "M2", 0.018, "anti", 30); }),
                       "NAND2xp5"));
  EXPECT_TRUE(contains(failure([&] { lookup_k(rows, "INVx1", "R", "TT", "M2", 0.018, "both", 30); }), "mode both"));

  // Refuse a key with two factors at one length
  rows.push_back(row_of("TT", 0.018, 40, "anti", 1.5));
  EXPECT_TRUE(contains(failure([&] { lookup(30); }), "given twice at 40 um"));
}
