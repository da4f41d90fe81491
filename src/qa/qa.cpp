// Table QA on coupled nets
#include "qa/qa.h"

#include "common/error.h"

namespace islet::qa {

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

}  // namespace islet::qa
