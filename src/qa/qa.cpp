// Table QA on coupled nets
#include "qa/qa.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "common/error.h"
#include "common/spice.h"
#include "common/table.h"

namespace islet::qa {

namespace {

std::string number(double value, double scale = 1) {
  return std::isfinite(value) ? general_text(value * scale) : "";
}

// Refuse a text field that would break a CSV row
std::string field(const std::string& text, const std::string& what) {
  if (text.find_first_of(",\n\r\"") != std::string::npos)
    throw Error("qa: " + what + " '" + text + "' holds a comma, quote or line break");
  return text;
}

void check_finite(const std::vector<double>& values, const std::string& what) {
  if (values.empty()) throw Error("qa: " + what + " of no values");
  for (double value : values)
    if (!std::isfinite(value)) throw Error("qa: " + what + " of a value that is not a number");
}

}  // namespace

const std::vector<Mode>& all_modes() {
  static const std::vector<Mode> modes = {Mode::Quiet, Mode::InPhase, Mode::AntiPhase};
  return modes;
}

std::string mode_name(Mode mode) {
  switch (mode) {
    case Mode::Quiet: return "quiet";
    case Mode::InPhase: return "in";
    case Mode::AntiPhase: return "anti";
  }
  return "?";
}

Mode mode_from_name(const std::string& name) {
  for (Mode mode : all_modes())
    if (mode_name(mode) == name) return mode;
  throw Error("qa: unknown mode " + name + " (modes: quiet, in, anti)");
}

double Row::error_pct() const {
  if (!(std::fabs(direct) > 0) || !std::isfinite(direct))
    throw Error("qa: " + net + " " + corner + " " + arc + " " + mode + " has no ngspice delay to divide by");
  return 100 * (delay - direct) / direct;
}

std::string action_for(const Row& row) {
  // Failed points, by cause
  if (!row.judged()) {
    for (const char* cause : {"outside the shipped table", "outside the ISLET table", "no Miller factor",
                              "OpenSTA warned"})
      if (row.reason.find(cause) != std::string::npos) return cause;
    return "failed point, see the reason";
  }

  if (row.k > 2) return "Miller factor above 2";
  const double error = row.error_pct();
  if (row.method == "nldm_elmore_k1") {
    if (error < -kFindingPct) return "needs the mode's Miller factor, k = 1 understates";
    if (error > kFindingPct) return "needs the mode's Miller factor, k = 1 overstates";
    return "k = 1 within the bound";
  }
  if (error > kFindingPct) return "needs Ceff, lumped load overstates";
  if (error < -kFindingPct) return "lumped load understates";
  return "";
}

double median_absolute(const std::vector<double>& values) {
  check_finite(values, "median");
  std::vector<double> sizes;
  for (double value : values) sizes.push_back(std::fabs(value));
  std::sort(sizes.begin(), sizes.end());
  const size_t middle = sizes.size() / 2;
  return sizes.size() % 2 ? sizes[middle] : (sizes[middle - 1] + sizes[middle]) / 2;
}

size_t greatest_absolute(const std::vector<double>& values) {
  check_finite(values, "greatest error");
  size_t best = 0;
  for (size_t i = 1; i < values.size(); ++i)
    if (std::fabs(values[i]) > std::fabs(values[best])) best = i;
  return best;
}

std::string rows_csv(const std::vector<Row>& rows, const std::string& command) {
  std::ostringstream out;
  out << "# Written by `" << command << "`; do not edit\n"
      << "cell,flavour,corner,arc,net,role,length_um,spacing_um,mode,k,slew_ps,edge,method,delay_ps,direct_ps,"
         "receiver_slew_ps,error_ps,error_pct,status,reason\n";
  for (const auto& row : rows) {
    const bool judged = row.judged();
    out << field(row.cell, "cell") << "," << field(row.flavour, "flavour") << "," << field(row.corner, "corner")
        << "," << field(row.arc, "arc") << "," << field(row.net, "net") << "," << field(row.role, "role") << ","
        << number(row.length) << "," << number(row.spacing) << "," << field(row.mode, "mode") << "," << number(row.k)
        << "," << number(row.slew, 1e12) << "," << field(row.edge, "edge") << "," << field(row.method, "method")
        << "," << number(row.delay, 1e12) << "," << number(row.direct, 1e12) << ","
        << number(row.receiver_slew, 1e12) << "," << (judged ? number(row.error(), 1e12) : "") << ","
        << (judged ? number(row.error_pct()) : "") << "," << (judged ? "ok" : "failed") << ","
        << csv_field(row.reason) << "\n";
  }
  return out.str();
}

std::string findings_csv(const std::vector<Row>& rows, const std::string& command) {
  std::ostringstream out;
  out << "# Written by `" << command << "`; do not edit\n"
      << "cell,flavour,corner,arc,net,role,mode,method,k,slew_ps,edge,error_ps,error_pct,action\n";
  for (const auto& row : rows) {
    const std::string action = action_for(row);
    if (action.empty()) continue;
    const bool judged = row.judged();
    out << row.cell << "," << row.flavour << "," << row.corner << "," << row.arc << "," << row.net << ","
        << row.role << "," << row.mode << "," << row.method << "," << number(row.k) << ","
        << number(row.slew, 1e12) << "," << row.edge << "," << (judged ? number(row.error(), 1e12) : "") << ","
        << (judged ? number(row.error_pct()) : "") << "," << csv_field(action) << "\n";
  }
  return out.str();
}

std::vector<Summary> summarise(const std::vector<Row>& rows) {
  // Group by corner, mode and method in the order first seen, with "all" modes per corner
  std::vector<std::string> keys;
  std::map<std::string, std::vector<const Row*>> groups;
  auto add = [&](const std::string& key, const Row& row) {
    if (!groups.count(key)) keys.push_back(key);
    groups[key].push_back(&row);
  };
  for (const auto& row : rows) {
    add(row.corner + "\t" + row.mode + "\t" + row.method, row);
    add(row.corner + "\tall\t" + row.method, row);
  }

  std::vector<Summary> out;
  for (const auto& key : keys) {
    Summary summary;
    std::istringstream parts(key);
    std::getline(parts, summary.corner, '\t');
    std::getline(parts, summary.mode, '\t');
    std::getline(parts, summary.method, '\t');
    std::vector<double> errors;
    std::vector<const Row*> judged;
    for (const Row* row : groups[key]) {
      if (!row->judged()) {
        ++summary.failed;
        continue;
      }
      errors.push_back(row->error_pct());
      judged.push_back(row);
    }
    summary.judged = errors.size();
    summary.median_abs_pct = summary.worst_pct = std::nan("");
    if (!errors.empty()) {
      summary.median_abs_pct = median_absolute(errors);
      const size_t worst = greatest_absolute(errors);
      summary.worst_pct = errors[worst];
      const Row& row = *judged[worst];
      summary.worst_point = row.net + " " + row.arc + " " + row.mode + " " + number(row.slew, 1e12) + " ps " +
                            row.edge;
    }
    out.push_back(summary);
  }
  return out;
}

}  // namespace islet::qa
