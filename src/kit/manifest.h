// Kit manifest checks
#pragma once
#include <string>
#include <vector>

#include "kit/kit.h"

namespace islet::kit {

struct HashedFile {
  std::string path;
  std::string bytes;   // raw, as on disk
  std::string sha256;
};

// Read each file once and hash its raw bytes, on a few threads
std::vector<HashedFile> read_and_hash(const std::vector<std::string>& paths);

// Throws Error when the manifest lacks the file or holds another hash for it
void check_against_manifest(const std::string& file, const std::string& sha256, const Manifest& manifest,
                            const KitOptions& options);

}  // namespace islet::kit
