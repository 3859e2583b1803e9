#include "check/sweep_consistency.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <map>
#include <optional>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "analysis/extremes.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/table.hpp"

namespace rovit {

namespace {

constexpr double kSameValue = 1e-9;
constexpr const char* kProcesses[] = {"ss", "tt", "ff"};  // slowest first

constexpr const char* kNeighbourMiss = "delay off the quadratic through its neighbours";
constexpr const char* kNeighbourPass = "delay on the quadratic through its neighbours";
constexpr const char* kOrderMiss = "delay breaks the corner order ss > tt > ff";
constexpr const char* kOrderPass = "delay keeps the corner order ss > tt > ff";
constexpr const char* kBenchMiss = "delay differs from the hand-written bench";
constexpr const char* kBenchPass = "delay agrees with the hand-written bench";

// MESSAGES
std::string subjectOf(const std::string& cell, const std::string& process, double supply, double temp,
                      const std::string& edge) {
  return fmt::format("{} {} {} V {} C {}", cell, process, formatNumber(supply), formatNumber(temp), edge);
}

std::string subjectOf(const SweepPoint& point) {
  return subjectOf(point.cell, point.process, point.supply, point.temp, point.edge);
}

std::string subjectOf(const ConsistencyFinding& finding) {
  return subjectOf(finding.cell, finding.process, finding.supply, finding.temp, finding.edge);
}

ConsistencyFinding findingAt(ConsistencyRule rule, const SweepPoint& point) {
  ConsistencyFinding finding;
  finding.rule = rule;
  finding.cell = point.cell;
  finding.process = point.process;
  finding.supply = point.supply;
  finding.temp = point.temp;
  finding.edge = point.edge;
  finding.delay = point.delay;
  return finding;
}

// INPUT CHECKS
void checkFields(const std::string& subject, const std::string& cell, const std::string& process, double supply,
                 double temp, const std::string& edge, double delay) {
  if (cell.empty()) throw Error(subject + ": no cell name");
  if (std::find(std::begin(kProcesses), std::end(kProcesses), process) == std::end(kProcesses))
    throw Error(subject + ": process '" + process + "' is none of ss, tt and ff");
  if (edge != "rise" && edge != "fall") throw Error(subject + ": edge '" + edge + "' is neither rise nor fall");
  if (!std::isfinite(supply) || !std::isfinite(temp) || !std::isfinite(delay))
    throw Error(subject + ": supply, temperature or delay is not finite");
  if (supply <= 0) throw Error(subject + ": supply is not positive");

  // A chain delay at or below zero means a failed measurement and cannot scale a relative miss.
  if (delay <= 0) throw Error(subject + ": delay " + formatNumber(delay) + " ps is not positive");
}

void checkBound(double boundPct, const char* what) {
  if (!std::isfinite(boundPct) || boundPct < 0)
    throw Error(std::string(what) + " bound of " + formatNumber(boundPct) + "% is not usable");
}

// EQUAL VALUES
// Sweep values grouped so that values within 1e-9 of a group's first value share it
class Canonical {
 public:
  explicit Canonical(std::vector<double> values) : values_(std::move(values)) {
    std::sort(values_.begin(), values_.end());
    for (double value : values_) {
      if (representatives_.empty() || value - representatives_.back() > kSameValue) group_ = value;
      representatives_.push_back(group_);
    }
  }

  double of(double sweepValue) const {
    auto position = std::lower_bound(values_.begin(), values_.end(), sweepValue);
    return representatives_.at(static_cast<std::size_t>(position - values_.begin()));
  }

  std::optional<double> near(double value, const std::string& subject, const char* what) const {
    std::optional<double> found;
    auto position = std::lower_bound(values_.begin(), values_.end(), value - kSameValue);
    for (; position != values_.end() && *position <= value + kSameValue; ++position) {
      double representative = representatives_[static_cast<std::size_t>(position - values_.begin())];
      if (found && *found != representative) throw Error(subject + ": " + what + " matches two swept values");
      found = representative;
    }
    return found;
  }

 private:
  std::vector<double> values_;
  std::vector<double> representatives_;
  double group_ = 0;
};

// SWEEP INDEX
using CurveKey = std::tuple<std::string, std::string, double, std::string>;  // cell, process, supply, edge

struct SweepIndex {
  Canonical supplies;
  Canonical temps;
  std::map<CurveKey, std::map<double, std::size_t>> curves;  // temperature to point
};

std::vector<double> fieldOf(const std::vector<SweepPoint>& points, double SweepPoint::*field) {
  std::vector<double> values;
  for (const auto& point : points) values.push_back(point.*field);
  return values;
}

SweepIndex indexSweep(const std::vector<SweepPoint>& points) {
  if (points.empty()) throw Error("sweep has no points");
  for (const auto& point : points)
    checkFields(subjectOf(point), point.cell, point.process, point.supply, point.temp, point.edge, point.delay);

  SweepIndex index{Canonical(fieldOf(points, &SweepPoint::supply)), Canonical(fieldOf(points, &SweepPoint::temp)), {}};
  for (std::size_t n = 0; n < points.size(); ++n) {
    const auto& point = points[n];
    CurveKey key{point.cell, point.process, index.supplies.of(point.supply), point.edge};
    auto [slot, added] = index.curves[key].emplace(index.temps.of(point.temp), n);
    if (!added) throw Error(subjectOf(point) + ": swept twice (" + subjectOf(points[slot->second]) + ")");
  }
  return index;
}

}  // namespace

bool ConsistencyReport::passed() const {
  return std::all_of(findings.begin(), findings.end(), [](const auto& finding) { return finding.pass; });
}

double quadraticThrough(const std::array<double, 3>& temps, const std::array<double, 3>& delays, double temp) {
  for (std::size_t i = 0; i < 3; ++i)
    if (!std::isfinite(temps[i]) || !std::isfinite(delays[i])) throw Error("quadratic through a value that is not finite");
  if (!std::isfinite(temp)) throw Error("quadratic at a temperature that is not finite");

  double value = 0;
  for (std::size_t i = 0; i < 3; ++i) {
    double weight = 1;
    for (std::size_t j = 0; j < 3; ++j) {
      if (j == i) continue;
      if (temps[i] == temps[j]) throw Error("quadratic through two points at " + formatNumber(temps[i]) + " C");
      weight *= (temp - temps[j]) / (temps[i] - temps[j]);
    }
    value += weight * delays[i];
  }
  return value;
}

// NEIGHBOURS
std::vector<ConsistencyFinding> checkNeighbours(const std::vector<SweepPoint>& points, double boundPct) {
  checkBound(boundPct, "neighbour");
  auto index = indexSweep(points);

  std::vector<ConsistencyFinding> findings;
  for (const auto& [key, byTemp] : index.curves) {
    std::vector<double> temps;
    std::vector<std::size_t> members;
    for (const auto& [temp, member] : byTemp) {
      temps.push_back(temp);
      members.push_back(member);
    }
    auto delayAt = [&](std::size_t k) { return points[members[k]].delay; };
    auto through = [&](std::size_t first, std::size_t k) {
      return quadraticThrough({temps[first], temps[first + 1], temps[first + 2]},
                              {delayAt(first), delayAt(first + 1), delayAt(first + 2)}, temps[k]);
    };

    for (std::size_t k = 0; k < members.size(); ++k) {
      const auto& point = points[members[k]];

      // sides with three neighbours
      std::vector<double> references;
      if (k >= 3) references.push_back(through(k - 3, k));
      if (k + 3 < members.size()) references.push_back(through(k + 1, k));

      // Four or five points leave the middle ones with fewer than three neighbours on either
      // side. The curve is rejected because skipping those points would pass them unseen.
      if (references.empty())
        throw Error(fmt::format("{}: fewer than three neighbours on either side in a curve of {} points, "
                                "which needs six",
                                subjectOf(point), members.size()));

      std::vector<double> misses;
      bool pass = false;
      for (double reference : references) {
        misses.push_back(std::fabs(missOf(point.delay, reference).relative));
        pass = pass || withinBound(point.delay, reference, boundPct, 0);
      }

      auto finding = findingAt(ConsistencyRule::Neighbours, point);
      finding.reference = references[argmin(misses)];
      finding.missPct = missOf(point.delay, finding.reference).relative * 100;
      finding.boundPct = boundPct;
      finding.pass = pass;
      finding.line = fmt::format("{}: {}, {} ps against {} ps ({:+.2f}%, bound {}%)", subjectOf(point),
                                 pass ? kNeighbourPass : kNeighbourMiss, formatNumber(point.delay),
                                 formatNumber(finding.reference), finding.missPct, formatNumber(boundPct));
      findings.push_back(finding);
    }
  }
  return findings;
}

// CORNER ORDER
std::vector<ConsistencyFinding> checkCornerOrder(const std::vector<SweepPoint>& points) {
  auto index = indexSweep(points);

  // processes per cell, supply, edge and temperature
  using OrderKey = std::tuple<std::string, double, std::string, double>;
  std::map<OrderKey, std::map<std::string, std::size_t>> groups;
  for (const auto& [key, byTemp] : index.curves) {
    const auto& [cell, process, supply, edge] = key;
    for (const auto& [temp, member] : byTemp) groups[{cell, supply, edge, temp}][process] = member;
  }

  std::vector<ConsistencyFinding> findings;
  for (const auto& [key, byProcess] : groups) {
    for (const char* process : kProcesses)
      if (!byProcess.count(process)) {
        const auto& point = points[byProcess.begin()->second];
        throw Error(subjectOf(point.cell, process, point.supply, point.temp, point.edge) +
                    ": not swept, so the corner order cannot be judged");
      }

    for (std::size_t p = 0; p + 1 < std::size(kProcesses); ++p) {
      const auto& slower = points[byProcess.at(kProcesses[p])];
      const auto& faster = points[byProcess.at(kProcesses[p + 1])];
      auto finding = findingAt(ConsistencyRule::CornerOrder, slower);
      finding.reference = faster.delay;
      finding.against = faster.process;
      finding.missPct = missOf(slower.delay, faster.delay).relative * 100;
      finding.pass = slower.delay > faster.delay;
      finding.line = fmt::format("{}: {}, {} ps against {} ps at {} ({:+.2f}%, bound above 0%)", subjectOf(slower),
                                 finding.pass ? kOrderPass : kOrderMiss, formatNumber(slower.delay),
                                 formatNumber(faster.delay), faster.process, finding.missPct);
      findings.push_back(finding);
    }
  }
  return findings;
}

// BENCHES
std::vector<ConsistencyFinding> checkBenches(const std::vector<SweepPoint>& points,
                                             const std::vector<BenchPoint>& benches, double boundPct) {
  checkBound(boundPct, "bench");
  auto index = indexSweep(points);
  if (benches.empty()) throw Error("no hand-written bench point to compare with the sweep");

  std::set<std::tuple<std::string, CurveKey, double>> given;
  std::vector<ConsistencyFinding> findings;
  for (const auto& bench : benches) {
    auto subject = subjectOf(bench.cell, bench.process, bench.supply, bench.temp, bench.edge);
    if (bench.bench.empty()) throw Error(subject + ": bench point without a bench file name");
    checkFields(subject + " in " + bench.bench, bench.cell, bench.process, bench.supply, bench.temp, bench.edge,
                bench.delay);

    // matching sweep point
    auto supply = index.supplies.near(bench.supply, subject, "bench supply");
    auto temp = index.temps.near(bench.temp, subject, "bench temperature");
    const SweepPoint* swept = nullptr;
    CurveKey curve{bench.cell, bench.process, supply.value_or(0), bench.edge};
    if (supply && temp) {
      auto byTemp = index.curves.find(curve);
      if (byTemp != index.curves.end()) {
        auto member = byTemp->second.find(*temp);
        if (member != byTemp->second.end()) swept = &points[member->second];
      }
    }
    if (!swept) throw Error(subject + ": " + bench.bench + " has a delay at a point that was not swept");
    if (!given.emplace(bench.bench, curve, *temp).second)
      throw Error(subject + ": " + bench.bench + " gives this point twice");

    auto finding = findingAt(ConsistencyRule::Bench, *swept);
    finding.reference = bench.delay;
    finding.against = bench.bench;
    finding.missPct = missOf(swept->delay, bench.delay).relative * 100;
    finding.boundPct = boundPct;
    finding.pass = withinBound(swept->delay, bench.delay, boundPct, 0);
    finding.line = fmt::format("{}: {} {}, {} ps against {} ps ({:+.2f}%, bound {}%)", subjectOf(*swept),
                               finding.pass ? kBenchPass : kBenchMiss, bench.bench, formatNumber(swept->delay),
                               formatNumber(bench.delay), finding.missPct, formatNumber(boundPct));
    findings.push_back(finding);
  }
  return findings;
}

// REPORT
ConsistencyReport checkSweepConsistency(const std::vector<SweepPoint>& points, const std::vector<BenchPoint>& benches,
                                        const ConsistencyLimits& limits) {
  ConsistencyReport report;
  auto add = [&report](std::vector<ConsistencyFinding> findings, RuleSummary& summary, bool leastIsWorst) {
    std::vector<double> misses;
    for (const auto& finding : findings) {
      misses.push_back(leastIsWorst ? finding.missPct : std::fabs(finding.missPct));
      if (!finding.pass) ++summary.missed;
    }
    summary.judged = findings.size();
    summary.worst = report.findings.size() + (leastIsWorst ? argmin(misses) : argmax(misses));
    report.findings.insert(report.findings.end(), findings.begin(), findings.end());
  };

  // The order margin is worst where least, the other misses where greatest in size.
  add(checkNeighbours(points, limits.neighbourPct), report.neighbours, false);
  add(checkCornerOrder(points), report.cornerOrder, true);
  add(checkBenches(points, benches, limits.benchPct), report.benches, false);
  return report;
}

std::string formatConsistencyReport(const ConsistencyReport& report) {
  std::string text;
  for (const auto& finding : report.findings)
    if (!finding.pass) text += finding.line + "\n";

  const auto& neighbour = report.findings.at(report.neighbours.worst);
  text += fmt::format("neighbours: {} judged, {} missed, worst {} {:+.2f}% (bound {}%)\n",
                      report.neighbours.judged, report.neighbours.missed, subjectOf(neighbour), neighbour.missPct,
                      formatNumber(neighbour.boundPct));

  const auto& order = report.findings.at(report.cornerOrder.worst);
  text += fmt::format("corner order: {} pairs judged, {} missed, worst {} {:+.2f}% against {} (bound above 0%)\n",
                      report.cornerOrder.judged, report.cornerOrder.missed, subjectOf(order), order.missPct,
                      order.against);

  const auto& bench = report.findings.at(report.benches.worst);
  text += fmt::format("benches: {} judged, {} missed, worst {} {:+.2f}% against {} (bound {}%)\n",
                      report.benches.judged, report.benches.missed, subjectOf(bench), bench.missPct, bench.against,
                      formatNumber(bench.boundPct));
  return text;
}

}  // namespace rovit
