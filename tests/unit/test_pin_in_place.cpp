#include <set>

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/pin_in_place.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/in_place_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/characterize.hpp"
#include "liberty/function.hpp"
#include "pool/pool.hpp"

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

PinPlaceResult result(double real, double lumped) {
  PinPlaceResult entry;
  entry.real = real;
  entry.lumped = lumped;
  return entry;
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

// BOUND
TEST(PinInPlace, ThreePercentInBothSigns) {
  for (auto [lumped, pass] : {std::pair<double, bool>{103.001, false}, {102.999, true}, {96.999, false}, {97.001, true},
                              {100, true}}) {
    auto entry = result(100, lumped);
    rovit::judgePinPlace(entry, 3);
    EXPECT_EQ(entry.pass, pass) << lumped;
    EXPECT_NEAR(entry.errorPct, lumped - 100, 1e-9) << lumped;
  }

  // the real pin is the reference: 12.4% slow into the lumped value is not 11.0% fast
  auto slow = result(46.9, 52.8);
  rovit::judgePinPlace(slow, 3);
  EXPECT_NEAR(slow.errorPct, (52.8 / 46.9 - 1) * 100, 1e-9);
  EXPECT_FALSE(slow.pass);
}

TEST(PinInPlace, UnusableDelaysFail) {
  auto zero = result(0, 1e-11);
  EXPECT_THROW(rovit::judgePinPlace(zero, 3), rovit::Error);
  auto notFinite = result(1e-11, std::nan(""));
  EXPECT_THROW(rovit::judgePinPlace(notFinite, 3), rovit::Error);
}

TEST(PinInPlace, WorstInBothOrders) {
  std::vector<PinPlaceResult> results{result(100, 102), result(100, 95.5), result(100, 104)};
  for (auto& entry : results) rovit::judgePinPlace(entry, 3);
  EXPECT_EQ(rovit::worstPinPlace(results), 1U);
  std::swap(results[0], results[1]);
  EXPECT_EQ(rovit::worstPinPlace(results), 0U);
  std::vector<PinPlaceResult> tie{result(100, 104), result(100, 96)};
  for (auto& entry : tie) rovit::judgePinPlace(entry, 3);
  EXPECT_EQ(rovit::worstPinPlace(tie), 0U);
  EXPECT_THROW(rovit::worstPinPlace({}), rovit::Error);
}

// KNOWN MISSES
TEST(PinInPlace, ListedMissesFromThePendingList) {
  auto listed = rovit::listedPinPlaceMisses(
      "# comment\nrovit-spec:other:x  something\n"
      "rovit-spec:pin_in_place:tt_1p20V_25C/sg13g2_nand3_1/A/fall  +3.97%, the window holds the tail\n",
      "pending");
  EXPECT_EQ(listed, (std::set<std::string>{"tt_1p20V_25C/sg13g2_nand3_1/A/fall"}));
  EXPECT_THROW(rovit::listedPinPlaceMisses("rovit-spec:pin_in_place:  +3.97%\n", "pending"), rovit::Error);
  EXPECT_THROW(rovit::listedPinPlaceMisses("rovit-spec:pin_in_place:tt/x/A/fall\n", "pending"), rovit::Error);
}

TEST(PinInPlace, OnlyUnlistedMissesAndStaleRowsFail) {
  auto miss = result(100, 104);
  auto pass = result(100, 101);
  for (auto* entry : {&miss, &pass}) {
    entry->corner = "tt_1p20V_25C";
    entry->cell = "sg13g2_nand3_1";
    entry->pin = "A";
    rovit::judgePinPlace(*entry, 3);
  }
  miss.edge = "fall";
  pass.edge = "rise";
  std::vector<PinPlaceResult> results{miss, pass};

  std::set<std::string> corners{"tt_1p20V_25C", "ff_1p32V_m40C"};
  auto unlisted = rovit::tallyPinPlace(results, {}, corners);
  EXPECT_EQ(unlisted.misses, 1);
  EXPECT_EQ(unlisted.listedMisses, 0);

  auto listed = rovit::tallyPinPlace(results, {"tt_1p20V_25C/sg13g2_nand3_1/A/fall"}, corners);
  EXPECT_EQ(listed.misses, 0);
  EXPECT_EQ(listed.listedMisses, 1);
  EXPECT_TRUE(listed.stale.empty());

  // a row whose pin edge passes, or that names a pin edge the check never ran, must go
  auto stale = rovit::tallyPinPlace(results, {"tt_1p20V_25C/sg13g2_nand3_1/A/rise", "ff_1p32V_m40C/x/A/rise"}, corners);
  EXPECT_EQ(stale.misses, 1);
  EXPECT_EQ(stale.stale.size(), 2U);

  // unless it lies at a corner point this study does not run, and a result outside the study fails
  auto other = rovit::tallyPinPlace(results, {"ff_1p65V_m40C/sg13g2_inv_1/A/rise"}, corners);
  EXPECT_TRUE(other.stale.empty());
  EXPECT_THROW(rovit::tallyPinPlace(results, {}, {"ff_1p32V_m40C"}), rovit::Error);
}

// SECOND SIMULATION
// The lumped run against the hand-written deck of the same circuit. A factor of 2 in the
// capacitor moves the driver delay by far more than the 0.5% the two must agree to.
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

  rovit::StudyCell nand3{"sg13g2_nand3_1", "Y", "!(A*B*C)", "study", 1, true, "A", 161, 157};
  rovit::PinPlaceRequest request;
  request.target = {&nand3, {"Y", "A", "B", "C", "VDD", "VSS"}, "A", nand3A().states.front()};
  request.lumped = true;
  std::vector<rovit::Job> jobs;
  for (double capacitance : {0.003, 0.006}) {
    request.capacitance = capacitance;
    auto deck = rovit::buildPinPlaceDeck(context, request);
    jobs.push_back({"lumped " + std::to_string(capacitance), deck.text, deck.expected, ""});
  }
  rovit::Job bench;
  bench.label = "bench";
  bench.deck = rovit::readFile(fs::path(ROVIT_CASES_DIR) / "pin_in_place" / "lumped_tt_1p20V_25C.sp");
  bench.expected = {"delay_rise", "delay_fall"};
  jobs.push_back(bench);

  auto folder = fs::path(testing::TempDir()) / "rovit_pin_in_place_bench";
  fs::remove_all(folder);
  rovit::PoolOptions options;
  options.workers = 2;
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.spiceinit = kit.spiceinit();
  options.pdkRoot = kit.pdkRoot();
  options.progress = false;
  auto results = rovit::Pool(options).run(jobs);
  ASSERT_EQ(rovit::describeFailures(jobs, results), "");

  std::vector<rovit::DriverDelays> delays;
  for (std::size_t n = 0; n < 2; ++n) {
    request.capacitance = n == 0 ? 0.003 : 0.006;
    delays.push_back(rovit::readPinPlace(context, request, results[n].values));
  }
  double rise = results[2].values.at("delay_rise");
  double fall = results[2].values.at("delay_fall");
  EXPECT_NEAR(delays[0].rise, rise, 0.005 * rise);
  EXPECT_NEAR(delays[0].fall, fall, 0.005 * fall);
  EXPECT_GT(delays[1].rise, 1.1 * rise);
  EXPECT_GT(delays[1].fall, 1.1 * fall);
}
