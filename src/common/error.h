// Project error type
#pragma once
#include <stdexcept>
#include <string>

namespace islet {

// Every stage throws this for bad input or a failed measurement; the
// command line prints what() and exits non-zero.
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace islet
