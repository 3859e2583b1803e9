#include <cmath>

#include <gtest/gtest.h>

#include "analysis/secant.hpp"
#include "common/error.hpp"

using namespace rovit;

TEST(Secant, InterpolatesInTheTightestBracket) {
  // f(x) = 10 + 2x, seen at 0, 5 and 20; target 30 lies between 5 (20) and 20 (50)
  std::vector<SearchPoint> points{{20, 50}, {0, 10}, {5, 20}};
  EXPECT_DOUBLE_EQ(nextSecantGuess(points, 30, 0, 100), 10);
}

TEST(Secant, ExtrapolatesAboveAndBelowAndClamps) {
  std::vector<SearchPoint> points{{1, 12}, {2, 14}};
  EXPECT_DOUBLE_EQ(nextSecantGuess(points, 20, 0, 100), 5);     // by hand: 2 + (20 - 14) / 2
  EXPECT_DOUBLE_EQ(nextSecantGuess(points, 11, 0.1, 100), 0.5); // 1 + (11 - 12) / 2
  EXPECT_DOUBLE_EQ(nextSecantGuess(points, 1000, 0, 100), 100);
  EXPECT_DOUBLE_EQ(nextSecantGuess(points, -1000, 0.25, 100), 0.25);
}

TEST(Secant, OrderOfPointsDoesNotMatter) {
  std::vector<SearchPoint> a{{1, 3}, {4, 9}, {2, 5}};
  std::vector<SearchPoint> b{{2, 5}, {1, 3}, {4, 9}};
  EXPECT_DOUBLE_EQ(nextSecantGuess(a, 7, 0, 10), nextSecantGuess(b, 7, 0, 10));
  EXPECT_DOUBLE_EQ(nextSecantGuess(a, 7, 0, 10), 3);
}

TEST(Secant, RefusesBadInput) {
  EXPECT_THROW(nextSecantGuess({{1, 2}}, 3, 0, 1), Error);
  EXPECT_THROW(nextSecantGuess({{1, 2}, {2, 1}}, 1.5, 0, 10), Error);          // falls
  EXPECT_THROW(nextSecantGuess({{1, 2}, {1, 3}}, 2.5, 0, 10), Error);          // same x
  EXPECT_THROW(nextSecantGuess({{1, 2}, {2, NAN}}, 2.5, 0, 10), Error);
  EXPECT_THROW(nextSecantGuess({{1, 2}, {2, 3}}, 2.5, 10, 0), Error);
}

TEST(Secant, RelativeToleranceJustInsideAndJustPast) {
  EXPECT_TRUE(withinRelative(100.99, 100, 0.01));
  EXPECT_FALSE(withinRelative(101.01, 100, 0.01));
  EXPECT_TRUE(withinRelative(99.01, 100, 0.01));
  EXPECT_FALSE(withinRelative(98.99, 100, 0.01));
}
