#include "common/process.hpp"

#include <algorithm>
#include <cerrno>
#include <condition_variable>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <mutex>
#include <pthread.h>
#include <sched.h>
#include <set>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <system_error>
#include <thread>
#include <unistd.h>

#include <fmt/format.h>

#include "common/error.hpp"

extern char** environ;

namespace rovit {

namespace {

// RUNNING PROGRAMS
struct Registry {
  std::mutex mutex;
  std::condition_variable idle;
  std::set<pid_t> groups;
  bool stop = false;
};

Registry& registry() {
  static Registry instance;
  return instance;
}

constexpr int kStopSignals[] = {SIGINT, SIGTERM, SIGHUP};

std::string signalName(int number) {
  const char* abbreviation = sigabbrev_np(number);
  return abbreviation ? std::string("SIG") + abbreviation : "signal " + std::to_string(number);
}

std::vector<std::string> childEnvironment(const ProgramRun& run) {
  std::vector<std::string> entries;
  for (char** entry = environ; entry && *entry; ++entry) {
    std::string text = *entry;
    auto name = text.substr(0, text.find('='));
    bool replaced = false;
    for (const auto& [variable, value] : run.variables)
      if (variable == name) replaced = true;
    for (const auto& variable : run.removed)
      if (variable == name) replaced = true;
    if (!replaced) entries.push_back(text);
  }
  for (const auto& [variable, value] : run.variables) entries.push_back(variable + "=" + value);
  return entries;
}

std::vector<char*> pointers(std::vector<std::string>& texts) {
  std::vector<char*> out;
  for (auto& text : texts) out.push_back(text.data());
  out.push_back(nullptr);
  return out;
}

// Closes a descriptor once, on every path out of runProgram
struct Descriptor {
  int fd = -1;
  ~Descriptor() { close(); }
  void close() {
    if (fd >= 0) ::close(fd);
    fd = -1;
  }
};

}  // namespace

bool ProgramResult::ok() const { return WIFEXITED(status) && WEXITSTATUS(status) == 0; }

std::string ProgramResult::describe(const std::string& tool) const { return tool + " " + describeWaitStatus(status); }

std::string describeWaitStatus(int status) {
  if (WIFSIGNALED(status))
    return fmt::format("was killed by {} (signal {})", signalName(WTERMSIG(status)), WTERMSIG(status));
  if (!WIFEXITED(status)) return fmt::format("ended with wait status {}", status);
  int code = WEXITSTATUS(status);
  if (code == 127) return "exited with status 127, a program it calls was not found on PATH";
  if (code == 126) return "exited with status 126, a program it calls cannot be executed";
  return fmt::format("exited with status {}", code);
}

std::filesystem::path findOnPath(const std::string& program) {
  const char* path = std::getenv("PATH");
  if (!path || program.empty()) return {};
  std::string folders = path;
  std::size_t start = 0;
  while (start <= folders.size()) {
    auto end = folders.find(':', start);
    if (end == std::string::npos) end = folders.size();
    std::string folder = folders.substr(start, end - start);
    auto candidate = std::filesystem::path(folder.empty() ? "." : folder) / program;
    if (::access(candidate.c_str(), X_OK) == 0 && !std::filesystem::is_directory(candidate)) return candidate;
    start = end + 1;
  }
  return {};
}

ProgramResult runProgram(const ProgramRun& run) {
  if (run.arguments.empty() || run.arguments[0].empty()) throw Error("runProgram: no program named");
  const auto& program = run.arguments[0];
  std::string tool = run.tool.empty() ? program : run.tool;

  // PROGRAM
  std::filesystem::path executable = program;
  if (program.find('/') == std::string::npos) {
    executable = findOnPath(program);
    if (executable.empty()) throw Error(tool + " was not found on PATH");
  } else if (::access(program.c_str(), X_OK) != 0) {
    throw Error(fmt::format("{} was not found at {} or is not executable", tool, program));
  }
  executable = std::filesystem::absolute(executable);

  auto arguments = run.arguments;
  auto argv = pointers(arguments);
  auto environment = childEnvironment(run);
  auto envp = pointers(environment);

  // STREAMS
  // Files are opened before the change of folder, so relative paths name the caller's folder.
  Descriptor readEnd, writeEnd;
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);
  std::string outputPath = run.output.empty() ? "" : std::filesystem::absolute(run.output).string();
  std::string errorsPath = run.errors.empty() ? "" : std::filesystem::absolute(run.errors).string();
  if (run.output.empty()) {
    int ends[2];
    if (::pipe2(ends, O_CLOEXEC) != 0) {
      posix_spawn_file_actions_destroy(&actions);
      throw Error("cannot make a pipe for " + tool + ": " + std::strerror(errno));
    }
    readEnd.fd = ends[0];
    writeEnd.fd = ends[1];
    posix_spawn_file_actions_adddup2(&actions, writeEnd.fd, STDOUT_FILENO);
  } else {
    posix_spawn_file_actions_addopen(&actions, STDOUT_FILENO, outputPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  }
  if (!run.errors.empty())
    posix_spawn_file_actions_addopen(&actions, STDERR_FILENO, errorsPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  else
    posix_spawn_file_actions_adddup2(&actions, STDOUT_FILENO, STDERR_FILENO);
  if (!run.folder.empty()) posix_spawn_file_actions_addchdir_np(&actions, run.folder.c_str());

  // SIGNALS AND GROUP
  // The child gets a group of its own, so that a stop ends it with everything it started, and
  // the default handling of the signals that this process blocks for its watcher.
  posix_spawnattr_t attributes;
  posix_spawnattr_init(&attributes);
  sigset_t none, defaults;
  sigemptyset(&none);
  sigemptyset(&defaults);
  for (int number : kStopSignals) sigaddset(&defaults, number);
  sigaddset(&defaults, SIGPIPE);
  posix_spawnattr_setsigmask(&attributes, &none);
  posix_spawnattr_setsigdefault(&attributes, &defaults);
  posix_spawnattr_setpgroup(&attributes, 0);
  posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF | POSIX_SPAWN_SETPGROUP);

  // START
  pid_t pid = 0;
  int code = 0;
  bool stopping = false;
  auto& running = registry();
  {
    std::lock_guard<std::mutex> lock(running.mutex);
    stopping = running.stop;
    if (!stopping) {
      code = posix_spawn(&pid, executable.c_str(), &actions, &attributes, argv.data(), envp.data());
      if (code == 0) running.groups.insert(pid);
    }
  }
  posix_spawn_file_actions_destroy(&actions);
  posix_spawnattr_destroy(&attributes);
  if (stopping) throw Error(tool + " not started: a stop signal was received");
  if (code != 0) throw Error(fmt::format("cannot start {}: {}", tool, std::strerror(code)));

  // OUTPUT AND WAIT
  ProgramResult result;
  writeEnd.close();
  if (readEnd.fd >= 0) {
    char buffer[4096];
    while (true) {
      auto count = ::read(readEnd.fd, buffer, sizeof buffer);
      if (count > 0) result.captured.append(buffer, static_cast<std::size_t>(count));
      else if (count == 0 || errno != EINTR) break;
    }
  }
  int status = 0;
  pid_t waited = 0;
  struct rusage usage {};
  while ((waited = ::wait4(pid, &status, 0, &usage)) < 0 && errno == EINTR) {
  }
  {
    std::lock_guard<std::mutex> lock(running.mutex);
    running.groups.erase(pid);
  }
  running.idle.notify_all();
  if (waited < 0) throw Error(fmt::format("lost {} process {}", tool, pid));
  result.status = status;
  result.cpuSeconds = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                      static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
  return result;
}

int usableCores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
  return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

// STOP SIGNALS
void installStopSignals() {
  sigset_t set;
  sigemptyset(&set);
  for (int number : kStopSignals) sigaddset(&set, number);
  pthread_sigmask(SIG_BLOCK, &set, nullptr);

  std::thread([set] {
    int number = 0;
    while (sigwait(&set, &number) != 0) {
    }
    auto& running = registry();
    std::size_t ended = 0;
    {
      std::unique_lock<std::mutex> lock(running.mutex);
      running.stop = true;
      ended = running.groups.size();
      for (pid_t group : running.groups) ::kill(-group, SIGKILL);
      // The threads that started the programs reap them, so nothing is left behind to write.
      running.idle.wait(lock, [&] { return running.groups.empty(); });
    }
    std::fprintf(stderr, "rovit: stopped by %s, %zu running program%s ended\n", signalName(number).c_str(), ended,
                 ended == 1 ? "" : "s");
    std::fflush(stderr);
    ::_exit(128 + number);
  }).detach();
}

bool stopRequested() {
  auto& running = registry();
  std::lock_guard<std::mutex> lock(running.mutex);
  return running.stop;
}

int runningPrograms() {
  auto& running = registry();
  std::lock_guard<std::mutex> lock(running.mutex);
  return static_cast<int>(running.groups.size());
}

}  // namespace rovit
