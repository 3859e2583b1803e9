#pragma once

#include <cstddef>
#include <vector>

namespace rovit {

// A supply bracket [low, high] across which g changes sign. A g of exactly zero counts as
// negative, the side where -40 C is not the worse end.
struct SignChange {
  std::size_t index;   // low is supplies[index], high is supplies[index + 1]
  double low;
  double high;
  double gLow;
  double gHigh;
};

// Every neighbouring pair of supplies where g changes sign, ascending.
// Error: sizes differ, fewer than two supplies, supplies not strictly ascending, a value not finite.
std::vector<SignChange> findSignChanges(const std::vector<double>& supplies, const std::vector<double>& g);

// Bisection of one bracket by evaluations outside the class, so that the brackets of many
// curves can share each round of simulations
class Bisection {
 public:
  // quantum rounds every midpoint, so that the supply written into a deck is the supply used.
  // Error: low not below high, g of one sign at both ends, a value not finite, quantum not
  // positive or not below a quarter of the bracket.
  Bisection(double low, double high, double gLow, double gHigh, double quantum);

  double midpoint() const;
  // Replaces the end whose g has the sign of gMid. Error: gMid not finite, or supply not the midpoint.
  void update(double supply, double gMid);

  // Linear interpolation of g inside the current bracket
  double root() const;
  double low() const { return low_; }
  double high() const { return high_; }
  double width() const { return high_ - low_; }
  double gLow() const { return gLow_; }
  double gHigh() const { return gHigh_; }
  int steps() const { return steps_; }
  bool canStep() const;   // false once the midpoint rounds onto an end

 private:
  double low_;
  double high_;
  double gLow_;
  double gHigh_;
  double quantum_;
  int steps_ = 0;
};

// The larger of the bracket width and the supply change that moves g by the resolution of the
// delays (resolutionPs / |slope|). Error: width negative, resolution not positive, slope zero
// or not finite.
double inversionUncertainty(double width, double resolutionPs, double slopePsPerVolt);

}  // namespace rovit
