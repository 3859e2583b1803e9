#pragma once

#include <filesystem>
#include <string>

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// The direct runs at one reported inversion voltage
struct InversionJudgement {
  bool pass = false;
  double differencePs = 0;   // d(-40 C) - d(125 C)
  double boundPs = 0;        // the resolution times the mean of the two delays
};

// Passes when |cold - hot| is within the resolution of their mean.
// Error: a delay not positive or not finite, the resolution not positive.
InversionJudgement judgeInversionVoltage(double coldPs, double hotPs, double resolutionPct);

// Runs one chain deck at -40 C and one at 125 C at every voltage of build/study/inversion_voltage.csv
// and judges each. Every inversion cell, process and edge of the study's sweep must have a row.
// Writes build/checks/inversion_voltage.csv; returns 1 on any miss.
int runInversionCheck(const Study& study, const Kit& kit, const PoolOptions& options,
                      const std::filesystem::path& decks, const std::filesystem::path& build);

}  // namespace rovit
