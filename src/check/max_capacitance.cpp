#include "check/max_capacitance.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "analysis/extremes.hpp"
#include "check/place_common.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"
#include "liberty/table.hpp"

namespace rovit {

namespace {

std::string inputEdgeOf(const SideState& state, bool outputRise) {
  return pairedEdgeRises(state, outputRise) ? "rise" : "fall";
}

}  // namespace

MaxCapVerdict judgeMaxCapacitance(const std::vector<MaxCapRun>& runs, double maxTransition, double pct,
                                  bool atIndexTop) {
  if (runs.empty()) throw Error("no max_capacitance run to judge");
  if (!(maxTransition > 0)) throw Error(fmt::format("max_transition {:.6g} is not positive", maxTransition));

  // rise and fall of each run, in that order
  std::vector<double> transitions;
  for (const auto& run : runs) {
    for (double value : {run.point.riseTransition, run.point.fallTransition})
      if (!(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("output transition {:.6g} of {} {} is not positive", value, run.pin, run.state.label));
    transitions.push_back(run.point.riseTransition);
    transitions.push_back(run.point.fallTransition);
  }
  auto slowest = argmax(transitions);

  MaxCapVerdict verdict;
  verdict.run = slowest / 2;
  verdict.outputRise = slowest % 2 == 0;
  verdict.slowest = transitions[slowest];
  verdict.errorPct = missOf(verdict.slowest, maxTransition).relative * 100;
  verdict.pass = atIndexTop ? verdict.slowest <= maxTransition * (1 + pct / 100)
                            : withinBound(verdict.slowest, maxTransition, pct, 0);
  return verdict;
}

double greatestIndexLoad(const LibertyCell& cell) {
  double greatest = 0;
  bool found = false;
  for (const auto& pin : cell.pins)
    for (const auto& timing : pin.timings)
      for (const auto& [name, index] : timing.tables) {
        if (name != "rise_transition" && name != "fall_transition") continue;
        greatest = found ? std::max(greatest, index.loads.back()) : index.loads.back();
        found = true;
      }
  if (!found) throw Error("cell " + cell.name + " has no transition table");
  return greatest;
}

std::string formatMaxCapCsv(const std::string& corner, const std::string& cell, const std::vector<MaxCapRun>& runs,
                            double slew, double load, double maxTransition) {
  std::string csv = "corner,cell,pin,state,input_edge,output_edge,slew,load,transition,max_transition,error_pct\n";
  for (const auto& run : runs)
    for (bool outputRise : {true, false}) {
      double value = outputRise ? run.point.riseTransition : run.point.fallTransition;
      csv += fmt::format("{},{},{},{},{},{},{:.6g},{:.6g},{:.6g},{:.6g},{:.3f}\n", corner, cell, run.pin,
                         run.state.label, inputEdgeOf(run.state, outputRise), outputRise ? "rise" : "fall", slew, load,
                         value, maxTransition, missOf(value, maxTransition).relative * 100);
    }
  return csv;
}

double slowestIndexSlew(const LibertyCell& cell) {
  double slowest = 0;
  bool found = false;
  for (const auto& pin : cell.pins)
    for (const auto& timing : pin.timings)
      for (const auto& [name, index] : timing.tables) {
        slowest = found ? std::max(slowest, index.slews.back()) : index.slews.back();
        found = true;
      }
  if (!found) throw Error("cell " + cell.name + " has no timing table");
  return slowest;
}

int runMaxCapCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                   const std::filesystem::path& source, const std::filesystem::path& build) {
  const auto& corner = study.corner(study.maxCapCorner);
  const auto& cell = study.cell(study.maxCapCell);
  auto path = fullLibraryPath(build, corner.name);
  auto library = readLibertyLibrary(readFile(path), path.string());
  const auto& written = library.cell(cell.name);
  const auto& output = written.pin(cell.output);
  double maxCapacitance = output.number("max_capacitance");
  double maxTransition = output.number("max_transition");
  double slew = slowestIndexSlew(written);
  if (!(maxCapacitance > 0)) throw Error(fmt::format("{}: max_capacitance {:.6g} is not positive", path.string(), maxCapacitance));

  // the characterisation's own arc decks, every pin and side state
  Characterizer characterizer(study, kit, poolOptions, source / "decks");
  std::vector<PointRequest> requests;
  std::vector<MaxCapRun> runs;
  for (const auto& pin : characterizer.arcs(cell.name))
    for (const auto& state : pin.states) {
      requests.push_back({&cell, pin.pin, state, slew, maxCapacitance});
      runs.push_back({pin.pin, state, {}});
    }
  auto points = characterizer.simulate(corner, requests);
  for (std::size_t n = 0; n < runs.size(); ++n) runs[n].point = points[n];
  // the writer gives the top of the load index where no transition table reaches max_transition
  bool atIndexTop = fmt::format("{:.6g}", maxCapacitance) == fmt::format("{:.6g}", greatestIndexLoad(written));
  auto verdict = judgeMaxCapacitance(runs, maxTransition, study.maxCapPct, atIndexTop);

  writeFileAtomic(build / "checks" / "max_capacitance.csv",
                  formatMaxCapCsv(corner.name, cell.name, runs, slew, maxCapacitance, maxTransition));

  const auto& worst = runs[verdict.run];
  std::string report = fmt::format("# rovit check-maxcap {}\n", study.file.string());
  report += fmt::format("library read: {}{}\n", path.string(),
                        study.excluded(cell.name, "", "", corner.name)
                            ? fmt::format(", which holds {}, left out of the written library", cell.name)
                            : "");
  report += fmt::format("{} at {}: max_capacitance {:.6g}{}, slowest index slew {:.6g}, {} arc decks\n", cell.name,
                        corner.name, maxCapacitance, atIndexTop ? " (the top of the load index)" : "", slew,
                        runs.size());
  report += fmt::format("slowest output transition {:.6g} ({} {} input {} output {}) against max_transition {:.6g}: "
                        "{:+.2f}% (bound {}{}%){}\n",
                        verdict.slowest, worst.pin, worst.state.label, inputEdgeOf(worst.state, verdict.outputRise),
                        verdict.outputRise ? "rise" : "fall", maxTransition, verdict.errorPct,
                        atIndexTop ? "at most +" : "", study.maxCapPct, verdict.pass ? "" : " MISS");
  writeFileAtomic(build / "checks" / "max_capacitance.txt", report);
  std::cout << report;
  return verdict.pass ? 0 : 1;
}

}  // namespace rovit
