#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>
#include <unistd.h>

#include "check/pin_in_place.hpp"
#include "common/text.hpp"
#include "deck/arc_deck.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "test_support.hpp"

namespace fs = std::filesystem;

namespace {

const rovit::StudyCell& inverter() {
  static const rovit::StudyCell cell{"sg13g2_inv_1", "Y", "!A", "mapping", 1, true, "", 0, 0};
  return cell;
}

// A driver-like edge: slow start and end, 18.6 ps from 20% to 80%
rovit::InputEdges curvedEdges() {
  rovit::InputEdges edges;
  edges.shares = {0, 0.05, 0.2, 0.35, 0.5, 0.65, 0.8, 0.95, 1};
  const std::vector<double> picoseconds = {0, 4, 9, 13, 16.5, 20.2, 27.6, 40, 55};
  for (double time : picoseconds) edges.rise.push_back(time * 1e-12);
  for (double time : picoseconds) edges.fall.push_back(time * 1.1e-12);
  return edges;
}

}  // namespace

// A linear capacitor draws a charge in proportion to the swing it has seen, so every share of the
// window must read its value. The cell is replaced by the capacitor and an ideal inverting source
// that keeps the settle measures on the rails. A 100 Gohm leak to vdd draws 12 pA at the operating
// point, as a gate's leakage does, and must cost the reading no digits.
TEST(PinCapWindow, LinearCapacitorReadsItsValueAtEveryShare) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = rovit::Kit::open(root);

  rovit::DeckContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header = rovit::test::kitLikeHeader();
  context.digest = "linear capacitor";
  context.ngspiceVersion = "ngspice-45";
  context.pinCapTemplate = rovit::test::deckTemplate("pin_cap.sp");

  auto folder = fs::path(testing::TempDir()) / "rovit_pin_cap_window";
  fs::remove_all(folder);
  rovit::PoolOptions options;
  options.workers = 2;
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.spiceinit = kit.spiceinit();
  options.runFiles = rovit::modelSectionFiles(kit);
  options.pdkRoot = root;
  options.progress = false;

  const std::vector<double> shares = {0.3, 0.5, 0.8, 1.0};
  std::vector<rovit::PinCapDeckRequest> requests;
  std::vector<rovit::Job> jobs;
  for (double share : shares) {
    rovit::PinCapDeckRequest request;
    request.cell = &inverter();
    request.ports = {"A", "VDD", "VSS", "Y"};
    request.pin = "A";
    request.state.sense = rovit::Sense::Negative;
    request.state.label = "all";
    request.slew = 0.0186;
    request.load = 0.004;
    request.share = share;
    request.edges = curvedEdges();
    auto deck = rovit::buildPinCapDeck(context, request);
    auto text = std::regex_replace(deck.text, std::regex("\nXdut [^\n]*\n"), "\nClinear a 0 2.5e-15\nRleak a vdd 1e11\nEout y 0 vdd a 1\n");
    ASSERT_NE(text, deck.text) << "the deck has no Xdut line to replace";
    jobs.push_back({"linear capacitor at share " + std::to_string(share), text, deck.expected, ""});
    requests.push_back(request);
  }

  auto results = rovit::Pool(options).run(jobs);
  for (std::size_t i = 0; i < shares.size(); ++i) {
    ASSERT_TRUE(results[i].ok) << rovit::describeFailures(jobs, results);
    auto capacitance = rovit::readPinCap(context, requests[i], results[i].values);
    EXPECT_NEAR(capacitance.rise, 0.0025, 0.0025 * 0.0005) << "share " << shares[i];
    EXPECT_NEAR(capacitance.fall, 0.0025, 0.0025 * 0.0005) << "share " << shares[i];
  }
}

// With a real gate the charge node must agree with meas integ at a 0.02 ps step, fine enough for
// its trapezoids. The gate's DC leakage through vin sets an offset on the charge node, which cost the
// reading 0.2% at nand3 A when Rcharge was 1e15 ohm.
TEST(PinCapWindow, ChargeNodeAgreesWithAFineStepIntegralOnAGate) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = rovit::Kit::open(root);

  rovit::DeckContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header = rovit::test::kitLikeHeader();
  context.digest = "fine step";
  context.ngspiceVersion = "ngspice-45";
  context.pinCapTemplate = rovit::test::deckTemplate("pin_cap.sp");

  auto folder = fs::path(testing::TempDir()) / ("rovit_pin_cap_fine_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  rovit::PoolOptions options;
  options.workers = 2;
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.spiceinit = kit.spiceinit();
  options.runFiles = rovit::modelSectionFiles(kit);
  options.pdkRoot = root;
  options.progress = false;

  rovit::PinCapDeckRequest request;
  request.cell = &inverter();
  request.ports = kit.ports("sg13g2_inv_1");
  request.pin = "A";
  request.state.sense = rovit::Sense::Negative;
  request.state.label = "all";
  request.slew = 0.0186;
  request.load = 0.013;
  request.share = 0.5;
  request.edges = curvedEdges();
  auto deck = rovit::buildPinCapDeck(context, request);

  // the same deck at a 0.02 ps step, with meas integ over the same windows
  auto at = [&](const std::string& name) {
    auto found = deck.text.find("meas tran " + name + " find v(charge) at=");
    EXPECT_NE(found, std::string::npos) << name;
    auto line = deck.text.substr(found, deck.text.find('\n', found) - found);
    return line.substr(line.find("at=") + 3);
  };
  std::smatch tran;
  ASSERT_TRUE(std::regex_search(deck.text, tran, std::regex("\ntran (\\S+) (\\S+) 0 (\\S+)\n")));
  auto fine = std::regex_replace(deck.text, std::regex("\ntran [^\n]*\n"),
                                 "\ntran 0.02p " + tran[2].str() + " 0 0.02p\n");
  fine = std::regex_replace(fine, std::regex("\n\\.endc"),
                            "\nmeas tran fine_rise integ i(vin) from=" + at("q_rise_start") + " to=" + at("q_rise_end") +
                                "\nmeas tran fine_fall integ i(vin) from=" + at("q_fall_start") + " to=" +
                                at("q_fall_end") + "\n.endc");
  ASSERT_NE(fine.find("tran 0.02p"), std::string::npos);
  std::vector<rovit::Job> jobs = {{"deck step", deck.text, deck.expected, ""},
                                  {"fine step", fine, {"fine_rise", "fine_fall"}, ""}};
  auto results = rovit::Pool(options).run(jobs);
  ASSERT_TRUE(results[0].ok && results[1].ok) << rovit::describeFailures(jobs, results);

  auto capacitance = rovit::readPinCap(context, request, results[0].values);
  double swing = 0.5 * 1.2 * 1e-12;
  EXPECT_NEAR(capacitance.rise, -results[1].values.at("fine_rise") / swing, capacitance.rise * 5e-4);
  EXPECT_NEAR(capacitance.fall, results[1].values.at("fine_fall") / swing, capacitance.fall * 5e-4);
}

// THE HAND-WRITTEN CAPACITANCE BENCH
namespace {

std::vector<double> numbersIn(const std::string& text) {
  std::vector<double> out;
  std::regex number("[-+]?[0-9]*\\.?[0-9]+(e[-+]?[0-9]+)?n?");
  for (auto it = std::sregex_iterator(text.begin(), text.end(), number); it != std::sregex_iterator(); ++it) {
    auto word = it->str();
    double scale = word.back() == 'n' ? 1e-9 : 1;
    if (word.back() == 'n') word.pop_back();
    out.push_back(std::stod(word) * scale);
  }
  return out;
}

}  // namespace

// The bench's edge must be the committed library's first driver_fall row, point by point
TEST(PinCapBenchDeck, EdgeIsTheCommittedLibrarysFastestDriverFall) {
  auto deck = rovit::readFile(fs::path(ROVIT_CASES_DIR) / "pin_cap" / "nand3_A_fall_tt_1p20V_25C.sp");
  auto library = rovit::readFile(fs::path(ROVIT_CASES_DIR) / ".." / ".." / "liberty" / "rovit_tt_1p20V_25C.lib");

  auto group = library.substr(library.find("driver_waveform_name : \"driver_fall\""));
  std::smatch match;
  ASSERT_TRUE(std::regex_search(group, match, std::regex("index_2 \\(\"([^\"]+)\"\\)")));
  auto shares = numbersIn(match[1].str());
  ASSERT_TRUE(std::regex_search(group, match, std::regex("values \\( \\\\\\n\\s*\"([^\"]+)\"")));
  auto times = numbersIn(match[1].str());
  ASSERT_EQ(shares.size(), times.size());

  auto start = deck.find("pwl(");
  ASSERT_NE(start, std::string::npos);
  auto points = numbersIn(deck.substr(start + 4, deck.find(')', start) - start - 4));
  ASSERT_EQ(points.size(), 2 + 2 * shares.size());
  EXPECT_DOUBLE_EQ(points[0], 0);
  EXPECT_DOUBLE_EQ(points[1], 1.2);
  for (std::size_t k = 0; k < shares.size(); ++k) {
    EXPECT_NEAR(points[2 + 2 * k], 0.1e-9 + times[k] * 1e-9, 1e-21) << "point " << k;
    EXPECT_NEAR(points[3 + 2 * k], 1.2 * (1 - shares[k]), 1e-12) << "point " << k;
  }
}

// The whole edge holds the Miller charge of its tail and misses the window's value by far more
// than the bench's 1%, so a measurement that integrated it would fail the bench
TEST(PinCapBenchDeck, WholeEdgeFailsTheBench) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = rovit::Kit::open(root);
  auto folder = fs::path(testing::TempDir()) / ("rovit_pin_cap_bench_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  rovit::PoolOptions options;
  options.workers = 1;
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.spiceinit = kit.spiceinit();
  options.runFiles = rovit::modelSectionFiles(kit);
  options.pdkRoot = root;
  options.progress = false;

  rovit::Job job{"capacitance bench",
                 rovit::readFile(fs::path(ROVIT_CASES_DIR) / "pin_cap" / "nand3_A_fall_tt_1p20V_25C.sp"),
                 {"cap_window", "cap_whole"}, ""};
  auto results = rovit::Pool(options).run({job});
  ASSERT_TRUE(results[0].ok) << rovit::describeFailures({job}, results);
  double window = results[0].values.at("cap_window");
  double whole = results[0].values.at("cap_whole");
  EXPECT_GT(window, 2e-15);
  EXPECT_LT(window, 3.5e-15);
  EXPECT_TRUE(rovit::pinCapBenchPass(window * 1.009, window, 1));
  EXPECT_FALSE(rovit::pinCapBenchPass(whole, window, 1)) << whole << " against " << window;
}
