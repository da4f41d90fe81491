// Index axes and refinement
#include <gtest/gtest.h>

#include <cmath>

#include "char/grid.h"
#include "common/error.h"

using namespace islet::grid;

TEST(Grid, LogAxisKeepsEndsAndRatio) {
  std::cout << "grid: log axis\n";
  auto axis = log_axis(5, 320, 7);
  ASSERT_EQ(axis.size(), 7u);
  EXPECT_DOUBLE_EQ(axis.front(), 5);
  EXPECT_DOUBLE_EQ(axis.back(), 320);
  EXPECT_NEAR(axis[1], 10, 1e-9);
  EXPECT_NEAR(axis[5], 160, 1e-9);
  EXPECT_THROW(log_axis(0, 10, 4), islet::Error);
  EXPECT_THROW(log_axis(10, 10, 4), islet::Error);
  EXPECT_THROW(log_axis(1, 10, 1), islet::Error);
}

TEST(Grid, MissNeedsBothPartsOfTheBound) {
  std::cout << "grid: half-bound midpoint rule\n";
  // 2.5% or 1 ps: at 100 ps the relative part governs, at 10 ps the absolute part
  EXPECT_FALSE(misses(102.5, 100, 0.025, 1.0));
  EXPECT_TRUE(misses(102.51, 100, 0.025, 1.0));
  EXPECT_TRUE(misses(97.49, 100, 0.025, 1.0));
  EXPECT_FALSE(misses(11.0, 10, 0.025, 1.0));
  EXPECT_TRUE(misses(11.01, 10, 0.025, 1.0));
  EXPECT_TRUE(misses(8.99, 10, 0.025, 1.0));
  EXPECT_TRUE(misses(std::nan(""), 10, 0.025, 1.0));
}

TEST(Grid, CentreEstimateIsTheMeanOfFourCorners) {
  std::vector<double> values{1, 2, 3, 4, 5, 6};  // 2 rows x 3 columns
  EXPECT_DOUBLE_EQ(centre_estimate(values, 3, 0, 1), (2 + 3 + 5 + 6) / 4.0);
  EXPECT_THROW(centre_estimate(values, 3, 0, 2), islet::Error);
  EXPECT_THROW(centre_estimate(values, 3, 1, 0), islet::Error);
}

TEST(Grid, RefineAddsCentresUpToTheCap) {
  std::cout << "grid: refinement cap\n";
  std::vector<double> axis{1, 2, 4, 8};
  auto refined = refine(axis, {true, false, true}, 14);
  EXPECT_EQ(refined, (std::vector<double>{1, 1.5, 2, 4, 6, 8}));
  // one slot left: the widest marked interval wins, in either order of marks
  EXPECT_EQ(refine(axis, {true, false, true}, 5), (std::vector<double>{1, 2, 4, 6, 8}));
  EXPECT_EQ(refine({1, 5, 6, 8}, {true, false, true}, 5), (std::vector<double>{1, 3, 5, 6, 8}));
  EXPECT_EQ(refine(axis, {true, true, true}, 4), axis);
  EXPECT_THROW(refine(axis, {true}, 14), islet::Error);
}
