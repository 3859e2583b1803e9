#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

#include "common/error.hpp"

namespace rovit {

// An entry that exists but cannot be trusted: damaged, or recorded for another key or deck
class CacheEntryRejected : public Error {
 public:
  using Error::Error;
};

// Measurements under the SHA-256 of the full deck text, in
// <root>/<first two hex digits>/<key>.meas: a key line, a title line (the deck's first line),
// one "name value" line each and an end line with the count
class Cache {
 public:
  explicit Cache(std::filesystem::path root);

  static std::string keyOf(const std::string& deckText);
  static std::string titleOf(const std::string& deckText);

  // nullopt when absent; throws CacheEntryRejected when an entry exists but cannot be read whole
  // or records another key or title
  std::optional<std::map<std::string, double>> get(const std::string& key, const std::string& title) const;
  // written through a temporary file and a rename
  void put(const std::string& key, const std::string& title, const std::map<std::string, double>& values) const;
  std::filesystem::path entryPath(const std::string& key) const;

 private:
  std::filesystem::path root_;
};

}  // namespace rovit
