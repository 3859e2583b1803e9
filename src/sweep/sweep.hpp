#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"
#include "sweep/csv.hpp"
#include "sweep/curve_error.hpp"
#include "sweep/inversion_voltage.hpp"

namespace rovit {

// Cells and supplies to run; empty lists take the whole sweep
struct SweepFilter {
  std::vector<std::string> cells;
  std::vector<double> supplies;
};

// The half-step run of one cell and process
struct ResolutionRow {
  std::string cell;
  std::string process;
  double supply = 0;
  double temp = 0;
  double riseChangePct = 0;   // (delay at the step - delay at half the step) / delay at half the step
  double fallChangePct = 0;
  double resolutionPct = 0;   // the larger change, at least the study's floor
};

struct SweepOutcome {
  std::vector<SweepRow> rows;
  std::vector<InversionRow> curves;
  std::vector<ResolutionRow> resolutions;
  std::vector<InversionVoltageRow> voltages;
  std::vector<GPoint> gPoints;
  std::vector<CurveErrorRow> errors;
  std::string extrasSkipped;   // why the inversion voltage and the spline errors were not run; empty when they were
};

// Runs every chain deck of the study's [sweep] through the pool and analyses each curve, then
// the inversion voltage of the inversion cells and the direct runs at the error temperatures.
// A supply filter leaves out those two, because both need every supply. Throws Error when the study has no [sweep], when a filter names a cell or supply it lacks,
// and when any deck fails after its stop-time doublings.
SweepOutcome runSweep(const Study& study, const Kit& kit, const PoolOptions& options,
                      const std::filesystem::path& decks, const SweepFilter& filter);

// One launch edge of one cell, process and supply. Points above 125 C are left out of the
// analysis; resolution is a fraction.
InversionRow analyseCurve(const std::string& cell, const std::string& process, double supply, const std::string& edge,
                          const std::vector<double>& temps, const std::vector<double>& delays, double resolution);

std::string formatResolutionCsv(const std::vector<ResolutionRow>& rows);

}  // namespace rovit
