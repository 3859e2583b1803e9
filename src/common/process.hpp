#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace rovit {

struct ProgramRun {
  std::vector<std::string> arguments;                           // arguments[0] is looked up on PATH
  std::filesystem::path folder;                                 // working folder; empty: the current one
  std::vector<std::pair<std::string, std::string>> variables;   // set or replaced in the child's environment
  std::vector<std::string> removed;                             // taken out of the child's environment
  std::filesystem::path output;                                 // stdout; empty: captured into ProgramResult
  std::filesystem::path errors;                                 // stderr; empty: to the same place as stdout
  std::string tool;                                             // name in messages, "OpenSTA (sta)"
};

struct ProgramResult {
  int status = 0;           // as waitpid gives it
  std::string captured;     // stdout and stderr when ProgramRun::output is empty
  double cpuSeconds = 0;    // user and system time of the program and what it waited for
  bool ok() const;          // exited with status 0
  std::string describe(const std::string& tool) const;   // "OpenSTA (sta) exited with status 1"
};

// Starts the program in a process group of its own and waits for it. A stop signal ends every
// program started here. Throws Error when the program is not found or cannot start, and when a
// stop signal has been received.
ProgramResult runProgram(const ProgramRun& run);

// "exited with status 3", "was killed by SIGKILL (signal 9)", "was not found on PATH" (127)
std::string describeWaitStatus(int status);

// Path of the program that PATH gives, empty when there is none
std::filesystem::path findOnPath(const std::string& program);

// Cores this process may run on (its affinity mask), so that taskset or a container's limit
// sets the default worker count
int usableCores();

// SIGINT, SIGTERM and SIGHUP end the running programs, and the process then exits with 128 plus
// the signal number. Call first in main, before any thread starts.
void installStopSignals();
bool stopRequested();
int runningPrograms();

}  // namespace rovit
