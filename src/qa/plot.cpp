// Error histograms of table QA
#include "qa/plot.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace islet::qa {

namespace {

// Quote a path for the shell
std::string quoted(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::string escaped(const std::string& text) {
  std::string out;
  for (char c : text) out += c == '"' || c == '\\' ? std::string("\\") + c : std::string(1, c);
  return out;
}

}  // namespace

std::vector<Histogram> histograms(const std::vector<Row>& rows, const std::string& folder) {
  std::vector<std::string> methods, flavours;
  std::map<std::string, std::map<std::string, std::vector<double>>> by_method, by_flavour;
  for (const auto& row : rows) {
    if (!row.judged()) continue;
    if (!by_method.count(row.method)) methods.push_back(row.method);
    if (!by_flavour.count(row.flavour)) flavours.push_back(row.flavour);
    const double error = row.error_pct();
    by_method[row.method][row.flavour].push_back(error);
    by_flavour[row.flavour][row.method].push_back(error);
  }

  std::vector<Histogram> out;
  for (const auto& method : methods) {
    Histogram histogram{folder + "/qa_error_" + method + ".png", method + ": delay error against ngspice", {}};
    for (const auto& flavour : flavours)
      if (by_method[method].count(flavour)) histogram.series.push_back({flavour, by_method[method][flavour]});
    out.push_back(histogram);
  }
  for (const auto& flavour : flavours) {
    Histogram histogram{folder + "/qa_error_flavour_" + flavour + ".png",
                        flavour + " flavour: delay error against ngspice", {}};
    for (const auto& method : methods)
      if (by_flavour[flavour].count(method)) histogram.series.push_back({method, by_flavour[flavour][method]});
    out.push_back(histogram);
  }
  return out;
}

std::string gnuplot_script(const Histogram& histogram, const std::string& generator) {
  size_t values = 0;
  for (const auto& [name, errors] : histogram.series) values += errors.size();
  if (values == 0) throw Error("qa: histogram " + histogram.file + " has no value to plot");

  std::ostringstream script;
  script << "# Written by islet qa; plots " << histogram.file << "\n";

  // Data blocks, one per series
  for (size_t i = 0; i < histogram.series.size(); ++i) {
    script << "$series" << i << " << EOD\n";
    for (double error : histogram.series[i].second) {
      if (!std::isfinite(error)) throw Error("qa: histogram " + histogram.file + " holds a value that is not a number");
      script << error << "\n";
    }
    script << "EOD\n";
  }

  script << "set terminal pngcairo size 640,400 font \"sans,9\"\n"
         << "set output \"" << escaped(histogram.file) << "\"\n"
         << "set title \"" << escaped(histogram.title) << "\"\n"
         << "set xlabel \"signed error, method less ngspice (%)\"\n"
         << "set ylabel \"points\"\n"
         << "set label 1 \"" << escaped(generator) << "\" at screen 0.99, screen 0.02 right font \",7\"\n"
         << "set style fill transparent solid 0.45 border -1\n"
         << "set boxwidth " << kBinPct * 0.9 << "\n"
         << "set key top right\n"
         << "set yrange [0:*]\n"
         << "bin(x) = " << kBinPct << " * floor(x / " << kBinPct << ") + " << kBinPct / 2 << "\n"
         << "plot ";
  for (size_t i = 0; i < histogram.series.size(); ++i)
    script << (i ? ", \\\n     " : "") << "$series" << i << " using (bin($1)):(1.0) smooth frequency with boxes title \""
           << escaped(histogram.series[i].first) << " (" << histogram.series[i].second.size() << ")\"";
  script << "\n";
  return script.str();
}

void plot(const std::vector<Histogram>& histograms, const std::string& generator) {
  for (const auto& histogram : histograms) {
    const std::string script_path = histogram.file.substr(0, histogram.file.size() - 4) + ".gp";
    const std::string log_path = script_path.substr(0, script_path.size() - 3) + ".gnuplot.log";
    write_file_atomic(script_path, gnuplot_script(histogram, generator));
    std::error_code ignored;
    std::filesystem::remove(histogram.file, ignored);

    // Run gnuplot, which prints nothing when all is well
    const std::string command = "gnuplot " + quoted(script_path) + " > " + quoted(log_path) + " 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0)
      throw Error("qa: gnuplot failed on " + script_path + " (exit status " + std::to_string(status) + "; see " +
                  log_path + (status == 127 * 256 ? ", gnuplot is not on PATH" : "") + ")");
    const std::string log = read_file(log_path);
    if (!log.empty()) throw Error("qa: gnuplot printed on " + script_path + ": see " + log_path);
    if (!std::filesystem::exists(histogram.file) || std::filesystem::file_size(histogram.file) == 0)
      throw Error("qa: gnuplot left no " + histogram.file + " (see " + log_path + ")");
  }
}

}  // namespace islet::qa
