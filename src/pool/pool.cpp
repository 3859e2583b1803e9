#include "pool/pool.hpp"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <mutex>
#include <optional>
#include <sstream>
#include <system_error>
#include <thread>
#include <unistd.h>
#include <utility>

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"
#include "pool/cache.hpp"
#include "pool/measure_parser.hpp"

namespace rovit {

namespace {

constexpr int kTailLines = 15;

struct Launch {
  bool started = false;
  std::string problem;  // empty when ngspice ran and exited with status 0
  double cpuSeconds = 0;
};

// The two streams go to separate files because ngspice's unbuffered stderr notes otherwise land
// in the middle of buffered measurement lines.
Launch runNgspice(const std::string& program, const std::filesystem::path& folder,
                  const std::filesystem::path& pdkRoot) {
  ProgramRun run;
  run.arguments = {program, "-b", "deck.sp"};
  run.folder = folder;
  run.variables = {{"PDK", "ihp-sg13g2"}, {"PDK_ROOT", pdkRoot.string()}, {"OMP_NUM_THREADS", "1"}};
  run.output = folder / "deck.out";
  run.errors = folder / "deck.err";
  run.tool = program;

  Launch launch;
  ProgramResult result;
  try {
    result = runProgram(run);
  } catch (const Error& error) {
    launch.problem = error.what();
    return launch;
  }
  launch.started = true;
  launch.cpuSeconds = result.cpuSeconds;
  if (!result.ok()) launch.problem = result.describe(program);
  return launch;
}

bool resourceSummary(const std::string& line) {
  static const std::vector<std::string> prefixes = {
      "Total analysis time", "Total elapsed time", "Total DRAM available", "DRAM currently available",
      "Maximum ngspice program size", "Current ngspice program size", "Shared ngspice pages",
      "Text (code) pages", "Stack =", "Library pages"};
  return std::any_of(prefixes.begin(), prefixes.end(),
                     [&](const std::string& prefix) { return line.compare(0, prefix.size(), prefix) == 0; });
}

// The closing resource summary of ngspice fills about 15 lines, so it is dropped before the tail is taken.
std::string logTail(const std::string& text, int count) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  while (!lines.empty() && (trim(lines.back()).empty() || resourceSummary(trim(lines.back())))) lines.pop_back();

  std::string tail;
  auto first = lines.size() > static_cast<std::size_t>(count) ? lines.size() - count : 0;
  for (auto i = first; i < lines.size(); ++i) tail += lines[i] + "\n";
  return tail;
}

void writePlain(const std::filesystem::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.flush();
  if (!out) throw Error("cannot write " + path.string());
}

void createFolder(const std::filesystem::path& path) {
  std::error_code code;
  std::filesystem::create_directories(path, code);
  if (code || !std::filesystem::is_directory(path))
    throw Error("cannot create folder " + path.string() + (code ? ": " + code.message() : ""));
}

// PROGRESS
class Progress {
 public:
  Progress(const PoolOptions& options, std::size_t total)
      : enabled_(options.progress), stage_(options.stage), total_(total),
        step_(std::max<std::size_t>(1, (total + 19) / 20)) {}

  void add(bool cached, bool failed) {
    std::lock_guard<std::mutex> lock(mutex_);
    ++done_;
    if (cached) ++cached_;
    if (failed) ++failed_;
    if (done_ - printed_ >= step_ || done_ == total_) print();
  }

 private:
  void print() {
    printed_ = done_;
    if (!enabled_) return;
    std::string prefix = stage_.empty() ? "" : stage_ + ": ";
    std::fprintf(stderr, "%s%zu/%zu jobs, %zu cached, %zu failed\n", prefix.c_str(), done_, total_, cached_, failed_);
    std::fflush(stderr);
  }

  std::mutex mutex_;
  bool enabled_;
  std::string stage_;
  std::size_t total_, step_;
  std::size_t done_ = 0, cached_ = 0, failed_ = 0, printed_ = 0;
};

struct RunContext {
  const PoolOptions& options;
  const Cache& cache;
  std::string program;
  std::filesystem::path pdkRoot;
  std::filesystem::path failedRoot;
};

JobResult runJob(const RunContext& context, const Job& job, const std::string& key,
                 const std::filesystem::path& folder) {
  JobResult result;

  // DECK AND RUN
  auto outPath = folder / "deck.out";
  auto errPath = folder / "deck.err";
  std::filesystem::remove(outPath);
  std::filesystem::remove(errPath);
  writePlain(folder / "deck.sp", job.deck);
  auto launch = runNgspice(context.program, folder, context.pdkRoot);

  // standard output first, then the error stream
  std::string out, err;
  if (std::filesystem::exists(outPath)) out = readFile(outPath);
  if (std::filesystem::exists(errPath)) err = readFile(errPath);
  std::string log = out;
  if (!log.empty() && log.back() != '\n') log += '\n';
  log += err;

  // OUTCOME
  if (launch.started) {
    auto parsed = parseNgspiceOutput(log, job.expected);
    if (!launch.problem.empty()) result.problems.push_back(launch.problem);
    result.problems.insert(result.problems.end(), parsed.problems.begin(), parsed.problems.end());
    result.failedMeasures = parsed.failedMeasures;
    result.values = parsed.values;
  } else {
    result.problems.push_back(launch.problem);
  }
  result.ok = result.problems.empty();
  result.cpuSeconds = launch.cpuSeconds;

  if (result.ok) {
    context.cache.put(key, Cache::titleOf(job.deck), result.values);
    return result;
  }

  // KEEP FAILED RUN
  result.values.clear();
  result.deckPath = context.failedRoot / (key + ".sp");
  writeFileAtomic(result.deckPath, job.deck);
  auto keptLog = context.failedRoot / (key + ".log");
  if (launch.started)
    writeFileAtomic(keptLog, log);
  else
    std::filesystem::remove(keptLog);
  result.logTail = logTail(out, kTailLines);
  auto errTail = logTail(err, kTailLines);
  if (!errTail.empty()) result.logTail += "stderr:\n" + errTail;
  return result;
}

bool coversExpected(const std::map<std::string, double>& values, const std::vector<std::string>& expected) {
  return std::all_of(expected.begin(), expected.end(), [&](const auto& name) { return values.count(name) > 0; });
}

}  // namespace

Pool::Pool(PoolOptions options) : options_(std::move(options)) {}

std::vector<JobResult> Pool::run(const std::vector<Job>& jobs) {
  if (options_.workers < 1) throw Error("pool needs at least one worker, got " + std::to_string(options_.workers));

  // FOLDERS AND SETUP
  auto runRoot = std::filesystem::absolute(options_.runRoot);
  auto failedRoot = std::filesystem::absolute(options_.failedRoot);
  createFolder(runRoot);
  createFolder(failedRoot);
  createFolder(options_.cacheRoot);
  auto spiceinit = readFile(options_.spiceinit);

  Cache cache(options_.cacheRoot);
  std::vector<JobResult> results(jobs.size());
  Progress progress(options_, jobs.size());

  // CACHE LOOKUP
  std::vector<std::string> keys(jobs.size());
  std::map<std::string, std::size_t> leaders;
  std::vector<std::size_t> pending;
  std::vector<std::vector<std::size_t>> followers;
  // The files beside each deck are read by it, so their text is part of every key.
  std::string runFilesNote;
  for (const auto& [name, text] : options_.runFiles) runFilesNote += "\n* run file " + name + "\n" + text;
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    // A hand-written deck carries no digest line, so its job names the kit and simulator here.
    auto keyed = jobs[i].keyNote.empty() ? jobs[i].deck : jobs[i].deck + "\n" + jobs[i].keyNote;
    keys[i] = Cache::keyOf(runFilesNote.empty() ? keyed : keyed + runFilesNote);
    // A rejected or short entry is rerun, and the new entry replaces it.
    std::optional<std::map<std::string, double>> hit;
    try {
      hit = cache.get(keys[i], Cache::titleOf(jobs[i].deck));
    } catch (const CacheEntryRejected& rejected) {
      std::fprintf(stderr, "%s; running %s again\n", rejected.what(), jobs[i].label.c_str());
    }
    if (hit && !coversExpected(*hit, jobs[i].expected)) {
      std::fprintf(stderr, "cache entry %s lacks a measure of %s; running it again\n",
                   cache.entryPath(keys[i]).string().c_str(), jobs[i].label.c_str());
      hit.reset();
    }
    if (hit) {
      results[i].ok = true;
      results[i].cacheHit = true;
      for (const auto& name : jobs[i].expected) results[i].values[name] = hit->at(name);
      progress.add(true, false);
      continue;
    }

    // Identical decks run once, because both would write the same cache entry and failed copy.
    auto [leader, inserted] = leaders.emplace(keys[i], pending.size());
    if (inserted) {
      pending.push_back(i);
      followers.emplace_back();
    } else {
      followers[leader->second].push_back(i);
    }
  }
  if (pending.empty()) return results;

  // WORKER FOLDERS
  std::size_t workerCount = std::min<std::size_t>(options_.workers, pending.size());
  std::vector<std::filesystem::path> folders;
  for (std::size_t w = 0; w < workerCount; ++w) {
    auto folder = runRoot / ("worker-" + std::to_string(w));
    createFolder(folder);
    writeFileAtomic(folder / ".spiceinit", spiceinit);
    for (const auto& [name, text] : options_.runFiles) writeFileAtomic(folder / name, text);
    folders.push_back(folder);
  }

  // A program named with a slash is made absolute, because ngspice starts in the worker folder.
  std::string program = options_.ngspice;
  if (program.find('/') != std::string::npos) program = std::filesystem::absolute(program).string();
  auto pdkRoot = options_.pdkRoot.empty() ? options_.pdkRoot : std::filesystem::absolute(options_.pdkRoot);
  RunContext context{options_, cache, program, pdkRoot, failedRoot};

  // WORKERS
  std::atomic<std::size_t> next{0};
  std::atomic<bool> stop{false};
  std::mutex faultMutex;
  std::exception_ptr fault;

  auto work = [&](std::size_t w) {
    while (!stop) {
      std::size_t slot = next++;
      if (slot >= pending.size()) break;
      std::size_t index = pending[slot];
      try {
        results[index] = runJob(context, jobs[index], keys[index], folders[w]);
        for (auto follower : followers[slot]) {
          results[follower] = results[index];
          progress.add(false, !results[follower].ok);
        }
        progress.add(false, !results[index].ok);
      } catch (const Error&) {
        std::lock_guard<std::mutex> lock(faultMutex);
        if (!fault) fault = std::current_exception();
        stop = true;
      } catch (const std::exception& error) {
        std::lock_guard<std::mutex> lock(faultMutex);
        if (!fault) fault = std::make_exception_ptr(Error(error.what()));
        stop = true;
      }
    }
  };

  std::vector<std::thread> threads;
  for (std::size_t w = 0; w < workerCount; ++w) threads.emplace_back(work, w);
  for (auto& thread : threads) thread.join();

  if (fault) std::rethrow_exception(fault);

  // CPU OF THE BATCH
  if (options_.progress) {
    double cpu = 0;
    for (auto index : pending) cpu += results[index].cpuSeconds;
    std::string prefix = options_.stage.empty() ? "" : options_.stage + ": ";
    std::fprintf(stderr, "%s%zu ngspice runs took %.1f s of CPU\n", prefix.c_str(), pending.size(), cpu);
  }
  return results;
}

std::string describeFailures(const std::vector<Job>& jobs, const std::vector<JobResult>& results) {
  if (jobs.size() != results.size())
    throw Error("describeFailures got " + std::to_string(jobs.size()) + " jobs and " +
                std::to_string(results.size()) + " results");

  std::string text;
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    const auto& result = results[i];
    if (result.ok) continue;

    if (!text.empty()) text += "\n";
    text += "failed: " + jobs[i].label + "\n";
    text += "  deck: " + result.deckPath.string() + "\n";
    for (const auto& problem : result.problems) text += "  problem: " + problem + "\n";
    if (!result.failedMeasures.empty()) {
      text += "  failed measures:";
      for (const auto& name : result.failedMeasures) text += " " + name;
      text += "\n";
    }
    if (!result.logTail.empty()) {
      text += "  log tail:\n";
      std::istringstream in(result.logTail);
      std::string line;
      while (std::getline(in, line)) text += "    " + line + "\n";
    }
  }
  return text;
}

}  // namespace rovit
