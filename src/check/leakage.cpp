#include "check/leakage.hpp"

#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "check/place_common.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/leakage_deck.hpp"
#include "deck/logic_deck.hpp"
#include "liberty/characterize.hpp"
#include "liberty/table.hpp"

namespace rovit {

namespace {

std::string picowatts(double watts) { return fmt::format("{:.6g} pW", watts * 1e12); }

}  // namespace

// JUDGEMENT
LeakageVerdict judgeLeakage(double written, double bench, double pct) {
  if (!(written > 0) || !std::isfinite(written))
    throw Error(fmt::format("written leakage power {} W is not positive", written));
  if (!(bench > 0) || !std::isfinite(bench))
    throw Error(fmt::format("bench leakage power {} W is not positive", bench));
  if (!(pct > 0) || !std::isfinite(pct)) throw Error(fmt::format("leakage bound {}% is not positive", pct));

  LeakageVerdict verdict;
  verdict.written = written;
  verdict.bench = bench;
  verdict.errorPct = missOf(bench, written).relative * 100;
  verdict.pass = withinBound(bench, written, pct, 0);
  return verdict;
}

// LIBRARY VALUE
double writtenLeakage(const LibertyLibrary& library, const std::string& cellName, const std::string& when) {
  const auto& cell = library.cell(cellName);
  const LibertyLeakage* found = nullptr;
  int count = 0;
  for (const auto& group : cell.leakage)
    if (group.when == when) {
      found = &group;
      ++count;
    }
  if (count != 1)
    throw Error(fmt::format("{}: cell {} holds {} leakage_power groups when \"{}\", not one", library.source, cellName,
                            count, when));
  auto where = fmt::format("{}:{}: leakage_power of {} when \"{}\"", library.source, found->line, cellName, when);
  if (found->value.empty()) throw Error(where + " has no value");
  double value = parseNumber(found->value, where);
  if (!(value > 0)) throw Error(fmt::format("{} is {}, not positive", where, found->value));
  return value * library.header.leakagePowerScaleWatts();
}

// CHECK
int runLeakageCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                    const std::filesystem::path& source, const std::filesystem::path& build) {
  auto reportPath = build / "checks" / "leakage.txt";
  std::filesystem::remove(reportPath);
  const auto& bench = study.leakageBench;
  std::string where = study.file.string() + " [checks.leakage_bench]";
  const auto& corner = study.corner(bench.corner);
  const auto& cell = study.cell(bench.cell);

  // WRITTEN VALUE
  auto path = fullLibraryPath(build, corner.name);
  auto library = readLibertyLibrary(readFile(path), path.string());
  kit.requireCell(cell.name);
  auto ports = kit.ports(cell.name);
  InputState state;
  for (const auto& input : logicInputs(cell, ports)) {
    auto level = bench.values.find(input);
    if (level == bench.values.end())
      throw Error(fmt::format("{}: state '{}' gives no level for input {} of {}", where, bench.state, input, cell.name));
    state.emplace_back(input, level->second);
  }
  auto when = whenOf(state);
  double written = writtenLeakage(library, cell.name, when);

  // TRANSIENT BENCH
  LeakageContext context;
  context.digest = kit.modelDigest();
  context.ngspiceVersion = ngspiceVersion(poolOptions.ngspice);
  context.benchTemplate = readFile(source / "decks" / "leakage_bench.sp");
  auto deck = buildLeakageBenchDeck(context, cell, ports, corner, state);
  std::vector<Job> jobs{{fmt::format("{} {} {} leakage bench", corner.name, cell.name, stateText(state)), deck.text,
                         deck.expected, ""}};
  Pool pool(poolOptions);
  auto results = pool.run(jobs);
  auto failures = describeFailures(jobs, results);
  if (!failures.empty()) throw Error("leakage bench failed:\n" + failures);
  double mean = corner.vdd * results[0].values.at("mean_current");
  double late = corner.vdd * results[0].values.at("late_current");
  auto verdict = judgeLeakage(written, mean, bench.pct);

  // REPORT
  std::string report = fmt::format("# rovit check-leakage {}\n", study.file.string());
  report += fmt::format("library read: {}{}\n", path.string(),
                        study.excluded(cell.name, "", "", corner.name)
                            ? fmt::format(", which holds {}, left out of the written library", cell.name)
                            : "");
  report += fmt::format("{} with {} at {}\n", cell.name, stateText(state), corner.name);
  report += fmt::format("written leakage_power when \"{}\": {}\n", when, picowatts(written));
  report += fmt::format("transient bench, supply rising from 0 V and held for {} s: mean {} over the window, {} over "
                        "its second half\n",
                        formatNumber(kLeakageWindow), picowatts(mean), picowatts(late));
  report += fmt::format("bench against written: {:+.3f}% (bound {}%){}\n", verdict.errorPct, formatNumber(bench.pct),
                        verdict.pass ? "" : " MISS");
  for (const auto& other : library.cell(cell.name).leakage) {
    if (other.when == when) continue;
    double value = writtenLeakage(library, cell.name, other.when);
    report += fmt::format("  written when \"{}\": {}, {:.3f} times the checked state\n", other.when, picowatts(value),
                          value / written);
  }
  writeFileAtomic(reportPath, report);
  std::cout << report;
  return verdict.pass ? 0 : 1;
}

}  // namespace rovit
