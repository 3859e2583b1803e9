#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace rovit {

// A point of the (slew, load) plane, in library units
struct GridPoint {
  double slew = 0;
  double load = 0;
  bool operator<(const GridPoint& other) const;
};

struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
};

// The points one refinement pass needs beyond the grid itself: the midpoint of every slew
// interval at every grid load, the midpoint of every load interval at every grid slew,
// and the centre of every grid cell
std::vector<GridPoint> refinementProbes(const Grid& grid);

// Values of every table of a cell at a point, keyed by table name
// ("A/B_1_C_1/cell_rise"); every point of grid and probes must hold the same keys
using PointValues = std::map<GridPoint, std::map<std::string, double>>;

struct WorstMiss {
  std::string table;       // key of the table
  GridPoint point;
  double model = 0;        // bilinear value from the grid
  double reference = 0;    // simulated value
  double relative = 0;
};

struct RefineDecision {
  std::vector<double> newSlews;   // interval midpoints to insert into index_1, ascending
  std::vector<double> newLoads;   // the same for index_2
  bool converged() const { return newSlews.empty() && newLoads.empty(); }
  WorstMiss worst;                // largest miss measured against the bound, over all probes
};

// A slew midpoint is inserted when any probe on its line (at a grid load, or a cell
// centre) misses bilinear interpolation of the grid by more than pct percent or abs,
// whichever is larger; a load midpoint likewise. Throws Error when a needed value is missing.
RefineDecision decideRefinement(const Grid& grid, const PointValues& values, double pct, double abs);

// Grid with the decision's midpoints inserted, ascending
Grid applyRefinement(const Grid& grid, const RefineDecision& decision);

}  // namespace rovit
