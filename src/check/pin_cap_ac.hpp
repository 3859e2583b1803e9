#pragma once

#include <filesystem>
#include <vector>

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// Mean of C(V) over [volts.front(), volts.back()] by the trapezoid rule, that is the charge
// over the swing divided by the swing. Throws Error on fewer than two points, unequal
// lengths, a non-ascending bias or a value that is not finite.
double meanCapacitance(const std::vector<double>& volts, const std::vector<double>& capacitances);

int runPinCapCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                   const std::filesystem::path& build);

}  // namespace rovit
