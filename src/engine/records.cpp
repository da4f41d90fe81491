// Message scan and failed-point records
#include <algorithm>
#include <cctype>
#include <string>

#include "common/files.h"
#include "engine/cache.h"
#include "engine/engine.h"

namespace islet::engine {

namespace {

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\r\n") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '"') quoted += '"';
    quoted += c;
  }
  return quoted + "\"";
}

}  // namespace

bool is_flagged_line(const std::string& line) {
  std::string lower(line);
  std::transform(lower.begin(), lower.end(), lower.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return lower.find("error") != std::string::npos || lower.find("warning") != std::string::npos ||
         lower.find("timestep too small") != std::string::npos;
}

void write_failed_csv(const std::string& path, const std::vector<FailedPoint>& failed) {
  auto slash = path.find_last_of('/');
  if (slash != std::string::npos && slash > 0) make_dirs(path.substr(0, slash));

  // keep earlier rows and write the header only into a new file
  std::string content = file_exists(path) ? read_file(path) : std::string();
  if (content.empty()) content = "job,point,params,reason,messages\n";
  if (content.back() != '\n') content += '\n';

  for (const auto& record : failed) {
    std::string params;
    for (const auto& [name, value] : record.params) {
      if (!params.empty()) params += ' ';
      params += name + "=" + exact_number(value);
    }
    std::string messages;
    for (const auto& message : record.messages) {
      if (!messages.empty()) messages += " | ";
      messages += message;
    }
    content += csv_field(record.job) + "," + std::to_string(record.point) + "," + csv_field(params) + "," +
               csv_field(record.reason) + "," + csv_field(messages) + "\n";
  }
  write_file_atomic(path, content);
}

}  // namespace islet::engine
