#pragma once

#include <map>
#include <string>

namespace rovit {

// Replaces every {{name}} field of a deck template. Throws Error when a field of the
// template has no value, when a value names no field, or when a field is malformed.
std::string renderTemplate(const std::string& text, const std::map<std::string, std::string>& fields,
                           const std::string& source);

}  // namespace rovit
