#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/function.hpp"

namespace rovit {

enum class Sense { Positive, Negative };

// One assignment of a pin's other inputs under which the output follows the pin
struct SideState {
  std::map<std::string, bool> values;   // every input but the related pin
  Sense sense = Sense::Positive;
  std::string when;                     // Liberty form, "A1&!A2"
  std::string sdfCond;                  // SDF form, "A1 == 1'b1 && A2 == 1'b0"
  std::string label;                    // short name for files and messages, "A1_1_A2_0"
};

struct PinArcs {
  std::string pin;
  std::vector<SideState> states;        // ascending binary order of the other inputs, first input most significant
  std::string timingSense;              // positive_unate, negative_unate or non_unate
};

// Liberty timing_sense of a side state's own timing group
std::string senseName(Sense sense);

// The output edge that an input edge makes in a side state, and likewise the input edge that
// makes an output edge: the same edge in a positive state, the other one in a negative state
bool pairedEdgeRises(const SideState& state, bool edgeRises);

// Every input pin of the function, in the order given, with all its side states.
// Throws Error when an input has no side state (the output never depends on it) or
// when pinOrder does not name exactly the function's inputs.
std::vector<PinArcs> deriveArcs(const BoolFunction& function, const std::vector<std::string>& pinOrder);

}  // namespace rovit
