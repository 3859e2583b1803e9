#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <string>

#include "common/error.hpp"
#include "liberty/grids.hpp"

using rovit::Grid;

namespace {

// Values that need all 17 digits to come back unchanged
std::map<std::string, Grid> grids() {
  return {
      {"sg13g2_nand3_1", {{0.0186, 0.1 / 3, 0.0747, 0.2240000000000001, 1.3}, {0.0009, 0.004, 0.008, 2.0 / 7}}},
      {"sg13g2_a21oi_1", {{0.0186, std::nextafter(0.05, 1.0), 1.3}, {1e-4, 0.0031}}},
  };
}

std::string section(const std::string& slews, const std::string& loads) {
  return "[sg13g2_inv_1]\nslews = " + slews + "\nloads = " + loads + "\n";
}

}  // namespace

// ROUND TRIP
TEST(Grids, RoundTripIsExact) {
  auto text = rovit::formatGrids(grids());
  auto back = rovit::parseGrids(text, "grids.toml");
  ASSERT_EQ(back.size(), 2U);
  for (const auto& [cell, grid] : grids()) {
    ASSERT_TRUE(back.count(cell)) << cell;
    ASSERT_EQ(back.at(cell).slews.size(), grid.slews.size());
    ASSERT_EQ(back.at(cell).loads.size(), grid.loads.size());
    for (std::size_t i = 0; i < grid.slews.size(); ++i) EXPECT_EQ(back.at(cell).slews[i], grid.slews[i]) << cell;
    for (std::size_t j = 0; j < grid.loads.size(); ++j) EXPECT_EQ(back.at(cell).loads[j], grid.loads[j]) << cell;
  }
  EXPECT_EQ(rovit::formatGrids(back), text);
}

TEST(Grids, ReadsWholeNumbers) {
  auto back = rovit::parseGrids(section("[1, 2]", "[0.5, 3]"), "grids.toml");
  EXPECT_EQ(back.at("sg13g2_inv_1").slews, (std::vector<double>{1, 2}));
}

// GARBLED FILES
TEST(Grids, OnePointAxisThrows) {
  EXPECT_NO_THROW(rovit::parseGrids(section("[0.01, 0.2]", "[0.001, 0.05]"), "grids.toml"));
  EXPECT_THROW(rovit::parseGrids(section("[0.01]", "[0.001, 0.05]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[0.01, 0.2]", "[0.05]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[]", "[0.001, 0.05]"), "grids.toml"), rovit::Error);
}

TEST(Grids, NonAscendingAxisThrows) {
  EXPECT_THROW(rovit::parseGrids(section("[0.2, 0.01]", "[0.001, 0.05]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[0.01, 0.2]", "[0.001, 0.05, 0.05]"), "grids.toml"), rovit::Error);
}

TEST(Grids, NonNumberThrows) {
  EXPECT_THROW(rovit::parseGrids(section("[0.01, \"0.2\"]", "[0.001, 0.05]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[0.01, 0.2]", "[0.001, nan]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[nan, 0.2]", "[0.001, 0.05]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[0.01, inf]", "[0.001, 0.05]"), "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids(section("[0.01, 0.2]", "\"0.001, 0.05\""), "grids.toml"), rovit::Error);
}

TEST(Grids, MissingOrGarbledThrows) {
  EXPECT_THROW(rovit::parseGrids("", "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids("# no cells\n", "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids("[sg13g2_inv_1]\nslews = [0.01, 0.2]\n", "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids("slews = [0.01, 0.2]\n", "grids.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseGrids("[sg13g2_inv_1\nslews = [0.01, 0.2]\n", "grids.toml"), rovit::Error);
}
