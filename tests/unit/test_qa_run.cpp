// islet qa from the command line
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "char/logic.h"
#include "common/files.h"
#include "liberty/liberty.h"
#include "qa/qa.h"
#include "qa/shipped.h"
#include "spef/spef.h"

namespace fs = std::filesystem;
using namespace islet;

namespace {

const std::string kSource = ISLET_SOURCE_DIR;

struct Outcome {
  int status = -1;
  std::string output;
};

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("islet_qa_run_" + std::to_string(getpid())) / name;
  fs::create_directories(folder);
  return folder;
}

// INVx1 and the nets' receivers at TT, with the slews given
std::string config_text(const fs::path& build, const std::string& slews) {
  std::string text = "kit = \"asap7\"\nbuild = \"" + build.string() +
                     "\"\njobs = 2\n[cells]\nnames = [\"INVx1\", \"NAND2xp5\", \"XOR2xp5\"]\nflavours = [\"R\"]\n"
                     "corners = [\"TT\"]\n[char]\ninitial_points = 8\nmax_points = 14\npasses = 3\nbound_pct = 5\n"
                     "bound_ps = 2\nstep_ps = 0.15\nstep_per_slew = 0.02\nstep_max_ps = 0.25\nstep_per_load_ps = 1.5\n"
                     "settle_base_ps = 100\nsettle_per_load_ps = 1500\nsettle_margin = 1.25\n";
  if (!slews.empty()) text += "[qa]\nslews_ps = " + slews + "\n";
  return text;
}

// ISLET's Liberty folder holding the test library as the TT library of R
fs::path libraries(const fs::path& folder) {
  const fs::path out = folder / "lib";
  fs::create_directories(out / "tt");
  fs::copy_file(kSource + "/tests/fixtures/islet_R_tt.lib", out / "tt" / "islet_R_tt.lib",
                fs::copy_options::overwrite_existing);
  return out;
}

// Factors given as inputs, not measured ones
fs::path miller(const fs::path& folder, const std::vector<std::pair<std::string, double>>& modes) {
  const fs::path path = folder / "miller.csv";
  std::ofstream out(path);
  out << "# Written by `islet ring`; do not edit\ncell,flavour,corner,layer,spacing_um,length_um,mode,k,net\n";
  for (const auto& [mode, k] : modes) out << "INVx1,R,TT,M2,0.018,40," << mode << "," << k << ",INVx1_R_M2_s18_l40\n";
  return path;
}

Outcome run_islet(const fs::path& folder, const std::string& config, const std::string& arguments) {
  const fs::path config_path = folder / "islet.toml";
  std::ofstream(config_path) << config;
  const fs::path log = folder / "islet.out";
  const std::string command = "cd " + kSource + " && " + ISLET_BINARY + " --config " + config_path.string() + " " +
                              arguments + " > " + log.string() + " 2>&1";
  Outcome outcome;
  const int raw = std::system(command.c_str());
  outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  outcome.output = read_file(log.string());
  return outcome;
}

// Rows of qa.csv by column name, the reason left out
std::vector<std::map<std::string, std::string>> read_rows(const fs::path& path) {
  std::istringstream lines(read_file(path.string()));
  std::string line;
  std::vector<std::string> header;
  std::vector<std::map<std::string, std::string>> rows;
  while (std::getline(lines, line)) {
    if (line.rfind("#", 0) == 0) continue;
    std::vector<std::string> fields;
    std::istringstream parts(line);
    std::string field;
    while (fields.size() + 1 < 20 && std::getline(parts, field, ',')) fields.push_back(field);
    std::getline(parts, field);
    fields.push_back(field);
    if (header.empty()) {
      header = fields;
      continue;
    }
    std::map<std::string, std::string> row;
    for (size_t i = 0; i < header.size() && i < fields.size(); ++i) row[header[i]] = fields[i];
    rows.push_back(row);
  }
  return rows;
}

// Value of a bench figure line "name = number"
double figure(const std::string& output, const std::string& name) {
  const auto at = output.find("\n" + name + " = ");
  if (at == std::string::npos) return NAN;
  return std::stod(output.substr(at + name.size() + 4));
}

}  // namespace

TEST(QaRun, RefusesBadArgumentsByName) {
  std::cout << "[qa run] arguments refused before any work" << std::endl;
  const auto folder = scratch("refusals");
  const auto factors = miller(folder, {{"quiet", 1}, {"in", 0.2}, {"anti", 1.9}});
  const std::string config = config_text(folder / "build", "[10, 40]");
  const std::string qa = "qa --miller " + factors.string() + " --libraries " + libraries(folder).string() + " ";
  const std::pair<std::string, std::string> cases[] = {
      {qa + "--net INVx1_R_M2_s18_l30 --corner XX", "corner XX is not one of the configuration's corners"},
      {qa + "--net INVx1_R_M2_s18_l39", "net INVx1_R_M2_s18_l39 is not in tests/cases/index.csv"},
      {qa + "--net INVx1_R_M2_s18_l30 --cell NAND2xp5_ASAP7_75t_R",
       "net INVx1_R_M2_s18_l30 is driven by INVx1_ASAP7_75t_R, not NAND2xp5_ASAP7_75t_R"},
      {"qa --miller " + (folder / "none.csv").string() + " --net INVx1_R_M2_s18_l30",
       (folder / "none.csv").string() + " does not exist; `islet ring` on the tuning nets writes it"},
  };
  for (const auto& [arguments, message] : cases) {
    const auto outcome = run_islet(folder, config, arguments);
    EXPECT_EQ(outcome.status, 2) << arguments << "\n" << outcome.output;
    EXPECT_NE(outcome.output.find(message), std::string::npos) << arguments << "\n" << outcome.output;
    std::cout << "  " << outcome.output;
  }

  // No [qa] table, and a slew off the driver's axis
  auto outcome = run_islet(folder, config_text(folder / "build", ""), qa + "--net INVx1_R_M2_s18_l30");
  EXPECT_EQ(outcome.status, 2) << outcome.output;
  EXPECT_NE(outcome.output.find("gives no [qa] slews_ps"), std::string::npos) << outcome.output;
  outcome = run_islet(folder, config_text(folder / "build", "[10, 15]"), qa + "--net INVx1_R_M2_s18_l30");
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("[qa] slews_ps holds 15 ps, which is not on INVx1_ASAP7_75t_R's table axis at TT"),
            std::string::npos)
      << outcome.output;
}

TEST(QaRun, OneNetFollowsItsFactorsAndTablesByHand) {
  std::cout << "[qa run] INVx1_R on 30 um of M2 at TT, every method, against the library functions" << std::endl;
  const auto folder = scratch("one_net");
  const std::map<std::string, double> k = {{"quiet", 1.05}, {"in", 0.25}, {"anti", 1.9}};
  const auto factors = miller(folder, {k.begin(), k.end()});
  const fs::path csv = folder / "reports" / "qa.csv";
  const std::string arguments = "qa --net INVx1_R_M2_s18_l30 --miller " + factors.string() + " --libraries " +
                                libraries(folder).string() + " --csv " + csv.string();
  auto outcome = run_islet(folder, config_text(folder / "build", "[10, 40]"), arguments);
  ASSERT_EQ(outcome.status, 0) << outcome.output;

  // Two slews, two edges, three modes and three methods, none failed
  const auto rows = read_rows(csv);
  ASSERT_EQ(rows.size(), 36u);
  for (const auto& row : rows) EXPECT_EQ(row.at("status"), "ok") << row.at("mode") << " " << row.at("method");

  // The shipped method by hand: the mode's k, the pin of the edge, the table of the edge
  const auto spef = spef::read_file(kSource + "/tests/cases/INVx1_R_M2_s18_l30.spef");
  const char* flow_home = std::getenv("FLOW_HOME");
  ASSERT_TRUE(flow_home && *flow_home);
  const std::string shipped_file =
      std::string(flow_home) + "/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz";
  const auto library = liberty::parse(read_file(shipped_file), shipped_file);
  logic::ArcState arc;
  arc.input = "A";
  arc.output = "Y";
  const auto tables = qa::find_arc(library, shipped_file, "INVx1_ASAP7_75t_R", arc);
  int checked = 0;
  for (const auto& row : rows) {
    if (row.at("method") == "sta") continue;
    const double factor = row.at("method") == "nldm_elmore_k1" ? 1 : k.at(row.at("mode"));
    EXPECT_NEAR(std::stod(row.at("k")), factor, 1e-9);
    const auto edge = row.at("edge") == "rise" ? measure::Edge::Rise : measure::Edge::Fall;
    const double pin = qa::receiver_capacitance(library, shipped_file, "INVx1_ASAP7_75t_R", "A", edge).value;
    const double slew = std::stod(row.at("slew_ps")) * 1e-12;
    const double hand = qa::delay(tables, edge, slew, qa::lumped_load(spef, "v", factor, pin)) +
                        qa::elmore_delay(spef, "v", factor, pin);
    EXPECT_NEAR(std::stod(row.at("delay_ps")), hand * 1e12, 1e-4) << row.at("mode") << " " << row.at("edge");
    ++checked;
  }
  EXPECT_EQ(checked, 24);

  // OpenSTA and the direct run: the coupling orders the modes in every method
  std::map<std::string, double> delay;
  for (const auto& row : rows)
    if (row.at("slew_ps") == "40" && row.at("edge") == "rise")
      delay[row.at("method") + " " + row.at("mode")] = std::stod(row.at("method") == "sta" ? row.at("delay_ps")
                                                                                         : row.at("direct_ps"));
  EXPECT_LT(delay["sta in"], delay["sta quiet"]);
  EXPECT_LT(delay["sta quiet"], delay["sta anti"]);
  EXPECT_LT(delay["nldm_elmore in"], delay["nldm_elmore quiet"]);
  EXPECT_LT(delay["nldm_elmore quiet"], delay["nldm_elmore anti"]);

  // Every k = 1 row is a finding, and the histograms are drawn
  const auto findings = read_file((folder / "reports" / "qa_findings.csv").string());
  size_t k1 = 0;
  for (size_t at = findings.find(",nldm_elmore_k1,"); at != std::string::npos;
       at = findings.find(",nldm_elmore_k1,", at + 1))
    ++k1;
  EXPECT_EQ(k1, 12u);
  for (const char* name : {"qa_error_nldm_elmore.png", "qa_error_sta.png", "qa_error_flavour_R.png"})
    EXPECT_TRUE(fs::exists(folder / "reports" / name)) << name;

  // The bench figures are the medians and worst sizes of the same rows
  outcome = run_islet(folder, config_text(folder / "build", "[10, 40]"), arguments + " --bench --corner TT");
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  std::vector<double> errors;
  double worst = 0;
  for (const auto& row : read_rows(csv))
    if (row.at("method") == "nldm_elmore") {
      errors.push_back(std::stod(row.at("error_pct")));
      worst = std::max(worst, std::fabs(errors.back()));
    }
  EXPECT_NEAR(figure(outcome.output, "nldm_elmore_median_abs_pct"), qa::median_absolute(errors), 1e-3)
      << outcome.output;
  EXPECT_NEAR(figure(outcome.output, "nldm_elmore_worst_abs_pct"), worst, 1e-3) << outcome.output;
  EXPECT_EQ(figure(outcome.output, "failed_points"), 0) << outcome.output;
  EXPECT_EQ(figure(outcome.output, "judged_points"), 36) << outcome.output;
}

TEST(QaRun, MissingFactorAndTableEdgeFailTheirPointsByName) {
  std::cout << "[qa run] a mode without a factor, and a load past the shipped table" << std::endl;
  const auto folder = scratch("failures");
  const auto factors = miller(folder, {{"quiet", 1.05}, {"in", 0.25}});
  const fs::path csv = folder / "reports" / "qa.csv";
  const auto outcome = run_islet(folder, config_text(folder / "build", "[40]"),
                                 "qa --net INVx1_R_M2_s18_l30 --miller " + factors.string() + " --libraries " +
                                     libraries(folder).string() + " --csv " + csv.string());
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_NE(outcome.output.find("no Miller factor"), std::string::npos) << outcome.output;
  for (const auto& row : read_rows(csv)) {
    const bool failed = row.at("mode") == "anti" && row.at("method") != "nldm_elmore_k1";
    EXPECT_EQ(row.at("status"), failed ? "failed" : "ok") << row.at("mode") << " " << row.at("method");
  }

  // 145 um at k = 1.9 loads INVx1 with about 49 fF against the table's 46.08
  const auto far = run_islet(folder, config_text(folder / "build", "[40]"),
                             "qa --net INVx1_R_M2_s18_l145 --miller " +
                                 miller(folder, {{"quiet", 1.05}, {"in", 0.25}, {"anti", 1.9}}).string() +
                                 " --libraries " + libraries(folder).string() + " --csv " + csv.string());
  EXPECT_EQ(far.status, 1) << far.output;
  int outside = 0;
  for (const auto& row : read_rows(csv)) {
    const bool past = row.at("mode") == "anti" && row.at("method") != "nldm_elmore_k1";
    EXPECT_EQ(row.at("status"), past ? "failed" : "ok") << row.at("mode") << " " << row.at("method");
    outside += past;
  }
  EXPECT_EQ(outside, 4);
  const auto findings = read_file((folder / "reports" / "qa_findings.csv").string());
  EXPECT_NE(findings.find("outside the shipped table"), std::string::npos) << findings;
  EXPECT_NE(findings.find("outside the ISLET table"), std::string::npos) << findings;
}
