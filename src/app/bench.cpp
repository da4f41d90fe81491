// Engine benchmark helpers
#include "app/bench.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"

namespace islet::app {

int runs_option(long long value) {
  if (value < 1 || value > kMaxBenchRuns)
    throw Error("--runs " + std::to_string(value) + " is outside 1 to " + std::to_string(kMaxBenchRuns));
  return static_cast<int>(value);
}

Spread spread_of(std::vector<double> values) {
  if (values.empty()) throw Error("no values to take the least and median of");
  for (double value : values)
    if (!std::isfinite(value)) throw Error("a value to take the least and median of is not finite");

  std::sort(values.begin(), values.end());
  const size_t middle = values.size() / 2;
  Spread spread;
  spread.least = values.front();
  spread.median = values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
  return spread;
}

}  // namespace islet::app
