// Configuration reader and --jobs tests
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "app/config.h"
#include "common/error.h"
#include "common/files.h"

namespace fs = std::filesystem;
using islet::app::Config;
using islet::app::load_config;

namespace {

// Good configuration, one key a line, so a key's line number is its index plus one
const std::vector<std::string> kGood = {
    "kit = \"asap7\"",
    "build = \"build\"",
    "jobs = 0",
    "[cells]",
    "names = [\"INVx1\", \"NAND2xp5\"]",
    "flavours = [\"R\", \"L\", \"SL\"]",
    "corners = [\"TT\", \"FF\", \"SS\"]",
    "liberty_sample = [\"INVx1\"]",
    "[sample.ci]",
    "cells = [\"INVx1_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_SL\"]",
    "[char]",
    "initial_points = 8",
    "max_points = 14",
    "passes = 3",
    "bound_pct = 5",
    "bound_ps = 2",
    "step_ps = 0.15",
    "step_per_slew = 0.02",
    "step_max_ps = 0.25",
    "step_per_load_ps = 1.5",
    "settle_base_ps = 100",
    "settle_per_load_ps = 1500",
    "settle_margin = 1.25",
    "[nets]",
    "sections = 10",
    "seed = 7",
    "holdout_from_um = 20",
    "holdout_to_um = 160",
    "[[nets.group]]",
    "driver = \"INVx1_ASAP7_75t_R\"",
    "receiver = \"INVx1_ASAP7_75t_R\"",
    "layer = \"M2\"",
    "spacing_um = 0.018",
    "tuning_um = [40]",
    "holdout = 2",
};

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("islet_config_" + std::to_string(getpid())) / name;
  fs::create_directories(folder);
  return folder;
}

// Index of a dotted key's line in a configuration: its table header, then the key
size_t index_of(const std::vector<std::string>& lines, const std::string& dotted) {
  const auto dot = dotted.rfind('.');
  const std::string table = dot == std::string::npos ? "" : dotted.substr(0, dot);
  const std::string key = dot == std::string::npos ? dotted : dotted.substr(dot + 1);
  bool inside = table.empty();
  for (size_t index = 0; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    if (!line.empty() && line[0] == '[') {
      if (!table.empty() && inside) break;
      inside = line == "[" + table + "]" || line == "[[" + table + "]]";
      if (table.empty()) break;
      continue;
    }
    if (inside && line.rfind(key + " =", 0) == 0) return index;
  }
  throw std::runtime_error("test configuration has no key " + dotted);
}

int line_of(const std::string& dotted) { return static_cast<int>(index_of(kGood, dotted)) + 1; }

std::vector<std::string> with(std::vector<std::string> lines, const std::string& dotted, const std::string& value) {
  const size_t index = index_of(lines, dotted);
  const auto dot = dotted.rfind('.');
  lines[index] = (dot == std::string::npos ? dotted : dotted.substr(dot + 1)) + " = " + value;
  return lines;
}

std::vector<std::string> without(std::vector<std::string> lines, const std::string& dotted) {
  lines.erase(lines.begin() + static_cast<long>(index_of(lines, dotted)));
  return lines;
}

std::vector<std::string> inserted(std::vector<std::string> lines, size_t index, const std::string& line) {
  lines.insert(lines.begin() + static_cast<long>(index), line);
  return lines;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

// Write islet.toml into its own folder and return its path
std::string written(const std::string& name, const std::string& text) {
  const fs::path path = scratch(name) / "islet.toml";
  std::ofstream(path) << text;
  return path.string();
}

// Message of load_config on a configuration, or "" when it loads
std::string error_of(const std::string& path) {
  try {
    load_config(path);
  } catch (const islet::Error& error) {
    return error.what();
  } catch (const std::exception& error) {
    return std::string("not an islet::Error: ") + error.what();
  }
  return "";
}

std::string error_of_lines(const std::string& name, const std::vector<std::string>& lines) {
  return error_of(written(name, joined(lines)));
}

// Message without the scratch folder, for the progress lines
std::string shown(const std::string& message, const std::string& path) {
  if (message.empty()) return "(loaded)";
  if (message.rfind(path, 0) == 0) return "islet.toml" + message.substr(path.size());
  return message;
}

// Expect exactly this message, after the file and line
void expect_message(const std::string& name, const std::vector<std::string>& lines, int line,
                    const std::string& message) {
  const std::string path = written(name, joined(lines));
  const std::string expected = path + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + message;
  const std::string actual = error_of(path);
  EXPECT_EQ(actual, expected);
  std::cout << "  " << name << ": " << shown(actual, path) << "\n";
}

std::string number_text(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

struct Outcome {
  int status = -1;
  std::string output;
};

// Run the islet binary with a configuration; arguments go before and after --config
Outcome run_islet(const std::string& name, const std::vector<std::string>& lines, const std::string& arguments) {
  const fs::path folder = scratch(name);
  auto config = with(lines, "build", "\"" + (folder / "build").string() + "\"");
  const fs::path config_path = folder / "islet.toml";
  std::ofstream(config_path) << joined(config);
  const fs::path log = folder / "islet.out";
  const std::string command = std::string(ISLET_BINARY) + " --config " + config_path.string() + " " + arguments +
                              " > " + log.string() + " 2>&1";
  Outcome outcome;
  const int raw = std::system(command.c_str());
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.output = islet::read_file(log.string());
  return outcome;
}

// Expected range of every numeric key
struct Range {
  std::string key;
  bool integer;
  double low, high;
  std::string text;  // as in the message
};

const std::vector<Range> kRanges = {
    {"jobs", true, 0, 256, "0 to 256"},
    {"char.initial_points", true, 2, 32, "2 to 32"},
    {"char.max_points", true, 2, 64, "2 to 64"},
    {"char.passes", true, 0, 10, "0 to 10"},
    {"char.bound_pct", false, 0.1, 25, "0.1 to 25"},
    {"char.bound_ps", false, 0.1, 50, "0.1 to 50"},
    {"char.step_ps", false, 0.05, 5, "0.05 to 5"},
    {"char.step_per_slew", false, 0, 0.5, "0 to 0.5"},
    {"char.step_max_ps", false, 0.05, 5, "0.05 to 5"},
    {"char.step_per_load_ps", false, 0, 5, "0 to 5"},
    {"char.settle_base_ps", false, 10, 5000, "10 to 5000"},
    {"char.settle_per_load_ps", false, 100, 50000, "100 to 50000"},
    {"char.settle_margin", false, 1, 4, "1 to 4"},
    {"nets.sections", true, 1, 100, "1 to 100"},
    {"nets.seed", true, 0, 9e15, "0 to 9e+15"},
    {"nets.holdout_from_um", false, 1, 10000, "1 to 10000"},
    {"nets.holdout_to_um", false, 1, 10000, "1 to 10000"},
    {"nets.group.spacing_um", false, 0.001, 10, "0.001 to 10"},
    {"nets.group.holdout", true, 0, 50, "0 to 50"},
};

// Line of the header of a key's table
int header_line_of(const std::string& dotted) {
  const std::string table = dotted.substr(0, dotted.rfind('.'));
  for (size_t index = 0; index < kGood.size(); ++index)
    if (kGood[index] == "[" + table + "]" || kGood[index] == "[[" + table + "]]") return static_cast<int>(index) + 1;
  throw std::runtime_error("test configuration has no table " + table);
}

}  // namespace

TEST(Config, GoodFileLoads) {
  std::cout << "config: good file\n";
  const std::string path = written("good", joined(kGood));
  ASSERT_EQ(error_of(path), "");
  const Config config = load_config(path);
  EXPECT_EQ(config.kit, "asap7");
  EXPECT_EQ(config.jobs, 0);
  EXPECT_EQ(config.corners, (std::vector<std::string>{"TT", "FF", "SS"}));
  EXPECT_EQ(config.samples.at("ci").size(), 2u);
  EXPECT_EQ(config.liberty_sample, std::vector<std::string>{"INVx1"});
  EXPECT_EQ(config.source, path);
  EXPECT_EQ(config.char_settings.initial_points, 8);
  EXPECT_EQ(config.char_settings.max_points, 14u);
  EXPECT_DOUBLE_EQ(config.char_settings.bound_fraction, 0.05);
  EXPECT_DOUBLE_EQ(config.char_settings.settle_margin, 1.25);
}

TEST(Config, ProjectFileLoads) {
  std::cout << "config: islet.toml of the project\n";
  EXPECT_EQ(error_of(std::string(ISLET_SOURCE_DIR) + "/islet.toml"), "");
}

TEST(Config, UnknownKeys) {
  std::cout << "config: unknown keys at the top level and in each table\n";
  expect_message("unknown_top", inserted(kGood, 3, "jbos = 2"), 4, "unknown key jbos");
  expect_message("unknown_table", inserted(kGood, 3, "[chars]"), 4, "unknown key chars");
  expect_message("unknown_cells", inserted(kGood, 7, "namez = [\"INVx2\"]"), 8, "unknown key cells.namez");
  expect_message("unknown_sample", inserted(kGood, 9, "celss = [\"INVx2\"]"), 10,
                 "unknown key sample.ci.celss");
  expect_message("unknown_char", inserted(kGood, 13, "max_passes = 4"), 14, "unknown key char.max_passes");
  expect_message("unknown_dotted", inserted(kGood, 13, "refine.passes = 4"), 14, "unknown key char.refine");
}

TEST(Config, GarbledFileFails) {
  std::cout << "config: garbled TOML names the line and column\n";
  const std::string path = written("garbled", joined(with(kGood, "char.passes", "= 3")));
  const std::string message = error_of(path);
  EXPECT_TRUE(contains(message, path + ":" + std::to_string(line_of("char.passes")) + ":10: ")) << message;
  std::cout << "  " << shown(message, path) << "\n";

  const std::string bracket = written("bracket", joined(with(kGood, "cells.corners", "[\"TT\", \"FF\"")));
  const std::string bracket_message = error_of(bracket);
  EXPECT_TRUE(contains(bracket_message, bracket + ":" + std::to_string(line_of("cells.corners") + 1) + ":"))
      << bracket_message;
  std::cout << "  " << shown(bracket_message, bracket) << "\n";

  const std::string missing = (scratch("nofile") / "islet.toml").string();
  const std::string missing_message = error_of(missing);
  EXPECT_TRUE(contains(missing_message, missing + ": ")) << missing_message;
  std::cout << "  " << shown(missing_message, missing) << "\n";
}

TEST(Config, AFolderOrMissingFileIsNamed) {
  std::cout << "config: a folder and a missing file in place of islet.toml\n";
  const std::string folder = scratch("folder").string();
  EXPECT_EQ(error_of(folder), folder + " is a folder, not a configuration file (give the file with --config FILE)");
  const std::string missing = folder + "/islet.toml";
  EXPECT_EQ(error_of(missing), "cannot read " + missing + ": No such file or directory");
  std::cout << "  " << error_of(folder) << "\n  " << error_of(missing) << "\n";
}

TEST(Config, MissingKeysFail) {
  std::cout << "config: every missing key is named\n";
  for (const std::string key : {"kit", "build"})
    expect_message("missing_" + key, without(kGood, key), 0, "missing key " + key);
  expect_message("missing_jobs", without(kGood, "jobs"), 0, "missing key jobs (an integer from 0 to 256)");
  for (const std::string key : {"cells.names", "cells.flavours", "cells.corners"})
    expect_message("missing_" + key, without(kGood, key), line_of("cells.names") - 1, "missing key " + key);
  expect_message("missing_sample", without(kGood, "sample.ci.cells"), line_of("sample.ci.cells") - 1,
                 "missing key sample.ci.cells");
  for (const auto& range : kRanges) {
    if (range.key == "jobs") continue;
    expect_message("missing_" + range.key, without(kGood, range.key), header_line_of(range.key),
                   "missing key " + range.key + " (" + (range.integer ? "an integer" : "a number") + " from " +
                       range.text + ")");
  }

  // whole tables
  std::vector<std::string> no_char(kGood.begin(), kGood.begin() + line_of("char.initial_points") - 2);
  expect_message("missing_char", no_char, 0, "missing key char");
  std::vector<std::string> no_cells(kGood.begin(), kGood.begin() + 3);
  no_cells.insert(no_cells.end(), kGood.begin() + 8, kGood.end());
  expect_message("missing_cells", no_cells, 0, "missing key cells");
}

TEST(Config, NumericRangesHoldAtEachEnd) {
  std::cout << "config: each numeric key at and just past each end of its range\n";
  ASSERT_EQ(islet::app::limits().size(), kRanges.size());

  // Loose enough that the points and the step bounds reach their ends alone
  const auto base = with(with(with(with(with(with(kGood, "char.initial_points", "2"), "char.max_points", "64"),
                                             "char.step_ps", "0.05"),
                                        "char.step_max_ps", "5"),
                              "nets.holdout_from_um", "1"),
                         "nets.holdout_to_um", "10000");
  for (const auto& range : kRanges) {
    const int line = line_of(range.key);
    const std::string low = range.integer ? std::to_string(static_cast<long long>(range.low)) : number_text(range.low);
    const std::string high =
        range.integer ? std::to_string(static_cast<long long>(range.high)) : number_text(range.high);
    const std::string below = range.integer ? std::to_string(static_cast<long long>(range.low) - 1)
                                            : number_text(std::nextafter(range.low, -INFINITY));
    const std::string above = range.integer ? std::to_string(static_cast<long long>(range.high) + 1)
                                            : number_text(std::nextafter(range.high, INFINITY));
    std::cout << "  " << range.key << ": " << below << " " << low << " " << high << " " << above << "\n";

    EXPECT_EQ(error_of_lines("low_" + range.key, with(base, range.key, low)), "") << range.key << " = " << low;
    EXPECT_EQ(error_of_lines("high_" + range.key, with(base, range.key, high)), "") << range.key << " = " << high;
    for (const auto& outside : {below, above}) {
      const std::string path = written("outside_" + range.key, joined(with(base, range.key, outside)));
      const std::string message = error_of(path);
      const std::string head = path + ":" + std::to_string(line) + ": " + range.key + " = ";
      EXPECT_EQ(message.rfind(head, 0), 0u) << message;
      EXPECT_TRUE(contains(message, " is outside " + range.text)) << message;
      if (range.integer) {
        EXPECT_EQ(message, head + outside + " is outside " + range.text);
      }
    }
  }
}

TEST(Config, NumbersOfTheIssue) {
  std::cout << "config: the values of the issue\n";
  expect_message("max_points_negative", with(kGood, "char.max_points", "-1"), line_of("char.max_points"),
                 "char.max_points = -1 is outside 2 to 64");
  expect_message("initial_points_float", with(kGood, "char.initial_points", "1e6"), line_of("char.initial_points"),
                 "char.initial_points = 1e+06 must be an integer from 2 to 32");
  expect_message("initial_points_huge", with(kGood, "char.initial_points", "1000000"),
                 line_of("char.initial_points"), "char.initial_points = 1000000 is outside 2 to 32");
  expect_message("bound_huge", with(kGood, "char.bound_ps", "1e300"), line_of("char.bound_ps"),
                 "char.bound_ps = 1e+300 is outside 0.1 to 50");
  expect_message("passes_float", with(kGood, "char.passes", "1e9"), line_of("char.passes"),
                 "char.passes = 1e+09 must be an integer from 0 to 10");
  expect_message("passes_huge", with(kGood, "char.passes", "1000000000"), line_of("char.passes"),
                 "char.passes = 1000000000 is outside 0 to 10");
  expect_message("jobs_negative", with(kGood, "jobs", "-4"), line_of("jobs"), "jobs = -4 is outside 0 to 256");
  expect_message("jobs_huge", with(kGood, "jobs", "100000"), line_of("jobs"), "jobs = 100000 is outside 0 to 256");
}

TEST(Config, WrongTypesFail) {
  std::cout << "config: wrong types and non-finite numbers\n";
  expect_message("integer_as_float", with(kGood, "char.passes", "3.0"), line_of("char.passes"),
                 "char.passes = 3.0 must be an integer from 0 to 10");
  expect_message("integer_as_bool", with(kGood, "char.passes", "true"), line_of("char.passes"),
                 "char.passes = true must be an integer from 0 to 10");
  expect_message("number_as_string", with(kGood, "char.bound_pct", "\"5\""), line_of("char.bound_pct"),
                 "char.bound_pct = \"5\" must be a number from 0.1 to 25");
  expect_message("jobs_as_list", with(kGood, "jobs", "[2]"), line_of("jobs"),
                 "jobs = [2] must be an integer from 0 to 256");
  expect_message("step_inf", with(kGood, "char.step_ps", "inf"), line_of("char.step_ps"),
                 "char.step_ps = inf must be a finite number from 0.05 to 5");
  expect_message("step_nan", with(kGood, "char.step_ps", "nan"), line_of("char.step_ps"),
                 "char.step_ps = nan must be a finite number from 0.05 to 5");
  expect_message("margin_minus_inf", with(kGood, "char.settle_margin", "-inf"), line_of("char.settle_margin"),
                 "char.settle_margin = -inf must be a finite number from 1 to 4");
  expect_message("kit_number", with(kGood, "kit", "7"), line_of("kit"), "kit = 7 must be a non-empty string");
  expect_message("kit_empty", with(kGood, "kit", "\"\""), line_of("kit"), "kit = \"\" must be a non-empty string");
  expect_message("build_empty", with(kGood, "build", "\"\""), line_of("build"),
                 "build = \"\" must be a non-empty string");
  expect_message("names_string", with(kGood, "cells.names", "\"INVx1\""), line_of("cells.names"),
                 "cells.names must be a list of strings");
  expect_message("corners_number", with(kGood, "cells.corners", "[\"TT\", 5]"), line_of("cells.corners"),
                 "cells.corners[1] = 5 must be a non-empty string");
  expect_message("names_empty_entry", with(kGood, "cells.names", "[\"INVx1\", \"\"]"), line_of("cells.names"),
                 "cells.names[1] = \"\" must be a non-empty string");
  expect_message("corners_empty", with(kGood, "cells.corners", "[]"), line_of("cells.corners"),
                 "cells.corners is empty");
  std::vector<std::string> char_number(kGood.begin(), kGood.begin() + line_of("char.initial_points") - 2);
  expect_message("char_not_table", inserted(char_number, 3, "char = 5"), 4, "char must be a table");
}

TEST(Config, CrossChecksNameTheKeys) {
  std::cout << "config: max_points against initial_points, step_max_ps against step_ps, settle_margin against 1\n";
  expect_message("max_below_initial", with(kGood, "char.max_points", "7"), line_of("char.max_points"),
                 "char.max_points = 7 is below char.initial_points = 8");
  EXPECT_EQ(error_of_lines("max_equals_initial", with(kGood, "char.max_points", "8")), "");
  const std::string under = number_text(std::nextafter(0.15, 0.0)), over = number_text(std::nextafter(0.25, 1.0));
  expect_message("step_max_below_step", with(kGood, "char.step_max_ps", under), line_of("char.step_max_ps"),
                 "char.step_max_ps = " + under + " is below char.step_ps = 0.15");
  expect_message("step_above_step_max", with(kGood, "char.step_ps", over), line_of("char.step_max_ps"),
                 "char.step_max_ps = 0.25 is below char.step_ps = " + over);
  EXPECT_EQ(error_of_lines("step_max_equals_step", with(kGood, "char.step_max_ps", "0.15")), "");
  expect_message("margin_below_one", with(kGood, "char.settle_margin", "0.9"), line_of("char.settle_margin"),
                 "char.settle_margin = 0.9 is outside 1 to 4");
}

TEST(Config, RepeatedEntriesFail) {
  std::cout << "config: a repeated entry in any list\n";
  expect_message("repeated_name", with(kGood, "cells.names", "[\"INVx1\", \"NAND2xp5\", \"INVx1\"]"),
                 line_of("cells.names"), "cells.names repeats INVx1");
  expect_message("repeated_flavour", with(kGood, "cells.flavours", "[\"R\", \"L\", \"R\"]"),
                 line_of("cells.flavours"), "cells.flavours repeats R");
  expect_message("repeated_corner", with(kGood, "cells.corners", "[\"TT\", \"FF\", \"TT\"]"),
                 line_of("cells.corners"), "cells.corners repeats TT");
  expect_message("repeated_sample_cell",
                 with(kGood, "sample.ci.cells", "[\"INVx1_ASAP7_75t_R\",\n  \"INVx1_ASAP7_75t_R\"]"),
                 line_of("sample.ci.cells") + 1, "sample.ci.cells repeats INVx1_ASAP7_75t_R");
}

TEST(Config, LibertySampleNamesCellsOfTheRun) {
  std::cout << "config: cells.liberty_sample inside cells.names, and optional\n";
  expect_message("sample_outside_names", with(kGood, "cells.liberty_sample", "[\"INVx1\", \"XOR2xp5\"]"),
                 line_of("cells.liberty_sample"), "cells.liberty_sample names XOR2xp5, which is not in cells.names");
  expect_message("sample_repeat", with(kGood, "cells.liberty_sample", "[\"INVx1\", \"INVx1\"]"),
                 line_of("cells.liberty_sample"), "cells.liberty_sample repeats INVx1");
  expect_message("sample_not_list", with(kGood, "cells.liberty_sample", "\"INVx1\""), line_of("cells.liberty_sample"),
                 "cells.liberty_sample must be a list of strings");
  const std::string path = written("sample_absent", joined(without(kGood, "cells.liberty_sample")));
  ASSERT_EQ(error_of(path), "");
  EXPECT_TRUE(load_config(path).liberty_sample.empty());
}

TEST(Config, UnknownFlavoursAndCornersFail) {
  std::cout << "config: flavours and corners outside the kit's\n";
  expect_message("unknown_flavour", with(kGood, "cells.flavours", "[\"R\", \"XL\"]"), line_of("cells.flavours"),
                 "unknown flavour XL in cells.flavours (the kit has R, L, SL)");
  expect_message("unknown_corner", with(kGood, "cells.corners", "[\"TT\", \"TC\"]"), line_of("cells.corners"),
                 "unknown corner TC in cells.corners (the kit has TT, FF, SS)");
  expect_message("lower_case_corner", with(kGood, "cells.corners", "[\"tt\"]"), line_of("cells.corners"),
                 "unknown corner tt in cells.corners (the kit has TT, FF, SS)");
  expect_message("sample_flavour", with(kGood, "sample.ci.cells", "[\"INVx1_ASAP7_75t_XL\"]"),
                 line_of("sample.ci.cells"), "unknown flavour XL in sample.ci.cells (the kit has R, L, SL)");
  expect_message("sample_base_name", with(kGood, "sample.ci.cells", "[\"INVx1\"]"), line_of("sample.ci.cells"),
                 "sample.ci.cells entry INVx1 is not a full cell name (INVx1_ASAP7_75t_R)");
  expect_message("sample_no_flavour", with(kGood, "sample.ci.cells", "[\"INVx1_ASAP7_75t_\"]"),
                 line_of("sample.ci.cells"),
                 "sample.ci.cells entry INVx1_ASAP7_75t_ is not a full cell name (INVx1_ASAP7_75t_R)");
}

TEST(Config, WorkerCountStaysInRange) {
  std::cout << "config: worker count and --jobs range\n";
  const int cores = islet::app::worker_count(0);
  EXPECT_GE(cores, 1);
  EXPECT_LE(cores, 256);
  EXPECT_EQ(islet::app::worker_count(1), 1);
  EXPECT_EQ(islet::app::worker_count(256), 256);
  EXPECT_THROW(islet::app::worker_count(257), islet::Error);
  EXPECT_THROW(islet::app::worker_count(-1), islet::Error);
  EXPECT_EQ(islet::app::jobs_option(0), 0);
  EXPECT_EQ(islet::app::jobs_option(256), 256);
  for (long long value : {-7LL, -1LL, 257LL, 100000LL}) {
    try {
      islet::app::jobs_option(value);
      ADD_FAILURE() << "--jobs " << value << " was accepted";
    } catch (const islet::Error& error) {
      EXPECT_EQ(std::string(error.what()), "--jobs " + std::to_string(value) + " is outside 0 to 256");
    }
  }
}

TEST(ConfigCli, JobsOutsideRangeFailsBeforeWork) {
  for (const std::string value : {"-7", "-1", "257", "100000"}) {
    std::cout << "config cli: islet --jobs " << value << " kit\n";
    const auto outcome = run_islet("jobs" + value, kGood, "--jobs " + value + " kit");
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "--jobs " + value + " is outside 0 to 256")) << outcome.output;
    EXPECT_FALSE(contains(outcome.output, "corner TT")) << outcome.output;
  }
}

TEST(ConfigCli, JobsAtEachEndRuns) {
  for (const std::string value : {"0", "256"}) {
    std::cout << "config cli: islet --jobs " << value << " kit\n";
    const auto outcome = run_islet("jobs" + value, kGood, "--jobs " + value + " kit");
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "corner TT")) << outcome.output;
  }
}

TEST(ConfigCli, RepeatedCornerNamedBeforeWork) {
  std::cout << "config cli: a repeated corner is named as a corner\n";
  const auto outcome = run_islet("repeated_corner", with(kGood, "cells.corners", "[\"TT\", \"TT\"]"), "kit");
  EXPECT_NE(outcome.status, 0) << outcome.output;
  EXPECT_TRUE(contains(outcome.output, "cells.corners repeats TT")) << outcome.output;
  EXPECT_FALSE(contains(outcome.output, "appears twice")) << outcome.output;
}

TEST(ConfigCli, RepeatedCellOfCellsOptionFails) {
  std::cout << "config cli: islet char --cells INVx1 INVx1_ASAP7_75t_R\n";
  // Cheap settings, so that a run that does not stop early still ends soon
  auto lines = with(with(kGood, "cells.flavours", "[\"R\"]"), "cells.corners", "[\"TT\"]");
  lines = with(with(with(lines, "char.initial_points", "2"), "char.max_points", "2"), "char.passes", "0");
  const auto outcome = run_islet("repeated_cell", lines, "char --cells INVx1 INVx1_ASAP7_75t_R");
  EXPECT_NE(outcome.status, 0) << outcome.output;
  EXPECT_TRUE(contains(outcome.output, "--cells names INVx1_ASAP7_75t_R twice")) << outcome.output;
  EXPECT_FALSE(contains(outcome.output, "char:")) << outcome.output;
}

TEST(Config, NetsTableIsChecked) {
  std::cout << "config: the nets table and its groups\n";
  const Config config = load_config(written("nets_good", joined(kGood)));
  ASSERT_EQ(config.nets.groups.size(), 1u);
  EXPECT_EQ(config.nets.sections, 10);
  EXPECT_EQ(config.nets.seed, 7u);
  EXPECT_EQ(config.nets.groups[0].driver, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(config.nets.groups[0].tuning, std::vector<double>{40});
  EXPECT_EQ(config.nets.groups[0].line, header_line_of("nets.group.layer"));

  const int group = header_line_of("nets.group.layer");
  expect_message("nets_unknown_key", inserted(kGood, static_cast<size_t>(group), "lenght = 3"), group + 1,
                 "unknown key nets.group.lenght");
  expect_message("nets_cell", with(kGood, "nets.group.driver", "\"INVx1\""), line_of("nets.group.driver"),
                 "nets.group.driver = \"INVx1\" is not a full cell name of a kit flavour (INVx1_ASAP7_75t_R)");
  expect_message("nets_flavour", with(kGood, "nets.group.receiver", "\"INVx1_ASAP7_75t_X\""),
                 line_of("nets.group.receiver"),
                 "nets.group.receiver = \"INVx1_ASAP7_75t_X\" is not a full cell name of a kit flavour "
                 "(INVx1_ASAP7_75t_R)");
  expect_message("nets_order", with(kGood, "nets.holdout_to_um", "19.5"), line_of("nets.holdout_to_um"),
                 "nets.holdout_to_um = 19.5 is below nets.holdout_from_um = 20");
  expect_message("nets_tuning_bad", with(kGood, "nets.group.tuning_um", "[40, 0.05]"),
                 line_of("nets.group.tuning_um"), "nets.group.tuning_um entry 0.05 must be a number from 0.1 to 10000");
  expect_message("nets_tuning_text", with(kGood, "nets.group.tuning_um", "[\"40\"]"),
                 line_of("nets.group.tuning_um"),
                 "nets.group.tuning_um entry \"40\" must be a number from 0.1 to 10000");
  expect_message("nets_tuning_repeat", with(kGood, "nets.group.tuning_um", "[40, 40]"),
                 line_of("nets.group.tuning_um"), "nets.group.tuning_um repeats 40");
  expect_message("nets_nothing", with(without(kGood, "nets.group.tuning_um"), "nets.group.holdout", "0"), group,
                 "nets.group has no tuning_um lengths and holdout = 0, so it makes no net");
  std::vector<std::string> no_group(kGood.begin(), kGood.begin() + group - 1);
  expect_message("nets_no_group", no_group, header_line_of("nets.sections"),
                 "missing key nets.group (one or more [[nets.group]] tables)");
  expect_message("nets_group_table", inserted(no_group, no_group.size(), "group = 3"), no_group.size() + 1,
                 "nets.group must be one or more [[nets.group]] tables");
}

namespace {

// Configuration with one line replaced by another text
std::vector<std::string> line_replaced(std::vector<std::string> lines, const std::string& dotted,
                                       const std::string& text) {
  lines[index_of(lines, dotted)] = text;
  return lines;
}

// The good configuration with its nets group taking a list of drivers
std::vector<std::string> with_drivers(const std::string& drivers) {
  return line_replaced(kGood, "nets.group.driver", "drivers = " + drivers);
}

// The good configuration with a second group appended, its set given when not empty
std::vector<std::string> with_second_group(const std::vector<std::string>& first, const std::string& set) {
  std::vector<std::string> lines = first;
  lines.push_back("[[nets.group]]");
  if (!set.empty()) lines.push_back("set = \"" + set + "\"");
  for (const std::string key : {"driver", "receiver", "layer", "spacing_um", "tuning_um", "holdout"})
    lines.push_back(kGood[index_of(kGood, "nets.group." + key)]);
  return lines;
}

std::vector<std::string> drivers_of(const Config& config) {
  std::vector<std::string> drivers;
  for (const auto& group : config.nets.groups) drivers.push_back(group.driver + " > " + group.receiver);
  return drivers;
}

}  // namespace

TEST(Config, NetsDriversExpandInTheListedOrder) {
  std::cout << "config: a list of drivers makes one group each, in its order\n";
  const int header = header_line_of("nets.group.layer");
  auto lines = line_replaced(with_drivers("[\"NAND2xp5_ASAP7_75t_SL\", \"INVx1_ASAP7_75t_L\", \"INVx1_ASAP7_75t_R\"]"),
                             "nets.group.receiver", "receiver = \"INVx1\"");
  const std::string path = written("nets_drivers", joined(lines));
  Config config = load_config(path);
  ASSERT_EQ(config.nets.groups.size(), 3u);
  EXPECT_EQ(drivers_of(config), (std::vector<std::string>{"NAND2xp5_ASAP7_75t_SL > INVx1_ASAP7_75t_SL",
                                                          "INVx1_ASAP7_75t_L > INVx1_ASAP7_75t_L",
                                                          "INVx1_ASAP7_75t_R > INVx1_ASAP7_75t_R"}));
  for (const auto& group : config.nets.groups) {
    EXPECT_EQ(group.line, header);
    EXPECT_EQ(group.layer, "M2");
    EXPECT_DOUBLE_EQ(group.spacing, 0.018);
    EXPECT_EQ(group.tuning, std::vector<double>{40});
    EXPECT_EQ(group.holdout, 2);
    EXPECT_EQ(group.output, "");
    EXPECT_FALSE(group.release);
  }
  EXPECT_EQ(config.nets.source, path);
  for (const auto& shown_driver : drivers_of(config)) std::cout << "  " << shown_driver << "\n";

  // Reverse the list, and name the receiver in full
  lines = with_drivers("[\"INVx1_ASAP7_75t_R\", \"INVx1_ASAP7_75t_L\", \"NAND2xp5_ASAP7_75t_SL\"]");
  config = load_config(written("nets_drivers_reversed", joined(lines)));
  EXPECT_EQ(drivers_of(config), (std::vector<std::string>{"INVx1_ASAP7_75t_R > INVx1_ASAP7_75t_R",
                                                          "INVx1_ASAP7_75t_L > INVx1_ASAP7_75t_R",
                                                          "NAND2xp5_ASAP7_75t_SL > INVx1_ASAP7_75t_R"}));

  // Mark a second group release with an output, after the CI group
  lines = with_second_group(kGood, "release");
  lines.push_back("output = \"Y\"");
  config = load_config(written("nets_release", joined(lines)));
  ASSERT_EQ(config.nets.groups.size(), 2u);
  EXPECT_FALSE(config.nets.groups[0].release);
  EXPECT_TRUE(config.nets.groups[1].release);
  EXPECT_EQ(config.nets.groups[1].output, "Y");
  EXPECT_EQ(config.nets.groups[1].line, static_cast<int>(kGood.size()) + 1);

  // Take set = "ci" as the default set, ahead of a release group
  lines = with_second_group(inserted(kGood, static_cast<size_t>(header), "set = \"ci\""), "release");
  config = load_config(written("nets_ci_named", joined(lines)));
  EXPECT_FALSE(config.nets.groups[0].release);
  EXPECT_TRUE(config.nets.groups[1].release);
  lines = with_second_group(inserted(kGood, static_cast<size_t>(header), "set = \"release\""), "release");
  EXPECT_EQ(error_of_lines("nets_release_twice", lines), "");
}

TEST(Config, NetsGroupRefusalsNameTheLine) {
  std::cout << "config: bad keys, cells and set order of a nets group\n";
  const int header = header_line_of("nets.group.layer");
  const int driver = line_of("nets.group.driver");
  expect_message("nets_drivers_key", inserted(kGood, static_cast<size_t>(header), "drivrs = []"), header + 1,
                 "unknown key nets.group.drivrs");
  expect_message("nets_both", inserted(kGood, static_cast<size_t>(header), "drivers = [\"INVx1_ASAP7_75t_L\"]"),
                 header + 1, "nets.group gives both driver and drivers; give one of them");
  expect_message("nets_no_driver", without(kGood, "nets.group.driver"), header,
                 "missing key nets.group.driver (a full cell name) or nets.group.drivers (a list)");
  expect_message("nets_unknown_driver", with(kGood, "nets.group.driver", "\"INVx9_ASAP7_75t_R\""), driver,
                 "nets.group.driver = \"INVx9_ASAP7_75t_R\" names the cell INVx9, which is not in cells.names "
                 "(INVx1, NAND2xp5)");
  expect_message("nets_unknown_in_list", with_drivers("[\"INVx1_ASAP7_75t_L\", \"XOR2xp5_ASAP7_75t_R\"]"), driver,
                 "nets.group.drivers[1] = \"XOR2xp5_ASAP7_75t_R\" names the cell XOR2xp5, which is not in "
                 "cells.names (INVx1, NAND2xp5)");
  expect_message("nets_base_in_list", with_drivers("[\"INVx1\"]"), driver,
                 "nets.group.drivers[0] = \"INVx1\" is not a full cell name of a kit flavour (INVx1_ASAP7_75t_R)");
  expect_message("nets_drivers_repeat", with_drivers("[\"INVx1_ASAP7_75t_L\", \"INVx1_ASAP7_75t_L\"]"), driver,
                 "nets.group.drivers repeats INVx1_ASAP7_75t_L");
  expect_message("nets_drivers_empty", with_drivers("[]"), driver, "nets.group.drivers is empty");
  expect_message("nets_unknown_receiver", with(kGood, "nets.group.receiver", "\"INVx9\""),
                 line_of("nets.group.receiver"),
                 "nets.group.receiver = \"INVx9\" is neither a full cell name nor a cell of cells.names "
                 "(INVx1, NAND2xp5)");
  expect_message("nets_unknown_full_receiver", with(kGood, "nets.group.receiver", "\"BUFx4f_ASAP7_75t_R\""),
                 line_of("nets.group.receiver"),
                 "nets.group.receiver = \"BUFx4f_ASAP7_75t_R\" names the cell BUFx4f, which is not in cells.names "
                 "(INVx1, NAND2xp5)");
  expect_message("nets_set", inserted(kGood, static_cast<size_t>(header), "set = \"nightly\""), header + 1,
                 "nets.group.set = \"nightly\" must be \"ci\" or \"release\"");
  expect_message("nets_output_empty", inserted(kGood, static_cast<size_t>(header), "output = \"\""), header + 1,
                 "output = \"\" must be a non-empty string");

  // Refuse a CI group after a release group, named by its own header
  auto lines = with_second_group(inserted(kGood, static_cast<size_t>(header), "set = \"release\""), "");
  expect_message("nets_ci_after_release", lines, static_cast<int>(kGood.size()) + 2,
                 "nets.group of the CI set follows the release group of line " + std::to_string(header) +
                     "; list every CI group first, because the lengths are drawn through the groups in "
                     "order");
  lines = with_second_group(inserted(kGood, static_cast<size_t>(header), "set = \"release\""), "ci");
  expect_message("nets_named_ci_after_release", lines, static_cast<int>(kGood.size()) + 2,
                 "nets.group of the CI set follows the release group of line " + std::to_string(header) +
                     "; list every CI group first, because the lengths are drawn through the groups in "
                     "order");
}

TEST(Config, QaSlewsAreCheckedByLine) {
  std::cout << "config: the qa table\n";
  auto lines = kGood;
  lines.push_back("[qa]");
  lines.push_back("slews_ps = [10, 40, 160]");
  const int slews = static_cast<int>(lines.size());
  const Config config = load_config(written("qa_good", joined(lines)));
  EXPECT_EQ(config.qa_slews_ps, (std::vector<double>{10, 40, 160}));
  EXPECT_TRUE(load_config(written("qa_absent", joined(kGood))).qa_slews_ps.empty());

  // Each entry at its limits, out of order, garbled, or a key that does not exist
  auto changed = [&](const std::string& line) {
    auto out = lines;
    out.back() = line;
    return out;
  };
  EXPECT_EQ(load_config(written("qa_ends", joined(changed("slews_ps = [0.1, 10000]")))).qa_slews_ps.size(), 2u);
  expect_message("qa_low", changed("slews_ps = [0.09, 40]"), slews,
                 "qa.slews_ps entry 0.09 must be a number from 0.1 to 10000");
  expect_message("qa_high", changed("slews_ps = [10, 10001]"), slews,
                 "qa.slews_ps entry 10001 must be a number from 0.1 to 10000");
  expect_message("qa_order", changed("slews_ps = [40, 10]"), slews,
                 "qa.slews_ps entry 10 must be above the one before it");
  expect_message("qa_repeat", changed("slews_ps = [40, 40]"), slews,
                 "qa.slews_ps entry 40 must be above the one before it");
  expect_message("qa_text", changed("slews_ps = [\"10\"]"), slews,
                 "qa.slews_ps entry \"10\" must be a number from 0.1 to 10000");
  expect_message("qa_empty", changed("slews_ps = []"), slews, "qa.slews_ps must be a list of input slews in ps");
  expect_message("qa_key", changed("slew_ps = [10]"), slews, "unknown key qa.slew_ps");
}
