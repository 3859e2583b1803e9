#pragma once

#include <string>
#include <vector>

#include "liberty/arcs.hpp"
#include "liberty/refine.hpp"
#include "liberty/table.hpp"
#include "study/study.hpp"

namespace rovit {

struct ArcTables {
  Table cellRise;
  Table cellFall;
  Table riseTransition;
  Table fallTransition;
};

struct StateModel {
  SideState state;
  ArcTables tables;
};

struct PinModel {
  std::string pin;
  std::string timingSense;
  std::vector<StateModel> states;
  ArcTables slowest;              // point by point, the side state with the greater delay
  double riseCapacitance = 0;     // library units
  double fallCapacitance = 0;
};

struct CellModel {
  StudyCell cell;
  double area = 0;
  Grid grid;
  std::vector<PinModel> pins;     // input pins in port order
  double maxCapacitance = 0;
  double maxTransition = 0;
};

struct CornerModel {
  Corner corner;
  std::vector<CellModel> cells;
};

// Slowest side state point by point: cell_rise picks the state for cell_rise and
// rise_transition, cell_fall for cell_fall and fall_transition
ArcTables slowestOf(const std::vector<StateModel>& states);

}  // namespace rovit
