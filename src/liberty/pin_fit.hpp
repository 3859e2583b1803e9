#pragma once

#include <functional>
#include <string>
#include <vector>

namespace rovit {

// PIN CAPACITANCE FIT
// The reference driver drives the real pin in one side state and, in the same deck, a ladder of
// capacitors, each net with the wire beside it. Behind every capacitor an ideal copy of its edge
// drives a copy of the cell, the way a library table sees the edge, so each branch gives the
// driver delay, the pin slew and the path delay from the driver's input to the cell's output.
// The written value of a pin edge matches the path delay of the real pin, as far as the driver
// delay and pin slew stay within a share of their bounds in every side state (design review Q1,
// Q7); where no capacitance keeps them there, it minimises the largest of those ratios.
// Everything is read from the ladder by linear interpolation in the capacitance.

// One capacitor of the ladder, in seconds
struct LadderPoint {
  double capacitance = 0;   // library units
  double delay = 0;         // driver input to pin
  double slew = 0;          // 20-80% time of the pin's edge
  double path = 0;          // driver input to the cell's output
};

// One side state and one pin edge: the real pin's figures and the ladder of the same deck
struct EdgeCurve {
  std::string state;        // side-state label
  double realDelay = 0;     // s
  double realSlew = 0;      // s
  double realPath = 0;      // s
  std::vector<LadderPoint> ladder;   // by rising capacitance
};

struct FitBounds {
  double delayPct = 0;      // [checks] pin_place_pct
  double slewPct = 0;       // [checks] arc_pct
  double slewSeconds = 0;   // [checks] arc_ps, in seconds
};

// Linear interpolation of the ladder's delay (or slew) at a capacitance between its first and
// last point. Throws Error outside them, on fewer than two points, on capacitances that do not
// rise strictly, and on a value that is not positive and finite.
double ladderDelayAt(const std::vector<LadderPoint>& ladder, double capacitance);
double ladderSlewAt(const std::vector<LadderPoint>& ladder, double capacitance);
double ladderPathAt(const std::vector<LadderPoint>& ladder, double capacitance);

// Signed errors of the ladder at a capacitance against the real pin: delay in per cent, slew in
// per cent and in seconds
struct FitErrors {
  double delayPct = 0;
  double slewPct = 0;
  double slewSeconds = 0;
  double pathPct = 0;
  double delayRatio = 0;    // |delay error| over its bound
  double slewRatio = 0;     // |slew error| over the larger of its per cent bound and its floor
  double ratio() const { return delayRatio > slewRatio ? delayRatio : slewRatio; }
};
FitErrors fitErrorsAt(const EdgeCurve& curve, double capacitance, const FitBounds& bounds);

// Whether the ladder's values reach the real pin's delay, slew and path delay: below means a target lies
// under the value of the smallest capacitor, above that one lies over the value of the largest
struct LadderNeeds {
  bool below = false;
  bool above = false;
  bool brackets() const { return !below && !above; }
};
LadderNeeds ladderNeeds(const EdgeCurve& curve);

// The capacitance at which the ladder's delay (or slew) equals the real pin's, the first
// crossing by rising capacitance; throws Error where the ladder does not bracket it
double delayMatch(const EdgeCurve& curve);
double slewMatch(const EdgeCurve& curve);
double pathMatch(const EdgeCurve& curve);

// The written value of one pin edge over its side states
struct EdgeFit {
  double capacitance = 0;
  bool pathFitted = false;       // the path delay set the value; false where the minimax did
  double ratio = 0;              // the largest ratio of any state there
  std::size_t binding = 0;       // index of the state that gives it, the first on a tie
  std::vector<FitErrors> errors; // of every state at the capacitance, in the order given
};

// The minimax over the common range of the states' ladders, exact for the piecewise-linear
// interpolation: inside each interval between ladder points the largest ratio is convex, so its
// least value lies on an interval end, a zero of one error or a crossing of two ratios. The
// least capacitance wins a tie. Throws Error on no state, on a state whose ladder does not
// bracket both its delay and slew, and on ladders without a common range.
EdgeFit minimaxFit(const std::vector<EdgeCurve>& states, const FitBounds& bounds);

// The least capacitance of the largest path delay error of any state, over the capacitances at
// which every state's delay and slew ratios are at most share; exact for the interpolation in the
// same way. Where no capacitance of the common range meets share, the minimax above. Throws Error
// as minimaxFit does, on a state whose ladder does not bracket its path delay, and on a share
// outside (0, 1].
EdgeFit pathFit(const std::vector<EdgeCurve>& states, const FitBounds& bounds, double share);
constexpr double kPathFitShare = 0.9;   // of the pin check's bounds, left to the direct run

// LADDER
// The capacitances of a ladder around an estimate: the estimate times each ratio. Throws Error
// on fewer than two ratios, ratios that do not rise strictly, or an estimate that is not positive.
std::vector<double> ladderAround(double estimate, const std::vector<double>& ratios);

// The ladder extended by one block of the same ratios on each side that needs it: below, a block
// whose largest value is the ladder's smallest; above, one whose smallest is its largest. The
// shared end point is kept once.
std::vector<double> extendLadder(const std::vector<double>& ladder, const LadderNeeds& needs,
                                 const std::vector<double>& ratios);

// The fit of one pin over its side states and both edges. run simulates every state at one
// ladder and returns, per state in a fixed order, its rising and falling pin edge curves. The
// ladder is extended and run again until every curve brackets its targets, at most extensions
// times, and the fit then fails with the pin edge named; it never extrapolates.
struct PinFit {
  EdgeFit rise;                      // by the edge at the pin
  EdgeFit fall;
  std::vector<EdgeCurve> riseCurves; // of the last run, one per state
  std::vector<EdgeCurve> fallCurves;
  std::vector<double> ladder;        // of the last run
  int runs = 0;                      // ladders run
};

struct PinFitRun {
  std::vector<EdgeCurve> rise;
  std::vector<EdgeCurve> fall;
};

// One pin's fit, a run at a time, so that the decks of every pin of a corner point go to the
// pool together
class PinFitter {
 public:
  // Throws Error on an estimate or ratios that ladderAround refuses or a negative count
  PinFitter(std::string what, double estimate, std::vector<double> ratios, int extensions, FitBounds bounds);
  bool done() const { return done_; }
  const std::vector<double>& ladder() const { return fit_.ladder; }   // the ladder to run next
  // Takes the run of the current ladder: extends the ladder where a curve does not bracket its
  // targets, or fits. Throws Error naming the pin edge past the count of extensions, and on a
  // run whose curves are not those of the current ladder.
  void accept(const PinFitRun& run);
  const PinFit& result() const;   // throws Error before done

 private:
  std::string what_;
  std::vector<double> ratios_;
  int extensions_ = 0;
  FitBounds bounds_;
  PinFit fit_;
  bool done_ = false;
};

PinFit fitPin(const std::string& what, double estimate, const std::vector<double>& ratios, int extensions,
              const FitBounds& bounds, const std::function<PinFitRun(const std::vector<double>&)>& run);

}  // namespace rovit
