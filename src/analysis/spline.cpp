#include "analysis/spline.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

#include <gsl/gsl_errno.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

void NaturalSpline::Free::operator()(gsl_interp* interp) const { gsl_interp_free(interp); }

NaturalSpline::NaturalSpline(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
  if (x_.size() != y_.size())
    throw Error("spline: " + std::to_string(x_.size()) + " x values but " + std::to_string(y_.size()) + " y values");
  if (x_.size() < gsl_interp_type_min_size(gsl_interp_cspline))
    throw Error("spline: " + std::to_string(x_.size()) + " points, at least " +
                std::to_string(gsl_interp_type_min_size(gsl_interp_cspline)) + " needed");
  for (std::size_t i = 0; i < x_.size(); ++i)
    if (!std::isfinite(x_[i]) || !std::isfinite(y_[i]))
      throw Error("spline: point " + std::to_string(i) + " is not finite");
  for (std::size_t i = 1; i < x_.size(); ++i)
    if (!(x_[i - 1] < x_[i]))
      throw Error("spline: x not strictly ascending at " + formatNumber(x_[i - 1]) + ", " + formatNumber(x_[i]));
  build();
}

NaturalSpline::NaturalSpline(const NaturalSpline& other) : x_(other.x_), y_(other.y_) {
  if (other.interp_) build();
}

NaturalSpline& NaturalSpline::operator=(const NaturalSpline& other) {
  if (this != &other) {
    NaturalSpline copy(other);
    *this = std::move(copy);
  }
  return *this;
}

void NaturalSpline::build() {
  interp_.reset(gsl_interp_alloc(gsl_interp_cspline, x_.size()));
  if (!interp_) throw Error("spline: GSL could not allocate " + std::to_string(x_.size()) + " points");
  // The constructor checked the points, so GSL's own checks cannot fail here.
  if (gsl_interp_init(interp_.get(), x_.data(), y_.data(), x_.size()) != GSL_SUCCESS)
    throw Error("spline: GSL rejected the points");
}

void NaturalSpline::requireInRange(double x, const char* what) const {
  if (x_.empty() || !std::isfinite(x) || x < x_.front() || x > x_.back())
    throw Error(std::string("spline ") + what + " at " + formatNumber(x) + ", outside " +
                (x_.empty() ? std::string("an empty spline")
                            : "[" + formatNumber(x_.front()) + ", " + formatNumber(x_.back()) + "]"));
}

void NaturalSpline::requireInterval(std::size_t interval) const {
  if (x_.size() < 2 || interval > x_.size() - 2)
    throw Error("spline: no interval " + std::to_string(interval) + " among " +
                std::to_string(x_.empty() ? 0 : x_.size() - 1));
}

double NaturalSpline::value(double x) const {
  requireInRange(x, "value");
  return gsl_interp_eval(interp_.get(), x_.data(), y_.data(), x, nullptr);
}

double NaturalSpline::derivative(double x) const {
  requireInRange(x, "derivative");
  return gsl_interp_eval_deriv(interp_.get(), x_.data(), y_.data(), x, nullptr);
}

std::vector<double> NaturalSpline::stationaryPointsIn(std::size_t interval) const {
  requireInterval(interval);
  double lo = x_[interval];
  double width = x_[interval + 1] - lo;
  // With t = x - lo the derivative is b + m t + a t^2: b the slope at lo, m the second derivative there,
  // a half the (constant) third derivative of the piece.
  double b = gsl_interp_eval_deriv(interp_.get(), x_.data(), y_.data(), lo, nullptr);
  double m = gsl_interp_eval_deriv2(interp_.get(), x_.data(), y_.data(), lo, nullptr);
  double mHi = gsl_interp_eval_deriv2(interp_.get(), x_.data(), y_.data(), x_[interval + 1], nullptr);
  double a = (mHi - m) / (2 * width);

  std::vector<double> roots;
  if (a == 0) {
    if (m != 0) roots.push_back(-b / m);
  } else {
    double discriminant = m * m - 4 * a * b;
    if (discriminant >= 0) {
      // The form without cancellation: q = -(m + sign(m) sqrt(D)) / 2, roots q / a and b / q.
      double q = -0.5 * (m + std::copysign(std::sqrt(discriminant), m));
      roots.push_back(q / a);
      if (q != 0) roots.push_back(b / q);
    }
  }

  std::vector<double> points;
  for (double t : roots)
    if (t > 0 && t < width) points.push_back(lo + t);
  std::sort(points.begin(), points.end());
  points.erase(std::unique(points.begin(), points.end()), points.end());
  return points;
}

NaturalSpline::Extreme NaturalSpline::minimumIn(std::size_t interval) const {
  std::vector<double> candidates = stationaryPointsIn(interval);
  candidates.push_back(x_[interval + 1]);
  Extreme best{x_[interval], value(x_[interval])};
  for (double x : candidates) {
    double y = value(x);
    if (y < best.y) best = {x, y};
  }
  return best;
}

}  // namespace rovit
