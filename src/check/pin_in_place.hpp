#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// The one pin of a cell that the in-place checks drive: the chain pin where the cell has one,
// else its first input in .subckt order. Throws Error when that is no input of the netlist.
std::string inPlacePin(const StudyCell& cell, const std::vector<std::string>& ports);

// PIN CAPACITANCE FILE
// One row of build/lib/<corner>/pin_capacitance.csv: the written value of one pin and input
// edge, with the side state whose ratio binds the fit there and the output load of the real pin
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

// The written library of the row's corner point: a cell that the study leaves out there
// (leftOut) must be absent, and any other must carry the row's value on its pin. Throws Error
// otherwise.
void requireWrittenCapacitance(const LibertyLibrary& written, const PinCapRow& row, bool leftOut);

// JUDGEMENT
struct PinPlaceResult {
  std::string corner;
  std::string cell;
  std::string pin;
  std::string edge;                       // at the pin
  std::string state;
  double capacitance = 0;                 // pF, as written
  double outputLoad = 0;                  // pF
  double delayRealPs = 0;                 // driver delay into the real pin
  double delayLumpedPs = 0;               // driver delay into the written capacitance
  double slewRealPs = 0;                  // 20-80% time of the pin's edge
  double slewLumpedPs = 0;
  double delayErrorPct = 0;               // lumped against real
  double slewErrorPct = 0;
  double delayShare = 0;                  // error over its bound, 1 on the bound
  double slewShare = 0;
  bool delayPass = false;
  bool slewPass = false;
  bool pass = false;                      // delay and slew
  bool leftOut = false;                   // the study leaves the whole cell out at this corner point
};

struct PinPlaceBounds {
  double delayPct = 0;                    // [checks] pin_place_pct
  double slewPct = 0;                     // [checks] arc_pct
  double slewPs = 0;                      // [checks] arc_ps
};

// Fills the errors, shares and verdicts: the lumped delay within delayPct percent of the real
// one, and the lumped slew within slewPct percent or slewPs, whichever is larger. Throws Error
// on a value that is not positive and finite.
void judgePinPlace(PinPlaceResult& result, const PinPlaceBounds& bounds);

// "delay", "slew", "delay and slew", or empty where both pass
std::string missedQuantities(const PinPlaceResult& result);

// The quantity nearer its bound, delay on a tie
bool slewIsWorse(const PinPlaceResult& result);

// The result of a written cell whose delay or slew lies nearest its bound, or farthest past it;
// the first on a tie. Left-out cells never count. Throws Error when no result is of a written
// cell.
std::size_t worstPinPlace(const std::vector<PinPlaceResult>& results);

// LEFT-OUT CELLS
// A cell that the study leaves out whole at a corner point is judged like any other. Its miss
// is listed and fails nothing, and where all its pin edges pass, its exclusion is stale and
// fails the check.
enum class PinOutcome { pass, miss, listedMiss, leftOutPass };
PinOutcome outcomeOf(const PinPlaceResult& result);

using CornerCell = std::pair<std::string, std::string>;   // corner, cell

struct PinPlaceTally {
  int misses = 0;                         // pin edges of written cells
  int listedMisses = 0;
  int leftOut = 0;                        // pin edges of left-out cells, passing or not
  std::vector<CornerCell> stale;          // in the order of the results
  bool pass() const { return misses == 0 && stale.empty(); }
};

// A left-out cell with a pin edge in unjudged is never called stale, because that pin edge
// fails the check on its own
PinPlaceTally tallyPinPlace(const std::vector<PinPlaceResult>& results, const std::set<CornerCell>& unjudged);

extern const char* const kPinPlaceCsvHeader;
std::string formatPinPlaceCsv(const std::vector<PinPlaceResult>& results, const PinPlaceBounds& bounds);

// Exits 1 on any miss of delay or slew of a written cell, any stale exclusion, any pin edge
// that could not be judged and a miss of the hand-written bench
int runPinPlaceCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                     const std::filesystem::path& build);

// FIT BENCH
// The written capacitance within pct percent of the hand-written deck's minimax
bool pinCapBenchPass(double written, double bench, double pct);

}  // namespace rovit
