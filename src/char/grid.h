// Index axes and their refinement
#pragma once
#include <cstddef>
#include <vector>

namespace islet::grid {

// n log-spaced points from lo to hi, both ends included
std::vector<double> log_axis(double lo, double hi, int n);

// Arithmetic centre of each interval of an axis
std::vector<double> midpoints(const std::vector<double>& axis);

// Bilinear value at the centre of cell (i, j) of a row-major table
double centre_estimate(const std::vector<double>& values, std::size_t columns, std::size_t i, std::size_t j);

// A midpoint misses when the interpolated value is off the simulated one by
// more than both the relative and the absolute part of the bound.
bool misses(double interpolated, double simulated, double bound_fraction, double bound_absolute);

// Axis with the centres of the marked intervals added, keeping at most
// max_points; intervals are taken widest first when the cap bites.
std::vector<double> refine(const std::vector<double>& axis, const std::vector<bool>& marked,
                           std::size_t max_points);

}  // namespace islet::grid
