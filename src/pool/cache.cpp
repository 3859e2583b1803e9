#include "pool/cache.hpp"

#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "common/error.hpp"
#include "common/sha256.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

// The ERANGE that strtod sets on a subnormal result is ignored, because put writes such values too.
bool readStored(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && end == text.c_str() + text.size() && std::isfinite(value);
}

}  // namespace

Cache::Cache(std::filesystem::path root) : root_(std::move(root)) {}

std::string Cache::keyOf(const std::string& deckText) { return sha256Hex(deckText); }

std::string Cache::titleOf(const std::string& deckText) {
  auto line = deckText.substr(0, deckText.find('\n'));
  if (!line.empty() && line.back() == '\r') line.pop_back();
  return line;
}

std::filesystem::path Cache::entryPath(const std::string& key) const {
  if (key.size() < 3 || key.find_first_of("/\\. \t\n") != std::string::npos)
    throw Error("cache key '" + key + "' is not a digest");
  return root_ / key.substr(0, 2) / (key + ".meas");
}

std::optional<std::map<std::string, double>> Cache::get(const std::string& key, const std::string& title) const {
  auto path = entryPath(key);
  std::error_code code;
  if (!std::filesystem::exists(path, code)) {
    if (code) throw Error("cannot inspect cache entry " + path.string() + ": " + code.message());
    return std::nullopt;
  }

  auto text = readFile(path);
  auto damaged = [&](const std::string& why) {
    return CacheEntryRejected("cache entry " + path.string() + " rejected: " + why);
  };
  if (text.empty() || text.back() != '\n') throw damaged("does not end with a complete line");

  // RECORD OF KEY AND DECK
  std::istringstream in(text);
  std::string line;
  std::getline(in, line);
  if (line.rfind("key ", 0) != 0) throw damaged("line 1 is not the key line");
  if (line.substr(4) != key) throw damaged("it records key " + line.substr(4) + ", not its own");
  if (!std::getline(in, line) || line.rfind("title ", 0) != 0) throw damaged("line 2 is not the title line");
  if (line.substr(6) != title) throw damaged("it records deck '" + line.substr(6) + "', not '" + title + "'");

  // ENTRY LINES
  std::map<std::string, double> values;
  int lineNumber = 2;
  bool ended = false;
  while (std::getline(in, line)) {
    ++lineNumber;
    if (ended) throw damaged("text after the end line");

    auto words = splitWhitespace(line);
    if (words.size() != 2) throw damaged("line " + std::to_string(lineNumber) + " is not 'name value'");

    if (words[0] == "end") {
      std::size_t count = 0;
      try {
        std::size_t used = 0;
        count = std::stoul(words[1], &used);
        if (used != words[1].size()) throw std::invalid_argument(words[1]);
      } catch (const std::exception&) {
        throw damaged("end line count '" + words[1] + "' is not a number");
      }
      if (count != values.size())
        throw damaged("end line counts " + words[1] + " values, entry holds " + std::to_string(values.size()));
      ended = true;
      continue;
    }

    double value = 0;
    if (!readStored(words[1], value))
      throw damaged("line " + std::to_string(lineNumber) + ": cannot read '" + words[1] + "' as a number");
    if (!values.emplace(words[0], value).second) throw damaged(words[0] + " appears twice");
  }
  if (!ended) throw damaged("no end line");

  return values;
}

void Cache::put(const std::string& key, const std::string& title,
                const std::map<std::string, double>& values) const {
  if (title.find_first_of("\r\n") != std::string::npos) throw Error("deck title '" + title + "' is not one line");
  std::string text = "key " + key + "\ntitle " + title + "\n";
  char number[64];
  for (const auto& [name, value] : values) {
    if (name.empty() || name == "end" || name.find_first_of(" \t\r\n") != std::string::npos)
      throw Error("measure name '" + name + "' cannot be stored in the cache");
    if (!std::isfinite(value)) throw Error("measure " + name + " is not finite and cannot be cached");
    std::snprintf(number, sizeof number, "%.17g", value);
    text += name + " " + number + "\n";
  }
  text += "end " + std::to_string(values.size()) + "\n";

  writeFileAtomic(entryPath(key), text);
}

}  // namespace rovit
