#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "study/study.hpp"

namespace fs = std::filesystem;

namespace {

std::string goodText() { return rovit::readFile(fs::path(ROVIT_CASES_DIR) / "study" / "good.toml"); }

// Replaces the first occurrence of an exact line, or drops it when replacement is empty
std::string editLine(const std::string& text, const std::string& line, const std::string& replacement) {
  std::string padded = "\n" + text;
  auto position = padded.find("\n" + line + "\n");
  if (position == std::string::npos) throw std::logic_error("case text lacks line: " + line);
  std::string middle = replacement.empty() ? "\n" : "\n" + replacement + "\n";
  return (padded.substr(0, position) + middle + padded.substr(position + line.size() + 2)).substr(1);
}

std::string errorOf(const std::string& text) {
  try {
    rovit::parseStudy(text, "good.toml");
  } catch (const rovit::Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// GOOD STUDY
TEST(Study, ParsesGoodStudy) {
  auto study = rovit::loadStudy(fs::path(ROVIT_CASES_DIR) / "study" / "good.toml");
  EXPECT_EQ(study.name, "small");
  EXPECT_EQ(study.kit, "ihp-sg13g2");
  EXPECT_EQ(study.refineCorner, "ss_1p08V_m40C");
  EXPECT_EQ(study.extraLoads, (std::vector<double>{0.004, 0.008}));
  EXPECT_DOUBLE_EQ(study.refinePct, 2.5);
  EXPECT_DOUBLE_EQ(study.refinePs, 1.0);
  EXPECT_EQ(study.refinePasses, 4);
  EXPECT_EQ(study.stopTimeDoublings, 3);
  EXPECT_DOUBLE_EQ(study.arcPct, 5);
  EXPECT_DOUBLE_EQ(study.arcPs, 2);
  EXPECT_EQ(study.unseenPerArc, 4);
  EXPECT_DOUBLE_EQ(study.chainPct, 10);
  EXPECT_DOUBLE_EQ(study.pinPlacePct, 3);
  EXPECT_EQ(study.placeSearchRounds, 6);
  EXPECT_DOUBLE_EQ(study.placeSearchPct, 2);
  EXPECT_EQ(study.maxCapCell, "sg13g2_nand3_1");
  EXPECT_EQ(study.maxCapCorner, "ss_1p08V_m40C");
  EXPECT_DOUBLE_EQ(study.maxCapPct, 2);
  EXPECT_EQ(study.pinPlaceBench.deck, "tests/cases/pin_in_place/lumped_tt_1p20V_25C.sp");
  EXPECT_EQ(study.pinPlaceBench.corner, "tt_1p20V_25C");
  EXPECT_DOUBLE_EQ(study.pinPlaceBench.capacitance, 0.003);
  EXPECT_DOUBLE_EQ(study.pinPlaceBench.pct, 0.5);

  ASSERT_EQ(study.cells.size(), 3U);
  const auto& a21oi = study.cell("sg13g2_a21oi_1");
  EXPECT_EQ(a21oi.output, "Y");
  EXPECT_EQ(a21oi.function, "!((A1*A2)+B1)");
  EXPECT_EQ(a21oi.role, "study");
  EXPECT_DOUBLE_EQ(a21oi.drive, 1.5);
  EXPECT_EQ(study.cell("sg13g2_inv_1").role, "mapping");

  ASSERT_EQ(study.corners.size(), 3U);
  const auto& slow = study.corner("ss_1p08V_m40C");
  EXPECT_EQ(slow.process, "ss");
  EXPECT_DOUBLE_EQ(slow.vdd, 1.08);
  EXPECT_DOUBLE_EQ(slow.temp, -40);
  EXPECT_DOUBLE_EQ(study.corner("ff_1p65V_125C").vdd, 1.65);

  ASSERT_EQ(study.exclusions.size(), 4U);
  EXPECT_EQ(study.exclusions[2].when, "A1&!A2");
  EXPECT_EQ(study.exclusions[2].error, "+6.1%");
  EXPECT_EQ(study.exclusions[3].corner, "ff_1p65V_125C");

  EXPECT_THROW(study.cell("sg13g2_nor2_1"), rovit::Error);
  EXPECT_THROW(study.corner("tt_1p20V_m40C"), rovit::Error);
}

TEST(Study, RealStudiesParse) {
  auto folder = fs::path(ROVIT_CASES_DIR) / ".." / ".." / "study";
  auto ci = rovit::loadStudy(folder / "ci.toml");
  EXPECT_EQ(ci.name, "ci");
  EXPECT_EQ(ci.corners.size(), 6U);
  EXPECT_NO_THROW(ci.corner(ci.refineCorner));

  auto full = rovit::loadStudy(folder / "default.toml");
  EXPECT_EQ(full.name, "default");
  EXPECT_EQ(full.corners.size(), 30U);
  EXPECT_NO_THROW(full.corner("ff_1p65V_125C"));
  EXPECT_FALSE(ci.allowExtrapolation);
  EXPECT_FALSE(full.allowExtrapolation);
}

// MISSING AND UNKNOWN KEYS
TEST(Study, EachMissingRequiredKeyFails) {
  const std::vector<std::pair<std::string, std::string>> lines = {
      {"name = \"small\"", "name"},
      {"kit = \"ihp-sg13g2\"", "kit"},
      {"refine_corner = \"ss_1p08V_m40C\"", "refine_corner"},
      {"extra_loads = [0.004, 0.008]", "extra_loads"},
      {"refine_pct = 2.5", "refine_pct"},
      {"refine_ps = 1.0", "refine_ps"},
      {"refine_passes = 4", "refine_passes"},
      {"stop_time_doublings = 3", "stop_time_doublings"},
      {"pin_fit_estimate_pf = 0.003   # where the first ladder of every pin lies", "pin_fit_estimate_pf"},
      {"pin_fit_extensions = 3        # ladder extensions before a fit fails", "pin_fit_extensions"},
      {"waveform_density_pct = 0.1", "waveform_density_pct"},
      {"arc_pct = 5", "arc_pct"},
      {"arc_ps = 2", "arc_ps"},
      {"unseen_per_arc = 4", "unseen_per_arc"},
      {"chain_pct = 10", "chain_pct"},
      {"pin_place_pct = 3", "pin_place_pct"},
      {"place_search_rounds = 6", "place_search_rounds"},
      {"place_search_pct = 2", "place_search_pct"},
      {"max_cap_cell = \"sg13g2_nand3_1\"", "max_cap_cell"},
      {"max_cap_corner = \"ss_1p08V_m40C\"", "max_cap_corner"},
      {"max_cap_pct = 2", "max_cap_pct"},
      {"deck = \"tests/cases/pin_in_place/lumped_tt_1p20V_25C.sp\"", "deck"},
      {"capacitance_pf = 0.003", "capacitance_pf"},
      {"pct = 0.5", "pct"},
      {"name = \"sg13g2_a21oi_1\"", "name"},
      {"output = \"Y\"", "output"},
      {"function = \"!(A*B*C)\"", "function"},
      {"role = \"study\"", "role"},
      {"drive = 1.5", "drive"},
      {"name = \"tt_1p20V_25C\"", "name"},
      {"process = \"ss\"", "process"},
      {"vdd = 1.08", "vdd"},
      {"temp = -40", "temp"},
      {"cell = \"sg13g2_inv_1\"", "cell"},
      {"error = \"+6.1%\"", "error"},
  };
  for (const auto& [line, key] : lines) {
    auto message = errorOf(editLine(goodText(), line, ""));
    EXPECT_NE(message.find("missing key '" + key + "'"), std::string::npos) << line << ": " << message;
  }
}

TEST(Study, MissingSectionsFail) {
  auto text = goodText();
  EXPECT_NE(errorOf(text.substr(0, text.find("# CORNERS"))).find("corner"), std::string::npos);
  EXPECT_NE(errorOf(text.substr(0, text.find("# CELLS"))).find("cell"), std::string::npos);
}

TEST(Study, UnknownKeyFails) {
  const std::vector<std::pair<std::string, std::string>> places = {
      {"kit = \"ihp-sg13g2\"", "kit = \"ihp-sg13g2\"\nkits = \"ihp-sg13g2\""},
      {"refine_ps = 1.0", "refine_ps = 1.0\nrefine_steps = 2"},
      {"arc_ps = 2", "arc_ps = 2\narc_ns = 0.002"},
      {"pct = 0.5", "pct = 0.5\nstep_ps = 0.25"},
      {"drive = 1.5", "drive = 1.5\nstrength = 2"},
      {"temp = 25", "temp = 25\ntemperature = 25"},
      {"error = \"+6.1%\"", "error = \"+6.1%\"\nnote = \"slow side\""},
  };
  for (const auto& [line, replacement] : places) {
    auto message = errorOf(editLine(goodText(), line, replacement));
    EXPECT_NE(message.find("unknown key"), std::string::npos) << replacement << ": " << message;
  }
}

TEST(Study, GarbledTomlFails) {
  EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "arc_ps = 2", "arc_ps = "), "good.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "arc_ps = 2", "arc_ps = \"2\""), "good.toml"), rovit::Error);
  EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "refine_passes = 4", "refine_passes = 0"), "good.toml"),
               rovit::Error);
  for (const char* line : {"pin_place_pct = 0", "pin_place_pct = -3", "max_cap_pct = 0", "place_search_pct = -2"}) {
    std::string key = std::string(line).substr(0, std::string(line).find(' '));
    std::string original = key == "pin_place_pct" ? "pin_place_pct = 3" : key == "max_cap_pct" ? "max_cap_pct = 2"
                                                                                             : "place_search_pct = 2";
    EXPECT_THROW(rovit::parseStudy(editLine(goodText(), original, line), "good.toml"), rovit::Error) << line;
  }
  EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "place_search_rounds = 6", "place_search_rounds = 0"), "good.toml"),
               rovit::Error);
  EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "role = \"study\"", "role = \"timing\""), "good.toml"),
               rovit::Error);
  for (const char* loads : {"[0.004, nan]", "[inf]", "[0.004, -0.008]", "[0.004, \"0.008\"]", "[]"})
    EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "extra_loads = [0.004, 0.008]",
                                            std::string("extra_loads = ") + loads),
                                   "good.toml"),
                 rovit::Error)
        << loads;
  EXPECT_THROW(rovit::parseStudy("", "empty.toml"), rovit::Error);
  EXPECT_THROW(rovit::loadStudy(fs::path(ROVIT_CASES_DIR) / "study" / "absent.toml"), rovit::Error);
}

TEST(Study, ChainBoundMustBeAPositiveNumber) {
  for (const char* bound : {"chain_pct = 0", "chain_pct = -10", "chain_pct = \"10\"", "chain_pct = nan"})
    EXPECT_THROW(rovit::parseStudy(editLine(goodText(), "chain_pct = 10", bound), "good.toml"), rovit::Error) << bound;
  EXPECT_DOUBLE_EQ(rovit::parseStudy(editLine(goodText(), "chain_pct = 10", "chain_pct = 9.5"), "good.toml").chainPct, 9.5);
}

TEST(Study, ChainBenchIsReadStrictly) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_EQ(study.chainBench.deck, "tests/cases/chain_slews_nand3_tt_1p20V_25C.sp");
  EXPECT_EQ(study.chainBench.cell, "sg13g2_nand3_1");
  EXPECT_EQ(study.chainBench.corner, "tt_1p20V_25C");
  EXPECT_DOUBLE_EQ(study.chainBench.pct, 2);

  EXPECT_NE(errorOf(editLine(goodText(), "pct = 2", "pct = 0")), "");
  EXPECT_NE(errorOf(editLine(goodText(), "pct = 2", "")).find("missing key 'pct'"), std::string::npos);
  EXPECT_NE(errorOf(editLine(goodText(), "pct = 2", "pct = 2\nstep_ps = 2")).find("unknown key"), std::string::npos);
  auto text = goodText();
  auto at = text.find("corner = \"tt_1p20V_25C\"\npct = 2");
  ASSERT_NE(at, std::string::npos);
  const std::string corner = "corner = \"tt_1p20V_25C\"";
  EXPECT_NE(errorOf(text.replace(at, corner.size(), "corner = \"tt_1p20V_m40C\"")).find("tt_1p20V_m40C"),
            std::string::npos);
  EXPECT_NE(errorOf(editLine(goodText(), "[checks.chain_bench]", "")), "");
}

// CORNER NAMES
TEST(Study, CornerNameMustMatchItsConditions) {
  EXPECT_NO_THROW(rovit::parseStudy(goodText(), "good.toml"));
  auto message = errorOf(editLine(goodText(), "temp = -40", "temp = 40"));
  EXPECT_NE(message.find("ss_1p08V_40C"), std::string::npos) << message;
  EXPECT_NE(errorOf(editLine(goodText(), "vdd = 1.08", "vdd = 1.1")), "");
  EXPECT_NE(errorOf(editLine(goodText(), "process = \"ss\"", "process = \"tt\"")), "");
}

TEST(Study, CornerNames) {
  EXPECT_EQ(rovit::cornerName("ss", 1.08, -40), "ss_1p08V_m40C");
  EXPECT_EQ(rovit::cornerName("tt", 1.2, 25), "tt_1p20V_25C");
  EXPECT_EQ(rovit::cornerName("ff", 1.65, 125), "ff_1p65V_125C");
  EXPECT_EQ(rovit::cornerName("tt", 0.9, 0), "tt_0p90V_0C");
}

// DUPLICATES AND REFERENCES
TEST(Study, DuplicatedCellFails) {
  auto text = goodText() + "\n[[cell]]\nname = \"sg13g2_inv_1\"\noutput = \"Y\"\nfunction = \"!A\"\n"
                           "role = \"mapping\"\ndrive = 2\n";
  auto message = errorOf(text);
  EXPECT_NE(message.find("twice"), std::string::npos) << message;
}

TEST(Study, DuplicatedCornerFails) {
  auto text = goodText() + "\n[[corner]]\nname = \"tt_1p20V_25C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n";
  auto message = errorOf(text);
  EXPECT_NE(message.find("twice"), std::string::npos) << message;
}

TEST(Study, UnknownCornerReferenceFails) {
  auto refine = errorOf(editLine(goodText(), "refine_corner = \"ss_1p08V_m40C\"", "refine_corner = \"tt_1p20V_m40C\""));
  EXPECT_NE(refine.find("tt_1p20V_m40C"), std::string::npos) << refine;

  auto maxCap = errorOf(editLine(goodText(), "max_cap_corner = \"ss_1p08V_m40C\"", "max_cap_corner = \"ff_1p32V_25C\""));
  EXPECT_NE(maxCap.find("ff_1p32V_25C"), std::string::npos) << maxCap;

  auto bench = errorOf(editLine(goodText(), "corner = \"tt_1p20V_25C\"", "corner = \"tt_1p20V_m40C\""));
  EXPECT_NE(bench.find("tt_1p20V_m40C"), std::string::npos) << bench;

  auto excluded = errorOf(editLine(goodText(), "corner = \"ff_1p65V_125C\"", "corner = \"ss_1p08V_125C\""));
  EXPECT_NE(excluded.find("ss_1p08V_125C"), std::string::npos) << excluded;
}

TEST(Study, UnknownCellReferenceFails) {
  EXPECT_NE(errorOf(editLine(goodText(), "max_cap_cell = \"sg13g2_nand3_1\"", "max_cap_cell = \"sg13g2_nor2_1\"")), "");
  auto swept = errorOf(editLine(goodText(), "max_cap_cell = \"sg13g2_nand3_1\"", "max_cap_cell = \"sg13g2_o21ai_1\""));
  EXPECT_NE(swept.find("not a characterised cell"), std::string::npos) << swept;
  EXPECT_NE(errorOf(editLine(goodText(), "cell = \"sg13g2_inv_1\"", "cell = \"sg13g2_nor2_1\"")), "");
}

// EXCLUSIONS
TEST(Study, ExcludedWholeCell) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_TRUE(study.excluded("sg13g2_inv_1", "", "", "tt_1p20V_25C"));
  EXPECT_TRUE(study.excluded("sg13g2_inv_1", "A", "", "ss_1p08V_m40C"));
  EXPECT_TRUE(study.excluded("sg13g2_inv_1", "A", "", "ff_1p65V_125C"));
}

TEST(Study, ExcludedPin) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_TRUE(study.excluded("sg13g2_nand3_1", "C", "", "tt_1p20V_25C"));
  EXPECT_TRUE(study.excluded("sg13g2_nand3_1", "C", "A&B", "ss_1p08V_m40C"));
  EXPECT_FALSE(study.excluded("sg13g2_nand3_1", "B", "", "tt_1p20V_25C"));
  EXPECT_FALSE(study.excluded("sg13g2_nand3_1", "", "", "tt_1p20V_25C"));
}

TEST(Study, ExcludedWhenGroup) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_TRUE(study.excluded("sg13g2_a21oi_1", "B1", "A1&!A2", "tt_1p20V_25C"));
  EXPECT_TRUE(study.excluded("sg13g2_a21oi_1", "B1", "A1&!A2", "ss_1p08V_m40C"));
  EXPECT_FALSE(study.excluded("sg13g2_a21oi_1", "B1", "!A1&A2", "tt_1p20V_25C"));
  EXPECT_FALSE(study.excluded("sg13g2_a21oi_1", "B1", "", "tt_1p20V_25C"));
  EXPECT_FALSE(study.excluded("sg13g2_a21oi_1", "A2", "A1&!A2", "tt_1p20V_25C"));
}

TEST(Study, ExcludedAtOneCorner) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_TRUE(study.excluded("sg13g2_a21oi_1", "A1", "", "ff_1p65V_125C"));
  EXPECT_TRUE(study.excluded("sg13g2_a21oi_1", "A1", "A2&!B1", "ff_1p65V_125C"));
  EXPECT_FALSE(study.excluded("sg13g2_a21oi_1", "A1", "", "tt_1p20V_25C"));
  EXPECT_FALSE(study.excluded("sg13g2_a21oi_1", "A2", "", "ff_1p65V_125C"));
  EXPECT_FALSE(study.excluded("sg13g2_nand3_1", "A", "", "ff_1p65V_125C"));
}

// SWEEP SECTION
TEST(StudySweep, ParsesTheSection) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  ASSERT_TRUE(study.sweep.has_value());
  const auto& sweep = *study.sweep;
  ASSERT_EQ(sweep.cells.size(), 2U);
  EXPECT_EQ(sweep.cells[0].name, "sg13g2_o21ai_1");
  EXPECT_EQ(sweep.cells[0].chainPin, "A1");
  EXPECT_DOUBLE_EQ(sweep.cells[0].chainRisePs, 209);
  EXPECT_DOUBLE_EQ(sweep.cells[0].chainFallPs, 211);
  EXPECT_FALSE(sweep.cells[0].characterize);
  EXPECT_EQ(sweep.processes, (std::vector<std::string>{"ss", "ff"}));
  EXPECT_EQ(sweep.supplies, (std::vector<double>{0.9, 1.2}));
  EXPECT_EQ(sweep.temperatures, (std::vector<double>{-40, -10, 20, 50, 80, 110, 125, 150}));
  EXPECT_EQ(sweep.wireLoad, "0_1k");
  EXPECT_EQ(sweep.fanout, 4);
  EXPECT_DOUBLE_EQ(sweep.resolutionFloorPct, 0.1);
  EXPECT_DOUBLE_EQ(sweep.neighbourPct, 0.3);
  EXPECT_DOUBLE_EQ(sweep.benchPct, 0.5);
  ASSERT_EQ(sweep.benches.size(), 1U);
  EXPECT_EQ(sweep.benches[0].process, "ff");
  EXPECT_DOUBLE_EQ(sweep.benches[0].temp, -40);

  // a swept-only cell is no library cell
  EXPECT_THROW(study.cell("sg13g2_o21ai_1"), rovit::Error);
  EXPECT_NO_THROW(sweep.cell("sg13g2_o21ai_1"));
}

TEST(StudySweep, DefaultSuppliesAndTemperatures) {
  auto text = editLine(editLine(goodText(), "supplies = [0.9, 1.2]", ""),
                       "temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "");
  auto sweep = *rovit::parseStudy(text, "good.toml").sweep;
  EXPECT_EQ(sweep.supplies, (std::vector<double>{0.90, 1.08, 1.20, 1.32, 1.35, 1.50, 1.65}));
  ASSERT_EQ(sweep.temperatures.size(), 18U);
  EXPECT_DOUBLE_EQ(sweep.temperatures.front(), -40);
  EXPECT_DOUBLE_EQ(sweep.temperatures[16], 120);
  EXPECT_DOUBLE_EQ(sweep.temperatures.back(), 125);
}

TEST(StudySweep, MissingSectionLeavesNoSweep) {
  auto text = goodText();
  text = text.substr(0, text.find("# SWEEP"));
  // the swept-only cell then has no use
  EXPECT_NE(errorOf(text).find("neither characterised nor swept"), std::string::npos);
  text = editLine(text, "characterize = false", "");
  auto study = rovit::parseStudy(text, "good.toml");
  EXPECT_FALSE(study.sweep.has_value());
  EXPECT_EQ(study.cells.size(), 4U);
}

TEST(StudySweep, EachMissingKeyFails) {
  auto text = goodText();
  auto sweepAt = text.find("[sweep]");
  for (const char* key : {"cells", "processes", "wire_load", "fanout", "resolution_supply", "resolution_temp",
                          "resolution_floor_pct", "neighbour_pct", "bench_pct", "deck", "cell", "process", "supply",
                          "temp"}) {
    auto lineAt = text.find(std::string("\n") + key + " = ", sweepAt);
    ASSERT_NE(lineAt, std::string::npos) << key;
    auto lineEnd = text.find('\n', lineAt + 1);
    auto edited = text.substr(0, lineAt) + text.substr(lineEnd);
    auto message = errorOf(edited);
    EXPECT_NE(message.find(std::string("missing key '") + key + "'"), std::string::npos) << key << ": " << message;
  }
}

TEST(StudySweep, GarbledSectionFails) {
  const std::vector<std::pair<std::string, std::string>> edits = {
      {"fanout = 4", "fanout = 4\nstages = 8"},
      {"cells = [\"sg13g2_o21ai_1\", \"sg13g2_nand3_1\"]", "cells = [\"sg13g2_o21ai_1\", \"sg13g2_xor2_1\"]"},
      {"cells = [\"sg13g2_o21ai_1\", \"sg13g2_nand3_1\"]", "cells = [\"sg13g2_nand3_1\", \"sg13g2_nand3_1\"]"},
      {"cells = [\"sg13g2_o21ai_1\", \"sg13g2_nand3_1\"]", "cells = [\"sg13g2_o21ai_1\", \"sg13g2_a21oi_1\"]"},
      {"cells = [\"sg13g2_o21ai_1\", \"sg13g2_nand3_1\"]", "cells = []"},
      {"processes = [\"ss\", \"ff\"]", "processes = [\"ss\", \"nokit\"]"},
      {"processes = [\"ss\", \"ff\"]", "processes = [\"ss\", \"ss\"]"},
      {"supplies = [0.9, 1.2]", "supplies = [1.2, 0.9]"},
      {"supplies = [0.9, 1.2]", "supplies = [0.9, \"1.2\"]"},
      {"supplies = [0.9, 1.2]", "supplies = [-0.9, 1.2]"},
      {"temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "temperatures = [-30, -10, 20, 50, 80, 110, 125]"},
      {"temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "temperatures = [-40, -10, 20, 50, 80, 110, 120]"},
      {"temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "temperatures = [-40, -10, 20, 50, 80, 110, 125, 151]"},
      {"temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "temperatures = [-40, 20, -10, 50, 80, 110, 125]"},
      {"temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "temperatures = [-40, 20, 125, 150]"},
      {"temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]", "temperatures = [-40, -10, 20, 50, 125, 150]"},
      {"resolution_supply = 1.2", "resolution_supply = 1.08"},
      {"resolution_temp = 20", "resolution_temp = 25"},
      {"neighbour_pct = 0.3", "neighbour_pct = 0"},
      {"bench_pct = 0.5", "bench_pct = -0.5"},
      {"fanout = 4", "fanout = 0"},
      {"temp = -40\n", "temp = -30\n"},
      {"chain_stage_ps = [209, 211]", "chain_stage_ps = [209, 0]"},
      {"chain_stage_ps = [209, 211]", "chain_stage_ps = [209]"},
      {"chain_stage_ps = [209, 211]", "chain_stage_ps = [209, 211, 200]"},
      {"chain_stage_ps = [209, 211]", "chain_stage_ps = 209"},
      {"characterize = false", "characterize = \"no\""},
  };
  for (const auto& [line, replacement] : edits) {
    auto text = goodText();
    auto at = line.back() == '\n' ? text.rfind(line) : text.find(line);
    ASSERT_NE(at, std::string::npos) << line;
    text.replace(at, line.size(), replacement);
    EXPECT_THROW(rovit::parseStudy(text, "good.toml"), rovit::Error) << replacement;
  }
}

TEST(StudySweep, SixTemperaturesUpTo125CAreEnough) {
  auto text = editLine(goodText(), "temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]",
                       "temperatures = [-40, -10, 20, 50, 80, 125]");
  EXPECT_EQ(rovit::parseStudy(text, "good.toml").sweep->temperatures.size(), 6U);
}

TEST(StudySweep, SweptCellNeedsItsChainPin) {
  auto message = errorOf(editLine(goodText(), "chain_pin = \"A1\"", ""));
  EXPECT_NE(message.find("chain_pin"), std::string::npos) << message;
}

TEST(StudySweep, RealStudiesSweepEveryStudyCell) {
  auto folder = fs::path(ROVIT_CASES_DIR) / ".." / ".." / "study";
  auto full = rovit::loadStudy(folder / "default.toml");
  ASSERT_TRUE(full.sweep.has_value());
  EXPECT_EQ(full.sweep->cells.size(), 6U);
  EXPECT_EQ(full.sweep->supplies.size(), 7U);
  EXPECT_EQ(full.sweep->temperatures.size(), 18U);
  auto ci = rovit::loadStudy(folder / "ci.toml");
  ASSERT_TRUE(ci.sweep.has_value());
  EXPECT_EQ(ci.sweep->cells.size() * ci.sweep->processes.size() * ci.sweep->supplies.size() *
                ci.sweep->temperatures.size(),
            216U);
}

// INVERSION VOLTAGE AND SPLINE ERROR KEYS
TEST(StudySweep, InversionAndErrorDefaults) {
  auto sweep = *rovit::parseStudy(goodText(), "good.toml").sweep;
  EXPECT_EQ(sweep.inversionCells, (std::vector<std::string>{"sg13g2_o21ai_1", "sg13g2_nand3_1"}));
  EXPECT_EQ(sweep.inversionSupplies, sweep.supplies);
  EXPECT_EQ(sweep.errorTemperatures, (std::vector<double>{-35, 5, 45, 85, 122.5}));
}

TEST(StudySweep, InversionAndErrorKeys) {
  auto text = editLine(goodText(), "bench_pct = 0.5",
                       "bench_pct = 0.5\ninversion_cells = [\"sg13g2_nand3_1\"]\n"
                       "inversion_supplies = [0.9, 1.08, 1.2]\nerror_temperatures = [-39.9, 124.9]");
  auto sweep = *rovit::parseStudy(text, "good.toml").sweep;
  EXPECT_EQ(sweep.inversionCells, (std::vector<std::string>{"sg13g2_nand3_1"}));
  EXPECT_EQ(sweep.inversionSupplies, (std::vector<double>{0.9, 1.08, 1.2}));
  EXPECT_EQ(sweep.errorTemperatures, (std::vector<double>{-39.9, 124.9}));
}

TEST(StudySweep, BadInversionAndErrorKeysFail) {
  for (const char* line : {
           "inversion_cells = [\"sg13g2_inv_1\"]",
           "inversion_cells = [\"sg13g2_nand3_1\", \"sg13g2_nand3_1\"]",
           "inversion_supplies = [1.2]",
           "inversion_supplies = [1.2, 0.9]",
           "inversion_supplies = [0, 0.9]",
           "error_temperatures = [-40]",
           "error_temperatures = [125]",
           "error_temperatures = [20]",
           "error_temperatures = [45, 5]",
           "error_temperatures = [\"5\"]",
       }) {
    auto text = editLine(goodText(), "bench_pct = 0.5", std::string("bench_pct = 0.5\n") + line);
    EXPECT_THROW(rovit::parseStudy(text, "good.toml"), rovit::Error) << line;
  }
}

// FUNCTIONS
TEST(Study, FunctionThatDoesNotParseNamesFileTableAndCell) {
  auto message = errorOf(editLine(goodText(), "function = \"!A\"", "function = \"!(A\""));
  EXPECT_EQ(message, "good.toml [[cell]] sg13g2_inv_1: function '!(A' does not parse: missing ')' at column 4");
  auto juxtaposed = errorOf(editLine(goodText(), "function = \"!(A*B*C)\"", "function = \"!(A B*C)\""));
  EXPECT_EQ(juxtaposed.rfind("good.toml [[cell]] sg13g2_nand3_1: function '!(A B*C)' does not parse: ", 0), 0U)
      << juxtaposed;
}

// MODEL RANGE
namespace {

const std::string kFlagLine = "allow_extrapolation = true   # the sweep reaches 150 C";
const std::string kTempsLine = "temperatures = [-40, -10, 20, 50, 80, 110, 125, 150]";

// The good study without the flag and without its 150 C sweep point
std::string inRangeText() {
  return editLine(editLine(goodText(), kFlagLine, ""), kTempsLine, "temperatures = [-40, -10, 20, 50, 80, 110, 125]");
}

// One more tt corner, named from its conditions
std::string withCorner(const std::string& text, const std::string& vdd, const std::string& temp) {
  auto name = rovit::cornerName("tt", std::stod(vdd), std::stod(temp));
  return text + "\n[[corner]]\nname = \"" + name + "\"\nprocess = \"tt\"\nvdd = " + vdd + "\ntemp = " + temp + "\n";
}

std::string withSweepLine(const std::string& text, const std::string& line) {
  return editLine(text, "bench_pct = 0.5", "bench_pct = 0.5\n" + line);
}

bool mentions(const std::string& message, const std::vector<std::string>& parts) {
  for (const auto& part : parts)
    if (message.find(part) == std::string::npos) return false;
  return true;
}

}  // namespace

TEST(StudyRange, CornerSupplyLimits) {
  for (const char* vdd : {"0.90", "1.65"}) {
    auto study = rovit::parseStudy(withCorner(goodText(), vdd, "25"), "good.toml");
    EXPECT_DOUBLE_EQ(study.corners.back().vdd, std::stod(vdd));
  }
  const std::vector<std::pair<std::string, std::string>> outside = {
      {"0.899", "tt_0p89V_25C"}, {"1.651", "tt_1p65V_25C"}, {"12", "tt_12p00V_25C"}};
  for (const auto& [vdd, name] : outside) {
    auto message = errorOf(withCorner(goodText(), vdd, "25"));
    EXPECT_TRUE(mentions(message, {"good.toml [[corner]] " + name + ":", "vdd " + vdd + " V", "0.90 V to 1.65 V"}))
        << vdd << ": " << message;
  }
}

TEST(StudyRange, SweepSupplyLimits) {
  for (const char* line : {"supplies = [0.90, 1.2]", "supplies = [0.9, 1.2, 1.65]"}) {
    auto text = editLine(goodText(), "supplies = [0.9, 1.2]", line);
    EXPECT_NO_THROW(rovit::parseStudy(text, "good.toml")) << line;
  }
  for (const char* value : {"0.899", "1.651", "12"}) {
    std::string list = std::string(value) == "0.899" ? "[0.899, 1.2]" : std::string("[0.9, 1.2, ") + value + "]";
    auto message = errorOf(editLine(goodText(), "supplies = [0.9, 1.2]", "supplies = " + list));
    EXPECT_TRUE(mentions(message, {"good.toml [sweep]:", "supplies entry " + std::string(value) + " V",
                                   "0.90 V to 1.65 V"}))
        << value << ": " << message;
  }
}

TEST(StudyRange, InversionSupplyLimits) {
  for (const char* line : {"inversion_supplies = [0.90, 1.2]", "inversion_supplies = [1.2, 1.65]"}) {
    auto sweep = *rovit::parseStudy(withSweepLine(goodText(), line), "good.toml").sweep;
    EXPECT_EQ(sweep.inversionSupplies.size(), 2U) << line;
  }
  for (const char* value : {"0.899", "1.651", "12"}) {
    std::string list = std::string(value) == "0.899" ? "[0.899, 1.2]" : std::string("[1.2, ") + value + "]";
    auto message = errorOf(withSweepLine(goodText(), "inversion_supplies = " + list));
    EXPECT_TRUE(mentions(message, {"good.toml [sweep]:", "inversion_supplies entry " + std::string(value) + " V",
                                   "0.90 V to 1.65 V"}))
        << value << ": " << message;
  }
}

TEST(StudyRange, CornerTemperatureLowLimit) {
  auto study = rovit::parseStudy(withCorner(inRangeText(), "1.2", "-40"), "good.toml");
  EXPECT_DOUBLE_EQ(study.corner("tt_1p20V_m40C").temp, -40);
  auto message = errorOf(withCorner(goodText(), "1.2", "-40.1"));
  EXPECT_TRUE(mentions(message, {"good.toml [[corner]] tt_1p20V_m40C:", "temp -40.1 C", "-40 C"})) << message;
}

TEST(StudyRange, CornerAbove125CNeedsTheFlag) {
  auto plain = rovit::parseStudy(withCorner(inRangeText(), "1.2", "125"), "good.toml");
  EXPECT_FALSE(plain.allowExtrapolation);
  EXPECT_FALSE(rovit::extrapolated(plain.corner("tt_1p20V_125C")));

  auto message = errorOf(withCorner(inRangeText(), "1.2", "125.5"));
  EXPECT_TRUE(mentions(message, {"good.toml [[corner]] tt_1p20V_126C:", "temp 125.5 C", "125 C",
                                 "allow_extrapolation"}))
      << message;

  auto flagged = rovit::parseStudy(withCorner(goodText(), "1.2", "125.5"), "good.toml");
  EXPECT_TRUE(flagged.allowExtrapolation);
  EXPECT_TRUE(rovit::extrapolated(flagged.corner("tt_1p20V_126C")));
}

TEST(StudyRange, CornerNeverAbove150C) {
  auto study = rovit::parseStudy(withCorner(goodText(), "1.2", "150"), "good.toml");
  EXPECT_TRUE(rovit::extrapolated(study.corner("tt_1p20V_150C")));
  auto message = errorOf(withCorner(goodText(), "1.2", "150.5"));
  EXPECT_TRUE(mentions(message, {"good.toml [[corner]] tt_1p20V_151C:", "temp 150.5 C", "150 C"})) << message;
}

TEST(StudyRange, Sweep150CNeedsTheFlag) {
  auto message = errorOf(editLine(goodText(), kFlagLine, ""));
  EXPECT_TRUE(mentions(message, {"good.toml [sweep]:", "temperatures entry 150 C", "allow_extrapolation"})) << message;

  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_DOUBLE_EQ(study.sweep->temperatures.back(), 150);
  EXPECT_NE(errorOf(editLine(goodText(), kTempsLine, "temperatures = [-40, -10, 20, 50, 80, 110, 125, 150.5]")), "");

  auto plain = rovit::parseStudy(inRangeText(), "good.toml");
  EXPECT_FALSE(plain.allowExtrapolation);
  EXPECT_DOUBLE_EQ(plain.sweep->temperatures.back(), 125);
}

TEST(StudyRange, FlagMustBeBoolean) {
  for (const char* value : {"\"yes\"", "1"}) {
    auto message = errorOf(editLine(goodText(), kFlagLine, std::string("allow_extrapolation = ") + value));
    EXPECT_TRUE(mentions(message, {"good.toml:", "'allow_extrapolation' must be true or false"}))
        << value << ": " << message;
  }
  auto off = editLine(editLine(goodText(), kFlagLine, "allow_extrapolation = false"), kTempsLine,
                      "temperatures = [-40, -10, 20, 50, 80, 110, 125]");
  EXPECT_FALSE(rovit::parseStudy(off, "good.toml").allowExtrapolation);
}

TEST(StudyRange, ExtrapolatedAbove125C) {
  EXPECT_FALSE(rovit::extrapolated({"tt_1p20V_125C", "tt", 1.2, 125}));
  EXPECT_TRUE(rovit::extrapolated({"tt_1p20V_125C", "tt", 1.2, 125.001}));
  EXPECT_FALSE(rovit::extrapolated({"tt_1p20V_m40C", "tt", 1.2, -40}));
}

// PIN CAPACITANCE FIT
namespace {
const std::string kLadderLine =
    "pin_fit_ladder = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5, 1.65, 1.8]   # times the estimate (design review Q1)";
}  // namespace

TEST(Study, PinFitSettingsAreRead) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  ASSERT_EQ(study.pinFitLadder.size(), 10U);
  EXPECT_DOUBLE_EQ(study.pinFitLadder.front(), 0.7);
  EXPECT_DOUBLE_EQ(study.pinFitLadder.back(), 1.8);
  EXPECT_DOUBLE_EQ(study.pinFitEstimate, 0.003);
  EXPECT_EQ(study.pinFitExtensions, 3);
}

TEST(Study, PinFitLadderRisesStrictlyWithEightRatiosAtLeast) {
  auto eight = rovit::parseStudy(
      editLine(goodText(), kLadderLine, "pin_fit_ladder = [0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8]"), "good.toml");
  EXPECT_EQ(eight.pinFitLadder.size(), 8U);
  for (const char* ladder : {"[0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.8]", "[0.7, 0.8, 0.9, 1.0, 1.0, 1.2, 1.4, 1.8]",
                             "[0.7, 0.9, 0.8, 1.0, 1.1, 1.2, 1.4, 1.8]", "[0, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.8]",
                             "[0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, \"big\"]"}) {
    auto message = errorOf(editLine(goodText(), kLadderLine, std::string("pin_fit_ladder = ") + ladder));
    EXPECT_NE(message.find("good.toml [grid]"), std::string::npos) << ladder << ": " << message;
    EXPECT_NE(message.find("pin_fit_ladder"), std::string::npos) << ladder << ": " << message;
  }
  auto missing = errorOf(editLine(goodText(), kLadderLine, ""));
  EXPECT_NE(missing.find("pin_fit_ladder"), std::string::npos) << missing;
}

TEST(Study, PinFitEstimateAndCountAreChecked) {
  for (const char* value : {"0", "-0.003", "\"small\""}) {
    auto message = errorOf(editLine(goodText(), "pin_fit_estimate_pf = 0.003   # where the first ladder of every pin lies",
                                    std::string("pin_fit_estimate_pf = ") + value));
    EXPECT_NE(message.find("pin_fit_estimate_pf"), std::string::npos) << value << ": " << message;
  }
  for (const char* value : {"-1", "1.5"}) {
    auto message = errorOf(editLine(goodText(), "pin_fit_extensions = 3        # ladder extensions before a fit fails",
                                    std::string("pin_fit_extensions = ") + value));
    EXPECT_NE(message.find("pin_fit_extensions"), std::string::npos) << value << ": " << message;
  }
}

TEST(Study, PinFitBenchIsReadStrictly) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_EQ(study.pinFitBench.cell, "sg13g2_nand3_1");
  EXPECT_EQ(study.pinFitBench.edge, "fall");
  EXPECT_DOUBLE_EQ(study.pinFitBench.pct, 1);

  const std::vector<std::pair<std::string, std::string>> bad = {
      {"edge = \"fall\"", "edge = \"down\""},
      {"pin = \"A\"", "pin = \"A\"\nextra = 1"},
      {"pct = 1", "pct = 0"},
      {"cell = \"sg13g2_nand3_1\"\npin = \"A\"", "cell = \"sg13g2_nokit_1\"\npin = \"A\""},
  };
  auto text = goodText();
  auto at = text.find("[checks.pin_fit_bench]");
  ASSERT_NE(at, std::string::npos);
  for (const auto& [line, replacement] : bad) {
    auto head = text.substr(0, at);
    auto tail = text.substr(at);
    auto found = tail.find(line);
    ASSERT_NE(found, std::string::npos) << line;
    tail.replace(found, line.size(), replacement);
    auto message = errorOf(head + tail);
    EXPECT_NE(message.find("pin_fit_bench"), std::string::npos) << replacement << ": " << message;
  }
  auto missing = text.substr(0, at) + text.substr(text.find("# CELLS", at));
  EXPECT_NE(errorOf(missing).find("missing key 'pin_fit_bench'"), std::string::npos) << errorOf(missing);
}

// LEAKAGE BENCH
namespace {

// The study text with one line of [checks.leakage_bench] replaced, or dropped where replacement is empty
std::string withLeakageLine(const std::string& line, const std::string& replacement) {
  auto text = goodText();
  auto at = text.find("[checks.leakage_bench]\n");
  if (at == std::string::npos) throw std::logic_error("case text lacks [checks.leakage_bench]");
  auto found = text.find(line + "\n", at);
  if (found == std::string::npos || found > text.find("# CELLS", at))
    throw std::logic_error("[checks.leakage_bench] lacks line: " + line);
  return text.replace(found, line.size() + 1, replacement.empty() ? "" : replacement + "\n");
}

}  // namespace

TEST(Study, LeakageBenchIsRead) {
  auto study = rovit::parseStudy(goodText(), "good.toml");
  EXPECT_EQ(study.leakageBench.cell, "sg13g2_a21oi_1");
  EXPECT_EQ(study.leakageBench.corner, "tt_1p20V_25C");
  EXPECT_EQ(study.leakageBench.state, "A1=1 A2=0 B1=0");
  EXPECT_EQ(study.leakageBench.values, (std::map<std::string, bool>{{"A1", true}, {"A2", false}, {"B1", false}}));
  EXPECT_DOUBLE_EQ(study.leakageBench.pct, 5);

  auto reordered = rovit::parseStudy(withLeakageLine("state = \"A1=1 A2=0 B1=0\"", "state = \"B1=0  A2=0 A1=1\""),
                                     "good.toml");
  EXPECT_EQ(reordered.leakageBench.values, study.leakageBench.values);

  auto folder = fs::path(ROVIT_CASES_DIR) / ".." / ".." / "study";
  for (const char* file : {"ci.toml", "default.toml"}) {
    auto real = rovit::loadStudy(folder / file);
    EXPECT_EQ(real.leakageBench.cell, "sg13g2_nand2_1") << file;
    EXPECT_EQ(real.leakageBench.values, (std::map<std::string, bool>{{"A", true}, {"B", true}})) << file;
    EXPECT_DOUBLE_EQ(real.leakageBench.pct, 5) << file;
  }
}

TEST(Study, LeakageBenchIsReadStrictly) {
  const std::vector<std::pair<std::string, std::string>> bad = {
      {"pct = 5", "pct = 5\nwindow_s = 1"},
      {"cell = \"sg13g2_a21oi_1\"", ""},
      {"corner = \"tt_1p20V_25C\"", ""},
      {"state = \"A1=1 A2=0 B1=0\"", ""},
      {"pct = 5", ""},
      {"pct = 5", "pct = 0"},
      {"pct = 5", "pct = -5"},
      {"pct = 5", "pct = \"5\""},
      {"cell = \"sg13g2_a21oi_1\"", "cell = \"sg13g2_o21ai_1\""},
      {"cell = \"sg13g2_a21oi_1\"", "cell = \"sg13g2_nor2_1\""},
      {"corner = \"tt_1p20V_25C\"", "corner = \"tt_1p20V_m40C\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1=1 A2=0\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1=1 A2=0 B1=0 C=1\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1=1 A1=0 A2=0 B1=0\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1=2 A2=0 B1=0\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1 A2=0 B1=0\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1=1,A2=0,B1=0\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"a1=1 A2=0 B1=0\""},
      {"state = \"A1=1 A2=0 B1=0\"", "state = \"A1=1 A2=0 =0\""},
  };
  for (const auto& [line, replacement] : bad) {
    auto message = errorOf(withLeakageLine(line, replacement));
    EXPECT_EQ(message.rfind("good.toml [checks.leakage_bench]: ", 0), 0U) << replacement << ": " << message;
  }
  EXPECT_NE(errorOf(withLeakageLine("pct = 5", "")).find("missing key 'pct'"), std::string::npos);
  EXPECT_NE(errorOf(withLeakageLine("corner = \"tt_1p20V_25C\"", "corner = \"tt_1p20V_m40C\"")).find("tt_1p20V_m40C"),
            std::string::npos);
  EXPECT_NE(errorOf(withLeakageLine("cell = \"sg13g2_a21oi_1\"", "cell = \"sg13g2_o21ai_1\""))
                .find("not a characterised cell"),
            std::string::npos);
  EXPECT_NE(errorOf(withLeakageLine("state = \"A1=1 A2=0 B1=0\"", "state = \"A1=1 A2=0\"")).find("B1"),
            std::string::npos);

  auto text = goodText();
  auto at = text.find("[checks.leakage_bench]");
  auto missing = text.substr(0, at) + text.substr(text.find("# CELLS", at));
  EXPECT_NE(errorOf(missing).find("missing key 'leakage_bench'"), std::string::npos) << errorOf(missing);
}

TEST(Study, InputStateOfEveryInputOnce) {
  EXPECT_EQ(rovit::parseInputState("A=1 B=0", {"A", "B"}, "here"),
            (std::map<std::string, bool>{{"A", true}, {"B", false}}));
  EXPECT_EQ(rovit::parseInputState("B=0 A=1", {"A", "B"}, "here"),
            (std::map<std::string, bool>{{"A", true}, {"B", false}}));
  for (const char* bad : {"", "A=1", "A=1 B=0 C=0", "A=1 A=1 B=0", "A=1 B=x", "A=1 B", "A=1 B=01", "=1 A=1 B=0"})
    EXPECT_THROW(rovit::parseInputState(bad, {"A", "B"}, "here"), rovit::Error) << bad;
}
