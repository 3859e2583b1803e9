#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "pool/cache.hpp"
#include "pool/pool.hpp"
#include "pool/retry.hpp"

using rovit::Cache;
using rovit::Job;
using rovit::JobResult;
using rovit::Pool;
using rovit::PoolOptions;

namespace {

namespace fs = std::filesystem;

fs::path freshFolder(const std::string& name) {
  auto folder = fs::path(testing::TempDir()) / ("rovit_pool_" + name);
  fs::remove_all(folder);
  return folder;
}

// Folders are nested below missing parents to check that the pool creates them.
PoolOptions optionsIn(const fs::path& folder) {
  PoolOptions options;
  options.workers = 2;
  options.runRoot = folder / "build" / "runs";
  options.cacheRoot = folder / "build" / "cache";
  options.failedRoot = folder / "build" / "failed";
  options.spiceinit = folder / "spiceinit";
  options.pdkRoot = folder / "kit";
  options.progress = false;
  fs::create_directories(folder);
  std::ofstream(options.spiceinit) << "* no kit models needed\n";
  return options;
}

Job rcJob(double kiloOhms, const std::string& extraMeasure = "") {
  std::ostringstream deck;
  deck << "* rc delay " << kiloOhms << "k\n"
       << "vin a 0 pwl(0 0 1n 0 1.01n 1)\n"
       << "r1 a y " << kiloOhms << "k\n"
       << "c1 y 0 1p\n"
       << ".tran 5p 12n\n"
       << ".meas tran t_half trig v(a) val=0.5 rise=1 targ v(y) val=0.5 rise=1\n"
       << extraMeasure
       << ".control\nset num_threads=1\n.endc\n.end\n";
  Job job;
  job.label = "rc " + std::to_string(kiloOhms) + "k";
  job.deck = deck.str();
  job.expected = {"t_half"};
  return job;
}

// A stand-in for ngspice that prints the deck as its own output and ends with the given command.
fs::path fakeNgspice(const fs::path& folder, const std::string& ending) {
  auto path = folder / "fake-ngspice";
  std::ofstream(path) << "#!/bin/sh\n"
                      << "echo run >> '" << (folder / "runs.txt").string() << "'\n"
                      << "cat \"$2\"\n"
                      << ending << "\n";
  fs::permissions(path, fs::perms::owner_all);
  return path;
}

// Options for runs of the real kit: its .spiceinit, PDK_ROOT and the model section files
PoolOptions kitOptionsIn(const fs::path& folder, const char* pdkRoot) {
  auto options = optionsIn(folder);
  auto kit = rovit::Kit::open(pdkRoot);
  options.pdkRoot = pdkRoot;
  options.spiceinit = kit.spiceinit();
  options.runFiles = rovit::modelSectionFiles(kit);
  return options;
}

// The hand-written sg13g2_inv_1 deck with its two delays
Job cleanInverterJob(const std::string& label) {
  return Job{label, rovit::readFile(std::string(ROVIT_CASES_DIR) + "/ngspice/clean.sp"), {"delay_fall", "delay_rise"}, ""};
}

Job textJob(const std::string& label, const std::string& output, std::vector<std::string> expected) {
  return Job{label, output, std::move(expected), ""};
}

int countLines(const std::string& text) {
  int lines = 0;
  for (char c : text)
    if (c == '\n') ++lines;
  return lines;
}

}  // namespace

// ORDER AND CACHE
TEST(Pool, TwoWorkersKeepJobOrderAndSecondRunHitsCache) {
  auto folder = freshFolder("order");
  auto options = optionsIn(folder);
  std::vector<double> resistances = {4, 1, 3, 0.5, 2};
  std::vector<Job> jobs;
  for (double kiloOhms : resistances) jobs.push_back(rcJob(kiloOhms));

  auto first = Pool(options).run(jobs);
  ASSERT_EQ(first.size(), jobs.size());
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    ASSERT_TRUE(first[i].ok) << rovit::describeFailures(jobs, first);
    EXPECT_FALSE(first[i].cacheHit);
    double expected = resistances[i] * 1e3 * 1e-12 * std::log(2.0);
    EXPECT_NEAR(first[i].values.at("t_half"), expected, 0.02 * expected) << jobs[i].label;
  }
  EXPECT_TRUE(fs::exists(options.runRoot / "worker-0" / ".spiceinit"));
  EXPECT_TRUE(fs::exists(options.runRoot / "worker-1" / ".spiceinit"));
  EXPECT_FALSE(fs::exists(options.runRoot / "worker-2"));
  EXPECT_EQ(rovit::describeFailures(jobs, first), "");

  auto second = Pool(options).run(jobs);
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    EXPECT_TRUE(second[i].ok);
    EXPECT_TRUE(second[i].cacheHit);
    EXPECT_EQ(second[i].values, first[i].values) << jobs[i].label;
  }
}

TEST(Pool, KitInverterUsesSpiceinitAndPdkVariables) {
  const char* pdkRoot = std::getenv("PDK_ROOT");
  ASSERT_NE(pdkRoot, nullptr) << "PDK_ROOT is not set";
  auto options = kitOptionsIn(freshFolder("kit"), pdkRoot);
  auto job = cleanInverterJob("sg13g2_inv_1 clean");

  auto results = Pool(options).run({job});
  ASSERT_TRUE(results[0].ok) << rovit::describeFailures({job}, results);
  EXPECT_NEAR(results[0].values.at("delay_fall"), 3.250223e-11, 1e-14);
  EXPECT_NEAR(results[0].values.at("delay_rise"), 3.589720e-11, 1e-14);
}

// The section file that the decks include in place of the .lib line gives the same measures to
// every printed digit as the .lib line (design review N20)
TEST(Pool, ModelSectionFileMatchesLibLine) {
  const char* pdkRoot = std::getenv("PDK_ROOT");
  ASSERT_NE(pdkRoot, nullptr) << "PDK_ROOT is not set";
  auto options = kitOptionsIn(freshFolder("section"), pdkRoot);

  auto byLib = cleanInverterJob("sg13g2_inv_1 by .lib");
  auto bySection = cleanInverterJob("sg13g2_inv_1 by the section file");
  auto at = bySection.deck.find(".lib cornerMOSlv.lib mos_tt\n");
  ASSERT_NE(at, std::string::npos);
  bySection.deck.replace(at, std::string(".lib cornerMOSlv.lib mos_tt").size(), ".include mos_tt.lib");

  auto results = Pool(options).run({byLib, bySection});
  ASSERT_TRUE(results[0].ok && results[1].ok) << rovit::describeFailures({byLib, bySection}, results);
  EXPECT_EQ(results[1].values, results[0].values);
  EXPECT_NEAR(results[1].values.at("delay_fall"), 3.250223e-11, 1e-14);
}

// FAILURES
TEST(Pool, FailingDeckIsKeptAndCachesNothing) {
  auto folder = freshFolder("failing");
  auto options = optionsIn(folder);
  auto bad = rcJob(2, ".meas tran t_never when v(y)=2 rise=1\n");
  bad.expected = {"t_half", "t_never"};
  std::vector<Job> jobs = {rcJob(1), bad, rcJob(3)};

  auto results = Pool(options).run(jobs);
  EXPECT_TRUE(results[0].ok);
  EXPECT_TRUE(results[2].ok);

  const auto& failed = results[1];
  auto key = Cache::keyOf(bad.deck);
  EXPECT_FALSE(failed.ok);
  EXPECT_FALSE(failed.cacheHit);
  EXPECT_TRUE(failed.values.empty());
  EXPECT_EQ(failed.failedMeasures, std::vector<std::string>{"t_never"});
  EXPECT_EQ(failed.deckPath, fs::absolute(options.failedRoot) / (key + ".sp"));
  EXPECT_EQ(rovit::readFile(failed.deckPath), bad.deck);
  EXPECT_TRUE(fs::exists(fs::absolute(options.failedRoot) / (key + ".log")));
  EXPECT_NE(failed.logTail.find("t_half"), std::string::npos) << failed.logTail;
  EXPECT_NE(failed.logTail.find("t_never"), std::string::npos) << failed.logTail;
  EXPECT_EQ(failed.logTail.find("DRAM"), std::string::npos) << failed.logTail;
  EXPECT_NE(failed.logTail.find("stderr:"), std::string::npos) << failed.logTail;
  EXPECT_LE(countLines(failed.logTail), 31) << failed.logTail;

  Cache cache(options.cacheRoot);
  EXPECT_FALSE(cache.get(key, Cache::titleOf(bad.deck)).has_value());
  EXPECT_TRUE(cache.get(Cache::keyOf(jobs[0].deck), Cache::titleOf(jobs[0].deck)).has_value());

  auto report = rovit::describeFailures(jobs, results);
  EXPECT_NE(report.find(bad.label), std::string::npos) << report;
  EXPECT_NE(report.find(failed.deckPath.string()), std::string::npos) << report;
  EXPECT_NE(report.find("t_never"), std::string::npos) << report;
  EXPECT_NE(report.find("log tail"), std::string::npos) << report;
  EXPECT_EQ(report.find(jobs[0].label + "\n"), std::string::npos) << report;

  auto again = Pool(options).run(jobs);
  EXPECT_TRUE(again[0].cacheHit);
  EXPECT_FALSE(again[1].ok);
  EXPECT_FALSE(again[1].cacheHit);
}

TEST(Pool, MissingNgspiceFailsEveryJobWithoutThrowing) {
  auto folder = freshFolder("no_ngspice");
  auto options = optionsIn(folder);
  options.ngspice = "rovit-missing-ngspice";
  std::vector<Job> jobs = {rcJob(1), rcJob(2), rcJob(3)};

  std::vector<JobResult> results;
  ASSERT_NO_THROW(results = Pool(options).run(jobs));
  Cache cache(options.cacheRoot);
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    EXPECT_FALSE(results[i].ok);
    ASSERT_FALSE(results[i].problems.empty());
    EXPECT_NE(results[i].problems[0].find("rovit-missing-ngspice was not found on PATH"), std::string::npos)
        << results[i].problems[0];
    EXPECT_TRUE(fs::exists(results[i].deckPath));
    EXPECT_FALSE(cache.get(Cache::keyOf(jobs[i].deck), Cache::titleOf(jobs[i].deck)).has_value());
  }
}

TEST(Pool, NonZeroExitFailsCleanOutput) {
  auto folder = freshFolder("exit_status");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 3").string();
  auto job = textJob("exit 3", "t_out = 1.5e-10\n", {"t_out"});

  auto results = Pool(options).run({job});
  EXPECT_FALSE(results[0].ok);
  ASSERT_EQ(results[0].problems.size(), 1u);
  EXPECT_NE(results[0].problems[0].find("status 3"), std::string::npos) << results[0].problems[0];
  EXPECT_EQ(results[0].logTail, "t_out = 1.5e-10\n");
  EXPECT_FALSE(Cache(options.cacheRoot).get(Cache::keyOf(job.deck), Cache::titleOf(job.deck)).has_value());
}

TEST(Pool, KilledProcessFails) {
  auto folder = freshFolder("killed");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "kill -9 $$").string();
  auto job = textJob("killed", "t_out = 1.5e-10\n", {"t_out"});

  auto results = Pool(options).run({job});
  EXPECT_FALSE(results[0].ok);
  ASSERT_EQ(results[0].problems.size(), 1u);
  EXPECT_NE(results[0].problems[0].find("killed by SIGKILL (signal 9)"), std::string::npos) << results[0].problems[0];
  EXPECT_FALSE(Cache(options.cacheRoot).get(Cache::keyOf(job.deck), Cache::titleOf(job.deck)).has_value());
}

TEST(Pool, LogTailKeepsLastFifteenLines) {
  auto folder = freshFolder("tail");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 1").string();
  std::string output;
  for (int line = 1; line <= 16; ++line) output += "line " + std::to_string(line) + "\n";
  auto results = Pool(options).run({textJob("tail", output + "\n\n", {})});

  EXPECT_FALSE(results[0].ok);
  EXPECT_EQ(countLines(results[0].logTail), 15);
  EXPECT_EQ(results[0].logTail.rfind("line 2\n", 0), 0u) << results[0].logTail;
  EXPECT_NE(results[0].logTail.find("line 16\n"), std::string::npos);
}

// ENVIRONMENT AND SETUP
TEST(Pool, ChildSeesKitVariablesAndSpiceinit) {
  auto folder = freshFolder("environment");
  auto options = optionsIn(folder);
  auto checks = "[ \"$PDK\" = ihp-sg13g2 ] && echo 'pdk_ok = 1'\n"
                "[ \"$PDK_ROOT\" = '" + fs::absolute(options.pdkRoot).string() + "' ] && echo 'root_ok = 1'\n"
                "[ \"$OMP_NUM_THREADS\" = 1 ] && echo 'threads_ok = 1'\n"
                "cmp -s .spiceinit '" + options.spiceinit.string() + "' && echo 'init_ok = 1'\n"
                "[ \"$(cat mos_tt.lib)\" = '* section tt' ] && echo 'section_ok = 1'\n"
                "[ \"$1\" = -b ] && [ \"$2\" = deck.sp ] && echo 'args_ok = 1'\n"
                "exit 0";
  options.ngspice = fakeNgspice(folder, checks).string();
  options.runFiles = {{"mos_tt.lib", "* section tt\n"}};

  auto results = Pool(options).run(
      {textJob("environment", "* probe\n", {"pdk_ok", "root_ok", "threads_ok", "init_ok", "section_ok", "args_ok"})});
  EXPECT_TRUE(results[0].ok) << rovit::describeFailures({textJob("environment", "", {})}, results);
}

// A deck reads the files beside it, so a run with other file text must not take its cache entry
TEST(Pool, OtherRunFilesMissTheCache) {
  auto folder = freshFolder("run_files");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "echo \"t_out = $(cat mos_tt.lib)\"").string();
  options.runFiles = {{"mos_tt.lib", "1e-10"}};
  auto job = textJob("reads its section", "* reads mos_tt.lib\n", {"t_out"});
  auto first = Pool(options).run({job});
  ASSERT_TRUE(first[0].ok) << rovit::describeFailures({job}, first);
  EXPECT_FALSE(first[0].cacheHit);
  EXPECT_TRUE(Pool(options).run({job})[0].cacheHit);

  options.runFiles = {{"mos_tt.lib", "2e-10"}};
  auto other = Pool(options).run({job});
  ASSERT_TRUE(other[0].ok) << rovit::describeFailures({job}, other);
  EXPECT_FALSE(other[0].cacheHit);
  EXPECT_DOUBLE_EQ(other[0].values.at("t_out"), 2e-10);
}

TEST(Pool, IdenticalDecksRunOnce) {
  auto folder = freshFolder("identical");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 0").string();
  std::vector<Job> jobs = {textJob("first", "t_out = 1e-10\n", {"t_out"}), textJob("other", "t_out = 2e-10\n", {"t_out"}),
                           textJob("copy", "t_out = 1e-10\n", {"t_out"})};

  auto results = Pool(options).run(jobs);
  ASSERT_TRUE(results[0].ok && results[1].ok && results[2].ok);
  EXPECT_EQ(results[2].values, results[0].values);
  EXPECT_EQ(countLines(rovit::readFile(folder / "runs.txt")), 2);
}

TEST(Pool, ProgressLinesEveryFivePercentAndAtTheEnd) {
  auto folder = freshFolder("progress");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 0").string();
  options.progress = true;
  options.stage = "arcs";
  std::vector<Job> jobs;
  for (int i = 0; i < 40; ++i) jobs.push_back(textJob("job", "t_out = " + std::to_string(i + 1) + "e-12\n", {"t_out"}));
  jobs[7].deck = "t_out = nan\n";

  testing::internal::CaptureStderr();
  Pool(options).run(jobs);
  auto firstLines = testing::internal::GetCapturedStderr();
  EXPECT_EQ(countLines(firstLines), 21) << firstLines;
  EXPECT_NE(firstLines.find("arcs: 40 ngspice runs took "), std::string::npos) << firstLines;
  EXPECT_NE(firstLines.find("arcs: 2/40 jobs, 0 cached, "), std::string::npos) << firstLines;
  EXPECT_NE(firstLines.find("arcs: 40/40 jobs, 0 cached, 1 failed\n"), std::string::npos) << firstLines;

  testing::internal::CaptureStderr();
  Pool(options).run(jobs);
  auto secondLines = testing::internal::GetCapturedStderr();
  EXPECT_NE(secondLines.find("arcs: 40/40 jobs, 39 cached, 1 failed\n"), std::string::npos) << secondLines;
}

TEST(Pool, SetupFaultsThrow) {
  auto folder = freshFolder("setup");
  auto options = optionsIn(folder);
  std::vector<Job> jobs = {rcJob(1)};

  auto noSpiceinit = options;
  noSpiceinit.spiceinit = folder / "absent";
  EXPECT_THROW(Pool(noSpiceinit).run(jobs), rovit::Error);

  std::ofstream(folder / "plain") << "not a folder\n";
  auto blockedRuns = options;
  blockedRuns.runRoot = folder / "plain" / "runs";
  EXPECT_THROW(Pool(blockedRuns).run(jobs), rovit::Error);

  auto noWorkers = options;
  noWorkers.workers = 0;
  EXPECT_THROW(Pool(noWorkers).run(jobs), rovit::Error);
}

TEST(Pool, EmptyJobListAndMoreWorkersThanJobs) {
  auto folder = freshFolder("small");
  auto options = optionsIn(folder);
  EXPECT_TRUE(Pool(options).run({}).empty());

  options.workers = 4;
  auto results = Pool(options).run({rcJob(1)});
  EXPECT_TRUE(results[0].ok);
  EXPECT_FALSE(fs::exists(options.runRoot / "worker-1"));
}

TEST(Pool, DescribeFailuresNeedsMatchingSizes) {
  EXPECT_THROW(rovit::describeFailures({rcJob(1)}, {}), rovit::Error);
  EXPECT_EQ(rovit::describeFailures({}, {}), "");
}

TEST(Pool, StderrNoteInsideAMeasurementLineIsHarmless) {
  // ngspice writes notes unbuffered to stderr while a measurement line waits in the stdout buffer
  auto folder = freshFolder("interleaved");
  auto options = optionsIn(folder);
  options.ngspice =
      fakeNgspice(folder, "printf 't_out = '; echo 'Note: Starting dynamic gmin stepping' 1>&2; printf '1e-10\\n'")
          .string();
  auto results = Pool(options).run({textJob("interleaved", "", {"t_out"})});
  ASSERT_TRUE(results[0].ok) << results[0].logTail;
  EXPECT_DOUBLE_EQ(results[0].values.at("t_out"), 1e-10);
}

// CACHE ENTRIES THAT CANNOT BE TRUSTED
TEST(Pool, EntryOfAnotherDeckIsRerunAndReplaced) {
  auto folder = freshFolder("swapped_entry");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 0").string();
  std::vector<Job> jobs = {textJob("first", "t_out = 1e-10\n", {"t_out"}), textJob("second", "t_out = 2e-10\n", {"t_out"})};
  Pool(options).run(jobs);

  Cache cache(options.cacheRoot);
  auto firstEntry = cache.entryPath(Cache::keyOf(jobs[0].deck));
  auto secondEntry = cache.entryPath(Cache::keyOf(jobs[1].deck));
  fs::copy_file(firstEntry, secondEntry, fs::copy_options::overwrite_existing);

  testing::internal::CaptureStderr();
  auto results = Pool(options).run(jobs);
  auto said = testing::internal::GetCapturedStderr();
  ASSERT_TRUE(results[0].ok && results[1].ok);
  EXPECT_TRUE(results[0].cacheHit);
  EXPECT_FALSE(results[1].cacheHit);
  EXPECT_DOUBLE_EQ(results[1].values.at("t_out"), 2e-10);
  EXPECT_NE(said.find(secondEntry.string() + " rejected"), std::string::npos) << said;
  EXPECT_NE(said.find("running second again"), std::string::npos) << said;
  EXPECT_EQ(countLines(rovit::readFile(folder / "runs.txt")), 3);
  auto replaced = cache.get(Cache::keyOf(jobs[1].deck), Cache::titleOf(jobs[1].deck));
  ASSERT_TRUE(replaced.has_value());
  EXPECT_DOUBLE_EQ(replaced->at("t_out"), 2e-10);
}

TEST(Pool, DamagedEntryIsRerunRatherThanStopping) {
  auto folder = freshFolder("damaged_entry");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 0").string();
  auto job = textJob("only", "t_out = 1e-10\n", {"t_out"});
  Pool(options).run({job});
  auto entry = Cache(options.cacheRoot).entryPath(Cache::keyOf(job.deck));
  auto text = rovit::readFile(entry);
  std::ofstream(entry, std::ios::trunc) << text.substr(0, text.size() - 3);

  testing::internal::CaptureStderr();
  std::vector<JobResult> results;
  ASSERT_NO_THROW(results = Pool(options).run({job}));
  auto said = testing::internal::GetCapturedStderr();
  ASSERT_TRUE(results[0].ok);
  EXPECT_FALSE(results[0].cacheHit);
  EXPECT_NE(said.find("rejected"), std::string::npos) << said;
  EXPECT_EQ(rovit::readFile(entry), text);
}

TEST(Pool, EntryLackingAMeasureIsRerun) {
  auto folder = freshFolder("short_entry");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "exit 0").string();
  auto job = textJob("pair", "t_out = 1e-10\nt_two = 2e-10\n", {"t_out"});
  Pool(options).run({job});
  job.expected = {"t_out", "t_two"};
  Cache(options.cacheRoot).put(Cache::keyOf(job.deck), Cache::titleOf(job.deck), {{"t_out", 1e-10}});

  testing::internal::CaptureStderr();
  auto results = Pool(options).run({job});
  auto said = testing::internal::GetCapturedStderr();
  ASSERT_TRUE(results[0].ok);
  EXPECT_FALSE(results[0].cacheHit);
  EXPECT_DOUBLE_EQ(results[0].values.at("t_two"), 2e-10);
  EXPECT_NE(said.find("lacks a measure of pair"), std::string::npos) << said;
}

// CPU TIME
TEST(Pool, RunsReportTheirCpuAndCacheHitsNone) {
  auto folder = freshFolder("cpu");
  auto options = optionsIn(folder);
  options.ngspice = fakeNgspice(folder, "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done").string();
  auto job = textJob("busy", "t_out = 1e-10\n", {"t_out"});
  auto first = Pool(options).run({job});
  ASSERT_TRUE(first[0].ok);
  EXPECT_GT(first[0].cpuSeconds, 0.05);
  auto second = Pool(options).run({job});
  ASSERT_TRUE(second[0].cacheHit);
  EXPECT_EQ(second[0].cpuSeconds, 0);
}

// RETRIES
// Each attempt halves the resistor, as a longer window would let an output settle; the read
// refuses a half-swing time above 1 ns, which the fourth deck (1k, 0.69 ns) is the first to meet.
TEST(Retries, LastAttemptAtTheLimitPassesAndOneMoreIsNeverRun) {
  for (int limit : {3, 2}) {
    auto folder = freshFolder("retries_" + std::to_string(limit));
    Pool pool(optionsIn(folder));
    int built = 0;
    int passedAt = -1;
    auto build = [&](std::size_t, int attempt) {
      ++built;
      auto job = rcJob(8.0 / (1 << attempt));
      job.label += " attempt " + std::to_string(attempt);
      return job;
    };
    int attempt = 0;
    auto read = [&](std::size_t, const JobResult& result) {
      if (result.values.at("t_half") > 1e-9) throw rovit::Error("unsettled at attempt " + std::to_string(attempt++));
      passedAt = attempt;
    };
    auto never = [](const std::vector<std::string>&) { return false; };
    if (limit == 3) {
      EXPECT_NO_THROW(rovit::runWithRetries(pool, 1, limit, build, read, never, "rc runs"));
      EXPECT_EQ(passedAt, 3);
      EXPECT_EQ(built, 4);
    } else {
      try {
        rovit::runWithRetries(pool, 1, limit, build, read, never, "rc runs");
        ADD_FAILURE() << "a deck that never settled within the limit passed";
      } catch (const rovit::Error& error) {
        EXPECT_NE(std::string(error.what()).find("rc runs failed"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("unsettled at attempt 2"), std::string::npos) << error.what();
      }
      EXPECT_EQ(built, 3);
      EXPECT_EQ(passedAt, -1);
    }
  }
}
