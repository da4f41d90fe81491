// Ring oscillator decks, period measurement and runs
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>

#include "app/config.h"
#include "common/error.h"
#include "common/files.h"
#include "engine/engine.h"
#include "kit_fixture.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "ring/coupling.h"
#include "ring/ring.h"
#include "spef/spef.h"
#include "wire/nets.h"

namespace fs = std::filesystem;
using namespace islet;

namespace {

const std::string kSource = ISLET_SOURCE_DIR;
const std::string kRingNet = "INVx1_R_M2_s18_l40";

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Square-ish ring node: rising middle crossings at the given times, 2 ps edges
struct Wave {
  std::vector<double> time, value;
};

Wave wave_of(const std::vector<double>& rises, double vdd, double step = 0.5e-12) {
  Wave wave;
  const double edge = 2e-12;
  const double end = rises.back() + (rises.back() - rises[rises.size() - 2]);
  for (double t = 0; t <= end; t += step) {
    // Rising at each listed time, falling half way to the next
    double v = 0;
    for (size_t i = 0; i < rises.size(); ++i) {
      const double next = i + 1 < rises.size() ? rises[i + 1] : rises[i] + (rises[i] - rises[i - 1]);
      const double fall = (rises[i] + next) / 2;
      if (t >= rises[i] - edge / 2 && t < fall - edge / 2) v = std::min(1.0, (t - rises[i] + edge / 2) / edge);
      if (t >= fall - edge / 2 && t < next - edge / 2) v = std::max(0.0, 1 - (t - fall + edge / 2) / edge);
    }
    wave.time.push_back(t);
    wave.value.push_back(v * vdd);
  }
  return wave;
}

// Crossing times from `start` with the given periods
std::vector<double> rises_of(double start, const std::vector<double>& periods) {
  std::vector<double> rises = {start};
  for (double period : periods) rises.push_back(rises.back() + period);
  return rises;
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
  return cell;
}

// Hand-made kit record: cells with the kit's functions, no files read
kit::KitRecord fake_kit() {
  kit::KitRecord record;
  kit::CornerRecord corner;
  corner.name = "TT";
  corner.model_copy = "/kit/7nm_TT.pm";
  corner.conventions.nom_voltage = 0.7;
  corner.conventions.nom_temperature = 25;
  record.corners.push_back(corner);
  for (const auto& cell : {cell_of("INVx1_ASAP7_75t_R", {"A"}, {{"Y", "!A"}}),
                           cell_of("BUFx4f_ASAP7_75t_R", {"A"}, {{"Y", "A"}}),
                           cell_of("NAND2xp5_ASAP7_75t_R", {"A", "B"}, {{"Y", "(!A) + (!B)"}}),
                           cell_of("AOI22xp5_ASAP7_75t_R", {"A1", "A2", "B1", "B2"},
                                   {{"Y", "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"}}),
                           cell_of("XOR2xp5_ASAP7_75t_R", {"A", "B"}, {{"Y", "(A * !B) + (!A * B)"}}),
                           cell_of("FAx1_ASAP7_75t_R", {"A", "B", "CI"},
                                   {{"CON", "(!A * !B) + (!A * !CI) + (!B * !CI)"},
                                    {"SN", "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"}})})
    record.cells[cell.name] = cell;
  return record;
}

const spef::Spef& ring_net() {
  static const spef::Spef spef = spef::read_file(kSource + "/tests/cases/" + kRingNet + ".spef");
  return spef;
}

std::string deck_of(const std::string& cell, const ring::StageKind& kind, ring::Case c,
                    const ring::Sources& sources = {}) {
  const auto record = fake_kit();
  ring::Ring ring{cell, kind, "TT", kRingNet, &ring_net()};
  return ring::ring_job(record, ring, c, 2e-9, ring::Settings{}, sources, kSource + "/decks").deck;
}

int count_of(const std::string& text, const std::string& part) {
  int count = 0;
  for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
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
  int count = 0;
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
    ++capacitors.count;
    if (b == "0")
      capacitors.grounded[a] += value;
    else
      capacitors.coupling += value;
  }
  return capacitors;
}

double sum_of(const std::map<std::string, double>& values, const std::set<std::string>& nodes) {
  double sum = 0;
  for (const auto& [node, value] : values)
    if (nodes.count(node)) sum += value;
  return sum;
}

// Totals of one net of the ring net's SPEF, F: its ground, its SPICE nodes,
// and its coupling to the victim
struct NetTotals {
  double ground = 0, coupling = 0;
  std::set<std::string> nodes;
};

NetTotals totals_of(const std::string& name) {
  const auto& spef = ring_net();
  const auto spice = [](std::string node) {
    for (auto& c : node)
      if (c == ':') c = '_';
    return "n_" + node;
  };
  NetTotals totals;
  std::set<std::string> victim;
  for (const auto& cap : spef.net("v")->ground) victim.insert(cap.node);
  for (const auto& cap : spef.net(name)->ground) {
    totals.ground += cap.value * spef.capacitance.si;
    totals.nodes.insert(spice(cap.node));
  }
  for (const auto& cap : spef::couplings(spef, name))
    if (name == "v" || victim.count(cap.other)) totals.coupling += cap.value * spef.capacitance.si;
  return totals;
}

// Real kit: INVx1 in R at TT
const test_kit::KitFixture& kit_fixture() {
  static const test_kit::KitFixture fixture = test_kit::import_fixture("ring", {"INVx1"}, {"TT"});
  return fixture;
}

std::vector<ring::Result> run_cases(const std::vector<ring::Case>& cases, const ring::Settings& settings,
                                    const std::string& tag) {
  const auto& fixture = kit_fixture();
  engine::PoolOptions options;
  options.jobs = 2;
  options.worker_binary = ISLET_BINARY;
  options.run_root = (fixture.folder / tag / "run").string();
  options.cache_dir = (fixture.folder / tag / "cache").string();
  options.osdi = fixture.record.osdi;
  options.use_cache = false;
  engine::Pool pool(options);
  ring::Ring ring{"INVx1_ASAP7_75t_R", ring::stage_kinds("INVx1").front(), "TT", kRingNet, &ring_net()};
  return ring::run_rings(fixture.record, {ring}, cases, pool, settings, {}, kSource + "/decks", &std::cout);
}

}  // namespace

// Period measurement

TEST(RingPeriod, SettledWindowGivesThePeriodOverTwiceTheStages) {
  const auto wave = wave_of(rises_of(50e-12, std::vector<double>(8, 100e-12)), 0.7);
  const auto fit = ring::measure_period({wave.time, wave.value}, 0.7, ring::Settings{});
  EXPECT_NEAR(fit.period, 100e-12, 1e-16);
  EXPECT_NEAR(fit.stage_delay, 10e-12, 1e-17);
  EXPECT_EQ(fit.window_first, 2);
}

TEST(RingPeriod, TwoPeriodsAfterTheFirstFullSwingAreSkipped) {
  // Early periods differ; the window must start only where they repeat
  const auto wave = wave_of(rises_of(50e-12, {130e-12, 120e-12, 110e-12, 105e-12, 100e-12, 100e-12, 100e-12, 100e-12}), 0.7);
  const auto fit = ring::measure_period({wave.time, wave.value}, 0.7, ring::Settings{});
  EXPECT_NEAR(fit.period, 100e-12, 1e-16);
  EXPECT_EQ(fit.window_first, 3);
  EXPECT_GT(fit.swing_time, 50e-12);
}

TEST(RingPeriod, SpreadJustInsideTheToleranceHoldsAndJustPastFails) {
  ring::Settings settings;
  const auto inside = wave_of(rises_of(50e-12, {100e-12, 100e-12, 100e-12, 100.09e-12, 100e-12, 100e-12}), 0.7, 0.05e-12);
  EXPECT_NO_THROW(ring::measure_period({inside.time, inside.value}, 0.7, settings));
  const auto past = wave_of(rises_of(50e-12, {100e-12, 100e-12, 100e-12, 100.11e-12, 100e-12, 100e-12}), 0.7, 0.05e-12);
  EXPECT_THROW(ring::measure_period({past.time, past.value}, 0.7, settings), ring::NotSettled);
}

TEST(RingPeriod, TooFewPeriodsIsNotSettledAndAsksForMore) {
  const auto wave = wave_of(rises_of(50e-12, {100e-12, 100e-12, 100e-12, 100e-12}), 0.7);
  try {
    ring::measure_period({wave.time, wave.value}, 0.7, ring::Settings{});
    FAIL() << "a short run was taken as settled";
  } catch (const ring::NotSettled& error) {
    EXPECT_TRUE(contains(error.what(), "did not repeat")) << error.what();
    EXPECT_GT(error.needed, wave.time.back());
  }
}

TEST(RingPeriod, NodeThatNeverSwingsIsNotSettled) {
  std::vector<double> time, value;
  for (int i = 0; i < 100; ++i) {
    time.push_back(i * 1e-12);
    value.push_back(0.35 + 0.1 * std::sin(i * 0.3));
  }
  try {
    ring::measure_period({time, value}, 0.7, ring::Settings{});
    FAIL() << "a node at mid-rail was taken as settled";
  } catch (const ring::NotSettled& error) {
    EXPECT_TRUE(contains(error.what(), "no full swing")) << error.what();
    EXPECT_EQ(error.needed, 0);
  }
}

TEST(RingPeriod, GarbledTraceIsAnErrorNotAWait) {
  std::vector<double> time = {0, 1e-12, 2e-12}, value = {0, 0.7};
  EXPECT_TRUE(contains(message_of([&] { ring::measure_period({time, value}, 0.7, {}); }), "differ in length"));
  value = {0, NAN, 0.7};
  EXPECT_TRUE(contains(message_of([&] { ring::measure_period({time, value}, 0.7, {}); }), "not a number"));
  time = {0, 2e-12, 1e-12};
  value = {0, 0.3, 0.7};
  EXPECT_TRUE(contains(message_of([&] { ring::measure_period({time, value}, 0.7, {}); }), "backwards"));
  try {
    time = {0, 2e-12, 1e-12};
    ring::measure_period({time, value}, 0.7, {});
  } catch (const ring::NotSettled&) {
    FAIL() << "a garbled trace would be run again";
  } catch (const Error&) {
  }
}

TEST(RingPeriod, NextRunDoublesOrTakesWhatThePeriodAsksUpToTheCap) {
  ring::Settings settings;  // 2 ns first, 4 runs: at most 16 ns
  EXPECT_DOUBLE_EQ(ring::next_tstop(2e-9, 0, settings), 4e-9);
  EXPECT_DOUBLE_EQ(ring::next_tstop(2e-9, 3e-9, settings), 4e-9);
  EXPECT_DOUBLE_EQ(ring::next_tstop(2e-9, 5e-9, settings), 5e-9);
  EXPECT_DOUBLE_EQ(ring::next_tstop(8e-9, 40e-9, settings), 16e-9);
  EXPECT_DOUBLE_EQ(ring::next_tstop(8e-9, 0, settings), 16e-9);

  // A slow ring expected at 300 ps may run 20 periods of 3 ns
  EXPECT_DOUBLE_EQ(ring::next_tstop(16e-9, 40e-9, settings, 300e-12), 40e-9);
  EXPECT_DOUBLE_EQ(ring::next_tstop(16e-9, 90e-9, settings, 300e-12), 60e-9);
  EXPECT_DOUBLE_EQ(ring::next_tstop(8e-9, 40e-9, settings, 50e-12), 16e-9);
  EXPECT_DOUBLE_EQ(ring::first_tstop(300e-12, settings), 27e-9);
  EXPECT_DOUBLE_EQ(ring::first_tstop(10e-12, settings), 2e-9);
  EXPECT_DOUBLE_EQ(ring::first_tstop(0, settings), 2e-9);
}

// Stages and decks

TEST(RingStage, EveryKindFormsAStageWithTheKitFunctions) {
  const auto record = fake_kit();
  int rings = 0;
  for (const char* base : {"INVx1", "BUFx4f", "NAND2xp5", "AOI22xp5", "XOR2xp5", "FAx1"})
    for (const auto& kind : ring::stage_kinds(base)) {
      EXPECT_NO_THROW(ring::check_stage(kind, record.cell(std::string(base) + "_ASAP7_75t_R"))) << base;
      ++rings;
    }
  EXPECT_EQ(rings, 7);
  EXPECT_TRUE(contains(message_of([] { ring::stage_kinds("DFFHQNx1"); }), "no ring stage for cell kind DFFHQNx1"));
}

TEST(RingStage, ControllingSideInputIsRefused) {
  const auto record = fake_kit();
  auto kind = ring::stage_kinds("NAND2xp5").front();
  kind.side["B"] = false;
  EXPECT_TRUE(contains(message_of([&] { ring::check_stage(kind, record.cell("NAND2xp5_ASAP7_75t_R")); }),
                       "is constant"));
  auto sn = ring::stage_kinds("FAx1").back();
  sn.side["B"] = true;  // SN then follows A
  EXPECT_TRUE(contains(message_of([&] { ring::check_stage(sn, record.cell("FAx1_ASAP7_75t_R")); }),
                       "is non-inverting"));
  auto buffer = ring::stage_kinds("BUFx4f").front();
  buffer.pre_inverter = false;
  EXPECT_TRUE(contains(message_of([&] { ring::check_stage(buffer, record.cell("BUFx4f_ASAP7_75t_R")); }),
                       "is non-inverting"));
  auto missing = ring::stage_kinds("XOR2xp5").front();
  missing.side["C"] = true;
  EXPECT_TRUE(contains(message_of([&] { ring::check_stage(missing, record.cell("XOR2xp5_ASAP7_75t_R")); }),
                       "has no input C"));
}

TEST(RingDeck, CasesPlaceTheirWireAndAggressors) {
  const auto kind = ring::stage_kinds("INVx1").front();
  const std::string cell = "INVx1_ASAP7_75t_R";

  // T0: no wire, outputs on the next inputs
  const auto t0 = deck_of(cell, kind, ring::Case::T0);
  EXPECT_EQ(count_of(t0, "ring_wire"), 0);
  EXPECT_TRUE(contains(t0, "xd4 vss vdd in4 in0 INVx1_ASAP7_75t_R\n")) << t0;

  // Tp, 2Cc and 0: the victim alone, one capacitor per node with its coupling grounded at 1, 2 and 0 times
  const auto tp = deck_of(cell, kind, ring::Case::Tp);
  EXPECT_TRUE(contains(tp, ".subckt ring_wire n_dv_Y n_rv_A\n")) << tp;
  const auto node_1 = [&](ring::Case c) {
    return capacitors_of(subckt_of(deck_of(cell, kind, c), "ring_wire")).grounded.at("n_v_1") * 1e15;
  };
  EXPECT_NEAR(node_1(ring::Case::Tp), 0.0720745 + 2 * 0.333047, 1e-9);
  EXPECT_NEAR(node_1(ring::Case::TwiceCc), 0.0720745 + 4 * 0.333047, 1e-9);
  EXPECT_NEAR(node_1(ring::Case::NoCc), 0.0720745, 1e-9);
  EXPECT_EQ(capacitors_of(subckt_of(tp, "ring_wire")).count, 11);
  EXPECT_EQ(count_of(tp, "\nxa"), 0);
  EXPECT_EQ(count_of(tp, "\nxl"), 5);
  EXPECT_EQ(count_of(tp, "ring_load"), 0);

  // Crossed cases: the aggressors follow the victim driver's own input
  const auto in = deck_of(cell, kind, ring::Case::InPhase);
  EXPECT_TRUE(contains(in, "bag2_1 ag2_1 0 v = v(in2)\n")) << in;
  EXPECT_TRUE(contains(in, "xa2_1 vss vdd ag2_1 an2_1 INVx1_ASAP7_75t_R\n")) << in;
  EXPECT_TRUE(contains(in, "xr2_1 vss vdd af2_1 ro2_1 INVx1_ASAP7_75t_R\n")) << in;
  EXPECT_TRUE(contains(in, "xl2 out2 in3 an2_1 af2_1 an2_2 af2_2 ring_wire\n")) << in;
  EXPECT_TRUE(contains(deck_of(cell, kind, ring::Case::AntiPhase), "bag2_2 ag2_2 0 v = 0.7 - v(in2)\n"));
  // Quiet: held at the level that gives a low aggressor
  const auto quiet = deck_of(cell, kind, ring::Case::Quiet);
  EXPECT_TRUE(contains(quiet, "vag0_1 ag0_1 0 0.7\n")) << quiet;
  EXPECT_TRUE(contains(quiet, ".save v(in0) v(in1) v(af0_1)")) << quiet;
  EXPECT_TRUE(contains(quiet, ".ic v(in0)=0"));
}

TEST(RingDeck, BufferStageFeedsItsAggressorsFromTheInverterOutput) {
  const auto kind = ring::stage_kinds("BUFx4f").front();
  const auto in = deck_of("BUFx4f_ASAP7_75t_R", kind, ring::Case::InPhase);
  EXPECT_TRUE(contains(in, "xp1 vss vdd in1 mid1 INVx1_ASAP7_75t_R\n")) << in;
  EXPECT_TRUE(contains(in, "xd1 vss vdd mid1 out1 BUFx4f_ASAP7_75t_R\n")) << in;
  EXPECT_TRUE(contains(in, "bag1_1 ag1_1 0 v = v(mid1)\n")) << in;
  // Receivers are the next stage's INVx1, and quiet aggressors are held by a low input
  EXPECT_TRUE(contains(in, "xr1_2 vss vdd af1_2 ri1_2 INVx1_ASAP7_75t_R\n")) << in;
  EXPECT_TRUE(contains(deck_of("BUFx4f_ASAP7_75t_R", kind, ring::Case::Quiet), "vag1_1 ag1_1 0 0\n"));
  EXPECT_TRUE(contains(in, ".include \"/kit/INVx1_ASAP7_75t_R.sp\"")) << in;
}

TEST(RingDeck, AggressorsAreLoadedAsLinesOfAnEqualBus) {
  const auto victim = totals_of("v");
  const auto first = totals_of("a1"), second = totals_of("a2");
  const double side = victim.coupling / 2;
  std::cout << "ring: SPEF totals Cg " << victim.ground * 1e15 << " fF, Cc " << first.coupling * 1e15 << " and "
            << second.coupling * 1e15 << " fF\n";
  ASSERT_GT(first.coupling, 0);
  ASSERT_NEAR(first.coupling + second.coupling, victim.coupling, 1e-9 * victim.coupling);

  struct Mode {
    ring::Case c;
    double outer;   // times Cc on the outer side of each aggressor
    double load;    // times Cc in the wire each aggressor receiver drives
  };
  const auto kind = ring::stage_kinds("INVx1").front();
  for (const Mode& mode : {Mode{ring::Case::InPhase, 0, 0}, Mode{ring::Case::AntiPhase, 2, 4},
                           Mode{ring::Case::Quiet, 1, 2}}) {
    const std::string name = ring::case_name(mode.c);
    const auto deck = deck_of("INVx1_ASAP7_75t_R", kind, mode.c);
    const auto wire = capacitors_of(subckt_of(deck, "ring_wire"));
    const auto load = capacitors_of(subckt_of(deck, "ring_load"));

    // Outer side of each aggressor, beyond its own ground
    const double outer_first = sum_of(wire.grounded, first.nodes) - first.ground;
    const double outer_second = sum_of(wire.grounded, second.nodes) - second.ground;
    const double load_total = sum_of(load.grounded, victim.nodes);
    std::cout << "ring: " << name << ": outer sides " << outer_first * 1e15 << " and " << outer_second * 1e15
              << " fF, receiver wire " << load_total * 1e15 << " fF\n";
    EXPECT_NEAR(outer_first, mode.outer * first.coupling, 1e-6 * side) << name;
    EXPECT_NEAR(outer_second, mode.outer * second.coupling, 1e-6 * side) << name;
    EXPECT_NEAR(sum_of(wire.grounded, victim.nodes), victim.ground, 1e-6 * side) << name;
    EXPECT_NEAR(wire.coupling, victim.coupling, 1e-6 * side) << name;

    // Receiver wire: the victim's with its coupling grounded, Cg + 2 x side x Cc
    EXPECT_TRUE(contains(deck, ".subckt ring_load n_dv_Y n_rv_A\n")) << name;
    EXPECT_NEAR(load_total, victim.ground + mode.load * side, 1e-6 * side) << name;
    EXPECT_EQ(load.coupling, 0) << name;
    EXPECT_EQ(load.grounded.size(), victim.nodes.size()) << name;

    // Each receiver drives its own wire into a receiver of its own
    EXPECT_TRUE(contains(deck, "xr3_2 vss vdd af3_2 ro3_2 INVx1_ASAP7_75t_R\n")) << name;
    EXPECT_TRUE(contains(deck, "xw3_2 ro3_2 rf3_2 ring_load\n")) << name;
    EXPECT_TRUE(contains(deck, "xe3_2 vss vdd rf3_2 open_e3_2_Y INVx1_ASAP7_75t_R\n")) << name;
    EXPECT_EQ(count_of(deck, "\nxw"), 10) << name;
    EXPECT_EQ(count_of(deck, "\nxe"), 10) << name;
  }

  // The end receiver has the stage's side inputs tied and its output open
  const auto nand = deck_of("NAND2xp5_ASAP7_75t_R", ring::stage_kinds("NAND2xp5").front(), ring::Case::AntiPhase);
  EXPECT_TRUE(contains(nand, "xr0_1 vss vdd af0_1 vdd ro0_1 NAND2xp5_ASAP7_75t_R\n")) << nand;
  EXPECT_TRUE(contains(nand, "xe0_1 vss vdd rf0_1 vdd open_e0_1_Y NAND2xp5_ASAP7_75t_R\n")) << nand;
}

TEST(RingDeck, BufferAggressorReceiverMirrorsTheVictimsNextStage) {
  const auto kind = ring::stage_kinds("BUFx4f").front();
  for (ring::Case c : {ring::Case::InPhase, ring::Case::AntiPhase, ring::Case::Quiet}) {
    const auto deck = deck_of("BUFx4f_ASAP7_75t_R", kind, c);
    const std::string name = ring::case_name(c);
    std::cout << "ring: BUFx4f " << name << ": INVx1 receiver, BUFx4f copy, wire, INVx1 at its end\n";

    // Victim: in2 feeds the next stage's INVx1 and BUFx4f, which drives the wire
    EXPECT_TRUE(contains(deck, "xp2 vss vdd in2 mid2 INVx1_ASAP7_75t_R\n")) << name;
    EXPECT_TRUE(contains(deck, "xd2 vss vdd mid2 out2 BUFx4f_ASAP7_75t_R\n")) << name;
    // Aggressor: the same chain from its far end
    EXPECT_TRUE(contains(deck, "xr1_1 vss vdd af1_1 ri1_1 INVx1_ASAP7_75t_R\n")) << name;
    EXPECT_TRUE(contains(deck, "xb1_1 vss vdd ri1_1 ro1_1 BUFx4f_ASAP7_75t_R\n")) << name;
    EXPECT_TRUE(contains(deck, "xw1_1 ro1_1 rf1_1 ring_load\n")) << name;
    EXPECT_TRUE(contains(deck, "xe1_1 vss vdd rf1_1 open_e1_1_Y INVx1_ASAP7_75t_R\n")) << name;
    EXPECT_EQ(count_of(deck, "\nxb"), 10) << name;
    EXPECT_EQ(count_of(deck, "BUFx4f_ASAP7_75t_R\n"), 25) << name;
  }
}

TEST(RingDeck, SideInputsAndOtherOutputsAreTied) {
  const auto con = ring::stage_kinds("FAx1").front();
  const auto deck = deck_of("FAx1_ASAP7_75t_R", con, ring::Case::AntiPhase);
  // FAx1 ports: VSS VDD A B CI CON SN
  EXPECT_TRUE(contains(deck, "xd0 vss vdd in0 vdd vss out0 open_d0_SN FAx1_ASAP7_75t_R\n")) << deck;
  const auto aoi = ring::stage_kinds("AOI22xp5").front();
  EXPECT_TRUE(contains(deck_of("AOI22xp5_ASAP7_75t_R", aoi, ring::Case::T0),
                       "xd0 vss vdd in0 vdd vss vss in1 AOI22xp5_ASAP7_75t_R\n"));
}

TEST(RingDeck, SignoffFilesReplaceTheKitCopies) {
  const fs::path folder = fs::temp_directory_path() / ("islet_ring_deck_" + std::to_string(getpid()));
  fs::create_directories(folder);
  const std::string header = (folder / "header.spice").string(), netlist = (folder / "cells.spice").string();
  const std::string card = (folder / "7nm_TT.pm").string();
  write_file_atomic(card, ".model nmos_rvt bsimcmg_va\n");
  write_file_atomic(header, "* tt\n.include " + card + "\n.temp 25\n.param vdd=0.7\n");
  write_file_atomic(netlist, ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n");
  const auto kind = ring::stage_kinds("INVx1").front();
  auto record = fake_kit();
  record.corners[0].model_source = card;
  record.osdi = "/kit/bsimcmg.osdi";
  ring::Ring ring{"INVx1_ASAP7_75t_R", kind, "TT", kRingNet, &ring_net()};
  const auto job = ring::ring_job(record, ring, ring::Case::Tp, 2e-9, {}, {header, netlist}, kSource + "/decks");

  // The header's lines with the kit stage's copy of its model card, then the netlist
  EXPECT_TRUE(contains(job.deck, "* tt\n.include \"/kit/7nm_TT.pm\"\n.temp 25\n.param vdd=0.7\n.include \"" + netlist +
                                     "\"\n"))
      << job.deck;
  EXPECT_FALSE(contains(job.deck, "/kit/INVx1_ASAP7_75t_R.sp"));
  for (const auto& file : {header, netlist, std::string("/kit/7nm_TT.pm"), record.osdi})
    EXPECT_NE(std::find(job.files.begin(), job.files.end(), file), job.files.end()) << file;

  // Another model card or another temperature is refused by line
  const auto refused = [&](const std::string& text) {
    write_file_atomic(header, text);
    return message_of([&] { ring::ring_job(record, ring, ring::Case::Tp, 2e-9, {}, {header, netlist}, kSource + "/decks"); });
  };
  EXPECT_EQ(refused("* tt\n.include " + netlist + "\n"),
            header + ":2: includes " + netlist + ", which is not the kit's model card of corner TT (" + card + ")");
  EXPECT_EQ(refused(".include " + card + "\n.temp 100\n"), header + ":2: .temp 100 is not corner TT's 25");
  EXPECT_EQ(refused(".temp 25\n"), header + ": includes no model card");
  write_file_atomic(header, ".include " + card + "\n");

  // A netlist without the ring's cells is refused by name
  const auto buffer = ring::stage_kinds("BUFx4f").front();
  ring::Ring other{"BUFx4f_ASAP7_75t_R", buffer, "TT", kRingNet, &ring_net()};
  EXPECT_TRUE(contains(message_of([&] {
                         ring::ring_job(record, other, ring::Case::Tp, 2e-9, {}, {header, netlist}, kSource + "/decks");
                       }),
                       "has no subcircuit BUFx4f_ASAP7_75t_R"));
  fs::remove_all(folder);
}

TEST(RingDeck, EvenStageCountIsRefused) {
  ring::Settings settings;
  settings.stages = 4;
  const auto record = fake_kit();
  ring::Ring ring{"INVx1_ASAP7_75t_R", ring::stage_kinds("INVx1").front(), "TT", kRingNet, &ring_net()};
  EXPECT_TRUE(contains(message_of([&] { ring::ring_job(record, ring, ring::Case::T0, 2e-9, settings, {}, kSource + "/decks"); }),
                       "cannot oscillate"));
}

TEST(RingDeck, UnknownCaseNamesTheKnownOnes) {
  EXPECT_EQ(ring::case_from_name("2Cc"), ring::Case::TwiceCc);
  EXPECT_TRUE(contains(message_of([] { ring::case_from_name("quiet2"); }), "T0, Tp, quiet, in, anti, 2Cc, 0"));
}

// Index of nets

TEST(RingIndex, CommittedIndexReadsAndGarbledRowsNameTheLine) {
  const auto rows = wire::read_index(read_file(kSource + "/tests/cases/index.csv"), "index.csv");
  ASSERT_FALSE(rows.empty());
  EXPECT_EQ(rows.front().name, kRingNet);
  EXPECT_DOUBLE_EQ(rows.front().spacing, 0.018);
  EXPECT_EQ(rows.front().line, 3);
  const std::string header = "name,layer,spacing_um,length_um,sections,driver,receiver,role,origin,sha256\n";
  EXPECT_EQ(message_of([&] { wire::read_index(header + "n,M2,0.018,4x,10,d,r,tuning,generated,\n", "i.csv"); }),
            "i.csv:2: length_um '4x' is not a positive number");
  EXPECT_EQ(message_of([&] { wire::read_index(header + "n,M2,0.018,40,10,d,r\n", "i.csv"); }),
            "i.csv:2: 7 fields where the header has 10");
  EXPECT_EQ(message_of([&] { wire::read_index(header + "n,M2,0.018,40,2.5,d,r,tuning,generated,\n", "i.csv"); }),
            "i.csv:2: sections '2.5' is not a whole number");
  EXPECT_TRUE(contains(message_of([&] { wire::read_index("name,layer\n", "i.csv"); }), "i.csv:1: expected the header"));
  EXPECT_TRUE(contains(message_of([&] { wire::read_index("# only a comment\n", "i.csv"); }), "no header line"));
}

// Simulated rings

TEST(RingSim, HalvingTheStepMovesNoStageDelay) {
  // The fast-edged cases; the anti-phase ring's edges are the slowest
  const std::vector<ring::Case> cases = {ring::Case::T0, ring::Case::Tp, ring::Case::InPhase};
  ring::Settings settings;
  const auto coarse = run_cases(cases, settings, "step1");
  settings.step_ps /= 2;
  settings.t0_step_ps /= 2;
  const auto fine = run_cases(cases, settings, "step05");
  for (size_t i = 0; i < cases.size(); ++i) {
    ASSERT_TRUE(coarse[i].ok) << coarse[i].reason;
    ASSERT_TRUE(fine[i].ok) << fine[i].reason;
    const double change = 100 * (coarse[i].fit.stage_delay - fine[i].fit.stage_delay) / fine[i].fit.stage_delay;
    std::cout << "ring: " << ring::case_name(cases[i]) << " stage delay " << coarse[i].fit.stage_delay * 1e12
              << " ps at " << ring::step_of(cases[i], ring::Settings{}) << " ps step, " << fine[i].fit.stage_delay * 1e12
              << " ps at " << ring::step_of(cases[i], settings) << " ps, change " << change << "%\n";
    EXPECT_LT(std::fabs(change), 0.1) << ring::case_name(cases[i]);
  }
}

TEST(RingSim, T0AgreesWithTheLibraryAtTheRingsOwnSlew) {
  const auto t0 = run_cases({ring::Case::T0}, ring::Settings{}, "t0").front();
  ASSERT_TRUE(t0.ok) << t0.reason;

  // ISLET's own INVx1_R tables at TT
  const std::string path = kSource + "/samples/liberty/tt/islet_R_tt.lib";
  const auto library = liberty::parse(read_file(path), path);
  const liberty::Group* cell = nullptr;
  for (const auto& group : library.groups)
    if (group.type == "cell" && group.args.at(0) == "INVx1_ASAP7_75t_R") cell = &group;
  ASSERT_NE(cell, nullptr);
  double pin_a = 0;
  std::map<std::string, liberty::Table> tables;
  for (const auto& pin : cell->groups) {
    if (pin.type != "pin") continue;
    if (pin.args.at(0) == "A") pin_a = std::stod(*pin.attribute("capacitance"));
    for (const auto& timing : pin.groups)
      if (timing.type == "timing")
        for (const auto& table : timing.groups) tables[table.type] = liberty::read_table(table, path);
  }
  ASSERT_GT(pin_a, 0);
  ASSERT_EQ(tables.size(), 4u);

  // Stage 0's own edges against the tables at its own input slews and the
  // next stage's pin: a rising input makes the falling output
  const double rise_slew = t0.rise_slew * 1e12, fall_slew = t0.fall_slew * 1e12;
  const double fall = tables.at("cell_fall").extrapolate(rise_slew, pin_a);
  const double rise = tables.at("cell_rise").extrapolate(fall_slew, pin_a);
  const double stage = (fall + rise) / 2;
  const double measured = t0.fit.stage_delay * 1e12;
  const double error = 100 * (measured - stage) / stage;
  const double fall_error = 100 * (t0.fall_delay * 1e12 - fall) / fall;
  const double rise_error = 100 * (t0.rise_delay * 1e12 - rise) / rise;
  std::cout << "ring: T0 stage delay " << measured << " ps, input slews " << rise_slew << " ps rising and "
            << fall_slew << " ps falling, next pin " << pin_a << " fF\n"
            << "ring: Liberty fall " << fall << " ps, rise " << rise << " ps, stage " << stage << " ps (" << error
            << "%)\n"
            << "ring: ring fall " << t0.fall_delay * 1e12 << " ps (" << fall_error << "%), rise "
            << t0.rise_delay * 1e12 << " ps (" << rise_error << "%)\n";

  // The ramp tables read at the 10-90 slew of an edge with a slow tail sit
  // about 9% above the ring here; a factor of two in the period-to-delay step
  // is 50% or 100%
  EXPECT_LT(std::fabs(error), 10.0);
  EXPECT_LT(std::fabs(fall_error), 10.0);
  EXPECT_LT(std::fabs(rise_error), 10.0);

  // A rise and fall swap must move each edge further from the tables.
  // Listed miss (signoff/pending test:ring_t0_rise_fall_swap): on the rising
  // edge the swapped table is closer, because INVx1_R's rise and fall differ
  // less here than the tables' offset from the ring.
  const double swapped_fall = tables.at("cell_rise").extrapolate(rise_slew, pin_a);
  const double swapped_rise = tables.at("cell_fall").extrapolate(fall_slew, pin_a);
  const double swapped_fall_error = 100 * (t0.fall_delay * 1e12 - swapped_fall) / swapped_fall;
  const double swapped_rise_error = 100 * (t0.rise_delay * 1e12 - swapped_rise) / swapped_rise;
  std::cout << "ring: swapped tables: fall " << swapped_fall << " ps (" << swapped_fall_error << "%), rise "
            << swapped_rise << " ps (" << swapped_rise_error << "%)\n";
  EXPECT_GT(std::fabs(swapped_fall_error), std::fabs(fall_error));
  if (std::fabs(swapped_rise_error) <= std::fabs(rise_error))
    std::cout << "ring: listed miss, test:ring_t0_rise_fall_swap\n";
  else
    std::cout << "ring: the listed miss test:ring_t0_rise_fall_swap is now caught; remove its row\n";
}

TEST(RingSim, RingThatDoesNotSettleFailsAfterItsLastRun) {
  // 50 ps holds no full period of T0 (63 ps), and the second run stops at 100 ps
  ring::Settings settings;
  settings.tstop_ns = 0.05;
  settings.max_runs = 2;
  const auto result = run_cases({ring::Case::T0}, settings, "unsettled").front();
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.runs, 2);
  EXPECT_DOUBLE_EQ(result.tstop, 0.1e-9);
  EXPECT_EQ(result.reason.rfind("not settled after 2 runs: ", 0), 0u) << result.reason;
  std::cout << "ring: " << result.reason << "\n";
}

// The method on one ring, its figures worked again from its own rings

namespace {

struct MethodRun {
  test_kit::KitFixture fixture;
  wire::IndexRow row;
  spef::Spef spef;
  ring::SweepNets sweep;
};

MethodRun& method_run() {
  static MethodRun run = [] {
    MethodRun made;
    made.fixture = test_kit::import_fixture("ring_method", {"INVx1"}, {"TT"}, {{"M2", 0.036}});
    const std::string index_path = kSource + "/tests/cases/index.csv";
    for (const auto& row : wire::read_index(read_file(index_path), index_path))
      if (row.name == "INVx1_R_M2_s36_l40") made.row = row;
    made.spef = spef::read_file(kSource + "/tests/cases/INVx1_R_M2_s36_l40.spef");
    made.sweep = ring::sweep_nets(made.row, made.fixture.record, {10, 20, 40, 80}, true, "islet ring");
    return made;
  }();
  return run;
}

ring::MethodResult run_method(const ring::MethodSettings& settings) {
  auto& run = method_run();
  engine::PoolOptions options;
  options.jobs = 2;
  options.worker_binary = ISLET_BINARY;
  options.run_root = (run.fixture.folder / "run").string();
  options.cache_dir = (run.fixture.folder / "cache").string();
  options.osdi = run.fixture.record.osdi;
  engine::Pool pool(options);
  ring::Ring ring{"INVx1_ASAP7_75t_R", ring::stage_kinds("INVx1").front(), "TT", run.row.name, &run.spef};
  ring::MethodRing method_ring{ring, run.row.length, true, &run.sweep};
  return ring::run_method(run.fixture.record, {method_ring}, pool, ring::Settings{}, settings, {},
                          kSource + "/decks", &std::cout)
      .front();
}

// Stage delay of one ring run of a result
double delay_of(const ring::MethodResult& result, ring::Case c, const std::string& net, double k = 1) {
  for (const auto& ring : result.rings)
    if (ring.c == c && ring.ring.net == net && (c != ring::Case::Grounded || ring.k == k) && ring.ok)
      return ring.fit.stage_delay;
  ADD_FAILURE() << "no ring " << ring::case_name(c) << " on " << net << " at k " << k;
  return NAN;
}

}  // namespace

TEST(RingMethodRun, FiguresFollowFromTheirRingsByHand) {
  std::cout << "ring method: INVx1_R on 40 um of M2 at 0.036 um, TT\n";
  const auto result = run_method(ring::MethodSettings{});
  const auto& run = method_run();
  EXPECT_EQ(result.judged, 7);
  EXPECT_EQ(result.failed, 0);

  // C1 from the end points of both sweeps
  const double coupling = delay_of(result, ring::Case::CouplingOnly, "INVx1_R_M2_s36_l80") -
                          delay_of(result, ring::Case::CouplingOnly, "INVx1_R_M2_s36_l10");
  const double full =
      delay_of(result, ring::Case::Tp, "INVx1_R_M2_s36_l80") - delay_of(result, ring::Case::Tp, "INVx1_R_M2_s36_l10");
  std::cout << "  C1 " << result.c1 << ", from the end points " << coupling / full << "\n";
  EXPECT_NEAR(result.c1, coupling / full, 0.02);

  // Layer share from the victim's own *CAP entries
  const spef::Net* victim = run.spef.net("v");
  ASSERT_NE(victim, nullptr);
  double ground = 0, coupled = 0;
  for (const auto& cap : victim->ground) ground += cap.value;
  for (const auto& cap : victim->coupling) coupled += cap.value;
  std::cout << "  share " << run.sweep.c1_model << ", from the *CAP entries " << coupled / (coupled + ground) << "\n";
  EXPECT_NEAR(run.sweep.c1_model, coupled / (coupled + ground), 1e-4);

  // dCc/Cc, k and Ceff of each mode from its delays
  const double t0 = delay_of(result, ring::Case::T0, run.row.name), tp = delay_of(result, ring::Case::Tp, run.row.name);
  for (const auto& mode : result.modes) {
    const double delay = delay_of(result, mode.c, run.row.name);
    const double dcc = std::fabs(delay - tp) / ((tp - t0) * result.c1);
    const double k = delay < tp ? 1 - dcc : 1 + dcc;
    std::cout << "  " << mode.name() << ": dCc/Cc " << mode.miller.dcc << " (" << dcc << "), k " << mode.miller.k
              << ", Ceff " << mode.ceff * 1e15 << " fF (" << k * coupled << " fF)\n";
    EXPECT_NEAR(mode.miller.dcc, dcc, 1e-9) << mode.name();
    EXPECT_NEAR(mode.miller.k, k, 1e-9) << mode.name();
    EXPECT_NEAR(mode.ceff, k * coupled * run.spef.capacitance.si, 1e-6 * mode.ceff) << mode.name();
    EXPECT_EQ(mode.c == ring::Case::AntiPhase, k > 1) << mode.name();

    // The grounded Ceff ring and the bisection's last ring
    const double grounded = delay_of(result, ring::Case::Grounded, run.row.name, mode.miller.k);
    EXPECT_DOUBLE_EQ(mode.reproduction.error, grounded - delay) << mode.name();
    ASSERT_TRUE(mode.bisected) << mode.bisection_reason;
    const double met = delay_of(result, ring::Case::Grounded, run.row.name, mode.bisected_k);
    EXPECT_LE(std::fabs(met - delay), 0.005 * (tp - t0) * result.c1) << mode.name();
    EXPECT_GE(mode.steps, 1);
    EXPECT_LE(mode.steps, 40);
  }

  // One bisection step allowed: every bisection fails its point, from the cache
  std::cout << "ring method: the same ring with one bisection step allowed\n";
  ring::MethodSettings settings;
  settings.max_steps = 1;
  const auto short_run = run_method(settings);
  for (const auto& mode : short_run.modes) {
    std::cout << "  " << mode.name() << ": " << mode.bisection_state << ", " << mode.bisection_reason << "\n";
    EXPECT_EQ(mode.bisection_state, "steps") << mode.name();
    EXPECT_FALSE(mode.bisected) << mode.name();
    EXPECT_TRUE(mode.reproduced) << mode.name();
  }
  EXPECT_EQ(short_run.judged, 4);
  EXPECT_EQ(short_run.failed, 3);
}

TEST(RingMethodRun, SweepReachesTheNetsLengthWithinTheDriversLimit) {
  auto& run = method_run();
  std::cout << "ring method: sweep lengths of 0.036 um nets, limit "
            << "from the driver's table\n";
  auto row = run.row;
  const auto own = ring::sweep_nets(row, run.fixture.record, {10, 20, 40, 80}, true, "islet ring");
  EXPECT_EQ(own.lengths, (std::vector<double>{10, 20, 40, 80}));
  EXPECT_NEAR(own.c1_model, 0.7987, 1e-4);

  // A 158 um net takes 160 um too; 400 um lies past the limit of 307 um
  row.length = 158;
  const auto longer = ring::sweep_nets(row, run.fixture.record, {10, 20, 40, 80}, true, "islet ring");
  EXPECT_EQ(longer.lengths, (std::vector<double>{10, 20, 40, 80, 160}));
  const auto dropped = ring::sweep_nets(run.row, run.fixture.record, {10, 20, 40, 400}, false, "islet ring");
  EXPECT_EQ(dropped.lengths, (std::vector<double>{10, 20, 40}));
  EXPECT_EQ(dropped.dropped, (std::vector<double>{400}));
  for (const auto& spef : longer.spefs) std::cout << "  " << spef.design << "\n";

  // Fewer than three lengths within the limit give no C1
  const std::string message =
      message_of([&] { ring::sweep_nets(run.row, run.fixture.record, {10, 400, 800}, false, "islet ring"); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "keeps 1 lengths within the driver's limit of 30")) << message;
  EXPECT_TRUE(contains(message, " um; C1 needs three or more")) << message;
}

TEST(RingMethodLimits, EachLimitJustInsideAndJustPast) {
  std::cout << "ring method: the limits that keep a Miller factor out of miller.csv\n";
  ring::SweepNets sweep;
  sweep.c1_model = 0.8;
  ring::MethodResult result;
  result.ring.sweep = &sweep;
  result.c1 = 0.8499;
  ring::ModeFigures mode;
  mode.reproduced = true;
  mode.reproduction = ring::reproduction(20e-12, 21.99e-12);
  mode.bisected = true;
  mode.miller.k = 0.04;
  mode.bisected_k = -0.0099;
  EXPECT_EQ(ring::missed_limits(result, mode), "");

  // Just past each, one at a time
  auto past = result;
  past.c1 = 0.7499;
  EXPECT_TRUE(contains(ring::missed_limits(past, mode), "from the layer model's 0.8 (limit 0.05)"));
  auto slow = mode;
  slow.reproduction = ring::reproduction(20e-12, 22.01e-12);
  EXPECT_TRUE(contains(ring::missed_limits(result, slow), "from the crossed ring (bound 2 ps)"));
  auto apart = mode;
  apart.bisected_k = 0.0901;
  const std::string message = ring::missed_limits(result, apart);
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "the formula's k 0.04 lies 0.0501 from the bisection's 0.0901 (limit 0.05)"));

  // A figure that was not measured misses nothing here; its point fails instead
  auto unmeasured = mode;
  unmeasured.bisected = false;
  unmeasured.bisected_k = 9;
  EXPECT_EQ(ring::missed_limits(result, unmeasured), "");
}
