// Runs measured point by point
#include "common/error.h"
#include "engine/engine.h"

namespace islet::engine {

std::string cache_note(const PointResult& result) {
  if (result.cache_entry.empty()) return "";
  return std::string(result.cached ? " (read from cache entry " : " (cache entry ") + result.cache_entry + ")";
}

MeasuredRun run_measured(Pool& pool, const std::vector<Job>& jobs, const std::string& stage,
                         const ResultHandler& measure, std::vector<FailedPoint>& failed) {
  MeasuredRun run;
  run.reasons.resize(jobs.size());
  for (size_t j = 0; j < jobs.size(); ++j) run.reasons[j].assign(jobs[j].points.size(), std::string());

  // measure on arrival; keep the failure for the ordered records below
  std::vector<std::vector<bool>> measurement_failed(jobs.size());
  for (size_t j = 0; j < jobs.size(); ++j) measurement_failed[j].assign(jobs[j].points.size(), false);
  if (!jobs.empty())
    run.results = pool.run(jobs, [&](size_t job, size_t point, const PointResult& result) {
      try {
        measure(job, point, result);
      } catch (const Error& error) {
        run.reasons[job][point] = stage + ": " + error.what() + cache_note(result);
        measurement_failed[job][point] = true;
      }
    });

  // pool failures, and measurement failures in job and point order
  for (size_t j = 0; j < jobs.size(); ++j)
    for (size_t p = 0; p < jobs[j].points.size(); ++p) {
      const PointResult& result = run.results[j][p];
      if (!result.ok) {
        run.reasons[j][p] = result.reason.empty() ? std::string("failed without a reason") : result.reason;
        continue;
      }
      if (!measurement_failed[j][p]) continue;
      FailedPoint record;
      record.job = jobs[j].name;
      record.point = p;
      record.params = jobs[j].points[p].params;
      record.reason = run.reasons[j][p];
      failed.push_back(record);
    }
  return run;
}

}  // namespace islet::engine
