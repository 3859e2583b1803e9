#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>

#include "liberty/refine.hpp"
#include "study/study.hpp"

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

// SHA-256 of the arc decks that this build renders for grids at the refine corner
using DeckDigest = std::function<std::string(const std::map<std::string, Grid>&)>;

// The committed grids of every characterised cell of the study. Throws Error, naming the file
// and the cause, on a missing or garbled file, another refine corner, a cell without a grid or a
// grid of a cell the study does not characterise, and a deck digest other than digestOf gives.
CommittedGrids loadCommittedGrids(const std::filesystem::path& path, const Study& study, const DeckDigest& digestOf);

}  // namespace rovit
