#pragma once

#include <stdexcept>
#include <string>

namespace rovit {

// Raised for any input that ROVIT cannot use as it stands: a missing kit file,
// an unparsable attribute, a failed simulation. Never caught to substitute a value.
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace rovit
