#pragma once

#include <filesystem>
#include <string>

namespace rovit {

// Holds <folder>/.lock for the life of the process, so that one build folder has one rovit run
// at a time. The lock file records the holder's process id and command.
class BuildLock {
 public:
  // Creates the folder; throws Error naming the holder when another process holds the lock
  BuildLock(const std::filesystem::path& folder, const std::string& command);
  ~BuildLock();
  BuildLock(const BuildLock&) = delete;
  BuildLock& operator=(const BuildLock&) = delete;

 private:
  int fd_ = -1;
};

}  // namespace rovit
