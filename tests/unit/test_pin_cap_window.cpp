#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>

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
// that keeps the settle measures on the rails.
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
    auto text = std::regex_replace(deck.text, std::regex("\nXdut [^\n]*\n"), "\nClinear a 0 2.5e-15\nEout y 0 vdd a 1\n");
    ASSERT_NE(text, deck.text) << "the deck has no Xdut line to replace";
    jobs.push_back({"linear capacitor at share " + std::to_string(share), text, deck.expected, ""});
    requests.push_back(request);
  }

  auto results = rovit::Pool(options).run(jobs);
  for (std::size_t i = 0; i < shares.size(); ++i) {
    ASSERT_TRUE(results[i].ok) << rovit::describeFailures(jobs, results);
    auto capacitance = rovit::readPinCap(context, requests[i], results[i].values);
    EXPECT_NEAR(capacitance.rise, 0.0025, 0.0025 * 0.001) << "share " << shares[i];
    EXPECT_NEAR(capacitance.fall, 0.0025, 0.0025 * 0.001) << "share " << shares[i];
  }
}
