// islet command line on bad kit input and reruns
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <iostream>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

#include "common/files.h"

namespace fs = std::filesystem;

namespace {

struct Outcome {
  int status = -1;
  std::string output;
};

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("islet_cli_" + std::to_string(getpid())) / name;
  fs::create_directories(folder);
  return folder;
}

std::string config_text(const std::string& kit, const std::string& cell, const fs::path& build) {
  return "kit = \"" + kit + "\"\nbuild = \"" + build.string() +
         "\"\njobs = 1\n[cells]\nnames = [\"" + cell +
         "\"]\nflavours = [\"R\"]\ncorners = [\"TT\"]\n[char]\ninitial_points = 8\nmax_points = 14\n"
         "passes = 3\nbound_pct = 5\nbound_ps = 2\nstep_ps = 0.15\nstep_per_slew = 0.02\nstep_max_ps = 0.25\nstep_per_load_ps = 1.5\nsettle_base_ps = 100\n"
         "settle_per_load_ps = 1500\nsettle_margin = 1.25\n";
}

// Run islet (default `islet kit`) with a configuration and environment overrides
Outcome run_islet(const fs::path& folder, const std::string& config, const std::string& environment = "",
                const std::string& arguments = "kit") {
  const fs::path config_path = folder / "islet.toml";
  std::ofstream(config_path) << config;
  const fs::path log = folder / "islet.out";
  std::string command = environment + " " + ISLET_BINARY + " --config " + config_path.string() + " " + arguments +
                        " > " + log.string() + " 2>&1";
  Outcome outcome;
  int raw = std::system(command.c_str());
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.output = islet::read_file(log.string());
  return outcome;
}

// INVx1_R at TT on a 3x3 grid; the bound decides whether its tables pass
std::string char_config(const fs::path& build, double bound_pct, double bound_ps) {
  return "kit = \"asap7\"\nbuild = \"" + build.string() +
         "\"\njobs = 2\n[cells]\nnames = [\"INVx1\"]\nflavours = [\"R\"]\ncorners = [\"TT\"]\n"
         "[char]\ninitial_points = 3\nmax_points = 3\npasses = 0\nbound_pct = " +
         std::to_string(bound_pct) + "\nbound_ps = " + std::to_string(bound_ps) +
         "\nstep_ps = 0.15\nstep_per_slew = 0.02\nstep_max_ps = 0.25\nstep_per_load_ps = 1.5\nsettle_base_ps = 100\nsettle_per_load_ps = 1500\nsettle_margin = 1.25\n";
}

// Points simulated and points from the cache, from the closing line of islet char
std::pair<long, long> char_counts(const std::string& output) {
  static const std::regex line(R"(char: (\d+) points simulated, (\d+) from cache)");
  std::smatch match;
  if (!std::regex_search(output, match, line)) return {-1, -1};
  return {std::stol(match[1]), std::stol(match[2])};
}

// Platform copy of links in which one shipped Liberty file is an altered copy
void copy_platform(const fs::path& folder, const std::string& altered_name,
                   const std::function<void(std::string&)>& change) {
  const char* flow_home = std::getenv("FLOW_HOME");
  ASSERT_TRUE(flow_home && *flow_home) << "FLOW_HOME is not set";
  const fs::path real = fs::path(flow_home) / "platforms" / "asap7";
  const fs::path platform = folder / "flow" / "platforms" / "asap7";
  fs::create_directories(platform / "lib" / "NLDM");
  fs::copy_file(real / "config.mk", platform / "config.mk");
  fs::create_directory_symlink(real / "lef", platform / "lef");
  for (const char* name : {"setRC.tcl", "rcx_patterns.rules"}) fs::create_symlink(real / name, platform / name);
  for (const auto& entry : fs::directory_iterator(real / "lib" / "NLDM")) {
    const auto name = entry.path().filename().string();
    if (name == altered_name) continue;
    fs::create_symlink(entry.path(), platform / "lib" / "NLDM" / name);
  }
  std::string text = islet::read_file((real / "lib" / "NLDM" / altered_name).string());
  change(text);
  std::ofstream(platform / "lib" / "NLDM" / altered_name, std::ios::binary) << islet::gzip_compress(text);
}

}  // namespace

TEST(Cli, KitNameNokitFails) {
  std::cout << "cli: kit nokit\n";
  auto folder = scratch("nokit");
  auto outcome = run_islet(folder, config_text("nokit", "INVx1", folder / "build"));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("nokit"), std::string::npos) << outcome.output;
}

TEST(Cli, UnknownCellFails) {
  std::cout << "cli: unknown cell\n";
  auto folder = scratch("cell");
  auto outcome = run_islet(folder, config_text("asap7", "INVx9000", folder / "build"));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("INVx9000"), std::string::npos) << outcome.output;
}

TEST(Cli, MissingKitFileFails) {
  std::cout << "cli: missing kit files\n";
  auto folder = scratch("missing");
  fs::create_directories(folder / "pdk");
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"),
                         "PDK_ROOT=" + (folder / "pdk").string());
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find((folder / "pdk").string()), std::string::npos) << outcome.output;
}

TEST(Cli, GarbledHeaderFails) {
  std::cout << "cli: garbled Liberty header\n";
  auto folder = scratch("garbled");

  // platform copy whose TT RVT INVBUF header lost its delay thresholds
  const std::string garbled_name = "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz";
  copy_platform(folder, garbled_name, [](std::string& text) {
    for (const char* attribute : {"input_threshold_pct_rise", "input_threshold_pct_fall"}) {
      size_t at;
      while ((at = text.find(attribute)) != std::string::npos) text.replace(at, std::string(attribute).size(), "x");
    }
  });
  if (HasFatalFailure()) return;

  // The committed manifest stops the copy first
  const std::string config = config_text("asap7", "INVx1", folder / "build");
  const std::string environment = "FLOW_HOME=" + (folder / "flow").string();
  auto outcome = run_islet(folder, config, environment);
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find(garbled_name), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("differs from the kit manifest"), std::string::npos) << outcome.output;

  // A manifest of the copy lets the header check speak
  const std::string manifest = "--manifest " + (folder / "copy.sha256").string();
  outcome = run_islet(folder, config, environment, manifest + " kit --write-manifest");
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  outcome = run_islet(folder, config, environment, manifest + " kit");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find(garbled_name), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("input_threshold_pct"), std::string::npos) << outcome.output;
}

TEST(Cli, PicofaradHeaderFails) {
  std::cout << "cli: shipped Liberty header in picofarads\n";
  auto folder = scratch("picofarad");

  // platform copy whose TT RVT INVBUF header gives its loads in pF
  const std::string header_name = "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz";
  copy_platform(folder, header_name, [](std::string& text) {
    const std::string unit = "capacitive_load_unit (1,ff);";
    text.replace(text.find(unit), unit.size(), "capacitive_load_unit (1,pf);");
  });
  if (HasFatalFailure()) return;
  const fs::path header = folder / "flow" / "platforms" / "asap7" / "lib" / "NLDM" / header_name;

  // A manifest of the copy lets the unit check speak
  const std::string config = config_text("asap7", "INVx1", folder / "build");
  const std::string environment = "FLOW_HOME=" + (folder / "flow").string();
  const std::string manifest = "--manifest " + (folder / "copy.sha256").string();
  auto outcome = run_islet(folder, config, environment, manifest + " kit --write-manifest");
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  outcome = run_islet(folder, config, environment, manifest + " kit");
  std::cout << "cli: exit " << outcome.status << ": " << outcome.output;
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find(header.string() + ":40: capacitive_load_unit is (1,pf), expected (1,ff)"),
            std::string::npos)
      << outcome.output;
  EXPECT_EQ(outcome.output.find("corner TT"), std::string::npos) << outcome.output;
  EXPECT_FALSE(fs::exists(folder / "build" / "kit" / "kit.json"));
}

TEST(Cli, TruncatedModelCardFails) {
  std::cout << "cli: model card cut off inside pmos_rvt\n";
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(pdk_root && *pdk_root) << "PDK_ROOT is not set";
  auto folder = scratch("truncated");

  // kit copy of links, with 7nm_TT.pm cut to its first 380 lines
  const fs::path real = fs::path(pdk_root) / "asap7";
  const fs::path kit = folder / "pdk" / "asap7";
  for (const char* sub : {"models/ngspice", "models/osdi", "netlist"}) {
    fs::create_directories(kit / sub);
    for (const auto& entry : fs::directory_iterator(real / sub))
      fs::create_symlink(entry.path(), kit / sub / entry.path().filename());
  }
  const fs::path card = kit / "models" / "ngspice" / "7nm_TT.pm";
  fs::remove(card);
  std::istringstream original(islet::read_file((real / "models" / "ngspice" / "7nm_TT.pm").string()));
  std::string line, head;
  for (int i = 0; i < 380 && std::getline(original, line); ++i) head += line + "\n";
  std::ofstream(card, std::ios::binary) << head;

  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"),
                         "PDK_ROOT=" + (folder / "pdk").string());
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find(card.string()), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find(islet::sha256_hex(head)), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("islet kit --write-manifest"), std::string::npos) << outcome.output;

  // A renewed manifest lets the card comparison speak
  const std::string config = config_text("asap7", "INVx1", folder / "build");
  const std::string environment = "PDK_ROOT=" + (folder / "pdk").string();
  const std::string manifest = "--manifest " + (folder / "copy.sha256").string();
  outcome = run_islet(folder, config, environment, manifest + " kit --write-manifest");
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  outcome = run_islet(folder, config, environment, manifest + " kit");
  std::cout << "cli: exit " << outcome.status << ": " << outcome.output;
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find(card.string() + ":355: card pmos_rvt lacks 63 parameters of the pmos_rvt cards of "
                                                "FF and SS: rshd, vsat, deltavsat, ksativ"),
            std::string::npos)
      << outcome.output;
  EXPECT_EQ(outcome.output.find("corner TT"), std::string::npos) << outcome.output;
  EXPECT_FALSE(fs::exists(folder / "build" / "kit" / "kit.json"));
}

TEST(Cli, MissingManifestFails) {
  std::cout << "cli: missing manifest\n";
  auto folder = scratch("nomanifest");
  const std::string manifest = (folder / "none.sha256").string();
  auto outcome =
      run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "", "--manifest " + manifest + " kit");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find(manifest), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("islet kit --write-manifest"), std::string::npos) << outcome.output;
}

TEST(Cli, WriteManifestMatchesCommitted) {
  std::cout << "cli: kit --write-manifest\n";
  auto folder = scratch("write");
  const fs::path manifest = folder / "asap7.sha256";
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "",
                         "--manifest " + manifest.string() + " kit --write-manifest");
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("58 files"), std::string::npos) << outcome.output;
  EXPECT_EQ(islet::read_file(manifest.string()), islet::read_file(std::string(ISLET_SOURCE_DIR) + "/kit/asap7.sha256"));
}

TEST(Cli, GoodKitPrintsEachCorner) {
  std::cout << "cli: kit summary\n";
  auto folder = scratch("good");
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"));
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("corner TT"), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("0.7 V"), std::string::npos) << outcome.output;
}

TEST(Cli, BenchEngineBadRunsFails) {
  std::cout << "cli: bench-engine --runs 0 and 101\n";
  auto folder = scratch("bench_runs");
  for (const char* runs : {"0", "101"}) {
    auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "",
                             std::string("bench-engine --runs ") + runs);
    std::cout << "cli: exit " << outcome.status << ": " << outcome.output;
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find(std::string("islet: --runs ") + runs + " is outside 1 to 100"), std::string::npos)
        << outcome.output;
    EXPECT_EQ(outcome.output.find("bench-engine: INVx1"), std::string::npos) << outcome.output;
  }
}

TEST(Cli, BenchEngineUnknownCellFails) {
  std::cout << "cli: bench-engine on cells the kit does not have\n";
  auto folder = scratch("bench_cell");
  for (const char* cell : {"INVx9000_ASAP7_75t_R", "nokit"}) {
    auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "",
                             std::string("bench-engine --runs 1 --cell ") + cell);
    std::cout << "cli: exit " << outcome.status << ": " << outcome.output;
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find(std::string("islet: cell ") + (cell[0] == 'n' ? "name " : "") + cell),
              std::string::npos)
        << outcome.output;
    EXPECT_EQ(outcome.output.find("bench-engine: run"), std::string::npos) << outcome.output;
  }
}

TEST(Runs, ACellLeftOutLeavesNoOlderLibrary) {
  std::cout << "runs: a rerun whose bound no table meets\n";
  auto folder = scratch("left_out");
  const fs::path build = folder / "build";
  const fs::path library = build / "lib" / "tt" / "islet_R_tt.lib";

  auto first = run_islet(folder, char_config(build, 25, 50), "", "char");
  ASSERT_EQ(first.status, 0) << first.output;
  ASSERT_TRUE(fs::exists(library)) << first.output;
  EXPECT_EQ(islet::read_file((build / "reports" / "retried.csv").string()), "job,point,params,stage,reason,outcome\n");
  EXPECT_NE(islet::read_file((build / "reports" / "windows.csv").string()).find("INVx1_ASAP7_75t_R,TT,A->Y,"),
            std::string::npos);

  // the same points from the cache, judged against a bound no table meets
  auto second = run_islet(folder, char_config(build, 0.1, 0.1), "", "char");
  std::cout << "runs: exit " << second.status << ", library " << (fs::exists(library) ? "present" : "absent") << "\n";
  EXPECT_EQ(second.status, 0) << second.output;
  EXPECT_NE(second.output.find("left out: INVx1_ASAP7_75t_R/TT"), std::string::npos) << second.output;
  EXPECT_FALSE(fs::exists(library));
  EXPECT_FALSE(fs::exists(build / "lib"));
  EXPECT_NE(islet::read_file((build / "reports" / "char.csv").string()).find("INVx1_ASAP7_75t_R,TT,"),
            std::string::npos);
}

TEST(Runs, AFailingRerunLeavesNoOlderLibrary) {
  std::cout << "runs: reruns of char and run that fail in the kit stage\n";
  auto folder = scratch("failing");
  const fs::path build = folder / "build";
  const fs::path library = build / "lib" / "tt" / "islet_R_tt.lib";
  const std::string good = char_config(build, 25, 50);

  for (const std::string command : {"char", "run"}) {
    auto first = run_islet(folder, good, "", command);
    ASSERT_EQ(first.status, 0) << first.output;
    ASSERT_TRUE(fs::exists(library)) << first.output;
    ASSERT_TRUE(fs::exists(build / "reports" / "char.csv"));

    // the kit stage fails before any point runs
    auto second = run_islet(folder, good, "PDK_ROOT=" + (folder / "nokit").string(), command);
    std::cout << "runs: exit " << second.status << ", library " << (fs::exists(library) ? "present" : "absent")
              << "\n";
    EXPECT_NE(second.status, 0) << second.output;
    EXPECT_FALSE(fs::exists(library)) << command;
    EXPECT_FALSE(fs::exists(build / "reports" / "char.csv")) << command;
  }
}

TEST(Runs, MovedBuildFolderTakesEveryPointFromTheCache) {
  std::cout << "runs: islet char, the build folder renamed, islet char again\n";
  auto folder = scratch("moved");
  const fs::path build = folder / "build", moved = folder / "elsewhere" / "build";
  const fs::path library = fs::path("lib") / "tt" / "islet_R_tt.lib";

  auto first = run_islet(folder, char_config(build, 25, 50), "", "char");
  ASSERT_EQ(first.status, 0) << first.output;
  ASSERT_TRUE(fs::exists(build / library)) << first.output;
  const std::string written = islet::read_file((build / library).string());

  fs::create_directories(moved.parent_path());
  fs::rename(build, moved);
  auto second = run_islet(folder, char_config(moved, 25, 50), "", "char");
  ASSERT_EQ(second.status, 0) << second.output;
  const auto before = char_counts(first.output), after = char_counts(second.output);
  std::cout << "runs: " << before.first << " simulated and " << before.second << " from the cache, then "
            << after.first << " and " << after.second << "\n";
  ASSERT_GT(before.first, 0) << first.output;
  EXPECT_EQ(after.first, 0) << second.output;
  EXPECT_EQ(after.second, before.first + before.second) << second.output;
  ASSERT_TRUE(fs::exists(moved / library)) << second.output;
  EXPECT_EQ(islet::read_file((moved / library).string()), written);
}

TEST(Runs, SampleHoldsTheNamedCellsAndNamesItsCommand) {
  std::cout << "runs: a Liberty sample of INVx1 cut from a library of INVx1 and NAND2xp5\n";
  auto folder = scratch("sample");
  const fs::path build = folder / "build";
  const fs::path sample = build / "samples" / "tt" / "islet_R_tt.lib";
  std::string config = char_config(build, 25, 50);
  const std::string names = "names = [\"INVx1\"]\n";
  config.replace(config.find(names), names.size(), "names = [\"INVx1\", \"NAND2xp5\"]\nliberty_sample = [\"INVx1\"]\n");

  auto first = run_islet(folder, config, "", "char");
  ASSERT_EQ(first.status, 0) << first.output;
  ASSERT_TRUE(fs::exists(sample)) << first.output;
  const std::string text = islet::read_file(sample.string());
  const std::string first_line = text.substr(0, text.find('\n'));
  std::cout << "runs: " << first_line << "\n";
  EXPECT_EQ(first_line, "/* Sample of INVx1_ASAP7_75t_R, written by islet --config " + (folder / "islet.toml").string() +
                            " char */");
  EXPECT_NE(text.find("cell (INVx1_ASAP7_75t_R)"), std::string::npos);
  EXPECT_EQ(text.find("NAND2xp5"), std::string::npos);
  EXPECT_NE(islet::read_file((build / "lib" / "tt" / "islet_R_tt.lib").string()).find("cell (NAND2xp5_ASAP7_75t_R)"),
            std::string::npos);

  // a rerun that fails in the kit stage leaves no sample behind
  auto second = run_islet(folder, config, "PDK_ROOT=" + (folder / "nokit").string(), "char");
  EXPECT_NE(second.status, 0) << second.output;
  EXPECT_FALSE(fs::exists(build / "samples"));
}

TEST(Cli, KitPrintsTheLayerTable) {
  std::cout << "cli: kit prints M1 to M7 with C1\n";
  auto folder = scratch("layers");
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"));
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  for (const char* row : {"  M1 ", "  M2     0.0462311   0.184542   0.08326    0.01802    0.902  0.018",
                          "  M4     0.0203083   0.189434   0.08360    0.02223    0.883  0.024", "  M7 "})
    EXPECT_NE(outcome.output.find(row), std::string::npos) << row << "\n" << outcome.output;
}

TEST(Cli, NetOnARefusedLayerStopsTheKitStage) {
  std::cout << "cli: islet nets with a group on M4\n";
  auto folder = scratch("nets_m4");
  const std::string group =
      "[nets]\nsections = 4\nseed = 1\nholdout_from_um = 20\nholdout_to_um = 40\n[[nets.group]]\n"
      "driver = \"INVx1_ASAP7_75t_R\"\nreceiver = \"INVx1_ASAP7_75t_R\"\nlayer = \"M4\"\nspacing_um = 0.024\n"
      "tuning_um = [20]\nholdout = 0\n";
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build") + group, "",
                           "nets --out " + (folder / "cases").string());
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("a configured net cannot be built: layer M4 is not modelled"), std::string::npos)
      << outcome.output;
  EXPECT_FALSE(fs::exists(folder / "cases"));
  std::cout << "  " << outcome.output;
}

TEST(Cli, ReadSpefNamesTheFileAndLine) {
  std::cout << "cli: read-spef on a written net and on a bad file\n";
  auto folder = scratch("read_spef");
  const std::string good = std::string(ISLET_SOURCE_DIR) + "/tests/cases/INVx1_R_M2_s18_l40.spef";
  auto outcome = run_islet(folder, "", "", "read-spef " + good);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("v            total C 7.38168"), std::string::npos) << outcome.output;

  const fs::path bad = folder / "bad.spef";
  std::string text = islet::read_file(good);
  text.resize(text.rfind("*END"));
  std::ofstream(bad) << text;
  outcome = run_islet(folder, "", "", "read-spef " + good + " " + bad.string());
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: " + bad.string() + ":"), std::string::npos) << outcome.output;
  std::cout << "  " << outcome.output.substr(outcome.output.rfind("islet:"));
}

TEST(Cli, RingNamesANetThatIsNotBuiltAndItsLayer) {
  std::cout << "cli: islet ring on the M4 ring net, which is not built\n";
  auto folder = scratch("ring_m4");
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "",
                           "ring --cell INVx1_ASAP7_75t_R --net INVx1_R_M4_s24_l40 --corner tt");
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: ring: net INVx1_R_M4_s24_l40 is not in tests/cases/index.csv; M4 is not "
                                "modelled, so islet nets builds no net on it"),
            std::string::npos)
      << outcome.output;
  std::cout << "  " << outcome.output;
}

TEST(Cli, RingRefusesBadArgumentsByName) {
  std::cout << "cli: islet ring with a second ring under --bench, a corner, a case and an index it cannot take\n";
  auto folder = scratch("ring_arguments");
  const std::string config = config_text("asap7", "INVx1", folder / "build");
  const std::string ring = "ring --cell INVx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40 ";
  const std::pair<std::string, std::string> cases[] = {
      {ring + "--net INVx1_R_M2_s18_l30 --bench", "--bench prints the figures of one ring"},
      {ring + "--corner XX", "corner XX is not one of the configuration's corners"},
      {ring + "--case T1", "unknown case T1 (cases: T0, Tp, quiet, in, anti, 2Cc, 0)"},
      {"ring --cell FAx1_ASAP7_75t_R --output Y --net INVx1_R_M2_s18_l40", "has no ring with output Y"},
      {"ring --cell DFFHQNx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40", "no ring stage for cell kind DFFHQNx1"},
  };
  for (const auto& [arguments, message] : cases) {
    auto outcome = run_islet(folder, config, "", arguments);
    EXPECT_EQ(outcome.status, 1) << arguments << "\n" << outcome.output;
    EXPECT_NE(outcome.output.find(message), std::string::npos) << arguments << "\n" << outcome.output;
    std::cout << "  " << outcome.output;
  }

  // A garbled index names its file and line
  const fs::path cases_dir = folder / "cases";
  fs::create_directories(cases_dir);
  std::ofstream(cases_dir / "index.csv") << "name,layer,spacing_um,length_um,sections,driver,receiver,role\n"
                                          << "INVx1_R_M2_s18_l40,M2,0.018,forty,10,d,r,tuning\n";
  auto outcome = run_islet(folder, config, "", ring + "--cases-dir " + cases_dir.string());
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find((cases_dir / "index.csv").string() + ":2: length_um 'forty' is not a positive number"),
            std::string::npos)
      << outcome.output;
}

TEST(Cli, RingBenchPrintsNameEqualsNumber) {
  std::cout << "cli: islet ring --bench on the T0 case alone\n";
  auto folder = scratch("ring_bench");
  const fs::path csv = folder / "ring.csv", config = folder / "islet.toml", out = folder / "stdout";
  std::ofstream(config) << config_text("asap7", "INVx1", folder / "build");
  const std::string command = std::string(ISLET_BINARY) + " --config " + config.string() +
                              " ring --bench --case T0 --cell INVx1_ASAP7_75t_R --net INVx1_R_M2_s18_l40 --corner tt"
                              " --csv " + csv.string() + " > " + out.string() + " 2> " + (folder / "stderr").string();
  const int raw = std::system(command.c_str());
  Outcome outcome;
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.output = islet::read_file(out.string());
  EXPECT_EQ(outcome.status, 0) << outcome.output << islet::read_file((folder / "stderr").string());
  // stdout holds the figures alone, the progress goes to stderr
  std::istringstream lines(outcome.output);
  std::string line;
  std::vector<std::string> names;
  while (std::getline(lines, line)) {
    const auto equals = line.find(" = ");
    ASSERT_NE(equals, std::string::npos) << line;
    names.push_back(line.substr(0, equals));
    EXPECT_GT(std::stod(line.substr(equals + 3)), -1) << line;
  }
  EXPECT_EQ(names, (std::vector<std::string>{"t0_ps", "failed_points", "judged_rings"})) << outcome.output;
  EXPECT_NE(outcome.output.find("failed_points = 0\njudged_rings = 1\n"), std::string::npos) << outcome.output;
  const std::string report = islet::read_file(csv.string());
  EXPECT_EQ(report.rfind("cell,output,corner,net,layer,spacing_um,length_um,case,stage_delay_ps,period_ps,", 0), 0u);
  EXPECT_NE(report.find("INVx1_ASAP7_75t_R,Y,TT,INVx1_R_M2_s18_l40,M2,0.018,40,T0,6."), std::string::npos) << report;
}
