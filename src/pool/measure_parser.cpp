#include "pool/measure_parser.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

namespace rovit {

namespace {

// ERROR PATTERNS
struct ErrorPattern {
  std::regex pattern;
  const char* meaning;
};

const std::vector<ErrorPattern>& errorPatterns() {
  static const auto flags = std::regex::ECMAScript | std::regex::icase;
  static const std::vector<ErrorPattern> patterns = {
      {std::regex(R"(^\s*error\s*[:,])", flags), "ngspice error"},
      {std::regex(R"(^\s*error on line\b)", flags), "netlist error"},
      {std::regex(R"(^\s*error opening\b)", flags), "file not opened"},
      {std::regex(R"(could not find a valid modelname)", flags), "unknown model"},
      {std::regex(R"(timestep too small)", flags), "timestep too small"},
      {std::regex(R"(simulation\(s\) aborted)", flags), "simulation aborted"},
      {std::regex(R"(simulation interrupted)", flags), "simulation interrupted"},
  };
  return patterns;
}

// The stdout form keeps the deck line, with or without its leading dot. The stderr form
// starts with "Error:" and must be tried before the error patterns to keep the measure name.
const std::regex& failedMeasureEcho() {
  static const std::regex pattern(R"(^\s*\.?meas(?:ure)?\s+\w+\s+([^\s=]+).*\bfailed!?\s*$)",
                                  std::regex::ECMAScript | std::regex::icase);
  return pattern;
}

const std::regex& failedMeasureError() {
  static const std::regex pattern(R"(^\s*error\s*:\s*measure\s+([^\s=]+))",
                                  std::regex::ECMAScript | std::regex::icase);
  return pattern;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool wordCharacter(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool startsWithWord(const std::string& line, const std::string& word) {
  if (line.size() < word.size() || lower(line.substr(0, word.size())) != word) return false;
  return line.size() == word.size() || !wordCharacter(line[word.size()]);
}

std::string stripLeft(const std::string& line) {
  auto first = line.find_first_not_of(" \t\r");
  return first == std::string::npos ? std::string() : line.substr(first);
}

std::string stripRight(const std::string& line) {
  auto last = line.find_last_not_of(" \t\r");
  return last == std::string::npos ? std::string() : line.substr(0, last + 1);
}

struct Reading {
  int count = 0;
  bool readable = false;
  double value = 0;
};

}  // namespace

ParsedRun parseNgspiceOutput(const std::string& output, const std::vector<std::string>& expected) {
  ParsedRun run;

  // EXPECTED NAMES
  std::vector<std::pair<std::string, std::string>> names;  // lower case, as given
  for (const auto& name : expected) {
    auto key = lower(name);
    bool listed = std::any_of(names.begin(), names.end(), [&](const auto& entry) { return entry.first == key; });
    if (!listed) names.emplace_back(key, name);
  }
  std::vector<Reading> readings(names.size());

  std::set<std::string> failedNames;
  auto noteFailed = [&](const std::string& printed, int lineNumber, const std::string& line) {
    auto key = lower(printed);
    std::string reported = key;
    for (const auto& entry : names)
      if (entry.first == key) reported = entry.second;
    if (failedNames.insert(reported).second) {
      run.failedMeasures.push_back(reported);
      run.problems.push_back("line " + std::to_string(lineNumber) + ": measure " + reported +
                             " failed: " + stripLeft(line));
    }
  };

  // LINE SCAN
  std::istringstream in(output);
  std::string raw;
  int lineNumber = 0;
  while (std::getline(in, raw)) {
    ++lineNumber;
    std::string line = stripRight(stripLeft(raw));
    if (line.empty()) continue;

    std::smatch match;
    if (std::regex_search(line, match, failedMeasureError()) ||
        std::regex_search(line, match, failedMeasureEcho())) {
      noteFailed(match[1].str(), lineNumber, line);
      continue;
    }

    if (startsWithWord(line, "warning") || startsWithWord(line, "note")) continue;

    bool isError = false;
    for (const auto& error : errorPatterns()) {
      if (std::regex_search(line, error.pattern)) {
        run.problems.push_back("line " + std::to_string(lineNumber) + ": " + error.meaning + ": " + line);
        isError = true;
        break;
      }
    }
    if (isError) continue;

    // MEASUREMENT LINES
    for (std::size_t i = 0; i < names.size(); ++i) {
      const auto& [key, given] = names[i];
      if (!startsWithWord(line, key)) continue;
      auto rest = stripLeft(line.substr(key.size()));
      if (rest.empty() || rest[0] != '=') continue;

      ++readings[i].count;
      std::istringstream fields(rest.substr(1));
      std::string token;
      fields >> token;

      errno = 0;
      char* end = nullptr;
      double value = token.empty() ? 0.0 : std::strtod(token.c_str(), &end);
      bool parsed = !token.empty() && errno != ERANGE && end == token.c_str() + token.size();
      if (!parsed && lower(token) == "failed") {
        noteFailed(key, lineNumber, line);
      } else if (!parsed) {
        run.problems.push_back("line " + std::to_string(lineNumber) + ": " + given + " has no readable value: " + line);
      } else if (!std::isfinite(value)) {
        run.problems.push_back("line " + std::to_string(lineNumber) + ": " + given + " is not finite: " + line);
      } else if (readings[i].count == 1) {
        readings[i].readable = true;
        readings[i].value = value;
      }
      break;
    }
  }

  // COMPLETENESS
  for (std::size_t i = 0; i < names.size(); ++i) {
    const auto& given = names[i].second;
    if (readings[i].count == 0 && !failedNames.count(given)) {
      run.problems.push_back("measure " + given + " is missing");
    } else if (readings[i].count > 1) {
      run.problems.push_back("measure " + given + " printed " + std::to_string(readings[i].count) + " times");
    } else if (readings[i].count == 1 && readings[i].readable) {
      run.values[given] = readings[i].value;
    }
  }

  return run;
}

}  // namespace rovit
