#pragma once

#include <map>
#include <string>

#include "liberty/refine.hpp"

namespace rovit {

// build/lib/grids.toml: the refined index of every cell, for the own checks
std::string formatGrids(const std::map<std::string, Grid>& grids);
std::map<std::string, Grid> parseGrids(const std::string& text, const std::string& source);

// A study's refined grids, committed with the digest of the decks that refined them
struct CommittedCell {
  Grid grid;
  int passes = 0;
  bool converged = false;
  std::string report;     // the cell's line of refinement.txt
};

struct CommittedGrids {
  std::string study;      // the study file that made them
  std::string corner;     // refine corner
  std::string decks;      // SHA-256 of the arc decks of every final grid at that corner
  std::map<std::string, CommittedCell> cells;
};

std::string formatCommittedGrids(const CommittedGrids& grids);
// Throws Error on a missing key, a grid that is not ascending or a file without cells
CommittedGrids parseCommittedGrids(const std::string& text, const std::string& source);

}  // namespace rovit
