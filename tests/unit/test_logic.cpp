// Liberty functions and arcs
#include <gtest/gtest.h>

#include <set>
#include <tuple>

#include "char/logic.h"
#include "common/error.h"

using islet::logic::derive_arcs;
using islet::logic::Function;

namespace {

// (input, when, positive) of every derived arc
std::set<std::tuple<std::string, std::string, bool>> arc_set(const std::string& output, const std::string& text,
                                                            const std::vector<std::string>& inputs) {
  std::set<std::tuple<std::string, std::string, bool>> arcs;
  for (const auto& arc : derive_arcs(output, Function::parse(text), inputs))
    arcs.insert({arc.input, arc.when, arc.positive});
  return arcs;
}

}  // namespace

TEST(Logic, EvaluatesLibertyOperators) {
  std::cout << "logic: operators\n";
  auto f = Function::parse("(!A) + (!B)");
  EXPECT_TRUE(f.evaluate({{"A", false}, {"B", true}}));
  EXPECT_FALSE(f.evaluate({{"A", true}, {"B", true}}));
  EXPECT_TRUE(Function::parse("A ^ B").evaluate({{"A", true}, {"B", false}}));
  EXPECT_FALSE(Function::parse("A B").evaluate({{"A", true}, {"B", false}}));
  EXPECT_TRUE(Function::parse("A' | B&1").evaluate({{"A", false}, {"B", false}}));
  EXPECT_FALSE(Function::parse("!(A*B)+0").evaluate({{"A", true}, {"B", true}}));
}

TEST(Logic, GarbledFunctionFails) {
  std::cout << "logic: garbled functions\n";
  EXPECT_THROW(Function::parse("(A * B"), islet::Error);
  EXPECT_THROW(Function::parse("A + "), islet::Error);
  EXPECT_THROW(Function::parse("A $ B"), islet::Error);
  EXPECT_THROW(Function::parse("!A").evaluate({{"B", true}}), islet::Error);
}

TEST(Logic, InverterHasOneNegativeArcWithoutWhen) {
  auto arcs = arc_set("Y", "!A", {"A"});
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(*arcs.begin(), std::make_tuple(std::string("A"), std::string(""), false));
}

TEST(Logic, NandHasOneStatePerInput) {
  auto arcs = arc_set("Y", "(!A) + (!B)", {"A", "B"});
  std::set<std::tuple<std::string, std::string, bool>> expected{{"A", "", false}, {"B", "", false}};
  EXPECT_EQ(arcs, expected);
}

TEST(Logic, XorIsUnatePerState) {
  auto arcs = arc_set("Y", "(A * !B) + (!A * B)", {"A", "B"});
  std::set<std::tuple<std::string, std::string, bool>> expected{
      {"A", "!B", true}, {"A", "B", false}, {"B", "!A", true}, {"B", "A", false}};
  EXPECT_EQ(arcs, expected);
  for (const auto& arc : derive_arcs("Y", Function::parse("(A * !B) + (!A * B)"), {"A", "B"}))
    EXPECT_EQ(arc.sdf_cond, arc.when == "!B" ? "~B" : arc.when == "!A" ? "~A" : arc.when);
}

TEST(Logic, Aoi22HasEveryStateThatLetsAnInputThrough) {
  const std::string f = "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)";
  auto arcs = arc_set("Y", f, {"A1", "A2", "B2", "B1"});
  // A1 passes with A2 = 1 and B1 B2 not both 1: three states, each negative
  int a1 = 0;
  for (const auto& [input, when, positive] : arcs)
    if (input == "A1") {
      ++a1;
      EXPECT_FALSE(positive);
      EXPECT_NE(when.find("A2"), std::string::npos);
      EXPECT_EQ(when.find("!A2"), std::string::npos);
    }
  EXPECT_EQ(a1, 3);
  EXPECT_EQ(arcs.size(), 12u);
}

TEST(Logic, FullAdderArcsToBothOutputs) {
  const std::string con = "(!A * !B) + (!A * !CI) + (!B * !CI)";
  const std::string sn = "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)";
  auto carry = arc_set("CON", con, {"A", "B", "CI"});
  auto sum = arc_set("SN", sn, {"A", "B", "CI"});
  EXPECT_EQ(carry.size(), 6u);  // two states per input, all negative
  for (const auto& arc : carry) EXPECT_FALSE(std::get<2>(arc));
  EXPECT_EQ(sum.size(), 12u);   // every state of two side inputs, both senses
}

TEST(Logic, UnknownPinInFunctionFails) {
  EXPECT_THROW(derive_arcs("Y", Function::parse("A * C"), {"A", "B"}), islet::Error);
}

namespace {

// (output, input, when, sense) of every timing group
std::set<std::tuple<std::string, std::string, std::string, std::string>> group_set(
    const std::vector<std::pair<std::string, std::string>>& functions, const std::vector<std::string>& inputs) {
  std::vector<islet::logic::ArcState> states;
  for (const auto& [output, text] : functions) {
    auto arcs = derive_arcs(output, Function::parse(text), inputs);
    states.insert(states.end(), arcs.begin(), arcs.end());
  }
  std::set<std::tuple<std::string, std::string, std::string, std::string>> groups;
  for (const auto& group : islet::logic::timing_groups(states))
    groups.insert({group.output, group.input, group.when, group.sense});
  return groups;
}

}  // namespace

TEST(Logic, SingleStateInputsGetNoDefaultGroup) {
  auto groups = group_set({{"Y", "(!A) + (!B)"}}, {"A", "B"});
  std::set<std::tuple<std::string, std::string, std::string, std::string>> expected{
      {"Y", "A", "", "negative_unate"}, {"Y", "B", "", "negative_unate"}};
  EXPECT_EQ(groups, expected);
}

TEST(Logic, DefaultGroupOfMixedStatesIsNonUnate) {
  auto groups = group_set({{"Y", "(A * !B) + (!A * B)"}}, {"A", "B"});
  EXPECT_EQ(groups.size(), 6u);
  EXPECT_TRUE(groups.count({"Y", "A", "", "non_unate"}));
  EXPECT_TRUE(groups.count({"Y", "B", "", "non_unate"}));
  EXPECT_TRUE(groups.count({"Y", "A", "!B", "positive_unate"}));
}

TEST(Logic, DefaultGroupOfNegativeStatesIsNegative) {
  const std::string f = "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)";
  auto groups = group_set({{"Y", f}}, {"A1", "A2", "B1", "B2"});
  EXPECT_EQ(groups.size(), 16u);
  for (const char* input : {"A1", "A2", "B1", "B2"})
    EXPECT_TRUE(groups.count({"Y", input, "", "negative_unate"})) << input;
}

TEST(Logic, DefaultGroupListsItsStates) {
  std::vector<islet::logic::ArcState> states;
  for (const auto& [output, text] : std::vector<std::pair<std::string, std::string>>{
           {"CON", "(!A * !B) + (!A * !CI) + (!B * !CI)"},
           {"SN", "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"}}) {
    auto arcs = derive_arcs(output, Function::parse(text), {"A", "B", "CI"});
    states.insert(states.end(), arcs.begin(), arcs.end());
  }
  auto groups = islet::logic::timing_groups(states);
  EXPECT_EQ(groups.size(), 24u);
  for (const auto& group : groups) {
    if (!group.when.empty()) {
      ASSERT_EQ(group.states.size(), 1u);
      EXPECT_EQ(states[group.states[0]].when, group.when);
      continue;
    }
    EXPECT_EQ(group.states.size(), group.output == "SN" ? 4u : 2u);
    for (size_t s : group.states) {
      EXPECT_EQ(states[s].input, group.input);
      EXPECT_EQ(states[s].output, group.output);
    }
    EXPECT_EQ(group.sense, group.output == "SN" ? "non_unate" : "negative_unate");
  }
}
