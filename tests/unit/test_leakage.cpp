#include <gtest/gtest.h>

#include "test_support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "check/leakage.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/leakage_deck.hpp"
#include "deck/logic_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/function.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

const std::vector<std::string> kInverterPorts = {"Y", "A", "VDD", "VSS"};
const std::vector<std::string> kNand2Ports = {"Y", "A", "B", "VDD", "VSS"};
const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25};

StudyCell cellOf(const std::string& name, const std::string& function) {
  return StudyCell{name, "Y", function, "mapping", 1, true, "", 0, 0};
}

LeakageContext context() {
  LeakageContext context;
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-45";
  context.leakageTemplate = test::deckTemplate("leakage.sp");
  context.benchTemplate = test::deckTemplate("leakage_bench.sp");
  return context;
}

std::vector<std::string> linesOf(const std::string& text) {
  std::vector<std::string> lines;
  std::size_t start = 0;
  while (start < text.size()) {
    auto end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    lines.push_back(text.substr(start, end - start));
    start = end + 1;
  }
  return lines;
}

int countExact(const std::string& text, const std::string& line) {
  int count = 0;
  for (const auto& entry : linesOf(text))
    if (entry == line) ++count;
  return count;
}

int countPrefix(const std::string& text, const std::string& prefix) {
  int count = 0;
  for (const auto& entry : linesOf(text))
    if (entry.rfind(prefix, 0) == 0) ++count;
  return count;
}

std::string libraryText() { return readFile(fs::path(ROVIT_CASES_DIR) / "liberty" / "written_nand2.lib"); }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("case lacks " + from);
  return text.replace(at, from.size(), to);
}

double written(const std::string& text, const std::string& when) {
  return writtenLeakage(readLibertyLibrary(text, "written_nand2.lib"), "sg13g2_nand2_1", when);
}

}  // namespace

// DC DECK
TEST(LeakageDeck, Nand2OneInstanceAndSupplyPerState) {
  auto deck = buildLeakageDeck(context(), cellOf("sg13g2_nand2_1", "!(A*B)"), kNand2Ports,
                               {"ss_1p08V_m40C", "ss", 1.08, -40});
  auto lines = linesOf(deck.text);
  ASSERT_GE(lines.size(), 6U);
  EXPECT_EQ(lines[0], "* rovit leakage sg13g2_nand2_1 at ss_1p08V_m40C");
  EXPECT_EQ(lines[1], "* models 0123abcd ngspice ngspice-45");
  EXPECT_EQ(lines[2], ".include mos_ss.lib");
  EXPECT_EQ(lines[3], ".include sg13g2_stdcell.spice");
  EXPECT_EQ(lines[4], ".temp -40");
  EXPECT_EQ(lines[5], ".param vdd=1.08");
  EXPECT_EQ(deck.text.find("{{"), std::string::npos);

  // Y A B VDD VSS, inputs at 1 on their own instance's supply, outputs unloaded
  for (const char* line : {"X0 out0 0 0 vdd0 0 sg13g2_nand2_1", "X1 out1 0 vdd1 vdd1 0 sg13g2_nand2_1",
                           "X2 out2 vdd2 0 vdd2 0 sg13g2_nand2_1", "X3 out3 vdd3 vdd3 vdd3 0 sg13g2_nand2_1",
                           "Vdd0 vdd0 0 {vdd}", "Vdd3 vdd3 0 {vdd}", "* A=1 B=0"})
    EXPECT_EQ(countExact(deck.text, line), 1) << line;
  EXPECT_EQ(countPrefix(deck.text, "X"), 4);
  EXPECT_EQ(countPrefix(deck.text, "Vdd"), 4);
  EXPECT_EQ(countPrefix(deck.text, "C"), 0);
  EXPECT_EQ(countExact(deck.text, "op"), 1);
  EXPECT_EQ(countExact(deck.text, "set num_threads=1"), 1);

  // every state's current once, drawn from its own supply
  std::vector<std::string> expected = {"leak_s0", "leak_s1", "leak_s2", "leak_s3"};
  EXPECT_EQ(deck.expected, expected);
  ASSERT_EQ(deck.probes.size(), 4U);
  for (std::size_t s = 0; s < expected.size(); ++s) {
    EXPECT_EQ(deck.probes[s].name, expected[s]);
    EXPECT_EQ(countExact(deck.text, "print " + expected[s]), 1) << expected[s];
    EXPECT_EQ(countExact(deck.text, "let " + expected[s] + " = -i(Vdd" + std::to_string(s) + ")"), 1) << expected[s];
  }
  EXPECT_EQ(stateText(deck.probes[1].state), "A=0 B=1");
  EXPECT_EQ(stateText(deck.probes[2].state), "A=1 B=0");
  EXPECT_LT(deck.text.find("\nop\n"), deck.text.find("let leak_s0"));
}

TEST(LeakageDeck, InverterAndPortOrder) {
  auto deck = buildLeakageDeck(context(), cellOf("sg13g2_inv_1", "!A"), kInverterPorts, kTypical);
  EXPECT_EQ(countPrefix(deck.text, "X"), 2);
  EXPECT_EQ(countExact(deck.text, "X1 out1 vdd1 vdd1 0 sg13g2_inv_1"), 1);
  EXPECT_EQ(countExact(deck.text, ".temp 25"), 1);
  EXPECT_EQ(countExact(deck.text, ".param vdd=1.2"), 1);
  EXPECT_EQ(deck.expected, (std::vector<std::string>{"leak_s0", "leak_s1"}));

  auto swapped = buildLeakageDeck(context(), cellOf("sg13g2_nand2_1", "!(B*A)"), {"Y", "B", "A", "VDD", "VSS"}, kTypical);
  EXPECT_EQ(stateText(swapped.probes[1].state), "B=0 A=1");
  EXPECT_EQ(countExact(swapped.text, "X1 out1 0 vdd1 vdd1 0 sg13g2_nand2_1"), 1);
}

TEST(LeakageDeck, RefusesWhatItCannotBuild) {
  auto nand2 = cellOf("sg13g2_nand2_1", "!(A*B)");
  EXPECT_THROW(buildLeakageDeck(context(), nand2, kNand2Ports, {"nokit_1p20V_25C", "nokit", 1.2, 25}), Error);
  EXPECT_THROW(buildLeakageDeck(context(), nand2, kNand2Ports, {"tt_0p00V_25C", "tt", 0, 25}), Error);
  EXPECT_THROW(buildLeakageDeck(context(), nand2, kNand2Ports, {"tt_1p20V_25C", "tt", 1.2, NAN}), Error);
  EXPECT_THROW(buildLeakageDeck(context(), nand2, {"Y", "A", "B", "VDD"}, kTypical), Error);
  EXPECT_THROW(buildLeakageDeck(context(), cellOf("sg13g2_nand2_1", "!(A*C)"), kNand2Ports, kTypical), Error);

  auto broken = context();
  broken.leakageTemplate += "{{load}}\n";
  EXPECT_THROW(buildLeakageDeck(broken, nand2, kNand2Ports, kTypical), Error);
}

// The same form as the timing groups' when, from the same assignment
TEST(LeakageDeck, WhenInTheFormOfTheTimingGroups) {
  auto arcs = deriveArcs(BoolFunction::parse("!((A1*A2)+B1)"), {"A1", "A2", "B1"});
  const auto& b1 = arcs[2];
  ASSERT_EQ(b1.pin, "B1");
  for (const auto& side : b1.states) {
    InputState state(side.values.begin(), side.values.end());
    EXPECT_EQ(whenOf(state), side.when);
  }
  EXPECT_EQ(whenOf({{"A", true}, {"B", false}}), "A&!B");
  EXPECT_EQ(whenOf({{"A", false}}), "!A");
  EXPECT_THROW(whenOf({}), Error);

  auto states = inputStates({"A", "B", "C"});
  ASSERT_EQ(states.size(), 8U);
  EXPECT_EQ(whenOf(states[0]), "!A&!B&!C");
  EXPECT_EQ(whenOf(states[3]), "!A&B&C");
  EXPECT_EQ(whenOf(states[4]), "A&!B&!C");
}

// READING
TEST(LeakageDeck, PowerIsSupplyTimesCurrent) {
  auto nand2 = cellOf("sg13g2_nand2_1", "!(A*B)");
  Corner slow{"ss_1p08V_m40C", "ss", 1.08, -40};
  auto deck = buildLeakageDeck(context(), nand2, kNand2Ports, slow);
  std::map<std::string, double> currents{{"leak_s0", 4e-12}, {"leak_s1", 7e-12}, {"leak_s2", 3e-12}, {"leak_s3", 1e-11}};
  auto states = readLeakage(deck, currents, nand2, slow);
  ASSERT_EQ(states.size(), 4U);
  EXPECT_DOUBLE_EQ(states[1].power, 1.08 * 7e-12);
  EXPECT_DOUBLE_EQ(states[3].power, 1.08 * 1e-11);
  EXPECT_EQ(states[2].when, "A&!B");
  EXPECT_EQ(stateText(states[2].state), "A=1 B=0");

  for (double bad : {0.0, -3e-12, double(NAN), double(INFINITY)}) {
    auto garbled = currents;
    garbled["leak_s2"] = bad;
    EXPECT_THROW(readLeakage(deck, garbled, nand2, slow), Error) << bad;
  }
  auto missing = currents;
  missing.erase("leak_s3");
  EXPECT_THROW(readLeakage(deck, missing, nand2, slow), Error);
}

// TRANSIENT BENCH
TEST(LeakageBenchDeck, Nand2HeldInOneState) {
  auto nand2 = cellOf("sg13g2_nand2_1", "!(A*B)");
  auto deck = buildLeakageBenchDeck(context(), nand2, kNand2Ports, kTypical, {{"A", true}, {"B", false}});
  auto lines = linesOf(deck.text);
  ASSERT_GE(lines.size(), 2U);
  EXPECT_EQ(lines[0], "* rovit leakage bench sg13g2_nand2_1 A=1 B=0 at tt_1p20V_25C");
  EXPECT_EQ(lines[1], "* models 0123abcd ngspice ngspice-45");
  EXPECT_EQ(deck.text.find("{{"), std::string::npos);
  for (const char* line : {".include mos_tt.lib", ".temp 25", ".param vdd=1.2",
                           "Vdd vdd 0 pwl(0 0 1e-09 {vdd})", "Xdut out vdd 0 vdd 0 sg13g2_nand2_1", "tran 0.001 1",
                           "meas tran supply_mean avg i(vdd) from=0 to=1",
                           "meas tran supply_late avg i(vdd) from=0.5 to=1", "print mean_current",
                           "print late_current"})
    EXPECT_EQ(countExact(deck.text, line), 1) << line;
  EXPECT_EQ(countPrefix(deck.text, "C"), 0);
  EXPECT_EQ(deck.expected, (std::vector<std::string>{"mean_current", "late_current"}));

  auto other = buildLeakageBenchDeck(context(), nand2, kNand2Ports, kTypical, {{"B", true}, {"A", false}});
  EXPECT_EQ(countExact(other.text, "Xdut out 0 vdd vdd 0 sg13g2_nand2_1"), 1);
}

TEST(LeakageBenchDeck, StateMustNameEveryInputOnce) {
  auto nand2 = cellOf("sg13g2_nand2_1", "!(A*B)");
  EXPECT_THROW(buildLeakageBenchDeck(context(), nand2, kNand2Ports, kTypical, {{"A", true}}), Error);
  EXPECT_THROW(buildLeakageBenchDeck(context(), nand2, kNand2Ports, kTypical, {{"A", true}, {"A", false}, {"B", true}}),
               Error);
  EXPECT_THROW(buildLeakageBenchDeck(context(), nand2, kNand2Ports, kTypical, {{"A", true}, {"B", true}, {"C", true}}),
               Error);
  EXPECT_THROW(buildLeakageBenchDeck(context(), nand2, kNand2Ports, {"nokit_1p20V_25C", "nokit", 1.2, 25},
                                     {{"A", true}, {"B", true}}),
               Error);
}

// JUDGEMENT
TEST(LeakageJudge, FivePercentInBothDirections) {
  const double writtenPower = 159.057e-12;
  for (auto [factor, pass] : {std::pair<double, bool>{1.0499, true}, {1.0501, false}, {0.9501, true}, {0.9499, false},
                              {1.0, true}}) {
    auto verdict = judgeLeakage(writtenPower, writtenPower * factor, 5);
    EXPECT_EQ(verdict.pass, pass) << factor;
    EXPECT_NEAR(verdict.errorPct, (factor - 1) * 100, 1e-9) << factor;
    EXPECT_DOUBLE_EQ(verdict.written, writtenPower);
  }
}

// A bench of A=1 B=1 against the written value of its neighbour, or against twice its own, in both orders
TEST(LeakageJudge, SwappedStateAndFactorOfTwoFail) {
  auto text = libraryText();
  double both = written(text, "A&B");
  double neighbour = written(text, "A&!B");
  EXPECT_TRUE(judgeLeakage(both, both * 1.01, 5).pass);
  EXPECT_FALSE(judgeLeakage(neighbour, both, 5).pass);
  EXPECT_FALSE(judgeLeakage(both, neighbour, 5).pass);
  EXPECT_FALSE(judgeLeakage(both, 2 * both, 5).pass);
  EXPECT_FALSE(judgeLeakage(2 * both, both, 5).pass);
}

TEST(LeakageJudge, UnusableValuesFail) {
  EXPECT_THROW(judgeLeakage(0, 1e-10, 5), Error);
  EXPECT_THROW(judgeLeakage(1e-10, -1e-10, 5), Error);
  EXPECT_THROW(judgeLeakage(NAN, 1e-10, 5), Error);
  EXPECT_THROW(judgeLeakage(1e-10, INFINITY, 5), Error);
  EXPECT_THROW(judgeLeakage(1e-10, 1e-10, 0), Error);
}

// LIBRARY VALUE
TEST(LeakageLibrary, ValueOfExactlyOneWhenInWatts) {
  auto text = libraryText();
  EXPECT_DOUBLE_EQ(written(text, "A&B"), 159.057e-12);
  EXPECT_DOUBLE_EQ(written(text, "!A&B"), 64.9355e-12);
  EXPECT_DOUBLE_EQ(written(replaced(text, "leakage_power_unit : \"1pW\"", "leakage_power_unit : \"1nW\""), "A&B"),
                   159.057e-9);
}

TEST(LeakageLibrary, MissingOrGarbledValueFails) {
  auto text = libraryText();
  EXPECT_THROW(written(text, "B&A"), Error);
  EXPECT_THROW(written(text, "A"), Error);
  EXPECT_THROW(written(replaced(text, "value : 159.057;", ""), "A&B"), Error);
  EXPECT_THROW(written(replaced(text, "value : 159.057;", "value : 159.o57;"), "A&B"), Error);
  EXPECT_THROW(written(replaced(text, "value : 159.057;", "value : 0;"), "A&B"), Error);
  EXPECT_THROW(written(replaced(text, "value : 159.057;", "value : -159.057;"), "A&B"), Error);
  EXPECT_THROW(written(replaced(text, "when : \"A&!B\";", "when : \"A&B\";"), "A&B"), Error);
  EXPECT_THROW(written(replaced(text, "leakage_power_unit : \"1pW\"", "leakage_power_unit : \"1pV\""), "A&B"), Error);
  EXPECT_THROW(writtenLeakage(readLibertyLibrary(text, "written_nand2.lib"), "sg13g2_nand3_1", "A&B&C"), Error);
}

// REAL NGSPICE
// nand2 at tt, 1.20 V, 25 C: the bench of A=1 B=1 against the DC deck's value of the same state
// and of a neighbour
TEST(LeakageRun, BenchAgainstTheOperatingPointOnNand2) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = Kit::open(root);
  auto folder = rovit::test::processFolder("rovit_leakage");
  auto options = rovit::test::kitPoolOptions(folder, kit, root, 2);

  auto nand2 = cellOf("sg13g2_nand2_1", "!(A*B)");
  auto ports = kit.ports(nand2.name);
  auto dc = buildLeakageDeck(context(), nand2, ports, kTypical);
  auto bench = buildLeakageBenchDeck(context(), nand2, ports, kTypical, {{"A", true}, {"B", true}});
  std::vector<Job> jobs{{"leakage nand2", dc.text, dc.expected, ""}, {"leakage bench nand2", bench.text, bench.expected, ""}};
  auto results = Pool(options).run(jobs);
  ASSERT_TRUE(results[0].ok && results[1].ok) << describeFailures(jobs, results);

  auto states = readLeakage(dc, results[0].values, nand2, kTypical);
  ASSERT_EQ(states.size(), 4U);
  ASSERT_EQ(states[3].when, "A&B");
  double benchPower = 1.2 * results[1].values.at("mean_current");
  auto verdict = judgeLeakage(states[3].power, benchPower, 5);
  EXPECT_TRUE(verdict.pass) << verdict.errorPct;
  EXPECT_LT(std::fabs(verdict.errorPct), 0.5) << benchPower << " W against " << states[3].power << " W";
  EXPECT_GT(states[3].power, 20e-12);
  EXPECT_LT(states[3].power, 1e-9);

  // the neighbours lie far outside the bound
  EXPECT_FALSE(judgeLeakage(states[1].power, benchPower, 5).pass);
  EXPECT_FALSE(judgeLeakage(states[2].power, benchPower, 5).pass);
  fs::remove_all(folder);
}
