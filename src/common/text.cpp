#include "common/text.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "common/error.hpp"

namespace rovit {

std::string readFile(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path.string());
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) throw Error("cannot read " + path.string());
  return buffer.str();
}

void writeFileAtomic(const std::filesystem::path& path, const std::string& text) {
  if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
  auto temporary = path;
  temporary += ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw Error("cannot write " + temporary.string());
    out << text;
    out.flush();
    if (!out) throw Error("cannot write " + temporary.string());
  }
  std::error_code code;
  std::filesystem::rename(temporary, path, code);
  if (code) {
    std::filesystem::remove(temporary);
    throw Error("cannot rename " + temporary.string() + " to " + path.string() + ": " + code.message());
  }
}

std::string trim(const std::string& text) {
  const char* space = " \t\r\n";
  auto first = text.find_first_not_of(space);
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(space);
  return text.substr(first, last - first + 1);
}

std::vector<std::string> splitWhitespace(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream in(text);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

double parseNumber(const std::string& text, const std::string& what) {
  auto stripped = trim(text);
  if (stripped.empty()) throw Error(what + ": empty number");
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(stripped.c_str(), &end);
  if (errno == ERANGE || end != stripped.c_str() + stripped.size() || !std::isfinite(value))
    throw Error(what + ": cannot read '" + stripped + "' as a number");
  return value;
}

std::string formatNumber(double value, int significant) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*g", significant, value);
  return buffer;
}

std::vector<std::string> splitOn(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::size_t start = 0;
  while (true) {
    auto end = text.find(separator, start);
    parts.push_back(text.substr(start, end == std::string::npos ? std::string::npos : end - start));
    if (end == std::string::npos) break;
    start = end + 1;
  }
  return parts;
}

std::vector<std::string> splitComma(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

void readCsvRows(const std::string& text, const std::string& source, const std::string& header, std::size_t fieldCount,
                 const std::string& what,
                 const std::function<void(const std::vector<std::string>& fields, const std::string& where)>& row) {
  std::istringstream in(text);
  std::string line;
  if (!std::getline(in, line) || trim(line) != header)
    throw Error(source + ": first line is not the " + what + " header '" + header + "'");
  int number = 1;
  std::size_t rows = 0;
  while (std::getline(in, line)) {
    ++number;
    if (trim(line).empty()) continue;
    std::string where = source + ":" + std::to_string(number);
    auto fields = splitComma(trim(line));
    if (fields.size() != fieldCount)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields, " + std::to_string(fieldCount) + " expected");
    row(fields, where);
    ++rows;
  }
  if (rows == 0) throw Error(source + ": no " + what + " rows");
}

}  // namespace rovit
