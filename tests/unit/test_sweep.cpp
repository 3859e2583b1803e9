#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "sweep/sweep.hpp"

using namespace rovit;

namespace {

std::vector<double> sweepTemps(bool with150) {
  std::vector<double> temps;
  for (int celsius = -40; celsius <= 120; celsius += 10) temps.push_back(celsius);
  temps.push_back(125);
  if (with150) temps.push_back(150);
  return temps;
}

// 1000 ps plus 0.01 ps per square degree about 50 C
std::vector<double> bowl(const std::vector<double>& temps) {
  std::vector<double> delays;
  for (double temp : temps) delays.push_back(1000 + 0.01 * (temp - 50) * (temp - 50));
  return delays;
}

}  // namespace

TEST(AnalyseCurve, BowlAgainstHandValues) {
  auto temps = sweepTemps(false);
  auto row = analyseCurve("sg13g2_nand3_1", "ss", 1.08, "rise", temps, bowl(temps), 0.001);
  EXPECT_EQ(row.inversion, "interior");
  EXPECT_NEAR(row.point, 50, 0.5);
  EXPECT_NEAR(row.minimum, 1000, 0.05);
  // 1000 ps * 0.001 = 0.01 ps * dT^2 gives dT = 10 C either side
  EXPECT_NEAR(row.spanLow, 40, 0.3);
  EXPECT_NEAR(row.spanHigh, 60, 0.3);
  // -40 C: 1000 + 0.01 * 90^2 = 1081 ps; 125 C: 1000 + 0.01 * 75^2 = 1056.25 ps
  EXPECT_EQ(row.worseEnd, "-40 C");
  EXPECT_DOUBLE_EQ(row.coldDelay, 1081);
  EXPECT_DOUBLE_EQ(row.hotDelay, 1056.25);
  EXPECT_NEAR(row.differencePct, (1081 - 1056.25) / 1056.25 * 100, 1e-9);
  EXPECT_DOUBLE_EQ(row.resolutionPct, 0.1);
  EXPECT_EQ(row.cell, "sg13g2_nand3_1");
  EXPECT_EQ(row.edge, "rise");
}

TEST(AnalyseCurve, PointsAbove125CStayOutOfTheAnalysis) {
  auto temps = sweepTemps(true);
  auto delays = bowl(temps);
  delays.back() = 1.0;  // a 150 C point far below everything else
  auto row = analyseCurve("sg13g2_nand3_1", "ss", 1.08, "fall", temps, delays, 0.001);
  EXPECT_EQ(row.inversion, "interior");
  EXPECT_NEAR(row.point, 50, 0.5);
  EXPECT_DOUBLE_EQ(row.hotDelay, 1056.25);
}

TEST(AnalyseCurve, HotEndWorseAndTies) {
  auto temps = sweepTemps(false);
  std::vector<double> rising;
  for (double temp : temps) rising.push_back(800 + 0.3 * (temp + 40));
  auto row = analyseCurve("sg13g2_nand3_1", "tt", 1.2, "rise", temps, rising, 0.001);
  EXPECT_EQ(row.inversion, "none");
  EXPECT_DOUBLE_EQ(row.point, -40);
  EXPECT_EQ(row.worseEnd, "125 C");

  // ends 0.09% apart tie at 0.1%, and 0.11% apart do not
  std::vector<double> flat(temps.size(), 1000);
  for (std::size_t i = 0; i < temps.size(); ++i) flat[i] += 0.001 * (temps[i] - 40) * (temps[i] - 40);
  flat.front() = flat.back() * 1.0009;
  EXPECT_EQ(analyseCurve("c", "tt", 1.2, "fall", temps, flat, 0.001).worseEnd, "tie");
  flat.front() = flat.back() * 1.0011;
  EXPECT_EQ(analyseCurve("c", "tt", 1.2, "fall", temps, flat, 0.001).worseEnd, "-40 C");
}

TEST(AnalyseCurve, CurveWithoutEitherEndFails) {
  auto temps = sweepTemps(false);
  auto delays = bowl(temps);
  temps.pop_back();
  delays.pop_back();
  EXPECT_THROW(analyseCurve("c", "tt", 1.2, "rise", temps, delays, 0.001), Error);
  temps = sweepTemps(false);
  delays = bowl(temps);
  temps.erase(temps.begin());
  delays.erase(delays.begin());
  EXPECT_THROW(analyseCurve("c", "tt", 1.2, "rise", temps, delays, 0.001), Error);
  EXPECT_THROW(analyseCurve("c", "tt", 1.2, "rise", sweepTemps(false), {1, 2, 3}, 0.001), Error);
}

// SWEEP SECTION AND FILTERS
namespace {

Kit realKit() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return Kit::open(root);
}

Study goodStudy() { return loadStudy(std::filesystem::path(ROVIT_CASES_DIR) / "study" / "good.toml"); }

}  // namespace

TEST(RunSweep, StudyWithoutSweepSectionFails) {
  auto study = goodStudy();
  study.sweep.reset();
  PoolOptions options;
  try {
    runSweep(study, realKit(), options, "decks", {});
    ADD_FAILURE() << "no Error";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("no [sweep] section"), std::string::npos) << error.what();
  }
}

TEST(RunSweep, FilterOutsideTheSweepFails) {
  PoolOptions options;
  EXPECT_THROW(runSweep(goodStudy(), realKit(), options, "decks", {{"sg13g2_a21oi_1"}, {}}), Error);
  EXPECT_THROW(runSweep(goodStudy(), realKit(), options, "decks", {{}, {1.08}}), Error);
}
