// Table lookup tests
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>

#include "common/error.h"
#include "common/table.h"
#include "liberty/liberty.h"

using islet::Error;
using islet::liberty::Table;

namespace {

// Uneven axes so that every interval has its own width
Table sample(const std::function<double(double, double)>& f) {
  Table table;
  table.index1 = {5, 10, 20, 40, 80, 160, 320};
  table.index2 = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
  for (double x1 : table.index1)
    for (double x2 : table.index2) table.values.push_back(f(x1, x2));
  return table;
}

// Bilinear in each cell, and its four corners all differ
double bilinear(double x1, double x2) { return 3.0 + 0.5 * x1 - 2.0 * x2 + 0.25 * x1 * x2; }

double curved(double x1, double x2) { return std::sqrt(x1) * std::log(1 + x2) + 0.01 * x1 * x1; }

// Bilinear formula expanded for one cell
double expanded(const Table& t, size_t i, size_t j, double x1, double x2) {
  double u = (x1 - t.index1[i]) / (t.index1[i + 1] - t.index1[i]);
  double v = (x2 - t.index2[j]) / (t.index2[j + 1] - t.index2[j]);
  return (1 - u) * (1 - v) * t.at(i, j) + (1 - u) * v * t.at(i, j + 1) + u * (1 - v) * t.at(i + 1, j) +
         u * v * t.at(i + 1, j + 1);
}

}  // namespace

TEST(Table, ExactAtGridPoints) {
  for (auto* f : {bilinear, curved}) {
    Table table = sample(f);
    for (size_t i = 0; i < table.index1.size(); ++i)
      for (size_t j = 0; j < table.index2.size(); ++j)
        EXPECT_DOUBLE_EQ(table.lookup(table.index1[i], table.index2[j]), table.at(i, j)) << i << "," << j;
  }
  std::cout << "checked 49 grid points of two tables\n";
}

TEST(Table, BilinearFunctionIsReproducedOffGrid) {
  Table table = sample(bilinear);
  // Points inside cells, on grid lines of one axis only, and in the last interval of each axis
  const double points[][2] = {{7, 1.0}, {15, 0.72}, {5, 2.0}, {33.3, 9.1}, {250, 30}, {319.9, 46.0},
                              {320, 40}, {200, 46.08}, {6, 45}, {300, 0.8}};
  for (const auto& p : points) {
    EXPECT_NEAR(table.lookup(p[0], p[1]), bilinear(p[0], p[1]), 1e-9) << p[0] << ", " << p[1];
    std::cout << "  lookup(" << p[0] << ", " << p[1] << ") = " << table.lookup(p[0], p[1]) << "\n";
  }
}

TEST(Table, CurvedFunctionMatchesHandInterpolation) {
  Table table = sample(curved);
  // Cell (i, j) and a point inside it, including the last cell of each axis
  struct Case {
    size_t i, j;
    double x1, x2;
  };
  const Case cases[] = {{0, 0, 6, 1.0}, {2, 3, 27, 7.0}, {5, 0, 200, 1.2}, {0, 5, 8, 40},
                        {5, 5, 300, 45}, {5, 5, 320, 46.08}, {3, 5, 41, 46.08}};
  for (const auto& c : cases) {
    double expected = expanded(table, c.i, c.j, c.x1, c.x2);
    EXPECT_NEAR(table.lookup(c.x1, c.x2), expected, 1e-12 * std::fabs(expected) + 1e-12);
    // Bilinear interpolation of a curved surface is not exact between grid points
    if (c.x1 != table.index1[c.i + 1] || c.x2 != table.index2[c.j + 1]) {
      EXPECT_GT(std::fabs(table.lookup(c.x1, c.x2) - curved(c.x1, c.x2)), 1e-6);
    }
  }
}

TEST(Table, OutsideTheRangeThrows) {
  Table table = sample(bilinear);
  const double slew_span = 320 - 5, load_span = 46.08 - 0.72;
  EXPECT_THROW(table.lookup(5 - 1e-6 * slew_span, 1.0), Error);
  EXPECT_THROW(table.lookup(320 + 1e-6 * slew_span, 1.0), Error);
  EXPECT_THROW(table.lookup(50, 0.72 - 1e-6 * load_span), Error);
  EXPECT_THROW(table.lookup(50, 46.08 + 1e-6 * load_span), Error);
  EXPECT_THROW(table.lookup(320.5, 46.5), Error);
  EXPECT_THROW(table.lookup(std::nan(""), 1.0), Error);
  EXPECT_NO_THROW(table.lookup(5, 0.72));
  EXPECT_NO_THROW(table.lookup(320, 46.08));
  try {
    table.lookup(400, 1.0);
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("index_1"), std::string::npos) << error.what();
  }
}

TEST(Table, ReadTableFromGroup) {
  const std::string text = R"(
cell_rise (delay_template_2x3) {
  index_1 ("5, 10");
  index_2 ("1, 2, 4");
  values ( \
    "1, 2, 3", \
    "4, 5, 6" \
  );
}
)";
  auto group = islet::liberty::parse(text, "inline");
  Table table = islet::liberty::read_table(group, "inline");
  ASSERT_EQ(table.index1.size(), 2u);
  ASSERT_EQ(table.index2.size(), 3u);
  EXPECT_DOUBLE_EQ(table.at(1, 2), 6);
  EXPECT_DOUBLE_EQ(table.lookup(7.5, 3), (2.5 + 5.5) / 2);
}

TEST(Table, ReadTableRejectsBadShapes) {
  const char* bad[] = {
      // Short row
      R"(cell_rise (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("1, 2", "3"); })",
      // Decreasing index
      R"(cell_rise (t) { index_1 ("10, 5"); index_2 ("1, 2"); values ("1, 2", "3, 4"); })",
      // Not a number
      R"(cell_rise (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("1, x", "3, 4"); })",
      // No index of its own
      R"(cell_rise (t) { values ("1, 2", "3, 4"); })",
  };
  for (const char* text : bad) {
    auto group = islet::liberty::parse(text, "inline");
    EXPECT_THROW(islet::liberty::read_table(group, "inline"), Error) << text;
  }
}

TEST(Table, ExtrapolationContinuesTheEdgeIntervals) {
  Table table = sample(curved);
  // Inside the range it is the lookup: off the grid in both axes and in the last intervals
  for (const auto& p : {std::pair{7.0, 1.0}, {250.0, 30.0}, {319.0, 45.0}, {33.3, 46.08}})
    EXPECT_DOUBLE_EQ(table.extrapolate(p.first, p.second), table.lookup(p.first, p.second));

  // Below the first load and slew, and past the last slew: the edge cells' formula written out
  const double below = table.extrapolate(7, 0.6);
  const double v = (0.6 - 0.72) / (1.44 - 0.72), u = (7.0 - 5) / (10 - 5);
  const double hand = (1 - u) * (1 - v) * table.at(0, 0) + (1 - u) * v * table.at(0, 1) +
                      u * (1 - v) * table.at(1, 0) + u * v * table.at(1, 1);
  EXPECT_NEAR(below, hand, 1e-12);
  EXPECT_LT(below, table.lookup(7, 0.72));
  const double past = table.extrapolate(400, 3.0);
  EXPECT_NEAR(past, expanded(table, 5, 2, 400, 3.0), 1e-12);
  EXPECT_GT(past, table.lookup(320, 3.0));
  std::cout << "  extrapolate(7, 0.6) = " << below << ", extrapolate(400, 3) = " << past << "\n";

  // The bilinear function is continued exactly in both directions at once
  Table plane = sample(bilinear);
  EXPECT_NEAR(plane.extrapolate(2, 0.5), bilinear(2, 0.5), 1e-9);
  EXPECT_NEAR(plane.extrapolate(400, 60), bilinear(400, 60), 1e-9);
  EXPECT_THROW(plane.extrapolate(NAN, 1), Error);
}

TEST(Table, CsvFieldQuotesOnlyWhatWouldBreakARow) {
  std::cout << "[table] CSV field quoting\n";
  EXPECT_EQ(islet::csv_field("plain text"), "plain text");
  EXPECT_EQ(islet::csv_field("needs Ceff, lumped load overstates"), "\"needs Ceff, lumped load overstates\"");
  EXPECT_EQ(islet::csv_field("a \"b\""), "\"a \"\"b\"\"\"");
  EXPECT_EQ(islet::csv_field("two\nlines"), "\"two\nlines\"");
}
