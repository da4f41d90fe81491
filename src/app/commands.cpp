// islet commands
#include "app/commands.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "app/bench.h"
#include "app/library_report.h"
#include "char/char.h"
#include "common/error.h"
#include "common/files.h"
#include "common/spice.h"
#include "common/table.h"
#include "engine/engine.h"
#include "kit/kit.h"
#include "ring/coupling.h"
#include "ring/ring.h"
#include "liberty/liberty.h"
#include "qa/direct.h"
#include "qa/plot.h"
#include "qa/qa.h"
#include "qa/shipped.h"
#include "qa/sta.h"
#include "ring/method.h"
#include "char/logic.h"
#include "spef/spef.h"
#include "wire/nets.h"

namespace islet::app {

namespace {

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw Error(std::string("environment variable ") + name + " is not set");
  return value;
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string self_binary() {
  char buffer[4096];
  ssize_t length = readlink("/proc/self/exe", buffer, sizeof buffer - 1);
  if (length <= 0) throw Error("cannot find the islet executable");
  buffer[length] = 0;
  return buffer;
}

// Flavour suffix of a full cell name: INVx1_ASAP7_75t_SL -> SL
std::string flavour_of(const std::string& cell) {
  auto pos = cell.rfind('_');
  if (pos == std::string::npos) throw Error("cell name " + cell + " has no flavour suffix");
  return cell.substr(pos + 1);
}

std::string base_of(const std::string& cell) {
  auto pos = cell.find("_ASAP7_75t_");
  if (pos == std::string::npos) throw Error("cell name " + cell + " is not an ASAP7 7.5-track name");
  return cell.substr(0, pos);
}

kit::KitRecord import_for(const Config& config, const std::vector<std::string>& full_cells,
                          const std::vector<std::pair<std::string, double>>& splits = {}) {
  kit::KitOptions options;
  options.kit = config.kit;
  options.pdk_root = environment("PDK_ROOT");
  options.flow_home = environment("FLOW_HOME");
  options.manifest = config.manifest;
  // The workers run in their own folders, so every path a deck names is absolute.
  options.build_dir = std::filesystem::absolute(config.build).lexically_normal().string();
  std::set<std::string> bases, flavours;
  for (const auto& cell : full_cells) {
    bases.insert(base_of(cell));
    flavours.insert(flavour_of(cell));
  }
  options.cells.assign(bases.begin(), bases.end());
  for (const auto& flavour : config.flavours)
    if (flavours.count(flavour)) options.flavours.push_back(flavour);
  for (const auto& flavour : flavours)
    if (std::find(options.flavours.begin(), options.flavours.end(), flavour) == options.flavours.end())
      options.flavours.push_back(flavour);
  options.corners = config.corners;
  for (const auto& group : config.nets.groups) options.net_splits.push_back({group.layer, group.spacing});
  for (const auto& [layer, spacing] : splits) options.net_splits.push_back({layer, spacing});
  return kit::import_kit(options);
}

std::vector<std::string> default_cells(const Config& config) {
  std::vector<std::string> cells;
  for (const auto& base : config.cells)
    for (const auto& flavour : config.flavours) cells.push_back(base + "_ASAP7_75t_" + flavour);
  return cells;
}

engine::PoolOptions pool_options(const Config& config, const kit::KitRecord& record) {
  engine::PoolOptions options;
  options.jobs = config.jobs;
  options.worker_binary = self_binary();
  options.run_root = config.build + "/run";
  options.cache_dir = config.build + "/cache";
  options.osdi = record.osdi;
  options.progress = &std::cout;
  return options;
}

// Command line that wrote a run's files, without the worker count
std::string command_text(const Config& config, const std::string& command) {
  std::string text = "islet";
  if (config.source != "islet.toml") text += " --config " + config.source;
  return text + " " + command;
}


// Miss of a left-out cell with the greatest gap between table and simulation,
// else its first failed point
std::string worst_of(const characterise::CellResult& result) {
  static const std::regex gap(R"(table (\S+) against (\S+)$)");
  const std::string* worst = nullptr;
  double worst_gap = -1;
  for (const auto& miss : result.misses) {
    std::smatch match;
    double size = 0;
    if (std::regex_search(miss, match, gap))
      size = std::fabs(std::strtod(match[1].str().c_str(), nullptr) - std::strtod(match[2].str().c_str(), nullptr));
    if (size > worst_gap) {
      worst_gap = size;
      worst = &miss;
    }
  }
  if (worst) return *worst;
  if (!result.failures.empty()) return result.failures.front();
  return result.cell + "/" + result.corner + ": left out with no miss or failed point recorded";
}

// Refuse output folders that take no new file before any work, so that the
// reason comes before the simulations rather than after them
void check_output_folders(const std::vector<std::string>& folders) {
  try {
    for (const auto& folder : folders) check_writable_folder(folder);
  } catch (const Error& error) {
    throw Refusal(error.what());
  }
}

// Folders that islet char and islet run write, the worker folders and the cache included
std::vector<std::string> char_outputs(const Config& config) {
  std::vector<std::string> folders;
  for (const char* folder : {"/reports", "/lib", "/samples", "/cache", "/run"}) folders.push_back(config.build + folder);
  return folders;
}

// Remove the previous run's libraries and reports before any work, so that a
// run that fails or leaves a cell out never leaves an older file that looks current
void clear_run_outputs(const Config& config) {
  std::error_code error;
  std::filesystem::remove_all(config.build + "/lib", error);
  if (error) throw Error("cannot remove the previous libraries in " + config.build + "/lib: " + error.message());
  std::filesystem::remove_all(config.build + "/samples", error);
  if (error) throw Error("cannot remove the previous samples in " + config.build + "/samples: " + error.message());
  for (const char* name : {"char.csv", "misses.csv", "failed.csv", "windows.csv", "retried.csv", "solver.csv"}) {
    const std::string path = config.build + "/reports/" + name;
    std::filesystem::remove(path, error);
    if (error) throw Error("cannot remove the previous report " + path + ": " + error.message());
  }
}

}  // namespace

int command_kit(const Config& config, bool print) {
  auto record = import_for(config, default_cells(config));
  if (print) std::cout << kit::summary(record);
  return 0;
}

int command_nets(const Config& config, const std::string& out, const std::string& set) {
  if (config.nets.groups.empty()) throw Error(config.source + " has no [nets] table, so there is no net to write");
  wire::NetSettings settings;
  try {
    settings = wire::net_set(config.nets, set);
  } catch (const Error& error) {
    throw Refusal(std::string("nets: ") + error.what());
  }
  if (settings.groups.empty()) throw Refusal("nets: " + config.source + " has no nets group in the set " + set);
  const std::string folder = !out.empty() ? out : set == "release" ? config.build + "/cases" : "tests/cases";
  check_output_folders({folder});
  std::vector<std::string> cells;
  for (const auto& group : settings.groups)
    for (const auto& cell : {group.driver, group.receiver})
      if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
  auto record = import_for(config, cells);

  // Plan every net before writing any
  auto nets = wire::plan_nets(settings, record);
  const std::string command = command_text(config, set == "ci" ? "nets" : "nets --set " + set);
  std::cout << "nets: " << nets.size() << " nets of the " << set << " set, " << settings.sections
            << " sections, into " << folder << "\n";
  int holdout = 0;
  for (const auto& net : nets) {
    holdout += net.role == "holdout";
    std::printf("  %-26s %-3s %6.3f um %6g um  %-7s  limit %5.0f um\n", net.name.c_str(), net.layer.c_str(),
                net.spacing, net.length, net.role.c_str(), net.length_limit);
  }
  std::cout << std::flush;
  auto written = wire::write_nets(nets, settings, record.layers, folder, command);
  std::cout << "nets: wrote " << written.size() << " files, " << nets.size() << " nets (" << holdout
            << " holdout) and " << folder << "/index.csv\n";
  return 0;
}

int command_read_spef(const std::vector<std::string>& files) {
  for (size_t f = 0; f < files.size(); ++f) {
    const auto spef = spef::read_file(files[f]);
    std::cout << "read-spef: " << f + 1 << " of " << files.size() << " " << files[f] << ": design " << spef.design
              << ", " << spef.nets.size() << " nets, C in " << spef.capacitance.multiplier << " "
              << spef.capacitance.name << ", R in " << spef.resistance.multiplier << " " << spef.resistance.name
              << "\n";
    for (const auto& net : spef.nets) {
      // Take the greatest resistance from the driver to a receiver
      const auto stage = spef::stage(spef, net);
      double resistance = 0, coupling = 0;
      for (const auto* receiver : stage.receivers)
        resistance = std::max(resistance, spef::resistance(net, stage.driver->name, receiver->name));
      for (const auto& cap : spef::couplings(spef, net.name)) coupling += cap.value;
      std::printf("  %-12s total C %-10.6g coupling %-10.6g R %-10.6g pins %zu\n", net.name.c_str(), net.total_cap,
                  coupling, resistance, net.connections.size());
    }
  }
  return 0;
}

int command_write_manifest(const Config& config) {
  kit::KitOptions options;
  options.kit = config.kit;
  options.pdk_root = environment("PDK_ROOT");
  options.flow_home = environment("FLOW_HOME");
  options.manifest = config.manifest;
  auto manifest = kit::write_manifest(options);
  std::cout << "kit: wrote " << options.manifest << " with " << manifest.size() << " files\n";
  return 0;
}

int command_char(const Config& config, const std::vector<std::string>& requested, const std::string& sample,
                 const std::string& command) {
  // cells to characterise
  std::vector<std::string> cells;
  if (!sample.empty()) {
    auto it = config.samples.find(sample);
    if (it == config.samples.end()) throw Refusal("no sample named " + sample + " in " + config.source);
    cells = it->second;
  } else if (!requested.empty()) {
    for (const auto& name : requested) {
      if (name.find("_ASAP7_") != std::string::npos) {
        cells.push_back(name);
      } else {
        for (const auto& flavour : config.flavours) cells.push_back(name + "_ASAP7_75t_" + flavour);
      }
    }
    // Refuse a repeat now, because the Liberty writer would find it only after the run
    for (auto it = cells.begin(); it != cells.end(); ++it)
      if (std::find(cells.begin(), it, *it) != it) throw Refusal("--cells names " + *it + " twice");
  } else {
    cells = default_cells(config);
  }
  check_output_folders(char_outputs(config));
  clear_run_outputs(config);

  auto record = import_for(config, cells);
  std::vector<std::pair<std::string, std::string>> cell_corners;
  for (const auto& corner : config.corners)
    for (const auto& cell : cells) cell_corners.push_back({cell, corner});

  std::cout << "char: " << cells.size() << " cells at " << config.corners.size() << " corners on "
            << config.jobs << " workers\n" << std::flush;
  auto start = std::chrono::steady_clock::now();
  engine::Pool pool(pool_options(config, record));
  std::vector<engine::FailedPoint> failed;
  auto results = characterise::characterise(record, cell_corners, pool, config.char_settings, failed);
  for (const auto& point : pool.failed()) failed.push_back(point);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // one library per flavour and corner, with the cells that passed
  std::map<std::pair<std::string, std::string>, std::vector<liberty::CellModel>> libraries;
  // ngspice analysis seconds per cell and corner, cached points as measured
  // when they ran, and a point that two arcs share once
  auto analysis = characterise::analysis_by_cell(pool.solved());

  std::ostringstream report;
  report << "cell,corner,points,complete,misses,analysis_s\n";
  std::vector<std::string> misses;
  std::ostringstream windows;
  windows << "cell,corner,arc,window_ps\n";
  for (const auto& result : results)
    for (const auto& window : result.windows)
      windows << result.cell << "," << result.corner << "," << csv_field(window.arc) << "," << window.window_ps << "\n";
  for (const auto& result : results) {
    report << result.cell << "," << result.corner << "," << result.points << "," << (result.complete ? 1 : 0)
           << "," << result.misses.size() << "," << analysis[{result.cell, result.corner}] << "\n";
    for (const auto& miss : result.misses) misses.push_back(miss);
    if (result.complete) libraries[{flavour_of(result.cell), result.corner}].push_back(result.model);
  }
  for (const auto& corner : config.corners)
    for (const auto& flavour : config.flavours) {
      auto it = libraries.find({flavour, corner});
      if (it == libraries.end()) continue;
      const std::string name = "islet_" + flavour + "_" + lower(corner);
      const std::string path = config.build + "/lib/" + lower(corner) + "/" + name + ".lib";
      auto header = characterise::header_for(record.corner(corner), name,
                                             "Generated by islet char from ISLET's own ngspice runs; do not edit");
      make_dirs(config.build + "/lib/" + lower(corner));
      write_file_atomic(path, liberty::write_library(header, it->second));
      std::cout << "char: wrote " << path << " (" << it->second.size() << " cells)\n";

      // committed sample of the same library
      std::vector<liberty::CellModel> sample_cells;
      for (const auto& model : it->second)
        if (std::find(config.liberty_sample.begin(), config.liberty_sample.end(), base_of(model.name)) !=
            config.liberty_sample.end())
          sample_cells.push_back(model);
      if (sample_cells.empty()) continue;
      std::string names;
      for (const auto& model : sample_cells) names += (names.empty() ? "" : ", ") + model.name;
      const std::string sample_path = config.build + "/samples/" + lower(corner) + "/" + name + ".lib";
      auto sample_header = characterise::header_for(
          record.corner(corner), name, "Sample of " + names + ", written by " + command_text(config, command));
      make_dirs(config.build + "/samples/" + lower(corner));
      write_file_atomic(sample_path, liberty::write_library(sample_header, sample_cells));
      std::cout << "char: wrote " << sample_path << " (" << sample_cells.size() << " cells)\n";
    }

  make_dirs(config.build + "/reports");
  write_file_atomic(config.build + "/reports/char.csv", report.str());
  write_file_atomic(config.build + "/reports/windows.csv", windows.str());
  std::string miss_text = "table\n";
  for (const auto& miss : misses) miss_text += csv_field(miss) + "\n";
  write_file_atomic(config.build + "/reports/misses.csv", miss_text);
  engine::write_failed_csv(config.build + "/reports/failed.csv", failed);
  engine::write_retried_csv(config.build + "/reports/retried.csv", pool.retried());
  engine::write_solver_csv(config.build + "/reports/solver.csv", pool.solved());

  std::cout << "char: " << pool.simulated_points() << " points simulated, " << pool.cached_points()
            << " from cache, " << failed.size() << " failed, " << misses.size() << " tables missing the bound, "
            << seconds << " s\n";
  std::cout << engine::solver_summary(pool.solved());
  for (const auto& miss : misses) std::cout << "char: left out: " << miss << "\n";
  for (const auto& point : failed) std::cout << "char: failed: " << point.job << ": " << point.reason << "\n";
  for (const auto& crash : pool.retried())
    std::cout << "char: worker crash: " << crash.job << " point " << crash.point << ": " << crash.reason << ", "
              << crash.outcome << "\n";
  std::cout << std::flush;

  // A run that leaves out every cell has nothing for signoff
  if (libraries.empty()) {
    std::string text = "char wrote no library, because it left out every cell. The worst table or point of each:";
    for (const auto& result : results) text += "\n  " + worst_of(result);
    throw Error(text);
  }
  return failed.empty() ? 0 : 1;
}

int command_ring(const Config& config, const RingOptions& options) {
  // Refuse the arguments before any work
  const std::string csv_path = options.csv.empty() ? config.build + "/reports/ring.csv" : options.csv;
  const std::string report_dir = std::filesystem::path(csv_path).parent_path().string().empty()
                                     ? "."
                                     : std::filesystem::path(csv_path).parent_path().string();
  const std::string coupling_path = report_dir + "/coupling.csv", miller_path = report_dir + "/miller.csv";
  std::vector<std::string> corners;
  std::vector<ring::Case> cases;
  try {
    if (!options.cell.empty()) ring::stage_kinds(base_of(options.cell));
    for (auto corner : options.corners) {
      std::transform(corner.begin(), corner.end(), corner.begin(), [](unsigned char c) { return std::toupper(c); });
      if (std::find(config.corners.begin(), config.corners.end(), corner) == config.corners.end())
        throw Error("ring: corner " + corner + " is not one of the configuration's corners");
      corners.push_back(corner);
    }
    if (corners.empty()) corners = config.corners;
    for (const auto& name : options.cases) cases.push_back(ring::case_from_name(name));
    if (options.bench && (options.nets.size() != 1 || corners.size() != 1))
      throw Error("ring: --bench prints the figures of one ring; name one output, one net and one corner");

    // outputs, the worker folders and the cache
    for (const auto& path : {csv_path, coupling_path, miller_path}) check_writable_file(path, true);
    for (const char* folder : {"/cache", "/run"}) check_writable_folder(config.build + folder);
  } catch (const Error& error) {
    throw Refusal(error.what());
  }
  const bool method = cases.empty();
  if (method) cases = ring::all_cases();

  // Hold every net to its index row before any other work
  const std::string index_path = options.cases_dir + "/index.csv";
  const auto index = wire::read_index(read_file(index_path), index_path);
  std::vector<std::string> names = options.nets;
  if (names.empty()) {
    for (const auto& row : index)
      if (row.role == "tuning" && (options.cell.empty() || row.driver == options.cell)) names.push_back(row.name);
    if (names.empty())
      throw Refusal("ring: " + index_path + " has no tuning net" +
                    (options.cell.empty() ? std::string() : " driven by " + options.cell));
  }
  std::vector<spef::Spef> spefs;
  spefs.reserve(names.size());
  std::vector<const wire::IndexRow*> rows;
  std::string missing;
  for (const auto& name : names) {
    auto row = std::find_if(index.begin(), index.end(), [&](const auto& r) { return r.name == name; });
    if (row == index.end()) {
      if (missing.empty()) missing = name;
      continue;
    }
    if (method && row->role != "tuning")
      throw Refusal("ring: " + index_path + ":" + std::to_string(row->line) + ": net " + name + " has the role " +
                    row->role + ", and Miller factors are measured on tuning nets only (name the cases with "
                    "--case to run its rings alone)");
    rows.push_back(&*row);
    const std::string spef_path = options.cases_dir + "/" + name + ".spef";
    spefs.push_back(wire::read_case(*row, index_path, spef_path, read_file(spef_path)));
    for (const auto& net : spefs.back().nets) spef::stage(spefs.back(), net);
  }

  // Cells of every ring, one per net unless --cell names it
  std::vector<std::string> ring_cells, cells;
  auto add_cell = [&](const std::string& cell) {
    if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
  };
  std::vector<std::vector<ring::StageKind>> kinds;
  try {
    for (const auto* row : rows) {
      const std::string cell = options.cell.empty() ? row->driver : options.cell;
      ring_cells.push_back(cell);
      kinds.emplace_back();
      for (const auto& kind : ring::stage_kinds(base_of(cell)))
        if (options.output.empty() || kind.output == options.output) kinds.back().push_back(kind);
      if (kinds.back().empty()) throw Error("ring: " + cell + " has no ring with output " + options.output);
      add_cell(cell);
      if (kinds.back().front().pre_inverter) add_cell("INVx1_ASAP7_75t_" + flavour_of(cell));
      if (method) {
        add_cell(row->driver);
        add_cell(row->receiver);
      }
    }
    size_t count = 0;
    for (const auto& list : kinds) count += list.size() * corners.size();
    if (options.bench && (count != 1 || !missing.empty()))
      throw Error("ring: --bench prints the figures of one ring; name one output, one net and one corner");
  } catch (const Error& error) {
    throw Refusal(error.what());
  }

  // Import the ring's cells, whose layers explain a net that is not built
  std::vector<std::pair<std::string, double>> splits;
  for (const auto* row : rows) splits.push_back({row->layer, row->spacing});
  if (cells.empty()) cells.push_back(options.cell);
  auto record = import_for(config, cells, splits);
  if (!missing.empty()) {
    std::string text = "ring: net " + missing + " is not in " + index_path;
    std::smatch match;
    if (std::regex_search(missing, match, std::regex("_(M[0-9]+)_s")))
      for (const auto& layer : record.layers.layers)
        if (layer.name == match[1] && !layer.modelled)
          text += "; " + layer.name + " is not modelled, so islet nets builds no net on it (" + layer.reason + ")";
    throw Error(text);
  }

  // Layer, spacing and length of every net a ring may run on
  struct Place {
    std::string layer;
    double spacing = 0, length = 0;
  };
  std::map<std::string, Place> places;
  for (const auto* row : rows) places[row->name] = {row->layer, row->spacing, row->length};

  std::vector<ring::Ring> rings;
  std::vector<size_t> ring_rows;
  for (size_t n = 0; n < rows.size(); ++n)
    for (const auto& kind : kinds[n])
      for (const auto& corner : corners) {
        rings.push_back({ring_cells[n], kind, corner, rows[n]->name, &spefs[n]});
        ring_rows.push_back(n);
      }

  // Pool
  ring::Settings settings;
  ring::Sources sources{options.header, options.netlist};
  std::ostream& progress = options.bench ? std::cerr : std::cout;
  auto pool_settings = pool_options(config, record);
  std::string run_name = "ring";
  for (const auto& corner : corners) run_name += "-" + lower(corner);
  pool_settings.run_root = config.build + "/run/" + run_name;
  pool_settings.progress = &progress;
  progress << "ring: " << rings.size() << " rings, " << (method ? "the seven cases and the method" : "the cases asked")
           << ", on " << config.jobs << " workers\n" << std::flush;
  auto start = std::chrono::steady_clock::now();
  engine::Pool pool(pool_settings);

  std::vector<ring::Result> results;
  std::vector<ring::MethodResult> figures;
  std::vector<ring::SweepNets> sweeps;
  if (method) {
    // Sweep nets of every row, shared by its corners
    const std::string command = command_text(config, "ring");
    sweeps.reserve(rows.size());
    for (const auto* row : rows) {
      const ring::MethodSettings defaults;
      sweeps.push_back(ring::sweep_nets(*row, record, defaults.lengths, defaults.extend, command));
      const auto& sweep = sweeps.back();
      for (size_t i = 0; i < sweep.lengths.size(); ++i)
        places[sweep.spefs[i].design] = {row->layer, row->spacing, sweep.lengths[i]};
      for (double length : sweep.dropped)
        progress << "ring: the sweep of " << row->name << " leaves out " << length
                 << " um, past the driver's length limit\n";
    }
    std::vector<ring::MethodRing> method_rings;
    for (size_t i = 0; i < rings.size(); ++i) {
      const auto* row = rows[ring_rows[i]];
      method_rings.push_back({rings[i], row->length, row->origin == "generated", &sweeps[ring_rows[i]]});
    }
    figures = ring::run_method(record, method_rings, pool, settings, ring::MethodSettings{}, sources,
                               config.char_settings.deck_dir, &progress);
    for (const auto& figure : figures) results.insert(results.end(), figure.rings.begin(), figure.rings.end());
  } else {
    results = ring::run_rings(record, rings, cases, pool, settings, sources, config.char_settings.deck_dir,
                              &progress);
  }
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // ring.csv
  std::ostringstream csv;
  csv << "cell,output,corner,net,layer,spacing_um,length_um,case,k,stage_delay_ps,period_ps,window_spread,runs,"
         "tstop_ns,analysis_s,quiet_far_end_mv,status,reason\n";
  int failed = 0;
  for (const auto& result : results) {
    const auto& place = places.at(result.ring.net);
    failed += !result.ok;
    char figures_text[256] = ",,,";
    if (result.ok)
      std::snprintf(figures_text, sizeof figures_text, "%.6g,%.6g,%.3g,", result.fit.stage_delay * 1e12,
                    result.fit.period * 1e12, result.fit.spread);
    char runs[128];
    std::snprintf(runs, sizeof runs, "%d,%.6g,%.4g,", result.runs, result.tstop * 1e9, result.analysis_seconds);
    csv << result.ring.cell << "," << result.ring.kind.output << "," << result.ring.corner << "," << result.ring.net
        << "," << place.layer << "," << place.spacing << "," << place.length << "," << ring::case_name(result.c)
        << "," << (result.c == ring::Case::Grounded ? spice_text(result.k) : "") << "," << figures_text << runs;
    if (std::isfinite(result.far_end_bump)) csv << result.far_end_bump * 1e3;
    csv << "," << (result.ok ? "ok" : "failed") << "," << csv_field(result.reason) << "\n";
  }
  make_dirs(report_dir);
  write_file_atomic(csv_path, csv.str());
  std::vector<std::string> written = {csv_path};

  // coupling.csv and miller.csv
  std::vector<std::string> left_out;
  if (method) {
    std::ostringstream coupling;
    coupling << "cell,output,corner,net,layer,spacing_um,length_um,t0_ps,tp_ps,twice_cc_ps,no_cc_ps,c1,c1_model,"
                "mode,delay_ps,dcc,k,ceff_ff,grounded_ps,reproduction_error_ps,reproduction_bound_ps,bisected_k,"
                "bisection_steps,bisection,status,reason\n";
    std::vector<ring::MillerRow> miller_rows;
    auto text = [](double value, double scale = 1) {
      if (!std::isfinite(value)) return std::string();
      char out[32];
      std::snprintf(out, sizeof out, "%.6g", value * scale);
      return std::string(out);
    };
    for (const auto& figure : figures) {
      const auto& ring = figure.ring.ring;
      const auto& place = places.at(ring.net);
      for (const auto& mode : figure.modes) {
        std::string reason = mode.miller_reason;
        if (reason.empty()) reason = mode.reproduction_reason;
        if (reason.empty()) reason = mode.bisection_reason;
        const std::string missed = ring::missed_limits(figure, mode);
        const std::string status = !(mode.reproduced && mode.bisected) ? "failed" : missed.empty() ? "ok" : "missed";
        if (reason.empty()) reason = missed;
        coupling << ring.cell << "," << ring.kind.output << "," << ring.corner << "," << ring.net << "," << place.layer
                 << "," << place.spacing << "," << place.length << "," << text(figure.t0, 1e12) << ","
                 << text(figure.tp, 1e12) << "," << text(figure.twice_cc, 1e12) << "," << text(figure.no_cc, 1e12)
                 << "," << text(figure.c1) << "," << text(figure.ring.sweep->c1_model) << "," << mode.name() << ","
                 << text(mode.delay, 1e12) << "," << text(mode.miller.dcc) << "," << text(mode.miller.k) << ","
                 << text(mode.ceff, 1e15) << "," << text(mode.grounded_delay, 1e12) << ","
                 << text(mode.reproduction.error, 1e12) << "," << text(mode.reproduction.bound, 1e12) << ","
                 << text(mode.bisected_k) << "," << mode.steps << "," << mode.bisection_state << "," << status
                 << "," << csv_field(reason) << "\n";

        // Write only the factors that hold to ngspice
        if (status == "ok")
          miller_rows.push_back({base_of(ring.cell), flavour_of(ring.cell), ring.corner, place.layer, place.spacing,
                                 place.length, mode.name(), mode.miller.k, ring.net, 0});
        else
          left_out.push_back(ring.net + " " + ring.corner + " " + mode.name() + ": " + reason);
      }
    }
    write_file_atomic(coupling_path, coupling.str());
    write_file_atomic(miller_path, ring::miller_csv(miller_rows, command_text(config, "ring")));
    written.push_back(coupling_path);
    written.push_back(miller_path);
  }

  progress << "ring: " << results.size() << " rings, " << pool.simulated_points() << " simulated, "
           << pool.cached_points() << " from cache, " << failed << " failed, " << seconds << " s; wrote";
  for (const auto& path : written) progress << " " << path;
  progress << "\n";
  for (const auto& result : results)
    if (!result.ok)
      progress << "ring: failed: " << result.ring.cell << " " << result.ring.kind.output << " "
               << result.ring.corner << " " << result.ring.net << " " << ring::case_name(result.c) << ": "
               << result.reason << "\n";
  int method_failed = 0;
  for (const auto& line : left_out) progress << "ring: left out of miller.csv: " << line << "\n";
  for (const auto& figure : figures) {
    method_failed += figure.failed;
    for (const auto& finding : figure.findings) progress << "ring: finding: " << finding << "\n";
    for (const auto& mode : figure.modes) {
      for (const auto* reason : {&mode.miller_reason, &mode.reproduction_reason, &mode.bisection_reason})
        if (!reason->empty()) {
          progress << "ring: failed point: " << figure.ring.ring.net << " " << figure.ring.ring.corner << " "
                   << mode.name() << ": " << *reason << "\n";
          break;
        }
    }
    if (!figure.c1_reason.empty())
      progress << "ring: failed point: " << figure.ring.ring.net << " " << figure.ring.ring.corner
               << " C1: " << figure.c1_reason << "\n";
  }
  progress << std::flush;
  const int status = failed || method_failed ? 1 : 0;

  if (!options.bench) {
    std::printf("%-20s %-4s %-3s %-24s %-6s %8s %12s %12s %5s\n", "cell", "out", "corner", "net", "case", "k",
                "stage ps", "period ps", "runs");
    for (const auto& result : results)
      std::printf("%-20s %-4s %-3s %-24s %-6s %8s %12.4f %12.3f %5d\n", result.ring.cell.c_str(),
                  result.ring.kind.output.c_str(), result.ring.corner.c_str(), result.ring.net.c_str(),
                  ring::case_name(result.c).c_str(),
                  result.c == ring::Case::Grounded ? spice_text(result.k).c_str() : "",
                  result.ok ? result.fit.stage_delay * 1e12 : NAN, result.ok ? result.fit.period * 1e12 : NAN,
                  result.runs);
    if (method) {
      std::printf("\n%-24s %-3s %7s %7s %-5s %8s %8s %9s %9s %8s %6s\n", "net", "corner", "C1", "model", "mode",
                  "dCc/Cc", "k", "Ceff fF", "repro %", "bisect k", "steps");
      for (const auto& figure : figures)
        for (const auto& mode : figure.modes)
          std::printf("%-24s %-3s %7.4f %7.4f %-5s %8.4f %8.4f %9.4f %9.3f %8.4f %6d\n",
                      figure.ring.ring.net.c_str(), figure.ring.ring.corner.c_str(), figure.c1,
                      figure.ring.sweep->c1_model, mode.name().c_str(), mode.miller.dcc, mode.miller.k,
                      mode.ceff * 1e15,
                      mode.reproduced ? 100 * mode.reproduction.error / mode.delay : NAN, mode.bisected_k,
                      mode.steps);
    }
    return status;
  }

  // Figures for signoff, one ring
  std::map<ring::Case, double> delay;
  for (const auto& result : results)
    if (result.ok && result.ring.net == rings.front().net && result.c != ring::Case::Grounded &&
        result.c != ring::Case::CouplingOnly)
      delay[result.c] = result.fit.stage_delay * 1e12;
  const std::map<ring::Case, std::string> case_figures = {
      {ring::Case::T0, "t0_ps"},        {ring::Case::Tp, "tp_ps"},        {ring::Case::Quiet, "quiet_ps"},
      {ring::Case::InPhase, "in_ps"},   {ring::Case::AntiPhase, "anti_ps"}, {ring::Case::TwiceCc, "twice_cc_ps"},
      {ring::Case::NoCc, "no_cc_ps"}};
  for (const auto& [c, value] : delay) std::printf("%s = %.6g\n", case_figures.at(c).c_str(), value);
  auto has = [&](ring::Case c) { return delay.count(c) > 0; };
  if (has(ring::Case::Tp) && has(ring::Case::InPhase))
    std::printf("tp_minus_in_ps = %.6g\n", delay[ring::Case::Tp] - delay[ring::Case::InPhase]);
  if (has(ring::Case::Tp) && has(ring::Case::AntiPhase))
    std::printf("anti_minus_tp_ps = %.6g\n", delay[ring::Case::AntiPhase] - delay[ring::Case::Tp]);
  if (has(ring::Case::NoCc) && has(ring::Case::InPhase))
    std::printf("in_over_no_cc_pct = %.6g\n", 100 * (delay[ring::Case::InPhase] / delay[ring::Case::NoCc] - 1));
  if (has(ring::Case::TwiceCc) && has(ring::Case::AntiPhase)) {
    std::printf("anti_over_twice_cc_pct = %.6g\n",
                100 * (delay[ring::Case::AntiPhase] / delay[ring::Case::TwiceCc] - 1));
    std::printf("anti_exceeds_twice_cc = %d\n", delay[ring::Case::AntiPhase] > delay[ring::Case::TwiceCc] ? 1 : 0);
  }
  for (const auto& result : results)
    if (result.ok && std::isfinite(result.far_end_bump))
      std::printf("quiet_far_end_mv = %.6g\n", result.far_end_bump * 1e3);
  int seven = 0;
  for (const auto& result : results)
    if (result.ring.net == rings.front().net && result.c != ring::Case::Grounded &&
        result.c != ring::Case::CouplingOnly)
      seven += !result.ok;
  std::printf("failed_points = %d\njudged_rings = %zu\n", seven, delay.size());

  // Method figures
  if (method) {
    const auto& figure = figures.front();
    std::printf("method_rings = %zu\nmethod_failed_rings = %d\n", results.size(), failed);
    if (std::isfinite(figure.c1)) {
      std::printf("c1 = %.6g\nc1_model = %.6g\nc1_error = %.6g\n", figure.c1, figure.ring.sweep->c1_model,
                  std::fabs(figure.c1 - figure.ring.sweep->c1_model));
      const double worst = std::max(figure.coupling_residual.fraction, figure.full_residual.fraction);
      std::printf("sweep_worst_residual_pct = %.6g\nrwire_over_ron = %.6g\n", worst * 100,
                  figure.wire_resistance / figure.on_resistance);
    }
    std::printf("lowest_feasible_k = %.6g\n", figure.lowest_k);
    double worst_reproduction = -1, worst_bisection = -1;
    for (const auto& mode : figure.modes) {
      const std::string name = mode.name();
      if (std::isfinite(mode.miller.k))
        std::printf("dcc_%s = %.6g\nk_%s = %.6g\nceff_%s_ff = %.6g\n", name.c_str(), mode.miller.dcc, name.c_str(),
                    mode.miller.k, name.c_str(), mode.ceff * 1e15);
      if (mode.reproduced) {
        std::printf("reproduction_%s_ps = %.6g\nreproduction_%s_pct = %.6g\n", name.c_str(),
                    mode.reproduction.error * 1e12, name.c_str(), 100 * mode.reproduction.error / mode.delay);
        worst_reproduction = std::max(worst_reproduction, mode.reproduction.ratio);
      }
      if (mode.bisected) {
        const double difference = std::fabs(mode.bisected_k - mode.miller.k);
        std::printf("bisected_dcc_%s = %.6g\nbisection_%s_difference = %.6g\nbisection_%s_steps = %d\n", name.c_str(),
                    std::fabs(mode.bisected_k - 1), name.c_str(), difference, name.c_str(), mode.steps);
        worst_bisection = std::max(worst_bisection, difference);
      }
    }
    if (worst_reproduction >= 0) std::printf("reproduction_worst_of_bound = %.6g\n", worst_reproduction);
    if (worst_bisection >= 0) std::printf("bisection_worst_difference = %.6g\n", worst_bisection);
    int written_factors = 0;
    for (const auto& mode : figure.modes)
      written_factors += mode.reproduced && mode.bisected && ring::missed_limits(figure, mode).empty();
    std::printf("method_failed_points = %d\nmethod_judged_points = %d\nfindings = %zu\nwritten_factors = %d\n",
                figure.failed, figure.judged, figure.findings.size(), written_factors);
  }
  std::fflush(stdout);
  return status;
}

int command_run(const Config& config) {
  check_output_folders(char_outputs(config));
  clear_run_outputs(config);
  if (int status = command_kit(config, false)) return status;
  return command_char(config, {}, "", "run");
}

namespace {

double children_cpu_seconds() {
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// Batch deck of one point: the point's values in the .param line, the analysis as a dot card
std::string batch_deck(const engine::Job& job, const engine::Point& point) {
  std::istringstream in(job.deck);
  std::ostringstream out;
  std::string line;
  bool replaced = false;
  while (std::getline(in, line)) {
    if (!replaced && line.rfind(".param", 0) == 0) {
      out << ".param";
      for (const auto& [name, value] : point.params) {
        char buffer[64];
        std::snprintf(buffer, sizeof buffer, " %s=%.17g", name.c_str(), value);
        out << buffer;
      }
      out << "\n";
      replaced = true;
      continue;
    }
    if (line == ".end") {
      out << "." << engine::analysis_of(job, point) << "\n";
      out << ".options num_threads=1\n";
    }
    out << line << "\n";
  }
  if (!replaced) throw Error("batch deck: the deck has no .param line");
  return out.str();
}

// Single-quoted word for sh, so that a path may hold blanks or quotes
std::string shell_word(const std::string& text) {
  std::string quoted = "'";
  for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

// Sums of one pairing of the engine and batch ngspice over every point
struct BenchRun {
  double engine_cpu = 0;
  double engine_setup = 0;                // worker start-up and one deck load per job, inside engine_cpu
  double engine_analysis = 0;
  double batch_cpu = 0;
  double batch_analysis = 0;
};

}  // namespace

int command_bench_engine(const Config& config, const std::string& cell, int runs) {
  auto record = import_for(config, {cell});
  const std::string corner = config.corners.front();
  auto jobs = characterise::initial_grid_jobs(record, cell, corner, config.char_settings);
  size_t points = 0;
  for (const auto& job : jobs) points += job.points.size();
  std::cout << "bench-engine: " << cell << " at " << corner << ", " << jobs.size() << " jobs, " << points
            << " points, " << runs << " runs of engine and batch ngspice in turn point by point, one worker, no cache\n"
            << std::flush;

  // set up the engine with one worker, the cache off and one point per pool run
  auto options = pool_options(config, record);
  options.jobs = 1;
  options.use_cache = false;
  options.run_root = config.build + "/bench/run";
  options.progress = nullptr;

  // set up the batch folder, where each point runs in its own ngspice process
  const std::string folder = config.build + "/bench/batch";
  make_dirs(folder);
  write_file_atomic(folder + "/.spiceinit", "set num_threads=1\n" + engine::osdi_command(record.osdi) + "\n");
  std::regex analysis_line(R"(Total analysis time \(seconds\) = ([0-9.eE+-]+))");

  std::vector<BenchRun> totals;
  for (int run = 1; run <= runs; ++run) {
    BenchRun sums;
    size_t done = 0, reported_tenths = 0;
    // start a new pool per run, so that each run pays one worker start-up
    engine::Pool pool(options);
    for (const auto& job : jobs)
      for (size_t p = 0; p < job.points.size(); ++p) {
        // Run the point in the engine and take the CPU time the worker measured.
        // Every point reloads the deck, so only the first load of a job is
        // counted, as in a pool run over the whole job.
        engine::Job single = job;
        single.points = {job.points[p]};
        const engine::WorkerCpu before = pool.worker_cpu();
        const engine::PointResult result = pool.run({single})[0][0];
        const engine::WorkerCpu& after = pool.worker_cpu();
        const std::string where = job.name + " point " + std::to_string(p);
        if (!result.ok) throw Error("bench-engine: " + where + " failed in the engine: " + result.reason);
        if (!pool.retried().empty()) throw Error("bench-engine: a worker crashed on " + where);
        if (after.unmeasured > 0 || result.cpu_seconds < 0)
          throw Error("bench-engine: the worker sent no CPU time for " + where);
        if (result.stats.analysis_seconds < 0) throw Error("bench-engine: no analysis time from the engine for " + where);
        double setup = after.start - before.start;
        if (p == 0) setup += after.load - before.load;
        sums.engine_cpu += result.cpu_seconds + setup;
        sums.engine_setup += setup;
        sums.engine_analysis += result.stats.analysis_seconds;

        // run the same point in batch ngspice
        const std::string name = "point" + std::to_string(done);
        const std::string deck = folder + "/" + name + ".sp";
        write_file_atomic(deck, batch_deck(job, job.points[p]));
        const std::string log = deck + ".out";
        // batch mode runs nothing without an output request, so each run writes a raw file
        std::string command = "cd " + shell_word(folder) + " && ngspice -b -r " + shell_word(name + ".sp.raw") + " " +
                              shell_word(name + ".sp") + " > " + shell_word(name + ".sp.out") + " 2>&1";
        const double cpu_before = children_cpu_seconds();
        int status = std::system(command.c_str());
        sums.batch_cpu += children_cpu_seconds() - cpu_before;
        if (status != 0) throw Error("bench-engine: batch ngspice failed on " + deck);
        std::string text = read_file(log);
        std::smatch match;
        if (!std::regex_search(text, match, analysis_line)) throw Error("bench-engine: no analysis time in " + log);
        sums.batch_analysis += std::stod(match[1]);

        // report each tenth of the points
        ++done;
        const size_t tenths = done * 10 / points;
        if (tenths > reported_tenths && done < points) {
          reported_tenths = tenths;
          std::cout << "bench-engine: run " << run << " of " << runs << ", " << done << " of " << points
                    << " points\n" << std::flush;
        }
      }
    char line[200];
    std::snprintf(line, sizeof line,
                  "bench-engine: run %d of %d done, engine %.2f CPU-s (%.2f of it start-up and deck loads), "
                  "batch %.2f CPU-s\n",
                  run, runs, sums.engine_cpu, sums.engine_setup, sums.batch_cpu);
    std::cout << line << std::flush;
    totals.push_back(sums);
  }

  // print one row per run, then the least and median over the runs
  std::vector<double> engine_cpu, batch_cpu, ratio, engine_analysis, batch_analysis;
  std::printf("bench-engine: %-8s %12s %12s %13s %18s %17s\n", "", "engine CPU-s", "batch CPU-s", "batch/engine",
              "engine analysis-s", "batch analysis-s");
  for (size_t run = 0; run < totals.size(); ++run) {
    const BenchRun& sums = totals[run];
    if (sums.engine_cpu <= 0)
      throw Error("bench-engine: the engine used no CPU time in run " + std::to_string(run + 1));
    engine_cpu.push_back(sums.engine_cpu);
    batch_cpu.push_back(sums.batch_cpu);
    ratio.push_back(sums.batch_cpu / sums.engine_cpu);
    engine_analysis.push_back(sums.engine_analysis);
    batch_analysis.push_back(sums.batch_analysis);
    const std::string label = "run " + std::to_string(run + 1);
    std::printf("bench-engine: %-8s %12.2f %12.2f %13.3f %18.2f %17.2f\n", label.c_str(), sums.engine_cpu,
                sums.batch_cpu, ratio.back(), sums.engine_analysis, sums.batch_analysis);
  }
  const Spread spreads[] = {spread_of(engine_cpu), spread_of(batch_cpu), spread_of(ratio), spread_of(engine_analysis),
                            spread_of(batch_analysis)};
  std::printf("bench-engine: %-8s %12.2f %12.2f %13.3f %18.2f %17.2f\n", "min", spreads[0].least, spreads[1].least,
              spreads[2].least, spreads[3].least, spreads[4].least);
  std::printf("bench-engine: %-8s %12.2f %12.2f %13.3f %18.2f %17.2f\n", "median", spreads[0].median,
              spreads[1].median, spreads[2].median, spreads[3].median, spreads[4].median);
  std::fflush(stdout);
  return 0;
}

int command_report_library(const Config& config, const std::string& report_json, const std::string& char_csv,
                           const std::string& out, const std::string& run_text) {
  try {
    check_writable_file(out, false);
  } catch (const Error& error) {
    throw Refusal(error.what());
  }
  const auto& settings = config.char_settings;
  auto report = read_library_report(read_file(report_json), report_json, 100 * settings.bound_fraction,
                                    settings.bound_ps);
  auto cpu = analysis_per_kind(read_file(char_csv), char_csv);
  write_file_atomic(out, library_markdown(report, run_text, cpu));
  std::cout << "report-library: wrote " << out << " (" << report.cells.size() << " cells at " << report.corners.size()
            << " corners, verdict " << report.verdict << ")\n";
  return 0;
}

namespace {

// One direct job: a stage in one mode at every slew
struct QaJob {
  size_t stage = 0;
  qa::Mode mode = qa::Mode::Quiet;
  double k = NAN;                       // the mode's factor; NaN where none was found
  std::string k_reason;
};

std::string arc_text(const logic::ArcState& arc) {
  return arc.input + "->" + arc.output + (arc.when.empty() ? "" : " when " + arc.when);
}

std::string fixed_text(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

}  // namespace

int command_qa(const Config& config, const QaOptions& options) {
  // Refuse the arguments before any work
  const std::string csv_path = options.csv.empty() ? config.build + "/reports/qa.csv" : options.csv;
  const auto parent = std::filesystem::path(csv_path).parent_path().string();
  const std::string report_dir = parent.empty() ? "." : parent;
  const std::string findings_path = report_dir + "/qa_findings.csv";
  const std::string miller_path = options.miller.empty() ? config.build + "/reports/miller.csv" : options.miller;
  const std::string library_dir = options.libraries.empty() ? config.build + "/lib" : options.libraries;
  std::vector<std::string> corners;
  try {
    for (auto corner : options.corners) {
      std::transform(corner.begin(), corner.end(), corner.begin(), [](unsigned char c) { return std::toupper(c); });
      if (std::find(config.corners.begin(), config.corners.end(), corner) == config.corners.end())
        throw Error("qa: corner " + corner + " is not one of the configuration's corners");
      corners.push_back(corner);
    }
    if (corners.empty()) corners = config.corners;
    if (options.bench && corners.size() != 1) throw Error("qa: --bench prints the figures of one corner; name it");
    if (config.qa_slews_ps.empty()) throw Error("qa: " + config.source + " gives no [qa] slews_ps");
    for (const auto& path : {csv_path, findings_path}) check_writable_file(path, true);
    for (const char* folder : {"/cache", "/run"}) check_writable_folder(config.build + folder);
    if (!std::filesystem::exists(miller_path))
      throw Error("qa: " + miller_path + " does not exist; `islet ring` on the tuning nets writes it");
  } catch (const Error& error) {
    throw Refusal(error.what());
  }

  // Hold every net to its index row
  const std::string index_path = options.cases_dir + "/index.csv";
  const auto index = wire::read_index(read_file(index_path), index_path);
  std::vector<const wire::IndexRow*> rows;
  if (options.nets.empty()) {
    for (const auto& row : index)
      if (options.cell.empty() || row.driver == options.cell) rows.push_back(&row);
  } else {
    for (const auto& name : options.nets) {
      auto row = std::find_if(index.begin(), index.end(), [&](const auto& r) { return r.name == name; });
      if (row == index.end()) throw Refusal("qa: net " + name + " is not in " + index_path);
      if (!options.cell.empty() && row->driver != options.cell)
        throw Refusal("qa: net " + name + " is driven by " + row->driver + ", not " + options.cell);
      rows.push_back(&*row);
    }
  }
  if (rows.empty()) throw Refusal("qa: " + index_path + " has no net driven by " + options.cell);
  std::vector<spef::Spef> spefs;
  spefs.reserve(rows.size());
  for (const auto* row : rows) {
    const std::string spef_path = options.cases_dir + "/" + row->name + ".spef";
    spefs.push_back(wire::read_case(*row, index_path, spef_path, read_file(spef_path)));
  }

  // Cells, and the Miller factors of the tuning nets
  std::vector<std::string> cells;
  std::vector<std::pair<std::string, double>> splits;
  for (const auto* row : rows) {
    for (const auto& cell : {row->driver, row->receiver})
      if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
    splits.push_back({row->layer, row->spacing});
  }
  auto record = import_for(config, cells, splits);
  const auto miller = ring::read_miller(read_file(miller_path), miller_path);

  // Stages: every arc of every net's driver at every corner
  std::vector<qa::StageSpec> stages;
  std::vector<size_t> stage_rows;
  for (size_t n = 0; n < rows.size(); ++n) {
    const auto& driver = record.cell(rows[n]->driver);
    const auto* victim = spefs[n].net("v");
    if (!victim) throw Error("qa: " + spefs[n].source + " has no victim net v");
    const auto stage = spef::stage(spefs[n], *victim);
    auto pin_of = [](const spef::Connection& connection) {
      return connection.name.substr(connection.name.find(':') + 1);
    };
    const std::string output = pin_of(*stage.driver), receiver_pin = pin_of(*stage.receivers.at(0));
    auto function = driver.functions.find(output);
    if (function == driver.functions.end())
      throw Error("qa: " + rows[n]->name + ": driver " + driver.name + " has no output " + output);
    const auto arcs = logic::derive_arcs(output, logic::Function::parse(function->second), driver.inputs);
    for (const auto& corner : corners)
      for (const auto& arc : arcs) {
        stages.push_back({rows[n]->name, &spefs[n], driver.name, arc, rows[n]->receiver, receiver_pin, corner});
        stage_rows.push_back(n);
      }
  }

  // Slews on the driver's table axis
  for (const auto& stage : stages) {
    const auto& axis = record.cell(stage.driver).delay_index.at(stage.corner).slew;
    for (double slew : config.qa_slews_ps)
      if (std::none_of(axis.begin(), axis.end(), [&](double value) { return std::fabs(value - slew) < 1e-9; }))
        throw Error("qa: " + config.source + " [qa] slews_ps holds " + spice_text(slew) + " ps, which is not on " +
                    stage.driver + "'s table axis at " + stage.corner);
  }
  std::vector<double> slews;
  for (double slew : config.qa_slews_ps) slews.push_back(slew * 1e-12);

  // Jobs of the direct reference, with the mode's factor looked up
  std::vector<QaJob> qa_jobs;
  std::vector<engine::Job> jobs;
  const ring::Sources sources{options.header, options.netlist};
  for (size_t s = 0; s < stages.size(); ++s) {
    const auto* row = rows[stage_rows[s]];
    for (auto mode : qa::all_modes()) {
      QaJob job{s, mode, NAN, ""};
      try {
        job.k = ring::lookup_k(miller, base_of(row->driver), flavour_of(row->driver), stages[s].corner, row->layer,
                               row->spacing, qa::mode_name(mode), row->length)
                    .k;
      } catch (const Error& error) {
        job.k_reason = std::string("no Miller factor: ") + error.what();
      }
      qa_jobs.push_back(job);
      jobs.push_back(qa::direct_job(record, stages[s], mode, slews, qa::DirectSettings{}, sources,
                                    config.char_settings.deck_dir));
    }
  }

  // Direct reference through the pool
  std::ostream& progress = options.bench ? std::cerr : std::cout;
  auto pool_settings = pool_options(config, record);
  std::string run_name = "qa";
  for (const auto& corner : corners) run_name += "-" + lower(corner);
  pool_settings.run_root = config.build + "/run/" + run_name;
  pool_settings.progress = &progress;
  progress << "qa: " << rows.size() << " nets, " << stages.size() << " arcs and corners, " << jobs.size() * slews.size()
           << " direct points on " << config.jobs << " workers\n" << std::flush;
  const auto start = std::chrono::steady_clock::now();
  engine::Pool pool(pool_settings);
  std::vector<std::vector<qa::DirectFigures>> direct(jobs.size(), std::vector<qa::DirectFigures>(slews.size()));
  std::vector<engine::FailedPoint> measure_failed;
  auto measured = engine::run_measured(
      pool, jobs, "qa",
      [&](size_t job, size_t point, const engine::PointResult& result) {
        const auto& stage = stages[qa_jobs[job].stage];
        direct[job][point] = qa::measure_direct(result, record.corner(stage.corner).conventions, stage, slews[point]);
      },
      measure_failed);

  // Shipped and ISLET tables of every stage, and the receiver pin of each edge
  qa::ShippedLibraries shipped(record);
  std::map<std::string, std::unique_ptr<liberty::Group>> islet_libraries;
  auto library_path = [&](const std::string& cell, const std::string& corner) {
    return library_dir + "/" + lower(corner) + "/islet_" + flavour_of(cell) + "_" + lower(corner) + ".lib";
  };
  auto islet_library = [&](const std::string& cell, const std::string& corner) -> const liberty::Group& {
    const std::string path = library_path(cell, corner);
    auto& slot = islet_libraries[path];
    if (!slot) {
      if (!std::filesystem::exists(path))
        throw Error(path + " does not exist; `islet char` writes ISLET's Liberty");
      slot = std::make_unique<liberty::Group>(liberty::parse(read_file(path), path));
    }
    return *slot;
  };
  struct StageTables {
    qa::ArcTables shipped, islet;
    double shipped_pin[2] = {0, 0}, islet_pin[2] = {0, 0};  // F, rise and fall
    std::string shipped_reason, islet_reason;
  };
  std::vector<StageTables> tables(stages.size());
  for (size_t s = 0; s < stages.size(); ++s) {
    const auto& stage = stages[s];
    auto& entry = tables[s];
    try {
      const auto driver = shipped.find(stage.corner, flavour_of(stage.driver), stage.driver);
      entry.shipped = qa::find_arc(*driver.library, driver.source, stage.driver, stage.arc);
      const auto receiver = shipped.find(stage.corner, flavour_of(stage.receiver), stage.receiver);
      for (int e = 0; e < 2; ++e)
        entry.shipped_pin[e] = qa::receiver_capacitance(*receiver.library, receiver.source, stage.receiver,
                                                        stage.receiver_pin, e ? measure::Edge::Fall : measure::Edge::Rise)
                                   .value;
    } catch (const Error& error) {
      entry.shipped_reason = error.what();
    }
    try {
      entry.islet = qa::find_arc(islet_library(stage.driver, stage.corner), library_path(stage.driver, stage.corner),
                                 stage.driver, stage.arc);
      for (int e = 0; e < 2; ++e)
        entry.islet_pin[e] = qa::receiver_capacitance(islet_library(stage.receiver, stage.corner),
                                                      library_path(stage.receiver, stage.corner), stage.receiver,
                                                      stage.receiver_pin, e ? measure::Edge::Fall : measure::Edge::Rise)
                                 .value;
    } catch (const Error& error) {
      entry.islet_reason = error.what();
    }
  }

  // OpenSTA, one run per stage over its modes and slews
  const std::string command = command_text(config, "qa");
  std::vector<qa::StaResult> sta(stages.size());
  std::vector<std::string> sta_reason(stages.size());
  std::vector<std::map<std::string, std::string>> mode_reason(stages.size());
  for (size_t s = 0; s < stages.size(); ++s) {
    const auto& stage = stages[s];
    progress << "qa: OpenSTA " << s + 1 << " of " << stages.size() << ": " << stage.net << " " << stage.corner << " "
             << arc_text(stage.arc) << "\n" << std::flush;
    try {
      if (!tables[s].islet_reason.empty()) throw Error(tables[s].islet_reason);
      const auto& receiver = record.cell(stage.receiver);
      qa::StageNetlist netlist;
      netlist.design = "qa_" + stage.net;
      netlist.driver = stage.driver;
      netlist.arc = stage.arc;
      netlist.receiver = stage.receiver;
      netlist.receiver_input = stage.receiver_pin;
      netlist.receiver_output = receiver.outputs.at(0);
      for (const auto& pin : receiver.inputs)
        if (pin != stage.receiver_pin) netlist.receiver_sides[pin] = false;
      qa::StaRun run;
      for (const auto& cell : {stage.driver, stage.receiver}) {
        const std::string library = library_path(cell, stage.corner);
        if (std::find(run.libraries.begin(), run.libraries.end(), library) == run.libraries.end())
          run.libraries.push_back(library);
      }
      run.verilog = qa::stage_verilog(netlist, command);
      run.design = netlist.design;
      for (const auto& job : qa_jobs) {
        if (job.stage != s || !std::isfinite(job.k)) continue;
        try {
          run.spefs.push_back({qa::mode_name(job.mode), qa::grounded_spef(*stage.spef, "v", job.k, command)});
        } catch (const Error& error) {
          mode_reason[s][qa::mode_name(job.mode)] = error.what();
        }
      }
      if (run.spefs.empty()) throw Error("no mode has a Miller factor whose grounded net holds");
      run.slews = slews;
      run.driver_pin = "dv/" + stage.arc.output;
      run.receiver_pin = "rv/" + stage.receiver_pin;
      sta[s] = qa::run_sta(run, config.build + "/qa/" + stage.corner + "/" + stage.net + "/arc" + std::to_string(s));
    } catch (const Error& error) {
      sta_reason[s] = std::string("OpenSTA: ") + error.what();
    }
  }

  // Rows of every method at every point
  std::vector<qa::Row> table;
  for (size_t j = 0; j < jobs.size(); ++j) {
    const auto& job = qa_jobs[j];
    const auto& stage = stages[job.stage];
    const auto& entry = tables[job.stage];
    const auto* row = rows[stage_rows[job.stage]];
    for (size_t p = 0; p < slews.size(); ++p)
      for (const auto edge : {measure::Edge::Rise, measure::Edge::Fall}) {
        const bool rise = edge == measure::Edge::Rise;
        qa::Row base;
        base.cell = stage.driver;
        base.flavour = flavour_of(stage.driver);
        base.corner = stage.corner;
        base.arc = arc_text(stage.arc);
        base.net = stage.net;
        base.role = row->role;
        base.length = row->length;
        base.spacing = row->spacing;
        base.mode = qa::mode_name(job.mode);
        base.slew = slews[p];
        base.edge = rise ? "rise" : "fall";
        base.delay = base.direct = base.receiver_slew = NAN;
        std::string direct_reason;
        if (!measured.passed(j, p)) {
          direct_reason = "direct: " + measured.reasons[j][p];
        } else {
          const auto& figures = rise ? direct[j][p].rise : direct[j][p].fall;
          base.direct = figures.delay;
          base.receiver_slew = figures.slew;
        }

        for (const auto& method : qa::kMethods) {
          qa::Row out = base;
          out.method = method;
          out.k = method == "nldm_elmore_k1" ? 1 : job.k;
          try {
            if (!std::isfinite(out.k)) throw Error(job.k_reason);
            if (method == "sta") {
              if (!sta_reason[job.stage].empty()) throw Error(sta_reason[job.stage]);
              auto reason = mode_reason[job.stage].find(base.mode);
              if (reason != mode_reason[job.stage].end()) throw Error(reason->second);

              // Hold the point to ISLET's table at the net's whole grounded load
              const double load = qa::lumped_load(*stage.spef, "v", out.k, entry.islet_pin[rise ? 0 : 1]);
              try {
                qa::delay(entry.islet, edge, slews[p], load);
              } catch (const Error& error) {
                std::string text = error.what();
                const std::string shipped_words = "outside the shipped table";
                if (text.rfind(shipped_words, 0) == 0) text = "outside the ISLET table" + text.substr(shipped_words.size());
                throw Error(text);
              }
              out.delay = sta[job.stage].at(base.mode, p, edge).receiver;
            } else {
              if (!entry.shipped_reason.empty()) throw Error(entry.shipped_reason);
              const double pin = entry.shipped_pin[rise ? 0 : 1];
              const double load = qa::lumped_load(*stage.spef, "v", out.k, pin);
              out.delay = qa::delay(entry.shipped, edge, slews[p], load) + qa::elmore_delay(*stage.spef, "v", out.k, pin);
            }
          } catch (const Error& error) {
            out.delay = NAN;
            out.reason = error.what();
          }
          if (out.reason.empty() && !direct_reason.empty()) out.reason = direct_reason;
          table.push_back(out);
        }
      }
  }
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // qa.csv, findings and histograms of the holdout nets
  make_dirs(report_dir);
  write_file_atomic(csv_path, qa::rows_csv(table, command));
  write_file_atomic(findings_path, qa::findings_csv(table, command));
  std::vector<qa::Row> holdout;
  for (const auto& row : table)
    if (row.role == "holdout") holdout.push_back(row);
  const auto histograms = qa::histograms(holdout, report_dir);
  qa::plot(histograms, command);
  int failed = 0;
  for (const auto& row : table) failed += !row.judged();
  progress << "qa: " << table.size() << " method points, " << failed << " failed, " << pool.simulated_points()
           << " simulated, " << pool.cached_points() << " from cache, " << fixed_text(seconds, 1) << " s; wrote "
           << csv_path << " " << findings_path;
  for (const auto& histogram : histograms) progress << " " << histogram.file;
  progress << "\n";
  for (const auto& row : table)
    if (!row.judged())
      progress << "qa: failed point: " << row.net << " " << row.corner << " " << row.arc << " " << row.mode << " "
               << fixed_text(row.slew * 1e12, 0) << " ps " << row.edge << " " << row.method << ": " << row.reason
               << "\n";
  progress << std::flush;

  // Summary over the holdout nets, by corner, mode and method
  const auto summaries = qa::summarise(holdout);
  if (!options.bench) {
    std::printf("holdout nets: median and greatest absolute error against ngspice\n");
    std::printf("%-3s %-5s %-15s %6s %6s %9s %9s  %s\n", "corner", "mode", "method", "judged", "failed", "median %",
                "worst %", "worst point");
    for (const auto& summary : summaries)
      std::printf("%-6s %-5s %-15s %6zu %6zu %9.2f %9.2f  %s\n", summary.corner.c_str(), summary.mode.c_str(),
                  summary.method.c_str(), summary.judged, summary.failed, summary.median_abs_pct, summary.worst_pct,
                  summary.worst_point.c_str());
    return failed ? 1 : 0;
  }

  // Figures for signoff, one corner, holdout nets
  int holdout_failed = 0;
  for (const auto& row : holdout) holdout_failed += !row.judged();
  for (const auto& summary : summaries) {
    if (summary.judged == 0) continue;
    const std::string suffix = summary.mode == "all" ? "" : "_" + summary.mode;
    std::printf("%s_median_abs_pct%s = %.6g\n", summary.method.c_str(), suffix.c_str(), summary.median_abs_pct);
    std::printf("%s_worst_abs_pct%s = %.6g\n", summary.method.c_str(), suffix.c_str(), std::fabs(summary.worst_pct));
  }
  std::printf("failed_points = %d\njudged_points = %zu\n", holdout_failed, holdout.size() - holdout_failed);
  return failed ? 1 : 0;
}

}  // namespace islet::app
