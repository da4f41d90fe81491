// Simulation engine tests
#include <cmath>
#include <csignal>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <gtest/gtest.h>

#include "common/error.h"
#include "common/files.h"
#include "engine/cache.h"
#include "engine/engine.h"

namespace {

namespace fs = std::filesystem;
using islet::engine::FailedPoint;
using islet::engine::Job;
using islet::engine::Point;
using islet::engine::Pool;
using islet::engine::PoolOptions;
using islet::engine::PointResult;

void progress(const char* format, ...) __attribute__((format(printf, 1, 2)));
void progress(const char* format, ...) {
  va_list arguments;
  va_start(arguments, format);
  std::printf("[engine] ");
  std::vprintf(format, arguments);
  std::printf("\n");
  std::fflush(stdout);
  va_end(arguments);
}

// Own run and cache folders for one test
struct Sandbox {
  std::string root;
  explicit Sandbox(const std::string& name) {
    root = (fs::temp_directory_path() / ("islet_engine_" + name + "_" + std::to_string(::getpid()))).string();
    fs::remove_all(root);
    fs::create_directories(root);
  }
  ~Sandbox() {
    if (!::testing::Test::HasFailure()) fs::remove_all(root);
  }
  PoolOptions options(int jobs = 1) const {
    PoolOptions options;
    options.jobs = jobs;
    options.worker_binary = ISLET_BINARY;
    options.run_root = root + "/run";
    options.cache_dir = root + "/cache";
    return options;
  }
};

// RC step: 1 V edge of 0.1 ps into R and 100 fF
const char* const kRcDeck =
    "rc step response\n"
    ".param rr=1k\n"
    "vin a 0 pwl(0 0 10p 0 10.1p 1)\n"
    "r1 a y {rr}\n"
    "c1 y 0 100f\n"
    ".save v(a) v(y) i(vin)\n"
    ".end\n";

Job rc_job(const std::string& name, const std::vector<double>& resistances) {
  Job job;
  job.name = name;
  job.deck = kRcDeck;
  job.analysis = "tran 0.2p 1000p";
  for (double r : resistances) job.points.push_back(Point{{{"rr", r}}, ""});
  return job;
}

// Time of the first crossing of level, linearly interpolated
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level) {
  for (size_t i = 1; i < time.size(); ++i)
    if ((value[i - 1] - level) * (value[i] - level) <= 0 && value[i] != value[i - 1])
      return time[i - 1] + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1]);
  return -1;
}

double rc_delay(const PointResult& result) {
  const auto& time = result.vectors.at("time");
  return crossing(time, result.vectors.at("v(y)"), 0.5) - crossing(time, result.vectors.at("v(a)"), 0.5);
}

bool same_bits(const std::vector<double>& a, const std::vector<double>& b) {
  return a.size() == b.size() && (a.empty() || std::memcmp(a.data(), b.data(), a.size() * sizeof(double)) == 0);
}

bool contains(const std::vector<std::string>& lines, const std::string& text) {
  for (const auto& line : lines)
    if (line.find(text) != std::string::npos) return true;
  return false;
}

TEST(Engine, CleanRcDeckMatchesHandDelay) {
  Sandbox sandbox("clean");
  Pool pool(sandbox.options());
  progress("ngspice version %s", pool.ngspice_version().c_str());

  progress("running the RC deck at 1k and 2k");
  auto results = pool.run({rc_job("rc", {1e3, 2e3})});
  ASSERT_EQ(results.size(), 1u);
  ASSERT_EQ(results[0].size(), 2u);
  EXPECT_TRUE(pool.failed().empty());

  for (size_t p = 0; p < 2; ++p) {
    const PointResult& result = results[0][p];
    ASSERT_TRUE(result.ok) << result.reason;
    EXPECT_TRUE(result.messages.empty());
    EXPECT_FALSE(result.cached);
    for (const char* name : {"time", "v(a)", "v(y)", "i(vin)"})
      EXPECT_TRUE(result.vectors.count(name)) << "missing vector " << name;
    double hand = 0.693 * (p == 0 ? 1e3 : 2e3) * 100e-15;
    double delay = rc_delay(result);
    progress("point %zu: delay %.4g ps, hand value %.4g ps", p, delay * 1e12, hand * 1e12);
    EXPECT_NEAR(delay, hand, 0.01 * hand);
  }
  EXPECT_EQ(pool.simulated_points(), 2);
}

TEST(Engine, OpPointGivesOneValuePerVector) {
  Sandbox sandbox("op");
  Pool pool(sandbox.options());
  Job job;
  job.name = "divider";
  job.deck =
      "resistive divider\n"
      ".param rtop=1k\n"
      "vdd top 0 1\n"
      "r1 top y {rtop}\n"
      "r2 y 0 1k\n"
      ".end\n";
  job.analysis = "op";
  job.points = {Point{{{"rtop", 1e3}}, ""}, Point{{{"rtop", 3e3}}, ""}};

  progress("op on a divider at two top resistances");
  auto results = pool.run({job});
  for (size_t p = 0; p < 2; ++p) {
    ASSERT_TRUE(results[0][p].ok) << results[0][p].reason;
    const auto& vectors = results[0][p].vectors;
    ASSERT_TRUE(vectors.count("v(y)"));
    ASSERT_TRUE(vectors.count("i(vdd)"));
    EXPECT_EQ(vectors.at("v(y)").size(), 1u);
    double expected = p == 0 ? 0.5 : 0.25;
    progress("point %zu: v(y) %.6g, i(vdd) %.6g", p, vectors.at("v(y)")[0], vectors.at("i(vdd)")[0]);
    EXPECT_NEAR(vectors.at("v(y)")[0], expected, 1e-9);
  }
}

TEST(Engine, WarningAtLoadFailsEveryPoint) {
  Sandbox sandbox("warn");
  Pool pool(sandbox.options());

  // an unknown model parameter is ignored with a warning, as with the raw kit cards
  Job job = rc_job("warn", {1e3, 2e3});
  job.deck =
      "rc with a bad model card\n"
      ".param rr=1k\n"
      "vin a 0 pwl(0 0 10p 0 10.1p 1)\n"
      "r1 a y {rr}\n"
      "r2 y 0 1meg rmod\n"
      ".model rmod r (rsh=1 foo=3)\n"
      "c1 y 0 100f\n"
      ".end\n";

  progress("running a deck whose model card has an unknown parameter");
  auto results = pool.run({job});
  for (const auto& result : results[0]) {
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.vectors.empty());
    EXPECT_TRUE(contains(result.messages, "Warning: Model issue")) << result.reason;
    progress("reason: %s", result.reason.c_str());
  }
  ASSERT_EQ(pool.failed().size(), 2u);
  EXPECT_EQ(pool.failed()[0].job, "warn");
}

TEST(Engine, WarningAtRunFailsOnlyItsPoint) {
  Sandbox sandbox("warnrun");
  Pool pool(sandbox.options());

  // a zero resistance is replaced by 1e-12 with a warning when the point resets
  progress("running RC points at 1k, 0 and 2k");
  auto results = pool.run({rc_job("rc", {1e3, 0.0, 2e3})});
  EXPECT_TRUE(results[0][0].ok) << results[0][0].reason;
  EXPECT_FALSE(results[0][1].ok);
  EXPECT_TRUE(contains(results[0][1].messages, "too small")) << results[0][1].reason;
  EXPECT_TRUE(results[0][2].ok) << results[0][2].reason;
  progress("point 1 reason: %s", results[0][1].reason.c_str());
  EXPECT_NEAR(rc_delay(results[0][2]), 0.693 * 2e3 * 100e-15, 0.01 * 0.693 * 2e3 * 100e-15);
}

TEST(Engine, MissingIncludeReplacesWorker) {
  Sandbox sandbox("include");
  Pool pool(sandbox.options());

  // ngspice asks to exit after a missing include; the next job needs a new worker
  Job broken = rc_job("broken", {1e3});
  broken.deck = "missing include\n.include /nonexistent/islet/models.pm\nr1 a 0 1k\n.end\n";
  progress("running a deck with a missing include, then a clean deck");
  auto results = pool.run({broken, rc_job("rc", {1e3})});
  EXPECT_FALSE(results[0][0].ok);
  EXPECT_TRUE(contains(results[0][0].messages, "Could not find include file")) << results[0][0].reason;
  EXPECT_TRUE(results[1][0].ok) << results[1][0].reason;
  progress("broken deck reason: %s", results[0][0].reason.c_str());
}

TEST(Engine, FailedLoadDoesNotTaintTheNextJob) {
  Sandbox sandbox("taint");
  Pool pool(sandbox.options());

  // a deck without .end fails to load but leaves the worker running
  Job broken = rc_job("broken", {1e3});
  broken.deck = "no end line\nvin a 0 1\nr1 a 0 1k\n";
  progress("running a deck without .end, then a clean deck on the same worker");
  auto results = pool.run({broken, rc_job("rc", {1e3})});
  EXPECT_FALSE(results[0][0].ok);
  EXPECT_TRUE(contains(results[0][0].messages, ".end statement is missing")) << results[0][0].reason;
  EXPECT_TRUE(results[1][0].ok) << results[1][0].reason;
  for (const auto& line : results[1][0].messages) progress("unexpected message: %s", line.c_str());
}

TEST(Engine, BadOsdiStopsThePool) {
  Sandbox sandbox("osdi");
  PoolOptions options = sandbox.options();
  options.osdi = sandbox.root + "/absent.osdi";
  Pool pool(options);
  progress("starting a worker with a missing device model");
  try {
    pool.ngspice_version();
    FAIL() << "the pool started without its device model";
  } catch (const islet::Error& error) {
    progress("error: %s", error.what());
    EXPECT_NE(std::string(error.what()).find("absent.osdi"), std::string::npos);
  }
}

TEST(Engine, VectorEncodingIsExact) {
  progress("base64 round trip of doubles, with odd lengths and special bit patterns");
  std::vector<double> values;
  for (size_t count = 0; count < 5; ++count) {
    EXPECT_TRUE(same_bits(islet::engine::decode_vector(islet::engine::encode_vector(values)), values));
    values.push_back(count == 1 ? -0.0 : count == 2 ? 5e-324 : 1.0 / 3.0 + count);
  }
  EXPECT_THROW(islet::engine::decode_vector("abc"), islet::Error);
  EXPECT_THROW(islet::engine::decode_vector("ab!d"), islet::Error);
  EXPECT_THROW(islet::engine::decode_vector("AAAA"), islet::Error);
}

TEST(Engine, KilledWorkerIsReplacedAndPointRetriedOnce) {
  Sandbox sandbox("kill");
  PoolOptions options = sandbox.options();
  std::vector<int> pids;
  int kills = 0;
  options.on_point_start = [&](int pid, const std::string& job, size_t point) {
    pids.push_back(pid);
    if (job == "rc" && point == 1 && kills < 2) {
      ++kills;
      progress("killing worker %d on point %zu (attempt %d)", pid, point, kills);
      ::kill(pid, SIGKILL);
    }
  };
  Pool pool(options);

  auto results = pool.run({rc_job("rc", {1e3, 2e3, 3e3, 4e3})});
  EXPECT_EQ(kills, 2);
  EXPECT_TRUE(results[0][0].ok) << results[0][0].reason;
  EXPECT_FALSE(results[0][1].ok);
  EXPECT_NE(results[0][1].reason.find("signal 9"), std::string::npos) << results[0][1].reason;
  EXPECT_NE(results[0][1].reason.find("retry"), std::string::npos) << results[0][1].reason;
  EXPECT_TRUE(results[0][2].ok) << results[0][2].reason;
  EXPECT_TRUE(results[0][3].ok) << results[0][3].reason;
  progress("point 1 reason: %s", results[0][1].reason.c_str());

  // point 1 started three times: first try, retry, then never again
  ASSERT_EQ(pids.size(), 5u);
  EXPECT_NE(pids[1], pids[2]);
  EXPECT_NE(pids[2], pids[3]);
  EXPECT_EQ(pids[3], pids[4]);

  ASSERT_EQ(pool.failed().size(), 1u);
  EXPECT_EQ(pool.failed()[0].point, 1u);
  EXPECT_EQ(pool.failed()[0].params.at("rr"), 2e3);
}

TEST(Engine, PointLimitFailsTheRest) {
  Sandbox sandbox("limit");
  PoolOptions options = sandbox.options();
  options.max_points = 2;
  Pool pool(options);

  progress("running four points with max_points 2");
  auto results = pool.run({rc_job("rc", {1e3, 2e3, 3e3, 4e3})});
  EXPECT_TRUE(results[0][0].ok);
  EXPECT_TRUE(results[0][1].ok);
  for (size_t p = 2; p < 4; ++p) {
    EXPECT_FALSE(results[0][p].ok);
    EXPECT_NE(results[0][p].reason.find("point limit"), std::string::npos) << results[0][p].reason;
  }
}

TEST(Engine, CorruptCacheEntryIsRewritten) {
  Sandbox sandbox("cache");
  Job job = rc_job("rc", {1e3});
  std::string cache = sandbox.root + "/cache";

  progress("first run fills the cache");
  std::vector<double> first;
  std::string entry;
  {
    Pool pool(sandbox.options());
    auto results = pool.run({job});
    ASSERT_TRUE(results[0][0].ok) << results[0][0].reason;
    first = results[0][0].vectors.at("v(y)");
    entry = cache + "/" + islet::engine::cache_key(job, job.points[0], pool.ngspice_version());
    ASSERT_TRUE(islet::file_exists(entry));
  }

  progress("overwriting %s with garbage", entry.c_str());
  { std::ofstream(entry, std::ios::binary) << "not a cache entry"; }

  progress("second run misses and rewrites the entry");
  {
    Pool pool(sandbox.options());
    auto results = pool.run({job});
    ASSERT_TRUE(results[0][0].ok) << results[0][0].reason;
    EXPECT_FALSE(results[0][0].cached);
    EXPECT_EQ(pool.simulated_points(), 1);
    EXPECT_NO_THROW(islet::gzip_decompress(islet::read_file(entry)));
  }

  progress("third run reads the point from the cache");
  {
    Pool pool(sandbox.options());
    auto results = pool.run({job});
    ASSERT_TRUE(results[0][0].ok) << results[0][0].reason;
    EXPECT_TRUE(results[0][0].cached);
    EXPECT_EQ(pool.simulated_points(), 0);
    EXPECT_EQ(pool.cached_points(), 1);
    EXPECT_TRUE(same_bits(results[0][0].vectors.at("v(y)"), first));
  }

  // no temporary names left behind
  for (const auto& file : fs::directory_iterator(cache))
    EXPECT_EQ(file.path().filename().string().find(".tmp"), std::string::npos) << file.path();
}

TEST(Engine, TwoWorkersGiveIdenticalNumbers) {
  Sandbox sandbox("repeat");
  std::vector<Job> jobs = {rc_job("a", {1e3, 1.5e3, 2e3}), rc_job("b", {2.5e3, 3e3}), rc_job("c", {3.5e3})};

  // two runs on two workers, then one on a single worker that sees every point in turn
  std::vector<std::vector<std::vector<PointResult>>> runs;
  for (int workers : {2, 2, 1}) {
    progress("run %zu on %d worker(s) without cache", runs.size() + 1, workers);
    PoolOptions options = sandbox.options(workers);
    options.use_cache = false;
    std::set<int> pids;
    options.on_point_start = [&](int pid, const std::string&, size_t) { pids.insert(pid); };
    Pool pool(options);
    runs.push_back(pool.run(jobs));
    EXPECT_TRUE(pool.failed().empty());
    EXPECT_EQ(pids.size(), static_cast<size_t>(workers));
  }

  for (size_t run = 1; run < runs.size(); ++run)
    for (size_t j = 0; j < jobs.size(); ++j)
      for (size_t p = 0; p < jobs[j].points.size(); ++p) {
        const auto& a = runs[0][j][p];
        const auto& b = runs[run][j][p];
        ASSERT_TRUE(a.ok && b.ok);
        ASSERT_EQ(a.vectors.size(), b.vectors.size());
        for (const auto& [name, values] : a.vectors)
          EXPECT_TRUE(same_bits(values, b.vectors.at(name)))
              << "run " << run + 1 << " " << jobs[j].name << " point " << p << " " << name;
      }
  EXPECT_FALSE(fs::exists(sandbox.root + "/cache"));
}

TEST(Engine, KeyFollowsEveryInput) {
  Sandbox sandbox("key");
  std::string model = sandbox.root + "/models.pm";
  islet::write_file_atomic(model, "* models\n.model rmod r (rsh=1)\n");

  Job job = rc_job("rc", {1e3});
  job.files = {model};
  Point point = job.points[0];
  std::string base = islet::engine::cache_key(job, point, "ngspice-45");
  progress("base key %s", base.c_str());
  EXPECT_EQ(base.size(), 64u);
  EXPECT_EQ(islet::engine::cache_key(job, point, "ngspice-45"), base);

  progress("changing the included file content at the same path");
  islet::write_file_atomic(model, "* models\n.model rmod r (rsh=2)\n");
  EXPECT_NE(islet::engine::cache_key(job, point, "ngspice-45"), base);
  islet::write_file_atomic(model, "* models\n.model rmod r (rsh=1)\n");
  EXPECT_EQ(islet::engine::cache_key(job, point, "ngspice-45"), base);

  progress("changing a parameter by one ulp, the analysis and the version");
  Point nudged = point;
  nudged.params["rr"] = std::nextafter(1e3, 2e3);
  EXPECT_NE(islet::engine::cache_key(job, nudged, "ngspice-45"), base);
  Point extra = point;
  extra.params["tr"] = 1e-12;
  EXPECT_NE(islet::engine::cache_key(job, extra, "ngspice-45"), base);
  Job longer = job;
  longer.analysis = "tran 0.2p 1100p";
  EXPECT_NE(islet::engine::cache_key(longer, point, "ngspice-45"), base);
  Point own_analysis = point;
  own_analysis.analysis = "tran 0.2p 1100p";
  EXPECT_EQ(islet::engine::cache_key(job, own_analysis, "ngspice-45"),
            islet::engine::cache_key(longer, point, "ngspice-45"));
  own_analysis.analysis = job.analysis;
  EXPECT_EQ(islet::engine::cache_key(job, own_analysis, "ngspice-45"), base);
  EXPECT_NE(islet::engine::cache_key(job, point, "ngspice-44"), base);
  Job edited = job;
  edited.deck += "* note\n";
  EXPECT_NE(islet::engine::cache_key(edited, point, "ngspice-45"), base);

  progress("a missing included file throws");
  Job missing = job;
  missing.files = {sandbox.root + "/absent.pm"};
  EXPECT_THROW(islet::engine::cache_key(missing, point, "ngspice-45"), islet::Error);
}

TEST(Engine, FlaggedLines) {
  progress("scanning sample simulator lines");
  EXPECT_TRUE(islet::engine::is_flagged_line("Warning: Model issue on line 4 :"));
  EXPECT_TRUE(islet::engine::is_flagged_line("ERROR: no such vector"));
  EXPECT_TRUE(islet::engine::is_flagged_line("doAnalyses: TRAN:  Timestep too small; cause unrecorded."));
  EXPECT_TRUE(islet::engine::is_flagged_line("timestep too small"));
  EXPECT_TRUE(islet::engine::is_flagged_line("some wArNiNg here"));

  // lines that a clean deck prints in shared mode
  for (const char* line : {"Note: No compatibility mode selected!", "Circuit: rc step response",
                           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                           "Using SPARSE 1.3 as Direct Linear Solver", "Reset re-loads circuit rc step response",
                           "No. of Data Rows : 914", " Reference value :  2.30700e-10", "** ngspice-45 shared library"})
    EXPECT_FALSE(islet::engine::is_flagged_line(line)) << line;
}

// Split CSV text into rows of fields, with quotes and doubled quotes
std::vector<std::vector<std::string>> parse_csv(const std::string& text) {
  std::vector<std::vector<std::string>> rows(1);
  std::string field;
  bool quoted = false;
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (quoted) {
      if (c == '"' && i + 1 < text.size() && text[i + 1] == '"') {
        field += '"';
        ++i;
      } else if (c == '"') {
        quoted = false;
      } else {
        field += c;
      }
    } else if (c == '"') {
      quoted = true;
    } else if (c == ',') {
      rows.back().push_back(field);
      field.clear();
    } else if (c == '\n') {
      rows.back().push_back(field);
      field.clear();
      rows.emplace_back();
    } else {
      field += c;
    }
  }
  if (rows.back().empty()) rows.pop_back();
  return rows;
}

TEST(Engine, FailedCsvParsesBack) {
  Sandbox sandbox("csv");
  std::string path = sandbox.root + "/reports/failed.csv";

  FailedPoint first{"INVx1_ASAP7_75t_R/TT/A", 3, {{"slew", 5e-12}, {"load", 1.2e-15}},
                    "simulator message: Warning: \"odd\", twice", {"Warning: one, two", "Error: \"three\""}};
  FailedPoint second{"ring,M2", 0, {}, "worker killed by signal 9 (Killed)", {}};

  progress("writing two records, then appending one");
  islet::engine::write_failed_csv(path, {first, second});
  islet::engine::write_failed_csv(path, {second});

  auto rows = parse_csv(islet::read_file(path));
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_EQ(rows[0], (std::vector<std::string>{"job", "point", "params", "reason", "messages"}));
  ASSERT_EQ(rows[1].size(), 5u);
  EXPECT_EQ(rows[1][0], first.job);
  EXPECT_EQ(rows[1][1], "3");
  EXPECT_EQ(rows[1][2], "load=1.2e-15 slew=5e-12");
  EXPECT_EQ(rows[1][3], first.reason);
  EXPECT_NE(rows[1][4].find("Warning: one, two"), std::string::npos);
  EXPECT_NE(rows[1][4].find("Error: \"three\""), std::string::npos);
  EXPECT_EQ(rows[2][0], "ring,M2");
  EXPECT_EQ(rows[2][3], second.reason);
  EXPECT_EQ(rows[3], rows[2]);
}

// INVx1 from the kit, with the run-time changes the kit stage makes
TEST(EngineKit, InverterPointPasses) {
  const char* pdk = std::getenv("PDK_ROOT");
  std::string root = pdk ? pdk : "/opt/pdk";
  std::string netlist = root + "/asap7/netlist/asap7sc7p5t_28_R.sp";
  std::string models = root + "/asap7/models/ngspice/7nm_TT.pm";
  std::string osdi = root + "/asap7/models/osdi/bsimcmg.osdi";
  ASSERT_TRUE(islet::file_exists(netlist) && islet::file_exists(models) && islet::file_exists(osdi))
      << "ASAP7 kit not found under " << root;

  Sandbox sandbox("kit");

  // take the INVx1 block: its parasitic subcircuits and the cell
  progress("copying INVx1_ASAP7_75t_R from %s", netlist.c_str());
  std::istringstream source(islet::read_file(netlist));
  std::string cell;
  bool inside = false;
  for (std::string line; std::getline(source, line);) {
    if (line == "* Design:\tINVx1_ASAP7_75t_R") inside = true;
    if (!inside) continue;
    if (line[0] == 'M') {
      line = "N" + line.substr(1);
      line = std::regex_replace(line, std::regex(" W=\\S+"), "");
      line = std::regex_replace(line, std::regex(" \\$\\S+"), "");
    }
    cell += line + "\n";
    if (line.rfind(".ends", 0) == 0 && cell.find(".subckt INVx1_ASAP7_75t_R ") != std::string::npos) break;
  }
  ASSERT_NE(cell.find(".subckt INVx1_ASAP7_75t_R "), std::string::npos);
  std::string cell_file = sandbox.root + "/INVx1_ASAP7_75t_R.sp";
  islet::write_file_atomic(cell_file, cell);

  // drop the four card names the OSDI model does not know
  std::string cards = std::regex_replace(islet::read_file(models),
                                         std::regex("\\b(version|coremod|capmod|nseg)\\s*=\\s*\\S+"), "");
  std::string model_file = sandbox.root + "/7nm_TT.pm";
  islet::write_file_atomic(model_file, cards);

  Job job;
  job.name = "INVx1_ASAP7_75t_R/TT/A";
  job.deck = "INVx1 rise and fall\n"
             ".include " + model_file + "\n"
             ".include " + cell_file + "\n"
             ".param tr=20p\n"
             "vdd vdd 0 0.7\n"
             "vss vss 0 0\n"
             "vin a 0 pwl(0 0 50p 0 {50p+tr} 0.7 250p 0.7 {250p+tr} 0)\n"
             "x1 vss vdd a y INVx1_ASAP7_75t_R\n"
             "cload y 0 1f\n"
             ".save v(a) v(y) i(vdd)\n"
             ".end\n";
  job.analysis = "tran 0.2p 500p";
  job.files = {model_file, cell_file};
  job.points = {Point{{{"tr", 20e-12}}, ""}, Point{{{"tr", 80e-12}}, ""}};

  PoolOptions options = sandbox.options();
  options.osdi = osdi;
  Pool pool(options);
  progress("simulating two input slews");
  auto results = pool.run({job});
  for (size_t p = 0; p < 2; ++p) {
    const PointResult& result = results[0][p];
    ASSERT_TRUE(result.ok) << result.reason << (result.messages.empty() ? "" : "\n" + result.messages[0]);
    const auto& time = result.vectors.at("time");
    const auto& out = result.vectors.at("v(y)");
    double fall = crossing(time, out, 0.35);
    progress("point %zu: v(y) starts at %.3f V, falls through 0.35 V at %.2f ps", p, out.front(), fall * 1e12);
    EXPECT_NEAR(out.front(), 0.7, 0.01);
    EXPECT_GT(fall, 50e-12);
    EXPECT_LT(fall, 250e-12);
    EXPECT_TRUE(result.vectors.count("i(vdd)"));
  }
}

}  // namespace
