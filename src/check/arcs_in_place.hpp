#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "analysis/secant.hpp"
#include "check/unseen.hpp"
#include "kit/kit.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// The two slews of a table's index_1 that the check aims at: the slowest and the middle one
// (the lower of the two middles of an even count)
struct SlewTargets {
  double slowest = 0;
  double middle = 0;
};
SlewTargets slewTargets(const TableIndex& index);

// The output load of the check: the middle of index_2, the lower of two middles
double middleLoad(const TableIndex& index);

// DRIVER LOAD SEARCH
// First two driver loads of a search (library units), around an estimate of the reference
// driver's slew per load at this process and supply
std::vector<double> firstDriverLoads(double targetSlew, const Corner& corner, double capacitanceScaleFarads,
                                     double timeScaleSeconds);

// The point nearest the target among those within pct percent of it, or -1 when none is
int convergedPoint(const std::vector<SearchPoint>& points, double target, double pct);

// OPENSTA ARC
// The one arc of an OpenSTA point that belongs to this side state (the group without when
// where the state has no when) and input edge. Throws Error on none or more than one.
const StaArc& pickStaArc(const std::vector<StaArc>& arcs, const SideState& state, bool inputRise);

// The written group of a side state (the group without when where the state has no when) must
// carry the state's sense, and a group without when the pin's. Throws Error otherwise.
void requireGroupSense(const LibertyTiming& timing, const PinArcs& pin, const SideState& state);

// JUDGEMENT
struct ArcPlaceResult {
  std::string corner;
  std::string cell;
  std::string pin;
  std::string state;
  std::string inputEdge;           // at the pin
  std::string outputEdge;
  std::string slewKind;            // slowest or middle
  double targetSlew = 0;           // library units from here on
  double pinSlew = 0;              // measured at the pin in place
  double driverLoad = 0;
  double load = 0;
  int rounds = 0;
  double spiceDelay = 0;
  double staDelay = 0;
  double spiceTransition = 0;
  double staTransition = 0;
  double delayErrorPct = 0;        // OpenSTA against ngspice
  double transitionErrorPct = 0;
  bool delayPass = false;
  bool transitionPass = false;
  bool pass() const { return delayPass && transitionPass; }
};

// Fills the errors and verdicts: each within pct percent or abs (library time units),
// whichever is larger
void judgeArcPlace(ArcPlaceResult& result, double pct, double abs);

// The result whose delay or transition misses by the most against its allowed miss; the
// first on a tie. Throws Error when empty.
std::size_t worstArcPlace(const std::vector<ArcPlaceResult>& results, double pct, double abs);

int runArcPlaceCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                     const std::filesystem::path& build);

// One deck at a fixed driver load, both pin edges, against OpenSTA with the measured slews
int runArcPlaceMeasurement(const Study& study, const Kit& kit, const PoolOptions& pool,
                           const std::filesystem::path& source, const std::filesystem::path& build,
                           const std::string& corner, const std::string& cell, double driverLoad, double load);

}  // namespace rovit
