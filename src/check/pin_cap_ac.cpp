#include "check/pin_cap_ac.hpp"

#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/template.hpp"
#include "liberty/characterize.hpp"
#include "liberty/grids.hpp"
#include "liberty/table.hpp"

namespace rovit {

namespace {

// Bias steps of the small-signal sweep. The Miller charge arrives within a few tens of
// millivolts around the switching point, so the step is 1 mV.
constexpr double kBiasStepVolts = 1e-3;
constexpr double kFrequencyHertz = 1e6;
constexpr double kBoundPct = 5;

}  // namespace

double meanCapacitance(const std::vector<double>& volts, const std::vector<double>& capacitances) {
  if (volts.size() < 2) throw Error("a capacitance sweep needs two bias points");
  if (volts.size() != capacitances.size()) throw Error("bias and capacitance lists differ in length");
  double charge = 0;
  for (std::size_t k = 0; k < volts.size(); ++k) {
    if (!std::isfinite(volts[k]) || !std::isfinite(capacitances[k])) throw Error("capacitance sweep value is not finite");
    if (k == 0) continue;
    if (!(volts[k] > volts[k - 1])) throw Error("capacitance sweep bias is not ascending");
    charge += 0.5 * (capacitances[k] + capacitances[k - 1]) * (volts[k] - volts[k - 1]);
  }
  return charge / (volts.back() - volts.front());
}

int runPinCapCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                   const std::filesystem::path& source, const std::filesystem::path& build) {
  const auto& corner = study.corner(study.pinCapCorner);
  const auto& cell = study.cell(study.pinCapCell);
  auto grids = parseGrids(readFile(build / "lib" / "grids.toml"), (build / "lib" / "grids.toml").string());
  const auto& grid = grids.at(cell.name);

  Characterizer characterizer(study, kit, poolOptions, source / "decks");
  const auto& context = characterizer.context(corner);
  auto acTemplate = readFile(source / "decks" / "pin_cap_ac.sp");
  double toLibrary = 1.0 / context.header.capacitanceScaleFarads();

  const PinArcs* pin = nullptr;
  for (const auto& candidate : characterizer.arcs(cell.name))
    if (candidate.pin == study.pinCapPin) pin = &candidate;
  if (!pin) throw Error(fmt::format("{} has no input pin {}", cell.name, study.pinCapPin));

  // small-signal sweep of every side state
  std::vector<Job> jobs;
  std::vector<std::vector<double>> biases;
  for (const auto& state : pin->states) {
    std::string steps;
    std::vector<std::string> expected;
    std::vector<double> volts;
    int count = static_cast<int>(std::lround(corner.vdd / kBiasStepVolts));
    for (int k = 0; k <= count; ++k) {
      double bias = corner.vdd * k / count;
      volts.push_back(bias);
      auto name = fmt::format("cap_b{}", k);
      steps += fmt::format("alter vin dc = {:.6g}\nac lin 1 {:.6g} {:.6g}\nlet {} = -imag(i(vin))/(2*pi*{:.6g})\nprint {}\n",
                           bias, kFrequencyHertz, kFrequencyHertz, name, kFrequencyHertz, name);
      expected.push_back(name);
    }
    steps.pop_back();
    std::map<std::string, std::string> fields{
        {"cell", cell.name},
        {"pin", pin->pin},
        {"state", state.label},
        {"corner", corner.name},
        {"digest", context.digest},
        {"ngspice_version", context.ngspiceVersion},
        {"process", corner.process},
        {"temp", fmt::format("{:.6g}", corner.temp)},
        {"vdd", fmt::format("{:.6g}", corner.vdd)},
        {"side_sources", sideSources(state)},
        {"pin_node", nodeOf(pin->pin)},
        {"connections", connectionsOf(characterizer.ports(cell.name))},
        {"output_node", nodeOf(cell.output)},
        {"load", fmt::format("{:.6g}", grid.loads.front() * context.header.capacitanceScaleFarads())},
        {"bias_steps", steps},
    };
    jobs.push_back({fmt::format("{} {} {} {} small-signal capacitance", corner.name, cell.name, pin->pin, state.label),
                    renderTemplate(acTemplate, fields, "decks/pin_cap_ac.sp"), expected, ""});
    biases.push_back(volts);
  }
  Pool pool(poolOptions);
  auto results = pool.run(jobs);
  auto failures = describeFailures(jobs, results);
  if (!failures.empty()) throw Error("small-signal capacitance runs failed:\n" + failures);

  // charge over swing, as the library holds it
  auto swing = characterizer.pinCapacitances(corner, cell);
  int misses = 0;
  std::string report = fmt::format("# rovit check-pincap {}\n", study.file.string());
  for (std::size_t s = 0; s < pin->states.size(); ++s) {
    std::vector<double> capacitances;
    for (std::size_t k = 0; k < biases[s].size(); ++k)
      capacitances.push_back(results[s].values.at(fmt::format("cap_b{}", k)));
    double small = meanCapacitance(biases[s], capacitances) * toLibrary;
    const auto& measured = swing.at(pin->pin).perState.at(pin->states[s].label);
    for (auto [edge, value] : {std::pair<const char*, double>{"rise", measured.rise}, {"fall", measured.fall}}) {
      bool pass = withinBound(value, small, kBoundPct, 0);
      if (!pass) ++misses;
      report += fmt::format("{} {} {} at {}: charge over swing ({}) {:.6g} pF, small-signal mean {:.6g} pF, {:+.2f}%{}\n",
                            cell.name, pin->pin, pin->states[s].label, corner.name, edge, value, small,
                            (value / small - 1) * 100, pass ? "" : " MISS");
    }
  }
  writeFileAtomic(build / "checks" / "pin_cap.txt", report);
  std::cout << report;
  std::cout << fmt::format("pin capacitance against small-signal runs, bound {}%: {} missed\n", kBoundPct, misses);
  return misses == 0 ? 0 : 1;
}

}  // namespace rovit
