// islet command line on bad kit input and reruns
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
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
  EXPECT_EQ(second.status, 1) << second.output;
  EXPECT_NE(second.output.find("left out: INVx1_ASAP7_75t_R/TT"), std::string::npos) << second.output;
  EXPECT_NE(second.output.find("islet: char wrote no library"), std::string::npos) << second.output;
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

TEST(Cli, NetsWritesTheCiSetAndTheReleaseSetApart) {
  std::cout << "cli: islet nets, islet nets --set release and a net past its driver's limit\n";
  auto folder = scratch("nets_sets");
  const std::string nets =
      "[nets]\nsections = 4\nseed = 1\nholdout_from_um = 20\nholdout_to_um = 40\n"
      "[[nets.group]]\ndriver = \"INVx1_ASAP7_75t_R\"\nreceiver = \"INVx1\"\nlayer = \"M2\"\nspacing_um = 0.018\n"
      "tuning_um = [20]\nholdout = 1\n"
      "[[nets.group]]\nset = \"release\"\ndrivers = [\"INVx1_ASAP7_75t_L\", \"INVx1_ASAP7_75t_SL\"]\n"
      "receiver = \"INVx1\"\nlayer = \"M2\"\nspacing_um = 0.036\ntuning_um = [20]\nholdout = 1\n";
  const std::string config = config_text("asap7", "INVx1", folder / "build") + nets;

  // Write the CI set alone, then the release set into the build folder
  auto outcome = run_islet(folder, config, "", "nets --out " + (folder / "ci").string());
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("nets: 2 nets of the ci set"), std::string::npos) << outcome.output;
  const std::string ci_index = islet::read_file((folder / "ci" / "index.csv").string());
  EXPECT_EQ(std::count(ci_index.begin(), ci_index.end(), '\n'), 4) << ci_index;
  EXPECT_EQ(ci_index.find("_L_"), std::string::npos) << ci_index;
  outcome = run_islet(folder, config, "", "nets --set release");
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  const std::string release_index = islet::read_file((folder / "build" / "cases" / "index.csv").string());
  EXPECT_EQ(std::count(release_index.begin(), release_index.end(), '\n'), 8) << release_index;
  EXPECT_EQ(release_index.rfind("# Written by `islet --config " + (folder / "islet.toml").string() +
                                    " nets --set release`; do not edit\n",
                                0),
            0u)
      << release_index;

  // Hold the CI rows of the release index to those of the CI index
  const auto rows = [](const std::string& index) { return index.substr(index.find('\n') + 1); };
  EXPECT_EQ(rows(release_index).rfind(rows(ci_index), 0), 0u) << ci_index;
  EXPECT_NE(release_index.find("INVx1_SL_M2_s36_l20,M2,0.036,20,4,INVx1_ASAP7_75t_SL,INVx1_ASAP7_75t_SL,tuning"),
            std::string::npos)
      << release_index;
  std::cout << release_index;

  // Refuse an unknown set before any work
  outcome = run_islet(folder, config, "", "nets --set nightly --out " + (folder / "nightly").string());
  EXPECT_EQ(outcome.status, 2) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: nets: unknown net set 'nightly' (sets: ci, release)"), std::string::npos)
      << outcome.output;
  EXPECT_FALSE(fs::exists(folder / "nightly"));

  // Name the configuration file and line of a length past the driver's limit
  std::string long_net = config;
  long_net.replace(long_net.find("tuning_um = [20]"), 16, "tuning_um = [500]");
  outcome = run_islet(folder, long_net, "", "nets --out " + (folder / "long").string());
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  const std::string line = std::to_string(std::count(config.begin(), config.begin() + config.find("[[nets.group]]"),
                                                     '\n') + 1);
  EXPECT_NE(outcome.output.find("islet: " + (folder / "islet.toml").string() + ":" + line +
                                ": nets group of INVx1_ASAP7_75t_R: 500 um of M2 is longer than INVx1_ASAP7_75t_R "
                                "may drive"),
            std::string::npos)
      << outcome.output;
  EXPECT_FALSE(fs::exists(folder / "long" / "index.csv"));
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
      {"ring --net INVx1_R_M2_s18_l145",
       "tests/cases/index.csv:4: net INVx1_R_M2_s18_l145 has the role holdout, and Miller factors are measured on "
       "tuning nets only"},
  };
  for (const auto& [arguments, message] : cases) {
    auto outcome = run_islet(folder, config, "", arguments);
    EXPECT_EQ(outcome.status, 2) << arguments << "\n" << outcome.output;
    EXPECT_NE(outcome.output.find("nothing ran"), std::string::npos) << arguments << "\n" << outcome.output;
    EXPECT_NE(outcome.output.find(message), std::string::npos) << arguments << "\n" << outcome.output;
    std::cout << "  " << outcome.output;
  }

  // A garbled index names its file and line
  const fs::path cases_dir = folder / "cases";
  fs::create_directories(cases_dir);
  std::ofstream(cases_dir / "index.csv")
      << "name,layer,spacing_um,length_um,sections,driver,receiver,role,origin,sha256\n"
      << "INVx1_R_M2_s18_l40,M2,0.018,forty,10,d,r,tuning,generated,\n";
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
  EXPECT_EQ(report.rfind("cell,output,corner,net,layer,spacing_um,length_um,case,k,stage_delay_ps,period_ps,", 0), 0u);
  EXPECT_NE(report.find("INVx1_ASAP7_75t_R,Y,TT,INVx1_R_M2_s18_l40,M2,0.018,40,T0,,6."), std::string::npos) << report;
}

namespace {

// INVx1 and other R cells at TT on a 2x2 grid with no refinement
std::string two_point_config(const fs::path& build, const std::string& names, double bound_pct, double bound_ps) {
  std::string config = char_config(build, bound_pct, bound_ps);
  for (const auto& [from, to] : {std::pair<std::string, std::string>{"names = [\"INVx1\"]", "names = [" + names + "]"},
                                 {"initial_points = 3", "initial_points = 2"}, {"max_points = 3", "max_points = 2"}})
    config.replace(config.find(from), from.size(), to);
  return config;
}

// Values of the first index_1 of a library
size_t first_index_size(const std::string& library) {
  const auto at = library.find("index_1 (\"");
  if (at == std::string::npos) return 0;
  const std::string values = library.substr(at, library.find('"', at + 10) - at);
  return static_cast<size_t>(std::count(values.begin(), values.end(), ',')) + 1;
}

}  // namespace

TEST(Lock, TwoRunsInOneBuildFolder) {
  std::cout << "lock: two cold char runs of different grids started together in one build folder\n";
  auto folder = scratch("two_runs");
  const fs::path build = folder / "build";
  std::ofstream(folder / "two.toml") << two_point_config(build, "\"INVx1\"", 25, 50);
  std::ofstream(folder / "three.toml") << char_config(build, 25, 50);

  // both in the background of one shell, each with its pid and status
  std::string script;
  for (const char* name : {"two", "three"}) {
    const std::string base = (folder / name).string();
    script += std::string(ISLET_BINARY) + " --config " + base + ".toml char > " + base + ".out 2>&1 & echo $! > " +
              base + ".pid; ";
  }
  for (const char* name : {"two", "three"}) {
    const std::string base = (folder / name).string();
    script += "wait $(cat " + base + ".pid); echo $? > " + base + ".status; ";
  }
  ASSERT_EQ(std::system(("sh -c '" + script + "'").c_str()), 0);

  std::map<std::string, Outcome> outcomes;
  std::map<std::string, std::string> pids;
  for (const char* name : {"two", "three"}) {
    const std::string base = (folder / name).string();
    outcomes[name].status = std::stoi(islet::read_file(base + ".status"));
    outcomes[name].output = islet::read_file(base + ".out");
    pids[name] = islet::read_file(base + ".pid");
    pids[name].erase(pids[name].find_last_not_of("\n") + 1);
    std::cout << "lock: " << name << " points, process " << pids[name] << ", exit " << outcomes[name].status << "\n";
  }

  // one ran, the other stopped at once naming the folder and the holder
  const bool two_ran = outcomes["two"].status == 0;
  const std::string ran = two_ran ? "two" : "three", refused = two_ran ? "three" : "two";
  ASSERT_EQ(outcomes[ran].status, 0) << outcomes[ran].output;
  EXPECT_EQ(outcomes[refused].status, 2) << outcomes[refused].output;
  EXPECT_NE(outcomes[refused].output.find("islet: build folder " + build.string() + " is locked by process " +
                                          pids[ran] + " (islet --config " + (folder / ran).string() + ".toml char)"),
            std::string::npos)
      << outcomes[refused].output;
  EXPECT_EQ(outcomes[refused].output.find("char:"), std::string::npos) << outcomes[refused].output;
  std::cout << "  " << outcomes[refused].output;

  // the library is the one of the run that held the folder
  const std::string library = islet::read_file((build / "lib" / "tt" / "islet_R_tt.lib").string());
  EXPECT_EQ(first_index_size(library), two_ran ? 2u : 3u);
  EXPECT_NE(outcomes[ran].output.find("char: wrote " + (build / "lib" / "tt" / "islet_R_tt.lib").string()),
            std::string::npos);
  EXPECT_EQ(islet::read_file((build / "islet.lock").string()), "");
}

TEST(Lock, ALockOfAnEndedRunIsTakenOver) {
  std::cout << "lock: islet kit on a build folder whose lock names a process that has ended\n";
  auto folder = scratch("stale_lock");
  const fs::path build = folder / "build";
  fs::create_directories(build);

  // pid of a shell that has ended
  const fs::path pid_file = folder / "ended.pid";
  ASSERT_EQ(std::system(("sh -c 'echo $$' > " + pid_file.string()).c_str()), 0);
  std::string pid = islet::read_file(pid_file.string());
  pid.erase(pid.find_last_not_of("\n") + 1);
  std::ofstream(build / "islet.lock") << pid << "\nislet char\n";

  auto outcome = run_islet(folder, config_text("asap7", "INVx1", build));
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: took over the lock of build folder " + build.string() + " from process " +
                                pid + ", which ended without releasing it"),
            std::string::npos)
      << outcome.output;
  EXPECT_EQ(islet::read_file((build / "islet.lock").string()), "");
  std::cout << "  " << outcome.output.substr(0, outcome.output.find('\n') + 1);
}

TEST(Lock, BuildOptionReplacesTheConfiguredFolder) {
  std::cout << "lock: islet --build DIR kit writes into DIR alone\n";
  auto folder = scratch("build_option");
  const fs::path other = folder / "other build";
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "",
                           "--build '" + other.string() + "' kit");
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_TRUE(fs::exists(other / "kit" / "kit.json"));
  EXPECT_TRUE(fs::exists(other / "islet.lock"));
  EXPECT_FALSE(fs::exists(folder / "build"));
}

TEST(Cli, RefusedCommandLinesExitWithTwo) {
  std::cout << "cli: refused command lines and configurations\n";
  auto folder = scratch("refused");
  const fs::path config = folder / "islet.toml";
  std::ofstream(config) << config_text("asap7", "INVx1", folder / "build");
  fs::create_directories(folder / "a folder");
  const std::string with_config = "--config " + config.string() + " ";
  const std::pair<std::string, std::string> cases[] = {
      {with_config + "--jobs abc kit", "islet: --jobs abc must be an integer from 0 to 256"},
      {with_config + "--jobs 1.5 kit", "islet: --jobs 1.5 must be an integer from 0 to 256"},
      {with_config + "--jobs 257 kit", "islet: --jobs 257 is outside 0 to 256"},
      {with_config + "chars", "islet: unknown command chars (commands: kit, char, nets, read-spef, ring, qa, run, "
                              "bench-engine, report-library, worker)"},
      {with_config, "islet: no command given (commands: kit,"},
      {with_config + "kit --bogus", "islet: kit does not take --bogus (see islet kit --help)"},
      {with_config + "--bogus kit", "islet: unknown option --bogus"},
      {with_config + "bench-engine --runs 2.5", "islet: --runs 2.5 must be an integer from 1 to 100"},
      {with_config + "--build '' kit", "islet: --build needs a folder"},
      {"--config '" + (folder / "a folder").string() + "' kit",
       "islet: " + (folder / "a folder").string() + " is a folder, not a configuration file"},
      {"--config " + (folder / "none.toml").string() + " kit",
       "islet: cannot read " + (folder / "none.toml").string() + ": No such file or directory"},
  };
  const fs::path log = folder / "islet.out";
  for (const auto& [arguments, message] : cases) {
    const int raw = std::system((std::string(ISLET_BINARY) + " " + arguments + " > " + log.string() + " 2>&1").c_str());
    const int status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    const std::string output = islet::read_file(log.string());
    std::cout << "  islet " << arguments << ": exit " << status << ": "
              << output.substr(0, output.find('\n') + 1);
    EXPECT_EQ(status, 2) << arguments << "\n" << output;
    EXPECT_EQ(output.rfind(message, 0), 0u) << arguments << "\n" << output;
    EXPECT_NE(output.find("\nislet: the command was refused, so nothing ran and the build folder was left as it was\n"),
              std::string::npos)
        << output;
  }
  EXPECT_FALSE(fs::exists(folder / "build"));

  // a refusal inside the command leaves at most the free lock
  auto sample = run_islet(folder, config_text("asap7", "INVx1", folder / "build"), "", "char --sample nosample");
  EXPECT_EQ(sample.status, 2) << sample.output;
  EXPECT_EQ(sample.output.rfind("islet: no sample named nosample in " + config.string() + "\n", 0), 0u)
      << sample.output;
  for (const auto& entry : fs::directory_iterator(folder / "build")) EXPECT_EQ(entry.path().filename(), "islet.lock");

  auto help = run_islet(folder, "", "", "--help");
  EXPECT_EQ(help.status, 0) << help.output;
  EXPECT_NE(help.output.find("--build"), std::string::npos) << help.output;
}

TEST(Runs, ARefusedConfigurationLeavesTheBuildFolder) {
  std::cout << "runs: a lower-case corner after a run that wrote a library\n";
  auto folder = scratch("refused_config");
  const fs::path build = folder / "build";
  const fs::path library = build / "lib" / "tt" / "islet_R_tt.lib";
  const std::string good = two_point_config(build, "\"INVx1\"", 25, 50);
  auto first = run_islet(folder, good, "", "char");
  ASSERT_EQ(first.status, 0) << first.output;
  const std::string written = islet::read_file(library.string());

  std::string bad = good;
  bad.replace(bad.find("[\"TT\"]"), 6, "[\"tt\"]");
  auto second = run_islet(folder, bad, "", "char");
  std::cout << "  " << second.output;
  EXPECT_EQ(second.status, 2) << second.output;
  EXPECT_NE(second.output.find("unknown corner tt in cells.corners"), std::string::npos) << second.output;
  EXPECT_NE(second.output.find("nothing ran and the build folder was left as it was"), std::string::npos)
      << second.output;
  EXPECT_EQ(islet::read_file(library.string()), written);
  EXPECT_TRUE(fs::exists(build / "reports" / "char.csv"));
}

TEST(Runs, ARunThatWritesNoLibraryFails) {
  std::cout << "runs: INVx1 on a 2x2 grid against a bound no table meets\n";
  auto folder = scratch("no_library");
  const fs::path build = folder / "build";
  auto outcome = run_islet(folder, two_point_config(build, "\"INVx1\"", 0.1, 0.1), "", "char");
  std::cout << "  " << outcome.output.substr(outcome.output.find("islet:"));
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: char wrote no library, because it left out every cell. The worst table or "
                                "point of each:\n  INVx1_ASAP7_75t_R/TT A->Y: midpoint slew "),
            std::string::npos)
      << outcome.output;
  EXPECT_FALSE(fs::exists(build / "lib"));
  EXPECT_TRUE(fs::exists(build / "reports" / "misses.csv"));
}

TEST(Runs, ARunThatLeavesSomeCellsOutPasses) {
  std::cout << "runs: INVx1 and BUFx4f on a 2x2 grid, a bound that only BUFx4f meets\n";
  auto folder = scratch("some_left_out");
  const fs::path build = folder / "build";
  auto outcome = run_islet(folder, two_point_config(build, "\"INVx1\", \"BUFx4f\"", 20, 24), "", "char");
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("char: left out: INVx1_ASAP7_75t_R/TT"), std::string::npos) << outcome.output;
  EXPECT_EQ(outcome.output.find("left out: BUFx4f"), std::string::npos) << outcome.output;
  const std::string library = islet::read_file((build / "lib" / "tt" / "islet_R_tt.lib").string());
  EXPECT_NE(library.find("cell (BUFx4f_ASAP7_75t_R)"), std::string::npos);
  EXPECT_EQ(library.find("cell (INVx1_ASAP7_75t_R)"), std::string::npos);
}

TEST(Cli, AFullDiskGivesTheReason) {
  std::cout << "cli: islet kit with a file size limit below the 41 kB model card\n";
  auto folder = scratch("full");
  const fs::path build = folder / "build";
  // The shell ignores SIGXFSZ, so that islet sees the failed write instead of a signal
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", build), "trap '' XFSZ; ulimit -f 32;");
  std::cout << "  " << outcome.output;
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: cannot write " + build.string()), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find(".tmp."), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find(": File too large\n"), std::string::npos) << outcome.output;
}

TEST(Cli, AFileSizeLimitEndsWithTheReason) {
  std::cout << "cli: islet kit under a file size limit below the 41 kB model card, SIGXFSZ at its default\n";
  auto folder = scratch("size_limit");
  const fs::path build = folder / "build";
  auto outcome = run_islet(folder, config_text("asap7", "INVx1", build), "ulimit -f 32;");
  std::cout << "  exit " << outcome.status << ": " << outcome.output;
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("islet: cannot write " + build.string()), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find(": File too large\n"), std::string::npos) << outcome.output;
  int temporaries = 0;
  for (const auto& entry : fs::recursive_directory_iterator(build))
    temporaries += entry.path().filename().string().find(".tmp.") != std::string::npos;
  EXPECT_EQ(temporaries, 0);
}

TEST(Cli, ReadSpefNamesAFolder) {
  std::cout << "cli: read-spef on a folder\n";
  auto folder = scratch("read_spef_folder");
  auto outcome = run_islet(folder, "", "", "read-spef " + folder.string());
  std::cout << "  exit " << outcome.status << ": " << outcome.output;
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_EQ(outcome.output, "islet: cannot read " + folder.string() + ": it is a folder, not a file\n");
}

TEST(Cli, UnwritableOutputsAreRefusedBeforeAnySimulation) {
  std::cout << "cli: ring, char and report-library on outputs that cannot be written\n";
  auto folder = scratch("unwritable");
  const fs::path build = folder / "build";
  const std::string ring = "ring --cell INVx1_ASAP7_75t_R --corner TT --net INVx1_R_M2_s18_l40 --case T0";
  // Root writes into a read-only folder, so a test run as root drops that right for islet
  const std::string unprivileged =
      ::geteuid() == 0 ? "setpriv --bounding-set=-dac_override,-dac_read_search --inh-caps=-dac_override,-dac_read_search"
                       : "";
  enum class Reports { Folder, ReadOnly, PlainFile };
  struct Case {
    std::string name, config;
    Reports reports;
    std::string environment, arguments, message;
  };
  const std::string ring_config = config_text("asap7", "INVx1", build),
                    char_config = two_point_config(build, "\"INVx1\"", 25, 50);
  const std::string ring_csv = (build / "reports" / "ring.csv").string();
  const Case cases[] = {
      {"ring, read-only reports folder", ring_config, Reports::ReadOnly, unprivileged, ring,
       "islet: cannot write " + ring_csv + ": Permission denied\n"},
      {"ring, --csv names a folder", ring_config, Reports::Folder, "", ring + " --csv " + folder.string(),
       "islet: cannot write " + folder.string() + ": Is a directory\n"},
      {"char, read-only reports folder", char_config, Reports::ReadOnly, unprivileged, "char",
       "islet: cannot write into folder " + (build / "reports").string() + ": Permission denied\n"},
      {"char, reports is a plain file", char_config, Reports::PlainFile, "", "char",
       "islet: cannot write into folder " + (build / "reports").string() + ": Not a directory\n"},
      {"report-library, --out in a missing folder", ring_config, Reports::Folder, "",
       "report-library --run ci --out " + (folder / "none" / "library.md").string(),
       "islet: cannot write " + (folder / "none" / "library.md").string() + ": No such file or directory\n"},
  };
  for (const auto& test : cases) {
    fs::remove_all(build);
    fs::create_directories(build);
    if (test.reports == Reports::ReadOnly) {
      fs::create_directories(build / "reports");
      fs::permissions(build / "reports", fs::perms::owner_read | fs::perms::owner_exec);
    }
    if (test.reports == Reports::PlainFile) std::ofstream(build / "reports") << "x";

    auto outcome = run_islet(folder, test.config, test.environment, test.arguments);
    std::cout << "  " << test.name << ": exit " << outcome.status << ": "
              << outcome.output.substr(0, outcome.output.find('\n') + 1);
    EXPECT_EQ(outcome.status, 2) << test.name << "\n" << outcome.output;
    EXPECT_EQ(outcome.output.rfind(test.message, 0), 0u) << test.name << "\n" << outcome.output;
    EXPECT_NE(outcome.output.find("nothing ran"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("engine:"), std::string::npos) << test.name << "\n" << outcome.output;
    EXPECT_FALSE(fs::exists(build / "cache")) << test.name;
  }
}
