// islet command line
#include <cstdio>
#include <iostream>
#include <string>

#include <CLI/CLI.hpp>

#include "common/error.h"
#include "engine/engine.h"

int main(int argc, char** argv) {
  CLI::App app{"ISLET: wire-delay and coupling QA for ASAP7"};
  app.require_subcommand(1);

  // worker process of the engine pool
  auto* worker = app.add_subcommand("worker", "serve simulation requests on stdin (started by the pool)");
  std::string run_dir, osdi;
  worker->add_option("--dir", run_dir, "run folder")->required();
  worker->add_option("--osdi", osdi, "compiled device model");

  CLI11_PARSE(app, argc, argv);

  try {
    if (*worker) return islet::engine::worker_main(run_dir, osdi);
  } catch (const islet::Error& error) {
    std::cerr << "islet: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
