#include "check/pin_in_place.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>

#include <fmt/format.h>

#include "analysis/extremes.hpp"
#include "check/place_common.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/arc_deck.hpp"
#include "deck/chain_deck.hpp"
#include "deck/in_place_deck.hpp"
#include "liberty/library_reader.hpp"
#include "liberty/table.hpp"
#include "pool/retry.hpp"

namespace rovit {

namespace {

std::map<std::string, bool> parseSide(const std::string& text, const std::string& where) {
  std::map<std::string, bool> side;
  for (const auto& item : splitWhitespace(text)) {
    auto equals = item.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 2 != item.size() ||
        (item.back() != '0' && item.back() != '1'))
      throw Error(fmt::format("{}: side entry '{}' is not NAME=0 or NAME=1", where, item));
    if (!side.emplace(item.substr(0, equals), item.back() == '1').second)
      throw Error(fmt::format("{}: side input {} given twice", where, item.substr(0, equals)));
  }
  return side;
}

// Side-state label in the order the side list gives, as the characterisation names states
std::string labelOf(const std::string& text) {
  std::string label;
  for (const auto& item : splitWhitespace(text)) {
    auto equals = item.find('=');
    label += (label.empty() ? "" : "_") + item.substr(0, equals) + "_" + item.substr(equals + 1);
  }
  return label.empty() ? "all" : label;
}

double positive(const std::string& text, const std::string& what, const std::string& where) {
  double value = parseNumber(text, what + " at " + where);
  if (!(value > 0)) throw Error(fmt::format("{}: {} {} is not positive", where, what, text));
  return value;
}

}  // namespace

std::string inPlacePin(const StudyCell& cell, const std::vector<std::string>& ports) {
  auto inputs = inputsOf(cell, ports);
  if (inputs.empty()) throw Error(cell.name + " has no input");
  std::string pin = cell.chainPin.empty() ? inputs.front() : cell.chainPin;
  if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
    throw Error(fmt::format("{}: pin {} is not an input of the netlist", cell.name, pin));
  return pin;
}

// PIN CAPACITANCE FILE
std::vector<PinCapRow> parsePinCapacitanceCsv(const std::string& text, const std::string& source) {
  std::vector<PinCapRow> rows;
  std::set<std::string> seen;
  readCsvRows(text, source, kPinCapHeader, 7, "pin capacitance file",
              [&](const std::vector<std::string>& fields, const std::string& where) {
                PinCapRow row;
                row.cell = trim(fields[0]);
                row.pin = trim(fields[1]);
                row.edge = trim(fields[2]);
                row.state = trim(fields[3]);
                row.where = where;
                if (row.cell.empty() || row.pin.empty()) throw Error(where + ": empty cell or pin");
                if (row.edge != "rise" && row.edge != "fall")
                  throw Error(fmt::format("{}: edge '{}' is neither rise nor fall", where, row.edge));
                row.side = parseSide(fields[4], where);
                if (labelOf(fields[4]) != row.state)
                  throw Error(fmt::format("{}: side '{}' is not state {}", where, trim(fields[4]), row.state));
                if (row.side.count(row.pin)) throw Error(fmt::format("{}: the side list ties the pin itself", where));
                row.capacitance = positive(fields[5], "capacitance_pf", where);
                row.outputLoad = positive(fields[6], "output_load_pf", where);
                if (!seen.insert(row.cell + "|" + row.pin + "|" + row.edge).second)
                  throw Error(fmt::format("{}: {} {} {} given twice", where, row.cell, row.pin, row.edge));
                rows.push_back(row);
              });
  return rows;
}

const PinCapRow& findPinCapRow(const std::vector<PinCapRow>& rows, const std::string& cell, const std::string& pin,
                               const std::string& edge) {
  for (const auto& row : rows)
    if (row.cell == cell && row.pin == pin && row.edge == edge) return row;
  throw Error(fmt::format("no pin capacitance row for {} {} {}", cell, pin, edge));
}

const SideState& stateOfRow(const PinArcs& pin, const PinCapRow& row) {
  for (const auto& state : pin.states)
    if (state.values == row.side) return state;
  throw Error(fmt::format("{}: the output of {} does not follow pin {} in side state {}", row.where, row.cell, row.pin,
                          row.state));
}

bool agreesWithLibrary(double fileValue, double libraryValue) {
  return fmt::format("{:.6g}", fileValue) == fmt::format("{:.6g}", libraryValue);
}

void requireWrittenCapacitance(const LibertyLibrary& written, const PinCapRow& row, bool leftOut) {
  const LibertyCell* found = nullptr;
  for (const auto& cell : written.cells)
    if (cell.name == row.cell) found = &cell;
  if (leftOut) {
    if (found)
      throw Error(fmt::format("{} holds {}, which the study leaves out; characterise again", written.source, row.cell));
    return;
  }
  if (!found) throw Error(fmt::format("{} lacks {}, and the study does not leave it out", written.source, row.cell));
  double value = found->pin(row.pin).number(row.edge + "_capacitance");
  if (!agreesWithLibrary(row.capacitance, value))
    throw Error(fmt::format("{} holds {:.6g} pF, {} {:.6g} pF", row.where, row.capacitance, written.source, value));
}

// JUDGEMENT
void judgePinPlace(PinPlaceResult& result, const PinPlaceBounds& bounds) {
  for (double value : {result.delayRealPs, result.delayLumpedPs, result.slewRealPs, result.slewLumpedPs})
    if (!(value > 0) || !std::isfinite(value))
      throw Error(fmt::format("{} {} {} {}: a delay or slew of {} ps cannot be judged", result.corner, result.cell,
                              result.pin, result.edge, value));
  if (!(bounds.delayPct > 0) || !(bounds.slewPct > 0) || !(bounds.slewPs >= 0))
    throw Error(fmt::format("pin bounds of {}% and {}% or {} ps are not usable", bounds.delayPct, bounds.slewPct,
                            bounds.slewPs));

  result.delayErrorPct = missOf(result.delayLumpedPs, result.delayRealPs).relative * 100;
  result.slewErrorPct = missOf(result.slewLumpedPs, result.slewRealPs).relative * 100;
  result.delayPass = withinBound(result.delayLumpedPs, result.delayRealPs, bounds.delayPct, 0);
  result.slewPass = withinBound(result.slewLumpedPs, result.slewRealPs, bounds.slewPct, bounds.slewPs);
  result.pass = result.delayPass && result.slewPass;

  result.delayShare = std::fabs(result.delayLumpedPs - result.delayRealPs) / (bounds.delayPct * result.delayRealPs / 100);
  result.slewShare = std::fabs(result.slewLumpedPs - result.slewRealPs) /
                     std::max(bounds.slewPct * result.slewRealPs / 100, bounds.slewPs);
}

std::string missedQuantities(const PinPlaceResult& result) {
  if (!result.delayPass && !result.slewPass) return "delay and slew";
  if (!result.delayPass) return "delay";
  if (!result.slewPass) return "slew";
  return "";
}

bool slewIsWorse(const PinPlaceResult& result) { return result.slewShare > result.delayShare; }

std::size_t worstPinPlace(const std::vector<PinPlaceResult>& results) {
  std::vector<double> shares;
  std::vector<std::size_t> indices;
  for (std::size_t n = 0; n < results.size(); ++n) {
    if (results[n].leftOut) continue;
    shares.push_back(std::max(results[n].delayShare, results[n].slewShare));
    indices.push_back(n);
  }
  if (shares.empty()) throw Error("no pin result of a written cell to pick the worst of");
  return indices[argmax(shares)];
}

// LEFT-OUT CELLS
PinOutcome outcomeOf(const PinPlaceResult& result) {
  if (result.leftOut) return result.pass ? PinOutcome::leftOutPass : PinOutcome::listedMiss;
  return result.pass ? PinOutcome::pass : PinOutcome::miss;
}

PinPlaceTally tallyPinPlace(const std::vector<PinPlaceResult>& results, const std::set<CornerCell>& unjudged) {
  PinPlaceTally tally;
  std::vector<CornerCell> leftOut;
  std::set<CornerCell> missed;
  for (const auto& result : results) {
    auto outcome = outcomeOf(result);
    if (outcome == PinOutcome::miss) ++tally.misses;
    if (outcome == PinOutcome::listedMiss) ++tally.listedMisses;
    if (!result.leftOut) continue;
    ++tally.leftOut;
    CornerCell key{result.corner, result.cell};
    if (std::find(leftOut.begin(), leftOut.end(), key) == leftOut.end()) leftOut.push_back(key);
    if (outcome == PinOutcome::listedMiss) missed.insert(key);
  }
  for (const auto& key : leftOut)
    if (!missed.count(key) && !unjudged.count(key)) tally.stale.push_back(key);
  return tally;
}

// CSV
const char* const kPinPlaceCsvHeader =
    "corner,cell,pin,edge,state,capacitance_pf,output_load_pf,"
    "delay_real_ps,delay_lumped_ps,delay_error_pct,delay_bound_pct,delay_pass,"
    "slew_real_ps,slew_lumped_ps,slew_error_pct,slew_error_ps,slew_bound_pct,slew_bound_ps,slew_pass,pass,left_out";

std::string formatPinPlaceCsv(const std::vector<PinPlaceResult>& results, const PinPlaceBounds& bounds) {
  auto yes = [](bool pass) { return pass ? "yes" : "no"; };
  std::string csv = std::string(kPinPlaceCsvHeader) + "\n";
  for (const auto& result : results)
    csv += fmt::format("{},{},{},{},{},{:.6g},{:.6g},{:.4f},{:.4f},{:+.3f},{:g},{},{:.4f},{:.4f},{:+.3f},{:+.4f},{:g},"
                       "{:g},{},{},{}\n",
                       result.corner, result.cell, result.pin, result.edge, result.state, result.capacitance,
                       result.outputLoad, result.delayRealPs, result.delayLumpedPs, result.delayErrorPct,
                       bounds.delayPct, yes(result.delayPass), result.slewRealPs, result.slewLumpedPs,
                       result.slewErrorPct, result.slewLumpedPs - result.slewRealPs, bounds.slewPct, bounds.slewPs,
                       yes(result.slewPass), yes(result.pass), yes(result.leftOut));
  return csv;
}

bool pinCapBenchPass(double written, double bench, double pct) { return withinBound(written, bench, pct, 0); }

// CHECK
int runPinPlaceCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                     const std::filesystem::path& source, const std::filesystem::path& build) {
  PlaceSetup setup(kit, poolOptions, source, build);
  // the pin's net carries the chain's wire in both runs, as in the fit
  if (!study.sweep) throw Error(study.file.string() + ": no [sweep] section, which sets the wire beside the pin");
  double wire = wireCapacitance(kit.header(), study.sweep->wireLoad, study.sweep->fanout);
  std::vector<std::string> problems;
  std::set<CornerCell> unjudged;
  std::vector<std::string> libraryLines;

  // one run per distinct deck
  struct Run {
    const PlaceContext* context = nullptr;
    PinPlaceRequest request;
    DriverEdges edges;
  };
  std::vector<Run> runs;
  std::map<std::string, std::size_t> runOfDeck;
  auto addRun = [&](const PlaceContext& context, const PinPlaceRequest& request) {
    auto text = buildPinPlaceDeck(context, request).text;
    auto found = runOfDeck.find(text);
    if (found != runOfDeck.end()) return found->second;
    runs.push_back({&context, request, {}});
    return runOfDeck[text] = runs.size() - 1;
  };

  struct Pending {
    PinPlaceResult result;
    std::size_t real = 0;
    std::size_t lumped = 0;
  };
  std::vector<Pending> pending;

  for (const auto& corner : study.corners) {
    const auto& context = setup.context(corner);
    const auto& library = setup.library(corner);
    auto writtenPath = writtenLibraryPath(build, corner.name);
    auto written = readLibertyLibrary(readFile(writtenPath), writtenPath.string());
    auto csvPath = build / "lib" / corner.name / "pin_capacitance.csv";
    auto rows = parsePinCapacitanceCsv(readFile(csvPath), csvPath.string());
    libraryLines.push_back(fmt::format("{}: judged on {}; capacitance held to {} and {}", corner.name,
                                       setup.libraryPath(corner).string(), csvPath.string(), writtenPath.string()));

    for (const auto& cell : study.cells) {
      const auto& ports = setup.ports(cell.name);
      bool leftOut = study.excluded(cell.name, "", "", corner.name);
      for (const auto& pinName : inputsOf(cell, ports)) {
        auto arcs = setup.pinArcs(cell, pinName);
        for (const std::string edge : {"rise", "fall"}) {
          auto what = fmt::format("{} {} {} {}", corner.name, cell.name, pinName, edge);
          try {
            const auto& row = findPinCapRow(rows, cell.name, pinName, edge);
            double full = library.cell(cell.name).pin(pinName).number(edge + "_capacitance");
            if (!agreesWithLibrary(row.capacitance, full))
              throw Error(fmt::format("{} holds {:.6g} pF, {} {:.6g} pF", row.where, row.capacitance, library.source,
                                      full));
            requireWrittenCapacitance(written, row, leftOut);
            stateOfRow(arcs, row);   // the row's binding state must be a side state of the pin

            // the written value against the real pin in every side state of the pin
            PinPlaceRequest lumped;
            lumped.target = {&cell, ports, pinName, arcs.states.front()};
            lumped.lumped = true;
            lumped.capacitance = row.capacitance;
            lumped.wire = wire;
            auto lumpedRun = addRun(context, lumped);
            for (const auto& state : arcs.states) {
              PinPlaceRequest real;
              real.target = {&cell, ports, pinName, state};
              real.outputLoad = row.outputLoad;
              real.wire = wire;
              Pending entry;
              entry.result = {corner.name, cell.name, pinName, edge, state.label, row.capacitance, row.outputLoad};
              entry.result.leftOut = leftOut;
              entry.real = addRun(context, real);
              entry.lumped = lumpedRun;
              pending.push_back(entry);
            }
          } catch (const Error& error) {
            problems.push_back(fmt::format("{}: {}", what, error.what()));
            unjudged.insert({corner.name, cell.name});
          }
        }
      }
    }
  }

  // THE LUMPED RUN AGAINST ITS HAND-WRITTEN BENCH
  // A lumped deck names a cell and pin in its title line only, so any built cell serves.
  const auto& bench = study.pinPlaceBench;
  const auto& benchContext = setup.context(study.corner(bench.corner));
  const auto& benchCell = study.cells.front();
  auto benchPin = inPlacePin(benchCell, setup.ports(benchCell.name));
  PinPlaceRequest benchRequest;
  benchRequest.target = {&benchCell, setup.ports(benchCell.name), benchPin,
                         setup.pinArcs(benchCell, benchPin).states.front()};
  benchRequest.lumped = true;
  benchRequest.capacitance = bench.capacitance;
  benchRequest.wire = wire;
  auto benchRun = addRun(benchContext, benchRequest);

  runWithRetries(
      setup.pool(), runs.size(), study.stopTimeDoublings,
      [&](std::size_t index, int attempt) {
        auto& run = runs[index];
        run.request.attempt = attempt;
        auto deck = buildPinPlaceDeck(*run.context, run.request);
        return Job{fmt::format("{} {} {} run {} attempt {}", run.context->corner.name, run.request.target.cell->name,
                               run.request.target.pin, run.request.lumped ? "b" : "a", attempt),
                   deck.text, deck.expected, ""};
      },
      [&](std::size_t index, const JobResult& result) {
        runs[index].edges = readPinPlace(*runs[index].context, runs[index].request, result.values);
      },
      settleLimited, "in-place pin runs");

  auto benchValues = setup.runBench(bench.deck, {"delay_rise", "delay_fall", "slew_rise", "slew_fall"});
  std::vector<std::string> benchLines;
  int benchMisses = 0;
  for (const std::string edge : {"rise", "fall"}) {
    const auto& own = runs[benchRun].edges.of(edge);
    for (const std::string quantity : {"delay", "slew"}) {
      double ownValue = quantity == "delay" ? own.delay : own.slew;
      double hand = benchValues.at(quantity + "_" + edge);
      bool pass = withinBound(ownValue, hand, bench.pct, 0);
      if (!pass) ++benchMisses;
      benchLines.push_back(fmt::format("bench {} at {}, {} fF, {} pin edge, {}: lumped run {:.3f} ps, bench {:.3f} ps, "
                                       "{:+.3f}% (bound {}%){}",
                                       bench.deck.string(), bench.corner, bench.capacitance * 1e3, edge, quantity,
                                       ownValue * 1e12, hand * 1e12, missOf(ownValue, hand).relative * 100, bench.pct,
                                       pass ? "" : " MISS"));
    }
  }

  // THE WRITTEN CAPACITANCE AGAINST A HAND-WRITTEN SEARCH
  // The bench deck searches, in one side state, for the capacitance that gives the path delay
  // of the real pin by direct runs, with no ladder and no interpolation. Its pin edge must be one
  // whose written value the path delay sets.
  const auto& fitBench = study.pinFitBench;
  std::vector<std::string> capLines;
  int capMisses = 0;
  try {
    auto capPath = build / "lib" / fitBench.corner / "pin_capacitance.csv";
    const auto capRows = parsePinCapacitanceCsv(readFile(capPath), capPath.string());
    const auto& capRow = findPinCapRow(capRows, fitBench.cell, fitBench.pin, fitBench.edge);
    double toLibrary = 1 / setup.context(study.corner(fitBench.corner)).header.capacitanceScaleFarads();
    auto capValues =
        setup.runBench(fitBench.deck, {"cap_path", "path_error_pct", "delay_error_pct", "slew_error_ps", "runs"});
    double hand = capValues.at("cap_path") * toLibrary;
    bool pass = pinCapBenchPass(capRow.capacitance, hand, fitBench.pct);
    if (!pass) ++capMisses;
    capLines.push_back(fmt::format("fit bench {} at {}, {} {} {}: written {:.4f} fF (state {} binds), bench {:.4f} fF "
                                   "after {:.0f} runs, {:+.3f}% (bound {}%); at its own value the bench reads the "
                                   "path delay {:+.3f}%, the driver delay {:+.3f}% and the slew {:+.3f} ps{}",
                                   fitBench.deck.string(), fitBench.corner, fitBench.cell, fitBench.pin,
                                   fitBench.edge, capRow.capacitance * 1e3, capRow.state, hand * 1e3,
                                   capValues.at("runs"), missOf(capRow.capacitance, hand).relative * 100, fitBench.pct,
                                   capValues.at("path_error_pct"), capValues.at("delay_error_pct"),
                                   capValues.at("slew_error_ps"),
                                   pass ? "" : " MISS"));
  } catch (const Error& error) {
    problems.push_back(fmt::format("fit bench {}: {}", fitBench.deck.string(), error.what()));
  }

  // RESULTS
  PinPlaceBounds bounds{study.pinPlacePct, study.arcPct, study.arcPs};
  std::vector<PinPlaceResult> results;
  for (auto& entry : pending) {
    auto& result = entry.result;
    const auto& real = runs[entry.real].edges.of(result.edge);
    const auto& lumped = runs[entry.lumped].edges.of(result.edge);
    result.delayRealPs = real.delay * 1e12;
    result.delayLumpedPs = lumped.delay * 1e12;
    result.slewRealPs = real.slew * 1e12;
    result.slewLumpedPs = lumped.slew * 1e12;
    try {
      judgePinPlace(result, bounds);
      results.push_back(result);
    } catch (const Error& error) {
      problems.push_back(error.what());
      unjudged.insert({result.corner, result.cell});
    }
  }
  writeFileAtomic(build / "checks" / "pin_in_place.csv", formatPinPlaceCsv(results, bounds));

  // REPORT
  auto tally = tallyPinPlace(results, unjudged);
  std::string report = fmt::format("# rovit check-pin-in-place {}\n", study.file.string());
  for (const auto& line : libraryLines) report += "# " + line + "\n";
  for (const auto& result : results) {
    std::string verdict;
    switch (outcomeOf(result)) {
      case PinOutcome::pass:
        break;
      case PinOutcome::miss:
        verdict = " MISS " + missedQuantities(result);
        break;
      case PinOutcome::listedMiss:
        verdict = " listed miss " + missedQuantities(result) + ", left out of the written library";
        break;
      case PinOutcome::leftOutPass:
        verdict = " passes, left out of the written library";
        break;
    }
    report += fmt::format("{} {} {} {} pin edge ({}): {:.4f} fF, delay lumped {:.3f} ps, real pin {:.3f} ps, {:+.2f}%; "
                          "slew lumped {:.3f} ps, real pin {:.3f} ps, {:+.2f}% ({:+.2f} ps){}\n",
                          result.corner, result.cell, result.pin, result.edge, result.state, result.capacitance * 1e3,
                          result.delayLumpedPs, result.delayRealPs, result.delayErrorPct, result.slewLumpedPs,
                          result.slewRealPs, result.slewErrorPct, result.slewLumpedPs - result.slewRealPs, verdict);
  }
  for (const auto& [corner, cell] : tally.stale)
    report += fmt::format("FAILED stale exclusion: {} at {} is left out of the written library and passes; its "
                          "[[exclude]] entry and pending row must go\n",
                          cell, corner);
  for (const auto& line : benchLines) report += line + "\n";
  for (const auto& line : capLines) report += line + "\n";
  for (const auto& problem : problems) report += "FAILED " + problem + "\n";
  if (tally.leftOut < static_cast<int>(results.size())) {
    const auto& worst = results[worstPinPlace(results)];
    bool slew = slewIsWorse(worst);
    report += fmt::format("nearest the bound: {} {:+.2f}% at {} {} {} {}\n", slew ? "slew" : "delay",
                          slew ? worst.slewErrorPct : worst.delayErrorPct, worst.corner, worst.cell, worst.pin,
                          worst.edge);
  }
  report += fmt::format("pin capacitance in place: {} pin edges in side states, {} of them of cells left out of the "
                        "written library, "
                        "delay bound {}%, slew bound {}% or {} ps: {} missed, {} listed misses, {} stale exclusions, {} "
                        "could not be judged, {} of {} bench values missed, {} fit bench missed\n",
                        results.size(), tally.leftOut, bounds.delayPct, bounds.slewPct, bounds.slewPs, tally.misses,
                        tally.listedMisses, tally.stale.size(), problems.size(), benchMisses, benchLines.size(),
                        capMisses);
  writeFileAtomic(build / "checks" / "pin_in_place.txt", report);
  std::cout << report;
  return tally.pass() && problems.empty() && benchMisses == 0 && capMisses == 0 ? 0 : 1;
}

}  // namespace rovit
