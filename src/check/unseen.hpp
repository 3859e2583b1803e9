#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <random>
#include <string>
#include <vector>

#include "deck/arc_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/refine.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

constexpr unsigned kDefaultUnseenSeed = 1;

// Points strictly inside grid cells: a random cell, then a position between 5% and 95% of
// its width on each axis. The generator is std::mt19937, so a seed gives the same points
// with every standard library.
std::vector<GridPoint> drawUnseenPoints(const Grid& grid, int count, std::mt19937& generator);

// One timing arc as OpenSTA reports it at one point, in library units
struct StaArc {
  std::string cond;        // empty for the group without when
  bool inputRise = false;
  bool outputRise = false;
  double delay = 0;
  double slew = 0;
};

// Reads the ARC and END lines of sta/unseen.tcl. Throws Error on a garbled line, a point
// without its END line or with a wrong arc count, or a report_dcalc delay that differs from
// the arc's own delay (report_dcalc and the edge list out of step).
std::map<int, std::vector<StaArc>> parseStaArcs(const std::string& output, int points, double timeScaleSeconds);

// Whether OpenSTA's cond of an arc names exactly this side state
bool condMatches(const std::string& cond, const SideState& state);

struct ArcComparison {
  std::string arc;         // sg13g2_a21oi_1/B1/A1&!A2 at ss_1p08V_m40C
  std::string table;       // cell_rise ...
  GridPoint point;
  double model = 0;        // OpenSTA
  double reference = 0;    // ngspice
  double relative = 0;
  bool pass = false;
};

// The direct value that an OpenSTA arc is held to: over the runs whose side-state sense
// gives this pair of edges, the greatest delay and the greatest slew, as the group without
// when holds them. Delays may be negative (a slow ramp into a light load). Throws Error
// when no run has that sense.
// The group without when of a non-unate pin (nonUnate) holds one table per output edge, the
// greatest over every side state whichever input edge made it, and OpenSTA reads it after
// either input edge. Every run then counts, each with the output edge of its own input edge.
struct DirectValue {
  double delay = 0;
  double slew = 0;
};
DirectValue directValueFor(const std::vector<std::pair<Sense, ArcPoint>>& runs, bool inputRise, bool outputRise,
                           bool nonUnate = false);

// Worst comparison by the ratio of the miss to its allowed miss; the first on a tie
std::size_t worstComparison(const std::vector<ArcComparison>& comparisons, double pct, double abs);

// Structural Verilog, module rovit_unseen, with one instance uN of each cell and a port
// uN_PIN for each of its pins, as sta/unseen.tcl reads it
std::string staNetlist(const std::vector<StudyCell>& cells, const std::map<std::string, std::vector<std::string>>& ports);

// Runs OpenSTA on a script with ROVIT_LIBERTY, ROVIT_VERILOG and ROVIT_POINTS set, and returns
// its output. Throws Error on a non-zero exit or any line that starts with Error or Warning.
std::string runSta(const std::filesystem::path& script, const std::filesystem::path& liberty,
                   const std::filesystem::path& verilog, const std::filesystem::path& points,
                   const std::filesystem::path& log);

int runUnseenCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                   const std::filesystem::path& build, unsigned seed);

}  // namespace rovit
