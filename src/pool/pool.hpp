#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace rovit {

struct Job {
  std::string label;                    // for progress and failure reports, "nand3_1 A rise 0.0186"
  std::string deck;                     // full deck text
  std::vector<std::string> expected;    // measure names that must each appear once
  std::string keyNote;                  // added to the deck text for the cache key only
};

struct JobResult {
  bool ok = false;
  bool cacheHit = false;
  std::map<std::string, double> values;
  std::vector<std::string> problems;
  std::vector<std::string> failedMeasures;
  std::filesystem::path deckPath;       // the kept copy of a failed deck
  std::string logTail;                  // last lines of ngspice's output of a failed run
  double cpuSeconds = 0;                // of the ngspice run; 0 for a cache hit
};

struct PoolOptions {
  int workers = 1;
  std::filesystem::path runRoot;        // build/runs: worker-N/ below it
  std::filesystem::path cacheRoot;      // build/cache
  std::filesystem::path failedRoot;     // build/failed: decks and logs of failed jobs
  std::filesystem::path spiceinit;      // the kit's, copied into every worker folder
  std::map<std::string, std::string> runFiles;   // name and text, written beside it in every worker folder
  std::filesystem::path pdkRoot;        // set as PDK_ROOT; PDK is always ihp-sg13g2
  std::string ngspice = "ngspice";
  bool progress = true;                 // a line on stderr every few jobs
  std::string stage;                    // progress prefix
};

// Runs jobs with ngspice -b, one process per worker, each in its own run folder.
// Results come back in job order. A failed job caches nothing. run() never throws for a
// failed simulation: the caller decides, and must report every failure.
class Pool {
 public:
  explicit Pool(PoolOptions options);
  std::vector<JobResult> run(const std::vector<Job>& jobs);
  const PoolOptions& options() const { return options_; }

 private:
  PoolOptions options_;
};

// Formats every failed result with its deck path and log tail; empty when all passed
std::string describeFailures(const std::vector<Job>& jobs, const std::vector<JobResult>& results);

}  // namespace rovit
