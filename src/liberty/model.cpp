#include "liberty/model.hpp"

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

}  // namespace rovit
