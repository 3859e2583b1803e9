#include <gtest/gtest.h>

#include "test_support.hpp"

#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/arc_deck.hpp"
#include "liberty/characterize.hpp"
#include "pool/measure_parser.hpp"

namespace fs = std::filesystem;
using rovit::ArcDeckRequest;
using rovit::DeckContext;
using rovit::SideState;

namespace {

std::string deckText(const std::string& name) {
  return rovit::readFile(fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks" / name);
}

DeckContext context(double derate = 1) {
  DeckContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header = rovit::test::kitLikeHeader(derate);
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-44";
  context.arcTemplate = deckText("arc.sp");
  return context;
}

// A straight edge of the given slew (ns) written as waveform points, rail to rail in slew / 0.6
rovit::InputEdges straightEdges(double slew) {
  rovit::InputEdges edges;
  edges.shares = {0, 0.2, 0.5, 0.8, 1};
  for (double share : edges.shares) {
    edges.rise.push_back(share * slew / 0.6 * 1e-9);
    edges.fall.push_back(share * slew / 0.6 * 1e-9);
  }
  return edges;
}

double fullRamp(double slew) { return slew / 0.6 * 1e-9; }

const rovit::StudyCell& nand2() {
  static const rovit::StudyCell cell{"sg13g2_nand2_1", "Y", "!(A*B)", "mapping", 1, true, "", 0, 0};
  return cell;
}

const rovit::StudyCell& and2() {
  static const rovit::StudyCell cell{"sg13g2_and2_1", "X", "A*B", "mapping", 1, true, "", 0, 0};
  return cell;
}

SideState sideState(const std::string& pin, rovit::Sense sense) {
  SideState state;
  state.values = {{pin, true}};
  state.sense = sense;
  state.when = pin;
  state.sdfCond = pin + " == 1'b1";
  state.label = pin + "_1";
  return state;
}

// Input A of a nand2 with B high: the output falls on the input rise
ArcDeckRequest negativeRequest() {
  ArcDeckRequest request;
  request.cell = &nand2();
  request.ports = {"A", "B", "VDD", "VSS", "Y"};
  request.pin = "A";
  request.state = sideState("B", rovit::Sense::Negative);
  request.slew = 0.1;
  request.loads = {0.005, 0.02};
  request.edges = straightEdges(0.1);
  return request;
}

ArcDeckRequest positiveRequest() {
  ArcDeckRequest request = negativeRequest();
  request.cell = &and2();
  request.ports = {"A", "B", "VDD", "VSS", "X"};
  request.state.sense = rovit::Sense::Positive;
  return request;
}

// Measures of load step 0 in seconds and volts; the settle values sit on the rails
std::map<std::string, double> measures(rovit::Sense sense) {
  bool outputRises = sense == rovit::Sense::Positive;
  return {
      {"delay_inrise_l0", 11e-12}, {"slew_inrise_l0", 23e-12}, {"settle_inrise_l0", outputRises ? 1.2 : 0.0},
      {"delay_infall_l0", 17e-12}, {"slew_infall_l0", 31e-12}, {"settle_infall_l0", outputRises ? 0.0 : 1.2},
  };
}

std::size_t count(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (auto position = text.find(part); position != std::string::npos; position = text.find(part, position + 1))
    ++found;
  return found;
}


}  // namespace

// EDGE PLAN
TEST(PlanEdges, StepFollowsTheStraightRampOfTheSlew) {
  // into 1 fF, the window holds the 3 ns input edge, five time constants of 7.5 kohm times
  // 6 fF and the 50 ps lead
  // (the second edge then moves to the next quarter step, within one step)
  auto plan = rovit::planEdges(context(), nand2(), 0.6, 3e-9, 0.001, 0);
  EXPECT_DOUBLE_EQ(plan.edgeFull, 3e-9);
  EXPECT_NEAR(plan.secondStart - plan.firstStart, 3e-9 + 5 * 7.5e3 * 6e-15 + 50e-12, plan.maxStep);

  // slew_derate_from_library 0.5 means the measured 20-80% time is half the library slew
  auto small = rovit::planEdges(context(), nand2(), 0.024, 3e-9, 1, 0);
  auto derated = rovit::planEdges(context(0.5), nand2(), 0.024, 3e-9, 1, 0);
  // 20-80% is 0.6 of the swing, so 24 ps is a 40 ps straight ramp and a step of a quarter of it
  EXPECT_NEAR(small.maxStep, 10e-12, 1e-24);
  EXPECT_NEAR(derated.maxStep, 5e-12, 1e-24);
  EXPECT_THROW(rovit::planEdges(context(), nand2(), 0.6, 0, 1, 0), rovit::Error);

  // a divider of 8 takes an eighth of the step, after the clamp
  auto fine = rovit::planEdges(context(), nand2(), 0.024, 3e-9, 1, 0, -1, 8);
  EXPECT_NEAR(fine.maxStep, 10e-12 / 8, 1e-24);
  EXPECT_NEAR(rovit::planEdges(context(), nand2(), 10, 30e-9, 1, 0, -1, 8).maxStep, 20e-12 / 8, 1e-24);
  EXPECT_THROW(rovit::planEdges(context(), nand2(), 0.6, 3e-9, 1, 0, -1, 0), rovit::Error);
}

TEST(PlanEdges, SecondEdgeFollowsTheFirstWindow) {
  auto plan = rovit::planEdges(context(), nand2(), 0.6, fullRamp(0.6), 0.005, 0);
  double window = plan.settled - plan.secondStart;
  EXPECT_GT(plan.firstStart, 0);
  EXPECT_GT(window, plan.edgeFull);
  EXPECT_NEAR(plan.secondStart - plan.firstStart, window, plan.maxStep);
  EXPECT_GT(plan.stop, plan.settled);

  // a heavier load and a retry both lengthen the window
  auto heavy = rovit::planEdges(context(), nand2(), 0.6, fullRamp(0.6), 0.5, 0);
  EXPECT_GT(heavy.settled - heavy.secondStart, window);
  auto retry = rovit::planEdges(context(), nand2(), 0.6, fullRamp(0.6), 0.005, 1);
  EXPECT_NEAR(retry.settled - retry.secondStart, 2 * window, 1e-18);
}

TEST(PlanEdges, SecondEdgeStartsAQuarterStepPastAWholeStepFromTheFirstEnd) {
  // tt_1p50V_m40C put the second edge of nand3 A at 0.174 ns a few zeptoseconds past a half
  // step from the first edge's end, and ngspice stopped there on a timestep too small
  for (double slew : {0.0186, 0.174, 2.5074})
    for (double load : {0.001, 0.0157, 0.3})
      for (double firstEdge : {0.5, 1.0}) {
        double full = fullRamp(slew) * 3;
        auto plan = rovit::planEdges(context(), nand2(), slew, full, load, 0, firstEdge * full);
        double steps = (plan.secondStart - plan.firstStart - firstEdge * full) / plan.maxStep;
        EXPECT_NEAR(steps - std::floor(steps), 0.25, 1e-6) << slew << " " << load << " " << firstEdge;
        EXPECT_GT(plan.secondStart, plan.firstStart + full);
      }
  EXPECT_THROW(rovit::planEdges(context(), nand2(), 0.6, 1e-9, 0.005, 0, 2e-9), rovit::Error);
}

TEST(PlanEdges, StepIsClamped) {
  // tt at 1.2 V: the time constant is 7.5 kohm times (load + 5 fF)

  // 0.0005 ns slew: a quarter of the 0.833 ps ramp is 0.208 ps, clamped to 0.25 ps
  EXPECT_DOUBLE_EQ(rovit::planEdges(context(), nand2(), 0.0005, fullRamp(0.0005), 0.005, 0).maxStep, 0.25e-12);

  // 10 ns slew into 1 pF: (7.54 ns + 1.67 ns) / 30 and a quarter ramp both exceed 20 ps
  EXPECT_DOUBLE_EQ(rovit::planEdges(context(), nand2(), 10, fullRamp(10), 1, 0).maxStep, 20e-12);

  // 0.03 ns slew into 0.5 pF: a quarter of the 50 ps ramp, 12.5 ps, is below (3.79 ns + 5 ps) / 30
  auto plan = rovit::planEdges(context(), nand2(), 0.03, fullRamp(0.03), 0.5, 0);
  EXPECT_NEAR(plan.maxStep, 12.5e-12, 1e-24);

  // 0.6 ns slew into 1 fF: the output time, 45 ps plus a tenth of the 1 ns ramp, over 30
  plan = rovit::planEdges(context(), nand2(), 0.6, fullRamp(0.6), 0.001, 0);
  EXPECT_NEAR(plan.maxStep, 145e-12 / 30, 1e-24);
}

TEST(PlanEdges, UnequalSlewSpansThrow) {
  auto uneven = context();
  uneven.header.slewUpperFall = 90;
  EXPECT_THROW(rovit::planEdges(uneven, nand2(), 0.6, fullRamp(0.6), 0.005, 0), rovit::Error);
}

// ARC DECK
TEST(ArcDeck, NegativeStateMeasuresInputRiseAgainstOutputFall) {
  auto deck = rovit::buildArcDeck(context(), negativeRequest());
  EXPECT_NE(deck.text.find("meas tran delay_inrise_l0 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n"),
            std::string::npos)
      << deck.text;
  EXPECT_NE(deck.text.find("delay_infall_l0 trig v(a) val=0.6 td="), std::string::npos);
  auto fall = deck.text.find("delay_infall_l0");
  EXPECT_NE(deck.text.find("rise=1\n", fall), std::string::npos);

  // 20% and 80% of 1.2 V
  EXPECT_NE(deck.text.find("slew_inrise_l0 trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1"), std::string::npos);
  EXPECT_NE(deck.text.find("Xdut a b vdd 0 y sg13g2_nand2_1"), std::string::npos);
  EXPECT_NE(deck.text.find("Vb b 0 {vdd}"), std::string::npos);
  EXPECT_NE(deck.text.find(".include mos_tt.lib"), std::string::npos);
  EXPECT_EQ(deck.text.find("{{"), std::string::npos);

  // six measures for each of the two loads
  ASSERT_EQ(deck.expected.size(), 12U);
  EXPECT_EQ(deck.expected[0], "delay_inrise_l0");
  EXPECT_EQ(deck.expected[11], "settle_infall_l1");
  for (const auto& name : deck.expected)
    EXPECT_EQ(count(deck.text, "meas tran " + name + " "), 1U) << name;
}

TEST(ArcDeck, PositiveStateMeasuresInputRiseAgainstOutputRise) {
  auto deck = rovit::buildArcDeck(context(), positiveRequest());
  EXPECT_NE(deck.text.find("meas tran delay_inrise_l0 trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1\n"),
            std::string::npos)
      << deck.text;
  EXPECT_NE(deck.text.find("slew_inrise_l0 trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1"), std::string::npos);
  EXPECT_EQ(deck.expected.size(), 12U);
}

TEST(ArcDeck, InputIsABSourceShiftedPerLoad) {
  auto request = negativeRequest();
  auto deck = rovit::buildArcDeck(context(), request);
  EXPECT_EQ(deck.text.find("@vin[pwl]"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("Bin a 0 v = pwl(time - v(first) * 1e-9, -1, 0, 0, 0, "), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find(") + pwl(time - v(second) * 1e-9, -1, 1.2, 0, 1.2, "), std::string::npos) << deck.text;
  // each load sets both starts, in ns, before its run
  for (std::size_t k = 0; k < request.loads.size(); ++k) {
    auto plan = rovit::planEdges(context(), *request.cell, request.slew, request.edges.duration(), request.loads[k],
                                 request.attempt, request.edges.rise.back());
    auto load = deck.text.find(fmt::format("* load {:.6g} pF", request.loads[k]));
    ASSERT_NE(load, std::string::npos);
    auto first = deck.text.find("alter @vfirst[dc] = " + fmt::format("{:.12g}", plan.firstStart * 1e9) + "\n", load);
    auto second = deck.text.find("alter @vsecond[dc] = " + fmt::format("{:.12g}", plan.secondStart * 1e9) + "\n", load);
    auto run = deck.text.find("\ntran ", load);
    EXPECT_LT(first, run) << deck.text;
    EXPECT_LT(second, run) << deck.text;
  }
}

// The arc decks run at kPacedStepFactor times the fixed step with the paced options; the point-density
// check's decks at the fixed step, divided, with ngspice's default tolerances (design review N19).
TEST(ArcDeck, PacedStepByDefaultFixedOnRequest) {
  auto request = negativeRequest();
  auto paced = rovit::buildArcDeck(context(), request);
  EXPECT_NE(paced.text.find(std::string("\n") + rovit::kPacedOptions + "\n"), std::string::npos) << paced.text;
  request.fixedStep = true;
  request.stepDivider = 8;
  auto fixed = rovit::buildArcDeck(context(), request);
  EXPECT_EQ(fixed.text.find(".options"), std::string::npos) << fixed.text;
  for (std::size_t k = 0; k < request.loads.size(); ++k) {
    auto plan = rovit::planEdges(context(), *request.cell, request.slew, request.edges.duration(), request.loads[k],
                                 request.attempt, request.edges.rise.back());
    auto step = [&](double value) { return fmt::format("{:.12g}", value); };
    auto tran = [&](double s) { return fmt::format("\ntran {} {} 0 {}\n", step(s), step(plan.stop), step(s)); };
    EXPECT_NE(paced.text.find(tran(plan.maxStep * rovit::kPacedStepFactor)), std::string::npos) << paced.text;
    auto divided = rovit::planEdges(context(), *request.cell, request.slew, request.edges.duration(),
                                    request.loads[k], request.attempt, request.edges.rise.back(), 8);
    EXPECT_NE(fixed.text.find(fmt::format("\ntran {} {} 0 {}\n", step(divided.maxStep), step(divided.stop),
                                          step(divided.maxStep))),
              std::string::npos)
        << fixed.text;
  }
  // a template without the options field is refused, so no deck runs at the loose default by accident
  auto lacking = context();
  auto field = lacking.arcTemplate.find("{{step_options}}");
  ASSERT_NE(field, std::string::npos);
  lacking.arcTemplate.erase(field, std::string("{{step_options}}").size());
  EXPECT_THROW(rovit::buildArcDeck(lacking, negativeRequest()), rovit::Error);
}

TEST(EdgeSourcePoints, RailsHeldOutsideAndTwelveDigits) {
  std::vector<double> shares{0, 0.2, 0.8, 1};
  std::vector<double> times{0, 3.1e-12, 21.7e-12, 45.123456789e-12};
  EXPECT_EQ(rovit::edgeSourcePoints(times, shares, 1.2, true),
            "-1, 0, 0, 0, 3.1e-12, 0.24, 2.17e-11, 0.96, 4.5123456789e-11, 1.2, 1, 1.2");
  // the falling edge passes 80% of the swing at 20% of the supply
  EXPECT_EQ(rovit::edgeSourcePoints(times, shares, 1.2, false),
            "-1, 1.2, 0, 1.2, 3.1e-12, 0.96, 2.17e-11, 0.24, 4.5123456789e-11, 0, 1, 0");
}

TEST(EdgeSourcePoints, GarbledEdgesFail) {
  std::vector<double> shares{0, 0.5, 1};
  std::vector<double> times{0, 10e-12, 20e-12};
  EXPECT_NO_THROW(rovit::edgeSourcePoints(times, shares, 1.2, true));
  EXPECT_THROW(rovit::edgeSourcePoints({0, 10e-12}, shares, 1.2, true), rovit::Error);               // one time short
  EXPECT_THROW(rovit::edgeSourcePoints(times, {0.001, 0.5, 1}, 1.2, true), rovit::Error);           // starts off the rail
  EXPECT_THROW(rovit::edgeSourcePoints(times, {0, 0.5, 0.999}, 1.2, true), rovit::Error);           // ends off the rail
  EXPECT_THROW(rovit::edgeSourcePoints(times, {0, 0.5, 0.5, 1}, 1.2, true), rovit::Error);          // size differs
  EXPECT_THROW(rovit::edgeSourcePoints({0, 20e-12, 10e-12}, shares, 1.2, true), rovit::Error);      // time runs back
  EXPECT_THROW(rovit::edgeSourcePoints({1e-12, 10e-12, 20e-12}, shares, 1.2, true), rovit::Error);  // not from 0
  EXPECT_THROW(rovit::edgeSourcePoints({0, 0.5, 1.5}, shares, 1.2, true), rovit::Error);            // past the guard
  EXPECT_THROW(rovit::edgeSourcePoints({0}, {0}, 1.2, true), rovit::Error);
}

TEST(ArcDeck, MissingCellOrLoadsThrow) {
  auto request = negativeRequest();
  request.loads.clear();
  EXPECT_THROW(rovit::buildArcDeck(context(), request), rovit::Error);
  request = negativeRequest();
  request.cell = nullptr;
  EXPECT_THROW(rovit::buildArcDeck(context(), request), rovit::Error);
}

TEST(ArcDeck, TemplateFieldsMustMatchTheBuilder) {
  auto extra = context();
  extra.arcTemplate += "* {{cload}}\n";
  EXPECT_THROW(rovit::buildArcDeck(extra, negativeRequest()), rovit::Error);

  auto lacking = context();
  auto steps = lacking.arcTemplate.find("{{load_steps}}");
  ASSERT_NE(steps, std::string::npos);
  lacking.arcTemplate.erase(steps, std::string("{{load_steps}}").size());
  EXPECT_THROW(rovit::buildArcDeck(lacking, negativeRequest()), rovit::Error);
}

// ARC POINT
TEST(ArcPoint, NegativeStateSwapsEdges) {
  auto point = rovit::readArcPoint(context(), negativeRequest(), 0, measures(rovit::Sense::Negative));
  EXPECT_DOUBLE_EQ(point.cellFall, 0.011);
  EXPECT_DOUBLE_EQ(point.fallTransition, 0.023);
  EXPECT_DOUBLE_EQ(point.cellRise, 0.017);
  EXPECT_DOUBLE_EQ(point.riseTransition, 0.031);
}

TEST(ArcPoint, PositiveStateKeepsEdges) {
  auto point = rovit::readArcPoint(context(), positiveRequest(), 0, measures(rovit::Sense::Positive));
  EXPECT_DOUBLE_EQ(point.cellRise, 0.011);
  EXPECT_DOUBLE_EQ(point.riseTransition, 0.023);
  EXPECT_DOUBLE_EQ(point.cellFall, 0.017);
  EXPECT_DOUBLE_EQ(point.fallTransition, 0.031);
}

TEST(ArcPoint, SlewsAreDividedByTheDerate) {
  auto point = rovit::readArcPoint(context(0.5), negativeRequest(), 0, measures(rovit::Sense::Negative));
  EXPECT_DOUBLE_EQ(point.fallTransition, 0.046);
  EXPECT_DOUBLE_EQ(point.riseTransition, 0.062);
  EXPECT_DOUBLE_EQ(point.cellFall, 0.011);
  EXPECT_DOUBLE_EQ(point.cellRise, 0.017);
}

TEST(ArcPoint, SettleLimitIsOnePercentOfSupply) {
  // 0.99% of 1.2 V is 11.88 mV, 1.01% is 12.12 mV
  for (auto sense : {rovit::Sense::Negative, rovit::Sense::Positive}) {
    auto request = sense == rovit::Sense::Negative ? negativeRequest() : positiveRequest();
    for (const char* name : {"settle_inrise_l0", "settle_infall_l0"}) {
      auto values = measures(sense);
      double rail = values[name];
      double inward = rail > 0.6 ? -1 : 1;
      values[name] = rail + inward * 0.0099 * 1.2;
      EXPECT_NO_THROW(rovit::readArcPoint(context(), request, 0, values)) << name;
      values[name] = rail + inward * 0.0101 * 1.2;
      EXPECT_THROW(rovit::readArcPoint(context(), request, 0, values), rovit::Error) << name;
      values[name] = rail - inward * 0.0101 * 1.2;
      EXPECT_THROW(rovit::readArcPoint(context(), request, 0, values), rovit::Error) << name;
    }
  }
}

TEST(ArcPoint, SwappedRailsThrow) {
  EXPECT_THROW(rovit::readArcPoint(context(), negativeRequest(), 0, measures(rovit::Sense::Positive)), rovit::Error);
  EXPECT_THROW(rovit::readArcPoint(context(), positiveRequest(), 0, measures(rovit::Sense::Negative)), rovit::Error);
}

TEST(ArcPoint, MissingMeasureThrows) {
  for (const auto& [name, value] : measures(rovit::Sense::Negative)) {
    auto values = measures(rovit::Sense::Negative);
    values.erase(name);
    EXPECT_THROW(rovit::readArcPoint(context(), negativeRequest(), 0, values), rovit::Error) << name;
  }
  EXPECT_THROW(rovit::readArcPoint(context(), negativeRequest(), 1, measures(rovit::Sense::Negative)), rovit::Error);
}

TEST(ArcPoint, NonPositiveSlewThrows) {
  auto values = measures(rovit::Sense::Negative);
  values["slew_infall_l0"] = 0;
  EXPECT_THROW(rovit::readArcPoint(context(), negativeRequest(), 0, values), rovit::Error);
}

// RETRY DECISION
TEST(SettleLimited, OnlyMissedCrossingsAreWorthARetry) {
  EXPECT_TRUE(rovit::settleLimited({"line 31: measure delay_inrise_l0 failed: Error: measure delay_inrise_l0 "
                                    "trig(TARG) : out of interval",
                                    "measure slew_inrise_l0 is missing"}));
  EXPECT_FALSE(rovit::settleLimited({"line 5: ngspice error: Error: Library pdk//libs.tech/ngspice/osdi/psp103.osdi "
                                     "couldn't be loaded!"}));
  EXPECT_FALSE(rovit::settleLimited({"line 31: measure delay_inrise_l0 failed: out of interval",
                                     "line 5: ngspice error: Error: Library psp103.osdi couldn't be loaded!"}));
  EXPECT_FALSE(rovit::settleLimited({}));
}

TEST(SettleLimited, ProblemsAsTheParserWritesThem) {
  auto log = [](const std::string& name) {
    return rovit::readFile(fs::path(ROVIT_CASES_DIR) / "ngspice" / (name + ".log"));
  };
  auto failed = rovit::parseNgspiceOutput(log("failed_trig_targ"), {"delay_rise", "delay_fall", "delay_sum"});
  ASSERT_FALSE(failed.problems.empty());
  EXPECT_TRUE(rovit::settleLimited(failed.problems));

  auto osdi = rovit::parseNgspiceOutput(log("missing_osdi"), {"delay_rise"});
  ASSERT_FALSE(osdi.problems.empty());
  EXPECT_FALSE(rovit::settleLimited(osdi.problems));
}

// PIN CAPACITANCE
TEST(InputEdges, TableTimesComeOutInSeconds) {
  rovit::DriverWaveforms waveforms;
  for (auto* table : {&waveforms.rise, &waveforms.fall}) {
    table->name = table == &waveforms.rise ? "driver_rise" : "driver_fall";
    table->slews = {0.02, 0.2};
    table->shares = {0, 0.2, 0.8, 1};
  }
  waveforms.rise.times = {{0, 0.01, 0.03, 0.05}, {0, 0.1, 0.3, 0.6}};
  waveforms.fall.times = {{0, 0.02, 0.04, 0.06}, {0, 0.2, 0.4, 0.7}};
  auto edges = rovit::inputEdgesAt(waveforms, 0.11, context().header);
  EXPECT_NEAR(edges.rise[3], 0.325e-9, 1e-21);
  EXPECT_NEAR(edges.fall[1], 0.11e-9, 1e-21);
  EXPECT_NEAR(edges.duration(), 0.38e-9, 1e-21);
  waveforms.fall.shares = {0, 0.2, 0.7, 1};
  EXPECT_THROW(rovit::inputEdgesAt(waveforms, 0.11, context().header), rovit::Error);
}

TEST(Decks, EveryTemplateHoldsNgspiceToOneThread) {
  // OSDI devices run a second busy thread unless num_threads is set, whatever OMP_NUM_THREADS says
  int templates = 0;
  for (const auto& entry : fs::directory_iterator(fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks")) {
    if (entry.path().extension() != ".sp") continue;
    ++templates;
    auto text = rovit::readFile(entry.path());
    auto control = text.find(".control\n");
    ASSERT_NE(control, std::string::npos) << entry.path();
    const std::string opening = ".control\nset num_threads=1\n";
    EXPECT_EQ(text.compare(control, opening.size(), opening), 0) << entry.path();
  }
  EXPECT_GE(templates, 3);
}

TEST(PlanEdges, StopLiesOffTheStepMultiples) {
  // a stop on an exact multiple of the step can end in a 1e-24 s step and abort the run
  for (double slew : {0.0186, 0.0576, 0.6408, 2.5074})
    for (double load : {0.001, 0.039, 0.3}) {
      auto plan = rovit::planEdges(context(), nand2(), slew, fullRamp(slew), load, 0);
      double steps = plan.stop / plan.maxStep;
      EXPECT_GT(std::fabs(steps - std::round(steps)), 0.25) << slew << " " << load;
    }
}

// GREATEST OVER SIDE STATES
