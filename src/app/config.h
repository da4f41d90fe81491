// Run configuration
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/char.h"
#include "wire/nets.h"

namespace islet::app {

// Most workers from the configuration or --jobs
constexpr int kMaxJobs = 256;

struct Config {
  std::string kit = "asap7";
  std::string build = "build";
  std::string manifest = "kit/asap7.sha256";  // from --manifest, not from the file
  int jobs = 0;                        // 0 means one per core
  std::vector<std::string> cells;      // base names
  std::vector<std::string> flavours;
  std::vector<std::string> corners;
  std::vector<std::string> liberty_sample;  // base names cut from each written library into build/samples
  std::map<std::string, std::vector<std::string>> samples;  // name -> full cell names
  std::string source = "islet.toml";        // file it was read from
  characterise::Settings char_settings;
  wire::NetSettings nets;                   // [nets]; no groups when the table is absent
  std::vector<double> qa_slews_ps;          // [qa] slews_ps; empty when the table is absent
};

// Allowed range of one numeric key of islet.toml
struct Limit {
  std::string key;  // dotted name, e.g. char.max_points
  bool integer;
  double low, high;
};

// Every numeric key with its range
const std::vector<Limit>& limits();

// Read islet.toml; throws Error naming the file, the line and the key of an
// unknown key, a bad value or a value outside its range
Config load_config(const std::string& path);

// Check a --jobs value against the jobs range; throws Error naming --jobs
int jobs_option(long long value);

// Workers to start for a jobs setting: 0 means one per core, never above kMaxJobs
int worker_count(int jobs);

}  // namespace islet::app
