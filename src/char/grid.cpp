// Index axes and their refinement
#include "char/grid.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"

namespace islet::grid {

std::vector<double> log_axis(double lo, double hi, int n) {
  if (!(lo > 0) || !(hi > lo) || n < 2) throw Error("log axis needs 0 < lo < hi and two points");
  std::vector<double> axis(n);
  const double ratio = std::log(hi / lo);
  for (int k = 0; k < n; ++k) axis[k] = lo * std::exp(ratio * k / (n - 1));
  axis.front() = lo;
  axis.back() = hi;
  return axis;
}

std::vector<double> midpoints(const std::vector<double>& axis) {
  std::vector<double> centres;
  for (size_t k = 0; k + 1 < axis.size(); ++k) centres.push_back(0.5 * (axis[k] + axis[k + 1]));
  return centres;
}

double centre_estimate(const std::vector<double>& values, size_t columns, size_t i, size_t j) {
  if (j + 1 >= columns || (i + 1) * columns + j + 1 >= values.size())
    throw Error("centre estimate outside the table");
  return 0.25 * (values[i * columns + j] + values[i * columns + j + 1] +
                 values[(i + 1) * columns + j] + values[(i + 1) * columns + j + 1]);
}

bool misses(double interpolated, double simulated, double bound_fraction, double bound_absolute) {
  if (!std::isfinite(interpolated) || !std::isfinite(simulated)) return true;
  const double error = std::fabs(interpolated - simulated);
  return error > bound_absolute && error > bound_fraction * std::fabs(simulated);
}

std::vector<double> refine(const std::vector<double>& axis, const std::vector<bool>& marked,
                           size_t max_points) {
  if (marked.size() + 1 != axis.size()) throw Error("refine: one mark per interval expected");

  // widest marked intervals first, while room is left
  std::vector<size_t> order;
  for (size_t k = 0; k < marked.size(); ++k)
    if (marked[k]) order.push_back(k);
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
    return axis[a + 1] - axis[a] > axis[b + 1] - axis[b];
  });

  std::vector<double> refined = axis;
  for (size_t k : order) {
    if (refined.size() >= max_points) break;
    refined.push_back(0.5 * (axis[k] + axis[k + 1]));
  }
  std::sort(refined.begin(), refined.end());
  return refined;
}

}  // namespace islet::grid
