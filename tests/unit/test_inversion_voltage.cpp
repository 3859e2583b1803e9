#include <gtest/gtest.h>

#include <cmath>

#include <string>
#include <vector>

#include "check/inversion_check.hpp"
#include "common/error.hpp"
#include "sweep/curve_error.hpp"
#include "sweep/inversion_voltage.hpp"

using namespace rovit;

namespace {

std::string header() { return std::string(kInversionVoltageCsvHeader) + "\n"; }

const char* const kFalling = "sg13g2_nand3_1,tt,rise,falling,1.08,1.20,+12.3870,-55.6140,1.10185,2.012,0.117,-566.70,0.1000,10\n";
const char* const kNone = "sg13g2_nand3_1,ff,fall,none,0.90,1.65,+154.2000,+0.5000,,,,,0.1000,\n";

void expectParseError(const std::string& body, const std::string& part) {
  try {
    parseInversionVoltageCsv(header() + body, "inversion_voltage.csv");
    ADD_FAILURE() << "no Error for:\n" << body;
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

}  // namespace

// ROW FROM A BISECTION
TEST(InversionVoltageRow, HandCalculatedUncertaintyAndSlope) {
  // g falls from +12 ps at 1.08 V to -48 ps at 1.20 V: -500 ps/V, root at 1.104 V
  SignChange scan{1, 1.08, 1.20, 12, -48};
  Bisection bisection(1.08, 1.20, 12, -48, 1e-5);
  for (int k = 0; k < 10; ++k) {
    double mid = bisection.midpoint();
    bisection.update(mid, 12 - 500 * (mid - 1.08));
  }
  auto row = inversionVoltageRow("sg13g2_nand3_1", "tt", "rise", scan, bisection, 1000, 0.001);
  EXPECT_EQ(row.signChange, "falling");
  EXPECT_NEAR(row.voltage, 1.104, 1e-6);
  EXPECT_NEAR(row.slope, -500, 1e-9);
  // resolution 1 ps (0.1% of 1000 ps) over 500 ps/V is 2 mV, above the 0.117 mV bracket
  EXPECT_NEAR(row.uncertaintyMv, 2.0, 1e-9);
  EXPECT_NEAR(row.bracketMv, 0.12 / 1024 * 1e3, 0.02);
  EXPECT_EQ(row.steps, 10);
  EXPECT_DOUBLE_EQ(row.resolutionPct, 0.1);
}

TEST(InversionVoltageRow, RisingGIsNamedRising) {
  SignChange scan{0, 0.90, 1.08, -30, 6};
  Bisection bisection(0.90, 1.08, -30, 6, 1e-5);
  auto row = inversionVoltageRow("sg13g2_nand3_1", "ff", "rise", scan, bisection, 700, 0.001);
  EXPECT_EQ(row.signChange, "rising");
  // no step taken: the root is the secant through the scan ends, 0.90 + 30/200 V
  EXPECT_NEAR(row.voltage, 1.05, 1e-12);
  EXPECT_NEAR(row.uncertaintyMv, 180, 1e-9);
  EXPECT_THROW(inversionVoltageRow("sg13g2_nand3_1", "ff", "rise", scan, bisection, 0, 0.001), Error);
}

// CSV
TEST(InversionVoltageCsv, WritesAndReadsBack) {
  InversionVoltageRow found;
  found.cell = "sg13g2_nand3_1";
  found.process = "tt";
  found.edge = "rise";
  found.signChange = "falling";
  found.supplyLow = 1.08;
  found.supplyHigh = 1.2;
  found.gLow = 12.387;
  found.gHigh = -55.614;
  found.voltage = 1.101853;
  found.uncertaintyMv = 2.0123;
  found.bracketMv = 0.1172;
  found.slope = -566.7;
  found.resolutionPct = 0.1;
  found.steps = 10;
  InversionVoltageRow none = found;
  none.process = "ff";
  none.edge = "fall";
  none.signChange = "none";
  none.supplyLow = 0.9;
  none.supplyHigh = 1.65;
  none.gLow = 154.2;
  none.gHigh = 0.5;
  auto text = formatInversionVoltageCsv({found, none});
  EXPECT_EQ(text, header() + kFalling + kNone);
  auto rows = parseInversionVoltageCsv(text, "inversion_voltage.csv");
  ASSERT_EQ(rows.size(), 2U);
  EXPECT_DOUBLE_EQ(rows[0].voltage, 1.10185);
  EXPECT_TRUE(rows[0].found());
  EXPECT_FALSE(rows[1].found());
}

TEST(InversionVoltageCsv, GarbledInputFails) {
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find("1.10185"), 7, "1.1O185"), "inversion voltage");
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find("1.10185"), 7, ""), "inversion voltage");
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find("1.10185"), 7, "1.25000"), "outside its bracket");
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find("falling"), 7, "rising"), "does not fit");
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find("falling"), 7, "fallen"), "unknown sign change");
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find(",rise,"), 6, ",mean,"), "unknown edge");
  expectParseError(std::string(kFalling).replace(std::string(kFalling).find(",10\n"), 4, ",11\n"), "bisection steps");
  expectParseError(std::string(kNone).replace(std::string(kNone).find(",,,,"), 4, ",1.2,1,1,1"), "voltage field");
  expectParseError(std::string(kNone).replace(std::string(kNone).find("+0.5000"), 7, "-0.5000"), "changes sign");
  expectParseError("sg13g2_nand3_1,tt,rise,falling,1.08\n", "fields");
  expectParseError("", "no inversion voltage rows");
  EXPECT_THROW(parseInversionVoltageCsv(std::string(kFalling), "inversion_voltage.csv"), Error);
}

TEST(GPointCsv, RowsAsWritten) {
  auto text = formatGPointCsv({{"sg13g2_nand3_1", "tt", "rise", 1.14, 880.12, 902.33, "bisection"}});
  EXPECT_EQ(text, std::string(kGPointCsvHeader) + "\nsg13g2_nand3_1,tt,rise,1.14000,880.1200,902.3300,-22.2100,bisection\n");
}

// DIRECT CHECK
TEST(InversionJudgement, WithinAndJustPastTheResolutionInBothOrders) {
  // 0.1% of the mean 1000 ps is 1 ps
  EXPECT_TRUE(judgeInversionVoltage(1000.5, 999.5, 0.1).pass);
  EXPECT_TRUE(judgeInversionVoltage(999.5, 1000.5, 0.1).pass);
  auto colder = judgeInversionVoltage(1000.51, 999.49, 0.1);
  EXPECT_FALSE(colder.pass);
  EXPECT_NEAR(colder.differencePs, 1.02, 1e-9);
  EXPECT_NEAR(colder.boundPs, 1.0, 1e-12);
  auto hotter = judgeInversionVoltage(999.49, 1000.51, 0.1);
  EXPECT_FALSE(hotter.pass);
  EXPECT_NEAR(hotter.differencePs, -1.02, 1e-9);
}

TEST(InversionJudgement, BadInputFails) {
  EXPECT_THROW(judgeInversionVoltage(0, 1000, 0.1), Error);
  EXPECT_THROW(judgeInversionVoltage(1000, -1, 0.1), Error);
  EXPECT_THROW(judgeInversionVoltage(1000, 1000, 0), Error);
  EXPECT_THROW(judgeInversionVoltage(NAN, 1000, 0.1), Error);
}

// SPLINE AGAINST DIRECT RUNS
TEST(CurveError, HandCalculatedOnAStraightCurve) {
  // a natural spline through a straight line is that line: 1000 + 2 T ps
  std::vector<double> temps{-40, -10, 20, 50, 80, 110, 120, 125, 150};
  std::vector<double> delays;
  for (double t : temps) delays.push_back(1000 + 2 * t);
  delays.back() = 5000;   // 150 C lies outside the models' range and must not bend the spline
  auto rows = curveErrors("sg13g2_nand3_1", "ss", 1.08, "rise", temps, delays, {5, 122.5}, {1009.0, 1246.0}, 0.001);
  ASSERT_EQ(rows.size(), 2U);
  EXPECT_NEAR(rows[0].spline, 1010, 1e-9);
  EXPECT_NEAR(rows[0].errorPct, (1010 - 1009.0) / 1009.0 * 100, 1e-9);
  EXPECT_NEAR(rows[1].spline, 1245, 1e-9);
  EXPECT_NEAR(rows[1].errorPct, -1.0 / 1246 * 100, 1e-9);
  EXPECT_DOUBLE_EQ(rows[1].resolutionPct, 0.1);
}

TEST(CurveError, MissJustPastTheResolutionInBothSigns) {
  std::vector<double> temps{-40, -10, 20, 50, 80, 110, 125};
  std::vector<double> delays(temps.size(), 1000);
  auto rows = curveErrors("sg13g2_nand3_1", "tt", 1.2, "fall", temps, delays, {-35, 5, 45, 85},
                          {1000.0 / 1.00099, 1000.0 / 1.00101, 1000.0 / 0.99901, 1000.0 / 0.99899}, 0.001);
  EXPECT_FALSE(rows[0].miss());
  EXPECT_TRUE(rows[1].miss());
  EXPECT_FALSE(rows[2].miss());
  EXPECT_TRUE(rows[3].miss());
  EXPECT_GT(rows[1].errorPct, 0);
  EXPECT_LT(rows[3].errorPct, 0);
}

TEST(CurveError, BadInputFails) {
  std::vector<double> temps{-40, -10, 20, 50, 80, 110, 125};
  std::vector<double> delays(temps.size(), 1000);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, delays, {20}, {1000}, 0.001), Error);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, delays, {-40}, {1000}, 0.001), Error);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, delays, {130}, {1000}, 0.001), Error);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, delays, {5}, {0}, 0.001), Error);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, delays, {5, 45}, {1000}, 0.001), Error);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, {1000, 1000}, {5}, {1000}, 0.001), Error);
  EXPECT_THROW(curveErrors("c", "tt", 1.2, "rise", temps, delays, {5}, {1000}, 0), Error);
}

TEST(CurveError, RowsAsWritten) {
  CurveErrorRow row{"sg13g2_nand3_1", "ss", 1.08, "rise", 122.5, 1105.221, 1105.303, -0.00741866, 0.1};
  EXPECT_EQ(formatCurveErrorCsv({row}),
            std::string(kCurveErrorCsvHeader) + "\nsg13g2_nand3_1,ss,1.08,rise,122.5,1105.2210,1105.3030,-0.0074,0.1000,no\n");
}
