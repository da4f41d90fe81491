// Comma-separated tables
#pragma once
#include <string>
#include <vector>

namespace islet {

struct TableRow {
  std::vector<std::string> fields;
  int line = 0;
  std::string where;  // SOURCE:LINE

  // Field as a finite number, positive when asked; throws Error naming the
  // place, the key and the text
  double number(std::size_t column, const std::string& key, bool positive) const;
};

// Rows of a table after its header. Blank lines and lines starting with #
// are skipped, the first other line must equal the header, and every row must
// have the header's field count. Throws Error as "SOURCE:LINE: reason", or
// "SOURCE: no header line, so it is not WHAT".
std::vector<TableRow> read_table(const std::string& text, const std::string& source, const std::string& header,
                                 const std::string& what);

// A CSV field, quoted with its quotes doubled where it holds a comma, a quote
// or a line break
std::string csv_field(const std::string& text);

}  // namespace islet
