#include "analysis/secant.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"

namespace rovit {

double nextSecantGuess(const std::vector<SearchPoint>& points, double target, double lo, double hi) {
  if (points.size() < 2) throw Error("a secant step needs two points");
  if (!std::isfinite(target) || !std::isfinite(lo) || !std::isfinite(hi) || !(lo < hi))
    throw Error(fmt::format("secant search range [{:g}, {:g}] or target {:g} is unusable", lo, hi, target));
  std::vector<SearchPoint> sorted = points;
  for (const auto& point : sorted)
    if (!std::isfinite(point.x) || !std::isfinite(point.y))
      throw Error("secant search point not finite");
  std::sort(sorted.begin(), sorted.end(), [](const SearchPoint& a, const SearchPoint& b) { return a.x < b.x; });
  for (std::size_t k = 1; k < sorted.size(); ++k)
    if (sorted[k].x == sorted[k - 1].x ? sorted[k].y != sorted[k - 1].y : sorted[k].y < sorted[k - 1].y)
      throw Error(fmt::format("secant search points do not increase: f({:g}) = {:g} and f({:g}) = {:g}",
                              sorted[k - 1].x, sorted[k - 1].y, sorted[k].x, sorted[k].y));

  auto line = [&](const SearchPoint& a, const SearchPoint& b) {
    if (b.y == a.y) return std::clamp(b.x, lo, hi);
    return std::clamp(a.x + (target - a.y) * (b.x - a.x) / (b.y - a.y), lo, hi);
  };
  // tightest bracket: the last point below the target and the first at or above it
  for (std::size_t k = 1; k < sorted.size(); ++k)
    if (sorted[k - 1].y < target && sorted[k].y >= target) return line(sorted[k - 1], sorted[k]);

  // outside every point: the two nearest the target in y
  if (target < sorted.front().y) return line(sorted[0], sorted[1]);
  return line(sorted[sorted.size() - 2], sorted.back());
}

bool withinRelative(double y, double target, double relTol) { return std::fabs(y - target) <= relTol * std::fabs(target); }

}  // namespace rovit
