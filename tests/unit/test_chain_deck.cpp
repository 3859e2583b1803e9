#include <gtest/gtest.h>

#include "test_support.hpp"

#include <fmt/format.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/chain_deck.hpp"
#include "kit/kit.hpp"
#include "pool/measure_parser.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

LibertyHeader header() { return test::kitLikeHeader(); }
ChainContext context() { return test::chainContext(); }

StudyCell swept(const std::string& name, const std::string& output, const std::string& function,
                const std::string& pin, double risePs = 160, double fallPs = 160) {
  StudyCell cell{name, output, function, "study", 1, true, "", 0, 0};
  cell.chainPin = pin;
  cell.chainRisePs = risePs;
  cell.chainFallPs = fallPs;
  return cell;
}

std::vector<std::string> ports(const std::string& text) { return splitWhitespace(text); }

std::vector<std::string> splitLines(const std::string& text) {
  std::vector<std::string> lines;
  std::size_t start = 0;
  while (start < text.size()) {
    auto end = text.find('\n', start);
    lines.push_back(text.substr(start, end - start));
    start = end + 1;
  }
  return lines;
}

std::string lineStarting(const std::string& text, const std::string& prefix) {
  std::string padded = "\n" + text;
  auto at = padded.find("\n" + prefix);
  if (at == std::string::npos) return "";
  auto end = padded.find('\n', at + 1);
  return padded.substr(at + 1, end - at - 1);
}

// The text with every line that starts with one of the prefixes taken out
std::string withoutLinesStarting(const std::string& text, const std::vector<std::string>& prefixes) {
  std::string kept;
  for (const auto& line : splitLines(text)) {
    bool drop = false;
    for (const auto& prefix : prefixes) drop = drop || line.rfind(prefix, 0) == 0;
    if (!drop) kept += line + "\n";
  }
  return kept;
}

// The value of the chain's own wire, from the line Cwire y 0 <value>
std::string chainWire(const std::string& text) { return lineStarting(text, "Cwire y 0 ").substr(10); }

}  // namespace

// CHAIN PIN AND SIDE VALUES
TEST(ChainCell, SixStudyCells) {
  struct Case {
    StudyCell cell;
    std::string ports;
    std::map<std::string, bool> side;
    bool inverting;
  };
  std::vector<Case> cases = {
      {swept("sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", "A1"), "Y A1 A2 B1 VDD VSS", {{"A2", true}, {"B1", false}}, true},
      {swept("sg13g2_o21ai_1", "Y", "!((A1+A2)*B1)", "A1"), "Y A1 A2 B1 VDD VSS", {{"A2", false}, {"B1", true}}, true},
      {swept("sg13g2_mux2_1", "X", "(!S*A0)+(S*A1)", "A0"), "X A0 A1 S VDD VSS", {{"A1", false}, {"S", false}}, false},
      {swept("sg13g2_xor2_1", "X", "(A^B)", "A"), "X A B VDD VSS", {{"B", false}}, false},
      {swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A"), "Y A B C VDD VSS", {{"B", true}, {"C", true}}, true},
      {swept("sg13g2_buf_8", "X", "A", "A"), "X A VDD VSS", {}, false},
  };
  for (const auto& entry : cases) {
    auto chain = chainCell(entry.cell, ports(entry.ports));
    EXPECT_EQ(chain.pin, entry.cell.chainPin) << entry.cell.name;
    EXPECT_EQ(chain.side.values, entry.side) << entry.cell.name;
    EXPECT_EQ(chain.inverting(), entry.inverting) << entry.cell.name;
  }
}

TEST(ChainCell, NonInvertingStateIsPreferredOverAnEarlierInvertingOne) {
  // through B of an xnor, A=0 inverts and comes first, A=1 keeps the sense
  auto xnor = swept("case_xnor2", "Y", "!(A^B)", "B");
  auto chain = chainCell(xnor, ports("Y A B VDD VSS"));
  EXPECT_EQ(chain.side.values, (std::map<std::string, bool>{{"A", true}}));
  EXPECT_FALSE(chain.inverting());
}

TEST(ChainCell, PinNotAnInputOrWithoutControlFails) {
  EXPECT_THROW(chainCell(swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "D"), ports("Y A B C VDD VSS")), Error);
  EXPECT_THROW(chainCell(swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "Y"), ports("Y A B C VDD VSS")), Error);
  EXPECT_THROW(chainCell(swept("case_ignores_b", "Y", "!A", "B"), ports("Y A B VDD VSS")), Error);
  EXPECT_THROW(chainCell(swept("case_garbled", "Y", "!(A", "A"), ports("Y A VDD VSS")), Error);
}

// WIRE LOAD
TEST(ChainWire, FanoutFourOfTheKitModelByHand) {
  // 6.43 + (38.56 - 6.43) * (4 - 1) / (5 - 1) = 30.5275 units, times 0.0001 pF per unit
  EXPECT_NEAR(wireCapacitance(header(), "0_1k", 4), 0.00305275, 1e-12);
  EXPECT_THROW(wireCapacitance(header(), "nowire", 4), Error);
}

TEST(ChainWire, ShippedHeaderGivesAbout3fF) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = Kit::open(root);
  EXPECT_NEAR(wireCapacitance(kit.header(), "0_1k", 4), 0.0001 * (6.43 + (38.56 - 6.43) * 3 / 4), 1e-12);
}

// TIMING PLAN
TEST(ChainPlan, FasterLaunchSetsTheStepAndSlowerTheWindows) {
  // xor2 chain stages: 292 ps after a rising launch, 176 ps after a falling one, in both orders
  for (const auto& cell : {swept("sg13g2_xor2_1", "X", "(A^B)", "A", 292, 176), swept("case", "X", "(A^B)", "A", 176, 292)}) {
    auto plan = planChain(cell, "tt", 1.2, 0, 1);
    EXPECT_NEAR(plan.stageEstimate, 292e-12, 1e-18);
    EXPECT_NEAR(plan.maxStep, 176e-12 / kChainStepsPerStage, 1e-18);
    EXPECT_NEAR(planChain(cell, "tt", 1.2, 0, 2).maxStep, 88e-12 / kChainStepsPerStage, 1e-18);
    EXPECT_NEAR(plan.secondLaunch - plan.firstLaunch, 12 * 292e-12, 1e-18);
  }
}

TEST(ChainPlan, EstimateFollowsProcessAndSupply) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 160);
  auto slower = [&](const std::string& process, double vdd) { return expectedStageSeconds(cell, process, vdd).slower; };
  EXPECT_GT(slower("tt", 0.9), 2 * slower("tt", 1.2));
  EXPECT_GT(slower("ss", 1.2), slower("tt", 1.2));
  EXPECT_LT(slower("ff", 1.2), slower("tt", 1.2));
  EXPECT_THROW(expectedStageSeconds(cell, "tt", 0.7), Error);
  EXPECT_THROW(expectedStageSeconds(cell, "nokit", 1.2), Error);
  EXPECT_THROW(planChain(cell, "tt", 1.2, 0, 0), Error);
}

TEST(ChainPlan, EstimateAgainstChainRuns) {
  // nand3 chain runs at -40 C and a 5 ps step gave 382, 160 and 85 ps a stage at tt 0.90, 1.20
  // and 1.65 V, and 520 and 77 ps at ss 0.90 V and ff 1.65 V; the estimate stays within 15%
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 160);
  const std::vector<std::tuple<std::string, double, double>> runs = {
      {"tt", 0.90, 382e-12}, {"tt", 1.65, 85e-12}, {"ss", 0.90, 520e-12}, {"ff", 1.65, 77e-12}};
  for (const auto& [process, vdd, seconds] : runs)
    EXPECT_NEAR(expectedStageSeconds(cell, process, vdd).slower / seconds, 1, 0.15) << process << " " << vdd;
}

TEST(ChainPlan, WindowsDoubleAndStopLiesAQuarterStepPastAMultiple) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A");
  auto first = planChain(cell, "ff", 1.32, 0, 1);
  auto second = planChain(cell, "ff", 1.32, 1, 1);
  EXPECT_NEAR(second.secondLaunch - second.firstLaunch, 2 * (first.secondLaunch - first.firstLaunch), 1e-18);
  for (const auto& plan : {first, second}) {
    double steps = plan.stop / plan.maxStep;
    EXPECT_NEAR(steps - std::floor(steps), 0.25, 1e-6);
    EXPECT_GT(plan.stop, 2 * plan.secondLaunch - plan.firstLaunch - plan.maxStep);
  }
}

// DECK
TEST(ChainDeck, InvertingChainMeasuresOppositeEdgesAtStageSeven) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A");
  auto chain = chainCell(cell, ports("Y A B C VDD VSS"));
  auto deck = buildChainDeck(context(), chain, {"ss", 1.08, {-40, 125}}, 0, 1);
  EXPECT_EQ(lineStarting(deck.text, "* rovit chain"), "* rovit chain sg13g2_nand3_1 A at ss 1.08 V");
  EXPECT_EQ(lineStarting(deck.text, ".include mos"), ".include mos_ss.lib");
  EXPECT_EQ(lineStarting(deck.text, ".temp"), "");
  EXPECT_EQ(lineStarting(deck.text, ".param"), ".param vdd=1.08");
  EXPECT_EQ(lineStarting(deck.text, "Xcell"), "Xcell y a vdd vdd vdd 0 sg13g2_nand3_1");
  EXPECT_EQ(lineStarting(deck.text, "Xdummy1"), "Xdummy1 dummy1 y vdd vdd vdd 0 sg13g2_nand3_1");
  EXPECT_EQ(lineStarting(deck.text, "Xdummy3"), "Xdummy3 dummy3 y vdd vdd vdd 0 sg13g2_nand3_1");
  EXPECT_EQ(lineStarting(deck.text, "Xdummy4"), "");
  EXPECT_EQ(lineStarting(deck.text, "Xlast"), "Xlast last n8 vdd vdd vdd 0 sg13g2_nand3_1");
  EXPECT_EQ(lineStarting(deck.text, "Cwire"), "Cwire y 0 3.05275e-15");
  EXPECT_EQ(lineStarting(deck.text, "option temp"), "option temp=-40");
  EXPECT_EQ(lineStarting(deck.text, "meas tran delay_rise_t0"),
            "meas tran delay_rise_t0 trig v(n2) val=0.54 rise=1 targ v(n7) val=0.54 fall=1");
  EXPECT_EQ(lineStarting(deck.text, "meas tran delay_fall_t1"),
            "meas tran delay_fall_t1 trig v(n2) val=0.54 fall=1 targ v(n7) val=0.54 rise=1");
  EXPECT_EQ(deck.expected, (std::vector<std::string>{"delay_rise_t0", "delay_fall_t0", "passed_t0", "delay_rise_t1",
                                                     "delay_fall_t1", "passed_t1"}));
  EXPECT_NE(deck.text.find("set num_threads=1"), std::string::npos);
  // the input starts low, so odd stages of an inverting chain start high
  EXPECT_EQ(lineStarting(deck.text, ".nodeset"),
            ".nodeset v(n1)=1.08 v(n2)=0 v(n3)=1.08 v(n4)=0 v(n5)=1.08 v(n6)=0 v(n7)=1.08 v(n8)=0");
}

TEST(ChainDeck, EveryTemperatureRunsInOrder) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A");
  auto deck = buildChainDeck(context(), chainCell(cell, ports("Y A B C VDD VSS")), {"tt", 1.2, {-40, 20, 122.5}}, 0, 1);
  auto first = deck.text.find("option temp=-40\ntran ");
  auto second = deck.text.find("option temp=20\ntran ");
  auto third = deck.text.find("option temp=122.5\ntran ");
  ASSERT_NE(first, std::string::npos);
  ASSERT_NE(second, std::string::npos);
  ASSERT_NE(third, std::string::npos);
  EXPECT_LT(first, deck.text.find("delay_rise_t0"));
  EXPECT_LT(deck.text.find("delay_rise_t0"), second);
  EXPECT_LT(second, deck.text.find("delay_rise_t1"));
  EXPECT_LT(deck.text.find("delay_rise_t1"), third);
  EXPECT_LT(third, deck.text.find("delay_rise_t2"));
  EXPECT_THROW(buildChainDeck(context(), chainCell(cell, ports("Y A B C VDD VSS")), {"tt", 1.2, {}}, 0, 1), Error);
}

TEST(ChainDeck, NonInvertingChainMeasuresEqualEdges) {
  auto cell = swept("sg13g2_mux2_1", "X", "(!S*A0)+(S*A1)", "A0");
  auto chain = chainCell(cell, ports("X A0 A1 S VDD VSS"));
  auto deck = buildChainDeck(context(), chain, {"tt", 1.2, {20}}, 0, 1);
  EXPECT_EQ(lineStarting(deck.text, "Xcell"), "Xcell y a 0 0 vdd 0 sg13g2_mux2_1");
  EXPECT_EQ(lineStarting(deck.text, "meas tran delay_rise_t0"),
            "meas tran delay_rise_t0 trig v(n2) val=0.6 rise=1 targ v(n7) val=0.6 rise=1");
  EXPECT_EQ(lineStarting(deck.text, "meas tran delay_fall_t0"),
            "meas tran delay_fall_t0 trig v(n2) val=0.6 fall=1 targ v(n7) val=0.6 fall=1");
  EXPECT_EQ(lineStarting(deck.text, ".nodeset"),
            ".nodeset v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0 v(n5)=0 v(n6)=0 v(n7)=0 v(n8)=0");
}

TEST(ChainDeck, UnequalThresholdsGoToTheirOwnEdges) {
  auto ctx = context();
  ctx.header.outputThresholdRise = 40;
  ctx.header.outputThresholdFall = 60;
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A");
  auto deck = buildChainDeck(ctx, chainCell(cell, ports("Y A B C VDD VSS")), {"tt", 1.0, {20}}, 0, 1);
  EXPECT_EQ(lineStarting(deck.text, "meas tran delay_rise_t0"),
            "meas tran delay_rise_t0 trig v(n2) val=0.4 rise=1 targ v(n7) val=0.6 fall=1");
  EXPECT_EQ(lineStarting(deck.text, "meas tran delay_fall_t0"),
            "meas tran delay_fall_t0 trig v(n2) val=0.6 fall=1 targ v(n7) val=0.4 rise=1");
}

TEST(ChainDeck, LaunchAndSettleTimesComeFromThePlan) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 161, 157);
  auto chain = chainCell(cell, ports("Y A B C VDD VSS"));
  auto deck = buildChainDeck(context(), chain, {"tt", 1.2, {20}}, 1, 2);
  auto plan = planChain(cell, "tt", 1.2, 1, 2);
  EXPECT_EQ(lineStarting(deck.text, "Vin"),
            fmt::format("Vin n0 0 pwl(0 0 {:.12g} 0 {:.12g} {{vdd}} {:.12g} {{vdd}} {:.12g} 0)", plan.firstLaunch,
                        plan.firstLaunch + plan.ramp, plan.secondLaunch, plan.secondLaunch + plan.ramp));
  EXPECT_EQ(lineStarting(deck.text, "tran"), fmt::format("tran {:.12g} {:.12g} 0 {:.12g}", plan.maxStep, plan.stop, plan.maxStep));
  EXPECT_EQ(lineStarting(deck.text, "meas tran passed_t0"),
            fmt::format("meas tran passed_t0 find v(n8) at={:.12g}", plan.secondLaunch));
}

TEST(ChainDeck, EveryExpectedNameIsAMeasure) {
  auto cell = swept("sg13g2_xor2_1", "X", "(A^B)", "A");
  auto deck = buildChainDeck(context(), chainCell(cell, ports("X A B VDD VSS")), {"ff", 1.65, {-40, 125}}, 0, 1);
  for (const auto& name : deck.expected) EXPECT_NE(deck.text.find("meas tran " + name + " "), std::string::npos) << name;
}

// SWEEP DECKS AND NET TRANSITIONS
// The sweep's decks are the cache keys of every sweep run and the text that the planted faults
// patch, so they are held byte for byte against decks rendered before transitions were added.
TEST(ChainDeck, SweepDeckTextUnchanged) {
  auto nand3 = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 161, 157);
  auto xor2 = swept("sg13g2_xor2_1", "X", "(A^B)", "A", 292, 176);
  auto cases = fs::path(ROVIT_CASES_DIR) / "chain";
  EXPECT_EQ(buildChainDeck(context(), chainCell(nand3, ports("Y A B C VDD VSS")), {"ss", 1.08, {-40, 125}}, 0, 1).text,
            readFile(cases / "sweep_nand3_ss_1p08V.sp"));
  EXPECT_EQ(buildChainDeck(context(), chainCell(xor2, ports("X A B VDD VSS")), {"tt", 1.2, {25}}, 1, 1).text,
            readFile(cases / "sweep_xor2_tt_1p20V_attempt1.sp"));
  EXPECT_EQ(buildChainDeck(context(), chainCell(xor2, ports("X A B VDD VSS")), {"tt", 1.2, {25}}, 1, 1, false).text,
            readFile(cases / "sweep_xor2_tt_1p20V_attempt1.sp"));
}

TEST(ChainDeck, LoadedDummiesDriveTheirOwnFanoutAndWire) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 161, 157);
  auto chain = chainCell(cell, ports("Y A B C VDD VSS"));
  auto plain = buildChainDeck(context(), chain, {"tt", 1.2, {25}}, 0, 1, true);
  auto loaded = buildChainDeck(context(), chain, {"tt", 1.2, {25}}, 0, 1, true, DummyLoad::Fanout);
  // each of the three dummies drives four copies on the chain pin, side inputs tied, and the wire
  EXPECT_NE(loaded.text.find("Xfanout1_1 open1_1 dummy1 vdd vdd vdd 0 sg13g2_nand3_1\n"), std::string::npos) << loaded.text;
  EXPECT_NE(loaded.text.find("Xfanout3_4 open3_4 dummy3 vdd vdd vdd 0 sg13g2_nand3_1\n"), std::string::npos);
  EXPECT_EQ(loaded.text.find("Xfanout4_"), std::string::npos);
  EXPECT_EQ(loaded.text.find("Xfanout1_5"), std::string::npos);
  auto wire = chainWire(plain.text);
  for (int k = 1; k <= 3; ++k)
    EXPECT_NE(loaded.text.find(fmt::format("Cwire{} dummy{} 0 {}\n", k, k, wire)), std::string::npos) << k;
  // nothing else changes
  EXPECT_EQ(withoutLinesStarting(loaded.text, {"Xfanout", "Cwire1 ", "Cwire2 ", "Cwire3 "}), plain.text);
}

TEST(ChainDeck, InverterDummiesDriveOneInverterInputAndWire) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 161, 157);
  auto chain = chainCell(cell, ports("Y A B C VDD VSS"));
  auto plain = buildChainDeck(context(), chain, {"tt", 1.2, {25}}, 0, 1, true);
  auto loaded = buildChainDeck(context(), chain, {"tt", 1.2, {25}}, 0, 1, true, DummyLoad::Inverter);
  // each of the three dummies drives the input A of one sg13g2_inv_1 (ports Y A VDD VSS) and the wire
  auto wire = chainWire(plain.text);
  for (int k = 1; k <= 3; ++k) {
    EXPECT_NE(loaded.text.find(fmt::format("Xreceiver{} open{} dummy{} vdd 0 sg13g2_inv_1\n", k, k, k)),
              std::string::npos)
        << loaded.text;
    EXPECT_NE(loaded.text.find(fmt::format("Cwire{} dummy{} 0 {}\n", k, k, wire)), std::string::npos) << k;
  }
  EXPECT_EQ(loaded.text.find("Xreceiver4"), std::string::npos);
  EXPECT_EQ(loaded.text.find("Xfanout"), std::string::npos);
  EXPECT_EQ(withoutLinesStarting(loaded.text, {"Xreceiver", "Cwire1 ", "Cwire2 ", "Cwire3 "}), plain.text);
  EXPECT_STREQ(dummyLoadName(DummyLoad::None), "none");
  EXPECT_STREQ(dummyLoadName(DummyLoad::Fanout), "fanout");
  EXPECT_STREQ(dummyLoadName(DummyLoad::Inverter), "inverter");
}

TEST(ChainDeck, TransitionsOnlyAddMeasures) {
  auto cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A", 161, 157);
  auto chain = chainCell(cell, ports("Y A B C VDD VSS"));
  auto plain = buildChainDeck(context(), chain, {"ss", 1.08, {-40, 125}}, 0, 1);
  auto slews = buildChainDeck(context(), chain, {"ss", 1.08, {-40, 125}}, 0, 1, true);
  std::string kept;
  int dropped = 0;
  for (const auto& line : splitLines(slews.text)) {
    if (line.rfind("meas tran slew_", 0) == 0) ++dropped;
    else kept += line + "\n";
  }
  EXPECT_EQ(dropped, 2 * 2 * 5);
  EXPECT_EQ(kept, plain.text);
  EXPECT_EQ(slews.expected.size(), plain.expected.size() + 20);
  for (const auto& name : slews.expected) EXPECT_NE(slews.text.find("meas tran " + name + " "), std::string::npos) << name;
}

TEST(ChainDeck, TransitionMeasuresFollowEachNetsEdge) {
  // after a rising launch n3 of a nand3 chain falls and n4 rises; the falling launch reverses both
  auto nand3 = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A");
  auto deck = buildChainDeck(context(), chainCell(nand3, ports("Y A B C VDD VSS")), {"tt", 1.2, {25}}, 0, 1, true);
  EXPECT_EQ(lineStarting(deck.text, "meas tran slew_rise_n3_t0"),
            "meas tran slew_rise_n3_t0 trig v(n3) val=0.96 fall=1 targ v(n3) val=0.24 fall=1");
  EXPECT_EQ(lineStarting(deck.text, "meas tran slew_rise_n4_t0"),
            "meas tran slew_rise_n4_t0 trig v(n4) val=0.24 rise=1 targ v(n4) val=0.96 rise=1");
  EXPECT_EQ(lineStarting(deck.text, "meas tran slew_fall_n7_t0"),
            "meas tran slew_fall_n7_t0 trig v(n7) val=0.24 rise=1 targ v(n7) val=0.96 rise=1");

  // a non-inverting chain moves every net with the launch, at thresholds of its own per edge
  auto ctx = context();
  ctx.header.slewLowerRise = 10;
  ctx.header.slewUpperRise = 90;
  auto xor2 = swept("sg13g2_xor2_1", "X", "(A^B)", "A");
  auto other = buildChainDeck(ctx, chainCell(xor2, ports("X A B VDD VSS")), {"tt", 1.0, {25}}, 0, 1, true);
  EXPECT_EQ(lineStarting(other.text, "meas tran slew_rise_n3_t0"),
            "meas tran slew_rise_n3_t0 trig v(n3) val=0.1 rise=1 targ v(n3) val=0.9 rise=1");
  EXPECT_EQ(lineStarting(other.text, "meas tran slew_fall_n6_t0"),
            "meas tran slew_fall_n6_t0 trig v(n6) val=0.8 fall=1 targ v(n6) val=0.2 fall=1");
}

TEST(ChainDeck, NetEdgesByLaunch) {
  auto nand3 = chainCell(swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A"), ports("Y A B C VDD VSS"));
  EXPECT_TRUE(chainNetRises(nand3, true, 0));
  EXPECT_FALSE(chainNetRises(nand3, true, 1));
  EXPECT_TRUE(chainNetRises(nand3, true, 2));
  EXPECT_FALSE(chainNetRises(nand3, true, 7));
  EXPECT_TRUE(chainNetRises(nand3, false, 7));
  auto xor2 = chainCell(swept("sg13g2_xor2_1", "X", "(A^B)", "A"), ports("X A B VDD VSS"));
  EXPECT_TRUE(chainNetRises(xor2, true, 7));
  EXPECT_FALSE(chainNetRises(xor2, false, 3));
  EXPECT_THROW(chainNetRises(xor2, true, 9), Error);
  EXPECT_THROW(chainNetRises(xor2, true, -1), Error);
}

TEST(ChainSlews, ReadsEveryNetOfBothLaunches) {
  std::map<std::string, double> values;
  for (std::size_t t = 0; t < 2; ++t)
    for (const char* launch : {"rise", "fall"})
      for (int net = 3; net <= 7; ++net)
        values[fmt::format("slew_{}_n{}_t{}", launch, net, t)] =
            (std::string(launch) == "rise" ? 100e-12 : 200e-12) + net * 1e-12 + t * 1e-13;
  auto slews = readChainSlews({"tt", 1.2, {20, 125}}, values);
  ASSERT_EQ(slews.size(), 2U);
  ASSERT_EQ(slews[0].of("rise").size(), 5U);
  for (int net = 3; net <= 7; ++net) EXPECT_NEAR(slews[0].of("rise")[net - 3], (100 + net) * 1e-12, 1e-20) << net;
  EXPECT_NEAR(slews[1].of("fall")[4], 207.1e-12, 1e-20);
  EXPECT_THROW(slews[0].of("mean"), Error);

  auto missing = values;
  missing.erase("slew_fall_n5_t1");
  EXPECT_THROW(readChainSlews({"tt", 1.2, {20, 125}}, missing), Error);
  auto negative = values;
  negative["slew_rise_n3_t0"] = -1e-12;
  EXPECT_THROW(readChainSlews({"tt", 1.2, {20, 125}}, negative), Error);
  EXPECT_THROW(readChainSlews({"tt", 1.2, {20, 125, 130}}, values), Error);
}

// RESULTS
namespace {

std::map<std::string, double> chainValues(double passed) {
  return {{"delay_rise_t0", 805e-12}, {"delay_fall_t0", 786e-12}, {"passed_t0", passed}};
}

ChainCell nand3Chain() {
  static const StudyCell cell = swept("sg13g2_nand3_1", "Y", "!(A*B*C)", "A");
  return chainCell(cell, ports("Y A B C VDD VSS"));
}

const ChainCurve kOnePoint{"tt", 1.2, {20}};

}  // namespace

TEST(ChainDelays, ReadsBothEdgesOfEveryTemperature) {
  auto values = chainValues(1.2);
  values.insert({{"delay_rise_t1", 840e-12}, {"delay_fall_t1", 810e-12}, {"passed_t1", 1.2}});
  auto delays = readChainDelays(nand3Chain(), {"tt", 1.2, {20, 125}}, values);
  ASSERT_EQ(delays.size(), 2U);
  EXPECT_DOUBLE_EQ(delays[0].rise, 805e-12);
  EXPECT_DOUBLE_EQ(delays[0].fall, 786e-12);
  EXPECT_DOUBLE_EQ(delays[1].rise, 840e-12);
  EXPECT_DOUBLE_EQ(delays[1].fall, 810e-12);
}

TEST(ChainDelays, StageEightPastNinetyPercentAtTheSecondLaunch) {
  auto chain = nand3Chain();
  EXPECT_NO_THROW(readChainDelays(chain, kOnePoint, chainValues(1.081)));
  EXPECT_THROW(readChainDelays(chain, kOnePoint, chainValues(1.079)), Error);
  EXPECT_THROW(readChainDelays(chain, kOnePoint, chainValues(0)), Error);
  // stage 8 at 398 C: the high level sits 12 mV below the supply
  EXPECT_NO_THROW(readChainDelays(chain, {"tt", 1.2, {398.15}}, chainValues(1.188)));
}

TEST(ChainDelays, EdgeByName) {
  ChainDelays delays{7e-10, 6e-10};
  EXPECT_DOUBLE_EQ(delays.of("rise"), 7e-10);
  EXPECT_DOUBLE_EQ(delays.of("fall"), 6e-10);
  EXPECT_THROW(delays.of("mean"), Error);
}

TEST(ChainDelays, MissingOrNonPositiveFails) {
  auto chain = nand3Chain();
  auto values = chainValues(1.2);
  values.erase("delay_fall_t0");
  EXPECT_THROW(readChainDelays(chain, kOnePoint, values), Error);
  values = chainValues(1.2);
  values.erase("passed_t0");
  EXPECT_THROW(readChainDelays(chain, kOnePoint, values), Error);
  values = chainValues(1.2);
  values["delay_rise_t0"] = -1e-12;
  EXPECT_THROW(readChainDelays(chain, kOnePoint, values), Error);
  EXPECT_THROW(readChainDelays(chain, {"tt", 1.2, {20, 125}}, chainValues(1.2)), Error);
}

// MODEL SECTIONS
TEST(ModelSection, ThreeCornersAndNothingElse) {
  EXPECT_EQ(modelSection("tt"), "mos_tt");
  EXPECT_EQ(modelSection("ss"), "mos_ss");
  EXPECT_EQ(modelSection("ff"), "mos_ff");
  EXPECT_THROW(modelSection("sf"), Error);
  EXPECT_THROW(modelSection(""), Error);
}
