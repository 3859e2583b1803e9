#include "liberty/characterize.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/sha256.hpp"
#include "common/text.hpp"
#include "analysis/secant.hpp"
#include "analysis/extremes.hpp"
#include "deck/chain_deck.hpp"
#include "deck/leakage_deck.hpp"
#include "deck/pin_fit_deck.hpp"
#include "deck/waveform_deck.hpp"
#include "pool/retry.hpp"

namespace rovit {

namespace {

const std::array<const char*, 4> kTableNames{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// Reference drivers, weakest first; a stronger one is taken only where the weaker cannot make
// an edge as fast as the slew asks
const std::array<const char*, 4> kDrivers{"sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"};
constexpr int kWaveformRounds = 8;
constexpr double kWaveformTolerance = 0.005;   // of the target slew; the edge is then stretched onto it
constexpr double kLeastLoad = 1e-5;            // pF
constexpr double kMostLoad = 20;               // pF
constexpr double kLoadPerSlew = 0.12;          // pF per ns, a first guess for sg13g2_inv_1
constexpr int kDensityStepDivider = 8;

std::string memoKey(const std::string& corner, const std::string& cell, const std::string& pin,
                    const std::string& state, double slew, double load) {
  return fmt::format("{}|{}|{}|{}|{:.17g}|{:.17g}", corner, cell, pin, state, slew, load);
}

std::vector<double> mergeAscending(std::vector<double> values, const std::vector<double>& extra) {
  values.insert(values.end(), extra.begin(), extra.end());
  std::sort(values.begin(), values.end());
  values.erase(std::unique(values.begin(), values.end(),
                           [](double a, double b) { return std::fabs(a - b) <= 1e-12 * std::max(1.0, std::fabs(b)); }),
               values.end());
  return values;
}

double tableValue(const ArcPoint& point, const std::string& table) {
  if (table == "cell_rise") return point.cellRise;
  if (table == "cell_fall") return point.cellFall;
  if (table == "rise_transition") return point.riseTransition;
  return point.fallTransition;
}

Table emptyTable(const Grid& grid) {
  Table table;
  table.index1 = grid.slews;
  table.index2 = grid.loads;
  table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0.0));
  return table;
}

}  // namespace

std::string tableKey(const std::string& pin, const std::string& stateLabel, const std::string& table) {
  return pin + "/" + stateLabel + "/" + table;
}

std::string ngspiceVersion(const std::string& ngspice) {
  ProgramRun run;
  run.arguments = {ngspice, "-v"};
  run.tool = ngspice;
  auto result = runProgram(run);
  if (!result.ok()) throw Error(fmt::format("{} -v: {}", ngspice, result.describe(ngspice)));
  const auto& output = result.captured;
  auto at = output.find("ngspice-");
  if (at != std::string::npos) return output.substr(at, output.find_first_of(" \n", at) - at);
  throw Error(ngspice + " -v printed no version");
}

Characterizer::Characterizer(const Study& study, const Kit& kit, PoolOptions poolOptions,
                             const std::filesystem::path& decks)
    : study_(study), kit_(kit), pool_(poolOptions) {
  header_ = kit.header();
  digest_ = kit.modelDigest();
  version_ = ngspiceVersion(poolOptions.ngspice);
  arcTemplate_ = readFile(decks / "arc.sp");
  pinFitTemplate_ = readFile(decks / "pin_fit.sp");
  waveformTemplate_ = readFile(decks / "waveform.sp");
  leakageTemplate_ = readFile(decks / "leakage.sp");

  for (const auto& corner : study.corners) kit.requireSection("mos_" + corner.process);
  for (const auto& cell : study.cells) {
    kit.requireCell(cell.name);
    auto ports = kit.ports(cell.name);
    std::vector<std::string> inputs;
    bool hasOutput = false;
    for (const auto& port : ports) {
      if (port == "VDD" || port == "VSS") continue;
      if (port == cell.output) hasOutput = true;
      else inputs.push_back(port);
    }
    if (!hasOutput) throw Error(fmt::format("{}: output {} is not a port of the netlist", cell.name, cell.output));
    auto function = BoolFunction::parse(cell.function);
    std::set<std::string> fromFunction(function.inputs().begin(), function.inputs().end());
    std::set<std::string> fromNetlist(inputs.begin(), inputs.end());
    if (fromFunction != fromNetlist)
      throw Error(fmt::format("{}: function {} does not name exactly the netlist's inputs", cell.name, cell.function));
    arcs_[cell.name] = deriveArcs(function, inputs);
    ports_[cell.name] = ports;
  }
}

const DeckContext& Characterizer::context(const Corner& corner) {
  auto found = contexts_.find(corner.name);
  if (found != contexts_.end()) return found->second;
  DeckContext context;
  context.corner = corner;
  context.header = header_;
  context.digest = digest_;
  context.ngspiceVersion = version_;
  context.arcTemplate = arcTemplate_;
  context.pinFitTemplate = pinFitTemplate_;
  context.waveformTemplate = waveformTemplate_;
  return contexts_.emplace(corner.name, context).first->second;
}

const std::vector<PinArcs>& Characterizer::arcs(const std::string& cell) {
  auto found = arcs_.find(cell);
  if (found == arcs_.end()) throw Error("no arcs for " + cell);
  return found->second;
}

const std::vector<std::string>& Characterizer::ports(const std::string& cell) {
  auto found = ports_.find(cell);
  if (found == ports_.end()) throw Error("no ports for " + cell);
  return found->second;
}

Grid Characterizer::startGrid(const StudyCell& cell) const {
  auto index = kit_.cellIndex(cell.name);
  Grid grid;
  grid.slews = mergeAscending(index.slews, {});
  grid.loads = mergeAscending(index.loads, study_.extraLoads);
  return grid;
}

// RUNS WITH RETRIES
void Characterizer::runWithLongerWindows(std::size_t count, const std::function<Job(std::size_t, int)>& build,
                                         const std::function<void(std::size_t, const JobResult&)>& read,
                                         const std::string& what) {
  runWithRetries(pool_, count, study_.stopTimeDoublings, build, read, settleLimited, what);
}

// SIMULATION
std::vector<ArcPoint> Characterizer::simulate(const Corner& corner, const std::vector<PointRequest>& points) {
  const auto& deckContext = context(corner);
  const auto& waves = waveforms(corner);

  // one deck per cell, pin, side state and slew, over the loads not yet known
  std::vector<ArcDeckRequest> groups;
  std::map<std::string, std::size_t> groupOf;
  for (const auto& point : points) {
    if (!point.cell) throw Error("point request without a cell");
    auto key = memoKey(corner.name, point.cell->name, point.pin, point.state.label, point.slew, point.load);
    if (memo_.count(key)) continue;
    auto groupKey = memoKey(corner.name, point.cell->name, point.pin, point.state.label, point.slew, 0);
    auto found = groupOf.find(groupKey);
    if (found == groupOf.end()) {
      ArcDeckRequest group;
      group.cell = point.cell;
      group.ports = ports(point.cell->name);
      group.pin = point.pin;
      group.state = point.state;
      group.slew = point.slew;
      found = groupOf.emplace(groupKey, groups.size()).first;
      groups.push_back(group);
    }
    auto& loads = groups[found->second].loads;
    if (std::find(loads.begin(), loads.end(), point.load) == loads.end()) loads.push_back(point.load);
  }

  auto build = [&](std::size_t index, int attempt) {
    auto& request = groups[index];
    request.attempt = attempt;
    if (request.edges.shares.empty()) request.edges = inputEdgesAt(waves.waveforms, request.slew, header_);
    auto deck = buildArcDeck(deckContext, request);
    return Job{fmt::format("{} {} {} {} slew {:.6g} attempt {}", corner.name, request.cell->name, request.pin,
                           request.state.label, request.slew, attempt),
               deck.text, deck.expected, ""};
  };
  auto read = [&](std::size_t index, const JobResult& result) {
    const auto& request = groups[index];
    std::vector<ArcPoint> read;
    for (std::size_t k = 0; k < request.loads.size(); ++k)
      read.push_back(readArcPoint(deckContext, request, k, result.values));
    for (std::size_t k = 0; k < read.size(); ++k)
      memo_[memoKey(corner.name, request.cell->name, request.pin, request.state.label, request.slew,
                    request.loads[k])] = read[k];
  };
  runWithLongerWindows(groups.size(), build, read, "arc simulations");

  std::vector<ArcPoint> out;
  out.reserve(points.size());
  for (const auto& point : points)
    out.push_back(memo_.at(memoKey(corner.name, point.cell->name, point.pin, point.state.label, point.slew, point.load)));
  return out;
}

// REFINEMENT
std::map<std::string, CellRefinement> Characterizer::refine() {
  const Corner& corner = study_.corner(study_.refineCorner);
  std::map<std::string, CellRefinement> out;
  for (const auto& cell : study_.cells) {
    CellRefinement entry;
    entry.start = startGrid(cell);
    entry.grid = entry.start;
    out[cell.name] = entry;
  }

  // a check after each insertion pass, and one more after the last
  for (int check = 0; check <= study_.refinePasses; ++check) {
    std::vector<PointRequest> requests;
    std::map<std::string, std::vector<GridPoint>> pointsOf;
    for (const auto& cell : study_.cells) {
      auto& entry = out[cell.name];
      if (entry.converged) continue;
      auto points = refinementProbes(entry.grid);
      for (double slew : entry.grid.slews)
        for (double load : entry.grid.loads) points.push_back({slew, load});
      pointsOf[cell.name] = points;
      for (const auto& pin : arcs(cell.name))
        for (const auto& state : pin.states)
          for (const auto& point : points) requests.push_back({&cell, pin.pin, state, point.slew, point.load});
    }
    if (requests.empty()) break;
    auto results = simulate(corner, requests);

    std::size_t next = 0;
    for (const auto& cell : study_.cells) {
      auto& entry = out[cell.name];
      if (entry.converged) continue;
      PointValues values;
      for (const auto& pin : arcs(cell.name)) {
        for (const auto& state : pin.states)
          for (const auto& point : pointsOf[cell.name]) {
            const auto& result = results[next++];
            for (const char* table : kTableNames)
              values[point][tableKey(pin.pin, state.label, table)] = tableValue(result, table);
          }

        // the group without when holds the greatest over the side states, and bends where they cross
        if (pin.states.size() < 2) continue;
        for (const auto& point : pointsOf[cell.name])
          for (const char* table : kTableNames) {
            double greatest = values[point][tableKey(pin.pin, pin.states.front().label, table)];
            for (const auto& state : pin.states)
              greatest = std::max(greatest, values[point][tableKey(pin.pin, state.label, table)]);
            values[point][tableKey(pin.pin, "default", table)] = greatest;
          }
      }
      double abs = header_.picoseconds(study_.refinePs);
      auto decision = decideRefinement(entry.grid, values, study_.refinePct, abs);
      entry.worst = decision.worst;
      if (decision.converged()) {
        entry.converged = true;
      } else if (check < study_.refinePasses) {
        entry.grid = applyRefinement(entry.grid, decision);
        ++entry.passes;
      }
    }
  }
  return out;
}

std::string Characterizer::refinementDigest(const std::map<std::string, Grid>& grids) {
  const auto& refineCorner = study_.corner(study_.refineCorner);
  const auto& deckContext = context(refineCorner);
  const auto& waves = waveforms(refineCorner);
  std::string decks;
  for (const auto& cell : study_.cells) {
    auto found = grids.find(cell.name);
    if (found == grids.end()) throw Error("no grid for " + cell.name);
    for (const auto& pin : arcs(cell.name))
      for (const auto& state : pin.states)
        for (double slew : found->second.slews) {
          ArcDeckRequest request;
          request.cell = &cell;
          request.ports = ports(cell.name);
          request.pin = pin.pin;
          request.state = state;
          request.slew = slew;
          request.loads = found->second.loads;
          request.edges = inputEdgesAt(waves.waveforms, slew, header_);
          decks += buildArcDeck(deckContext, request).text;
        }
  }
  return sha256Hex(decks);
}

// PIN CAPACITANCE
namespace {
std::string pinKey(const std::string& cell, const std::string& pin) { return cell + "|" + pin; }
}  // namespace

Characterizer::PinCaps Characterizer::fitPinsAt(const Corner& corner, const std::map<std::string, double>& loads,
                                                const std::map<std::string, double>& estimates, double wire) {
  const auto& deckContext = context(corner);
  FitBounds bounds{study_.pinPlacePct, study_.arcPct, study_.arcPs * 1e-12};
  struct Entry {
    const StudyCell* cell = nullptr;
    const PinArcs* pin = nullptr;
    double load = 0;
    PinFitter fitter;
  };
  std::vector<Entry> entries;
  for (const auto& cell : study_.cells)
    for (const auto& pin : arcs(cell.name)) {
      auto key = pinKey(cell.name, pin.pin);
      entries.push_back({&cell, &pin, loads.at(key),
                         PinFitter(fmt::format("{} {} {} pin capacitance fit", corner.name, cell.name, pin.pin),
                                   estimates.at(key), study_.pinFitLadder, study_.pinFitExtensions, bounds)});
    }

  // every pin still open runs all its side states at its current ladder, all pins in one batch
  for (;;) {
    std::vector<PinFitDeckRequest> requests;
    std::vector<std::size_t> owner;
    for (std::size_t n = 0; n < entries.size(); ++n) {
      if (entries[n].fitter.done()) continue;
      for (const auto& state : entries[n].pin->states) {
        PinFitDeckRequest request;
        request.cell = entries[n].cell;
        request.ports = ports(entries[n].cell->name);
        request.pin = entries[n].pin->pin;
        request.state = state;
        request.outputLoad = entries[n].load;
        request.wire = wire;
        request.ladder = entries[n].fitter.ladder();
        requests.push_back(request);
        owner.push_back(n);
      }
    }
    if (requests.empty()) break;
    std::vector<PinFitRun> runs(requests.size());
    auto build = [&](std::size_t index, int attempt) {
      auto& request = requests[index];
      request.attempt = attempt;
      auto deck = buildPinFitDeck(deckContext, request);
      return Job{fmt::format("{} {} {} {} pin fit {} capacitors attempt {}", corner.name, request.cell->name,
                             request.pin, request.state.label, request.ladder.size(), attempt),
                 deck.text, deck.expected, ""};
    };
    auto read = [&](std::size_t index, const JobResult& result) {
      runs[index] = readPinFitDeck(deckContext, requests[index], result.values);
    };
    runWithLongerWindows(requests.size(), build, read, "pin capacitance fits");

    std::map<std::size_t, PinFitRun> perEntry;
    for (std::size_t k = 0; k < requests.size(); ++k) {
      auto& run = perEntry[owner[k]];
      run.rise.push_back(runs[k].rise.front());
      run.fall.push_back(runs[k].fall.front());
    }
    for (auto& [n, run] : perEntry) entries[n].fitter.accept(run);
  }

  PinCaps out;
  for (const auto& entry : entries) {
    auto& result = out[entry.cell->name][entry.pin->pin];
    result.fit = entry.fitter.result();
    result.load = entry.load;
  }
  return out;
}

// The output is loaded like a fanout of four: the chain's wire and four copies of the pin
// itself. The pin's own value comes from a first fit with the wire alone, around the study's
// estimate; the second fit's ladder lies around the first fit's value. The same wire lies beside
// the driven pin.
const Characterizer::PinCaps& Characterizer::pinCapacitances(const Corner& corner) {
  auto found = pinCaps_.find(corner.name);
  if (found != pinCaps_.end()) return found->second;
  if (!study_.sweep) throw Error("the pin capacitance load needs the chain's wire load and fanout of [sweep]");
  const auto& sweep = *study_.sweep;
  double wire = wireCapacitance(header_, sweep.wireLoad, sweep.fanout);
  std::map<std::string, double> loads, estimates;
  for (const auto& cell : study_.cells)
    for (const auto& pin : arcs(cell.name)) {
      loads[pinKey(cell.name, pin.pin)] = wire;
      estimates[pinKey(cell.name, pin.pin)] = study_.pinFitEstimate;
    }
  auto first = fitPinsAt(corner, loads, estimates, wire);
  for (const auto& cell : study_.cells)
    for (const auto& pin : arcs(cell.name)) {
      const auto& fit = first.at(cell.name).at(pin.pin).fit;
      loads[pinKey(cell.name, pin.pin)] = wire + sweep.fanout * std::max(fit.rise.capacitance, fit.fall.capacitance);
      estimates[pinKey(cell.name, pin.pin)] = (fit.rise.capacitance + fit.fall.capacitance) / 2;
    }
  return pinCaps_.emplace(corner.name, fitPinsAt(corner, loads, estimates, wire)).first->second;
}

const char* const kPinFitCsvHeader =
    "cell,pin,edge,state,capacitance_pf,binding,ratio,delay_error_pct,slew_error_pct,slew_error_ps,delay_match_pf,"
    "slew_match_pf,real_delay_ps,real_slew_ps,ladder_from_pf,ladder_to_pf,ladder_points,runs,output_load_pf,"
    "path_fitted,path_error_pct,path_match_pf,real_path_ps";

std::string formatPinFitCsv(const Characterizer::PinCaps& caps) {
  std::string out = std::string(kPinFitCsvHeader) + "\n";
  for (const auto& [cell, pins] : caps)
    for (const auto& [pin, result] : pins) {
      const auto& fit = result.fit;
      for (const std::string edge : {"rise", "fall"}) {
        const auto& edgeFit = edge == "rise" ? fit.rise : fit.fall;
        const auto& curves = edge == "rise" ? fit.riseCurves : fit.fallCurves;
        for (std::size_t n = 0; n < curves.size(); ++n) {
          const auto& errors = edgeFit.errors.at(n);
          out += fmt::format("{},{},{},{},{:.6g},{},{:.4f},{:+.3f},{:+.3f},{:+.4f},{:.6g},{:.6g},{:.4f},{:.4f},{:.6g},"
                             "{:.6g},{},{},{:.6g},{},{:+.3f},{:.6g},{:.4f}\n",
                             cell, pin, edge, curves[n].state, edgeFit.capacitance, n == edgeFit.binding ? "yes" : "no",
                             errors.ratio(), errors.delayPct, errors.slewPct, errors.slewSeconds * 1e12,
                             delayMatch(curves[n]), slewMatch(curves[n]), curves[n].realDelay * 1e12,
                             curves[n].realSlew * 1e12, fit.ladder.front(), fit.ladder.back(), fit.ladder.size(),
                             fit.runs, result.load, edgeFit.pathFitted ? "yes" : "no", errors.pathPct,
                             pathMatch(curves[n]), curves[n].realPath * 1e12);
        }
      }
    }
  return out;
}

// DRIVER WAVEFORMS
void CornerWaveforms::requireDensity(const std::string& corner, double limitPct) const {
  if (density.empty()) throw Error(corner + ": the waveform point-density check did not run");
  std::vector<double> changes;
  for (const auto& entry : density) changes.push_back(std::fabs(entry.changePct()));
  const auto& worst = density[argmax(changes)];
  if (std::fabs(worst.changePct()) > limitPct)
    throw Error(fmt::format("{}: the written driver waveform points move an sg13g2_inv_1 delay by {:+.3f}% at {:.6g} ns, "
                            "{:.6g} pF, {} input, above {:g}%",
                            corner, worst.changePct(), worst.slew, worst.load, worst.edge, limitPct));
}

std::vector<double> Characterizer::waveformSlews() const {
  std::vector<double> slews;
  for (const auto& cell : study_.cells)
    if (cell.characterize) slews = mergeAscending(slews, startGrid(cell).slews);
  if (slews.size() < 2) throw Error("the driver waveforms need two slews");
  return slews;
}

void Characterizer::presetWaveforms(const std::string& corner, const CornerWaveforms& waveforms) {
  waveforms.waveforms.rise.validate();
  waveforms.waveforms.fall.validate();
  waveforms_[corner] = waveforms;
}

const CornerWaveforms& Characterizer::waveforms(const Corner& corner) {
  auto found = waveforms_.find(corner.name);
  if (found != waveforms_.end()) return found->second;
  const auto& deckContext = context(corner);
  auto slews = waveformSlews();

  struct Search {
    double slew = 0;
    bool rising = false;
    std::size_t driver = 0;
    std::vector<SearchPoint> points;
    bool done = false;
    double load = 0;
    double measured = 0;
    NormalizedEdge edge;
    int rounds = 0;
  };
  std::vector<Search> searches;
  for (double slew : slews)
    for (bool rising : {true, false}) {
      Search search;
      search.slew = slew;
      search.rising = rising;
      searches.push_back(search);
    }

  // SEARCH ROUNDS
  // Each round holds one deck per slew and driver, with a driver copy for every edge still open.
  for (int round = 0; round < kWaveformRounds; ++round) {
    std::vector<WaveformDeckRequest> requests;
    std::vector<std::vector<std::size_t>> owners;   // search of each copy
    std::map<std::pair<double, std::size_t>, std::size_t> deckOf;
    for (std::size_t s = 0; s < searches.size(); ++s) {
      auto& search = searches[s];
      if (search.done) continue;
      std::vector<double> loads;
      if (search.points.size() < 2) {
        double guess = std::max(kLeastLoad, kLoadPerSlew * search.slew);
        loads = {guess, 2 * guess + 0.002};
      } else {
        loads = {nextSecantGuess(search.points, search.slew, kLeastLoad, kMostLoad)};
      }
      auto key = std::make_pair(search.slew, search.driver);
      auto at = deckOf.find(key);
      if (at == deckOf.end()) {
        WaveformDeckRequest request;
        request.driver = kDrivers[search.driver];
        kit_.requireCell(request.driver);
        request.ports = kit_.ports(request.driver);
        request.slew = search.slew;
        at = deckOf.emplace(key, requests.size()).first;
        requests.push_back(request);
        owners.emplace_back();
      }
      for (double load : loads) {
        requests[at->second].copies.push_back({search.rising, load});
        owners[at->second].push_back(s);
      }
    }
    if (requests.empty()) break;

    std::vector<std::vector<std::pair<double, NormalizedEdge>>> seen(searches.size());
    auto build = [&](std::size_t index, int attempt) {
      auto& request = requests[index];
      request.attempt = attempt;
      auto deck = buildWaveformDeck(deckContext, request);
      return Job{fmt::format("{} driver waveform {} slew {:.6g} round {} attempt {}", corner.name, request.driver,
                             request.slew, round, attempt),
                 deck.text, deck.expected, ""};
    };
    auto read = [&](std::size_t index, const JobResult& result) {
      const auto& request = requests[index];
      std::vector<std::pair<std::size_t, std::pair<double, NormalizedEdge>>> edges;
      for (std::size_t c = 0; c < request.copies.size(); ++c)
        edges.push_back({owners[index][c], {request.copies[c].load, readWaveformCopy(deckContext, request, c, result.values)}});
      for (auto& [owner, edge] : edges) seen[owner].push_back(edge);
    };
    runWithLongerWindows(requests.size(), build, read, "driver waveform simulations");

    double toLibrary = 1.0 / (header_.timeScaleSeconds() * header_.slewDerate);
    for (std::size_t s = 0; s < searches.size(); ++s) {
      auto& search = searches[s];
      if (search.done || seen[s].empty()) continue;
      ++search.rounds;
      for (auto& [load, edge] : seen[s]) {
        double measured = thresholdTime(edge) * toLibrary;
        search.points.push_back({load, measured});
        if (!search.done && withinRelative(measured, search.slew, kWaveformTolerance)) {
          search.done = true;
          search.load = load;
          search.measured = measured;
          search.edge = edge;
        }
      }
      // too slow even at the least load: the next stronger inverter
      if (!search.done && search.points.size() >= 2) {
        auto next = nextSecantGuess(search.points, search.slew, kLeastLoad, kMostLoad);
        bool floor = next == kLeastLoad;
        bool seenFloor = false;
        for (const auto& point : search.points)
          if (point.x == kLeastLoad && point.y > search.slew) seenFloor = true;
        if (floor && seenFloor) {
          if (search.driver + 1 >= kDrivers.size())
            throw Error(fmt::format("{}: no kit inverter makes an edge as fast as {:.6g} ns", corner.name, search.slew));
          ++search.driver;
          search.points.clear();
        }
      }
    }
  }
  for (const auto& search : searches)
    if (!search.done)
      throw Error(fmt::format("{}: the {} driver edge of {:.6g} ns was not found in {} rounds", corner.name,
                              search.rising ? "rising" : "falling", search.slew, kWaveformRounds));

  // TABLES
  CornerWaveforms out;
  const auto& written = waveformShares();
  std::map<std::pair<double, bool>, NormalizedEdge> fineEdges;
  for (bool rising : {true, false}) {
    auto& table = rising ? out.waveforms.rise : out.waveforms.fall;
    table.name = rising ? "driver_rise" : "driver_fall";
    table.slews = slews;
    table.shares = written;
  }
  for (const auto& search : searches) {
    auto scaled = scaledToSlew(search.edge, search.slew * header_.timeScaleSeconds() * header_.slewDerate);
    fineEdges[{search.slew, search.rising}] = scaled;
    std::vector<double> row;
    for (double share : written) row.push_back(scaled.at(share) / header_.timeScaleSeconds());
    (search.rising ? out.waveforms.rise : out.waveforms.fall).times.push_back(row);
    out.searches.push_back({search.slew, search.rising, kDrivers[search.driver], search.load, search.measured, search.rounds});
  }
  out.waveforms.rise.validate();
  out.waveforms.fall.validate();

  // POINT DENSITY
  // An inverter driven by the written points and by every measured share, at the fastest and the
  // slowest slew and the least and greatest load of its start grid
  const StudyCell* probe = nullptr;
  for (const auto& cell : study_.cells)
    if (cell.characterize && cell.name == "sg13g2_inv_1") probe = &cell;
  if (!probe) throw Error("the waveform point-density check drives sg13g2_inv_1, which the study does not characterise");
  auto probeGrid = startGrid(*probe);
  const auto& probeArcs = arcs(probe->name).front();
  // One deck with the written points on both edges, and one each with every measured share on
  // one edge, because both edges at every measured share would overflow a PWL source
  std::vector<ArcDeckRequest> decks;
  for (double slew : {slews.front(), slews.back()})
    for (int variant = 0; variant < 3; ++variant) {
      ArcDeckRequest request;
      request.cell = probe;
      request.ports = ports(probe->name);
      request.pin = probeArcs.pin;
      request.state = probeArcs.states.front();
      request.slew = slew;
      request.loads = {probeGrid.loads.front(), probeGrid.loads.back()};
      request.edges = inputEdgesAt(out.waveforms, slew, header_);
      // An eighth of the fixed step, at ngspice's default tolerances, keeps the simulator's own
      // scatter, up to 0.16% at ff_1p65V_25C with 2.5 ns into 1 fF, well below the change being
      // measured; a paced step would place its points by each deck's own edges.
      request.stepDivider = kDensityStepDivider;
      request.fixedStep = true;
      if (variant == 1) {
        const auto& fine = fineEdges.at({slew, true});
        request.edges.fallShares = request.edges.shares;
        request.edges.shares = fine.shares;
        request.edges.rise = fine.times;
      } else if (variant == 2) {
        const auto& fine = fineEdges.at({slew, false});
        request.edges.fallShares = fine.shares;
        request.edges.fall = fine.times;
      }
      decks.push_back(request);
    }
  std::vector<std::vector<ArcPoint>> delays(decks.size());
  auto build = [&](std::size_t index, int attempt) {
    auto& request = decks[index];
    request.attempt = attempt;
    auto deck = buildArcDeck(deckContext, request);
    const char* names[] = {"written", "rise measured", "fall measured"};
    return Job{fmt::format("{} waveform point density slew {:.6g} {} attempt {}", corner.name, request.slew,
                           names[index % 3], attempt),
               deck.text, deck.expected, ""};
  };
  auto read = [&](std::size_t index, const JobResult& result) {
    std::vector<ArcPoint> points;
    for (std::size_t k = 0; k < decks[index].loads.size(); ++k)
      points.push_back(readArcPoint(deckContext, decks[index], k, result.values));
    delays[index] = points;
  };
  runWithLongerWindows(decks.size(), build, read, "waveform point-density simulations");
  for (std::size_t p = 0; p + 2 < decks.size(); p += 3)
    for (std::size_t k = 0; k < decks[p].loads.size(); ++k) {
      // sg13g2_inv_1 inverts: its output falls on the rising input edge
      out.density.push_back({decks[p].slew, decks[p].loads[k], "rise", delays[p][k].cellFall, delays[p + 1][k].cellFall});
      out.density.push_back({decks[p].slew, decks[p].loads[k], "fall", delays[p][k].cellRise, delays[p + 2][k].cellRise});
    }
  return waveforms_.emplace(corner.name, out).first->second;
}

// LEAKAGE
std::map<std::string, std::vector<LeakageState>> Characterizer::leakage(const Corner& corner) {
  LeakageContext leakageContext;
  leakageContext.digest = digest_;
  leakageContext.ngspiceVersion = version_;
  leakageContext.leakageTemplate = leakageTemplate_;

  std::vector<LeakageDeck> decks;
  std::vector<Job> jobs;
  for (const auto& cell : study_.cells) {
    decks.push_back(buildLeakageDeck(leakageContext, cell, ports(cell.name), corner));
    jobs.push_back(Job{fmt::format("{} {} leakage", corner.name, cell.name), decks.back().text, decks.back().expected, ""});
  }
  auto results = pool_.run(jobs);
  auto failures = describeFailures(jobs, results);
  if (!failures.empty()) throw Error("leakage decks failed:\n" + failures);

  std::map<std::string, std::vector<LeakageState>> out;
  for (std::size_t k = 0; k < jobs.size(); ++k)
    out[study_.cells[k].name] = readLeakage(decks[k], results[k].values, study_.cells[k], corner);
  return out;
}

// CHARACTERISATION
CornerModel Characterizer::characterize(const Corner& corner, const std::map<std::string, Grid>& grids) {
  std::vector<PointRequest> requests;
  for (const auto& cell : study_.cells) {
    const auto& grid = grids.at(cell.name);
    for (const auto& pin : arcs(cell.name))
      for (const auto& state : pin.states)
        for (double slew : grid.slews)
          for (double load : grid.loads) requests.push_back({&cell, pin.pin, state, slew, load});
  }
  auto results = simulate(corner, requests);
  auto leakagePowers = leakage(corner);

  CornerModel model;
  model.corner = corner;
  std::size_t next = 0;
  for (const auto& cell : study_.cells) {
    const auto& grid = grids.at(cell.name);
    CellModel cellModel;
    cellModel.cell = cell;
    cellModel.area = kit_.area(cell.name);
    cellModel.grid = grid;
    cellModel.maxTransition = grid.slews.back();
    const auto& capacitances = pinCapacitances(corner).at(cell.name);

    for (const auto& pin : arcs(cell.name)) {
      PinModel pinModel;
      pinModel.pin = pin.pin;
      pinModel.timingSense = pin.timingSense;
      for (const auto& state : pin.states) {
        StateModel stateModel;
        stateModel.state = state;
        ArcTables& tables = stateModel.tables;
        tables.cellRise = tables.cellFall = tables.riseTransition = tables.fallTransition = emptyTable(grid);
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
          for (std::size_t j = 0; j < grid.loads.size(); ++j) {
            const auto& point = results[next++];
            tables.cellRise.values[i][j] = point.cellRise;
            tables.cellFall.values[i][j] = point.cellFall;
            tables.riseTransition.values[i][j] = point.riseTransition;
            tables.fallTransition.values[i][j] = point.fallTransition;
          }
        pinModel.states.push_back(stateModel);
      }
      pinModel.slowest = slowestOf(pinModel.states);
      const auto& capacitance = capacitances.at(pin.pin);
      pinModel.riseCapacitance = capacitance.fit.rise.capacitance;
      pinModel.fallCapacitance = capacitance.fit.fall.capacitance;
      pinModel.riseCapacitanceState = pin.states.at(capacitance.fit.rise.binding);
      pinModel.fallCapacitanceState = pin.states.at(capacitance.fit.fall.binding);
      pinModel.capacitanceLoad = capacitance.load;
      cellModel.pins.push_back(pinModel);
    }
    cellModel.maxCapacitance = maxCapacitanceOf(cellModel);
    cellModel.leakage = leakagePowers.at(cell.name);
    model.cells.push_back(cellModel);
  }
  model.waveforms = waveforms(corner).waveforms;
  return model;
}

}  // namespace rovit
