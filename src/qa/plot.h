// Error histograms of table QA
#pragma once
#include <string>
#include <vector>

#include "qa/qa.h"

namespace islet::qa {

// One histogram: a PNG of signed percent errors, a bar series per group
struct Histogram {
  std::string file;                                      // PNG path
  std::string title;
  std::vector<std::pair<std::string, std::vector<double>>> series;  // name, errors in %
};

// Width of a bar, in percent of error
constexpr double kBinPct = 5;

// Histograms of the judged rows given: one per method with a series per
// flavour, and one per flavour with a series per method other than the k = 1
// findings. Names are FOLDER/qa_error_METHOD.png and FOLDER/qa_error_flavour_F.png.
std::vector<Histogram> histograms(const std::vector<Row>& rows, const std::string& folder,
                                  const std::string& nets = "holdout nets");

// gnuplot script of one histogram, with the generator named in its corner.
// Throws Error for a histogram without a value.
std::string gnuplot_script(const Histogram& histogram, const std::string& generator);

// Write each PNG with gnuplot, its script and log beside it. Throws Error
// naming the log when gnuplot is missing, fails or leaves no file.
void plot(const std::vector<Histogram>& histograms, const std::string& generator);

}  // namespace islet::qa
