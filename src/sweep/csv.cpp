#include "sweep/csv.hpp"

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "study/study.hpp"

namespace rovit {

namespace {

const char* const kSummary = "summary of both edges";
const char* const kMeasured = "measured";
const char* const kInside = "inside";
const char* const kExtrapolation = "extrapolation of the models";

}  // namespace

const char* const kSweepCsvHeader = "cell,process,supply_V,temperature_C,edge,delay_ps,kind,model_range";
const char* const kInversionCsvHeader =
    "cell,process,supply_V,edge,inversion,inversion_point_C,minimum_delay_ps,span_low_C,span_high_C,worse_end,"
    "delay_m40C_ps,delay_125C_ps,difference_pct,resolution_pct";

// WRITERS
std::string formatSweepCsv(const std::vector<SweepRow>& rows) {
  std::string out = std::string(kSweepCsvHeader) + "\n";
  for (const auto& row : rows)
    out += fmt::format("{},{},{:.2f},{:g},{},{:.4f},{},{}\n", row.cell, row.process, row.supply, row.temp, row.edge,
                       row.delay, row.edge == "mean" ? kSummary : kMeasured,
                       row.extrapolated ? kExtrapolation : kInside);
  return out;
}

std::string formatInversionCsv(const std::vector<InversionRow>& rows) {
  std::string out = std::string(kInversionCsvHeader) + "\n";
  for (const auto& row : rows)
    out += fmt::format("{},{},{:.2f},{},{},{:.2f},{:.4f},{:.2f},{:.2f},{},{:.4f},{:.4f},{:+.4f},{:.4f}\n", row.cell,
                       row.process, row.supply, row.edge, row.inversion, row.point, row.minimum, row.spanLow,
                       row.spanHigh, row.worseEnd, row.coldDelay, row.hotDelay, row.differencePct, row.resolutionPct);
  return out;
}

// READER
std::vector<SweepRow> parseSweepCsv(const std::string& text, const std::string& source) {
  std::vector<SweepRow> rows;
  readCsvRows(text, source, kSweepCsvHeader, 8, "sweep", [&](const std::vector<std::string>& fields, const std::string& where) {
    SweepRow row;
    row.cell = fields[0];
    row.process = fields[1];
    row.supply = parseNumber(fields[2], where + " supply");
    row.temp = parseNumber(fields[3], where + " temperature");
    row.edge = fields[4];
    row.delay = parseNumber(fields[5], where + " delay");
    if (row.cell.empty() || row.process.empty()) throw Error(where + ": empty cell or process");
    if (row.edge != "rise" && row.edge != "fall" && row.edge != "mean")
      throw Error(fmt::format("{}: unknown edge '{}'", where, row.edge));
    if (fields[6] != (row.edge == "mean" ? kSummary : kMeasured))
      throw Error(fmt::format("{}: kind '{}' does not fit edge {}", where, fields[6], row.edge));
    row.extrapolated = fields[7] == kExtrapolation;
    if (!row.extrapolated && fields[7] != kInside) throw Error(fmt::format("{}: unknown model range '{}'", where, fields[7]));
    if (row.extrapolated != (row.temp > kModelTempHigh + 1e-9))
      throw Error(fmt::format("{}: model range '{}' does not fit {} C", where, fields[7], row.temp));
    rows.push_back(row);
  });
  return rows;
}

}  // namespace rovit
