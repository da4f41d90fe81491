// SPICE number text
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>

#include "common/spice.h"

using islet::spice_number;

TEST(SpiceNumber, ScaleSuffixesInAnyCase) {
  EXPECT_DOUBLE_EQ(spice_number("2.5e-13"), 2.5e-13);
  EXPECT_DOUBLE_EQ(spice_number("0.5p"), 0.5e-12);
  EXPECT_DOUBLE_EQ(spice_number("19P"), 19e-12);
  EXPECT_DOUBLE_EQ(spice_number("1m"), 1e-3);
  EXPECT_DOUBLE_EQ(spice_number("1M"), 1e-3);
  EXPECT_DOUBLE_EQ(spice_number("1meg"), 1e6);
  EXPECT_DOUBLE_EQ(spice_number("1MEG"), 1e6);
  EXPECT_DOUBLE_EQ(spice_number("500u"), 500e-6);
  EXPECT_DOUBLE_EQ(spice_number("3n"), 3e-9);
  EXPECT_DOUBLE_EQ(spice_number("0.72f"), 0.72e-15);
  EXPECT_DOUBLE_EQ(spice_number("2k"), 2e3);
  EXPECT_DOUBLE_EQ(spice_number("4g"), 4e9);
  EXPECT_DOUBLE_EQ(spice_number("1t"), 1e12);
  EXPECT_DOUBLE_EQ(spice_number("-1e-05"), -1e-5);
}

TEST(SpiceNumber, UnitLettersAfterTheScaleAreIgnored) {
  EXPECT_DOUBLE_EQ(spice_number("10ohm"), 10);
  EXPECT_DOUBLE_EQ(spice_number("0.7V"), 0.7);
  EXPECT_DOUBLE_EQ(spice_number("5ps"), 5e-12);
  EXPECT_DOUBLE_EQ(spice_number("1.5fF"), 1.5e-15);
}

TEST(SpiceNumber, GarbledTextIsNotANumber) {
  EXPECT_TRUE(std::isnan(spice_number("")));
  EXPECT_TRUE(std::isnan(spice_number("stop")));
  EXPECT_TRUE(std::isnan(spice_number("p5")));
  EXPECT_TRUE(std::isnan(spice_number("10p+")));
  EXPECT_TRUE(std::isnan(spice_number("1.5x2")));
  EXPECT_TRUE(std::isnan(spice_number("{load}")));
}

TEST(SpiceNumber, DeckTextKeepsTenDigitsAndReadsBack) {
  EXPECT_EQ(islet::spice_text(6.66094e-16), "6.66094e-16");
  EXPECT_EQ(islet::spice_text(1e-12), "1e-12");
  EXPECT_EQ(islet::spice_text(0.7), "0.7");
  EXPECT_EQ(islet::spice_text(1.0 / 3), "0.3333333333");
  EXPECT_DOUBLE_EQ(islet::spice_number(islet::spice_text(4.48698e-9)), 4.48698e-9);
}

TEST(SpiceText, ExactTextReadsBackAndGeneralTextHasSixDigits) {
  std::cout << "[spice] exact and general number text\n";
  for (double value : {0.1, 1.0 / 3, 2.5e-13, -0.0029174, 46.08, 1e300})
    EXPECT_EQ(std::strtod(islet::exact_text(value).c_str(), nullptr), value) << islet::exact_text(value);
  EXPECT_EQ(islet::exact_text(0.25), "0.25");
  EXPECT_EQ(islet::general_text(1.0 / 3), "0.333333");
  EXPECT_EQ(islet::general_text(46.08), "46.08");
}
