// OpenSTA stage tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/files.h"
#include "liberty/liberty.h"
#include "qa/sta.h"
#include "spef/spef.h"

using namespace islet;
using namespace islet::qa;
using measure::Edge;
namespace fs = std::filesystem;

namespace {

const std::string kSource = ISLET_SOURCE_DIR;
const std::string kScript = kSource + "/sta/qa_stage.tcl";
const std::string kCommand = "islet_tests qa";

void progress(const std::string& text) { std::cout << "[qa sta] " << text << std::endl; }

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

// Folder of one test, removed when the test passes
class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("islet_qa_sta_" + std::to_string(getpid())) / name) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() {
    std::error_code ignored;
    if (::testing::Test::HasFailure()) return;
    fs::remove_all(path_, ignored);
    fs::remove(path_.parent_path(), ignored);
  }
  std::string file(const std::string& name) const { return (path_ / name).string(); }
  std::string folder() const { return path_.string(); }

 private:
  fs::path path_;
};

const std::string kHeader = R"(*SPEF "IEEE 1481-1998"
*DESIGN "stage"
*DATE "not recorded"
*VENDOR "islet"
*PROGRAM "islet_tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY
)";

// Victim v of four nodes between aggressors a1 and a2. v:2 has coupling only.
// dv:Y to a1:1 is listed by both nets, v:2 to a2:1 only by a2 and rv:A to
// a1:2 only by a1, so the coupling at each node of v is dv:Y 0.2, v:1 0.7,
// v:2 0.35 and rv:A 0.6 fF over ground parts 0.5, 1, 0 and 0.25 fF.
std::string coupled_spef(double resistance, const std::string& driver, const std::string& receiver_pin = "rv:A") {
  const std::string r = std::to_string(resistance);
  return kHeader + R"(
*D_NET v 3.6
*CONN
*I dv:Y O *D )" + driver + R"(
*I )" + receiver_pin + R"( I *D INV_test
*CAP
1 dv:Y 0.5
2 v:1 1.0
3 )" + receiver_pin + R"( 0.25
4 dv:Y a1:1 0.2
5 v:1 a1:2 0.4
6 v:1 a2:1 0.3
*RES
1 dv:Y v:1 )" + r + R"(
2 v:1 v:2 )" + r + R"(
3 v:2 )" + receiver_pin + " " + r + R"(
*END

*D_NET a1 3.2
*CONN
*I da1:Y O *D INV_test
*I ra1:A I *D INV_test
*CAP
1 a1:1 1
2 a1:2 1
3 a1:1 dv:Y 0.2
4 a1:2 )" + receiver_pin + R"( 0.6
*RES
1 da1:Y a1:1 0.1
2 a1:1 a1:2 0.1
3 a1:2 ra1:A 0.1
*END

*D_NET a2 1.35
*CONN
*I da2:Y O *D INV_test
*I ra2:A I *D INV_test
*CAP
1 a2:1 1
2 a2:1 v:2 0.35
*RES
1 da2:Y a2:1 0.1
2 a2:1 ra2:A 0.1
*END
)";
}

const double kGroundSum = 1.75;    // fF over the nodes of v
const double kCouplingSum = 1.85;  // fF over the nodes of v

// Grounded value of each node of v
std::map<std::string, double> node_values(const spef::Spef& spef) {
  std::map<std::string, double> values;
  for (const auto& cap : spef.net("v")->ground) values[cap.node] += cap.value;
  return values;
}

// Made-up 3x3 table with all corners different and a curvature that bilinear interpolation does not follow
const std::vector<double> kSlewAxis{10, 40, 160};  // ps
const std::vector<double> kLoadAxis{1, 4, 16};     // fF

liberty::Table table(double base, double per_ps, double per_ff, double cross) {
  liberty::Table result;
  result.index1 = kSlewAxis;
  result.index2 = kLoadAxis;
  for (double slew : kSlewAxis)
    for (double load : kLoadAxis)
      result.values.push_back(base + per_ps * slew + per_ff * load + cross * slew * load + 0.3 * load * load);
  return result;
}

liberty::TimingArc timing(const std::string& when, const std::string& sense, double base) {
  liberty::TimingArc arc;
  arc.related_pin = "A";
  arc.when = when;
  arc.sdf_cond = when;
  arc.sense = sense;
  arc.cell_rise = table(base + 9, 0.12, 22, 0.02);
  arc.cell_fall = table(base + 6, 0.09, 15, 0.015);
  arc.rise_transition = table(12, 0.5, 30, 0.01);
  arc.fall_transition = table(10, 0.45, 24, 0.01);
  return arc;
}

// Every input of the test cells. OpenSTA loads a rising driver with the
// receiver's rise_capacitance and a falling one with its fall_capacitance.
const double kPinRise = 1.2, kPinFall = 1.5, kPinCapacitance = 1.35;  // fF

double pin_capacitance(Edge edge) { return edge == Edge::Rise ? kPinRise : kPinFall; }

Edge opposite_edge(Edge edge) { return edge == Edge::Rise ? Edge::Fall : Edge::Rise; }

// Inverter INV_test, and XOR_test whose A arc has a state for each B and a slow default group
std::string test_library(const std::string& inverter_when = "") {
  liberty::LibraryHeader header;
  header.name = "islet_qa_sta_test";
  header.comment = "Written by the ISLET unit tests";
  header.nom_voltage = 0.7;
  header.nom_temperature = 25;
  header.operating_conditions = "PVT_0P7V_25C";

  liberty::CellModel inverter;
  inverter.name = "INV_test";
  inverter.area = 0.05;
  inverter.inputs = {{"A", kPinRise, kPinFall, kPinCapacitance}};
  liberty::OutputPin y;
  y.name = "Y";
  y.function = "!A";
  y.max_capacitance = 16;
  y.timing = {timing(inverter_when, "negative_unate", 0)};
  inverter.outputs = {y};

  liberty::CellModel exclusive;
  exclusive.name = "XOR_test";
  exclusive.area = 0.1;
  exclusive.inputs = {{"A", kPinRise, kPinFall, kPinCapacitance}, {"B", kPinRise, kPinFall, kPinCapacitance}};
  y.function = "(A * !B) + (!A * B)";
  y.timing = {timing("!B", "positive_unate", 20), timing("B", "negative_unate", 60),
              timing("", "non_unate", 400)};
  exclusive.outputs = {y};
  return liberty::write_library(header, {inverter, exclusive});
}

// Cell rise or fall table of a timing group, read back from the written library
liberty::Table read_back(const std::string& library, const std::string& cell, const std::string& when,
                         Edge edge) {
  const liberty::Group root = liberty::parse(library, "test.lib");
  const liberty::Group* output = root.child("cell", cell)->child("pin", "Y");
  for (const auto* group : output->children("timing")) {
    const std::string* group_when = group->attribute("when");
    if ((group_when ? *group_when : "") != when) continue;
    const std::string type = edge == Edge::Rise ? "cell_rise" : "cell_fall";
    return liberty::read_table(*group->children(type).at(0), cell + " " + type);
  }
  ADD_FAILURE() << "no timing group when " << when << " in " << cell;
  return {};
}

StageNetlist stage_of(const std::string& design, const std::string& driver, const std::map<std::string, bool>& sides) {
  StageNetlist stage;
  stage.design = design;
  stage.driver = driver;
  stage.arc.input = "A";
  stage.arc.output = "Y";
  stage.arc.side = sides;
  stage.receiver = "INV_test";
  stage.receiver_input = "A";
  stage.receiver_output = "Y";
  return stage;
}

// Run of one stage on the test library, one grounded SPEF per named k
StaRun test_run(const Scratch& scratch, const std::string& driver, const std::map<std::string, bool>& sides,
                double resistance, const std::vector<std::pair<std::string, double>>& factors,
                const std::vector<double>& slews_ps) {
  const std::string library = scratch.file("test.lib");
  if (!file_exists(library)) write_file_atomic(library, test_library());
  const spef::Spef coupled = spef::read(coupled_spef(resistance, driver), "coupled.spef");
  StaRun run;
  run.libraries = {library};
  run.design = "stage";
  run.verilog = stage_verilog(stage_of(run.design, driver, sides), kCommand);
  for (const auto& [mode, k] : factors) run.spefs.push_back({mode, grounded_spef(coupled, "v", k, kCommand)});
  for (double slew : slews_ps) run.slews.push_back(slew * 1e-12);
  run.driver_pin = "dv/Y";
  run.receiver_pin = "rv/A";
  run.script = kScript;
  return run;
}

// Elmore delay in ps from dv:Y to rv:A along the chain of v, three equal resistors in kohm
double hand_elmore(const spef::Spef& grounded, double resistance, Edge edge) {
  const auto values = node_values(grounded);
  const double c1 = values.at("v:1"), c2 = values.at("v:2"), c3 = values.at("rv:A") + pin_capacitance(edge);
  return resistance * (c1 + c2 + c3) + resistance * (c2 + c3) + resistance * c3;
}

double total_load(double k, Edge edge) { return kGroundSum + k * kCouplingSum + pin_capacitance(edge); }

}  // namespace

// Ground and coupling at each node of v, for two factors
TEST(QaSta, GroundedSpefValuesAtEachNode) {
  const spef::Spef coupled = spef::read(coupled_spef(0.1, "INV_test"), "coupled.spef");
  const std::map<double, std::map<std::string, double>> expected = {
      {0.5, {{"dv:Y", 0.6}, {"v:1", 1.35}, {"v:2", 0.175}, {"rv:A", 0.55}}},
      {2, {{"dv:Y", 0.9}, {"v:1", 2.4}, {"v:2", 0.7}, {"rv:A", 1.45}}}};
  for (const auto& [k, nodes] : expected) {
    progress("k = " + std::to_string(k));
    const spef::Spef grounded = grounded_spef(coupled, "v", k, kCommand);
    ASSERT_EQ(grounded.nets.size(), 1u);
    const spef::Net& net = grounded.nets[0];
    EXPECT_EQ(net.name, "v");
    EXPECT_TRUE(net.coupling.empty());
    EXPECT_EQ(net.resistors.size(), 3u);
    EXPECT_EQ(net.connections.size(), 2u);
    const auto values = node_values(grounded);
    EXPECT_EQ(values.size(), nodes.size());
    double total = 0;
    for (const auto& [node, value] : nodes) {
      ASSERT_TRUE(values.count(node)) << node;
      EXPECT_NEAR(values.at(node), value, 1e-12) << node;
      progress("  " + node + " " + std::to_string(values.at(node)) + " fF, by hand " + std::to_string(value));
      total += value;
    }
    EXPECT_NEAR(net.total_cap, total, 1e-12);
    EXPECT_NEAR(total, kGroundSum + k * kCouplingSum, 1e-12);

    // Read the written file back
    const std::string text = spef::write(grounded);
    EXPECT_TRUE(contains(text, "// Written by `" + kCommand + "`; do not edit\n")) << text;
    EXPECT_TRUE(contains(text, "*PROGRAM \"" + kCommand + "\"")) << text;
    const spef::Spef again = spef::read(text, "grounded.spef");
    EXPECT_EQ(node_values(again), values);
    EXPECT_TRUE(spef::couplings(again, "v").empty());
  }
}

// A node that k takes below zero names the SPEF, net and node
TEST(QaSta, GroundedSpefRefusesNegativeNode) {
  const spef::Spef coupled = spef::read(coupled_spef(0.1, "INV_test"), "coupled.spef");

  // v:2 has no ground part, so k = 0 is its limit
  progress("k = 0 leaves v:2 at zero");
  EXPECT_EQ(node_values(grounded_spef(coupled, "v", 0, kCommand)).at("v:2"), 0.0);
  std::string message = failure([&] { grounded_spef(coupled, "v", -1e-9, kCommand); });
  EXPECT_TRUE(contains(message, "coupled.spef")) << message;
  EXPECT_TRUE(contains(message, "net v node v:2")) << message;
  EXPECT_TRUE(contains(message, "negative")) << message;

  // v:1 is the first node in order to go below zero at k = -1.5
  message = failure([&] { grounded_spef(coupled, "v", -1.5, kCommand); });
  EXPECT_TRUE(contains(message, "coupled.spef:22: net v node v:1")) << message;

  // refuse a missing net and a factor that is not finite
  message = failure([&] { grounded_spef(coupled, "w", 1, kCommand); });
  EXPECT_TRUE(contains(message, "coupled.spef") && contains(message, "no net w")) << message;
  message = failure([&] { grounded_spef(coupled, "v", std::numeric_limits<double>::quiet_NaN(), kCommand); });
  EXPECT_TRUE(contains(message, "coupled.spef") && contains(message, "not finite")) << message;
}

// Stage netlist with the side inputs tied
TEST(QaSta, StageVerilogText) {
  StageNetlist stage = stage_of("stage_xor", "XOR_test", {{"B", false}});
  stage.receiver = "NAND_test";
  stage.receiver_sides = {{"B", true}};
  const std::string text = stage_verilog(stage, kCommand);
  progress("stage netlist:\n" + text);
  EXPECT_EQ(text,
            "// Written by `islet_tests qa`; do not edit\n"
            "// Stage stage_xor: XOR_test drives v from A with B = 0 into NAND_test\n"
            "module stage_xor (in_v, out_v);\n"
            "  input in_v;\n"
            "  output out_v;\n"
            "  wire v;\n"
            "\n"
            "  XOR_test dv (.A(in_v), .B(1'b0), .Y(v));\n"
            "  NAND_test rv (.A(v), .B(1'b1), .Y(out_v));\n"
            "endmodule\n");

  // refuse a pin given twice and names that are not identifiers
  StageNetlist twice = stage;
  twice.arc.side = {{"A", true}};
  EXPECT_TRUE(contains(failure([&] { stage_verilog(twice, kCommand); }), "pin A of XOR_test is given twice"));
  StageNetlist spaced = stage;
  spaced.receiver_input = "A B";
  EXPECT_TRUE(contains(failure([&] { stage_verilog(spaced, kCommand); }), "\"A B\""));
  StageNetlist unnamed = stage;
  unnamed.driver = "";
  EXPECT_TRUE(contains(failure([&] { stage_verilog(unnamed, kCommand); }), "driver cell"));
}

// OpenSTA's arrival against the table lookup at the total load plus the Elmore delay.
// The wire resistance is small against the driver's, so OpenSTA's Ceff is the total
// load and its wire delay the Elmore delay. Two loads and two slews cover the first
// and last interval of both axes, off the grid.
TEST(QaSta, ArrivalIsTableLookupPlusElmore) {
  Scratch scratch("hand");
  const double resistance = 0.004;  // kohm per section
  const std::vector<std::pair<std::string, double>> factors = {{"quiet", 0.3}, {"anti", 3}};
  const std::vector<double> slews = {25, 100};
  const StaRun run = test_run(scratch, "INV_test", {}, resistance, factors, slews);
  const StaResult result = run_sta(run, scratch.folder());
  progress("sta ran in " + std::to_string(result.seconds) + " s, " + result.log);
  ASSERT_EQ(result.arrivals.size(), 8u);

  const std::string library = read_file(scratch.file("test.lib"));
  for (size_t m = 0; m < factors.size(); ++m) {
    const auto& [mode, k] = factors[m];
    for (size_t s = 0; s < slews.size(); ++s)
      for (Edge edge : {Edge::Rise, Edge::Fall}) {
        const double load = total_load(k, edge);
        const double elmore = hand_elmore(run.spefs[m].spef, resistance, edge);
        const StaArrival& arrival = result.at(mode, s, edge);
        const liberty::Table cell = read_back(library, "INV_test", "", edge);
        const liberty::Table other = read_back(library, "INV_test", "", opposite_edge(edge));
        const double hand = cell.lookup(slews[s], load) + elmore;
        const double sta = arrival.receiver * 1e12;
        const double wire = (arrival.receiver - arrival.driver) * 1e12;
        char line[240];
        std::snprintf(line, sizeof line,
                      "%s slew %g ps %s: load %.4f fF, OpenSTA %.5f ps, table %.5f + Elmore %.5f = %.5f ps, "
                      "wire %.5f ps",
                      mode.c_str(), slews[s], edge == Edge::Rise ? "rise" : "fall", load, sta,
                      cell.lookup(slews[s], load), elmore, hand, wire);
        progress(line);
        EXPECT_NEAR(sta, hand, 0.01) << line;
        EXPECT_NEAR(wire, elmore, 0.01 * elmore + 1e-4) << line;

        // The tolerance must tell a doubled coupling, a swapped edge and the other pin capacitance apart
        EXPECT_GT(std::fabs(cell.lookup(slews[s], load + k * kCouplingSum) - cell.lookup(slews[s], load)), 1.0);
        EXPECT_GT(std::fabs(other.lookup(slews[s], load) - cell.lookup(slews[s], load)), 1.0);
        const double other_load = load - pin_capacitance(edge) + pin_capacitance(opposite_edge(edge));
        EXPECT_GT(std::fabs(cell.lookup(slews[s], other_load) - cell.lookup(slews[s], load)), 1.0);
        EXPECT_GT(elmore, 0.01);
      }
  }

  // Give the modes in the other order; read_spef replaces the parasitics of v
  StaRun swapped = run;
  std::swap(swapped.spefs[0], swapped.spefs[1]);
  const StaResult again = run_sta(swapped, scratch.folder());
  for (const auto& arrival : result.arrivals) {
    const StaArrival& other = again.at(arrival.mode, arrival.slew, arrival.edge);
    EXPECT_NEAR(other.receiver, arrival.receiver, 1e-18) << arrival.mode;
    EXPECT_NEAR(other.driver, arrival.driver, 1e-18) << arrival.mode;
  }
  progress("modes in the other order give the same arrivals");
}

// A side input tied to 0 or 1 selects the timing group whose when matches, never the slow default group
TEST(QaSta, TiedSideSelectsConditionalArc) {
  Scratch scratch("conditional");
  const double resistance = 0.004;
  const double k = 1;
  const double slew = 70;
  const std::string library = test_library();
  for (const auto& [side, when] : std::vector<std::pair<bool, std::string>>{{false, "!B"}, {true, "B"}}) {
    const StaRun run = test_run(scratch, "XOR_test", {{"B", side}}, resistance, {{"quiet", k}}, {slew});
    const StaResult result = run_sta(run, scratch.folder());
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      const double sta = result.at("quiet", 0, edge).driver * 1e12;
      const double hand = read_back(library, "XOR_test", when, edge).lookup(slew, total_load(k, edge));
      const double slow = read_back(library, "XOR_test", "", edge).lookup(slew, total_load(k, edge));
      progress("B = " + std::to_string(side) + (edge == Edge::Rise ? " rise" : " fall") + ": OpenSTA " +
               std::to_string(sta) + " ps, group when " + when + " " + std::to_string(hand) +
               " ps, default group " + std::to_string(slow) + " ps");
      EXPECT_NEAR(sta, hand, 0.01);
      EXPECT_GT(slow - hand, 100);
    }
  }
}

// The ISLET library on a generated net, three modes in one process
TEST(QaSta, IsletLibraryOnGeneratedNet) {
  Scratch scratch("islet");
  const std::string name = "INVx1_R_M2_s18_l30";
  const spef::Spef coupled = spef::read_file(kSource + "/tests/cases/" + name + ".spef");
  StageNetlist stage;
  stage.design = name;
  stage.driver = stage.receiver = "INVx1_ASAP7_75t_R";
  stage.arc.input = stage.receiver_input = "A";
  stage.arc.output = stage.receiver_output = "Y";
  StaRun run;
  run.libraries = {kSource + "/tests/fixtures/islet_R_tt.lib"};
  run.design = name;
  run.verilog = stage_verilog(stage, kCommand);
  const std::vector<std::pair<std::string, double>> factors = {{"in", 0}, {"quiet", 1}, {"anti", 2}};
  for (const auto& [mode, k] : factors) run.spefs.push_back({mode, grounded_spef(coupled, "v", k, kCommand)});
  run.slews = {10e-12, 50e-12, 150e-12};
  run.driver_pin = "dv/Y";
  run.receiver_pin = "rv/A";
  run.script = kScript;
  const StaResult result = run_sta(run, scratch.folder());
  progress("sta read " + run.libraries[0] + " and ran 3 modes x 3 slews in " + std::to_string(result.seconds) + " s");

  // Arrivals grow with k at every slew and edge, and the wire takes time
  for (size_t s = 0; s < run.slews.size(); ++s)
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
      std::string line = "slew " + std::to_string(run.slews[s] * 1e12) + " ps " +
                         (edge == Edge::Rise ? "rise" : "fall");
      double previous = 0;
      for (const auto& [mode, k] : factors) {
        const StaArrival& arrival = result.at(mode, s, edge);
        line += ", " + mode + " " + std::to_string(arrival.receiver * 1e12) + " ps";
        EXPECT_GT(arrival.receiver, previous) << mode;
        EXPECT_GT(arrival.receiver, arrival.driver) << mode;
        previous = arrival.receiver;
      }
      progress(line);
    }
}

// Warnings, a failed script and garbled output fail the whole run, naming the log
TEST(QaSta, WarningInLibertyFailsNamingTheLog) {
  Scratch scratch("liberty_warning");
  StaRun run = test_run(scratch, "INV_test", {}, 0.004, {{"quiet", 1}}, {25});
  write_file_atomic(run.libraries[0], test_library("Q"));
  const std::string message = failure([&] { run_sta(run, scratch.folder()); });
  EXPECT_TRUE(contains(message, scratch.file("sta.log") + ":1: ")) << message;
  EXPECT_TRUE(contains(message, "Warning")) << message;
  EXPECT_TRUE(contains(message, "unknown port Q")) << message;
}

TEST(QaSta, SpefNamingUnknownPinFails) {
  Scratch scratch("unknown_pin");
  StaRun run = test_run(scratch, "INV_test", {}, 0.004, {{"quiet", 1}}, {25});
  const spef::Spef coupled = spef::read(coupled_spef(0.004, "INV_test", "rv:B"), "coupled.spef");
  run.spefs = {{"quiet", grounded_spef(coupled, "v", 1, kCommand)}};
  const std::string message = failure([&] { run_sta(run, scratch.folder()); });
  EXPECT_TRUE(contains(message, scratch.file("sta.log") + ":")) << message;
  EXPECT_TRUE(contains(message, "rv:B not found")) << message;
}

TEST(QaSta, SpefLeavingTheStageUnannotatedFails) {
  Scratch scratch("cut");
  StaRun run = test_run(scratch, "INV_test", {}, 0.004, {{"quiet", 1}}, {25});
  spef::Net& net = run.spefs[0].spef.nets[0];
  net.resistors.pop_back();
  std::string message = failure([&] { run_sta(run, scratch.folder()); });
  EXPECT_TRUE(contains(message, scratch.file("sta.log") + ":")) << message;
  EXPECT_TRUE(contains(message, "leaves a load of some net unconnected")) << message;

  // a SPEF of the receiver's output net alone leaves the driver unannotated
  spef::Net output;
  output.name = "out_v";
  output.connections = {{'I', "rv:Y", 'O', "INV_test", 0}, {'P', "out_v", 'O', "", 0}};
  output.ground = {{"rv:Y", 0.5, 0}, {"out_v", 0.5, 0}};
  output.resistors = {{"rv:Y", "out_v", 0.01, 0}};
  output.total_cap = 1;
  run.spefs[0].spef.nets = {output};
  message = failure([&] { run_sta(run, scratch.folder()); });
  EXPECT_TRUE(contains(message, scratch.file("sta.log") + ":")) << message;
  EXPECT_TRUE(contains(message, "does not annotate the net of dv/Y")) << message;
}

TEST(QaSta, MissingInputsFail) {
  Scratch scratch("missing");
  const StaRun good = test_run(scratch, "INV_test", {}, 0.004, {{"quiet", 1}}, {25});

  StaRun run = good;
  run.libraries.push_back(scratch.file("nokit.lib"));
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), scratch.file("nokit.lib")));
  run = good;
  run.script = scratch.file("none.tcl");
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), scratch.file("none.tcl")));
  run = good;
  run.slews = {};
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), "no input slew"));
  run.slews = {0};
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), "not positive"));
  run = good;
  run.spefs.push_back(run.spefs[0]);
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), "mode quiet is given twice"));
  run.spefs = {{"quiet mode", good.spefs[0].spef}};
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), "\"quiet mode\""));
  run.spefs = {};
  EXPECT_TRUE(contains(failure([&] { run_sta(run, scratch.folder()); }), "no SPEF"));
  run = good;
  run.receiver_pin = "rv/Q";
  const std::string message = failure([&] { run_sta(run, scratch.folder()); });
  EXPECT_TRUE(contains(message, scratch.file("sta.log") + ":") && contains(message, "rv/Q")) << message;
}

TEST(QaSta, MissingToolFails) {
  Scratch scratch("no_tool");
  const StaRun run = test_run(scratch, "INV_test", {}, 0.004, {{"quiet", 1}}, {25});
  const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
  ::setenv("PATH", scratch.folder().c_str(), 1);
  const std::string message = failure([&] { run_sta(run, scratch.folder()); });
  ::setenv("PATH", path.c_str(), 1);
  EXPECT_TRUE(contains(message, "sta is not on PATH")) << message;
}

// Scripts standing in for qa_stage.tcl, each with one fault in its output
TEST(QaSta, BrokenOutputFails) {
  Scratch scratch("output");
  const StaRun good = test_run(scratch, "INV_test", {}, 0.004, {{"quiet", 1}}, {25});
  const std::string rise = "puts \"arrival quiet 0 25 rise 40.5 38.25\"\n";
  const std::string fall = "puts \"arrival quiet 0 25 fall 35.5 33.25\"\n";
  const std::vector<std::pair<std::string, std::string>> cases = {
      {rise + fall + "exit 3\n", "exited with status 3"},
      {rise + fall, "done line"},
      {rise + "puts done\n", "no fall arrival for mode quiet at slew 0"},
      {rise + "puts \"arrival quiet 0 25 fall 35.5\"\nputs done\n", "sta.log:2: garbled arrival line"},
      {rise + "puts \"arrival quiet 0 25 fall -INF 33.25\"\nputs done\n", "sta.log:2: arrival is not a finite number"},
      {rise + "puts \"arrival in 0 25 fall 35.5 33.25\"\nputs done\n", "sta.log:2: arrival of a mode"},
      {rise + "puts \"arrival quiet 1 25 fall 35.5 33.25\"\nputs done\n", "sta.log:2: arrival of a slew"},
      {rise + "puts \"arrival quiet 0 30 fall 35.5 33.25\"\nputs done\n", "sta.log:2: slew 30 ps is not slew 0"},
      {rise + rise + fall + "puts done\n", "sta.log:2: second arrival"},
      {rise + "puts \"Error: made up\"\n" + fall + "puts done\n", "sta.log:2: OpenSTA reported: Error: made up"}};
  for (size_t i = 0; i < cases.size(); ++i) {
    StaRun run = good;
    run.script = scratch.file("fault" + std::to_string(i) + ".tcl");
    write_file_atomic(run.script, cases[i].first);
    const std::string message = failure([&] { run_sta(run, scratch.folder()); });
    EXPECT_TRUE(contains(message, cases[i].second)) << message;
  }

  // The same lines with the end line pass
  StaRun run = good;
  run.script = scratch.file("whole.tcl");
  write_file_atomic(run.script, rise + fall + "puts done\n");
  const StaResult result = run_sta(run, scratch.folder());
  EXPECT_DOUBLE_EQ(result.at("quiet", 0, Edge::Fall).receiver, 35.5e-12);
  EXPECT_DOUBLE_EQ(result.at("quiet", 0, Edge::Rise).driver, 38.25e-12);
  EXPECT_TRUE(contains(failure([&] { result.at("in", 0, Edge::Rise); }), "no rise arrival for mode in"));
}
