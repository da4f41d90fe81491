// Library report from signoff's report.json
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "app/library_report.h"
#include "common/error.h"

using islet::app::analysis_per_kind;
using islet::app::library_markdown;
using islet::app::read_library_report;

namespace {

std::string arc_item(const std::string& name, double table, const std::string& simulated,
                     const std::string& status = "pass") {
  return R"({"name": ")" + name + R"(", "status": ")" + status + R"(", "gate": true, "table_ps": )" +
         std::to_string(table) + R"(, "ngspice_ps": )" + simulated + "}";
}

std::string report_json(const std::string& arc_items, const std::string& liberty_items = "",
                        const std::string& figures = R"({"kit_median_error_tt_plain_pct": 2.5})") {
  return R"({"verdict": "PASS", "figures": )" + figures + R"(, "checks": {"arcs": {"status": "pass", "items": [)" +
         arc_items + R"(]}, "liberty": {"status": "pass", "items": [)" + liberty_items + "]}}}";
}

}  // namespace

TEST(LibraryReport, WorstItemUsesMostOfTheBoundInEitherOrder) {
  // 4% of 50 ps is 2 ps (bound use 0.8 and 1.0, so 0.8); 1% of 400 ps is 4 ps (use 0.2)
  const std::string a = arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 52, "[50, 50]");
  const std::string b = arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/rise", 404, "[400]");
  for (const auto& items : {a + "," + b, b + "," + a}) {
    auto report = read_library_report(report_json(items), "report.json", 5, 2);
    const auto& entry = report.entries.at({"INVx1_ASAP7_75t_R", "tt"});
    ASSERT_TRUE(entry.has_worst);
    EXPECT_EQ(entry.worst.item, "INVx1_ASAP7_75t_R/tt/delay/A-Y/fall");
    EXPECT_NEAR(entry.worst.error_pct, 4, 1e-9);
    EXPECT_NEAR(entry.worst.error_ps, 2, 1e-9);
    EXPECT_NEAR(entry.worst.bound_use, 0.8, 1e-9);
    EXPECT_EQ(entry.items, 2);
    EXPECT_EQ(entry.failed, 0);
    EXPECT_DOUBLE_EQ(report.kit_median_pct.at("tt"), 2.5);
  }
}

TEST(LibraryReport, TableInsideTheStatesRangeHasNoError) {
  // a default group: ngspice gives the range of its states
  auto inside = read_library_report(
      report_json(arc_item("XOR2xp5_ASAP7_75t_R/tt/slew/A-Y/fall", 40, "[30, 50]")), "report.json", 5, 2);
  EXPECT_DOUBLE_EQ(inside.entries.at({"XOR2xp5_ASAP7_75t_R", "tt"}).worst.error_ps, 0);
  // just past the slower state, against it
  auto past = read_library_report(
      report_json(arc_item("XOR2xp5_ASAP7_75t_R/tt/delay/A-Y/fall", 50.5, "[50, 30]")), "report.json", 5, 2);
  EXPECT_NEAR(past.entries.at({"XOR2xp5_ASAP7_75t_R", "tt"}).worst.error_ps, 0.5, 1e-9);
  EXPECT_NEAR(past.entries.at({"XOR2xp5_ASAP7_75t_R", "tt"}).worst.error_pct, 1, 1e-9);
}

TEST(LibraryReport, NegativeDelayTakesItsSize) {
  // a slow ramp into a fast cell: the output crosses 50% before the input
  auto report = read_library_report(
      report_json(arc_item("FAx1_ASAP7_75t_SL/ff/delay/CI-SN@!A&!B/fall/between", -9.0, "[-10.0]")), "report.json", 5,
      2);
  const auto& worst = report.entries.at({"FAx1_ASAP7_75t_SL", "ff"}).worst;
  EXPECT_NEAR(worst.error_ps, 1.0, 1e-9);
  EXPECT_NEAR(worst.error_pct, 10.0, 1e-9);
  EXPECT_NEAR(worst.bound_use, 0.5, 1e-9);
}

TEST(LibraryReport, FailedAndAbsentCellsAreMarked) {
  const std::string arcs = arc_item("NAND2xp5_ASAP7_75t_R/ss/delay/A-Y/fall", 70, "[60]", "fail") + "," +
                           arc_item("NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/fall", 60, "[60]");
  const std::string liberty = R"({"name": "FAx1_ASAP7_75t_R/ss/present", "status": "fail", "text": "absent"})";
  auto report = read_library_report(report_json(arcs, liberty), "report.json", 5, 2);
  EXPECT_EQ(report.entries.at({"NAND2xp5_ASAP7_75t_R", "ss"}).failed, 1);
  EXPECT_FALSE(report.entries.at({"FAx1_ASAP7_75t_R", "ss"}).present);
  const std::string text = library_markdown(report, "the test run", {{"NAND2xp5", 7200}});
  std::cout << text;
  EXPECT_NE(text.find("| NAND2xp5_ASAP7_75t_R | 1 of 1 items failed, 16.67% (10.00 ps) | pass, 0.00% (0.00 ps) |"),
            std::string::npos);
  EXPECT_NE(text.find("| FAx1_ASAP7_75t_R | left out | not judged |"), std::string::npos);
  EXPECT_NE(text.find("| median error against the kit | not given | 2.50% |"), std::string::npos);
  EXPECT_NE(text.find("| NAND2xp5 | 2.00 h |"), std::string::npos);
  EXPECT_NE(text.find("the test run"), std::string::npos);
}

TEST(LibraryReport, MissingOrGarbledInputFails) {
  const std::string good = arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 52, "[50]");
  EXPECT_NO_THROW(read_library_report(report_json(good), "report.json", 5, 2));
  EXPECT_THROW(read_library_report("{\"verdict\": \"PASS\", \"checks\"", "report.json", 5, 2), islet::Error);
  EXPECT_THROW(read_library_report(R"({"verdict": "PASS", "figures": {}, "checks": {}})", "report.json", 5, 2),
               islet::Error);
  EXPECT_THROW(read_library_report(R"({"figures": {}, "checks": {"arcs": {"items": []}}})", "report.json", 5, 2),
               islet::Error);
  EXPECT_THROW(read_library_report(report_json(""), "report.json", 5, 2), islet::Error);
  EXPECT_THROW(read_library_report(report_json(R"({"name": "INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", "status": "pass"})"),
                                   "report.json", 5, 2),
               islet::Error);
  EXPECT_THROW(read_library_report(report_json(arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 52, "[]")),
                                   "report.json", 5, 2),
               islet::Error);
  EXPECT_THROW(read_library_report(report_json(arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 52, "[\"x\"]")),
                                   "report.json", 5, 2),
               islet::Error);
  EXPECT_THROW(read_library_report(report_json(arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 52, "[1e999]")),
                                   "report.json", 5, 2),
               islet::Error);
  EXPECT_THROW(read_library_report(report_json(good, "", R"({"kit_median_error_tt_plain_pct": "high"})"),
                                   "report.json", 5, 2),
               islet::Error);
  try {
    read_library_report(report_json(arc_item("INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 52, "[]")), "build/x.json", 5, 2);
  } catch (const islet::Error& error) {
    EXPECT_NE(std::string(error.what()).find("build/x.json"), std::string::npos) << error.what();
  }
}

TEST(LibraryReport, AnalysisPerKindAddsFlavoursAndCorners) {
  auto per_kind = analysis_per_kind(
      "cell,corner,points,complete,misses,analysis_s\nINVx1_ASAP7_75t_R,TT,116,1,0,10.5\n"
      "INVx1_ASAP7_75t_SL,FF,116,1,0,2\nFAx1_ASAP7_75t_R,TT,2690,0,2,5494\n",
      "char.csv");
  EXPECT_DOUBLE_EQ(per_kind.at("INVx1"), 12.5);
  EXPECT_DOUBLE_EQ(per_kind.at("FAx1"), 5494);
  EXPECT_THROW(analysis_per_kind("", "char.csv"), islet::Error);
  EXPECT_THROW(analysis_per_kind("cell,corner\nINVx1_ASAP7_75t_R,TT\n", "char.csv"), islet::Error);
  try {
    analysis_per_kind("cell,corner,analysis_s\nINVx1_ASAP7_75t_R,TT,10\nINVx1_ASAP7_75t_L,TT,ten\n", "char.csv");
    ADD_FAILURE() << "a garbled row passed";
  } catch (const islet::Error& error) {
    EXPECT_NE(std::string(error.what()).find("char.csv:3"), std::string::npos) << error.what();
  }
  EXPECT_THROW(analysis_per_kind("cell,corner,analysis_s\nINVx1_ASAP7_75t_R,TT\n", "char.csv"), islet::Error);
}
