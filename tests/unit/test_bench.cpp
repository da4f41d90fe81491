// Engine benchmark helper tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <vector>

#include "app/bench.h"
#include "common/error.h"

using islet::app::runs_option;
using islet::app::spread_of;

TEST(Bench, RunsOptionRange) {
  std::cout << "bench: --runs at and just past its limits\n";
  EXPECT_EQ(runs_option(1), 1);
  EXPECT_EQ(runs_option(3), 3);
  EXPECT_EQ(runs_option(islet::app::kMaxBenchRuns), islet::app::kMaxBenchRuns);
  for (long long value : {0LL, -1LL, static_cast<long long>(islet::app::kMaxBenchRuns) + 1, 1LL << 40}) {
    try {
      runs_option(value);
      ADD_FAILURE() << "--runs " << value << " was accepted";
    } catch (const islet::Error& error) {
      std::cout << "bench: refused: " << error.what() << "\n";
      EXPECT_EQ(std::string(error.what()), "--runs " + std::to_string(value) + " is outside 1 to 100");
    }
  }
}

TEST(Bench, LeastAndMedianOddCount) {
  std::cout << "bench: least and median of three and five values in several orders\n";
  for (const std::vector<double>& values : {std::vector<double>{2.5, 9.0, 4.0}, std::vector<double>{4.0, 9.0, 2.5},
                                            std::vector<double>{9.0, 4.0, 2.5}, std::vector<double>{2.5, 4.0, 9.0}}) {
    auto spread = spread_of(values);
    EXPECT_EQ(spread.least, 2.5);
    EXPECT_EQ(spread.median, 4.0);
  }
  auto five = spread_of({0.91, 0.80, 0.95, 0.85, 0.93});
  EXPECT_EQ(five.least, 0.80);
  EXPECT_EQ(five.median, 0.91);
  auto one = spread_of({1.7});
  EXPECT_EQ(one.least, 1.7);
  EXPECT_EQ(one.median, 1.7);
}

TEST(Bench, LeastAndMedianEvenCount) {
  std::cout << "bench: least and median of two and four values in both orders\n";
  for (const std::vector<double>& values : {std::vector<double>{1.0, 5.0}, std::vector<double>{5.0, 1.0}}) {
    auto spread = spread_of(values);
    EXPECT_EQ(spread.least, 1.0);
    EXPECT_EQ(spread.median, 3.0);
  }
  for (const std::vector<double>& values :
       {std::vector<double>{8.0, 2.0, 6.0, 3.0}, std::vector<double>{3.0, 6.0, 2.0, 8.0}}) {
    auto spread = spread_of(values);
    EXPECT_EQ(spread.least, 2.0);
    EXPECT_EQ(spread.median, 4.5);
  }
}

TEST(Bench, LeastAndMedianRefuseBadInput) {
  std::cout << "bench: an empty list and values that are not finite\n";
  EXPECT_THROW(spread_of({}), islet::Error);
  EXPECT_THROW(spread_of({1.0, std::nan("")}), islet::Error);
  EXPECT_THROW(spread_of({std::numeric_limits<double>::infinity(), 1.0}), islet::Error);
  EXPECT_THROW(spread_of({1.0, -std::numeric_limits<double>::infinity()}), islet::Error);
}
