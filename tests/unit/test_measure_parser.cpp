#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "common/text.hpp"
#include "pool/measure_parser.hpp"

using rovit::parseNgspiceOutput;
using rovit::ParsedRun;

namespace {

const std::vector<std::string> kInverterMeasures = {"delay_fall", "delay_rise", "t_cross", "v_end", "delay_sum"};

std::string sample(const std::string& name) {
  return rovit::readFile(std::string(ROVIT_CASES_DIR) + "/ngspice/" + name + ".log");
}

bool mentions(const ParsedRun& run, const std::string& text) {
  for (const auto& problem : run.problems)
    if (problem.find(text) != std::string::npos) return true;
  return false;
}

std::string listed(const ParsedRun& run) {
  std::string text;
  for (const auto& problem : run.problems) text += problem + "\n";
  return text;
}

}  // namespace

// CAPTURED RUNS
TEST(MeasureParser, CleanInverterRun) {
  auto run = parseNgspiceOutput(sample("clean"), kInverterMeasures);
  ASSERT_TRUE(run.ok()) << listed(run);
  EXPECT_TRUE(run.failedMeasures.empty());
  ASSERT_EQ(run.values.size(), 5u);
  EXPECT_DOUBLE_EQ(run.values.at("delay_fall"), 3.250223e-11);
  EXPECT_DOUBLE_EQ(run.values.at("delay_rise"), 3.589720e-11);
  EXPECT_DOUBLE_EQ(run.values.at("t_cross"), 3.06090e-09);
  EXPECT_DOUBLE_EQ(run.values.at("v_end"), 1.2);
  EXPECT_DOUBLE_EQ(run.values.at("delay_sum"), 6.83994e-11);
}

TEST(MeasureParser, FailedWhenMeasure) {
  auto run = parseNgspiceOutput(sample("failed_when"), kInverterMeasures);
  EXPECT_FALSE(run.ok());
  EXPECT_EQ(run.failedMeasures, std::vector<std::string>{"t_cross"});
  EXPECT_EQ(run.problems.size(), 1u) << listed(run);
  EXPECT_TRUE(mentions(run, "t_cross")) << listed(run);
  EXPECT_EQ(run.values.count("t_cross"), 0u);
  EXPECT_DOUBLE_EQ(run.values.at("delay_rise"), 3.589720e-11);
}

TEST(MeasureParser, FailedTrigTargMeasureAndDependentParam) {
  auto run = parseNgspiceOutput(sample("failed_trig_targ"), kInverterMeasures);
  EXPECT_FALSE(run.ok());
  EXPECT_EQ(run.failedMeasures, (std::vector<std::string>{"delay_rise", "delay_sum"}));
  EXPECT_EQ(run.problems.size(), 2u) << listed(run);
  EXPECT_EQ(run.values.count("delay_rise"), 0u);
  EXPECT_EQ(run.values.count("delay_sum"), 0u);
  EXPECT_DOUBLE_EQ(run.values.at("delay_fall"), 3.250223e-11);
}

TEST(MeasureParser, MissingOsdiWithPdkUnset) {
  auto run = parseNgspiceOutput(sample("missing_osdi"), kInverterMeasures);
  EXPECT_FALSE(run.ok());
  EXPECT_TRUE(run.values.empty());
  EXPECT_TRUE(run.failedMeasures.empty());
  EXPECT_TRUE(mentions(run, "Error opening osdi lib")) << listed(run);
  EXPECT_TRUE(mentions(run, "Error: PDK: no such variable")) << listed(run);
  EXPECT_TRUE(mentions(run, "ERROR, library file cornerMOSlv.lib not found")) << listed(run);
  EXPECT_TRUE(mentions(run, "ERROR: fatal error in ngspice")) << listed(run);
  EXPECT_TRUE(mentions(run, "measure delay_fall is missing")) << listed(run);
}

TEST(MeasureParser, SyntaxErrorLine) {
  auto run = parseNgspiceOutput(sample("syntax_error"), {"t_half"});
  EXPECT_FALSE(run.ok());
  EXPECT_TRUE(mentions(run, "Error on line 5")) << listed(run);
  EXPECT_TRUE(mentions(run, "could not find a valid modelname")) << listed(run);
  EXPECT_TRUE(mentions(run, "Simulation interrupted due to error")) << listed(run);
  EXPECT_TRUE(mentions(run, "Error: incomplete or empty netlist")) << listed(run);
  EXPECT_TRUE(mentions(run, "measure t_half is missing")) << listed(run);
  EXPECT_FALSE(mentions(run, "warning, can't find model")) << listed(run);
}

TEST(MeasureParser, RecoveredGminSteppingPasses) {
  auto run = parseNgspiceOutput(sample("gmin_warning"), {"y_end"});
  ASSERT_TRUE(run.ok()) << listed(run);
  EXPECT_EQ(run.values.at("y_end"), 0.0);
}

TEST(MeasureParser, ControlBlockRunPrintsTwice) {
  auto run = parseNgspiceOutput(sample("printed_twice"), kInverterMeasures);
  EXPECT_FALSE(run.ok());
  EXPECT_TRUE(run.values.empty());
  EXPECT_TRUE(mentions(run, "measure delay_fall printed 2 times")) << listed(run);
  EXPECT_TRUE(mentions(run, "measure v_end printed 2 times")) << listed(run);
  EXPECT_TRUE(mentions(run, "measure delay_sum printed 2 times")) << listed(run);
  EXPECT_EQ(run.failedMeasures, std::vector<std::string>{"delay_sum"});
}

// NAMES
TEST(MeasureParser, ExpectedNameMissing) {
  auto run = parseNgspiceOutput("delay_rise = 1e-10\n", {"delay_rise", "delay_fall"});
  EXPECT_FALSE(run.ok());
  ASSERT_EQ(run.problems.size(), 1u);
  EXPECT_NE(run.problems[0].find("delay_fall is missing"), std::string::npos);
  EXPECT_EQ(run.values.size(), 1u);
}

TEST(MeasureParser, NamePrintedTwice) {
  auto run = parseNgspiceOutput("t_out = 1e-10\nt_out = 1e-10\n", {"t_out"});
  EXPECT_FALSE(run.ok());
  EXPECT_TRUE(mentions(run, "printed 2 times")) << listed(run);
  EXPECT_TRUE(run.values.empty());
}

TEST(MeasureParser, NamesMatchWithoutCase) {
  auto upper = parseNgspiceOutput("DELAY_RISE =  5.5e-10\n", {"delay_rise"});
  ASSERT_TRUE(upper.ok()) << listed(upper);
  EXPECT_DOUBLE_EQ(upper.values.at("delay_rise"), 5.5e-10);

  auto mixed = parseNgspiceOutput("delay_rise =  5.5e-10\n", {"Delay_Rise"});
  ASSERT_TRUE(mixed.ok()) << listed(mixed);
  EXPECT_DOUBLE_EQ(mixed.values.at("Delay_Rise"), 5.5e-10);
}

TEST(MeasureParser, NamesMatchAsWholeWords) {
  std::string output =
      "delay_rise_l3         =  5.539157e-10 targ=  2.743416e-09 trig=  2.189500e-09\n"
      "delay_rise            =  4.1e-10 targ=  2.6e-09 trig=  2.19e-09\n";
  auto run = parseNgspiceOutput(output, {"delay_rise"});
  ASSERT_TRUE(run.ok()) << listed(run);
  EXPECT_DOUBLE_EQ(run.values.at("delay_rise"), 4.1e-10);

  auto longer = parseNgspiceOutput(output, {"delay_rise_l3"});
  ASSERT_TRUE(longer.ok()) << listed(longer);
  EXPECT_DOUBLE_EQ(longer.values.at("delay_rise_l3"), 5.539157e-10);
}

TEST(MeasureParser, NodeTableRowIsNotAMeasurement) {
  auto run = parseNgspiceOutput("y                                          1.2\ny = 0.25\n", {"y"});
  ASSERT_TRUE(run.ok()) << listed(run);
  EXPECT_DOUBLE_EQ(run.values.at("y"), 0.25);
}

TEST(MeasureParser, UnexpectedNamesAreIgnored) {
  auto run = parseNgspiceOutput("other = failed\nspare = nan\nt_out = 2e-10\n", {"t_out"});
  ASSERT_TRUE(run.ok()) << listed(run);
  EXPECT_EQ(run.values.size(), 1u);
}

// VALUES
TEST(MeasureParser, NonFiniteValuesAreProblems) {
  for (std::string value : {"nan", "-nan", "inf", "-inf", "NaN", "Inf"}) {
    auto run = parseNgspiceOutput("t_out = " + value + "\n", {"t_out"});
    EXPECT_FALSE(run.ok()) << value;
    EXPECT_TRUE(mentions(run, "not finite")) << value << "\n" << listed(run);
    EXPECT_TRUE(run.values.empty()) << value;
  }
}

TEST(MeasureParser, GarbledValuesAreProblems) {
  for (std::string value : {"3.2e-1x", "1.0.0", "", "targ=", "--1"}) {
    auto run = parseNgspiceOutput("t_out = " + value + "\n", {"t_out"});
    EXPECT_FALSE(run.ok()) << value;
    EXPECT_TRUE(mentions(run, "no readable value")) << value << "\n" << listed(run);
    EXPECT_TRUE(run.failedMeasures.empty()) << value;
  }
}

TEST(MeasureParser, FailedValueIsAFailedMeasure) {
  auto run = parseNgspiceOutput("t_out =   failed\n", {"t_out"});
  EXPECT_FALSE(run.ok());
  EXPECT_EQ(run.failedMeasures, std::vector<std::string>{"t_out"});
  EXPECT_EQ(run.problems.size(), 1u) << listed(run);
}

TEST(MeasureParser, EquationFormsParse) {
  auto run = parseNgspiceOutput("a_1 = 1.2e-10\nb_2=-3\nc_3 =  4.000000e+00 targ= 1 trig= 2\n", {"a_1", "b_2", "c_3"});
  ASSERT_TRUE(run.ok()) << listed(run);
  EXPECT_DOUBLE_EQ(run.values.at("a_1"), 1.2e-10);
  EXPECT_DOUBLE_EQ(run.values.at("b_2"), -3);
  EXPECT_DOUBLE_EQ(run.values.at("c_3"), 4);
}

// WARNINGS AND ERRORS
TEST(MeasureParser, WarningsAndNotesPass) {
  std::string output =
      "Warning: singular matrix:  check node y\n"
      "Warning: Dynamic gmin stepping failed\n"
      "Note: Starting true gmin stepping\n"
      "Note: True gmin stepping completed\n"
      "warning, can't find model 'a' from line\n"
      "t_out = 1e-10\n";
  auto run = parseNgspiceOutput(output, {"t_out"});
  EXPECT_TRUE(run.ok()) << listed(run);
}

TEST(MeasureParser, EachErrorPatternAlone) {
  const std::vector<std::string> lines = {
      "Error: incomplete or empty netlist",
      "ERROR, library file cornerMOSlv.lib not found",
      "ERROR: fatal error in ngspice, exit(1)",
      "Error on line 5 or its substitute:",
      "Error opening osdi lib \"psp103.osdi\": No such file or directory!",
      "could not find a valid modelname",
      "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"y\"",
      "simulation(s) aborted",
      "    Simulation interrupted due to error!",
  };
  for (const auto& line : lines) {
    auto run = parseNgspiceOutput("t_out = 1e-10\n" + line + "\n", {"t_out"});
    EXPECT_FALSE(run.ok()) << line;
    EXPECT_EQ(run.problems.size(), 1u) << line << "\n" << listed(run);
    EXPECT_TRUE(mentions(run, "line 2")) << line;
    EXPECT_TRUE(run.failedMeasures.empty()) << line;
  }
}

TEST(MeasureParser, FailedMeasureFromStdoutLine) {
  auto run = parseNgspiceOutput(" meas tran bad_0 when v(b)=2 failed!\nt_out = 1e-10\n", {"t_out"});
  EXPECT_FALSE(run.ok());
  EXPECT_EQ(run.failedMeasures, std::vector<std::string>{"bad_0"});
}

TEST(MeasureParser, FailedMeasureFromStderrLine) {
  auto run = parseNgspiceOutput("Error: measure  bad_0  when(WHEN) : out of interval\nt_out = 1e-10\n", {"t_out"});
  EXPECT_FALSE(run.ok());
  EXPECT_EQ(run.failedMeasures, std::vector<std::string>{"bad_0"});
  EXPECT_EQ(run.problems.size(), 1u) << listed(run);
}

TEST(MeasureParser, FailedExpectedMeasureIsNotAlsoMissing) {
  auto run = parseNgspiceOutput(" .meas tran BAD_0 when v(b)=2 failed!\n", {"Bad_0"});
  EXPECT_EQ(run.failedMeasures, std::vector<std::string>{"Bad_0"});
  EXPECT_EQ(run.problems.size(), 1u) << listed(run);
  EXPECT_FALSE(mentions(run, "missing"));
}

TEST(MeasureParser, EmptyOutputMissesEveryName) {
  auto run = parseNgspiceOutput("", {"a_1", "b_2"});
  EXPECT_EQ(run.problems.size(), 2u);
  EXPECT_TRUE(parseNgspiceOutput("", {}).ok());
}
