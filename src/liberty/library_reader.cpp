#include "liberty/library_reader.hpp"

#include <cmath>
#include <set>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

const std::set<std::string> kTableNames{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::set<std::string> kSenses{"positive_unate", "negative_unate", "non_unate"};

std::string at(const std::string& source, const LibertyStatement& statement) {
  return fmt::format("{}:{}", source, statement.line);
}

std::vector<double> parseIndex(const LibertyStatement& statement, const std::string& where) {
  std::string joined;
  for (const auto& argument : statement.arguments) joined += argument + ",";
  std::vector<double> values;
  for (const auto& item : splitComma(joined.substr(0, joined.size() - 1))) {
    auto text = trim(item);
    if (text.empty()) throw Error(where + ": empty entry in " + statement.name);
    values.push_back(parseNumber(text, statement.name + " at " + where));
  }
  if (values.size() < 2) throw Error(where + ": " + statement.name + " needs two values");
  for (std::size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) throw Error(where + ": " + statement.name + " does not increase");
  return values;
}

// index_1 and index_2 directly inside a table or template group; either may be absent
struct Indexes {
  std::vector<double> first;
  std::vector<double> second;
};

Indexes indexesOf(const LibertyStatement& group, const std::string& source) {
  Indexes indexes;
  for (const auto& child : group.children) {
    if (child.simple || child.group) continue;
    if (child.name != "index_1" && child.name != "index_2") continue;
    auto& slot = child.name == "index_1" ? indexes.first : indexes.second;
    if (!slot.empty()) throw Error(at(source, child) + ": " + child.name + " given twice");
    slot = parseIndex(child, at(source, child));
  }
  return indexes;
}

std::string simpleValue(const LibertyStatement& group, const std::string& name, const std::string& source) {
  const LibertyStatement* found = nullptr;
  for (const auto& child : group.children)
    if (child.simple && child.name == name) {
      if (found) throw Error(at(source, child) + ": " + name + " given twice in " + group.name);
      found = &child;
    }
  return found ? found->value : std::string();
}

LibertyTiming readTiming(const LibertyStatement& group, const std::map<std::string, Indexes>& templates,
                         const std::string& source) {
  LibertyTiming timing;
  timing.relatedPin = simpleValue(group, "related_pin", source);
  if (timing.relatedPin.empty()) throw Error(at(source, group) + ": timing group without related_pin");
  timing.when = simpleValue(group, "when", source);
  timing.sdfCond = simpleValue(group, "sdf_cond", source);
  timing.timingSense = simpleValue(group, "timing_sense", source);
  auto name = timing.relatedPin + (timing.when.empty() ? "" : " when " + timing.when);
  if (!kSenses.count(timing.timingSense))
    throw Error(fmt::format("{}: timing group of {} has timing_sense '{}', not positive_unate, negative_unate or non_unate",
                            at(source, group), name, timing.timingSense));
  if (timing.when.empty() != timing.sdfCond.empty())
    throw Error(fmt::format("{}: timing group of {} has {} without {}", at(source, group), name,
                            timing.when.empty() ? "sdf_cond" : "when", timing.when.empty() ? "when" : "sdf_cond"));
  for (const auto& child : group.children) {
    if (!child.group || !kTableNames.count(child.name)) continue;
    auto where = at(source, child);
    auto indexes = indexesOf(child, source);
    if (indexes.first.empty() || indexes.second.empty()) {
      if (child.arguments.size() != 1) throw Error(where + ": " + child.name + " has no index and names no template");
      auto found = templates.find(child.arguments[0]);
      if (found == templates.end()) throw Error(where + ": template " + child.arguments[0] + " not found");
      if (indexes.first.empty()) indexes.first = found->second.first;
      if (indexes.second.empty()) indexes.second = found->second.second;
      if (indexes.first.empty() || indexes.second.empty())
        throw Error(where + ": " + child.name + " has no index_1 or index_2 of its own or from its template");
    }
    if (!timing.tables.emplace(child.name, TableIndex{indexes.first, indexes.second}).second)
      throw Error(where + ": " + child.name + " given twice in one timing group");
  }
  return timing;
}

}  // namespace

// LOOKUPS
const TableIndex& LibertyTiming::table(const std::string& name) const {
  auto found = tables.find(name);
  if (found == tables.end())
    throw Error(fmt::format("timing group of {}{} has no {} table", relatedPin, when.empty() ? "" : " when " + when, name));
  return found->second;
}

double LibertyPin::number(const std::string& attribute) const {
  auto found = attributes.find(attribute);
  if (found == attributes.end()) throw Error(fmt::format("pin {} has no {}", name, attribute));
  return parseNumber(found->second, fmt::format("{} of pin {}", attribute, name));
}

const LibertyCell& LibertyLibrary::cell(const std::string& name) const {
  for (const auto& entry : cells)
    if (entry.name == name) return entry;
  throw Error(fmt::format("{} holds no cell {}", source, name));
}

const LibertyPin& LibertyCell::pin(const std::string& pinName) const {
  for (const auto& entry : pins)
    if (entry.name == pinName) return entry;
  throw Error(fmt::format("cell {} has no pin {}", name, pinName));
}

// READING
LibertyLibrary readLibertyLibrary(const std::string& text, const std::string& source) {
  LibertyLibrary library;
  library.source = source;
  library.header = parseLibertyHeader(text, source);
  auto top = parseLibertyText(text, source);

  std::map<std::string, Indexes> templates;
  for (const auto& child : top.children)
    if (child.group && child.name == "lu_table_template" && child.arguments.size() == 1)
      templates[child.arguments[0]] = indexesOf(child, source);

  std::set<std::string> cellNames;
  for (const auto& group : top.children) {
    if (!group.group || group.name != "cell") continue;
    if (group.arguments.size() != 1) throw Error(at(source, group) + ": cell group needs one name");
    LibertyCell cell;
    cell.name = group.arguments[0];
    if (!cellNames.insert(cell.name).second) throw Error(at(source, group) + ": cell " + cell.name + " given twice");

    for (const auto& child : group.children) {
      if (child.simple && !cell.attributes.emplace(child.name, child.value).second)
        throw Error(at(source, child) + ": " + child.name + " given twice in cell " + cell.name);
      if (child.group && child.name == "leakage_power")
        cell.leakage.push_back({simpleValue(child, "when", source), simpleValue(child, "value", source), child.line});
    }

    std::set<std::string> pinNames;
    for (const auto& pinGroup : group.children) {
      if (!pinGroup.group || pinGroup.name != "pin") continue;
      if (pinGroup.arguments.size() != 1) throw Error(at(source, pinGroup) + ": pin group needs one name");
      LibertyPin pin;
      pin.name = pinGroup.arguments[0];
      if (!pinNames.insert(pin.name).second)
        throw Error(at(source, pinGroup) + ": pin " + pin.name + " given twice in " + cell.name);
      for (const auto& child : pinGroup.children) {
        if (child.simple) {
          if (!pin.attributes.emplace(child.name, child.value).second)
            throw Error(at(source, child) + ": " + child.name + " given twice in pin " + pin.name);
        } else if (child.group && child.name == "timing") {
          pin.timings.push_back(readTiming(child, templates, source));
        }
      }
      auto direction = pin.attributes.find("direction");
      if (direction == pin.attributes.end())
        throw Error(at(source, pinGroup) + ": pin " + pin.name + " of " + cell.name + " has no direction");
      pin.direction = direction->second;
      cell.pins.push_back(std::move(pin));
    }
    library.cells.push_back(std::move(cell));
  }
  return library;
}

}  // namespace rovit
