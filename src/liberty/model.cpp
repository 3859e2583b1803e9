#include "liberty/model.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"

namespace rovit {

ArcTables slowestOf(const std::vector<StateModel>& states) {
  if (states.empty()) throw Error("no side state to take the slowest of");

  // each table on its own: a state's delay and slew can be the greatest at different points
  auto greatest = [&](Table ArcTables::*member) {
    std::vector<Table> tables;
    for (const auto& state : states) tables.push_back(state.tables.*member);
    auto winner = slowestPerPoint(tables);
    Table out = tables.front();
    for (std::size_t i = 0; i < out.values.size(); ++i)
      for (std::size_t j = 0; j < out.values[i].size(); ++j) out.values[i][j] = tables[winner[i][j]].values[i][j];
    return out;
  };

  ArcTables out;
  out.cellRise = greatest(&ArcTables::cellRise);
  out.cellFall = greatest(&ArcTables::cellFall);
  out.riseTransition = greatest(&ArcTables::riseTransition);
  out.fallTransition = greatest(&ArcTables::fallTransition);
  return out;
}

double cellLeakagePower(const CellModel& cell) {
  if (cell.leakage.empty()) throw Error(cell.cell.name + " has no leakage state");
  double sum = 0;
  for (const auto& state : cell.leakage) {
    if (!(state.power > 0) || !std::isfinite(state.power))
      throw Error(fmt::format("{}: leakage power {} W when {} is not positive", cell.cell.name, state.power, state.when));
    sum += state.power;
  }
  return sum / static_cast<double>(cell.leakage.size());
}

std::optional<double> loadReaching(const Table& table, double limit) {
  table.validate();
  std::optional<double> least;
  for (const auto& row : table.values) {
    for (std::size_t j = 0; j < row.size(); ++j) {
      if (row[j] < limit) continue;
      double load = table.index2[j];
      if (j > 0) load = table.index2[j - 1] + (limit - row[j - 1]) / (row[j] - row[j - 1]) * (table.index2[j] - table.index2[j - 1]);
      least = least ? std::min(*least, load) : load;
      break;
    }
  }
  return least;
}

double maxCapacitanceOf(const CellModel& cell) {
  if (cell.pins.empty()) throw Error(cell.cell.name + " has no input pin to read transitions from");
  if (!(cell.maxTransition > 0)) throw Error(cell.cell.name + " has no max_transition");
  double top = cell.pins.front().slowest.riseTransition.index2.back();
  double least = top;
  for (const auto& pin : cell.pins)
    for (const Table* table : {&pin.slowest.riseTransition, &pin.slowest.fallTransition}) {
      if (table->index2.back() != top) throw Error(cell.cell.name + ": transition tables differ in their load index");
      if (auto load = loadReaching(*table, cell.maxTransition)) least = std::min(least, *load);
    }
  return least;
}

}  // namespace rovit
