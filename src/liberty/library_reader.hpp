#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/liberty_header.hpp"

namespace rovit {

// Index of one table of a timing group, from the table or from its lu_table_template
struct TableIndex {
  std::vector<double> slews;    // index_1
  std::vector<double> loads;    // index_2
};

struct LibertyTiming {
  std::string relatedPin;
  std::string when;                              // empty for the group without when
  std::string sdfCond;                           // given exactly where when is
  std::string timingSense;                       // positive_unate, negative_unate or non_unate
  std::map<std::string, TableIndex> tables;      // cell_rise, rise_transition ...

  const TableIndex& table(const std::string& name) const;   // throws Error when absent
};

struct LibertyPin {
  std::string name;
  std::string direction;
  std::map<std::string, std::string> attributes;  // simple attributes as written
  std::vector<LibertyTiming> timings;

  // A simple attribute read as a finite number; throws Error when missing or unreadable
  double number(const std::string& attribute) const;
};

// One leakage_power group, its attributes as written
struct LibertyLeakage {
  std::string when;      // empty where the group has none
  std::string value;     // empty where the group has none
  int line = 0;
};

struct LibertyCell {
  std::string name;
  std::map<std::string, std::string> attributes;   // simple attributes of the cell group as written
  std::vector<LibertyPin> pins;
  std::vector<LibertyLeakage> leakage;

  const LibertyPin& pin(const std::string& name) const;    // throws Error when absent
};

// The parts of a written library that the own checks read: the header, and per cell its simple
// attributes, its leakage_power groups, its pins' simple attributes and the indexes of its timing
// tables. Table values are not read.
struct LibertyLibrary {
  std::string source;
  LibertyHeader header;
  std::vector<LibertyCell> cells;

  const LibertyCell& cell(const std::string& name) const;  // throws Error when absent
};

// Throws Error on a garbled text, a cell or pin given twice, a table without an index of its
// own or from a template, a timing group without a known timing_sense, and a when without its
// sdf_cond or the reverse
LibertyLibrary readLibertyLibrary(const std::string& text, const std::string& source);

}  // namespace rovit
