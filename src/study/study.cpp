#include "study/study.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/function.hpp"

namespace rovit {

namespace {

// TOML ACCESS
void rejectUnknown(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (const auto& [key, value] : table) {
    (void)value;
    if (!known.count(std::string(key.str())))
      throw Error(fmt::format("{}: unknown key '{}'", where, key.str()));
  }
}

const toml::node& need(const toml::table& table, const std::string& key, const std::string& where) {
  const toml::node* node = table.get(key);
  if (!node) throw Error(fmt::format("{}: missing key '{}'", where, key));
  return *node;
}

std::string needString(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = need(table, key, where).value<std::string>();
  if (!value || value->empty()) throw Error(fmt::format("{}: '{}' must be a non-empty string", where, key));
  return *value;
}

std::string optionalString(const toml::table& table, const std::string& key, const std::string& where) {
  if (!table.contains(key)) return "";
  auto value = table.get(key)->value<std::string>();
  if (!value) throw Error(fmt::format("{}: '{}' must be a string", where, key));
  return *value;
}

double needNumber(const toml::table& table, const std::string& key, const std::string& where) {
  const auto& node = need(table, key, where);
  std::optional<double> value;
  if (node.is_integer()) value = static_cast<double>(*node.value<int64_t>());
  else if (node.is_floating_point()) value = node.value<double>();
  if (!value || !std::isfinite(*value)) throw Error(fmt::format("{}: '{}' must be a number", where, key));
  return *value;
}

double needPositive(const toml::table& table, const std::string& key, const std::string& where) {
  double value = needNumber(table, key, where);
  if (!(value > 0)) throw Error(fmt::format("{}: '{}' must be positive", where, key));
  return value;
}

int needCount(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = need(table, key, where).value<int64_t>();
  if (!value || *value < 1 || !need(table, key, where).is_integer())
    throw Error(fmt::format("{}: '{}' must be a positive integer", where, key));
  return static_cast<int>(*value);
}

const toml::table& needTable(const toml::table& table, const std::string& key, const std::string& where) {
  const auto* inner = need(table, key, where).as_table();
  if (!inner) throw Error(fmt::format("{}: '{}' must be a table", where, key));
  return *inner;
}

const toml::array& needArray(const toml::table& table, const std::string& key, const std::string& where) {
  const auto* array = need(table, key, where).as_array();
  if (!array || array->empty()) throw Error(fmt::format("{}: '{}' must be a non-empty array", where, key));
  return *array;
}

bool optionalBool(const toml::table& table, const std::string& key, bool fallback, const std::string& where) {
  if (!table.contains(key)) return fallback;
  auto value = table.get(key)->value<bool>();
  if (!value || !table.get(key)->is_boolean()) throw Error(fmt::format("{}: '{}' must be true or false", where, key));
  return *value;
}

std::vector<double> numberList(const toml::array& array, const std::string& key, const std::string& where) {
  std::vector<double> values;
  for (const auto& node : array) {
    std::optional<double> value;
    if (node.is_integer()) value = static_cast<double>(*node.value<int64_t>());
    else if (node.is_floating_point()) value = node.value<double>();
    if (!value || !std::isfinite(*value)) throw Error(fmt::format("{}: '{}' must hold numbers", where, key));
    values.push_back(*value);
  }
  return values;
}

std::vector<std::string> stringList(const toml::array& array, const std::string& key, const std::string& where) {
  std::vector<std::string> values;
  for (const auto& node : array) {
    auto value = node.value<std::string>();
    if (!value || value->empty() || !node.is_string())
      throw Error(fmt::format("{}: '{}' must hold non-empty strings", where, key));
    values.push_back(*value);
  }
  return values;
}

bool contains(const std::vector<double>& values, double wanted) {
  for (double value : values)
    if (std::fabs(value - wanted) <= 1e-9) return true;
  return false;
}

// MODEL RANGE
void checkSupply(double supply, const std::string& what, const std::string& where) {
  if (supply < kModelSupplyLow - 1e-9 || supply > kModelSupplyHigh + 1e-9)
    throw Error(fmt::format("{}: {} {} V lies outside {:.2f} V to {:.2f} V, the supply range of the models", where,
                            what, supply, kModelSupplyLow, kModelSupplyHigh));
}

void checkHotTemp(double temp, const std::string& what, bool allowExtrapolation, const std::string& where) {
  if (temp > kSweepTempLimit + 1e-9)
    throw Error(fmt::format("{}: {} {} C lies beyond {} C, the last temperature a study accepts", where, what, temp,
                            kSweepTempLimit));
  if (temp > kModelTempHigh + 1e-9 && !allowExtrapolation)
    throw Error(fmt::format("{}: {} {} C lies above {} C, the top of the models' range, and needs "
                            "allow_extrapolation = true",
                            where, what, temp, kModelTempHigh));
}

// The parser's message without its own copy of the function text
std::string parseFailure(const Error& error, const std::string& function) {
  std::string reason = error.what();
  std::string prefix = "function \"" + function + "\": ";
  if (reason.rfind(prefix, 0) == 0) reason.erase(0, prefix.size());
  return reason;
}

const std::vector<double> kDefaultSupplies{0.90, 1.08, 1.20, 1.32, 1.35, 1.50, 1.65};

std::vector<double> defaultTemperatures() {
  std::vector<double> temps;
  for (int celsius = -40; celsius <= 120; celsius += 10) temps.push_back(celsius);
  temps.push_back(125);
  return temps;
}

// SWEEP SECTION
Sweep parseSweep(const toml::table& table, const std::vector<StudyCell>& cells, bool allowExtrapolation,
                 const std::string& source) {
  std::string where = source + " [sweep]";
  rejectUnknown(table,
                {"cells", "processes", "supplies", "temperatures", "wire_load", "fanout", "resolution_supply",
                 "resolution_temp", "resolution_floor_pct", "neighbour_pct", "bench_pct", "bench", "inversion_cells",
                 "inversion_supplies", "error_temperatures"},
                where);
  Sweep sweep;

  // CELLS
  std::set<std::string> names;
  for (const auto& name : stringList(needArray(table, "cells", where), "cells", where)) {
    if (!names.insert(name).second) throw Error(fmt::format("{}: cell {} listed twice", where, name));
    const StudyCell* found = nullptr;
    for (const auto& cell : cells)
      if (cell.name == name) found = &cell;
    if (!found) throw Error(fmt::format("{}: no [[cell]] entry for {}", where, name));
    if (found->chainPin.empty() || found->chainRisePs <= 0)
      throw Error(fmt::format("{}: {} needs chain_pin and chain_stage_ps in its [[cell]] entry", where, name));
    sweep.cells.push_back(*found);
  }

  // PROCESSES
  std::set<std::string> processes;
  for (const auto& process : stringList(needArray(table, "processes", where), "processes", where)) {
    if (process != "tt" && process != "ss" && process != "ff")
      throw Error(fmt::format("{}: process {} is not tt, ss or ff", where, process));
    if (!processes.insert(process).second) throw Error(fmt::format("{}: process {} listed twice", where, process));
    sweep.processes.push_back(process);
  }

  // SUPPLIES
  sweep.supplies = table.contains("supplies") ? numberList(needArray(table, "supplies", where), "supplies", where)
                                              : kDefaultSupplies;
  for (std::size_t i = 0; i < sweep.supplies.size(); ++i) {
    if (sweep.supplies[i] <= 0) throw Error(where + ": supplies must be positive");
    checkSupply(sweep.supplies[i], "supplies entry", where);
    if (i > 0 && sweep.supplies[i] <= sweep.supplies[i - 1] + 1e-9)
      throw Error(where + ": supplies must be strictly ascending");
  }

  // TEMPERATURES
  sweep.temperatures = table.contains("temperatures")
                           ? numberList(needArray(table, "temperatures", where), "temperatures", where)
                           : defaultTemperatures();
  const auto& temps = sweep.temperatures;
  for (std::size_t i = 1; i < temps.size(); ++i)
    if (temps[i] <= temps[i - 1] + 1e-9) throw Error(where + ": temperatures must be strictly ascending");
  if (std::fabs(temps.front() - kModelTempLow) > 1e-9 || !contains(temps, kModelTempHigh))
    throw Error(fmt::format("{}: temperatures must start at {} C and hold {} C", where, kModelTempLow, kModelTempHigh));
  for (double temp : temps) checkHotTemp(temp, "temperatures entry", allowExtrapolation, where);
  // The consistency check judges each point against three neighbours on one side.
  if (std::count_if(temps.begin(), temps.end(), [](double t) { return t <= kModelTempHigh + 1e-9; }) < 6)
    throw Error(where + ": a curve needs at least six temperatures from -40 C to 125 C");

  // CHAIN LOAD
  sweep.wireLoad = needString(table, "wire_load", where);
  sweep.fanout = needCount(table, "fanout", where);

  // RESOLUTION AND BOUNDS
  sweep.resolutionSupply = needNumber(table, "resolution_supply", where);
  sweep.resolutionTemp = needNumber(table, "resolution_temp", where);
  if (!contains(sweep.supplies, sweep.resolutionSupply) || !contains(temps, sweep.resolutionTemp))
    throw Error(where + ": resolution_supply and resolution_temp must be swept points");
  sweep.resolutionFloorPct = needNumber(table, "resolution_floor_pct", where);
  sweep.neighbourPct = needNumber(table, "neighbour_pct", where);
  sweep.benchPct = needNumber(table, "bench_pct", where);
  if (sweep.resolutionFloorPct <= 0 || sweep.neighbourPct <= 0 || sweep.benchPct <= 0)
    throw Error(where + ": resolution_floor_pct, neighbour_pct and bench_pct must be positive");

  // BENCHES
  for (const auto& node : needArray(table, "bench", where)) {
    const auto* entry = node.as_table();
    if (!entry) throw Error(where + ": [[sweep.bench]] must be a table");
    std::string benchWhere = where + " [[sweep.bench]]";
    rejectUnknown(*entry, {"deck", "cell", "process", "supply", "temp"}, benchWhere);
    SweepBench bench;
    bench.deck = needString(*entry, "deck", benchWhere);
    bench.cell = needString(*entry, "cell", benchWhere);
    bench.process = needString(*entry, "process", benchWhere);
    bench.supply = needNumber(*entry, "supply", benchWhere);
    bench.temp = needNumber(*entry, "temp", benchWhere);
    if (!names.count(bench.cell) || !processes.count(bench.process) || !contains(sweep.supplies, bench.supply) ||
        !contains(temps, bench.temp))
      throw Error(fmt::format("{} {}: the bench must sit on a swept point", benchWhere, bench.deck.string()));
    sweep.benches.push_back(bench);
  }

  // INVERSION VOLTAGE
  if (table.contains("inversion_cells")) {
    for (const auto& name : stringList(needArray(table, "inversion_cells", where), "inversion_cells", where)) {
      if (!names.count(name)) throw Error(fmt::format("{}: inversion cell {} is not a swept cell", where, name));
      if (std::count(sweep.inversionCells.begin(), sweep.inversionCells.end(), name))
        throw Error(fmt::format("{}: inversion cell {} listed twice", where, name));
      sweep.inversionCells.push_back(name);
    }
  } else {
    for (const auto& cell : sweep.cells) sweep.inversionCells.push_back(cell.name);
  }
  sweep.inversionSupplies = table.contains("inversion_supplies")
                                ? numberList(needArray(table, "inversion_supplies", where), "inversion_supplies", where)
                                : sweep.supplies;
  const auto& scan = sweep.inversionSupplies;
  if (scan.size() < 2) throw Error(where + ": inversion_supplies needs at least two supplies");
  for (std::size_t i = 0; i < scan.size(); ++i) {
    if (scan[i] <= 0) throw Error(where + ": inversion_supplies must be positive");
    checkSupply(scan[i], "inversion_supplies entry", where);
    if (i > 0 && scan[i] <= scan[i - 1] + 1e-9) throw Error(where + ": inversion_supplies must be strictly ascending");
  }

  // SPLINE ERROR POINTS
  sweep.errorTemperatures = table.contains("error_temperatures")
                                ? numberList(needArray(table, "error_temperatures", where), "error_temperatures", where)
                                : std::vector<double>{-35, 5, 45, 85, 122.5};
  for (double temp : sweep.errorTemperatures) {
    if (temp <= kModelTempLow || temp >= kModelTempHigh)
      throw Error(fmt::format("{}: error temperature {} C must lie strictly between {} C and {} C", where, temp,
                              kModelTempLow, kModelTempHigh));
    if (contains(temps, temp))
      throw Error(fmt::format("{}: error temperature {} C is a sweep temperature", where, temp));
  }
  for (std::size_t i = 1; i < sweep.errorTemperatures.size(); ++i)
    if (sweep.errorTemperatures[i] <= sweep.errorTemperatures[i - 1] + 1e-9)
      throw Error(where + ": error_temperatures must be strictly ascending");
  return sweep;
}

}  // namespace

const StudyCell& Sweep::cell(const std::string& wanted) const {
  for (const auto& entry : cells)
    if (entry.name == wanted) return entry;
  throw Error("the sweep has no cell " + wanted);
}

bool extrapolated(const Corner& corner) { return corner.temp > kModelTempHigh + 1e-9; }

std::string cornerName(const std::string& process, double vdd, double temp) {
  long millivolts = std::lround(vdd * 1000);
  std::string volts = fmt::format("{}p{:02d}", millivolts / 1000, (millivolts % 1000) / 10);
  long celsius = std::lround(temp);
  std::string degrees = celsius < 0 ? fmt::format("m{}", -celsius) : fmt::format("{}", celsius);
  return fmt::format("{}_{}V_{}C", process, volts, degrees);
}

const Corner& Study::corner(const std::string& wanted) const {
  for (const auto& entry : corners)
    if (entry.name == wanted) return entry;
  throw Error(fmt::format("{}: no corner '{}'", file.string(), wanted));
}

const StudyCell& Study::cell(const std::string& wanted) const {
  for (const auto& entry : cells)
    if (entry.name == wanted) return entry;
  throw Error(fmt::format("{}: no cell '{}'", file.string(), wanted));
}

bool Study::excluded(const std::string& cellName, const std::string& pin, const std::string& when,
                     const std::string& cornerName) const {
  for (const auto& entry : exclusions) {
    if (entry.cell != cellName) continue;
    if (!entry.corner.empty() && entry.corner != cornerName) continue;
    if (!entry.pin.empty() && entry.pin != pin) continue;
    if (!entry.when.empty() && entry.when != when) continue;
    return true;
  }
  return false;
}

Study parseStudy(const std::string& text, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    throw Error(fmt::format("{}: {}", source, error.description()));
  }

  Study study;
  study.file = source;
  rejectUnknown(root,
                {"name", "kit", "refine_corner", "allow_extrapolation", "grid", "checks", "cell", "corner", "exclude",
                 "sweep"},
                source);
  study.name = needString(root, "name", source);
  study.kit = needString(root, "kit", source);
  study.refineCorner = needString(root, "refine_corner", source);
  study.allowExtrapolation = optionalBool(root, "allow_extrapolation", false, source);

  // GRID
  const auto& grid = needTable(root, "grid", source);
  std::string gridWhere = source + " [grid]";
  rejectUnknown(grid,
                {"extra_loads", "refine_pct", "refine_ps", "refine_passes", "stop_time_doublings", "committed",
                 "pin_fit_ladder", "pin_fit_estimate_pf", "pin_fit_extensions", "waveform_density_pct"},
                gridWhere);
  for (const auto& node : needArray(grid, "extra_loads", gridWhere)) {
    auto value = node.value<double>();
    if (!value || !std::isfinite(*value) || *value <= 0)
      throw Error(gridWhere + ": extra_loads must be positive numbers");
    study.extraLoads.push_back(*value);
  }
  study.refinePct = needNumber(grid, "refine_pct", gridWhere);
  study.refinePs = needNumber(grid, "refine_ps", gridWhere);
  study.refinePasses = needCount(grid, "refine_passes", gridWhere);
  study.stopTimeDoublings = needCount(grid, "stop_time_doublings", gridWhere);
  study.committedGrids = optionalString(grid, "committed", gridWhere);
  for (const auto& node : needArray(grid, "pin_fit_ladder", gridWhere)) {
    auto value = node.value<double>();
    if (!value || !std::isfinite(*value) || *value <= 0 ||
        (!study.pinFitLadder.empty() && !(*value > study.pinFitLadder.back())))
      throw Error(gridWhere + ": pin_fit_ladder must hold positive ratios that rise strictly");
    study.pinFitLadder.push_back(*value);
  }
  if (study.pinFitLadder.size() < 8)
    throw Error(fmt::format("{}: pin_fit_ladder holds {} ratios, fewer than eight", gridWhere, study.pinFitLadder.size()));
  study.pinFitEstimate = needPositive(grid, "pin_fit_estimate_pf", gridWhere);
  study.pinFitExtensions = needCount(grid, "pin_fit_extensions", gridWhere);
  study.waveformDensityPct = needNumber(grid, "waveform_density_pct", gridWhere);
  if (!(study.waveformDensityPct > 0)) throw Error(gridWhere + ": waveform_density_pct must be positive");

  // CHECKS
  const auto& checks = needTable(root, "checks", source);
  std::string checksWhere = source + " [checks]";
  rejectUnknown(checks,
                {"arc_pct", "arc_ps", "unseen_per_arc", "chain_pct", "chain_bench", "pin_place_pct", "pin_place_bench",
                 "place_search_rounds", "place_search_pct", "max_cap_cell", "max_cap_corner", "max_cap_pct",
                 "pin_fit_bench", "leakage_bench"},
                checksWhere);
  study.arcPct = needNumber(checks, "arc_pct", checksWhere);
  study.arcPs = needNumber(checks, "arc_ps", checksWhere);
  study.unseenPerArc = needCount(checks, "unseen_per_arc", checksWhere);
  study.chainPct = needNumber(checks, "chain_pct", checksWhere);
  if (study.chainPct <= 0) throw Error(checksWhere + ": chain_pct must be positive");
  const auto& bench = needTable(checks, "chain_bench", checksWhere);
  std::string benchWhere = source + " [checks.chain_bench]";
  rejectUnknown(bench, {"deck", "cell", "corner", "pct"}, benchWhere);
  study.chainBench.deck = needString(bench, "deck", benchWhere);
  study.chainBench.cell = needString(bench, "cell", benchWhere);
  study.chainBench.corner = needString(bench, "corner", benchWhere);
  study.chainBench.pct = needNumber(bench, "pct", benchWhere);
  if (study.chainBench.pct <= 0) throw Error(benchWhere + ": pct must be positive");
  study.pinPlacePct = needPositive(checks, "pin_place_pct", checksWhere);
  study.placeSearchRounds = needCount(checks, "place_search_rounds", checksWhere);
  study.placeSearchPct = needPositive(checks, "place_search_pct", checksWhere);
  study.maxCapCell = needString(checks, "max_cap_cell", checksWhere);
  study.maxCapCorner = needString(checks, "max_cap_corner", checksWhere);
  study.maxCapPct = needPositive(checks, "max_cap_pct", checksWhere);

  const auto& placeBench = needTable(checks, "pin_place_bench", checksWhere);
  std::string placeWhere = source + " [checks.pin_place_bench]";
  rejectUnknown(placeBench, {"deck", "corner", "capacitance_pf", "pct"}, placeWhere);
  study.pinPlaceBench.deck = needString(placeBench, "deck", placeWhere);
  study.pinPlaceBench.corner = needString(placeBench, "corner", placeWhere);
  study.pinPlaceBench.capacitance = needPositive(placeBench, "capacitance_pf", placeWhere);
  study.pinPlaceBench.pct = needPositive(placeBench, "pct", placeWhere);

  const auto& fitBench = needTable(checks, "pin_fit_bench", checksWhere);
  std::string fitWhere = source + " [checks.pin_fit_bench]";
  rejectUnknown(fitBench, {"deck", "corner", "cell", "pin", "edge", "pct"}, fitWhere);
  study.pinFitBench.deck = needString(fitBench, "deck", fitWhere);
  study.pinFitBench.corner = needString(fitBench, "corner", fitWhere);
  study.pinFitBench.cell = needString(fitBench, "cell", fitWhere);
  study.pinFitBench.pin = needString(fitBench, "pin", fitWhere);
  study.pinFitBench.edge = needString(fitBench, "edge", fitWhere);
  if (study.pinFitBench.edge != "rise" && study.pinFitBench.edge != "fall")
    throw Error(fitWhere + ": edge must be rise or fall");
  study.pinFitBench.pct = needPositive(fitBench, "pct", fitWhere);

  // CELLS
  std::set<std::string> cellNames;
  std::vector<StudyCell> allCells;
  for (const auto& node : needArray(root, "cell", source)) {
    const auto* table = node.as_table();
    if (!table) throw Error(source + ": [[cell]] must be a table");
    std::string where = source + " [[cell]]";
    rejectUnknown(*table, {"name", "output", "function", "role", "drive", "characterize", "chain_pin", "chain_stage_ps"},
                  where);
    StudyCell cell;
    cell.name = needString(*table, "name", where);
    where += " " + cell.name;
    cell.output = needString(*table, "output", where);
    cell.function = needString(*table, "function", where);
    try {
      BoolFunction::parse(cell.function);
    } catch (const Error& error) {
      throw Error(fmt::format("{}: function '{}' does not parse: {}", where, cell.function,
                              parseFailure(error, cell.function)));
    }
    cell.role = needString(*table, "role", where);
    if (cell.role != "study" && cell.role != "mapping") throw Error(where + ": role must be study or mapping");
    cell.drive = needNumber(*table, "drive", where);
    if (cell.drive <= 0) throw Error(where + ": drive must be positive");
    cell.characterize = optionalBool(*table, "characterize", true, where);
    cell.chainPin = optionalString(*table, "chain_pin", where);
    if (table->contains("chain_stage_ps")) {
      auto stages = numberList(needArray(*table, "chain_stage_ps", where), "chain_stage_ps", where);
      if (stages.size() != 2 || stages[0] <= 0 || stages[1] <= 0)
        throw Error(where + ": chain_stage_ps must be two positive numbers, rising and falling launch");
      cell.chainRisePs = stages[0];
      cell.chainFallPs = stages[1];
    }
    if (!cellNames.insert(cell.name).second) throw Error(where + ": cell listed twice");
    allCells.push_back(cell);
    if (cell.characterize) study.cells.push_back(cell);
  }

  // CORNERS
  std::set<std::string> cornerNames;
  for (const auto& node : needArray(root, "corner", source)) {
    const auto* table = node.as_table();
    if (!table) throw Error(source + ": [[corner]] must be a table");
    std::string where = source + " [[corner]]";
    rejectUnknown(*table, {"name", "process", "vdd", "temp"}, where);
    Corner corner;
    corner.name = needString(*table, "name", where);
    where += " " + corner.name;
    corner.process = needString(*table, "process", where);
    if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff")
      throw Error(where + ": process must be tt, ss or ff");
    corner.vdd = needNumber(*table, "vdd", where);
    corner.temp = needNumber(*table, "temp", where);
    if (corner.vdd <= 0) throw Error(where + ": vdd must be positive");
    checkSupply(corner.vdd, "vdd", where);
    if (corner.temp < kModelTempLow - 1e-9)
      throw Error(fmt::format("{}: temp {} C lies below {} C, the bottom of the models' range", where, corner.temp,
                              kModelTempLow));
    checkHotTemp(corner.temp, "temp", study.allowExtrapolation, where);
    if (cornerName(corner.process, corner.vdd, corner.temp) != corner.name)
      throw Error(fmt::format("{}: name does not match process, vdd and temp (expected {})", where,
                              cornerName(corner.process, corner.vdd, corner.temp)));
    if (!cornerNames.insert(corner.name).second) throw Error(where + ": corner listed twice");
    study.corners.push_back(corner);
  }
  // SWEEP
  if (root.contains("sweep")) {
    const auto* table = root.get("sweep")->as_table();
    if (!table) throw Error(source + ": [sweep] must be a table");
    study.sweep = parseSweep(*table, allCells, study.allowExtrapolation, source);
  }
  for (const auto& cell : allCells) {
    bool swept = study.sweep && std::any_of(study.sweep->cells.begin(), study.sweep->cells.end(),
                                            [&](const StudyCell& entry) { return entry.name == cell.name; });
    if (!cell.characterize && !swept)
      throw Error(fmt::format("{} [[cell]] {}: neither characterised nor swept", source, cell.name));
  }

  study.corner(study.refineCorner);
  study.corner(study.chainBench.corner);
  study.cell(study.chainBench.cell);
  study.corner(study.maxCapCorner);
  study.corner(study.pinPlaceBench.corner);
  study.corner(study.pinFitBench.corner);
  if (std::none_of(study.cells.begin(), study.cells.end(),
                   [&](const StudyCell& cell) { return cell.name == study.pinFitBench.cell; }))
    throw Error(fmt::format("{} [checks.pin_fit_bench]: cell {} is not a characterised cell", source,
                            study.pinFitBench.cell));
  if (std::none_of(study.cells.begin(), study.cells.end(),
                   [&](const StudyCell& cell) { return cell.name == study.maxCapCell; }))
    throw Error(fmt::format("{} [checks]: max_cap_cell {} is not a characterised cell", source, study.maxCapCell));

  // LEAKAGE BENCH
  const auto& leakageBench = needTable(checks, "leakage_bench", checksWhere);
  std::string leakageWhere = source + " [checks.leakage_bench]";
  rejectUnknown(leakageBench, {"cell", "corner", "state", "pct"}, leakageWhere);
  study.leakageBench.cell = needString(leakageBench, "cell", leakageWhere);
  study.leakageBench.corner = needString(leakageBench, "corner", leakageWhere);
  study.leakageBench.state = needString(leakageBench, "state", leakageWhere);
  study.leakageBench.pct = needPositive(leakageBench, "pct", leakageWhere);
  auto benchCell = std::find_if(study.cells.begin(), study.cells.end(),
                                [&](const StudyCell& cell) { return cell.name == study.leakageBench.cell; });
  if (benchCell == study.cells.end())
    throw Error(fmt::format("{}: cell {} is not a characterised cell", leakageWhere, study.leakageBench.cell));
  if (std::none_of(study.corners.begin(), study.corners.end(),
                   [&](const Corner& corner) { return corner.name == study.leakageBench.corner; }))
    throw Error(fmt::format("{}: the study has no corner '{}'", leakageWhere, study.leakageBench.corner));
  study.leakageBench.values = parseInputState(study.leakageBench.state,
                                              BoolFunction::parse(benchCell->function).inputs(),
                                              fmt::format("{}: state '{}' of {}", leakageWhere,
                                                          study.leakageBench.state, benchCell->name));

  // EXCLUSIONS
  if (root.contains("exclude")) {
    const auto* array = root.get("exclude")->as_array();
    if (!array) throw Error(source + ": [[exclude]] must be an array of tables");
    for (const auto& node : *array) {
      const auto* table = node.as_table();
      if (!table) throw Error(source + ": [[exclude]] must be a table");
      std::string where = source + " [[exclude]]";
      rejectUnknown(*table, {"cell", "pin", "when", "corner", "error"}, where);
      Exclusion entry;
      entry.cell = needString(*table, "cell", where);
      entry.pin = optionalString(*table, "pin", where);
      entry.when = optionalString(*table, "when", where);
      entry.corner = optionalString(*table, "corner", where);
      entry.error = needString(*table, "error", where);
      study.cell(entry.cell);
      if (!entry.corner.empty()) study.corner(entry.corner);
      study.exclusions.push_back(entry);
    }
  }
  return study;
}

std::map<std::string, bool> parseInputState(const std::string& text, const std::vector<std::string>& inputs,
                                            const std::string& where) {
  std::map<std::string, bool> values;
  for (const auto& item : splitWhitespace(text)) {
    auto equals = item.find('=');
    auto pin = item.substr(0, equals);
    auto level = equals == std::string::npos ? "" : item.substr(equals + 1);
    if (pin.empty() || (level != "0" && level != "1"))
      throw Error(fmt::format("{}: '{}' is not PIN=0 or PIN=1", where, item));
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
      throw Error(fmt::format("{}: {} is no input of the cell", where, pin));
    if (!values.emplace(pin, level == "1").second) throw Error(fmt::format("{}: {} is given twice", where, pin));
  }
  for (const auto& input : inputs)
    if (!values.count(input)) throw Error(fmt::format("{}: input {} has no level", where, input));
  return values;
}

Study loadStudy(const std::filesystem::path& file) {
  return parseStudy(readFile(file), file.string());
}

}  // namespace rovit
