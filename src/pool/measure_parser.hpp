#pragma once

#include <map>
#include <string>
#include <vector>

namespace rovit {

struct ParsedRun {
  std::map<std::string, double> values;    // each expected name, exactly once, finite
  std::vector<std::string> problems;       // empty when the run is usable
  std::vector<std::string> failedMeasures; // names whose .meas printed "failed" or found no crossing
  bool ok() const { return problems.empty(); }
};

// Reads ngspice's combined stdout and stderr. A problem is: any line that holds "Error"
// as ngspice prints it ("Error:", "Error on line", "error opening"), a failed .meas line,
// an expected name missing, printed twice or not finite, and a "name = value" line whose
// value cannot be read. Lines starting "Warning" are kept out of the problems.
ParsedRun parseNgspiceOutput(const std::string& output, const std::vector<std::string>& expected);

}  // namespace rovit
