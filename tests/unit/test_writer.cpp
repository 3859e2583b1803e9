#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/arcs.hpp"
#include "liberty/function.hpp"
#include "liberty/library_reader.hpp"
#include "liberty/writer.hpp"

namespace fs = std::filesystem;
using rovit::Sense;
using rovit::SideState;
using rovit::Table;

namespace {

const char* kCorner = "tt_1p20V_25C";

rovit::LibertyHeader header() {
  rovit::LibertyHeader header;
  header.timeUnit = "1ns";
  header.voltageUnit = "1V";
  header.currentUnit = "1uA";
  header.leakagePowerUnit = "1pW";
  header.pullingResistanceUnit = "1kohm";
  header.capacitiveLoadScale = 1;
  header.capacitiveLoadUnit = "pf";
  header.inputThresholdRise = 51;
  header.inputThresholdFall = 49;
  header.outputThresholdRise = 52;
  header.outputThresholdFall = 48;
  header.slewLowerRise = 21;
  header.slewLowerFall = 19;
  header.slewUpperRise = 81;
  header.slewUpperFall = 79;
  header.slewDerate = 0.5;
  return header;
}

rovit::Grid grid() { return {{0.02, 0.3}, {0.001, 0.05}}; }

// Delay-like values growing with slew and load, offset so that every table differs
Table table(double offset) {
  Table table;
  table.index1 = grid().slews;
  table.index2 = grid().loads;
  table.values = {{0.02 + offset, 0.21 + offset}, {0.09 + offset, 0.33 + offset}};
  return table;
}

rovit::ArcTables tables(double offset) {
  return {table(offset), table(offset + 0.001), table(offset + 0.002), table(offset + 0.003)};
}

SideState state(const std::string& other, bool high, Sense sense) {
  SideState state;
  state.values = {{other, high}};
  state.sense = sense;
  state.when = high ? other : "!" + other;
  state.sdfCond = other + (high ? " == 1'b1" : " == 1'b0");
  state.label = other + (high ? "_1" : "_0");
  return state;
}

rovit::PinModel xorPin(const std::string& pin, const std::string& other, double offset) {
  rovit::PinModel model;
  model.pin = pin;
  model.timingSense = "non_unate";
  model.states.push_back({state(other, false, Sense::Positive), tables(offset)});
  model.states.push_back({state(other, true, Sense::Negative), tables(offset + 0.01)});
  model.slowest = tables(offset + 0.1);
  model.riseCapacitance = 0.0031;
  model.fallCapacitance = 0.0029;
  return model;
}

rovit::CornerModel cornerModel() {
  rovit::CornerModel model;
  model.corner = {kCorner, "tt", 1.2, 25};

  rovit::CellModel xor2;
  xor2.cell = {"sg13g2_xor2_1", "X", "(A^B)", "study", 1, true, "", 0, 0};
  xor2.area = 14.5152;
  xor2.grid = grid();
  xor2.pins = {xorPin("A", "B", 0), xorPin("B", "A", 0.2)};
  xor2.maxCapacitance = 0.05;
  xor2.maxTransition = 0.3;
  xor2.leakage = {{{{"A", false}, {"B", false}}, "!A&!B", 10e-12},
                  {{{"A", false}, {"B", true}}, "!A&B", 20e-12},
                  {{{"A", true}, {"B", false}}, "A&!B", 35e-12},
                  {{{"A", true}, {"B", true}}, "A&B", 55e-12}};
  model.cells.push_back(xor2);

  rovit::CellModel inv;
  inv.cell = {"sg13g2_inv_1", "Y", "!A", "mapping", 1, true, "", 0, 0};
  inv.area = 5.4432;
  inv.grid = grid();
  rovit::PinModel pin;
  pin.pin = "A";
  pin.timingSense = "negative_unate";
  SideState only;
  only.sense = Sense::Negative;
  only.label = "all";
  pin.states.push_back({only, tables(0.4)});
  pin.slowest = tables(0.4);
  pin.riseCapacitance = 0.0028;
  pin.fallCapacitance = 0.0027;
  inv.pins = {pin};
  inv.maxCapacitance = 0.05;
  inv.maxTransition = 0.3;
  inv.leakage = {{{{"A", false}}, "!A", 43.5e-12}, {{{"A", true}}, "A", 82.5e-12}};
  model.cells.push_back(inv);

  for (auto* waveform : {&model.waveforms.rise, &model.waveforms.fall}) {
    bool rising = waveform == &model.waveforms.rise;
    waveform->name = rising ? "driver_rise" : "driver_fall";
    waveform->slews = {0.02, 0.3};
    waveform->shares = {0, 0.2, 0.5, 0.8, 1};
    waveform->times = {{0, 0.011, 0.02, 0.031, 0.06}, {0, 0.16, 0.3, 0.46, rising ? 0.9 : 0.95}};
  }
  return model;
}

rovit::Study study(const std::vector<rovit::Exclusion>& exclusions = {}) {
  rovit::Study study;
  study.name = "writer";
  study.corners = {{kCorner, "tt", 1.2, 25}};
  study.exclusions = exclusions;
  return study;
}

std::string write(const rovit::Study& study, bool apply = true, std::vector<std::string>* omitted = nullptr) {
  rovit::WriteOptions options;
  options.applyExclusions = apply;
  return rovit::writeLiberty(cornerModel(), header(), study, options, omitted);
}

std::string write(const rovit::CornerModel& model) {
  rovit::WriteOptions options;
  return rovit::writeLiberty(model, header(), study(), options, nullptr);
}

std::size_t count(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (auto position = text.find(part); position != std::string::npos; position = text.find(part, position + 1))
    ++found;
  return found;
}

// Text of one cell group, up to the next cell or the end
std::string cellText(const std::string& text, const std::string& cell) {
  auto start = text.find("  cell (" + cell + ") {");
  if (start == std::string::npos) return "";
  auto end = text.find("  cell (", start + 1);
  return text.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

// Timing groups of a cell in the order written
std::vector<std::string> timingGroups(const std::string& cell) {
  std::vector<std::string> groups;
  const std::string open = "      timing () {";
  for (auto start = cell.find(open); start != std::string::npos;) {
    auto next = cell.find(open, start + 1);
    groups.push_back(cell.substr(start, next == std::string::npos ? std::string::npos : next - start));
    start = next;
  }
  return groups;
}

std::string valuesLine(double a, double b) {
  return "\"" + rovit::formatNumber(a) + ", " + rovit::formatNumber(b) + "\"";
}

// First row of values of one table group, with its quotes
std::string firstRow(const std::string& group, const std::string& kind) {
  auto start = group.find(kind + " (");
  if (start == std::string::npos) return "";
  auto open = group.find('"', group.find("values", start));
  return group.substr(open, group.find('"', open + 1) - open + 1);
}

fs::path scratchFolder(const std::string& name) {
  auto folder = fs::temp_directory_path() / ("rovit_writer_" + std::to_string(::getpid()) + "_" + name);
  fs::create_directories(folder);
  return folder;
}

int run(const std::string& command, const fs::path& log) {
  int status = std::system((command + " > '" + log.string() + "' 2>&1").c_str());
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

// LIBRARY HEADER
TEST(Writer, HeaderCopiesUnitsAndThresholds) {
  auto text = write(study());
  EXPECT_EQ(text.rfind("library (rovit_tt_1p20V_25C) {\n", 0), 0U);
  for (const char* line : {"  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1uA\";",
                           "  leakage_power_unit : \"1pW\";", "  pulling_resistance_unit : \"1kohm\";",
                           "  capacitive_load_unit (1,pf);", "  input_threshold_pct_rise : 51;",
                           "  input_threshold_pct_fall : 49;", "  output_threshold_pct_rise : 52;",
                           "  output_threshold_pct_fall : 48;", "  slew_lower_threshold_pct_rise : 21;",
                           "  slew_lower_threshold_pct_fall : 19;", "  slew_upper_threshold_pct_rise : 81;",
                           "  slew_upper_threshold_pct_fall : 79;", "  slew_derate_from_library : 0.5;"})
    EXPECT_EQ(count(text, std::string(line) + "\n"), 1U) << line;
}

TEST(Writer, OperatingConditionsOfTheCorner) {
  auto text = write(study());
  EXPECT_EQ(count(text, "  nom_voltage : 1.2;\n"), 1U);
  EXPECT_EQ(count(text, "  nom_temperature : 25;\n"), 1U);
  EXPECT_EQ(count(text, "operating_conditions ("), 1U);
  EXPECT_NE(text.find("  operating_conditions (tt_1p20V_25C) {\n    process : 1;\n    voltage : 1.2;\n"
                      "    temperature : 25;\n  }\n"),
            std::string::npos);
  EXPECT_EQ(count(text, "  default_operating_conditions : tt_1p20V_25C;\n"), 1U);
  EXPECT_EQ(rovit::libraryName("ss_1p08V_m40C"), "rovit_ss_1p08V_m40C");

  auto cold = cornerModel();
  cold.corner = {"ss_1p08V_m40C", "ss", 1.08, -40};
  auto coldText = rovit::writeLiberty(cold, header(), study(), {}, nullptr);
  EXPECT_NE(coldText.find("  nom_voltage : 1.08;\n  nom_temperature : -40;\n"), std::string::npos);
  EXPECT_NE(coldText.find("    voltage : 1.08;\n    temperature : -40;\n"), std::string::npos);
}

// EXTRAPOLATION LABEL
namespace {

const std::string kPlainComment =
    "  comment : \"Generated by rovit characterize with ngspice on the kit's transistor netlists\";\n";

rovit::CornerModel modelAt(double temp) {
  auto model = cornerModel();
  model.corner = {rovit::cornerName("tt", 1.2, temp), "tt", 1.2, temp};
  return model;
}

}  // namespace

TEST(Writer, CornerAbove125CIsLabelled) {
  auto hot = write(modelAt(150));
  EXPECT_EQ(count(hot, "  comment : \"Generated by rovit characterize with ngspice on the kit's transistor netlists; "
                       "150 C lies above 125 C, an extrapolation of the models\";\n"),
            1U)
      << hot.substr(0, 200);
  EXPECT_EQ(count(hot, "extrapolation"), 1U);
  EXPECT_NE(write(modelAt(125.5)).find("; 125.5 C lies above 125 C, an extrapolation of the models\";\n"),
            std::string::npos);
}

TEST(Writer, CornerUpTo125CKeepsItsComment) {
  for (double temp : {125.0, 25.0, -40.0}) {
    auto text = write(modelAt(temp));
    EXPECT_EQ(text.find("extrapolation"), std::string::npos) << temp;
    EXPECT_EQ(text.find(kPlainComment), text.find('\n') + 1) << temp;
  }
  EXPECT_EQ(write(study()).find(kPlainComment), write(study()).find('\n') + 1);
}

// TIMING GROUPS
TEST(Writer, DefaultGroupComesFirstWithSlowestTables) {
  auto groups = timingGroups(cellText(write(study()), "sg13g2_xor2_1"));
  ASSERT_EQ(groups.size(), 6U);
  const auto& first = groups[0];
  EXPECT_NE(first.find("related_pin : \"A\";"), std::string::npos);
  EXPECT_EQ(first.find("when"), std::string::npos);
  EXPECT_EQ(first.find("sdf_cond"), std::string::npos);
  EXPECT_NE(first.find("timing_sense : non_unate;"), std::string::npos);

  // the slowest tables carry offsets 0.1 to 0.103 in the order cell_rise, cell_fall,
  // rise_transition, fall_transition
  EXPECT_NE(first.find("cell_rise (delay_sg13g2_xor2_1)"), std::string::npos);
  EXPECT_EQ(firstRow(first, "cell_rise"), valuesLine(0.12, 0.31));
  EXPECT_EQ(firstRow(first, "cell_fall"), valuesLine(0.121, 0.311));
  EXPECT_EQ(firstRow(first, "rise_transition"), valuesLine(0.122, 0.312));
  EXPECT_EQ(firstRow(first, "fall_transition"), valuesLine(0.123, 0.313));
  EXPECT_NE(first.find(valuesLine(0.193, 0.433)), std::string::npos);
  EXPECT_EQ(groups[3].find("when"), std::string::npos);
  EXPECT_NE(groups[3].find("related_pin : \"B\";"), std::string::npos);
}

TEST(Writer, EachWhenGroupHasWhenAndSdfCond) {
  auto groups = timingGroups(cellText(write(study()), "sg13g2_xor2_1"));
  ASSERT_EQ(groups.size(), 6U);
  EXPECT_NE(groups[1].find("        when : \"!B\";\n        sdf_cond : \"B == 1'b0\";\n"), std::string::npos);
  EXPECT_NE(groups[1].find("timing_sense : positive_unate;"), std::string::npos);
  EXPECT_NE(groups[2].find("        when : \"B\";\n        sdf_cond : \"B == 1'b1\";\n"), std::string::npos);
  EXPECT_NE(groups[2].find("timing_sense : negative_unate;"), std::string::npos);
  EXPECT_NE(groups[4].find("when : \"!A\";"), std::string::npos);
  EXPECT_NE(groups[5].find("when : \"A\";"), std::string::npos);

  // the side states' own tables, offsets 0 and 0.01
  EXPECT_EQ(firstRow(groups[1], "cell_rise"), valuesLine(0.02, 0.21));
  EXPECT_EQ(firstRow(groups[2], "cell_rise"), valuesLine(0.03, 0.22));
  EXPECT_EQ(firstRow(groups[2], "fall_transition"), valuesLine(0.033, 0.223));
}

TEST(Writer, NonUnateOnlyOnTheGroupWithoutWhen) {
  auto groups = timingGroups(cellText(write(study()), "sg13g2_xor2_1"));
  ASSERT_EQ(groups.size(), 6U);
  int nonUnate = 0;
  for (const auto& group : groups) {
    bool plain = group.find("when") == std::string::npos;
    EXPECT_EQ(group.find("timing_sense : non_unate;") != std::string::npos, plain) << group;
    if (plain) ++nonUnate;
    else EXPECT_EQ(group.find("non_unate"), std::string::npos) << group;
  }
  EXPECT_EQ(nonUnate, 2);
}

namespace {

// A model pin from the function's own side states, each state's tables offset by its place
rovit::PinModel derivedPin(const rovit::PinArcs& arcs, double offset) {
  rovit::PinModel model;
  model.pin = arcs.pin;
  model.timingSense = arcs.timingSense;
  double step = 0;
  for (const auto& state : arcs.states) {
    model.states.push_back({state, tables(offset + step)});
    step += 0.01;
  }
  model.slowest = rovit::slowestOf(model.states);
  model.riseCapacitance = 0.0021;
  model.fallCapacitance = 0.0022;
  return model;
}

rovit::CornerModel muxModel() {
  auto model = cornerModel();
  rovit::CellModel mux;
  mux.cell = {"sg13g2_mux2_1", "X", "(!S*A0)+(S*A1)", "study", 1, true, "A0", 146, 161};
  mux.area = 18.144;
  mux.grid = grid();
  double offset = 0.5;
  for (const auto& arcs : rovit::deriveArcs(rovit::BoolFunction::parse(mux.cell.function), {"A0", "A1", "S"})) {
    mux.pins.push_back(derivedPin(arcs, offset));
    offset += 0.1;
  }
  mux.maxCapacitance = 0.05;
  mux.maxTransition = 0.3;
  for (int code = 0; code < 8; ++code) {
    std::vector<std::pair<std::string, bool>> state{{"A0", (code & 4) != 0}, {"A1", (code & 2) != 0}, {"S", (code & 1) != 0}};
    std::string when;
    for (const auto& [pin, high] : state) when += (when.empty() ? "" : "&") + std::string(high ? "" : "!") + pin;
    mux.leakage.push_back({state, when, (10 + code) * 1e-12});
  }
  model.cells.push_back(mux);
  return model;
}

}  // namespace

// The function's side states, written and read back: every state keeps its group with when,
// sdf_cond and sense, and only the group without when of S is non_unate
TEST(Writer, Mux2GroupsReadBackWithTheirStatesAndSenses) {
  auto model = muxModel();
  auto library = rovit::readLibertyLibrary(write(model), "mux2.lib");
  const auto& output = library.cell("sg13g2_mux2_1").pin("X");
  const auto& pins = model.cells.back().pins;
  ASSERT_EQ(output.timings.size(), 9U);

  std::size_t next = 0;
  for (const auto& pin : pins) {
    const auto& plain = output.timings.at(next++);
    EXPECT_EQ(plain.relatedPin, pin.pin);
    EXPECT_EQ(plain.when, "");
    EXPECT_EQ(plain.sdfCond, "");
    EXPECT_EQ(plain.timingSense, pin.pin == "S" ? "non_unate" : "positive_unate");
    for (const auto& state : pin.states) {
      const auto& group = output.timings.at(next++);
      EXPECT_EQ(group.relatedPin, pin.pin);
      EXPECT_EQ(group.when, state.state.when);
      EXPECT_EQ(group.sdfCond, state.state.sdfCond);
      EXPECT_EQ(group.timingSense, rovit::senseName(state.state.sense)) << state.state.label;
    }
  }
  EXPECT_EQ(output.timings[7].timingSense, "positive_unate");
  EXPECT_EQ(output.timings[8].timingSense, "negative_unate");

  // the second state of S is the slower one at every point, so the group without when holds it
  auto groups = timingGroups(cellText(write(model), "sg13g2_mux2_1"));
  ASSERT_EQ(groups.size(), 9U);
  EXPECT_EQ(firstRow(groups[6], "cell_rise"), firstRow(groups[8], "cell_rise"));
  EXPECT_EQ(firstRow(groups[6], "fall_transition"), firstRow(groups[8], "fall_transition"));
  EXPECT_NE(firstRow(groups[6], "cell_rise"), firstRow(groups[7], "cell_rise"));
}

TEST(Writer, InverterWritesOneGroup) {
  auto inverter = cellText(write(study()), "sg13g2_inv_1");
  auto groups = timingGroups(inverter);
  ASSERT_EQ(groups.size(), 1U);
  EXPECT_EQ(groups[0].find("when"), std::string::npos);
  EXPECT_NE(groups[0].find("timing_sense : negative_unate;"), std::string::npos);
  EXPECT_NE(inverter.find("function : \"!A\";"), std::string::npos);
}

// LEAKAGE
// The mean of 10, 20, 35 and 55 pW is 30 pW, and of 43.5 and 82.5 pW 63 pW.
TEST(Writer, LeakageOfEveryStateAndTheirMean) {
  auto text = write(study());
  auto xor2 = cellText(text, "sg13g2_xor2_1");
  EXPECT_NE(xor2.find("    area : 14.5152;\n"
                      "    cell_leakage_power : 30;\n"
                      "    leakage_power () {\n      value : 10;\n      when : \"!A&!B\";\n    }\n"
                      "    leakage_power () {\n      value : 20;\n      when : \"!A&B\";\n    }\n"
                      "    leakage_power () {\n      value : 35;\n      when : \"A&!B\";\n    }\n"
                      "    leakage_power () {\n      value : 55;\n      when : \"A&B\";\n    }\n"
                      "    pin (X) {\n"),
            std::string::npos)
      << xor2;
  auto inverter = cellText(text, "sg13g2_inv_1");
  EXPECT_EQ(count(inverter, "leakage_power () {"), 2U);
  EXPECT_NE(inverter.find("    cell_leakage_power : 63;\n"), std::string::npos) << inverter;
  EXPECT_NE(inverter.find("      value : 43.5;\n      when : \"!A\";\n"), std::string::npos);
  EXPECT_NE(inverter.find("      value : 82.5;\n      when : \"A\";\n"), std::string::npos);

  // the order of the states does not move the mean
  auto model = cornerModel();
  std::swap(model.cells[0].leakage[0], model.cells[0].leakage[3]);
  EXPECT_NE(write(model).find("    cell_leakage_power : 30;\n"), std::string::npos);
}

TEST(Writer, LeakageInTheLibraryUnit) {
  auto nano = header();
  nano.leakagePowerUnit = "1nW";
  auto text = rovit::writeLiberty(cornerModel(), nano, study(), {}, nullptr);
  EXPECT_NE(text.find("  leakage_power_unit : \"1nW\";\n"), std::string::npos);
  EXPECT_NE(cellText(text, "sg13g2_xor2_1").find("    cell_leakage_power : 0.03;\n"), std::string::npos);
  EXPECT_NE(cellText(text, "sg13g2_inv_1").find("      value : 0.0825;\n      when : \"A\";\n"), std::string::npos);

  auto garbled = header();
  garbled.leakagePowerUnit = "1pV";
  EXPECT_THROW(rovit::writeLiberty(cornerModel(), garbled, study(), {}, nullptr), rovit::Error);
}

TEST(Writer, MissingOrUnusableLeakageThrows) {
  auto model = cornerModel();
  model.cells[0].leakage.pop_back();
  EXPECT_THROW(write(model), rovit::Error);
  model = cornerModel();
  model.cells[1].leakage.clear();
  EXPECT_THROW(write(model), rovit::Error);
  for (double power : {0.0, -1e-12, std::nan("")}) {
    model = cornerModel();
    model.cells[1].leakage[0].power = power;
    EXPECT_THROW(write(model), rovit::Error) << power;
  }
}

// EXCLUSIONS
TEST(Writer, ExcludedCellIsDropped) {
  std::vector<std::string> omitted;
  auto text = write(study({{"sg13g2_inv_1", "", "", "", "+7.2%"}}), true, &omitted);
  EXPECT_EQ(text.find("sg13g2_inv_1"), std::string::npos);
  EXPECT_NE(text.find("cell (sg13g2_xor2_1)"), std::string::npos);
  EXPECT_EQ(omitted, (std::vector<std::string>{"sg13g2_inv_1/tt_1p20V_25C"}));
}

TEST(Writer, CellAboveTheRefinementBoundIsLeftOut) {
  rovit::WriteOptions options;
  options.leftOut = {"sg13g2_inv_1"};
  std::vector<std::string> omitted;
  auto text = rovit::writeLiberty(cornerModel(), header(), study({}), options, &omitted);
  EXPECT_EQ(text.find("sg13g2_inv_1"), std::string::npos);
  EXPECT_NE(text.find("cell (sg13g2_xor2_1)"), std::string::npos);
  EXPECT_EQ(omitted, (std::vector<std::string>{"sg13g2_inv_1/tt_1p20V_25C"}));

  // the full library for the own checks keeps it
  options.applyExclusions = false;
  EXPECT_NE(rovit::writeLiberty(cornerModel(), header(), study({}), options, nullptr).find("cell (sg13g2_inv_1)"),
            std::string::npos);
}

TEST(Writer, ExcludedPinIsDropped) {
  std::vector<std::string> omitted;
  auto xor2 = cellText(write(study({{"sg13g2_xor2_1", "A", "", "", "-5.4%"}}), true, &omitted), "sg13g2_xor2_1");
  EXPECT_EQ(count(xor2, "related_pin : \"A\""), 0U);
  EXPECT_EQ(count(xor2, "related_pin : \"B\""), 3U);
  EXPECT_NE(xor2.find("    pin (A) {\n      direction : input;"), std::string::npos);
  EXPECT_EQ(omitted, (std::vector<std::string>{"sg13g2_xor2_1/A/tt_1p20V_25C"}));
}

TEST(Writer, ExcludedWhenGroupIsDropped) {
  std::vector<std::string> omitted;
  auto xor2 = cellText(write(study({{"sg13g2_xor2_1", "B", "A", "", "+6.1%"}}), true, &omitted), "sg13g2_xor2_1");
  auto groups = timingGroups(xor2);
  ASSERT_EQ(groups.size(), 5U);
  EXPECT_EQ(count(xor2, "when : \"A\";"), 0U);
  EXPECT_EQ(count(xor2, "when : \"!A\";"), 1U);
  EXPECT_EQ(count(xor2, "when : \"B\";"), 1U);
  EXPECT_EQ(omitted, (std::vector<std::string>{"sg13g2_xor2_1/B/A/tt_1p20V_25C"}));
}

TEST(Writer, ExclusionAtAnotherCornerKeepsEverything) {
  std::vector<std::string> omitted;
  auto text = write(study({{"sg13g2_inv_1", "", "", "ss_1p08V_m40C", "+7.2%"}}), true, &omitted);
  EXPECT_EQ(text, write(study()));
  EXPECT_TRUE(omitted.empty());
}

TEST(Writer, ExclusionsCanBeIgnored) {
  std::vector<rovit::Exclusion> all = {{"sg13g2_inv_1", "", "", "", "+7.2%"},
                                       {"sg13g2_xor2_1", "A", "", "", "-5.4%"},
                                       {"sg13g2_xor2_1", "B", "A", "", "+6.1%"}};
  std::vector<std::string> omitted;
  auto text = write(study(all), false, &omitted);
  EXPECT_EQ(text, write(study()));
  EXPECT_TRUE(omitted.empty());

  auto applied = write(study(all), true, &omitted);
  EXPECT_EQ(omitted.size(), 3U);
  EXPECT_LT(applied.size(), text.size());
}

// GARBLED TABLES
TEST(Writer, DriverWaveformsAndEveryInputNamesThem) {
  auto text = write(cornerModel());
  EXPECT_NE(text.find("  lu_table_template (driver_waveform) {\n    variable_1 : input_net_transition;\n"
                      "    variable_2 : normalized_voltage;\n    index_1 (\"0.02, 0.3\");\n"
                      "    index_2 (\"0, 0.2, 0.5, 0.8, 1\");\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("driver_waveform_name : \"driver_rise\";"), std::string::npos);
  EXPECT_NE(text.find("\"0, 0.16, 0.3, 0.46, 0.95\" \\"), std::string::npos);
  // xor2 A and B and inv A each name both waveforms
  EXPECT_EQ(count(text, "driver_waveform_rise : \"driver_rise\";"), 3U);
  EXPECT_EQ(count(text, "driver_waveform_fall : \"driver_fall\";"), 3U);
}

TEST(Writer, WaveformsThatDoNotShareIndexesThrow) {
  auto model = cornerModel();
  model.waveforms.fall.slews = {0.02, 0.4};
  EXPECT_THROW(write(model), rovit::Error);
  model = cornerModel();
  model.waveforms.rise.times[1][2] = 0.1;
  EXPECT_THROW(write(model), rovit::Error);
}

TEST(Writer, NonAscendingIndexThrows) {
  auto model = cornerModel();
  model.cells[0].pins[1].states[0].tables.fallTransition.index1 = {0.3, 0.02};
  EXPECT_THROW(rovit::writeLiberty(model, header(), study(), {}, nullptr), rovit::Error);

  model = cornerModel();
  model.cells[1].pins[0].slowest.cellRise.index2 = {0.05, 0.05};
  EXPECT_THROW(rovit::writeLiberty(model, header(), study(), {}, nullptr), rovit::Error);
}

// TOOLS
namespace {

// Reads one library into OpenSTA and expects both cells and no warning or error
void expectOpenStaReads(const std::string& text, const std::string& library) {
  auto folder = scratchFolder("sta_" + library);
  auto file = folder / (library + ".lib");
  rovit::writeFileAtomic(file, text);
  rovit::writeFileAtomic(folder / "read.tcl", "read_liberty " + file.string() + "\nputs \"cells [llength [get_lib_cells " +
                                                  library + "/*]]\"\n");
  auto log = folder / "sta.log";
  EXPECT_EQ(run("sta -no_init -exit '" + (folder / "read.tcl").string() + "'", log), 0);
  auto output = rovit::readFile(log);
  EXPECT_NE(output.find("cells 2"), std::string::npos) << output;
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);) {
    EXPECT_EQ(line.find("Warning"), std::string::npos) << line;
    EXPECT_EQ(line.find("Error"), std::string::npos) << line;
  }
  fs::remove_all(folder);
}

}  // namespace

TEST(Writer, OpenStaReadsTheLibrary) { expectOpenStaReads(write(study()), "rovit_tt_1p20V_25C"); }

TEST(Writer, OpenStaReadsALabelledLibrary) {
  auto text = write(modelAt(150));
  ASSERT_NE(text.find("an extrapolation of the models"), std::string::npos);
  expectOpenStaReads(text, "rovit_tt_1p20V_150C");
}

TEST(Writer, YosysReadsTheLibrary) {
  auto folder = scratchFolder("yosys");
  auto library = folder / "rovit_tt_1p20V_25C.lib";
  rovit::writeFileAtomic(library, write(study()));
  auto log = folder / "yosys.log";
  EXPECT_EQ(run("yosys -p 'read_liberty -lib " + library.string() + "; select -assert-mod-count 2 =*'", log), 0)
      << rovit::readFile(log);
  fs::remove_all(folder);
}
