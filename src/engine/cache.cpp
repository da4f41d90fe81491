// Point cache: keys and entries
#include "engine/cache.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <numeric>

#include <nlohmann/json.hpp>

#include "common/error.h"
#include "common/files.h"

namespace islet::engine {

namespace {

using json = nlohmann::json;

const char* const kKeyFormat = "islet-key-2";
const char* const kEntryFormat = "islet-point-3";

const char kBase64[] = "ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789+/";

std::string pack(const std::vector<double>& values) {
  std::string bytes(values.size() * 8, '\0');
  for (size_t i = 0; i < values.size(); ++i) {
    uint64_t bits;
    std::memcpy(&bits, &values[i], 8);
    for (int b = 0; b < 8; ++b) bytes[8 * i + b] = static_cast<char>(bits >> (8 * b));
  }
  return bytes;
}

std::vector<double> unpack(const char* bytes, size_t count) {
  std::vector<double> values(count);
  for (size_t i = 0; i < count; ++i) {
    uint64_t bits = 0;
    for (int b = 0; b < 8; ++b) bits |= uint64_t(static_cast<unsigned char>(bytes[8 * i + b])) << (8 * b);
    std::memcpy(&values[i], &bits, 8);
  }
  return values;
}

// Characters that can end a path in a deck line
bool path_edge(char c) { return c != '\0' && std::strchr(" \t\r\n\"'", c) != nullptr; }

// Deck text with each whole path of Job::files written as its index, so that a
// point keys by the content of its files and not by where they lie. A literal
// \x01 is doubled, so that no deck text can imitate a placeholder.
std::string keyed_deck(const Job& job) {
  std::vector<size_t> order(job.files.size());
  std::iota(order.begin(), order.end(), 0);
  std::stable_sort(order.begin(), order.end(),
                   [&](size_t a, size_t b) { return job.files[a].size() > job.files[b].size(); });

  const std::string& deck = job.deck;
  std::string text;
  text.reserve(deck.size());
  for (size_t at = 0; at < deck.size();) {
    if (deck[at] == '\x01') {
      text += "\x01\x01";
      ++at;
      continue;
    }
    bool replaced = false;
    for (size_t index : order) {
      const std::string& path = job.files[index];
      const size_t end = at + path.size();
      if (path.empty() || (at > 0 && !path_edge(deck[at - 1])) || deck.compare(at, path.size(), path) != 0 ||
          (end < deck.size() && !path_edge(deck[end])))
        continue;
      text += "\x01" + std::to_string(index) + "\x01";
      at = end;
      replaced = true;
      break;
    }
    if (!replaced) text += deck[at++];
  }
  return text;
}

}  // namespace

std::string encode_vector(const std::vector<double>& values) {
  std::string bytes = pack(values);
  std::string text;
  text.reserve((bytes.size() + 2) / 3 * 4);
  for (size_t i = 0; i < bytes.size(); i += 3) {
    uint32_t group = uint32_t(static_cast<unsigned char>(bytes[i])) << 16;
    if (i + 1 < bytes.size()) group |= uint32_t(static_cast<unsigned char>(bytes[i + 1])) << 8;
    if (i + 2 < bytes.size()) group |= uint32_t(static_cast<unsigned char>(bytes[i + 2]));
    text += kBase64[(group >> 18) & 63];
    text += kBase64[(group >> 12) & 63];
    text += i + 1 < bytes.size() ? kBase64[(group >> 6) & 63] : '=';
    text += i + 2 < bytes.size() ? kBase64[group & 63] : '=';
  }
  return text;
}

std::vector<double> decode_vector(const std::string& text) {
  static const std::vector<int> value = [] {
    std::vector<int> table(256, -1);
    for (int i = 0; i < 64; ++i) table[static_cast<unsigned char>(kBase64[i])] = i;
    return table;
  }();
  if (text.size() % 4 != 0) throw Error("vector text is not base64");

  std::string bytes;
  bytes.reserve(text.size() / 4 * 3);
  for (size_t i = 0; i < text.size(); i += 4) {
    int padding = (text[i + 3] == '=') + (text[i + 2] == '=');
    if (padding && i + 4 != text.size()) throw Error("vector text is not base64");
    uint32_t group = 0;
    for (int k = 0; k < 4; ++k) {
      int digit = k >= 4 - padding ? 0 : value[static_cast<unsigned char>(text[i + k])];
      if (digit < 0) throw Error("vector text is not base64");
      group = group << 6 | static_cast<uint32_t>(digit);
    }
    bytes += static_cast<char>(group >> 16);
    if (padding < 2) bytes += static_cast<char>(group >> 8);
    if (padding < 1) bytes += static_cast<char>(group);
  }
  if (bytes.size() % 8 != 0) throw Error("vector length is not a whole number of doubles");
  return unpack(bytes.data(), bytes.size() / 8);
}

std::string exact_number(double value) {
  char text[40];
  for (int digits = 15; digits <= 17; ++digits) {
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    if (digits == 17 || std::strtod(text, nullptr) == value) break;
  }
  return text;
}

std::string cache_key_from_hashes(const Job& job, const Point& point, const std::string& ngspice_version,
                                  const std::vector<std::string>& file_hashes) {
  // length-prefix the deck so that no deck text can imitate the fields after it
  const std::string deck = keyed_deck(job);
  std::string text = std::string(kKeyFormat) + "\n";
  text += "deck " + std::to_string(deck.size()) + "\n" + deck + "\n";

  // params come sorted from the map, each printed so that it reads back exactly
  for (const auto& [name, value] : point.params) text += "param " + name + " " + exact_number(value) + "\n";
  text += "analysis " + analysis_of(job, point) + "\n";
  text += "version " + ngspice_version + "\n";
  for (const auto& hash : file_hashes) text += "file " + hash + "\n";
  return sha256_hex(text);
}

std::string cache_key(const Job& job, const Point& point, const std::string& ngspice_version) {
  std::vector<std::string> hashes;
  for (const auto& file : job.files) hashes.push_back(sha256_hex(read_file(file)));
  return cache_key_from_hashes(job, point, ngspice_version, hashes);
}

// Entry: gzip of one JSON header line, then the vectors as little-endian doubles
bool read_cache_entry(const std::string& path, const std::string& key, PointResult& result) {
  if (!file_exists(path)) return false;
  try {
    std::string content = gzip_decompress(read_file(path));
    size_t end = content.find('\n');
    if (end == std::string::npos) return false;
    json header = json::parse(content.substr(0, end));
    if (header.at("format").get<std::string>() != kEntryFormat || header.at("key").get<std::string>() != key)
      return false;

    std::map<std::string, std::vector<double>> vectors;
    size_t offset = end + 1;
    for (const auto& entry : header.at("vectors")) {
      size_t count = entry.at(1).get<size_t>();
      if (count > (content.size() - offset) / 8) return false;
      std::vector<double> values = unpack(content.data() + offset, count);

      // a non-finite value is a miss too, so that the point is simulated and the entry rewritten
      for (double value : values)
        if (!std::isfinite(value)) return false;
      vectors[entry.at(0).get<std::string>()] = std::move(values);
      offset += count * 8;
    }
    if (vectors.empty() || offset != content.size()) return false;

    result = PointResult{};
    result.ok = true;
    result.cached = true;
    result.cache_entry = path;
    result.vectors = std::move(vectors);
    const json& stats = header.at("stats");
    result.stats.iterations = stats.at("iterations").get<long>();
    result.stats.accepted = stats.at("accepted").get<long>();
    result.stats.rejected = stats.at("rejected").get<long>();
    result.stats.analysis_seconds = stats.at("analysis_s").get<double>();
    return true;
  } catch (const std::exception&) {
    // garbled entry; the caller simulates the point and rewrites it
    return false;
  }
}

void write_cache_entry(const std::string& path, const std::string& key, const PointResult& result) {
  json names = json::array();
  std::string payload;
  for (const auto& [name, values] : result.vectors) {
    names.push_back({name, values.size()});
    payload += pack(values);
  }
  json stats = {{"iterations", result.stats.iterations}, {"accepted", result.stats.accepted},
                {"rejected", result.stats.rejected}, {"analysis_s", result.stats.analysis_seconds}};
  json header = {{"format", kEntryFormat}, {"key", key}, {"vectors", names}, {"stats", stats}};
  write_file_atomic(path, gzip_compress(header.dump() + "\n" + payload));
}

}  // namespace islet::engine
