#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <vector>

#include "analysis/bisection.hpp"
#include "common/error.hpp"

using namespace rovit;

namespace {

// Runs a bisection to the end on g, as the sweep does with chain decks
Bisection solve(double low, double high, const std::function<double(double)>& g, int steps = 10) {
  Bisection bisection(low, high, g(low), g(high), 1e-5);
  for (int k = 0; k < steps && bisection.canStep(); ++k) {
    double mid = bisection.midpoint();
    bisection.update(mid, g(mid));
  }
  return bisection;
}

}  // namespace

// SIGN CHANGES
TEST(SignChanges, FindsEachPairOnce) {
  std::vector<double> supplies{0.90, 1.08, 1.20, 1.32, 1.35};
  auto changes = findSignChanges(supplies, {40, 12, -55, -3, 8});
  ASSERT_EQ(changes.size(), 2U);
  EXPECT_EQ(changes[0].index, 1U);
  EXPECT_DOUBLE_EQ(changes[0].low, 1.08);
  EXPECT_DOUBLE_EQ(changes[0].high, 1.20);
  EXPECT_DOUBLE_EQ(changes[0].gLow, 12);
  EXPECT_DOUBLE_EQ(changes[0].gHigh, -55);
  EXPECT_EQ(changes[1].index, 3U);
  EXPECT_DOUBLE_EQ(changes[1].gHigh, 8);
}

TEST(SignChanges, NoneWhereGKeepsItsSign) {
  EXPECT_TRUE(findSignChanges({0.9, 1.2, 1.65}, {5, 1, 0.01}).empty());
  EXPECT_TRUE(findSignChanges({0.9, 1.2, 1.65}, {-5, -1, -0.01}).empty());
}

TEST(SignChanges, ZeroCountsAsNegative) {
  EXPECT_EQ(findSignChanges({0.9, 1.2}, {1, 0}).size(), 1U);
  EXPECT_TRUE(findSignChanges({0.9, 1.2}, {-1, 0}).empty());
}

TEST(SignChanges, BadInputFails) {
  EXPECT_THROW(findSignChanges({0.9, 1.2}, {1}), Error);
  EXPECT_THROW(findSignChanges({0.9}, {1}), Error);
  EXPECT_THROW(findSignChanges({1.2, 0.9}, {1, -1}), Error);
  EXPECT_THROW(findSignChanges({0.9, 1.2}, {1, NAN}), Error);
}

// BISECTION
TEST(Bisection, FindsTheRootOfAFallingG) {
  auto g = [](double v) { return -400 * (v - 1.1234) - 900 * (v - 1.1234) * (v - 1.1234); };
  auto bisection = solve(1.08, 1.20, g);
  EXPECT_EQ(bisection.steps(), 10);
  EXPECT_NEAR(bisection.width(), 0.12 / 1024, 2e-5);
  EXPECT_NEAR(bisection.root(), 1.1234, 1e-5);
  EXPECT_LE(bisection.low(), 1.1234);
  EXPECT_GE(bisection.high(), 1.1234);
}

TEST(Bisection, FindsTheRootOfARisingG) {
  auto g = [](double v) { return 300 * (v - 0.9731); };
  auto bisection = solve(0.90, 1.08, g);
  EXPECT_NEAR(bisection.root(), 0.9731, 1e-6);
  EXPECT_GT(bisection.gHigh(), 0);
  EXPECT_LE(bisection.gLow(), 0);
}

TEST(Bisection, MidpointsAreRoundedToTheQuantum) {
  Bisection bisection(1.08, 1.20, 10, -10, 1e-5);
  for (int k = 0; k < 10; ++k) {
    double mid = bisection.midpoint();
    EXPECT_NEAR(mid * 1e5, std::round(mid * 1e5), 1e-6);
    bisection.update(mid, k % 2 ? 1.0 : -1.0);
  }
}

TEST(Bisection, StopsAtTheQuantum) {
  Bisection bisection(1.0, 1.00004, 1, -1, 1e-5);
  int steps = 0;
  while (bisection.canStep()) {
    bisection.update(bisection.midpoint(), -1);
    ++steps;
  }
  EXPECT_LE(steps, 2);
  EXPECT_THROW(bisection.update(bisection.midpoint(), -1), Error);
}

TEST(Bisection, GWithoutSignChangeFails) {
  EXPECT_THROW(Bisection(1.08, 1.20, 3, 1, 1e-5), Error);
  EXPECT_THROW(Bisection(1.08, 1.20, -3, -1, 1e-5), Error);
  EXPECT_THROW(Bisection(1.08, 1.20, -3, 0, 1e-5), Error);
}

TEST(Bisection, BadBracketFails) {
  EXPECT_THROW(Bisection(1.20, 1.08, 3, -1, 1e-5), Error);
  EXPECT_THROW(Bisection(1.08, 1.08, 3, -1, 1e-5), Error);
  EXPECT_THROW(Bisection(1.08, 1.20, NAN, -1, 1e-5), Error);
  EXPECT_THROW(Bisection(1.08, 1.20, 3, -1, 0), Error);
  EXPECT_THROW(Bisection(1.08, 1.20, 3, -1, 0.05), Error);
}

TEST(Bisection, UpdateAwayFromTheMidpointFails) {
  Bisection bisection(1.08, 1.20, 3, -1, 1e-5);
  EXPECT_THROW(bisection.update(1.10, 1), Error);
  EXPECT_THROW(bisection.update(bisection.midpoint(), NAN), Error);
}

// UNCERTAINTY
TEST(InversionUncertainty, TakesTheLargerInBothOrders) {
  // 0.8 ps over 400 ps/V is 2 mV, against a 0.12 mV bracket
  EXPECT_NEAR(inversionUncertainty(0.12e-3, 0.8, -400), 2e-3, 1e-12);
  // a bracket of 5 mV is the larger
  EXPECT_NEAR(inversionUncertainty(5e-3, 0.8, 400), 5e-3, 1e-12);
}

TEST(InversionUncertainty, BadInputFails) {
  EXPECT_THROW(inversionUncertainty(-1e-3, 0.8, 400), Error);
  EXPECT_THROW(inversionUncertainty(1e-3, 0, 400), Error);
  EXPECT_THROW(inversionUncertainty(1e-3, 0.8, 0), Error);
  EXPECT_THROW(inversionUncertainty(1e-3, 0.8, NAN), Error);
}
