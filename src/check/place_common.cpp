#include "check/place_common.hpp"

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"
#include "liberty/function.hpp"

namespace rovit {

std::vector<std::string> inputsOf(const StudyCell& cell, const std::vector<std::string>& ports) {
  std::vector<std::string> inputs;
  for (const auto& port : ports)
    if (port != "VDD" && port != "VSS" && port != cell.output) inputs.push_back(port);
  return inputs;
}

std::filesystem::path fullLibraryPath(const std::filesystem::path& build, const std::string& corner) {
  return build / "lib-full" / corner / fmt::format("rovit_{}.lib", corner);
}

std::filesystem::path writtenLibraryPath(const std::filesystem::path& build, const std::string& corner) {
  return build / "lib" / corner / fmt::format("rovit_{}.lib", corner);
}

PlaceSetup::PlaceSetup(const Kit& kit, const PoolOptions& poolOptions,
                       const std::filesystem::path& source, const std::filesystem::path& build)
    : kit_(kit), source_(source), build_(build), pool_(poolOptions) {
  digest_ = kit.modelDigest();
  version_ = ngspiceVersion(poolOptions.ngspice);
  pinTemplate_ = readFile(source / "decks" / "pin_in_place.sp");
  arcTemplate_ = readFile(source / "decks" / "arc_in_place.sp");
  auto driver = kit.ports(kReferenceDriver);
  if (driver != std::vector<std::string>{"Y", "A", "VDD", "VSS"})
    throw Error(fmt::format("{} ports are not Y A VDD VSS, as the in-place decks wire them", kReferenceDriver));
}

std::filesystem::path PlaceSetup::libraryPath(const Corner& corner) const {
  return fullLibraryPath(build_, corner.name);
}

const LibertyLibrary& PlaceSetup::library(const Corner& corner) {
  auto& slot = libraries_[corner.name];
  if (!slot) {
    auto path = libraryPath(corner);
    slot = std::make_unique<LibertyLibrary>(readLibertyLibrary(readFile(path), path.string()));
  }
  return *slot;
}

const PlaceContext& PlaceSetup::context(const Corner& corner) {
  auto& slot = contexts_[corner.name];
  if (!slot) {
    slot = std::make_unique<PlaceContext>();
    slot->corner = corner;
    slot->header = library(corner).header;
    slot->digest = digest_;
    slot->ngspiceVersion = version_;
    slot->pinTemplate = pinTemplate_;
    slot->arcTemplate = arcTemplate_;
  }
  return *slot;
}

const std::vector<std::string>& PlaceSetup::ports(const std::string& cell) {
  auto found = ports_.find(cell);
  if (found == ports_.end()) found = ports_.emplace(cell, kit_.ports(cell)).first;
  return found->second;
}

PinArcs PlaceSetup::pinArcs(const StudyCell& cell, const std::string& pin) {
  for (auto& arcs : deriveArcs(BoolFunction::parse(cell.function), inputsOf(cell, ports(cell.name))))
    if (arcs.pin == pin) return arcs;
  throw Error(fmt::format("{} has no input pin {}", cell.name, pin));
}

std::map<std::string, double> PlaceSetup::runBench(const std::filesystem::path& deck,
                                                   const std::vector<std::string>& expected) {
  Job job;
  job.label = "bench " + deck.string();
  job.deck = readFile(source_ / deck);
  job.expected = expected;
  job.keyNote = fmt::format("* models {} ngspice {}", digest_, version_);
  auto results = pool_.run({job});
  auto failures = describeFailures({job}, results);
  if (!failures.empty()) throw Error("bench failed:\n" + failures);
  return results.front().values;
}

}  // namespace rovit
