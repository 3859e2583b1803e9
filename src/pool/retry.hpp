#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "pool/pool.hpp"

namespace rovit {

// Runs count decks. A deck whose job fails in a way that retryable accepts, or whose result read
// rejects with an Error, is built again with the next attempt number, up to maxAttempts more
// times. Every job that still fails is reported in one Error that starts with what.
void runWithRetries(Pool& pool, std::size_t count, int maxAttempts, const std::function<Job(std::size_t, int)>& build,
                    const std::function<void(std::size_t, const JobResult&)>& read,
                    const std::function<bool(const std::vector<std::string>&)>& retryable, const std::string& what);

}  // namespace rovit
