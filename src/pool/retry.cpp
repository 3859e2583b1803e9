#include "pool/retry.hpp"

#include "common/error.hpp"

namespace rovit {

void runWithRetries(Pool& pool, std::size_t count, int maxAttempts, const std::function<Job(std::size_t, int)>& build,
                    const std::function<void(std::size_t, const JobResult&)>& read,
                    const std::function<bool(const std::vector<std::string>&)>& retryable, const std::string& what) {
  std::vector<int> attempts(count, 0);
  std::vector<std::size_t> pending(count);
  for (std::size_t i = 0; i < count; ++i) pending[i] = i;
  std::string failures;

  while (!pending.empty()) {
    std::vector<Job> jobs;
    for (auto index : pending) jobs.push_back(build(index, attempts[index]));
    auto results = pool.run(jobs);

    std::vector<std::size_t> retry;
    std::vector<Job> failedJobs;
    std::vector<JobResult> failedResults;
    for (std::size_t n = 0; n < pending.size(); ++n) {
      auto index = pending[n];
      auto& result = results[n];
      bool canRetry = attempts[index] < maxAttempts;
      if (result.ok) {
        try {
          read(index, result);
          continue;
        } catch (const Error& error) {
          if (!canRetry) {
            result.ok = false;
            result.problems.push_back(error.what());
          }
        }
      } else {
        canRetry = canRetry && retryable(result.problems);
      }
      if (canRetry) {
        ++attempts[index];
        retry.push_back(index);
      } else {
        failedJobs.push_back(jobs[n]);
        failedResults.push_back(result);
      }
    }
    failures += describeFailures(failedJobs, failedResults);
    pending = retry;
  }
  if (!failures.empty()) throw Error(what + " failed:\n" + failures);
}

}  // namespace rovit
