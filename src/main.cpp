#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "analysis/extremes.hpp"
#include "check/chain_timing.hpp"
#include "check/arcs_in_place.hpp"
#include "check/inversion_check.hpp"
#include "check/leakage.hpp"
#include "check/logic.hpp"
#include "check/mapping.hpp"
#include "check/max_capacitance.hpp"
#include "check/pin_in_place.hpp"
#include "check/sweep_check.hpp"
#include "check/unseen.hpp"
#include "common/build_lock.hpp"
#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/characterize.hpp"
#include "liberty/grids.hpp"
#include "liberty/writer.hpp"
#include "study/study.hpp"
#include "sweep/sweep.hpp"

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

PoolOptions poolOptions(const Common& common, const Kit& kit, const std::string& stage);
fs::path sourceRoot();

// The DC check of every cell's function runs before any transient, because a function of the
// wrong sense otherwise shows only as failed measures of every arc deck.
Kit openKit(const Study& study, const Common& common) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set");
  auto kit = Kit::open(root, study.kit);
  requireCellLogic(study, kit, poolOptions(common, kit, "logic"), sourceRoot() / "decks");
  return kit;
}

PoolOptions poolOptions(const Common& common, const Kit& kit, const std::string& stage) {
  PoolOptions options;
  options.workers = common.workers > 0 ? common.workers : usableCores();
  fs::path build = common.build;
  options.runRoot = build / "runs";
  options.cacheRoot = build / "cache";
  options.failedRoot = build / "failed";
  options.spiceinit = kit.spiceinit();
  options.runFiles = modelSectionFiles(kit);
  options.pdkRoot = kit.pdkRoot();
  options.stage = stage;
  return options;
}

fs::path sourceRoot() { return ROVIT_SOURCE_DIR; }

// REFINEMENT
struct RefinedGrids {
  std::map<std::string, Grid> grids;
  std::string report;                  // refinement.txt
  std::set<std::string> leftOut;       // cells still above the bound after the last pass
};

RefinedGrids refineNow(const Study& study, Characterizer& characterizer, CommittedGrids* record) {
  std::cerr << fmt::format("refining grids at {}\n", study.refineCorner);
  auto refinement = characterizer.refine();
  RefinedGrids out;
  for (const auto& cell : study.cells) {
    const auto& entry = refinement.at(cell.name);
    out.grids[cell.name] = entry.grid;
    double allowed = std::max(study.refinePct / 100 * std::fabs(entry.worst.reference),
                              characterizer.header().picoseconds(study.refinePs));
    auto line = fmt::format("{}: {} passes, grid {}x{}, worst midpoint miss {:+.2f}% ({:.4g} against {:.4g} ns, "
                            "{:.2f} of the bound) in {} at {:.6g} ns, {:.6g} pF{}",
                            cell.name, entry.passes, entry.grid.slews.size(), entry.grid.loads.size(),
                            entry.worst.relative * 100, entry.worst.model, entry.worst.reference,
                            std::fabs(entry.worst.model - entry.worst.reference) / allowed, entry.worst.table,
                            entry.worst.point.slew, entry.worst.point.load,
                            entry.converged ? "" : ", still above the bound after the last pass");
    out.report += line + "\n";
    if (!entry.converged) out.leftOut.insert(cell.name);
    if (record) record->cells[cell.name] = {entry.grid, entry.passes, entry.converged, line};
  }
  return out;
}

// Committed grids, refused where the decks that refined them differ from the decks of this build
RefinedGrids committedGrids(const Study& study, Characterizer& characterizer) {
  auto committed = loadCommittedGrids(sourceRoot() / study.committedGrids, study,
                                      [&](const std::map<std::string, Grid>& grids) {
                                        return characterizer.refinementDigest(grids);
                                      });
  RefinedGrids out;
  for (const auto& cell : study.cells) {
    const auto& entry = committed.cells.at(cell.name);
    out.grids[cell.name] = entry.grid;
    out.report += entry.report + "\n";
    if (!entry.converged) out.leftOut.insert(cell.name);
  }
  std::cerr << fmt::format("grids from {}, refined with the decks of this build\n", study.committedGrids.string());
  return out;
}

int refineCommand(const Common& common) {
  auto study = loadStudy(common.study);
  if (study.committedGrids.empty()) throw Error(common.study + ": [grid] names no committed file to refine into");
  auto kit = openKit(study, common);
  Characterizer characterizer(study, kit, poolOptions(common, kit, "refine"), sourceRoot() / "decks");
  CommittedGrids record;
  record.study = common.study;
  record.corner = study.refineCorner;
  auto refined = refineNow(study, characterizer, &record);
  record.decks = characterizer.refinementDigest(refined.grids);
  writeFileAtomic(fs::path(common.build) / "lib" / "refinement.txt", refined.report);
  writeFileAtomic(sourceRoot() / study.committedGrids, formatCommittedGrids(record));
  std::cerr << refined.report;
  std::cerr << fmt::format("wrote {}\n", study.committedGrids.string());
  return 0;
}

// CHARACTERISATION RECORDS
std::string sideText(const SideState& state) {
  std::string out;
  for (const auto& [pin, high] : state.values) out += fmt::format("{}{}={}", out.empty() ? "" : " ", pin, high ? 1 : 0);
  return out;
}

std::string formatPinCapacitanceCsv(const CornerModel& model) {
  std::string out = "cell,pin,edge,state,side,capacitance_pf,output_load_pf\n";
  for (const auto& cell : model.cells)
    for (const auto& pin : cell.pins) {
      out += fmt::format("{},{},rise,{},{},{:.6g},{:.6g}\n", cell.cell.name, pin.pin, pin.riseCapacitanceState.label,
                         sideText(pin.riseCapacitanceState), pin.riseCapacitance, pin.capacitanceLoad);
      out += fmt::format("{},{},fall,{},{},{:.6g},{:.6g}\n", cell.cell.name, pin.pin, pin.fallCapacitanceState.label,
                         sideText(pin.fallCapacitanceState), pin.fallCapacitance, pin.capacitanceLoad);
    }
  return out;
}

std::string formatWaveformCsv(const CornerWaveforms& waves) {
  std::string out = "slew_ns,edge,driver,load_pf,measured_ns,rounds\n";
  for (const auto& search : waves.searches)
    out += fmt::format("{:.6g},{},{},{:.6g},{:.6g},{}\n", search.slew, search.rising ? "rise" : "fall", search.driver,
                       search.load, search.measured, search.rounds);
  return out;
}

// DRIVER WAVEFORMS
// Writes the search record beside the library, prints the point-density changes and fails
// above the study's bound
void recordWaveforms(const CornerWaveforms& waves, const Corner& corner, const LibertyHeader& header,
                     const Study& study, const fs::path& build) {
  writeFileAtomic(build / "lib" / corner.name / "driver_waveforms.csv", formatWaveformCsv(waves));
  for (const auto& entry : waves.density)
    std::cerr << fmt::format("{} waveform points: sg13g2_inv_1 {} input at {:.6g} ns, {:.6g} pF moves {:+.4f}% "
                             "({:.4f} ps against {:.4f} ps)\n",
                             corner.name, entry.edge, entry.slew, entry.load, entry.changePct(),
                             entry.written * header.timeScaleSeconds() * 1e12, entry.fine * header.timeScaleSeconds() * 1e12);
  waves.requireDensity(corner.name, study.waveformDensityPct);
}

int waveformsCommand(const Common& common) {
  auto study = loadStudy(common.study);
  auto kit = openKit(study, common);
  fs::path build = common.build;
  Characterizer characterizer(study, kit, poolOptions(common, kit, "waveforms"), sourceRoot() / "decks");
  for (const auto& corner : study.corners) {
    const auto& waves = characterizer.waveforms(corner);
    for (const auto& search : waves.searches)
      std::cerr << fmt::format("{} {} edge of {:.6g} ns: {} into {:.6g} pF gives {:.6g} ns after {} rounds\n",
                               corner.name, search.rising ? "rising" : "falling", search.slew, search.driver,
                               search.load, search.measured, search.rounds);
    recordWaveforms(waves, corner, characterizer.header(), study, build);
  }
  return 0;
}

// CHARACTERIZE
int characterizeCommand(const Common& common) {
  auto study = loadStudy(common.study);
  auto kit = openKit(study, common);
  fs::path build = common.build;
  Characterizer characterizer(study, kit, poolOptions(common, kit, "characterize"), sourceRoot() / "decks");

  auto refined = study.committedGrids.empty() ? refineNow(study, characterizer, nullptr)
                                              : committedGrids(study, characterizer);
  const auto& grids = refined.grids;
  std::vector<std::string> unlisted;
  for (const auto& cell : refined.leftOut)
    if (!study.excluded(cell, "", "", "")) unlisted.push_back(cell);
  writeFileAtomic(build / "lib" / "refinement.txt", refined.report);
  writeFileAtomic(build / "lib" / "grids.toml", formatGrids(grids));
  std::cerr << refined.report;

  for (const auto& corner : study.corners) {
    std::cerr << fmt::format("characterising {}\n", corner.name);
    auto model = characterizer.characterize(corner, grids);
    auto fileName = fmt::format("rovit_{}.lib", corner.name);
    writeFileAtomic(build / "lib" / corner.name / "pin_capacitance.csv", formatPinCapacitanceCsv(model));
    writeFileAtomic(build / "lib" / corner.name / "pin_fit.csv", formatPinFitCsv(characterizer.pinCapacitances(corner)));
    recordWaveforms(characterizer.waveforms(corner), corner, characterizer.header(), study, build);
    WriteOptions full;
    full.applyExclusions = false;
    full.generator = "rovit characterize " + common.study;
    writeFileAtomic(build / "lib-full" / corner.name / fileName, writeLiberty(model, characterizer.header(), study, full, nullptr));

    WriteOptions written = full;
    written.applyExclusions = true;
    written.leftOut = refined.leftOut;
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

// SWEEP
int sweepCommand(const Common& common, const SweepFilter& filter) {
  auto study = loadStudy(common.study);
  auto kit = openKit(study, common);
  fs::path folder = fs::path(common.build) / "study";
  auto outcome = runSweep(study, kit, poolOptions(common, kit, "sweep"), sourceRoot() / "decks", filter);
  writeFileAtomic(folder / "sweep.csv", formatSweepCsv(outcome.rows));
  writeFileAtomic(folder / "inversion.csv", formatInversionCsv(outcome.curves));
  writeFileAtomic(folder / "resolution.csv", formatResolutionCsv(outcome.resolutions));

  for (const auto& row : outcome.resolutions)
    std::cerr << fmt::format("resolution {} {}: {:.3f}% (half step moved rise {:+.3f}%, fall {:+.3f}%)\n", row.cell,
                             row.process, row.resolutionPct, row.riseChangePct, row.fallChangePct);
  for (const auto& curve : outcome.curves)
    std::cerr << fmt::format("{} {} {:.2f} V {}: {} at {:.1f} C (span {:.1f} to {:.1f} C), worse end {} "
                             "({:+.2f}%)\n",
                             curve.cell, curve.process, curve.supply, curve.edge, curve.inversion, curve.point,
                             curve.spanLow, curve.spanHigh, curve.worseEnd, curve.differencePct);
  std::cerr << fmt::format("{} sweep rows and {} curves in {}\n", outcome.rows.size(), outcome.curves.size(),
                           folder.string());

  // INVERSION VOLTAGE AND SPLINE ERRORS
  const char* extras[] = {"inversion_voltage.csv", "inversion_g.csv", "curve_error.csv"};
  if (!outcome.extrasSkipped.empty()) {
    for (const char* name : extras) fs::remove(folder / name);
    std::cerr << fmt::format("inversion voltage and spline errors not run: {}\n", outcome.extrasSkipped);
    return 0;
  }
  writeFileAtomic(folder / extras[0], formatInversionVoltageCsv(outcome.voltages));
  writeFileAtomic(folder / extras[1], formatGPointCsv(outcome.gPoints));
  writeFileAtomic(folder / extras[2], formatCurveErrorCsv(outcome.errors));
  for (const auto& row : outcome.voltages) {
    if (row.found())
      std::cerr << fmt::format("inversion voltage {} {} {}: {:.5f} V +/- {:.2f} mV ({}, {} steps from {:.2f} to {:.2f} V)\n",
                               row.cell, row.process, row.edge, row.voltage, row.uncertaintyMv, row.signChange,
                               row.steps, row.supplyLow, row.supplyHigh);
    else
      std::cerr << fmt::format("inversion voltage {} {} {}: no sign change from {:.2f} to {:.2f} V (g {:+.2f} ps, "
                               "{:+.2f} ps)\n",
                               row.cell, row.process, row.edge, row.supplyLow, row.supplyHigh, row.gLow, row.gHigh);
  }
  std::map<std::string, std::vector<const CurveErrorRow*>> byProcess;
  for (const auto& row : outcome.errors) byProcess[row.process].push_back(&row);
  for (const auto& [process, rows] : byProcess) {
    std::vector<double> magnitudes;
    for (const auto* row : rows) magnitudes.push_back(std::fabs(row->errorPct));
    const auto* worst = rows[argmax(magnitudes)];
    auto misses = std::count_if(rows.begin(), rows.end(), [](const auto* row) { return row->miss(); });
    std::cerr << fmt::format("spline against direct runs at {}: {} points, worst {:+.4f}% ({} {:.2f} V {} at {:g} C), "
                             "{} above the resolution\n",
                             process, rows.size(), worst->errorPct, worst->cell, worst->supply, worst->edge, worst->temp,
                             misses);
    for (const auto* row : rows)
      if (row->miss())
        std::cerr << fmt::format("  spline misses: {} {} {:.2f} V {} at {:g} C by {:+.4f}% (resolution {:.3f}%)\n",
                                 row->cell, row->process, row->supply, row->edge, row->temp, row->errorPct,
                                 row->resolutionPct);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  installStopSignals();
  CLI::App app{"rovit: temperature inversion and corner methods for IHP SG13G2 cells"};
  app.require_subcommand(1);

  Common refine;
  auto* refineApp = app.add_subcommand("refine", "refine the grids at the study's refine corner and commit them");
  addCommon(refineApp, refine);

  Common characterize;
  auto* characterizeApp = app.add_subcommand("characterize", "NLDM Liberty for every corner point of a study");
  addCommon(characterizeApp, characterize);

  Common waveforms;
  auto* waveformsApp = app.add_subcommand("waveforms", "driver waveforms of every corner point of a study");
  addCommon(waveformsApp, waveforms);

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
  std::vector<std::string> requiredCells;
  mappingApp->add_option("--require-cell", requiredCells, "a library cell that the mapping must place (repeatable)");

  Common pinPlace;
  auto* pinPlaceApp = app.add_subcommand("check-pin-in-place", "driver delay and pin slew into the real pin against the written capacitance");
  addCommon(pinPlaceApp, pinPlace);

  Common arcsPlace;
  auto* arcsPlaceApp = app.add_subcommand("check-arcs-in-place", "one arc per cell driven by the reference inverter, against OpenSTA");
  addCommon(arcsPlaceApp, arcsPlace);

  Common maxCap;
  auto* maxCapApp = app.add_subcommand("check-maxcap", "slowest output transition at max_capacitance against max_transition");
  addCommon(maxCapApp, maxCap);

  Common leakage;
  auto* leakageApp = app.add_subcommand("check-leakage", "a transient run of one cell state against its written leakage_power");
  addCommon(leakageApp, leakage);

  Common arcPlace;
  std::string arcPlaceCorner, arcPlaceCell;
  double driverLoad = 0, outputLoad = 0;
  auto* arcPlaceApp = app.add_subcommand("arc-in-place", "one in-place arc at a fixed driver load, against OpenSTA");
  addCommon(arcPlaceApp, arcPlace);
  arcPlaceApp->add_option("--corner", arcPlaceCorner, "corner point")->required();
  arcPlaceApp->add_option("--cell", arcPlaceCell, "built cell; its in-place pin and first side state are driven")->required();
  arcPlaceApp->add_option("--driver-load", driverLoad, "capacitor beside the pin (library units)")->required();
  arcPlaceApp->add_option("--load", outputLoad, "capacitor on the output (library units)")->required();

  Common chain;
  auto* chainApp = app.add_subcommand("check-chain", "OpenSTA on the sweep's chain of each cell against direct chain runs");
  addCommon(chainApp, chain);

  Common sweep;
  SweepFilter sweepFilter;
  auto* sweepApp = app.add_subcommand("sweep", "chain delay over temperature, the inversion point and the worse end");
  addCommon(sweepApp, sweep);
  sweepApp->add_option("--cell", sweepFilter.cells, "run only these cells of the sweep");
  sweepApp->add_option("--supply", sweepFilter.supplies, "run only these supplies of the sweep (V)");

  Common sweepCheck;
  auto* sweepCheckApp = app.add_subcommand("check-sweep", "sweep curves against their neighbours, the corner order and the benches");
  addCommon(sweepCheckApp, sweepCheck);

  Common inversionCheck;
  auto* inversionCheckApp =
      app.add_subcommand("check-inversion", "direct runs at each inversion voltage against the resolution");
  addCommon(inversionCheckApp, inversionCheck);

  CLI11_PARSE(app, argc, argv);

  // BUILD FOLDER
  std::string commandLine;
  for (int i = 0; i < argc; ++i) commandLine += (i ? " " : "") + std::string(argv[i]);
  std::vector<std::pair<CLI::App*, Common*>> commands = {
      {refineApp, &refine},         {characterizeApp, &characterize}, {waveformsApp, &waveforms},
      {unseenApp, &unseen},         {mappingApp, &mapping},           {pinPlaceApp, &pinPlace},
      {arcsPlaceApp, &arcsPlace},   {maxCapApp, &maxCap},             {leakageApp, &leakage},
      {arcPlaceApp, &arcPlace},     {chainApp, &chain},               {sweepApp, &sweep},
      {sweepCheckApp, &sweepCheck}, {inversionCheckApp, &inversionCheck}};
  std::unique_ptr<BuildLock> lock;

  try {
    for (const auto& [command, common] : commands)
      if (command->parsed()) lock = std::make_unique<BuildLock>(common->build, commandLine);
    if (!lock) throw Error("no subcommand to run");

    if (refineApp->parsed()) return refineCommand(refine);
    if (characterizeApp->parsed()) return characterizeCommand(characterize);
    if (waveformsApp->parsed()) return waveformsCommand(waveforms);
    if (unseenApp->parsed()) {
      auto study = loadStudy(unseen.study);
      auto kit = openKit(study, unseen);
      return runUnseenCheck(study, kit, poolOptions(unseen, kit, "unseen"), sourceRoot(), unseen.build, seed);
    }
    if (mappingApp->parsed()) {
      auto study = loadStudy(mapping.study);
      return runMappingCheck(study, mapping.build, design, requiredCells);
    }
    if (pinPlaceApp->parsed()) {
      auto study = loadStudy(pinPlace.study);
      auto kit = openKit(study, pinPlace);
      return runPinPlaceCheck(study, kit, poolOptions(pinPlace, kit, "pin in place"), sourceRoot(), pinPlace.build);
    }
    if (arcsPlaceApp->parsed()) {
      auto study = loadStudy(arcsPlace.study);
      auto kit = openKit(study, arcsPlace);
      return runArcPlaceCheck(study, kit, poolOptions(arcsPlace, kit, "arcs in place"), sourceRoot(), arcsPlace.build);
    }
    if (maxCapApp->parsed()) {
      auto study = loadStudy(maxCap.study);
      auto kit = openKit(study, maxCap);
      return runMaxCapCheck(study, kit, poolOptions(maxCap, kit, "max_capacitance"), sourceRoot(), maxCap.build);
    }
    if (leakageApp->parsed()) {
      auto study = loadStudy(leakage.study);
      auto kit = openKit(study, leakage);
      return runLeakageCheck(study, kit, poolOptions(leakage, kit, "leakage"), sourceRoot(), leakage.build);
    }
    if (arcPlaceApp->parsed()) {
      auto study = loadStudy(arcPlace.study);
      auto kit = openKit(study, arcPlace);
      return runArcPlaceMeasurement(study, kit, poolOptions(arcPlace, kit, "arc in place"), sourceRoot(),
                                    arcPlace.build, arcPlaceCorner, arcPlaceCell, driverLoad, outputLoad);
    }
    if (chainApp->parsed()) {
      auto study = loadStudy(chain.study);
      auto kit = openKit(study, chain);
      return runChainTimingCheck(study, kit, poolOptions(chain, kit, "chain check"), sourceRoot(), chain.build);
    }
    if (sweepApp->parsed()) return sweepCommand(sweep, sweepFilter);
    if (inversionCheckApp->parsed()) {
      auto study = loadStudy(inversionCheck.study);
      auto kit = openKit(study, inversionCheck);
      return runInversionCheck(study, kit, poolOptions(inversionCheck, kit, "inversion check"), sourceRoot() / "decks",
                               inversionCheck.build);
    }
    if (sweepCheckApp->parsed()) {
      auto study = loadStudy(sweepCheck.study);
      auto kit = openKit(study, sweepCheck);
      return runSweepCheck(study, kit, poolOptions(sweepCheck, kit, "sweep check"), sourceRoot(), sweepCheck.build);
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
