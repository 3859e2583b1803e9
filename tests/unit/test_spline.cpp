#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <utility>
#include <vector>

#include "analysis/spline.hpp"
#include "common/error.hpp"

using rovit::NaturalSpline;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr double kInf = std::numeric_limits<double>::infinity();

// Four points whose values all differ, the last interval half as wide as the others, like 120 to 125 C.
// Natural ends, M0 = M3 = 0; with h = 10, 10, 5 the tridiagonal system for the second derivatives is
//   40 M1 + 10 M2 = 6 ((2 - 1) / 10 - (1 - 3) / 10) = 1.8
//   10 M1 + 30 M2 = 6 ((6 - 2) / 5 - (2 - 1) / 10) = 4.2
// so M1 = 3/275 and M2 = 3/22. On [x_i, x_i+1] with h = x_i+1 - x_i,
//   S(x) = M_i (x_i+1 - x)^3 / 6h + M_i+1 (x - x_i)^3 / 6h + (y_i / h - M_i h / 6)(x_i+1 - x)
//          + (y_i+1 / h - M_i+1 h / 6)(x - x_i).
NaturalSpline handSpline() { return NaturalSpline({100, 110, 120, 125}, {3, 1, 2, 6}); }

constexpr double kTight = 1e-12;

}  // namespace

// VALUES
TEST(NaturalSpline, ReproducesKnots) {
  NaturalSpline spline = handSpline();
  EXPECT_NEAR(spline.value(100), 3, kTight);
  EXPECT_NEAR(spline.value(110), 1, kTight);
  EXPECT_NEAR(spline.value(120), 2, kTight);
  EXPECT_NEAR(spline.value(125), 6, kTight);
}

TEST(NaturalSpline, OffGridInOrdinaryIntervals) {
  NaturalSpline spline = handSpline();
  // S(105) = (3/275)(125)/60 + 0.3 * 5 + (0.1 - 1/55) * 5 = 85/44
  EXPECT_NEAR(spline.value(105), 85.0 / 44, kTight);
  // S(115) = (3/275)(125)/60 + (3/22)(125)/60 + (0.1 - 1/55) * 5 + (0.2 - 5/22) * 5 = 51/88, below both knots
  EXPECT_NEAR(spline.value(115), 51.0 / 88, kTight);
}

TEST(NaturalSpline, OffGridInHalfWidthLastInterval) {
  NaturalSpline spline = handSpline();
  // S(122) = (3/22)(27)/30 + (0.4 - 5/44) * 3 + 1.2 * 2 = 186/55
  EXPECT_NEAR(spline.value(122), 186.0 / 55, kTight);
  // S(124) = (3/22)(1)/30 + (0.4 - 5/44) * 1 + 1.2 * 4 = 56/11
  EXPECT_NEAR(spline.value(124), 56.0 / 11, kTight);
}

TEST(NaturalSpline, Derivative) {
  NaturalSpline spline = handSpline();
  // S'(x) = M1 (x - 100)^2 / 20 - 0.3 + (0.1 - M1 * 10 / 6) on the first interval; at 105 that is -9/44.
  EXPECT_NEAR(spline.derivative(105), -9.0 / 44, kTight);
  // At the knot 100: -0.3 + 0.1 - M1 * 10 / 6 = -12/55.
  EXPECT_NEAR(spline.derivative(100), -12.0 / 55, kTight);
}

// MINIMUM IN AN INTERVAL
TEST(NaturalSpline, InteriorMinimum) {
  NaturalSpline spline = handSpline();
  // On [110, 120], t = x - 110: S'(t) = (69/11000) t^2 + (3/275) t - 9/55, zero at t = (-20 + 10 sqrt(142)) / 23.
  double t = (-20 + 10 * std::sqrt(142.0)) / 23;
  std::vector<double> stationary = spline.stationaryPointsIn(1);
  ASSERT_EQ(stationary.size(), 1U);
  EXPECT_NEAR(stationary[0], 110 + t, 1e-9);

  NaturalSpline::Extreme minimum = spline.minimumIn(1);
  EXPECT_NEAR(minimum.x, 114.31146751644043, 1e-9);
  EXPECT_NEAR(minimum.y, 0.56345582028890055, kTight);
  EXPECT_LT(minimum.y, spline.value(minimum.x - 0.01));
  EXPECT_LT(minimum.y, spline.value(minimum.x + 0.01));
}

TEST(NaturalSpline, MonotoneIntervalsHaveMinimumAtAnEnd) {
  NaturalSpline spline = handSpline();
  // Falling on [100, 110]: S'' runs from 0 to M1 > 0 and S'(110) = M1 * 10 / 2 - 0.2 - M1 * 10 / 6 = -9/55,
  // so S' < 0 throughout and the minimum is the right end.
  EXPECT_TRUE(spline.stationaryPointsIn(0).empty());
  NaturalSpline::Extreme falling = spline.minimumIn(0);
  EXPECT_EQ(falling.x, 110);
  EXPECT_NEAR(falling.y, 1, kTight);
  // Rising on [120, 125] (the half-width interval): S'' runs from M2 > 0 to 0 and S'(120) = 63/110 > 0,
  // so the minimum is the left end.
  EXPECT_TRUE(spline.stationaryPointsIn(2).empty());
  NaturalSpline::Extreme rising = spline.minimumIn(2);
  EXPECT_EQ(rising.x, 120);
  EXPECT_NEAR(rising.y, 2, kTight);
}

TEST(NaturalSpline, StraightLineHasNoStationaryPoint) {
  NaturalSpline rising({0, 1, 2, 3}, {1, 2, 3, 4});
  for (std::size_t i = 0; i < 3; ++i) EXPECT_TRUE(rising.stationaryPointsIn(i).empty());
  EXPECT_EQ(rising.minimumIn(1).x, 1);
  NaturalSpline falling({0, 1, 2, 3}, {4, 3, 2, 1});
  EXPECT_EQ(falling.minimumIn(1).x, 2);
  EXPECT_NEAR(falling.value(2.5), 1.5, kTight);
}

// COPIES
TEST(NaturalSpline, CopiesAndMovesKeepTheirOwnState) {
  NaturalSpline assigned({0, 1, 2}, {5, 6, 8});
  NaturalSpline moved({0, 1, 2}, {5, 6, 8});
  {
    NaturalSpline original = handSpline();
    NaturalSpline copied(original);
    assigned = original;
    moved = std::move(copied);
    EXPECT_NEAR(original.value(122), 186.0 / 55, kTight);
  }
  EXPECT_NEAR(assigned.value(122), 186.0 / 55, kTight);
  EXPECT_NEAR(moved.value(105), 85.0 / 44, kTight);
  NaturalSpline moveConstructed(std::move(assigned));
  EXPECT_NEAR(moveConstructed.value(115), 51.0 / 88, kTight);
  assigned = moveConstructed;  // a moved-from spline takes a new value
  EXPECT_NEAR(assigned.value(124), 56.0 / 11, kTight);
  NaturalSpline& self = assigned;
  assigned = self;
  EXPECT_NEAR(assigned.value(124), 56.0 / 11, kTight);
}

// GARBLED INPUT
TEST(NaturalSpline, GarbledPointsThrow) {
  EXPECT_THROW(NaturalSpline({}, {}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, 1, 2}, {1, 2}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, 1}, {1, 2}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, 1, 1}, {1, 2, 3}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, 2, 1}, {1, 2, 3}), rovit::Error);
  EXPECT_THROW(NaturalSpline({2, 1, 0}, {1, 2, 3}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, kNaN, 2}, {1, 2, 3}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, 1, 2}, {1, kNaN, 3}), rovit::Error);
  EXPECT_THROW(NaturalSpline({0, 1, 2}, {1, 2, kInf}), rovit::Error);
  EXPECT_THROW(NaturalSpline({-kInf, 1, 2}, {1, 2, 3}), rovit::Error);
}

TEST(NaturalSpline, OutsideTheRangeThrows) {
  NaturalSpline spline = handSpline();
  EXPECT_THROW(spline.value(99.999), rovit::Error);
  EXPECT_THROW(spline.value(125.001), rovit::Error);
  EXPECT_THROW(spline.value(kNaN), rovit::Error);
  EXPECT_THROW(spline.derivative(126), rovit::Error);
  EXPECT_THROW(spline.derivative(kNaN), rovit::Error);
  EXPECT_THROW(spline.minimumIn(3), rovit::Error);
  EXPECT_THROW(spline.stationaryPointsIn(3), rovit::Error);
  EXPECT_THROW(spline.minimumIn(static_cast<std::size_t>(-1)), rovit::Error);
}
