#include "check/pin_in_place.hpp"

#include <algorithm>
#include <sstream>
#include <cmath>
#include <iostream>
#include <set>

#include <fmt/format.h>

#include "check/place_common.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/arc_deck.hpp"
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

// JUDGEMENT
void judgePinPlace(PinPlaceResult& result, double pct) {
  result.errorPct = missOf(result.lumped, result.real).relative * 100;
  result.pass = withinBound(result.lumped, result.real, pct, 0);
}

std::size_t worstPinPlace(const std::vector<PinPlaceResult>& results) {
  if (results.empty()) throw Error("no pin result to pick the worst of");
  std::size_t worst = 0;
  for (std::size_t n = 1; n < results.size(); ++n)
    if (std::fabs(results[n].errorPct) > std::fabs(results[worst].errorPct)) worst = n;
  return worst;
}

// CHECK
// KNOWN MISSES
std::set<std::string> listedPinPlaceMisses(const std::string& pendingText, const std::string& source) {
  const std::string prefix = "rovit-spec:pin_in_place:";
  std::set<std::string> items;
  std::istringstream lines(pendingText);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream words(line);
    std::string key, reason;
    words >> key;
    if (key.rfind(prefix, 0) != 0) continue;
    std::getline(words, reason);
    auto item = key.substr(prefix.size());
    if (item.empty() || trim(reason).empty())
      throw Error(fmt::format("{}:{}: a pin-in-place row needs an item and its measured error", source, number));
    items.insert(item);
  }
  return items;
}

std::string pinPlaceItem(const PinPlaceResult& result) {
  return fmt::format("{}/{}/{}/{}", result.corner, result.cell, result.pin, result.edge);
}

PinPlaceTally tallyPinPlace(const std::vector<PinPlaceResult>& results, const std::set<std::string>& listed,
                            const std::set<std::string>& corners) {
  PinPlaceTally tally;
  std::set<std::string> judged;
  for (const auto& result : results) {
    auto item = pinPlaceItem(result);
    judged.insert(item);
    if (!corners.count(result.corner)) throw Error(item + " lies at a corner point the study does not name");
    bool isListed = listed.count(item) > 0;
    if (result.pass && isListed) tally.stale.push_back(item);
    if (result.pass) continue;
    if (isListed) ++tally.listedMisses;
    else ++tally.misses;
  }
  // rows of corner points that another study runs are left to that study
  for (const auto& item : listed)
    if (!judged.count(item) && corners.count(item.substr(0, item.find('/')))) tally.stale.push_back(item);
  return tally;
}

int runPinPlaceCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                     const std::filesystem::path& source, const std::filesystem::path& build) {
  PlaceSetup setup(kit, poolOptions, source, build);
  std::vector<std::string> problems;

  // one run per distinct deck
  struct Run {
    const PlaceContext* context = nullptr;
    PinPlaceRequest request;
    DriverDelays delays;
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
    auto csvPath = build / "lib" / corner.name / "pin_capacitance.csv";
    auto rows = parsePinCapacitanceCsv(readFile(csvPath), csvPath.string());

    for (const auto& cell : study.cells) {
      const auto& ports = setup.ports(cell.name);
      auto pinName = inPlacePin(cell, ports);
      auto arcs = setup.pinArcs(cell, pinName);
      for (const std::string edge : {"rise", "fall"}) {
        auto what = fmt::format("{} {} {} {}", corner.name, cell.name, pinName, edge);
        try {
          const auto& row = findPinCapRow(rows, cell.name, pinName, edge);
          double written = library.cell(cell.name).pin(pinName).number(edge + "_capacitance");
          if (!agreesWithLibrary(row.capacitance, written))
            throw Error(fmt::format("{} holds {:.6g} pF, the library {:.6g} pF", row.where, row.capacitance, written));

          PlaceCell target{&cell, ports, pinName, stateOfRow(arcs, row)};
          PinPlaceRequest real;
          real.target = target;
          real.outputLoad = row.outputLoad;
          PinPlaceRequest lumped;
          lumped.target = target;
          lumped.lumped = true;
          lumped.capacitance = row.capacitance;

          Pending entry;
          entry.result = {corner.name, cell.name, pinName, edge, row.state, row.capacitance, row.outputLoad};
          entry.real = addRun(context, real);
          entry.lumped = addRun(context, lumped);
          pending.push_back(entry);
        } catch (const Error& error) {
          problems.push_back(fmt::format("{}: {}", what, error.what()));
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
        runs[index].delays = readPinPlace(*runs[index].context, runs[index].request, result.values);
      },
      settleLimited, "in-place pin runs");

  auto benchDelays = setup.runBench(bench.deck, {"delay_rise", "delay_fall"});
  std::vector<std::string> benchLines;
  for (const std::string edge : {"rise", "fall"}) {
    double own = edge == "rise" ? runs[benchRun].delays.rise : runs[benchRun].delays.fall;
    double hand = benchDelays.at("delay_" + edge);
    bool pass = withinBound(own, hand, bench.pct, 0);
    if (!pass) problems.push_back(fmt::format("lumped run against {}", bench.deck.string()));
    benchLines.push_back(fmt::format("bench {} at {}, {} fF, {} pin edge: lumped run {:.3f} ps, bench {:.3f} ps, "
                                     "{:+.3f}% (bound {}%){}",
                                     bench.deck.string(), bench.corner, bench.capacitance * 1e3, edge, own * 1e12,
                                     hand * 1e12, missOf(own, hand).relative * 100, bench.pct, pass ? "" : " MISS"));
  }

  // RESULTS
  std::vector<PinPlaceResult> results;
  std::string csv = "corner,cell,pin,edge,state,capacitance_pf,output_load_pf,delay_real_ps,delay_lumped_ps,error_pct,"
                    "bound_pct,pass\n";
  auto pendingPath = source / "signoff" / "pending";
  auto listed = listedPinPlaceMisses(readFile(pendingPath), pendingPath.string());
  for (auto& entry : pending) {
    auto& result = entry.result;
    const auto& real = runs[entry.real].delays;
    const auto& lumped = runs[entry.lumped].delays;
    result.real = result.edge == "rise" ? real.rise : real.fall;
    result.lumped = result.edge == "rise" ? lumped.rise : lumped.fall;
    judgePinPlace(result, study.pinPlacePct);
    csv += fmt::format("{},{},{},{},{},{:.6g},{:.6g},{:.4f},{:.4f},{:.3f},{},{}\n", result.corner, result.cell,
                       result.pin, result.edge, result.state, result.capacitance, result.outputLoad, result.real * 1e12,
                       result.lumped * 1e12, result.errorPct, study.pinPlacePct, result.pass ? "yes" : "no");
    results.push_back(result);
  }
  writeFileAtomic(build / "checks" / "pin_in_place.csv", csv);

  std::string report = fmt::format("# rovit check-pin-in-place {}\n", study.file.string());
  std::set<std::string> corners;
  for (const auto& corner : study.corners) corners.insert(corner.name);
  auto tally = tallyPinPlace(results, listed, corners);
  for (const auto& result : results)
    report += fmt::format("{} {} {} {} pin edge ({}): {:.4f} fF lumped {:.3f} ps, real pin {:.3f} ps, {:+.2f}%{}\n",
                          result.corner, result.cell, result.pin, result.edge, result.state, result.capacitance * 1e3,
                          result.lumped * 1e12, result.real * 1e12, result.errorPct,
                          result.pass ? "" : listed.count(pinPlaceItem(result)) ? " listed miss" : " MISS");
  for (const auto& item : tally.stale)
    report += fmt::format("FAILED signoff/pending lists {} as a miss, but it passed or was not run\n", item);
  for (const auto& line : benchLines) report += line + "\n";
  for (const auto& problem : problems) report += "FAILED " + problem + "\n";
  if (!results.empty()) {
    const auto& worst = results[worstPinPlace(results)];
    report += fmt::format("worst {:+.2f}% at {} {} {} {}\n", worst.errorPct, worst.corner, worst.cell, worst.pin,
                          worst.edge);
  }
  report += fmt::format("pin capacitance in place: {} pin edges, bound {}%: {} missed, {} listed misses, {} stale "
                        "rows, {} could not be judged\n",
                        results.size(), study.pinPlacePct, tally.misses, tally.listedMisses, tally.stale.size(),
                        problems.size());
  writeFileAtomic(build / "checks" / "pin_in_place.txt", report);
  std::cout << report;
  return tally.misses == 0 && tally.stale.empty() && problems.empty() ? 0 : 1;
}

}  // namespace rovit
