#include <gtest/gtest.h>

#include "test_support.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "check/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/logic_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/function.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

StudyCell cellOf(const std::string& name, const std::string& output, const std::string& function) {
  return StudyCell{name, output, function, "mapping", 1, true, "", 0, 0};
}

const std::vector<std::string> kInverterPorts = {"Y", "A", "VDD", "VSS"};
const std::vector<std::string> kNand2Ports = {"Y", "A", "B", "VDD", "VSS"};

LogicContext context() {
  LogicContext context;
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-45";
  context.logicTemplate = test::deckTemplate("logic.sp");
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

int countLines(const std::string& text, const std::string& prefix) {
  int count = 0;
  for (const auto& line : linesOf(text))
    if (line.rfind(prefix, 0) == 0) ++count;
  return count;
}

int countExact(const std::string& text, const std::string& line) {
  int count = 0;
  for (const auto& entry : linesOf(text))
    if (entry == line) ++count;
  return count;
}

std::string errorOf(const std::function<void()>& run) {
  try {
    run();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

LogicProbe probe(const std::string& name, std::vector<std::pair<std::string, bool>> state, double temp = 25) {
  return LogicProbe{name, std::move(state), temp};
}

}  // namespace

// DECK
TEST(LogicDeck, Nand2OneInstancePerStateAndOnePointPerTemperature) {
  auto nand2 = cellOf("sg13g2_nand2_1", "Y", "!(A*B)");
  auto deck = buildLogicDeck(context(), nand2, kNand2Ports, "ss", 1.08, {-40, 125});
  auto lines = linesOf(deck.text);

  ASSERT_GE(lines.size(), 5u);
  EXPECT_EQ(lines[0], "* rovit logic sg13g2_nand2_1 at ss 1.08 V");
  EXPECT_EQ(lines[1], "* models 0123abcd ngspice ngspice-45");
  EXPECT_EQ(lines[2], ".include mos_ss.lib");
  EXPECT_EQ(lines[3], ".include sg13g2_stdcell.spice");
  EXPECT_EQ(lines[4], ".param vdd=1.08");
  EXPECT_EQ(deck.text.find("{{"), std::string::npos);

  // instances, Y A B VDD VSS
  EXPECT_EQ(countLines(deck.text, "X"), 4);
  for (const char* instance : {"X0 out0 0 0 vdd 0 sg13g2_nand2_1", "X1 out1 0 vdd vdd 0 sg13g2_nand2_1",
                               "X2 out2 vdd 0 vdd 0 sg13g2_nand2_1", "X3 out3 vdd vdd vdd 0 sg13g2_nand2_1"})
    EXPECT_EQ(countLines(deck.text, instance), 1) << instance;
  EXPECT_EQ(countLines(deck.text, "* A=0 B=1"), 1);

  // temperatures
  EXPECT_EQ(countLines(deck.text, "option temp="), 2);
  EXPECT_EQ(countLines(deck.text, "option temp=-40"), 1);
  EXPECT_EQ(countLines(deck.text, "option temp=125"), 1);
  EXPECT_EQ(countExact(deck.text, "op"), 2);
  EXPECT_LT(deck.text.find("option temp=-40"), deck.text.find("option temp=125"));
  EXPECT_EQ(countLines(deck.text, "set num_threads=1"), 1);

  // names, each once, read from its own output at its own temperature
  std::vector<std::string> expected = {"out_s0_t0", "out_s1_t0", "out_s2_t0", "out_s3_t0",
                                       "out_s0_t1", "out_s1_t1", "out_s2_t1", "out_s3_t1"};
  EXPECT_EQ(deck.expected, expected);
  ASSERT_EQ(deck.probes.size(), expected.size());
  for (std::size_t i = 0; i < expected.size(); ++i) {
    EXPECT_EQ(deck.probes[i].name, expected[i]);
    EXPECT_EQ(countLines(deck.text, "print " + expected[i]), 1) << expected[i];
  }
  EXPECT_EQ(countLines(deck.text, "let out_s2_t1 = v(out2)"), 1);
  EXPECT_LT(deck.text.find("option temp=125"), deck.text.find("let out_s0_t1"));
  EXPECT_EQ(deck.probes[2].temp, -40);
  EXPECT_EQ(deck.probes[6].temp, 125);
  EXPECT_EQ(stateText(deck.probes[6].state), "A=1 B=0");
  EXPECT_EQ(stateText(deck.probes[1].state), "A=0 B=1");
}

TEST(LogicDeck, InverterFirstInputIsPortOrder) {
  auto inverter = cellOf("sg13g2_inv_1", "Y", "!A");
  auto deck = buildLogicDeck(context(), inverter, kInverterPorts, "tt", 1.2, {25});
  EXPECT_EQ(countLines(deck.text, "X"), 2);
  EXPECT_EQ(countLines(deck.text, "X0 out0 0 vdd 0 sg13g2_inv_1"), 1);
  EXPECT_EQ(countLines(deck.text, "X1 out1 vdd vdd 0 sg13g2_inv_1"), 1);
  EXPECT_EQ(countLines(deck.text, "option temp=25"), 1);
  EXPECT_EQ(deck.expected, (std::vector<std::string>{"out_s0_t0", "out_s1_t0"}));

  // the ports decide the order, not the function
  auto nand2 = cellOf("sg13g2_nand2_1", "Y", "!(B*A)");
  auto swapped = buildLogicDeck(context(), nand2, {"Y", "B", "A", "VDD", "VSS"}, "tt", 1.2, {25});
  EXPECT_EQ(stateText(swapped.probes[1].state), "B=0 A=1");
}

TEST(LogicDeck, RefusesWhatItCannotBuild) {
  auto nand2 = cellOf("sg13g2_nand2_1", "Y", "!(A*B)");
  EXPECT_THROW(buildLogicDeck(context(), nand2, kNand2Ports, "nokit", 1.2, {25}), Error);
  EXPECT_THROW(buildLogicDeck(context(), nand2, kNand2Ports, "tt", 0, {25}), Error);
  EXPECT_THROW(buildLogicDeck(context(), nand2, kNand2Ports, "tt", 1.2, {}), Error);
  EXPECT_THROW(buildLogicDeck(context(), nand2, kNand2Ports, "tt", 1.2, {25, -40, 25}), Error);
  EXPECT_THROW(buildLogicDeck(context(), nand2, kNand2Ports, "tt", 1.2, {NAN}), Error);
  EXPECT_THROW(buildLogicDeck(context(), nand2, {"Y", "A", "B", "VDD"}, "tt", 1.2, {25}), Error);
  EXPECT_THROW(buildLogicDeck(context(), nand2, {"Y", "A", "B", "VDD", "VSS", "Y"}, "tt", 1.2, {25}), Error);
  EXPECT_THROW(buildLogicDeck(context(), cellOf("sg13g2_nand2_1", "Z", "!(A*B)"), kNand2Ports, "tt", 1.2, {25}),
               Error);
  EXPECT_THROW(buildLogicDeck(context(), cellOf("sg13g2_nand2_1", "Y", "!(A*C)"), kNand2Ports, "tt", 1.2, {25}),
               Error);
  EXPECT_THROW(buildLogicDeck(context(), cellOf("sg13g2_nand2_1", "Y", "!(A*"), kNand2Ports, "tt", 1.2, {25}), Error);

  auto broken = context();
  broken.logicTemplate += "{{load}}\n";
  EXPECT_THROW(buildLogicDeck(broken, nand2, kNand2Ports, "tt", 1.2, {25}), Error);
}

// JUDGEMENT
TEST(LogicJudge, LevelsJustInsideAndJustOutside) {
  auto inverter = BoolFunction::parse("!A");
  std::vector<LogicProbe> probes = {probe("low_in", {{"A", false}}), probe("high_in", {{"A", true}})};
  double vdd = 1.2;
  double high = 0.9 * vdd;
  double low = 0.1 * vdd;

  EXPECT_TRUE(judgeCellLogic(probes, {{"low_in", high + 1e-6}, {"high_in", low - 1e-6}}, inverter, vdd).empty());
  EXPECT_TRUE(judgeCellLogic(probes, {{"low_in", vdd}, {"high_in", 0}}, inverter, vdd).empty());

  auto lowOutput = judgeCellLogic(probes, {{"low_in", high - 1e-6}, {"high_in", 0}}, inverter, vdd);
  ASSERT_EQ(lowOutput.size(), 1u);
  EXPECT_EQ(lowOutput[0].probe.name, "low_in");
  EXPECT_TRUE(lowOutput[0].gives);
  EXPECT_DOUBLE_EQ(lowOutput[0].volts, high - 1e-6);

  auto highOutput = judgeCellLogic(probes, {{"low_in", vdd}, {"high_in", low + 1e-6}}, inverter, vdd);
  ASSERT_EQ(highOutput.size(), 1u);
  EXPECT_EQ(highOutput[0].probe.name, "high_in");
  EXPECT_FALSE(highOutput[0].gives);

  // half a supply is neither level
  EXPECT_EQ(judgeCellLogic(probes, {{"low_in", 0.6}, {"high_in", 0.6}}, inverter, vdd).size(), 2u);
}

TEST(LogicJudge, MissingOrGarbledVoltageFails) {
  auto inverter = BoolFunction::parse("!A");
  std::vector<LogicProbe> probes = {probe("low_in", {{"A", false}}), probe("high_in", {{"A", true}})};
  EXPECT_THROW(judgeCellLogic(probes, {{"low_in", 1.2}}, inverter, 1.2), Error);
  EXPECT_THROW(judgeCellLogic(probes, {{"low_in", 1.2}, {"high_in", NAN}}, inverter, 1.2), Error);
  EXPECT_THROW(judgeCellLogic(probes, {{"low_in", 1.2}, {"high_in", -0.2}}, inverter, 1.2), Error);
  EXPECT_THROW(judgeCellLogic(probes, {{"low_in", 1.4}, {"high_in", 0}}, inverter, 1.2), Error);
  EXPECT_THROW(judgeCellLogic(probes, {{"low_in", 1.2}, {"high_in", 0}}, inverter, 0), Error);
  EXPECT_THROW(judgeCellLogic({probe("low_in", {{"B", false}})}, {{"low_in", 1.2}}, inverter, 1.2), Error);
}

// Two states miss by unequal amounts, in both orders: the report keeps the probes' order.
TEST(LogicJudge, MismatchesInProbeOrder) {
  auto nor2 = BoolFunction::parse("!(A+B)");
  std::vector<LogicProbe> probes = {probe("s0", {{"A", false}, {"B", false}}), probe("s1", {{"A", false}, {"B", true}}),
                                    probe("s2", {{"A", true}, {"B", false}}), probe("s3", {{"A", true}, {"B", true}})};
  for (auto [first, second] : {std::pair{1.19, 0.95}, std::pair{0.95, 1.19}}) {
    auto mismatches = judgeCellLogic(probes, {{"s0", 1.2}, {"s1", first}, {"s2", second}, {"s3", 0}}, nor2, 1.2);
    ASSERT_EQ(mismatches.size(), 2u);
    EXPECT_EQ(mismatches[0].probe.name, "s1");
    EXPECT_EQ(mismatches[0].volts, first);
    EXPECT_EQ(mismatches[1].probe.name, "s2");
    EXPECT_EQ(mismatches[1].volts, second);
    EXPECT_FALSE(mismatches[0].gives);
    EXPECT_FALSE(mismatches[1].gives);
  }
}

// POINTS
TEST(LogicPoints, CornersAndSweepOneDeckPerCellProcessAndSupply) {
  Study study;
  study.file = "study/test.toml";
  auto nand3 = cellOf("sg13g2_nand3_1", "Y", "!(A*B*C)");
  auto inverter = cellOf("sg13g2_inv_1", "Y", "!A");
  auto xor2 = cellOf("sg13g2_xor2_1", "X", "(A^B)");
  study.cells = {nand3, inverter};
  study.corners = {{"tt_1p20V_25C", "tt", 1.2, 25},
                   {"ss_1p08V_125C", "ss", 1.08, 125},
                   {"ss_1p08V_m40C", "ss", 1.08, -40},
                   {"ss_1p08V_25C", "ss", 1.08, 25}};
  Sweep sweep;
  sweep.cells = {nand3, xor2};
  sweep.processes = {"ss", "ff"};
  sweep.supplies = {1.08, 1.32};
  study.sweep = sweep;

  auto points = cellLogicPoints(study);
  struct Expected {
    std::string cell;
    std::string process;
    double vdd;
    std::vector<double> temps;
  };
  std::vector<Expected> expected = {
      {"sg13g2_nand3_1", "tt", 1.2, {25}},        {"sg13g2_nand3_1", "ss", 1.08, {-40, 25, 125}},
      {"sg13g2_inv_1", "tt", 1.2, {25}},          {"sg13g2_inv_1", "ss", 1.08, {-40, 25, 125}},
      {"sg13g2_nand3_1", "ss", 1.32, {-40, 125}}, {"sg13g2_nand3_1", "ff", 1.08, {-40, 125}},
      {"sg13g2_nand3_1", "ff", 1.32, {-40, 125}}, {"sg13g2_xor2_1", "ss", 1.08, {-40, 125}},
      {"sg13g2_xor2_1", "ss", 1.32, {-40, 125}},  {"sg13g2_xor2_1", "ff", 1.08, {-40, 125}},
      {"sg13g2_xor2_1", "ff", 1.32, {-40, 125}},
  };
  ASSERT_EQ(points.size(), expected.size());
  for (std::size_t i = 0; i < expected.size(); ++i) {
    EXPECT_EQ(points[i].cell.name, expected[i].cell) << i;
    EXPECT_EQ(points[i].process, expected[i].process) << i;
    EXPECT_EQ(points[i].vdd, expected[i].vdd) << i;
    EXPECT_EQ(points[i].temps, expected[i].temps) << i;
  }

  study.sweep.reset();
  EXPECT_EQ(cellLogicPoints(study).size(), 4u);
}

// REAL NGSPICE
// Two decks, one per cell at tt, 1.20 V, 25 C. The function is not part of the deck text, so
// the second function of each cell is judged on the cached run.
namespace {

class LogicRun : public testing::Test {
 protected:
  void SetUp() override {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
    kit_ = std::make_unique<Kit>(Kit::open(root));
    // own folder per test, because ctest runs the tests of this fixture at once
    auto folder = fs::path(testing::TempDir()) / "rovit_logic" /
                  testing::UnitTest::GetInstance()->current_test_info()->name();
    fs::remove_all(folder);
    options_.workers = 1;
    options_.runRoot = folder / "runs";
    options_.cacheRoot = folder / "cache";
    options_.failedRoot = folder / "failed";
    options_.spiceinit = kit_->spiceinit();
    options_.runFiles = rovit::modelSectionFiles(*kit_);
    options_.pdkRoot = root;
    options_.progress = false;
  }

  std::string check(const StudyCell& cell) {
    LogicPoint point{cell, "tt", 1.2, {25}};
    return errorOf([&] {
      requireCellLogic("study/ci.toml", {point}, *kit_, options_, fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks");
    });
  }

  std::unique_ptr<Kit> kit_;
  PoolOptions options_;
};

}  // namespace

TEST_F(LogicRun, InverterAtTypical) {
  EXPECT_EQ(check(cellOf("sg13g2_inv_1", "Y", "!A")), "");
  EXPECT_EQ(check(cellOf("sg13g2_inv_1", "Y", "A")),
            "study/ci.toml [[cell]] sg13g2_inv_1: function 'A' does not match the transistors at tt 1.20 V 25 C: "
            "with A=0 output Y settles at 1.200 V, the function gives 0");
}

TEST_F(LogicRun, Nand2AtTypical) {
  EXPECT_EQ(check(cellOf("sg13g2_nand2_1", "Y", "!(A*B)")), "");
  EXPECT_EQ(check(cellOf("sg13g2_nand2_1", "Y", "!(A+B)")),
            "study/ci.toml [[cell]] sg13g2_nand2_1: function '!(A+B)' does not match the transistors at tt 1.20 V "
            "25 C: with A=0 B=1 output Y settles at 1.200 V, the function gives 0");
}

TEST_F(LogicRun, WholeStudyWithAWrongSense) {
  Study study;
  study.file = "study/ci.toml";
  study.cells = {cellOf("sg13g2_nand2_1", "Y", "!(A*B)"), cellOf("sg13g2_inv_1", "Y", "A")};
  study.corners = {{"tt_1p20V_25C", "tt", 1.2, 25}};
  auto message = errorOf([&] {
    requireCellLogic(study, *kit_, options_, fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks");
  });
  EXPECT_NE(message.find("study/ci.toml [[cell]] sg13g2_inv_1: function 'A'"), std::string::npos) << message;
}
