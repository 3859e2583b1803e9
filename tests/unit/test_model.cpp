#include <gtest/gtest.h>

#include <vector>

#include "common/error.hpp"
#include "liberty/model.hpp"

using rovit::ArcTables;
using rovit::StateModel;
using rovit::Table;

namespace {

Table square(double a, double b, double c, double d) {
  Table table;
  table.index1 = {0.02, 0.3};
  table.index2 = {0.001, 0.05};
  table.values = {{a, b}, {c, d}};
  return table;
}

// The delay tables cross: state 0 is slower at (0, 0), state 1 at (0, 1) and (1, 1), and
// they tie at (1, 0). At most points the faster state has the greater transition, so each
// table's greatest value comes from a different state than its delay's.
StateModel firstState() {
  StateModel model;
  model.state.when = "B";
  model.tables.cellRise = square(0.30, 0.10, 0.20, 0.40);
  model.tables.riseTransition = square(0.01, 0.90, 0.02, 0.03);
  model.tables.cellFall = square(0.15, 0.55, 0.25, 0.35);
  model.tables.fallTransition = square(0.81, 0.05, 0.06, 0.07);
  return model;
}

StateModel secondState() {
  StateModel model;
  model.state.when = "!B";
  model.tables.cellRise = square(0.10, 0.30, 0.20, 0.50);
  model.tables.riseTransition = square(0.95, 0.04, 0.05, 0.06);
  model.tables.cellFall = square(0.45, 0.35, 0.25, 0.15);
  model.tables.fallTransition = square(0.08, 0.91, 0.09, 0.92);
  return model;
}

}  // namespace

// SLOWEST STATE
TEST(SlowestOf, EachTableTakesItsOwnGreatest) {
  auto slowest = rovit::slowestOf({firstState(), secondState()});
  EXPECT_EQ(slowest.cellRise.values, square(0.30, 0.30, 0.20, 0.50).values);
  EXPECT_EQ(slowest.riseTransition.values, square(0.95, 0.90, 0.05, 0.06).values);
  EXPECT_EQ(slowest.cellFall.values, square(0.45, 0.55, 0.25, 0.35).values);
  EXPECT_EQ(slowest.fallTransition.values, square(0.81, 0.91, 0.09, 0.92).values);
  EXPECT_EQ(slowest.cellRise.index1, firstState().tables.cellRise.index1);
  EXPECT_EQ(slowest.cellRise.index2, firstState().tables.cellRise.index2);
}

TEST(SlowestOf, ReversedOrderGivesTheSameTables) {
  auto slowest = rovit::slowestOf({secondState(), firstState()});
  EXPECT_EQ(slowest.cellRise.values, square(0.30, 0.30, 0.20, 0.50).values);
  EXPECT_EQ(slowest.riseTransition.values, square(0.95, 0.90, 0.05, 0.06).values);
  EXPECT_EQ(slowest.cellFall.values, square(0.45, 0.55, 0.25, 0.35).values);
  EXPECT_EQ(slowest.fallTransition.values, square(0.81, 0.91, 0.09, 0.92).values);
}

TEST(SlowestOf, SingleStateIsItsOwnSlowest) {
  auto slowest = rovit::slowestOf({secondState()});
  EXPECT_EQ(slowest.cellRise.values, secondState().tables.cellRise.values);
  EXPECT_EQ(slowest.fallTransition.values, secondState().tables.fallTransition.values);
}

TEST(SlowestOf, EmptyOrMismatchedThrows) {
  EXPECT_THROW(rovit::slowestOf({}), rovit::Error);

  auto shifted = secondState();
  shifted.tables.cellRise.index2 = {0.001, 0.06};
  EXPECT_THROW(rovit::slowestOf({firstState(), shifted}), rovit::Error);
}

// NON-UNATE PIN
namespace {

// xor2 A: with B low the output follows A, with B high it turns. Each state's cell_rise holds the
// output's rising edge, made by an input rise in the first state and an input fall in the second,
// and the two cross on every table.
StateModel followingState() {
  StateModel model;
  model.state.when = "!B";
  model.state.label = "B_0";
  model.state.sense = rovit::Sense::Positive;
  model.tables.cellRise = square(0.120, 0.300, 0.150, 0.210);
  model.tables.riseTransition = square(0.040, 0.190, 0.070, 0.160);
  model.tables.cellFall = square(0.090, 0.280, 0.130, 0.260);
  model.tables.fallTransition = square(0.035, 0.150, 0.062, 0.171);
  return model;
}

StateModel turningState() {
  StateModel model;
  model.state.when = "B";
  model.state.label = "B_1";
  model.state.sense = rovit::Sense::Negative;
  model.tables.cellRise = square(0.110, 0.320, 0.140, 0.230);
  model.tables.riseTransition = square(0.045, 0.180, 0.075, 0.150);
  model.tables.cellFall = square(0.095, 0.270, 0.135, 0.250);
  model.tables.fallTransition = square(0.030, 0.160, 0.060, 0.172);
  return model;
}

}  // namespace

TEST(SlowestOf, NonUnatePinTakesEachOutputEdgeOverBothSensesPointByPoint) {
  for (bool swapped : {false, true}) {
    std::vector<StateModel> states{followingState(), turningState()};
    if (swapped) std::swap(states[0], states[1]);
    auto slowest = rovit::slowestOf(states);
    EXPECT_EQ(slowest.cellRise.values, square(0.120, 0.320, 0.150, 0.230).values) << swapped;
    EXPECT_EQ(slowest.riseTransition.values, square(0.045, 0.190, 0.075, 0.160).values) << swapped;
    EXPECT_EQ(slowest.cellFall.values, square(0.095, 0.280, 0.135, 0.260).values) << swapped;
    EXPECT_EQ(slowest.fallTransition.values, square(0.035, 0.160, 0.062, 0.172).values) << swapped;
  }
}

// MAX CAPACITANCE
namespace {

// Three loads; the slow row's transition ends at top, the fast row stays far below
Table transitions(double middle, double top) {
  Table table;
  table.index1 = {0.02, 2.5};
  table.index2 = {0.001, 0.1, 0.3};
  table.values = {{0.01, 0.2, 0.5}, {2.0, middle, top}};
  return table;
}

rovit::CellModel cellWith(const Table& rise, const Table& fall) {
  rovit::CellModel cell;
  cell.cell.name = "sg13g2_nand3_1";
  cell.maxTransition = 2.5;
  rovit::PinModel pin;
  pin.pin = "A";
  pin.slowest.riseTransition = rise;
  pin.slowest.fallTransition = fall;
  pin.slowest.cellRise = rise;
  pin.slowest.cellFall = fall;
  cell.pins = {pin};
  return cell;
}

}  // namespace

TEST(MaxCapacitanceOf, JustBelowAtTheTopLoadGivesTheTopLoad) {
  auto cell = cellWith(transitions(2.2, 2.4999), transitions(2.1, 2.49));
  EXPECT_DOUBLE_EQ(rovit::maxCapacitanceOf(cell), 0.3);
}

TEST(MaxCapacitanceOf, JustAboveAtTheTopLoadCrossesInTheLastInterval) {
  // by hand: 0.1 + (2.5 - 2.2) / (2.5001 - 2.2) * 0.2
  auto cell = cellWith(transitions(2.2, 2.5001), transitions(2.1, 2.3));
  EXPECT_NEAR(rovit::maxCapacitanceOf(cell), 0.1 + 0.3 / 0.3001 * 0.2, 1e-12);
  EXPECT_LT(rovit::maxCapacitanceOf(cell), 0.3);
}

TEST(MaxCapacitanceOf, LeastCrossingOfEitherEdgeInBothOrders) {
  // rise crosses at 0.2 pF, fall at 0.1 + 0.2 * 0.5 / 0.8 = 0.225 pF
  auto early = transitions(2.0, 3.0);
  auto late = transitions(2.0, 2.8);
  EXPECT_NEAR(rovit::maxCapacitanceOf(cellWith(early, late)), 0.2, 1e-12);
  EXPECT_NEAR(rovit::maxCapacitanceOf(cellWith(late, early)), 0.2, 1e-12);
  EXPECT_NEAR(*rovit::loadReaching(late, 2.5), 0.225, 1e-12);
}

TEST(MaxCapacitanceOf, AlreadyAboveAtTheLeastLoad) {
  auto table = transitions(3.0, 3.5);
  table.values[1][0] = 2.6;
  EXPECT_DOUBLE_EQ(*rovit::loadReaching(table, 2.5), 0.001);
}

TEST(MaxCapacitanceOf, GarbledInputFails) {
  auto cell = cellWith(transitions(2.2, 2.4), transitions(2.1, 2.3));
  cell.maxTransition = 0;
  EXPECT_THROW(rovit::maxCapacitanceOf(cell), rovit::Error);
  cell = cellWith(transitions(2.2, 2.4), transitions(2.1, 2.3));
  cell.pins.front().slowest.fallTransition.values.pop_back();
  EXPECT_THROW(rovit::maxCapacitanceOf(cell), rovit::Error);
  cell = cellWith(transitions(2.2, 2.4), transitions(2.1, 2.3));
  cell.pins.clear();
  EXPECT_THROW(rovit::maxCapacitanceOf(cell), rovit::Error);
}
