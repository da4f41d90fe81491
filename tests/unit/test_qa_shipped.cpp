// Shipped NLDM plus Elmore tests
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"
#include "qa/shipped.h"

using namespace islet;
using namespace islet::qa;
using measure::Edge;

namespace {

const std::string kSource = ISLET_SOURCE_DIR;

void progress(const std::string& text) { std::cout << "[qa shipped] " << text << std::endl; }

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

bool starts_with(const std::string& text, const std::string& part) { return text.rfind(part, 0) == 0; }

// Bilinear blend of the corners f00 (x0, y0), f01 (x0, y1), f10 (x1, y0), f11 (x1, y1)
double blend(double x, double x0, double x1, double y, double y0, double y1, double f00, double f01, double f10,
             double f11) {
  const double u = (x - x0) / (x1 - x0), v = (y - y0) / (y1 - y0);
  return (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11;
}

// Liberty text

// Slew 10, 20, 40 ps by load 1, 2, 4, 8 fF, every entry different and no plane through them
const std::vector<std::vector<double>> kRise = {{3.1, 4.7, 7.3, 12.9}, {5.3, 6.2, 9.8, 15.1}, {8.9, 10.4, 13.6, 21.7}};
const std::vector<std::vector<double>> kFall = {{2.2, 3.9, 6.1, 11.4}, {4.4, 5.0, 8.3, 13.2}, {7.6, 9.1, 12.5, 19.8}};

std::string table_text(const std::string& type, const std::string& templ,
                       const std::vector<std::vector<double>>& values, double offset) {
  std::ostringstream text;
  text << "        " << type << " (" << templ << ") {\n"
       << "          index_1 (\"10, 20, 40\");\n"
       << "          index_2 (\"1, 2, 4, 8\");\n"
       << "          values ( \\\n";
  for (size_t row = 0; row < values.size(); ++row) {
    text << "            \"";
    for (size_t column = 0; column < values[row].size(); ++column)
      text << (column ? ", " : "") << values[row][column] + offset;
    text << "\"" << (row + 1 < values.size() ? ", \\\n" : " \\\n");
  }
  text << "          );\n        }\n";
  return text.str();
}

std::string timing_text(const std::string& related, const std::string& when, double offset,
                        const std::string& templ = "delay_3x4", bool with_fall = true) {
  std::string text = "      timing () {\n        related_pin : \"" + related + "\";\n";
  if (!when.empty()) text += "        when : \"" + when + "\";\n";
  text += table_text("cell_rise", templ, kRise, offset);
  if (with_fall) text += table_text("cell_fall", templ, kFall, offset);
  return text + "      }\n";
}

std::string cell_text(const std::string& name, const std::string& pins, const std::string& timings) {
  return "  cell (" + name + ") {\n" + pins + "    pin (Y) {\n      direction : output;\n" + timings +
         "    }\n  }\n";
}

std::string library_text(const std::string& time_unit = "1ps", const std::string& load_unit = "1,ff") {
  const std::string input_a = "    pin (A) {\n      direction : input;\n      capacitance : 0.5;\n"
                              "      rise_capacitance : 0.61;\n      fall_capacitance : 0.57;\n    }\n";
  const std::string input_b = "    pin (B) {\n      direction : input;\n      capacitance : 0.75;\n"
                              "      rise_capacitance : 0.8;\n    }\n";
  const std::string input_c = "    pin (C) {\n      direction : input;\n    }\n";
  std::string text = "library (toy) {\n  time_unit : \"" + time_unit + "\";\n  capacitive_load_unit (" + load_unit +
                     ");\n";
  for (const std::string name : {"delay_3x4", "swapped_3x4"}) {
    const bool swapped = name == std::string("swapped_3x4");
    text += "  lu_table_template (" + name + ") {\n    variable_1 : " +
            (swapped ? "total_output_net_capacitance" : "input_net_transition") + ";\n    variable_2 : " +
            (swapped ? "input_net_transition" : "total_output_net_capacitance") +
            ";\n    index_1 (\"10, 20, 40\");\n    index_2 (\"1, 2, 4, 8\");\n  }\n";
  }
  text += cell_text("BUFT", input_a, timing_text("A", "", 0));
  text += cell_text("XORT", input_a + input_b,
                    timing_text("A", "!B", 0) + timing_text("A", "B", 100) + timing_text("A", "", 200) +
                        timing_text("B", "A", 300) + timing_text("B", "!A", 400));
  text += cell_text("TWICE", input_a, timing_text("A", "", 0) + timing_text("A", "", 10));
  text += cell_text("OVERLAP", input_a + input_b + input_c, timing_text("A", "B", 0) + timing_text("A", "B | C", 10));
  text += cell_text("NOFALL", input_a, timing_text("A", "", 0, "delay_3x4", false));
  text += cell_text("SWAPPED", input_a, timing_text("A", "", 0, "swapped_3x4"));
  text += cell_text("ODDWHEN", input_a + input_b, timing_text("A", "B * Y", 0));
  text += cell_text("NOCAP", input_c, timing_text("C", "", 0));
  return text + "}\n";
}

logic::ArcState arc_of(const std::string& input, std::map<std::string, bool> side = {}) {
  logic::ArcState arc;
  arc.input = input;
  arc.output = "Y";
  arc.side = std::move(side);
  return arc;
}

// SPEF text

const std::string kSpefHeader = R"(*SPEF "IEEE 1481-1998"
*DESIGN "ladder"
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

// Three sections of unequal R, Cg and Cc. Both nets list the v:1 to a1:1 and
// v:2 to a1:2 and a2:2 capacitors, and only a2 lists v:1 to a2:1. With `loop`
// a fourth resistor closes a loop from v:2 back to dv:Y.
std::string ladder_spef(bool loop = false) {
  return kSpefHeader + R"(
*D_NET v 1.07
*CONN
*I dv:Y O *D INVx1_ASAP7_75t_R
*I rv:A I *D INVx1_ASAP7_75t_R
*CAP
1 dv:Y 0.02
2 v:1 0.05
3 v:2 0.07
4 rv:A 0.03
5 v:1 a1:1 0.2
6 v:2 a1:2 0.3
7 v:2 a2:2 0.25
*RES
1 dv:Y v:1 0.1
2 v:1 v:2 0.2
3 v:2 rv:A 0.4
)" + (loop ? "4 v:2 dv:Y 0.3\n" : "") + R"(*END

*D_NET a1 0.54
*CONN
*I da1:Y O *D INVx1_ASAP7_75t_R
*I ra1:A I *D INVx1_ASAP7_75t_R
*CAP
1 da1:Y 0.01
2 a1:1 0.01
3 a1:2 0.01
4 ra1:A 0.01
5 a1:1 v:1 0.2
6 a1:2 v:2 0.3
*RES
1 da1:Y a1:1 0.1
2 a1:1 a1:2 0.1
3 a1:2 ra1:A 0.1
*END

*D_NET a2 0.44
*CONN
*I da2:Y O *D INVx1_ASAP7_75t_R
*I ra2:A I *D INVx1_ASAP7_75t_R
*CAP
1 da2:Y 0.01
2 a2:1 0.01
3 a2:2 0.01
4 ra2:A 0.01
5 a2:1 v:1 0.15
6 a2:2 v:2 0.25
*RES
1 da2:Y a2:1 0.1
2 a2:1 a2:2 0.1
3 a2:2 ra2:A 0.1
*END
)";
}

// Ladder Elmore delay by hand in s, from Cg + k Cc in fF and R in kohm
double ladder_elmore(double k, double pin_ff) {
  const double c1 = 0.05 + k * (0.2 + 0.15);
  const double c2 = 0.07 + k * (0.3 + 0.25);
  const double cr = 0.03 + pin_ff;
  return (0.1 * (c1 + c2 + cr) + 0.2 * (c2 + cr) + 0.4 * cr) * 1e3 * 1e-15;
}

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw Error(std::string(name) + " is not set, and the shipped table tests need it");
  return value;
}

// Shipped TT files of flavour R, as the kit record lists them
kit::KitRecord shipped_record() {
  const std::string platform = environment("FLOW_HOME") + "/platforms/asap7";
  kit::KitRecord record;
  kit::CornerRecord corner;
  corner.name = "TT";
  corner.liberty["R"] = kit::liberty_files_for(read_file(platform + "/config.mk"), platform, "TT", "R");
  record.corners.push_back(corner);
  return record;
}

}  // namespace

// Table lookup

TEST(QaShippedLookup, BilinearOffTheGridInBothAxes) {
  const auto library = liberty::parse(library_text(), "toy.lib");
  const ArcTables arc = find_arc(library, "toy.lib", "BUFT", arc_of("A"));

  struct Point {
    const char* name;
    double slew, load;             // ps, fF
    size_t row, column;            // lower corner
  };
  const Point points[] = {
      {"first interval of both axes", 13, 1.3, 0, 0},
      {"last interval of index_1", 33, 1.7, 1, 0},
      {"last interval of index_2", 12, 6.5, 0, 2},
      {"last interval of both axes", 37, 5.1, 1, 2},
      {"middle of index_2", 26, 2.9, 1, 1},
  };
  const double slews[] = {10, 20, 40}, loads[] = {1, 2, 4, 8};
  for (const Point& point : points) {
    for (const auto* values : {&kRise, &kFall}) {
      const auto& t = *values;
      const size_t i = point.row, j = point.column;
      const double hand = blend(point.slew, slews[i], slews[i + 1], point.load, loads[j], loads[j + 1], t[i][j],
                                t[i][j + 1], t[i + 1][j], t[i + 1][j + 1]);
      const Edge edge = values == &kRise ? Edge::Rise : Edge::Fall;
      const double found = delay(arc, edge, point.slew * 1e-12, point.load * 1e-15);
      progress(std::string(point.name) + (edge == Edge::Rise ? " rise " : " fall ") + std::to_string(found * 1e12) +
               " ps, by hand " + std::to_string(hand) + " ps");
      EXPECT_NEAR(found, hand * 1e-12, 1e-9 * hand * 1e-12) << point.name;
    }
  }
}

TEST(QaShippedLookup, GridPointsAndEnds) {
  const auto library = liberty::parse(library_text(), "toy.lib");
  const ArcTables arc = find_arc(library, "toy.lib", "BUFT", arc_of("A"));
  const double slews[] = {10, 20, 40}, loads[] = {1, 2, 4, 8};
  progress("every grid point of cell_rise and cell_fall");
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 4; ++j) {
      EXPECT_NEAR(delay(arc, Edge::Rise, slews[i] * 1e-12, loads[j] * 1e-15), kRise[i][j] * 1e-12, 1e-24);
      EXPECT_NEAR(delay(arc, Edge::Fall, slews[i] * 1e-12, loads[j] * 1e-15), kFall[i][j] * 1e-12, 1e-24);
    }
}

TEST(QaShippedLookup, JustOutsideEachEndOfEachAxisFails) {
  const auto library = liberty::parse(library_text(), "toy.lib");
  const ArcTables arc = find_arc(library, "toy.lib", "BUFT", arc_of("A"));
  struct Case {
    double slew, load;  // ps, fF
    const char* value;
    const char* range;
  };
  const Case cases[] = {
      {9.99, 3, "input slew 9.99 ps", "10 to 40 ps"},
      {40.01, 3, "input slew 40.01 ps", "10 to 40 ps"},
      {15, 0.999, "load 0.999 fF", "1 to 8 fF"},
      {15, 8.001, "load 8.001 fF", "1 to 8 fF"},
  };
  for (const Case& point : cases) {
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      const std::string message = failure([&] { delay(arc, edge, point.slew * 1e-12, point.load * 1e-15); });
      EXPECT_TRUE(starts_with(message, "outside the shipped table")) << message;
      EXPECT_TRUE(contains(message, point.value) && contains(message, point.range)) << message;
      EXPECT_TRUE(contains(message, "BUFT") && contains(message, "toy.lib")) << message;
    }
  }
  progress("a slew that is not a number");
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_TRUE(starts_with(failure([&] { delay(arc, Edge::Rise, nan, 2e-15); }), "outside the shipped table"));
}

TEST(QaShippedLookup, LibraryUnitsScaleBothAxesAndTheDelay) {
  progress("time_unit 1ns and capacitive_load_unit (1,pf)");
  const auto library = liberty::parse(library_text("1ns", "1,pf"), "toy_ns.lib");
  const ArcTables arc = find_arc(library, "toy_ns.lib", "BUFT", arc_of("A"));
  EXPECT_DOUBLE_EQ(arc.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(arc.units.capacitance, 1e-12);
  const double hand = blend(33, 20, 40, 1.7, 1, 2, kRise[1][0], kRise[1][1], kRise[2][0], kRise[2][1]);
  EXPECT_NEAR(delay(arc, Edge::Rise, 33e-9, 1.7e-12), hand * 1e-9, 1e-9 * hand * 1e-9);

  progress("garbled units");
  for (const auto& [time, load] : std::vector<std::pair<std::string, std::string>>{
           {"1 furlong", "1,ff"}, {"1ps", "1,fathom"}, {"1ps", "0,ff"}, {"1xs", "1,ff"}}) {
    const auto garbled = liberty::parse(library_text(time, load), "garbled.lib");
    const std::string message = failure([&] { find_arc(garbled, "garbled.lib", "BUFT", arc_of("A")); });
    EXPECT_TRUE(contains(message, "garbled.lib:")) << message;
  }
  const auto bare = liberty::parse("library (bare) {\n  time_unit : \"1ps\";\n}\n", "bare.lib");
  EXPECT_TRUE(contains(failure([&] { read_units(bare, "bare.lib"); }), "capacitive_load_unit"));
}

// Arc finder

TEST(QaShippedArc, WhenPicksTheGroupThatHolds) {
  const auto library = liberty::parse(library_text(), "toy.lib");

  progress("A with B=1 and with B=0, then B with A=1 and with A=0");
  struct Case {
    std::string input, side;
    bool value;
    std::string when;
    double offset;
  };
  const Case cases[] = {{"A", "B", true, "B", 100}, {"A", "B", false, "!B", 0},
                        {"B", "A", true, "A", 300}, {"B", "A", false, "!A", 400}};
  for (const Case& c : cases) {
    const ArcTables arc = find_arc(library, "toy.lib", "XORT", arc_of(c.input, {{c.side, c.value}}));
    EXPECT_EQ(arc.when, c.when);
    EXPECT_EQ(arc.cell, "XORT");
    EXPECT_GT(arc.line, 0);
    EXPECT_NEAR(delay(arc, Edge::Rise, 20e-12, 2e-15), (kRise[1][1] + c.offset) * 1e-12, 1e-21);
    EXPECT_NEAR(delay(arc, Edge::Fall, 20e-12, 2e-15), (kFall[1][1] + c.offset) * 1e-12, 1e-21);
  }

  progress("a single group without when");
  const ArcTables plain = find_arc(library, "toy.lib", "BUFT", arc_of("A"));
  EXPECT_EQ(plain.when, "");
  EXPECT_EQ(plain.source, "toy.lib");
}

TEST(QaShippedArc, AmbiguousOrMissingGroupsFail) {
  const auto library = liberty::parse(library_text(), "toy.lib");

  progress("two groups without when");
  std::string message = failure([&] { find_arc(library, "toy.lib", "TWICE", arc_of("A")); });
  EXPECT_TRUE(contains(message, "toy.lib") && contains(message, "TWICE") && contains(message, "A to Y") &&
              contains(message, "2 timing groups match"))
      << message;

  progress("two when groups that both hold, then only one");
  message = failure([&] { find_arc(library, "toy.lib", "OVERLAP", arc_of("A", {{"B", true}, {"C", false}})); });
  EXPECT_TRUE(contains(message, "OVERLAP") && contains(message, "B=1, C=0") && contains(message, "at lines"))
      << message;
  EXPECT_EQ(find_arc(library, "toy.lib", "OVERLAP", arc_of("A", {{"B", false}, {"C", true}})).when, "B | C");

  progress("no when group holds");
  message = failure([&] { find_arc(library, "toy.lib", "OVERLAP", arc_of("A", {{"B", false}, {"C", false}})); });
  EXPECT_TRUE(contains(message, "no timing group holds") && contains(message, "OVERLAP")) << message;

  progress("missing cell, pin and input");
  message = failure([&] { find_arc(library, "toy.lib", "NOSUCHx1", arc_of("A")); });
  EXPECT_TRUE(contains(message, "toy.lib") && contains(message, "NOSUCHx1")) << message;
  logic::ArcState to_z = arc_of("A");
  to_z.output = "Z";
  message = failure([&] { find_arc(library, "toy.lib", "BUFT", to_z); });
  EXPECT_TRUE(contains(message, "BUFT") && contains(message, "no pin Z")) << message;
  message = failure([&] { find_arc(library, "toy.lib", "BUFT", arc_of("D")); });
  EXPECT_TRUE(contains(message, "no timing group for D")) << message;

  progress("missing cell_fall, swapped template axes and a when on an unset pin");
  message = failure([&] { find_arc(library, "toy.lib", "NOFALL", arc_of("A")); });
  EXPECT_TRUE(contains(message, "NOFALL") && contains(message, "no cell_fall") && contains(message, "toy.lib:"))
      << message;
  message = failure([&] { find_arc(library, "toy.lib", "SWAPPED", arc_of("A")); });
  EXPECT_TRUE(contains(message, "swapped_3x4") && contains(message, "variable_1 total_output_net_capacitance"))
      << message;
  message = failure([&] { find_arc(library, "toy.lib", "ODDWHEN", arc_of("A", {{"B", true}})); });
  EXPECT_TRUE(contains(message, "B * Y") && contains(message, "toy.lib:")) << message;
}

TEST(QaShippedArc, IsletLibraryReadTheSameWay) {
  progress("a written XOR with when groups and its default group");
  liberty::LibraryHeader header;
  header.name = "islet_toy";
  header.nom_voltage = 0.7;
  header.operating_conditions = "PVT_0P7V_25C";
  liberty::CellModel cell;
  cell.name = "XORW";
  cell.inputs = {{"A", 0.61, 0.57, 0.61}, {"B", 0.8, 0.7, 0.8}};
  liberty::OutputPin output;
  output.name = "Y";
  output.function = "(A ^ B)";
  output.max_capacitance = 8;
  auto table = [](double offset) {
    liberty::Table result{{10, 20, 40}, {1, 2, 4, 8}, {}};
    for (const auto& row : kRise)
      for (double value : row) result.values.push_back(value + offset);
    return result;
  };
  for (const auto& [when, sense, offset] : std::vector<std::tuple<std::string, std::string, double>>{
           {"!B", "positive_unate", 0}, {"B", "negative_unate", 100}, {"", "non_unate", 200}}) {
    liberty::TimingArc timing;
    timing.related_pin = "A";
    timing.when = when;
    timing.sense = sense;
    timing.cell_rise = table(offset);
    timing.cell_fall = table(offset + 1);
    timing.rise_transition = timing.fall_transition = table(0);
    output.timing.push_back(timing);
  }
  cell.outputs.push_back(output);
  const std::string text = liberty::write_library(header, {cell});
  const auto library = liberty::parse(text, "islet_toy.lib");

  const ArcTables arc = find_arc(library, "islet_toy.lib", "XORW", arc_of("A", {{"B", true}}));
  EXPECT_EQ(arc.when, "B");
  EXPECT_NEAR(delay(arc, Edge::Rise, 20e-12, 2e-15), (kRise[1][1] + 100) * 1e-12, 1e-21);
  EXPECT_NEAR(delay(arc, Edge::Fall, 20e-12, 2e-15), (kRise[1][1] + 101) * 1e-12, 1e-21);
  EXPECT_EQ(find_arc(library, "islet_toy.lib", "XORW", arc_of("A", {{"B", false}})).when, "!B");
  EXPECT_DOUBLE_EQ(receiver_capacitance(library, "islet_toy.lib", "XORW", "A", Edge::Fall).value, 0.57e-15);
}

// Receiver pin

TEST(QaShippedPin, EdgeValueOrCapacitance) {
  const auto library = liberty::parse(library_text(), "toy.lib");
  progress("rise and fall values that differ, in both orders");
  PinCapacitance rise = receiver_capacitance(library, "toy.lib", "BUFT", "A", Edge::Rise);
  PinCapacitance fall = receiver_capacitance(library, "toy.lib", "BUFT", "A", Edge::Fall);
  EXPECT_DOUBLE_EQ(rise.value, 0.61e-15);
  EXPECT_EQ(rise.attribute, "rise_capacitance");
  EXPECT_DOUBLE_EQ(fall.value, 0.57e-15);
  EXPECT_EQ(fall.attribute, "fall_capacitance");

  progress("a pin with rise_capacitance only falls back to capacitance when falling");
  rise = receiver_capacitance(library, "toy.lib", "XORT", "B", Edge::Rise);
  fall = receiver_capacitance(library, "toy.lib", "XORT", "B", Edge::Fall);
  EXPECT_DOUBLE_EQ(rise.value, 0.8e-15);
  EXPECT_EQ(rise.attribute, "rise_capacitance");
  EXPECT_DOUBLE_EQ(fall.value, 0.75e-15);
  EXPECT_EQ(fall.attribute, "capacitance");

  progress("pf units");
  const auto picofarad = liberty::parse(library_text("1ps", "1,pf"), "toy_pf.lib");
  EXPECT_DOUBLE_EQ(receiver_capacitance(picofarad, "toy_pf.lib", "BUFT", "A", Edge::Fall).value, 0.57e-12);

  progress("no value, no pin, no cell");
  std::string message = failure([&] { receiver_capacitance(library, "toy.lib", "NOCAP", "C", Edge::Rise); });
  EXPECT_TRUE(contains(message, "NOCAP") && contains(message, "pin C") && contains(message, "toy.lib")) << message;
  message = failure([&] { receiver_capacitance(library, "toy.lib", "BUFT", "Q", Edge::Rise); });
  EXPECT_TRUE(contains(message, "BUFT") && contains(message, "no pin Q")) << message;
  message = failure([&] { receiver_capacitance(library, "toy.lib", "NOSUCHx1", "A", Edge::Rise); });
  EXPECT_TRUE(contains(message, "NOSUCHx1")) << message;
}

// Net figures

TEST(QaShippedNet, ThreeSectionLadderByHand) {
  const auto spef = spef::read(ladder_spef(), "ladder.spef");
  for (double k : {0.0, 0.5, 1.0, 2.0}) {
    const double elmore = elmore_delay(spef, "v", k, 0.6e-15);
    const double hand = ladder_elmore(k, 0.6);
    progress("k " + std::to_string(k) + ": Elmore " + std::to_string(elmore * 1e12) + " ps, by hand " +
             std::to_string(hand * 1e12) + " ps");
    EXPECT_NEAR(elmore, hand, 1e-9 * hand);
  }

  progress("lumped load: Cg 0.17 fF, Cc 0.9 fF, pin 0.6 fF");
  EXPECT_NEAR(lumped_load(spef, "v", 0.5, 0.6e-15), (0.17 + 0.5 * 0.9 + 0.6) * 1e-15, 1e-27);
  EXPECT_NEAR(lumped_load(spef, "v", 2, 0.6e-15), (0.17 + 2 * 0.9 + 0.6) * 1e-15, 1e-27);

  progress("node capacitances at k = 1");
  const auto nodes = node_capacitances(spef, "v", 1);
  ASSERT_EQ(nodes.size(), 4u);
  const std::pair<std::string, double> expected[] = {
      {"dv:Y", 0.02}, {"v:1", 0.05 + 0.35}, {"v:2", 0.07 + 0.55}, {"rv:A", 0.03}};
  for (size_t i = 0; i < 4; ++i) {
    EXPECT_EQ(nodes[i].first, expected[i].first);
    EXPECT_NEAR(nodes[i].second, expected[i].second * 1e-15, 1e-27) << expected[i].first;
  }
}

TEST(QaShippedNet, BranchOffThePath) {
  progress("a stub at v:1 loads the shared 0.1 kohm only");
  const std::string text = kSpefHeader + R"(
*D_NET v 0.4
*CONN
*I dv:Y O *D INVx1_ASAP7_75t_R
*I rv:A I *D INVx1_ASAP7_75t_R
*CAP
1 v:1 0.05
2 v:s 0.2
3 rv:A 0.15
*RES
1 dv:Y v:1 0.1
2 v:1 v:s 0.7
3 v:1 rv:A 0.3
*END
)";
  const auto spef = spef::read(text, "stub.spef");
  const double hand = (0.1 * (0.05 + 0.2 + 0.15 + 0.5) + 0.3 * (0.15 + 0.5)) * 1e-12;
  EXPECT_NEAR(elmore_delay(spef, "v", 1, 0.5e-15), hand, 1e-9 * hand);
}

TEST(QaShippedNet, RealNetAtHalfMillerFactor) {
  const std::string path = kSource + "/tests/cases/INVx1_R_M2_s18_l30.spef";
  progress("reading " + path);
  const auto spef = spef::read_file(path);
  const double pin = 0.619928e-15;

  // Sum over the ladder dv:Y, v:1 to v:9 and rv:A, with 10 resistors of 0.138693 kohm
  auto by_hand = [&](double k) {
    std::vector<double> node(11);
    node[0] = 0.0270279 + k * (0.124893 + 0.124893);
    for (size_t i = 1; i <= 9; ++i) node[i] = 0.0540559 + k * (0.249785 + 0.249785);
    node[10] = 0.0270279 + k * (0.124893 + 0.124893) + pin * 1e15;
    double sum = 0;
    for (size_t section = 1; section <= 10; ++section) {
      double downstream = 0;
      for (size_t i = section; i <= 10; ++i) downstream += node[i];
      sum += 0.138693e3 * downstream * 1e-15;
    }
    return sum;
  };

  const double elmore = elmore_delay(spef, "v", 0.5, pin);
  progress("k 0.5: Elmore " + std::to_string(elmore * 1e12) + " ps, by hand " + std::to_string(by_hand(0.5) * 1e12) +
           " ps");
  EXPECT_NEAR(elmore, by_hand(0.5), 1e-9 * by_hand(0.5));

  progress("k 1 against k 2, so that a factor on the coupling shows");
  const double at_one = elmore_delay(spef, "v", 1, pin), at_two = elmore_delay(spef, "v", 2, pin);
  EXPECT_NEAR(at_one, by_hand(1), 1e-9 * by_hand(1));
  EXPECT_NEAR(at_two, by_hand(2), 1e-9 * by_hand(2));
  EXPECT_NEAR(at_two - at_one, by_hand(2) - by_hand(1), 1e-9 * by_hand(1));

  progress("lumped load: Cg 2 x 0.0270279 + 9 x 0.0540559, Cc twice 2 x 0.124893 + 9 x 0.249785");
  const double ground = 2 * 0.0270279 + 9 * 0.0540559;
  const double coupling = 2 * (2 * 0.124893 + 9 * 0.249785);
  for (double k : {0.5, 1.0, 2.0})
    EXPECT_NEAR(lumped_load(spef, "v", k, pin), (ground + k * coupling) * 1e-15 + pin, 1e-9 * 1e-15) << k;
}

TEST(QaShippedNet, NegativeNodeRefused) {
  const auto spef = spef::read(ladder_spef(), "ladder.spef");

  // Expect v:2 to go negative first, at k = -0.07 / 0.55, before v:1 at -0.05 / 0.35
  const double limit = -0.07 / 0.55;
  progress("k just inside the limit " + std::to_string(limit));
  EXPECT_GT(elmore_delay(spef, "v", limit * (1 - 1e-6), 0.6e-15), 0);
  EXPECT_GT(lumped_load(spef, "v", limit * (1 - 1e-6), 0.6e-15), 0);

  progress("k just past it");
  for (const auto& figure : {std::function<void()>([&] { elmore_delay(spef, "v", limit * (1 + 1e-6), 0.6e-15); }),
                             std::function<void()>([&] { lumped_load(spef, "v", limit * (1 + 1e-6), 0.6e-15); })}) {
    const std::string message = failure(figure);
    EXPECT_TRUE(contains(message, "ladder.spef") && contains(message, "net v") && contains(message, "node v:2") &&
                contains(message, "negative"))
        << message;
  }

  progress("the real net at k = -0.375 refuses its driver node first");
  const auto real = spef::read_file(kSource + "/tests/cases/INVx1_R_M2_s18_l30.spef");
  const std::string message = failure([&] { elmore_delay(real, "v", -0.375, 0.6e-15); });
  EXPECT_TRUE(contains(message, "INVx1_R_M2_s18_l30.spef") && contains(message, "node dv:Y")) << message;
}

TEST(QaShippedNet, BrokenNetsFail) {
  const auto good = spef::read(ladder_spef(), "ladder.spef");

  progress("a loop");
  std::string message = failure([&] { elmore_delay(spef::read(ladder_spef(true), "loop.spef"), "v", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "loop.spef:") && contains(message, "net v has a loop"))
      << message;

  progress("a floating capacitor node and a floating resistor island");
  spef::Spef floating = good;
  floating.nets[0].ground.push_back({"v:9", 0.01, 0});
  message = failure([&] { elmore_delay(floating, "v", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "node v:9") && contains(message, "floating")) << message;
  spef::Spef island = good;
  island.nets[0].resistors.push_back({"v:7", "v:8", 0.1, 0});
  message = failure([&] { elmore_delay(island, "v", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "node v:7") && contains(message, "floating")) << message;

  progress("a receiver on no resistor, a second receiver, no resistors");
  spef::Spef cut = good;
  cut.nets[0].resistors.pop_back();
  message = failure([&] { elmore_delay(cut, "v", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "receiver pin rv:A")) << message;
  spef::Spef two = good;
  two.nets[0].connections.push_back({'I', "rx:A", 'I', "INVx1_ASAP7_75t_R", 0});
  message = failure([&] { elmore_delay(two, "v", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "2 receivers") && contains(message, "rx:A")) << message;
  spef::Spef lumped = good;
  lumped.nets[0].resistors.clear();
  message = failure([&] { elmore_delay(lumped, "v", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "no *RES")) << message;

  progress("a missing net, a k that is not a number, a receiver pin of zero");
  message = failure([&] { elmore_delay(good, "w", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "ladder.spef") && contains(message, "no net w")) << message;
  message = failure([&] { lumped_load(good, "w", 1, 0.6e-15); });
  EXPECT_TRUE(contains(message, "no net w")) << message;
  const double nan = std::numeric_limits<double>::quiet_NaN();
  message = failure([&] { elmore_delay(good, "v", nan, 0.6e-15); });
  EXPECT_TRUE(contains(message, "Miller factor")) << message;
  message = failure([&] { lumped_load(good, "v", 1, 0); });
  EXPECT_TRUE(contains(message, "receiver pin capacitance")) << message;
}

// Shipped kit files

TEST(QaShippedKit, InverterTypicalTablesByHand) {
  ShippedLibraries libraries(shipped_record());
  const auto start = std::chrono::steady_clock::now();
  const auto found = libraries.find("TT", "R", "INVx1_ASAP7_75t_R");
  progress("INVx1_ASAP7_75t_R is in " + found.source + " (" +
           std::to_string(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count()) + " s)");
  EXPECT_TRUE(contains(found.source, "INVBUF_RVT_TT")) << found.source;
  const ArcTables arc = find_arc(*found.library, found.source, "INVx1_ASAP7_75t_R", arc_of("A"));

  // Take the corners from the file at slew 20 and 40 ps and load 2.88 and 5.76 fF
  progress("slew 27 ps, load 4.5 fF between the corners at slew 20, 40 ps and load 2.88, 5.76 fF");
  const double rise = blend(27, 20, 40, 4.5, 2.88, 5.76, 21.1646, 32.4575, 28.2361, 39.9619);
  const double fall = blend(27, 20, 40, 4.5, 2.88, 5.76, 18.4017, 27.697, 24.5832, 35.049);
  const double found_rise = delay(arc, Edge::Rise, 27e-12, 4.5e-15);
  const double found_fall = delay(arc, Edge::Fall, 27e-12, 4.5e-15);
  progress("cell_rise " + std::to_string(found_rise * 1e12) + " ps, by hand " + std::to_string(rise) + " ps");
  progress("cell_fall " + std::to_string(found_fall * 1e12) + " ps, by hand " + std::to_string(fall) + " ps");
  EXPECT_NEAR(found_rise, rise * 1e-12, 1e-9 * rise * 1e-12);
  EXPECT_NEAR(found_fall, fall * 1e-12, 1e-9 * fall * 1e-12);

  progress("receiver pin A: rise_capacitance 0.619928 fF, fall_capacitance 0.619647 fF");
  const auto pin_rise = receiver_capacitance(*found.library, found.source, "INVx1_ASAP7_75t_R", "A", Edge::Rise);
  const auto pin_fall = receiver_capacitance(*found.library, found.source, "INVx1_ASAP7_75t_R", "A", Edge::Fall);
  EXPECT_DOUBLE_EQ(pin_rise.value, 0.619928e-15);
  EXPECT_DOUBLE_EQ(pin_fall.value, 0.619647e-15);

  progress("a load past the 46.08 fF table end");
  EXPECT_TRUE(starts_with(failure([&] { delay(arc, Edge::Rise, 27e-12, 56e-15); }), "outside the shipped table"));

  progress("a second look-up parses nothing more");
  const size_t parsed = libraries.parsed_files();
  EXPECT_EQ(libraries.find("TT", "R", "INVx1_ASAP7_75t_R").library, found.library);
  EXPECT_EQ(libraries.parsed_files(), parsed);
}

TEST(QaShippedKit, ExclusiveOrWhenGroups) {
  ShippedLibraries libraries(shipped_record());
  const auto found = libraries.find("TT", "R", "XOR2xp5_ASAP7_75t_R");
  progress("XOR2xp5_ASAP7_75t_R is in " + found.source);
  EXPECT_TRUE(contains(found.source, "SIMPLE_RVT_TT")) << found.source;
  EXPECT_EQ(find_arc(*found.library, found.source, "XOR2xp5_ASAP7_75t_R", arc_of("A", {{"B", true}})).when, "B");
  EXPECT_EQ(find_arc(*found.library, found.source, "XOR2xp5_ASAP7_75t_R", arc_of("A", {{"B", false}})).when, "!B");

  progress("a cell in no file, and a corner that is not listed");
  std::string message = failure([&] { libraries.find("TT", "R", "NOPEx1_ASAP7_75t_R"); });
  EXPECT_TRUE(contains(message, "NOPEx1_ASAP7_75t_R") && contains(message, "INVBUF_RVT_TT")) << message;
  message = failure([&] { libraries.find("SS", "R", "INVx1_ASAP7_75t_R"); });
  EXPECT_TRUE(contains(message, "corner SS flavour R")) << message;

  progress("a listed file that is missing");
  std::map<std::pair<std::string, std::string>, std::vector<std::string>> files;
  files[{"TT", "R"}] = {kSource + "/tests/cases/nokit_TT.lib"};
  ShippedLibraries missing(files);
  message = failure([&] { missing.find("TT", "R", "INVx1_ASAP7_75t_R"); });
  EXPECT_TRUE(contains(message, "nokit_TT.lib")) << message;
}
