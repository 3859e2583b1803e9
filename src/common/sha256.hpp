#pragma once

#include <string>

namespace rovit {

// Lower-case hex SHA-256 of a byte string
std::string sha256Hex(const std::string& bytes);

}  // namespace rovit
