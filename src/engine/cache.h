// Point cache shared by the pool
#pragma once
#include <string>
#include <vector>

#include "engine/engine.h"

namespace islet::engine {

// Shortest decimal text that reads back as exactly this double
std::string exact_number(double value);

// Vectors travel between worker and pool as base64 of little-endian doubles,
// which is exact and far quicker than decimal text
std::string encode_vector(const std::vector<double>& values);
std::vector<double> decode_vector(const std::string& text);  // throws Error on bad text

// Key from file hashes the caller has already computed, one per Job::files entry
std::string cache_key_from_hashes(const Job& job, const Point& point, const std::string& ngspice_version,
                                  const std::vector<std::string>& file_hashes);

// Fill result from the entry at path; false for a missing, unreadable or foreign entry,
// and for one that holds a non-finite value
bool read_cache_entry(const std::string& path, const std::string& key, PointResult& result);

void write_cache_entry(const std::string& path, const std::string& key, const PointResult& result);

}  // namespace islet::engine
