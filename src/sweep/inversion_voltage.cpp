#include "sweep/inversion_voltage.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <tuple>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

bool near(double a, double b) { return std::fabs(a - b) <= 1e-9; }

// One open bracket of one chain, process and edge
struct Search {
  std::size_t chain;
  std::string process;
  std::string edge;
  SignChange scan;
  Bisection bisection;
  EndDelays lowEnds;     // seconds, at the bracket's current ends
  EndDelays highEnds;
};

}  // namespace

// ROW
InversionVoltageRow inversionVoltageRow(const std::string& cell, const std::string& process, const std::string& edge,
                                        const SignChange& scan, const Bisection& bisection, double meanDelayPs,
                                        double resolution) {
  if (!(meanDelayPs > 0) || !(resolution > 0)) throw Error("inversion voltage: delay and resolution must be positive");
  InversionVoltageRow row;
  row.cell = cell;
  row.process = process;
  row.edge = edge;
  row.signChange = scan.gLow > 0 ? "falling" : "rising";
  row.supplyLow = scan.low;
  row.supplyHigh = scan.high;
  row.gLow = scan.gLow;
  row.gHigh = scan.gHigh;
  row.slope = (scan.gHigh - scan.gLow) / (scan.high - scan.low);
  row.voltage = bisection.root();
  row.bracketMv = bisection.width() * 1e3;
  row.uncertaintyMv = inversionUncertainty(bisection.width(), resolution * meanDelayPs, row.slope) * 1e3;
  row.resolutionPct = resolution * 100;
  row.steps = bisection.steps();
  return row;
}

// SCAN AND BISECTION
InversionVoltageOutcome runInversionVoltage(Pool& pool, const ChainSetup& setup, const Sweep& sweep,
                                            const std::vector<std::string>& processes,
                                            const std::vector<std::size_t>& chains, const SweepEnds& sweepEnds,
                                            const std::map<std::pair<std::size_t, std::string>, double>& resolution,
                                            int doublings) {
  InversionVoltageOutcome outcome;
  const auto& supplies = sweep.inversionSupplies;
  std::vector<double> ends{kModelTempLow, kModelTempHigh};

  // SCAN
  std::map<std::tuple<std::size_t, std::string, std::size_t>, EndDelays> scanned;
  std::vector<ChainRequest> requests;
  std::vector<std::tuple<std::size_t, std::string, std::size_t>> requestKeys;
  for (auto chain : chains)
    for (const auto& process : processes)
      for (std::size_t s = 0; s < supplies.size(); ++s) {
        EndDelays found;
        if (sweepEnds(chain, process, supplies[s], found)) {
          scanned[{chain, process, s}] = found;
          continue;
        }
        requests.push_back({chain, ChainCurve{process, supplies[s], ends}, 1});
        requestKeys.emplace_back(chain, process, s);
      }
  auto delays = runChainRequests(pool, setup, requests, doublings, "inversion voltage scan");
  for (std::size_t i = 0; i < requests.size(); ++i) scanned[requestKeys[i]] = {delays[i][0], delays[i][1]};

  // BRACKETS
  std::vector<Search> searches;
  for (auto chain : chains)
    for (const auto& process : processes)
      for (const char* edge : {"rise", "fall"}) {
        const auto& cell = setup.chains[chain].cell->name;
        std::vector<double> g;
        for (std::size_t s = 0; s < supplies.size(); ++s) {
          const auto& at = scanned.at({chain, process, s});
          double cold = at.cold.of(edge) * 1e12, hot = at.hot.of(edge) * 1e12;
          g.push_back(cold - hot);
          bool fromSweep = std::any_of(sweep.supplies.begin(), sweep.supplies.end(),
                                       [&](double v) { return near(v, supplies[s]); });
          outcome.points.push_back({cell, process, edge, supplies[s], cold, hot, fromSweep ? "sweep" : "scan"});
        }
        auto changes = findSignChanges(supplies, g);
        if (changes.empty()) {
          InversionVoltageRow row;
          row.cell = cell;
          row.process = process;
          row.edge = edge;
          row.signChange = "none";
          row.supplyLow = supplies.front();
          row.supplyHigh = supplies.back();
          row.gLow = g.front();
          row.gHigh = g.back();
          row.resolutionPct = resolution.at({chain, process}) * 100;
          outcome.rows.push_back(row);
        }
        for (const auto& change : changes)
          searches.push_back({chain, process, edge, change,
                              Bisection(change.low, change.high, change.gLow, change.gHigh, kSupplyQuantum),
                              scanned.at({chain, process, change.index}), scanned.at({chain, process, change.index + 1})});
      }

  // ROUNDS
  // Each round runs one two-temperature deck per open bracket; brackets of one chain and
  // process that ask for the same supply share the deck.
  for (int step = 0; step < kBisectionSteps; ++step) {
    std::vector<ChainRequest> round;
    std::vector<std::size_t> deckOf(searches.size(), SIZE_MAX);
    for (std::size_t i = 0; i < searches.size(); ++i) {
      auto& search = searches[i];
      if (!search.bisection.canStep()) continue;
      double mid = search.bisection.midpoint();
      for (std::size_t r = 0; r < round.size(); ++r)
        if (round[r].chain == search.chain && round[r].curve.process == search.process && near(round[r].curve.vdd, mid))
          deckOf[i] = r;
      if (deckOf[i] == SIZE_MAX) {
        deckOf[i] = round.size();
        round.push_back({search.chain, ChainCurve{search.process, mid, ends}, 1});
      }
    }
    if (round.empty()) break;
    auto results = runChainRequests(pool, setup, round, doublings, fmt::format("inversion voltage bisection {}", step + 1));
    for (std::size_t i = 0; i < searches.size(); ++i) {
      if (deckOf[i] == SIZE_MAX) continue;
      auto& search = searches[i];
      EndDelays at{results[deckOf[i]][0], results[deckOf[i]][1]};
      double cold = at.cold.of(search.edge) * 1e12, hot = at.hot.of(search.edge) * 1e12;
      double mid = round[deckOf[i]].curve.vdd;
      search.bisection.update(mid, cold - hot);
      (search.bisection.low() == mid ? search.lowEnds : search.highEnds) = at;
      outcome.points.push_back({setup.chains[search.chain].cell->name, search.process, search.edge, mid, cold, hot,
                                "bisection"});
    }
  }

  // ROWS
  for (const auto& search : searches) {
    const auto& edge = search.edge;
    double mean = (search.lowEnds.cold.of(edge) + search.lowEnds.hot.of(edge) + search.highEnds.cold.of(edge) +
                   search.highEnds.hot.of(edge)) / 4 * 1e12;
    outcome.rows.push_back(inversionVoltageRow(setup.chains[search.chain].cell->name, search.process, edge,
                                               search.scan, search.bisection, mean,
                                               resolution.at({search.chain, search.process})));
  }
  std::stable_sort(outcome.rows.begin(), outcome.rows.end(), [](const auto& a, const auto& b) {
    return std::tie(a.cell, a.process, a.edge, a.supplyLow) < std::tie(b.cell, b.process, b.edge, b.supplyLow);
  });
  return outcome;
}

// CSV
const char* const kInversionVoltageCsvHeader =
    "cell,process,edge,sign_change,supply_low_V,supply_high_V,g_low_ps,g_high_ps,inversion_voltage_V,uncertainty_mV,"
    "bracket_mV,slope_ps_per_V,resolution_pct,steps";
const char* const kGPointCsvHeader = "cell,process,edge,supply_V,delay_m40C_ps,delay_125C_ps,g_ps,source";

std::string formatInversionVoltageCsv(const std::vector<InversionVoltageRow>& rows) {
  std::string out = std::string(kInversionVoltageCsvHeader) + "\n";
  for (const auto& row : rows) {
    out += fmt::format("{},{},{},{},{:.2f},{:.2f},{:+.4f},{:+.4f},", row.cell, row.process, row.edge, row.signChange,
                       row.supplyLow, row.supplyHigh, row.gLow, row.gHigh);
    if (row.found())
      out += fmt::format("{:.5f},{:.3f},{:.3f},{:.2f},{:.4f},{}\n", row.voltage, row.uncertaintyMv, row.bracketMv,
                         row.slope, row.resolutionPct, row.steps);
    else
      out += fmt::format(",,,,{:.4f},\n", row.resolutionPct);
  }
  return out;
}

std::string formatGPointCsv(const std::vector<GPoint>& points) {
  std::string out = std::string(kGPointCsvHeader) + "\n";
  for (const auto& point : points)
    out += fmt::format("{},{},{},{:.5f},{:.4f},{:.4f},{:+.4f},{}\n", point.cell, point.process, point.edge, point.supply,
                       point.cold, point.hot, point.cold - point.hot, point.source);
  return out;
}

std::vector<InversionVoltageRow> parseInversionVoltageCsv(const std::string& text, const std::string& source) {
  std::vector<InversionVoltageRow> rows;
  readCsvRows(text, source, kInversionVoltageCsvHeader, 14, "inversion voltage",
              [&](const std::vector<std::string>& fields, const std::string& where) {
    InversionVoltageRow row;
    row.cell = fields[0];
    row.process = fields[1];
    row.edge = fields[2];
    row.signChange = fields[3];
    if (row.cell.empty() || row.process.empty()) throw Error(where + ": empty cell or process");
    if (row.edge != "rise" && row.edge != "fall") throw Error(fmt::format("{}: unknown edge '{}'", where, row.edge));
    if (row.signChange != "falling" && row.signChange != "rising" && row.signChange != "none")
      throw Error(fmt::format("{}: unknown sign change '{}'", where, row.signChange));
    row.supplyLow = parseNumber(fields[4], where + " low supply");
    row.supplyHigh = parseNumber(fields[5], where + " high supply");
    row.gLow = parseNumber(fields[6], where + " g at the low supply");
    row.gHigh = parseNumber(fields[7], where + " g at the high supply");
    row.resolutionPct = parseNumber(fields[12], where + " resolution");
    if (!(row.supplyLow < row.supplyHigh)) throw Error(where + ": the low supply is not below the high supply");
    if (!(row.resolutionPct > 0)) throw Error(where + ": resolution not positive");

    if (!row.found()) {
      if ((row.gLow > 0) != (row.gHigh > 0)) throw Error(where + ": g changes sign across a row without a sign change");
      for (std::size_t k : {8, 9, 10, 11, 13})
        if (!trim(fields[k]).empty()) throw Error(where + ": a row without a sign change has a voltage field");
      rows.push_back(row);
      return;
    }
    row.voltage = parseNumber(fields[8], where + " inversion voltage");
    row.uncertaintyMv = parseNumber(fields[9], where + " uncertainty");
    row.bracketMv = parseNumber(fields[10], where + " bracket");
    row.slope = parseNumber(fields[11], where + " slope");
    double steps = parseNumber(fields[13], where + " steps");
    if (steps < 0 || steps > kBisectionSteps || steps != std::floor(steps))
      throw Error(fmt::format("{}: {} bisection steps", where, fields[13]));
    row.steps = static_cast<int>(steps);
    if (row.voltage < row.supplyLow || row.voltage > row.supplyHigh)
      throw Error(fmt::format("{}: {} V lies outside its bracket {} to {} V", where, fields[8], fields[4], fields[5]));
    if ((row.signChange == "falling") != (row.gLow > 0) || (row.gLow > 0) == (row.gHigh > 0))
      throw Error(where + ": g at the bracket ends does not fit the sign change");
    rows.push_back(row);
  });
  return rows;
}

}  // namespace rovit
