#include "analysis/extremes.hpp"

#include <cmath>

#include "common/error.hpp"

namespace rovit {

namespace {

template <typename Better>
std::size_t pickFirst(const std::vector<double>& values, Better better, const char* what) {
  if (values.empty()) throw Error(std::string(what) + " of an empty list");
  for (double value : values)
    if (!std::isfinite(value)) throw Error(std::string(what) + " of a list with a value that is not finite");

  std::size_t best = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (better(values[i], values[best])) best = i;
  return best;
}

}  // namespace

std::size_t argmin(const std::vector<double>& values) {
  return pickFirst(values, [](double a, double b) { return a < b; }, "least value");
}

std::size_t argmax(const std::vector<double>& values) {
  return pickFirst(values, [](double a, double b) { return a > b; }, "greatest value");
}

}  // namespace rovit
