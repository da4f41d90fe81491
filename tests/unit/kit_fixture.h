// Kit import shared by the simulation tests
#pragma once
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "app/config.h"
#include "common/error.h"
#include "kit/kit.h"

namespace islet::test_kit {

inline std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw Error(std::string(name) + " is not set; the simulation tests need it");
  return value;
}

// One kit import in its own scratch folder, with the project's islet.toml
struct KitFixture {
  std::filesystem::path folder;
  app::Config config;
  kit::KitRecord record;
};

// Import cells (base names) in the flavours, R unless given, at the corners,
// the configured ones when none are given
inline KitFixture import_fixture(const std::string& tag, const std::vector<std::string>& cells,
                                 const std::vector<std::string>& corners = {},
                                 const std::vector<std::pair<std::string, double>>& splits = {},
                                 const std::vector<std::string>& flavours = {"R"}) {
  KitFixture fixture;
  fixture.folder = std::filesystem::temp_directory_path() / ("islet_" + tag + "_test_" + std::to_string(getpid()));
  std::filesystem::create_directories(fixture.folder);
  fixture.config = app::load_config(std::string(ISLET_SOURCE_DIR) + "/islet.toml");
  kit::KitOptions options;
  options.pdk_root = environment("PDK_ROOT");
  options.flow_home = environment("FLOW_HOME");
  options.build_dir = (fixture.folder / "build").string();
  options.cells = cells;
  options.flavours = flavours;
  options.corners = corners.empty() ? fixture.config.corners : corners;
  options.manifest = std::string(ISLET_SOURCE_DIR) + "/kit/asap7.sha256";
  options.net_splits = splits;
  fixture.record = kit::import_kit(options);
  return fixture;
}

}  // namespace islet::test_kit
