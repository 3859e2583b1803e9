#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// The one pin of a cell that the in-place checks drive: the chain pin where the cell has one,
// else its first input in .subckt order. Throws Error when that is no input of the netlist.
std::string inPlacePin(const StudyCell& cell, const std::vector<std::string>& ports);

// PIN CAPACITANCE FILE
// One row of build/lib/<corner>/pin_capacitance.csv: the written value of one pin and input
// edge, with the side state and the output load of the run that gave it
struct PinCapRow {
  std::string cell;
  std::string pin;
  std::string edge;                       // rise or fall
  std::string state;                      // side-state label, B_1_C_1, or all
  std::map<std::string, bool> side;       // B=1 C=1
  double capacitance = 0;                 // pF
  double outputLoad = 0;                  // pF
  std::string where;                      // file:line
};

constexpr const char* kPinCapHeader = "cell,pin,edge,state,side,capacitance_pf,output_load_pf";

// Throws Error on another header, a garbled or non-positive number, an unknown edge, a side
// list that is garbled or disagrees with the state label, or a cell, pin and edge given twice
std::vector<PinCapRow> parsePinCapacitanceCsv(const std::string& text, const std::string& source);

// Throws Error when the file holds no row for this cell, pin and edge
const PinCapRow& findPinCapRow(const std::vector<PinCapRow>& rows, const std::string& cell, const std::string& pin,
                               const std::string& edge);

// The side state of a pin whose tied inputs are exactly the row's; throws Error when the row
// names an assignment under which the output does not follow the pin
const SideState& stateOfRow(const PinArcs& pin, const PinCapRow& row);

// Whether the file's value is the library's, to the six significant digits the library is
// written with
bool agreesWithLibrary(double fileValue, double libraryValue);

// JUDGEMENT
struct PinPlaceResult {
  std::string corner;
  std::string cell;
  std::string pin;
  std::string edge;                       // at the pin
  std::string state;
  double capacitance = 0;                 // pF, as written
  double outputLoad = 0;                  // pF
  double real = 0;                        // driver delay into the real pin, s
  double lumped = 0;                      // driver delay into the written capacitance, s
  double errorPct = 0;                    // lumped against real
  bool pass = false;
};

// Fills errorPct and pass: the lumped delay within pct percent of the real one
void judgePinPlace(PinPlaceResult& result, double pct);

// The result with the greatest error magnitude; the first on a tie. Throws Error when empty.
std::size_t worstPinPlace(const std::vector<PinPlaceResult>& results);

// KNOWN MISSES
// Items of signoff/pending rows keyed rovit-spec:pin_in_place:<corner>/<cell>/<pin>/<edge>.
// Throws Error on such a row without an item or without a reason.
std::set<std::string> listedPinPlaceMisses(const std::string& pendingText, const std::string& source);

std::string pinPlaceItem(const PinPlaceResult& result);   // <corner>/<cell>/<pin>/<edge>

// A miss that a row lists is reported and does not fail; a miss that none lists fails, and so
// does a listed row of one of the study's corner points whose pin edge passed or was not judged.
// Error: a result at a corner point outside corners.
struct PinPlaceTally {
  int misses = 0;
  int listedMisses = 0;
  std::vector<std::string> stale;         // listed items that passed or were not run
};
PinPlaceTally tallyPinPlace(const std::vector<PinPlaceResult>& results, const std::set<std::string>& listed,
                            const std::set<std::string>& corners);

int runPinPlaceCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                     const std::filesystem::path& build);

}  // namespace rovit
