// Comma-separated tables
#include "common/table.h"

#include <cmath>
#include <sstream>

#include "common/error.h"

namespace islet {

namespace {

std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields(1);
  for (char c : line) {
    if (c == ',')
      fields.emplace_back();
    else
      fields.back() += c;
  }
  return fields;
}

}  // namespace

double TableRow::number(std::size_t column, const std::string& key, bool positive) const {
  const std::string& text = fields.at(column);
  size_t used = 0;
  double parsed = 0;
  try {
    parsed = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (text.empty() || used != text.size() || !std::isfinite(parsed) || (positive && !(parsed > 0)))
    throw Error(where + ": " + key + " '" + text + "' is not a " + (positive ? "positive " : "") + "number");
  return parsed;
}

std::vector<TableRow> read_table(const std::string& text, const std::string& source, const std::string& header,
                                 const std::string& what) {
  const size_t columns = split_fields(header).size();
  std::vector<TableRow> rows;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  bool seen_header = false;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    const std::string where = source + ":" + std::to_string(number);
    if (!seen_header) {
      if (line != header) throw Error(where + ": expected the header " + header);
      seen_header = true;
      continue;
    }
    auto fields = split_fields(line);
    if (fields.size() != columns)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields where the header has " +
                  std::to_string(columns));
    rows.push_back({std::move(fields), number, where});
  }
  if (!seen_header) throw Error(source + ": no header line, so it is not " + what);
  return rows;
}

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\n\r") == std::string::npos) return text;
  std::string out = "\"";
  for (char c : text) out += c == '"' ? std::string("\"\"") : std::string(1, c);
  return out + "\"";
}

}  // namespace islet
