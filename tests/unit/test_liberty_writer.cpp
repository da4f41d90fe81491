// Liberty writer tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "common/error.h"
#include "liberty/liberty.h"

using islet::Error;
using namespace islet::liberty;

namespace {

void progress(const std::string& text) { std::cout << "[liberty writer] " << text << std::endl; }

const std::vector<double> kSlews{5, 20, 80};
const std::vector<double> kLoads{0.72, 2.88, 11.52};
const std::vector<double> kWideLoads{1, 4, 16};

// Made-up 3x3 table that grows along both axes
Table table(double base, double row_step, double column_step, const std::vector<double>& loads) {
  Table result;
  result.index1 = kSlews;
  result.index2 = loads;
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) result.values.push_back(base + row_step * i + column_step * j);
  return result;
}

LibraryHeader sample_header() {
  LibraryHeader header;
  header.name = "islet_test_R_TT";
  header.comment = "Written by the ISLET unit tests";
  header.nom_voltage = 0.7;
  header.nom_temperature = 25;
  header.nom_process = 1;
  header.operating_conditions = "PVT_0P7V_25C";
  return header;
}

// Inverting two-input cell: the A arc is unconditional, the B arc carries a state
CellModel sample_cell() {
  CellModel cell;
  cell.name = "NAND2_test";
  cell.area = 0.08748;
  cell.inputs = {{"A", 0.61, 0.625, 0.6175}, {"B", 0.58, 0.5975, 0.58875}};

  OutputPin output;
  output.name = "Y";
  output.function = "!(A * B)";
  output.max_capacitance = 11.52;

  TimingArc from_a;
  from_a.related_pin = "A";
  from_a.sense = "negative_unate";
  from_a.cell_rise = table(6.5, 4.25, 9.5, kLoads);
  from_a.rise_transition = table(8.75, 3.5, 20.25, kLoads);
  from_a.cell_fall = table(5.25, 3.75, 7.125, kLoads);
  from_a.fall_transition = table(6.125, 2.5, 15.75, kLoads);

  TimingArc from_b;
  from_b.related_pin = "B";
  from_b.when = "A";
  from_b.sdf_cond = "A";
  from_b.sense = "negative_unate";
  from_b.cell_rise = table(123.456789, 0.5, 1.25, kWideLoads);
  from_b.rise_transition = table(9.5, 3.25, 21.5, kWideLoads);
  from_b.cell_fall = table(5.75, 4.125, 7.5, kWideLoads);
  from_b.fall_transition = table(7.25, 2.75, 16.5, kWideLoads);
  output.timing = {from_a, from_b};

  PowerArc power_a;
  power_a.related_pin = "A";
  power_a.rise_power = table(0.121, 0.004, 0.002, kLoads);
  power_a.fall_power = table(-0.0231, 0.0015, 1.5e-05, kLoads);
  PowerArc power_b;
  power_b.related_pin = "B";
  power_b.when = "A";
  power_b.rise_power = table(0.13, 0.005, 0.0025, kLoads);
  power_b.fall_power = table(-3e-05, 0.001, 1.5e-05, kLoads);
  output.power = {power_a, power_b};

  cell.outputs = {output};
  cell.leakage = {{"(A * B)", 40.5}, {"(!A * B)", 52.25}, {"(A * !B)", 48.125},
                  {"(!A * !B)", 61.75}, {"", 50.65625}};
  return cell;
}

std::string write_sample() { return write_library(sample_header(), {sample_cell()}); }

// Run a command, returning its exit status and merged output
struct CommandResult {
  int status = -1;
  std::string output;
};

CommandResult run_command(const std::string& command) {
  CommandResult result;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return result;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
  int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

std::vector<std::string> lines_containing(const std::string& text,
                                          const std::vector<std::string>& words) {
  std::vector<std::string> found;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line))
    for (const auto& word : words)
      if (line.find(word) != std::string::npos) {
        found.push_back(line);
        break;
      }
  return found;
}

class LibertyWriterFiles : public ::testing::Test {
 protected:
  std::filesystem::path folder;

  void SetUp() override {
    std::string pattern = (std::filesystem::temp_directory_path() / "islet_liberty_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    folder = pattern;
  }

  // Keep the folder of a failing test for inspection
  void TearDown() override {
    if (HasFailure())
      std::cout << "[liberty writer] files kept in " << folder << std::endl;
    else
      std::filesystem::remove_all(folder);
  }

  std::string save(const std::string& name, const std::string& text) {
    auto path = folder / name;
    std::ofstream(path) << text;
    return path.string();
  }
};

void expect_close(double actual, double expected, const std::string& where) {
  EXPECT_NEAR(actual, expected, 1e-8 * std::max(1.0, std::fabs(expected))) << where;
}

void expect_throw_naming(const LibraryHeader& header, const std::vector<CellModel>& cells,
                         const std::string& fragment) {
  try {
    write_library(header, cells);
    ADD_FAILURE() << "no Error for " << fragment;
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos)
        << "message \"" << error.what() << "\" does not name \"" << fragment << "\"";
  }
}

}  // namespace

TEST(LibertyWriter, HeaderFollowsKitConventions) {
  progress("writing the sample library");
  std::string text = write_sample();

  EXPECT_EQ(text.rfind("/* Written by the ISLET unit tests */\n", 0), 0u);
  for (const char* expected :
       {"library (islet_test_R_TT) {", "delay_model : table_lookup;",
        "capacitive_load_unit (1,ff);", "time_unit : \"1ps\";", "current_unit : \"1mA\";",
        "leakage_power_unit : \"1pW\";", "pulling_resistance_unit : \"1kohm\";",
        "voltage_unit : \"1V\";", "voltage_map (VDD, 0.7);", "voltage_map (VSS, 0);",
        "input_threshold_pct_rise : 50;", "slew_upper_threshold_pct_fall : 90;",
        "slew_derate_from_library : 1;", "nom_temperature : 25;",
        "operating_conditions (PVT_0P7V_25C) {", "default_operating_conditions : PVT_0P7V_25C;",
        "input_voltage (default_VDD_VSS_input) {", "output_voltage (default_VDD_VSS_output) {",
        "lu_table_template (delay_template_3x3_1) {", "lu_table_template (delay_template_3x3_2) {",
        "power_lut_template (power_template_3x3_1) {", "pg_type : primary_power;",
        "pg_type : primary_ground;", "when : \"A\";", "sdf_cond : \"A\";",
        "timing_type : combinational;", "related_pg_pin : VDD;"})
    EXPECT_NE(text.find(expected), std::string::npos) << "missing: " << expected;

  // Two distinct load axes in delay tables, one in power tables
  EXPECT_EQ(text.find("delay_template_3x3_3"), std::string::npos);
  EXPECT_EQ(text.find("power_template_3x3_2"), std::string::npos);

  // Nine significant digits survive, and small values keep their exponent
  EXPECT_NE(text.find("123.456789"), std::string::npos);
  EXPECT_NE(text.find("\"-3e-05, -1.5e-05, 0\""), std::string::npos);
  for (const char* bad : {"nan", "inf", "NaN", "Inf"})
    EXPECT_EQ(text.find(bad), std::string::npos) << "found " << bad;
}

TEST(LibertyWriter, ParsesBackWithEveryNumber) {
  progress("parsing the written library with the ISLET reader");
  LibraryHeader header = sample_header();
  CellModel cell = sample_cell();
  Group root = parse(write_library(header, {cell}), "sample.lib");
  const Group* library = root.type == "library" ? &root : root.child("library", header.name);
  ASSERT_NE(library, nullptr);
  ASSERT_EQ(library->args.size(), 1u);
  EXPECT_EQ(library->args[0], header.name);

  // Header numbers
  auto header_number = [&](const std::string& name, double expected) {
    const std::string* text = library->attribute(name);
    ASSERT_NE(text, nullptr) << name;
    expect_close(std::stod(*text), expected, name);
  };
  header_number("nom_voltage", 0.7);
  header_number("nom_temperature", 25);
  header_number("nom_process", 1);
  header_number("slew_derate_from_library", 1);
  header_number("input_threshold_pct_rise", 50);
  header_number("output_threshold_pct_fall", 50);
  header_number("slew_lower_threshold_pct_rise", 10);
  header_number("slew_upper_threshold_pct_fall", 90);

  int voltage_maps = 0;
  for (const auto& [name, values] : library->complex)
    if (name == "voltage_map") {
      ASSERT_EQ(values.size(), 2u);
      expect_close(std::stod(values[1]), values[0] == "VDD" ? 0.7 : 0.0, "voltage_map");
      ++voltage_maps;
    }
  EXPECT_EQ(voltage_maps, 2);

  // Cell, pins and leakage
  const Group* cell_group = library->child("cell", cell.name);
  ASSERT_NE(cell_group, nullptr);
  ASSERT_NE(cell_group->attribute("area"), nullptr);
  expect_close(std::stod(*cell_group->attribute("area")), cell.area, "area");

  auto leakage = cell_group->children("leakage_power");
  ASSERT_EQ(leakage.size(), cell.leakage.size());
  for (size_t i = 0; i < leakage.size(); ++i) {
    expect_close(std::stod(*leakage[i]->attribute("value")), cell.leakage[i].value, "leakage");
    const std::string* when = leakage[i]->attribute("when");
    EXPECT_EQ(when ? *when : std::string(), cell.leakage[i].when);
  }

  for (const auto& pin : cell.inputs) {
    const Group* pin_group = cell_group->child("pin", pin.name);
    ASSERT_NE(pin_group, nullptr) << pin.name;
    EXPECT_EQ(*pin_group->attribute("direction"), "input");
    expect_close(std::stod(*pin_group->attribute("capacitance")), pin.capacitance, pin.name);
    expect_close(std::stod(*pin_group->attribute("rise_capacitance")), pin.rise_capacitance,
                 pin.name);
    expect_close(std::stod(*pin_group->attribute("fall_capacitance")), pin.fall_capacitance,
                 pin.name);
  }

  // Every table value of every arc
  auto compare = [](const Group& group, const Table& expected, const std::string& where) {
    Table actual = read_table(group, where);
    ASSERT_EQ(actual.index1.size(), expected.index1.size()) << where;
    ASSERT_EQ(actual.index2.size(), expected.index2.size()) << where;
    ASSERT_EQ(actual.values.size(), expected.values.size()) << where;
    for (size_t i = 0; i < expected.index1.size(); ++i)
      expect_close(actual.index1[i], expected.index1[i], where + " index_1");
    for (size_t i = 0; i < expected.index2.size(); ++i)
      expect_close(actual.index2[i], expected.index2[i], where + " index_2");
    for (size_t i = 0; i < expected.values.size(); ++i)
      expect_close(actual.values[i], expected.values[i], where + " value " + std::to_string(i));
  };

  const OutputPin& output = cell.outputs[0];
  const Group* output_group = cell_group->child("pin", output.name);
  ASSERT_NE(output_group, nullptr);
  EXPECT_EQ(*output_group->attribute("function"), output.function);
  expect_close(std::stod(*output_group->attribute("max_capacitance")), output.max_capacitance,
               "max_capacitance");

  auto timing = output_group->children("timing");
  ASSERT_EQ(timing.size(), output.timing.size());
  for (size_t k = 0; k < timing.size(); ++k) {
    const TimingArc& arc = output.timing[k];
    const Group& group = *timing[k];
    std::string where = "timing " + arc.related_pin;
    EXPECT_EQ(*group.attribute("related_pin"), arc.related_pin);
    EXPECT_EQ(*group.attribute("timing_sense"), arc.sense);
    const std::string* when = group.attribute("when");
    const std::string* sdf_cond = group.attribute("sdf_cond");
    EXPECT_EQ(when ? *when : std::string(), arc.when);
    EXPECT_EQ(sdf_cond ? *sdf_cond : std::string(), arc.sdf_cond);
    ASSERT_EQ(group.children("cell_rise").size(), 1u);
    compare(*group.children("cell_rise")[0], arc.cell_rise, where + " cell_rise");
    compare(*group.children("rise_transition")[0], arc.rise_transition, where + " rise_transition");
    compare(*group.children("cell_fall")[0], arc.cell_fall, where + " cell_fall");
    compare(*group.children("fall_transition")[0], arc.fall_transition, where + " fall_transition");
  }

  auto power = output_group->children("internal_power");
  ASSERT_EQ(power.size(), output.power.size());
  for (size_t k = 0; k < power.size(); ++k) {
    const PowerArc& arc = output.power[k];
    const Group& group = *power[k];
    std::string where = "internal_power " + arc.related_pin;
    EXPECT_EQ(*group.attribute("related_pin"), arc.related_pin);
    const std::string* when = group.attribute("when");
    EXPECT_EQ(when ? *when : std::string(), arc.when);
    ASSERT_EQ(group.children("rise_power").size(), 1u);
    compare(*group.children("rise_power")[0], arc.rise_power, where + " rise_power");
    compare(*group.children("fall_power")[0], arc.fall_power, where + " fall_power");
  }
}

TEST_F(LibertyWriterFiles, OpenStaReadsWithoutWarning) {
  std::string lib = save("sample.lib", write_sample());
  std::string script = save("read.tcl",
                            "read_liberty {" + lib + "}\n"
                            "report_lib_cell islet_test_R_TT/NAND2_test\n"
                            "puts \"lib cells [llength [get_lib_cells islet_test_R_TT/*]]\"\n");
  progress("running OpenSTA on " + lib);
  CommandResult result = run_command("sta -no_init -exit '" + script + "'");
  std::cout << result.output;

  EXPECT_EQ(result.status, 0);
  EXPECT_TRUE(lines_containing(result.output, {"Warning", "Error"}).empty());
  EXPECT_NE(result.output.find("lib cells 1"), std::string::npos);
  EXPECT_NE(result.output.find("when A"), std::string::npos);
}

TEST_F(LibertyWriterFiles, OpenStaCatchesBrokenTable) {
  // Guard the check above: a table with a short row must produce a warning
  std::string text = write_sample();
  std::string row = "\"6.5, 16, 25.5\"";
  auto at = text.find(row);
  ASSERT_NE(at, std::string::npos);
  text.replace(at, row.size(), "\"6.5, 16\"");
  std::string lib = save("broken.lib", text);
  std::string script = save("read.tcl", "read_liberty {" + lib + "}\n");
  progress("running OpenSTA on a deliberately broken copy");
  CommandResult result = run_command("sta -no_init -exit '" + script + "'");
  EXPECT_FALSE(lines_containing(result.output, {"Warning", "Error"}).empty()) << result.output;
}

TEST_F(LibertyWriterFiles, YosysReads) {
  std::string lib = save("sample.lib", write_sample());
  progress("running Yosys on " + lib);
  CommandResult result = run_command("yosys -p 'read_liberty -lib " + lib + "'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(lines_containing(result.output, {"ERROR"}).empty()) << result.output;
  for (const auto& line : lines_containing(result.output, {"Warning"}))
    progress("Yosys: " + line);
}

TEST(LibertyWriter, NonFiniteValuesThrow) {
  progress("non-finite values");
  const double nan = std::nan("");
  const double inf = std::numeric_limits<double>::infinity();
  LibraryHeader header = sample_header();

  CellModel cell = sample_cell();
  cell.outputs[0].timing[1].cell_fall.values[4] = nan;
  expect_throw_naming(header, {cell}, "cell_fall");

  cell = sample_cell();
  cell.outputs[0].power[0].fall_power.values[8] = -inf;
  expect_throw_naming(header, {cell}, "fall_power");

  cell = sample_cell();
  cell.outputs[0].timing[0].rise_transition.index2[2] = inf;
  expect_throw_naming(header, {cell}, "rise_transition");

  cell = sample_cell();
  cell.inputs[1].fall_capacitance = nan;
  expect_throw_naming(header, {cell}, "pin B");

  cell = sample_cell();
  cell.leakage[4].value = nan;
  expect_throw_naming(header, {cell}, "leakage");

  cell = sample_cell();
  cell.area = nan;
  expect_throw_naming(header, {cell}, "area");

  header.nom_temperature = nan;
  expect_throw_naming(header, {sample_cell()}, "nom_temperature");
}

TEST(LibertyWriter, GarbledModelThrows) {
  progress("garbled models");
  LibraryHeader header = sample_header();
  CellModel cell = sample_cell();

  cell.outputs[0].timing[0].cell_rise.values.pop_back();
  expect_throw_naming(header, {cell}, "8 values for a 3x3 table");

  cell = sample_cell();
  cell.outputs[0].timing[0].cell_rise.index1 = {5, 20, 20};
  expect_throw_naming(header, {cell}, "does not increase");

  cell = sample_cell();
  cell.outputs[0].timing[0].cell_rise = Table();
  expect_throw_naming(header, {cell}, "empty index");

  cell = sample_cell();
  cell.outputs[0].timing[1].related_pin = "C";
  expect_throw_naming(header, {cell}, "not an input");

  cell = sample_cell();
  cell.outputs[0].power[1].related_pin = "Y";
  expect_throw_naming(header, {cell}, "not an input");

  cell = sample_cell();
  cell.outputs[0].timing[0].sense = "negative";
  expect_throw_naming(header, {cell}, "unateness");

  cell = sample_cell();
  cell.outputs[0].timing[1].when = "A\"";
  expect_throw_naming(header, {cell}, "quote");

  cell = sample_cell();
  cell.inputs[1].name = "A";
  expect_throw_naming(header, {cell}, "appears twice");

  cell = sample_cell();
  cell.outputs[0].function.clear();
  expect_throw_naming(header, {cell}, "no function");

  cell = sample_cell();
  cell.outputs.clear();
  expect_throw_naming(header, {cell}, "no output");

  cell = sample_cell();
  cell.name = "NAND2 test";
  expect_throw_naming(header, {cell}, "identifier");

  expect_throw_naming(header, {}, "no cells");
  expect_throw_naming(header, {sample_cell(), sample_cell()}, "appears twice");

  LibraryHeader bad = sample_header();
  bad.comment = "closes */ early";
  expect_throw_naming(bad, {sample_cell()}, "*/");

  bad = sample_header();
  bad.operating_conditions.clear();
  expect_throw_naming(bad, {sample_cell()}, "operating conditions");

  bad = sample_header();
  bad.capacitive_load_unit = "1ff";
  expect_throw_naming(bad, {sample_cell()}, "capacitive_load_unit");
}

TEST(LibertyWriter, LimitsJustPast) {
  progress("limits and the case just past each");
  LibraryHeader header = sample_header();
  CellModel cell = sample_cell();

  header.slew_upper_threshold_pct_rise = 100;
  EXPECT_NO_THROW(write_library(header, {cell}));
  header.slew_upper_threshold_pct_rise = 100.5;
  expect_throw_naming(header, {cell}, "slew_upper_threshold_pct_rise");

  header = sample_header();
  header.slew_lower_threshold_pct_fall = 89.5;
  EXPECT_NO_THROW(write_library(header, {cell}));
  header.slew_lower_threshold_pct_fall = 90;
  expect_throw_naming(header, {cell}, "fall slew thresholds");

  header = sample_header();
  header.slew_derate_from_library = 0.6;
  EXPECT_NO_THROW(write_library(header, {cell}));
  header.slew_derate_from_library = 0;
  expect_throw_naming(header, {cell}, "slew_derate_from_library");

  header = sample_header();
  header.nom_voltage = 0;
  expect_throw_naming(header, {cell}, "nominal voltage");

  header = sample_header();
  cell.outputs[0].max_capacitance = 0;
  expect_throw_naming(header, {cell}, "max_capacitance");

  cell = sample_cell();
  cell.inputs[0].capacitance = 0;
  EXPECT_NO_THROW(write_library(header, {cell}));
  cell.inputs[0].capacitance = -1e-6;
  expect_throw_naming(header, {cell}, "negative capacitance");
}
