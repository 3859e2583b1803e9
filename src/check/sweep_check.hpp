#pragma once

#include <filesystem>

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// Sweep consistency on build/study/sweep.csv, with the study's hand-written benches run fresh.
// Writes build/checks/sweep.txt; returns 1 on any miss.
int runSweepCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                  const std::filesystem::path& build);

}  // namespace rovit
