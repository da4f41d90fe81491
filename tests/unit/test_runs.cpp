// Reruns of islet char and islet run
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "common/files.h"

namespace fs = std::filesystem;

namespace {

struct Outcome {
  int status = -1;
  std::string output;
};

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("islet_runs_" + std::to_string(getpid())) / name;
  fs::create_directories(folder);
  return folder;
}

// INVx1_R at TT on a 3x3 grid; the bound decides whether its tables pass
std::string config_text(const fs::path& build, double bound_pct, double bound_ps) {
  return "kit = \"asap7\"\nbuild = \"" + build.string() +
         "\"\njobs = 2\n[cells]\nnames = [\"INVx1\"]\nflavours = [\"R\"]\ncorners = [\"TT\"]\n"
         "[char]\ninitial_points = 3\nmax_points = 3\npasses = 0\nbound_pct = " +
         std::to_string(bound_pct) + "\nbound_ps = " + std::to_string(bound_ps) +
         "\nstep_ps = 0.5\nsettle_base_ps = 100\nsettle_per_load_ps = 1500\nsettle_margin = 1.25\n";
}

Outcome run(const fs::path& folder, const std::string& config, const std::string& command,
            const std::string& environment = "") {
  const fs::path config_path = folder / "islet.toml";
  std::ofstream(config_path) << config;
  const fs::path log = folder / "run.out";
  std::string line = environment + " " + ISLET_BINARY + " --config " + config_path.string() + " " + command + " > " +
                     log.string() + " 2>&1";
  std::cout << "runs: islet " << command << (environment.empty() ? "" : " with " + environment) << "\n";
  Outcome outcome;
  int raw = std::system(line.c_str());
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.output = islet::read_file(log.string());
  return outcome;
}

}  // namespace

TEST(Runs, ACellLeftOutLeavesNoOlderLibrary) {
  auto folder = scratch("left_out");
  const fs::path build = folder / "build";
  const fs::path library = build / "lib" / "tt" / "islet_R_tt.lib";

  auto first = run(folder, config_text(build, 25, 50), "char");
  ASSERT_EQ(first.status, 0) << first.output;
  ASSERT_TRUE(fs::exists(library)) << first.output;
  EXPECT_EQ(islet::read_file((build / "reports" / "retried.csv").string()), "job,point,params,stage,reason,outcome\n");
  EXPECT_NE(islet::read_file((build / "reports" / "windows.csv").string()).find("INVx1_ASAP7_75t_R,TT,A->Y,"),
            std::string::npos);

  // the same points from the cache, judged against a bound no table meets
  auto second = run(folder, config_text(build, 0.1, 0.1), "char");
  std::cout << "runs: exit " << second.status << ", library " << (fs::exists(library) ? "present" : "absent") << "\n";
  EXPECT_EQ(second.status, 0) << second.output;
  EXPECT_NE(second.output.find("left out: INVx1_ASAP7_75t_R/TT"), std::string::npos) << second.output;
  EXPECT_FALSE(fs::exists(library));
  EXPECT_FALSE(fs::exists(build / "lib"));
  EXPECT_NE(islet::read_file((build / "reports" / "char.csv").string()).find("INVx1_ASAP7_75t_R,TT,"),
            std::string::npos);
}

TEST(Runs, AFailingRerunLeavesNoOlderLibrary) {
  auto folder = scratch("failing");
  const fs::path build = folder / "build";
  const fs::path library = build / "lib" / "tt" / "islet_R_tt.lib";
  const std::string good = config_text(build, 25, 50);

  for (const std::string command : {"char", "run"}) {
    auto first = run(folder, good, command);
    ASSERT_EQ(first.status, 0) << first.output;
    ASSERT_TRUE(fs::exists(library)) << first.output;
    ASSERT_TRUE(fs::exists(build / "reports" / "char.csv"));

    // the kit stage fails before any point runs
    auto second = run(folder, good, command, "PDK_ROOT=" + (folder / "nokit").string());
    std::cout << "runs: exit " << second.status << ", library " << (fs::exists(library) ? "present" : "absent")
              << "\n";
    EXPECT_NE(second.status, 0) << second.output;
    EXPECT_FALSE(fs::exists(library)) << command;
    EXPECT_FALSE(fs::exists(build / "reports" / "char.csv")) << command;
  }
}
