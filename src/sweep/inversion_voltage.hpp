#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "analysis/bisection.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"
#include "sweep/chain_runs.hpp"

namespace rovit {

constexpr int kBisectionSteps = 10;
constexpr double kSupplyQuantum = 1e-5;   // V; bisection supplies are written to the deck with 5 decimals

// One sign change of g(V) = d(-40 C, V) - d(125 C, V) of one launch edge, or a curve without one
struct InversionVoltageRow {
  std::string cell;
  std::string process;
  std::string edge;            // rise or fall
  std::string signChange;      // falling: -40 C worse below the voltage; rising: the reverse; none
  double supplyLow = 0;        // V: the bracketing scan supplies, or the scan's ends for none
  double supplyHigh = 0;
  double gLow = 0;             // ps
  double gHigh = 0;
  double voltage = 0;          // V, not for none
  double uncertaintyMv = 0;
  double bracketMv = 0;
  double slope = 0;            // ps/V over the scan bracket
  double resolutionPct = 0;
  int steps = 0;

  bool found() const { return signChange != "none"; }
};

// Every g value behind the rows, for the plots
struct GPoint {
  std::string cell;
  std::string process;
  std::string edge;
  double supply = 0;
  double cold = 0;     // ps
  double hot = 0;
  std::string source;  // sweep, scan or bisection
};

struct InversionVoltageOutcome {
  std::vector<InversionVoltageRow> rows;
  std::vector<GPoint> points;
};

// The -40 C and 125 C delays (seconds) of a sweep curve, where the sweep ran that supply
struct EndDelays {
  ChainDelays cold;
  ChainDelays hot;
};
using SweepEnds = std::function<bool(std::size_t chain, const std::string& process, double supply, EndDelays& out)>;

// Reads g at every inversion supply (from the sweep where it ran that supply, else from a
// two-temperature chain deck), then bisects every bracket in rounds of one deck per open
// bracket, at most kBisectionSteps. resolution holds the sweep's resolution per chain and
// process as a fraction.
InversionVoltageOutcome runInversionVoltage(Pool& pool, const ChainSetup& setup, const Sweep& sweep,
                                            const std::vector<std::string>& processes,
                                            const std::vector<std::size_t>& chains, const SweepEnds& sweepEnds,
                                            const std::map<std::pair<std::size_t, std::string>, double>& resolution,
                                            int doublings);

// A row from a finished bisection. meanDelayPs is the delay that the resolution is a fraction of.
InversionVoltageRow inversionVoltageRow(const std::string& cell, const std::string& process, const std::string& edge,
                                        const SignChange& scan, const Bisection& bisection, double meanDelayPs,
                                        double resolution);

extern const char* const kInversionVoltageCsvHeader;
extern const char* const kGPointCsvHeader;
std::string formatInversionVoltageCsv(const std::vector<InversionVoltageRow>& rows);
std::string formatGPointCsv(const std::vector<GPoint>& points);

// Error on a wrong header, a wrong field count, an unreadable number, an unknown edge or sign
// change, a voltage on a none row or none on a sign change, a voltage outside its bracket, and
// a file without rows
std::vector<InversionVoltageRow> parseInversionVoltageCsv(const std::string& text, const std::string& source);

}  // namespace rovit
