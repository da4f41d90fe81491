// Run configuration
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/char.h"

namespace islet::app {

struct Config {
  std::string kit = "asap7";
  std::string build = "build";
  std::string manifest = "kit/asap7.sha256";  // from --manifest, not from the file
  int jobs = 0;
  std::vector<std::string> cells;      // base names
  std::vector<std::string> flavours;
  std::vector<std::string> corners;
  std::map<std::string, std::vector<std::string>> samples;  // name -> full cell names
  characterise::Settings char_settings;
};

// Read islet.toml; throws Error naming the file and the key on a bad value
Config load_config(const std::string& path);

}  // namespace islet::app
