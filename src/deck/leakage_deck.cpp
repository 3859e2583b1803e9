#include "deck/leakage_deck.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/logic_deck.hpp"
#include "deck/template.hpp"
#include "kit/kit.hpp"

namespace rovit {

namespace {

std::string voltText(double volts) { return fmt::format("{:.6g}", volts); }

std::string timeText(double seconds) { return fmt::format("{:.6g}", seconds); }

void checkCorner(const StudyCell& cell, const Corner& corner) {
  modelSection(corner.process);
  if (!(corner.vdd > 0) || !std::isfinite(corner.vdd))
    throw Error(fmt::format("{}: leakage deck at a supply of {} V", cell.name, corner.vdd));
  if (!std::isfinite(corner.temp)) throw Error(cell.name + ": leakage deck at a temperature that is not finite");
}

// Instance connections in .subckt order
std::string connectionsOf(const StudyCell& cell, const std::vector<std::string>& ports, const InputState& state,
                          const std::string& supply, const std::string& output) {
  std::string connections;
  for (const auto& port : ports) {
    std::string node;
    if (port == "VDD") {
      node = supply;
    } else if (port == "VSS") {
      node = "0";
    } else if (port == cell.output) {
      node = output;
    } else {
      auto found = std::find_if(state.begin(), state.end(), [&](const auto& entry) { return entry.first == port; });
      if (found == state.end()) throw Error(fmt::format("{}: no level for input {}", cell.name, port));
      node = found->second ? supply : "0";
    }
    connections += node + ' ';
  }
  connections.pop_back();
  return connections;
}

}  // namespace

// STATES
std::vector<InputState> inputStates(const std::vector<std::string>& inputs) {
  std::vector<InputState> states;
  std::size_t count = std::size_t(1) << inputs.size();
  for (std::size_t code = 0; code < count; ++code) {
    InputState state;
    for (std::size_t i = 0; i < inputs.size(); ++i) state.emplace_back(inputs[i], (code >> (inputs.size() - 1 - i)) & 1);
    states.push_back(state);
  }
  return states;
}

std::string whenOf(const InputState& state) {
  if (state.empty()) throw Error("a when condition needs at least one input");
  std::string when;
  for (const auto& [pin, high] : state) {
    if (!when.empty()) when += '&';
    when += high ? pin : "!" + pin;
  }
  return when;
}

// DC DECK
LeakageDeck buildLeakageDeck(const LeakageContext& context, const StudyCell& cell,
                             const std::vector<std::string>& ports, const Corner& corner) {
  checkCorner(cell, corner);
  auto inputs = logicInputs(cell, ports);
  if (inputs.empty()) throw Error(cell.name + ": a leakage deck needs at least one input");

  LeakageDeck deck;
  std::string instances;
  std::string currents;
  std::string prints;
  auto states = inputStates(inputs);
  for (std::size_t s = 0; s < states.size(); ++s) {
    auto supply = fmt::format("vdd{}", s);
    instances += fmt::format("* {}\nVdd{} {} 0 {{vdd}}\nX{} {} {}\n", stateText(states[s]), s, supply, s,
                             connectionsOf(cell, ports, states[s], supply, fmt::format("out{}", s)), cell.name);
    auto name = fmt::format("leak_s{}", s);
    currents += fmt::format("let {} = -i(Vdd{})\n", name, s);
    prints += fmt::format("print {}\n", name);
    deck.expected.push_back(name);
    deck.probes.push_back({name, states[s]});
  }
  instances.pop_back();
  prints.pop_back();

  std::map<std::string, std::string> fields{
      {"cell", cell.name},
      {"corner", corner.name},
      {"process", corner.process},
      {"temp", formatNumber(corner.temp)},
      {"vdd", voltText(corner.vdd)},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"instances", instances},
      {"currents", currents + prints},
  };
  deck.text = renderTemplate(context.leakageTemplate, fields, "decks/leakage.sp");
  return deck;
}

std::vector<LeakageState> readLeakage(const LeakageDeck& deck, const std::map<std::string, double>& currents,
                                      const StudyCell& cell, const Corner& corner) {
  std::vector<LeakageState> out;
  for (const auto& probe : deck.probes) {
    auto found = currents.find(probe.name);
    if (found == currents.end())
      throw Error(fmt::format("{} at {}: no supply current for {}", cell.name, corner.name, stateText(probe.state)));
    double current = found->second;
    if (!(current > 0) || !std::isfinite(current))
      throw Error(fmt::format("{} at {}: supply current {} A with {} is not positive", cell.name, corner.name, current,
                              stateText(probe.state)));
    out.push_back({probe.state, whenOf(probe.state), corner.vdd * current});
  }
  return out;
}

// TRANSIENT BENCH
LeakageBenchDeck buildLeakageBenchDeck(const LeakageContext& context, const StudyCell& cell,
                                       const std::vector<std::string>& ports, const Corner& corner,
                                       const InputState& state) {
  checkCorner(cell, corner);
  auto inputs = logicInputs(cell, ports);
  for (const auto& input : inputs) {
    auto named = std::count_if(state.begin(), state.end(), [&](const auto& entry) { return entry.first == input; });
    if (named != 1)
      throw Error(fmt::format("{}: state '{}' names input {} {} times, not once", cell.name, stateText(state), input,
                              named));
  }
  if (state.size() != inputs.size())
    throw Error(fmt::format("{}: state '{}' names a pin that is no input of the netlist", cell.name, stateText(state)));

  std::map<std::string, std::string> fields{
      {"cell", cell.name},
      {"state", stateText(state)},
      {"corner", corner.name},
      {"process", corner.process},
      {"temp", formatNumber(corner.temp)},
      {"vdd", voltText(corner.vdd)},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"rise", timeText(kLeakageSupplyRise)},
      {"connections", connectionsOf(cell, ports, state, "vdd", "out")},
      {"step", timeText(kLeakageWindow / kLeakageWindowSteps)},
      {"window", timeText(kLeakageWindow)},
      {"half", timeText(kLeakageWindow / 2)},
  };
  LeakageBenchDeck deck;
  deck.text = renderTemplate(context.benchTemplate, fields, "decks/leakage_bench.sp");
  deck.expected = {"mean_current", "late_current"};
  return deck;
}

}  // namespace rovit
