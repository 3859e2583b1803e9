#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace rovit {

std::string readFile(const std::filesystem::path& path);  // throws Error when unreadable
void writeFileAtomic(const std::filesystem::path& path, const std::string& text);  // temp file, then rename
std::string trim(const std::string& text);
std::vector<std::string> splitWhitespace(const std::string& text);
double parseNumber(const std::string& text, const std::string& what);  // whole string, finite, else Error
std::string formatNumber(double value, int significant = 6);  // shortest %g form with that precision

}  // namespace rovit
