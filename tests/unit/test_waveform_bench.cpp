#include <cstdlib>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "common/text.hpp"
#include "deck/waveform_deck.hpp"
#include "pool/measure_parser.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"

namespace fs = std::filesystem;
using namespace rovit;

// SECOND SIMULATION
// The waveform deck's edges of an sg13g2_inv_1 with 30.06 fF on both copies against a
// hand-written deck of the same drivers. With equal loads the two edges differ by a third, so a
// swapped edge fails as surely as a factor of 2.
TEST(WaveformBench, EdgesAgainstHandWrittenDeck) {
  const char* pdkRoot = std::getenv("PDK_ROOT");
  ASSERT_NE(pdkRoot, nullptr) << "PDK_ROOT is not set";
  auto folder = fs::path(testing::TempDir()) / "rovit_waveform_bench";
  fs::remove_all(folder);

  PoolOptions options;
  options.workers = 2;
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.pdkRoot = pdkRoot;
  options.spiceinit = fs::path(pdkRoot) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit";
  options.runFiles = rovit::modelSectionFiles(rovit::Kit::open(pdkRoot));
  options.progress = false;

  DeckContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header.timeUnit = "1ns";
  context.header.capacitiveLoadScale = 1;
  context.header.capacitiveLoadUnit = "pf";
  context.header.slewDerate = 1;
  context.digest = "waveform bench";
  context.ngspiceVersion = "ngspice-45";
  context.waveformTemplate = readFile(fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks" / "waveform.sp");
  WaveformDeckRequest request;
  request.driver = "sg13g2_inv_1";
  request.ports = {"Y", "A", "VDD", "VSS"};
  request.slew = 0.0966;
  request.copies = {{true, 0.0300611}, {false, 0.0300611}};
  auto deck = buildWaveformDeck(context, request);

  Job product{"waveform deck", deck.text, deck.expected, ""};
  Job hand{"hand-written deck", readFile(fs::path(ROVIT_CASES_DIR) / "ngspice" / "waveform_inv1_tt_1p20V_25C.sp"),
           {"rise_2080", "fall_8020"}, ""};
  auto results = Pool(options).run({product, hand});
  ASSERT_TRUE(results[0].ok) << describeFailures({product}, {results[0]});
  ASSERT_TRUE(results[1].ok) << describeFailures({hand}, {results[1]});

  // the normalised edge reads its 20-80% time at 20.06% and 79.94% of the swing, which moves it
  // by about 0.2%
  double rise = thresholdTime(readWaveformCopy(context, request, 0, results[0].values));
  double fall = thresholdTime(readWaveformCopy(context, request, 1, results[0].values));
  double handRise = results[1].values.at("rise_2080");
  double handFall = results[1].values.at("fall_8020");
  EXPECT_NEAR(rise / handRise, 1, 0.01) << rise << " " << handRise;
  EXPECT_NEAR(fall / handFall, 1, 0.01) << fall << " " << handFall;
  EXPECT_GT(std::abs(rise / handFall - 1), 0.2);
}
