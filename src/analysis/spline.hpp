#pragma once

#include <cstddef>
#include <memory>
#include <vector>

#include <gsl/gsl_interp.h>

namespace rovit {

// Natural cubic spline through (x, y) points, on GSL's gsl_interp_cspline.
// Every bad input throws Error before GSL sees it, so GSL's error handler is never called.
class NaturalSpline {
 public:
  // Error: sizes differ, fewer than 3 points, x not strictly ascending, a value not finite.
  NaturalSpline(std::vector<double> x, std::vector<double> y);
  NaturalSpline(const NaturalSpline& other);
  NaturalSpline(NaturalSpline&& other) noexcept = default;
  NaturalSpline& operator=(const NaturalSpline& other);
  NaturalSpline& operator=(NaturalSpline&& other) noexcept = default;
  ~NaturalSpline() = default;

  // Error where x is not finite or lies outside [x().front(), x().back()].
  double value(double x) const;
  double derivative(double x) const;

  // Points strictly inside [x[i], x[i+1]] where the derivative (a quadratic there) is zero, ascending.
  // Between two neighbours of these points and the knots the spline is monotone.
  // Error where interval + 1 >= x().size().
  std::vector<double> stationaryPointsIn(std::size_t interval) const;

  struct Extreme {
    double x;
    double y;
  };
  // Least value on [x[i], x[i+1]], ends included: the ends and the stationary points inside are compared,
  // the lower x winning on equal values. Error as for stationaryPointsIn.
  Extreme minimumIn(std::size_t interval) const;

  const std::vector<double>& x() const { return x_; }
  const std::vector<double>& y() const { return y_; }

 private:
  struct Free {
    void operator()(gsl_interp* interp) const;
  };

  void build();
  void requireInRange(double x, const char* what) const;
  void requireInterval(std::size_t interval) const;

  std::vector<double> x_;
  std::vector<double> y_;
  std::unique_ptr<gsl_interp, Free> interp_;
};

}  // namespace rovit
