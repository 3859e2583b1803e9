#include <gtest/gtest.h>

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/library_reader.hpp"

namespace fs = std::filesystem;
using rovit::readLibertyLibrary;

namespace {

std::string writtenText() { return rovit::readFile(fs::path(ROVIT_CASES_DIR) / "liberty" / "written_nand2.lib"); }

// The timing group of A with exactly this when
const rovit::LibertyTiming& timingOf(const rovit::LibertyPin& pin, const std::string& when) {
  for (const auto& timing : pin.timings)
    if (timing.relatedPin == "A" && timing.when == when) return timing;
  throw std::logic_error("case lacks the group of A with when '" + when + "'");
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto position = text.find(from);
  if (position == std::string::npos) throw std::logic_error("case lacks " + from);
  return text.replace(position, from.size(), to);
}

}  // namespace

// WRITTEN LIBRARY
TEST(LibraryReader, ReadsPinsAndLimits) {
  auto library = readLibertyLibrary(writtenText(), "written_nand2.lib");
  EXPECT_EQ(library.header.timeUnit, "1ns");
  EXPECT_DOUBLE_EQ(library.header.slewUpperFall, 80);

  const auto& cell = library.cell("sg13g2_nand2_1");
  const auto& output = cell.pin("Y");
  EXPECT_EQ(output.direction, "output");
  EXPECT_DOUBLE_EQ(output.number("max_capacitance"), 0.2);
  EXPECT_DOUBLE_EQ(output.number("max_transition"), 2.5074);
  EXPECT_DOUBLE_EQ(cell.pin("A").number("rise_capacitance"), 0.00374963);
  EXPECT_DOUBLE_EQ(cell.pin("A").number("fall_capacitance"), 0.00375083);
  EXPECT_DOUBLE_EQ(cell.pin("B").number("fall_capacitance"), 0.004);
  EXPECT_EQ(output.timings.size(), 2U);
}

TEST(LibraryReader, TimingGroupsByWhenWithTheirOwnOrTemplateIndex) {
  auto library = readLibertyLibrary(writtenText(), "written_nand2.lib");
  const auto& output = library.cell("sg13g2_nand2_1").pin("Y");

  const auto& plain = timingOf(output, "");
  EXPECT_EQ(plain.table("cell_rise").slews, (std::vector<double>{0.0186, 0.1, 0.4, 1.2, 2.5074}));
  EXPECT_EQ(plain.table("cell_rise").loads, (std::vector<double>{0.001, 0.004, 0.0234, 0.108, 0.3}));
  EXPECT_THROW(plain.table("cell_fall"), rovit::Error);

  const auto& withB = timingOf(output, "B");
  EXPECT_EQ(withB.table("cell_rise").slews, (std::vector<double>{0.0186, 0.1, 0.4, 2.5074}));
  EXPECT_EQ(withB.table("cell_fall").slews, (std::vector<double>{0.0186, 0.3, 3.1}));
  EXPECT_EQ(withB.table("cell_fall").loads, (std::vector<double>{0.001, 0.004, 0.0234, 0.3}));

  EXPECT_EQ(withB.relatedPin, "A");
}

// MISSING PARTS
TEST(LibraryReader, MissingCellPinOrAttributeFails) {
  auto library = readLibertyLibrary(writtenText(), "written_nand2.lib");
  EXPECT_THROW(library.cell("sg13g2_nand3_1"), rovit::Error);
  EXPECT_THROW(library.cell("sg13g2_nand2_1").pin("C"), rovit::Error);
  EXPECT_THROW(library.cell("sg13g2_nand2_1").pin("Y").number("max_fanout"), rovit::Error);

  auto noMax = readLibertyLibrary(replaced(writtenText(), "max_capacitance : 0.2;", ""), "no_max.lib");
  EXPECT_THROW(noMax.cell("sg13g2_nand2_1").pin("Y").number("max_capacitance"), rovit::Error);
  auto noRise = readLibertyLibrary(replaced(writtenText(), "rise_capacitance : 0.00374963;", ""), "no_rise.lib");
  EXPECT_THROW(noRise.cell("sg13g2_nand2_1").pin("A").number("rise_capacitance"), rovit::Error);
}

// GARBLED TEXT
TEST(LibraryReader, GarbledTextFails) {
  auto text = writtenText();
  EXPECT_THROW(readLibertyLibrary(text.substr(0, text.rfind('}')), "cut.lib"), rovit::Error);
  EXPECT_THROW(readLibertyLibrary(text.substr(0, text.find("pin (A)")), "cut_in_cell.lib"), rovit::Error);
  EXPECT_THROW(readLibertyLibrary(text + "cell (x) { }\n", "trailing.lib"), rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "max_transition : 2.5074;\n      timing", "max_transition : 2.5o74;\n      timing"),
                                  "letter.lib")
                   .cell("sg13g2_nand2_1")
                   .pin("Y")
                   .number("max_transition"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "index_1 (\"0.0186, 0.3, 3.1\");", "index_1 (\"0.0186, 3.1, 0.3\");"),
                                  "descending.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "index_1 (\"0.0186, 0.3, 3.1\");", "index_1 (\"0.0186, , 3.1\");"),
                                  "empty_entry.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "cell_rise (delay_sg13g2_nand2_1) {\n          values",
                                           "cell_rise (no_such_template) {\n          values"),
                                  "no_template.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "pin (B) {", "pin (A) {"), "pin_twice.lib"), rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "capacitance : 0.0039;", "capacitance : 0.0039;\n      capacitance : 0.004;"),
                                  "attribute_twice.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "related_pin : \"A\";\n        when", "when"), "no_related.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "slew_derate_from_library : 1;", ""), "no_derate.lib"), rovit::Error);
}

// LEAKAGE
TEST(LibraryReader, LeakageGroupsAndCellAttributes) {
  auto library = readLibertyLibrary(writtenText(), "written_nand2.lib");
  const auto& cell = library.cell("sg13g2_nand2_1");
  EXPECT_EQ(cell.attributes.at("area"), "7.2576");
  EXPECT_EQ(cell.attributes.at("cell_leakage_power"), "77.3712");
  ASSERT_EQ(cell.leakage.size(), 4U);
  EXPECT_EQ(cell.leakage[0].when, "!A&!B");
  EXPECT_EQ(cell.leakage[0].value, "47.1808");
  EXPECT_EQ(cell.leakage[3].when, "A&B");
  EXPECT_EQ(cell.leakage[3].value, "159.057");
  EXPECT_GT(cell.leakage[3].line, cell.leakage[0].line);

  auto noValue = readLibertyLibrary(replaced(writtenText(), "value : 159.057;", ""), "no_value.lib");
  EXPECT_EQ(noValue.cell("sg13g2_nand2_1").leakage[3].value, "");
  EXPECT_THROW(readLibertyLibrary(replaced(writtenText(), "value : 159.057;", "value : 159.057;\n      value : 1;"),
                                  "value_twice.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(writtenText(), "area : 7.2576;", "area : 7.2576;\n    area : 8;"),
                                  "area_twice.lib"),
               rovit::Error);
}

// SENSE AND CONDITION
TEST(LibraryReader, EachGroupKeepsItsSenseAndSdfCond) {
  auto library = readLibertyLibrary(writtenText(), "written_nand2.lib");
  const auto& output = library.cell("sg13g2_nand2_1").pin("Y");
  EXPECT_EQ(timingOf(output, "").timingSense, "negative_unate");
  EXPECT_EQ(timingOf(output, "").sdfCond, "");
  EXPECT_EQ(timingOf(output, "B").timingSense, "negative_unate");
  EXPECT_EQ(timingOf(output, "B").sdfCond, "B == 1'b1");

  auto text = replaced(replaced(writtenText(), "timing_sense : negative_unate;", "timing_sense : non_unate;"),
                       "        timing_sense : negative_unate;", "        timing_sense : positive_unate;");
  auto flippedLibrary = readLibertyLibrary(text, "flipped.lib");
  const auto& flipped = flippedLibrary.cell("sg13g2_nand2_1").pin("Y");
  EXPECT_EQ(timingOf(flipped, "").timingSense, "non_unate");
  EXPECT_EQ(timingOf(flipped, "B").timingSense, "positive_unate");
}

TEST(LibraryReader, MissingOrUnknownSenseFails) {
  const std::string line = "        timing_sense : negative_unate;\n";
  EXPECT_THROW(readLibertyLibrary(replaced(writtenText(), line, ""), "no_sense.lib"), rovit::Error);
  for (const char* sense : {"negative", "\"\"", "nonunate", "non_unate_"}) {
    auto garbled = replaced(writtenText(), line, std::string("        timing_sense : ") + sense + ";\n");
    EXPECT_THROW(readLibertyLibrary(garbled, "sense.lib"), rovit::Error) << sense;
  }
}

TEST(LibraryReader, WhenAndSdfCondComeTogether) {
  auto text = writtenText();
  EXPECT_THROW(readLibertyLibrary(replaced(text, "        sdf_cond : \"B == 1'b1\";\n", ""), "no_sdf.lib"),
               rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "        when : \"B\";\n", ""), "no_when.lib"), rovit::Error);
  EXPECT_THROW(readLibertyLibrary(replaced(text, "        when : \"B\";\n        sdf_cond : \"B == 1'b1\";\n",
                                           "        when : \"B\";\n        sdf_cond : \"B == 1'b1\";\n"
                                           "        sdf_cond : \"B == 1'b1\";\n"),
                                  "sdf_twice.lib"),
               rovit::Error);
}
