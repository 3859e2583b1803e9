#include "check/inversion_check.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "sweep/chain_runs.hpp"
#include "sweep/inversion_voltage.hpp"

namespace rovit {

InversionJudgement judgeInversionVoltage(double coldPs, double hotPs, double resolutionPct) {
  if (!(coldPs > 0) || !(hotPs > 0) || !std::isfinite(coldPs) || !std::isfinite(hotPs))
    throw Error("inversion check: a delay is not positive");
  if (!(resolutionPct > 0) || !std::isfinite(resolutionPct)) throw Error("inversion check: resolution not positive");
  InversionJudgement judgement;
  judgement.differencePs = coldPs - hotPs;
  judgement.boundPs = resolutionPct / 100 * (coldPs + hotPs) / 2;
  judgement.pass = std::fabs(judgement.differencePs) <= judgement.boundPs;
  return judgement;
}

int runInversionCheck(const Study& study, const Kit& kit, const PoolOptions& options, const std::filesystem::path& decks,
                      const std::filesystem::path& build) {
  if (!study.sweep) throw Error(study.file.string() + ": no [sweep] section");
  const auto& sweep = *study.sweep;
  auto csvPath = build / "study" / "inversion_voltage.csv";
  auto rows = parseInversionVoltageCsv(readFile(csvPath), csvPath.string());

  // EVERY CURVE HAS A ROW
  for (const auto& cell : sweep.inversionCells)
    for (const auto& process : sweep.processes)
      for (const char* edge : {"rise", "fall"})
        if (std::none_of(rows.begin(), rows.end(), [&](const auto& row) {
              return row.cell == cell && row.process == process && row.edge == edge;
            }))
          throw Error(fmt::format("{}: no row for {} {} {}", csvPath.string(), cell, process, edge));

  // DIRECT RUNS
  std::vector<const StudyCell*> cells;
  for (const auto& name : sweep.inversionCells) cells.push_back(&sweep.cell(name));
  auto setup = prepareChains(sweep, kit, options.ngspice, decks, cells);
  std::vector<const InversionVoltageRow*> found;
  std::vector<ChainRequest> requests;
  for (const auto& row : rows) {
    if (!row.found()) continue;
    auto chain = setup.indexOf(row.cell);
    found.push_back(&row);
    requests.push_back({chain, ChainCurve{row.process, row.voltage, {kModelTempLow}}, 1});
    requests.push_back({chain, ChainCurve{row.process, row.voltage, {kModelTempHigh}}, 1});
  }
  Pool pool(options);
  auto delays = runChainRequests(pool, setup, requests, study.stopTimeDoublings, "inversion voltage check");

  // JUDGEMENT
  std::string report = "cell,process,edge,voltage_V,delay_m40C_ps,delay_125C_ps,difference_ps,bound_ps,result\n";
  int misses = 0;
  for (std::size_t i = 0; i < found.size(); ++i) {
    const auto& row = *found[i];
    double cold = delays[2 * i][0].of(row.edge) * 1e12;
    double hot = delays[2 * i + 1][0].of(row.edge) * 1e12;
    auto judgement = judgeInversionVoltage(cold, hot, row.resolutionPct);
    if (!judgement.pass) {
      ++misses;
      std::cerr << fmt::format("{} {} {} at {:.5f} V: |d(-40 C) - d(125 C)| = {:.3f} ps lies above the resolution "
                               "({:.3f} ps)\n",
                               row.cell, row.process, row.edge, row.voltage, std::fabs(judgement.differencePs),
                               judgement.boundPs);
    }
    report += fmt::format("{},{},{},{:.5f},{:.4f},{:.4f},{:+.4f},{:.4f},{}\n", row.cell, row.process, row.edge,
                          row.voltage, cold, hot, judgement.differencePs, judgement.boundPs,
                          judgement.pass ? "pass" : "miss");
  }
  writeFileAtomic(build / "checks" / "inversion_voltage.csv", report);
  std::cerr << fmt::format("inversion voltage check: {} voltages, {} within the resolution, {} above it\n",
                           found.size(), found.size() - misses, misses);
  return misses > 0 ? 1 : 0;
}

}  // namespace rovit
