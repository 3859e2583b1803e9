#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

namespace rovit {

std::string readFile(const std::filesystem::path& path);  // throws Error when unreadable
void writeFileAtomic(const std::filesystem::path& path, const std::string& text);  // temp file, then rename
std::string trim(const std::string& text);
std::vector<std::string> splitWhitespace(const std::string& text);
std::vector<std::string> splitComma(const std::string& line);  // a trailing comma gives an empty last field
std::vector<std::string> splitOn(const std::string& text, char separator);  // every field, empty ones too; "" gives one

// Calls row with the fields and "source:line" of every non-blank line after the header.
// Error: a first line other than header, a line with another field count, no rows; what names
// the file's kind in these messages.
void readCsvRows(const std::string& text, const std::string& source, const std::string& header, std::size_t fieldCount,
                 const std::string& what,
                 const std::function<void(const std::vector<std::string>& fields, const std::string& where)>& row);
double parseNumber(const std::string& text, const std::string& what);  // whole string, finite, else Error
std::string formatNumber(double value, int significant = 6);  // shortest %g form with that precision

}  // namespace rovit
