#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <set>
#include <vector>

#include "analysis/curve.hpp"
#include "common/error.hpp"

using rovit::compareEnds;
using rovit::EndComparison;
using rovit::findInversionPoint;
using rovit::InversionKind;
using rovit::InversionPoint;
using rovit::WorseEnd;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kSpanTolerance = 0.01;  // C

// The default sweep: -40 to 120 C in 10 C steps, then 125 C.
std::vector<double> sweepTemps() {
  std::vector<double> temps;
  for (int temp = -40; temp <= 120; temp += 10) temps.push_back(temp);
  temps.push_back(125);
  return temps;
}

std::vector<double> sample(const std::function<double(double)>& delay) {
  std::vector<double> delays;
  for (double temp : sweepTemps()) delays.push_back(delay(temp));
  return delays;
}

// A bowl whose natural spline through the sweep temperatures is known in closed form: 100 + a (T - 33)^2 on
// [-30, 120], joined by cubics whose second derivative falls linearly to 0 at -40 and at 125. That function is
// itself a natural cubic spline on the sweep knots, so the spline through its samples is the function.
// With u = T + 40 on [-40, -30]: 100 + 5295.6667 a - 136 a u + (a / 30) u^3.
// With v = 125 - T on [120, 125]: 100 + 8455.6667 a - 179 a v + (a / 15) v^3.
double bowl(double a, double temp) {
  if (temp < -30) {
    double u = temp + 40;
    return 100 + a * (15887.0 / 3 - 136 * u + u * u * u / 30);
  }
  if (temp > 120) {
    double v = 125 - temp;
    return 100 + a * (25367.0 / 3 - 179 * v + v * v * v / 15);
  }
  return 100 + a * (temp - 33) * (temp - 33);
}

std::vector<double> bowlDelays(double a) {
  return sample([a](double temp) { return bowl(a, temp); });
}

bool allDiffer(const std::vector<double>& values) {
  return std::set<double>(values.begin(), values.end()).size() == values.size();
}

}  // namespace

// INVERSION POINT
TEST(InversionPoint, InteriorMinimum) {
  std::vector<double> delays = bowlDelays(0.001);
  ASSERT_TRUE(allDiffer(delays));
  InversionPoint point = findInversionPoint(sweepTemps(), delays, 0.001);
  EXPECT_EQ(point.kind, InversionKind::Interior);
  EXPECT_NEAR(point.temp, 33, 1e-6);
  EXPECT_NEAR(point.delay, 100, 1e-9);
  // 0.001 (T - 33)^2 <= 100 * 0.001 for |T - 33| <= 10.
  EXPECT_NEAR(point.spanLow, 23, kSpanTolerance);
  EXPECT_NEAR(point.spanHigh, 43, kSpanTolerance);
  EXPECT_GE(point.spanLow, 23 - 1e-9);  // the ends lie on the inside
  EXPECT_LE(point.spanHigh, 43 + 1e-9);
}

TEST(InversionPoint, ColdDelayJustPastTheResolution) {
  // The -40 C delay is 100 + 5295.6667 a, so it exceeds the minimum by 5.2956667% at a = 0.001.
  std::vector<double> delays = bowlDelays(0.001);
  double limit = (delays.front() - 100) / 100;
  EXPECT_NEAR(limit, 0.052956667, 1e-9);
  EXPECT_EQ(findInversionPoint(sweepTemps(), delays, limit * (1 - 1e-6)).kind, InversionKind::Interior);
  InversionPoint within = findInversionPoint(sweepTemps(), delays, limit * (1 + 1e-6));
  EXPECT_EQ(within.kind, InversionKind::None);
  EXPECT_NEAR(within.temp, 33, 1e-6);  // the minimum stays where it is; only the verdict changes
  EXPECT_EQ(within.spanLow, -40);
}

TEST(InversionPoint, FlatBottomSpansSeveralGridPoints) {
  // 0.0001 (T - 33)^2 <= 0.1 for |T - 33| <= sqrt(1000) = 31.6228: the grid points 10 to 60 lie inside.
  std::vector<double> delays = bowlDelays(0.0001);
  ASSERT_TRUE(allDiffer(delays));
  InversionPoint point = findInversionPoint(sweepTemps(), delays, 0.001);
  EXPECT_EQ(point.kind, InversionKind::Interior);  // -40 C: 100.5296 > 100.1
  EXPECT_NEAR(point.temp, 33, 1e-6);
  EXPECT_NEAR(point.spanLow, 33 - std::sqrt(1000.0), kSpanTolerance);
  EXPECT_NEAR(point.spanHigh, 33 + std::sqrt(1000.0), kSpanTolerance);
}

TEST(InversionPoint, InteriorMinimumWithinResolutionOfColdEndIsNone) {
  // At a = 0.000015 the -40 C delay is 100.0794, within 0.1% of 100; the span reaches -40 C and ends at
  // 33 + sqrt(0.1 / 0.000015) = 114.6497.
  std::vector<double> delays = bowlDelays(0.000015);
  ASSERT_TRUE(allDiffer(delays));
  EXPECT_NEAR(delays.front(), 100.07943500, 1e-8);
  InversionPoint point = findInversionPoint(sweepTemps(), delays, 0.001);
  EXPECT_EQ(point.kind, InversionKind::None);
  EXPECT_NEAR(point.temp, 33, 1e-6);
  EXPECT_NEAR(point.delay, 100, 1e-9);
  EXPECT_EQ(point.spanLow, -40);
  EXPECT_NEAR(point.spanHigh, 33 + std::sqrt(0.1 / 0.000015), kSpanTolerance);
}

TEST(InversionPoint, MinimumAtColdEndIsNone) {
  // A straight line is reproduced by the spline: 100 + 0.05 (T + 40) <= 100.1 up to -38 C.
  std::vector<double> delays = sample([](double temp) { return 100 + 0.05 * (temp + 40); });
  InversionPoint point = findInversionPoint(sweepTemps(), delays, 0.001);
  EXPECT_EQ(point.kind, InversionKind::None);
  EXPECT_EQ(point.temp, -40);
  EXPECT_NEAR(point.delay, 100, 1e-12);
  EXPECT_EQ(point.spanLow, -40);
  EXPECT_NEAR(point.spanHigh, -38, kSpanTolerance);
}

TEST(InversionPoint, MinimumAtHotEndIsWholeRange) {
  // 100 + 0.05 (125 - T) <= 100.1 from 123 C on, across the half-width last interval.
  std::vector<double> delays = sample([](double temp) { return 100 + 0.05 * (125 - temp); });
  InversionPoint point = findInversionPoint(sweepTemps(), delays, 0.001);
  EXPECT_EQ(point.kind, InversionKind::WholeRange);
  EXPECT_EQ(point.temp, 125);
  EXPECT_NEAR(point.delay, 100, 1e-12);
  EXPECT_NEAR(point.spanLow, 123, kSpanTolerance);
  EXPECT_EQ(point.spanHigh, 125);
}

TEST(InversionPoint, EqualGridMinimaFirstWins) {
  // 100 + 1e-6 (T - 20)^2 (T - 60)^2 is 100 at 20 C and at 60 C and 100.16 at 40 C.
  std::vector<double> delays =
      sample([](double temp) { return 100 + 1e-6 * std::pow((temp - 20) * (temp - 60), 2); });
  ASSERT_EQ(delays[6], delays[10]);
  InversionPoint point = findInversionPoint(sweepTemps(), delays, 0.001);
  EXPECT_EQ(point.kind, InversionKind::Interior);
  EXPECT_GT(point.temp, 10);
  EXPECT_LT(point.temp, 30);
  EXPECT_LE(point.delay, 100);
  EXPECT_GT(point.spanLow, 10);
  EXPECT_LT(point.spanHigh, 40);  // the span stops at the bump and does not take in the second basin
}

TEST(InversionPoint, GarbledInputThrows) {
  std::vector<double> temps = sweepTemps();
  std::vector<double> delays = bowlDelays(0.001);
  EXPECT_THROW(findInversionPoint({}, {}, 0.001), rovit::Error);
  EXPECT_THROW(findInversionPoint(temps, {}, 0.001), rovit::Error);
  EXPECT_THROW(findInversionPoint(temps, std::vector<double>(delays.begin(), delays.end() - 1), 0.001), rovit::Error);
  EXPECT_THROW(findInversionPoint({-40, 125}, {101, 100}, 0.001), rovit::Error);

  std::vector<double> garbled = delays;
  garbled[5] = kNaN;
  EXPECT_THROW(findInversionPoint(temps, garbled, 0.001), rovit::Error);
  garbled[5] = kInf;
  EXPECT_THROW(findInversionPoint(temps, garbled, 0.001), rovit::Error);
  garbled[5] = 0;
  EXPECT_THROW(findInversionPoint(temps, garbled, 0.001), rovit::Error);
  garbled[5] = -100;
  EXPECT_THROW(findInversionPoint(temps, garbled, 0.001), rovit::Error);

  std::vector<double> badTemps = temps;
  badTemps[3] = kNaN;
  EXPECT_THROW(findInversionPoint(badTemps, delays, 0.001), rovit::Error);
  badTemps[3] = badTemps[2];
  EXPECT_THROW(findInversionPoint(badTemps, delays, 0.001), rovit::Error);

  EXPECT_THROW(findInversionPoint(temps, delays, 0), rovit::Error);
  EXPECT_THROW(findInversionPoint(temps, delays, -0.001), rovit::Error);
  EXPECT_THROW(findInversionPoint(temps, delays, kNaN), rovit::Error);
  EXPECT_THROW(findInversionPoint(temps, delays, kInf), rovit::Error);
}

TEST(InversionPoint, KindNames) {
  EXPECT_EQ(rovit::inversionKindName(InversionKind::None), "none");
  EXPECT_EQ(rovit::inversionKindName(InversionKind::Interior), "interior");
  EXPECT_EQ(rovit::inversionKindName(InversionKind::WholeRange), "whole_range");
}

// WORSE END
TEST(CompareEnds, UnequalEndsInBothOrders) {
  EndComparison cold = compareEnds(105, 100, 0.001);
  EXPECT_EQ(cold.worse, WorseEnd::Cold);
  EXPECT_EQ(cold.cold, 105);
  EXPECT_EQ(cold.hot, 100);
  EXPECT_NEAR(cold.differencePct, 5, 1e-12);
  EXPECT_EQ(rovit::worseEndName(cold, -40, 125), "-40 C");

  EndComparison hot = compareEnds(100, 105, 0.001);
  EXPECT_EQ(hot.worse, WorseEnd::Hot);
  EXPECT_NEAR(hot.differencePct, -100.0 * 5 / 105, 1e-12);
  EXPECT_EQ(rovit::worseEndName(hot, -40, 125), "125 C");
  EXPECT_EQ(rovit::worseEndName(hot, -40, 150), "150 C");
}

TEST(CompareEnds, TieJustInsideAndJustOutsideTheResolution) {
  // |cold - hot| / hot against 0.001 with hot = 100: the limit is a difference of 0.1 ps.
  EXPECT_EQ(compareEnds(100.0999, 100, 0.001).worse, WorseEnd::Tie);
  EXPECT_EQ(compareEnds(100.1001, 100, 0.001).worse, WorseEnd::Cold);
  EXPECT_EQ(compareEnds(99.9001, 100, 0.001).worse, WorseEnd::Tie);
  EXPECT_EQ(compareEnds(99.8999, 100, 0.001).worse, WorseEnd::Hot);
  EXPECT_EQ(compareEnds(100, 100, 0.001).worse, WorseEnd::Tie);

  EndComparison tie = compareEnds(100.05, 100, 0.001);
  EXPECT_EQ(tie.cold, 100.05);  // both values are kept
  EXPECT_EQ(tie.hot, 100);
  EXPECT_NEAR(tie.differencePct, 0.05, 1e-9);
  EXPECT_EQ(rovit::worseEndName(tie, -40, 125), "tie");
}

TEST(CompareEnds, GarbledInputThrows) {
  EXPECT_THROW(compareEnds(0, 100, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(100, 0, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(-100, 100, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(100, -100, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(kNaN, 100, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(100, kNaN, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(kInf, 100, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(100, kInf, 0.001), rovit::Error);
  EXPECT_THROW(compareEnds(100, 101, 0), rovit::Error);
  EXPECT_THROW(compareEnds(100, 101, -0.001), rovit::Error);
  EXPECT_THROW(compareEnds(100, 101, kNaN), rovit::Error);
  EXPECT_THROW(compareEnds(100, 101, kInf), rovit::Error);
}
