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

// A command line, configuration or build folder that is refused before any
// work; the command line exits with status 2
struct Refusal : Error {
  using Error::Error;
};

}  // namespace islet
