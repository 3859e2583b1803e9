#pragma once

#include <filesystem>
#include <string>

#include "kit/kit.hpp"
#include "liberty/library_reader.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

struct LeakageVerdict {
  double written = 0;    // W
  double bench = 0;      // W
  double errorPct = 0;   // bench against written
  bool pass = false;
};

// The bench power against the written one, within pct percent of the written value. Throws Error
// where either power is not finite and positive or pct is not positive.
LeakageVerdict judgeLeakage(double written, double bench, double pct);

// The value of the one leakage_power group of the cell whose when is exactly when, in W by the
// library's leakage_power_unit. Throws Error on no such group or more than one, a value that is
// missing, garbled or not positive, and a unit it cannot read.
double writtenLeakage(const LibertyLibrary& library, const std::string& cell, const std::string& when);

int runLeakageCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                    const std::filesystem::path& build);

}  // namespace rovit
