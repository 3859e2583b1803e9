#pragma once

#include <string>
#include <vector>

namespace rovit {

// Index values of one cell's delay tables in a shipped library, in library units.
// Table values are never read.
struct CellIndex {
  std::vector<double> slews;   // index_1, input_net_transition
  std::vector<double> loads;   // index_2, total_output_net_capacitance
};

// Throws Error when the cell, its first cell_rise or cell_fall table, or an index is missing
CellIndex parseCellIndex(const std::string& libertyText, const std::string& cell);

}  // namespace rovit
