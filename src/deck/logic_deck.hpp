#pragma once

#include <string>
#include <utility>
#include <vector>

#include "study/study.hpp"

namespace rovit {

struct LogicContext {
  std::string digest;
  std::string ngspiceVersion;
  std::string logicTemplate;    // text of decks/logic.sp
};

// One printed output voltage: the cell's output under one input state at one temperature
struct LogicProbe {
  std::string name;                                    // out_s2_t0
  std::vector<std::pair<std::string, bool>> state;     // every input, in .subckt order
  double temp = 0;                                     // Celsius
};

struct LogicDeck {
  std::string text;
  std::vector<std::string> expected;
  std::vector<LogicProbe> probes;    // one per expected name, in the same order
};

// The cell's inputs in .subckt order. Throws Error when the ports do not hold VDD, VSS and the
// output exactly once, or when the function names a pin that is no input of the netlist.
std::vector<std::string> logicInputs(const StudyCell& cell, const std::vector<std::string>& ports);

// "A=0 B=1", or "no inputs"
std::string stateText(const std::vector<std::pair<std::string, bool>>& state);

// One instance of the cell per assignment of its inputs, in ascending binary order with the
// first input most significant, and one operating point per temperature in the order given.
// Throws Error on an unknown process, a supply that is not positive, no temperatures or a
// temperature given twice.
LogicDeck buildLogicDeck(const LogicContext& context, const StudyCell& cell, const std::vector<std::string>& ports,
                         const std::string& process, double vdd, const std::vector<double>& temps);

}  // namespace rovit
