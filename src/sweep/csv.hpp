#pragma once

#include <string>
#include <vector>

namespace rovit {

// One row of sweep.csv
struct SweepRow {
  std::string cell;
  std::string process;
  double supply = 0;        // V
  double temp = 0;          // Celsius
  std::string edge;         // launch edge: rise or fall; mean for the summary row
  double delay = 0;         // ps
  bool extrapolated = false; // above 125 C, outside the models' range
};

// One row of inversion.csv, a curve of one launch edge
struct InversionRow {
  std::string cell;
  std::string process;
  double supply = 0;
  std::string edge;
  std::string inversion;    // none, interior or whole_range
  double point = 0;         // Celsius, the curve's minimum
  double minimum = 0;       // ps
  double spanLow = 0;       // Celsius
  double spanHigh = 0;
  std::string worseEnd;     // -40 C, 125 C or tie
  double coldDelay = 0;     // ps
  double hotDelay = 0;
  double differencePct = 0; // (cold - hot) / hot
  double resolutionPct = 0;
};

extern const char* const kSweepCsvHeader;
extern const char* const kInversionCsvHeader;

std::string formatSweepCsv(const std::vector<SweepRow>& rows);
std::string formatInversionCsv(const std::vector<InversionRow>& rows);

// Throws Error on a wrong header, a row with the wrong field count, an unreadable number, an
// unknown edge, a label that does not match its temperature, and a file without rows
std::vector<SweepRow> parseSweepCsv(const std::string& text, const std::string& source);

}  // namespace rovit
