// Table QA figures
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>

#include <unistd.h>

#include "common/error.h"
#include "qa/plot.h"
#include "qa/qa.h"

using namespace islet;

namespace {

qa::Row row(double delay_ps, double direct_ps, const std::string& method = "nldm_elmore", double k = 1) {
  qa::Row r;
  r.cell = "INVx1_ASAP7_75t_R";
  r.flavour = "R";
  r.corner = "TT";
  r.arc = "A->Y";
  r.net = "INVx1_R_M2_s18_l30";
  r.role = "holdout";
  r.mode = "quiet";
  r.k = k;
  r.slew = 10e-12;
  r.edge = "rise";
  r.method = method;
  r.delay = delay_ps * 1e-12;
  r.direct = direct_ps * 1e-12;
  return r;
}

}  // namespace

TEST(QaFigures, MedianIsOfAbsoluteErrorsInEitherOrder) {
  std::cout << "[qa] median of absolute errors, both signs" << std::endl;
  // Signed values -30, +10, +20 have a signed median of 10 and an absolute one of 20
  EXPECT_DOUBLE_EQ(qa::median_absolute({-30, 10, 20}), 20);
  EXPECT_DOUBLE_EQ(qa::median_absolute({20, 10, -30}), 20);
  EXPECT_DOUBLE_EQ(qa::median_absolute({10, -30, 20}), 20);

  // Even count: the mean of the middle two sizes
  EXPECT_DOUBLE_EQ(qa::median_absolute({-4, 1, 2, -8}), 3);
  EXPECT_DOUBLE_EQ(qa::median_absolute({-8, 2, 1, -4}), 3);

  // Opposite signs never cancel
  EXPECT_DOUBLE_EQ(qa::median_absolute({-40, 40}), 40);
}

TEST(QaFigures, GreatestIsOfAbsoluteSizeAndKeepsItsSign) {
  std::cout << "[qa] greatest absolute error, both orders" << std::endl;
  EXPECT_EQ(qa::greatest_absolute({5, -7, 6}), 1u);
  EXPECT_EQ(qa::greatest_absolute({6, -7, 5}), 1u);
  EXPECT_EQ(qa::greatest_absolute({-3, 9}), 1u);
  EXPECT_EQ(qa::greatest_absolute({9, -3}), 0u);

  // Equal sizes: the first
  EXPECT_EQ(qa::greatest_absolute({-2, 2}), 0u);
}

TEST(QaFigures, EmptyOrGarbledListsFail) {
  std::cout << "[qa] empty and garbled lists" << std::endl;
  EXPECT_THROW(qa::median_absolute({}), Error);
  EXPECT_THROW(qa::greatest_absolute({}), Error);
  EXPECT_THROW(qa::median_absolute({1, std::nan("")}), Error);
  EXPECT_THROW(qa::greatest_absolute({1, INFINITY}), Error);
}

TEST(QaFigures, ErrorIsMethodLessDirect) {
  std::cout << "[qa] signed error" << std::endl;
  const auto slow = row(12, 10), fast = row(8, 10);
  EXPECT_NEAR(slow.error(), 2e-12, 1e-18);
  EXPECT_NEAR(slow.error_pct(), 20, 1e-9);
  EXPECT_NEAR(fast.error_pct(), -20, 1e-9);
  EXPECT_THROW(row(8, 0).error_pct(), Error);
}

TEST(QaFindings, EachActionJustInsideAndJustPast) {
  std::cout << "[qa] actions at their limits" << std::endl;
  EXPECT_EQ(qa::action_for(row(12.49, 10)), "");
  EXPECT_EQ(qa::action_for(row(12.51, 10)), "needs Ceff, lumped load overstates");
  EXPECT_EQ(qa::action_for(row(7.51, 10)), "");
  EXPECT_EQ(qa::action_for(row(7.49, 10)), "lumped load understates");

  // Factor above 2, just inside and just past
  EXPECT_EQ(qa::action_for(row(10, 10, "nldm_elmore", 2)), "");
  EXPECT_EQ(qa::action_for(row(10, 10, "nldm_elmore", 2.001)), "Miller factor above 2");

  // Every k = 1 row is a finding
  EXPECT_EQ(qa::action_for(row(10, 10, "nldm_elmore_k1")), "k = 1 within the bound");
  EXPECT_EQ(qa::action_for(row(7.49, 10, "nldm_elmore_k1")), "needs the mode's Miller factor, k = 1 understates");
  EXPECT_EQ(qa::action_for(row(12.51, 10, "nldm_elmore_k1")), "needs the mode's Miller factor, k = 1 overstates");
}

TEST(QaFindings, FailedPointsNameTheirCause) {
  std::cout << "[qa] failed points" << std::endl;
  auto failed = row(NAN, 10);
  failed.reason = "outside the shipped table: load 50.1 fF past 46.08 fF";
  EXPECT_EQ(qa::action_for(failed), "outside the shipped table");
  failed.reason = "no Miller factor: miller.csv has no INVx1 R FF M2 0.036 in";
  EXPECT_EQ(qa::action_for(failed), "no Miller factor");
  failed.reason = "ngspice: timestep too small";
  EXPECT_EQ(qa::action_for(failed), "failed point, see the reason");
}

TEST(QaFindings, CsvRefusesFieldsThatBreakARow) {
  std::cout << "[qa] CSV fields" << std::endl;
  auto bad = row(12, 10);
  bad.arc = "A->Y, B";
  EXPECT_THROW(qa::rows_csv({bad}, "islet qa"), Error);
  const auto text = qa::rows_csv({row(12, 10)}, "islet qa");
  EXPECT_NE(text.find(",12,10,"), std::string::npos) << text;
  EXPECT_NE(text.find(",20,ok,"), std::string::npos) << text;
  const auto findings = qa::findings_csv({row(12, 10), row(13, 10)}, "islet qa");
  EXPECT_EQ(findings.find("12,10"), std::string::npos);
  EXPECT_NE(findings.find(",30,\"needs Ceff, lumped load overstates\"\n"), std::string::npos) << findings;
}

TEST(QaSummary, MedianAndWorstPerCornerModeAndMethod) {
  std::cout << "[qa] summaries" << std::endl;
  std::vector<qa::Row> rows = {row(13, 10), row(9, 10), row(6.5, 10), row(11, 10, "sta")};
  rows[1].mode = "anti";
  auto failed = row(NAN, 10);
  failed.reason = "outside the shipped table";
  rows.push_back(failed);
  const auto summaries = qa::summarise(rows);
  bool seen_all = false;
  for (const auto& summary : summaries) {
    if (summary.mode == "all" && summary.method == "nldm_elmore") {
      seen_all = true;
      EXPECT_EQ(summary.judged, 3u);
      EXPECT_EQ(summary.failed, 1u);
      EXPECT_NEAR(summary.median_abs_pct, 30, 1e-9);  // of 30, 10, 35
      EXPECT_NEAR(summary.worst_pct, -35, 1e-9);
    }
    if (summary.mode == "quiet" && summary.method == "nldm_elmore") {
      EXPECT_EQ(summary.judged, 2u);
      EXPECT_NEAR(summary.worst_pct, -35, 1e-9);
    }
  }
  EXPECT_TRUE(seen_all);
}

TEST(QaHistograms, OnePerMethodAndOnePerFlavour) {
  std::cout << "[qa] histogram grouping" << std::endl;
  auto low = row(12, 10);
  low.flavour = "L";
  auto failed = row(NAN, 10);
  failed.reason = "outside the shipped table";
  const auto list = qa::histograms({row(13, 10), low, row(11, 10, "sta"), failed, row(40, 10, "nldm_elmore_k1")}, "out");
  ASSERT_EQ(list.size(), 5u);
  EXPECT_EQ(list[0].file, "out/qa_error_nldm_elmore.png");
  ASSERT_EQ(list[0].series.size(), 2u);
  EXPECT_EQ(list[0].series[0].first, "R");
  EXPECT_NEAR(list[0].series[0].second.at(0), 30, 1e-9);
  EXPECT_EQ(list[1].file, "out/qa_error_sta.png");
  EXPECT_EQ(list[2].file, "out/qa_error_nldm_elmore_k1.png");
  EXPECT_EQ(list[3].file, "out/qa_error_flavour_R.png");
  ASSERT_EQ(list[3].series.size(), 2u) << "the k = 1 findings stay out of the flavour plots";
  EXPECT_EQ(list[4].file, "out/qa_error_flavour_L.png");
  ASSERT_EQ(list[4].series.size(), 1u);
  EXPECT_EQ(list[4].series[0].first, "nldm_elmore");
}

TEST(QaHistograms, ScriptNamesItsGeneratorAndRefusesAnEmptyPlot) {
  std::cout << "[qa] gnuplot script" << std::endl;
  qa::Histogram histogram{"out/x.png", "x", {{"R", {1.5, -7}}}};
  const auto script = qa::gnuplot_script(histogram, "islet qa --corner TT");
  EXPECT_NE(script.find("generated by islet qa --corner TT"), std::string::npos);
  EXPECT_NE(script.find("noenhanced"), std::string::npos) << "an underscore must not turn into a subscript";
  EXPECT_NE(script.find("-7\n"), std::string::npos);
  qa::Histogram empty{"out/y.png", "y", {{"R", {}}}};
  EXPECT_THROW(qa::gnuplot_script(empty, "islet qa"), Error);
  qa::Histogram garbled{"out/z.png", "z", {{"R", {NAN}}}};
  EXPECT_THROW(qa::gnuplot_script(garbled, "islet qa"), Error);
}

TEST(QaHistograms, GnuplotWritesThePngOrTheRunFails) {
  std::cout << "[qa] gnuplot run" << std::endl;
  const auto folder = std::filesystem::temp_directory_path() / ("islet_qa_plot_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  qa::Histogram histogram{(folder / "h.png").string(), "h", {{"R", {1, 2, -3, 12}}, {"L", {4}}}};
  qa::plot({histogram}, "islet qa test");
  EXPECT_GT(std::filesystem::file_size(folder / "h.png"), 1000u);

  // A path gnuplot cannot write fails, naming the log
  qa::Histogram bad{(folder / "missing" / "h.png").string(), "h", {{"R", {1}}}};
  EXPECT_THROW(qa::plot({bad}, "islet qa test"), Error);

  // No gnuplot on PATH fails, naming it
  const std::string path = std::getenv("PATH");
  ::setenv("PATH", "/nonexistent", 1);
  try {
    qa::plot({histogram}, "islet qa test");
    ADD_FAILURE() << "a plot ran without gnuplot";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("gnuplot is not on PATH"), std::string::npos) << error.what();
  }
  ::setenv("PATH", path.c_str(), 1);
  std::filesystem::remove_all(folder);
}
