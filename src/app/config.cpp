// Run configuration
#include "app/config.h"

#include <toml++/toml.hpp>

#include "common/error.h"

namespace islet::app {

namespace {

std::vector<std::string> strings(const toml::node_view<const toml::node>& node, const std::string& where) {
  std::vector<std::string> out;
  const auto* array = node.as_array();
  if (!array) throw Error(where + " must be a list of strings");
  for (const auto& item : *array) {
    auto value = item.value<std::string>();
    if (!value) throw Error(where + " must be a list of strings");
    out.push_back(*value);
  }
  return out;
}

template <typename T>
T required(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<T>();
  if (!value) throw Error(where + " is missing or has the wrong type");
  return *value;
}

}  // namespace

Config load_config(const std::string& path) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(path + ": " + std::string(error.description()));
  }
  const toml::table& t = table;
  Config config;
  config.kit = required<std::string>(t["kit"], path + ": kit");
  config.build = required<std::string>(t["build"], path + ": build");
  config.jobs = static_cast<int>(required<int64_t>(t["jobs"], path + ": jobs"));
  config.cells = strings(t["cells"]["names"], path + ": cells.names");
  config.flavours = strings(t["cells"]["flavours"], path + ": cells.flavours");
  config.corners = strings(t["cells"]["corners"], path + ": cells.corners");
  if (const auto* samples = t["sample"].as_table())
    for (const auto& [name, node] : *samples) {
      std::string key(name.str());
      const auto* sample = node.as_table();
      if (!sample) throw Error(path + ": sample." + key + " must be a table");
      config.samples[key] = strings(toml::node_view<const toml::node>(sample->get("cells")),
                                    path + ": sample." + key + ".cells");
    }

  auto& s = config.char_settings;
  const auto c = t["char"];
  s.initial_points = static_cast<int>(required<int64_t>(c["initial_points"], path + ": char.initial_points"));
  s.max_points = static_cast<size_t>(required<int64_t>(c["max_points"], path + ": char.max_points"));
  s.passes = static_cast<int>(required<int64_t>(c["passes"], path + ": char.passes"));
  s.bound_fraction = required<double>(c["bound_pct"], path + ": char.bound_pct") / 100;
  s.bound_ps = required<double>(c["bound_ps"], path + ": char.bound_ps");
  s.step_ps = required<double>(c["step_ps"], path + ": char.step_ps");
  s.settle_base_ps = required<double>(c["settle_base_ps"], path + ": char.settle_base_ps");
  s.settle_per_load_ps = required<double>(c["settle_per_load_ps"], path + ": char.settle_per_load_ps");
  s.settle_margin = required<double>(c["settle_margin"], path + ": char.settle_margin");
  if (s.initial_points < 2 || s.max_points < static_cast<size_t>(s.initial_points) || s.passes < 0 ||
      !(s.step_ps > 0) || !(s.settle_margin >= 1))
    throw Error(path + ": char settings out of range");
  return config;
}

}  // namespace islet::app
