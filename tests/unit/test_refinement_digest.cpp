#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <unistd.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/characterize.hpp"
#include "study/study.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

fs::path sourceDecks() { return fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks"; }

fs::path copiedDecks(const std::string& name) {
  auto folder = fs::path(testing::TempDir()) / ("rovit_digest_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  for (const auto& entry : fs::directory_iterator(sourceDecks())) fs::copy_file(entry.path(), folder / entry.path().filename());
  return folder;
}

std::map<std::string, Grid> smallGrids() {
  Grid grid{{0.0186, 0.2, 1.3}, {0.001, 0.004, 0.03}};
  return {{"sg13g2_nand3_1", grid}, {"sg13g2_a21oi_1", grid}, {"sg13g2_inv_1", grid}};
}

// A table whose rows all differ, so that the digest covers the waveform at each slew
CornerWaveforms presetWaveforms(double stretch = 1) {
  CornerWaveforms preset;
  for (auto* waveform : {&preset.waveforms.rise, &preset.waveforms.fall}) {
    waveform->name = waveform == &preset.waveforms.rise ? "driver_rise" : "driver_fall";
    waveform->slews = {0.0186, 2.5074};
    waveform->shares = {0, 0.2, 0.5, 0.8, 1};
    waveform->times = {{0, 0.0062, 0.0155, 0.0248, 0.05}, {0, 0.84, 2.09, 3.35, 7.1 * stretch}};
  }
  return preset;
}

std::string digestWith(const fs::path& decks, const std::map<std::string, Grid>& grids, double stretch = 1) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  static const Study study = loadStudy(fs::path(ROVIT_CASES_DIR) / "study" / "good.toml");
  static const Kit kit = Kit::open(root);
  PoolOptions options;
  options.spiceinit = kit.spiceinit();
  options.runFiles = modelSectionFiles(kit);
  Characterizer characterizer(study, kit, options, decks);
  characterizer.presetWaveforms(study.refineCorner, presetWaveforms(stretch));
  return characterizer.refinementDigest(grids);
}

}  // namespace

TEST(RefinementDigest, SameDecksAndGridsGiveTheSameDigest) {
  EXPECT_EQ(digestWith(sourceDecks(), smallGrids()), digestWith(copiedDecks("same"), smallGrids()));
  EXPECT_EQ(digestWith(sourceDecks(), smallGrids()).size(), 64U);
}

TEST(RefinementDigest, ChangedArcDeckChangesIt) {
  auto folder = copiedDecks("changed");
  auto text = readFile(folder / "arc.sp");
  writeFileAtomic(folder / "arc.sp", text + "* one more line\n");
  EXPECT_NE(digestWith(sourceDecks(), smallGrids()), digestWith(folder, smallGrids()));
}

TEST(RefinementDigest, ChangedWaveformChangesIt) {
  EXPECT_NE(digestWith(sourceDecks(), smallGrids()), digestWith(sourceDecks(), smallGrids(), 1.01));
}

TEST(RefinementDigest, ChangedGridChangesIt) {
  auto grids = smallGrids();
  grids["sg13g2_inv_1"].loads.back() = 0.031;
  EXPECT_NE(digestWith(sourceDecks(), smallGrids()), digestWith(sourceDecks(), grids));
}

TEST(RefinementDigest, MissingCellFails) {
  auto grids = smallGrids();
  grids.erase("sg13g2_a21oi_1");
  EXPECT_THROW(digestWith(sourceDecks(), grids), Error);
}
