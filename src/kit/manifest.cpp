// Kit manifest
#include "kit/manifest.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <future>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace islet::kit {

namespace fs = std::filesystem;

namespace {

const std::string kPdkName = "$PDK_ROOT/asap7";
const std::string kFlowName = "$FLOW_HOME/platforms/asap7";

bool is_sha256(const std::string& text) {
  if (text.size() != 64) return false;
  return std::all_of(text.begin(), text.end(),
                     [](char c) { return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'); });
}

std::string normal(const std::string& path) { return fs::path(path).lexically_normal().generic_string(); }

std::string raw_bytes(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read kit file " + path + ": " + std::strerror(errno));
  std::ostringstream content;
  content << in.rdbuf();
  if (in.bad()) throw Error("cannot read kit file " + path);
  return content.str();
}

}  // namespace

std::string manifest_name(const std::string& file, const KitOptions& options) {
  const std::string path = normal(file);
  const std::pair<std::string, std::string> roots[] = {{normal(options.pdk_root + "/asap7"), kPdkName},
                                                       {normal(options.flow_home + "/platforms/asap7"), kFlowName}};
  for (const auto& [root, name] : roots)
    if (path.size() > root.size() + 1 && path.compare(0, root.size(), root) == 0 && path[root.size()] == '/')
      return name + path.substr(root.size());
  return path;
}

Manifest read_manifest(const std::string& path) {
  if (!fs::exists(path))
    throw Error("kit manifest " + path + " is missing; write it with `" + kWriteManifestCommand + "`");
  std::istringstream stream(read_file(path));
  Manifest manifest;
  std::string line;
  for (size_t number = 1; std::getline(stream, line); ++number) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(number) + ": ";

    // Take "HASH  PATH" as sha256sum writes it
    const std::string hash = line.substr(0, 64);
    if (line.size() < 67 || line.compare(64, 2, "  ") != 0 || !is_sha256(hash) || line[66] == ' ')
      throw Error(where + "garbled manifest line, expected a lower-case 64-digit SHA-256, two spaces and a path: " +
                  line.substr(0, 100));
    const std::string file = line.substr(66);
    if (!manifest.emplace(file, hash).second) throw Error(where + "second entry for " + file);
  }
  if (manifest.empty()) throw Error("kit manifest " + path + " has no entries");
  return manifest;
}

std::vector<HashedFile> read_and_hash(const std::vector<std::string>& paths) {
  std::vector<HashedFile> files(paths.size());
  std::atomic<size_t> next{0};
  auto work = [&] {
    for (size_t i = next++; i < paths.size(); i = next++) {
      files[i].path = paths[i];
      files[i].bytes = raw_bytes(paths[i]);
      files[i].sha256 = sha256_hex(files[i].bytes);
    }
  };

  // Hash on three threads
  std::vector<std::future<void>> running;
  for (int t = 0; t < 3; ++t) running.push_back(std::async(std::launch::async, work));
  for (auto& thread : running) thread.get();
  return files;
}

void check_against_manifest(const std::string& file, const std::string& sha256, const Manifest& manifest,
                            const KitOptions& options) {
  const std::string name = manifest_name(file, options);
  auto found = manifest.find(name);
  if (found == manifest.end())
    throw Error("kit file " + file + " has no entry " + name + " in the kit manifest " + options.manifest +
                "; renew the manifest with `" + kWriteManifestCommand + "` if this file belongs to the kit");
  if (found->second != sha256)
    throw Error("kit file " + file + " differs from the kit manifest " + options.manifest + ": its SHA-256 is " +
                sha256 + ", the manifest holds " + found->second + " for " + name +
                "; renew the manifest with `" + kWriteManifestCommand + "` only for a kit changed on purpose");
}

Manifest write_manifest(const KitOptions& options) {
  if (options.kit != "asap7") throw Error("unknown kit '" + options.kit + "'; only asap7 is supported");
  const auto paths = kit_files(options);
  for (const auto& path : paths)
    if (!fs::exists(path)) throw Error("missing kit file " + path);

  std::ostringstream text;
  text << "# SHA-256 of every ASAP7 kit and platform file that the islet kit stage reads\n"
       << "# Written by `" << kWriteManifestCommand << "`; do not edit\n";
  Manifest manifest;
  for (const auto& file : read_and_hash(paths)) {
    const std::string name = manifest_name(file.path, options);
    text << file.sha256 << "  " << name << "\n";
    manifest.emplace(name, file.sha256);
  }

  const std::string folder = fs::path(options.manifest).parent_path().string();
  if (!folder.empty()) make_dirs(folder);
  write_file_atomic(options.manifest, text.str());
  return manifest;
}

}  // namespace islet::kit
