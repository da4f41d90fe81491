// Liberty reader tests
#include <gtest/gtest.h>

#include <iostream>
#include <string>

#include "common/error.h"
#include "liberty/liberty.h"

using islet::Error;
using islet::liberty::Group;
using islet::liberty::parse;
using islet::liberty::parse_numbers;

namespace {

const char* kSample = R"(/* header comment
   over two lines */
library (sample_lib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7 ;
  // line comment
  voltage_map (VDD, 0.7);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, \
10");
  }
  cell (INVx1_TEST) {
    area : 0.04374
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( \
            "1.5, 2.5", \
            "3.5, 4.5" \
          );
        }
      }
    }
    pin (A) { direction : input; capacitance : 0.5; }
  }
}
)";

}  // namespace

TEST(LibertyReader, GroupsAndAttributes) {
  Group library = parse(kSample, "sample.lib");
  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.args.size(), 1u);
  EXPECT_EQ(library.args[0], "sample_lib");

  // Simple attributes, quoted and plain
  ASSERT_NE(library.attribute("delay_model"), nullptr);
  EXPECT_EQ(*library.attribute("delay_model"), "table_lookup");
  EXPECT_EQ(*library.attribute("time_unit"), "1ps");
  EXPECT_EQ(*library.attribute("nom_voltage"), "0.7");
  EXPECT_EQ(library.attribute("no_such"), nullptr);

  // Complex attributes
  const auto* load = library.complex_attribute("capacitive_load_unit");
  ASSERT_NE(load, nullptr);
  ASSERT_EQ(load->size(), 2u);
  EXPECT_EQ((*load)[0], "1");
  EXPECT_EQ((*load)[1], "ff");
  const auto* map = library.complex_attribute("voltage_map");
  ASSERT_NE(map, nullptr);
  EXPECT_EQ((*map)[1], "0.7");

  // Nested groups
  const Group* cell = library.child("cell", "INVx1_TEST");
  ASSERT_NE(cell, nullptr);
  ASSERT_NE(cell->attribute("area"), nullptr);
  EXPECT_EQ(*cell->attribute("area"), "0.04374");
  EXPECT_EQ(cell->children("pin").size(), 2u);
  const Group* y = cell->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(*y->attribute("function"), "!A");
  auto timings = y->children("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_TRUE(timings[0]->args.empty());
  const Group* a = cell->child("pin", "A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(*a->attribute("capacitance"), "0.5");
}

TEST(LibertyReader, BackslashContinuations) {
  Group library = parse(kSample, "sample.lib");
  const Group* templ = library.child("lu_table_template", "delay_template_2x2");
  ASSERT_NE(templ, nullptr);
  auto index = parse_numbers(templ->complex_attribute("index_1")->at(0), "index_1");
  ASSERT_EQ(index.size(), 2u);
  EXPECT_DOUBLE_EQ(index[1], 10);

  const Group* rise = library.child("cell", "INVx1_TEST")->child("pin", "Y")->children("timing")[0]->child(
      "cell_rise", "delay_template_2x2");
  ASSERT_NE(rise, nullptr);
  const auto* values = rise->complex_attribute("values");
  ASSERT_NE(values, nullptr);
  ASSERT_EQ(values->size(), 2u);
  EXPECT_EQ((*values)[1], "3.5, 4.5");
  auto table = islet::liberty::read_table(*rise, "sample.lib");
  EXPECT_DOUBLE_EQ(table.at(1, 1), 4.5);
}

TEST(LibertyReader, MissingBraceNamesTheLine) {
  const std::string text =
      "library (broken) {\n"      // 1
      "  cell (A) {\n"            // 2
      "    area : 1;\n"           // 3
      "    pin (Y) {\n"           // 4
      "      direction : output;\n"  // 5
      "  }\n"                     // 6
      "}\n";                      // 7
  try {
    parse(text, "broken.lib");
    FAIL() << "parse accepted a missing brace";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  " << message << "\n";
    EXPECT_NE(message.find("broken.lib:8"), std::string::npos) << message;
    EXPECT_NE(message.find("missing '}'"), std::string::npos) << message;
    EXPECT_NE(message.find("line 1"), std::string::npos) << message;
  }
}

TEST(LibertyReader, StrayBraceAndBadSyntaxThrow) {
  try {
    parse("library (x) {\n  a : 1;\n}\n}\n", "extra.lib");
    FAIL() << "parse accepted an extra brace";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("extra.lib:4"), std::string::npos) << error.what();
  }
  EXPECT_THROW(parse("library (x) {\n  a 1;\n}\n", "bad.lib"), Error);
  EXPECT_THROW(parse("library (x) {\n  a : \"open;\n}\n", "bad.lib"), Error);
  EXPECT_THROW(parse("library (x) {\n  /* open comment\n}\n", "bad.lib"), Error);
  EXPECT_THROW(parse("", "empty.lib"), Error);
}

TEST(LibertyReader, ParseNumbers) {
  auto numbers = parse_numbers("0.72, 1.44,2.88  5.76, 1e-3", "test");
  ASSERT_EQ(numbers.size(), 5u);
  EXPECT_DOUBLE_EQ(numbers[2], 2.88);
  EXPECT_DOUBLE_EQ(numbers[4], 1e-3);
  EXPECT_TRUE(parse_numbers("  ", "test").empty());
  try {
    parse_numbers("1, 2x, 3", "cell_rise values");
    FAIL() << "accepted 2x";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cell_rise values"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("2x"), std::string::npos);
  }
  EXPECT_THROW(parse_numbers("1, nan", "test"), Error);
}
