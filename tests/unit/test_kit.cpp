// Kit import tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/files.h"
#include "kit/kit.h"

using islet::Error;
namespace kit = islet::kit;
namespace fs = std::filesystem;

namespace {

std::string env_or(const char* name, const char* fallback) {
  const char* value = std::getenv(name);
  return value && *value ? value : fallback;
}

std::string pdk_root() { return env_or("PDK_ROOT", "/opt/pdk"); }
std::string flow_home() { return env_or("FLOW_HOME", "/opt/orfs/flow"); }
std::string platform_dir() { return flow_home() + "/platforms/asap7"; }

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::vector<std::string> words_of(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

// Words of a model card with '+' and '=' as words of their own
std::vector<std::string> card_tokens(const std::string& text) {
  std::string spaced;
  for (char c : text) {
    if (c == '=' || c == '+') {
      spaced += ' ';
      spaced += c;
      spaced += ' ';
    } else {
      spaced += c;
    }
  }
  return words_of(spaced);
}

bool is_dropped(const std::string& name) {
  std::string key = lower(name);
  return key == "version" || key == "coremod" || key == "capmod" || key == "nseg";
}

// Folder of its own for each test that writes
struct TempDir {
  fs::path path;
  explicit TempDir(const std::string& tag) {
    path = fs::temp_directory_path() / ("islet-test-kit-" + tag + "-" + std::to_string(getpid()));
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~TempDir() { fs::remove_all(path); }
};

std::string committed_manifest() { return std::string(ISLET_SOURCE_DIR) + "/kit/asap7.sha256"; }

kit::KitOptions base_options(const std::string& build_dir) {
  kit::KitOptions options;
  options.pdk_root = pdk_root();
  options.flow_home = flow_home();
  options.build_dir = build_dir;
  options.cells = {"INVx1", "NAND2xp5"};
  options.flavours = {"R"};
  options.corners = {"TT"};
  options.manifest = committed_manifest();
  return options;
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(KitModelCard, CopyDiffersOnlyByTheFourNames) {
  const std::string source = pdk_root() + "/asap7/models/ngspice/7nm_TT.pm";
  std::cout << "copying " << source << "\n";
  const std::string original = islet::read_file(source);
  const std::string copy = kit::copy_model_card(original, source);

  // Reference: the original's tokens without the four name = value triples
  std::vector<std::string> expected;
  std::vector<std::string> tokens = card_tokens(original);
  std::set<std::string> removed_names;
  size_t removed = 0;
  for (size_t i = 0; i < tokens.size(); ++i) {
    if (i + 2 < tokens.size() && tokens[i + 1] == "=" && is_dropped(tokens[i])) {
      removed_names.insert(lower(tokens[i]));
      ++removed;
      i += 2;
      continue;
    }
    expected.push_back(tokens[i]);
  }
  std::cout << "  removed " << removed << " parameters from the reference\n";
  EXPECT_EQ(removed_names.size(), 4u);
  EXPECT_EQ(card_tokens(copy), expected);

  // None of the four remains as a parameter
  std::vector<std::string> copied = card_tokens(copy);
  for (size_t i = 0; i + 1 < copied.size(); ++i)
    EXPECT_FALSE(copied[i + 1] == "=" && is_dropped(copied[i])) << copied[i];

  // Every line that changed held one of the four
  auto before = lines_of(original), after = lines_of(copy);
  ASSERT_EQ(before.size(), after.size());
  size_t changed = 0;
  for (size_t i = 0; i < before.size(); ++i) {
    if (before[i] == after[i]) continue;
    ++changed;
    std::string line = lower(before[i]);
    EXPECT_TRUE(contains(line, "version") || contains(line, "coremod") || contains(line, "capmod") ||
                contains(line, "nseg"))
        << before[i];
  }
  std::cout << "  " << changed << " of " << before.size() << " lines changed\n";
}

TEST(KitModelCard, CardWithoutTheNamesIsUnchanged) {
  const std::string card =
      "* version = 3 in a comment stays\n"
      ".model nmos_test bsimcmg_va type = 1\n"
      "+versions = 1  rgeomod = 0    geomod= 1\n"
      "* nseg = 5 between continuation lines stays too\n"
      "+l       = 2.1e-008        tnom    = 25\r\n"
      "\n"
      ".model r_test r capmodel = 1 nsegs = 2\n";
  EXPECT_EQ(kit::copy_model_card(card, "unchanged.pm"), card);
}

TEST(KitModelCard, NamesMatchWithoutCase) {
  const std::string card =
      ".MODEL pmos_test bsimcmg_va type = -1 VERSION = 107\n"
      "+CapMod = 0 tnom = 25 nSeg=5\n"
      "+coremod = 0\n"
      "+eot = 1e-009\n";
  const std::string expected =
      ".MODEL pmos_test bsimcmg_va type = -1 \n"
      "+tnom = 25 \n"
      "+eot = 1e-009\n";
  EXPECT_EQ(kit::copy_model_card(card, "case.pm"), expected);
}

TEST(KitModelCard, GarbageLineNamesFileAndLine) {
  // Real card with a garbage line inside the pmos_rvt card
  const std::string source = pdk_root() + "/asap7/models/ngspice/7nm_TT.pm";
  auto lines = lines_of(islet::read_file(source));
  ASSERT_GT(lines.size(), 400u);
  ASSERT_EQ(lines[354].rfind(".model pmos_rvt", 0), 0u) << lines[354];
  std::string text;
  for (size_t i = 0; i < lines.size(); ++i) {
    if (i == 399) text += "this line is garbage\n";
    text += lines[i] + "\n";
  }
  std::cout << "copying " << source << " with a garbage line at line 400\n";
  std::string message = error_of([&] { kit::copy_model_card(text, "garbage/7nm_TT.pm"); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "garbage/7nm_TT.pm:400:")) << message;
  EXPECT_TRUE(contains(message, "this line is garbage")) << message;

  // Every line form of the kit's cards, and the other SPICE forms of a card, pass
  const std::string card =
      "* comment\n"
      "  * indented comment\n"
      "\n"
      ".model nmos_a bsimcmg_va\n"
      ".model nmos_b bsimcmg_va type = 1 \n"
      "+toxg    = 1.9e-009        cit     = 0               eta0    = -0.09          \n"
      "+\n"
      "+ l=2e-08 w = 1u\n"
      "+ vth0 = {vt + 0.01} k1 = 'k + 1'\n"
      ".MODEL nmos_c nmos (level = 1 vto = 0.3)\n"
      ".model nmos_d nmos(level = 1\n"
      "+ vto = 0.3 )\n";
  EXPECT_EQ(kit::copy_model_card(card, "forms.pm"), card);

  // Each line just past those forms stops with its line number
  const std::string lines_past[] = {
      "R1 a b capmod",
      ".model nmos_e",
      ".model nmos_e bsimcmg_va type",
      ".model nmos_e bsimcmg_va type = one",
      "+toxg    = 1.9e-009 junk",
      "+toxg    = ",
      "+ = 1",
      "+ vth0 = {vt",
      ".end",
      "$ comment",
  };
  for (const auto& line : lines_past) {
    std::string past = card + line + "\n";
    message = error_of([&] { kit::copy_model_card(past, "forms.pm"); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(contains(message, "forms.pm:13:")) << line << " gives: " << message;
  }
  message = error_of([&] { kit::copy_model_card("* card\n+ type = 1\n", "early.pm"); });
  EXPECT_TRUE(contains(message, "early.pm:2:")) << message;
}

namespace {

// Two small cards of one corner, with extra text put after a card's line
std::string small_cards(const std::string& nmos_extra = "", const std::string& pmos_extra = "") {
  return "* small model file\n"
         ".model nmos_rvt bsimcmg_va type = 1\n"
         "+eot = 1e-009 tfin = 6.5e-009" + nmos_extra + "\n"
         "+l = 2.1e-008\n"
         ".model pmos_rvt bsimcmg_va type = -1\n"
         "+eot = 1e-009 tfin = 6.5e-009" + pmos_extra + "\n";
}

std::string compare_error(const std::string& tt, const std::string& ff, const std::string& ss) {
  return error_of([&] { kit::compare_model_cards({{"TT", "tt.pm", tt}, {"FF", "ff.pm", ff}, {"SS", "ss.pm", ss}}); });
}

}  // namespace

TEST(KitModelCard, CornersHoldTheSameNames) {
  const std::string cards = small_cards();
  std::cout << "comparing small model files of three corners\n";
  EXPECT_EQ(compare_error(cards, cards, cards), "");

  // Names differing only in case pass
  const std::string upper = ".MODEL NMOS_RVT bsimcmg_va TYPE = 1\n+EOT = 1e-009 Tfin = 6.5e-009 L = 2.1e-008\n"
                            ".model Pmos_Rvt bsimcmg_va type = -1 eot = 1e-009 tfin = 6.5e-009\n";
  EXPECT_EQ(compare_error(cards, upper, cards), "");

  // The first corner lacks one name
  std::string message = compare_error(small_cards(), small_cards("", " cit = 0"), small_cards("", " cit = 0"));
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "tt.pm:5: card pmos_rvt lacks 1 parameter of the pmos_rvt cards of FF and SS: cit"))
      << message;
  EXPECT_FALSE(contains(message, "ff.pm") || contains(message, "ss.pm")) << message;

  // One name in each of two corners that the other lacks
  message = compare_error(small_cards(), small_cards("", " cit = 0"), small_cards(" eta0 = 0.09"));
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "tt.pm:5: card pmos_rvt lacks 1 parameter of the pmos_rvt card of FF: cit")) << message;
  EXPECT_TRUE(contains(message, "tt.pm:2: card nmos_rvt lacks 1 parameter of the nmos_rvt card of SS: eta0"))
      << message;
  EXPECT_TRUE(contains(message, "ss.pm:5: card pmos_rvt lacks 1 parameter of the pmos_rvt card of FF: cit")) << message;
  EXPECT_TRUE(contains(message, "ff.pm:2: card nmos_rvt lacks 1 parameter of the nmos_rvt card of SS: eta0"))
      << message;

  // The second corner lacks one name
  message = compare_error(small_cards(" cit = 0"), small_cards(), small_cards(" cit = 0"));
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "ff.pm:2: card nmos_rvt lacks 1 parameter of the nmos_rvt cards of TT and SS: cit"))
      << message;
  EXPECT_FALSE(contains(message, "tt.pm") || contains(message, "ss.pm")) << message;

  // An extra card in one corner
  const std::string extra = cards + ".model nmos_lvt bsimcmg_va type = 1\n+eot = 1e-009\n";
  message = compare_error(cards, cards, extra);
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "tt.pm: no .model card nmos_lvt, which the SS card holds")) << message;
  EXPECT_TRUE(contains(message, "ff.pm: no .model card nmos_lvt, which the SS card holds")) << message;

  // A garbled card, a file without cards, a card twice and a single corner fail
  message = compare_error(cards, small_cards(" junk"), cards);
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "ff.pm:3: continuation line that is not name = value pairs")) << message;
  message = compare_error(cards, "* no card here\n", cards);
  EXPECT_TRUE(contains(message, "ff.pm: no .model card found")) << message;
  message = compare_error(cards, cards, cards + ".model NMOS_RVT bsimcmg_va type = 1\n");
  EXPECT_TRUE(contains(message, "ss.pm:7: second .model card NMOS_RVT, the first is at line 2")) << message;
  message = error_of([&] { kit::compare_model_cards({{"TT", "tt.pm", cards}}); });
  EXPECT_TRUE(contains(message, "at least two corners")) << message;

  // The list stops after 12 names, and 12 are listed in full
  std::string twelve, thirteen;
  for (int i = 1; i <= 13; ++i) (i <= 12 ? twelve : thirteen) += " p" + std::to_string(i) + " = 0";
  thirteen = twelve + thirteen;
  message = compare_error(cards, small_cards(twelve), small_cards(twelve));
  const std::string listed = "tt.pm:2: card nmos_rvt lacks 12 parameters of the nmos_rvt cards of FF and SS: p1, p2, "
                             "p3, p4, p5, p6, p7, p8, p9, p10, p11, p12";
  EXPECT_EQ(message.substr(message.size() - std::min(message.size(), listed.size())), listed) << message;
  message = compare_error(cards, small_cards(thirteen), small_cards(thirteen));
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "tt.pm:2: card nmos_rvt lacks 13 parameters of the nmos_rvt cards of FF and SS: p1, "
                                "p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12 and 1 more"))
      << message;

  // qmtcencv may be left out where another corner sets its default of 0, and only then
  EXPECT_EQ(compare_error(cards, small_cards("", " qmtcencv= 0"), cards), "");
  EXPECT_EQ(compare_error(cards, small_cards("", " QMTCENCV = 0.0"), cards), "");
  message = compare_error(cards, small_cards("", " qmtcencv = 0.001"), cards);
  EXPECT_TRUE(contains(message, "tt.pm:5: card pmos_rvt lacks 1 parameter of the pmos_rvt card of FF: qmtcencv"))
      << message;
  message = compare_error(cards, small_cards("", " qmtcenci = 0"), cards);
  EXPECT_TRUE(contains(message, "lacks 1 parameter of the pmos_rvt card of FF: qmtcenci")) << message;
}

TEST(KitModelCard, ShippedCornersHoldTheSameNames) {
  std::vector<kit::ModelCardFile> files;
  for (const std::string corner : {"TT", "FF", "SS"}) {
    const std::string source = pdk_root() + "/asap7/models/ngspice/7nm_" + corner + ".pm";
    std::cout << "reading " << source << "\n";
    files.push_back({corner, source, islet::read_file(source)});
  }
  EXPECT_NO_THROW(kit::compare_model_cards(files));

  // FF pmos_lvt sets qmtcencv = 0, which is what lets TT and SS leave it out
  EXPECT_TRUE(contains(files[1].text, "+qmtcencv= 0 ")) << files[1].source;
  EXPECT_FALSE(contains(files[0].text, "qmtcencv")) << files[0].source;
}

TEST(KitNetlist, ImportedCellsAreCleanAndComplete) {
  const std::string source = pdk_root() + "/asap7/netlist/asap7sc7p5t_28_R.sp";
  std::cout << "reading " << source << "\n";
  const std::string text = islet::read_file(source);

  struct Case {
    std::string cell;
    std::string ports;
    size_t devices;
  };
  for (const Case& c : {Case{"INVx1_ASAP7_75t_R", "VSS VDD A Y", 2}, Case{"NAND2xp5_ASAP7_75t_R", "VSS VDD A B Y", 4}}) {
    std::cout << "  importing " << c.cell << "\n";
    const std::string netlist = kit::import_cell_netlist(text, c.cell, source);
    EXPECT_EQ(netlist.find('$'), std::string::npos);

    std::set<std::string> defined;
    size_t devices = 0;
    std::string cell_ports;
    for (const auto& line : lines_of(netlist)) {
      auto words = words_of(line);
      if (words.empty() || words[0][0] == '*') continue;
      for (const auto& word : words) EXPECT_NE(lower(word).rfind("w=", 0), 0u) << line;
      char first = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
      EXPECT_NE(first, 'M') << line;
      if (first == 'N') {
        ++devices;
        EXPECT_TRUE(contains(line, "nfin=")) << line;
      }
      if (lower(words[0]) == ".subckt") {
        defined.insert(words[1]);
        if (words[1] == c.cell)
          for (size_t i = 2; i < words.size(); ++i) cell_ports += (cell_ports.empty() ? "" : " ") + words[i];
      }
    }
    EXPECT_EQ(devices, c.devices);
    EXPECT_EQ(cell_ports, c.ports);
    std::cout << "    ports " << cell_ports << ", " << devices << " devices, " << defined.size() << " subcircuits\n";

    // Every instantiated subcircuit is defined, and only those are carried
    std::string statement;
    std::set<std::string> instantiated;
    auto close_statement = [&]() {
      auto words = words_of(statement);
      if (!words.empty() && std::toupper(static_cast<unsigned char>(words[0][0])) == 'X')
        instantiated.insert(words.back());
      statement.clear();
    };
    for (const auto& line : lines_of(netlist)) {
      if (!line.empty() && line[0] == '+') {
        statement += " " + line.substr(1);
      } else {
        close_statement();
        statement = line;
      }
    }
    close_statement();
    for (const auto& name : instantiated) EXPECT_TRUE(defined.count(name)) << name << " is not defined";
    for (const auto& name : defined)
      EXPECT_TRUE(name == c.cell || instantiated.count(name)) << name << " is carried but never used";
    EXPECT_FALSE(instantiated.empty());
  }
}

TEST(KitNetlist, UnknownCellNamesCellAndFile) {
  const std::string text = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3\n.ends\n";
  std::string message = error_of([&] { kit::import_cell_netlist(text, "NOPEx1_ASAP7_75t_R", "cells.sp"); });
  EXPECT_TRUE(contains(message, "NOPEx1_ASAP7_75t_R")) << message;
  EXPECT_TRUE(contains(message, "cells.sp")) << message;
}

TEST(KitNetlist, ContinuationLinesAndWidth) {
  const std::string text =
      "* other\n"
      ".subckt PM_A%X vss 1 2\n"
      "r1 1 2 10.3 $w=1e-08 $l=4.95e-08\n"
      "+ $Y=0.234 $X2=0.027\n"
      ".ends\n"
      ".subckt CELL VSS VDD A Y\n"
      "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071\n"
      "+ $Y=0.027\n"
      "m1 Y A VDD VDD pmos_rvt L=2e-08\n"
      "+ w=8.1e-08 nfin=3\n"
      "x_PM_A%X vss A Y\n"
      "+ PM_A%X\n"
      ".ends\n"
      ".subckt UNUSED a\n.ends\n";
  const std::string expected =
      "\n"
      ".subckt PM_A%X vss 1 2\n"
      "r1 1 2 10.3\n"
      ".ends\n"
      "\n"
      ".subckt CELL VSS VDD A Y\n"
      "N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3\n"
      "N1 Y A VDD VDD pmos_rvt L=2e-08\n"
      "+ nfin=3\n"
      "x_PM_A%X vss A Y\n"
      "+ PM_A%X\n"
      ".ends\n";
  std::string netlist = kit::import_cell_netlist(text, "CELL", "inline.sp");
  // Skip the two comment lines of the header
  size_t body = netlist.find('\n', netlist.find('\n') + 1) + 1;
  EXPECT_EQ(netlist.substr(body), expected);
}

TEST(KitConventions, RealTypicalHeader) {
  auto files = kit::liberty_files_for(islet::read_file(platform_dir() + "/config.mk"), platform_dir(), "TT", "R");
  std::string file;
  for (const auto& name : files)
    if (contains(name, "INVBUF")) file = name;
  ASSERT_FALSE(file.empty());
  std::cout << "reading " << file << "\n";
  auto c = kit::read_conventions(islet::read_file(file), file);
  EXPECT_DOUBLE_EQ(c.nom_voltage, 0.7);
  EXPECT_DOUBLE_EQ(c.nom_temperature, 25);
  EXPECT_DOUBLE_EQ(c.nom_process, 1);
  EXPECT_EQ(c.operating_conditions, "PVT_0P7V_25C");
  EXPECT_DOUBLE_EQ(c.input_threshold_pct_rise, 50);
  EXPECT_DOUBLE_EQ(c.input_threshold_pct_fall, 50);
  EXPECT_DOUBLE_EQ(c.output_threshold_pct_rise, 50);
  EXPECT_DOUBLE_EQ(c.output_threshold_pct_fall, 50);
  EXPECT_DOUBLE_EQ(c.slew_lower_threshold_pct_rise, 10);
  EXPECT_DOUBLE_EQ(c.slew_upper_threshold_pct_rise, 90);
  EXPECT_DOUBLE_EQ(c.slew_lower_threshold_pct_fall, 10);
  EXPECT_DOUBLE_EQ(c.slew_upper_threshold_pct_fall, 90);
  EXPECT_DOUBLE_EQ(c.slew_derate_from_library, 1);
  EXPECT_EQ(c.time_unit, "1ps");
  EXPECT_EQ(c.capacitive_load_unit, "1,ff");
  EXPECT_DOUBLE_EQ(c.time_scale, 1e-12);
  EXPECT_DOUBLE_EQ(c.capacitance_scale, 1e-15);
  EXPECT_DOUBLE_EQ(c.current_scale, 1e-3);
  EXPECT_DOUBLE_EQ(c.leakage_power_scale, 1e-12);
  EXPECT_DOUBLE_EQ(c.resistance_scale, 1e3);
  ASSERT_EQ(c.sources.size(), 1u);
  EXPECT_EQ(c.sources[0], file);
}

namespace {

// Header of a shipped library in the units ISLET writes
std::string good_header() {
  return
      "library (x) {\n"
      "  capacitive_load_unit (1,ff);\n"
      "  current_unit : \"1mA\";\n"
      "  leakage_power_unit : \"1pW\";\n"
      "  pulling_resistance_unit : \"1kohm\";\n"
      "  time_unit : \"1ps\";\n"
      "  voltage_unit : \"1V\";\n"
      "  input_threshold_pct_fall : 50;\n"
      "  input_threshold_pct_rise : 50;\n"
      "  nom_process : 1;\n"
      "  nom_temperature : 25;\n"
      "  nom_voltage : 0.7;\n"
      "  output_threshold_pct_fall : 50;\n"
      "  output_threshold_pct_rise : 50;\n"
      "  slew_derate_from_library : 1;\n"
      "  slew_lower_threshold_pct_fall : 10;\n"
      "  slew_lower_threshold_pct_rise : 10;\n"
      "  slew_upper_threshold_pct_fall : 90;\n"
      "  slew_upper_threshold_pct_rise : 90;\n"
      "  operating_conditions (PVT_0P7V_25C) { process : 1; temperature : 25; voltage : 0.7; }\n"
      "  default_operating_conditions : PVT_0P7V_25C;\n"
      "}\n";
}

}  // namespace

TEST(KitConventions, GarbledHeaderNamesTheFile) {
  const std::string good = good_header();
  EXPECT_DOUBLE_EQ(kit::read_conventions(good, "good.lib").slew_upper_threshold_pct_fall, 90);

  auto replace = [&](const std::string& from, const std::string& to) {
    std::string text = good;
    text.replace(text.find(from), from.size(), to);
    return text;
  };
  const std::string garbled[] = {
      replace("  slew_lower_threshold_pct_rise : 10;\n", ""),
      replace("nom_voltage : 0.7", "nom_voltage : 0.7V"),
      replace("input_threshold_pct_rise : 50", "input_threshold_pct_rise : fifty"),
      replace("time_unit : \"1ps\"", "time_unit : \"1parsec\""),
      replace("default_operating_conditions : PVT_0P7V_25C", "default_operating_conditions : PVT_0P8V_25C"),
      replace("  capacitive_load_unit (1,ff);\n", ""),
      replace("  nom_temperature : 25;\n", "  nom_temperature : 25;\n  cell (x) {\n"),
  };
  for (const auto& text : garbled) {
    std::string message = error_of([&] { kit::read_conventions(text, "garbled_header.lib"); });
    EXPECT_TRUE(contains(message, "garbled_header.lib")) << "message: " << message;
    std::cout << "  " << message << "\n";
  }
}

TEST(KitConventions, UnitsAreThoseIsletWrites) {
  const std::string good = good_header();
  auto replace = [&](const std::string& from, const std::string& to) {
    std::string text = good;
    text.replace(text.find(from), from.size(), to);
    return text;
  };

  // One unit changed in each position, with its line in the header
  struct Case {
    std::string from, to, message;
  };
  const Case changed[] = {
      {"time_unit : \"1ps\"", "time_unit : \"1ns\"", "units.lib:6: time_unit is \"1ns\", expected \"1ps\""},
      {"voltage_unit : \"1V\"", "voltage_unit : \"1mV\"", "units.lib:7: voltage_unit is \"1mV\", expected \"1V\""},
      {"current_unit : \"1mA\"", "current_unit : \"1uA\"", "units.lib:3: current_unit is \"1uA\", expected \"1mA\""},
      {"pulling_resistance_unit : \"1kohm\"", "pulling_resistance_unit : \"1ohm\"",
       "units.lib:5: pulling_resistance_unit is \"1ohm\", expected \"1kohm\""},
      {"leakage_power_unit : \"1pW\"", "leakage_power_unit : \"1nW\"",
       "units.lib:4: leakage_power_unit is \"1nW\", expected \"1pW\""},
      {"capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)",
       "units.lib:2: capacitive_load_unit is (1,pf), expected (1,ff)"},
      {"capacitive_load_unit (1,ff)", "capacitive_load_unit (10,ff)",
       "units.lib:2: capacitive_load_unit is (10,ff), expected (1,ff)"},
  };
  for (const auto& c : changed) {
    std::string message = error_of([&] { kit::read_conventions(replace(c.from, c.to), "units.lib"); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(contains(message, c.message)) << message;
    EXPECT_TRUE(contains(message, "units of the Liberty that ISLET writes")) << message;
  }

  // Every unit that differs is named
  std::string both = replace("current_unit : \"1mA\"", "current_unit : \"1A\"");
  both.replace(both.find("\"1pW\""), 5, "\"1fW\"");
  std::string message = error_of([&] { kit::read_conventions(both, "units.lib"); });
  EXPECT_TRUE(contains(message, "units.lib:3: current_unit") && contains(message, "units.lib:4: leakage_power_unit"))
      << message;

  // The same units written another way pass
  EXPECT_DOUBLE_EQ(kit::read_conventions(replace("(1,ff)", "(1.0,ff)"), "units.lib").capacitance_scale, 1e-15);
  EXPECT_DOUBLE_EQ(kit::read_conventions(replace("\"1ps\"", "\"1 ps\""), "units.lib").time_scale, 1e-12);

  // A header without one of the units fails
  for (const std::string line : {"  capacitive_load_unit (1,ff);\n", "  current_unit : \"1mA\";\n",
                                 "  leakage_power_unit : \"1pW\";\n", "  pulling_resistance_unit : \"1kohm\";\n",
                                 "  time_unit : \"1ps\";\n", "  voltage_unit : \"1V\";\n"}) {
    message = error_of([&] { kit::read_conventions(replace(line, ""), "units.lib"); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(contains(message, "units.lib: header has no " + line.substr(2, line.find_first_of(" (", 2) - 2)))
        << message;
  }
}

TEST(KitPlatform, LibertyFilesAndArea) {
  const std::string config = islet::read_file(platform_dir() + "/config.mk");
  auto files = kit::liberty_files_for(config, platform_dir(), "SS", "SL");
  ASSERT_FALSE(files.empty());
  for (const auto& file : files) {
    EXPECT_TRUE(contains(file, platform_dir() + "/lib/NLDM/")) << file;
    EXPECT_TRUE(contains(file, "SLVT_SS")) << file;
    EXPECT_FALSE(contains(file, "PLACEHOLDER")) << file;
  }
  EXPECT_THROW(kit::liberty_files_for(config, platform_dir(), "FS", "R"), Error);

  const std::string lef_file = platform_dir() + "/lef/asap7sc7p5t_28_R_1x_220121a.lef";
  const std::string lef = islet::read_file(lef_file);
  EXPECT_DOUBLE_EQ(kit::lef_area(lef, "INVx1_ASAP7_75t_R", lef_file), 0.04374);
  EXPECT_DOUBLE_EQ(kit::lef_area(lef, "NAND2xp5_ASAP7_75t_R", lef_file), 0.05832);
  std::string message = error_of([&] { kit::lef_area(lef, "NOPEx1_ASAP7_75t_R", lef_file); });
  EXPECT_TRUE(contains(message, "NOPEx1_ASAP7_75t_R") && contains(message, lef_file)) << message;
}

TEST(KitImport, RefusesOtherKits) {
  TempDir dir("nokit");
  auto options = base_options(dir.path.string());
  options.kit = "nokit";
  std::string message = error_of([&] { kit::import_kit(options); });
  EXPECT_TRUE(contains(message, "nokit")) << message;
}

TEST(KitImport, MissingPdkNamesTheFile) {
  TempDir dir("missing");
  auto options = base_options(dir.path.string());
  options.pdk_root = "/nonexistent/islet_pdk";
  std::string message = error_of([&] { kit::import_kit(options); });
  EXPECT_TRUE(contains(message, "/nonexistent/islet_pdk/asap7/")) << message;
  std::cout << "  " << message << "\n";
}

TEST(KitImport, UnknownCellFlavourCorner) {
  TempDir dir("unknown");
  auto options = base_options(dir.path.string());
  options.cells = {"INVx1", "NOPEx7"};
  std::string message = error_of([&] { kit::import_kit(options); });
  EXPECT_TRUE(contains(message, "NOPEx7") && contains(message, "asap7sc7p5t_28_R.sp")) << message;

  options = base_options(dir.path.string());
  options.flavours = {"XL"};
  message = error_of([&] { kit::import_kit(options); });
  EXPECT_TRUE(contains(message, "XL") && contains(message, "asap7sc7p5t_28_XL.sp")) << message;

  options = base_options(dir.path.string());
  options.corners = {"FS"};
  message = error_of([&] { kit::import_kit(options); });
  EXPECT_TRUE(contains(message, "FS") && contains(message, "config.mk")) << message;
}

TEST(KitImport, TypicalImportRoundTrips) {
  TempDir dir("import");
  auto options = base_options(dir.path.string());
  std::cout << "importing INVx1 and NAND2xp5, flavour R, corner TT into " << dir.path << "\n";
  kit::KitRecord record = kit::import_kit(options);

  // Files written
  const fs::path out = dir.path / "kit";
  EXPECT_TRUE(fs::exists(out / "models" / "7nm_TT.pm"));
  EXPECT_TRUE(fs::exists(out / "netlist" / "R" / "INVx1_ASAP7_75t_R.sp"));
  EXPECT_TRUE(fs::exists(out / "netlist" / "R" / "NAND2xp5_ASAP7_75t_R.sp"));
  ASSERT_TRUE(fs::exists(out / "kit.json"));

  // Conventions
  const auto& corner = record.corner("TT");
  EXPECT_DOUBLE_EQ(corner.conventions.nom_voltage, 0.7);
  EXPECT_DOUBLE_EQ(corner.conventions.nom_temperature, 25);
  EXPECT_EQ(corner.conventions.sources.size(), 1u);
  EXPECT_EQ(corner.model_copy, (out / "models" / "7nm_TT.pm").string());
  EXPECT_EQ(corner.liberty.at("R").size(), 5u);

  // Cells
  const auto& inv = record.cell("INVx1_ASAP7_75t_R");
  EXPECT_DOUBLE_EQ(inv.area, 0.04374);
  EXPECT_EQ(inv.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  EXPECT_EQ(inv.inputs, std::vector<std::string>{"A"});
  EXPECT_EQ(inv.outputs, std::vector<std::string>{"Y"});
  EXPECT_EQ(inv.functions.at("Y"), "!A");
  const auto& inv_index = inv.delay_index.at("TT");
  EXPECT_DOUBLE_EQ(inv_index.slew.front(), 5);
  EXPECT_DOUBLE_EQ(inv_index.slew.back(), 320);
  EXPECT_DOUBLE_EQ(inv_index.load.front(), 0.72);
  EXPECT_DOUBLE_EQ(inv_index.load.back(), 46.08);
  EXPECT_DOUBLE_EQ(inv.max_capacitance.at("TT"), 46.08);

  const auto& nand = record.cell("NAND2xp5_ASAP7_75t_R");
  EXPECT_EQ(nand.inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_DOUBLE_EQ(nand.delay_index.at("TT").load.front(), 0.36);
  EXPECT_DOUBLE_EQ(nand.delay_index.at("TT").load.back(), 23.04);
  EXPECT_THROW(record.cell("NOPEx1_ASAP7_75t_R"), Error);
  std::cout << kit::summary(record);

  // kit.json reads back to the same record
  kit::KitRecord loaded = kit::load_record((out / "kit.json").string());
  EXPECT_EQ(kit::to_json(loaded), kit::to_json(record));

  // Missing and garbled records throw
  EXPECT_THROW(kit::load_record((out / "none.json").string()), Error);
  islet::write_file_atomic((out / "garbled.json").string(), "{\"kit\": \"asap7\", \"cells\": [");
  EXPECT_THROW(kit::load_record((out / "garbled.json").string()), Error);
  islet::write_file_atomic((out / "partial.json").string(), "{\"kit\": \"asap7\"}");
  EXPECT_THROW(kit::load_record((out / "partial.json").string()), Error);
}

namespace {

// Small shipped library with one inverter and a chosen rise threshold
std::string small_library(const std::string& name, const std::string& cell, int input_threshold_rise) {
  std::string text = "library (" + name + ") {\n"
      "  capacitive_load_unit (1,ff);\n  current_unit : \"1mA\";\n  leakage_power_unit : \"1pW\";\n"
      "  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n"
      "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : " + std::to_string(input_threshold_rise) + ";\n"
      "  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 0.7;\n"
      "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n  slew_derate_from_library : 1;\n"
      "  slew_lower_threshold_pct_fall : 10;\n  slew_lower_threshold_pct_rise : 10;\n"
      "  slew_upper_threshold_pct_fall : 90;\n  slew_upper_threshold_pct_rise : 90;\n"
      "  operating_conditions (PVT_0P7V_25C) { process : 1; temperature : 25; voltage : 0.7; }\n"
      "  default_operating_conditions : PVT_0P7V_25C;\n"
      "  lu_table_template (delay_2x2) { variable_1 : input_net_transition; "
      "variable_2 : total_output_net_capacitance; index_1 (\"5, 10\"); index_2 (\"1, 2\"); }\n";
  if (!cell.empty()) {
    text += "  cell (" + cell + ") {\n    area : 0.04374\n"
        "    pg_pin (VDD) { pg_type : primary_power; }\n    pg_pin (VSS) { pg_type : primary_ground; }\n"
        "    pin (Y) { direction : output; function : \"!A\"; max_capacitance : 2;\n"
        "      timing () { related_pin : \"A\"; cell_rise (delay_2x2) { values (\"1, 2\", \"3, 4\"); } }\n    }\n"
        "    pin (A) { direction : input; }\n  }\n";
  }
  return text + "}\n";
}

}  // namespace

TEST(KitImport, FlavoursMustAgree) {
  // Build a platform of small libraries beside the real config.mk and LEF
  TempDir dir("agree");
  const fs::path platform = dir.path / "flow" / "platforms" / "asap7";
  fs::create_directories(platform / "lib" / "NLDM");
  fs::copy_file(platform_dir() + "/config.mk", platform / "config.mk");
  fs::create_directory_symlink(platform_dir() + "/lef", platform / "lef");
  for (const char* name : {"setRC.tcl", "rcx_patterns.rules"})
    fs::create_symlink(platform_dir() + "/" + name, platform / name);
  const std::string config = islet::read_file((platform / "config.mk").string());
  for (const std::string flavour : {"R", "L"}) {
    for (const auto& file : kit::liberty_files_for(config, platform.string(), "TT", flavour)) {
      bool holds_inverter = contains(file, "INVBUF");
      std::string text = small_library(fs::path(file).filename().string(),
                                       holds_inverter ? "INVx1_ASAP7_75t_" + flavour : "", flavour == "L" ? 40 : 50);
      bool zipped = file.size() > 3 && file.compare(file.size() - 3, 3, ".gz") == 0;
      islet::write_file_atomic(file, zipped ? islet::gzip_compress(text) : text);
    }
  }

  auto options = base_options((dir.path / "build").string());
  options.flow_home = (dir.path / "flow").string();
  options.cells = {"INVx1"};
  options.flavours = {"R", "L"};
  options.manifest = (dir.path / "asap7.sha256").string();
  kit::write_manifest(options);
  options.flavours = {"R"};
  kit::KitRecord record = kit::import_kit(options);
  EXPECT_DOUBLE_EQ(record.cell("INVx1_ASAP7_75t_R").delay_index.at("TT").load.back(), 2);
  EXPECT_EQ(record.cell("INVx1_ASAP7_75t_R").delay_index.at("TT").template_name, "delay_2x2");

  options.flavours = {"R", "L"};
  std::string message = error_of([&] { kit::import_kit(options); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "asap7sc7p5t_INVBUF_RVT_TT") && contains(message, "asap7sc7p5t_INVBUF_LVT_TT"))
      << message;
  EXPECT_TRUE(contains(message, "input_threshold_pct_rise")) << message;
}

namespace {

// Kit and platform copy of links to the real files, for one file to be replaced
struct CopiedKit {
  TempDir dir;
  fs::path pdk, flow;

  explicit CopiedKit(const std::string& tag) : dir("copy-" + tag) {
    pdk = dir.path / "pdk";
    flow = dir.path / "flow";
    const fs::path kit = pdk / "asap7", platform = flow / "platforms" / "asap7";
    for (const char* folder : {"models/ngspice", "models/osdi", "netlist"}) {
      fs::create_directories(kit / folder);
      for (const auto& entry : fs::directory_iterator(pdk_root() + "/asap7/" + folder))
        fs::create_symlink(entry.path(), kit / folder / entry.path().filename());
    }
    fs::create_directories(platform);
    for (const char* name : {"config.mk", "setRC.tcl", "rcx_patterns.rules"})
      fs::create_symlink(platform_dir() + "/" + name, platform / name);
    for (const char* folder : {"lef", "lib"})
      fs::create_directory_symlink(platform_dir() + "/" + folder, platform / folder);
  }

  kit::KitOptions options() const {
    auto result = base_options((dir.path / "build").string());
    result.pdk_root = pdk.string();
    result.flow_home = flow.string();
    return result;
  }

  // Put an altered copy in place of the link
  std::string replace(const std::string& relative, const std::function<std::string(const std::string&)>& change) {
    const fs::path file = dir.path / relative;
    std::string text = change(islet::read_file(fs::canonical(file).string()));
    fs::remove(file);
    islet::write_file_atomic(file.string(), text);
    return file.string();
  }
};

std::string manifest_entry(const std::string& name) {
  return kit::read_manifest(committed_manifest()).at(name);
}

}  // namespace

TEST(KitManifest, NamesAreRelativeToTheRoots) {
  kit::KitOptions options;
  options.pdk_root = "/data/pdk";
  options.flow_home = "/data/flow/";
  EXPECT_EQ(kit::manifest_name("/data/pdk/asap7/models/ngspice/7nm_TT.pm", options),
            "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm");
  EXPECT_EQ(kit::manifest_name("/data/flow//platforms/asap7/lib/NLDM/x.lib.gz", options),
            "$FLOW_HOME/platforms/asap7/lib/NLDM/x.lib.gz");
  EXPECT_EQ(kit::manifest_name("/data/pdk/asap7x/netlist/a.sp", options), "/data/pdk/asap7x/netlist/a.sp");
  EXPECT_EQ(kit::manifest_name("/data/pdk/asap7", options), "/data/pdk/asap7");
  EXPECT_EQ(kit::manifest_name("/other/asap7/netlist/a.sp", options), "/other/asap7/netlist/a.sp");
}

TEST(KitManifest, CommittedManifestMatchesThisKit) {
  TempDir dir("manifest-fresh");
  kit::KitOptions options;
  options.pdk_root = pdk_root();
  options.flow_home = flow_home();
  options.manifest = (dir.path / "asap7.sha256").string();
  std::cout << "hashing the whole kit scope into " << options.manifest << "\n";
  kit::Manifest fresh = kit::write_manifest(options);
  kit::Manifest committed = kit::read_manifest(committed_manifest());
  std::cout << "  " << fresh.size() << " files hashed, " << committed.size() << " in the committed manifest\n";
  EXPECT_EQ(fresh.size(), 58u);
  for (const auto& [name, hash] : fresh) {
    auto found = committed.find(name);
    ASSERT_NE(found, committed.end()) << name << " is not in " << committed_manifest();
    EXPECT_EQ(found->second, hash) << name;
  }
  EXPECT_EQ(committed.size(), fresh.size());
  EXPECT_EQ(islet::read_file(options.manifest), islet::read_file(committed_manifest()));

  // Every flavour and corner is covered
  for (const std::string name :
       {"$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm", "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_SL.sp",
        "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi", "$FLOW_HOME/platforms/asap7/setRC.tcl",
        "$FLOW_HOME/platforms/asap7/rcx_patterns.rules", "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_L_1x_220121a.lef",
        "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"})
    EXPECT_TRUE(committed.count(name)) << name;
}

TEST(KitManifest, CopiedKitPasses) {
  CopiedKit copy("same");
  auto options = copy.options();
  std::cout << "importing from the copied kit in " << copy.dir.path << "\n";
  kit::KitRecord record = kit::import_kit(options);
  EXPECT_EQ(record.manifest, committed_manifest());
  EXPECT_EQ(record.files.size(), 14u);
  const std::string card = (copy.pdk / "asap7/models/ngspice/7nm_TT.pm").string();
  EXPECT_EQ(record.files.at(card), manifest_entry("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"));

  // A run at TT alone reads and checks the FF and SS cards for the comparison
  for (const std::string corner : {"FF", "SS"})
    EXPECT_EQ(record.files.at((copy.pdk / ("asap7/models/ngspice/7nm_" + corner + ".pm")).string()),
              manifest_entry("$PDK_ROOT/asap7/models/ngspice/7nm_" + corner + ".pm"));
  EXPECT_TRUE(record.files.count((copy.flow / "platforms/asap7/setRC.tcl").string()));
  EXPECT_TRUE(record.files.count((copy.flow / "platforms/asap7/rcx_patterns.rules").string()));

  // kit.json carries the hashes
  auto loaded = kit::load_record((copy.dir.path / "build/kit/kit.json").string());
  EXPECT_EQ(loaded.files, record.files);
  EXPECT_EQ(loaded.manifest, record.manifest);
}

TEST(KitManifest, TruncatedModelCardStops) {
  CopiedKit copy("truncated");
  const std::string card = copy.replace("pdk/asap7/models/ngspice/7nm_TT.pm", [](const std::string& text) {
    // The first 380 lines end inside the pmos_rvt card
    auto lines = lines_of(text);
    std::string head;
    for (size_t i = 0; i < 380; ++i) head += lines[i] + "\n";
    return head;
  });
  const std::string changed = islet::sha256_hex(islet::read_file(card));
  std::string message = error_of([&] { kit::import_kit(copy.options()); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, card)) << message;
  EXPECT_TRUE(contains(message, changed)) << message;
  EXPECT_TRUE(contains(message, manifest_entry("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"))) << message;
  EXPECT_TRUE(contains(message, committed_manifest())) << message;
  EXPECT_TRUE(contains(message, "islet kit --write-manifest")) << message;
  EXPECT_FALSE(fs::exists(copy.dir.path / "build" / "kit")) << "the kit stage wrote before its check";

  // Behind a renewed manifest the comparison with FF and SS stops the cut card
  auto options = copy.options();
  options.manifest = (copy.dir.path / "renewed.sha256").string();
  kit::write_manifest(options);
  std::cout << "renewed the manifest of the copy in " << options.manifest << "\n";
  message = error_of([&] { kit::import_kit(options); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, card + ":355: card pmos_rvt lacks ")) << message;
  EXPECT_TRUE(contains(message, " of the pmos_rvt cards of FF and SS: rshd, vsat, deltavsat, ksativ, ")) << message;
  EXPECT_TRUE(contains(message, card + ": no .model card pmos_slvt, pmos_sram, which the FF and SS cards hold"))
      << message;
  EXPECT_FALSE(fs::exists(copy.dir.path / "build" / "kit")) << "the kit stage wrote before its check";
}

TEST(KitManifest, ChangedNetlistLineStops) {
  CopiedKit copy("netlist");
  const std::string netlist = copy.replace("pdk/asap7/netlist/asap7sc7p5t_28_R.sp", [](std::string text) {
    size_t at = text.find("nfin=3", text.find(".subckt INVx1_ASAP7_75t_R "));
    text.replace(at, 6, "nfin=4");
    return text;
  });
  const std::string changed = islet::sha256_hex(islet::read_file(netlist));
  std::string message = error_of([&] { kit::import_kit(copy.options()); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, netlist)) << message;
  EXPECT_TRUE(contains(message, changed)) << message;
  EXPECT_TRUE(contains(message, manifest_entry("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"))) << message;
}

TEST(KitManifest, MissingFileStops) {
  CopiedKit copy("absent");
  for (const std::string relative : {"flow/platforms/asap7/setRC.tcl", "flow/platforms/asap7/rcx_patterns.rules",
                                     "pdk/asap7/models/ngspice/7nm_TT.pm", "pdk/asap7/models/ngspice/7nm_SS.pm",
                                     "pdk/asap7/models/osdi/bsimcmg.osdi",
                                     "pdk/asap7/netlist/asap7sc7p5t_28_R.sp"}) {
    const fs::path file = copy.dir.path / relative;
    const fs::path saved = file.string() + ".saved";
    fs::rename(file, saved);
    std::string message = error_of([&] { kit::import_kit(copy.options()); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(message.rfind("missing ", 0) == 0 && contains(message, file.string())) << message;
    fs::rename(saved, file);
  }
  EXPECT_NO_THROW(kit::import_kit(copy.options()));
}

TEST(KitManifest, MissingOrGarbledManifestStops) {
  CopiedKit copy("garbled");
  auto options = copy.options();
  const std::string good = islet::read_file(committed_manifest());
  auto lines = lines_of(good);
  ASSERT_EQ(lines[5].find("  $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"), 64u) << lines[5];

  // Missing manifest
  options.manifest = (copy.dir.path / "none.sha256").string();
  std::string message = error_of([&] { kit::import_kit(options); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, options.manifest) && contains(message, "islet kit --write-manifest")) << message;

  // Line 6 garbled in each way, and just inside: the good line passes
  options.manifest = (copy.dir.path / "garbled.sha256").string();
  const std::string hash = lines[5].substr(0, 64), path = lines[5].substr(66);
  std::string upper = hash;
  for (auto& c : upper) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  const std::string garbled[] = {
      hash.substr(1) + "  " + path,
      hash + "0  " + path,
      hash + " " + path,
      hash + "   " + path,
      hash + " *" + path,
      upper + "  " + path,
      hash.substr(0, 63) + "g  " + path,
      hash + "  ",
      lines[4],
  };
  for (const auto& line : garbled) {
    std::string text;
    for (size_t i = 0; i < lines.size(); ++i) text += (i == 5 ? line : lines[i]) + "\n";
    islet::write_file_atomic(options.manifest, text);
    message = error_of([&] { kit::import_kit(options); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(contains(message, options.manifest + ":6:")) << line << " gives: " << message;
  }
  islet::write_file_atomic(options.manifest, good);
  EXPECT_NO_THROW(kit::import_kit(options));

  // A manifest of comments alone
  islet::write_file_atomic(options.manifest, lines[0] + "\n" + lines[1] + "\n");
  message = error_of([&] { kit::import_kit(options); });
  EXPECT_TRUE(contains(message, options.manifest) && contains(message, "no entries")) << message;
}

TEST(KitManifest, EntryMissingStops) {
  CopiedKit copy("entry");
  auto options = copy.options();
  options.manifest = (copy.dir.path / "short.sha256").string();
  std::string text;
  for (const auto& line : lines_of(islet::read_file(committed_manifest())))
    if (!contains(line, "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm")) text += line + "\n";
  islet::write_file_atomic(options.manifest, text);
  std::string message = error_of([&] { kit::import_kit(options); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, (copy.pdk / "asap7/models/ngspice/7nm_TT.pm").string())) << message;
  EXPECT_TRUE(contains(message, "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm")) << message;
  EXPECT_TRUE(contains(message, "has no entry") && contains(message, options.manifest)) << message;

  // A manifest that lacks only Liberty files of other corners passes, but every corner's model card is read
  text.clear();
  for (const auto& line : lines_of(islet::read_file(committed_manifest())))
    if ((!contains(line, "_FF") && !contains(line, "_SS")) || contains(line, "/models/ngspice/")) text += line + "\n";
  islet::write_file_atomic(options.manifest, text);
  EXPECT_NO_THROW(kit::import_kit(options));
  text.clear();
  for (const auto& line : lines_of(islet::read_file(committed_manifest())))
    if (!contains(line, "7nm_FF.pm")) text += line + "\n";
  islet::write_file_atomic(options.manifest, text);
  message = error_of([&] { kit::import_kit(options); });
  std::cout << "  " << message << "\n";
  EXPECT_TRUE(contains(message, "has no entry $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm")) << message;
}

TEST(KitNetlist, ResistorsUnderTheFloorBecomeZeroVoltSources) {
  const std::string text =
      ".subckt CELL VSS VDD A Y\n"
      "r1 1 7 1e-05\n"
      "r2 2 8 0.00099\n"
      "r3 3 9 0.001\n"
      "r4 4 10 1m\n"
      "R5 5 11 500u $w=1e-08\n"
      "r6 6 12 0.0308642\n"
      ".ends\n";
  const std::string netlist = kit::import_cell_netlist(text, "CELL", "inline.sp");
  std::cout << netlist;
  EXPECT_TRUE(contains(netlist, "* 3 resistors under 1 mOhm written as 0 V sources\n")) << netlist;
  EXPECT_TRUE(contains(netlist, "\nvshort_r1 1 7 0\n")) << netlist;
  EXPECT_TRUE(contains(netlist, "\nvshort_r2 2 8 0\n")) << netlist;
  EXPECT_TRUE(contains(netlist, "\nr3 3 9 0.001\n")) << netlist;
  EXPECT_TRUE(contains(netlist, "\nr4 4 10 1m\n")) << netlist;
  EXPECT_TRUE(contains(netlist, "\nvshort_R5 5 11 0\n")) << netlist;
  EXPECT_TRUE(contains(netlist, "\nr6 6 12 0.0308642\n")) << netlist;

  // a cell with no such resistor keeps the two-line header
  const std::string plain = kit::import_cell_netlist(".subckt C A Y\nr1 A Y 0.5\n.ends\n", "C", "inline.sp");
  EXPECT_FALSE(contains(plain, "0 V sources")) << plain;
}

TEST(KitNetlist, FullAdderJoinsAreShorted) {
  const std::string source = pdk_root() + "/asap7/netlist/asap7sc7p5t_28_R.sp";
  std::cout << "importing FAx1_ASAP7_75t_R from " << source << "\n";
  const std::string netlist = kit::import_cell_netlist(islet::read_file(source), "FAx1_ASAP7_75t_R", source);
  size_t shorts = 0;
  for (const auto& line : lines_of(netlist)) {
    auto words = words_of(line);
    if (words.empty()) continue;
    if (words[0].rfind("vshort_", 0) == 0) ++shorts;
    if (std::tolower(static_cast<unsigned char>(words[0][0])) == 'r' && words.size() == 4)
      EXPECT_GE(std::stod(words[3]), kit::kResistanceFloor) << line;
  }
  EXPECT_EQ(shorts, 2u);
}
