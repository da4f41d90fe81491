// ngspice's iteration and time-point counts per point
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "common/files.h"
#include "engine/engine.h"

namespace fs = std::filesystem;
using namespace islet;

namespace {

engine::PoolOptions sandbox_options(const std::string& name) {
  engine::PoolOptions options;
  options.jobs = 1;
  options.worker_binary = ISLET_BINARY;
  const fs::path root = fs::temp_directory_path() / ("islet_solver_" + name + "_" + std::to_string(getpid()));
  fs::remove_all(root);
  options.run_root = (root / "run").string();
  options.cache_dir = (root / "cache").string();
  return options;
}

// RC step of 10 ps into 1 kOhm and 100 fF, 1 ns long with a 2 ps step limit
engine::Job rc_job() {
  engine::Job job;
  job.name = "rc";
  job.deck =
      "rc step response\n"
      ".param rr=1k\n"
      "vin a 0 pwl(0 0 10p 0 20p 1)\n"
      "r1 a y {rr}\n"
      "c1 y 0 100f\n"
      ".end\n";
  job.analysis = "tran 0.2p 1000p 0 2p";
  job.points = {engine::Point{{{"rr", 1e3}}, ""}};
  return job;
}

}  // namespace

TEST(Solver, ParsesRusageLines) {
  const std::vector<std::string> lines = {
      "Total iterations = 883",          "Transient iterations = 876",   "Accepted timepoints = 417",
      "Rejected timepoints = 3",         "Total analysis time (seconds) = 0.060808",
  };
  auto stats = engine::parse_solver_stats(lines);
  EXPECT_EQ(stats.iterations, 883);
  EXPECT_EQ(stats.accepted, 417);
  EXPECT_EQ(stats.rejected, 3);
  EXPECT_DOUBLE_EQ(stats.analysis_seconds, 0.060808);
  EXPECT_TRUE(stats.known());
}

TEST(Solver, MissingOrGarbledCountsStayUnknown) {
  auto none = engine::parse_solver_stats({});
  EXPECT_FALSE(none.known());
  EXPECT_EQ(none.accepted, -1);

  auto garbled = engine::parse_solver_stats({"Total iterations = many", "Accepted timepoints = -4",
                                             "Total analysis time (seconds) = 0.1s"});
  EXPECT_EQ(garbled.iterations, -1);
  EXPECT_EQ(garbled.accepted, -1);
  EXPECT_LT(garbled.analysis_seconds, 0);
  EXPECT_FALSE(garbled.known());

  // iterations without a time is still unknown
  EXPECT_FALSE(engine::parse_solver_stats({"Total iterations = 12"}).known());
}

TEST(Solver, CountsMatchTheRowsAndSurviveTheCache) {
  auto options = sandbox_options("rows");
  const engine::Job job = rc_job();
  engine::SolverStats first;
  {
    engine::Pool pool(options);
    auto result = pool.run({job}).front().front();
    ASSERT_TRUE(result.ok) << result.reason;
    first = result.stats;
    const auto rows = static_cast<long>(result.vectors.at("time").size());
    std::cout << "solver: " << first.iterations << " iterations, " << first.accepted << " accepted, "
              << first.rejected << " rejected, " << first.analysis_seconds << " s, " << rows << " rows\n";
    ASSERT_TRUE(first.known());

    // every accepted time point comes back as one row, the one at time zero included
    EXPECT_EQ(first.accepted, rows);

    // a 2 ps step limit over 1 ns needs at least 500 points, and each point one iteration
    EXPECT_GE(first.accepted, 500);
    EXPECT_GE(first.iterations, first.accepted);
    EXPECT_GE(first.rejected, 0);
    ASSERT_EQ(pool.solved().size(), 1u);
    EXPECT_EQ(pool.solved()[0].stats.accepted, first.accepted);
    EXPECT_FALSE(pool.solved()[0].cached);
  }

  std::cout << "solver: the same point from the cache keeps the counts of the run that made it\n";
  engine::Pool pool(options);
  auto cached = pool.run({job}).front().front();
  ASSERT_TRUE(cached.ok) << cached.reason;
  EXPECT_TRUE(cached.cached);
  EXPECT_EQ(cached.stats.iterations, first.iterations);
  EXPECT_EQ(cached.stats.accepted, first.accepted);
  EXPECT_EQ(cached.stats.rejected, first.rejected);
  EXPECT_EQ(cached.stats.analysis_seconds, first.analysis_seconds);
  ASSERT_EQ(pool.solved().size(), 1u);
  EXPECT_TRUE(pool.solved()[0].cached);
}

TEST(Solver, CsvHoldsTheRatio) {
  const fs::path path = fs::temp_directory_path() / ("islet_solver_csv_" + std::to_string(getpid())) / "solver.csv";
  fs::remove_all(path.parent_path());
  engine::PointStats quick{"INVx1_ASAP7_75t_R/TT/A", 2, {{"load", 7.2e-16}, {"slew", 5e-12}}, false, {}};
  quick.stats = {900, 400, 2, 0.25};
  engine::PointStats op{"INVx1_ASAP7_75t_R/TT/leakage", 0, {}, true, {}, false};
  op.stats = {7, -1, -1, 0.001};
  engine::write_solver_csv(path.string(), {quick, op});
  const std::string text = read_file(path.string());
  std::cout << text;
  EXPECT_NE(text.find("job,point,params,passed,cached,iterations,accepted,rejected,iterations_per_accepted,analysis_s\n"),
            std::string::npos);
  EXPECT_NE(text.find("INVx1_ASAP7_75t_R/TT/A,2,load=7.2e-16 slew=5e-12,yes,no,900,400,2,2.25,0.25\n"),
            std::string::npos);
  EXPECT_NE(text.find("INVx1_ASAP7_75t_R/TT/leakage,0,,no,yes,7,-1,-1,,0.001\n"), std::string::npos);
}

TEST(Solver, SummaryNamesTheWorstInEitherOrder) {
  engine::PointStats low{"INV/TT/A->Y", 0, {}, false, {}};
  low.stats = {200, 100, 0, 0.1};
  engine::PointStats high{"FA/TT/A->SN", 3, {}, false, {}};
  high.stats = {290, 100, 0, 0.4};
  engine::PointStats middle{"NAND/TT/B->Y", 1, {}, false, {}};
  middle.stats = {250, 100, 0, 0.2};
  engine::PointStats cached{"FA/TT/B->SN", 2, {}, true, {}};
  cached.stats = {3000, 100, 0, 4};
  engine::PointStats op{"FA/TT/leakage", 0, {}, false, {}};
  op.stats = {9, -1, -1, 0.01};
  engine::PointStats failed{"FA/TT/CI->SN", 5, {}, false, {}, false};
  failed.stats = {9000, 100, 40, 2};

  const std::string expected =
      "char: Newton iterations per accepted time point over 3 points: median 2.50, worst 2.90 (FA/TT/A->SN point 3)\n";
  EXPECT_EQ(engine::solver_summary({low, high, middle, cached, op, failed}), expected);
  EXPECT_EQ(engine::solver_summary({failed, op, cached, middle, high, low}), expected);

  // an even count takes the mean of the middle two
  EXPECT_NE(engine::solver_summary({low, high}).find("median 2.45, worst 2.90"), std::string::npos);
  EXPECT_NE(engine::solver_summary({high, low}).find("median 2.45, worst 2.90"), std::string::npos);

  // cached points, failed points and points without time points are not judged
  EXPECT_EQ(engine::solver_summary({cached, op, failed}), "");
  EXPECT_EQ(engine::solver_summary({}), "");

  // a passed point whose counts did not come back is counted aloud
  engine::PointStats lost{"INV/TT/A->Y", 4, {}, false, {}};
  const std::string told = "char: 1 simulated points came back without ngspice's solver counts\n";
  EXPECT_EQ(engine::solver_summary({lost}), told);
  EXPECT_EQ(engine::solver_summary({low, lost}),
            "char: Newton iterations per accepted time point over 1 points: median 2.00, worst 2.00 (INV/TT/A->Y point 0)\n" +
                told);
}

TEST(Solver, FailedPointKeepsItsCounts) {
  auto options = sandbox_options("failed");
  engine::Job job = rc_job();
  // a zero resistance draws a warning when the point resets, which fails it after its run
  job.points = {engine::Point{{{"rr", 1e3}}, ""}, engine::Point{{{"rr", 0.0}}, ""}};
  engine::Pool pool(options);
  auto results = pool.run({job}).front();
  ASSERT_TRUE(results[0].ok) << results[0].reason;
  ASSERT_FALSE(results[1].ok);
  std::cout << "solver: failed point: " << results[1].reason << "; " << results[1].stats.iterations
            << " iterations, " << results[1].stats.accepted << " accepted\n";
  ASSERT_EQ(pool.solved().size(), 2u);
  EXPECT_TRUE(pool.solved()[0].passed);
  EXPECT_FALSE(pool.solved()[1].passed);
  EXPECT_TRUE(pool.solved()[1].stats.known());
  EXPECT_GT(pool.solved()[1].stats.accepted, 0);
}
