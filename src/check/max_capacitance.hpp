#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/arc_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// One arc deck of the cell at the written max_capacitance and the slowest slew: one pin and
// side state, both input edges
struct MaxCapRun {
  std::string pin;
  SideState state;
  ArcPoint point;            // library units
};

struct MaxCapVerdict {
  std::size_t run = 0;       // the run with the slowest output transition
  bool outputRise = false;   // and its output edge
  double slowest = 0;
  double errorPct = 0;       // slowest against max_transition
  bool pass = false;
};

// The greatest output transition over every run and both output edges, against
// max_transition within pct percent; the first on a tie. Where max_capacitance is the top of
// the load index (atIndexTop), no table reached max_transition, and the slowest transition need
// only stay below it, pct percent above at most. Throws Error on no runs, a transition that is
// not positive or a max_transition that is not.
MaxCapVerdict judgeMaxCapacitance(const std::vector<MaxCapRun>& runs, double maxTransition, double pct,
                                  bool atIndexTop = false);

// The greatest index_2 value over the transition tables of the cell's timing groups; throws
// Error when the cell has no transition table
double greatestIndexLoad(const LibertyCell& cell);

// The greatest index_1 value over every table of the cell's timing groups; throws Error when
// the cell has no table
double slowestIndexSlew(const LibertyCell& cell);

// One row per run and output edge, with the input edge that makes that output edge in the run's
// side state
std::string formatMaxCapCsv(const std::string& corner, const std::string& cell, const std::vector<MaxCapRun>& runs,
                            double slew, double load, double maxTransition);

int runMaxCapCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                   const std::filesystem::path& build);

}  // namespace rovit
