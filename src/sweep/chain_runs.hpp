#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/chain_deck.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// The chain context and the chain of every selected cell of a study's sweep
struct ChainSetup {
  ChainContext context;
  std::vector<ChainCell> chains;

  std::size_t indexOf(const std::string& cell) const;   // Error for a cell without a chain
};

// Reads the kit's header, digest and wire load and derives each cell's chain pin and side values.
// Error for a cell or model section the kit lacks.
ChainSetup prepareChains(const Sweep& sweep, const Kit& kit, const std::string& ngspice,
                         const std::filesystem::path& decks, const std::vector<const StudyCell*>& cells);

struct ChainRequest {
  std::size_t chain = 0;    // index into ChainSetup::chains
  ChainCurve curve;
  int divider = 1;          // 2 for the half-step resolution runs
  bool slews = false;       // measure the transitions of the slew nets too
  DummyLoad dummyLoad = DummyLoad::None;   // what every dummy's output drives
};

// One ngspice start per request, through the pool and cache, with the study's stop-time
// doublings. Delays in seconds, one entry per temperature of each request. Error names every
// deck that still fails. slews, where given, gets the transitions of every request that asks for
// them, and stays empty for the others.
std::vector<std::vector<ChainDelays>> runChainRequests(Pool& pool, const ChainSetup& setup,
                                                       const std::vector<ChainRequest>& requests, int doublings,
                                                       const std::string& what,
                                                       std::vector<std::vector<ChainSlews>>* slews = nullptr);

}  // namespace rovit
