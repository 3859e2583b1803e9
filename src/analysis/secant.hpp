#pragma once

#include <vector>

namespace rovit {

// One evaluation of an increasing function: y = f(x)
struct SearchPoint {
  double x = 0;
  double y = 0;
};

// The next x to try where f(x) = target, for a search whose rounds run outside this function
// (a batch of simulations per round), so that many searches share each round. f must increase
// with x, as an output transition does with its load. From the points seen so far: linear
// interpolation in the tightest bracket of the target where one exists, else extrapolation
// through the two points nearest the target, clamped to [lo, hi].
// Error: fewer than two points, a value not finite, lo not below hi, or two points that
// disagree with an increasing f (equal x with unequal y, or y falling as x rises).
double nextSecantGuess(const std::vector<SearchPoint>& points, double target, double lo, double hi);

// Whether y lies within relTol of target: |y - target| <= relTol * |target|
bool withinRelative(double y, double target, double relTol);

}  // namespace rovit
