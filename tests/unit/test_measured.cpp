// Points measured as they arrive
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <unistd.h>

#include <gtest/gtest.h>

#include "common/error.h"
#include "engine/engine.h"

namespace {

namespace fs = std::filesystem;
using islet::engine::Job;
using islet::engine::Point;
using islet::engine::PointResult;
using islet::engine::Pool;
using islet::engine::PoolOptions;

// RC charge of 100 fF through R from a 1 V step
Job charge_job(const std::string& name, const std::vector<double>& resistances) {
  Job job;
  job.name = name;
  job.deck =
      "rc charge\n.param rr=1k\nvs a 0 pwl(0 0 5p 0 5.1p 1)\nr1 a y {rr}\nc1 y 0 100f\n.save v(y)\n.end\n";
  job.analysis = "tran 0.5p 600p";
  for (double r : resistances) job.points.push_back(Point{{{"rr", r}}, ""});
  return job;
}

PoolOptions options_in(const std::string& name) {
  const fs::path root = fs::temp_directory_path() / ("islet_measured_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(root);
  PoolOptions options;
  options.jobs = 2;
  options.worker_binary = ISLET_BINARY;
  options.run_root = (root / "run").string();
  options.cache_dir = (root / "cache").string();
  return options;
}

size_t values_of(const PointResult& result) {
  size_t values = 0;
  for (const auto& entry : result.vectors) values += entry.second.size();
  return values;
}

// Time where v(y) first reaches half the step
double half_time(const PointResult& result) {
  const auto& time = result.vectors.at("time");
  const auto& y = result.vectors.at("v(y)");
  for (size_t i = 1; i < y.size(); ++i)
    if (y[i - 1] < 0.5 && y[i] >= 0.5)
      return time[i - 1] + (0.5 - y[i - 1]) * (time[i] - time[i - 1]) / (y[i] - y[i - 1]);
  throw islet::Error("no half crossing");
}

}  // namespace

TEST(Measured, EachPointIsHandledOnceAndItsVectorsAreDropped) {
  // job b repeats job a's second point, so it arrives through a's result
  const std::vector<Job> jobs = {charge_job("a", {1e3, 2e3, 3e3}), charge_job("b", {2e3})};
  Pool pool(options_in("dropped"));

  // keep every vector, for reference
  std::cout << "measured: reference run keeping the vectors\n";
  const auto kept = pool.run(jobs);
  std::map<std::string, double> reference;
  for (size_t j = 0; j < jobs.size(); ++j)
    for (size_t p = 0; p < kept[j].size(); ++p) {
      ASSERT_TRUE(kept[j][p].ok);
      EXPECT_GT(values_of(kept[j][p]), 0u);
      reference[jobs[j].name + std::to_string(p)] = half_time(kept[j][p]);
    }

  for (const char* source : {"workers", "cache"}) {
    std::cout << "measured: points from the " << source << ", measured as they arrive\n";
    if (std::string(source) == "workers") std::filesystem::remove_all(options_in("dropped").cache_dir);
    std::map<std::string, int> calls;
    std::map<std::string, double> measured;
    const auto results = pool.run(jobs, [&](size_t job, size_t point, const PointResult& result) {
      const std::string name = jobs[job].name + std::to_string(point);
      ++calls[name];
      ASSERT_GT(values_of(result), 0u);
      // no other point's vectors are held while this one is measured
      EXPECT_EQ(pool.held_values(), values_of(result)) << name;
      measured[name] = half_time(result);
    });
    ASSERT_EQ(calls.size(), 4u);
    for (const auto& [name, count] : calls) EXPECT_EQ(count, 1) << name;
    for (const auto& [name, value] : reference) EXPECT_DOUBLE_EQ(measured.at(name), value) << name;
    for (const auto& job : results)
      for (const auto& result : job) {
        EXPECT_TRUE(result.ok);
        EXPECT_EQ(values_of(result), 0u);
      }
    EXPECT_EQ(pool.held_values(), 0u);
    EXPECT_TRUE(results[1][0].cached);
  }
}

TEST(Measured, FailuresKeepTheirReasonAndOrder) {
  std::cout << "measured: two measurement failures and one failed point\n";
  std::vector<Job> jobs = {charge_job("a", {1e3, 2e3}), charge_job("b", {3e3, 4e3})};
  // a point whose analysis ngspice refuses fails in the pool, not in the measurement
  jobs[1].points[1].analysis = "tran 0.5p -1p";
  Pool pool(options_in("failures"));
  std::vector<islet::engine::FailedPoint> failed;
  const auto run = islet::engine::run_measured(
      pool, jobs, "stage",
      [&](size_t job, size_t point, const PointResult&) {
        if (job == 1 || point == 1) throw islet::Error("no figure " + std::to_string(job) + std::to_string(point));
      },
      failed);

  EXPECT_TRUE(run.passed(0, 0));
  EXPECT_FALSE(run.passed(0, 1));
  EXPECT_FALSE(run.passed(1, 0));
  EXPECT_FALSE(run.passed(1, 1));
  EXPECT_EQ(run.reasons[0][1].rfind("stage: no figure 01 (cache entry ", 0), 0u) << run.reasons[0][1];
  EXPECT_EQ(run.reasons[1][0].rfind("stage: no figure 10 (cache entry ", 0), 0u) << run.reasons[1][0];
  EXPECT_EQ(run.reasons[1][1].find("stage:"), std::string::npos) << run.reasons[1][1];

  // measurement failures are recorded in job and point order; the pool keeps its own
  ASSERT_EQ(failed.size(), 2u);
  EXPECT_EQ(failed[0].job + std::to_string(failed[0].point), "a1");
  EXPECT_EQ(failed[1].job + std::to_string(failed[1].point), "b0");
  ASSERT_EQ(pool.failed().size(), 1u);
  EXPECT_EQ(pool.failed()[0].job, "b");
}
