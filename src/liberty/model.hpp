#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/arcs.hpp"
#include "liberty/refine.hpp"
#include "liberty/table.hpp"
#include "liberty/waveform.hpp"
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
  ArcTables slowest;              // point by point, the greatest of each table over the side states
  double riseCapacitance = 0;     // library units
  double fallCapacitance = 0;
  SideState riseCapacitanceState; // the side state that gave each
  SideState fallCapacitanceState;
  double capacitanceLoad = 0;     // output load of that measurement, pF
};

// DC supply power of the cell in one input state
struct LeakageState {
  std::vector<std::pair<std::string, bool>> state;   // every input, in .subckt order
  std::string when;                                  // Liberty form, "A&!B"
  double power = 0;                                  // W
};

struct CellModel {
  StudyCell cell;
  double area = 0;
  Grid grid;
  std::vector<PinModel> pins;     // input pins in port order
  double maxCapacitance = 0;
  double maxTransition = 0;
  std::vector<LeakageState> leakage;   // every input state, ascending binary order
};

struct CornerModel {
  Corner corner;
  std::vector<CellModel> cells;
  DriverWaveforms waveforms;
};

// Point by point, the greatest value of each table over the side states. Picking the slew
// of the state with the greatest delay instead gives a slew table that jumps wherever two
// states' delays cross, up to 30% on a21oi B1, which no grid can interpolate.
ArcTables slowestOf(const std::vector<StateModel>& states);

// The least load at which an output transition of the cell, read from its tables as a library
// reader interpolates them, reaches max_transition; the top of the load index where none does
double maxCapacitanceOf(const CellModel& cell);

// Mean leakage power over the cell's input states, W. Throws Error when there is no state or a
// state's power is not finite and positive.
double cellLeakagePower(const CellModel& cell);

// The least load at which one table's transition reaches limit along any slew row, by linear
// interpolation between loads; nothing where no row does
std::optional<double> loadReaching(const Table& table, double limit);

}  // namespace rovit
