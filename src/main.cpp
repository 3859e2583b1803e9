#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "check/mapping.hpp"
#include "check/pin_cap_ac.hpp"
#include "check/unseen.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/characterize.hpp"
#include "liberty/grids.hpp"
#include "liberty/writer.hpp"
#include "study/study.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

struct Common {
  std::string study;
  int workers = 0;
  std::string build = "build";
};

void addCommon(CLI::App* command, Common& common) {
  command->add_option("study", common.study, "study file")->required()->check(CLI::ExistingFile);
  command->add_option("-j,--jobs", common.workers, "ngspice workers (default: cores)");
  command->add_option("--build", common.build, "build folder");
}

Kit openKit(const Study& study) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set");
  return Kit::open(root, study.kit);
}

PoolOptions poolOptions(const Common& common, const Kit& kit, const std::string& stage) {
  PoolOptions options;
  options.workers = common.workers > 0 ? common.workers : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  fs::path build = common.build;
  options.runRoot = build / "runs";
  options.cacheRoot = build / "cache";
  options.failedRoot = build / "failed";
  options.spiceinit = kit.spiceinit();
  options.pdkRoot = kit.pdkRoot();
  options.stage = stage;
  return options;
}

fs::path sourceRoot() { return ROVIT_SOURCE_DIR; }

// CHARACTERIZE
int characterizeCommand(const Common& common) {
  auto study = loadStudy(common.study);
  auto kit = openKit(study);
  fs::path build = common.build;
  Characterizer characterizer(study, kit, poolOptions(common, kit, "characterize"), sourceRoot() / "decks");

  std::cerr << fmt::format("refining grids at {}\n", study.refineCorner);
  auto refinement = characterizer.refine();
  std::map<std::string, Grid> grids;
  std::string report;
  std::vector<std::string> unlisted;
  std::set<std::string> leftOut;
  for (const auto& cell : study.cells) {
    const auto& entry = refinement.at(cell.name);
    grids[cell.name] = entry.grid;
    double allowed = std::max(study.refinePct / 100 * std::fabs(entry.worst.reference),
                              characterizer.header().picoseconds(study.refinePs));
    report += fmt::format("{}: {} passes, grid {}x{}, worst midpoint miss {:+.2f}% ({:.4g} against {:.4g} ns, "
                          "{:.2f} of the bound) in {} at {:.6g} ns, {:.6g} pF{}\n",
                          cell.name, entry.passes, entry.grid.slews.size(), entry.grid.loads.size(),
                          entry.worst.relative * 100, entry.worst.model, entry.worst.reference,
                          std::fabs(entry.worst.model - entry.worst.reference) / allowed, entry.worst.table,
                          entry.worst.point.slew, entry.worst.point.load,
                          entry.converged ? "" : ", still above the bound after the last pass");
    if (!entry.converged) {
      leftOut.insert(cell.name);
      if (!study.excluded(cell.name, "", "", "")) unlisted.push_back(cell.name);
    }
  }
  writeFileAtomic(build / "lib" / "refinement.txt", report);
  writeFileAtomic(build / "lib" / "grids.toml", formatGrids(grids));
  std::cerr << report;

  for (const auto& corner : study.corners) {
    std::cerr << fmt::format("characterising {}\n", corner.name);
    auto model = characterizer.characterize(corner, grids);
    auto fileName = fmt::format("rovit_{}.lib", corner.name);
    WriteOptions full;
    full.applyExclusions = false;
    full.generator = "rovit characterize " + common.study;
    writeFileAtomic(build / "lib-full" / corner.name / fileName, writeLiberty(model, characterizer.header(), study, full, nullptr));

    WriteOptions written = full;
    written.applyExclusions = true;
    written.leftOut = leftOut;
    std::vector<std::string> omitted;
    writeFileAtomic(build / "lib" / corner.name / fileName,
                    writeLiberty(model, characterizer.header(), study, written, &omitted));
    for (const auto& entry : omitted) std::cerr << fmt::format("left out of the written library: {}\n", entry);
  }

  if (!unlisted.empty()) {
    for (const auto& cell : unlisted)
      std::cerr << fmt::format("{} is above the refinement bound after {} passes, so it is left out of every "
                               "library, and the study has no [[exclude]] entry for it\n",
                               cell, study.refinePasses);
    return 1;
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"rovit: temperature inversion and corner methods for IHP SG13G2 cells"};
  app.require_subcommand(1);

  Common characterize;
  auto* characterizeApp = app.add_subcommand("characterize", "NLDM Liberty for every corner point of a study");
  addCommon(characterizeApp, characterize);

  Common unseen;
  unsigned seed = kDefaultUnseenSeed;
  auto* unseenApp = app.add_subcommand("check-unseen", "written tables against direct runs between grid points");
  addCommon(unseenApp, unseen);
  unseenApp->add_option("--seed", seed, "seed of the point draw");

  Common mapping;
  std::string design = (sourceRoot() / "tests/cases/map_small.v").string();
  auto* mappingApp = app.add_subcommand("check-map", "Yosys maps a small design onto every written library");
  addCommon(mappingApp, mapping);
  mappingApp->add_option("--design", design, "Verilog design to map");

  Common pinCap;
  auto* pinCapApp = app.add_subcommand("check-pincap", "charge-over-swing capacitance against a small-signal run");
  addCommon(pinCapApp, pinCap);

  CLI11_PARSE(app, argc, argv);

  try {
    if (characterizeApp->parsed()) return characterizeCommand(characterize);
    if (unseenApp->parsed()) {
      auto study = loadStudy(unseen.study);
      auto kit = openKit(study);
      return runUnseenCheck(study, kit, poolOptions(unseen, kit, "unseen"), sourceRoot(), unseen.build, seed);
    }
    if (mappingApp->parsed()) {
      auto study = loadStudy(mapping.study);
      return runMappingCheck(study, mapping.build, design);
    }
    if (pinCapApp->parsed()) {
      auto study = loadStudy(pinCap.study);
      auto kit = openKit(study);
      return runPinCapCheck(study, kit, poolOptions(pinCap, kit, "pincap"), sourceRoot(), pinCap.build);
    }
  } catch (const Error& error) {
    std::cerr << "rovit: " << error.what() << "\n";
    return 1;
  } catch (const std::exception& error) {
    std::cerr << "rovit: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
