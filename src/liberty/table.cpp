// Liberty tables
#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.h"
#include "liberty/liberty.h"

namespace islet::liberty {

namespace {

// Find the lower grid point of the interval holding x and the weight of the upper one.
// A point within a rounding error of either end counts as on the end.
std::pair<size_t, double> locate(const std::vector<double>& axis, double x, const char* axis_name) {
  if (axis.empty()) throw Error(std::string("table has an empty ") + axis_name);
  const double first = axis.front(), last = axis.back();
  const double tolerance = 1e-9 * std::max({std::fabs(last - first), std::fabs(first), std::fabs(last), 1e-30});
  if (!(x >= first - tolerance && x <= last + tolerance)) {
    std::ostringstream message;
    message << "lookup at " << axis_name << " " << x << " is outside the table range " << first << " to " << last;
    throw Error(message.str());
  }
  if (axis.size() == 1) return {0, 0.0};
  if (x <= first) return {0, 0.0};
  if (x >= last) return {axis.size() - 2, 1.0};

  size_t upper = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
  size_t lower = upper - 1;
  double weight = (x - axis[lower]) / (axis[upper] - axis[lower]);
  return {lower, weight};
}

// Interval and weight for extrapolation: the edge interval outside the range
std::pair<size_t, double> locate_extended(const std::vector<double>& axis, double x, const char* axis_name) {
  if (axis.empty()) throw Error(std::string("table has an empty ") + axis_name);
  if (!std::isfinite(x)) throw Error(std::string("extrapolation at a ") + axis_name + " that is not a number");
  if (axis.size() == 1) return {0, 0.0};
  if (x < axis.front()) return {0, (x - axis[0]) / (axis[1] - axis[0])};
  const size_t last = axis.size() - 1;
  if (x > axis.back()) return {last - 1, (x - axis[last - 1]) / (axis[last] - axis[last - 1])};
  return locate(axis, x, axis_name);
}

void check_axis(const std::vector<double>& axis, const std::string& name, const std::string& where) {
  if (axis.empty()) throw Error(where + ": " + name + " is empty");
  for (size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1])) throw Error(where + ": " + name + " is not strictly increasing");
}

}  // namespace

namespace {

// Bilinear blend of the cell at (i, j) with the weights u and v, which lie
// outside [0, 1] when extrapolating
double blend(const Table& table, std::pair<size_t, double> row, std::pair<size_t, double> column) {
  const auto [i, u] = row;
  const auto [j, v] = column;
  const size_t i1 = table.index1.size() > 1 ? i + 1 : i;
  const size_t j1 = table.index2.size() > 1 ? j + 1 : j;
  return (1 - u) * (1 - v) * table.at(i, j) + (1 - u) * v * table.at(i, j1) + u * (1 - v) * table.at(i1, j) +
         u * v * table.at(i1, j1);
}

void check_shape(const Table& table) {
  if (table.values.size() != table.index1.size() * table.index2.size())
    throw Error("table holds " + std::to_string(table.values.size()) + " values for a " +
                std::to_string(table.index1.size()) + " by " + std::to_string(table.index2.size()) + " index");
}

}  // namespace

double Table::lookup(double x1, double x2) const {
  check_shape(*this);
  return blend(*this, locate(index1, x1, "index_1"), locate(index2, x2, "index_2"));
}

double Table::extrapolate(double x1, double x2) const {
  check_shape(*this);
  return blend(*this, locate_extended(index1, x1, "index_1"), locate_extended(index2, x2, "index_2"));
}

Table read_table(const Group& table_group, const std::string& where) {
  const std::string context = where + " " + table_group.type;
  const auto* index_1 = table_group.complex_attribute("index_1");
  const auto* index_2 = table_group.complex_attribute("index_2");
  const auto* rows = table_group.complex_attribute("values");
  if (!index_1 || !index_2) throw Error(context + ": table has no index_1 and index_2 of its own");
  if (!rows) throw Error(context + ": table has no values");

  // Read the indexes
  Table table;
  for (const auto& text : *index_1) {
    auto numbers = parse_numbers(text, context + " index_1");
    table.index1.insert(table.index1.end(), numbers.begin(), numbers.end());
  }
  for (const auto& text : *index_2) {
    auto numbers = parse_numbers(text, context + " index_2");
    table.index2.insert(table.index2.end(), numbers.begin(), numbers.end());
  }
  check_axis(table.index1, "index_1", context);
  check_axis(table.index2, "index_2", context);

  // Read the values, one quoted row per index_1 point
  const size_t columns = table.index2.size();
  for (size_t row = 0; row < rows->size(); ++row) {
    auto numbers = parse_numbers((*rows)[row], context + " values row " + std::to_string(row + 1));
    if (rows->size() > 1 && numbers.size() != columns)
      throw Error(context + ": values row " + std::to_string(row + 1) + " has " + std::to_string(numbers.size()) +
                  " entries for " + std::to_string(columns) + " index_2 points");
    table.values.insert(table.values.end(), numbers.begin(), numbers.end());
  }
  if (table.values.size() != table.index1.size() * columns)
    throw Error(context + ": " + std::to_string(table.values.size()) + " values for a " +
                std::to_string(table.index1.size()) + " by " + std::to_string(columns) + " index");
  return table;
}

}  // namespace islet::liberty
