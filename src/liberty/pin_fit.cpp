#include "liberty/pin_fit.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

#include <fmt/format.h>

#include "analysis/extremes.hpp"
#include "common/error.hpp"

namespace rovit {

namespace {

// A capacitance this close to a ladder end, relative to it, counts as on it
constexpr double kRangeSlack = 1e-12;

enum class Quantity { Delay, Slew, Path };
constexpr Quantity kQuantities[] = {Quantity::Delay, Quantity::Slew, Quantity::Path};

const char* nameOf(Quantity quantity) {
  return quantity == Quantity::Delay ? "delay" : quantity == Quantity::Slew ? "slew" : "path delay";
}

void requireLadder(const std::vector<LadderPoint>& ladder) {
  if (ladder.size() < 2) throw Error("a capacitor ladder needs two points at least");
  for (std::size_t k = 0; k < ladder.size(); ++k) {
    const auto& point = ladder[k];
    for (double value : {point.capacitance, point.delay, point.slew, point.path})
      if (!(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("ladder point {} holds {:.6g}, which is not positive and finite", k, value));
    if (k > 0 && !(point.capacitance > ladder[k - 1].capacitance))
      throw Error(fmt::format("ladder capacitances must rise strictly, {:.6g} follows {:.6g}", point.capacitance,
                              ladder[k - 1].capacitance));
  }
}

double valueOf(const LadderPoint& point, Quantity quantity) {
  return quantity == Quantity::Delay ? point.delay : quantity == Quantity::Slew ? point.slew : point.path;
}

double targetOf(const EdgeCurve& curve, Quantity quantity) {
  return quantity == Quantity::Delay ? curve.realDelay : quantity == Quantity::Slew ? curve.realSlew : curve.realPath;
}

double ladderAt(const std::vector<LadderPoint>& ladder, double capacitance, Quantity quantity) {
  requireLadder(ladder);
  double low = ladder.front().capacitance, high = ladder.back().capacitance;
  if (capacitance < low * (1 - kRangeSlack) || capacitance > high * (1 + kRangeSlack) || !std::isfinite(capacitance))
    throw Error(fmt::format("{:.6g} lies outside the ladder, {:.6g} to {:.6g}; the fit never extrapolates",
                            capacitance, low, high));
  capacitance = std::clamp(capacitance, low, high);
  std::size_t k = 1;
  while (k + 1 < ladder.size() && ladder[k].capacitance < capacitance) ++k;
  const auto& a = ladder[k - 1];
  const auto& b = ladder[k];
  double fraction = (capacitance - a.capacitance) / (b.capacitance - a.capacitance);
  return valueOf(a, quantity) + fraction * (valueOf(b, quantity) - valueOf(a, quantity));
}

void requireTargets(const EdgeCurve& curve) {
  for (auto quantity : kQuantities) {
    double value = targetOf(curve, quantity);
    if (!(value > 0) || !std::isfinite(value))
      throw Error(fmt::format("state {}: the real pin's {} of {:.6g} s is not positive", curve.state, nameOf(quantity),
                              value));
  }
}

double slewScale(const EdgeCurve& curve, const FitBounds& bounds) {
  return std::max(bounds.slewPct / 100 * curve.realSlew, bounds.slewSeconds);
}

double match(const EdgeCurve& curve, Quantity quantity) {
  requireLadder(curve.ladder);
  requireTargets(curve);
  double target = targetOf(curve, quantity);
  const auto& ladder = curve.ladder;
  for (std::size_t k = 0; k < ladder.size(); ++k) {
    double here = valueOf(ladder[k], quantity) - target;
    if (here == 0) return ladder[k].capacitance;
    if (k + 1 == ladder.size()) break;
    double next = valueOf(ladder[k + 1], quantity) - target;
    if ((here < 0) != (next < 0) && next != 0) {
      double fraction = -here / (next - here);
      return ladder[k].capacitance + fraction * (ladder[k + 1].capacitance - ladder[k].capacitance);
    }
  }
  throw Error(fmt::format("state {}: the ladder from {:.6g} to {:.6g} does not reach the real pin's {} of {:.6g} s",
                          curve.state, ladder.front().capacitance, ladder.back().capacitance, nameOf(quantity), target));
}

// The signed errors of a delay and slew against the real pin's, each over its bound
std::pair<double, double> signedRatios(const EdgeCurve& curve, double delay, double slew, const FitBounds& bounds) {
  return {(delay - curve.realDelay) / (bounds.delayPct / 100 * curve.realDelay),
          (slew - curve.realSlew) / slewScale(curve, bounds)};
}

void requireBounds(const FitBounds& bounds) {
  if (!(bounds.delayPct > 0) || !(bounds.slewPct > 0) || !(bounds.slewSeconds >= 0))
    throw Error(fmt::format("fit bounds of {}% and {}% or {} s are not usable", bounds.delayPct, bounds.slewPct,
                            bounds.slewSeconds));
}

}  // namespace

double ladderDelayAt(const std::vector<LadderPoint>& ladder, double capacitance) {
  return ladderAt(ladder, capacitance, Quantity::Delay);
}

double ladderSlewAt(const std::vector<LadderPoint>& ladder, double capacitance) {
  return ladderAt(ladder, capacitance, Quantity::Slew);
}

double ladderPathAt(const std::vector<LadderPoint>& ladder, double capacitance) {
  return ladderAt(ladder, capacitance, Quantity::Path);
}

namespace {

// The signed path delay error of the ladder at a capacitance against the real pin, in per cent
double pathErrorPct(const EdgeCurve& curve, double capacitance) {
  return (ladderPathAt(curve.ladder, capacitance) - curve.realPath) / curve.realPath * 100;
}

}  // namespace

FitErrors fitErrorsAt(const EdgeCurve& curve, double capacitance, const FitBounds& bounds) {
  requireBounds(bounds);
  requireTargets(curve);
  double delay = ladderDelayAt(curve.ladder, capacitance);
  double slew = ladderSlewAt(curve.ladder, capacitance);
  FitErrors errors;
  errors.delayPct = (delay - curve.realDelay) / curve.realDelay * 100;
  errors.slewPct = (slew - curve.realSlew) / curve.realSlew * 100;
  errors.slewSeconds = slew - curve.realSlew;
  errors.pathPct = pathErrorPct(curve, capacitance);
  auto [delayRatio, slewRatio] = signedRatios(curve, delay, slew, bounds);
  errors.delayRatio = std::fabs(delayRatio);
  errors.slewRatio = std::fabs(slewRatio);
  return errors;
}

LadderNeeds ladderNeeds(const EdgeCurve& curve) {
  requireLadder(curve.ladder);
  requireTargets(curve);
  LadderNeeds needs;
  for (auto quantity : kQuantities) {
    double target = targetOf(curve, quantity);
    double least = valueOf(curve.ladder.front(), quantity), most = least;
    for (const auto& point : curve.ladder) {
      least = std::min(least, valueOf(point, quantity));
      most = std::max(most, valueOf(point, quantity));
    }
    if (target < least) needs.below = true;
    if (target > most) needs.above = true;
  }
  return needs;
}

double delayMatch(const EdgeCurve& curve) { return match(curve, Quantity::Delay); }
double slewMatch(const EdgeCurve& curve) { return match(curve, Quantity::Slew); }
double pathMatch(const EdgeCurve& curve) { return match(curve, Quantity::Path); }

namespace {

// The common range of the states' ladders, cut at every ladder point inside it
std::vector<double> commonEnds(const std::vector<EdgeCurve>& states) {
  if (states.empty()) throw Error("a pin edge fit needs one side state at least");
  double low = 0, high = 0;
  for (std::size_t n = 0; n < states.size(); ++n) {
    const auto& curve = states[n];
    auto needs = ladderNeeds(curve);
    if (!needs.brackets())
      throw Error(fmt::format("state {}: the ladder from {:.6g} to {:.6g} does not bracket the real pin's delay, "
                              "slew and path delay",
                              curve.state, curve.ladder.front().capacitance, curve.ladder.back().capacitance));
    low = n == 0 ? curve.ladder.front().capacitance : std::max(low, curve.ladder.front().capacitance);
    high = n == 0 ? curve.ladder.back().capacitance : std::min(high, curve.ladder.back().capacitance);
  }
  if (!(low < high)) throw Error(fmt::format("the side states' ladders share no range ({:.6g} to {:.6g})", low, high));
  std::vector<double> ends{low, high};
  for (const auto& curve : states)
    for (const auto& point : curve.ladder)
      if (point.capacitance > low && point.capacitance < high) ends.push_back(point.capacitance);
  std::sort(ends.begin(), ends.end());
  ends.erase(std::unique(ends.begin(), ends.end()), ends.end());
  return ends;
}

// The signed delay and slew ratios of every state at a capacitance, two per state
std::vector<double> scaledErrors(const std::vector<EdgeCurve>& states, double capacitance, const FitBounds& bounds) {
  std::vector<double> out;
  for (const auto& curve : states) {
    auto [delayRatio, slewRatio] = signedRatios(curve, ladderDelayAt(curve.ladder, capacitance),
                                                ladderSlewAt(curve.ladder, capacitance), bounds);
    out.push_back(delayRatio);
    out.push_back(slewRatio);
  }
  return out;
}

// The signed path delay errors of every state at a capacitance, in per cent
std::vector<double> pathErrors(const std::vector<EdgeCurve>& states, double capacitance) {
  std::vector<double> out;
  for (const auto& curve : states)
    out.push_back(pathErrorPct(curve, capacitance));
  return out;
}

double largestMagnitude(const std::vector<double>& values) {
  double most = 0;
  for (double value : values) most = std::max(most, std::fabs(value));
  return most;
}

// Where a line u(t) = u0 + (u1 - u0) t of t in (0, 1) is zero, as a capacitance between a and b
void addZero(std::vector<double>& candidates, double a, double b, double u0, double u1) {
  if (u0 == u1) return;
  double t = u0 / (u0 - u1);
  if (t > 0 && t < 1) candidates.push_back(a + t * (b - a));
}

// The kinks of the largest magnitude of lines given at a and b: every zero of one line and every
// crossing of two lines' magnitudes
void addKinks(std::vector<double>& candidates, double a, double b, const std::vector<double>& at,
              const std::vector<double>& bt) {
  for (std::size_t i = 0; i < at.size(); ++i) {
    addZero(candidates, a, b, at[i], bt[i]);
    for (std::size_t j = i + 1; j < at.size(); ++j) {
      addZero(candidates, a, b, at[i] - at[j], bt[i] - bt[j]);
      addZero(candidates, a, b, at[i] + at[j], bt[i] + bt[j]);
    }
  }
}

// The errors of every state at the written value, and the state with the largest of key
void finishFit(EdgeFit& fit, const std::vector<EdgeCurve>& states, const FitBounds& bounds) {
  std::vector<double> ratios, keys;
  for (const auto& curve : states) {
    fit.errors.push_back(fitErrorsAt(curve, fit.capacitance, bounds));
    ratios.push_back(fit.errors.back().ratio());
    keys.push_back(fit.pathFitted ? std::fabs(fit.errors.back().pathPct) : fit.errors.back().ratio());
  }
  fit.binding = argmax(keys);
  fit.ratio = ratios[argmax(ratios)];
}

}  // namespace

EdgeFit minimaxFit(const std::vector<EdgeCurve>& states, const FitBounds& bounds) {
  requireBounds(bounds);
  auto ends = commonEnds(states);

  // the signed errors over their bounds are one linear function per state and quantity in an interval
  auto largest = [&](double capacitance) { return largestMagnitude(scaledErrors(states, capacitance, bounds)); };

  std::vector<double> candidates;
  for (std::size_t k = 0; k + 1 < ends.size(); ++k) {
    double a = ends[k], b = ends[k + 1];
    candidates.push_back(a);
    candidates.push_back(b);
    addKinks(candidates, a, b, scaledErrors(states, a, bounds), scaledErrors(states, b, bounds));
  }
  std::sort(candidates.begin(), candidates.end());

  EdgeFit fit;
  double best = 0;
  bool first = true;
  for (double capacitance : candidates) {
    double value = largest(capacitance);
    if (first || value < best * (1 - 1e-12)) {
      best = value;
      fit.capacitance = capacitance;
      first = false;
    }
  }
  finishFit(fit, states, bounds);
  return fit;
}

EdgeFit pathFit(const std::vector<EdgeCurve>& states, const FitBounds& bounds, double share) {
  requireBounds(bounds);
  if (!(share > 0) || !(share <= 1)) throw Error(fmt::format("a share of {} of the bounds is not usable", share));
  auto ends = commonEnds(states);

  // Inside an interval every ratio and path error is linear, so the feasible part is one interval
  // and the largest path error is convex on it: its least value lies on an end of the feasible
  // part, a zero of one path error or a crossing of two.
  std::vector<double> candidates;
  for (std::size_t k = 0; k + 1 < ends.size(); ++k) {
    double a = ends[k], b = ends[k + 1];
    auto ra = scaledErrors(states, a, bounds), rb = scaledErrors(states, b, bounds);
    candidates.push_back(a);
    candidates.push_back(b);
    for (std::size_t i = 0; i < ra.size(); ++i) {
      addZero(candidates, a, b, ra[i] - share, rb[i] - share);
      addZero(candidates, a, b, ra[i] + share, rb[i] + share);
    }
    addKinks(candidates, a, b, pathErrors(states, a), pathErrors(states, b));
  }
  std::sort(candidates.begin(), candidates.end());

  EdgeFit fit;
  double best = 0;
  bool found = false;
  for (double capacitance : candidates) {
    if (largestMagnitude(scaledErrors(states, capacitance, bounds)) > share * (1 + 1e-9)) continue;
    double value = largestMagnitude(pathErrors(states, capacitance));
    if (!found || value < best * (1 - 1e-12)) {
      best = value;
      fit.capacitance = capacitance;
      found = true;
    }
  }
  if (!found) return minimaxFit(states, bounds);
  fit.pathFitted = true;
  finishFit(fit, states, bounds);
  return fit;
}

// LADDER
std::vector<double> ladderAround(double estimate, const std::vector<double>& ratios) {
  if (!(estimate > 0) || !std::isfinite(estimate))
    throw Error(fmt::format("a ladder estimate of {:.6g} is not positive", estimate));
  if (ratios.size() < 2) throw Error("a ladder needs two ratios at least");
  std::vector<double> ladder;
  for (std::size_t k = 0; k < ratios.size(); ++k) {
    if (!(ratios[k] > 0) || (k > 0 && !(ratios[k] > ratios[k - 1])))
      throw Error("ladder ratios must be positive and rise strictly");
    ladder.push_back(estimate * ratios[k]);
  }
  return ladder;
}

std::vector<double> extendLadder(const std::vector<double>& ladder, const LadderNeeds& needs,
                                 const std::vector<double>& ratios) {
  if (ladder.empty()) throw Error("no ladder to extend");
  std::vector<double> out = ladder;
  if (needs.below)
    for (double value : ladderAround(ladder.front() / ratios.back(), ratios))
      if (value < ladder.front() * (1 - 1e-9)) out.push_back(value);
  if (needs.above)
    for (double value : ladderAround(ladder.back() / ratios.front(), ratios))
      if (value > ladder.back() * (1 + 1e-9)) out.push_back(value);
  std::sort(out.begin(), out.end());
  return out;
}

// FIT OF ONE PIN
PinFitter::PinFitter(std::string what, double estimate, std::vector<double> ratios, int extensions, FitBounds bounds)
    : what_(std::move(what)), ratios_(std::move(ratios)), extensions_(extensions), bounds_(bounds) {
  requireBounds(bounds_);
  if (extensions_ < 0) throw Error(what_ + ": a negative count of ladder extensions");
  fit_.ladder = ladderAround(estimate, ratios_);
}

void PinFitter::accept(const PinFitRun& run) {
  if (done_) throw Error(what_ + ": the fit has ended");
  if (run.rise.empty() || run.rise.size() != run.fall.size())
    throw Error(fmt::format("{}: a run of {} rising and {} falling curves", what_, run.rise.size(), run.fall.size()));
  for (const auto* curves : {&run.rise, &run.fall})
    for (const auto& curve : *curves) {
      bool same = curve.ladder.size() == fit_.ladder.size();
      for (std::size_t k = 0; same && k < fit_.ladder.size(); ++k)
        same = std::fabs(curve.ladder[k].capacitance - fit_.ladder[k]) <= 1e-9 * fit_.ladder[k];
      if (!same) throw Error(fmt::format("{} state {}: the run's ladder is not the one asked for", what_, curve.state));
    }
  ++fit_.runs;
  fit_.riseCurves = run.rise;
  fit_.fallCurves = run.fall;

  LadderNeeds needs;
  std::string short_;
  for (const auto* curves : {&run.rise, &run.fall})
    for (const auto& curve : *curves) {
      auto own = ladderNeeds(curve);
      if (own.brackets()) continue;
      if (short_.empty())
        short_ = fmt::format("{} edge, state {}: the real pin's delay {:.4f} ps, slew {:.4f} ps or path delay "
                             "{:.4f} ps lie {} the ladder's",
                             curves == &run.rise ? "rising" : "falling", curve.state, curve.realDelay * 1e12,
                             curve.realSlew * 1e12, curve.realPath * 1e12, own.below ? "below" : "above");
      needs.below = needs.below || own.below;
      needs.above = needs.above || own.above;
    }
  if (!needs.brackets()) {
    if (fit_.runs > extensions_)
      throw Error(fmt::format("{} {}, from {:.6g} to {:.6g}, after {} extensions; the fit never extrapolates", what_,
                              short_, fit_.ladder.front(), fit_.ladder.back(), extensions_));
    fit_.ladder = extendLadder(fit_.ladder, needs, ratios_);
    return;
  }
  try {
    fit_.rise = pathFit(run.rise, bounds_, kPathFitShare);
    fit_.fall = pathFit(run.fall, bounds_, kPathFitShare);
  } catch (const Error& error) {
    throw Error(fmt::format("{}: {}", what_, error.what()));
  }
  done_ = true;
}

const PinFit& PinFitter::result() const {
  if (!done_) throw Error(what_ + ": the fit has not ended");
  return fit_;
}

PinFit fitPin(const std::string& what, double estimate, const std::vector<double>& ratios, int extensions,
              const FitBounds& bounds, const std::function<PinFitRun(const std::vector<double>&)>& run) {
  PinFitter fitter(what, estimate, ratios, extensions, bounds);
  while (!fitter.done()) fitter.accept(run(fitter.ladder()));
  return fitter.result();
}

}  // namespace rovit
