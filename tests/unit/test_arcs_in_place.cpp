#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "check/arcs_in_place.hpp"
#include "common/error.hpp"
#include "liberty/arcs.hpp"
#include "liberty/function.hpp"

using rovit::ArcPlaceResult;
using rovit::SearchPoint;
using rovit::StaArc;

namespace {

ArcPlaceResult arc(double spiceDelay, double staDelay, double spiceTransition, double staTransition) {
  ArcPlaceResult result;
  result.spiceDelay = spiceDelay;
  result.staDelay = staDelay;
  result.spiceTransition = spiceTransition;
  result.staTransition = staTransition;
  return result;
}

rovit::SideState state(const std::string& when, std::map<std::string, bool> values) {
  rovit::SideState entry;
  entry.when = when;
  entry.values = std::move(values);
  entry.label = when.empty() ? "all" : when;
  return entry;
}

StaArc staArc(const std::string& cond, bool inputRise, double delay) {
  StaArc entry;
  entry.cond = cond;
  entry.inputRise = inputRise;
  entry.outputRise = !inputRise;
  entry.delay = delay;
  return entry;
}

}  // namespace

// TARGETS
TEST(ArcsInPlace, SlowestAndMiddleSlew) {
  rovit::TableIndex even{{0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074},
                         {0.001, 0.0025, 0.004, 0.008, 0.0157, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3}};
  auto targets = rovit::slewTargets(even);
  EXPECT_DOUBLE_EQ(targets.slowest, 2.5074);
  EXPECT_DOUBLE_EQ(targets.middle, 0.3294);
  EXPECT_DOUBLE_EQ(rovit::middleLoad(even), 0.0234);

  rovit::TableIndex odd{{0.0186, 0.1, 0.4, 1.2, 2.5074}, {0.001, 0.004, 0.0234, 0.3}};
  EXPECT_DOUBLE_EQ(rovit::slewTargets(odd).middle, 0.4);
  EXPECT_DOUBLE_EQ(rovit::middleLoad(odd), 0.004);

  EXPECT_THROW(rovit::slewTargets({{2.5}, {0.001, 0.3}}), rovit::Error);
  EXPECT_THROW(rovit::middleLoad({{0.1, 2.5}, {0.3}}), rovit::Error);
}

// SEARCH
TEST(ArcsInPlace, FirstLoadsStraddleTheEstimate) {
  rovit::Corner tt{"tt_1p20V_25C", "tt", 1.2, 25};
  rovit::Corner ss{"ss_1p08V_m40C", "ss", 1.08, -40};
  auto fast = rovit::firstDriverLoads(0.33, tt, 1e-12, 1e-9);
  ASSERT_EQ(fast.size(), 2U);
  EXPECT_NEAR(fast[0], 0.6 * 0.33 / 4.4, 1e-12);
  EXPECT_NEAR(fast[1], 1.5 * 0.33 / 4.4, 1e-12);

  // a slower process and a lower supply give more slew per load, so less load
  auto slow = rovit::firstDriverLoads(0.33, ss, 1e-12, 1e-9);
  EXPECT_LT(slow[0], fast[0]);
  EXPECT_THROW(rovit::firstDriverLoads(0, tt, 1e-12, 1e-9), rovit::Error);
}

TEST(ArcsInPlace, ConvergedPointIsTheNearestWithinTwoPercent) {
  double target = 2.5;
  EXPECT_EQ(rovit::convergedPoint({{0.2, 2.0}, {0.5, 3.0}}, target, 2), -1);
  EXPECT_EQ(rovit::convergedPoint({{0.2, 2.0}, {0.4, 2.5 * 1.0201}}, target, 2), -1);
  EXPECT_EQ(rovit::convergedPoint({{0.2, 2.0}, {0.4, 2.5 * 0.9799}}, target, 2), -1);
  EXPECT_EQ(rovit::convergedPoint({{0.2, 2.0}, {0.4, 2.5 * 1.0199}}, target, 2), 1);
  EXPECT_EQ(rovit::convergedPoint({{0.4, 2.5 * 0.9801}, {0.2, 2.0}}, target, 2), 0);

  // the nearer of two within the bound, in both orders
  EXPECT_EQ(rovit::convergedPoint({{0.40, 2.5 * 1.015}, {0.39, 2.5 * 0.995}}, target, 2), 1);
  EXPECT_EQ(rovit::convergedPoint({{0.39, 2.5 * 0.995}, {0.40, 2.5 * 1.015}}, target, 2), 0);
  EXPECT_THROW(rovit::convergedPoint({{0.4, std::numeric_limits<double>::quiet_NaN()}}, target, 2), rovit::Error);
}

// OPENSTA ARC
TEST(ArcsInPlace, PicksTheArcOfTheStateAndEdge) {
  std::vector<StaArc> arcs{staArc("", true, 1), staArc("", false, 2), staArc("B&C", true, 3), staArc("B&C", false, 4)};
  auto withBC = state("B&C", {{"B", true}, {"C", true}});
  EXPECT_DOUBLE_EQ(rovit::pickStaArc(arcs, withBC, true).delay, 3);
  EXPECT_DOUBLE_EQ(rovit::pickStaArc(arcs, withBC, false).delay, 4);

  auto none = state("", {});
  EXPECT_DOUBLE_EQ(rovit::pickStaArc(arcs, none, true).delay, 1);
  EXPECT_DOUBLE_EQ(rovit::pickStaArc(arcs, none, false).delay, 2);

  auto other = state("B&!C", {{"B", true}, {"C", false}});
  EXPECT_THROW(rovit::pickStaArc(arcs, other, true), rovit::Error);
  arcs.push_back(staArc("C&B", true, 5));
  EXPECT_THROW(rovit::pickStaArc(arcs, withBC, true), rovit::Error);
  EXPECT_THROW(rovit::pickStaArc({}, withBC, true), rovit::Error);
}

// OpenSTA's arcs of xor2 A: four from the non_unate group without when, two from each state
TEST(ArcsInPlace, PicksTheOutputEdgeOfEachXor2State) {
  auto pin = rovit::deriveArcs(rovit::BoolFunction::parse("(A^B)"), {"A", "B"}).front();
  auto edge = [](const std::string& cond, bool inputRise, bool outputRise, double delay) {
    StaArc entry;
    entry.cond = cond;
    entry.inputRise = inputRise;
    entry.outputRise = outputRise;
    entry.delay = delay;
    return entry;
  };
  std::vector<StaArc> arcs{edge("", true, true, 1),    edge("", true, false, 2),  edge("", false, true, 3),
                           edge("", false, false, 4),  edge("!B", true, true, 5), edge("!B", false, false, 6),
                           edge("B", true, false, 7),  edge("B", false, true, 8)};
  for (bool reversed : {false, true}) {
    if (reversed) std::reverse(arcs.begin(), arcs.end());
    for (const auto& state : pin.states)
      for (bool inputRise : {true, false}) {
        const auto& picked = rovit::pickStaArc(arcs, state, inputRise);
        EXPECT_EQ(picked.inputRise, inputRise);
        EXPECT_EQ(picked.outputRise, rovit::pairedEdgeRises(state, inputRise)) << state.label << " " << inputRise;
        double expected = state.sense == rovit::Sense::Positive ? (inputRise ? 5 : 6) : (inputRise ? 7 : 8);
        EXPECT_DOUBLE_EQ(picked.delay, expected) << state.label << " " << inputRise;
      }
  }

  // the negative state rises after an input fall, the positive after an input rise
  EXPECT_TRUE(rovit::pairedEdgeRises(pin.states[0], true));
  EXPECT_TRUE(rovit::pairedEdgeRises(pin.states[1], false));
}

TEST(ArcsInPlace, WrittenSenseMustBeTheStates) {
  auto xorPin = rovit::deriveArcs(rovit::BoolFunction::parse("(A^B)"), {"A", "B"}).front();
  auto group = [](const std::string& when, const std::string& sense) {
    rovit::LibertyTiming timing;
    timing.relatedPin = "A";
    timing.when = when;
    timing.timingSense = sense;
    return timing;
  };
  EXPECT_NO_THROW(rovit::requireGroupSense(group("!B", "positive_unate"), xorPin, xorPin.states[0]));
  EXPECT_NO_THROW(rovit::requireGroupSense(group("B", "negative_unate"), xorPin, xorPin.states[1]));
  EXPECT_THROW(rovit::requireGroupSense(group("!B", "negative_unate"), xorPin, xorPin.states[0]), rovit::Error);
  EXPECT_THROW(rovit::requireGroupSense(group("B", "positive_unate"), xorPin, xorPin.states[1]), rovit::Error);
  EXPECT_THROW(rovit::requireGroupSense(group("!B", "non_unate"), xorPin, xorPin.states[0]), rovit::Error);
  EXPECT_THROW(rovit::requireGroupSense(group("!B", ""), xorPin, xorPin.states[0]), rovit::Error);

  // a single input has one state without when, whose group is the pin's
  auto bufferPin = rovit::deriveArcs(rovit::BoolFunction::parse("A"), {"A"}).front();
  EXPECT_NO_THROW(rovit::requireGroupSense(group("", "positive_unate"), bufferPin, bufferPin.states[0]));
  EXPECT_THROW(rovit::requireGroupSense(group("", "negative_unate"), bufferPin, bufferPin.states[0]), rovit::Error);
  EXPECT_THROW(rovit::requireGroupSense(group("", "non_unate"), bufferPin, bufferPin.states[0]), rovit::Error);
}

// BOUND
TEST(ArcsInPlace, FivePercentInBothSigns) {
  // 1 ns against 0.002 ns: the 5% bound is the larger
  for (auto [sta, pass] : {std::pair<double, bool>{1.05001, false}, {1.04999, true}, {0.94999, false}, {0.95001, true}}) {
    auto delay = arc(1.0, sta, 0.5, 0.5);
    rovit::judgeArcPlace(delay, 5, 0.002);
    EXPECT_EQ(delay.delayPass, pass) << sta;
    EXPECT_TRUE(delay.transitionPass);
    EXPECT_EQ(delay.pass(), pass) << sta;
    EXPECT_NEAR(delay.delayErrorPct, (sta - 1) * 100, 1e-9);

    auto transition = arc(0.5, 0.5, 1.0, sta);
    rovit::judgeArcPlace(transition, 5, 0.002);
    EXPECT_EQ(transition.transitionPass, pass) << sta;
    EXPECT_TRUE(transition.delayPass);
    EXPECT_EQ(transition.pass(), pass) << sta;
  }
}

TEST(ArcsInPlace, TwoPicosecondsInBothSigns) {
  // 20 ps against 2 ps: the 2 ps bound is the larger
  for (auto [sta, pass] : {std::pair<double, bool>{0.02201, false}, {0.02199, true}, {0.01799, false}, {0.01801, true}}) {
    auto delay = arc(0.02, sta, 0.03, 0.03);
    rovit::judgeArcPlace(delay, 5, 0.002);
    EXPECT_EQ(delay.delayPass, pass) << sta;
    auto transition = arc(0.03, 0.03, 0.02, sta);
    rovit::judgeArcPlace(transition, 5, 0.002);
    EXPECT_EQ(transition.transitionPass, pass) << sta;
  }
}

TEST(ArcsInPlace, WorstInBothOrders) {
  std::vector<ArcPlaceResult> results{arc(1.0, 1.04, 0.5, 0.5), arc(1.0, 1.0, 0.5, 0.46), arc(0.02, 0.0235, 0.5, 0.5)};
  // allowed 0.05, 0.025 and 0.002: ratios 0.8, 1.6 and 1.75
  EXPECT_EQ(rovit::worstArcPlace(results, 5, 0.002), 2U);
  std::swap(results[0], results[2]);
  EXPECT_EQ(rovit::worstArcPlace(results, 5, 0.002), 0U);
  results.erase(results.begin());
  EXPECT_EQ(rovit::worstArcPlace(results, 5, 0.002), 0U);
  std::swap(results[0], results[1]);
  EXPECT_EQ(rovit::worstArcPlace(results, 5, 0.002), 1U);
  EXPECT_THROW(rovit::worstArcPlace({}, 5, 0.002), rovit::Error);
}

TEST(ArcsInPlace, UnusableValuesFail) {
  auto zero = arc(0, 0.1, 0.5, 0.5);
  EXPECT_THROW(rovit::judgeArcPlace(zero, 5, 0.002), rovit::Error);
  auto notFinite = arc(0.1, 0.1, 0.5, std::numeric_limits<double>::infinity());
  EXPECT_THROW(rovit::judgeArcPlace(notFinite, 5, 0.002), rovit::Error);
}
