#include "check/arcs_in_place.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "check/pin_in_place.hpp"
#include "check/place_common.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/arc_deck.hpp"
#include "deck/in_place_deck.hpp"
#include "liberty/table.hpp"
#include "pool/retry.hpp"

namespace rovit {

namespace {

// Output transition of the reference driver per load at tt, 1.20 V, about 4.4 ns per pF,
// scaled by the square of the supply and a factor per process. The search only starts here.
constexpr double kSecondsPerFarad = 4.4e3;
constexpr double kLargestDriverLoadFarads = 20e-12;

double processFactor(const std::string& process) {
  if (process == "ss") return 1.35;
  if (process == "tt") return 1.0;
  if (process == "ff") return 0.75;
  throw Error("no driver estimate for process '" + process + "'");
}

double libraryPerLoad(const Corner& corner, double capacitanceScaleFarads, double timeScaleSeconds) {
  double rate = kSecondsPerFarad * processFactor(corner.process) * std::pow(1.2 / corner.vdd, 2);
  return rate * capacitanceScaleFarads / timeScaleSeconds;
}

// The pin, its first side state and the timing group of that state in the written library
struct ArcChoice {
  PlaceCell target;
  const LibertyTiming* timing = nullptr;
};

ArcChoice chooseArc(PlaceSetup& setup, const StudyCell& cell, const LibertyLibrary& library) {
  const auto& ports = setup.ports(cell.name);
  auto pin = inPlacePin(cell, ports);
  auto arcs = setup.pinArcs(cell, pin);
  const auto& state = arcs.states.front();
  ArcChoice choice;
  choice.target = {&cell, ports, pin, state};

  // the group whose when names this state, written in any equivalent form
  for (const auto& timing : library.cell(cell.name).pin(cell.output).timings) {
    if (timing.relatedPin != pin) continue;
    bool mine = state.when.empty() ? timing.when.empty() : condMatches(timing.when, state);
    if (!mine) continue;
    if (choice.timing)
      throw Error(fmt::format("{}: two timing groups of {} {} with state {}", library.source, cell.name, pin, state.label));
    choice.timing = &timing;
  }
  if (!choice.timing)
    throw Error(fmt::format("{}: no timing group of {} {} with state {}", library.source, cell.name, pin, state.label));
  requireGroupSense(*choice.timing, arcs, state);
  return choice;
}

double toNs(const LibertyHeader& header, double value) { return value * header.timeScaleSeconds() * 1e9; }
double toPs(const LibertyHeader& header, double value) { return value * header.timeScaleSeconds() * 1e12; }
double toPf(const LibertyHeader& header, double value) { return value * header.capacitanceScaleFarads() * 1e12; }

std::string pointsLine(std::size_t id, std::size_t instance, const std::string& pin, const std::string& output,
                       double slew, double load) {
  return fmt::format("{} u{} {} {} {:.9g} {:.9g}\n", id, instance, pin, output, slew, load);
}

std::size_t instanceOf(const Study& study, const std::string& cell) {
  for (std::size_t c = 0; c < study.cells.size(); ++c)
    if (study.cells[c].name == cell) return c;
  throw Error("no built cell " + cell);
}

}  // namespace

SlewTargets slewTargets(const TableIndex& index) {
  if (index.slews.size() < 2) throw Error("index_1 needs two slews");
  return {index.slews.back(), index.slews[(index.slews.size() - 1) / 2]};
}

double middleLoad(const TableIndex& index) {
  if (index.loads.size() < 2) throw Error("index_2 needs two loads");
  return index.loads[(index.loads.size() - 1) / 2];
}

// DRIVER LOAD SEARCH
std::vector<double> firstDriverLoads(double targetSlew, const Corner& corner, double capacitanceScaleFarads,
                                     double timeScaleSeconds) {
  if (!(targetSlew > 0)) throw Error("a driver load search needs a positive slew");
  double guess = targetSlew / libraryPerLoad(corner, capacitanceScaleFarads, timeScaleSeconds);
  return {0.6 * guess, 1.5 * guess};
}

int convergedPoint(const std::vector<SearchPoint>& points, double target, double pct) {
  int best = -1;
  for (std::size_t n = 0; n < points.size(); ++n) {
    if (!std::isfinite(points[n].y)) throw Error("search point that is not finite");
    if (!withinRelative(points[n].y, target, pct / 100)) continue;
    if (best < 0 || std::fabs(points[n].y - target) < std::fabs(points[best].y - target)) best = static_cast<int>(n);
  }
  return best;
}

// OPENSTA ARC
const StaArc& pickStaArc(const std::vector<StaArc>& arcs, const SideState& state, bool inputRise) {
  const StaArc* found = nullptr;
  for (const auto& arc : arcs) {
    bool mine = state.when.empty() ? arc.cond.empty() : condMatches(arc.cond, state);
    if (!mine || arc.inputRise != inputRise) continue;
    if (found) throw Error(fmt::format("OpenSTA lists two {} arcs for state {}", inputRise ? "rising" : "falling", state.label));
    found = &arc;
  }
  if (!found)
    throw Error(fmt::format("OpenSTA lists no {} arc for state {}", inputRise ? "rising" : "falling", state.label));
  return *found;
}

void requireGroupSense(const LibertyTiming& timing, const PinArcs& pin, const SideState& state) {
  auto expected = state.when.empty() ? pin.timingSense : senseName(state.sense);
  if (timing.timingSense != expected)
    throw Error(fmt::format("the timing group of {}{} is {}, where side state {} makes it {}", timing.relatedPin,
                            timing.when.empty() ? " without when" : " when " + timing.when, timing.timingSense,
                            state.label, expected));
}

// JUDGEMENT
void judgeArcPlace(ArcPlaceResult& result, double pct, double abs) {
  result.delayErrorPct = missOf(result.staDelay, result.spiceDelay).relative * 100;
  result.transitionErrorPct = missOf(result.staTransition, result.spiceTransition).relative * 100;
  result.delayPass = withinBound(result.staDelay, result.spiceDelay, pct, abs);
  result.transitionPass = withinBound(result.staTransition, result.spiceTransition, pct, abs);
}

std::size_t worstArcPlace(const std::vector<ArcPlaceResult>& results, double pct, double abs) {
  if (results.empty()) throw Error("no arc result to pick the worst of");
  auto ratio = [&](double model, double reference) {
    return std::fabs(model - reference) / std::max(pct / 100 * std::fabs(reference), abs);
  };
  std::size_t worst = 0;
  double worstRatio = -1;
  for (std::size_t n = 0; n < results.size(); ++n) {
    double value = std::max(ratio(results[n].staDelay, results[n].spiceDelay),
                            ratio(results[n].staTransition, results[n].spiceTransition));
    if (!std::isfinite(value)) throw Error("arc result that is not finite");
    if (value > worstRatio) {
      worstRatio = value;
      worst = n;
    }
  }
  return worst;
}

// CHECK
int runArcPlaceCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                     const std::filesystem::path& source, const std::filesystem::path& build) {
  PlaceSetup setup(kit, poolOptions, source, build);
  auto folder = build / "checks" / "arcs_in_place";
  std::filesystem::create_directories(folder);
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& cell : study.cells) ports[cell.name] = setup.ports(cell.name);
  writeFileAtomic(folder / "rovit_unseen.v", staNetlist(study.cells, ports));

  struct Search {
    const Corner* corner = nullptr;
    PlaceCell target;
    std::string inputEdge;
    std::string outputEdge;
    std::string slewKind;
    double slew = 0;
    double load = 0;
    std::vector<SearchPoint> points;
    std::vector<PlaceArc> arcs;
    std::vector<double> next;
    int rounds = 0;
    int found = -1;
    std::string failure;
  };
  std::vector<Search> searches;

  // one arc per cell, both input edges, two slews of its table
  for (const auto& corner : study.corners) {
    const auto& library = setup.library(corner);
    const auto& header = setup.context(corner).header;
    for (const auto& cell : study.cells) {
      auto choice = chooseArc(setup, cell, library);
      for (bool inputRise : {true, false}) {
        std::string outputEdge = pairedEdgeRises(choice.target.state, inputRise) ? "rise" : "fall";
        const auto& index = choice.timing->table("cell_" + outputEdge);
        choice.timing->table(outputEdge + "_transition");  // OpenSTA needs it too
        auto targets = slewTargets(index);
        for (const auto& [kind, slew] : {std::pair<std::string, double>{"slowest", targets.slowest},
                                         {"middle", targets.middle}}) {
          Search search;
          search.corner = &corner;
          search.target = choice.target;
          search.inputEdge = inputRise ? "rise" : "fall";
          search.outputEdge = outputEdge;
          search.slewKind = kind;
          search.slew = slew;
          search.load = middleLoad(index);
          search.next = firstDriverLoads(slew, corner, header.capacitanceScaleFarads(), header.timeScaleSeconds());
          searches.push_back(search);
        }
      }
    }
  }

  // ROUNDS
  // Every open search runs in the same pool batch, so a round costs one deck per search.
  for (int round = 1; round <= study.placeSearchRounds; ++round) {
    struct Run {
      std::size_t search;
      ArcPlaceRequest request;
      PlaceArc arc;
    };
    std::vector<Run> runs;
    for (std::size_t s = 0; s < searches.size(); ++s) {
      auto& search = searches[s];
      for (double driverLoad : search.next) {
        ArcPlaceRequest request;
        request.target = search.target;
        request.driverLoad = driverLoad;
        request.load = search.load;
        request.slew = search.slew;
        runs.push_back({s, request, {}});
      }
      search.next.clear();
    }
    if (runs.empty()) break;
    std::cerr << fmt::format("arcs in place: round {}, {} decks\n", round, runs.size());

    runWithRetries(
        setup.pool(), runs.size(), study.stopTimeDoublings,
        [&](std::size_t index, int attempt) {
          auto& run = runs[index];
          const auto& search = searches[run.search];
          run.request.attempt = attempt;
          auto deck = buildArcPlaceDeck(setup.context(*search.corner), run.request);
          return Job{fmt::format("{} {} {} driver load {:.6g} attempt {}", search.corner->name,
                                 search.target.cell->name, search.target.pin, run.request.driverLoad, attempt),
                     deck.text, deck.expected, ""};
        },
        [&](std::size_t index, const JobResult& result) {
          auto& run = runs[index];
          run.arc = readArcPlace(setup.context(*searches[run.search].corner), run.request, result.values);
        },
        settleLimited, "in-place arc runs");

    for (const auto& run : runs) {
      auto& search = searches[run.search];
      search.points.push_back({run.request.driverLoad, run.arc.of(search.inputEdge).pinSlew});
      search.arcs.push_back(run.arc);
    }
    for (auto& search : searches) {
      if (search.found >= 0 || !search.failure.empty()) continue;
      search.rounds = round;
      search.found = convergedPoint(search.points, search.slew, study.placeSearchPct);
      if (search.found >= 0) continue;
      if (round == study.placeSearchRounds) {
        search.failure = fmt::format("no driver load within {}% of the slew after {} rounds", study.placeSearchPct, round);
        continue;
      }
      try {
        double largest = kLargestDriverLoadFarads / setup.context(*search.corner).header.capacitanceScaleFarads();
        search.next.push_back(nextSecantGuess(search.points, search.slew, 0, largest));
      } catch (const Error& error) {
        search.failure = error.what();
      }
    }
  }

  // OPENSTA ON EACH WRITTEN LIBRARY
  std::vector<ArcPlaceResult> results;
  std::vector<std::string> failures;
  for (const auto& corner : study.corners) {
    const auto& header = setup.context(corner).header;
    std::vector<const Search*> converged;
    std::string points;
    for (const auto& search : searches) {
      if (search.corner != &corner) continue;
      auto name = fmt::format("{} {} {} {} input {} {} slew {:.6g} ns", corner.name, search.target.cell->name,
                              search.target.pin, search.target.state.label, search.inputEdge, search.slewKind,
                              toNs(header, search.slew));
      if (search.found < 0) {
        std::string tried;
        for (const auto& point : search.points)
          tried += fmt::format(" {:.6g} pF -> {:.6g} ns;", toPf(header, point.x), toNs(header, point.y));
        failures.push_back(fmt::format("{}: {} (tried{})", name, search.failure, tried));
        continue;
      }
      const auto& edge = search.arcs[search.found].of(search.inputEdge);
      points += pointsLine(converged.size(), instanceOf(study, search.target.cell->name), search.target.pin,
                           search.target.cell->output, edge.pinSlew, search.load);
      converged.push_back(&search);
    }
    if (converged.empty()) continue;

    auto pointsFile = folder / (corner.name + ".points");
    writeFileAtomic(pointsFile, points);
    auto output = runSta(source / "sta" / "unseen.tcl", setup.libraryPath(corner), folder / "rovit_unseen.v",
                         pointsFile, folder / (corner.name + ".sta.log"));
    auto staArcs = parseStaArcs(output, static_cast<int>(converged.size()), header.timeScaleSeconds());

    for (std::size_t n = 0; n < converged.size(); ++n) {
      const auto& search = *converged[n];
      const auto& sta = pickStaArc(staArcs.at(static_cast<int>(n)), search.target.state, search.inputEdge == "rise");
      if ((sta.outputRise ? "rise" : "fall") != search.outputEdge)
        throw Error(fmt::format("{} {}: OpenSTA's arc ends in a {} edge, the deck's in a {} edge", corner.name,
                                search.target.cell->name, sta.outputRise ? "rising" : "falling", search.outputEdge));
      const auto& edge = search.arcs[search.found].of(search.inputEdge);
      ArcPlaceResult result;
      result.corner = corner.name;
      result.cell = search.target.cell->name;
      result.pin = search.target.pin;
      result.state = search.target.state.label;
      result.inputEdge = search.inputEdge;
      result.outputEdge = search.outputEdge;
      result.slewKind = search.slewKind;
      result.targetSlew = search.slew;
      result.pinSlew = edge.pinSlew;
      result.driverLoad = search.points[search.found].x;
      result.load = search.load;
      result.rounds = search.rounds;
      result.spiceDelay = edge.delay;
      result.staDelay = sta.delay;
      result.spiceTransition = edge.transition;
      result.staTransition = sta.slew;
      judgeArcPlace(result, study.arcPct, header.picoseconds(study.arcPs));
      results.push_back(result);
    }
  }

  // REPORT
  std::string csv = "corner,cell,pin,state,input_edge,output_edge,slew_kind,target_slew_ns,pin_slew_ns,driver_load_pf,"
                    "load_pf,rounds,delay_ngspice_ns,delay_sta_ns,delay_error_pct,delay_error_ps,transition_ngspice_ns,"
                    "transition_sta_ns,transition_error_pct,transition_error_ps,pass\n";
  std::string report = fmt::format("# rovit check-arcs-in-place {}\n", study.file.string());
  for (const auto& corner : study.corners)
    report += fmt::format("# {}: library read {}\n", corner.name, setup.libraryPath(corner).string());
  int misses = 0;
  for (const auto& result : results) {
    const auto& header = setup.context(study.corner(result.corner)).header;
    csv += fmt::format("{},{},{},{},{},{},{},{:.6g},{:.6g},{:.6g},{:.6g},{},{:.6g},{:.6g},{:.3f},{:.3f},{:.6g},{:.6g},"
                       "{:.3f},{:.3f},{}\n",
                       result.corner, result.cell, result.pin, result.state, result.inputEdge, result.outputEdge,
                       result.slewKind, toNs(header, result.targetSlew), toNs(header, result.pinSlew),
                       toPf(header, result.driverLoad), toPf(header, result.load), result.rounds,
                       toNs(header, result.spiceDelay), toNs(header, result.staDelay), result.delayErrorPct,
                       toPs(header, result.staDelay - result.spiceDelay), toNs(header, result.spiceTransition),
                       toNs(header, result.staTransition), result.transitionErrorPct,
                       toPs(header, result.staTransition - result.spiceTransition), result.pass() ? "yes" : "no");
    auto line = fmt::format("{} {} {} ({}) input {} output {} at the {} slew {:.4f} ns: delay {:+.2f}% ({:+.2f} ps), "
                            "transition {:+.2f}% ({:+.2f} ps){}{}",
                            result.corner, result.cell, result.pin, result.state, result.inputEdge, result.outputEdge,
                            result.slewKind, toNs(header, result.pinSlew), result.delayErrorPct,
                            toPs(header, result.staDelay - result.spiceDelay), result.transitionErrorPct,
                            toPs(header, result.staTransition - result.spiceTransition),
                            study.excluded(result.cell, "", "", result.corner) ? ", left out of the written library" : "",
                            result.pass() ? "" : " MISS");
    report += line + "\n";
    if (!result.pass()) ++misses;
  }
  for (const auto& failure : failures) report += "FAILED " + failure + "\n";
  if (!results.empty()) {
    double abs = setup.context(study.corners.front()).header.picoseconds(study.arcPs);
    const auto& worst = results[worstArcPlace(results, study.arcPct, abs)];
    report += fmt::format("worst: {} {} {} input {} at the {} slew, delay {:+.2f}%, transition {:+.2f}%\n", worst.corner,
                          worst.cell, worst.pin, worst.inputEdge, worst.slewKind, worst.delayErrorPct,
                          worst.transitionErrorPct);
  }
  report += fmt::format("arcs in place: {} arcs, bound {}% or {} ps: {} missed, {} searches failed\n", results.size(),
                        study.arcPct, study.arcPs, misses, failures.size());
  writeFileAtomic(build / "checks" / "arcs_in_place.csv", csv);
  writeFileAtomic(build / "checks" / "arcs_in_place.txt", report);
  std::cout << report;
  return misses == 0 && failures.empty() ? 0 : 1;
}

// ONE MEASUREMENT
int runArcPlaceMeasurement(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                           const std::filesystem::path& source, const std::filesystem::path& build,
                           const std::string& cornerName, const std::string& cellName, double driverLoad, double load) {
  PlaceSetup setup(kit, poolOptions, source, build);
  const auto& corner = study.corner(cornerName);
  const auto& cell = study.cell(cellName);
  const auto& context = setup.context(corner);
  const auto& header = context.header;
  auto choice = chooseArc(setup, cell, setup.library(corner));

  ArcPlaceRequest request;
  request.target = choice.target;
  request.driverLoad = driverLoad;
  request.load = load;
  request.slew = std::max(driverLoad, 0.001) * libraryPerLoad(corner, header.capacitanceScaleFarads(),
                                                              header.timeScaleSeconds());
  PlaceArc arc;
  runWithRetries(
      setup.pool(), 1, study.stopTimeDoublings,
      [&](std::size_t, int attempt) {
        request.attempt = attempt;
        auto deck = buildArcPlaceDeck(context, request);
        return Job{fmt::format("{} {} {} driver load {:.6g}", corner.name, cell.name, request.target.pin, driverLoad),
                   deck.text, deck.expected, ""};
      },
      [&](std::size_t, const JobResult& result) { arc = readArcPlace(context, request, result.values); },
      settleLimited, "in-place arc run");

  auto folder = build / "checks" / "arcs_in_place";
  std::filesystem::create_directories(folder);
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& entry : study.cells) ports[entry.name] = setup.ports(entry.name);
  writeFileAtomic(folder / "rovit_unseen.v", staNetlist(study.cells, ports));
  std::string points;
  std::size_t instance = instanceOf(study, cell.name);
  points += pointsLine(0, instance, request.target.pin, cell.output, arc.rise.pinSlew, load);
  points += pointsLine(1, instance, request.target.pin, cell.output, arc.fall.pinSlew, load);
  auto pointsFile = folder / "measurement.points";
  writeFileAtomic(pointsFile, points);
  auto output = runSta(source / "sta" / "unseen.tcl", setup.libraryPath(corner), folder / "rovit_unseen.v", pointsFile,
                       folder / "measurement.sta.log");
  auto staArcs = parseStaArcs(output, 2, header.timeScaleSeconds());

  for (bool inputRise : {true, false}) {
    const auto& edge = inputRise ? arc.rise : arc.fall;
    const auto& sta = pickStaArc(staArcs.at(inputRise ? 0 : 1), request.target.state, inputRise);
    std::string out = sta.outputRise ? "rise" : "fall";
    std::cout << fmt::format(
        "{} {} {} ({}) driver load {:.6g} pF, load {:.6g} pF, input {}: pin slew {:.4f} ps; cell_{} ngspice {:.3f} ps, "
        "OpenSTA {:.3f} ps ({:+.2f}%); {}_transition ngspice {:.3f} ps, OpenSTA {:.3f} ps ({:+.2f}%)\n",
        corner.name, cell.name, request.target.pin, request.target.state.label, toPf(header, driverLoad),
        toPf(header, load), inputRise ? "rise" : "fall", toPs(header, edge.pinSlew), out, toPs(header, edge.delay),
        toPs(header, sta.delay), missOf(sta.delay, edge.delay).relative * 100, out, toPs(header, edge.transition),
        toPs(header, sta.slew), missOf(sta.slew, edge.transition).relative * 100);
  }
  return 0;
}

}  // namespace rovit
