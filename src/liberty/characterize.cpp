#include "liberty/characterize.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/sha256.hpp"
#include "common/text.hpp"
#include "pool/retry.hpp"

namespace rovit {

namespace {

const std::array<const char*, 4> kTableNames{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string memoKey(const std::string& corner, const std::string& cell, const std::string& pin,
                    const std::string& state, double slew, double load) {
  return fmt::format("{}|{}|{}|{}|{:.17g}|{:.17g}", corner, cell, pin, state, slew, load);
}

std::vector<double> mergeAscending(std::vector<double> values, const std::vector<double>& extra) {
  values.insert(values.end(), extra.begin(), extra.end());
  std::sort(values.begin(), values.end());
  values.erase(std::unique(values.begin(), values.end(),
                           [](double a, double b) { return std::fabs(a - b) <= 1e-12 * std::max(1.0, std::fabs(b)); }),
               values.end());
  return values;
}

double tableValue(const ArcPoint& point, const std::string& table) {
  if (table == "cell_rise") return point.cellRise;
  if (table == "cell_fall") return point.cellFall;
  if (table == "rise_transition") return point.riseTransition;
  return point.fallTransition;
}

Table emptyTable(const Grid& grid) {
  Table table;
  table.index1 = grid.slews;
  table.index2 = grid.loads;
  table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0.0));
  return table;
}

}  // namespace

std::string tableKey(const std::string& pin, const std::string& stateLabel, const std::string& table) {
  return pin + "/" + stateLabel + "/" + table;
}

std::string ngspiceVersion(const std::string& ngspice) {
  std::string command = ngspice + " -v 2>&1";
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) throw Error("cannot run " + ngspice + " -v");
  std::string output;
  char buffer[512];
  while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
  int status = ::pclose(pipe);
  if (status != 0) throw Error(fmt::format("{} -v exited with status {}", ngspice, status));
  auto at = output.find("ngspice-");
  if (at != std::string::npos) return output.substr(at, output.find_first_of(" \n", at) - at);
  throw Error(ngspice + " -v printed no version");
}

Characterizer::Characterizer(const Study& study, const Kit& kit, PoolOptions poolOptions,
                             const std::filesystem::path& decks)
    : study_(study), kit_(kit), pool_(poolOptions) {
  header_ = kit.header();
  digest_ = kit.modelDigest();
  version_ = ngspiceVersion(poolOptions.ngspice);
  arcTemplate_ = readFile(decks / "arc.sp");
  pinCapTemplate_ = readFile(decks / "pin_cap.sp");

  for (const auto& corner : study.corners) kit.requireSection("mos_" + corner.process);
  for (const auto& cell : study.cells) {
    kit.requireCell(cell.name);
    auto ports = kit.ports(cell.name);
    std::vector<std::string> inputs;
    bool hasOutput = false;
    for (const auto& port : ports) {
      if (port == "VDD" || port == "VSS") continue;
      if (port == cell.output) hasOutput = true;
      else inputs.push_back(port);
    }
    if (!hasOutput) throw Error(fmt::format("{}: output {} is not a port of the netlist", cell.name, cell.output));
    auto function = BoolFunction::parse(cell.function);
    std::set<std::string> fromFunction(function.inputs().begin(), function.inputs().end());
    std::set<std::string> fromNetlist(inputs.begin(), inputs.end());
    if (fromFunction != fromNetlist)
      throw Error(fmt::format("{}: function {} does not name exactly the netlist's inputs", cell.name, cell.function));
    arcs_[cell.name] = deriveArcs(function, inputs);
    ports_[cell.name] = ports;
  }
}

const DeckContext& Characterizer::context(const Corner& corner) {
  auto found = contexts_.find(corner.name);
  if (found != contexts_.end()) return found->second;
  DeckContext context;
  context.corner = corner;
  context.header = header_;
  context.digest = digest_;
  context.ngspiceVersion = version_;
  context.arcTemplate = arcTemplate_;
  context.pinCapTemplate = pinCapTemplate_;
  return contexts_.emplace(corner.name, context).first->second;
}

const std::vector<PinArcs>& Characterizer::arcs(const std::string& cell) {
  auto found = arcs_.find(cell);
  if (found == arcs_.end()) throw Error("no arcs for " + cell);
  return found->second;
}

const std::vector<std::string>& Characterizer::ports(const std::string& cell) {
  auto found = ports_.find(cell);
  if (found == ports_.end()) throw Error("no ports for " + cell);
  return found->second;
}

Grid Characterizer::startGrid(const StudyCell& cell) const {
  auto index = kit_.cellIndex(cell.name);
  Grid grid;
  grid.slews = mergeAscending(index.slews, {});
  grid.loads = mergeAscending(index.loads, study_.extraLoads);
  return grid;
}

// RUNS WITH RETRIES
void Characterizer::runWithLongerWindows(std::size_t count, const std::function<Job(std::size_t, int)>& build,
                                         const std::function<void(std::size_t, const JobResult&)>& read,
                                         const std::string& what) {
  runWithRetries(pool_, count, study_.stopTimeDoublings, build, read, settleLimited, what);
}

// SIMULATION
std::vector<ArcPoint> Characterizer::simulate(const Corner& corner, const std::vector<PointRequest>& points) {
  const auto& deckContext = context(corner);

  // one deck per cell, pin, side state and slew, over the loads not yet known
  std::vector<ArcDeckRequest> groups;
  std::map<std::string, std::size_t> groupOf;
  for (const auto& point : points) {
    if (!point.cell) throw Error("point request without a cell");
    auto key = memoKey(corner.name, point.cell->name, point.pin, point.state.label, point.slew, point.load);
    if (memo_.count(key)) continue;
    auto groupKey = memoKey(corner.name, point.cell->name, point.pin, point.state.label, point.slew, 0);
    auto found = groupOf.find(groupKey);
    if (found == groupOf.end()) {
      ArcDeckRequest group;
      group.cell = point.cell;
      group.ports = ports(point.cell->name);
      group.pin = point.pin;
      group.state = point.state;
      group.slew = point.slew;
      found = groupOf.emplace(groupKey, groups.size()).first;
      groups.push_back(group);
    }
    auto& loads = groups[found->second].loads;
    if (std::find(loads.begin(), loads.end(), point.load) == loads.end()) loads.push_back(point.load);
  }

  auto build = [&](std::size_t index, int attempt) {
    auto& request = groups[index];
    request.attempt = attempt;
    auto deck = buildArcDeck(deckContext, request);
    return Job{fmt::format("{} {} {} {} slew {:.6g} attempt {}", corner.name, request.cell->name, request.pin,
                           request.state.label, request.slew, attempt),
               deck.text, deck.expected, ""};
  };
  auto read = [&](std::size_t index, const JobResult& result) {
    const auto& request = groups[index];
    std::vector<ArcPoint> read;
    for (std::size_t k = 0; k < request.loads.size(); ++k)
      read.push_back(readArcPoint(deckContext, request, k, result.values));
    for (std::size_t k = 0; k < read.size(); ++k)
      memo_[memoKey(corner.name, request.cell->name, request.pin, request.state.label, request.slew,
                    request.loads[k])] = read[k];
  };
  runWithLongerWindows(groups.size(), build, read, "arc simulations");

  std::vector<ArcPoint> out;
  out.reserve(points.size());
  for (const auto& point : points)
    out.push_back(memo_.at(memoKey(corner.name, point.cell->name, point.pin, point.state.label, point.slew, point.load)));
  return out;
}

// REFINEMENT
std::map<std::string, CellRefinement> Characterizer::refine() {
  const Corner& corner = study_.corner(study_.refineCorner);
  std::map<std::string, CellRefinement> out;
  for (const auto& cell : study_.cells) {
    CellRefinement entry;
    entry.start = startGrid(cell);
    entry.grid = entry.start;
    out[cell.name] = entry;
  }

  // a check after each insertion pass, and one more after the last
  for (int check = 0; check <= study_.refinePasses; ++check) {
    std::vector<PointRequest> requests;
    std::map<std::string, std::vector<GridPoint>> pointsOf;
    for (const auto& cell : study_.cells) {
      auto& entry = out[cell.name];
      if (entry.converged) continue;
      auto points = refinementProbes(entry.grid);
      for (double slew : entry.grid.slews)
        for (double load : entry.grid.loads) points.push_back({slew, load});
      pointsOf[cell.name] = points;
      for (const auto& pin : arcs(cell.name))
        for (const auto& state : pin.states)
          for (const auto& point : points) requests.push_back({&cell, pin.pin, state, point.slew, point.load});
    }
    if (requests.empty()) break;
    auto results = simulate(corner, requests);

    std::size_t next = 0;
    for (const auto& cell : study_.cells) {
      auto& entry = out[cell.name];
      if (entry.converged) continue;
      PointValues values;
      for (const auto& pin : arcs(cell.name)) {
        for (const auto& state : pin.states)
          for (const auto& point : pointsOf[cell.name]) {
            const auto& result = results[next++];
            for (const char* table : kTableNames)
              values[point][tableKey(pin.pin, state.label, table)] = tableValue(result, table);
          }

        // the group without when holds the greatest over the side states, and bends where they cross
        if (pin.states.size() < 2) continue;
        for (const auto& point : pointsOf[cell.name])
          for (const char* table : kTableNames) {
            double greatest = values[point][tableKey(pin.pin, pin.states.front().label, table)];
            for (const auto& state : pin.states)
              greatest = std::max(greatest, values[point][tableKey(pin.pin, state.label, table)]);
            values[point][tableKey(pin.pin, "default", table)] = greatest;
          }
      }
      double abs = header_.picoseconds(study_.refinePs);
      auto decision = decideRefinement(entry.grid, values, study_.refinePct, abs);
      entry.worst = decision.worst;
      if (decision.converged()) {
        entry.converged = true;
      } else if (check < study_.refinePasses) {
        entry.grid = applyRefinement(entry.grid, decision);
        ++entry.passes;
      }
    }
  }
  return out;
}

std::string Characterizer::refinementDigest(const std::map<std::string, Grid>& grids) {
  const auto& deckContext = context(study_.corner(study_.refineCorner));
  std::string decks;
  for (const auto& cell : study_.cells) {
    auto found = grids.find(cell.name);
    if (found == grids.end()) throw Error("no grid for " + cell.name);
    for (const auto& pin : arcs(cell.name))
      for (const auto& state : pin.states)
        for (double slew : found->second.slews) {
          ArcDeckRequest request;
          request.cell = &cell;
          request.ports = ports(cell.name);
          request.pin = pin.pin;
          request.state = state;
          request.slew = slew;
          request.loads = found->second.loads;
          decks += buildArcDeck(deckContext, request).text;
        }
  }
  return sha256Hex(decks);
}

// PIN CAPACITANCE
std::map<std::string, Characterizer::PinCapResult> Characterizer::pinCapacitances(const Corner& corner,
                                                                                const StudyCell& cell,
                                                                                const Grid& grid) {
  const auto& deckContext = context(corner);
  std::vector<PinCapDeckRequest> entries;
  for (const auto& pin : arcs(cell.name))
    for (const auto& state : pin.states) {
      PinCapDeckRequest entry;
      entry.cell = &cell;
      entry.ports = ports(cell.name);
      entry.pin = pin.pin;
      entry.state = state;
      entry.slew = grid.slews.front();
      entry.load = grid.loads.front();
      entries.push_back(entry);
    }

  std::map<std::string, PinCapResult> out;
  auto build = [&](std::size_t index, int attempt) {
    auto& request = entries[index];
    request.attempt = attempt;
    auto deck = buildPinCapDeck(deckContext, request);
    return Job{fmt::format("{} {} {} {} pin capacitance attempt {}", corner.name, cell.name, request.pin,
                           request.state.label, attempt),
               deck.text, deck.expected, ""};
  };
  auto read = [&](std::size_t index, const JobResult& result) {
    const auto& request = entries[index];
    auto measured = readPinCap(deckContext, request, result.values);
    auto& total = out[request.pin];
    total.perState[request.state.label] = measured;
    total.greatest.rise = std::max(total.greatest.rise, measured.rise);
    total.greatest.fall = std::max(total.greatest.fall, measured.fall);
  };
  runWithLongerWindows(entries.size(), build, read, "pin capacitance simulations");
  return out;
}

// CHARACTERISATION
CornerModel Characterizer::characterize(const Corner& corner, const std::map<std::string, Grid>& grids) {
  std::vector<PointRequest> requests;
  for (const auto& cell : study_.cells) {
    const auto& grid = grids.at(cell.name);
    for (const auto& pin : arcs(cell.name))
      for (const auto& state : pin.states)
        for (double slew : grid.slews)
          for (double load : grid.loads) requests.push_back({&cell, pin.pin, state, slew, load});
  }
  auto results = simulate(corner, requests);

  CornerModel model;
  model.corner = corner;
  std::size_t next = 0;
  for (const auto& cell : study_.cells) {
    const auto& grid = grids.at(cell.name);
    CellModel cellModel;
    cellModel.cell = cell;
    cellModel.area = kit_.area(cell.name);
    cellModel.grid = grid;
    cellModel.maxCapacitance = grid.loads.back();
    cellModel.maxTransition = grid.slews.back();
    auto capacitances = pinCapacitances(corner, cell, grid);

    for (const auto& pin : arcs(cell.name)) {
      PinModel pinModel;
      pinModel.pin = pin.pin;
      pinModel.timingSense = pin.timingSense;
      for (const auto& state : pin.states) {
        StateModel stateModel;
        stateModel.state = state;
        ArcTables& tables = stateModel.tables;
        tables.cellRise = tables.cellFall = tables.riseTransition = tables.fallTransition = emptyTable(grid);
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
          for (std::size_t j = 0; j < grid.loads.size(); ++j) {
            const auto& point = results[next++];
            tables.cellRise.values[i][j] = point.cellRise;
            tables.cellFall.values[i][j] = point.cellFall;
            tables.riseTransition.values[i][j] = point.riseTransition;
            tables.fallTransition.values[i][j] = point.fallTransition;
          }
        pinModel.states.push_back(stateModel);
      }
      pinModel.slowest = slowestOf(pinModel.states);
      pinModel.riseCapacitance = capacitances.at(pin.pin).greatest.rise;
      pinModel.fallCapacitance = capacitances.at(pin.pin).greatest.fall;
      cellModel.pins.push_back(pinModel);
    }
    model.cells.push_back(cellModel);
  }
  return model;
}

}  // namespace rovit
