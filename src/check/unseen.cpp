#include "check/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <sys/wait.h>

#include <fmt/format.h>

#include "check/sta_run.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"
#include "liberty/function.hpp"
#include "liberty/grids.hpp"
#include "liberty/table.hpp"

namespace rovit {

namespace {

double unitInterval(std::mt19937& generator) {
  return static_cast<double>(generator()) / 4294967296.0;
}

int wholeNumber(const std::string& text, const std::string& what, const std::string& line) {
  double value = parseNumber(text, what);
  if (value < 0 || value != std::floor(value) || value > 1e9)
    throw Error(fmt::format("{} '{}' is not a whole number in: {}", what, text, line));
  return static_cast<int>(value);
}

bool edgeRises(const std::string& edge, const std::string& line) {
  if (edge == "^") return true;
  if (edge == "v") return false;
  throw Error("unreadable edge '" + edge + "' in: " + line);
}

// A group of one pin: the side state, or none for the group without when
struct Group {
  const PinArcs* pin = nullptr;
  const SideState* state = nullptr;
  std::string name() const { return state ? state->when : std::string("default"); }
};

}  // namespace

std::string runSta(const std::filesystem::path& script, const std::filesystem::path& liberty,
                   const std::filesystem::path& verilog, const std::filesystem::path& points,
                   const std::filesystem::path& log) {
  return runStaScript(
      script, {{"ROVIT_LIBERTY", liberty.string()}, {"ROVIT_VERILOG", verilog.string()}, {"ROVIT_POINTS", points.string()}},
      log, liberty.string());
}

std::string staNetlist(const std::vector<StudyCell>& cells, const std::map<std::string, std::vector<std::string>>& ports) {
  std::string verilog = "module rovit_unseen (";
  std::string declarations, instances;
  std::vector<std::string> portNames;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    const auto& cell = cells[c];
    auto found = ports.find(cell.name);
    if (found == ports.end()) throw Error("no ports for " + cell.name);
    std::string instance = fmt::format("u{}", c);
    std::string connections;
    for (const auto& port : found->second) {
      if (port == "VDD" || port == "VSS") continue;
      std::string net = instance + "_" + port;
      portNames.push_back(net);
      declarations += fmt::format("  {} {};\n", port == cell.output ? "output" : "input", net);
      connections += fmt::format("{}.{}({})", connections.empty() ? "" : ", ", port, net);
    }
    instances += fmt::format("  {} {} ({});\n", cell.name, instance, connections);
  }
  for (std::size_t n = 0; n < portNames.size(); ++n) verilog += (n ? ", " : "") + portNames[n];
  verilog += ");\n" + declarations + instances + "endmodule\n";
  return verilog;
}

std::vector<GridPoint> drawUnseenPoints(const Grid& grid, int count, std::mt19937& generator) {
  if (grid.slews.size() < 2 || grid.loads.size() < 2) throw Error("a grid needs two points on each axis");
  std::vector<GridPoint> points;
  for (int n = 0; n < count; ++n) {
    std::size_t i = generator() % (grid.slews.size() - 1);
    std::size_t j = generator() % (grid.loads.size() - 1);
    double u = 0.05 + 0.9 * unitInterval(generator);
    double v = 0.05 + 0.9 * unitInterval(generator);
    GridPoint point;
    point.slew = grid.slews[i] + u * (grid.slews[i + 1] - grid.slews[i]);
    point.load = grid.loads[j] + v * (grid.loads[j + 1] - grid.loads[j]);
    points.push_back(point);
  }
  return points;
}

std::map<int, std::vector<StaArc>> parseStaArcs(const std::string& output, int points, double timeScaleSeconds) {
  std::map<int, std::vector<StaArc>> arcs;
  std::map<int, int> ends;
  for (const auto& raw : splitOn(output, '\n')) {
    auto line = trim(raw);
    if (line.rfind("ARC|", 0) == 0) {
      auto fields = splitOn(line, '|');
      if (fields.size() != 8) throw Error("garbled OpenSTA arc line: " + line);
      int id = wholeNumber(fields[1], "point id", line);
      StaArc arc;
      arc.cond = fields[2];
      arc.inputRise = edgeRises(fields[3], line);
      arc.outputRise = edgeRises(fields[4], line);
      double seconds = parseNumber(fields[5], "arc delay");
      arc.delay = seconds / timeScaleSeconds;
      double reported = parseNumber(fields[6], "report_dcalc delay");
      arc.slew = parseNumber(fields[7], "report_dcalc slew");
      if (std::fabs(reported - arc.delay) > 2e-6 + 1e-5 * std::fabs(arc.delay))
        throw Error(fmt::format("report_dcalc delay {} differs from the arc delay {:.6g}: {}", fields[6], arc.delay, line));
      if (ends.count(id)) throw Error(fmt::format("arc of point {} after its END line", id));
      arcs[id].push_back(arc);
    } else if (line.rfind("END|", 0) == 0) {
      auto fields = splitOn(line, '|');
      if (fields.size() != 3) throw Error("garbled OpenSTA end line: " + line);
      int id = wholeNumber(fields[1], "point id", line);
      int count = wholeNumber(fields[2], "arc count", line);
      if (ends.count(id)) throw Error(fmt::format("point {} ends twice", id));
      ends[id] = count;
      if (static_cast<int>(arcs[id].size()) != count || count == 0)
        throw Error(fmt::format("point {} has {} arcs, its END line says {}", id, arcs[id].size(), count));
    }
  }
  for (int id = 0; id < points; ++id)
    if (!ends.count(id)) throw Error(fmt::format("OpenSTA output lacks point {}", id));
  if (static_cast<int>(ends.size()) != points) throw Error("OpenSTA output holds points that were not asked for");
  return arcs;
}

bool condMatches(const std::string& cond, const SideState& state) {
  if (cond.empty()) return false;
  auto function = BoolFunction::parse(cond);
  for (const auto& input : function.inputs())
    if (!state.values.count(input)) return false;

  // true on the state's assignment and false on every other one
  std::vector<std::string> names;
  for (const auto& [name, value] : state.values) names.push_back(name);
  for (std::size_t bits = 0; bits < (std::size_t{1} << names.size()); ++bits) {
    std::map<std::string, bool> values;
    bool isState = true;
    for (std::size_t k = 0; k < names.size(); ++k) {
      values[names[k]] = (bits >> k) & 1;
      if (values[names[k]] != state.values.at(names[k])) isState = false;
    }
    if (function.eval(values) != isState) return false;
  }
  return true;
}

DirectValue directValueFor(const std::vector<std::pair<Sense, ArcPoint>>& runs, bool inputRise, bool outputRise,
                           bool nonUnate) {
  bool found = false;
  DirectValue value;
  for (const auto& [sense, point] : runs) {
    if (!nonUnate && (sense == Sense::Positive) != (inputRise == outputRise)) continue;
    double delay = outputRise ? point.cellRise : point.cellFall;
    double slew = outputRise ? point.riseTransition : point.fallTransition;
    value.delay = found ? std::max(value.delay, delay) : delay;
    value.slew = found ? std::max(value.slew, slew) : slew;
    found = true;
  }
  if (!found)
    throw Error(fmt::format("no side state gives input {} and output {}", inputRise ? "rise" : "fall",
                            outputRise ? "rise" : "fall"));
  return value;
}

std::size_t worstComparison(const std::vector<ArcComparison>& comparisons, double pct, double abs) {
  if (comparisons.empty()) throw Error("no comparison to pick the worst of");
  std::size_t worst = 0;
  double worstRatio = -1;
  for (std::size_t n = 0; n < comparisons.size(); ++n) {
    const auto& entry = comparisons[n];
    double allowed = std::max(pct / 100 * std::fabs(entry.reference), abs);
    double ratio = std::fabs(entry.model - entry.reference) / allowed;
    if (!std::isfinite(ratio)) throw Error("comparison that is not finite: " + entry.arc);
    if (ratio > worstRatio) {
      worstRatio = ratio;
      worst = n;
    }
  }
  return worst;
}

int runUnseenCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                   const std::filesystem::path& source, const std::filesystem::path& build, unsigned seed) {
  auto grids = parseGrids(readFile(build / "lib" / "grids.toml"), (build / "lib" / "grids.toml").string());
  Characterizer characterizer(study, kit, poolOptions, source / "decks");
  const auto& header = characterizer.header();
  double abs = header.picoseconds(study.arcPs);
  std::mt19937 generator(seed);
  std::filesystem::path folder = build / "checks" / "unseen";
  std::filesystem::create_directories(folder);

  // netlist with one instance of each cell
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& cell : study.cells) ports[cell.name] = characterizer.ports(cell.name);
  auto verilog = staNetlist(study.cells, ports);
  writeFileAtomic(folder / "rovit_unseen.v", verilog);

  std::string report = fmt::format("# rovit check-unseen {} --seed {}\n", study.file.string(), seed);
  report += "# arc | table | slew ns | load pF | OpenSTA ns | ngspice ns | error\n";
  int misses = 0, listedMisses = 0, arcsChecked = 0;
  std::vector<std::string> summary;
  std::vector<std::string> cornerLines;

  for (const auto& corner : study.corners) {
    auto liberty = build / "lib-full" / corner.name / fmt::format("rovit_{}.lib", corner.name);
    if (!std::filesystem::exists(liberty)) throw Error("missing library " + liberty.string());

    // draw the points of every group
    struct Item {
      std::size_t cellIndex;
      Group group;
      GridPoint point;
    };
    std::vector<Item> items;
    std::string pointsText;
    for (std::size_t c = 0; c < study.cells.size(); ++c) {
      const auto& cell = study.cells[c];
      const auto& grid = grids.at(cell.name);
      for (const auto& pin : characterizer.arcs(cell.name)) {
        std::vector<Group> groups{{&pin, nullptr}};
        for (const auto& state : pin.states)
          if (!state.when.empty()) groups.push_back({&pin, &state});
        for (const auto& group : groups)
          for (const auto& point : drawUnseenPoints(grid, study.unseenPerArc, generator)) {
            pointsText += fmt::format("{} u{} {} {} {:.9g} {:.9g}\n", items.size(), c, pin.pin, cell.output,
                                      point.slew, point.load);
            items.push_back({c, group, point});
          }
      }
    }
    auto pointsFile = folder / (corner.name + ".points");
    writeFileAtomic(pointsFile, pointsText);
    auto output = runSta(source / "sta" / "unseen.tcl", liberty, folder / "rovit_unseen.v", pointsFile,
                         folder / (corner.name + ".sta.log"));
    auto staArcs = parseStaArcs(output, static_cast<int>(items.size()), header.timeScaleSeconds());

    // direct runs of every side state that a group needs
    std::vector<PointRequest> requests;
    for (const auto& item : items) {
      const auto& cell = study.cells[item.cellIndex];
      if (item.group.state) {
        requests.push_back({&cell, item.group.pin->pin, *item.group.state, item.point.slew, item.point.load});
      } else {
        for (const auto& state : item.group.pin->states)
          requests.push_back({&cell, item.group.pin->pin, state, item.point.slew, item.point.load});
      }
    }
    auto direct = characterizer.simulate(corner, requests);

    std::map<std::string, std::vector<ArcComparison>> byArc;
    std::map<std::string, const Item*> itemOfArc;
    std::size_t next = 0;
    for (std::size_t n = 0; n < items.size(); ++n) {
      const auto& item = items[n];
      const auto& cell = study.cells[item.cellIndex];
      std::vector<std::pair<Sense, ArcPoint>> runs;
      if (item.group.state) {
        runs.push_back({item.group.state->sense, direct[next++]});
      } else {
        for (const auto& state : item.group.pin->states) runs.push_back({state.sense, direct[next++]});
      }
      std::string arcName = fmt::format("{}/{}/{} at {}", cell.name, item.group.pin->pin, item.group.name(), corner.name);
      itemOfArc.emplace(arcName, &item);

      // the OpenSTA arcs of this group
      int found = 0;
      for (const auto& sta : staArcs.at(static_cast<int>(n))) {
        bool mine = item.group.state ? condMatches(sta.cond, *item.group.state) : sta.cond.empty();
        if (!mine) continue;
        ++found;
        DirectValue reference;
        bool nonUnate = !item.group.state && item.group.pin->timingSense == "non_unate";
        try {
          reference = directValueFor(runs, sta.inputRise, sta.outputRise, nonUnate);
        } catch (const Error& error) {
          throw Error(fmt::format("{}: OpenSTA lists an arc that no side state has: {}", arcName, error.what()));
        }
        for (int kind = 0; kind < 2; ++kind) {
          ArcComparison entry;
          entry.arc = arcName;
          entry.table = kind == 0 ? (sta.outputRise ? "cell_rise" : "cell_fall")
                                  : (sta.outputRise ? "rise_transition" : "fall_transition");
          entry.point = item.point;
          entry.model = kind == 0 ? sta.delay : sta.slew;
          entry.reference = kind == 0 ? reference.delay : reference.slew;
          entry.relative = missOf(entry.model, entry.reference).relative;
          entry.pass = withinBound(entry.model, entry.reference, study.arcPct, abs);
          byArc[arcName].push_back(entry);
        }
      }
      int expected = !item.group.state && item.group.pin->timingSense == "non_unate" ? 4 : 2;
      if (found != expected)
        throw Error(fmt::format("{}: OpenSTA lists {} arcs for this group, {} expected", arcName, found, expected));
    }

    // worst of the corner, against the bound
    std::vector<ArcComparison> all;
    for (const auto& [arcName, comparisons] : byArc) all.insert(all.end(), comparisons.begin(), comparisons.end());
    const auto& cornerWorst = all.at(worstComparison(all, study.arcPct, abs));
    cornerLines.push_back(fmt::format("{}: {} timing groups, worst {:+.2f}% ({:+.2f} ps) in {} {} at {:.6g} ns, {:.6g} pF",
                                      corner.name, byArc.size(), cornerWorst.relative * 100,
                                      (cornerWorst.model - cornerWorst.reference) * header.timeScaleSeconds() * 1e12,
                                      cornerWorst.arc.substr(0, cornerWorst.arc.find(" at ")), cornerWorst.table,
                                      cornerWorst.point.slew, cornerWorst.point.load));

    for (const auto& [arcName, comparisons] : byArc) {
      ++arcsChecked;
      auto worst = comparisons[worstComparison(comparisons, study.arcPct, abs)];
      for (const auto& entry : comparisons)
        report += fmt::format("{} | {} | {:.6g} | {:.6g} | {:.6g} | {:.6g} | {:+.3f}%{}\n", entry.arc, entry.table,
                              entry.point.slew, entry.point.load, entry.model, entry.reference, entry.relative * 100,
                              entry.pass ? "" : " MISS");
      bool failed = std::any_of(comparisons.begin(), comparisons.end(), [](const auto& e) { return !e.pass; });
      if (!failed) continue;

      // a group whose side state the study excludes is expected to miss
      const auto& item = *itemOfArc.at(arcName);
      const auto& cellName = study.cells[item.cellIndex].name;
      bool listed = study.excluded(cellName, item.group.pin->pin, item.group.state ? item.group.state->when : "",
                                   corner.name);
      std::string line = fmt::format("{} {}: {} at {:.6g} ns, {:.6g} pF: OpenSTA {:.6g}, ngspice {:.6g} ({:+.2f}%)",
                                     listed ? "listed miss" : "MISS", arcName, worst.table, worst.point.slew,
                                     worst.point.load, worst.model, worst.reference, worst.relative * 100);
      summary.push_back(line);
      if (listed) ++listedMisses;
      else ++misses;
    }
  }

  report += fmt::format("# {} arcs checked, {} missed, {} listed misses\n", arcsChecked, misses, listedMisses);
  for (const auto& line : cornerLines) {
    report += "# " + line + "\n";
    std::cout << line << "\n";
  }
  writeFileAtomic(build / "checks" / "unseen.txt", report);
  for (const auto& line : summary) std::cout << line << "\n";
  std::cout << fmt::format("unseen points: {} arcs at {} points each, bound {}% or {} ps: {} missed, {} listed misses\n",
                           arcsChecked, study.unseenPerArc, study.arcPct, study.arcPs, misses, listedMisses);
  return misses == 0 ? 0 : 1;
}

}  // namespace rovit
