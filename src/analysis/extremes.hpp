#pragma once

#include <cstddef>
#include <vector>

namespace rovit {

// Index of the least and of the greatest value; the first index on equal values.
// Throw Error on an empty input or a value that is not finite.
std::size_t argmin(const std::vector<double>& values);
std::size_t argmax(const std::vector<double>& values);

}  // namespace rovit
