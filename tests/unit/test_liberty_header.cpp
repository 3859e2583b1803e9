#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

// HELPERS
fs::path casePath(const std::string& name) { return fs::path(ROVIT_CASES_DIR) / "kit" / name; }

std::string goodText() { return readFile(casePath("header_good.lib")); }

fs::path pdkRoot() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return root;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' not in the case text");
  return text.replace(at, from.size(), to);
}

// Drops the whole line that holds the given text
std::string withoutLine(const std::string& text, const std::string& part) {
  auto at = text.find(part);
  if (at == std::string::npos) throw std::runtime_error("'" + part + "' not in the case text");
  auto begin = text.rfind('\n', at) + 1;
  auto end = text.find('\n', at);
  return text.substr(0, begin) + text.substr(end + 1);
}

void expectError(const std::function<void()>& action, const std::vector<std::string>& parts) {
  try {
    action();
    ADD_FAILURE() << "no Error thrown";
  } catch (const Error& error) {
    std::string message = error.what();
    for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
  }
}

void expectHeaderError(const std::string& text, const std::vector<std::string>& parts) {
  auto withSource = parts;
  withSource.push_back("case.lib");
  expectError([&] { parseLibertyHeader(text, "case.lib"); }, withSource);
}

}  // namespace

// GOOD HEADER
TEST(LibertyHeader, ReadsEveryAttributeOfTheCase) {
  auto header = parseLibertyHeader(goodText(), "header_good.lib");
  EXPECT_EQ(header.timeUnit, "1ns");
  EXPECT_EQ(header.voltageUnit, "1V");
  EXPECT_EQ(header.currentUnit, "1uA");
  EXPECT_EQ(header.leakagePowerUnit, "1pW");
  EXPECT_EQ(header.pullingResistanceUnit, "1kohm");
  EXPECT_EQ(header.capacitiveLoadScale, 1.0);
  EXPECT_EQ(header.capacitiveLoadUnit, "pf");

  EXPECT_EQ(header.inputThresholdRise, 51);
  EXPECT_EQ(header.inputThresholdFall, 49);
  EXPECT_EQ(header.outputThresholdRise, 52);
  EXPECT_EQ(header.outputThresholdFall, 48);
  EXPECT_EQ(header.slewLowerRise, 21);
  EXPECT_EQ(header.slewLowerFall, 19);
  EXPECT_EQ(header.slewUpperRise, 81);
  EXPECT_EQ(header.slewUpperFall, 79);
  EXPECT_EQ(header.slewDerate, 0.5);

  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitanceScaleFarads(), 1e-12);

  ASSERT_EQ(header.wireLoads.size(), 2u);
  const auto& small = header.wireLoad("wl_small");
  EXPECT_EQ(small.capacitance, 0.0002);
  EXPECT_EQ(small.slope, 3.5);
  std::vector<std::pair<int, double>> table{{1, 2.0}, {4, 8.0}, {10, 20.5}};
  EXPECT_EQ(small.fanoutLength, table);
  EXPECT_THROW(header.wireLoad("wl_missing"), Error);
}

TEST(LibertyHeader, TextPastTheFirstCellIsNotParsed) {
  // The case's cell group holds unbalanced braces and a stray time_unit
  auto header = parseLibertyHeader(goodText(), "header_good.lib");
  EXPECT_EQ(header.timeUnit, "1ns");
}

TEST(LibertyHeader, RepeatedAttributeWithTheSameValueIsAccepted) {
  auto text = replaced(goodText(), "  voltage_unit", "  input_threshold_pct_rise : 51.0;\n  voltage_unit");
  EXPECT_EQ(parseLibertyHeader(text, "case.lib").inputThresholdRise, 51);
}

// MISSING ATTRIBUTES
TEST(LibertyHeader, MissingUnitThrows) {
  expectHeaderError(withoutLine(goodText(), "time_unit"), {"time_unit", "missing"});
  expectHeaderError(withoutLine(goodText(), "pulling_resistance_unit"), {"pulling_resistance_unit"});
  expectHeaderError(withoutLine(goodText(), "capacitive_load_unit"), {"capacitive_load_unit"});
}

TEST(LibertyHeader, MissingThresholdThrows) {
  expectHeaderError(withoutLine(goodText(), "slew_upper_threshold_pct_fall"), {"slew_upper_threshold_pct_fall"});
  expectHeaderError(withoutLine(goodText(), "input_threshold_pct_rise"), {"input_threshold_pct_rise"});
}

TEST(LibertyHeader, MissingDerateThrows) {
  expectHeaderError(withoutLine(goodText(), "slew_derate_from_library"), {"slew_derate_from_library"});
}

TEST(LibertyHeader, AttributeOnlyInsideOperatingConditionsDoesNotCount) {
  auto path = casePath("header_derate_in_group.lib");
  expectError([&] { parseLibertyHeader(readFile(path), path.string()); },
              {"slew_derate_from_library", "header_derate_in_group.lib"});
}

// GARBLED VALUES
TEST(LibertyHeader, GarbledNumberThrows) {
  expectHeaderError(replaced(goodText(), "input_threshold_pct_fall : 49;", "input_threshold_pct_fall : 4x9;"),
                    {"input_threshold_pct_fall", "4x9"});
  expectHeaderError(replaced(goodText(), "capacitive_load_unit (1,pf)", "capacitive_load_unit (one,pf)"),
                    {"capacitive_load_unit"});
  expectHeaderError(replaced(goodText(), "capacitive_load_unit (1,pf)", "capacitive_load_unit (1)"),
                    {"capacitive_load_unit"});
}

TEST(LibertyHeader, DuplicateWithAnotherValueThrows) {
  auto text = replaced(goodText(), "  voltage_unit", "  slew_lower_threshold_pct_rise : 10;\n  voltage_unit");
  expectHeaderError(text, {"slew_lower_threshold_pct_rise", "21", "10"});
  auto units = replaced(goodText(), "  voltage_unit", "  time_unit : \"1ps\";\n  voltage_unit");
  expectHeaderError(units, {"time_unit"});
}

TEST(LibertyHeader, PercentageLimits) {
  auto text = goodText();
  EXPECT_EQ(parseLibertyHeader(replaced(text, "slew_upper_threshold_pct_rise : 81;", "slew_upper_threshold_pct_rise : 100;"),
                               "case.lib")
                .slewUpperRise,
            100);
  expectHeaderError(replaced(text, "slew_upper_threshold_pct_rise : 81;", "slew_upper_threshold_pct_rise : 100.001;"),
                    {"slew_upper_threshold_pct_rise", "100.001"});

  EXPECT_EQ(parseLibertyHeader(replaced(text, "slew_lower_threshold_pct_fall : 19;", "slew_lower_threshold_pct_fall : 0;"),
                               "case.lib")
                .slewLowerFall,
            0);
  expectHeaderError(replaced(text, "slew_lower_threshold_pct_fall : 19;", "slew_lower_threshold_pct_fall : -0.001;"),
                    {"slew_lower_threshold_pct_fall"});
}

TEST(LibertyHeader, DerateMustBePositive) {
  auto text = goodText();
  expectHeaderError(replaced(text, "slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;"),
                    {"slew_derate_from_library"});
  EXPECT_EQ(parseLibertyHeader(replaced(text, "slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.001;"),
                               "case.lib")
                .slewDerate,
            0.001);
}

TEST(LibertyHeader, UnknownUnitsThrow) {
  expectHeaderError(replaced(goodText(), "time_unit : \"1ns\"", "time_unit : \"1fs\""), {"time_unit", "1fs"});
  expectHeaderError(replaced(goodText(), "(1,pf)", "(1,nf)"), {"capacitive_load_unit", "nf"});
}

TEST(LibertyHeader, GarbledStructureThrows) {
  expectHeaderError("library (x) {\n  operating_conditions (y) {\n    process : 1;\n", {"not closed"});
  expectHeaderError("technology (cmos) ;\n", {"library"});
  expectHeaderError("", {"library"});
  expectHeaderError(replaced(goodText(), "slope : 3.5;", ""), {"slope", "wl_small"});
  expectHeaderError(replaced(goodText(), "fanout_length (4, 8.0);", "fanout_length (1, 8.0);"), {"fanout 1", "wl_small"});
  expectHeaderError(replaced(goodText(), "fanout_length (4, 8.0);", "fanout_length (2.5, 8.0);"), {"wl_small"});
}

// UNIT SCALES
TEST(LibertyHeader, PicosecondsInLibraryUnits) {
  // a 1 ps bound is 0.001 in a 1ns library and 1 in a 1ps library, never 1 ns
  LibertyHeader header;
  header.timeUnit = "1ns";
  EXPECT_DOUBLE_EQ(header.picoseconds(1), 0.001);
  EXPECT_DOUBLE_EQ(header.picoseconds(2.5), 0.0025);
  header.timeUnit = "1ps";
  EXPECT_DOUBLE_EQ(header.picoseconds(1), 1);
  header.timeUnit = "1fortnight";
  EXPECT_THROW(header.picoseconds(1), rovit::Error);
}

TEST(LibertyHeader, TimeScales) {
  LibertyHeader header;
  header.timeUnit = "1ps";
  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-12);
  header.timeUnit = "10ps";
  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-11);
  header.timeUnit = "100ps";
  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-10);
  header.timeUnit = "1ns";
  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-9);
  header.timeUnit = "1us";
  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-6);

  for (const char* bad : {"1fs", "1ms", "ns", "", "1", "0ns", "-1ns", "xns"}) {
    header.timeUnit = bad;
    EXPECT_THROW(header.timeScaleSeconds(), Error) << bad;
  }
}

TEST(LibertyHeader, CapacitanceScales) {
  LibertyHeader header;
  header.capacitiveLoadScale = 1;
  header.capacitiveLoadUnit = "pf";
  EXPECT_DOUBLE_EQ(header.capacitanceScaleFarads(), 1e-12);
  header.capacitiveLoadUnit = "ff";
  EXPECT_DOUBLE_EQ(header.capacitanceScaleFarads(), 1e-15);
  header.capacitiveLoadScale = 10;
  EXPECT_DOUBLE_EQ(header.capacitanceScaleFarads(), 1e-14);

  header.capacitiveLoadUnit = "nf";
  EXPECT_THROW(header.capacitanceScaleFarads(), Error);
  header.capacitiveLoadUnit = "pf";
  header.capacitiveLoadScale = 0;
  EXPECT_THROW(header.capacitanceScaleFarads(), Error);
}

TEST(LibertyHeader, LeakagePowerScales) {
  LibertyHeader header;
  const std::pair<const char*, double> units[] = {{"1pW", 1e-12}, {"1nW", 1e-9},  {"10pW", 1e-11}, {"100nW", 1e-7},
                                                  {"1uW", 1e-6},  {"1mW", 1e-3},  {"1fW", 1e-15},  {" 1pW ", 1e-12},
                                                  {"1W", 1},      {"2.5pw", 2.5e-12}};
  for (const auto& [unit, watts] : units) {
    header.leakagePowerUnit = unit;
    EXPECT_DOUBLE_EQ(header.leakagePowerScaleWatts(), watts) << unit;
  }

  for (const char* bad : {"", "pW", "1p", "1pV", "0pW", "-1pW", "xpW", "1kW", "1MW", "1e-3W3", "W", "1ppW"}) {
    header.leakagePowerUnit = bad;
    EXPECT_THROW(header.leakagePowerScaleWatts(), Error) << bad;
  }
}

// WIRE LOAD LENGTHS
TEST(WireLoad, LengthsOfTheCaseTable) {
  auto header = parseLibertyHeader(goodText(), "header_good.lib");
  const auto& load = header.wireLoad("wl_small");

  // Table (1, 2.0) (4, 8.0) (10, 20.5), slope 3.5
  EXPECT_DOUBLE_EQ(load.lengthAt(1), 2.0);
  EXPECT_DOUBLE_EQ(load.lengthAt(4), 8.0);
  EXPECT_DOUBLE_EQ(load.lengthAt(10), 20.5);
  EXPECT_DOUBLE_EQ(load.lengthAt(2), 4.0);      // 2 + 6 * 1/3
  EXPECT_DOUBLE_EQ(load.lengthAt(7), 14.25);    // 8 + 12.5 * 3/6, last interval
  EXPECT_DOUBLE_EQ(load.lengthAt(11), 24.0);    // 20.5 + 3.5 * 1
  EXPECT_DOUBLE_EQ(load.lengthAt(13), 31.0);    // 20.5 + 3.5 * 3
  EXPECT_THROW(load.lengthAt(0), Error);
}

TEST(WireLoad, EmptyTableThrows) {
  WireLoad load;
  load.name = "empty";
  EXPECT_THROW(load.lengthAt(1), Error);
}

// AGREEMENT
TEST(LibertyHeader, SameThresholdsAndUnitsNamesTheFirstDifference) {
  auto first = parseLibertyHeader(goodText(), "a.lib");
  auto second = first;
  std::string difference = "stale";
  EXPECT_TRUE(first.sameThresholdsAndUnits(second, &difference));
  EXPECT_TRUE(difference.empty());

  second.slewUpperFall = 80;
  EXPECT_FALSE(first.sameThresholdsAndUnits(second, &difference));
  EXPECT_NE(difference.find("slew_upper_threshold_pct_fall"), std::string::npos) << difference;

  second = first;
  second.currentUnit = "1mA";
  EXPECT_FALSE(second.sameThresholdsAndUnits(first, &difference));
  EXPECT_NE(difference.find("current_unit"), std::string::npos) << difference;

  second = first;
  second.capacitiveLoadUnit = "ff";
  EXPECT_FALSE(first.sameThresholdsAndUnits(second, nullptr));

  second = first;
  second.slewDerate = 1;
  EXPECT_FALSE(first.sameThresholdsAndUnits(second, &difference));
  EXPECT_NE(difference.find("slew_derate_from_library"), std::string::npos) << difference;

  second = first;
  second.wireLoads.clear();
  EXPECT_TRUE(first.sameThresholdsAndUnits(second, &difference));
}

TEST(LibertyHeader, DisagreeingFilesThrowInBothOrders) {
  auto good = casePath("header_good.lib");
  auto other = casePath("header_threshold.lib");
  for (const auto& files : {std::vector<fs::path>{good, other}, std::vector<fs::path>{other, good}})
    expectError([&] { readAgreedHeader(files); },
                {"header_good.lib", "header_threshold.lib", "output_threshold_pct_rise"});
}

TEST(LibertyHeader, AgreedHeaderOfOneFileAndOfRepeats) {
  auto good = casePath("header_good.lib");
  EXPECT_EQ(readAgreedHeader({good}).outputThresholdRise, 52);
  EXPECT_EQ(readAgreedHeader({good, good, good}).outputThresholdRise, 52);
}

TEST(LibertyHeader, EmptyFileListThrows) { EXPECT_THROW(readAgreedHeader({}), Error); }

TEST(LibertyHeader, UnreadableFileThrows) {
  EXPECT_THROW(readAgreedHeader({casePath("header_good.lib"), casePath("no_such_header.lib")}), Error);
}

// SHIPPED KIT
TEST(KitHeader, SixShippedLibrariesAgree) {
  auto kit = Kit::open(pdkRoot());
  ASSERT_EQ(kit.shippedLibraries().size(), 6u);
  EXPECT_NO_THROW(kit.header());
}

TEST(KitHeader, TypicalHeaderValues) {
  auto kit = Kit::open(pdkRoot());
  auto header = parseLibertyHeader(readFile(kit.typicalLibrary()), kit.typicalLibrary().string());
  EXPECT_EQ(header.inputThresholdRise, 50);
  EXPECT_EQ(header.inputThresholdFall, 50);
  EXPECT_EQ(header.outputThresholdRise, 50);
  EXPECT_EQ(header.outputThresholdFall, 50);
  EXPECT_EQ(header.slewLowerRise, 20);
  EXPECT_EQ(header.slewLowerFall, 20);
  EXPECT_EQ(header.slewUpperRise, 80);
  EXPECT_EQ(header.slewUpperFall, 80);
  EXPECT_EQ(header.slewDerate, 1);
  EXPECT_DOUBLE_EQ(header.timeScaleSeconds(), 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitanceScaleFarads(), 1e-12);
}

TEST(KitHeader, WireLoad0_1k) {
  auto kit = Kit::open(pdkRoot());
  auto header = kit.header();
  const auto& load = header.wireLoad("0_1k");

  // Table (1, 6.43) (5, 38.56) (20, 146.8), slope 7.387
  EXPECT_DOUBLE_EQ(load.lengthAt(1), 6.43);
  EXPECT_NEAR(load.lengthAt(3), 22.495, 1e-9);    // 6.43 + 32.13 * 2/4
  EXPECT_NEAR(load.lengthAt(4), 30.5275, 1e-9);   // 6.43 + 32.13 * 3/4
  EXPECT_NEAR(load.lengthAt(12), 89.072, 1e-9);   // 38.56 + 108.24 * 7/15, last interval
  EXPECT_NEAR(load.lengthAt(20), 146.8, 1e-9);
  EXPECT_NEAR(load.lengthAt(22), 161.574, 1e-9);  // 146.8 + 7.387 * 2
}
