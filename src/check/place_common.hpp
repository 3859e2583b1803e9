#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "deck/in_place_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// Inputs of a cell in .subckt order, without supplies and the output
std::vector<std::string> inputsOf(const StudyCell& cell, const std::vector<std::string>& ports);

// LIBRARY FILES
// build/lib-full/<corner>/rovit_<corner>.lib holds every cell and arc, whatever the study leaves
// out, so the own checks judge a left-out cell as well. build/lib/<corner>/rovit_<corner>.lib is
// the library as written, with the study's exclusions.
std::filesystem::path fullLibraryPath(const std::filesystem::path& build, const std::string& corner);
std::filesystem::path writtenLibraryPath(const std::filesystem::path& build, const std::string& corner);

// What the in-place checks share: the written libraries, the deck contexts, the kit's ports
// and side states, and one pool
class PlaceSetup {
 public:
  // Throws Error when the reference driver's ports are not Y A VDD VSS, as the decks wire it
  PlaceSetup(const Kit& kit, const PoolOptions& poolOptions, const std::filesystem::path& source,
             const std::filesystem::path& build);

  std::filesystem::path libraryPath(const Corner& corner) const;    // fullLibraryPath
  const LibertyLibrary& library(const Corner& corner);              // read once; throws Error when missing
  const PlaceContext& context(const Corner& corner);                // thresholds from that library
  const std::vector<std::string>& ports(const std::string& cell);
  PinArcs pinArcs(const StudyCell& cell, const std::string& pin);   // throws Error on an unknown pin
  Pool& pool() { return pool_; }

  // Runs a hand-written deck, which carries no digest line, so the cache key names the kit
  // and simulator here. Throws Error on a failed run.
  std::map<std::string, double> runBench(const std::filesystem::path& deck, const std::vector<std::string>& expected);

 private:
  const Kit& kit_;
  std::filesystem::path source_;
  std::filesystem::path build_;
  Pool pool_;
  std::string digest_;
  std::string version_;
  std::string pinTemplate_;
  std::string arcTemplate_;
  std::map<std::string, std::unique_ptr<LibertyLibrary>> libraries_;
  std::map<std::string, std::unique_ptr<PlaceContext>> contexts_;
  std::map<std::string, std::vector<std::string>> ports_;
};

}  // namespace rovit
