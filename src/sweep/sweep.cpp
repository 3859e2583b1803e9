#include "sweep/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <tuple>

#include <fmt/format.h>

#include "analysis/curve.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "sweep/chain_runs.hpp"

namespace rovit {

namespace {

bool near(double a, double b) { return std::fabs(a - b) <= 1e-9; }

struct CurveKey {
  std::size_t cell;
  std::string process;
  double supply;
  std::vector<double> temps;
  int divider;
  bool operator<(const CurveKey& other) const {
    return std::tie(cell, process, supply, temps, divider) <
           std::tie(other.cell, other.process, other.supply, other.temps, other.divider);
  }
};

}  // namespace

// CURVE
InversionRow analyseCurve(const std::string& cell, const std::string& process, double supply, const std::string& edge,
                          const std::vector<double>& temps, const std::vector<double>& delays, double resolution) {
  if (temps.size() != delays.size()) throw Error("curve with unequal temperature and delay counts");
  std::vector<double> inRangeTemps, inRangeDelays;
  for (std::size_t i = 0; i < temps.size(); ++i)
    if (temps[i] <= kModelTempHigh + 1e-9) {
      inRangeTemps.push_back(temps[i]);
      inRangeDelays.push_back(delays[i]);
    }
  if (inRangeTemps.empty() || !near(inRangeTemps.front(), kModelTempLow) || !near(inRangeTemps.back(), kModelTempHigh))
    throw Error(fmt::format("{} {} {:.2f} V {}: the curve must run from -40 C to 125 C", cell, process, supply, edge));

  auto point = findInversionPoint(inRangeTemps, inRangeDelays, resolution);
  auto ends = compareEnds(inRangeDelays.front(), inRangeDelays.back(), resolution);

  InversionRow row;
  row.cell = cell;
  row.process = process;
  row.supply = supply;
  row.edge = edge;
  row.inversion = inversionKindName(point.kind);
  row.point = point.temp;
  row.minimum = point.delay;
  row.spanLow = point.spanLow;
  row.spanHigh = point.spanHigh;
  row.worseEnd = worseEndName(ends, kModelTempLow, kModelTempHigh);
  row.coldDelay = ends.cold;
  row.hotDelay = ends.hot;
  row.differencePct = ends.differencePct;
  row.resolutionPct = resolution * 100;
  return row;
}

// SWEEP
SweepOutcome runSweep(const Study& study, const Kit& kit, const PoolOptions& options, const std::filesystem::path& decks,
                      const SweepFilter& filter) {
  if (!study.sweep) throw Error(study.file.string() + ": no [sweep] section");
  const auto& sweep = *study.sweep;

  // SELECTION
  std::vector<const StudyCell*> cells;
  for (const auto& cell : sweep.cells)
    if (filter.cells.empty() || std::count(filter.cells.begin(), filter.cells.end(), cell.name)) cells.push_back(&cell);
  for (const auto& name : filter.cells) sweep.cell(name);
  std::vector<double> supplies;
  for (double supply : sweep.supplies)
    if (filter.supplies.empty() ||
        std::any_of(filter.supplies.begin(), filter.supplies.end(), [&](double v) { return near(v, supply); }))
      supplies.push_back(supply);
  for (double wanted : filter.supplies)
    if (std::none_of(sweep.supplies.begin(), sweep.supplies.end(), [&](double v) { return near(v, wanted); }))
      throw Error(fmt::format("the sweep has no supply {:g} V", wanted));

  // KIT AND CHAINS
  auto setup = prepareChains(sweep, kit, options.ngspice, decks, cells);

  // CURVES AND RESOLUTION RUNS
  // The resolution run repeats one temperature at half the step. Its full-step partner is the
  // curve's own point, or a run of its own where a filter leaves that supply out.
  std::vector<CurveKey> curves;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (const auto& process : sweep.processes) {
      for (double supply : supplies) curves.push_back({c, process, supply, sweep.temperatures, 1});
      std::vector<double> one{sweep.resolutionTemp};
      if (std::none_of(supplies.begin(), supplies.end(), [&](double v) { return near(v, sweep.resolutionSupply); }))
        curves.push_back({c, process, sweep.resolutionSupply, one, 1});
      curves.push_back({c, process, sweep.resolutionSupply, one, 2});
    }

  // RUNS
  Pool pool(options);
  std::vector<ChainRequest> requests;
  for (const auto& key : curves) requests.push_back({key.cell, ChainCurve{key.process, key.supply, key.temps}, key.divider});
  auto results = runChainRequests(pool, setup, requests, study.stopTimeDoublings, "chain sweep");
  std::map<CurveKey, std::vector<ChainDelays>> delays;
  for (std::size_t i = 0; i < curves.size(); ++i) delays[curves[i]] = results[i];

  SweepOutcome outcome;
  auto delayOf = [&](std::size_t c, const std::string& process, double supply, double temp, int divider) {
    for (const auto& [key, values] : delays) {
      if (key.cell != c || key.process != process || !near(key.supply, supply) || key.divider != divider) continue;
      for (std::size_t k = 0; k < key.temps.size(); ++k)
        if (near(key.temps[k], temp)) return values[k];
    }
    throw Error(fmt::format("no chain run at {} {:.2f} V {:g} C", process, supply, temp));
  };

  // RESOLUTION
  std::map<std::pair<std::size_t, std::string>, double> resolution;
  for (std::size_t c = 0; c < setup.chains.size(); ++c)
    for (const auto& process : sweep.processes) {
      auto full = delayOf(c, process, sweep.resolutionSupply, sweep.resolutionTemp, 1);
      auto half = delayOf(c, process, sweep.resolutionSupply, sweep.resolutionTemp, 2);
      ResolutionRow row;
      row.cell = setup.chains[c].cell->name;
      row.process = process;
      row.supply = sweep.resolutionSupply;
      row.temp = sweep.resolutionTemp;
      row.riseChangePct = (full.rise - half.rise) / half.rise * 100;
      row.fallChangePct = (full.fall - half.fall) / half.fall * 100;
      row.resolutionPct = std::max({std::fabs(row.riseChangePct), std::fabs(row.fallChangePct), sweep.resolutionFloorPct});
      resolution[{c, process}] = row.resolutionPct / 100;
      outcome.resolutions.push_back(row);
    }

  // ROWS AND CURVES
  for (std::size_t c = 0; c < setup.chains.size(); ++c)
    for (const auto& process : sweep.processes)
      for (double supply : supplies) {
        std::vector<double> rise, fall;
        for (double temp : sweep.temperatures) {
          auto value = delayOf(c, process, supply, temp, 1);
          bool extrapolated = temp > kModelTempHigh + 1e-9;
          const auto& name = setup.chains[c].cell->name;
          outcome.rows.push_back({name, process, supply, temp, "rise", value.rise * 1e12, extrapolated});
          outcome.rows.push_back({name, process, supply, temp, "fall", value.fall * 1e12, extrapolated});
          outcome.rows.push_back({name, process, supply, temp, "mean", (value.rise + value.fall) / 2 * 1e12, extrapolated});
          rise.push_back(value.rise * 1e12);
          fall.push_back(value.fall * 1e12);
        }
        double curveResolution = resolution.at({c, process});
        const auto& name = setup.chains[c].cell->name;
        outcome.curves.push_back(analyseCurve(name, process, supply, "rise", sweep.temperatures, rise, curveResolution));
        outcome.curves.push_back(analyseCurve(name, process, supply, "fall", sweep.temperatures, fall, curveResolution));
      }

  if (!filter.supplies.empty()) {
    outcome.extrasSkipped = "a supply filter was given";
    return outcome;
  }

  // INVERSION VOLTAGE
  std::vector<std::size_t> inversionChains;
  for (std::size_t c = 0; c < setup.chains.size(); ++c)
    if (std::count(sweep.inversionCells.begin(), sweep.inversionCells.end(), setup.chains[c].cell->name))
      inversionChains.push_back(c);
  SweepEnds sweepEnds = [&](std::size_t c, const std::string& process, double supply, EndDelays& out) {
    if (std::none_of(supplies.begin(), supplies.end(), [&](double v) { return near(v, supply); })) return false;
    out.cold = delayOf(c, process, supply, kModelTempLow, 1);
    out.hot = delayOf(c, process, supply, kModelTempHigh, 1);
    return true;
  };
  auto voltage = runInversionVoltage(pool, setup, sweep, sweep.processes, inversionChains, sweepEnds, resolution,
                                     study.stopTimeDoublings);
  outcome.voltages = std::move(voltage.rows);
  outcome.gPoints = std::move(voltage.points);

  // SPLINE AGAINST DIRECT RUNS
  std::vector<ChainRequest> direct;
  for (std::size_t c = 0; c < setup.chains.size(); ++c)
    for (const auto& process : sweep.processes)
      for (double supply : supplies) direct.push_back({c, ChainCurve{process, supply, sweep.errorTemperatures}, 1});
  auto directDelays = runChainRequests(pool, setup, direct, study.stopTimeDoublings, "direct runs against the spline");
  for (std::size_t i = 0; i < direct.size(); ++i) {
    const auto& request = direct[i];
    std::size_t c = request.chain;
    const auto& process = request.curve.process;
    double supply = request.curve.vdd;
    for (const char* edge : {"rise", "fall"}) {
      std::vector<double> curve, measured;
      for (double temp : sweep.temperatures) curve.push_back(delayOf(c, process, supply, temp, 1).of(edge) * 1e12);
      for (const auto& value : directDelays[i]) measured.push_back(value.of(edge) * 1e12);
      auto rows = curveErrors(setup.chains[c].cell->name, process, supply, edge, sweep.temperatures, curve,
                              sweep.errorTemperatures, measured, resolution.at({c, process}));
      outcome.errors.insert(outcome.errors.end(), rows.begin(), rows.end());
    }
  }
  return outcome;
}

std::string formatResolutionCsv(const std::vector<ResolutionRow>& rows) {
  std::string out = "cell,process,supply_V,temperature_C,rise_change_pct,fall_change_pct,resolution_pct\n";
  for (const auto& row : rows)
    out += fmt::format("{},{},{:.2f},{:g},{:+.4f},{:+.4f},{:.4f}\n", row.cell, row.process, row.supply, row.temp,
                       row.riseChangePct, row.fallChangePct, row.resolutionPct);
  return out;
}

}  // namespace rovit
