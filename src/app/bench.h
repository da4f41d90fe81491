// Engine benchmark helpers
#pragma once
#include <string>
#include <vector>

namespace islet::app {

// Most pairings that bench-engine runs
constexpr int kMaxBenchRuns = 100;

// Check a --runs value; throws Error naming --runs
int runs_option(long long value);

struct Spread {
  double least = 0;
  double median = 0;
};

// Least and median of a list; the median of an even count is the mean of the
// middle two. Throws Error for an empty list or a value that is not finite.
Spread spread_of(std::vector<double> values);

}  // namespace islet::app
