// File helpers
#pragma once
#include <string>
#include <vector>

namespace islet {

// Read a whole file; a name ending in .gz is inflated. Throws Error naming the file.
std::string read_file(const std::string& path);

// Write through a temporary name in the same folder and rename.
void write_file_atomic(const std::string& path, const std::string& content);

// gzip helpers for cache entries
std::string gzip_compress(const std::string& data);
std::string gzip_decompress(const std::string& data);  // throws Error on garbage

// Create a folder and its parents
void make_dirs(const std::string& path);

bool file_exists(const std::string& path);

// Hex SHA-256 of a byte string (FIPS 180-4)
std::string sha256_hex(const std::string& data);

}  // namespace islet
