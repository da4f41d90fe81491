// Table QA on coupled nets
#pragma once
#include <string>
#include <vector>

namespace islet::qa {

// Aggressor switching of use case 2, named as in miller.csv
enum class Mode { Quiet, InPhase, AntiPhase };

const std::vector<Mode>& all_modes();     // quiet, in, anti
std::string mode_name(Mode mode);         // quiet, in or anti
Mode mode_from_name(const std::string& name);  // throws Error naming the known modes

}  // namespace islet::qa
