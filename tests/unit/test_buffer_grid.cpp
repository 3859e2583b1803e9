#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <stdexcept>
#include <filesystem>
#include <string>
#include <unistd.h>

#include "common/error.hpp"
#include "deck/arc_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/characterize.hpp"
#include "liberty/function.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

const StudyCell& buffer() {
  static const StudyCell cell{"sg13g2_buf_8", "X", "A", "study", 8, true, "A", 69, 73};
  return cell;
}

const Kit& kit() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  static const Kit opened = Kit::open(root);
  return opened;
}

Study bufferStudy() {
  auto study = loadStudy(fs::path(ROVIT_CASES_DIR) / "study" / "good.toml");
  study.cells.push_back(buffer());
  return study;
}

fs::path decks() { return fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks"; }

// A driver-like edge of each slew, rounded at both ends, 20% to 80% in exactly the slew
DriverWaveforms waveforms() {
  DriverWaveforms out;
  for (auto* waveform : {&out.rise, &out.fall}) {
    waveform->name = waveform == &out.rise ? "driver_rise" : "driver_fall";
    waveform->slews = {0.0186, 2.5074};
    waveform->shares = {0, 0.1, 0.2, 0.5, 0.8, 0.9, 1};
    for (double slew : waveform->slews) {
      std::vector<double> times;
      for (double share : {0.0, 0.12, 0.25, 0.75, 1.25, 1.45, 1.9}) times.push_back(share * slew);
      waveform->times.push_back(times);
    }
  }
  return out;
}

}  // namespace

// The kit ships the buffer's delay tables up to 2.4 pF, twelve times the reach of an x1 cell
TEST(BufferGrid, StartsFromTheKitIndexAndEndsAt2p4pF) {
  auto index = kit().cellIndex("sg13g2_buf_8");
  EXPECT_DOUBLE_EQ(index.loads.front(), 0.001);
  EXPECT_DOUBLE_EQ(index.loads.back(), 2.4);
  EXPECT_DOUBLE_EQ(index.slews.back(), 2.5074);

  auto study = bufferStudy();
  PoolOptions options;
  options.spiceinit = kit().spiceinit();
  options.runFiles = rovit::modelSectionFiles(kit());
  Characterizer characterizer(study, kit(), options, decks());
  auto start = characterizer.startGrid(study.cells.back());
  EXPECT_EQ(start.slews, index.slews);
  std::vector<double> loads = index.loads;
  loads.insert(loads.begin() + 1, {0.004, 0.008});
  EXPECT_EQ(start.loads, loads);

  // refinement only inserts midpoints, so every refined grid keeps both ends
  RefineDecision decision;
  decision.newLoads = {(2.4 + 1.44) / 2, (0.008 + 0.1872) / 2};
  std::sort(decision.newLoads.begin(), decision.newLoads.end());
  decision.newSlews = {(1.263 + 2.5074) / 2};
  auto refined = applyRefinement(start, decision);
  EXPECT_DOUBLE_EQ(refined.loads.front(), 0.001);
  EXPECT_DOUBLE_EQ(refined.loads.back(), 2.4);
  EXPECT_DOUBLE_EQ(refined.slews.back(), 2.5074);
  EXPECT_EQ(refined.loads.size(), loads.size() + 2);
}

// The slowest edge into 2.4 pF at the slow corner: the output must settle within 1% of the
// supply in the first windows the deck plans, so refinement and characterisation never lean on
// the stop_time_doublings retries there
TEST(BufferGrid, ArcDeckWindowsCoverTheSlowestTransitionAt2p4pF) {
  auto study = bufferStudy();
  PoolOptions options;
  options.workers = 1;
  auto folder = fs::path(testing::TempDir()) / ("rovit_buffer_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.spiceinit = kit().spiceinit();
  options.runFiles = rovit::modelSectionFiles(kit());
  options.pdkRoot = kit().pdkRoot();
  options.progress = false;
  Characterizer characterizer(study, kit(), options, decks());
  const auto& context = characterizer.context(study.corner("ss_1p08V_m40C"));

  ArcDeckRequest request;
  request.cell = &study.cells.back();
  request.ports = kit().ports("sg13g2_buf_8");
  request.pin = "A";
  request.state = deriveArcs(BoolFunction::parse("A"), {"A"}).front().states.front();
  request.slew = 2.5074;
  request.loads = {2.4};
  request.edges = inputEdgesAt(waveforms(), request.slew, context.header);
  request.attempt = 0;
  auto deck = buildArcDeck(context, request);

  auto results = Pool(options).run({{"sg13g2_buf_8 at 2.4 pF", deck.text, deck.expected, ""}});
  ASSERT_TRUE(results[0].ok) << describeFailures({{"sg13g2_buf_8 at 2.4 pF", deck.text, deck.expected, ""}}, results);
  ArcPoint point;
  ASSERT_NO_THROW(point = readArcPoint(context, request, 0, results[0].values));
  EXPECT_GT(point.riseTransition, 1.0);
  EXPECT_GT(point.fallTransition, 1.0);
  EXPECT_LT(point.riseTransition, 10.0);
  EXPECT_LT(point.fallTransition, 10.0);
  fs::remove_all(folder);
}
