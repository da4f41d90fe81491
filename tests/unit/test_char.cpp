// Characterisation measurements and kit decks
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "app/config.h"
#include "char/char.h"
#include "char/logic.h"
#include "char/stages.h"
#include "common/error.h"
#include "common/files.h"
#include "engine/engine.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "measure/measure.h"

namespace fs = std::filesystem;
using namespace islet;

namespace {

// Piecewise-linear trace sampled every picosecond
std::vector<double> sample(const std::vector<std::pair<double, double>>& corners, const std::vector<double>& time) {
  std::vector<double> out;
  for (double t : time) {
    double value = corners.front().second;
    for (size_t k = 1; k < corners.size(); ++k)
      if (t >= corners[k - 1].first && t <= corners[k].first) {
        double span = corners[k].first - corners[k - 1].first;
        value = span > 0 ? corners[k - 1].second + (corners[k].second - corners[k - 1].second) *
                                                       (t - corners[k - 1].first) / span
                         : corners[k].second;
        break;
      } else if (t > corners[k].first) {
        value = corners[k].second;
      }
    out.push_back(value);
  }
  return out;
}

// Inverter-like edge pair: input rises 10-20 ps and falls 100-110 ps; output
// falls 15-35 ps and rises 105-125 ps. Supply leaks 1 nA and draws 10 uA
// while the output rises; the input source gives 1 uA over each ramp.
engine::PointResult synthetic_pair() {
  const double ps = 1e-12;
  engine::PointResult result;
  result.ok = true;
  std::vector<double> time;
  for (int k = 0; k <= 200; ++k) time.push_back(k * ps);
  result.vectors["time"] = time;
  result.vectors["v(a)"] = sample({{0, 0}, {10 * ps, 0}, {20 * ps, 0.7}, {100 * ps, 0.7}, {110 * ps, 0}}, time);
  result.vectors["v(y)"] = sample({{0, 0.7}, {15 * ps, 0.7}, {35 * ps, 0}, {105 * ps, 0}, {125 * ps, 0.7}}, time);
  result.vectors["i(vdd)"] =
      sample({{0, -1e-9}, {105 * ps, -1e-9}, {105 * ps, -10e-6 - 1e-9}, {125 * ps, -10e-6 - 1e-9},
              {125 * ps, -1e-9}},
             time);
  result.vectors["i(vin)"] = sample(
      {{0, 0}, {10 * ps, 0}, {10 * ps, -1e-6}, {20 * ps, -1e-6}, {20 * ps, 0}, {100 * ps, 0}, {100 * ps, 1e-6},
       {110 * ps, 1e-6}, {110 * ps, 0}},
      time);
  return result;
}

characterise::PointSetup synthetic_setup() {
  characterise::PointSetup setup;
  setup.vdd = 0.7;
  setup.slew = 8e-12;
  setup.load = 1e-15;
  setup.t1 = 10e-12;
  setup.t2 = 100e-12;
  setup.tstop = 200e-12;
  setup.positive = false;
  setup.leakage_input_low = 1e-9;
  setup.leakage_input_high = 1e-9;
  return setup;
}

std::vector<double> sample_function(const std::vector<double>& time, const std::function<double(double)>& f) {
  std::vector<double> out;
  for (double t : time) out.push_back(f(t));
  return out;
}

// Edge pair of smooth exponential output edges, 1 - (1 + x) exp(-x) with
// x = t / tau, on a load C: the supply gives the load's C dv/dt, the state's
// leakage and a 0.2 fC internal pulse over 20 ps after each input edge.
// Leakage is 20 nA with the input low and 50 nA with it high. The input rises
// over 10-20 ps and falls over t2 to t2 + 10 ps; the output's second edge
// starts `lag` after t2.
struct ExponentialPair {
  double vdd = 0.7, load = 10e-15, tau = 50e-12, t2 = 400e-12, tstop = 800e-12, lag = 5e-12;
  double leak_low = 20e-9, leak_high = 50e-9, pulse = 10e-6;
  bool positive = false;

  static double edge(double x) { return x <= 0 ? 0 : 1 - (1 + x) * std::exp(-x); }
  double level(double t) const {
    const double a = 15e-12, b = t2 + lag;
    if (t < b) return edge((t - a) / tau);
    return edge((b - a) / tau) * (1 - edge((t - b) / tau));
  }
  double output(double t) const { return vdd * (positive ? level(t) : 1 - level(t)); }
  double rising_rate(double t) const {
    const double h = 1e-16;
    return std::max(0.0, (output(t + h) - output(t - h)) / (2 * h));
  }
  // Samples every 0.25 ps; the pulse edges lie between samples, so that the
  // trapezoid sum of each pulse is exactly 20 ps long.
  engine::PointResult result() const {
    const double ps = 1e-12, step = 0.25 * ps;
    engine::PointResult r;
    r.ok = true;
    std::vector<double> time;
    for (long k = 0; k * step <= tstop * (1 + 1e-12); ++k) time.push_back(k * step);
    r.vectors["time"] = time;
    r.vectors["v(a)"] = sample({{0, 0}, {10 * ps, 0}, {20 * ps, vdd}, {t2, vdd}, {t2 + 10 * ps, 0}}, time);
    r.vectors["v(y)"] = sample_function(time, [this](double t) { return output(t); });
    r.vectors["i(vdd)"] = sample_function(time, [this, ps](double t) {
      const bool input_high = t >= 15 * ps && t < t2 + 5 * ps;
      const double first = 15.125 * ps, second = t2 + lag + 0.125 * ps;
      const bool in_pulse = (t >= first && t < first + 20 * ps) || (t >= second && t < second + 20 * ps);
      return -((input_high ? leak_high : leak_low) + load * rising_rate(t) + (in_pulse ? pulse : 0));
    });
    r.vectors["i(vin)"] = std::vector<double>(time.size(), 0.0);
    return r;
  }
  characterise::PointSetup setup() const {
    characterise::PointSetup s;
    s.vdd = vdd;
    s.slew = 8e-12;
    s.load = load;
    s.t1 = 10e-12;
    s.t2 = t2;
    s.tstop = tstop;
    s.positive = positive;
    s.leakage_input_low = leak_low;
    s.leakage_input_high = leak_high;
    return s;
  }
};

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw Error(std::string(name) + " is not set; the kit tests need it");
  return value;
}

struct KitFixture {
  fs::path folder;
  kit::KitRecord record;
};

// One kit import shared by the kit-backed tests
const KitFixture& kit_fixture() {
  static KitFixture fixture = [] {
    KitFixture f;
    f.folder = fs::temp_directory_path() / ("islet_char_test_" + std::to_string(getpid()));
    fs::create_directories(f.folder);
    kit::KitOptions options;
    options.pdk_root = environment("PDK_ROOT");
    options.flow_home = environment("FLOW_HOME");
    options.build_dir = (f.folder / "build").string();
    options.cells = {"INVx1", "BUFx4f", "NAND2xp5", "AOI22xp5", "XOR2xp5", "FAx1"};
    options.flavours = {"R", "SL"};
    options.corners = {"TT", "FF"};
    options.manifest = std::string(ISLET_SOURCE_DIR) + "/kit/asap7.sha256";
    f.record = kit::import_kit(options);
    return f;
  }();
  return fixture;
}

engine::PoolOptions pool_options(const std::string& name) {
  const auto& fixture = kit_fixture();
  engine::PoolOptions options;
  options.jobs = 1;
  options.worker_binary = ISLET_BINARY;
  options.run_root = (fixture.folder / name / "run").string();
  options.cache_dir = (fixture.folder / name / "cache").string();
  options.osdi = fixture.record.osdi;
  options.use_cache = false;
  return options;
}

// Run one deck in batch ngspice with the kit's device model; returns what it printed
std::string run_batch(const fs::path& folder, const std::string& name, const std::string& deck) {
  write_file_atomic((folder / (name + ".sp")).string(), deck);
  write_file_atomic((folder / ".spiceinit").string(),
                    "set num_threads=1\n" + engine::osdi_command(kit_fixture().record.osdi) + "\n");
  std::string command = "cd '" + folder.string() + "' && ngspice -b " + name + ".sp > " + name + ".out 2>&1";
  if (std::system(command.c_str()) != 0) throw Error("batch ngspice failed on " + name + ".sp");
  return read_file((folder / (name + ".out")).string());
}

// An arc deck with its .param line set to one point and a control block ahead of .end
std::string batch_deck(const std::string& arc_deck, double slew, double load, double t2, const std::string& control) {
  std::string deck;
  std::istringstream in(arc_deck);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind(".param", 0) == 0) {
      char buffer[256];
      std::snprintf(buffer, sizeof buffer, ".param slew=%.17g load=%.17g t2=%.17g", slew, load, t2);
      line = buffer;
    }
    if (line == ".end") deck += control;
    deck += line + "\n";
  }
  return deck;
}

characterise::Settings source_settings() {
  characterise::Settings settings;
  settings.deck_dir = std::string(ISLET_SOURCE_DIR) + "/decks";
  return settings;
}

// The table's corners and one centre; so coarse a grid needs a loose midpoint bound
characterise::Settings corner_settings() {
  auto settings = source_settings();
  settings.initial_points = 2;
  settings.passes = 0;
  settings.bound_fraction = 10;
  settings.bound_ps = 1e6;
  return settings;
}

// Delay and transition in ps of both edges at one point of an arc's initial
// grid (load column, slew row); the first edge follows the rising input
struct EdgeFigures {
  double slew_ps = 0, load_ff = 0, step_ps = 0;
  std::array<double, 4> values{};
};

EdgeFigures edge_figures(const std::string& cell, const std::string& corner, const std::string& arc, size_t column,
                         size_t row, const characterise::Settings& settings) {
  static int runs = 0;
  const auto& fixture = kit_fixture();

  // the point's job, alone
  std::vector<engine::Job> columns;
  for (const auto& job : characterise::initial_grid_jobs(fixture.record, cell, corner, settings))
    if (job.name == cell + "/" + corner + "/" + arc) columns.push_back(job);
  if (column >= columns.size())
    throw Error(cell + "/" + corner + " " + arc + " has no load column " + std::to_string(column));
  engine::Job job = columns[column];
  if (row >= job.points.size()) throw Error(job.name + " has no slew row " + std::to_string(row));
  job.points = {job.points[row]};

  // sense of the arc from the cell's function
  const auto& record = fixture.record.cell(cell);
  const std::string pins = arc.substr(0, arc.find('/'));
  const std::string when = arc.find('/') == std::string::npos ? "" : arc.substr(arc.find('/') + 1);
  const std::string input_pin = pins.substr(0, pins.find("->")), output_pin = pins.substr(pins.find("->") + 2);
  const logic::ArcState* state = nullptr;
  const auto states =
      logic::derive_arcs(output_pin, logic::Function::parse(record.functions.at(output_pin)), record.inputs);
  for (const auto& candidate : states)
    if (candidate.input == input_pin && candidate.when == when) state = &candidate;
  if (!state) throw Error(cell + " has no arc " + arc);

  engine::Pool pool(pool_options("step" + std::to_string(runs++)));
  const auto result = pool.run({job}).front().front();
  if (!result.ok) throw Error(job.name + " " + engine::analysis_of(job, job.points[0]) + " failed: " + result.reason);
  auto lower = [](std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
  };
  const auto& conventions = fixture.record.corner(corner).conventions;
  const auto thresholds = characterise::thresholds_of(conventions);
  const double vdd = conventions.nom_voltage, ps = 1e-12;
  const double t1 = settings.lead_ps * ps, t2 = job.points[0].params.at("t2");
  measure::Trace input{result.vectors.at("time"), result.vectors.at("v(" + lower(input_pin) + ")")};
  measure::Trace output{result.vectors.at("time"), result.vectors.at("v(" + lower(output_pin) + ")")};
  const auto first = state->positive ? measure::Edge::Rise : measure::Edge::Fall;
  const auto second = state->positive ? measure::Edge::Fall : measure::Edge::Rise;
  EdgeFigures figures;
  std::istringstream words(engine::analysis_of(job, job.points[0]));
  std::string tran;
  double first_step = 0, tstop = 0, start = 0;
  words >> tran >> first_step >> tstop >> start >> figures.step_ps;
  figures.step_ps /= ps;
  figures.slew_ps = job.points[0].params.at("slew") / ps;
  figures.load_ff = job.points[0].params.at("load") / 1e-15;
  figures.values = {measure::delay(input, measure::Edge::Rise, output, first, vdd, thresholds, t1) / ps,
                    measure::slew(output, first, vdd, thresholds, t1) / ps,
                    measure::delay(input, measure::Edge::Fall, output, second, vdd, thresholds, t2) / ps,
                    measure::slew(output, second, vdd, thresholds, t2) / ps};
  return figures;
}

// Run each (load column, slew row) point at islet.toml's step and again with
// its floor, fraction, ceiling and load term halved; no delay or transition
// may move by 0.1% or more
void expect_step_rule(const std::string& cell, const std::string& corner, const std::string& arc,
                      const std::vector<std::pair<size_t, size_t>>& points) {
  const auto project = app::load_config(std::string(ISLET_SOURCE_DIR) + "/islet.toml").char_settings;
  auto coarse_settings = source_settings(), fine_settings = source_settings();
  coarse_settings.step_ps = project.step_ps;
  coarse_settings.step_per_slew = project.step_per_slew;
  coarse_settings.step_max_ps = project.step_max_ps;
  coarse_settings.step_per_load_ps = project.step_per_load_ps;
  fine_settings.step_ps = project.step_ps / 2;
  fine_settings.step_per_slew = project.step_per_slew / 2;
  fine_settings.step_max_ps = project.step_max_ps / 2;
  fine_settings.step_per_load_ps = project.step_per_load_ps / 2;

  const char* names[] = {"first delay", "first transition", "second delay", "second transition"};
  for (const auto& [column, row] : points) {
    const auto coarse = edge_figures(cell, corner, arc, column, row, coarse_settings);
    const auto fine = edge_figures(cell, corner, arc, column, row, fine_settings);
    for (size_t k = 0; k < 4; ++k) {
      const double change = std::fabs(coarse.values[k] - fine.values[k]) / std::fabs(fine.values[k]);
      char line[256];
      std::snprintf(line, sizeof line, "%s/%s %s at %.4g ps, %.4g fF: %s %.5f ps at %g ps, %.5f ps at %g ps, %.4f %%",
                    cell.c_str(), corner.c_str(), arc.c_str(), coarse.slew_ps, coarse.load_ff, names[k],
                    coarse.values[k], coarse.step_ps, fine.values[k], fine.step_ps, 100 * change);
      std::cout << "char: " << line << "\n";
      EXPECT_LT(change, 0.001) << line;
    }
  }
}

}  // namespace

TEST(CharTemplate, FillsFieldsAndRefusesGaps) {
  std::cout << "char: deck template fields\n";
  EXPECT_EQ(characterise::fill_template("v@A@ x @B@", {{"A", "1"}, {"B", "two"}}, "t.sp"), "v1 x two");
  auto message = [](const std::string& text) {
    try {
      characterise::fill_template(text, {{"A", "1"}}, "decks/t.sp");
    } catch (const Error& error) {
      return std::string(error.what());
    }
    return std::string("no error");
  };
  std::cout << "char: " << message("* title\nv@A@ x @C@\n") << "\n";
  EXPECT_EQ(message("* title\nv@A@ x @C@\n"), "decks/t.sp:2: deck template field @C@ has no value");
  EXPECT_EQ(message("* title\n\nv@A\n@A@\n"), "decks/t.sp:3: deck template field opened by @ is not closed on its line");
  EXPECT_EQ(message("v@A"), "decks/t.sp:1: deck template field opened by @ is not closed on its line");
}

TEST(CharMeasure, EdgePairAgainstHandValues) {
  std::cout << "char: edge-pair figures against hand values\n";
  auto result = synthetic_pair();
  auto setup = synthetic_setup();
  auto pair = characterise::measure_point(result, "a", "y", setup, measure::Thresholds{});

  // delays: input 50% at 15 ps and 105 ps, output 50% at 25 ps and 115 ps
  EXPECT_NEAR(pair.delay_first, 10.0, 1e-6);
  EXPECT_NEAR(pair.delay_second, 10.0, 1e-6);
  // 10-90 of a 20 ps ramp
  EXPECT_NEAR(pair.transition_first, 16.0, 1e-6);
  EXPECT_NEAR(pair.transition_second, 16.0, 1e-6);

  // Energy: 10 uA for 20 ps at 0.7 V is 0.14 fJ drawn on the rising output,
  // less the load's C V^2 = 1 fF x 0.49 V^2 = 0.49 fJ; leakage comes off both.
  EXPECT_NEAR(pair.energy_first, 0.0, 1e-6);
  EXPECT_NEAR(pair.energy_second, 0.14 - 0.49, 1e-6);

  // Input charge: 1 uA over 10 ps is 0.01 fC on each edge
  EXPECT_NEAR(pair.charge_rise, 0.01, 1e-9);
  EXPECT_NEAR(pair.charge_fall, 0.01, 1e-9);
}

TEST(CharMeasure, OtherOutputsLoadChargeComesOffTheEnergy) {
  std::cout << "char: an edge that switches a second output, whose load the supply charges too\n";
  const double ps = 1e-12;
  auto result = synthetic_pair();
  const auto& time = result.vectors.at("time");
  // z rises with the first input edge and falls with the second
  result.vectors["v(z)"] = sample({{0, 0}, {15 * ps, 0}, {35 * ps, 0.7}, {105 * ps, 0.7}, {125 * ps, 0}}, time);
  // w only glitches, and ends where it started
  result.vectors["v(w)"] = sample({{0, 0}, {20 * ps, 0}, {25 * ps, 0.3}, {30 * ps, 0}}, time);
  auto setup = synthetic_setup();
  const auto alone = characterise::measure_point(result, "a", "y", setup, measure::Thresholds{});
  setup.other_output_nodes = {"z", "w"};
  const auto both = characterise::measure_point(result, "a", "y", setup, measure::Thresholds{});
  // 1 fF x 0.7 V x 0.7 V = 0.49 fJ comes off the first window, where z rises
  std::cout << "char: energy of the first window " << alone.energy_first << " fJ alone, " << both.energy_first
            << " fJ with z; second " << alone.energy_second << " and " << both.energy_second << "\n";
  // and the rest is shared with z, which switches in both windows
  EXPECT_NEAR(alone.energy_first - 2 * both.energy_first, 0.49, 1e-6);
  EXPECT_NEAR(2 * both.energy_second, alone.energy_second, 1e-9);
  EXPECT_DOUBLE_EQ(both.delay_first, alone.delay_first);

  // a named output without its vector fails the point
  setup.other_output_nodes = {"q"};
  EXPECT_THROW(characterise::measure_point(result, "a", "y", setup, measure::Thresholds{}), Error);
}

TEST(CharMeasure, SwappedSenseOrMissingVectorFails) {
  std::cout << "char: swapped sense and missing vectors fail\n";
  auto result = synthetic_pair();
  auto setup = synthetic_setup();
  setup.positive = true;
  EXPECT_THROW(characterise::measure_point(result, "a", "y", setup, measure::Thresholds{}), Error);

  setup.positive = false;
  auto missing = result;
  missing.vectors.erase("i(vin)");
  EXPECT_THROW(characterise::measure_point(missing, "a", "y", setup, measure::Thresholds{}), Error);
}

TEST(CharMeasure, UnsettledOutputFails) {
  std::cout << "char: a window that ends before the output settles fails\n";
  auto result = synthetic_pair();
  auto setup = synthetic_setup();
  setup.t2 = 30e-12;  // output is mid-swing at 30 ps
  EXPECT_THROW(characterise::measure_point(result, "a", "y", setup, measure::Thresholds{}), Error);
  setup = synthetic_setup();
  setup.tstop = 300e-12;  // past the end of the run
  EXPECT_THROW(characterise::measure_point(result, "a", "y", setup, measure::Thresholds{}), Error);
}

TEST(CharMeasure, EnergyDoesNotMoveWithTheWindowOnceSettled) {
  std::cout << "char: internal energy of exponential edges at two window lengths\n";
  // The pulse gives 10 uA x 20 ps x 0.7 V = 0.14 fJ on each edge; the load's
  // charge and the leakage must both come off exactly.
  ExponentialPair pair;  // windows of 7.7 and 7.9 tau: within 1% of the rail
  auto short_window = characterise::measure_point(pair.result(), "a", "y", pair.setup(), measure::Thresholds{});
  pair.t2 = 1500e-12;
  pair.tstop = 3000e-12;
  auto long_window = characterise::measure_point(pair.result(), "a", "y", pair.setup(), measure::Thresholds{});
  std::cout << "char: fall " << short_window.energy_first << " and " << long_window.energy_first << " fJ, rise "
            << short_window.energy_second << " and " << long_window.energy_second << " fJ\n";
  EXPECT_NEAR(short_window.energy_first, 0.14, 1e-4);
  EXPECT_NEAR(long_window.energy_first, 0.14, 1e-4);
  EXPECT_NEAR(short_window.energy_second, 0.14, 1e-4);
  EXPECT_NEAR(long_window.energy_second, 0.14, 1e-4);
}

TEST(CharMeasure, LeakageOfEachStateComesOffItsOwnPart) {
  std::cout << "char: unequal leakage of the two states, in both orders\n";
  // Without the pulse the internal energy is zero; swapping the two states'
  // currents would leave 30 nA over most of each window (about 0.008 fJ).
  ExponentialPair pair;
  pair.pulse = 0;
  for (int order = 0; order < 2; ++order) {
    if (order) std::swap(pair.leak_low, pair.leak_high);
    auto figures = characterise::measure_point(pair.result(), "a", "y", pair.setup(), measure::Thresholds{});
    std::cout << "char: leakage " << pair.leak_low << " A low, " << pair.leak_high << " A high: " << figures.energy_first
              << " and " << figures.energy_second << " fJ\n";
    EXPECT_NEAR(figures.energy_first, 0.0, 1e-4);
    EXPECT_NEAR(figures.energy_second, 0.0, 1e-4);
    auto swapped = pair.setup();
    std::swap(swapped.leakage_input_low, swapped.leakage_input_high);
    auto wrong = characterise::measure_point(pair.result(), "a", "y", swapped, measure::Thresholds{});
    EXPECT_GT(std::fabs(wrong.energy_first), 2e-3);
    EXPECT_GT(std::fabs(wrong.energy_second), 2e-3);
  }
}

TEST(CharMeasure, CreepAfterARisingEdgeIsTheLoadsCharge) {
  std::cout << "char: a positive arc whose output still creeps up when its input falls\n";
  // The first window ends with the output 0.4% below the rail; the supply
  // finishes charging the load in the second window, which must not count it.
  ExponentialPair pair;
  pair.positive = true;
  pair.lag = 60e-12;
  auto figures = characterise::measure_point(pair.result(), "a", "y", pair.setup(), measure::Thresholds{});
  std::cout << "char: rise " << figures.energy_first << " fJ, fall " << figures.energy_second << " fJ\n";
  EXPECT_NEAR(figures.energy_first, 0.14, 1e-4);
  EXPECT_NEAR(figures.energy_second, 0.14, 1e-4);
}

TEST(CharMeasure, MissingLeakageFailsTheEnergy) {
  std::cout << "char: a point without its states' leakage fails\n";
  ExponentialPair pair;
  auto setup = pair.setup();
  setup.leakage_input_high = std::numeric_limits<double>::quiet_NaN();
  std::string message;
  try {
    characterise::measure_point(pair.result(), "a", "y", setup, measure::Thresholds{});
  } catch (const Error& error) {
    message = error.what();
  }
  std::cout << "char: " << message << "\n";
  EXPECT_NE(message.find("no leakage current"), std::string::npos) << message;
  setup = pair.setup();
  setup.leakage_input_low = std::numeric_limits<double>::infinity();
  EXPECT_THROW(characterise::measure_point(pair.result(), "a", "y", setup, measure::Thresholds{}), Error);
}

TEST(CharKit, CopiedModelCardsLoadWithoutWarning) {
  std::cout << "char: kit decks on the copied and the original model cards\n";
  const auto& fixture = kit_fixture();
  const auto& corner = fixture.record.corner("TT");
  const auto& cell = fixture.record.cell("INVx1_ASAP7_75t_R");

  auto deck_for = [&](const std::string& model) {
    engine::Job job;
    job.name = "load-" + model;
    job.deck = "* model card load\n.include \"" + model + "\"\n.include \"" + cell.netlist +
               "\"\nvdd vdd 0 0.7\nvss vss 0 0\nva a 0 0\nxdut vss vdd a y INVx1_ASAP7_75t_R\n.save i(vdd)\n.end\n";
    job.analysis = "op";
    job.files = {model, cell.netlist, fixture.record.osdi};
    job.points.resize(1);
    return job;
  };

  engine::Pool pool(pool_options("cards"));
  auto results = pool.run({deck_for(corner.model_copy), deck_for(corner.model_source)});
  EXPECT_TRUE(results[0][0].ok) << results[0][0].reason;
  EXPECT_TRUE(results[0][0].messages.empty());
  // the kit's own card warns about the four names, which fails its point
  EXPECT_FALSE(results[1][0].ok);
  EXPECT_FALSE(results[1][0].messages.empty());
}

TEST(CharKit, CrossingAgreesWithNgspiceMeas) {
  std::cout << "char: crossing code against ngspice meas on one batch run\n";
  const auto& fixture = kit_fixture();
  auto settings = source_settings();
  auto jobs = characterise::initial_grid_jobs(fixture.record, "INVx1_ASAP7_75t_R", "TT", settings);
  ASSERT_FALSE(jobs.empty());
  const auto& job = jobs[3];
  const auto& point = job.points[4];

  // batch deck with the point's values, meas cards and a waveform dump
  fs::path folder = fixture.folder / "meas";
  fs::create_directories(folder);
  std::string deck;
  std::istringstream in(job.deck);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind(".param", 0) == 0) {
      char buffer[256];
      std::snprintf(buffer, sizeof buffer, ".param slew=%.17g load=%.17g t2=%.17g", point.params.at("slew"),
                    point.params.at("load"), point.params.at("t2"));
      line = buffer;
    }
    if (line == ".end") {
      deck += ".control\n" + engine::analysis_of(job, point) + "\n";
      deck += "meas tran fall_delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1\n";
      deck += "meas tran rise_delay trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1\n";
      deck += "set wr_singlescale\nset numdgt=15\nwrdata wave.txt v(a) v(y)\n.endc\n";
    }
    deck += line + "\n";
  }
  // ngspice's own results
  std::string out = run_batch(folder, "point", deck);
  auto meas_value = [&](const std::string& name) {
    auto pos = out.find(name + " ");
    if (pos == std::string::npos) throw Error("no " + name + " in the ngspice output");
    pos = out.find('=', pos);
    return std::stod(out.substr(pos + 1));
  };
  double fall_meas = meas_value("fall_delay"), rise_meas = meas_value("rise_delay");

  // the project's crossing code on the same run's waveform
  std::vector<double> time, va, vy;
  std::ifstream wave(folder / "wave.txt");
  double t, a, y;
  while (wave >> t >> a >> y) {
    if (!time.empty() && t <= time.back()) continue;
    time.push_back(t);
    va.push_back(a);
    vy.push_back(y);
  }
  ASSERT_GT(time.size(), 100u);
  measure::Trace input{time, va}, output{time, vy};
  measure::Thresholds thresholds;
  double fall_own = measure::delay(input, measure::Edge::Rise, output, measure::Edge::Fall, 0.7, thresholds, 0);
  double rise_own = measure::delay(input, measure::Edge::Fall, output, measure::Edge::Rise, 0.7, thresholds,
                                   point.params.at("t2"));
  std::cout << "char: fall " << fall_own << " against meas " << fall_meas << ", rise " << rise_own
            << " against meas " << rise_meas << "\n";
  EXPECT_NEAR(fall_own, fall_meas, 1e-15);
  EXPECT_NEAR(rise_own, rise_meas, 1e-15);
  EXPECT_GT(std::fabs(fall_own - rise_own), 1e-13);
}

TEST(CharStep, MaxStepFollowsTheSlewWithinItsBounds) {
  std::cout << "char: maximum step against the input slew at the smallest load, at and just past each bound\n";
  characterise::Settings settings;  // 0.02 of the slew, 0.15 to 0.25 ps; the load term is 1.5 ps / 64 here
  const double small = 1.0 / 64;
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, small), 0.15);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 7.5, small), 0.15);
  EXPECT_GT(characterise::max_step_ps(settings, 7.5 * (1 + 1e-9), small), 0.15);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 10, small), 0.2);
  EXPECT_LT(characterise::max_step_ps(settings, 12.5 * (1 - 1e-9), small), 0.25);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 12.5, small), 0.25);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 320, small), 0.25);

  // no fraction keeps the floor at every slew
  auto fixed = settings;
  fixed.step_per_slew = 0;
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(fixed, 320, small), 0.15);

  // garbled slews and bounds
  for (double slew : {0.0, -5.0, std::nan(""), std::numeric_limits<double>::infinity()})
    EXPECT_THROW(characterise::max_step_ps(settings, slew, small), Error) << slew;
  auto crossed = settings;
  crossed.step_max_ps = std::nextafter(crossed.step_ps, 0.0);
  EXPECT_THROW(characterise::max_step_ps(crossed, 10, small), Error);
  crossed.step_max_ps = crossed.step_ps;
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(crossed, 320, small), 0.15);
  auto garbled = settings;
  garbled.step_per_slew = std::nan("");
  EXPECT_THROW(characterise::max_step_ps(garbled, 10, small), Error);
  garbled = settings;
  garbled.step_ps = 0;
  EXPECT_THROW(characterise::max_step_ps(garbled, 10, small), Error);
}

TEST(CharStep, MaxStepRisesWithTheLoad) {
  std::cout << "char: maximum step against the load, where the load term takes over and at each end\n";
  characterise::Settings settings;  // 1.5 ps times the load over the table's largest load

  // takes over from the floor at a tenth of the largest load
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, 0.1), 0.15);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, 0.1 * (1 - 1e-9)), 0.15);
  EXPECT_GT(characterise::max_step_ps(settings, 5, 0.1 * (1 + 1e-9)), 0.15);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, 0.12), 0.18);

  // and from the slew term's ceiling at a sixth
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 320, (1 - 1e-9) / 6), 0.25);
  EXPECT_GT(characterise::max_step_ps(settings, 320, (1 + 1e-9) / 6), 0.25);

  // the larger term wins, in either order
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 10, 0.05), 0.2);    // slew term 0.2, load term 0.075
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, 0.2), 0.3);      // slew term 0.15, load term 0.3
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 320, 0.1), 0.25);   // slew term 0.25, load term 0.15
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 320, 0.5), 0.75);   // slew term 0.25, load term 0.75

  // the largest load reaches step_per_load_ps, and a larger one goes no higher
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, 1), 1.5);
  EXPECT_LT(characterise::max_step_ps(settings, 5, 1 - 1e-9), 1.5);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 5, 1 + 1e-9), 1.5);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(settings, 320, 4), 1.5);

  // no load term leaves the slew rule alone
  auto slew_only = settings;
  slew_only.step_per_load_ps = 0;
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(slew_only, 5, 1), 0.15);
  EXPECT_DOUBLE_EQ(characterise::max_step_ps(slew_only, 320, 1), 0.25);

  // garbled ratios and load terms
  for (double ratio : {0.0, -0.5, std::nan(""), std::numeric_limits<double>::infinity()})
    EXPECT_THROW(characterise::max_step_ps(settings, 10, ratio), Error) << ratio;
  for (double term : {-1e-9, std::nan(""), std::numeric_limits<double>::infinity()}) {
    auto garbled = settings;
    garbled.step_per_load_ps = term;
    EXPECT_THROW(characterise::max_step_ps(garbled, 10, 0.5), Error) << term;
  }
}

TEST(CharKit, InitialGridPointsTakeTheirOwnStep) {
  std::cout << "char: tran lines of the INVx1_R TT initial grid\n";
  const auto& fixture = kit_fixture();
  const auto settings = source_settings();
  const auto jobs = characterise::initial_grid_jobs(fixture.record, "INVx1_ASAP7_75t_R", "TT", settings);
  ASSERT_EQ(jobs.size(), 8u);
  const double largest_load = jobs.back().points.front().params.at("load");
  EXPECT_NEAR(largest_load, 46.08e-15, 1e-20);
  for (const auto& job : jobs) {
    ASSERT_EQ(job.points.size(), 8u);
    double smallest = 1e9;
    for (const auto& point : job.points) {
      const double step = characterise::max_step_ps(settings, point.params.at("slew") / 1e-12,
                                                    point.params.at("load") / largest_load);
      smallest = std::min(smallest, step);
      std::istringstream words(point.analysis);
      std::string tran;
      double first = 0, tstop = 0, start = -1, maximum = 0;
      words >> tran >> first >> tstop >> start >> maximum;
      EXPECT_EQ(tran, "tran") << point.analysis;
      // the line carries nine significant digits
      EXPECT_NEAR(maximum, step * 1e-12, step * 1e-20) << point.analysis;
      EXPECT_NEAR(first, step * 1e-13, step * 1e-21) << point.analysis;
    }
    // the job's own line takes the column's smallest step
    std::istringstream words(job.analysis);
    std::string tran;
    double first = 0, tstop = 0, start = -1, maximum = 0;
    words >> tran >> first >> tstop >> start >> maximum;
    EXPECT_NEAR(maximum, smallest * 1e-12, smallest * 1e-20) << job.analysis;
  }
  std::cout << "char: fastest at the smallest load " << jobs.front().points.front().analysis
            << ", slowest at the smallest load " << jobs.front().points.back().analysis << ", fastest at the largest load "
            << jobs.back().points.front().analysis << "\n";
  EXPECT_NE(jobs.front().points.front().analysis.find(" 0 1.5e-13"), std::string::npos);
  EXPECT_NE(jobs.front().points.back().analysis.find(" 0 2.5e-13"), std::string::npos);
  EXPECT_NE(jobs.back().points.front().analysis.find(" 0 1.5e-12"), std::string::npos);
  EXPECT_NE(jobs.back().points.back().analysis.find(" 0 1.5e-12"), std::string::npos);
}

// Grid points of the step tests, as (load column, slew row) of the 8 x 8
// initial grid. The load term first lifts the step in column 4, to 0.252 ps
// at every slew, and reaches 1.5 ps in column 7.
TEST(CharKit, HalvingTheStepHoldsOnINVx1RAtTT) {
  // The largest slew at the smallest load is left out at this corner, because
  // ngspice stops its window with "timestep too small" at the last time point
  // at 0.125 ps. The slew below it runs the same 0.25 ps step.
  std::cout << "char: step rule on INVx1_R at TT, smallest load at slews 5, 16 and 177 ps, where the load term "
               "takes over, and the largest load\n";
  expect_step_rule("INVx1_ASAP7_75t_R", "TT", "A->Y", {{0, 0}, {0, 2}, {0, 6}, {4, 0}, {4, 6}, {7, 0}});
}

TEST(CharKit, HalvingTheStepHoldsOnINVx1SLAtFF) {
  std::cout << "char: step rule on INVx1_SL at FF, smallest load at slews 5, 16 and 320 ps, where the load term "
               "takes over, and the largest load\n";
  expect_step_rule("INVx1_ASAP7_75t_SL", "FF", "A->Y", {{0, 0}, {0, 2}, {0, 7}, {4, 0}, {4, 7}, {7, 0}});
}

TEST(CharKit, HalvingTheStepHoldsOnFAx1RAtTT) {
  // A reaches SN through CON only where B and CI differ, so this arc has the
  // cell's two stages and an internal edge between the ramp and the output
  std::cout << "char: step rule on FAx1_R at TT, A->SN when B & !CI, smallest load at slews 5 and 16 ps, and the "
               "largest load at 5 ps\n";
  expect_step_rule("FAx1_ASAP7_75t_R", "TT", "A->SN/B & !CI", {{0, 0}, {0, 2}, {7, 0}});
}

TEST(CharKit, HalvingTheStepHoldsOnBUFx4fRAtTT) {
  // The buffer's table reaches 184 fF, four times INVx1's, so its load term
  // follows its own largest load
  std::cout << "char: step rule on BUFx4f_R at TT, 5 ps ramps at 2.9, 31, 101 and 184 fF\n";
  expect_step_rule("BUFx4f_ASAP7_75t_R", "TT", "A->Y", {{0, 0}, {4, 0}, {6, 0}, {7, 0}});
}

TEST(CharKit, HalvingTheStepHoldsOnAOI22xp5RAtTT) {
  // A1 passes with A2 high and both B inputs low, the state with two
  // parallel pull-up paths on the B side
  std::cout << "char: step rule on AOI22xp5_R at TT, A1->Y when A2 & !B2 & !B1, 5 and 16 ps ramps at the smallest "
               "load and a 5 ps ramp at the largest\n";
  expect_step_rule("AOI22xp5_ASAP7_75t_R", "TT", "A1->Y/A2 & !B2 & !B1", {{0, 0}, {0, 2}, {7, 0}});
}

TEST(CharKit, HalvingTheStepHoldsOnXOR2xp5RAtTT) {
  std::cout << "char: step rule on XOR2xp5_R at TT, A->Y in both states, 5 and 16 ps ramps at the smallest load "
               "and a 5 ps ramp at the largest\n";
  expect_step_rule("XOR2xp5_ASAP7_75t_R", "TT", "A->Y/B", {{0, 0}, {0, 2}, {7, 0}});
  expect_step_rule("XOR2xp5_ASAP7_75t_R", "TT", "A->Y/!B", {{0, 0}, {0, 2}, {7, 0}});
}

TEST(CharKit, HalvingTheStepHoldsOnNAND2xp5RAtFF) {
  // Of the points measured where the load term sets the step, the fastest
  // ramp at the largest load (23 fF) moved most
  std::cout << "char: step rule on NAND2xp5_R at FF, 5 ps ramps at 0.36, 3.9 and 23 fF\n";
  expect_step_rule("NAND2xp5_ASAP7_75t_R", "FF", "A->Y", {{0, 0}, {4, 0}, {7, 0}});
}

TEST(CharKit, CapacitanceAndLeakageAgainstNgspiceMeas) {
  std::cout << "char: Liberty capacitance and leakage against ngspice meas and op\n";
  const auto& fixture = kit_fixture();
  auto settings = corner_settings();
  settings.calibrate = false;  // the windows of initial_grid_jobs, so that the point below is the one run
  engine::Pool pool(pool_options("second"));
  std::vector<engine::FailedPoint> failed;
  auto results = characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
  ASSERT_EQ(results.size(), 1u);
  ASSERT_TRUE(results[0].complete) << (results[0].failures.empty() ? "" : results[0].failures.front());
  const auto& model = results[0].model;

  // the point at the smallest slew and the largest load, as the characterisation ran it
  auto jobs = characterise::initial_grid_jobs(fixture.record, "INVx1_ASAP7_75t_R", "TT", settings);
  const engine::Job& job = jobs.back();
  const engine::Point& point = job.points.front();
  const double vdd = 0.7, load = point.params.at("load"), t1 = settings.lead_ps * 1e-12;
  const double t2 = point.params.at("t2");
  const auto& analysis = engine::analysis_of(job, point);
  const double tstop = std::stod(analysis.substr(analysis.find(' ', analysis.find(' ') + 1) + 1));

  fs::path folder = fixture.folder / "second";
  fs::create_directories(folder);
  std::string deck;
  std::istringstream in(job.deck);
  std::string line;
  auto window = [](const char* name, const char* vector, double from, double to) {
    char buffer[256];
    std::snprintf(buffer, sizeof buffer, "meas tran %s integ %s from=%.17g to=%.17g\n", name, vector, from, to);
    return std::string(buffer);
  };
  while (std::getline(in, line)) {
    if (line.rfind(".param", 0) == 0) {
      char buffer[256];
      std::snprintf(buffer, sizeof buffer, ".param slew=%.17g load=%.17g t2=%.17g", point.params.at("slew"), load, t2);
      line = buffer;
    }
    if (line == ".end") {
      deck += ".control\n" + analysis + "\n";
      deck += window("input_rise", "i(vin)", t1, t2) + window("input_fall", "i(vin)", t2, tstop);
      deck += ".endc\n";
    }
    deck += line + "\n";
  }
  std::string out = run_batch(folder, "point", deck);
  auto value = [&](const std::string& name) {
    auto pos = out.find("\n" + name + " ");
    if (pos == std::string::npos) throw Error("no " + name + " in the ngspice output");
    pos = out.find('=', pos);
    return std::stod(out.substr(pos + 1));
  };

  // Pin capacitance is the median over five points; one point lies within 10% of it.
  const double fj = 1e-15;
  double rise_cap = -value("input_rise") / vdd / fj;
  double fall_cap = value("input_fall") / vdd / fj;
  const auto& pin = model.inputs.at(0);
  std::cout << "char: A capacitance " << pin.rise_capacitance << "/" << pin.fall_capacitance << " fF against "
            << rise_cap << "/" << fall_cap << " at this point\n";
  EXPECT_NEAR(pin.rise_capacitance, rise_cap, 0.1 * rise_cap);
  EXPECT_NEAR(pin.fall_capacitance, fall_cap, 0.1 * fall_cap);

  // leakage of each state against a batch operating point
  for (int level = 0; level <= 1; ++level) {
    std::string op_deck = "* leakage\n.include \"" + fixture.record.corner("TT").model_copy + "\"\n.include \"" +
                          fixture.record.cell("INVx1_ASAP7_75t_R").netlist + "\"\n.temp 25\nvdd vdd 0 0.7\n" +
                          "vss vss 0 0\nva a 0 " + (level ? "0.7" : "0") +
                          "\nxdut vss vdd a y INVx1_ASAP7_75t_R\n.control\nop\nprint i(vdd)\n.endc\n.end\n";
    std::string op = run_batch(folder, "op", op_deck);
    auto pos = op.find("i(vdd) = ");
    ASSERT_NE(pos, std::string::npos);
    double picowatts = -std::stod(op.substr(pos + 9)) * vdd / 1e-12;
    const std::string when = level ? "A" : "!A";
    double table = -1;
    for (const auto& state : model.leakage)
      if (state.when == when) table = state.value;
    std::cout << "char: leakage " << when << " " << table << " pW against " << picowatts << "\n";
    EXPECT_NEAR(table, picowatts, 0.01 * picowatts);
  }
}

TEST(CharKit, EnergyAtTheLargestLoadAgainstALongWindowAndTheKit) {
  std::cout << "char: INVx1_R TT energy at 5 ps and the largest load, calibrated windows\n";
  const auto& fixture = kit_fixture();
  auto settings = corner_settings();
  // islet.toml's windows
  settings.settle_per_load_ps = 1500;
  settings.settle_margin = 1.25;
  engine::Pool pool(pool_options("energy"));
  std::vector<engine::FailedPoint> failed;
  auto results = characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
  ASSERT_EQ(results.size(), 1u);
  ASSERT_TRUE(results[0].complete) << (results[0].failures.empty() ? "" : results[0].failures.front());
  ASSERT_EQ(results[0].windows.size(), 1u);
  const auto& power = results[0].model.outputs.at(0).power.at(0);
  const size_t last = power.rise_power.index2.size() - 1;
  const double slew = power.rise_power.index1.front(), load = power.rise_power.index2.back();
  const double islet_rise = power.rise_power.at(0, last), islet_fall = power.fall_power.at(0, last);
  const double window = results[0].windows[0].window_ps * 1e-12;
  std::cout << "char: ISLET rise_power " << islet_rise << " fJ, fall_power " << islet_fall << " fJ at " << slew
            << " ps, " << load << " fF; window " << window / 1e-12 << " ps after the ramp\n";

  // Second simulation: the same deck with windows five times as long, the
  // load's C V^2 off the rising output and each final state's DC leakage off
  const double vdd = 0.7, fj = 1e-15, t1 = settings.lead_ps * 1e-12, ramp = slew * 1.25e-12;
  const double t2 = t1 + ramp + 5 * window, tstop = t2 + ramp + 5 * window;
  auto jobs = characterise::initial_grid_jobs(fixture.record, "INVx1_ASAP7_75t_R", "TT", settings);
  const engine::Job& job = jobs.back();
  ASSERT_DOUBLE_EQ(job.points.front().params.at("load"), load * fj);
  ASSERT_DOUBLE_EQ(job.points.front().params.at("slew"), slew * 1e-12);
  fs::path folder = fixture.folder / "energy_long";
  fs::create_directories(folder);
  char control[512];
  std::snprintf(control, sizeof control,
                ".control\ntran 0.05p %.17g 0 0.5p\nmeas tran supply_fall integ i(vdd) from=%.17g to=%.17g\n"
                "meas tran supply_rise integ i(vdd) from=%.17g to=%.17g\n.endc\n",
                tstop, t1, t2, t2, tstop);
  const std::string deck = batch_deck(job.deck, slew * 1e-12, load * fj, t2, control);
  std::string out = run_batch(folder, "long", deck);
  auto value = [&](const std::string& text, const std::string& name) {
    auto pos = text.find(name);
    if (pos == std::string::npos) throw Error("no " + name + " in the ngspice output");
    return std::stod(text.substr(text.find('=', pos) + 1));
  };
  auto leakage = [&](bool high) {
    std::string op_deck = "* leakage\n.include \"" + fixture.record.corner("TT").model_copy + "\"\n.include \"" +
                          fixture.record.cell("INVx1_ASAP7_75t_R").netlist + "\"\n.temp 25\nvdd vdd 0 0.7\n" +
                          "vss vss 0 0\nva a 0 " + (high ? "0.7" : "0") +
                          "\nxdut vss vdd a y INVx1_ASAP7_75t_R\n.control\nop\nprint i(vdd)\n.endc\n.end\n";
    return -value(run_batch(folder, "op", op_deck), "i(vdd) = ");
  };
  const double fall = vdd * (-value(out, "\nsupply_fall ") - leakage(true) * (t2 - t1)) / fj;
  const double rise = (vdd * (-value(out, "\nsupply_rise ") - leakage(false) * (tstop - t2)) - load * fj * vdd * vdd) / fj;
  std::cout << "char: long window (" << (t2 - t1) / 1e-12 << " ps) rise " << rise << " fJ, fall " << fall
            << " fJ; sum " << rise + fall << " against ISLET's " << islet_rise + islet_fall << "\n";
  EXPECT_NEAR(islet_rise + islet_fall, rise + fall, 0.02 * std::fabs(rise + fall));
  EXPECT_GT(std::fabs(rise - fall), 0.1);  // a swapped edge would not pass

  // The shipped library splits the same energy between a VDD and a VSS group
  std::string shipped_file;
  for (const auto& file : fixture.record.corner("TT").liberty.at("R"))
    if (read_file(file).find("cell (INVx1_ASAP7_75t_R)") != std::string::npos) shipped_file = file;
  ASSERT_FALSE(shipped_file.empty());
  auto library = liberty::parse(read_file(shipped_file), shipped_file);
  const liberty::Group* cell = library.child("cell", "INVx1_ASAP7_75t_R");
  ASSERT_NE(cell, nullptr);
  double kit_sum = 0;
  int groups = 0;
  for (const auto* group : cell->child("pin", "Y")->children("internal_power")) {
    for (const char* edge : {"rise_power", "fall_power"}) {
      const liberty::Group* table_group = nullptr;
      for (const auto* candidate : group->children(edge)) table_group = candidate;
      ASSERT_NE(table_group, nullptr);
      auto table = liberty::read_table(*table_group, shipped_file);
      ASSERT_DOUBLE_EQ(table.index1.front(), slew);
      ASSERT_DOUBLE_EQ(table.index2.back(), load);
      kit_sum += table.at(0, table.index2.size() - 1);
    }
    ++groups;
  }
  std::cout << "char: kit sum over " << groups << " groups and both edges " << kit_sum << " fJ\n";
  EXPECT_EQ(groups, 2);
  EXPECT_NEAR(islet_rise + islet_fall, kit_sum, 0.35 * std::fabs(kit_sum));
}

TEST(CharKit, BadTemplateFieldStopsBeforeTheFirstPoint) {
  std::cout << "char: a bad field in either deck template stops the run before any point\n";
  const auto& fixture = kit_fixture();
  for (const std::string name : {"arc.sp", "leakage.sp"}) {
    fs::path decks = fixture.folder / ("decks_" + name);
    fs::create_directories(decks);
    for (const std::string file : {"arc.sp", "leakage.sp"}) {
      std::string text = read_file(std::string(ISLET_SOURCE_DIR) + "/decks/" + file);
      if (file == name) text.insert(text.find("\nvdd ") + 1, "* stray @BOGUS@ field\n");
      write_file_atomic((decks / file).string(), text);
    }
    const std::string text = read_file((decks / name).string());
    const std::string line =
        std::to_string(1 + std::count(text.begin(), text.begin() + static_cast<long>(text.find("* stray")), '\n'));
    auto settings = source_settings();
    settings.deck_dir = decks.string();
    engine::Pool pool(pool_options("template_" + name));
    std::vector<engine::FailedPoint> failed;
    std::string message;
    try {
      characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
    } catch (const Error& error) {
      message = error.what();
    }
    std::cout << "char: " << message << "\n";
    EXPECT_EQ(message, (decks / name).string() + ":" + line + ": deck template field @BOGUS@ has no value");
    EXPECT_EQ(pool.simulated_points() + pool.cached_points(), 0);
  }
}

TEST(CharKit, MeasurementFailingOnACachedPointNamesTheEntry) {
  std::cout << "char: a measurement that fails on a cached point names its cache entry\n";
  const auto& fixture = kit_fixture();
  auto settings = corner_settings();
  settings.calibrate = false;
  auto options = pool_options("cached");
  options.use_cache = true;
  std::vector<engine::FailedPoint> failed;
  {
    engine::Pool pool(options);
    auto first = characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
    ASSERT_TRUE(first.at(0).complete);
  }

  // the cache key does not hold the settling tolerance, so every point is read back
  settings.settle_tolerance = 1e-9;
  engine::Pool pool(options);
  auto second = characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
  ASSERT_FALSE(second.at(0).failures.empty());
  const std::string& failure = second.at(0).failures.front();
  std::cout << "char: " << failure << "\n";
  EXPECT_EQ(pool.simulated_points(), 0);
  EXPECT_NE(failure.find("output not settled"), std::string::npos) << failure;
  EXPECT_NE(failure.find("(read from cache entry " + options.cache_dir + "/"), std::string::npos) << failure;
}

TEST(CharKit, FailedLeakageLeavesTheArcsUnrun) {
  std::cout << "char: a leakage point that fails leaves its cell's arcs out before they run\n";
  const auto& fixture = kit_fixture();

  // a zero resistance warns as the leakage deck loads, which fails both leakage points
  fs::path decks = fixture.folder / "decks_leaky";
  fs::create_directories(decks);
  write_file_atomic((decks / "arc.sp").string(), read_file(std::string(ISLET_SOURCE_DIR) + "/decks/arc.sp"));
  std::string text = read_file(std::string(ISLET_SOURCE_DIR) + "/decks/leakage.sp");
  text.insert(text.find("\nvss ") + 1, "rshort vss 0 0\n");
  write_file_atomic((decks / "leakage.sp").string(), text);

  auto settings = source_settings();
  settings.deck_dir = decks.string();
  engine::Pool pool(pool_options("leaky"));
  std::vector<engine::FailedPoint> failed;
  auto results = characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
  ASSERT_EQ(results.size(), 1u);
  for (const auto& failure : results[0].failures) std::cout << "char: " << failure.substr(0, 160) << "\n";
  EXPECT_FALSE(results[0].complete);
  EXPECT_EQ(pool.simulated_points(), 0);
  EXPECT_EQ(pool.failed().size(), 2u);
  ASSERT_EQ(results[0].failures.size(), 4u);
  EXPECT_EQ(results[0].failures[2], "INVx1_ASAP7_75t_R/TT A->Y: not run, because a leakage point of its states failed");
  EXPECT_EQ(results[0].failures[3], "INVx1_ASAP7_75t_R/TT A: no capacitance measured");
}

TEST(CharMeasure, SettleTimeAtTheToleranceEdge) {
  std::cout << "char: settling time of a falling output\n";
  std::vector<double> time{0, 1, 2, 3, 4, 5};
  std::vector<double> value{0.7, 0.5, 0.1, 0.008, 0.006, 0.001};
  measure::Trace trace{time, value};
  // 0.007 V band: last outside at 3; just inside or just outside the band at the end
  EXPECT_DOUBLE_EQ(characterise::settle_time(trace, 0, 5, 0.0, 0.007), 3.0);
  EXPECT_DOUBLE_EQ(characterise::settle_time(trace, 0, 5, 0.0, 0.0081), 2.0);
  EXPECT_THROW(characterise::settle_time(trace, 0, 5, 0.0, 0.0009), Error);
  EXPECT_THROW(characterise::settle_time(trace, 0, 5, 0.7, 0.007), Error);
  EXPECT_THROW(characterise::settle_time(trace, 3, 3, 0.0, 0.007), Error);
  std::vector<double> short_value{0.7, 0.5};
  measure::Trace garbled{time, short_value};
  EXPECT_THROW(characterise::settle_time(garbled, 0, 5, 0.0, 0.007), Error);
}

TEST(CharKit, CoarseGridIsRefinedAndAStillMissingTableIsLeftOut) {
  std::cout << "char: a 2x2 grid misses its centre, is refined once and is left out\n";
  const auto& fixture = kit_fixture();
  auto settings = source_settings();
  settings.initial_points = 2;
  settings.max_points = 3;
  settings.passes = 1;
  settings.calibrate = false;
  engine::Pool pool(pool_options("refine"));
  std::vector<engine::FailedPoint> failed;
  auto results = characterise::characterise(fixture.record, {{"INVx1_ASAP7_75t_R", "TT"}}, pool, settings, failed);
  ASSERT_EQ(results.size(), 1u);
  EXPECT_TRUE(failed.empty());
  EXPECT_FALSE(results[0].complete);
  ASSERT_EQ(results[0].misses.size(), 1u);
  std::cout << "char: " << results[0].misses[0] << "\n";
  EXPECT_NE(results[0].misses[0].find("A->Y"), std::string::npos);
  // 2x2 grid and its centre; the 3x3 grid adds four points (the old centre
  // is the fifth) and four centres; then two leakage states
  EXPECT_EQ(results[0].points, 5 + 4 + 4 + 2);
}

namespace {

// First job of every arc of a cell: smallest load, with its points in slew order
std::vector<engine::Job> first_job_per_arc(const std::string& cell, const std::string& corner) {
  std::vector<engine::Job> firsts;
  std::set<std::string> arcs;
  for (auto& job : characterise::initial_grid_jobs(kit_fixture().record, cell, corner, source_settings()))
    if (arcs.insert(job.name).second) firsts.push_back(job);
  return firsts;
}

// Last job of every arc: the largest load, where the load term sets the step
std::vector<engine::Job> last_job_per_arc(const std::string& cell, const std::string& corner) {
  std::vector<engine::Job> lasts;
  std::map<std::string, size_t> arcs;
  for (auto& job : characterise::initial_grid_jobs(kit_fixture().record, cell, corner, source_settings())) {
    auto found = arcs.find(job.name);
    if (found == arcs.end()) {
      arcs[job.name] = lasts.size();
      lasts.push_back(job);
    } else {
      lasts[found->second] = job;
    }
  }
  return lasts;
}

std::string counts_text(const engine::SolverStats& stats) {
  char text[160];
  std::snprintf(text, sizeof text, "%ld iterations over %ld accepted and %ld rejected time points, %.3f s",
                stats.iterations, stats.accepted, stats.rejected, stats.analysis_seconds);
  return text;
}

}  // namespace

// Before any edge the adder only holds its state; the extractor's 10 uOhm
// joins once made this take 900 accepted points and 22 iterations each
TEST(CharKit, FullAdderQuietStartIsCheap) {
  engine::Job quiet;
  for (const auto& job : first_job_per_arc("FAx1_ASAP7_75t_R", "TT"))
    if (job.name == "FAx1_ASAP7_75t_R/TT/A->SN/!B & !CI") quiet = job;
  ASSERT_FALSE(quiet.points.empty()) << "no A->SN arc with B and CI low";
  quiet.points.resize(1);

  // the point's own step, stopped at 19 ps
  std::istringstream words(engine::analysis_of(quiet, quiet.points[0]));
  std::string name, tstep, tstop, tstart, largest;
  words >> name >> tstep >> tstop >> tstart >> largest;
  const double tmax = std::atof(largest.c_str());
  ASSERT_GT(tmax, 0) << engine::analysis_of(quiet, quiet.points[0]);
  quiet.points[0].analysis = name + " " + tstep + " 19e-12 " + tstart + " " + largest;
  std::cout << "char: " << quiet.name << " at " << quiet.points[0].analysis << ", before the first edge at 20 ps\n";

  engine::Pool pool(pool_options("quiet"));
  auto result = pool.run({quiet}).front().front();
  ASSERT_TRUE(result.ok) << result.reason;
  std::cout << "char: " << counts_text(result.stats) << "\n";
  ASSERT_TRUE(result.stats.known());

  // 19 ps at the largest step, and as many again for the start-up steps
  const long least = static_cast<long>(std::ceil(19e-12 / tmax));
  std::cout << "char: at least " << least << " time points\n";
  EXPECT_LE(result.stats.accepted, 2 * least);
  EXPECT_LE(result.stats.iterations, 3 * result.stats.accepted);
}

TEST(CharKit, EveryArcDeckNeedsAtMostThreeIterationsPerTimePoint) {
  std::vector<engine::Job> jobs;
  for (const char* cell : {"INVx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R",
                           "XOR2xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R"})
    for (const auto& arcs : {first_job_per_arc(cell, "TT"), last_job_per_arc(cell, "TT")})
      for (auto job : arcs) {
        job.points.resize(1);
        jobs.push_back(job);
      }
  std::cout << "char: the fastest ramp at the smallest and the largest load of every arc of six cells at TT, "
            << jobs.size() << " points\n";
  auto options = pool_options("iterations");
  options.jobs = 3;
  engine::Pool pool(options);
  auto results = pool.run(jobs);
  for (size_t j = 0; j < jobs.size(); ++j) {
    const auto& result = results[j].front();
    ASSERT_TRUE(result.ok) << jobs[j].name << ": " << result.reason;
    ASSERT_TRUE(result.stats.known()) << jobs[j].name;
    const double ratio = static_cast<double>(result.stats.iterations) / static_cast<double>(result.stats.accepted);
    std::printf("char: %-44s %6.2f fF %5.2f per point, %s\n", jobs[j].name.c_str(),
                jobs[j].points[0].params.at("load") / 1e-15, ratio, counts_text(result.stats).c_str());
    EXPECT_LE(ratio, 3.0) << jobs[j].name;
  }
}

// The 0 V sources stand for the extractor's 10 uOhm joins. Put the joins back
// in a copy of the netlist and hold every figure of a few adder points to 0.1%.
TEST(CharKit, ShortedJoinsMoveNoFigureOfTheAdder) {
  const auto& fixture = kit_fixture();
  const auto& cell = fixture.record.cell("FAx1_ASAP7_75t_R");
  const fs::path folder = fixture.folder / "joins";
  fs::create_directories(folder);
  std::string joined_text;
  int joins = 0;
  std::istringstream text(read_file(cell.netlist));
  for (std::string line; std::getline(text, line);) {
    std::istringstream words(line);
    std::string name, a, b, value;
    if (line.rfind("vshort_", 0) == 0 && words >> name >> a >> b >> value) {
      joined_text += name.substr(7) + " " + a + " " + b + " 1e-05\n";
      ++joins;
    } else {
      joined_text += line + "\n";
    }
  }
  ASSERT_EQ(joins, 2);
  const std::string joined = (folder / "FAx1_ASAP7_75t_R.sp").string();
  write_file_atomic(joined, joined_text);

  // fastest point of two arcs at the smallest load, and one at the largest
  struct Pick {
    std::string arc;
    bool largest_load;
    bool positive;
  };
  const std::vector<Pick> picks = {{"FAx1_ASAP7_75t_R/TT/A->SN/!B & !CI", false, false},
                                   {"FAx1_ASAP7_75t_R/TT/A->SN/!B & !CI", true, false},
                                   {"FAx1_ASAP7_75t_R/TT/CI->CON/A & !B", false, false}};
  // Both netlists run at one fixed 0.5 ps step. The comparison is of the
  // circuits, and the finer product step would triple the joined runs' time.
  auto settings = source_settings();
  settings.step_ps = settings.step_max_ps = 0.5;
  settings.step_per_slew = settings.step_per_load_ps = 0;
  auto jobs = characterise::initial_grid_jobs(fixture.record, "FAx1_ASAP7_75t_R", "TT", settings);
  std::vector<engine::Job> runs;
  for (const auto& pick : picks) {
    const engine::Job* found = nullptr;
    for (const auto& job : jobs)
      if (job.name == pick.arc && (!found || pick.largest_load)) found = &job;
    ASSERT_NE(found, nullptr) << pick.arc;
    engine::Job shorted = *found;
    shorted.points.resize(1);
    engine::Job with_joins = shorted;
    const auto at = with_joins.deck.find(cell.netlist);
    ASSERT_NE(at, std::string::npos);
    with_joins.deck.replace(at, cell.netlist.size(), joined);
    for (auto& file : with_joins.files)
      if (file == cell.netlist) file = joined;

    // Listed (signoff/pending test:joined_adder_large_load): with the shared
    // adder deck, which loads CON first, the joined netlist at the largest
    // load ran past 300 s in batch ngspice without finishing. Its reference
    // here loads SN first, as the adder decks did before, which is the same
    // circuit in another element order.
    if (pick.largest_load) {
      const std::string shared_loads = "cload con 0 {load}\ncother_sn sn 0 {load}\n.save v(sn)\n";
      const auto loads = with_joins.deck.find(shared_loads);
      ASSERT_NE(loads, std::string::npos) << with_joins.deck;
      with_joins.deck.replace(loads, shared_loads.size(), "cload sn 0 {load}\ncother_con con 0 {load}\n.save v(sn)\n");
    }
    runs.push_back(shorted);
    runs.push_back(with_joins);
  }
  std::cout << "char: " << picks.size() << " adder points with 0 V sources and with the 10 uOhm joins\n";
  auto options = pool_options("joins");
  options.jobs = 3;
  engine::Pool pool(options);
  auto results = pool.run(runs);

  const auto& c = fixture.record.corner("TT").conventions;
  for (size_t k = 0; k < picks.size(); ++k) {
    const engine::Point& point = runs[2 * k].points[0];
    characterise::PointSetup setup;
    setup.vdd = c.nom_voltage;
    setup.slew = point.params.at("slew");
    setup.load = point.params.at("load");
    setup.t1 = settings.lead_ps * 1e-12;
    setup.t2 = point.params.at("t2");
    std::istringstream analysis(engine::analysis_of(runs[2 * k], point));
    std::string word, step;
    analysis >> word >> step >> setup.tstop;
    setup.positive = picks[k].positive;
    setup.leakage_input_low = setup.leakage_input_high = 0;
    const std::string input = picks[k].arc.find("/A->") != std::string::npos ? "a" : "ci";
    const std::string output = picks[k].arc.find("->SN") != std::string::npos ? "sn" : "con";
    characterise::EdgePair figures[2];
    for (int variant = 0; variant < 2; ++variant) {
      const auto& result = results[2 * k + variant].front();
      ASSERT_TRUE(result.ok) << result.reason;
      figures[variant] = characterise::measure_point(result, input, output, setup, characterise::thresholds_of(c));
      std::cout << "char:   " << (variant == 0 ? "0 V sources " : "10 uOhm     ") << counts_text(result.stats) << "\n";
    }
    const auto& a = figures[0];
    const auto& b = figures[1];
    const std::vector<std::tuple<const char*, double, double>> rows = {
        {"delay after the rising input", a.delay_first, b.delay_first},
        {"delay after the falling input", a.delay_second, b.delay_second},
        {"transition after the rising input", a.transition_first, b.transition_first},
        {"transition after the falling input", a.transition_second, b.transition_second},
        {"energy after the rising input", a.energy_first, b.energy_first},
        {"energy after the falling input", a.energy_second, b.energy_second},
        {"input charge, rising", a.charge_rise, b.charge_rise},
        {"input charge, falling", a.charge_fall, b.charge_fall},
    };
    std::cout << "char: " << picks[k].arc << " at " << point.params.at("slew") / 1e-12 << " ps, "
              << point.params.at("load") / 1e-15 << " fF\n";
    for (const auto& [name, shorted, with_joins] : rows) {
      const double change = std::fabs(shorted - with_joins) / std::fabs(with_joins);
      std::printf("char:   %-36s %12.6g %12.6g  %.4f %%\n", name, shorted, with_joins, 100 * change);
      // Listed misses (signoff/pending test:joined_adder_rise_energy): since
      // the adder's decks load CON first, the joined netlist's noise moves
      // this small energy (-0.156 fJ) by 0.18% and the rising input charge by
      // 0.14%; the 0 V figures stayed at -0.156101 fJ and 1.20983 fC.
      if (k == 0 && (std::string(name) == "energy after the rising input" || std::string(name) == "input charge, rising")) {
        if (change > 0.001) std::cout << "char:   listed miss, test:joined_adder_rise_energy\n";
        continue;
      }
      EXPECT_LE(change, 0.001) << picks[k].arc << ": " << name;
    }
  }
}

namespace {

liberty::Table grid_table(std::vector<double> values) {
  liberty::Table table;
  table.index1 = {5, 10};
  table.index2 = {1, 2};
  table.values = std::move(values);
  return table;
}

}  // namespace

TEST(CharGroups, SlowestStateTakesEachEntryFromItsSlowerState) {
  characterise::EdgeTable first{grid_table({10, 20, 30, 40}), grid_table({1, 2, 3, 4})};
  characterise::EdgeTable second{grid_table({11, 19, 31, 39}), grid_table({5, 6, 7, 8})};
  const std::vector<double> delay{11, 20, 31, 40}, transition{5, 2, 7, 4};
  for (const auto& states : {std::vector<characterise::EdgeTable>{first, second},
                             std::vector<characterise::EdgeTable>{second, first}}) {
    auto slow = characterise::slowest_state(states);
    EXPECT_EQ(slow.delay.values, delay);
    EXPECT_EQ(slow.transition.values, transition);
    EXPECT_EQ(slow.delay.index1, first.delay.index1);
  }
}

TEST(CharGroups, SlowestStateRefusesOtherGridsAndNoStates) {
  characterise::EdgeTable first{grid_table({10, 20, 30, 40}), grid_table({1, 2, 3, 4})};
  characterise::EdgeTable other = first;
  other.delay.index2 = {1, 3};
  EXPECT_THROW(characterise::slowest_state({first, other}), Error);
  characterise::EdgeTable short_table = first;
  short_table.transition.values.pop_back();
  EXPECT_THROW(characterise::slowest_state({first, short_table}), Error);
  EXPECT_THROW(characterise::slowest_state({}), Error);
}

namespace {

// Side states (bit k = input k other than `input`) for which a condition holds;
// an empty condition is written as no states
std::vector<int> condition_states(const std::string& text, const std::string& input,
                                  const std::vector<std::string>& inputs) {
  std::vector<int> states;
  if (text.empty()) return states;
  std::string liberty_text = text;
  for (auto& c : liberty_text)
    if (c == '~') c = '!';
  auto function = logic::Function::parse(liberty_text);
  std::vector<std::string> side;
  for (const auto& pin : inputs)
    if (pin != input) side.push_back(pin);
  for (int code = 0; code < (1 << side.size()); ++code) {
    std::map<std::string, bool> values{{input, false}};
    for (size_t k = 0; k < side.size(); ++k) values[side[k]] = (code >> k) & 1;
    if (function.evaluate(values)) states.push_back(code);
  }
  return states;
}

using GroupKey = std::tuple<std::string, std::string, std::string, std::vector<int>, std::vector<int>>;

std::string group_text(const GroupKey& key) {
  std::string text = std::get<0>(key) + " from " + std::get<1>(key) + " " + std::get<2>(key) + " when";
  for (int state : std::get<3>(key)) text += " " + std::to_string(state);
  return text;
}

}  // namespace

TEST(CharKit, TimingGroupsMatchTheShippedLibrary) {
  // Two known differences. The kit's XOR2xp5 has no default group beside its
  // two states per input, while its AOI22xp5 and FAx1 have one, and ISLET
  // writes one for every such input. The kit's FAx1 also times SN from the
  // output CON (seven groups); ISLET's arcs start at input pins only.
  const auto& fixture = kit_fixture();
  std::map<std::string, liberty::Group> parsed;
  int cells = 0;
  for (const auto& [name, cell] : fixture.record.cells) {
    const std::string flavour = name.substr(name.rfind('_') + 1);
    const liberty::Group* shipped_cell = nullptr;
    std::string shipped_file;
    for (const auto& file : fixture.record.corner("TT").liberty.at(flavour)) {
      if (!parsed.count(file)) parsed.emplace(file, liberty::parse(read_file(file), file));
      if ((shipped_cell = parsed.at(file).child("cell", name))) {
        shipped_file = file;
        break;
      }
    }
    ASSERT_NE(shipped_cell, nullptr) << name;

    std::set<GroupKey> shipped;
    int from_outputs = 0;
    for (const auto* pin : shipped_cell->children("pin")) {
      const std::string* direction = pin->attribute("direction");
      if (!direction || *direction != "output") continue;
      for (const auto* timing : pin->children("timing")) {
        const std::string* related = timing->attribute("related_pin");
        const std::string* sense = timing->attribute("timing_sense");
        ASSERT_TRUE(related && sense) << shipped_file << " " << name;
        if (std::find(cell.inputs.begin(), cell.inputs.end(), *related) == cell.inputs.end()) {
          ++from_outputs;
          continue;
        }
        const std::string* when = timing->attribute("when");
        const std::string* sdf = timing->attribute("sdf_cond");
        shipped.insert({pin->args.at(0), *related, *sense, condition_states(when ? *when : "", *related, cell.inputs),
                        condition_states(sdf ? *sdf : "", *related, cell.inputs)});
      }
    }

    std::vector<logic::ArcState> states;
    for (const auto& output : cell.outputs) {
      auto arcs = logic::derive_arcs(output, logic::Function::parse(cell.functions.at(output)), cell.inputs);
      states.insert(states.end(), arcs.begin(), arcs.end());
    }
    std::set<GroupKey> derived;
    for (const auto& group : logic::timing_groups(states))
      derived.insert({group.output, group.input, group.sense, condition_states(group.when, group.input, cell.inputs),
                      condition_states(group.sdf_cond, group.input, cell.inputs)});

    std::set<GroupKey> expected = shipped;
    if (name.rfind("XOR2xp5", 0) == 0) {
      expected.insert({"Y", "A", "non_unate", {}, {}});
      expected.insert({"Y", "B", "non_unate", {}, {}});
    }
    for (const auto& key : derived)
      EXPECT_TRUE(expected.count(key)) << name << ": ISLET writes " << group_text(key) << ", the kit does not";
    for (const auto& key : expected)
      EXPECT_TRUE(derived.count(key)) << name << ": the kit has " << group_text(key) << ", ISLET does not";
    EXPECT_EQ(from_outputs, name.rfind("FAx1", 0) == 0 ? 7 : 0) << name;
    std::cout << "char: " << name << ": " << derived.size() << " timing groups, kit " << shipped.size()
              << " from inputs and " << from_outputs << " from an output\n";
    ++cells;
  }
  EXPECT_EQ(cells, 12);
}

TEST(CharKit, StatesOfOneInputShareOneGridAndTheDefaultIsTheSlowest) {
  std::cout << "char: XOR2xp5_R at TT on a coarse grid; each input's two states and default share one grid\n";
  const auto& fixture = kit_fixture();
  auto settings = source_settings();
  settings.initial_points = 3;
  settings.max_points = 5;
  settings.passes = 2;
  settings.calibrate = false;
  settings.bound_fraction = 0.2;
  settings.bound_ps = 4;
  auto options = pool_options("shared");
  options.jobs = 2;
  engine::Pool pool(options);
  std::vector<engine::FailedPoint> failed;
  auto results = characterise::characterise(fixture.record, {{"XOR2xp5_ASAP7_75t_R", "TT"}}, pool, settings, failed);
  ASSERT_EQ(results.size(), 1u);
  EXPECT_TRUE(failed.empty());
  for (const auto& miss : results[0].misses) std::cout << "char: " << miss << "\n";
  ASSERT_EQ(results[0].model.outputs.size(), 1u);
  const auto& pin = results[0].model.outputs[0];
  ASSERT_EQ(pin.timing.size(), 6u);

  for (const char* input : {"A", "B"}) {
    std::vector<const liberty::TimingArc*> states;
    const liberty::TimingArc* fallback = nullptr;
    for (const auto& arc : pin.timing)
      if (arc.related_pin == input) {
        if (arc.when.empty())
          fallback = &arc;
        else
          states.push_back(&arc);
      }
    ASSERT_NE(fallback, nullptr);
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(fallback->sense, "non_unate");
    EXPECT_TRUE(fallback->sdf_cond.empty());
    std::cout << "char: " << input << ": " << fallback->cell_rise.index1.size() << " slews by "
              << fallback->cell_rise.index2.size() << " loads\n";
    int from_each[2] = {0, 0};
    for (auto member : {&liberty::TimingArc::cell_rise, &liberty::TimingArc::cell_fall}) {
      const auto transition =
          member == &liberty::TimingArc::cell_rise ? &liberty::TimingArc::rise_transition : &liberty::TimingArc::fall_transition;
      for (const auto* state : states) {
        EXPECT_EQ((state->*member).index1, (fallback->*member).index1);
        EXPECT_EQ((state->*member).index2, (fallback->*member).index2);
      }
      for (size_t k = 0; k < (fallback->*member).values.size(); ++k) {
        const double first = (states[0]->*member).values[k], second = (states[1]->*member).values[k];
        const int slower = second > first ? 1 : 0;
        ++from_each[slower];
        EXPECT_EQ((fallback->*member).values[k], std::max(first, second));
        EXPECT_EQ((fallback->*transition).values[k], (states[slower]->*transition).values[k]);
      }
    }
    std::cout << "char: " << input << ": default entries from the first state " << from_each[0] << ", from the second "
              << from_each[1] << "\n";
  }
}

TEST(CharKit, ArcsOfOneInputEdgeShareTheirDeckAndPoints) {
  std::cout << "char: FAx1_R at TT, A with B high and CI low times CON and SN from one deck\n";
  const auto& fixture = kit_fixture();
  std::map<std::string, std::vector<engine::Job>> by_arc;
  for (auto& job : characterise::initial_grid_jobs(fixture.record, "FAx1_ASAP7_75t_R", "TT", source_settings()))
    by_arc[job.name].push_back(job);
  const auto& carry = by_arc.at("FAx1_ASAP7_75t_R/TT/A->CON/B & !CI");
  const auto& sum = by_arc.at("FAx1_ASAP7_75t_R/TT/A->SN/B & !CI");
  ASSERT_EQ(carry.size(), sum.size());
  for (size_t k = 0; k < carry.size(); ++k) {
    EXPECT_EQ(carry[k].deck, sum[k].deck);
    ASSERT_EQ(carry[k].points.size(), sum[k].points.size());
    for (size_t p = 0; p < carry[k].points.size(); ++p) {
      EXPECT_EQ(carry[k].points[p].params, sum[k].points[p].params);
      EXPECT_EQ(carry[k].points[p].analysis, sum[k].points[p].analysis);
    }
  }
  const std::string& deck = sum.front().deck;
  EXPECT_NE(deck.find("A to CON and SN"), std::string::npos) << deck;
  EXPECT_NE(deck.find("cload con 0 {load}"), std::string::npos) << deck;
  EXPECT_NE(deck.find("cother_sn sn 0 {load}\n.save v(sn)"), std::string::npos) << deck;

  // another side state of the same input has a deck of its own
  EXPECT_NE(by_arc.at("FAx1_ASAP7_75t_R/TT/A->SN/!B & CI").front().deck, deck);
  // a cell with one output keeps its own deck
  const auto inverter = characterise::initial_grid_jobs(fixture.record, "INVx1_ASAP7_75t_R", "TT", source_settings());
  EXPECT_NE(inverter.front().deck.find("INVx1_ASAP7_75t_R A to Y at TT"), std::string::npos);
  EXPECT_NE(inverter.front().deck.find("cload y 0 {load}\n\n.save"), std::string::npos) << inverter.front().deck;
  EXPECT_EQ(inverter.front().deck.find("cother"), std::string::npos);
}

TEST(CharAnalysis, SharedPointsCountOnce) {
  std::cout << "char: analysis seconds per cell and corner, a shared point once\n";
  auto point = [](const std::string& job, const std::string& key, double seconds) {
    engine::PointStats stats;
    stats.job = job;
    stats.key = key;
    stats.stats.analysis_seconds = seconds;
    return stats;
  };
  const std::vector<engine::PointStats> points = {
      point("FAx1_ASAP7_75t_R/TT/A->CON/B & !CI", "k1", 2.0),
      point("FAx1_ASAP7_75t_R/TT/A->SN/B & !CI", "k1", 2.0),   // the same deck and point
      point("FAx1_ASAP7_75t_R/TT/A->SN/B & CI", "k2", 3.0),
      point("FAx1_ASAP7_75t_R/FF/A->SN/B & CI", "k3", 1.5),
      point("INVx1_ASAP7_75t_R/TT/A->Y", "k4", -1.0),           // no counts came back
      point("bench", "k5", 9.0),                                 // not a cell's job
  };
  auto seconds = characterise::analysis_by_cell(points);
  EXPECT_DOUBLE_EQ(seconds.at({"FAx1_ASAP7_75t_R", "TT"}), 5.0);
  EXPECT_DOUBLE_EQ(seconds.at({"FAx1_ASAP7_75t_R", "FF"}), 1.5);
  EXPECT_DOUBLE_EQ(seconds.at({"INVx1_ASAP7_75t_R", "TT"}), 0.0);
  EXPECT_EQ(seconds.size(), 3u);
}

namespace {

// FAx1 in L at FF, the corner of the adder's shared-energy case
const kit::KitRecord& adder_l_ff() {
  static kit::KitRecord record = [] {
    kit::KitOptions options;
    options.pdk_root = environment("PDK_ROOT");
    options.flow_home = environment("FLOW_HOME");
    options.build_dir = (kit_fixture().folder / "adder_l_ff" / "build").string();
    options.cells = {"FAx1"};
    options.flavours = {"L"};
    options.corners = {"FF"};
    options.manifest = std::string(ISLET_SOURCE_DIR) + "/kit/asap7.sha256";
    return kit::import_kit(options);
  }();
  return record;
}

// Figures of every arc of a rising A in one side state at one point, through the characteriser's own stages
std::map<std::string, characterise::EdgePair> adder_arcs(const std::string& when, double slew_ps, double load_ff,
                                                         engine::Job& job) {
  const auto& record = adder_l_ff();
  auto settings = source_settings();
  settings.settle_per_load_ps = 1500;
  const std::string arc_path = settings.deck_dir + "/arc.sp", leakage_path = settings.deck_dir + "/leakage.sp";
  characterise::stages::Run run(characterise::stages::Environment{
      record, settings, read_file(arc_path), read_file(leakage_path), arc_path, leakage_path});
  engine::Pool pool(pool_options("adder_energy"));
  std::vector<engine::FailedPoint> failed;
  run.pool = &pool;
  run.failed = &failed;
  characterise::stages::build_tasks(run, {{"FAx1_ASAP7_75t_L", "FF"}});
  characterise::stages::measure_leakage(run);

  characterise::stages::Wanted wanted;
  for (size_t a = 0; a < run.arcs.size(); ++a)
    if (run.arcs[a].state.input == "A" && run.arcs[a].state.when == when) wanted.push_back({a, {{slew_ps, load_ff}}});
  if (wanted.empty()) throw Error("FAx1 has no arc of A when " + when);
  std::vector<engine::Job> jobs;
  std::vector<characterise::stages::Pending> pending;
  characterise::stages::make_jobs(run, wanted, jobs, pending);
  job = jobs.front();
  characterise::stages::run_points(run, wanted);

  std::map<std::string, characterise::EdgePair> figures;
  for (const auto& [a, points] : wanted) {
    const auto& arc = run.arcs[a];
    if (!arc.failed.empty()) throw Error(arc.state.output + " failed: " + run.cells[0].failures.back());
    figures[arc.state.output] = arc.results.at(points.front());
  }
  return figures;
}

// Second simulation of the first window of a job's point, five times as
// long: supply charge less the final state's leakage and the load charge of
// the outputs that rise, in fJ
double long_window_energy(const engine::Job& job, const std::map<std::string, bool>& after,
                          const std::vector<std::string>& rising, double load_f, const std::string& name) {
  const auto& record = adder_l_ff();
  const auto& cell = record.cell("FAx1_ASAP7_75t_L");
  const double vdd = record.corner("FF").conventions.nom_voltage, fj = 1e-15;
  const auto& params = job.points.front().params;
  const double t1 = source_settings().lead_ps * 1e-12;
  const double t2 = t1 + 5 * (params.at("t2") - t1);
  const fs::path folder = kit_fixture().folder / "adder_energy" / name;
  fs::create_directories(folder);

  char control[512];
  std::snprintf(control, sizeof control,
                ".control\ntran 0.02p %.17g 0 0.25p\nmeas tran supply integ i(vdd) from=%.17g to=%.17g\n.endc\n", t2,
                t1, t2);
  const std::string out = run_batch(folder, "long", batch_deck(job.deck, params.at("slew"), load_f, 2 * t2, control));
  auto value = [&](const std::string& text, const std::string& key) {
    auto pos = text.find(key);
    if (pos == std::string::npos) throw Error("no " + key + " in the ngspice output of " + name);
    return std::stod(text.substr(text.find('=', pos) + 1));
  };

  // leakage of the state after the edge
  std::string sources, ports;
  for (const auto& [pin, high] : after) sources += "v" + pin + " " + pin + " 0 " + (high ? std::to_string(vdd) : "0") + "\n";
  for (const auto& port : cell.ports) {
    std::string node = port;
    for (auto& c : node) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    ports += " " + node;
  }
  std::string op = "* leakage\n.include \"" + record.corner("FF").model_copy + "\"\n.include \"" + cell.netlist +
                   "\"\n.temp " + std::to_string(record.corner("FF").conventions.nom_temperature) + "\nvdd vdd 0 " +
                   std::to_string(vdd) + "\nvss vss 0 0\n" + sources + "xdut" + ports +
                   " FAx1_ASAP7_75t_L\n.control\nop\nprint i(vdd)\n.endc\n.end\n";
  const double leakage = -value(run_batch(folder, "op", op), "i(vdd) = ");
  return (vdd * (-value(out, "\nsupply ") - leakage * (t2 - t1)) - rising.size() * load_f * vdd * vdd) / fj;
}

}  // namespace

TEST(CharKit, AdderEdgeThatSwitchesBothOutputsSharesItsEnergy) {
  // A rises while B is high and CI low: SN rises and CON falls
  std::cout << "char: FAx1_L at FF, A rising when B & !CI, 5 ps, 7.75 fF: SN and CON share the edge's energy\n";
  engine::Job job;
  const auto both = adder_arcs("B & !CI", 5, 7.75, job);
  ASSERT_EQ(both.size(), 2u);
  const double sn = both.at("SN").energy_first, con = both.at("CON").energy_first;
  const double second = long_window_energy(job, {{"a", true}, {"b", true}, {"ci", false}}, {"sn"}, 7.75e-15, "both");
  std::cout << "char: SN rise_power " << sn << " fJ, CON fall_power " << con << " fJ, sum " << sn + con
            << " fJ; second simulation " << second << " fJ\n";
  EXPECT_NEAR(sn + con, second, 0.02 * std::fabs(second));
  EXPECT_NEAR(sn, con, 1e-9);

  // A rises while B and CI are high: only SN switches, and it takes all
  std::cout << "char: A rising when B & CI, where CON stays put\n";
  const auto alone = adder_arcs("B & CI", 5, 7.75, job);
  ASSERT_EQ(alone.size(), 1u);
  const double only = alone.at("SN").energy_first;
  const double whole = long_window_energy(job, {{"a", true}, {"b", true}, {"ci", true}}, {}, 7.75e-15, "one");
  std::cout << "char: SN fall_power " << only << " fJ; second simulation " << whole << " fJ\n";
  EXPECT_NEAR(only, whole, 0.02 * std::fabs(whole));
}
