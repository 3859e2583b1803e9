#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "liberty/pin_fit.hpp"

using rovit::EdgeCurve;
using rovit::FitBounds;
using rovit::LadderPoint;

namespace {

constexpr double ps = 1e-12;

// The pin check's bounds: 3% on delay, 5% or 2 ps on slew
const FitBounds kBounds{3, 5, 2 * ps};

// A ladder whose delay and slew are straight lines in the capacitance (fF), in ps. The path delay
// is the delay plus 50 ps, on the ladder and on the real pin, unless a path line is set.
EdgeCurve straightCurve(const std::string& state, double realDelay, double realSlew, double delay0, double delayPerFf,
                        double slew0, double slewPerFf, const std::vector<double>& capacitances) {
  EdgeCurve curve;
  curve.state = state;
  curve.realDelay = realDelay * ps;
  curve.realSlew = realSlew * ps;
  curve.realPath = (realDelay + 50) * ps;
  for (double c : capacitances)
    curve.ladder.push_back(
        {c, (delay0 + delayPerFf * c) * ps, (slew0 + slewPerFf * c) * ps, (delay0 + 50 + delayPerFf * c) * ps});
  return curve;
}

EdgeCurve withPath(EdgeCurve curve, double realPath, double path0, double pathPerFf) {
  curve.realPath = realPath * ps;
  for (auto& point : curve.ladder) point.path = (path0 + pathPerFf * point.capacitance) * ps;
  return curve;
}

const std::vector<double> kLadder{1.5, 2.0, 2.5, 3.0, 3.5, 4.0};

}  // namespace

// INTERPOLATION
TEST(PinFitLadder, LinearBetweenPointsOnPointsAndInTheLastInterval) {
  std::vector<LadderPoint> ladder{
      {1, 10 * ps, 20 * ps, 50 * ps}, {2, 14 * ps, 21 * ps, 60 * ps}, {4, 15 * ps, 29 * ps, 61 * ps}};
  EXPECT_NEAR(rovit::ladderDelayAt(ladder, 1.25), 11 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderSlewAt(ladder, 1.25), 20.25 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderDelayAt(ladder, 2), 14 * ps, 1e-18);
  // the last interval
  EXPECT_NEAR(rovit::ladderDelayAt(ladder, 3.5), 14.75 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderSlewAt(ladder, 3.5), 27 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderSlewAt(ladder, 4), 29 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderDelayAt(ladder, 1), 10 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderPathAt(ladder, 1.25), 52.5 * ps, 1e-18);
  EXPECT_NEAR(rovit::ladderPathAt(ladder, 3.5), 60.75 * ps, 1e-18);
}

TEST(PinFitLadder, NeverExtrapolatesAndRefusesGarbledLadders) {
  std::vector<LadderPoint> ladder{{1, 10 * ps, 20 * ps, 50 * ps}, {2, 14 * ps, 21 * ps, 60 * ps}};
  EXPECT_THROW(rovit::ladderDelayAt(ladder, 0.999), rovit::Error);
  EXPECT_THROW(rovit::ladderPathAt(ladder, 2.001), rovit::Error);
  EXPECT_THROW(rovit::ladderPathAt({{1, 10 * ps, 20 * ps, 50 * ps}, {2, 14 * ps, 21 * ps, 0}}, 1.5), rovit::Error);
  EXPECT_THROW(rovit::ladderSlewAt(ladder, 2.001), rovit::Error);
  EXPECT_THROW(rovit::ladderDelayAt({{1, 10 * ps, 20 * ps, 50 * ps}}, 1), rovit::Error);
  EXPECT_THROW(rovit::ladderDelayAt({{2, 10 * ps, 20 * ps, 50 * ps}, {1, 14 * ps, 21 * ps, 60 * ps}}, 1.5), rovit::Error);
  EXPECT_THROW(rovit::ladderDelayAt({{1, 10 * ps, 20 * ps, 50 * ps}, {2, -14 * ps, 21 * ps, 60 * ps}}, 1.5), rovit::Error);
  EXPECT_THROW(rovit::ladderDelayAt({{1, 10 * ps, NAN, 50 * ps}, {2, 14 * ps, 21 * ps, 60 * ps}}, 1.5), rovit::Error);
}

// ERRORS AND RATIOS BY HAND
// Delay 10 + 4 C ps and slew 14 + 5 C ps against a real pin of 20 ps and 30 ps: at 2.5 fF the
// delay is right and the slew reads 26.5 ps, 3.5 ps fast, above the 2 ps floor (5% is 1.5 ps).
TEST(PinFitErrors, HandCalculation) {
  auto curve = straightCurve("B_1", 20, 30, 10, 4, 14, 5, kLadder);
  auto errors = rovit::fitErrorsAt(curve, 2.5, kBounds);
  EXPECT_NEAR(errors.delayPct, 0, 1e-9);
  EXPECT_NEAR(errors.slewSeconds, -3.5 * ps, 1e-18);
  EXPECT_NEAR(errors.slewPct, -3.5 / 30 * 100, 1e-9);
  EXPECT_NEAR(errors.slewRatio, 1.75, 1e-9);
  EXPECT_NEAR(errors.delayRatio, 0, 1e-9);
  EXPECT_NEAR(errors.ratio(), 1.75, 1e-9);
  // path 60 + 10 C ps against 80 ps: 85 ps at 2.5 fF, 6.25% slow
  EXPECT_NEAR(rovit::fitErrorsAt(withPath(curve, 80, 60, 10), 2.5, kBounds).pathPct, 6.25, 1e-9);
  EXPECT_NEAR(rovit::pathMatch(withPath(curve, 80, 60, 10)), 2.0, 1e-12);
}

// MINIMAX OF ONE STATE
// The errors over their bounds are 4 (C - 2.5) / 0.6 and 5 (C - 3.2) / 2. They balance where
// 6.6667 (C - 2.5) = 2.5 (3.2 - C), at C = 24.6667 / 9.1667 = 2.69091 fF, ratio 1.27273. The
// steep delay ratio holds the value near the delay's own match, 2.5 fF.
TEST(PinFitMinimax, DelayRatioBindsByHand) {
  auto curve = straightCurve("B_1", 20, 30, 10, 4, 14, 5, kLadder);
  auto fit = rovit::minimaxFit({curve}, kBounds);
  EXPECT_NEAR(fit.capacitance, 24.6666667 / 9.1666667, 1e-6);
  EXPECT_NEAR(fit.ratio, 1.272727, 1e-5);
  EXPECT_NEAR(fit.errors[0].delayRatio, fit.errors[0].slewRatio, 1e-9);
  EXPECT_LT(fit.capacitance - rovit::delayMatch(curve), rovit::slewMatch(curve) - fit.capacitance);
}

// Delay 60 + 8 C against 80 ps (3% = 2.4 ps) matches at 2.5 fF, slew 10 + 8 C against 40 ps
// (5% = 2 ps) at 3.75 fF. The ratios 8 (C - 2.5) / 2.4 and 8 (3.75 - C) / 2 balance at
// C = 3.18182 fF, nearer the slew's own match.
TEST(PinFitMinimax, SlewRatioBindsByHand) {
  auto curve = straightCurve("all", 80, 40, 60, 8, 10, 8, kLadder);
  auto fit = rovit::minimaxFit({curve}, kBounds);
  EXPECT_NEAR(fit.capacitance, (2.5 / 2.4 + 3.75 / 2) / (1 / 2.4 + 1 / 2.0), 1e-6);
  EXPECT_GT(fit.capacitance - rovit::delayMatch(curve), rovit::slewMatch(curve) - fit.capacitance);
}

// Two side states of one pin, in both orders: A_1 matches its delay at 2.5 fF and its slew at
// 3.4 fF, A_0 at 2.6 and 3.2 fF. A_1's own balance, 6.6667 (C - 2.5) = 2.5 (3.4 - C) at
// C = 2.74545 fF with ratio 1.63636, holds A_0's ratios below it (0.970 and 1.136), so it is the
// pin's value and A_1 is named whichever comes first
TEST(PinFitMinimax, UnequalStatesInBothOrders) {
  auto near = straightCurve("A_0", 20, 30, 9.6, 4, 14, 5, kLadder);
  auto far = straightCurve("A_1", 20, 30, 10, 4, 13, 5, kLadder);
  auto forward = rovit::minimaxFit({near, far}, kBounds);
  auto backward = rovit::minimaxFit({far, near}, kBounds);
  EXPECT_NEAR(forward.capacitance, 25.1666667 / 9.1666667, 1e-6);
  EXPECT_NEAR(backward.capacitance, forward.capacitance, 1e-12);
  EXPECT_NEAR(forward.ratio, 1.636364, 1e-5);
  EXPECT_NEAR(backward.ratio, forward.ratio, 1e-12);
  EXPECT_EQ(forward.binding, 1U);
  EXPECT_EQ(backward.binding, 0U);
  EXPECT_NEAR(forward.errors[0].delayRatio, 0.969697, 1e-5);
  EXPECT_NEAR(forward.errors[0].slewRatio, 1.136364, 1e-5);
  EXPECT_LT(rovit::minimaxFit({near}, kBounds).ratio, forward.ratio);
}

// One state's delay against the other's slew: B_1's delay ratio 6.6667 (C - 2) meets B_0's slew
// ratio 5 (3 - C) at C = 2.42857 fF, a crossing of two states' ratios, not of one state's own
TEST(PinFitMinimax, CrossingOfTwoStates) {
  auto b0 = straightCurve("B_0", 20, 30, 10, 4, 0, 10, kLadder);    // delay at 2.5 fF, slew at 3.0 fF
  auto b1 = straightCurve("B_1", 20, 30, 12, 4, 14, 5, kLadder);    // delay at 2.0 fF, slew at 3.2 fF
  for (const auto& states : {std::vector<EdgeCurve>{b0, b1}, std::vector<EdgeCurve>{b1, b0}}) {
    auto fit = rovit::minimaxFit(states, kBounds);
    EXPECT_NEAR(fit.capacitance, 28.3333333 / 11.6666667, 1e-6);
    EXPECT_NEAR(fit.ratio, 2.857143, 1e-5);
  }
  auto fit = rovit::minimaxFit({b0, b1}, kBounds);
  EXPECT_NEAR(fit.errors[1].delayRatio, fit.errors[0].slewRatio, 1e-9);
}

TEST(PinFitMinimax, KinkedLadderIsReadPieceByPiece) {
  // the slew bends at 3.0 fF, so the balance lies in another interval than a straight line gives
  auto curve = straightCurve("all", 20, 30, 10, 4, 14, 5, kLadder);
  for (auto& point : curve.ladder)
    if (point.capacitance > 3.0) point.slew += 3 * (point.capacitance - 3.0) * ps;
  auto fit = rovit::minimaxFit({curve}, kBounds);
  auto errors = rovit::fitErrorsAt(curve, fit.capacitance, kBounds);
  EXPECT_NEAR(errors.delayRatio, errors.slewRatio, 1e-9);
  for (double c = 1.5; c <= 4.0; c += 0.01) EXPECT_GE(rovit::fitErrorsAt(curve, c, kBounds).ratio(), fit.ratio - 1e-12);
}

TEST(PinFitMinimax, RefusesUnbracketedOrMissingStates) {
  EXPECT_THROW(rovit::minimaxFit({}, kBounds), rovit::Error);
  // the slew matches only at 4.2 fF, past the ladder's 4.0
  auto unbracketed = straightCurve("all", 20, 35, 10, 4, 14, 5, kLadder);
  EXPECT_THROW(rovit::minimaxFit({unbracketed}, kBounds), rovit::Error);
  auto bad = straightCurve("all", 20, 30, 10, 4, 14, 5, kLadder);
  bad.realDelay = 0;
  EXPECT_THROW(rovit::minimaxFit({bad}, kBounds), rovit::Error);
  EXPECT_THROW(rovit::minimaxFit({straightCurve("all", 20, 30, 10, 4, 14, 5, kLadder)}, FitBounds{0, 5, 2 * ps}),
               rovit::Error);
}

// PATH FIT
// Delay 10 + 4 C against 20 ps and slew 14 + 5 C against 27.5 ps (2 ps floor): the delay ratio is
// at most 0.9 from 2.365 to 2.635 fF, the slew ratio from 2.34 to 3.06 fF, so every capacitance
// from 2.365 to 2.635 fF keeps both within 0.9 of their bounds.
namespace {
EdgeCurve pathCurve(const std::string& state, double realPath, double path0, double pathPerFf) {
  return withPath(straightCurve(state, 20, 27.5, 10, 4, 14, 5, kLadder), realPath, path0, pathPerFf);
}
}  // namespace

TEST(PinFitPath, MatchInsideTheBoundsIsWritten) {
  auto fit = rovit::pathFit({pathCurve("all", 86, 60, 10)}, kBounds, 0.9);   // path matches at 2.6 fF
  EXPECT_TRUE(fit.pathFitted);
  EXPECT_NEAR(fit.capacitance, 2.6, 1e-9);
  EXPECT_NEAR(fit.errors[0].pathPct, 0, 1e-9);
  EXPECT_LT(fit.ratio, 0.9);
}

// The path matches at 2.8 fF, past the delay's 0.9: the value stops at 2.5 + 0.9 * 0.6 / 4 = 2.635
// fF, where the path reads (60 + 26.35 - 88) / 88 = -1.875%; a share of 0.5 stops it at 2.575 fF
TEST(PinFitPath, StopsAtTheShareOfTheDelayBound) {
  auto curve = pathCurve("all", 88, 60, 10);
  auto fit = rovit::pathFit({curve}, kBounds, 0.9);
  EXPECT_TRUE(fit.pathFitted);
  EXPECT_NEAR(fit.capacitance, 2.635, 1e-9);
  EXPECT_NEAR(fit.errors[0].pathPct, -1.875, 1e-9);
  EXPECT_NEAR(fit.errors[0].delayRatio, 0.9, 1e-9);
  EXPECT_NEAR(rovit::pathFit({curve}, kBounds, 0.5).capacitance, 2.575, 1e-9);
  EXPECT_NEAR(rovit::pathFit({curve}, kBounds, 1.0).capacitance, 2.65, 1e-9);
  EXPECT_THROW(rovit::pathFit({curve}, kBounds, 0), rovit::Error);
  EXPECT_THROW(rovit::pathFit({curve}, kBounds, 1.01), rovit::Error);
}

// Where no capacitance keeps both ratios within 0.9 (the slew needs 2.84 fF, the delay at most
// 2.635 fF), the value is the minimax of the ratios, as minimaxFit gives it
TEST(PinFitPath, FallsBackToTheMinimaxOutsideTheBounds) {
  auto curve = withPath(straightCurve("B_1", 20, 30, 10, 4, 14, 5, kLadder), 86, 60, 10);
  auto fit = rovit::pathFit({curve}, kBounds, 0.9);
  EXPECT_FALSE(fit.pathFitted);
  EXPECT_NEAR(fit.capacitance, rovit::minimaxFit({curve}, kBounds).capacitance, 1e-12);
  EXPECT_NEAR(fit.capacitance, 24.6666667 / 9.1666667, 1e-6);
}

// Two states whose path delays both match above the bounds' reach, at 3.0 and 2.9 fF: the value
// stops at 2.635 fF in either order, and the state with the larger error there binds, Y at
// (58 - 52.7) / 86 = 6.163% against X at (30 - 26.35) / 86 = 4.244%
TEST(PinFitPath, UnequalStatesInBothOrders) {
  auto x = pathCurve("X", 86, 56, 10);   // matches at 3.0 fF
  auto y = pathCurve("Y", 86, 28, 20);   // matches at 2.9 fF
  auto forward = rovit::pathFit({x, y}, kBounds, 0.9);
  auto backward = rovit::pathFit({y, x}, kBounds, 0.9);
  EXPECT_NEAR(forward.capacitance, 2.635, 1e-9);
  EXPECT_NEAR(backward.capacitance, 2.635, 1e-9);
  EXPECT_EQ(forward.binding, 1U);
  EXPECT_EQ(backward.binding, 0U);
  EXPECT_NEAR(forward.errors[1].pathPct, -6.1628, 1e-3);
  EXPECT_NEAR(forward.errors[0].pathPct, -4.2442, 1e-3);
  // below the bounds' reach, at 2.45 and 2.55 fF, the two errors balance between them
  auto low = pathCurve("L", 86, 61.5, 10), high = pathCurve("H", 86, 60.5, 10);
  for (const auto& states : {std::vector<EdgeCurve>{low, high}, std::vector<EdgeCurve>{high, low}})
    EXPECT_NEAR(rovit::pathFit(states, kBounds, 0.9).capacitance, 2.5, 1e-9);
}

TEST(PinFitPath, RefusesAnUnbracketedPath) {
  EXPECT_THROW(rovit::pathFit({pathCurve("all", 120, 60, 10)}, kBounds, 0.9), rovit::Error);
  EXPECT_THROW(rovit::pathFit({}, kBounds, 0.9), rovit::Error);
  auto bad = pathCurve("all", 86, 60, 10);
  bad.realPath = 0;
  EXPECT_THROW(rovit::pathFit({bad}, kBounds, 0.9), rovit::Error);
}

// LADDER AND EXTENSION
TEST(PinFitLadder, AroundAnEstimateAndExtendedByWholeBlocks) {
  std::vector<double> ratios{0.5, 1.0, 2.0};
  auto ladder = rovit::ladderAround(3, ratios);
  EXPECT_EQ(ladder, (std::vector<double>{1.5, 3, 6}));
  EXPECT_EQ(rovit::extendLadder(ladder, {true, false}, ratios), (std::vector<double>{0.375, 0.75, 1.5, 3, 6}));
  EXPECT_EQ(rovit::extendLadder(ladder, {false, true}, ratios), (std::vector<double>{1.5, 3, 6, 12, 24}));
  EXPECT_EQ(rovit::extendLadder(ladder, {true, true}, ratios).size(), 7U);
  EXPECT_EQ(rovit::extendLadder(ladder, {false, false}, ratios), ladder);
  EXPECT_THROW(rovit::ladderAround(0, ratios), rovit::Error);
  EXPECT_THROW(rovit::ladderAround(3, {1.0}), rovit::Error);
  EXPECT_THROW(rovit::ladderAround(3, {1.0, 1.0}), rovit::Error);
}

TEST(PinFitLadder, NeedsBelowOrAbove) {
  EXPECT_TRUE(rovit::ladderNeeds(straightCurve("all", 20, 30, 10, 4, 14, 5, kLadder)).brackets());
  auto path = rovit::ladderNeeds(withPath(straightCurve("all", 20, 30, 10, 4, 14, 5, kLadder), 110, 60, 10));
  EXPECT_TRUE(path.above);   // the path delay matches only at 5 fF
  EXPECT_FALSE(path.below);
  auto low = rovit::ladderNeeds(straightCurve("all", 15, 30, 10, 4, 14, 5, kLadder));   // delay at 1.25 fF
  EXPECT_TRUE(low.below);
  EXPECT_FALSE(low.above);
  auto high = rovit::ladderNeeds(straightCurve("all", 20, 40, 10, 4, 14, 5, kLadder));   // slew at 5.2 fF
  EXPECT_FALSE(high.below);
  EXPECT_TRUE(high.above);
  auto both = rovit::ladderNeeds(straightCurve("all", 15, 40, 10, 4, 14, 5, kLadder));
  EXPECT_TRUE(both.below && both.above);
}

namespace {

// A run of one state whose pin behaves like the straight lines above at any ladder
rovit::PinFitRun straightRun(const std::vector<double>& ladder, double realDelay, double realSlew) {
  rovit::PinFitRun run;
  run.rise.push_back(straightCurve("all", realDelay, realSlew, 10, 4, 14, 5, ladder));
  run.fall.push_back(straightCurve("all", realDelay, realSlew, 10, 4, 14, 5, ladder));
  return run;
}

}  // namespace

// A ladder that brackets neither capacitance (both lie above it) is extended, and fits once the
// extension brackets them
TEST(PinFit, ExtendsALadderThatBracketsNeither) {
  int runs = 0;
  auto fit = rovit::fitPin("tt sg13g2_nand3_1 A", 0.5, {0.7, 1.0, 1.3, 1.8}, 3, kBounds, [&](const auto& ladder) {
    ++runs;
    return straightRun(ladder, 20, 30);
  });
  // 0.35 to 0.9 fF, then 0.9 to 2.314 fF, then to 5.951 fF, which brackets 2.5 and 3.2
  EXPECT_EQ(runs, 3);
  EXPECT_EQ(fit.runs, 3);
  EXPECT_NEAR(fit.rise.capacitance, 24.6666667 / 9.1666667, 1e-6);
  EXPECT_NEAR(fit.fall.capacitance, 24.6666667 / 9.1666667, 1e-6);
  EXPECT_GE(fit.ladder.size(), 10U);
}

// Past the count of extensions the fit fails with the pin edge named
TEST(PinFit, FailsPastTheCountWithThePinEdgeNamed) {
  int runs = 0;
  try {
    rovit::fitPin("tt sg13g2_nand3_1 A", 0.5, {0.7, 1.0, 1.3, 1.8}, 1, kBounds, [&](const auto& ladder) {
      ++runs;
      return straightRun(ladder, 20, 30);
    });
    FAIL() << "a fit past its count of extensions passed";
  } catch (const rovit::Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("tt sg13g2_nand3_1 A"), std::string::npos) << message;
    EXPECT_NE(message.find("rising edge"), std::string::npos) << message;
    EXPECT_NE(message.find("above"), std::string::npos) << message;
  }
  EXPECT_EQ(runs, 2);
}

TEST(PinFit, RunOfAnotherLadderFails) {
  rovit::PinFitter fitter("tt sg13g2_nand3_1 A", 2.5, {0.7, 1.0, 1.3, 1.8}, 3, kBounds);
  EXPECT_THROW(fitter.accept(straightRun({1, 2, 3, 4}, 20, 30)), rovit::Error);
  EXPECT_THROW(fitter.result(), rovit::Error);
  rovit::PinFitRun empty;
  EXPECT_THROW(fitter.accept(empty), rovit::Error);
}
