#include "analysis/curve.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>

#include "analysis/extremes.hpp"
#include "analysis/spline.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

constexpr double kSpanTolerance = 0.001;  // C

void requireResolution(double resolution) {
  if (!std::isfinite(resolution) || resolution <= 0)
    throw Error("resolution " + formatNumber(resolution) + " is not a positive finite fraction");
}

// Bisect between a temperature inside the span and one outside it; return the inside end.
template <typename Inside>
double bisect(double inside, double outside, Inside isInside) {
  while (std::fabs(outside - inside) > kSpanTolerance) {
    double mid = 0.5 * (inside + outside);
    (isInside(mid) ? inside : outside) = mid;
  }
  return inside;
}

}  // namespace

InversionPoint findInversionPoint(const std::vector<double>& temps, const std::vector<double>& delays,
                                  double resolution) {
  requireResolution(resolution);
  NaturalSpline spline(temps, delays);
  for (std::size_t i = 0; i < delays.size(); ++i)
    if (delays[i] <= 0)
      throw Error("delay " + formatNumber(delays[i]) + " ps at " + formatNumber(temps[i]) + " C is not positive");

  // The intervals beside the least grid point; the left one wins on equal values.
  std::size_t least = argmin(delays);
  NaturalSpline::Extreme minimum = spline.minimumIn(least > 0 ? least - 1 : least);
  if (least > 0 && least + 1 < temps.size()) {
    NaturalSpline::Extreme right = spline.minimumIn(least);
    if (right.y < minimum.y) minimum = right;
  }
  if (minimum.y <= 0)
    throw Error("spline minimum " + formatNumber(minimum.y) + " ps at " + formatNumber(minimum.x) +
                " C is not positive");

  InversionPoint point{};
  point.temp = minimum.x;
  point.delay = minimum.y;
  double threshold = minimum.y * (1 + resolution);
  if (minimum.x == temps.front())
    point.kind = InversionKind::None;
  else if (minimum.x == temps.back())
    point.kind = InversionKind::WholeRange;
  else
    point.kind = delays.front() > threshold ? InversionKind::Interior : InversionKind::None;

  // The spline is monotone between neighbouring knots and stationary points, so the span ends are found by
  // walking these breakpoints out from the minimum and bisecting the first piece that leaves the span.
  std::vector<double> breaks = temps;
  for (std::size_t i = 0; i + 1 < temps.size(); ++i) {
    std::vector<double> inside = spline.stationaryPointsIn(i);
    breaks.insert(breaks.end(), inside.begin(), inside.end());
  }
  std::sort(breaks.begin(), breaks.end());
  breaks.erase(std::unique(breaks.begin(), breaks.end()), breaks.end());
  auto isInside = [&](double temp) { return spline.value(temp) <= threshold; };

  point.spanLow = minimum.x;
  for (auto it = std::lower_bound(breaks.begin(), breaks.end(), minimum.x); it != breaks.begin();) {
    double next = *--it;
    if (!isInside(next)) {
      point.spanLow = bisect(point.spanLow, next, isInside);
      break;
    }
    point.spanLow = next;
  }
  point.spanHigh = minimum.x;
  for (auto it = std::upper_bound(breaks.begin(), breaks.end(), minimum.x); it != breaks.end(); ++it) {
    if (!isInside(*it)) {
      point.spanHigh = bisect(point.spanHigh, *it, isInside);
      break;
    }
    point.spanHigh = *it;
  }
  return point;
}

EndComparison compareEnds(double cold, double hot, double resolution) {
  requireResolution(resolution);
  for (double delay : {cold, hot})
    if (!std::isfinite(delay) || delay <= 0)
      throw Error("end delay " + formatNumber(delay) + " ps is not a positive finite value");

  EndComparison comparison{};
  comparison.cold = cold;
  comparison.hot = hot;
  comparison.differencePct = (cold - hot) / hot * 100;
  if (std::fabs(cold - hot) / hot < resolution)
    comparison.worse = WorseEnd::Tie;
  else
    comparison.worse = argmax({cold, hot}) == 0 ? WorseEnd::Cold : WorseEnd::Hot;
  return comparison;
}

std::string inversionKindName(InversionKind kind) {
  switch (kind) {
    case InversionKind::None: return "none";
    case InversionKind::Interior: return "interior";
    case InversionKind::WholeRange: return "whole_range";
  }
  throw Error("unknown inversion kind");
}

std::string worseEndName(const EndComparison& comparison, double coldTemp, double hotTemp) {
  switch (comparison.worse) {
    case WorseEnd::Cold: return formatNumber(coldTemp) + " C";
    case WorseEnd::Hot: return formatNumber(hotTemp) + " C";
    case WorseEnd::Tie: return "tie";
  }
  throw Error("unknown worse end");
}

}  // namespace rovit
