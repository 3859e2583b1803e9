#pragma once

#include <filesystem>
#include <string>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/text.hpp"
#include "deck/chain_deck.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "pool/pool.hpp"

namespace rovit::test {

// The kit's units and thresholds (50% delay, 20-80% slew) and its 0_1k wire-load model
inline LibertyHeader kitLikeHeader(double derate = 1) {
  LibertyHeader header;
  header.timeUnit = "1ns";
  header.voltageUnit = "1V";
  header.currentUnit = "1uA";
  header.leakagePowerUnit = "1pW";
  header.pullingResistanceUnit = "1kohm";
  header.capacitiveLoadScale = 1;
  header.capacitiveLoadUnit = "pf";
  header.inputThresholdRise = 50;
  header.inputThresholdFall = 50;
  header.outputThresholdRise = 50;
  header.outputThresholdFall = 50;
  header.slewLowerRise = 20;
  header.slewLowerFall = 20;
  header.slewUpperRise = 80;
  header.slewUpperFall = 80;
  header.slewDerate = derate;
  WireLoad wire;
  wire.name = "0_1k";
  wire.capacitance = 0.0001;
  wire.slope = 7.387;
  wire.fanoutLength = {{1, 6.43}, {5, 38.56}, {20, 146.8}};
  header.wireLoads.push_back(wire);
  return header;
}

inline std::string deckTemplate(const std::string& name) {
  return readFile(std::filesystem::path(ROVIT_CASES_DIR) / ".." / ".." / "decks" / name);
}

// The sweep's chain at fanout four on the 0_1k wire
inline ChainContext chainContext() {
  ChainContext context;
  context.header = kitLikeHeader();
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-45";
  context.chainTemplate = deckTemplate("chain.sp");
  context.wireCap = wireCapacitance(context.header, "0_1k", 4);
  context.fanout = 4;
  return context;
}

// An empty folder of this test process under the test temporary folder: the name carries the
// process id, because worktrees beside this one run the same tests at the same time
inline std::filesystem::path processFolder(const std::string& name) {
  auto folder = std::filesystem::path(testing::TempDir()) / (name + "_" + std::to_string(::getpid()));
  std::filesystem::remove_all(folder);
  return folder;
}

// Pool options for kit runs in a folder, one run folder per worker
inline PoolOptions kitPoolOptions(const std::filesystem::path& folder, const Kit& kit,
                                  const std::filesystem::path& pdkRoot, int workers) {
  PoolOptions options;
  options.workers = workers;
  options.runRoot = folder / "runs";
  options.cacheRoot = folder / "cache";
  options.failedRoot = folder / "failed";
  options.spiceinit = kit.spiceinit();
  options.runFiles = modelSectionFiles(kit);
  options.pdkRoot = pdkRoot;
  options.progress = false;
  return options;
}

}  // namespace rovit::test
