#include "check/sweep_check.hpp"

#include <iostream>

#include <fmt/format.h>

#include "check/sweep_consistency.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"
#include "sweep/csv.hpp"

namespace rovit {

int runSweepCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions, const std::filesystem::path& source,
                  const std::filesystem::path& build) {
  if (!study.sweep) throw Error(study.file.string() + ": no [sweep] section");
  const auto& sweep = *study.sweep;
  auto csvPath = build / "study" / "sweep.csv";
  auto rows = parseSweepCsv(readFile(csvPath), csvPath.string());

  std::vector<SweepPoint> points;
  for (const auto& row : rows)
    if (row.edge != "mean") points.push_back({row.cell, row.process, row.supply, row.temp, row.edge, row.delay});

  // BENCHES
  // The benches carry no digest line, so the cache key names the kit and simulator here.
  std::string keyNote = fmt::format("* models {} ngspice {}", kit.modelDigest(), ngspiceVersion(poolOptions.ngspice));
  std::vector<Job> jobs;
  for (const auto& bench : sweep.benches) {
    Job job;
    job.label = "bench " + bench.deck.string();
    job.deck = readFile(source / bench.deck);
    job.expected = {"delay_rise_l1", "delay_fall_l2"};
    job.keyNote = keyNote;
    jobs.push_back(job);
  }
  Pool pool(poolOptions);
  auto results = pool.run(jobs);
  auto failures = describeFailures(jobs, results);
  if (!failures.empty()) throw Error("sweep benches failed:\n" + failures);

  std::vector<BenchPoint> benchPoints;
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    const auto& bench = sweep.benches[i];
    for (const char* edge : {"rise", "fall"}) {
      double seconds = results[i].values.at(std::string(edge) == "rise" ? "delay_rise_l1" : "delay_fall_l2");
      if (!(seconds > 0)) throw Error(fmt::format("{}: non-positive {} delay", bench.deck.string(), edge));
      benchPoints.push_back({bench.deck.filename().string(), bench.cell, bench.process, bench.supply, bench.temp, edge,
                             seconds * 1e12});
    }
  }

  // RULES
  ConsistencyLimits limits;
  limits.neighbourPct = sweep.neighbourPct;
  limits.benchPct = sweep.benchPct;
  auto report = checkSweepConsistency(points, benchPoints, limits);
  auto text = formatConsistencyReport(report);
  writeFileAtomic(build / "checks" / "sweep.txt", text);
  std::cout << text;
  std::cout << (report.passed() ? "sweep consistency: pass\n" : "sweep consistency: FAIL\n");
  return report.passed() ? 0 : 1;
}

}  // namespace rovit
