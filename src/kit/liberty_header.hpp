#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace rovit {

// WIRE LOAD
struct WireLoad {
  std::string name;
  double capacitance = 0;                                // per unit length, library units
  double slope = 0;
  std::vector<std::pair<int, double>> fanoutLength;      // (fanout, length)
  double lengthAt(int fanout) const;                     // table value, else extrapolated with slope
};

// HEADER
// Top-level attributes of a shipped Liberty file, read before its first cell group.
struct LibertyHeader {
  std::string timeUnit;                 // "1ns"
  std::string voltageUnit;              // "1V"
  std::string currentUnit;              // "1uA"
  std::string leakagePowerUnit;         // "1pW"
  std::string pullingResistanceUnit;    // "1kohm"
  double capacitiveLoadScale = 0;       // 1 in capacitive_load_unit (1,pf)
  std::string capacitiveLoadUnit;       // "pf"

  double inputThresholdRise = 0;        // percent of the supply
  double inputThresholdFall = 0;
  double outputThresholdRise = 0;
  double outputThresholdFall = 0;
  double slewLowerRise = 0;
  double slewLowerFall = 0;
  double slewUpperRise = 0;
  double slewUpperFall = 0;
  double slewDerate = 0;

  std::vector<WireLoad> wireLoads;

  const WireLoad& wireLoad(const std::string& name) const;  // throws Error when absent
  double timeScaleSeconds() const;      // 1e-9 for "1ns"
  double picoseconds(double value) const;  // a time in ps, in library time units
  double capacitanceScaleFarads() const; // 1e-12 for (1,pf)
  double leakagePowerScaleWatts() const; // 1e-12 for "1pW"; throws Error on a unit it cannot read

  // Thresholds, derate and units; wire loads are not compared
  bool sameThresholdsAndUnits(const LibertyHeader& other, std::string* difference) const;
};

// STATEMENTS
// One statement of a Liberty text: a simple attribute, a complex attribute or a group
struct LibertyStatement {
  std::string name;
  int line = 0;
  bool simple = false;                 // name : value ;
  bool group = false;                  // name (arguments) { ... }
  std::string value;
  std::vector<std::string> arguments;
  std::vector<LibertyStatement> children;
};

// The whole library group of a Liberty text; throws Error on a garbled or unclosed statement
// or on text after the library group
LibertyStatement parseLibertyText(const std::string& text, const std::string& source);

// Reads the header of one Liberty text; throws Error on a missing or unparsable attribute
LibertyHeader parseLibertyHeader(const std::string& text, const std::string& source);

// Reads every file and requires that they agree; throws Error naming the first disagreement
LibertyHeader readAgreedHeader(const std::vector<std::filesystem::path>& files);

}  // namespace rovit
