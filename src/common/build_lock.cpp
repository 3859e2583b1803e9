#include "common/build_lock.hpp"

#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

BuildLock::BuildLock(const std::filesystem::path& folder, const std::string& command) {
  std::error_code code;
  std::filesystem::create_directories(folder, code);
  if (code || !std::filesystem::is_directory(folder))
    throw Error(fmt::format("cannot create build folder {}{}", folder.string(), code ? ": " + code.message() : ""));

  // The descriptor is closed on exec, so ngspice, OpenSTA and Yosys never hold the lock.
  auto path = folder / ".lock";
  fd_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (fd_ < 0) throw Error(fmt::format("cannot open {}: {}", path.string(), std::strerror(errno)));
  if (::flock(fd_, LOCK_EX | LOCK_NB) != 0) {
    int reason = errno;
    ::close(fd_);
    fd_ = -1;
    if (reason != EWOULDBLOCK)
      throw Error(fmt::format("cannot lock {}: {}", path.string(), std::strerror(reason)));
    std::string holder;
    for (const auto& line : splitOn(trim(readFile(path)), '\n')) holder += (holder.empty() ? "" : ", ") + line;
    throw Error(fmt::format("build folder {} is in use by another rovit run ({}); two runs would share its run "
                            "folders, so this one stops before it runs anything. Wait for that run to end, or give "
                            "this one another --build folder",
                            folder.string(), holder.empty() ? "no record yet" : holder));
  }

  // HOLDER RECORD
  auto record = fmt::format("process {}\ncommand {}\n", ::getpid(), command);
  if (::ftruncate(fd_, 0) != 0 || ::pwrite(fd_, record.data(), record.size(), 0) != static_cast<ssize_t>(record.size())) {
    int reason = errno;
    ::close(fd_);
    fd_ = -1;
    throw Error(fmt::format("cannot write {}: {}", path.string(), std::strerror(reason)));
  }
}

BuildLock::~BuildLock() {
  if (fd_ >= 0) ::close(fd_);
}

}  // namespace rovit
