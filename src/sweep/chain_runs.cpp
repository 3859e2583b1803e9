#include "sweep/chain_runs.hpp"

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"
#include "pool/retry.hpp"

namespace rovit {

std::size_t ChainSetup::indexOf(const std::string& cell) const {
  for (std::size_t i = 0; i < chains.size(); ++i)
    if (chains[i].cell->name == cell) return i;
  throw Error("no chain for " + cell);
}

ChainSetup prepareChains(const Sweep& sweep, const Kit& kit, const std::string& ngspice,
                         const std::filesystem::path& decks, const std::vector<const StudyCell*>& cells) {
  ChainSetup setup;
  auto& context = setup.context;
  context.header = kit.header();
  context.digest = kit.modelDigest();
  context.ngspiceVersion = ngspiceVersion(ngspice);
  context.chainTemplate = readFile(decks / "chain.sp");
  context.wireCap = wireCapacitance(context.header, sweep.wireLoad, sweep.fanout);
  context.fanout = sweep.fanout;
  for (const auto& process : sweep.processes) kit.requireSection(modelSection(process));
  for (const auto* cell : cells) {
    kit.requireCell(cell->name);
    setup.chains.push_back(chainCell(*cell, kit.ports(cell->name)));
  }
  return setup;
}

std::vector<std::vector<ChainDelays>> runChainRequests(Pool& pool, const ChainSetup& setup,
                                                       const std::vector<ChainRequest>& requests, int doublings,
                                                       const std::string& what,
                                                       std::vector<std::vector<ChainSlews>>* slews) {
  std::vector<std::vector<ChainDelays>> delays(requests.size());
  if (slews) slews->assign(requests.size(), {});
  runWithRetries(
      pool, requests.size(), doublings,
      [&](std::size_t i, int attempt) {
        const auto& request = requests[i];
        const auto& chain = setup.chains.at(request.chain);
        auto deck = buildChainDeck(setup.context, chain, request.curve, attempt, request.divider, request.slews,
                                   request.dummyLoad);
        Job job;
        job.label = fmt::format("chain {} {} {:.5g} V, {} temperatures{}{}{}", chain.cell->name, request.curve.process,
                                request.curve.vdd, request.curve.temps.size(),
                                request.divider > 1 ? " at half step" : "", request.slews ? " with transitions" : "",
                                request.dummyLoad == DummyLoad::None
                                    ? std::string()
                                    : std::string(", dummies driving ") + dummyLoadName(request.dummyLoad));
        job.deck = deck.text;
        job.expected = deck.expected;
        return job;
      },
      [&](std::size_t i, const JobResult& result) {
        const auto& request = requests[i];
        delays[i] = readChainDelays(setup.chains.at(request.chain), request.curve, result.values);
        if (request.slews && slews) (*slews)[i] = readChainSlews(request.curve, result.values);
      },
      settleLimited, what);
  return delays;
}

}  // namespace rovit
