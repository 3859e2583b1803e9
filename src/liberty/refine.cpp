#include "liberty/refine.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/table.hpp"

namespace rovit {

bool GridPoint::operator<(const GridPoint& other) const {
  if (slew != other.slew) return slew < other.slew;
  return load < other.load;
}

namespace {

// PROBE LAYOUT
struct Probe {
  GridPoint point;
  std::optional<std::size_t> slewInterval;   // set when the probe lies on a slew midpoint line
  std::optional<std::size_t> loadInterval;   // set when the probe lies on a load midpoint line
  bool operator<(const Probe& other) const { return point < other.point; }
};

void checkAxis(const std::vector<double>& axis, const std::string& what) {
  if (axis.size() < 2) throw Error("grid " + what + " axis needs at least two points");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw Error("grid " + what + " axis holds a value that is not finite");
    if (i > 0 && !(axis[i - 1] < axis[i]))
      throw Error("grid " + what + " axis is not strictly ascending at " + formatNumber(axis[i]));
  }
}

// Refuse intervals too narrow to split, since their midpoint would round onto a grid point.
std::vector<double> midpoints(const std::vector<double>& axis, const std::string& what) {
  std::vector<double> result;
  for (std::size_t i = 0; i + 1 < axis.size(); ++i) {
    double middle = (axis[i] + axis[i + 1]) / 2;
    if (!(axis[i] < middle && middle < axis[i + 1]))
      throw Error("grid " + what + " interval at " + formatNumber(axis[i]) + " is too narrow to split");
    result.push_back(middle);
  }
  return result;
}

std::vector<Probe> layoutProbes(const Grid& grid) {
  checkAxis(grid.slews, "slew");
  checkAxis(grid.loads, "load");
  auto slewMiddles = midpoints(grid.slews, "slew");
  auto loadMiddles = midpoints(grid.loads, "load");

  std::vector<Probe> probes;
  for (std::size_t i = 0; i < slewMiddles.size(); ++i)
    for (double load : grid.loads) probes.push_back({{slewMiddles[i], load}, i, std::nullopt});
  for (std::size_t j = 0; j < loadMiddles.size(); ++j)
    for (double slew : grid.slews) probes.push_back({{slew, loadMiddles[j]}, std::nullopt, j});
  for (std::size_t i = 0; i < slewMiddles.size(); ++i)
    for (std::size_t j = 0; j < loadMiddles.size(); ++j) probes.push_back({{slewMiddles[i], loadMiddles[j]}, i, j});

  std::sort(probes.begin(), probes.end());
  return probes;
}

std::string describe(const GridPoint& point) {
  return "(slew " + formatNumber(point.slew) + ", load " + formatNumber(point.load) + ")";
}

const std::map<std::string, double>& valuesAt(const PointValues& values, const GridPoint& point,
                                              const std::set<std::string>& keys) {
  auto found = values.find(point);
  if (found == values.end()) throw Error("no simulated values at " + describe(point));

  std::set<std::string> present;
  for (const auto& entry : found->second) present.insert(entry.first);
  if (present != keys) throw Error("table keys at " + describe(point) + " differ from those at the first grid point");
  return found->second;
}

}  // namespace

std::vector<GridPoint> refinementProbes(const Grid& grid) {
  std::vector<GridPoint> points;
  for (const auto& probe : layoutProbes(grid)) points.push_back(probe.point);
  return points;
}

RefineDecision decideRefinement(const Grid& grid, const PointValues& values, double pct, double abs) {
  auto probes = layoutProbes(grid);

  // KEY SET
  auto corner = values.find({grid.slews.front(), grid.loads.front()});
  if (corner == values.end()) throw Error("no simulated values at " + describe({grid.slews.front(), grid.loads.front()}));
  std::set<std::string> keys;
  for (const auto& entry : corner->second) keys.insert(entry.first);
  if (keys.empty()) throw Error("no tables at " + describe(corner->first));

  // GRID TABLES
  std::map<std::string, Table> tables;
  for (const auto& key : keys) {
    auto& table = tables[key];
    table.index1 = grid.slews;
    table.index2 = grid.loads;
    table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0));
  }
  for (std::size_t i = 0; i < grid.slews.size(); ++i) {
    for (std::size_t j = 0; j < grid.loads.size(); ++j) {
      const auto& point = valuesAt(values, {grid.slews[i], grid.loads[j]}, keys);
      for (const auto& [key, value] : point) tables[key].values[i][j] = value;
    }
  }

  // PROBE MISSES
  std::set<std::size_t> slewIntervals;
  std::set<std::size_t> loadIntervals;
  RefineDecision decision;
  double worstRatio = -1;

  for (const auto& probe : probes) {
    const auto& point = valuesAt(values, probe.point, keys);
    for (const auto& [key, reference] : point) {
      double model = bilinear(tables[key], probe.point.slew, probe.point.load);
      double difference = std::fabs(model - reference);

      if (!withinBound(model, reference, pct, abs)) {
        if (probe.slewInterval && probe.loadInterval) {
          // A cell centre is charged to the axis along which it misses the line through its
          // midline neighbours, so curvature in one axis never splits the other; both when neither.
          std::size_t i = *probe.slewInterval, j = *probe.loadInterval;
          double alongSlew = (valuesAt(values, {grid.slews[i], probe.point.load}, keys).at(key) +
                              valuesAt(values, {grid.slews[i + 1], probe.point.load}, keys).at(key)) / 2;
          double alongLoad = (valuesAt(values, {probe.point.slew, grid.loads[j]}, keys).at(key) +
                              valuesAt(values, {probe.point.slew, grid.loads[j + 1]}, keys).at(key)) / 2;
          bool slewBends = !withinBound(alongSlew, reference, pct, abs);
          bool loadBends = !withinBound(alongLoad, reference, pct, abs);
          if (slewBends || !loadBends) slewIntervals.insert(i);
          if (loadBends || !slewBends) loadIntervals.insert(j);
        } else {
          if (probe.slewInterval) slewIntervals.insert(*probe.slewInterval);
          if (probe.loadInterval) loadIntervals.insert(*probe.loadInterval);
        }
      }

      // A zero bound turns any miss into an infinite ratio rather than a division by zero.
      double allowed = std::max(pct * std::fabs(reference) / 100, abs);
      double ratio = allowed > 0 ? difference / allowed
                     : difference > 0 ? std::numeric_limits<double>::infinity()
                                      : 0;
      if (ratio > worstRatio) {
        worstRatio = ratio;
        decision.worst.table = key;
        decision.worst.point = probe.point;
        decision.worst.model = model;
        decision.worst.reference = reference;

        // A zero reference (possible in power tables) reports an infinite relative miss instead of failing.
        decision.worst.relative = reference != 0 ? (model - reference) / std::fabs(reference)
                                  : model == 0  ? 0
                                                : std::copysign(std::numeric_limits<double>::infinity(), model);
      }
    }
  }

  // MIDPOINTS
  auto slewMiddles = midpoints(grid.slews, "slew");
  auto loadMiddles = midpoints(grid.loads, "load");
  for (auto i : slewIntervals) decision.newSlews.push_back(slewMiddles[i]);
  for (auto j : loadIntervals) decision.newLoads.push_back(loadMiddles[j]);
  return decision;
}

Grid applyRefinement(const Grid& grid, const RefineDecision& decision) {
  checkAxis(grid.slews, "slew");
  checkAxis(grid.loads, "load");

  for (double value : decision.newSlews)
    if (!std::isfinite(value)) throw Error("slew to insert is not finite");
  for (double value : decision.newLoads)
    if (!std::isfinite(value)) throw Error("load to insert is not finite");

  Grid refined = grid;
  refined.slews.insert(refined.slews.end(), decision.newSlews.begin(), decision.newSlews.end());
  refined.loads.insert(refined.loads.end(), decision.newLoads.begin(), decision.newLoads.end());
  std::sort(refined.slews.begin(), refined.slews.end());
  std::sort(refined.loads.begin(), refined.loads.end());

  // A midpoint already on the grid fails the axis check.
  checkAxis(refined.slews, "refined slew");
  checkAxis(refined.loads, "refined load");
  return refined;
}

}  // namespace rovit
