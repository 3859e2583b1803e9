#include "sweep/curve_error.hpp"

#include <cmath>

#include <fmt/format.h>

#include "analysis/spline.hpp"
#include "common/error.hpp"
#include "study/study.hpp"

namespace rovit {

bool CurveErrorRow::miss() const { return std::fabs(errorPct) > resolutionPct; }

std::vector<CurveErrorRow> curveErrors(const std::string& cell, const std::string& process, double supply,
                                       const std::string& edge, const std::vector<double>& temps,
                                       const std::vector<double>& delays, const std::vector<double>& directTemps,
                                       const std::vector<double>& directDelays, double resolution) {
  std::string what = fmt::format("{} {} {:.2f} V {}", cell, process, supply, edge);
  if (temps.size() != delays.size() || directTemps.size() != directDelays.size())
    throw Error(what + ": temperature and delay counts differ");
  if (!(resolution > 0)) throw Error(what + ": resolution not positive");

  std::vector<double> x, y;
  for (std::size_t i = 0; i < temps.size(); ++i)
    if (temps[i] <= kModelTempHigh + 1e-9) {
      x.push_back(temps[i]);
      y.push_back(delays[i]);
    }
  NaturalSpline spline(x, y);

  std::vector<CurveErrorRow> rows;
  for (std::size_t k = 0; k < directTemps.size(); ++k) {
    double temp = directTemps[k];
    if (temp <= kModelTempLow || temp >= kModelTempHigh)
      throw Error(fmt::format("{}: {} C is not inside the models' range", what, temp));
    for (double grid : x)
      if (std::fabs(grid - temp) <= 1e-9) throw Error(fmt::format("{}: {} C is a sweep temperature", what, temp));
    if (!(directDelays[k] > 0)) throw Error(fmt::format("{}: direct delay at {} C not positive", what, temp));

    CurveErrorRow row{cell, process, supply, edge, temp, spline.value(temp), directDelays[k], 0, resolution * 100};
    row.errorPct = (row.spline - row.direct) / row.direct * 100;
    rows.push_back(row);
  }
  return rows;
}

const char* const kCurveErrorCsvHeader =
    "cell,process,supply_V,edge,temperature_C,spline_ps,direct_ps,error_pct,resolution_pct,miss";

std::string formatCurveErrorCsv(const std::vector<CurveErrorRow>& rows) {
  std::string out = std::string(kCurveErrorCsvHeader) + "\n";
  for (const auto& row : rows)
    out += fmt::format("{},{},{:.2f},{},{:g},{:.4f},{:.4f},{:+.4f},{:.4f},{}\n", row.cell, row.process, row.supply,
                       row.edge, row.temp, row.spline, row.direct, row.errorPct, row.resolutionPct,
                       row.miss() ? "yes" : "no");
  return out;
}

}  // namespace rovit
