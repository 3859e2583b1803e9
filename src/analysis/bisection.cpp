#include "analysis/bisection.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"

namespace rovit {

namespace {

bool positive(double g) { return g > 0; }

void requireFinite(double value, const char* what) {
  if (!std::isfinite(value)) throw Error(fmt::format("bisection: {} is not finite", what));
}

}  // namespace

// SIGN CHANGES
std::vector<SignChange> findSignChanges(const std::vector<double>& supplies, const std::vector<double>& g) {
  if (supplies.size() != g.size()) throw Error("sign changes: supply and g counts differ");
  if (supplies.size() < 2) throw Error("sign changes: fewer than two supplies");
  for (std::size_t i = 0; i < supplies.size(); ++i) {
    requireFinite(supplies[i], "a supply");
    requireFinite(g[i], "a value of g");
    if (i > 0 && supplies[i] <= supplies[i - 1]) throw Error("sign changes: supplies not strictly ascending");
  }
  std::vector<SignChange> changes;
  for (std::size_t i = 0; i + 1 < supplies.size(); ++i)
    if (positive(g[i]) != positive(g[i + 1])) changes.push_back({i, supplies[i], supplies[i + 1], g[i], g[i + 1]});
  return changes;
}

// BISECTION
Bisection::Bisection(double low, double high, double gLow, double gHigh, double quantum)
    : low_(low), high_(high), gLow_(gLow), gHigh_(gHigh), quantum_(quantum) {
  requireFinite(low, "the low supply");
  requireFinite(high, "the high supply");
  requireFinite(gLow, "g at the low supply");
  requireFinite(gHigh, "g at the high supply");
  if (!(low < high)) throw Error(fmt::format("bisection: {} V is not below {} V", low, high));
  if (positive(gLow) == positive(gHigh))
    throw Error(fmt::format("bisection: g does not change sign from {} V ({:+.4f}) to {} V ({:+.4f})", low, gLow, high,
                            gHigh));
  if (!(quantum > 0) || quantum > (high - low) / 4) throw Error("bisection: quantum not positive or too coarse");
}

double Bisection::midpoint() const { return std::round((low_ + high_) / 2 / quantum_) * quantum_; }

bool Bisection::canStep() const {
  double mid = midpoint();
  return mid > low_ + quantum_ / 2 && mid < high_ - quantum_ / 2;
}

void Bisection::update(double supply, double gMid) {
  requireFinite(gMid, "g at the midpoint");
  if (std::fabs(supply - midpoint()) > quantum_ / 4)
    throw Error(fmt::format("bisection: {} V is not the midpoint {} V", supply, midpoint()));
  if (!canStep()) throw Error("bisection: the bracket is down to its quantum");
  if (positive(gMid) == positive(gLow_)) {
    low_ = supply;
    gLow_ = gMid;
  } else {
    high_ = supply;
    gHigh_ = gMid;
  }
  ++steps_;
}

double Bisection::root() const { return low_ - gLow_ * (high_ - low_) / (gHigh_ - gLow_); }

// UNCERTAINTY
double inversionUncertainty(double width, double resolutionPs, double slopePsPerVolt) {
  if (!(width >= 0) || !std::isfinite(width)) throw Error("inversion uncertainty: bracket width not valid");
  if (!(resolutionPs > 0) || !std::isfinite(resolutionPs)) throw Error("inversion uncertainty: resolution not positive");
  if (!std::isfinite(slopePsPerVolt) || slopePsPerVolt == 0) throw Error("inversion uncertainty: slope zero or not finite");
  return std::max(width, resolutionPs / std::fabs(slopePsPerVolt));
}

}  // namespace rovit
