// Layer model, net generator and ladder decks
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>

#include "app/config.h"
#include "kit_fixture.h"
#include "common/error.h"
#include "common/files.h"
#include "engine/engine.h"
#include "kit/kit.h"
#include "spef/spef.h"
#include "wire/ladder.h"
#include "wire/layers.h"
#include "wire/nets.h"

namespace fs = std::filesystem;
using namespace islet;

namespace {

// Shortened platform files with M1 to M3 as setRC.tcl and rcx_patterns.rules give them
const std::string kSetRc =
    "# M1 capacitance fixed up from -4.8e-02 to 1e-10 as a minuscule positive value\n"
    "set_layer_rc -layer M1 -resistance 7.04175E-02 -capacitance 1e-10\n"
    "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\n"
    "set_layer_rc -layer M3 -resistance 3.63251E-02 -capacitance @M3@\n"
    "set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01\n"
    "set_layer_rc -via V1 -resistance 1.72E-02\n";

const std::string kRules =
    "Extraction Rules for OpenRCX\n"
    "\n"
    "Metal 2 OVER\n"
    "WIDTH Table 1 entries:  0.018\n"
    "\n"
    "Metal 2 OVER 1\n"
    "DIST count 3 width 0.018\n"
    "0.018 8.71921e-05 1.88692e-05 0.0148563\n"
    "0.036 4.79885e-05 2.41921e-05 0.0148563\n"
    "0.081 0 6.64082e-05 0.0148563\n"
    "END DIST\n"
    "\n"
    "Metal 3 OVER 2\n"
    "DIST count 2 width 0.018\n"
    "0.018 8.9604e-05 1.92767e-05 0.0156435\n"
    "0.081 0 5.87211e-05 0.0156435\n"
    "END DIST\n"
    "\n"
    "Metal 3 OVER 1 UNDER 4\n"
    "DIST count 1 width 0.018\n"
    "0.018 7e-05 3e-05 0.0156435\n"
    "END DIST\n";

// Rules total of M3 at 0.018 um in fF per um
const double kM3RulesTotal = 1000 * (2 * 8.9604e-05 + 1.92767e-05);

std::string with_m3(double capacitance) {
  std::string text = kSetRc;
  char value[32];
  std::snprintf(value, sizeof value, "%.9g", capacitance);
  text.replace(text.find("@M3@"), 4, value);
  return text;
}

wire::LayerModel model_of(const std::string& set_rc, double capacitance_scale = 1e-15) {
  return wire::build_layer_model(set_rc, "setRC.tcl", kRules, "rules", capacitance_scale, "kohm", "fF");
}

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

using test_kit::environment;
using test_kit::KitFixture;

// One kit import of every cell kind of the net sets in all flavours at the configured corners
const KitFixture& kit_fixture() {
  static const KitFixture fixture = test_kit::import_fixture(
      "wire", {"INVx1", "BUFx4f", "NAND2xp5", "AOI22xp5", "XOR2xp5", "FAx1"}, {}, {}, {"R", "L", "SL"});
  return fixture;
}

// Groups of the CI set, which tests/cases holds
const wire::NetSettings& ci_settings() {
  static const wire::NetSettings settings = wire::net_set(kit_fixture().config.nets, "ci");
  return settings;
}

}  // namespace

TEST(WireLayers, SplitsTheSetRcCapacitanceByTheRulesShares) {
  std::cout << "layers: M2 split at minimum spacing against the hand calculation\n";
  const auto model = model_of(with_m3(0.19));
  const auto& m2 = model.layer("M2");
  const double total = 2 * 8.71921e-05 + 1.88692e-05;
  EXPECT_TRUE(m2.modelled) << m2.reason;
  EXPECT_DOUBLE_EQ(m2.resistance, 0.0462311);
  EXPECT_NEAR(m2.minimum().coupling, 0.184542 * 8.71921e-05 / total, 1e-12);
  EXPECT_NEAR(m2.minimum().ground, 0.184542 * 1.88692e-05 / total, 1e-12);
  EXPECT_NEAR(2 * m2.minimum().coupling + m2.minimum().ground, 0.184542, 1e-12);
  EXPECT_NEAR(m2.minimum().share, 0.90236, 5e-6);
  EXPECT_NEAR(m2.minimum().rules_total, 1000 * total, 1e-9);
  EXPECT_EQ(m2.ground_plane, "M1");
  EXPECT_EQ(m2.spacings.size(), 2u);
  std::cout << wire::layer_table(model);
}

TEST(WireLayers, WiderSpacingTakesItsOwnRulesRowScaledByOneFactor) {
  std::cout << "layers: M2 at 0.018 and 0.036 um against the hand calculation\n";
  const auto model = model_of(with_m3(0.19));
  const auto& m2 = model.layer("M2");

  // Hand calculation: 0.184542 / (2 x 0.0871921 + 0.0188692) = 0.954922 on every row
  EXPECT_NEAR(m2.scale, 0.954922, 1e-6);
  const auto& narrow = model.split("M2", 0.018);
  EXPECT_NEAR(narrow.coupling, 0.0832617, 1e-7);
  EXPECT_NEAR(narrow.ground, 0.0180186, 1e-7);
  EXPECT_NEAR(2 * narrow.coupling + narrow.ground, 0.184542, 1e-7);
  const auto& wide = model.split("M2", 0.036);
  EXPECT_NEAR(wide.coupling, 0.0458253, 1e-7);
  EXPECT_NEAR(wide.ground, 0.0231016, 1e-7);
  EXPECT_NEAR(2 * wide.coupling + wide.ground, 0.114752, 1e-6);
  EXPECT_NEAR(wide.share, 0.798683, 1e-6);
  EXPECT_NEAR(wide.rules_total, 0.1201691, 1e-7);
  std::cout << "  0.036 um: Cc " << wide.coupling << ", Cg " << wide.ground << ", C1 " << wide.share << "\n";
}

TEST(WireLayers, PlaceholderLayerIsNotModelledWithTheFilesReason) {
  const auto model = model_of(with_m3(0.19));
  const auto& m1 = model.layer("M1");
  EXPECT_FALSE(m1.modelled);
  EXPECT_EQ(m1.reason,
            "setRC.tcl line 1 says: M1 capacitance fixed up from -4.8e-02 to 1e-10 as a minuscule positive value");
  const std::string message = message_of([&] { model.split("M1", 0.018); });
  EXPECT_TRUE(contains(message, "layer M1 is not modelled: setRC.tcl line 1 says")) << message;
}

TEST(WireLayers, AgreementHoldsJustInsideTenPercentAndFailsJustPast) {
  std::cout << "layers: rules total 10% from setRC.tcl, on both sides\n";

  // Rules total just inside and just past 10% above and below C
  for (double pct : {9.99, -9.99}) {
    const auto model = model_of(with_m3(kM3RulesTotal / (1 + pct / 100)));
    EXPECT_TRUE(model.layer("M3").modelled) << pct << ": " << model.layer("M3").reason;
    EXPECT_NEAR(model.layer("M3").agreement_pct, pct, 1e-6);
  }
  for (double pct : {10.01, -10.01}) {
    const double capacitance = kM3RulesTotal / (1 + pct / 100);
    const auto model = model_of(with_m3(capacitance));
    const auto& m3 = model.layer("M3");
    EXPECT_FALSE(m3.modelled) << pct;
    const std::string message = message_of([&] { model.split("M3", 0.018); });
    std::cout << "  " << message << "\n";

    // Name both files, both values and the limit
    EXPECT_TRUE(contains(message, "rules:15")) << message;
    EXPECT_TRUE(contains(message, "setRC.tcl:4")) << message;
    char values[64];
    std::snprintf(values, sizeof values, "%.6g fF/um", kM3RulesTotal);
    EXPECT_TRUE(contains(message, values)) << message;
    std::snprintf(values, sizeof values, "%.6g fF/um", capacitance);
    EXPECT_TRUE(contains(message, values)) << message;
    EXPECT_TRUE(contains(message, "more than 10%")) << message;
  }
}

TEST(WireLayers, WrongCapacitanceUnitIsCaught) {
  std::cout << "layers: setRC.tcl read in pF instead of fF misses the rules by far\n";
  const auto model = model_of(with_m3(0.19), 1e-12);
  EXPECT_FALSE(model.layer("M2").modelled);
  EXPECT_NEAR(model.layer("M2").agreement_pct, 100 * (1.932534e-4 - 0.184542) / 0.184542, 1e-3);
  std::cout << "  " << model.layer("M2").reason << "\n";
}

TEST(WireLayers, SpacingWithoutCouplingIsRefused) {
  const auto model = model_of(with_m3(0.19));
  std::string message = message_of([&] { model.split("M2", 0.081); });
  EXPECT_EQ(message, "spacing 0.081 um on M2 is refused: rules line 6 (Metal 2 OVER 1) gives no coupling there");
  message = message_of([&] { model.split("M2", 0.05); });
  EXPECT_EQ(message, "spacing 0.05 um on M2 is not a row of rules line 6; spacings with coupling: 0.018, 0.036 um");
  message = message_of([&] { model.split("M9", 0.018); });
  EXPECT_EQ(message, "unknown layer M9: setRC.tcl sets M1, M2, M3");
  EXPECT_NEAR(model.split("M2", 0.036).share, 2 * 4.79885e-05 / (2 * 4.79885e-05 + 2.41921e-05), 1e-12);
}

TEST(WireLayers, GarbledPlatformFilesNameTheLine) {
  std::string text = kSetRc;
  text.replace(text.find("4.62311E-02"), 11, "4.6x");
  std::string message = message_of([&] { wire::read_set_rc(text, "setRC.tcl"); });
  EXPECT_EQ(message, "setRC.tcl:3: -resistance 4.6x is not a number of zero or more");
  message = message_of([&] { wire::read_set_rc("set_layer_rc -layer M2 -resistance 1\n", "setRC.tcl"); });
  EXPECT_EQ(message, "setRC.tcl:1: layer M2 lacks -resistance or -capacitance");
  message = message_of([&] { wire::read_set_rc("# nothing\n", "setRC.tcl"); });
  EXPECT_EQ(message, "setRC.tcl: no set_layer_rc line for a routing layer");

  std::string rules = kRules;
  rules.replace(rules.find("DIST count 3"), 12, "DIST count 4");
  message = message_of([&] { wire::read_rcx_rules(rules, "rules"); });
  EXPECT_EQ(message, "rules:11: Metal 2 OVER 1 block of line 6 has 3 rows, its DIST line says 4");
  message = message_of([&] { wire::read_rcx_rules(kRules.substr(0, kRules.find("END DIST")), "rules"); });
  EXPECT_EQ(message, "rules:10: file ends inside a DIST block (no END DIST)");
  rules = kRules;
  rules.replace(rules.find("4.79885e-05"), 11, "-4e-05");
  message = message_of([&] { wire::read_rcx_rules(rules, "rules"); });
  EXPECT_EQ(message, "rules:9: '-4e-05' is not a number of zero or more");
  message = message_of([&] { wire::read_rcx_rules("", "rules"); });
  EXPECT_EQ(message, "rules: no Metal block");
}

TEST(WireLayers, PlatformFilesGiveThePlansShares) {
  std::cout << "layers: the kit stage on the platform files\n";
  const auto& layers = kit_fixture().record.layers;
  std::cout << wire::layer_table(layers);
  EXPECT_NEAR(layers.layer("M2").minimum().share, 0.902, 0.0005);
  EXPECT_NEAR(layers.layer("M3").minimum().share, 0.903, 0.0005);
  EXPECT_NEAR(layers.layer("M4").minimum().share, 0.883, 0.0005);
  EXPECT_NEAR(layers.layer("M2").minimum().rules_total, 0.193, 0.0005);
  EXPECT_NEAR(layers.layer("M2").scale, 0.955, 0.0005);
  EXPECT_NEAR(layers.split("M2", 0.036).coupling, 0.0458, 0.00005);
  EXPECT_NEAR(layers.split("M2", 0.036).share, 0.7987, 0.00005);
  EXPECT_DOUBLE_EQ(layers.layer("M2").capacitance, 0.184542);
  EXPECT_DOUBLE_EQ(layers.layer("M2").resistance, 0.0462311);
  EXPECT_EQ(layers.resistance_unit, "kohm");
  EXPECT_EQ(layers.capacitance_unit, "fF");
  EXPECT_TRUE(layers.layer("M2").modelled);
  EXPECT_FALSE(layers.layer("M1").modelled);
  EXPECT_EQ(layers.layer("M4").minimum().spacing, 0.024);
  EXPECT_EQ(layers.layer("M4").no_coupling.front(), 0.144);
  EXPECT_EQ(layers.layer("M2").no_coupling.front(), 0.081);

  // The record reads back
  const auto again = kit::load_record((kit_fixture().folder / "build/kit/kit.json").string());
  EXPECT_EQ(wire::to_json(again.layers), wire::to_json(layers));
}

TEST(WireNets, LengthLimitByHandAndJustPastIt) {
  wire::Spacing split;
  split.coupling = 0.08;
  split.ground = 0.02;
  // (2 x 23.04 - 0.6) / (0.02 + 6 x 0.08)
  EXPECT_NEAR(wire::length_limit(23.04, 0.6, split), 90.96, 1e-9);

  auto settings = ci_settings();
  const auto& record = kit_fixture().record;
  const auto nets = wire::plan_nets(settings, record);
  auto nand = std::find_if(nets.begin(), nets.end(), [](const wire::Net& net) {
    return net.driver == "NAND2xp5_ASAP7_75t_R";
  });
  ASSERT_NE(nand, nets.end());
  const double limit = nand->length_limit;
  std::cout << "nets: NAND2xp5_R on M2 at 0.018 um may drive " << limit << " um\n";
  settings.source = "islet.toml";
  settings.groups = {{"NAND2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "M2", 0.018, {std::floor(limit)}, 0, 57, "", false}};
  EXPECT_EQ(wire::plan_nets(settings, record).front().length, std::floor(limit));
  settings.groups.front().tuning.assign(1, std::floor(limit) + 1);
  const std::string message = message_of([&] { wire::plan_nets(settings, record); });
  EXPECT_EQ(message.rfind("islet.toml:57: nets group of NAND2xp5_ASAP7_75t_R: " + std::to_string(static_cast<int>(std::floor(limit)) + 1) +
                              " um of M2 is longer than NAND2xp5_ASAP7_75t_R may drive",
                          0),
            0u)
      << message;
  std::cout << "  " << message << "\n";

  // A refused layer names both files
  settings.groups.front().layer = "M4";
  settings.groups.front().spacing = 0.024;
  EXPECT_TRUE(contains(message_of([&] { wire::plan_nets(settings, record); }), "setRC.tcl:6"));
  settings.groups.front().layer = "M2";
  settings.groups.front().spacing = 0.081;
  EXPECT_TRUE(contains(message_of([&] { wire::plan_nets(settings, record); }), "gives no coupling there"));
}

TEST(WireNets, DrawsAreFixedDistinctAndInRange) {
  std::uint64_t first = 5, second = 5;
  const auto a = wire::draw_lengths(first, 6, 20, 30, {25});
  const auto b = wire::draw_lengths(second, 6, 20, 30, {25});
  EXPECT_EQ(a, b);
  for (double length : a) {
    EXPECT_GE(length, 20);
    EXPECT_LE(length, 30);
    EXPECT_NE(length, 25);
    EXPECT_EQ(std::count(a.begin(), a.end(), length), 1);
  }
  std::uint64_t state = 5;
  EXPECT_EQ(wire::draw_lengths(state, 9, 20.5, 30, {25}).size(), 9u);
  state = 5;
  const std::string message = message_of([&] { wire::draw_lengths(state, 10, 20.5, 30, {25}); });
  EXPECT_EQ(message, "cannot draw 10 lengths from 20.5 to 30 um: 9 whole lengths are free");
}

TEST(WireNets, SpefHoldsTheLayerTimesTheLength) {
  std::cout << "nets: victim and aggressor totals against the layer table\n";
  const auto& fixture = kit_fixture();
  const auto nets = wire::plan_nets(ci_settings(), fixture.record);
  const wire::Net& net = nets.front();
  const auto spef = wire::net_spef(net, ci_settings(), fixture.record.layers, "islet nets");
  const auto& layer = fixture.record.layers.layer(net.layer);
  const auto* victim = spef.net("v");
  const auto* aggressor = spef.net("a2");
  ASSERT_TRUE(victim && aggressor);

  double resistance = 0, ground = 0, coupling = 0;
  for (const auto& r : victim->resistors) resistance += r.value;
  for (const auto& c : victim->ground) ground += c.value;
  for (const auto& c : victim->coupling) coupling += c.value;
  EXPECT_NEAR(resistance, layer.resistance * net.length, 1e-5 * resistance);
  EXPECT_NEAR(ground + coupling, layer.capacitance * net.length, 1e-5 * victim->total_cap);
  EXPECT_NEAR(coupling, 2 * net.split.coupling * net.length, 1e-5 * coupling);
  EXPECT_NEAR(victim->total_cap, layer.capacitance * net.length, 1e-5 * victim->total_cap);
  EXPECT_NEAR(aggressor->total_cap, (net.split.ground + net.split.coupling) * net.length, 1e-5 * aggressor->total_cap);
  EXPECT_EQ(victim->resistors.size(), static_cast<size_t>(net.sections));
  EXPECT_EQ(victim->coupling.size(), 2u * (net.sections + 1));
  std::cout << "  " << net.name << ": v " << victim->total_cap << " fF, " << resistance << " kohm\n";

  // Writing and reading give the same nets
  const auto text = spef::write(spef);
  EXPECT_EQ(spef::write(spef::read(text, net.name + ".spef")), text);
  EXPECT_EQ(text.rfind("// Written by `islet nets`", 0), 0u);
  EXPECT_EQ(wire::net_verilog(net, "islet nets").rfind("// Written by `islet nets`", 0), 0u);
}

TEST(WireNets, CommittedCasesAreTheGeneratorsOutput) {
  std::cout << "nets: tests/cases against a fresh run of the generator\n";
  const auto& fixture = kit_fixture();
  const auto nets = wire::plan_nets(ci_settings(), fixture.record);
  const fs::path folder = fixture.folder / "cases";
  const auto written = wire::write_nets(nets, ci_settings(), fixture.record.layers, folder.string(), "islet nets");
  int holdout = 0;
  for (const auto& net : nets) holdout += net.role == "holdout";
  EXPECT_GE(nets.size(), 8u);
  EXPECT_GE(holdout, 4);
  for (const auto& path : written) {
    const fs::path committed = fs::path(ISLET_SOURCE_DIR) / "tests/cases" / fs::path(path).filename();
    ASSERT_TRUE(fs::exists(committed)) << committed << " is missing; run islet nets";
    EXPECT_EQ(read_file(path), read_file(committed.string())) << committed << " differs; run islet nets";
  }

  // Find no committed net file that the generator no longer writes
  int committed_files = 0;
  for (const auto& entry : fs::directory_iterator(fs::path(ISLET_SOURCE_DIR) / "tests/cases")) {
    const std::string extension = entry.path().extension().string();
    if (extension != ".spef" && extension != ".v") continue;
    const std::string text = read_file(entry.path().string());
    if (text.rfind("// Written by `islet", 0) != 0 || text.find(" nets`") == std::string::npos) continue;
    ++committed_files;
    EXPECT_NE(std::find(written.begin(), written.end(), (folder / entry.path().filename()).string()), written.end())
        << entry.path() << " is not a net of the CI set; run islet nets";
  }
  EXPECT_EQ(committed_files + 1, static_cast<int>(written.size()));
  std::cout << "  " << written.size() << " files, " << nets.size() << " nets, " << holdout << " holdout\n";
}

TEST(WireNets, OldNetFilesAreRemovedAndOthersKept) {
  const auto& fixture = kit_fixture();
  const fs::path folder = fixture.folder / "stale";
  fs::create_directories(folder);
  write_file_atomic((folder / "gone.spef").string(), "// Written by `islet --config x.toml nets`; do not edit\n");
  write_file_atomic((folder / "adder.v").string(), "// Four-bit adder\n");
  auto nets = wire::plan_nets(ci_settings(), fixture.record);
  nets.resize(1);
  wire::write_nets(nets, ci_settings(), fixture.record.layers, folder.string(), "islet nets");
  EXPECT_FALSE(fs::exists(folder / "gone.spef"));
  EXPECT_TRUE(fs::exists(folder / "adder.v"));
  EXPECT_TRUE(fs::exists(folder / (nets.front().name + ".spef")));
}

namespace {

wire::NetGroup group_of(const std::string& driver, const std::string& receiver, double spacing,
                        std::vector<double> tuning, int holdout, int line, bool release = false) {
  wire::NetGroup group;
  group.driver = driver;
  group.receiver = receiver;
  group.layer = "M2";
  group.spacing = spacing;
  group.tuning = std::move(tuning);
  group.holdout = holdout;
  group.line = line;
  group.release = release;
  return group;
}

std::vector<int> lines_of(const wire::NetSettings& settings) {
  std::vector<int> lines;
  for (const auto& group : settings.groups) lines.push_back(group.line);
  return lines;
}

const std::string kCommittedIndex = std::string(ISLET_SOURCE_DIR) + "/tests/cases/index.csv";

std::string flavour_of(const std::string& cell) { return cell.substr(cell.rfind('_') + 1); }

std::string general_text(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

// Tuning and holdout counts of one driver, output and spacing in a list of nets
struct Roles {
  int tuning = 0, holdout = 0;
};

}  // namespace

TEST(WireNets, NetSetsKeepTheCiGroupsFirst) {
  std::cout << "nets: the ci and release sets of a group list\n";
  wire::NetSettings settings;
  settings.source = "islet.toml";
  settings.groups = {group_of("INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", 0.018, {40}, 2, 10),
                     group_of("INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_L", 0.018, {40}, 2, 20),
                     group_of("BUFx4f_ASAP7_75t_R", "INVx1_ASAP7_75t_R", 0.018, {40}, 2, 30, true),
                     group_of("FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", 0.018, {40}, 2, 40, true)};
  EXPECT_EQ(lines_of(wire::net_set(settings, "ci")), (std::vector<int>{10, 20}));
  EXPECT_EQ(lines_of(wire::net_set(settings, "release")), (std::vector<int>{10, 20, 30, 40}));
  EXPECT_EQ(wire::net_set(settings, "ci").source, "islet.toml");
  EXPECT_EQ(message_of([&] { wire::net_set(settings, "nightly"); }), "unknown net set 'nightly' (sets: ci, release)");

  // Refuse a CI group after a release group in either set
  settings.groups.push_back(group_of("INVx1_ASAP7_75t_SL", "INVx1_ASAP7_75t_SL", 0.018, {40}, 2, 50));
  for (const std::string set : {"ci", "release"}) {
    const std::string message = message_of([&] { wire::net_set(settings, set); });
    EXPECT_EQ(message, "islet.toml:50: CI nets group of INVx1_ASAP7_75t_SL follows the release group of line 30, "
                       "whose draws would move its lengths; list every CI group first");
    std::cout << "  " << set << ": " << message << "\n";
  }
}

TEST(WireNets, EarlierNetsKeepTheirDrawnLengths) {
  std::cout << "nets: the ten nets of the first four groups keep their names, lengths and roles\n";
  const std::string& index_path = kCommittedIndex;
  const auto rows = wire::read_index(read_file(index_path), index_path);
  const std::vector<std::string> earlier = {
      "INVx1_R_M2_s18_l40 tuning",     "INVx1_R_M2_s18_l145 holdout",  "INVx1_R_M2_s18_l30 holdout",
      "NAND2xp5_R_M2_s18_l20 tuning",  "NAND2xp5_R_M2_s18_l40 tuning", "NAND2xp5_R_M2_s18_l22 holdout",
      "NAND2xp5_R_M2_s18_l66 holdout", "INVx1_R_M2_s36_l80 tuning",    "INVx1_R_M2_s36_l158 holdout",
      "INVx1_R_M2_s36_l40 tuning"};
  ASSERT_GT(rows.size(), earlier.size());
  for (size_t index = 0; index < earlier.size(); ++index)
    EXPECT_EQ(rows[index].name + " " + rows[index].role, earlier[index]) << "row " << rows[index].line;
}

TEST(WireNets, CiSetCoversEveryDriverAtBothSpacings) {
  std::cout << "nets: tuning and holdout nets of every CI driver at 0.018 and 0.036 um\n";
  const auto& config = kit_fixture().config;
  const auto& drivers = config.samples.at("ci");
  const std::string& index_path = kCommittedIndex;
  const auto rows = wire::read_index(read_file(index_path), index_path);
  std::map<std::string, Roles> found;
  for (const auto& row : rows) {
    EXPECT_NE(std::find(drivers.begin(), drivers.end(), row.driver), drivers.end())
        << row.name << ": " << row.driver << " is not a driver of the CI sample";
    EXPECT_EQ(row.receiver, "INVx1_ASAP7_75t_" + flavour_of(row.driver)) << row.name;
    EXPECT_EQ(row.layer, "M2") << row.name;
    Roles& roles = found[row.driver + " " + general_text(row.spacing)];
    (row.role == "tuning" ? roles.tuning : roles.holdout)++;
  }
  for (const auto& driver : drivers) {
    for (double spacing : {0.018, 0.036}) {
      const Roles roles = found[driver + " " + general_text(spacing)];
      EXPECT_GE(roles.tuning, 1) << driver << " at " << spacing << " um";
      EXPECT_GE(roles.holdout, 1) << driver << " at " << spacing << " um";
      std::cout << "  " << driver << " at " << spacing << " um: " << roles.tuning << " tuning, " << roles.holdout
                << " holdout\n";
    }
  }

  // Hold every planned net within its driver's limit
  for (const auto& net : wire::plan_nets(ci_settings(), kit_fixture().record))
    EXPECT_LE(net.length, net.length_limit) << net.name;
}

TEST(WireNets, ReleaseSetHoldsTheCiSetWithTheSameLengths) {
  std::cout << "nets: the release set begins with the CI set and covers every kind and flavour\n";
  const auto& fixture = kit_fixture();
  const auto ci = wire::plan_nets(ci_settings(), fixture.record);
  const auto release = wire::plan_nets(wire::net_set(fixture.config.nets, "release"), fixture.record);
  ASSERT_GT(release.size(), ci.size());
  for (size_t index = 0; index < ci.size(); ++index) {
    const auto& a = ci[index];
    const auto& b = release[index];
    EXPECT_EQ(a.name + " " + a.role + " " + a.driver + ":" + a.driver_output + " " + a.receiver,
              b.name + " " + b.role + " " + b.driver + ":" + b.driver_output + " " + b.receiver);
    EXPECT_EQ(a.length, b.length) << a.name;
  }

  // Keep the release-only nets out of tests/cases
  const std::string& index_path = kCommittedIndex;
  const auto rows = wire::read_index(read_file(index_path), index_path);
  ASSERT_EQ(rows.size(), ci.size());
  for (size_t index = ci.size(); index < release.size(); ++index)
    for (const auto& row : rows) EXPECT_NE(row.name, release[index].name);

  // Count tuning and holdout nets of every kind, flavour, output and spacing
  std::map<std::string, Roles> found;
  for (const auto& net : release) {
    EXPECT_EQ(net.receiver, "INVx1_ASAP7_75t_" + flavour_of(net.driver)) << net.name;
    EXPECT_LE(net.length, net.length_limit) << net.name;
    Roles& roles = found[net.driver + ":" + net.driver_output + " " + general_text(net.spacing)];
    (net.role == "tuning" ? roles.tuning : roles.holdout)++;
  }
  int pairs = 0;
  for (const auto& base : fixture.config.cells) {
    for (const auto& flavour : fixture.config.flavours) {
      const std::string cell = base + "_ASAP7_75t_" + flavour;
      for (const auto& output : fixture.record.cell(cell).outputs) {
        for (double spacing : {0.018, 0.036}) {
          const Roles roles = found[cell + ":" + output + " " + general_text(spacing)];
          EXPECT_GE(roles.tuning, 1) << cell << ":" << output << " at " << spacing << " um";
          EXPECT_GE(roles.holdout, 1) << cell << ":" << output << " at " << spacing << " um";
          ++pairs;
        }
      }
    }
  }
  std::cout << "  " << ci.size() << " CI nets, " << release.size() << " release nets over " << pairs
            << " drivers, outputs and spacings\n";
}

TEST(WireNets, OutputPicksTheDriverPinOnTheWire) {
  std::cout << "nets: FAx1 on CON and on SN, and an output it lacks\n";
  const auto& record = kit_fixture().record;
  wire::NetSettings settings = ci_settings();
  settings.source = "islet.toml";
  settings.groups = {group_of("FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", 0.018, {40}, 0, 7)};

  // Take the first output when none is given
  auto net = wire::plan_nets(settings, record).front();
  EXPECT_EQ(net.name, "FAx1_R_CON_M2_s18_l40");
  EXPECT_EQ(net.driver_output, "CON");

  // Drive the wire from SN, with a port of its own for each side input
  settings.groups.front().output = "SN";
  net = wire::plan_nets(settings, record).front();
  EXPECT_EQ(net.name, "FAx1_R_SN_M2_s18_l40");
  EXPECT_EQ(net.driver_output, "SN");
  const auto spef = wire::net_spef(net, settings, record.layers, "islet nets --set release");
  EXPECT_EQ(spef::stage(spef, *spef.net("v")).driver->name, "dv:SN");
  const std::string verilog = wire::net_verilog(net, "islet nets --set release");
  EXPECT_TRUE(contains(verilog, "module FAx1_R_SN_M2_s18_l40 (in_v, in_a1, in_a2, side, side_B, side_CI, out_v, "
                                "out_a1, out_a2);\n"))
      << verilog;
  EXPECT_TRUE(contains(verilog, "  FAx1_ASAP7_75t_R dv (.A(in_v), .B(side_B), .CI(side_CI), .SN(v));\n")) << verilog;
  std::cout << verilog;

  // Refuse an output the driver lacks
  settings.groups.front().output = "Y";
  EXPECT_EQ(message_of([&] { wire::plan_nets(settings, record); }),
            "islet.toml:7: nets group of FAx1_ASAP7_75t_R: FAx1_ASAP7_75t_R has no output Y (outputs: CON, SN)");

  // Keep the name and the shared side port of a driver with one output and one side input
  settings.groups = {group_of("NAND2xp5_ASAP7_75t_L", "INVx1_ASAP7_75t_L", 0.018, {40}, 0, 7)};
  settings.groups.front().output = "Y";
  net = wire::plan_nets(settings, record).front();
  EXPECT_EQ(net.name, "NAND2xp5_L_M2_s18_l40");
  EXPECT_TRUE(contains(wire::net_verilog(net, "x"), ".A(in_v), .B(side), .Y(v));")) << wire::net_verilog(net, "x");
}

TEST(WireNets, UnknownCellAndShortRangeNameTheFileAndLine) {
  std::cout << "nets: a cell the kit record lacks and a holdout range too short\n";
  const auto& record = kit_fixture().record;
  wire::NetSettings settings = ci_settings();
  settings.source = "islet.toml";
  settings.groups = {group_of("INVx9_ASAP7_75t_R", "INVx1_ASAP7_75t_R", 0.018, {40}, 0, 7)};
  EXPECT_EQ(message_of([&] { wire::plan_nets(settings, record); }),
            "islet.toml:7: nets group of INVx9_ASAP7_75t_R: kit record has no cell INVx9_ASAP7_75t_R");
  settings.groups = {group_of("INVx1_ASAP7_75t_R", "INVx9_ASAP7_75t_R", 0.018, {40}, 0, 7)};
  EXPECT_EQ(message_of([&] { wire::plan_nets(settings, record); }),
            "islet.toml:7: nets group of INVx1_ASAP7_75t_R: kit record has no cell INVx9_ASAP7_75t_R");

  // Draw two lengths from 20 to 22 um around a tuning length of 21, then three
  settings.holdout_from = 20;
  settings.holdout_to = 22;
  settings.groups = {group_of("INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", 0.018, {21}, 2, 7)};
  EXPECT_EQ(wire::plan_nets(settings, record).size(), 3u);
  settings.groups.front().holdout = 3;
  const std::string message = message_of([&] { wire::plan_nets(settings, record); });
  EXPECT_EQ(message, "islet.toml:7: nets group of INVx1_ASAP7_75t_R: cannot draw 3 lengths from 20 to 22 um: 2 "
                     "whole lengths are free");
  std::cout << "  " << message << "\n";
}

TEST(WireLadder, CouplingCapacitorsArePlacedOnce) {
  const auto& fixture = kit_fixture();
  const auto net = wire::plan_nets(ci_settings(), fixture.record).front();
  const auto text = wire::ladder_subckt(wire::net_spef(net, ci_settings(), fixture.record.layers, "x"), "l");
  std::istringstream lines(text);
  std::string line;
  int resistors = 0, capacitors = 0;
  while (std::getline(lines, line)) {
    resistors += line[0] == 'r';
    capacitors += line[0] == 'c';
  }
  const int nodes = net.sections + 1;
  EXPECT_EQ(resistors, 3 * net.sections);
  EXPECT_EQ(capacitors, 3 * nodes + 2 * nodes);
  EXPECT_EQ(text.rfind(".subckt l n_dv_Y n_rv_A n_da1_Y n_ra1_A n_da2_Y n_ra2_A\n", 0), 0u) << text.substr(0, 80);
}

TEST(WireLadder, DefaultSectionsHoldOnTheLongestNet) {
  const auto& fixture = kit_fixture();
  const auto nets = wire::plan_nets(ci_settings(), fixture.record);
  const auto longest = *std::max_element(nets.begin(), nets.end(), [](const wire::Net& a, const wire::Net& b) {
    return a.length < b.length;
  });
  const auto& corner = fixture.record.corner("TT").conventions;
  const double slew = corner.time_scale * fixture.record.cell(longest.driver).delay_index.at("TT").slew.front();
  const double load = corner.capacitance_scale * longest.receiver_pin;

  // Run the default and twice as many sections
  auto settings = ci_settings();
  std::vector<engine::Job> jobs;
  for (int sections : {settings.sections, 2 * settings.sections}) {
    settings.sections = sections;
    auto net = longest;
    net.sections = sections;
    auto job = wire::ramp_job(wire::net_spef(net, settings, fixture.record.layers, "x"),
                              std::string(ISLET_SOURCE_DIR) + "/decks", corner.nom_voltage, slew, load, 0.1e-12);
    job.name += "/" + std::to_string(sections);
    jobs.push_back(job);
  }
  engine::PoolOptions options;
  options.jobs = 2;
  options.worker_binary = ISLET_BINARY;
  options.run_root = (fixture.folder / "ladder/run").string();
  options.cache_dir = (fixture.folder / "ladder/cache").string();
  options.osdi = fixture.record.osdi;
  options.use_cache = false;
  engine::Pool pool(options);
  const auto results = pool.run(jobs);
  const double coarse = wire::far_end_delay(results[0][0], corner.nom_voltage);
  const double fine = wire::far_end_delay(results[1][0], corner.nom_voltage);
  const double change = 100 * (coarse - fine) / fine;
  std::cout << "ladder: " << longest.name << " (" << longest.length << " um), ideal ramp of "
            << slew * 1e12 << " ps at " << corner.nom_voltage << " V, far-end 50% delay " << coarse * 1e12 << " ps with "
            << fixture.config.nets.sections << " sections, " << fine * 1e12 << " ps with "
            << 2 * fixture.config.nets.sections << ", change " << change << "%\n";
  EXPECT_LT(std::fabs(change), 0.5);

  // Hold the delay to the distributed-line step delay with the coupling grounded,
  // 0.377 R C + 0.69 R Cload; quiet resistive aggressors give somewhat less
  const auto& layer = fixture.record.layers.layer(longest.layer);
  const double resistance = layer.resistance * longest.length * 1e3;
  const double capacitance =
      (2 * longest.split.coupling + longest.split.ground) * longest.length * corner.capacitance_scale;
  const double hand = 0.377 * resistance * capacitance + 0.69 * resistance * load;
  std::cout << "ladder: hand value " << hand * 1e12 << " ps, simulated over hand " << fine / hand << "\n";
  EXPECT_GT(fine / hand, 0.6);
  EXPECT_LT(fine / hand, 1.05);
}

TEST(WireLayers, KitStageStopsForANetOnARefusedLayer) {
  std::cout << "layers: a configured net on M4 stops the kit stage\n";
  const auto& fixture = kit_fixture();
  kit::KitOptions options;
  options.pdk_root = environment("PDK_ROOT");
  options.flow_home = environment("FLOW_HOME");
  options.build_dir = (fixture.folder / "refused").string();
  options.cells = {"INVx1"};
  options.flavours = {"R"};
  options.corners = {"TT"};
  options.manifest = std::string(ISLET_SOURCE_DIR) + "/kit/asap7.sha256";
  options.net_splits = {{"M2", 0.018}, {"M4", 0.024}};
  const std::string message = message_of([&] { kit::import_kit(options); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "a configured net cannot be built: layer M4 is not modelled")) << message;
  EXPECT_TRUE(contains(message, "rcx_patterns.rules:1380")) << message;
  EXPECT_TRUE(contains(message, "setRC.tcl:6")) << message;
  EXPECT_TRUE(contains(message, "0.225361 fF/um")) << message;
  EXPECT_TRUE(contains(message, "0.189434 fF/um")) << message;
  options.net_splits = {{"M2", 0.081}};
  EXPECT_TRUE(contains(message_of([&] { kit::import_kit(options); }), "gives no coupling there"));
  options.net_splits = {{"M2", 0.018}};
  EXPECT_EQ(message_of([&] { kit::import_kit(options); }), "");
}

// Index of nets

namespace {

const std::string kCases = std::string(ISLET_SOURCE_DIR) + "/tests/cases";
const std::string kExample = std::string(ISLET_SOURCE_DIR) + "/tests/fixtures/nets_example";
const std::string kRingNet = "INVx1_R_M2_s18_l40";
const std::string kHeader = "name,layer,spacing_um,length_um,sections,driver,receiver,role,origin,sha256\n";
const std::string kRingRow =
    "INVx1_R_M2_s18_l40,M2,0.018,40,10,INVx1_ASAP7_75t_R,INVx1_ASAP7_75t_R,tuning,generated,";

// Text with its first `from` replaced by `to`
std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "no '" << from << "' to replace";
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

std::string index_message(const std::string& rows) {
  return message_of([&] { wire::read_index(kHeader + rows, "index.csv"); });
}

// Message of holding SPEF text to one index row, empty when it holds
std::string case_message(const std::string& row, const std::string& spef_text) {
  return message_of([&] {
    const auto rows = wire::read_index(kHeader + row + "\n", "index.csv");
    wire::read_case(rows.front(), "index.csv", "v.spef", spef_text);
  });
}

std::string ring_spef() { return read_file(kCases + "/" + kRingNet + ".spef"); }

// The ring net's per-um comment with one figure moved by a relative step of the total
std::string per_um_moved(const std::string& figure, double step) {
  const std::string text = ring_spef();
  char moved[64];
  if (figure == "Cc") {
    // Move 2 x Cc by step x (2 x Cc + Cg)
    std::snprintf(moved, sizeof moved, "2 x Cc %.9g +", 0.0832617 + step * 0.184542 / 2);
    return replaced(text, "2 x Cc 0.0832617 +", moved);
  }
  std::snprintf(moved, sizeof moved, "R %.9g kohm", 0.0462311 * (1 + step));
  return replaced(text, "R 0.0462311 kohm", moved);
}

struct RingOutcome {
  int status = -1;
  std::string output;
  bool workers = false;   // the run folder exists
};

// islet ring on the ring net of a cases folder, with a build folder of its own
RingOutcome run_ring(const fs::path& cases, const fs::path& build) {
  fs::remove_all(build);
  const fs::path log = build.string() + ".out";
  const std::string command = std::string(ISLET_BINARY) + " --config " + ISLET_SOURCE_DIR +
                              "/islet.toml --jobs 2 --build " + build.string() +
                              " ring --cell INVx1_ASAP7_75t_R --corner TT --net " + kRingNet + " --cases-dir " +
                              cases.string() + " > " + log.string() + " 2>&1";
  const int raw = std::system(command.c_str());
  RingOutcome outcome;
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.output = read_file(log.string());
  outcome.workers = fs::exists(build / "run");
  return outcome;
}

// Copy of the committed ring net and its index into a folder
fs::path copy_cases(const fs::path& folder, const std::string& source = kCases) {
  fs::remove_all(folder);
  fs::create_directories(folder);
  for (const std::string name : {kRingNet + ".spef", kRingNet + ".v", std::string("index.csv")})
    fs::copy_file(source + "/" + name, folder / name);
  return folder;
}

}  // namespace

TEST(WireIndex, CommittedNetsHoldToTheirRows) {
  std::cout << "index: every committed net against its row of tests/cases/index.csv\n";
  const std::string index_path = kCases + "/index.csv";
  const auto rows = wire::read_index(read_file(index_path), index_path);
  ASSERT_GE(rows.size(), 8u);
  for (const auto& row : rows) {
    EXPECT_EQ(row.origin, "generated") << row.name;
    EXPECT_EQ(row.sha256, "") << row.name;
    const std::string path = kCases + "/" + row.name + ".spef";
    EXPECT_EQ(message_of([&] { wire::read_case(row, index_path, path, read_file(path)); }), "") << row.name;
  }
  std::cout << "  " << rows.size() << " nets hold\n";
}

TEST(WireIndex, DuplicateRowNamesBothLines) {
  std::cout << "index: a net listed twice\n";
  const std::string index_path = kCases + "/index.csv";
  const std::string committed = read_file(index_path);
  const std::string added = std::to_string(std::count(committed.begin(), committed.end(), '\n') + 1);
  for (const auto& row : {kRingRow, replaced(kRingRow, ",40,", ",80,")}) {
    const std::string message = message_of([&] { wire::read_index(committed + row + "\n", "index.csv"); });
    EXPECT_EQ(message, "index.csv:" + added + ": net INVx1_R_M2_s18_l40 is listed again; its first row is index.csv:3");
    std::cout << "  " << message << "\n";
  }
  EXPECT_EQ(index_message(kRingRow + "\n" + replaced(kRingRow, "_l40,", "_l41,") + "\n"), "");
}

TEST(WireIndex, ColumnsOfOriginAndHashAreChecked) {
  std::cout << "index: origin, sha256 and role columns\n";
  const std::string hash(64, 'a');
  const std::string stem = "n,M2,0.018,40,10,d,r,tuning,";
  const std::pair<std::string, std::string> cases[] = {
      {stem + "imported,", "index.csv:2: origin 'imported' is not generated or extracted"},
      {stem + ",", "index.csv:2: an empty field"},
      {stem + "generated," + hash,
       "index.csv:2: sha256 '" + hash + "' is given for a generated net, which is held to its comments instead"},
      {stem + "extracted,", "index.csv:2: sha256 '' of an extracted net is not 64 lower-case hex digits"},
      {stem + "extracted," + hash.substr(1),
       "index.csv:2: sha256 '" + hash.substr(1) + "' of an extracted net is not 64 lower-case hex digits"},
      {stem + "extracted," + hash + "a",
       "index.csv:2: sha256 '" + hash + "a' of an extracted net is not 64 lower-case hex digits"},
      {stem + "extracted," + std::string(64, 'A'),
       "index.csv:2: sha256 '" + std::string(64, 'A') + "' of an extracted net is not 64 lower-case hex digits"},
      {stem + "extracted," + std::string(63, 'a') + "g",
       "index.csv:2: sha256 '" + std::string(63, 'a') + "g' of an extracted net is not 64 lower-case hex digits"},
      {"n,M2,0.018,40,10,d,r,training,generated,", "index.csv:2: role 'training' is not tuning or holdout"},
      {"n,M2,0.018,40,10,d,r,tuning,generated", "index.csv:2: 9 fields where the header has 10"},
      {stem + "generated,,", "index.csv:2: 11 fields where the header has 10"},
  };
  for (const auto& [row, wanted] : cases) {
    EXPECT_EQ(index_message(row + "\n"), wanted) << row;
    std::cout << "  " << wanted << "\n";
  }
  EXPECT_EQ(index_message(stem + "extracted," + hash + "\n"), "");
  EXPECT_EQ(index_message(stem + "generated,\n"), "");

  // Refuse the header of the eight-column index
  const std::string old = "name,layer,spacing_um,length_um,sections,driver,receiver,role\n";
  EXPECT_TRUE(contains(message_of([&] { wire::read_index(old + "n,M2,0.018,40,10,d,r,tuning\n", "index.csv"); }),
                       "index.csv:1: expected the header " + kHeader.substr(0, kHeader.size() - 1)));
}

TEST(WireIndex, GeneratedRowIsHeldToTheComments) {
  std::cout << "index: rows of the ring net against its generator comments\n";
  const std::string text = ring_spef();
  EXPECT_EQ(case_message(kRingRow, text), "");
  const std::string net = "INVx1_R_M2_s18_l40";
  const std::pair<std::string, std::string> cases[] = {
      {replaced(kRingRow, ",40,", ",80,"), "index.csv:2: length_um of " + net + " is 80, but v.spef:2 gives 40"},
      {replaced(kRingRow, "M2,0.018", "M4,0.024"), "index.csv:2: layer of " + net + " is M4, but v.spef:2 gives M2"},
      {replaced(kRingRow, "0.018", "0.036"),
       "index.csv:2: spacing_um of " + net + " is 0.036, but v.spef:2 gives 0.018"},
      {replaced(kRingRow, ",10,", ",8,"), "index.csv:2: sections of " + net + " is 8, but v.spef:3 gives 10"},
      {replaced(kRingRow, "tuning", "holdout"),
       "index.csv:2: role of " + net + " is holdout, but v.spef:2 gives tuning"},
      {replaced(kRingRow, "10,INVx1_ASAP7_75t_R", "10,BUFx4f_ASAP7_75t_R"),
       "index.csv:2: driver of " + net + " is BUFx4f_ASAP7_75t_R, but v.spef:2 gives INVx1_ASAP7_75t_R"},
      {replaced(kRingRow, "R,tuning", "L,tuning"),
       "index.csv:2: receiver of " + net + " is INVx1_ASAP7_75t_L, but v.spef:2 gives INVx1_ASAP7_75t_R"},
      {replaced(kRingRow, "_l40,", "_l30,"),
       "index.csv:2: row of INVx1_R_M2_s18_l30, but v.spef:2 gives the net " + net},
  };
  for (const auto& [row, wanted] : cases) {
    EXPECT_EQ(case_message(row, text), wanted) << row;
    std::cout << "  " << wanted << "\n";
  }
}

TEST(WireIndex, CouplingIsCountedOnceWhicheverNetListsIt) {
  std::cout << "index: the ring net with v's couplings listed by the aggressors only, and a parallel resistor\n";
  const std::string text = ring_spef();

  // Drop the coupling lines of v; a1 and a2 still list every one
  std::istringstream lines(text);
  std::string line, net, section, aggressors_only;
  while (std::getline(lines, line)) {
    if (line.rfind("*D_NET ", 0) == 0) net = line.substr(7, line.find(' ', 7) - 7);
    if (line.rfind("*", 0) == 0) section = line.substr(0, line.find(' '));
    std::istringstream words(line);
    const std::vector<std::string> fields{std::istream_iterator<std::string>(words), {}};
    if (net == "v" && section == "*CAP" && fields.size() == 4) continue;
    aggressors_only += line + "\n";
  }
  ASSERT_EQ(aggressors_only.find("v:1 a1:1"), std::string::npos);
  EXPECT_EQ(case_message(kRingRow, aggressors_only), "");

  // Refuse a second resistor across the first section by the section count, before its parallel R
  const std::string parallel = replaced(text, "10 v:9 rv:A 0.184924\n", "10 v:9 rv:A 0.184924\n11 dv:Y v:1 0.184924\n");
  const std::string message = case_message(kRingRow, parallel);
  std::cout << "  " << message << "\n";
  EXPECT_EQ(message, "v.spef:61: v has 11 resistors, but v.spef:3 and index.csv:2 give 10 sections");
}

TEST(WireIndex, GeneratedTotalsAreHeldToTheComments) {
  std::cout << "index: the ring net's own totals against its comments\n";
  const std::string text = ring_spef();

  // Hold the capacitance and resistance just inside and just past the tolerance, on both sides
  for (const std::string figure : {"Cc", "R"}) {
    EXPECT_EQ(case_message(kRingRow, per_um_moved(figure, 0.8e-4)), "") << figure;
    EXPECT_EQ(case_message(kRingRow, per_um_moved(figure, -0.8e-4)), "") << figure;
    for (double step : {1.2e-4, -1.2e-4}) {
      const std::string message = case_message(kRingRow, per_um_moved(figure, step));
      const std::string what = figure == "Cc" ? "v.spef:27: the capacitance of v is 7.38168 FF"
                                              : "v.spef:61: the resistance from dv:Y to rv:A of v is 1.84924 KOHM";
      EXPECT_TRUE(contains(message, what + ", but 40 um (index.csv:2) at the per-um figure of v.spef:5 gives "))
          << message;
      EXPECT_TRUE(contains(message, "% apart against 0.01%")) << message;
      std::cout << "  " << message << "\n";
    }
  }

  // Hold the *D_NET total, the section count, the cells and the units
  const std::string sections_nine = replaced(text, "a2, 10 pi", "a2, 9 pi");
  const std::pair<std::pair<std::string, std::string>, std::string> cases[] = {
      {{kRingRow, replaced(text, "*D_NET v 7.38168", "*D_NET v 7.383")},
       "v.spef:22: the *D_NET total of v is 7.383 FF, but 40 um (index.csv:2) at the per-um figure of v.spef:5 "
       "gives 7.38168 FF, 0.0178821% apart against 0.01%"},
      {{replaced(kRingRow, ",10,", ",9,"), sections_nine},
       "v.spef:61: v has 10 resistors, but v.spef:3 and index.csv:2 give 9 sections"},
      {{kRingRow, replaced(text, "*I rv:A I *D INVx1_ASAP7_75t_R", "*I rv:A I *D NAND2xp5_ASAP7_75t_R")},
       "v.spef:25: receiver rv:A of v is NAND2xp5_ASAP7_75t_R, but index.csv:2 gives INVx1_ASAP7_75t_R"},
      {{kRingRow, replaced(text, "*I dv:Y O *D INVx1_ASAP7_75t_R", "*I dv:Y O *D INVx2_ASAP7_75t_R")},
       "v.spef:24: driver dv:Y of v is INVx2_ASAP7_75t_R, but index.csv:2 gives INVx1_ASAP7_75t_R"},
      {{kRingRow, replaced(text, "*C_UNIT 1 FF", "*C_UNIT 1 PF")},
       "v.spef:27: the capacitance of v is 7.38168 PF, but 40 um (index.csv:2) at the per-um figure of "
       "v.spef:5 gives 0.00738168 PF, 99900% apart against 0.01%"},
  };
  for (const auto& [input, wanted] : cases) {
    EXPECT_EQ(case_message(input.first, input.second), wanted);
    std::cout << "  " << wanted << "\n";
  }
}

TEST(WireIndex, GeneratedNetNeedsItsComments) {
  std::cout << "index: a generated net with missing or garbled comments\n";
  const std::string text = ring_spef();
  const std::string net_comment = text.substr(text.find("// net "), text.find('\n', text.find("// net ")) -
                                                                        text.find("// net ") + 1);
  std::string renamed_victim = replaced(text, "*D_NET v ", "*D_NET w ");
  for (auto at = renamed_victim.find("v:"); at != std::string::npos; at = renamed_victim.find("v:", at))
    renamed_victim[at] = 'w';
  const std::pair<std::string, std::string> cases[] = {
      {replaced(text, net_comment, ""),
       "v.spef has no generator comment 'net NAME, role ROLE: DRIVER drives L um of LAYER ...', but index.csv:2 "
       "gives INVx1_R_M2_s18_l40 the origin generated"},
      {replaced(text, ", 10 pi sections each,", ", ten pi sections each,"),
       "v.spef:3: 'ten' in the generator comment is not a positive number"},
      {replaced(text, net_comment, net_comment + net_comment),
       "v.spef:3: a second generator comment of its kind, after line 2"},
      {replaced(text, "drives 40 um", "drives 4O um"),
       "v.spef:2: '4O' in the generator comment is not a positive number"},
      {replaced(text, "R 0.0462311 kohm", "R 0.0462311 mohm"), "v.spef:5: the library unit mohm has no SPEF name here"},
      {replaced(text, "// M2 per um", "// M3 per um"),
       "v.spef:5: per-um figures of M3, but v.spef:2 gives the layer M2"},
      {renamed_victim,
       "v.spef has no *D_NET v, but index.csv:2 gives INVx1_R_M2_s18_l40 as generated"},
  };
  for (const auto& [input, wanted] : cases) {
    EXPECT_EQ(case_message(kRingRow, input), wanted);
    std::cout << "  " << wanted << "\n";
  }
}

TEST(WireIndex, ExtractedNetIsHeldToItsSha256) {
  std::cout << "index: the extracted example net against the SHA-256 of its file\n";
  const std::string index_path = kExample + "/index.csv";
  const std::string spef_path = kExample + "/" + kRingNet + ".spef";
  const auto rows = wire::read_index(read_file(index_path), index_path);
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows.front().origin, "extracted");
  const std::string text = read_file(spef_path);
  EXPECT_EQ(wire::read_case(rows.front(), index_path, spef_path, text).nets.size(), 3u);

  // Change one byte, then add one
  for (const auto& changed : {replaced(text, "*D_NET v 7.38168", "*D_NET v 7.38169"), text + "\n"}) {
    const std::string message = message_of([&] { wire::read_case(rows.front(), index_path, spef_path, changed); });
    EXPECT_EQ(message, spef_path + ": SHA-256 is " + sha256_hex(changed) + ", but " + index_path + ":2 gives " +
                           rows.front().sha256 + " for " + kRingNet + ", so the file is not the one indexed");
    std::cout << "  " << message << "\n";
  }
}

TEST(WireIndex, RingStopsOnADamagedIndexBeforeAnyWorker) {
  std::cout << "index: islet ring on damaged copies of the ring net's index\n";
  const fs::path folder = fs::temp_directory_path() / ("islet_index_" + std::to_string(getpid()));
  const std::string committed = read_file(kCases + "/index.csv");
  const std::string added = std::to_string(std::count(committed.begin(), committed.end(), '\n') + 1);
  const std::string net = kRingNet;
  struct Fault {
    std::string name, index, message;
  };
  const Fault faults[] = {
      {"duplicate", committed + replaced(kRingRow, ",40,", ",80,") + "\n",
       "index.csv:" + added + ": net " + net + " is listed again; its first row is "},
      {"length", replaced(committed, kRingRow, replaced(kRingRow, ",40,", ",80,")),
       "index.csv:3: length_um of " + net + " is 80, but "},
      {"layer", replaced(committed, kRingRow, replaced(kRingRow, "M2,0.018", "M4,0.024")),
       "index.csv:3: layer of " + net + " is M4, but "},
  };
  for (const auto& fault : faults) {
    const fs::path cases = copy_cases(folder / fault.name);
    write_file_atomic((cases / "index.csv").string(), fault.index);
    const auto outcome = run_ring(cases, folder / (fault.name + "_build"));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "islet: " + (cases / "index.csv").string() + ":")) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, fault.message)) << outcome.output;
    EXPECT_FALSE(outcome.workers) << fault.name;
    std::cout << "  " << fault.name << ": status " << outcome.status << ", " << outcome.output;
  }

  // Hold an extracted net with one byte changed
  const fs::path cases = copy_cases(folder / "extracted", kExample);
  const std::string spef_path = (cases / (net + ".spef")).string();
  write_file_atomic(spef_path, replaced(read_file(spef_path), "*D_NET v 7.38168", "*D_NET v 7.38169"));
  const auto outcome = run_ring(cases, folder / "extracted_build");
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_TRUE(contains(outcome.output, "islet: " + spef_path + ": SHA-256 is ")) << outcome.output;
  EXPECT_TRUE(contains(outcome.output, (cases / "index.csv").string() + ":2 gives ")) << outcome.output;
  EXPECT_FALSE(outcome.workers);
  std::cout << "  extracted: status " << outcome.status << ", " << outcome.output;

  // Refuse an extracted net whose aggressor driver is marked I, with its index hash renewed
  const fs::path input_cases = copy_cases(folder / "input", kExample);
  const std::string input_path = (input_cases / (net + ".spef")).string();
  const std::string old_text = read_file(input_path);
  const std::string new_text = replaced(old_text, "*I da1:Y O", "*I da1:Y I");
  write_file_atomic(input_path, new_text);
  write_file_atomic((input_cases / "index.csv").string(),
                    replaced(read_file((input_cases / "index.csv").string()), sha256_hex(old_text), sha256_hex(new_text)));
  const auto input = run_ring(input_cases, folder / "input_build");
  EXPECT_EQ(input.status, 1) << input.output;
  EXPECT_TRUE(contains(input.output, "islet: " + input_path + ":")) << input.output;
  EXPECT_TRUE(contains(input.output, "net a1 has no driver")) << input.output;
  EXPECT_TRUE(contains(input.output, "pin da1:Y (I, line 61)")) << input.output;
  EXPECT_FALSE(input.workers);
  std::cout << "  driver marked I: status " << input.status << ", " << input.output;
  fs::remove_all(folder);
}

namespace {

const std::string kRingSpef = std::string(ISLET_SOURCE_DIR) + "/tests/cases/INVx1_R_M2_s18_l40.spef";

// Copy of the ring net with each line of net `net` passed through `change`;
// an empty result drops the line
std::string edit_net(const std::string& net, const std::function<std::string(const std::string&)>& change) {
  std::istringstream lines(read_file(kRingSpef));
  std::string line, current, out;
  while (std::getline(lines, line)) {
    if (line.rfind("*D_NET ", 0) == 0) current = line.substr(7, line.find(' ', 7) - 7);
    const std::string changed = current == net && !line.empty() ? change(line) : line;
    if (line.empty() || !changed.empty()) out += changed + "\n";
  }
  return out;
}

// Capacitance of a subcircuit's capacitors, by the pair of nodes they join
std::map<std::pair<std::string, std::string>, double> capacitance_by_nodes(const std::string& subckt) {
  std::map<std::pair<std::string, std::string>, double> total;
  std::istringstream lines(subckt);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.empty() || line[0] != 'c') continue;
    std::istringstream words(line);
    std::string name, a, b;
    double value = 0;
    words >> name >> a >> b >> value;
    total[std::minmax(a, b)] += value;
  }
  return total;
}

void expect_same_capacitance(const std::string& expected, const std::string& got) {
  const auto want = capacitance_by_nodes(expected), have = capacitance_by_nodes(got);
  ASSERT_EQ(want.size(), have.size());
  double sum = 0;
  for (const auto& [nodes, value] : want) {
    ASSERT_TRUE(have.count(nodes)) << nodes.first << " " << nodes.second;
    EXPECT_NEAR(have.at(nodes), value, 1e-9 * value) << nodes.first << " " << nodes.second;
    sum += value;
  }
  std::cout << "ladder: " << want.size() << " node pairs, " << sum * 1e15 << " fF in all, the same in both\n";
}

}  // namespace

TEST(WireLadder, CouplingListedOnlyByTheAggressorIsPlacedForTheVictim) {
  std::cout << "ladder: v lists no coupling to a1, a1 lists it all\n";
  const std::string text = edit_net("v", [](const std::string& line) -> std::string {
    if (line.rfind("*D_NET", 0) == 0) return "*D_NET v 4.05121";
    std::istringstream words(line);
    std::string id, node, other, value;
    if (words >> id >> node >> other >> value && other.find("a1") != std::string::npos) return "";
    return line;
  });
  const auto generated = spef::read_file(kRingSpef);
  const auto one_sided = spef::read(text, "one_sided.spef");

  wire::LadderMode alone;
  alone.aggressors = false;
  expect_same_capacitance(wire::ladder_subckt(generated, "l", alone), wire::ladder_subckt(one_sided, "l", alone));
  alone.coupling_scale = 2;
  expect_same_capacitance(wire::ladder_subckt(generated, "l", alone), wire::ladder_subckt(one_sided, "l", alone));
  expect_same_capacitance(wire::ladder_subckt(generated, "l"), wire::ladder_subckt(one_sided, "l"));
}

TEST(WireLadder, SecondResistorAcrossASectionIsPlacedInParallel) {
  const std::string text = edit_net("v", [](const std::string& line) -> std::string {
    return line == "10 v:9 rv:A 0.184924" ? line + "\n11 dv:Y v:1 0.184924" : line;
  });
  const std::string subckt = wire::ladder_subckt(spef::read(text, "parallel.spef"), "l");
  std::istringstream lines(subckt);
  std::string line;
  int across = 0;
  while (std::getline(lines, line)) across += line.find(" n_dv_Y n_v_1 ") != std::string::npos && line[0] == 'r';
  std::cout << "ladder: " << across << " resistors from n_dv_Y to n_v_1\n";
  EXPECT_EQ(across, 2);
}

TEST(WireLadder, WireWithoutResistorsIsOneNode) {
  std::string text;
  {
    std::istringstream lines(read_file(kRingSpef));
    std::string line;
    bool resistors = false;
    while (std::getline(lines, line)) {
      if (line == "*RES") resistors = true;
      if (line == "*END") resistors = false;
      if (!resistors) text += line + "\n";
    }
  }
  const auto spef = spef::read(text, "lumped.spef");
  const std::string subckt = wire::ladder_subckt(spef, "l");
  std::cout << "ladder: lumped wires\n" << subckt.substr(0, subckt.find("c1")) << "...\n";
  EXPECT_EQ(subckt.rfind(".subckt l n_dv_Y n_rv_A n_da1_Y n_ra1_A n_da2_Y n_ra2_A\n", 0), 0u);
  EXPECT_NE(subckt.find(" n_rv_A n_dv_Y 0\n"), std::string::npos) << subckt;
  EXPECT_NE(subckt.find(" n_ra1_A n_da1_Y 0\n"), std::string::npos) << subckt;
  EXPECT_EQ(subckt.find("n_v_1"), std::string::npos) << subckt;
  EXPECT_EQ(subckt.find("\nr"), std::string::npos) << subckt;

  // Keep every capacitor, on the driver nodes
  const auto lumped = capacitance_by_nodes(subckt);
  double victim_ground = 0, coupling = 0;
  for (const auto& [nodes, value] : lumped) {
    if (nodes.first == "0" && nodes.second == "n_dv_Y") victim_ground = value;
    if (nodes.first == "n_da1_Y" && nodes.second == "n_dv_Y") coupling = value;
  }
  EXPECT_EQ(lumped.size(), 5u);
  EXPECT_NEAR(victim_ground * 1e15, 2 * 0.0360372 + 9 * 0.0720745, 1e-9);
  EXPECT_NEAR(coupling * 1e15, 2 * 0.166523 + 9 * 0.333047, 1e-9);

  // Tie the victim alone to ground
  wire::LadderMode alone;
  alone.aggressors = false;
  const std::string victim = wire::ladder_subckt(spef, "l", alone);
  EXPECT_EQ(victim.rfind(".subckt l n_dv_Y n_rv_A\n", 0), 0u) << victim;
  EXPECT_EQ(capacitance_by_nodes(victim).size(), 1u) << victim;
}

TEST(WireLadder, DriverMarkedInputNamesTheFileLineAndPin) {
  const std::string text = edit_net("v", [](const std::string& line) -> std::string {
    return line.rfind("*I dv:Y O", 0) == 0 ? "*I dv:Y I *D INVx1_ASAP7_75t_R" : line;
  });
  const fs::path path = fs::temp_directory_path() / ("islet_wire_" + std::to_string(getpid()) + "_input_driver.spef");
  std::ofstream(path) << text;
  const auto spef = spef::read_file(path.string());
  const std::string message = message_of([&] { wire::ladder_subckt(spef, "ring_wire"); });
  fs::remove(path);
  std::cout << "ladder: " << message << "\n";
  EXPECT_EQ(message.rfind(path.string() + ":22: net v has no driver", 0), 0u) << message;
  EXPECT_TRUE(contains(message, "pin dv:Y (I, line 24), pin rv:A (I, line 25)")) << message;
}

TEST(WireLadder, OuterSideGroundsEachVictimCouplingOnItsAggressorNode) {
  const auto spef = spef::read_file(kRingSpef);
  const auto plain = capacitance_by_nodes(wire::ladder_subckt(spef, "l"));
  wire::LadderMode anti;
  anti.outer_scale = 2;
  const auto outer = capacitance_by_nodes(wire::ladder_subckt(spef, "l", anti));
  ASSERT_EQ(plain.size(), outer.size());

  // Compare node by node: only aggressor nodes take more, twice their coupling to the victim
  const auto victim_of = [](std::string node) {
    for (const std::string net : {"a1", "a2"})
      if (const auto at = node.find(net); at != std::string::npos) return node.replace(at, net.size(), "v");
    return std::string();
  };
  double added = 0;
  for (const auto& [nodes, value] : outer) {
    ASSERT_TRUE(plain.count(nodes)) << nodes.first << " " << nodes.second;
    const double extra = value - plain.at(nodes);
    added += extra;
    const std::string victim = victim_of(nodes.second);
    if (nodes.first != "0" || victim.empty()) {
      EXPECT_EQ(extra, 0) << nodes.first << " " << nodes.second;
      continue;
    }
    const double coupling = plain.at(std::minmax(victim, nodes.second));
    EXPECT_NEAR(extra, 2 * coupling, 1e-9 * coupling) << nodes.second;
  }
  std::cout << "ladder: outer side at 2 adds " << added * 1e15 << " fF to the aggressors\n";
  EXPECT_NEAR(added * 1e15, 4 * (2 * 0.166523 + 9 * 0.333047), 1e-9);
  EXPECT_NEAR(outer.at({"0", "n_a1_1"}) * 1e15, 0.0720745 + 2 * 0.333047, 1e-9);
  EXPECT_NEAR(outer.at({"0", "n_ra2_A"}) * 1e15, 0.0360372 + 2 * 0.166523, 1e-9);
  EXPECT_NEAR(plain.at({"0", "n_a1_1"}) * 1e15, 0.0720745, 1e-9);

  // The victim alone has no outer side
  wire::LadderMode alone;
  alone.aggressors = false;
  alone.outer_scale = 1;
  const std::string message = message_of([&] { wire::ladder_subckt(spef, "l", alone); });
  std::cout << "ladder: " << message << "\n";
  EXPECT_TRUE(contains(message, kRingSpef)) << message;
  EXPECT_TRUE(contains(message, "needs the aggressors")) << message;
}

TEST(WireLadder, VictimAloneHasOneCapacitorPerNode) {
  const auto spef = spef::read_file(kRingSpef);
  const auto alone_with = [&](double ground, double coupling) {
    wire::LadderMode mode;
    mode.aggressors = false;
    mode.ground_scale = ground;
    mode.coupling_scale = coupling;
    return capacitance_by_nodes(wire::ladder_subckt(spef, "l", mode));
  };
  const double inner_ground = 0.0720745, inner_coupling = 2 * 0.333047;
  const double end_ground = 0.0360372, end_coupling = 2 * 0.166523;
  struct Row {
    double ground, coupling;
  };
  for (const Row& row : {Row{1, 1}, Row{1, 2}, Row{1, 0}, Row{0, 1}, Row{1, -0.05}}) {
    const auto placed = alone_with(row.ground, row.coupling);
    std::cout << "ladder: victim alone, ground x " << row.ground << ", coupling x " << row.coupling << ": "
              << placed.size() << " capacitors, v:1 " << placed.at({"0", "n_v_1"}) * 1e15 << " fF\n";
    EXPECT_EQ(placed.size(), 11u);
    EXPECT_NEAR(placed.at({"0", "n_v_1"}) * 1e15, row.ground * inner_ground + row.coupling * inner_coupling, 1e-9);
    EXPECT_NEAR(placed.at({"0", "n_dv_Y"}) * 1e15, row.ground * end_ground + row.coupling * end_coupling, 1e-9);
    EXPECT_NEAR(placed.at({"0", "n_rv_A"}) * 1e15, row.ground * end_ground + row.coupling * end_coupling, 1e-9);
  }
  EXPECT_TRUE(alone_with(0, 0).empty());
}

TEST(WireLadder, VictimNodeBelowZeroIsRefusedAndAtZeroHasNoCapacitor) {
  // Every victim node grounds half its coupling, so k = -0.5 leaves each at exactly zero
  const std::string text = edit_net("v", [](const std::string& line) -> std::string {
    if (line.rfind("*D_NET", 0) == 0) return "*D_NET v 9.991407";
    std::istringstream words(line);
    std::string id, node, value, extra;
    if (!(words >> id >> node >> value) || (words >> extra) || !std::isdigit(static_cast<unsigned char>(id[0])))
      return line;
    return id + " " + node + " " + (node.rfind("v:", 0) == 0 ? "0.333047" : "0.166523");
  });
  const auto half = spef::read(text, "half.spef");
  const auto alone_at = [](const spef::Spef& spef, double k) {
    wire::LadderMode mode;
    mode.aggressors = false;
    mode.coupling_scale = k;
    return wire::ladder_subckt(spef, "l", mode);
  };
  EXPECT_TRUE(capacitance_by_nodes(alone_at(half, -0.5)).empty()) << alone_at(half, -0.5);
  EXPECT_EQ(capacitance_by_nodes(alone_at(half, -0.4999999)).size(), 11u);
  const std::string below = message_of([&] { alone_at(half, -0.5000001); });
  std::cout << "ladder: k = -0.5000001 on half.spef: " << below << "\n";
  EXPECT_EQ(below,
            "half.spef: victim node dv:Y would have -3.33046e-08 fF to ground, its ground part 0.166523 fF times 1 "
            "plus its coupling 0.333046 fF times -0.5000001");

  // The ring net's lowest feasible k leaves its least node at zero within rounding
  const auto spef = spef::read_file(kRingSpef);
  const double inner = -0.0720745 / (2 * 0.333047), ends = -0.0360372 / (2 * 0.166523);
  ASSERT_GT(inner, ends);
  const auto lowest = capacitance_by_nodes(alone_at(spef, inner));
  std::cout << "ladder: k = " << inner << " on the ring net: " << lowest.size() << " capacitors, dv:Y "
            << lowest.at({"0", "n_dv_Y"}) * 1e15 << " fF\n";
  EXPECT_EQ(lowest.size(), 2u);
  EXPECT_FALSE(lowest.count({"0", "n_v_1"}));
  const std::string past = message_of([&] { alone_at(spef, inner * (1 + 1e-9)); });
  std::cout << "ladder: k just below it: " << past << "\n";
  EXPECT_EQ(past.rfind(kRingSpef + ": victim node v:1 would have -", 0), 0u) << past;
  EXPECT_TRUE(contains(past, "its ground part 0.0720745 fF times 1 plus its coupling 0.666094 fF times")) << past;

  // A lumped victim is one node, named by its driver pin
  std::string lumped_text;
  {
    std::istringstream lines(read_file(kRingSpef));
    std::string line;
    bool resistors = false;
    while (std::getline(lines, line)) {
      if (line == "*RES") resistors = true;
      if (line == "*END") resistors = false;
      if (!resistors) lumped_text += line + "\n";
    }
  }
  const std::string lumped = message_of([&] { alone_at(spef::read(lumped_text, "lumped.spef"), -1); });
  std::cout << "ladder: lumped victim at k = -1: " << lumped << "\n";
  EXPECT_EQ(lumped.rfind("lumped.spef: victim node dv:Y would have -", 0), 0u) << lumped;
}
