#pragma once

#include <string>
#include <vector>

namespace rovit {

// The sweep curve's spline against a direct chain run at a temperature the sweep never ran
struct CurveErrorRow {
  std::string cell;
  std::string process;
  double supply = 0;
  std::string edge;
  double temp = 0;           // Celsius
  double spline = 0;         // ps
  double direct = 0;
  double errorPct = 0;       // (spline - direct) / direct * 100
  double resolutionPct = 0;
  bool miss() const;         // |errorPct| above the resolution
};

// Rows of one curve. The spline runs through the points from -40 C to 125 C only.
// Error: a direct temperature on a sweep temperature or outside -40 C to 125 C, counts that
// differ, a delay not positive, and every NaturalSpline error.
std::vector<CurveErrorRow> curveErrors(const std::string& cell, const std::string& process, double supply,
                                       const std::string& edge, const std::vector<double>& temps,
                                       const std::vector<double>& delays, const std::vector<double>& directTemps,
                                       const std::vector<double>& directDelays, double resolution);

extern const char* const kCurveErrorCsvHeader;
std::string formatCurveErrorCsv(const std::vector<CurveErrorRow>& rows);

}  // namespace rovit
