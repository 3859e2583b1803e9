#include "deck/logic_deck.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/template.hpp"
#include "kit/kit.hpp"
#include "liberty/function.hpp"

namespace rovit {

namespace {

constexpr std::size_t kMaxInputs = 8;   // 256 instances

std::string voltText(double volts) { return fmt::format("{:.6g}", volts); }

std::string probeName(std::size_t state, std::size_t temp) { return fmt::format("out_s{}_t{}", state, temp); }

int countOf(const std::vector<std::string>& ports, const std::string& name) {
  return static_cast<int>(std::count(ports.begin(), ports.end(), name));
}

}  // namespace

// INPUTS
std::vector<std::string> logicInputs(const StudyCell& cell, const std::vector<std::string>& ports) {
  for (const auto& name : {std::string("VDD"), std::string("VSS"), cell.output})
    if (countOf(ports, name) != 1)
      throw Error(fmt::format("{}: the .subckt ports hold {} {} times, not once", cell.name, name, countOf(ports, name)));

  std::vector<std::string> inputs;
  for (const auto& port : ports)
    if (port != "VDD" && port != "VSS" && port != cell.output) {
      if (countOf(inputs, port)) throw Error(fmt::format("{}: port {} is listed twice", cell.name, port));
      inputs.push_back(port);
    }
  if (inputs.size() > kMaxInputs)
    throw Error(fmt::format("{}: {} inputs, more than the {} of a logic deck", cell.name, inputs.size(), kMaxInputs));

  auto function = BoolFunction::parse(cell.function);
  for (const auto& name : function.inputs())
    if (!countOf(inputs, name))
      throw Error(fmt::format("{}: function '{}' names {}, which is no input of the netlist", cell.name, cell.function,
                              name));
  return inputs;
}

std::string stateText(const std::vector<std::pair<std::string, bool>>& state) {
  if (state.empty()) return "no inputs";
  std::string text;
  for (const auto& [pin, value] : state) {
    if (!text.empty()) text += ' ';
    text += pin + (value ? "=1" : "=0");
  }
  return text;
}

// DECK
LogicDeck buildLogicDeck(const LogicContext& context, const StudyCell& cell, const std::vector<std::string>& ports,
                         const std::string& process, double vdd, const std::vector<double>& temps) {
  modelSection(process);
  if (!(vdd > 0) || !std::isfinite(vdd)) throw Error(fmt::format("{}: logic deck at a supply of {} V", cell.name, vdd));
  if (temps.empty()) throw Error(cell.name + ": logic deck without temperatures");
  for (std::size_t k = 0; k < temps.size(); ++k) {
    if (!std::isfinite(temps[k])) throw Error(cell.name + ": logic deck at a temperature that is not finite");
    if (std::count(temps.begin(), temps.begin() + k, temps[k]))
      throw Error(fmt::format("{}: logic deck temperature {} C given twice", cell.name, formatNumber(temps[k])));
  }
  auto inputs = logicInputs(cell, ports);
  std::size_t stateCount = std::size_t(1) << inputs.size();

  // STATES AND INSTANCES
  std::vector<std::vector<std::pair<std::string, bool>>> states;
  std::string instances;
  for (std::size_t s = 0; s < stateCount; ++s) {
    std::vector<std::pair<std::string, bool>> state;
    std::map<std::string, bool> values;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
      bool high = (s >> (inputs.size() - 1 - i)) & 1;
      state.emplace_back(inputs[i], high);
      values[inputs[i]] = high;
    }

    std::string connections;
    for (const auto& port : ports) {
      std::string node;
      if (port == "VDD") node = "vdd";
      else if (port == "VSS") node = "0";
      else if (port == cell.output) node = fmt::format("out{}", s);
      else node = values.at(port) ? "vdd" : "0";
      connections += node + ' ';
    }
    instances += fmt::format("* {}\nX{} {}{}\n", stateText(state), s, connections, cell.name);
    states.push_back(state);
  }
  instances.pop_back();

  // OPERATING POINTS
  LogicDeck deck;
  std::string runs;
  for (std::size_t k = 0; k < temps.size(); ++k) {
    auto temp = formatNumber(temps[k]);
    runs += fmt::format("* {} C\noption temp={}\nop\n", temp, temp);
    std::string prints;
    for (std::size_t s = 0; s < stateCount; ++s) {
      auto name = probeName(s, k);
      runs += fmt::format("let {} = v(out{})\n", name, s);
      prints += fmt::format("print {}\n", name);
      deck.expected.push_back(name);
      deck.probes.push_back({name, states[s], temps[k]});
    }
    runs += prints;
  }
  runs.pop_back();

  std::map<std::string, std::string> fields{
      {"cell", cell.name},
      {"process", process},
      {"vdd", voltText(vdd)},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"instances", instances},
      {"temperature_runs", runs},
  };
  deck.text = renderTemplate(context.logicTemplate, fields, "decks/logic.sp");
  return deck;
}

}  // namespace rovit
