#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

namespace rovit {

// Measurements under the SHA-256 of the full deck text:
// <root>/<first two hex digits>/<key>.meas, one "name value" line each
class Cache {
 public:
  explicit Cache(std::filesystem::path root);

  static std::string keyOf(const std::string& deckText);

  // nullopt when absent; throws Error when an entry exists but cannot be read whole
  std::optional<std::map<std::string, double>> get(const std::string& key) const;
  // written through a temporary file and a rename
  void put(const std::string& key, const std::map<std::string, double>& values) const;
  std::filesystem::path entryPath(const std::string& key) const;

 private:
  std::filesystem::path root_;
};

}  // namespace rovit
