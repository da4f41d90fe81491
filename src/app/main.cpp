// islet command line
#include <unistd.h>

#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <thread>

#include <CLI/CLI.hpp>

#include "app/bench.h"
#include "app/commands.h"
#include "app/config.h"
#include "common/error.h"
#include "common/files.h"
#include "common/lock.h"
#include "engine/engine.h"

namespace {

constexpr int kFailed = 1, kRefused = 2;

// Print why a command was refused; nothing has run
int refuse(const std::string& message) {
  std::cerr << "islet: " << message << "\n"
            << "islet: the command was refused, so nothing ran and the build folder was left as it was\n";
  return kRefused;
}

// Integer of an option given as text, so that "1.5" and "abc" are refused by name
long long integer_option(const std::string& option, const std::string& text, const std::string& range) {
  size_t used = 0;
  long long value = 0;
  try {
    value = std::stoll(text, &used);
  } catch (const std::out_of_range&) {
    throw islet::Error(option + " " + text + " is outside " + range);
  } catch (const std::invalid_argument&) {
    used = 0;
  }
  if (used == 0 || used != text.size()) throw islet::Error(option + " " + text + " must be an integer from " + range);
  return value;
}

std::string command_names(const CLI::App& app) {
  std::string names;
  for (const auto* command : app.get_subcommands({})) names += (names.empty() ? "" : ", ") + command->get_name();
  return names;
}

// Message of a command line that CLI11 refused, naming an unknown command or option
std::string parse_message(const CLI::App& app, const CLI::ParseError& error) {
  if (dynamic_cast<const CLI::ExtrasError*>(&error) == nullptr) return error.what();
  const auto words = app.remaining();
  if (!words.empty() && words.front()[0] != '-')
    return "unknown command " + words.front() + " (commands: " + command_names(app) + ")";
  if (!words.empty()) return "unknown option " + words.front() + " (see islet --help)";

  const auto commands = app.get_subcommands();
  if (commands.empty() || commands.front()->remaining().empty()) return error.what();
  const std::string name = commands.front()->get_name();
  return name + " does not take " + commands.front()->remaining().front() + " (see islet " + name + " --help)";
}

std::string command_line(int argc, char** argv) {
  std::string text = "islet";
  for (int index = 1; index < argc; ++index) text += std::string(" ") + argv[index];
  return text;
}

// Signals that stop a run, with the names that the closing line gives them
const std::pair<int, const char*> kStopSignals[] = {{SIGHUP, "Hangup"}, {SIGINT, "Interrupt"}, {SIGTERM, "Terminated"}};

// Line of fixed size that a signal handler can fill
struct SignalLine {
  char text[256];
  size_t length = 0;
  void add(const char* part) {
    while (*part && length + 1 < sizeof text) text[length++] = *part++;
  }
  void add(long number) {
    char digits[24];
    size_t count = 0;
    do {
      digits[count++] = static_cast<char>('0' + number % 10);
      number /= 10;
    } while (number > 0);
    while (count > 0 && length + 1 < sizeof text) text[length++] = digits[--count];
  }
};

// End the workers, remove the files being written and release the build
// folder, then exit with 128 plus the signal number. Only calls that are safe
// in a signal handler are made here.
void on_stop_signal(int number) {
  const int workers = islet::engine::end_workers_now();
  islet::remove_temporaries_now();
  const bool released = islet::release_folder_locks_now();

  SignalLine line;
  line.add("islet: stopped by signal ");
  line.add(static_cast<long>(number));
  for (const auto& [signal, name] : kStopSignals)
    if (signal == number) {
      line.add(" (");
      line.add(name);
      line.add(")");
    }
  if (workers > 0) {
    line.add(" after ending ");
    line.add(static_cast<long>(workers));
    line.add(workers == 1 ? " worker" : " workers");
  }
  if (released) line.add(workers > 0 ? " and releasing the build folder" : " after releasing the build folder");
  line.add("\n");
  if (::write(STDERR_FILENO, line.text, line.length) < 0) {
  }
  ::_exit(128 + number);
}

// Stop cleanly on each stop signal, except one that was ignored when islet
// started (under nohup, or in a background job of a script)
void catch_stop_signals() {
  struct sigaction action {};
  action.sa_handler = on_stop_signal;
  sigemptyset(&action.sa_mask);
  for (const auto& stop : kStopSignals) sigaddset(&action.sa_mask, stop.first);
  for (const auto& stop : kStopSignals) {
    struct sigaction current {};
    if (::sigaction(stop.first, nullptr, &current) == 0 && current.sa_handler == SIG_IGN) continue;
    ::sigaction(stop.first, &action, nullptr);
  }
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"ISLET: wire-delay and coupling QA for ASAP7"};
  app.require_subcommand(0, 1);
  std::string config_path = "islet.toml";
  app.add_option("--config", config_path, "configuration file");
  std::string jobs_text;
  auto* jobs_option =
      app.add_option("--jobs", jobs_text, "worker processes, 0 for one per core (default from the configuration)")
          ->type_name("INT");
  std::string build;
  auto* build_option = app.add_option("--build", build, "build folder in place of the configuration's build key");
  std::string manifest;
  app.add_option("--manifest", manifest, "kit manifest (default kit/asap7.sha256)");

  // kit import
  auto* kit = app.add_subcommand("kit", "import the kit and print what was read for each corner");
  bool write_manifest = false;
  kit->add_flag("--write-manifest", write_manifest, "hash every kit and platform file and rewrite the manifest");

  // characterisation
  auto* char_command = app.add_subcommand("char", "characterise cells and write Liberty");
  std::vector<std::string> cells;
  std::string sample;
  char_command->add_option("--cells", cells, "cells by full or base name (default: the configuration's)");
  char_command->add_option("--sample", sample, "a named sample of the configuration, e.g. ci");

  // coupled nets
  auto* nets = app.add_subcommand("nets", "write the configured coupled nets as SPEF, Verilog and index.csv");
  std::string nets_out, nets_set = "ci";
  nets->add_option("--out", nets_out, "folder to write (default tests/cases, or BUILD/cases for the release set)");
  nets->add_option("--set", nets_set, "net set: ci, the committed nets, or release, every group (default ci)");

  // SPEF reading
  auto* read_spef = app.add_subcommand("read-spef", "read detailed SPEF files and print each net's totals");
  std::vector<std::string> spef_files;
  read_spef->add_option("files", spef_files, "SPEF files")->required();

  // ring oscillator on coupled nets
  auto* ring = app.add_subcommand("ring", "measure effective coupling from ring delay on coupled nets");
  islet::app::RingOptions ring_options;
  ring->add_option("--cell", ring_options.cell, "cell under test by full name (default: each net's driver)");
  ring->add_option("--output", ring_options.output, "output of a cell with two rings (FAx1: CON or SN)");
  ring->add_option("--net", ring_options.nets, "net of the cases folder, repeatable (default: every tuning net)");
  ring->add_option("--corner", ring_options.corners, "corner, repeatable (default: the configuration's)");
  ring->add_option("--case", ring_options.cases, "case, repeatable: T0 Tp quiet in anti 2Cc 0 (default: all seven and the method)");
  ring->add_option("--cases-dir", ring_options.cases_dir, "folder of the nets (default tests/cases)");
  ring->add_option("--csv", ring_options.csv, "report to write (default build/reports/ring.csv)");
  ring->add_option("--header", ring_options.header, "model header to include in place of the kit's model copy");
  ring->add_option("--netlist", ring_options.netlist, "cell netlist to include in place of the kit's copies");
  ring->add_flag("--bench", ring_options.bench, "print the figures of one ring as name = number for signoff");

  // table QA on coupled nets
  auto* qa = app.add_subcommand("qa", "time each arc on coupled nets by three methods against a direct ngspice run");
  islet::app::QaOptions qa_options;
  qa->add_option("--net", qa_options.nets, "net of the cases folder, repeatable (default: every net)");
  qa->add_option("--cell", qa_options.cell, "only the nets this cell drives, by full name");
  qa->add_option("--corner", qa_options.corners, "corner, repeatable (default: the configuration's)");
  qa->add_option("--cases-dir", qa_options.cases_dir, "folder of the nets (default tests/cases)");
  qa->add_option("--miller", qa_options.miller, "Miller factors (default build/reports/miller.csv)");
  qa->add_option("--libraries", qa_options.libraries, "folder of ISLET's Liberty (default build/lib)");
  qa->add_option("--csv", qa_options.csv, "report to write (default build/reports/qa.csv)");
  qa->add_option("--header", qa_options.header, "model header to include in place of the kit's model copy");
  qa->add_option("--netlist", qa_options.netlist, "cell netlist to include in place of the kit's copies");
  qa->add_flag("--bench", qa_options.bench, "print the holdout figures of one corner as name = number for signoff");

  // whole flow on the configuration
  auto* run = app.add_subcommand("run", "run every built stage on the configuration");

  // engine speed
  auto* bench = app.add_subcommand("bench-engine", "CPU time of the engine against one batch ngspice per point");
  std::string bench_cell = "INVx1_ASAP7_75t_R";
  bench->add_option("--cell", bench_cell, "cell whose first arc table is timed");
  std::string bench_runs = "3";
  bench->add_option("--runs", bench_runs, "pairings of the engine and batch ngspice over every point (default 3)")
      ->type_name("INT");

  // library report from a sign-off run
  auto* report = app.add_subcommand("report-library", "write the library report from a sign-off report");
  std::string report_json = "build/signoff/islet/report.json", report_csv = "build/reports/char.csv",
              report_out = "reports/library.md", report_run;
  report->add_option("--signoff", report_json, "signoff's report.json (default build/signoff/islet/report.json)");
  report->add_option("--char", report_csv, "char.csv of the characterisation run (default build/reports/char.csv)");
  report->add_option("--out", report_out, "Markdown file to write (default reports/library.md)");
  report->add_option("--run", report_run, "the runs that made the figures, as the report should name them")
      ->required();

  // worker process of the engine pool
  auto* worker = app.add_subcommand("worker", "serve simulation requests on stdin (started by the pool)");
  std::string run_dir, osdi;
  long parent = 0;
  worker->add_option("--dir", run_dir, "run folder")->required();
  worker->add_option("--osdi", osdi, "compiled device model");
  worker->add_option("--parent", parent, "pool process, whose end ends the worker");

  // Let a write past a file size limit fail with its reason instead of ending the process
  std::signal(SIGXFSZ, SIG_IGN);

  // command line
  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    if (error.get_exit_code() == 0) return app.exit(error);
    return refuse(parse_message(app, error));
  }
  if (app.get_subcommands().empty()) return refuse("no command given (commands: " + command_names(app) + ")");
  if (!*worker) catch_stop_signals();

  // Options, configuration and build folder, before any work
  islet::app::Config config;
  std::optional<islet::FolderLock> lock;
  int runs = 0;
  if (!*worker) {
    try {
      const long long jobs = jobs_option->count() > 0
                                 ? integer_option("--jobs", jobs_text, "0 to " + std::to_string(islet::app::kMaxJobs))
                                 : 0;
      if (*bench)
        runs = islet::app::runs_option(
            integer_option("--runs", bench_runs, "1 to " + std::to_string(islet::app::kMaxBenchRuns)));
      if (build_option->count() > 0 && build.empty()) throw islet::Error("--build needs a folder");

      if (!*read_spef) {
        config = islet::app::load_config(config_path);
        if (build_option->count() > 0) config.build = build;
        if (jobs_option->count() > 0) config.jobs = islet::app::jobs_option(jobs);
        config.jobs = islet::app::worker_count(config.jobs);
        if (!manifest.empty()) config.manifest = manifest;
      }

      // Every command that writes into the build folder holds it alone
      if (*kit ? !write_manifest : (*char_command || *nets || *ring || *qa || *run || *bench)) {
        lock.emplace(config.build, command_line(argc, argv));
        if (lock->taken_from() > 0)
          std::cerr << "islet: took over the lock of build folder " << config.build << " from process "
                    << lock->taken_from() << ", which ended without releasing it\n";
      }

      // Refuse a build folder in which a worker of an earlier run still lives
      if (*char_command || *ring || *qa || *run || *bench)
        for (const char* folder : {"/run", "/bench"}) islet::engine::check_worker_folders(config.build + folder);
    } catch (const std::exception& error) {
      return refuse(error.what());
    }
  }

  try {
    if (*worker) return islet::engine::worker_main(run_dir, osdi, parent);
    if (*read_spef) return islet::app::command_read_spef(spef_files);
    if (*kit && write_manifest) return islet::app::command_write_manifest(config);
    if (*kit) return islet::app::command_kit(config, true);
    if (*char_command) {
      std::string command = "char";
      if (!sample.empty()) command += " --sample " + sample;
      if (!cells.empty()) command += " --cells";
      for (const auto& cell : cells) command += " " + cell;
      return islet::app::command_char(config, cells, sample, command);
    }
    if (*nets) return islet::app::command_nets(config, nets_out, nets_set);
    if (*ring) return islet::app::command_ring(config, ring_options);
    if (*qa) return islet::app::command_qa(config, qa_options);
    if (*run) return islet::app::command_run(config);
    if (*bench) return islet::app::command_bench_engine(config, bench_cell, runs);
    if (*report) return islet::app::command_report_library(config, report_json, report_csv, report_out, report_run);
  } catch (const islet::Refusal& error) {
    return refuse(error.what());
  } catch (const std::exception& error) {
    std::cerr << "islet: " << error.what() << "\n";
    return kFailed;
  }
  return 0;
}
