// SPICE number text
#include "common/spice.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <utility>

namespace islet {

double spice_number(const std::string& word) {
  const char* text = word.c_str();
  char* stop = nullptr;
  double value = std::strtod(text, &stop);
  if (stop == text) return std::nan("");
  std::string suffix(stop);
  std::transform(suffix.begin(), suffix.end(), suffix.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  if (!std::all_of(suffix.begin(), suffix.end(), [](unsigned char c) { return std::isalpha(c); }))
    return std::nan("");

  // meg before m
  static const std::pair<const char*, double> scales[] = {{"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3},
                                                           {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12},
                                                           {"f", 1e-15}};
  for (const auto& [name, scale] : scales)
    if (suffix.rfind(name, 0) == 0) return value * scale;
  return value;
}

std::string spice_text(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string general_text(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string exact_text(double value) {
  char text[64];
  for (int digits : {6, 10, 15, 17}) {
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    if (std::strtod(text, nullptr) == value) break;
  }
  return text;
}

}  // namespace islet
