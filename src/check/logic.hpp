#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "deck/logic_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/function.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// Output levels as shares of the supply, the rule of signoff's logic check
constexpr double kLogicHighShare = 0.9;   // a 1 settles at or above
constexpr double kLogicLowShare = 0.1;    // a 0 settles at or below

struct LogicMismatch {
  LogicProbe probe;
  double volts = 0;
  bool gives = false;    // what the function gives in the probe's state
};

// Every probe whose voltage is not the function's level, in the order of the probes.
// Throws Error on a probe without a voltage, a voltage that is not finite or lies more than
// 10% of the supply beyond a rail, or a supply that is not positive.
std::vector<LogicMismatch> judgeCellLogic(const std::vector<LogicProbe>& probes,
                                          const std::map<std::string, double>& volts, const BoolFunction& function,
                                          double vdd);

// One deck: a cell at one process and supply, with every temperature to check there
struct LogicPoint {
  StudyCell cell;
  std::string process;
  double vdd = 0;
  std::vector<double> temps;   // ascending
};

// Every characterised cell at each (process, vdd) of the study's corners with those corners'
// temperatures, and every swept cell at each sweep process and supply at -40 and 125 C. A cell
// that is both shares one point per process and supply.
std::vector<LogicPoint> cellLogicPoints(const Study& study);

// Runs every point's deck in one pool batch. Throws Error with the failures of any job that
// failed, and on the first point whose outputs do not follow its cell's function, naming the
// study file, the cell, the point, the input state and the voltage.
void requireCellLogic(const std::filesystem::path& studyFile, const std::vector<LogicPoint>& points, const Kit& kit,
                      const PoolOptions& options, const std::filesystem::path& decks);
void requireCellLogic(const Study& study, const Kit& kit, const PoolOptions& options,
                      const std::filesystem::path& decks);

}  // namespace rovit
