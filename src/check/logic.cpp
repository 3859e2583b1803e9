#include "check/logic.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"

namespace rovit {

namespace {

// Beyond this share of the supply outside a rail, a DC output is a broken read, not a level
constexpr double kRailMarginShare = 0.1;

bool sameSupply(double a, double b) { return std::fabs(a - b) < 1e-9; }

void addPoint(std::vector<LogicPoint>& points, const StudyCell& cell, const std::string& process, double vdd,
              const std::vector<double>& temps) {
  auto found = std::find_if(points.begin(), points.end(), [&](const LogicPoint& point) {
    return point.cell.name == cell.name && point.process == process && sameSupply(point.vdd, vdd);
  });
  if (found == points.end()) found = points.insert(points.end(), LogicPoint{cell, process, vdd, {}});
  for (double temp : temps)
    if (std::find(found->temps.begin(), found->temps.end(), temp) == found->temps.end()) found->temps.push_back(temp);
  std::sort(found->temps.begin(), found->temps.end());
}

}  // namespace

// JUDGEMENT
std::vector<LogicMismatch> judgeCellLogic(const std::vector<LogicProbe>& probes,
                                          const std::map<std::string, double>& volts, const BoolFunction& function,
                                          double vdd) {
  if (!(vdd > 0) || !std::isfinite(vdd)) throw Error(fmt::format("logic check at a supply of {} V", vdd));

  std::vector<LogicMismatch> mismatches;
  for (const auto& probe : probes) {
    auto found = volts.find(probe.name);
    if (found == volts.end()) throw Error("logic check: no voltage for " + probe.name);
    double value = found->second;
    if (!std::isfinite(value) || value > vdd * (1 + kRailMarginShare) || value < -vdd * kRailMarginShare)
      throw Error(fmt::format("logic check: {} = {} V lies outside the rails of {} V", probe.name, value, vdd));

    std::map<std::string, bool> state(probe.state.begin(), probe.state.end());
    bool gives = function.eval(state);
    bool settled = gives ? value >= kLogicHighShare * vdd : value <= kLogicLowShare * vdd;
    if (!settled) mismatches.push_back({probe, value, gives});
  }
  return mismatches;
}

// POINTS
std::vector<LogicPoint> cellLogicPoints(const Study& study) {
  std::vector<LogicPoint> points;
  for (const auto& cell : study.cells)
    for (const auto& corner : study.corners) addPoint(points, cell, corner.process, corner.vdd, {corner.temp});

  if (study.sweep)
    for (const auto& cell : study.sweep->cells)
      for (const auto& process : study.sweep->processes)
        for (double supply : study.sweep->supplies) addPoint(points, cell, process, supply, {kModelTempLow, kModelTempHigh});
  return points;
}

// RUNS
void requireCellLogic(const std::filesystem::path& studyFile, const std::vector<LogicPoint>& points, const Kit& kit,
                      const PoolOptions& options, const std::filesystem::path& decks) {
  if (points.empty()) throw Error(studyFile.string() + ": no cell to check the logic of");

  LogicContext context;
  context.digest = kit.modelDigest();
  context.ngspiceVersion = ngspiceVersion(options.ngspice);
  context.logicTemplate = readFile(decks / "logic.sp");

  std::map<std::string, std::vector<std::string>> ports;
  std::vector<LogicDeck> logicDecks;
  std::vector<Job> jobs;
  for (const auto& point : points) {
    kit.requireSection(modelSection(point.process));
    if (!ports.count(point.cell.name)) {
      kit.requireCell(point.cell.name);
      ports[point.cell.name] = kit.ports(point.cell.name);
    }
    logicDecks.push_back(
        buildLogicDeck(context, point.cell, ports[point.cell.name], point.process, point.vdd, point.temps));
    Job job;
    job.label = fmt::format("logic {} {} {:.2f} V, {} temperatures", point.cell.name, point.process, point.vdd,
                            point.temps.size());
    job.deck = logicDecks.back().text;
    job.expected = logicDecks.back().expected;
    jobs.push_back(job);
  }

  Pool pool(options);
  auto results = pool.run(jobs);
  auto failures = describeFailures(jobs, results);
  if (!failures.empty()) throw Error("cell logic decks failed:\n" + failures);

  // JUDGEMENT
  for (std::size_t i = 0; i < points.size(); ++i) {
    const auto& point = points[i];
    auto function = BoolFunction::parse(point.cell.function);
    auto mismatches = judgeCellLogic(logicDecks[i].probes, results[i].values, function, point.vdd);
    if (mismatches.empty()) continue;
    const auto& first = mismatches.front();
    throw Error(fmt::format("{} [[cell]] {}: function '{}' does not match the transistors at {} {:.2f} V {} C: with {} "
                            "output {} settles at {:.3f} V, the function gives {}",
                            studyFile.string(), point.cell.name, point.cell.function, point.process, point.vdd,
                            formatNumber(first.probe.temp), stateText(first.probe.state), point.cell.output,
                            first.volts, first.gives ? 1 : 0));
  }
  std::cerr << fmt::format("cell logic: {} decks, every output at its function's level\n", points.size());
}

void requireCellLogic(const Study& study, const Kit& kit, const PoolOptions& options,
                      const std::filesystem::path& decks) {
  requireCellLogic(study.file, cellLogicPoints(study), kit, options, decks);
}

}  // namespace rovit
