#include "liberty/model.hpp"

#include "common/error.hpp"

namespace rovit {

ArcTables slowestOf(const std::vector<StateModel>& states) {
  if (states.empty()) throw Error("no side state to take the slowest of");
  std::vector<Table> rises, falls;
  for (const auto& state : states) {
    rises.push_back(state.tables.cellRise);
    falls.push_back(state.tables.cellFall);
  }
  auto riseWinner = slowestPerPoint(rises);
  auto fallWinner = slowestPerPoint(falls);

  ArcTables out = states.front().tables;
  for (std::size_t i = 0; i < out.cellRise.index1.size(); ++i) {
    for (std::size_t j = 0; j < out.cellRise.index2.size(); ++j) {
      const auto& rise = states[riseWinner[i][j]].tables;
      const auto& fall = states[fallWinner[i][j]].tables;
      out.cellRise.values[i][j] = rise.cellRise.values[i][j];
      out.riseTransition.values[i][j] = rise.riseTransition.values[i][j];
      out.cellFall.values[i][j] = fall.cellFall.values[i][j];
      out.fallTransition.values[i][j] = fall.fallTransition.values[i][j];
    }
  }
  return out;
}

}  // namespace rovit
