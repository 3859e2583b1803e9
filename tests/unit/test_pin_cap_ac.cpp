#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "check/pin_cap_ac.hpp"
#include "common/error.hpp"

using rovit::meanCapacitance;

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();
const double kInf = std::numeric_limits<double>::infinity();

}  // namespace

// MEAN CAPACITANCE
TEST(MeanCapacitance, UnevenBiasGrid) {
  // trapezoids 0.5 * (2 + 4) * 0.5 = 1.5 and 0.5 * (4 + 4) * 1 = 4 over a 1.5 V swing
  EXPECT_DOUBLE_EQ(meanCapacitance({0, 0.5, 1.5}, {2, 4, 4}), (1.5 + 4) / 1.5);

  // the same samples on an even grid weigh the first interval equally: (1.5 + 2) / 1
  EXPECT_DOUBLE_EQ(meanCapacitance({0, 0.5, 1.0}, {2, 4, 4}), 3.5);
}

TEST(MeanCapacitance, OffsetSwingAndConstant) {
  // 0.5 * (1 + 3) * 0.2 = 0.4 over 0.2 V
  EXPECT_DOUBLE_EQ(meanCapacitance({1.0, 1.2}, {1, 3}), 2);
  EXPECT_DOUBLE_EQ(meanCapacitance({0, 0.3, 0.4, 1.08}, {3e-15, 3e-15, 3e-15, 3e-15}), 3e-15);
}

TEST(MeanCapacitance, SinglePointThrows) {
  EXPECT_THROW(meanCapacitance({0.6}, {2}), rovit::Error);
  EXPECT_THROW(meanCapacitance({}, {}), rovit::Error);
}

TEST(MeanCapacitance, UnequalLengthsThrow) {
  EXPECT_THROW(meanCapacitance({0, 0.5, 1.5}, {2, 4}), rovit::Error);
  EXPECT_THROW(meanCapacitance({0, 0.5}, {2, 4, 4}), rovit::Error);
}

TEST(MeanCapacitance, NonAscendingBiasThrows) {
  EXPECT_THROW(meanCapacitance({0, 1.5, 0.5}, {2, 4, 4}), rovit::Error);
  EXPECT_THROW(meanCapacitance({0, 0.5, 0.5}, {2, 4, 4}), rovit::Error);
  EXPECT_THROW(meanCapacitance({1.5, 0.5, 0}, {2, 4, 4}), rovit::Error);
}

TEST(MeanCapacitance, NotFiniteThrows) {
  EXPECT_THROW(meanCapacitance({0, 0.5, 1.5}, {2, kNaN, 4}), rovit::Error);
  EXPECT_THROW(meanCapacitance({0, kNaN, 1.5}, {2, 4, 4}), rovit::Error);
  EXPECT_THROW(meanCapacitance({kNaN, 0.5, 1.5}, {2, 4, 4}), rovit::Error);
  EXPECT_THROW(meanCapacitance({0, 0.5, 1.5}, {2, 4, kInf}), rovit::Error);
}
