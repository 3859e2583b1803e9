#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/pin_in_place.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/chain_deck.hpp"
#include "deck/in_place_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/characterize.hpp"
#include "liberty/function.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"
#include "test_support.hpp"

namespace fs = std::filesystem;
using rovit::PinCapRow;
using rovit::PinPlaceResult;

namespace {

std::string caseText() {
  return rovit::readFile(fs::path(ROVIT_CASES_DIR) / "pin_in_place" / "pin_capacitance.csv");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto position = text.find(from);
  if (position == std::string::npos) throw std::logic_error("case lacks " + from);
  return text.replace(position, from.size(), to);
}

std::string errorOf(const std::string& text) {
  try {
    rovit::parsePinCapacitanceCsv(text, "pin_capacitance.csv");
  } catch (const rovit::Error& error) {
    return error.what();
  }
  return "";
}

const rovit::PinArcs& nand3A() {
  static const auto arcs = rovit::deriveArcs(rovit::BoolFunction::parse("!(A*B*C)"), {"A", "B", "C"});
  return arcs.front();
}

const rovit::PinPlaceBounds kBounds{3, 5, 2};

// Delays and slews in ps
PinPlaceResult result(double delayReal, double delayLumped, double slewReal = 100, double slewLumped = 100) {
  PinPlaceResult entry;
  entry.corner = "tt_1p20V_25C";
  entry.cell = "sg13g2_inv_1";
  entry.pin = "A";
  entry.edge = "rise";
  entry.delayRealPs = delayReal;
  entry.delayLumpedPs = delayLumped;
  entry.slewRealPs = slewReal;
  entry.slewLumpedPs = slewLumped;
  return entry;
}

PinPlaceResult judged(PinPlaceResult entry) {
  rovit::judgePinPlace(entry, kBounds);
  return entry;
}

// A judged pin edge of a cell at a corner point, left out of the written library or not
PinPlaceResult edgeOf(const std::string& corner, const std::string& cell, const std::string& edge, bool leftOut,
                      double slewLumped) {
  auto entry = result(100, 101, 100, slewLumped);
  entry.corner = corner;
  entry.cell = cell;
  entry.edge = edge;
  entry.leftOut = leftOut;
  return judged(entry);
}

const rovit::LibertyLibrary& writtenNand2() {
  static const auto library = rovit::readLibertyLibrary(
      rovit::readFile(fs::path(ROVIT_CASES_DIR) / "liberty" / "written_nand2.lib"), "written_nand2.lib");
  return library;
}

}  // namespace

// PIN CHOICE
TEST(PinInPlace, ChainPinElseFirstInput) {
  rovit::StudyCell a21oi{"sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", "study", 1, true, "A1", 175, 174};
  EXPECT_EQ(rovit::inPlacePin(a21oi, {"Y", "A1", "A2", "B1", "VDD", "VSS"}), "A1");
  a21oi.chainPin = "B1";
  EXPECT_EQ(rovit::inPlacePin(a21oi, {"Y", "A1", "A2", "B1", "VDD", "VSS"}), "B1");
  rovit::StudyCell nand2{"sg13g2_nand2_1", "Y", "!(A*B)", "mapping", 1, true, "", 0, 0};
  EXPECT_EQ(rovit::inPlacePin(nand2, {"Y", "A", "B", "VDD", "VSS"}), "A");
  rovit::StudyCell inv{"sg13g2_inv_1", "Y", "!A", "mapping", 1, true, "", 0, 0};
  EXPECT_EQ(rovit::inPlacePin(inv, {"Y", "A", "VDD", "VSS"}), "A");
  a21oi.chainPin = "C";
  EXPECT_THROW(rovit::inPlacePin(a21oi, {"Y", "A1", "A2", "B1", "VDD", "VSS"}), rovit::Error);
}

// PIN CAPACITANCE FILE
TEST(PinInPlace, ReadsTheFile) {
  auto rows = rovit::parsePinCapacitanceCsv(caseText(), "pin_capacitance.csv");
  ASSERT_EQ(rows.size(), 6U);
  const auto& fall = rovit::findPinCapRow(rows, "sg13g2_nand2_1", "A", "fall");
  EXPECT_EQ(fall.state, "B_1");
  EXPECT_EQ(fall.side, (std::map<std::string, bool>{{"B", true}}));
  EXPECT_DOUBLE_EQ(fall.capacitance, 0.003750831);
  EXPECT_DOUBLE_EQ(fall.outputLoad, 0.0150009);
  EXPECT_EQ(fall.where, "pin_capacitance.csv:3");

  const auto& inv = rovit::findPinCapRow(rows, "sg13g2_inv_1", "A", "rise");
  EXPECT_EQ(inv.state, "all");
  EXPECT_TRUE(inv.side.empty());
  const auto& nand3 = rovit::findPinCapRow(rows, "sg13g2_nand3_1", "A", "rise");
  EXPECT_EQ(nand3.side, (std::map<std::string, bool>{{"B", true}, {"C", true}}));
}

TEST(PinInPlace, MissingRowFails) {
  auto rows = rovit::parsePinCapacitanceCsv(caseText(), "pin_capacitance.csv");
  EXPECT_THROW(rovit::findPinCapRow(rows, "sg13g2_nand3_1", "A", "fall"), rovit::Error);
  EXPECT_THROW(rovit::findPinCapRow(rows, "sg13g2_nand2_1", "B", "fall"), rovit::Error);
  EXPECT_THROW(rovit::findPinCapRow(rows, "sg13g2_a21oi_1", "A1", "rise"), rovit::Error);
}

TEST(PinInPlace, GarbledFileFails) {
  auto text = caseText();
  const std::vector<std::pair<std::string, std::string>> edits = {
      {"cell,pin,edge,state,side,capacitance_pf,output_load_pf", "cell,pin,edge,state,side,capacitance_ff,output_load_pf"},
      {"B_1,B=1,0.00374963", "B_1,B=1,0.0037x963"},
      {"B_1,B=1,0.00374963", "B_1,B=1,-0.00374963"},
      {"B_1,B=1,0.00374963,0.0150009", "B_1,B=1,0.00374963,0"},
      {"A,rise,B_1", "A,up,B_1"},
      {"B_1,B=1,0.00374963", "B_1,B=0,0.00374963"},
      {"B_1,B=1,0.00374963", "B_1,B:1,0.00374963"},
      {"B_1,B=1,0.00374963", "B_1,B=2,0.00374963"},
      {"B_1_C_1,B=1 C=1", "B_1_C_1,C=1 B=1"},
      {"B_1_C_1,B=1 C=1", "B_1_C_1,B=1 B=1"},
      {"A_1,A=1,0.0038", "A_1,A=1 B=1,0.0038"},
      {"all,,0.00374555", "all,A=1,0.00374555"},
      {"sg13g2_nand2_1,B,rise,A_1,A=1", "sg13g2_nand2_1,A,rise,B_1,B=1"},
      {"0.0150018\n", "0.0150018,\n"},
      {"sg13g2_inv_1,A,fall,all,,", "sg13g2_inv_1,A,fall,all,"},
  };
  for (const auto& [from, to] : edits) {
    auto message = errorOf(replaced(text, from, to));
    EXPECT_NE(message, "") << to;
  }
  EXPECT_NE(errorOf(""), "");
  EXPECT_NE(errorOf("cell,pin,edge,state,side,capacitance_pf,output_load_pf\n"), "");
  EXPECT_THROW(rovit::readFile(fs::path(ROVIT_CASES_DIR) / "pin_in_place" / "absent.csv"), rovit::Error);
}

TEST(PinInPlace, SideStateOfARow) {
  auto rows = rovit::parsePinCapacitanceCsv(caseText(), "pin_capacitance.csv");
  const auto& row = rovit::findPinCapRow(rows, "sg13g2_nand3_1", "A", "rise");
  EXPECT_EQ(rovit::stateOfRow(nand3A(), row).label, "B_1_C_1");

  auto other = row;
  other.side = {{"B", false}, {"C", true}};
  other.state = "B_0_C_1";
  EXPECT_THROW(rovit::stateOfRow(nand3A(), other), rovit::Error);
  other.side = {{"B", true}};
  EXPECT_THROW(rovit::stateOfRow(nand3A(), other), rovit::Error);
}

TEST(PinInPlace, FileAgainstLibraryToSixDigits) {
  EXPECT_TRUE(rovit::agreesWithLibrary(0.00374963, 0.00374963));
  EXPECT_TRUE(rovit::agreesWithLibrary(0.003750831, 0.00375083));
  EXPECT_TRUE(rovit::agreesWithLibrary(0.0037496349, 0.00374963));
  EXPECT_FALSE(rovit::agreesWithLibrary(0.00374964, 0.00374963));
  EXPECT_FALSE(rovit::agreesWithLibrary(0.00374962, 0.00374963));
  EXPECT_FALSE(rovit::agreesWithLibrary(0.0037496351, 0.00374963));
  EXPECT_FALSE(rovit::agreesWithLibrary(0.0375, 0.00375));
}

// DELAY BOUND
TEST(PinInPlace, DelayThreePercentInBothSigns) {
  for (auto [lumped, pass] : {std::pair<double, bool>{103.001, false}, {102.999, true}, {96.999, false}, {97.001, true},
                              {100, true}}) {
    auto entry = judged(result(100, lumped));
    EXPECT_EQ(entry.delayPass, pass) << lumped;
    EXPECT_TRUE(entry.slewPass) << lumped;
    EXPECT_EQ(entry.pass, pass) << lumped;
    EXPECT_NEAR(entry.delayErrorPct, lumped - 100, 1e-9) << lumped;
    EXPECT_EQ(rovit::missedQuantities(entry), pass ? "" : "delay") << lumped;
  }

  // the real pin is the reference: 12.4% slow into the lumped value is not 11.0% fast
  auto slow = judged(result(46.9, 52.8));
  EXPECT_NEAR(slow.delayErrorPct, (52.8 / 46.9 - 1) * 100, 1e-9);
  EXPECT_FALSE(slow.pass);
}

// SLEW BOUND
TEST(PinInPlace, SlewFivePercentInBothSigns) {
  // at 100 ps, 5% is 5 ps and the 2 ps floor does not count
  for (auto [lumped, pass] : {std::pair<double, bool>{105.001, false}, {104.999, true}, {94.999, false}, {95.001, true}}) {
    auto entry = judged(result(20, 20, 100, lumped));
    EXPECT_EQ(entry.slewPass, pass) << lumped;
    EXPECT_TRUE(entry.delayPass) << lumped;
    EXPECT_EQ(entry.pass, pass) << lumped;
    EXPECT_NEAR(entry.slewErrorPct, lumped - 100, 1e-9) << lumped;
    EXPECT_EQ(rovit::missedQuantities(entry), pass ? "" : "slew") << lumped;
  }
}

TEST(PinInPlace, SlewTwoPicosecondFloor) {
  // at 18 ps, 5% is 0.9 ps: 1.999 ps passes on the floor, 2.001 ps misses both
  for (auto [lumped, pass] : {std::pair<double, bool>{19.999, true}, {16.001, true}, {20.001, false}, {15.999, false}}) {
    auto entry = judged(result(20, 20, 18, lumped));
    EXPECT_GT(std::fabs(entry.slewErrorPct), 5) << lumped;
    EXPECT_EQ(entry.slewPass, pass) << lumped;
    EXPECT_EQ(entry.pass, pass) << lumped;
  }
}

TEST(PinInPlace, EachQuantityFailsThePinEdge) {
  auto slewMisses = judged(result(100, 102, 18, 20.5));
  EXPECT_TRUE(slewMisses.delayPass);
  EXPECT_FALSE(slewMisses.slewPass);
  EXPECT_FALSE(slewMisses.pass);
  EXPECT_EQ(rovit::missedQuantities(slewMisses), "slew");

  auto delayMisses = judged(result(100, 103.5, 18, 19));
  EXPECT_FALSE(delayMisses.delayPass);
  EXPECT_TRUE(delayMisses.slewPass);
  EXPECT_FALSE(delayMisses.pass);
  EXPECT_EQ(rovit::missedQuantities(delayMisses), "delay");

  auto both = judged(result(100, 96.5, 18, 15.5));
  EXPECT_FALSE(both.pass);
  EXPECT_EQ(rovit::missedQuantities(both), "delay and slew");

  auto neither = judged(result(100, 101, 18, 19));
  EXPECT_TRUE(neither.pass);
  EXPECT_EQ(rovit::missedQuantities(neither), "");
}

TEST(PinInPlace, UnusableValuesOrBoundsFail) {
  for (auto entry : {result(0, 10), result(10, std::nan("")), result(10, 10, -1, 10), result(10, 10, 10, 0),
                     result(10, 10, 10, std::numeric_limits<double>::infinity())})
    EXPECT_THROW(rovit::judgePinPlace(entry, kBounds), rovit::Error);
  auto entry = result(10, 10);
  EXPECT_THROW(rovit::judgePinPlace(entry, {0, 5, 2}), rovit::Error);
  EXPECT_THROW(rovit::judgePinPlace(entry, {3, 0, 2}), rovit::Error);
  EXPECT_THROW(rovit::judgePinPlace(entry, {3, 5, -1}), rovit::Error);
}

// WORST
TEST(PinInPlace, WorstInBothOrders) {
  // shares of the bound: 0.67 (delay), 0.80 (slew, 4 ps of 5 ps), 1.5 (delay)
  auto delayNear = judged(result(100, 102));
  auto slewNearer = judged(result(100, 100, 100, 104));
  auto delayPast = judged(result(100, 95.5));
  EXPECT_FALSE(rovit::slewIsWorse(delayNear));
  EXPECT_TRUE(rovit::slewIsWorse(slewNearer));

  EXPECT_EQ(rovit::worstPinPlace({delayNear, slewNearer}), 1U);
  EXPECT_EQ(rovit::worstPinPlace({slewNearer, delayNear}), 0U);
  EXPECT_EQ(rovit::worstPinPlace({delayNear, slewNearer, delayPast}), 2U);
  EXPECT_EQ(rovit::worstPinPlace({delayPast, slewNearer, delayNear}), 0U);

  // a slew error on the floor: 1.6 ps at 18 ps is 0.8 of the 2 ps bound, not 1.78 of 5%
  auto floorSlew = judged(result(100, 102.5, 18, 19.6));
  EXPECT_FALSE(rovit::slewIsWorse(floorSlew));
  auto floorSlewWorse = judged(result(100, 102, 18, 19.6));
  EXPECT_TRUE(rovit::slewIsWorse(floorSlewWorse));

  // on equal shares the first, and delay before slew
  auto fast = judged(result(100, 96));
  auto slow = judged(result(100, 104));
  EXPECT_EQ(rovit::worstPinPlace({slow, fast}), 0U);
  EXPECT_EQ(rovit::worstPinPlace({fast, slow}), 0U);
  EXPECT_FALSE(rovit::slewIsWorse(judged(result(100, 103, 100, 105))));
  EXPECT_THROW(rovit::worstPinPlace({}), rovit::Error);
}

TEST(PinInPlace, WorstSkipsLeftOutCellsInBothOrders) {
  // the left-out buf_8 edge is 12.17% fast in slew, far past the bound, and is never the worst
  auto written = judged(result(100, 102));
  auto leftOut = judged(result(100, 99.77, 41.66, 36.59));
  leftOut.cell = "sg13g2_buf_8";
  leftOut.leftOut = true;
  EXPECT_EQ(rovit::worstPinPlace({written, leftOut}), 0U);
  EXPECT_EQ(rovit::worstPinPlace({leftOut, written}), 1U);
  EXPECT_THROW(rovit::worstPinPlace({leftOut}), rovit::Error);
  EXPECT_THROW(rovit::worstPinPlace({leftOut, leftOut}), rovit::Error);
}

// LEFT-OUT CELLS
TEST(PinInPlace, OutcomeOfEachPinEdge) {
  // 5.001 ps of a 5 ps slew bound misses, 4.999 ps passes
  using rovit::PinOutcome;
  EXPECT_EQ(rovit::outcomeOf(edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", false, 104.999)), PinOutcome::pass);
  EXPECT_EQ(rovit::outcomeOf(edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", false, 105.001)), PinOutcome::miss);
  EXPECT_EQ(rovit::outcomeOf(edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 105.001)), PinOutcome::listedMiss);
  EXPECT_EQ(rovit::outcomeOf(edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 94.999)), PinOutcome::listedMiss);
  EXPECT_EQ(rovit::outcomeOf(edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 104.999)), PinOutcome::leftOutPass);
}

TEST(PinInPlace, ListedMissFailsNothing) {
  auto rise = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 105.001);
  auto fall = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "fall", true, 100);
  for (const auto& results : {std::vector<PinPlaceResult>{rise, fall}, std::vector<PinPlaceResult>{fall, rise}}) {
    auto tally = rovit::tallyPinPlace(results, {});
    EXPECT_EQ(tally.misses, 0);
    EXPECT_EQ(tally.listedMisses, 1);
    EXPECT_EQ(tally.leftOut, 2);
    EXPECT_TRUE(tally.stale.empty());
    EXPECT_TRUE(tally.pass());
  }

  // the same miss of a written cell fails
  rise.leftOut = false;
  fall.leftOut = false;
  auto tally = rovit::tallyPinPlace({rise, fall}, {});
  EXPECT_EQ(tally.misses, 1);
  EXPECT_EQ(tally.listedMisses, 0);
  EXPECT_EQ(tally.leftOut, 0);
  EXPECT_FALSE(tally.pass());
}

// Every side state of a pin is judged: one state just past the bound keeps a left-out cell's
// exclusion and fails a written cell, in either order of the states
TEST(PinInPlace, OneSideStatePastTheBoundDecidesThePinEdge) {
  auto missing = edgeOf("tt_1p20V_25C", "sg13g2_xor2_1", "rise", true, 94.999);
  missing.pin = "B";
  missing.state = "A_0";
  auto passing = edgeOf("tt_1p20V_25C", "sg13g2_xor2_1", "rise", true, 95.001);
  passing.pin = "B";
  passing.state = "A_1";
  for (const auto& results : {std::vector<PinPlaceResult>{missing, passing}, std::vector<PinPlaceResult>{passing, missing}}) {
    auto tally = rovit::tallyPinPlace(results, {});
    EXPECT_EQ(tally.listedMisses, 1);
    EXPECT_TRUE(tally.stale.empty());
    EXPECT_TRUE(tally.pass());
    auto written = results;
    for (auto& entry : written) entry.leftOut = false;
    auto writtenTally = rovit::tallyPinPlace(written, {});
    EXPECT_EQ(writtenTally.misses, 1);
    EXPECT_FALSE(writtenTally.pass());
  }
  // with both states inside the bound the exclusion is stale
  missing = edgeOf("tt_1p20V_25C", "sg13g2_xor2_1", "rise", true, 95.001);
  auto tally = rovit::tallyPinPlace({missing, passing}, {});
  ASSERT_EQ(tally.stale.size(), 1U);
  EXPECT_EQ(tally.stale.front().second, "sg13g2_xor2_1");
}

TEST(PinInPlace, LeftOutCellThatPassesIsAStaleExclusion) {
  auto rise = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 104.999);
  auto fall = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "fall", true, 95.001);
  auto tally = rovit::tallyPinPlace({rise, fall}, {});
  EXPECT_EQ(tally.misses, 0);
  EXPECT_EQ(tally.listedMisses, 0);
  ASSERT_EQ(tally.stale.size(), 1U);
  EXPECT_EQ(tally.stale.front(), (rovit::CornerCell{"tt_1p20V_25C", "sg13g2_buf_8"}));
  EXPECT_FALSE(tally.pass());

  // just past the bound at one edge, the listing holds
  fall = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "fall", true, 94.999);
  EXPECT_TRUE(rovit::tallyPinPlace({rise, fall}, {}).pass());
  EXPECT_TRUE(rovit::tallyPinPlace({fall, rise}, {}).pass());
}

TEST(PinInPlace, ExclusionIsJudgedPerCornerPoint) {
  // buf_8 misses at tt, where it is left out, and passes at ss, where it is written; xor2 is
  // left out at ss and passes there
  std::vector<PinPlaceResult> results{
      edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 93),
      edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "fall", true, 99),
      edgeOf("ss_1p08V_m40C", "sg13g2_buf_8", "rise", false, 99),
      edgeOf("ss_1p08V_m40C", "sg13g2_buf_8", "fall", false, 101),
      edgeOf("ss_1p08V_m40C", "sg13g2_xor2_1", "rise", true, 102),
      edgeOf("ss_1p08V_m40C", "sg13g2_xor2_1", "fall", true, 98),
  };
  auto tally = rovit::tallyPinPlace(results, {});
  EXPECT_EQ(tally.misses, 0);
  EXPECT_EQ(tally.listedMisses, 1);
  EXPECT_EQ(tally.leftOut, 4);
  EXPECT_EQ(tally.stale, (std::vector<rovit::CornerCell>{{"ss_1p08V_m40C", "sg13g2_xor2_1"}}));

  // a listed miss at one corner point does not cover a miss where the cell is written
  results[2] = edgeOf("ss_1p08V_m40C", "sg13g2_buf_8", "rise", false, 93);
  results[4] = edgeOf("ss_1p08V_m40C", "sg13g2_xor2_1", "rise", true, 107);
  tally = rovit::tallyPinPlace(results, {});
  EXPECT_EQ(tally.misses, 1);
  EXPECT_EQ(tally.listedMisses, 2);
  EXPECT_TRUE(tally.stale.empty());
  EXPECT_FALSE(tally.pass());
}

TEST(PinInPlace, StaleExclusionsInTheOrderOfTheResults) {
  auto buf = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 100);
  auto xor2 = edgeOf("tt_1p20V_25C", "sg13g2_xor2_1", "rise", true, 100);
  EXPECT_EQ(rovit::tallyPinPlace({buf, xor2}, {}).stale,
            (std::vector<rovit::CornerCell>{{"tt_1p20V_25C", "sg13g2_buf_8"}, {"tt_1p20V_25C", "sg13g2_xor2_1"}}));
  EXPECT_EQ(rovit::tallyPinPlace({xor2, buf}, {}).stale,
            (std::vector<rovit::CornerCell>{{"tt_1p20V_25C", "sg13g2_xor2_1"}, {"tt_1p20V_25C", "sg13g2_buf_8"}}));
}

TEST(PinInPlace, UnjudgedEdgeIsNoStaleExclusion) {
  // the falling edge could not be judged, which fails the check on its own
  auto rise = edgeOf("tt_1p20V_25C", "sg13g2_buf_8", "rise", true, 100);
  auto tally = rovit::tallyPinPlace({rise}, {{"tt_1p20V_25C", "sg13g2_buf_8"}});
  EXPECT_TRUE(tally.stale.empty());
  EXPECT_EQ(tally.leftOut, 1);
  tally = rovit::tallyPinPlace({rise}, {{"ss_1p08V_m40C", "sg13g2_buf_8"}});
  EXPECT_EQ(tally.stale.size(), 1U);
}

// WRITTEN LIBRARY
TEST(PinInPlace, WrittenLibraryHoldsExactlyTheWrittenCells) {
  auto rows = rovit::parsePinCapacitanceCsv(caseText(), "pin_capacitance.csv");
  const auto& nand2 = rovit::findPinCapRow(rows, "sg13g2_nand2_1", "A", "fall");
  EXPECT_NO_THROW(rovit::requireWrittenCapacitance(writtenNand2(), nand2, false));
  EXPECT_THROW(rovit::requireWrittenCapacitance(writtenNand2(), nand2, true), rovit::Error);

  const auto& inv = rovit::findPinCapRow(rows, "sg13g2_inv_1", "A", "rise");
  EXPECT_NO_THROW(rovit::requireWrittenCapacitance(writtenNand2(), inv, true));
  EXPECT_THROW(rovit::requireWrittenCapacitance(writtenNand2(), inv, false), rovit::Error);

  auto other = nand2;
  other.capacitance = 0.00375084;
  EXPECT_THROW(rovit::requireWrittenCapacitance(writtenNand2(), other, false), rovit::Error);
  auto pin = nand2;
  pin.pin = "C";
  EXPECT_THROW(rovit::requireWrittenCapacitance(writtenNand2(), pin, false), rovit::Error);
}

// CSV
TEST(PinInPlace, CsvSaysWhichQuantityMissedAndWhatIsLeftOut) {
  auto delayMisses = judged(result(26.6367, 27.698, 15.1, 15.3));
  auto slewMisses = judged(result(26.4, 26.5, 15.1, 17.4));
  slewMisses.edge = "fall";
  slewMisses.leftOut = true;
  auto csv = rovit::formatPinPlaceCsv({delayMisses, slewMisses}, kBounds);
  auto rows = rovit::splitOn(csv, '\n');
  ASSERT_EQ(rows.size(), 4U);
  EXPECT_EQ(rows[3], "");
  EXPECT_EQ(rows[0],
            "corner,cell,pin,edge,state,capacitance_pf,output_load_pf,"
            "delay_real_ps,delay_lumped_ps,delay_error_pct,delay_bound_pct,delay_pass,"
            "slew_real_ps,slew_lumped_ps,slew_error_pct,slew_error_ps,slew_bound_pct,slew_bound_ps,slew_pass,pass,"
            "left_out");
  EXPECT_EQ(rows[1], "tt_1p20V_25C,sg13g2_inv_1,A,rise,,0,0,26.6367,27.6980,+3.984,3,no,15.1000,15.3000,+1.325,+0.2000,"
                     "5,2,yes,no,no");
  EXPECT_EQ(rows[2], "tt_1p20V_25C,sg13g2_inv_1,A,fall,,0,0,26.4000,26.5000,+0.379,3,yes,15.1000,17.4000,+15.232,"
                     "+2.3000,5,2,no,no,yes");
}

// SECOND SIMULATION
// The lumped run against the hand-written deck of the same circuit. A factor of 2 in the
// capacitor moves the driver delay and the pin slew by far more than the 0.5% the two must
// agree to.
TEST(PinInPlace, LumpedRunAgainstHandWrittenDeck) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = rovit::Kit::open(root);

  rovit::PlaceContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header = kit.header();
  context.digest = kit.modelDigest();
  context.ngspiceVersion = rovit::ngspiceVersion("ngspice");
  auto decks = fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks";
  context.pinTemplate = rovit::readFile(decks / "pin_in_place.sp");
  context.arcTemplate = rovit::readFile(decks / "arc_in_place.sp");

  // a lumped deck holds no copy of the cell it names
  rovit::StudyCell inv{"sg13g2_inv_1", "Y", "!A", "mapping", 1, true, "", 0, 0};
  auto invArcs = rovit::deriveArcs(rovit::BoolFunction::parse("!A"), {"A"});
  rovit::PinPlaceRequest request;
  request.target = {&inv, {"Y", "A", "VDD", "VSS"}, "A", invArcs.front().states.front()};
  request.lumped = true;
  // the chain's wire, which the bench deck writes as 3.05275f
  request.wire = rovit::wireCapacitance(kit.header(), "0_1k", 4);
  ASSERT_NEAR(request.wire, 0.00305275, 1e-12);
  std::vector<rovit::Job> jobs;
  for (double capacitance : {0.003, 0.006}) {
    request.capacitance = capacitance;
    auto deck = rovit::buildPinPlaceDeck(context, request);
    jobs.push_back({"lumped " + std::to_string(capacitance), deck.text, deck.expected, ""});
  }
  rovit::Job bench;
  bench.label = "bench";
  bench.deck = rovit::readFile(fs::path(ROVIT_CASES_DIR) / "pin_in_place" / "lumped_tt_1p20V_25C.sp");
  bench.expected = {"delay_rise", "delay_fall", "slew_rise", "slew_fall"};
  jobs.push_back(bench);

  auto folder = rovit::test::processFolder("rovit_pin_in_place_bench");
  auto options = rovit::test::kitPoolOptions(folder, kit, kit.pdkRoot(), 2);
  auto results = rovit::Pool(options).run(jobs);
  ASSERT_EQ(rovit::describeFailures(jobs, results), "");

  std::vector<rovit::DriverEdges> edges;
  for (std::size_t n = 0; n < 2; ++n) {
    request.capacitance = n == 0 ? 0.003 : 0.006;
    edges.push_back(rovit::readPinPlace(context, request, results[n].values));
  }
  for (const std::string edge : {"rise", "fall"}) {
    double delay = results[2].values.at("delay_" + edge);
    double slew = results[2].values.at("slew_" + edge);
    EXPECT_NEAR(edges[0].of(edge).delay, delay, 0.005 * delay) << edge;
    EXPECT_NEAR(edges[0].of(edge).slew, slew, 0.005 * slew) << edge;
    EXPECT_GT(edges[1].of(edge).delay, 1.1 * delay) << edge;
    EXPECT_GT(edges[1].of(edge).slew, 1.1 * slew) << edge;
  }
  fs::remove_all(folder);
}

// CAPACITANCE BENCH
TEST(PinCapBench, OnePercentJustInsideAndJustPastInBothOrders) {
  EXPECT_TRUE(rovit::pinCapBenchPass(2.5 * 1.0099, 2.5, 1));
  EXPECT_FALSE(rovit::pinCapBenchPass(2.5 * 1.0101, 2.5, 1));
  EXPECT_TRUE(rovit::pinCapBenchPass(2.5 * 0.9901, 2.5, 1));
  EXPECT_FALSE(rovit::pinCapBenchPass(2.5 * 0.9899, 2.5, 1));
  // a capacitance read over the whole swing instead of half of it is twice the bench's
  EXPECT_FALSE(rovit::pinCapBenchPass(5.0, 2.5, 1));
  EXPECT_FALSE(rovit::pinCapBenchPass(2.5, 5.0, 1));
}
