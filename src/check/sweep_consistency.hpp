#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace rovit {

struct SweepPoint {
  std::string cell;     // sg13g2_nand3_1
  std::string process;  // tt, ss or ff
  double supply = 0;    // V
  double temp = 0;      // C
  std::string edge;     // launch edge, rise or fall
  double delay = 0;     // ps
};

// Delay of a hand-written bench deck at one swept point
struct BenchPoint {
  std::string bench;    // deck file name
  std::string cell;
  std::string process;
  double supply = 0;    // V
  double temp = 0;      // C
  std::string edge;
  double delay = 0;     // ps
};

struct ConsistencyLimits {
  double neighbourPct = 0.3;
  double benchPct = 0.5;
};

enum class ConsistencyRule { Neighbours, CornerOrder, Bench };

// One judged item. For the corner order the item is the slower corner of a pair
// (ss against tt, tt against ff) and the miss is its margin, which must be above zero.
struct ConsistencyFinding {
  ConsistencyRule rule = ConsistencyRule::Neighbours;
  std::string cell;
  std::string process;
  double supply = 0;
  double temp = 0;
  std::string edge;
  double delay = 0;        // ps
  double reference = 0;    // ps, quadratic of the closer side, faster corner or bench
  std::string against;     // faster corner or bench file; empty for neighbours
  double missPct = 0;      // (delay - reference) / |reference|
  double boundPct = 0;
  bool pass = false;
  std::string line;
};

struct RuleSummary {
  std::size_t judged = 0;
  std::size_t missed = 0;
  std::size_t worst = 0;   // index into the report's findings
};

struct ConsistencyReport {
  std::vector<ConsistencyFinding> findings;
  RuleSummary neighbours;
  RuleSummary cornerOrder;
  RuleSummary benches;

  bool passed() const;
};

// Lagrange quadratic through three points of unequal spacing, evaluated at temp.
// Throws Error on two equal temperatures or a value that is not finite.
double quadraticThrough(const std::array<double, 3>& temps, const std::array<double, 3>& delays, double temp);

// Each rule on its own, findings in curve order (neighbours), in (cell, supply, edge,
// temperature) order (corner order) or in bench order. Every one throws Error on a
// garbled or duplicate point, on an item that cannot be judged and on an empty input.
std::vector<ConsistencyFinding> checkNeighbours(const std::vector<SweepPoint>& points, double boundPct);
std::vector<ConsistencyFinding> checkCornerOrder(const std::vector<SweepPoint>& points);
std::vector<ConsistencyFinding> checkBenches(const std::vector<SweepPoint>& points,
                                             const std::vector<BenchPoint>& benches, double boundPct);

ConsistencyReport checkSweepConsistency(const std::vector<SweepPoint>& points, const std::vector<BenchPoint>& benches,
                                        const ConsistencyLimits& limits);

// One line per miss, then one summary line per rule
std::string formatConsistencyReport(const ConsistencyReport& report);

}  // namespace rovit
