#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "common/error.hpp"
#include "sweep/csv.hpp"

using namespace rovit;

namespace {

std::vector<SweepRow> sample() {
  return {
      {"sg13g2_nand3_1", "ss", 1.08, -40, "rise", 1021.4375, false},
      {"sg13g2_nand3_1", "ss", 1.08, -40, "fall", 998.25, false},
      {"sg13g2_nand3_1", "ss", 1.08, -40, "mean", 1009.84375, false},
      {"sg13g2_nand3_1", "ff", 1.2, 150, "rise", 712.5, true},
  };
}

std::string header() { return std::string(kSweepCsvHeader) + "\n"; }

void expectError(const std::string& text, const std::string& part) {
  try {
    parseSweepCsv(text, "sweep.csv");
    ADD_FAILURE() << "no Error for:\n" << text;
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

}  // namespace

// WRITER
TEST(SweepCsv, HeaderNamesEveryColumnWithItsUnit) {
  EXPECT_EQ(std::string(kSweepCsvHeader), "cell,process,supply_V,temperature_C,edge,delay_ps,kind,model_range");
  EXPECT_NE(std::string(kInversionCsvHeader).find("inversion_point_C"), std::string::npos);
  EXPECT_NE(std::string(kInversionCsvHeader).find("resolution_pct"), std::string::npos);
}

TEST(SweepCsv, RowsAsWritten) {
  auto text = formatSweepCsv(sample());
  EXPECT_EQ(text, header() +
                      "sg13g2_nand3_1,ss,1.08,-40,rise,1021.4375,measured,inside\n"
                      "sg13g2_nand3_1,ss,1.08,-40,fall,998.2500,measured,inside\n"
                      "sg13g2_nand3_1,ss,1.08,-40,mean,1009.8438,summary of both edges,inside\n"
                      "sg13g2_nand3_1,ff,1.20,150,rise,712.5000,measured,extrapolation of the models\n");
}

TEST(SweepCsv, RoundTrip) {
  auto rows = parseSweepCsv(formatSweepCsv(sample()), "sweep.csv");
  ASSERT_EQ(rows.size(), 4U);
  EXPECT_EQ(rows[0].cell, "sg13g2_nand3_1");
  EXPECT_EQ(rows[1].edge, "fall");
  EXPECT_DOUBLE_EQ(rows[1].delay, 998.25);
  EXPECT_DOUBLE_EQ(rows[0].supply, 1.08);
  EXPECT_DOUBLE_EQ(rows[0].temp, -40);
  EXPECT_TRUE(rows[3].extrapolated);
  EXPECT_FALSE(rows[2].extrapolated);
}

TEST(SweepCsv, InversionRow) {
  InversionRow row{"sg13g2_nand3_1", "ss", 1.08, "rise", "interior", 52.25, 1001.5, 41.5, 63.0, "-40 C",
                   1021.4, 1008.2, 1.3093, 0.1};
  auto text = formatInversionCsv({row});
  EXPECT_EQ(text, std::string(kInversionCsvHeader) +
                      "\nsg13g2_nand3_1,ss,1.08,rise,interior,52.25,1001.5000,41.50,63.00,-40 C,1021.4000,1008.2000,"
                      "+1.3093,0.1000\n");
}

// GARBLED INPUT
TEST(SweepCsv, EmptyOrHeaderOnlyFails) {
  expectError("", "header");
  expectError(header(), "no sweep rows");
}

TEST(SweepCsv, WrongHeaderFails) {
  expectError("cell,process,supply,temperature,edge,delay,kind,model_range\nx,ss,1,20,rise,1,measured,inside\n",
              "header");
}

TEST(SweepCsv, FieldCountFails) {
  expectError(header() + "sg13g2_nand3_1,ss,1.08,-40,rise,1021.4,measured\n", "fields");
  expectError(header() + "sg13g2_nand3_1,ss,1.08,-40,rise,1021.4,measured,inside,\n", "fields");
}

TEST(SweepCsv, UnreadableNumberFails) {
  expectError(header() + "sg13g2_nand3_1,ss,1.08,-40,rise,10x21.4,measured,inside\n", "delay");
  expectError(header() + "sg13g2_nand3_1,ss,1.08,-40,rise,nan,measured,inside\n", "delay");
  expectError(header() + "sg13g2_nand3_1,ss,,-40,rise,1021.4,measured,inside\n", "supply");
}

TEST(SweepCsv, UnknownEdgeOrMismatchedLabelFails) {
  expectError(header() + "sg13g2_nand3_1,ss,1.08,-40,up,1021.4,measured,inside\n", "edge");
  expectError(header() + "sg13g2_nand3_1,ss,1.08,-40,mean,1021.4,measured,inside\n", "kind");
  expectError(header() + "sg13g2_nand3_1,ss,1.08,150,rise,1021.4,measured,inside\n", "model range");
  expectError(header() + "sg13g2_nand3_1,ss,1.08,125,rise,1021.4,measured,extrapolation of the models\n", "model range");
}
