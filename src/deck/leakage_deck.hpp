#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/model.hpp"
#include "study/study.hpp"

namespace rovit {

struct LeakageContext {
  std::string digest;
  std::string ngspiceVersion;
  std::string leakageTemplate;   // text of decks/leakage.sp
  std::string benchTemplate;     // text of decks/leakage_bench.sp
};

using InputState = std::vector<std::pair<std::string, bool>>;

// Supply current of one instance of a leakage deck
struct LeakageProbe {
  std::string name;              // leak_s2
  InputState state;
};

struct LeakageDeck {
  std::string text;
  std::vector<std::string> expected;
  std::vector<LeakageProbe> probes;    // one per expected name, in the same order
};

// Every assignment of the inputs, in ascending binary order with the first input most significant
std::vector<InputState> inputStates(const std::vector<std::string>& inputs);

// The form of the timing groups' when: "A&!B"; Error for a state without inputs
std::string whenOf(const InputState& state);

// One instance of the cell per input state, each on its own supply, and one operating point at
// the corner's process, supply and temperature. Throws Error on an unknown process, a supply that
// is not positive, a temperature that is not finite or ports that do not fit the function.
LeakageDeck buildLeakageDeck(const LeakageContext& context, const StudyCell& cell,
                             const std::vector<std::string>& ports, const Corner& corner);

// Power of every probe, supply times current. Throws Error naming the cell, corner and state
// where a current is missing, not finite or not positive.
std::vector<LeakageState> readLeakage(const LeakageDeck& deck, const std::map<std::string, double>& currents,
                                      const StudyCell& cell, const Corner& corner);

// The cell held in one state after its supply rises from 0 V, with the mean supply current over
// the whole window (mean_current) and over its second half (late_current)
constexpr double kLeakageWindow = 1;          // s
constexpr double kLeakageSupplyRise = 1e-9;   // s
constexpr int kLeakageWindowSteps = 1000;

struct LeakageBenchDeck {
  std::string text;
  std::vector<std::string> expected;
};

// Throws Error where state does not name exactly the cell's inputs, each once
LeakageBenchDeck buildLeakageBenchDeck(const LeakageContext& context, const StudyCell& cell,
                                       const std::vector<std::string>& ports, const Corner& corner,
                                       const InputState& state);

}  // namespace rovit
