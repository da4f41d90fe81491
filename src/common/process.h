// Programs run by islet
#pragma once
#include <map>
#include <string>
#include <vector>

namespace islet {

// Full path of a program on PATH, or empty
std::string find_on_path(const std::string& program);

// Run a program with extra environment variables, stdin from /dev/null and its
// output and errors into one log; returns the wait status. Throws Error when it
// cannot be started.
int run_program(const std::vector<std::string>& arguments, const std::map<std::string, std::string>& variables,
                const std::string& log);

}  // namespace islet
