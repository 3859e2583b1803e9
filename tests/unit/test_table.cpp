#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "common/error.hpp"
#include "liberty/table.hpp"

using rovit::Table;

namespace {

const double kInf = std::numeric_limits<double>::infinity();
const double kNaN = std::numeric_limits<double>::quiet_NaN();

// 1 + 2x + 3y + 5xy on index1 {0, 1, 3} and index2 {0, 2, 3}, with 4 added at the (3, 3) node
Table plane() {
  Table table;
  table.index1 = {0, 1, 3};
  table.index2 = {0, 2, 3};
  table.values = {{1, 7, 10}, {3, 19, 27}, {7, 43, 65}};
  return table;
}

Table square(double a, double b, double c, double d) {
  Table table;
  table.index1 = {0.1, 0.2};
  table.index2 = {1, 2};
  table.values = {{a, b}, {c, d}};
  return table;
}

}  // namespace

// VALIDATION
TEST(TableValidate, AcceptsWellFormedTable) {
  EXPECT_NO_THROW(plane().validate());
  EXPECT_NO_THROW(square(1, 2, 3, 4).validate());
}

TEST(TableValidate, IndexNeedsTwoPoints) {
  auto table = plane();
  table.index1 = {0};
  table.values = {{1, 7, 10}};
  EXPECT_THROW(table.validate(), rovit::Error);

  table = plane();
  table.index2 = {0};
  table.values = {{1}, {3}, {7}};
  EXPECT_THROW(table.validate(), rovit::Error);

  EXPECT_THROW(Table{}.validate(), rovit::Error);
}

TEST(TableValidate, IndexMustAscendStrictly) {
  auto table = plane();
  table.index1 = {0, 1, 1};
  EXPECT_THROW(table.validate(), rovit::Error);
  table.index1 = {0, 3, 1};
  EXPECT_THROW(table.validate(), rovit::Error);
  table.index1 = {0, 1, std::nextafter(1.0, 2.0)};
  EXPECT_NO_THROW(table.validate());

  table = plane();
  table.index2 = {3, 2, 0};
  EXPECT_THROW(table.validate(), rovit::Error);
  table.index2 = {0, kNaN, 3};
  EXPECT_THROW(table.validate(), rovit::Error);
}

TEST(TableValidate, ShapeMustMatchIndexes) {
  auto table = plane();
  table.values.pop_back();
  EXPECT_THROW(table.validate(), rovit::Error);

  table = plane();
  table.values[1].pop_back();
  EXPECT_THROW(table.validate(), rovit::Error);

  table = plane();
  table.values[2].push_back(1);
  EXPECT_THROW(table.validate(), rovit::Error);

  table = plane();
  table.values.push_back({1, 2, 3});
  EXPECT_THROW(table.validate(), rovit::Error);
}

TEST(TableValidate, ValuesMustBeFinite) {
  auto table = plane();
  table.values[1][1] = kNaN;
  EXPECT_THROW(table.validate(), rovit::Error);
  table.values[1][1] = kInf;
  EXPECT_THROW(table.validate(), rovit::Error);
  table.values[1][1] = -kInf;
  EXPECT_THROW(table.validate(), rovit::Error);
}

// INTERVAL LOOKUP
TEST(IntervalOf, InsideAndOnGridPoints) {
  std::vector<double> index = {0, 1, 3};
  EXPECT_EQ(rovit::intervalOf(index, 0), 0U);
  EXPECT_EQ(rovit::intervalOf(index, 0.5), 0U);
  EXPECT_EQ(rovit::intervalOf(index, std::nextafter(1.0, 0.0)), 0U);
  EXPECT_EQ(rovit::intervalOf(index, 1), 1U);
  EXPECT_EQ(rovit::intervalOf(index, 2), 1U);
  EXPECT_EQ(rovit::intervalOf(index, 3), 1U);
}

TEST(IntervalOf, OutsideRangeThrows) {
  std::vector<double> index = {0, 1, 3};
  EXPECT_THROW(rovit::intervalOf(index, std::nextafter(0.0, -1.0)), rovit::Error);
  EXPECT_THROW(rovit::intervalOf(index, std::nextafter(3.0, 4.0)), rovit::Error);
  EXPECT_THROW(rovit::intervalOf(index, kNaN), rovit::Error);
  EXPECT_THROW(rovit::intervalOf(index, kInf), rovit::Error);
}

TEST(IntervalOf, GarbledIndexThrows) {
  EXPECT_THROW(rovit::intervalOf({}, 0), rovit::Error);
  EXPECT_THROW(rovit::intervalOf({1}, 1), rovit::Error);
  EXPECT_THROW(rovit::intervalOf({0, 2, 1}, 0.5), rovit::Error);
  EXPECT_THROW(rovit::intervalOf({0, 0, 1}, 0.5), rovit::Error);
}

// BILINEAR INTERPOLATION
TEST(Bilinear, GridNodesReturnTableValues) {
  auto table = plane();
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 3; ++j)
      EXPECT_DOUBLE_EQ(rovit::bilinear(table, table.index1[i], table.index2[j]), table.values[i][j]);
}

TEST(Bilinear, OffGridInFirstCell) {
  // t = 0.5, u = 0.25 in the cell with corners 1, 7, 3, 19
  double expected = 0.5 * 0.75 * 1 + 0.5 * 0.75 * 3 + 0.5 * 0.25 * 7 + 0.5 * 0.25 * 19;
  EXPECT_DOUBLE_EQ(expected, 4.75);
  EXPECT_DOUBLE_EQ(rovit::bilinear(plane(), 0.5, 0.5), 4.75);
}

TEST(Bilinear, OffGridInLastIntervalOfBothAxes) {
  // t = (2.5 - 1) / 2 = 0.75 and u = (2.25 - 2) / 1 = 0.25 in the cell with corners 19, 27, 43, 65
  double expected = 0.25 * 0.75 * 19 + 0.75 * 0.75 * 43 + 0.25 * 0.25 * 27 + 0.75 * 0.25 * 65;
  EXPECT_DOUBLE_EQ(expected, 41.625);
  EXPECT_DOUBLE_EQ(rovit::bilinear(plane(), 2.5, 2.25), 41.625);

  // same point from the smooth part plus 4 * t * u from the irregular node
  EXPECT_DOUBLE_EQ(1 + 2 * 2.5 + 3 * 2.25 + 5 * 2.5 * 2.25 + 4 * 0.75 * 0.25, 41.625);
}

TEST(Bilinear, MixedCells) {
  // last index1 interval, first index2 interval: t = 0.5, u = 0.5, corners 3, 19, 7, 43
  EXPECT_DOUBLE_EQ(rovit::bilinear(plane(), 2, 1), (3 + 19 + 7 + 43) / 4.0);
  // first index1 interval, last index2 interval: t = 0.25, u = 0.5, corners 7, 10, 19, 27
  EXPECT_DOUBLE_EQ(rovit::bilinear(plane(), 0.25, 2.5), 0.75 * 0.5 * 7 + 0.75 * 0.5 * 10 + 0.25 * 0.5 * 19 +
                                                            0.25 * 0.5 * 27);
}

TEST(Bilinear, OnGridLines) {
  auto table = plane();
  EXPECT_DOUBLE_EQ(rovit::bilinear(table, 1, 2.5), 23);       // interior index1 line
  EXPECT_DOUBLE_EQ(rovit::bilinear(table, 2, 2), 31);         // interior index2 line
  EXPECT_DOUBLE_EQ(rovit::bilinear(table, 3, 2.5), 54);       // top index1 edge
  EXPECT_DOUBLE_EQ(rovit::bilinear(table, 2, 3), 46);         // top index2 edge
  EXPECT_DOUBLE_EQ(rovit::bilinear(table, 0, 1), 4);          // bottom index1 edge
  EXPECT_DOUBLE_EQ(rovit::bilinear(table, 0.5, 0), 2);        // bottom index2 edge
}

TEST(Bilinear, JustOutsideThrows) {
  auto table = plane();
  EXPECT_NO_THROW(rovit::bilinear(table, 3, 3));
  EXPECT_NO_THROW(rovit::bilinear(table, 0, 0));
  EXPECT_THROW(rovit::bilinear(table, std::nextafter(3.0, 4.0), 1), rovit::Error);
  EXPECT_THROW(rovit::bilinear(table, 1, std::nextafter(3.0, 4.0)), rovit::Error);
  EXPECT_THROW(rovit::bilinear(table, std::nextafter(0.0, -1.0), 1), rovit::Error);
  EXPECT_THROW(rovit::bilinear(table, 1, -1e-12), rovit::Error);
  EXPECT_THROW(rovit::bilinear(table, kNaN, 1), rovit::Error);
}

TEST(Bilinear, GarbledTableThrows) {
  auto table = plane();
  table.values[0].pop_back();
  EXPECT_THROW(rovit::bilinear(table, 0.5, 0.5), rovit::Error);
  EXPECT_THROW(rovit::bilinear(Table{}, 0, 0), rovit::Error);
}

// SLOWEST TABLE
TEST(SlowestPerPoint, PicksGreatestInEitherOrder) {
  auto first = square(1, 5, 3, 3);
  auto second = square(2, 4, 3, 1);
  auto slowest = rovit::slowestPerPoint({first, second});
  ASSERT_EQ(slowest.size(), 2U);
  ASSERT_EQ(slowest[0].size(), 2U);
  EXPECT_EQ(slowest[0][0], 1U);   // greatest last
  EXPECT_EQ(slowest[0][1], 0U);   // greatest first
  EXPECT_EQ(slowest[1][0], 0U);   // tie
  EXPECT_EQ(slowest[1][1], 0U);

  auto swapped = rovit::slowestPerPoint({second, first});
  EXPECT_EQ(swapped[0][0], 0U);
  EXPECT_EQ(swapped[0][1], 1U);
  EXPECT_EQ(swapped[1][0], 0U);
  EXPECT_EQ(swapped[1][1], 1U);
}

TEST(SlowestPerPoint, ThreeTablesAndTies) {
  auto slowest = rovit::slowestPerPoint({square(1, 9, 2, 2), square(1, 8, 5, 2), square(3, 9, 5, 1)});
  EXPECT_EQ(slowest[0][0], 2U);
  EXPECT_EQ(slowest[0][1], 0U);
  EXPECT_EQ(slowest[1][0], 1U);
  EXPECT_EQ(slowest[1][1], 0U);
}

TEST(SlowestPerPoint, SingleTable) {
  auto slowest = rovit::slowestPerPoint({plane()});
  for (const auto& row : slowest)
    for (auto k : row) EXPECT_EQ(k, 0U);
}

TEST(SlowestPerPoint, MismatchedOrEmptyThrows) {
  EXPECT_THROW(rovit::slowestPerPoint({}), rovit::Error);
  EXPECT_THROW(rovit::slowestPerPoint({square(1, 2, 3, 4), plane()}), rovit::Error);

  auto moved = square(1, 2, 3, 4);
  moved.index2 = {1, 2.5};
  EXPECT_THROW(rovit::slowestPerPoint({square(1, 2, 3, 4), moved}), rovit::Error);

  auto garbled = square(1, 2, 3, 4);
  garbled.values[1][1] = kNaN;
  EXPECT_THROW(rovit::slowestPerPoint({square(1, 2, 3, 4), garbled}), rovit::Error);
}

// MISS AND BOUND
TEST(MissOf, RelativeAndAbsolute) {
  auto over = rovit::missOf(110, 100);
  EXPECT_DOUBLE_EQ(over.relative, 0.1);
  EXPECT_DOUBLE_EQ(over.absolute, 10);

  auto under = rovit::missOf(90, 100);
  EXPECT_DOUBLE_EQ(under.relative, -0.1);
  EXPECT_DOUBLE_EQ(under.absolute, -10);

  // a negative delay: the model is 1 below the reference, so the relative miss is negative too
  auto negative = rovit::missOf(-3, -2);
  EXPECT_DOUBLE_EQ(negative.relative, -0.5);
  EXPECT_DOUBLE_EQ(negative.absolute, -1);

  auto exact = rovit::missOf(2, 2);
  EXPECT_EQ(exact.relative, 0);
  EXPECT_EQ(exact.absolute, 0);
}

TEST(MissOf, UnusableReferenceThrows) {
  EXPECT_THROW(rovit::missOf(1, 0), rovit::Error);
  EXPECT_THROW(rovit::missOf(1, kNaN), rovit::Error);
  EXPECT_THROW(rovit::missOf(1, kInf), rovit::Error);
  EXPECT_THROW(rovit::missOf(kNaN, 1), rovit::Error);
  EXPECT_NO_THROW(rovit::missOf(1, 1e-300));
}

TEST(WithinBound, PercentDominated) {
  // 5 % of 200 is 10, above the 1 absolute
  EXPECT_TRUE(rovit::withinBound(210, 200, 5, 1));
  EXPECT_TRUE(rovit::withinBound(190, 200, 5, 1));
  EXPECT_TRUE(rovit::withinBound(209.999, 200, 5, 1));
  EXPECT_FALSE(rovit::withinBound(210.001, 200, 5, 1));
  EXPECT_FALSE(rovit::withinBound(189.999, 200, 5, 1));
  EXPECT_TRUE(rovit::withinBound(-210, -200, 5, 1));
  EXPECT_FALSE(rovit::withinBound(-210.001, -200, 5, 1));
}

TEST(WithinBound, AbsoluteDominated) {
  // 5 % of 2 is 0.1, below the 0.5 absolute
  EXPECT_TRUE(rovit::withinBound(2.5, 2, 5, 0.5));
  EXPECT_TRUE(rovit::withinBound(1.5, 2, 5, 0.5));
  EXPECT_FALSE(rovit::withinBound(2.5001, 2, 5, 0.5));
  EXPECT_FALSE(rovit::withinBound(1.4999, 2, 5, 0.5));
  EXPECT_TRUE(rovit::withinBound(0.5, 0, 5, 0.5));
  EXPECT_FALSE(rovit::withinBound(0.5001, 0, 5, 0.5));
}

TEST(WithinBound, ZeroBoundNeedsExactMatch) {
  EXPECT_TRUE(rovit::withinBound(3, 3, 0, 0));
  EXPECT_FALSE(rovit::withinBound(std::nextafter(3.0, 4.0), 3, 0, 0));
}

TEST(WithinBound, GarbledInputThrows) {
  EXPECT_THROW(rovit::withinBound(kNaN, 1, 5, 0.1), rovit::Error);
  EXPECT_THROW(rovit::withinBound(1, kInf, 5, 0.1), rovit::Error);
  EXPECT_THROW(rovit::withinBound(1, 1, -1, 0.1), rovit::Error);
  EXPECT_THROW(rovit::withinBound(1, 1, 5, -0.1), rovit::Error);
  EXPECT_THROW(rovit::withinBound(1, 1, kNaN, 0.1), rovit::Error);
}
