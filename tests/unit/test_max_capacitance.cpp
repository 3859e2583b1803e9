#include <gtest/gtest.h>

#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include "check/max_capacitance.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;
using rovit::MaxCapRun;

namespace {

constexpr double kMaxTransition = 2.5074;

MaxCapRun run(const std::string& pin, double rise, double fall) {
  MaxCapRun entry;
  entry.pin = pin;
  entry.state.label = pin + "_state";
  entry.state.sense = rovit::Sense::Negative;
  entry.point.riseTransition = rise;
  entry.point.fallTransition = fall;
  entry.point.cellRise = 1;
  entry.point.cellFall = 1;
  return entry;
}

}  // namespace

// BOUND
TEST(MaxCapacitance, TwoPercentInBothSigns) {
  for (auto [factor, pass] : {std::pair<double, bool>{1.0201, false}, {1.0199, true}, {0.9799, false}, {0.9801, true},
                              {1.0, true}}) {
    auto verdict = rovit::judgeMaxCapacitance({run("A", kMaxTransition * factor, 1.8)}, kMaxTransition, 2);
    EXPECT_EQ(verdict.pass, pass) << factor;
    EXPECT_NEAR(verdict.errorPct, (factor - 1) * 100, 1e-9) << factor;
  }
}

// EDGES
TEST(MaxCapacitance, SlowestOverBothEdgesInBothOrders) {
  auto fallSlow = rovit::judgeMaxCapacitance({run("A", 1.81, kMaxTransition)}, kMaxTransition, 2);
  EXPECT_TRUE(fallSlow.pass);
  EXPECT_FALSE(fallSlow.outputRise);
  EXPECT_DOUBLE_EQ(fallSlow.slowest, kMaxTransition);

  auto riseSlow = rovit::judgeMaxCapacitance({run("A", kMaxTransition, 1.81)}, kMaxTransition, 2);
  EXPECT_TRUE(riseSlow.pass);
  EXPECT_TRUE(riseSlow.outputRise);
}

// A check that read one edge only would pass these: the other edge is 3% too slow.
TEST(MaxCapacitance, SwappedEdgeFails) {
  auto fallTooSlow = rovit::judgeMaxCapacitance({run("A", kMaxTransition, kMaxTransition * 1.03)}, kMaxTransition, 2);
  EXPECT_FALSE(fallTooSlow.pass);
  EXPECT_FALSE(fallTooSlow.outputRise);
  EXPECT_NEAR(fallTooSlow.errorPct, 3, 1e-9);

  auto riseTooSlow = rovit::judgeMaxCapacitance({run("A", kMaxTransition * 1.03, kMaxTransition)}, kMaxTransition, 2);
  EXPECT_FALSE(riseTooSlow.pass);
  EXPECT_TRUE(riseTooSlow.outputRise);
}

TEST(MaxCapacitance, SlowestOverEveryRunInBothOrders) {
  std::vector<MaxCapRun> runs{run("A", 1.8, 2.3), run("B", 1.7, kMaxTransition * 1.025), run("C", 1.9, 2.4)};
  auto verdict = rovit::judgeMaxCapacitance(runs, kMaxTransition, 2);
  EXPECT_EQ(verdict.run, 1U);
  EXPECT_FALSE(verdict.pass);

  std::swap(runs[0], runs[1]);
  verdict = rovit::judgeMaxCapacitance(runs, kMaxTransition, 2);
  EXPECT_EQ(verdict.run, 0U);
  EXPECT_FALSE(verdict.pass);

  // the greatest of all, not the first run's
  std::vector<MaxCapRun> later{run("A", 2.0, kMaxTransition), run("B", 3.7, 1.8)};
  EXPECT_FALSE(rovit::judgeMaxCapacitance(later, kMaxTransition, 2).pass);
  EXPECT_EQ(rovit::judgeMaxCapacitance(later, kMaxTransition, 2).run, 1U);
}

TEST(MaxCapacitance, UnusableInputsFail) {
  EXPECT_THROW(rovit::judgeMaxCapacitance({}, kMaxTransition, 2), rovit::Error);
  EXPECT_THROW(rovit::judgeMaxCapacitance({run("A", 0, 1)}, kMaxTransition, 2), rovit::Error);
  EXPECT_THROW(rovit::judgeMaxCapacitance({run("A", 1, std::numeric_limits<double>::quiet_NaN())}, kMaxTransition, 2),
               rovit::Error);
  EXPECT_THROW(rovit::judgeMaxCapacitance({run("A", 1, 1)}, 0, 2), rovit::Error);
}

// mux2 and buf_8 never reach max_transition within their load index, so the writer gives the top
// of the index, where the slowest transition must stay below max_transition
TEST(MaxCapacitance, AtTheTopOfTheLoadIndexOnlyAnUpperBound) {
  for (auto [factor, pass] : {std::pair<double, bool>{1.0201, false}, {1.0199, true}, {1.0, true}, {0.70, true},
                              {0.05, true}}) {
    auto verdict = rovit::judgeMaxCapacitance({run("A", kMaxTransition * factor, 0.1)}, kMaxTransition, 2, true);
    EXPECT_EQ(verdict.pass, pass) << factor;
    EXPECT_NEAR(verdict.errorPct, (factor - 1) * 100, 1e-9) << factor;
  }
  // where a table reached max_transition, a slowest transition well below it still fails
  EXPECT_FALSE(rovit::judgeMaxCapacitance({run("A", kMaxTransition * 0.70, 1.2)}, kMaxTransition, 2).pass);
  EXPECT_FALSE(rovit::judgeMaxCapacitance({run("A", 1.2, kMaxTransition * 1.0201)}, kMaxTransition, 2, true).pass);
}

TEST(MaxCapacitance, GreatestIndexLoadOfTheTransitionTables) {
  auto text = rovit::readFile(fs::path(ROVIT_CASES_DIR) / "liberty" / "written_nand2.lib");
  EXPECT_THROW(rovit::greatestIndexLoad(rovit::readLibertyLibrary(text, "written_nand2.lib").cell("sg13g2_nand2_1")),
               rovit::Error);

  rovit::LibertyCell cell;
  cell.name = "sg13g2_buf_8";
  rovit::LibertyPin output;
  output.name = "X";
  rovit::LibertyTiming timing;
  timing.tables["cell_rise"] = {{0.0186, 2.5074}, {0.001, 3.0}};
  timing.tables["rise_transition"] = {{0.0186, 2.5074}, {0.001, 2.4}};
  timing.tables["fall_transition"] = {{0.0186, 2.5074}, {0.001, 1.44}};
  output.timings.push_back(timing);
  cell.pins.push_back(output);
  EXPECT_DOUBLE_EQ(rovit::greatestIndexLoad(cell), 2.4);
  std::swap(cell.pins[0].timings[0].tables["rise_transition"], cell.pins[0].timings[0].tables["fall_transition"]);
  EXPECT_DOUBLE_EQ(rovit::greatestIndexLoad(cell), 2.4);
}

// A positive state's output edges come from the same input edges, a negative state's from the others
TEST(MaxCapacitance, Xor2RowsNameTheInputEdgeOfEachState) {
  auto following = run("A", 2.41, 2.38);
  following.state.label = "B_0";
  following.state.sense = rovit::Sense::Positive;
  auto turning = run("A", 2.45, 2.36);
  turning.state.label = "B_1";
  auto csv = rovit::formatMaxCapCsv("ss_1p08V_m40C", "sg13g2_xor2_1", {following, turning}, 2.5074, 0.16, kMaxTransition);
  auto lines = rovit::splitOn(csv, '\n');
  ASSERT_GE(lines.size(), 5U);
  EXPECT_EQ(lines[0], "corner,cell,pin,state,input_edge,output_edge,slew,load,transition,max_transition,error_pct");
  EXPECT_EQ(lines[1].rfind("ss_1p08V_m40C,sg13g2_xor2_1,A,B_0,rise,rise,2.5074,0.16,2.41,2.5074,", 0), 0U) << lines[1];
  EXPECT_EQ(lines[2].rfind("ss_1p08V_m40C,sg13g2_xor2_1,A,B_0,fall,fall,2.5074,0.16,2.38,", 0), 0U) << lines[2];
  EXPECT_EQ(lines[3].rfind("ss_1p08V_m40C,sg13g2_xor2_1,A,B_1,fall,rise,2.5074,0.16,2.45,", 0), 0U) << lines[3];
  EXPECT_EQ(lines[4].rfind("ss_1p08V_m40C,sg13g2_xor2_1,A,B_1,rise,fall,2.5074,0.16,2.36,", 0), 0U) << lines[4];

  // the slowest is the negative state's rising output, made by a falling input
  auto verdict = rovit::judgeMaxCapacitance({following, turning}, kMaxTransition, 2);
  EXPECT_EQ(verdict.run, 1U);
  EXPECT_TRUE(verdict.outputRise);
  auto reversed = rovit::judgeMaxCapacitance({turning, following}, kMaxTransition, 2);
  EXPECT_EQ(reversed.run, 0U);
  EXPECT_DOUBLE_EQ(reversed.slowest, 2.45);
}

// LIBRARY
TEST(MaxCapacitance, SlowestIndexSlewOfEveryTable) {
  auto library = rovit::readLibertyLibrary(
      rovit::readFile(fs::path(ROVIT_CASES_DIR) / "liberty" / "written_nand2.lib"), "written_nand2.lib");
  EXPECT_DOUBLE_EQ(rovit::slowestIndexSlew(library.cell("sg13g2_nand2_1")), 3.1);

  rovit::LibertyCell bare;
  bare.name = "bare";
  EXPECT_THROW(rovit::slowestIndexSlew(bare), rovit::Error);
}
