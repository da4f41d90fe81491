// Run configuration
#include "app/config.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <thread>

#include <toml++/toml.hpp>

#include "common/error.h"
#include "kit/kit.h"

namespace islet::app {

const std::vector<Limit>& limits() {
  static const std::vector<Limit> table = {
      {"jobs", true, 0, kMaxJobs},
      {"char.initial_points", true, 2, 32},
      {"char.max_points", true, 2, 64},
      {"char.passes", true, 0, 10},
      {"char.bound_pct", false, 0.1, 25},
      {"char.bound_ps", false, 0.1, 50},
      {"char.step_ps", false, 0.05, 5},
      {"char.step_per_slew", false, 0, 0.5},
      {"char.step_max_ps", false, 0.05, 5},
      {"char.step_per_load_ps", false, 0, 5},
      {"char.settle_base_ps", false, 10, 5000},
      {"char.settle_per_load_ps", false, 100, 50000},
      {"char.settle_margin", false, 1, 4},
      {"nets.sections", true, 1, 100},
      {"nets.seed", true, 0, 9e15},
      {"nets.holdout_from_um", false, 1, 10000},
      {"nets.holdout_to_um", false, 1, 10000},
      {"nets.group.spacing_um", false, 0.001, 10},
      {"nets.group.holdout", true, 0, 50},
  };
  return table;
}

namespace {

const Limit& limit_of(const std::string& key) {
  for (const auto& limit : limits())
    if (limit.key == key) return limit;
  throw Error("no range for " + key);
}

// Shortest text that reads back as the same double
std::string number_text(double value) {
  if (std::isnan(value)) return "nan";
  if (std::isinf(value)) return value > 0 ? "inf" : "-inf";
  char buffer[40];
  for (int precision = 6; precision <= 17; ++precision) {
    std::snprintf(buffer, sizeof buffer, "%.*g", precision, value);
    if (std::strtod(buffer, nullptr) == value) break;
  }
  return buffer;
}

std::string range_text(const Limit& limit) {
  return number_text(limit.low) + " to " + number_text(limit.high);
}

std::string kind_text(const Limit& limit) {
  return std::string(limit.integer ? "an integer" : "a number") + " from " + range_text(limit);
}

// Value as written in TOML; a whole float keeps its ".0"
std::string value_text(const toml::node& node) {
  if (const auto* value = node.as_integer()) return std::to_string(value->get());
  if (const auto* value = node.as_floating_point()) {
    std::string text = number_text(value->get());
    if (text.find_first_not_of("-0123456789") == std::string::npos) text += ".0";
    return text;
  }
  if (const auto* value = node.as_string()) return "\"" + value->get() + "\"";
  if (const auto* value = node.as_boolean()) return value->get() ? "true" : "false";
  if (const auto* array = node.as_array()) {
    std::string text;
    for (const auto& item : *array) text += (text.empty() ? "" : ", ") + value_text(item);
    return "[" + text + "]";
  }
  if (node.is_table()) return "a table";
  return "a date or time";
}

std::string joined(const std::vector<std::string>& words) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : ", ") + word;
  return text;
}

// Keys of islet.toml by table; sample.NAME holds cells only
const std::vector<std::string> kTopKeys = {"kit", "build", "jobs", "cells", "sample", "char", "nets", "qa"};
const std::vector<std::string> kQaKeys = {"slews_ps"};
constexpr double kSlewLowPs = 0.1, kSlewHighPs = 10000;
const std::vector<std::string> kNetsKeys = {"sections", "seed", "holdout_from_um", "holdout_to_um", "group"};
constexpr double kTuningLowUm = 0.1, kTuningHighUm = 10000;
const std::vector<std::string> kGroupKeys = {"driver", "drivers", "receiver", "output", "layer",
                                             "spacing_um", "tuning_um", "holdout", "set"};
const std::vector<std::string> kCellsKeys = {"names", "flavours", "corners", "liberty_sample"};
const std::vector<std::string> kSampleKeys = {"cells"};
const std::vector<std::string> kCharKeys = {"initial_points", "max_points", "passes",
                                            "bound_pct", "bound_ps", "step_ps", "step_per_slew", "step_max_ps",
                                            "step_per_load_ps", "settle_base_ps", "settle_per_load_ps",
                                            "settle_margin"};

// One file being read; every message starts with the file and the line
class Reader {
 public:
  explicit Reader(std::string path) : path_(std::move(path)) {}

  std::string at(const toml::source_region& source) const {
    if (source.begin.line == 0) return path_ + ": ";
    return path_ + ":" + std::to_string(source.begin.line) + ": ";
  }

  [[noreturn]] void fail(const toml::source_region& source, const std::string& message) const {
    throw Error(at(source) + message);
  }

  // Refuse any key the table should not hold
  void known_keys(const toml::table& table, const std::string& prefix,
                  const std::vector<std::string>& known) const {
    for (const auto& [key, node] : table) {
      const std::string name(key.str());
      if (std::find(known.begin(), known.end(), name) == known.end())
        fail(key.source().begin.line ? key.source() : node.source(), "unknown key " + prefix + name);
    }
  }

  const toml::node& need(const toml::table& table, const std::string& prefix, const std::string& key,
                         const std::string& expected = "") const {
    const toml::node* node = table.get(key);
    if (node) return *node;

    // The line of the table holding the key, if it is not the top level
    std::string message = "missing key " + prefix + key;
    if (!expected.empty()) message += " (" + expected + ")";
    if (prefix.empty()) throw Error(path_ + ": " + message);
    fail(table.source(), message);
  }

  const toml::table& table(const toml::table& parent, const std::string& prefix,
                           const std::string& key) const {
    const toml::node& node = need(parent, prefix, key);
    if (!node.is_table()) fail(node.source(), prefix + key + " must be a table");
    return *node.as_table();
  }

  std::string text(const toml::table& table, const std::string& key) const {
    const toml::node& node = need(table, "", key);
    const auto* value = node.as_string();
    if (!value || value->get().empty())
      fail(node.source(), key + " = " + value_text(node) + " must be a non-empty string");
    return value->get();
  }

  // Numeric key checked against its range
  double number(const toml::table& table, const std::string& prefix, const std::string& key) const {
    const Limit& limit = limit_of(prefix + key);
    const toml::node& node = need(table, prefix, key, kind_text(limit));
    const std::string shown = prefix + key + " = " + value_text(node);
    double value = 0;
    if (const auto* integer = node.as_integer()) {
      value = static_cast<double>(integer->get());
    } else if (const auto* floating = node.as_floating_point(); floating && !limit.integer) {
      value = floating->get();
      if (!std::isfinite(value))
        fail(node.source(), shown + " must be a finite number from " + range_text(limit));
    } else {
      fail(node.source(), shown + " must be " + kind_text(limit));
    }
    if (value < limit.low || value > limit.high)
      fail(node.source(), shown + " is outside " + range_text(limit));
    return value;
  }

  // List of distinct non-empty strings, each from `allowed` when given
  std::vector<std::string> list(const toml::table& table, const std::string& prefix,
                                const std::string& key, const std::string& kind = "",
                                const std::vector<std::string>& allowed = {}) const {
    const std::string name = prefix + key;
    const toml::node& node = need(table, prefix, key);
    const auto* array = node.as_array();
    if (!array) fail(node.source(), name + " must be a list of strings");
    if (array->empty()) fail(node.source(), name + " is empty");
    std::vector<std::string> out;
    for (size_t index = 0; index < array->size(); ++index) {
      const toml::node& item = *array->get(index);
      const auto* value = item.as_string();
      if (!value || value->get().empty())
        fail(item.source(), name + "[" + std::to_string(index) + "] = " + value_text(item) +
                                " must be a non-empty string");
      const std::string& entry = value->get();
      if (!allowed.empty() && std::find(allowed.begin(), allowed.end(), entry) == allowed.end())
        fail(item.source(),
             "unknown " + kind + " " + entry + " in " + name + " (the kit has " + joined(allowed) + ")");
      if (std::find(out.begin(), out.end(), entry) != out.end())
        fail(item.source(), name + " repeats " + entry);
      out.push_back(entry);
    }
    return out;
  }

 private:
  std::string path_;
};

// Full cell names of a sample: BASE_ASAP7_75t_FLAVOUR with a known flavour
void check_full_names(const Reader& reader, const toml::array& array, const std::string& name) {
  const std::string suffix = "_ASAP7_75t_";
  for (const auto& item : array) {
    const std::string cell = *item.value<std::string>();
    const auto at = cell.find(suffix);
    if (at == std::string::npos || at == 0 || at + suffix.size() == cell.size())
      reader.fail(item.source(), name + " entry " + cell + " is not a full cell name (INVx1_ASAP7_75t_R)");
    const std::string flavour = cell.substr(at + suffix.size());
    if (std::find(kit::kFlavours.begin(), kit::kFlavours.end(), flavour) == kit::kFlavours.end())
      reader.fail(item.source(), "unknown flavour " + flavour + " in " + name + " (the kit has " +
                                     joined(kit::kFlavours) + ")");
  }
}

}  // namespace

void read_nets(const Reader& reader, const toml::table& root, Config& config);
void read_qa(const Reader& reader, const toml::table& root, Config& config);

Config load_config(const std::string& path) {
  // name a folder or an unreadable file before the TOML reader does
  std::error_code code;
  if (std::filesystem::is_directory(path, code))
    throw Error(path + " is a folder, not a configuration file (give the file with --config FILE)");
  if (!std::ifstream(path)) throw Error("cannot read " + path + ": " + std::strerror(errno));

  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    const auto& begin = error.source().begin;
    if (begin.line == 0) throw Error(path + ": " + std::string(error.description()));
    throw Error(path + ":" + std::to_string(begin.line) + ":" + std::to_string(begin.column) + ": " +
                std::string(error.description()));
  }
  const Reader reader(path);
  Config config;
  config.source = path;

  // top level
  reader.known_keys(root, "", kTopKeys);
  config.kit = reader.text(root, "kit");
  config.build = reader.text(root, "build");
  config.jobs = static_cast<int>(reader.number(root, "", "jobs"));

  // cells
  const toml::table& cells = reader.table(root, "", "cells");
  reader.known_keys(cells, "cells.", kCellsKeys);
  config.cells = reader.list(cells, "cells.", "names");
  config.flavours = reader.list(cells, "cells.", "flavours", "flavour", kit::kFlavours);
  config.corners = reader.list(cells, "cells.", "corners", "corner", kit::kCorners);
  if (cells.contains("liberty_sample")) {
    config.liberty_sample = reader.list(cells, "cells.", "liberty_sample");
    const auto& array = *cells.get("liberty_sample")->as_array();
    for (size_t index = 0; index < array.size(); ++index)
      if (std::find(config.cells.begin(), config.cells.end(), config.liberty_sample[index]) == config.cells.end())
        reader.fail(array.get(index)->source(),
                    "cells.liberty_sample names " + config.liberty_sample[index] + ", which is not in cells.names");
  }

  // samples, each a list of full cell names
  if (root.contains("sample")) {
    const toml::table& samples = reader.table(root, "", "sample");
    for (const auto& [key, node] : samples) {
      const std::string name(key.str());
      const std::string prefix = "sample." + name + ".";
      if (!node.is_table()) reader.fail(node.source(), "sample." + name + " must be a table");
      const toml::table& sample = *node.as_table();
      reader.known_keys(sample, prefix, kSampleKeys);
      config.samples[name] = reader.list(sample, prefix, "cells");
      check_full_names(reader, *sample.get("cells")->as_array(), prefix + "cells");
    }
  }

  // characterisation settings
  const toml::table& table = reader.table(root, "", "char");
  reader.known_keys(table, "char.", kCharKeys);
  auto& settings = config.char_settings;
  settings.initial_points = static_cast<int>(reader.number(table, "char.", "initial_points"));
  settings.max_points = static_cast<size_t>(reader.number(table, "char.", "max_points"));
  settings.passes = static_cast<int>(reader.number(table, "char.", "passes"));
  settings.bound_fraction = reader.number(table, "char.", "bound_pct") / 100;
  settings.bound_ps = reader.number(table, "char.", "bound_ps");
  settings.step_ps = reader.number(table, "char.", "step_ps");
  settings.step_per_slew = reader.number(table, "char.", "step_per_slew");
  settings.step_max_ps = reader.number(table, "char.", "step_max_ps");
  settings.step_per_load_ps = reader.number(table, "char.", "step_per_load_ps");
  settings.settle_base_ps = reader.number(table, "char.", "settle_base_ps");
  settings.settle_per_load_ps = reader.number(table, "char.", "settle_per_load_ps");
  settings.settle_margin = reader.number(table, "char.", "settle_margin");

  // refinement only adds points
  if (settings.max_points < static_cast<size_t>(settings.initial_points))
    reader.fail(table.get("max_points")->source(),
                "char.max_points = " + std::to_string(settings.max_points) +
                    " is below char.initial_points = " + std::to_string(settings.initial_points));

  // the step's ceiling is not below its floor
  if (settings.step_max_ps < settings.step_ps)
    reader.fail(table.get("step_max_ps")->source(),
                "char.step_max_ps = " + number_text(settings.step_max_ps) + " is below char.step_ps = " +
                    number_text(settings.step_ps));

  if (root.contains("nets")) read_nets(reader, root, config);
  if (root.contains("qa")) read_qa(reader, root, config);
  return config;
}

// [qa]: input slews of table QA, each a value of the drivers' table axes
void read_qa(const Reader& reader, const toml::table& root, Config& config) {
  const toml::table& table = reader.table(root, "", "qa");
  reader.known_keys(table, "qa.", kQaKeys);
  const toml::node& node = reader.need(table, "qa.", "slews_ps", "a list of input slews in ps");
  const auto* array = node.as_array();
  if (!array || array->empty()) reader.fail(node.source(), "qa.slews_ps must be a list of input slews in ps");
  const Limit limit{"qa.slews_ps", false, kSlewLowPs, kSlewHighPs};
  for (const auto& item : *array) {
    std::optional<double> value = item.value<double>();
    if (!value || !std::isfinite(*value) || *value < limit.low || *value > limit.high)
      reader.fail(item.source(), "qa.slews_ps entry " + value_text(item) + " must be " + kind_text(limit));
    if (!config.qa_slews_ps.empty() && *value <= config.qa_slews_ps.back())
      reader.fail(item.source(), "qa.slews_ps entry " + value_text(item) + " must be above the one before it");
    config.qa_slews_ps.push_back(*value);
  }
}

// [nets] and its [[nets.group]] entries
void read_nets(const Reader& reader, const toml::table& root, Config& config) {
  const toml::table& table = reader.table(root, "", "nets");
  reader.known_keys(table, "nets.", kNetsKeys);
  auto& nets = config.nets;
  nets.sections = static_cast<int>(reader.number(table, "nets.", "sections"));
  nets.seed = static_cast<std::uint64_t>(reader.number(table, "nets.", "seed"));
  nets.holdout_from = reader.number(table, "nets.", "holdout_from_um");
  nets.holdout_to = reader.number(table, "nets.", "holdout_to_um");
  if (nets.holdout_to < nets.holdout_from)
    reader.fail(table.get("holdout_to_um")->source(),
                "nets.holdout_to_um = " + number_text(nets.holdout_to) + " is below nets.holdout_from_um = " +
                    number_text(nets.holdout_from));
  const toml::node& groups_node = reader.need(table, "nets.", "group", "one or more [[nets.group]] tables");
  const auto* groups = groups_node.as_array();
  if (!groups || groups->empty() || !groups->is_array_of_tables())
    reader.fail(groups_node.source(), "nets.group must be one or more [[nets.group]] tables");
  nets.source = config.source;
  const std::string suffix = "_ASAP7_75t_";
  int release_line = 0;
  for (const auto& node : *groups) {
    const toml::table& entry = *node.as_table();
    reader.known_keys(entry, "nets.group.", kGroupKeys);
    wire::NetGroup group;
    group.line = static_cast<int>(entry.source().begin.line);

    // Keep every CI group ahead of the release groups, whose draws follow theirs
    if (entry.contains("set")) {
      const std::string set = reader.text(entry, "set");
      if (set != "ci" && set != "release")
        reader.fail(entry.get("set")->source(), "nets.group.set = \"" + set + "\" must be \"ci\" or \"release\"");
      group.release = set == "release";
    }
    if (group.release && !release_line) release_line = group.line;
    if (!group.release && release_line)
      reader.fail(entry.source(), "nets.group of the CI set follows the release group of line " +
                                      std::to_string(release_line) +
                                      "; list every CI group first, because the lengths are drawn through the "
                                      "groups in order");

    // Check a cell name against the kit flavours and cells.names
    auto check_cell = [&](const toml::node& item, const std::string& key, const std::string& cell) {
      const auto at = cell.find(suffix);
      const std::string flavour = at == std::string::npos ? "" : cell.substr(at + suffix.size());
      if (at == std::string::npos || at == 0 ||
          std::find(kit::kFlavours.begin(), kit::kFlavours.end(), flavour) == kit::kFlavours.end())
        reader.fail(item.source(), "nets.group." + key + " = \"" + cell +
                                       "\" is not a full cell name of a kit flavour (INVx1_ASAP7_75t_R)");
      const std::string base = cell.substr(0, at);
      if (std::find(config.cells.begin(), config.cells.end(), base) == config.cells.end())
        reader.fail(item.source(), "nets.group." + key + " = \"" + cell + "\" names the cell " + base +
                                       ", which is not in cells.names (" + joined(config.cells) + ")");
    };

    // Take one driver, or a list that makes one group each
    std::vector<std::string> drivers;
    if (entry.contains("driver") && entry.contains("drivers"))
      reader.fail(entry.get("drivers")->source(), "nets.group gives both driver and drivers; give one of them");
    if (entry.contains("drivers")) {
      drivers = reader.list(entry, "nets.group.", "drivers");
      const auto& array = *entry.get("drivers")->as_array();
      for (size_t index = 0; index < array.size(); ++index)
        check_cell(*array.get(index), "drivers[" + std::to_string(index) + "]", drivers[index]);
    } else if (entry.contains("driver")) {
      drivers.push_back(reader.text(entry, "driver"));
      check_cell(*entry.get("driver"), "driver", drivers.back());
    } else {
      reader.fail(entry.source(), "missing key nets.group.driver (a full cell name) or nets.group.drivers (a list)");
    }

    // Take the receiver by full name, or by base name in each driver's flavour
    const std::string receiver = reader.text(entry, "receiver");
    const toml::node& receiver_node = *entry.get("receiver");
    const bool base_receiver = receiver.find(suffix) == std::string::npos;
    if (base_receiver) {
      if (std::find(config.cells.begin(), config.cells.end(), receiver) == config.cells.end())
        reader.fail(receiver_node.source(), "nets.group.receiver = \"" + receiver +
                                                "\" is neither a full cell name nor a cell of cells.names (" +
                                                joined(config.cells) + ")");
    } else {
      check_cell(receiver_node, "receiver", receiver);
    }
    if (entry.contains("output")) group.output = reader.text(entry, "output");

    group.layer = reader.text(entry, "layer");
    group.spacing = reader.number(entry, "nets.group.", "spacing_um");
    group.holdout = static_cast<int>(reader.number(entry, "nets.group.", "holdout"));
    if (entry.contains("tuning_um")) {
      const toml::node& lengths = *entry.get("tuning_um");
      const auto* array = lengths.as_array();
      if (!array) reader.fail(lengths.source(), "nets.group.tuning_um must be a list of lengths in um");
      const Limit limit{"nets.group.tuning_um", false, kTuningLowUm, kTuningHighUm};
      for (const auto& item : *array) {
        std::optional<double> value = item.value<double>();
        if (!value || *value < limit.low || *value > limit.high)
          reader.fail(item.source(), "nets.group.tuning_um entry " + value_text(item) + " must be " +
                                         kind_text(limit));
        if (std::find(group.tuning.begin(), group.tuning.end(), *value) != group.tuning.end())
          reader.fail(item.source(), "nets.group.tuning_um repeats " + value_text(item));
        group.tuning.push_back(*value);
      }
    }
    if (group.tuning.empty() && group.holdout == 0)
      reader.fail(entry.source(), "nets.group has no tuning_um lengths and holdout = 0, so it makes no net");

    // Make one group per driver, in the listed order
    for (const auto& driver : drivers) {
      group.driver = driver;
      group.receiver = base_receiver ? receiver + suffix + driver.substr(driver.find(suffix) + suffix.size())
                                     : receiver;
      nets.groups.push_back(group);
    }
  }
}

int jobs_option(long long value) {
  const Limit& limit = limit_of("jobs");
  if (value < limit.low || value > limit.high)
    throw Error("--jobs " + std::to_string(value) + " is outside " + range_text(limit));
  return static_cast<int>(value);
}

int worker_count(int jobs) {
  const Limit& limit = limit_of("jobs");
  if (jobs < limit.low || jobs > limit.high)
    throw Error("jobs = " + std::to_string(jobs) + " is outside " + range_text(limit));
  if (jobs > 0) return jobs;
  const int cores = static_cast<int>(std::thread::hardware_concurrency());
  return std::clamp(cores, 1, kMaxJobs);
}

}  // namespace islet::app
