#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "analysis/extremes.hpp"
#include "common/error.hpp"

using rovit::argmax;
using rovit::argmin;

// LEAST VALUE
TEST(Argmin, UnequalValuesInBothOrders) {
  EXPECT_EQ(argmin({1, 3}), 0U);
  EXPECT_EQ(argmin({3, 1}), 1U);
  EXPECT_EQ(argmin({0.4, -0.2, 0.1}), 1U);
  EXPECT_EQ(argmin({5}), 0U);
}

TEST(Argmin, TiePicksFirst) {
  EXPECT_EQ(argmin({2, 1, 1}), 1U);
  EXPECT_EQ(argmin({1, 2, 1}), 0U);
  EXPECT_EQ(argmin({0.0, -0.0}), 0U);
}

TEST(Argmin, NearlyEqualValuesStillDiffer) {
  double value = 1e-12;
  EXPECT_EQ(argmin({value, std::nextafter(value, 0.0)}), 1U);
}

TEST(Argmin, GarbledInputThrows) {
  EXPECT_THROW(argmin({}), rovit::Error);
  EXPECT_THROW(argmin({1, std::numeric_limits<double>::quiet_NaN()}), rovit::Error);
  EXPECT_THROW(argmin({std::numeric_limits<double>::quiet_NaN(), 1}), rovit::Error);
  EXPECT_THROW(argmin({1, -std::numeric_limits<double>::infinity()}), rovit::Error);
  EXPECT_THROW(argmin({std::numeric_limits<double>::infinity()}), rovit::Error);
}

// GREATEST VALUE
TEST(Argmax, UnequalValuesInBothOrders) {
  EXPECT_EQ(argmax({3, 1}), 0U);
  EXPECT_EQ(argmax({1, 3}), 1U);
  EXPECT_EQ(argmax({-0.4, -0.2, -0.3}), 1U);
  EXPECT_EQ(argmax({5}), 0U);
}

TEST(Argmax, TiePicksFirst) {
  EXPECT_EQ(argmax({1, 2, 2}), 1U);
  EXPECT_EQ(argmax({2, 1, 2}), 0U);
  EXPECT_EQ(argmax({-0.0, 0.0}), 0U);
}

TEST(Argmax, NearlyEqualValuesStillDiffer) {
  double value = 1e-12;
  EXPECT_EQ(argmax({value, std::nextafter(value, 1.0)}), 1U);
}

TEST(Argmax, GarbledInputThrows) {
  EXPECT_THROW(argmax({}), rovit::Error);
  EXPECT_THROW(argmax({1, std::numeric_limits<double>::quiet_NaN()}), rovit::Error);
  EXPECT_THROW(argmax({1, std::numeric_limits<double>::infinity()}), rovit::Error);
  EXPECT_THROW(argmax({-std::numeric_limits<double>::infinity(), 1}), rovit::Error);
}
