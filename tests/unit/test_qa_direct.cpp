// Direct ngspice reference of one stage
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>

#include "char/logic.h"
#include "common/error.h"
#include "common/files.h"
#include "engine/engine.h"
#include "kit_fixture.h"
#include "kit/kit.h"
#include "qa/direct.h"
#include "spef/spef.h"
#include "wire/nets.h"

namespace fs = std::filesystem;
using namespace islet;

namespace {

const std::string kSource = ISLET_SOURCE_DIR;
const std::string kNet = "INVx1_R_M2_s18_l30";
const std::string kNandNet = "NAND2xp5_R_M2_s18_l20";
const std::string kInverter = "INVx1_ASAP7_75t_R";
const std::string kNand = "NAND2xp5_ASAP7_75t_R";
const std::string kXor = "XOR2xp5_ASAP7_75t_R";

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const spef::Spef& net_of(const std::string& name) {
  static std::map<std::string, spef::Spef> nets;
  auto found = nets.find(name);
  if (found == nets.end())
    found = nets.emplace(name, spef::read_file(kSource + "/tests/cases/" + name + ".spef")).first;
  return found->second;
}

// A net of the cases with another driver cell on its three lines
const spef::Spef& driven_by(const std::string& name, const std::string& driver) {
  static std::map<std::pair<std::string, std::string>, spef::Spef> nets;
  auto found = nets.find({name, driver});
  if (found != nets.end()) return found->second;
  spef::Spef spef = net_of(name);
  for (auto& net : spef.nets)
    for (auto& connection : net.connections)
      if (connection.direction == 'O') connection.cell = driver;
  return nets.emplace(std::make_pair(name, driver), spef).first->second;
}

kit::CellRecord cell_of(const std::string& name, const std::vector<std::string>& inputs,
                        const std::map<std::string, std::string>& functions) {
  kit::CellRecord cell;
  cell.name = name;
  cell.inputs = inputs;
  cell.ports = {"VSS", "VDD"};
  for (const auto& input : inputs) cell.ports.push_back(input);
  for (const auto& [output, function] : functions) {
    cell.outputs.push_back(output);
    cell.ports.push_back(output);
  }
  cell.functions = functions;
  cell.netlist = "/kit/" + name + ".sp";
  cell.delay_index["TT"] = {"delay_template", {5, 10, 20, 40, 80, 160, 320},
                            {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}};
  for (const auto& input : inputs) cell.pin_capacitance["TT"][input] = 0.6;
  return cell;
}

// Hand-made kit record at TT with the kit's functions and thresholds, no files read
kit::KitRecord fake_kit() {
  kit::KitRecord record;
  kit::CornerRecord corner;
  corner.name = "TT";
  corner.model_copy = "/kit/7nm_TT.pm";
  auto& conventions = corner.conventions;
  conventions.corner = "TT";
  conventions.nom_voltage = 0.7;
  conventions.nom_temperature = 25;
  conventions.input_threshold_pct_rise = conventions.input_threshold_pct_fall = 50;
  conventions.output_threshold_pct_rise = conventions.output_threshold_pct_fall = 50;
  conventions.slew_lower_threshold_pct_rise = conventions.slew_lower_threshold_pct_fall = 10;
  conventions.slew_upper_threshold_pct_rise = conventions.slew_upper_threshold_pct_fall = 90;
  conventions.slew_derate_from_library = 1;
  conventions.time_scale = 1e-12;
  conventions.capacitance_scale = 1e-15;
  record.corners.push_back(corner);
  record.osdi = "/kit/bsimcmg.osdi";
  for (const auto& cell : {cell_of(kInverter, {"A"}, {{"Y", "!A"}}),
                           cell_of(kNand, {"A", "B"}, {{"Y", "(!A) + (!B)"}}),
                           cell_of(kXor, {"A", "B"}, {{"Y", "(A * !B) + (!A * B)"}})})
    record.cells[cell.name] = cell;
  return record;
}

// Arc of a cell from its function, by input and when
logic::ArcState arc_of(const kit::CellRecord& cell, const std::string& input, const std::string& when = "") {
  const auto function = logic::Function::parse(cell.functions.at("Y"));
  for (const auto& arc : logic::derive_arcs("Y", function, cell.inputs))
    if (arc.input == input && arc.when == when) return arc;
  throw Error(cell.name + " has no arc from " + input + " when " + when);
}

qa::StageSpec stage_of(const kit::KitRecord& kit, const std::string& driver, const std::string& net,
                       const std::string& input = "A", const std::string& when = "") {
  return {net, &net_of(net), driver, arc_of(kit.cell(driver), input, when), kInverter, "A", "TT"};
}

engine::Job job_of(const qa::StageSpec& stage, qa::Mode mode, const std::vector<double>& slews = {20e-12},
                   const kit::KitRecord& kit = fake_kit()) {
  return qa::direct_job(kit, stage, mode, slews, qa::DirectSettings{}, {}, kSource + "/decks");
}

// Text of one subcircuit of a deck, empty when it has none
std::string subckt_of(const std::string& deck, const std::string& name) {
  const size_t start = deck.find(".subckt " + name + " ");
  const size_t end = deck.find(".ends " + name + "\n", start);
  if (start == std::string::npos || end == std::string::npos) return "";
  return deck.substr(start, end - start);
}

// Capacitors of a subcircuit: grounded by node, and coupling in all, F
struct Capacitors {
  std::map<std::string, double> grounded;
  double coupling = 0;
};

Capacitors capacitors_of(const std::string& subckt) {
  Capacitors capacitors;
  std::istringstream lines(subckt);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.empty() || line[0] != 'c') continue;
    std::istringstream words(line);
    std::string name, a, b;
    double value = 0;
    words >> name >> a >> b >> value;
    if (b == "0")
      capacitors.grounded[a] += value;
    else
      capacitors.coupling += value;
  }
  return capacitors;
}

// SPICE node of a SPEF node, as the ladder names it
std::string ladder_node(const std::string& node) {
  std::string name = "n_" + node;
  for (auto& c : name)
    if (c == ':') c = '_';
  return name;
}

// Totals of one net of a SPEF, F: its ground, its nodes, and its coupling to the victim
struct NetTotals {
  double ground = 0, coupling = 0;
  std::set<std::string> nodes;
};

NetTotals totals_of(const spef::Spef& spef, const std::string& name) {
  NetTotals totals;
  for (const auto& cap : spef.net(name)->ground) {
    totals.ground += cap.value * spef.capacitance.si;
    totals.nodes.insert(ladder_node(cap.node));
  }
  for (const auto& cap : spef::couplings(spef, name))
    if (name == "v" || cap.other.rfind("v:", 0) == 0 || cap.other.rfind("dv:", 0) == 0 ||
        cap.other.rfind("rv:", 0) == 0)
      totals.coupling += cap.value * spef.capacitance.si;
  return totals;
}

double sum_of(const std::map<std::string, double>& values, const std::set<std::string>& nodes) {
  double sum = 0;
  for (const auto& [node, value] : values)
    if (nodes.count(node)) sum += value;
  return sum;
}

// Piecewise-linear wave through (time, value) corners
double pwl(const std::vector<std::pair<double, double>>& corners, double t) {
  if (t <= corners.front().first) return corners.front().second;
  for (size_t i = 1; i < corners.size(); ++i)
    if (t <= corners[i].first) {
      const auto& [t0, v0] = corners[i - 1];
      const auto& [t1, v1] = corners[i];
      return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    }
  return corners.back().second;
}

// Point of a made-up stage: the input ramps up at 20 ps and down at 500 ps,
// each over 1.25 slew times `stretch`; the pin leaves `start` 10 ps after
// each ramp starts, reaching `middle` over 40 ps and `end` over 60 ps
struct Made {
  double slew = 20e-12, stretch = 1;
  double start = 0.7, middle = 0, end = 0.7;
};

engine::PointResult made_point(const Made& made) {
  const double ps = 1e-12, vdd = 0.7, ramp = 1.25 * made.slew * made.stretch;
  const double t1 = 20 * ps, t2 = 500 * ps, stop = 1000 * ps;
  const std::vector<std::pair<double, double>> input = {{0, 0}, {t1, 0}, {t1 + ramp, vdd}, {t2, vdd}, {t2 + ramp, 0}};
  const std::vector<std::pair<double, double>> pin = {{0, made.start},
                                                      {t1 + 10 * ps, made.start},
                                                      {t1 + 50 * ps, made.middle},
                                                      {t2 + 10 * ps, made.middle},
                                                      {t2 + 70 * ps, made.end}};
  engine::PointResult result;
  result.ok = true;
  auto& time = result.vectors["time"];
  for (int k = 0; k <= 10000; ++k) time.push_back(k * stop / 10000);
  for (double t : time) {
    result.vectors["v(in)"].push_back(pwl(input, t));
    result.vectors["v(v_far)"].push_back(pwl(pin, t));
  }
  return result;
}

// Real kit: INVx1 in R at TT and SS, with M2 at 0.018 um for the slowest net
const test_kit::KitFixture& kit_fixture() {
  static const test_kit::KitFixture fixture =
      test_kit::import_fixture("direct", {"INVx1"}, {"TT", "SS"}, {{"M2", 0.018}});
  return fixture;
}

// Run one stage in some modes through a pool of two workers and measure each point
std::vector<qa::DirectFigures> run_direct(const qa::StageSpec& stage, const std::vector<qa::Mode>& modes,
                                          double slew, const qa::DirectSettings& settings, const std::string& tag) {
  const auto& fixture = kit_fixture();
  engine::PoolOptions options;
  options.jobs = 2;
  options.worker_binary = ISLET_BINARY;
  options.run_root = (fixture.folder / tag / "run").string();
  options.cache_dir = (fixture.folder / tag / "cache").string();
  options.osdi = fixture.record.osdi;
  options.use_cache = false;
  engine::Pool pool(options);
  std::vector<engine::Job> jobs;
  for (qa::Mode mode : modes)
    jobs.push_back(qa::direct_job(fixture.record, stage, mode, {slew}, settings, {}, kSource + "/decks"));
  const auto results = pool.run(jobs);
  std::vector<qa::DirectFigures> figures;
  const auto& conventions = fixture.record.corner(stage.corner).conventions;
  for (size_t i = 0; i < jobs.size(); ++i) {
    const auto& point = results[i].at(0);
    if (!point.ok) throw Error(jobs[i].name + " failed: " + point.reason);
    figures.push_back(qa::measure_direct(point, conventions, stage, slew, settings));
    std::printf("direct: %s at %.4g ps: fall %.4f ps (slew %.4f), rise %.4f ps (slew %.4f), %.2f s of analysis\n",
                jobs[i].name.c_str(), slew * 1e12, figures.back().fall.delay * 1e12, figures.back().fall.slew * 1e12,
                figures.back().rise.delay * 1e12, figures.back().rise.slew * 1e12, point.stats.analysis_seconds);
  }
  std::fflush(stdout);
  return figures;
}

// Times of a batch run's .meas lines by name
std::map<std::string, double> measures_of(const std::string& output, const std::vector<std::string>& names) {
  std::map<std::string, double> values;
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string name, equals;
    double value = 0;
    if (words >> name >> equals >> value && equals == "=") values[name] = value;
  }
  for (const auto& name : names)
    if (!values.count(name)) throw Error("batch ngspice printed no " + name + ":\n" + output);
  return values;
}

// The stage of a mode written out by hand, without the template or the ladder
// writer, run in batch ngspice: rising input at 50 ps, falling at 1.2 ns
qa::DirectFigures batch_figures(const spef::Spef& spef, qa::Mode mode, double slew) {
  const auto& fixture = kit_fixture();
  const auto& corner = fixture.record.corner("TT");
  const auto& cell = fixture.record.cell(kInverter);
  const double vdd = corner.conventions.nom_voltage, ps = 1e-12;
  char line[512];
  std::string deck = "* batch check of " + kNet + " " + qa::mode_name(mode) + "\n";
  deck += ".include \"" + corner.model_copy + "\"\n.include \"" + cell.netlist + "\"\n";
  std::snprintf(line, sizeof line, ".temp %g\nvdd vdd 0 %g\nvss vss 0 0\n", corner.conventions.nom_temperature, vdd);
  deck += line;

  // Input ramps whose 10-90 time is the slew
  const double ramp = slew / 0.8;
  std::snprintf(line, sizeof line, "vin in 0 pwl(0 0 %.12g %.12g %.12g %.12g %.12g %.12g %.12g %.12g)\n", 50 * ps, 0.0,
                50 * ps + ramp, vdd, 1200 * ps, vdd, 1200 * ps + ramp, 0.0);
  deck += line;

  // Aggressor inputs; an INVx1 aggressor is held low by a high input
  for (const std::string name : {"a1", "a2"}) {
    if (mode == qa::Mode::InPhase) deck += "b" + name + " " + name + "in 0 v = v(in)\n";
    if (mode == qa::Mode::AntiPhase) deck += "b" + name + " " + name + "in 0 v = 0.7 - v(in)\n";
    if (mode == qa::Mode::Quiet) deck += "v" + name + " " + name + "in 0 0.7\n";
  }

  // Drivers and receivers, INVx1 ports VSS VDD A Y
  deck += "xdv vss vdd in vnear INVx1_ASAP7_75t_R\nxda1 vss vdd a1in a1near INVx1_ASAP7_75t_R\n"
          "xda2 vss vdd a2in a2near INVx1_ASAP7_75t_R\n";
  deck += "xrv vss vdd vfar rvout INVx1_ASAP7_75t_R\nxra1 vss vdd a1far ra1out INVx1_ASAP7_75t_R\n"
          "xra2 vss vdd a2far ra2out INVx1_ASAP7_75t_R\n";

  // Every resistor and capacitor of the SPEF, each coupling capacitor once,
  // and the outer side of each aggressor: Cc held quiet, none in phase, 2 Cc against
  const std::map<std::string, std::string> pins = {{"dv:Y", "vnear"},  {"rv:A", "vfar"},   {"da1:Y", "a1near"},
                                                   {"ra1:A", "a1far"}, {"da2:Y", "a2near"}, {"ra2:A", "a2far"}};
  auto node = [&](const std::string& name) {
    auto pin = pins.find(name);
    if (pin != pins.end()) return pin->second;
    std::string text = name;
    for (auto& c : text)
      if (c == ':') c = '_';
    return text;
  };
  const double outer = mode == qa::Mode::Quiet ? 1 : mode == qa::Mode::AntiPhase ? 2 : 0;
  const double farad = spef.capacitance.si, ohm = spef.resistance.si;
  std::set<std::set<std::string>> placed;
  int count = 0;
  for (const auto& net : spef.nets) {
    for (const auto& resistor : net.resistors) {
      std::snprintf(line, sizeof line, "r%d %s %s %.12g\n", ++count, node(resistor.from).c_str(),
                    node(resistor.to).c_str(), resistor.value * ohm);
      deck += line;
    }
    for (const auto& cap : net.ground) {
      std::snprintf(line, sizeof line, "c%d %s 0 %.12g\n", ++count, node(cap.node).c_str(), cap.value * farad);
      deck += line;
    }
    for (const auto& cap : net.coupling) {
      if (!placed.insert({cap.node, cap.other}).second) continue;
      std::snprintf(line, sizeof line, "c%d %s %s %.12g\n", ++count, node(cap.node).c_str(), node(cap.other).c_str(),
                    cap.value * farad);
      deck += line;
    }
  }
  for (const auto& cap : spef.net("v")->coupling) {
    if (outer == 0) break;
    std::snprintf(line, sizeof line, "c%d %s 0 %.12g\n", ++count, node(cap.other).c_str(), outer * cap.value * farad);
    deck += line;
  }

  // Both edges at the receiver pin
  const double middle = 0.5 * vdd, low = 0.1 * vdd, high = 0.9 * vdd;
  std::snprintf(line, sizeof line,
                ".tran 0.025p 2.4n 0 0.25p\n"
                ".meas tran in_rise when v(in)=%g rise=1\n"
                ".meas tran pin_fall when v(vfar)=%g fall=1\n"
                ".meas tran fall_slew trig v(vfar) val=%g fall=1 targ v(vfar) val=%g fall=1\n"
                ".meas tran in_fall when v(in)=%g fall=1\n"
                ".meas tran pin_rise when v(vfar)=%g rise=1\n"
                ".meas tran rise_slew trig v(vfar) val=%g rise=1 targ v(vfar) val=%g rise=1\n"
                ".end\n",
                middle, middle, high, low, middle, middle, low, high);
  deck += line;

  // Run it with the kit's device model in a folder of its own
  const fs::path folder = fixture.folder / ("batch_" + qa::mode_name(mode));
  fs::create_directories(folder);
  write_file_atomic((folder / "stage.sp").string(), deck);
  write_file_atomic((folder / ".spiceinit").string(),
                    "set num_threads=1\n" + engine::osdi_command(fixture.record.osdi) + "\n");
  const std::string command = "cd '" + folder.string() + "' && ngspice -b stage.sp > stage.out 2>&1";
  if (std::system(command.c_str()) != 0) throw Error("batch ngspice failed on " + (folder / "stage.sp").string());
  const auto values = measures_of(read_file((folder / "stage.out").string()),
                                  {"in_rise", "pin_fall", "fall_slew", "in_fall", "pin_rise", "rise_slew"});
  qa::DirectFigures figures;
  figures.fall = {values.at("pin_fall") - values.at("in_rise"), values.at("fall_slew")};
  figures.rise = {values.at("pin_rise") - values.at("in_fall"), values.at("rise_slew")};
  std::printf("direct: batch %s: fall %.4f ps (slew %.4f), rise %.4f ps (slew %.4f)\n", qa::mode_name(mode).c_str(),
              figures.fall.delay * 1e12, figures.fall.slew * 1e12, figures.rise.delay * 1e12,
              figures.rise.slew * 1e12);
  std::fflush(stdout);
  return figures;
}

double change_of(double value, double reference) { return 100 * (value - reference) / reference; }

}  // namespace

// Deck text

TEST(DirectDeck, AggressorsFollowTheMode) {
  const auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  const auto in = job_of(stage, qa::Mode::InPhase);
  std::cout << "direct: " << in.name << ": aggressors copy the victim input\n";
  EXPECT_EQ(in.name, "INVx1_ASAP7_75t_R/TT/INVx1_R_M2_s18_l30/A->Y/in");
  EXPECT_TRUE(contains(in.deck, "ba1_in a1_in 0 v = v(in)\nba2_in a2_in 0 v = v(in)\n")) << in.deck;
  const auto anti = job_of(stage, qa::Mode::AntiPhase);
  EXPECT_TRUE(contains(anti.deck, "ba1_in a1_in 0 v = 0.7 - v(in)\nba2_in a2_in 0 v = 0.7 - v(in)\n")) << anti.deck;

  // Quiet: held at the level that gives a low aggressor output
  const auto quiet = job_of(stage, qa::Mode::Quiet);
  EXPECT_TRUE(contains(quiet.deck, "va1_in a1_in 0 0.7\nva2_in a2_in 0 0.7\n")) << quiet.deck;
  EXPECT_FALSE(contains(quiet.deck, "v(in)\n"));
  EXPECT_TRUE(contains(quiet.deck,
                       "* ISLET stage INVx1_ASAP7_75t_R A->Y on net INVx1_R_M2_s18_l30, mode quiet, corner TT\n"));

  // A positive arc is held quiet by a low input: XOR2 from A with B low
  auto xor_stage = stage_of(kit, kXor, kNandNet, "A", "!B");
  xor_stage.spef = &driven_by(kNandNet, kXor);
  const auto positive = job_of(xor_stage, qa::Mode::Quiet);
  EXPECT_TRUE(contains(positive.deck, "va1_in a1_in 0 0\n")) << positive.deck;
}

TEST(DirectDeck, NodesetHoldsEveryLineBeforeTheFirstEdge) {
  const auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  const std::string victim = " v(v_near)=0.7 v(v_far)=0.7 v(open_rv_Y)=0";
  const std::pair<qa::Mode, std::string> cases[] = {
      {qa::Mode::InPhase, " v(a1_near)=0.7 v(a1_far)=0.7 v(open_ra1_Y)=0 v(a2_near)=0.7"},
      {qa::Mode::AntiPhase, " v(a1_near)=0 v(a1_far)=0 v(open_ra1_Y)=0.7 v(a2_near)=0"},
      {qa::Mode::Quiet, " v(a1_near)=0 v(a1_far)=0 v(open_ra1_Y)=0.7 v(a2_near)=0"},
  };
  for (const auto& [mode, aggressors] : cases) {
    const auto deck = job_of(stage, mode).deck;
    std::cout << "direct: " << qa::mode_name(mode) << ": nodeset of the victim and aggressors\n";
    EXPECT_TRUE(contains(deck, ".nodeset" + victim + aggressors)) << deck;
  }

  // A positive arc starts low on the victim: XOR2 from A with B low
  auto xor_stage = stage_of(kit, kXor, kNandNet, "A", "!B");
  xor_stage.spef = &driven_by(kNandNet, kXor);
  const auto positive = job_of(xor_stage, qa::Mode::AntiPhase).deck;
  EXPECT_TRUE(contains(positive, ".nodeset v(v_near)=0 v(v_far)=0 v(open_rv_Y)=0.7 v(a1_near)=0.7")) << positive;
}

TEST(DirectDeck, OuterSideOfEachAggressorFollowsTheMode) {
  const auto& spef = net_of(kNet);
  const auto victim = totals_of(spef, "v"), first = totals_of(spef, "a1"), second = totals_of(spef, "a2");
  ASSERT_GT(first.coupling, 0);
  ASSERT_NEAR(first.coupling + second.coupling, victim.coupling, 1e-9 * victim.coupling);
  const auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  for (const auto& [mode, outer] : std::vector<std::pair<qa::Mode, double>>{
           {qa::Mode::Quiet, 1}, {qa::Mode::InPhase, 0}, {qa::Mode::AntiPhase, 2}}) {
    const auto wire = capacitors_of(subckt_of(job_of(stage, mode).deck, "stage_wire"));
    const double outer_first = sum_of(wire.grounded, first.nodes) - first.ground;
    const double outer_second = sum_of(wire.grounded, second.nodes) - second.ground;
    std::cout << "direct: " << qa::mode_name(mode) << ": outer sides " << outer_first * 1e15 << " and "
              << outer_second * 1e15 << " fF against Cc " << first.coupling * 1e15 << " fF\n";
    EXPECT_NEAR(outer_first, outer * first.coupling, 1e-6 * first.coupling) << qa::mode_name(mode);
    EXPECT_NEAR(outer_second, outer * second.coupling, 1e-6 * second.coupling) << qa::mode_name(mode);
    EXPECT_NEAR(sum_of(wire.grounded, victim.nodes), victim.ground, 1e-6 * victim.ground) << qa::mode_name(mode);
    EXPECT_NEAR(wire.coupling, victim.coupling, 1e-6 * victim.coupling) << qa::mode_name(mode);
  }
}

TEST(DirectDeck, SideInputsAreTiedOnEveryDriver) {
  const auto kit = fake_kit();

  // NAND2xp5 ports VSS VDD A B Y
  const auto from_a = job_of(stage_of(kit, kNand, kNandNet, "A"), qa::Mode::AntiPhase).deck;
  std::cout << "direct: NAND2xp5 from A with B high, and from B with A high\n";
  EXPECT_TRUE(contains(from_a, "xdv vss vdd in vdd v_near NAND2xp5_ASAP7_75t_R\n"
                               "xda1 vss vdd a1_in vdd a1_near NAND2xp5_ASAP7_75t_R\n"
                               "xda2 vss vdd a2_in vdd a2_near NAND2xp5_ASAP7_75t_R\n"))
      << from_a;
  const auto from_b = job_of(stage_of(kit, kNand, kNandNet, "B"), qa::Mode::AntiPhase).deck;
  EXPECT_TRUE(contains(from_b, "xdv vss vdd vdd in v_near NAND2xp5_ASAP7_75t_R\n")) << from_b;
  EXPECT_TRUE(contains(from_b, "xda2 vss vdd vdd a2_in a2_near NAND2xp5_ASAP7_75t_R\n")) << from_b;

  // An arc with a when names it, and ties the side input as it says
  auto xor_stage = stage_of(kit, kXor, kNandNet, "A", "B");
  xor_stage.spef = &driven_by(kNandNet, kXor);
  const auto xor_job = job_of(xor_stage, qa::Mode::InPhase);
  EXPECT_EQ(xor_job.name, "XOR2xp5_ASAP7_75t_R/TT/NAND2xp5_R_M2_s18_l20/A->Y/B/in");
  EXPECT_TRUE(contains(xor_job.deck, "xda1 vss vdd a1_in vdd a1_near XOR2xp5_ASAP7_75t_R\n")) << xor_job.deck;
  EXPECT_TRUE(contains(xor_job.deck, "A->Y when B on net")) << xor_job.deck;
}

TEST(DirectDeck, ReceiverPinsAndWireComeFromTheNet) {
  const auto kit = fake_kit();
  const auto deck = job_of(stage_of(kit, kInverter, kNet), qa::Mode::Quiet).deck;
  std::cout << "direct: receivers on v_far, a1_far and a2_far, outputs open\n";
  EXPECT_TRUE(contains(deck, ".subckt stage_wire n_dv_Y n_rv_A n_da1_Y n_ra1_A n_da2_Y n_ra2_A\n")) << deck;
  EXPECT_TRUE(contains(deck, "xnet v_near v_far a1_near a1_far a2_near a2_far stage_wire\n")) << deck;
  EXPECT_TRUE(contains(deck, "xrv vss vdd v_far open_rv_Y INVx1_ASAP7_75t_R\n"
                             "xra1 vss vdd a1_far open_ra1_Y INVx1_ASAP7_75t_R\n"
                             "xra2 vss vdd a2_far open_ra2_Y INVx1_ASAP7_75t_R\n"))
      << deck;
  EXPECT_TRUE(contains(deck, ".save v(in) v(v_far)\n"));

  // Models and each cell's netlist once, the deck's files keyed
  const auto job = job_of(stage_of(kit, kNand, kNandNet), qa::Mode::Quiet);
  EXPECT_TRUE(contains(job.deck, ".include \"/kit/7nm_TT.pm\"\n.temp 25\n.include \"/kit/NAND2xp5_ASAP7_75t_R.sp\"\n"
                                 ".include \"/kit/INVx1_ASAP7_75t_R.sp\"\n"))
      << job.deck;
  EXPECT_EQ(job.files, (std::vector<std::string>{kSource + "/decks/stage.sp", "/kit/7nm_TT.pm",
                                                 "/kit/NAND2xp5_ASAP7_75t_R.sp", "/kit/INVx1_ASAP7_75t_R.sp",
                                                 "/kit/bsimcmg.osdi"}));
  EXPECT_EQ(std::count(deck.begin(), deck.end(), '@'), 0);
}

TEST(DirectDeck, RampAndPointsFollowTheSlews) {
  // Without the load term, so that the two slews take different steps
  const auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  qa::DirectSettings settings;
  settings.step_per_load_ps = 0;
  const auto job_for = [&](const std::vector<double>& slews) {
    return qa::direct_job(kit, stage, qa::Mode::InPhase, slews, settings, {}, kSource + "/decks");
  };
  const auto job = job_for({5e-12, 320e-12});
  EXPECT_TRUE(contains(job.deck, "vin in 0 pwl(0 0 2e-11 0 {2e-11+slew*1.25} 0.7 {t2} 0.7 {t2+slew*1.25} 0)\n"))
      << job.deck;
  EXPECT_TRUE(contains(job.deck, ".param slew=20p t2=1n\n"));
  ASSERT_EQ(job.points.size(), 2u);

  // Each point its own window and step; the job the smallest step and the longest run
  const auto fast = qa::direct_timing(kit, stage, qa::Mode::InPhase, 5e-12, settings);
  const auto slow = qa::direct_timing(kit, stage, qa::Mode::InPhase, 320e-12, settings);
  std::cout << "direct: 5 ps to " << fast.tstop * 1e12 << " ps at " << fast.step * 1e12 << " ps, 320 ps to "
            << slow.tstop * 1e12 << " ps at " << slow.step * 1e12 << " ps\n";
  EXPECT_DOUBLE_EQ(job.points[0].params.at("slew"), 5e-12);
  EXPECT_DOUBLE_EQ(job.points[1].params.at("slew"), 320e-12);
  EXPECT_DOUBLE_EQ(job.points[0].params.at("t2"), fast.t2);
  EXPECT_DOUBLE_EQ(job.points[1].params.at("t2"), slow.t2);
  const auto tran = [](double step, double stop) {
    char text[128];
    std::snprintf(text, sizeof text, "tran %.9g %.9g 0 %.9g", step * 0.1, stop, step);
    return std::string(text);
  };
  EXPECT_EQ(job.points[0].analysis, tran(fast.step, fast.tstop));
  EXPECT_EQ(job.points[1].analysis, tran(slow.step, slow.tstop));
  ASSERT_LT(fast.step, slow.step);
  ASSERT_LT(fast.tstop, slow.tstop);
  EXPECT_EQ(job.analysis, tran(fast.step, slow.tstop));
  EXPECT_EQ(job_for({320e-12, 5e-12}).analysis, tran(fast.step, slow.tstop));
}

TEST(DirectDeck, MissingCellPinOrNetFailsNamingIt) {
  const auto kit = fake_kit();
  const auto good = stage_of(kit, kInverter, kNet);
  const auto fails = [&](const qa::StageSpec& stage, const ring::Sources& sources = {}) {
    return message_of(
        [&] { qa::direct_job(kit, stage, qa::Mode::Quiet, {20e-12}, {}, sources, kSource + "/decks"); });
  };

  auto stage = good;
  stage.driver = "NOCELL_ASAP7_75t_R";
  EXPECT_TRUE(contains(fails(stage), "no cell NOCELL_ASAP7_75t_R")) << fails(stage);
  stage = good;
  stage.receiver_pin = "B";
  EXPECT_TRUE(contains(fails(stage), "receiver INVx1_ASAP7_75t_R has no input B")) << fails(stage);
  stage = good;
  stage.arc.input = "C";
  EXPECT_TRUE(contains(fails(stage), "INVx1_ASAP7_75t_R has no input C")) << fails(stage);
  stage = good;
  stage.arc.positive = true;
  EXPECT_TRUE(contains(fails(stage), "marked positive unate, but INVx1_ASAP7_75t_R makes it negative")) << fails(stage);
  stage = good;
  stage.spef = nullptr;
  EXPECT_TRUE(contains(fails(stage), "has no SPEF")) << fails(stage);
  EXPECT_TRUE(contains(message_of([&] { job_of(good, qa::Mode::Quiet, {}); }), "no input slews"));

  // Side inputs: one left without a level, one that is not an input
  auto nand = stage_of(kit, kNand, kNandNet);
  nand.arc.side.clear();
  EXPECT_TRUE(contains(fails(nand), "side input B of NAND2xp5_ASAP7_75t_R has no level")) << fails(nand);
  nand.arc.side = {{"B", true}, {"C", false}};
  EXPECT_TRUE(contains(fails(nand), "side input C is not another input of NAND2xp5_ASAP7_75t_R")) << fails(nand);

  // The SPEF must name the stage's cells and pins, by line
  stage = good;
  stage.driver = kNand;
  stage.arc = arc_of(kit.cell(kNand), "A");
  EXPECT_TRUE(contains(fails(stage), "INVx1_R_M2_s18_l30.spef:24: driver of net v is dv:Y of INVx1_ASAP7_75t_R, not "
                                     "NAND2xp5_ASAP7_75t_R pin Y"))
      << fails(stage);
  spef::Spef renamed = net_of(kNet);
  for (auto& net : renamed.nets)
    if (net.name == "a2") net.connections[1].name = "ra2:B";
  stage = good;
  stage.spef = &renamed;
  EXPECT_TRUE(contains(fails(stage), ": far end of net a2 is ra2:B of INVx1_ASAP7_75t_R, not INVx1_ASAP7_75t_R pin A"))
      << fails(stage);
  spef::Spef without = net_of(kNet);
  without.nets.pop_back();
  stage.spef = &without;
  EXPECT_TRUE(contains(fails(stage), "has no net a2")) << fails(stage);

  // signoff's netlist must hold every cell of the deck
  const fs::path folder = fs::temp_directory_path() / ("islet_direct_deck_" + std::to_string(getpid()));
  fs::create_directories(folder);
  const std::string netlist = (folder / "cells.spice").string();
  write_file_atomic(netlist, ".subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y\n.ends\n");
  const std::string missing = fails(stage_of(kit, kNand, kNandNet), {"", netlist});
  EXPECT_TRUE(contains(missing, "qa: netlist " + netlist + " has no subcircuit INVx1_ASAP7_75t_R")) << missing;
  fs::remove_all(folder);
}

TEST(DirectDeck, SignoffFilesReplaceTheKitCopies) {
  const fs::path folder = fs::temp_directory_path() / ("islet_direct_signoff_" + std::to_string(getpid()));
  fs::create_directories(folder);
  const std::string header = (folder / "header.spice").string(), netlist = (folder / "cells.spice").string();
  const std::string card = (folder / "7nm_TT.pm").string();
  write_file_atomic(card, ".model nmos_rvt bsimcmg_va\n");
  write_file_atomic(header, "* tt\n.include " + card + "\n.temp 25\n");
  write_file_atomic(netlist, ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n");
  auto kit = fake_kit();
  kit.corners[0].model_source = card;
  const auto job = qa::direct_job(kit, stage_of(kit, kInverter, kNet), qa::Mode::AntiPhase, {20e-12}, {},
                                  {header, netlist}, kSource + "/decks");
  std::cout << "direct: signoff header and netlist in place of the kit's copies\n";

  // The header's lines with the kit stage's copy of its model card, then the netlist
  EXPECT_TRUE(contains(job.deck, "* tt\n.include \"/kit/7nm_TT.pm\"\n.temp 25\n.include \"" + netlist + "\"\n"))
      << job.deck;
  EXPECT_FALSE(contains(job.deck, "/kit/INVx1_ASAP7_75t_R.sp"));
  EXPECT_EQ(job.files, (std::vector<std::string>{kSource + "/decks/stage.sp", header, "/kit/7nm_TT.pm", netlist,
                                                 "/kit/bsimcmg.osdi"}));
  fs::remove_all(folder);
}

// Window and step

TEST(DirectTiming, WindowFollowsTheModesLoad) {
  const auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  const auto& spef = net_of(kNet);
  const auto victim = totals_of(spef, "v");
  std::cout << "direct: " << kNet << ": Cg " << victim.ground * 1e15 << " fF, Cc " << victim.coupling * 1e15
            << " fF\n";
  for (const auto& [mode, factor] : std::vector<std::pair<qa::Mode, double>>{
           {qa::Mode::Quiet, 1}, {qa::Mode::InPhase, 0}, {qa::Mode::AntiPhase, 2}}) {
    const double load = victim.ground + factor * victim.coupling + 0.6e-15;
    EXPECT_NEAR(qa::mode_load(kit, stage, mode), load, 1e-6 * load) << qa::mode_name(mode);
    const auto timing = qa::direct_timing(kit, stage, mode, 40e-12, {});
    const double settle = (200 + 2500 * load / 46.08e-15) * 1e-12;
    std::cout << "direct: " << qa::mode_name(mode) << ": load " << load * 1e15 << " fF, window " << settle * 1e12
              << " ps\n";
    EXPECT_DOUBLE_EQ(timing.t1, 20e-12);
    EXPECT_NEAR(timing.t2, 20e-12 + 50e-12 + settle, 1e-18) << qa::mode_name(mode);
    EXPECT_NEAR(timing.tstop, timing.t2 + 50e-12 + settle, 1e-18) << qa::mode_name(mode);
  }

  // A receiver pin without a capacitance fails naming it
  auto record = fake_kit();
  record.cells.at(kInverter).pin_capacitance["TT"].clear();
  EXPECT_TRUE(contains(message_of([&] { qa::mode_load(record, stage, qa::Mode::Quiet); }),
                       "no capacitance of pin A at TT"));
}

TEST(DirectTiming, StepTakesTheLargerTermInBothOrders) {
  // Anti-phase load ratio of the 30 um net: about 0.24 of 46.08 fF, so the load term is about 0.36 ps
  auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  const auto anti = qa::Mode::AntiPhase;
  const double ratio = qa::mode_load(kit, stage, anti) / 46.08e-15;
  qa::DirectSettings settings;
  EXPECT_NEAR(qa::direct_timing(kit, stage, anti, 20e-12, settings).step, 1.5e-12 * ratio, 1e-18);

  // Without the load term: the slew term below, inside and above its range
  settings.step_per_load_ps = 0;
  EXPECT_DOUBLE_EQ(qa::direct_timing(kit, stage, anti, 5e-12, settings).step, 0.15e-12);
  EXPECT_NEAR(qa::direct_timing(kit, stage, anti, 10e-12, settings).step, 0.2e-12, 1e-24);
  EXPECT_DOUBLE_EQ(qa::direct_timing(kit, stage, anti, 320e-12, settings).step, 0.25e-12);

  // Slew term above the load term, then below it
  settings.step_per_load_ps = 0.2 / ratio;
  EXPECT_NEAR(qa::direct_timing(kit, stage, anti, 320e-12, settings).step, 0.25e-12, 1e-24);
  settings.step_per_load_ps = 0.3 / ratio;
  EXPECT_NEAR(qa::direct_timing(kit, stage, anti, 320e-12, settings).step, 0.3e-12, 1e-24);

  // A ratio above 1 counts as 1
  kit.cells.at(kInverter).delay_index["TT"].load.back() = 0.5 * qa::mode_load(kit, stage, anti) / 1e-15;
  settings.step_per_load_ps = 1.5;
  EXPECT_NEAR(qa::direct_timing(kit, stage, anti, 20e-12, settings).step, 1.5e-12, 1e-24);
}

TEST(DirectTiming, BadSlewSettingsOrTableFail) {
  auto kit = fake_kit();
  const auto stage = stage_of(kit, kInverter, kNet);
  const auto timing = [&](double slew, const qa::DirectSettings& settings) {
    return message_of([&] { qa::direct_timing(kit, stage, qa::Mode::Quiet, slew, settings); });
  };
  EXPECT_TRUE(contains(timing(0, {}), "input slew 0 s is not positive")) << timing(0, {});
  EXPECT_TRUE(contains(timing(NAN, {}), "is not positive"));
  qa::DirectSettings settings;
  settings.step_max_ps = 0.1;
  EXPECT_TRUE(contains(timing(20e-12, settings), "do not make a range")) << timing(20e-12, settings);
  settings = {};
  settings.settle_base_ps = 0;
  EXPECT_TRUE(contains(timing(20e-12, settings), "must be positive")) << timing(20e-12, settings);

  // A largest load of zero, or no load index at the corner
  kit.cells.at(kInverter).delay_index["TT"].load.back() = 0;
  EXPECT_TRUE(contains(timing(20e-12, {}), "INVx1_ASAP7_75t_R's largest table load at TT is not positive"));
  kit.cells.at(kInverter).delay_index.erase("TT");
  EXPECT_TRUE(contains(timing(20e-12, {}), "INVx1_ASAP7_75t_R has no load index at TT")) << timing(20e-12, {});
}

// Measurement on made-up points

TEST(DirectMeasure, FiguresAreFiledByThePinsEdge) {
  const auto kit = fake_kit();
  const auto& conventions = kit.corner("TT").conventions;
  auto stage = stage_of(kit, kInverter, kNet);

  // Input 50% at 32.5 ps and 512.5 ps; pin 50% at 50 ps and 540 ps
  const auto falling = qa::measure_direct(made_point({}), conventions, stage, 20e-12);
  std::cout << "direct: made-up inverting point: fall " << falling.fall.delay * 1e12 << " ps, rise "
            << falling.rise.delay * 1e12 << " ps\n";
  EXPECT_NEAR(falling.fall.delay, 17.5e-12, 1e-17);
  EXPECT_NEAR(falling.fall.slew, 32e-12, 1e-17);
  EXPECT_NEAR(falling.rise.delay, 27.5e-12, 1e-17);
  EXPECT_NEAR(falling.rise.slew, 48e-12, 1e-17);

  // The same edges on a following arc
  stage.arc.positive = true;
  Made made;
  made.start = 0;
  made.middle = 0.7;
  made.end = 0;
  const auto rising = qa::measure_direct(made_point(made), conventions, stage, 20e-12);
  EXPECT_NEAR(rising.rise.delay, 17.5e-12, 1e-17);
  EXPECT_NEAR(rising.rise.slew, 32e-12, 1e-17);
  EXPECT_NEAR(rising.fall.delay, 27.5e-12, 1e-17);
  EXPECT_NEAR(rising.fall.slew, 48e-12, 1e-17);

  // A following arc read as inverting fails at the start, not with swapped figures
  stage.arc.positive = false;
  EXPECT_TRUE(contains(message_of([&] { qa::measure_direct(made_point(made), conventions, stage, 20e-12); }),
                       "receiver pin not settled at the start"));
}

TEST(DirectMeasure, SettlingJustInsideHoldsAndJustPastFails) {
  const auto kit = fake_kit();
  const auto& conventions = kit.corner("TT").conventions;
  const auto stage = stage_of(kit, kInverter, kNet);
  const double inside = 0.0199 * 0.7, past = 0.0201 * 0.7;
  const auto measure = [&](const Made& made) {
    return message_of([&] { qa::measure_direct(made_point(made), conventions, stage, 20e-12); });
  };
  Made made;
  made.start = 0.7 - inside;
  EXPECT_EQ(measure(made), "");
  made.start = 0.7 - past;
  EXPECT_TRUE(contains(measure(made), "receiver pin not settled at the start")) << measure(made);
  made = {};
  made.middle = inside;
  EXPECT_EQ(measure(made), "");
  made.middle = past;
  EXPECT_TRUE(contains(measure(made), "receiver pin not settled before the falling input edge")) << measure(made);
  made = {};
  made.end = 0.7 - inside;
  EXPECT_EQ(measure(made), "");
  made.end = 0.7 - past;
  std::cout << "direct: " << measure(made) << "\n";
  EXPECT_TRUE(contains(measure(made), "receiver pin not settled at the end of the run")) << measure(made);
}

TEST(DirectMeasure, InputSlewJustInsideHoldsAndJustPastFails) {
  const auto kit = fake_kit();
  const auto& conventions = kit.corner("TT").conventions;
  const auto stage = stage_of(kit, kInverter, kNet);
  for (double stretch : {1.0099, 0.9901}) {
    Made made;
    made.stretch = stretch;
    EXPECT_NO_THROW(qa::measure_direct(made_point(made), conventions, stage, 20e-12)) << stretch;
  }
  for (double stretch : {1.0101, 0.9899}) {
    Made made;
    made.stretch = stretch;
    const auto message = message_of([&] { qa::measure_direct(made_point(made), conventions, stage, 20e-12); });
    EXPECT_TRUE(contains(message, "the rising input slew is")) << stretch << ": " << message;
  }
  // A point paired with another point's slew
  EXPECT_TRUE(contains(message_of([&] { qa::measure_direct(made_point({}), conventions, stage, 40e-12); }),
                       "not the point's 40 ps"));
}

TEST(DirectMeasure, MissingOrGarbledPointFails) {
  const auto kit = fake_kit();
  const auto& conventions = kit.corner("TT").conventions;
  const auto stage = stage_of(kit, kInverter, kNet);
  auto point = made_point({});
  point.vectors.erase("v(v_far)");
  EXPECT_EQ(message_of([&] { qa::measure_direct(point, conventions, stage, 20e-12); }),
            "vector v(v_far) missing from the point");
  point = made_point({});
  point.vectors.at("v(in)").pop_back();
  EXPECT_TRUE(contains(message_of([&] { qa::measure_direct(point, conventions, stage, 20e-12); }), "differ in length"));
  point = made_point({});
  point.ok = false;
  point.reason = "timestep too small";
  EXPECT_EQ(message_of([&] { qa::measure_direct(point, conventions, stage, 20e-12); }),
            "the point failed: timestep too small");

  // A pin that never switches back, no supply, or no slew
  Made made;
  made.end = 0;
  EXPECT_TRUE(contains(message_of([&] { qa::measure_direct(made_point(made), conventions, stage, 20e-12); }),
                       "not settled at the end of the run"));
  auto unpowered = conventions;
  unpowered.nom_voltage = 0;
  EXPECT_TRUE(contains(message_of([&] { qa::measure_direct(made_point({}), unpowered, stage, 20e-12); }),
                       "supply voltage 0 of corner TT is not positive"));
  EXPECT_TRUE(contains(message_of([&] { qa::measure_direct(made_point({}), conventions, stage, -1e-12); }),
                       "input slew -1e-12 s is not positive"));
}

// Simulated stage: INVx1_R on 30 um of M2 at TT

TEST(DirectSim, ModesOrderAndMatchAnIndependentBatchDeck) {
  const auto& fixture = kit_fixture();
  const qa::StageSpec stage{kNet, &net_of(kNet), kInverter, arc_of(fixture.record.cell(kInverter), "A"), kInverter,
                            "A", "TT"};
  const auto& conventions = fixture.record.corner("TT").conventions;
  ASSERT_EQ(conventions.nom_voltage, 0.7);
  ASSERT_EQ(conventions.slew_lower_threshold_pct_rise, 10);
  ASSERT_EQ(conventions.slew_upper_threshold_pct_fall, 90);
  ASSERT_EQ(conventions.slew_derate_from_library, 1);
  ASSERT_EQ(conventions.input_threshold_pct_rise, 50);
  ASSERT_EQ(conventions.output_threshold_pct_fall, 50);
  ASSERT_EQ(fixture.record.cell(kInverter).ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));

  const std::vector<qa::Mode> modes = {qa::Mode::Quiet, qa::Mode::InPhase, qa::Mode::AntiPhase};
  const double slew = 20e-12;
  const auto direct = run_direct(stage, modes, slew, {}, "modes");
  const auto& quiet = direct[0];
  const auto& in = direct[1];
  const auto& anti = direct[2];

  // In phase faster than quiet, quiet faster than anti-phase, on both edges
  EXPECT_LT(in.fall.delay, quiet.fall.delay);
  EXPECT_LT(quiet.fall.delay, anti.fall.delay);
  EXPECT_LT(in.rise.delay, quiet.rise.delay);
  EXPECT_LT(quiet.rise.delay, anti.rise.delay);

  // Rise and fall differ by more than twice the batch tolerance, so a swap shows
  for (size_t i = 0; i < modes.size(); ++i) {
    EXPECT_GT(std::fabs(change_of(direct[i].rise.delay, direct[i].fall.delay)), 2.0) << qa::mode_name(modes[i]);
    EXPECT_GT(std::fabs(change_of(direct[i].rise.slew, direct[i].fall.slew)), 2.0) << qa::mode_name(modes[i]);
  }

  // Each figure within 1% of the batch deck of its own mode
  for (size_t i = 0; i < modes.size(); ++i) {
    const auto batch = batch_figures(net_of(kNet), modes[i], slew);
    const std::string name = qa::mode_name(modes[i]);
    const std::vector<std::pair<std::string, std::pair<double, double>>> pairs = {
        {"fall delay", {direct[i].fall.delay, batch.fall.delay}},
        {"fall slew", {direct[i].fall.slew, batch.fall.slew}},
        {"rise delay", {direct[i].rise.delay, batch.rise.delay}},
        {"rise slew", {direct[i].rise.slew, batch.rise.slew}}};
    for (const auto& [what, values] : pairs) {
      const double change = change_of(values.first, values.second);
      std::printf("direct: %s %s: %.4f ps against %.4f ps in batch (%+.3f%%)\n", name.c_str(), what.c_str(),
                  values.first * 1e12, values.second * 1e12, change);
      EXPECT_LT(std::fabs(change), 1.0) << name << " " << what;
    }
  }
  std::fflush(stdout);
}

TEST(DirectSim, HalvingTheStepMovesNoDelay) {
  const auto& fixture = kit_fixture();
  const qa::StageSpec stage{kNet, &net_of(kNet), kInverter, arc_of(fixture.record.cell(kInverter), "A"), kInverter,
                            "A", "TT"};
  const std::vector<qa::Mode> modes = {qa::Mode::Quiet, qa::Mode::InPhase, qa::Mode::AntiPhase};
  qa::DirectSettings settings;
  const double slew = 20e-12;
  for (qa::Mode mode : modes)
    std::cout << "direct: " << qa::mode_name(mode) << " step "
              << qa::direct_timing(fixture.record, stage, mode, slew, settings).step * 1e12 << " ps, then half\n";
  const auto coarse = run_direct(stage, modes, slew, settings, "step1");
  settings.step_ps /= 2;
  settings.step_max_ps /= 2;
  settings.step_per_load_ps /= 2;
  const auto fine = run_direct(stage, modes, slew, settings, "step05");
  for (size_t i = 0; i < modes.size(); ++i) {
    const std::string name = qa::mode_name(modes[i]);
    const double fall = change_of(coarse[i].fall.delay, fine[i].fall.delay);
    const double rise = change_of(coarse[i].rise.delay, fine[i].rise.delay);
    const double fall_slew = change_of(coarse[i].fall.slew, fine[i].fall.slew);
    const double rise_slew = change_of(coarse[i].rise.slew, fine[i].rise.slew);
    std::printf("direct: %s: delay change fall %+.4f%%, rise %+.4f%%; slew change fall %+.4f%%, rise %+.4f%%\n",
                name.c_str(), fall, rise, fall_slew, rise_slew);
    EXPECT_LT(std::fabs(fall), 0.1) << name;
    EXPECT_LT(std::fabs(rise), 0.1) << name;
    EXPECT_LT(std::fabs(fall_slew), 0.1) << name;
    EXPECT_LT(std::fabs(rise_slew), 0.1) << name;
  }
  std::fflush(stdout);
}

TEST(DirectSim, PointThatHasNotSettledFails) {
  // A 30 ps window holds the edge but not its tail
  const auto& fixture = kit_fixture();
  const qa::StageSpec stage{kNet, &net_of(kNet), kInverter, arc_of(fixture.record.cell(kInverter), "A"), kInverter,
                            "A", "TT"};
  qa::DirectSettings settings;
  settings.settle_base_ps = 30;
  settings.settle_per_load_ps = 0;
  try {
    run_direct(stage, {qa::Mode::AntiPhase}, 20e-12, settings, "short");
    FAIL() << "a point cut before its pin settled was measured";
  } catch (const Error& error) {
    std::cout << "direct: " << error.what() << "\n";
    EXPECT_TRUE(contains(error.what(), "receiver pin not settled before the falling input edge")) << error.what();
  }
}

TEST(DirectSim, StageThatWarnedAtItsOperatingPointRuns) {
  // Without the nodeset this stage left a singular matrix at the first Newton
  // step, and ngspice warned before gmin stepping recovered
  const auto& fixture = kit_fixture();
  const std::string net = "INVx1_R_M2_s36_l158";
  const qa::StageSpec stage{net, &net_of(net), kInverter, arc_of(fixture.record.cell(kInverter), "A"), kInverter,
                            "A", "SS"};
  const auto figures = run_direct(stage, {qa::Mode::AntiPhase}, 10e-12, {}, "operating_point");
  std::cout << "direct: " << net << " at SS, anti, 10 ps: rise " << figures.at(0).rise.delay * 1e12 << " ps, fall "
            << figures.at(0).fall.delay * 1e12 << " ps\n";
  EXPECT_GT(figures.at(0).rise.delay, 0);
  EXPECT_GT(figures.at(0).fall.delay, 0);
}

TEST(DirectSim, SlowestStageSettlesInItsWindow) {
  // INVx1 at SS on the longest M2 net at 0.018 um that the generator allows,
  // at twice the largest slew of the shipped axis, in every mode
  const auto& fixture = kit_fixture();
  wire::NetSettings settings;
  settings.groups.push_back({kInverter, kInverter, "M2", 0.018, {1}, 0, 1, "", false});
  const double limit = wire::plan_nets(settings, fixture.record).front().length_limit;
  settings.groups.front().tuning.assign(1, std::floor(limit));
  const auto net = wire::plan_nets(settings, fixture.record).front();
  const auto spef = wire::net_spef(net, settings, fixture.record.layers, "islet nets");
  const qa::StageSpec stage{net.name, &spef, kInverter, arc_of(fixture.record.cell(kInverter), "A"), kInverter,
                            "A", "SS"};
  const auto& corner = fixture.record.corner("SS");
  const auto& axis = fixture.record.cell(kInverter).delay_index.at("SS").slew;
  const double slew = 2 * axis.back() * corner.conventions.time_scale;
  const std::vector<qa::Mode> modes = {qa::Mode::Quiet, qa::Mode::InPhase, qa::Mode::AntiPhase};
  for (qa::Mode mode : modes) {
    const auto timing = qa::direct_timing(fixture.record, stage, mode, slew, {});
    std::cout << "direct: " << net.name << " (limit " << limit << " um) at SS, " << qa::mode_name(mode) << ", "
              << slew * 1e12 << " ps: falling input at " << timing.t2 * 1e12 << " ps, run to " << timing.tstop * 1e12
              << " ps\n";
  }
  const auto figures = run_direct(stage, modes, slew, {}, "slowest");
  for (size_t i = 0; i < modes.size(); ++i) {
    EXPECT_GT(figures[i].rise.delay, 0) << qa::mode_name(modes[i]);
    EXPECT_GT(figures[i].fall.delay, 0) << qa::mode_name(modes[i]);
  }
}
