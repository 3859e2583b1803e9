#include "liberty/arcs.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"

namespace rovit {

namespace {

void checkPinOrder(const BoolFunction& function, const std::vector<std::string>& pinOrder) {
  std::set<std::string> given(pinOrder.begin(), pinOrder.end());
  std::set<std::string> expected(function.inputs().begin(), function.inputs().end());
  if (given.size() != pinOrder.size())
    throw Error("pin order for \"" + function.text() + "\" names a pin twice");
  if (given != expected)
    throw Error("pin order for \"" + function.text() + "\" does not match the function inputs");
}

SideState describeState(const std::vector<std::string>& others, const std::map<std::string, bool>& values,
                        bool positive) {
  SideState state;
  state.sense = positive ? Sense::Positive : Sense::Negative;

  for (const auto& name : others) {
    bool high = values.at(name);
    state.values[name] = high;

    if (!state.when.empty()) {
      state.when += "&";
      state.sdfCond += " && ";
      state.label += "_";
    }
    state.when += high ? name : "!" + name;
    state.sdfCond += name + (high ? " == 1'b1" : " == 1'b0");
    state.label += name + (high ? "_1" : "_0");
  }

  if (others.empty()) state.label = "all";
  return state;
}

}  // namespace

std::string senseName(Sense sense) { return sense == Sense::Positive ? "positive_unate" : "negative_unate"; }

bool pairedEdgeRises(const SideState& state, bool edgeRises) { return (state.sense == Sense::Positive) == edgeRises; }

std::vector<PinArcs> deriveArcs(const BoolFunction& function, const std::vector<std::string>& pinOrder) {
  checkPinOrder(function, pinOrder);
  if (pinOrder.size() > 16) throw Error("function \"" + function.text() + "\" has too many inputs");

  std::vector<PinArcs> result;
  for (const auto& pin : pinOrder) {
    std::vector<std::string> others;
    for (const auto& name : pinOrder)
      if (name != pin) others.push_back(name);

    PinArcs arcs;
    arcs.pin = pin;
    std::size_t count = std::size_t{1} << others.size();

    // SIDE STATES
    for (std::size_t code = 0; code < count; ++code) {
      std::map<std::string, bool> values;
      for (std::size_t k = 0; k < others.size(); ++k)
        values[others[k]] = ((code >> (others.size() - 1 - k)) & 1U) != 0;

      values[pin] = false;
      bool low = function.eval(values);
      values[pin] = true;
      bool high = function.eval(values);
      if (low == high) continue;

      values.erase(pin);
      arcs.states.push_back(describeState(others, values, high));
    }

    if (arcs.states.empty())
      throw Error("output of \"" + function.text() + "\" never depends on pin " + pin);

    // UNATENESS
    bool allPositive = std::all_of(arcs.states.begin(), arcs.states.end(),
                                   [](const SideState& state) { return state.sense == Sense::Positive; });
    bool allNegative = std::all_of(arcs.states.begin(), arcs.states.end(),
                                   [](const SideState& state) { return state.sense == Sense::Negative; });
    arcs.timingSense = allPositive ? "positive_unate" : allNegative ? "negative_unate" : "non_unate";

    result.push_back(std::move(arcs));
  }
  return result;
}

}  // namespace rovit
