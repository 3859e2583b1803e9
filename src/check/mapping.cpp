#include "check/mapping.hpp"

#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

std::string cellCounts(const std::map<std::string, int>& cells) {
  std::string out;
  for (const auto& [name, count] : cells) out += fmt::format("{}{} {}", out.empty() ? "" : ", ", count, name);
  return out;
}

}  // namespace

std::map<std::string, int> parseStatCells(const std::string& json, const std::string& source) {
  auto design = json.find("\"design\"");
  if (design == std::string::npos) throw Error(source + ": no design section in Yosys's statistics");
  auto list = json.find("\"num_cells_by_type\"", design);
  auto open = list == std::string::npos ? list : json.find('{', list);
  auto close = open == std::string::npos ? open : json.find('}', open);
  if (close == std::string::npos) throw Error(source + ": no cell list in the design section of Yosys's statistics");

  std::map<std::string, int> cells;
  for (const auto& raw : splitOn(json.substr(open + 1, close - open - 1), ',')) {
    auto entry = trim(raw);
    if (entry.empty()) throw Error(source + ": empty entry in Yosys's cell list");
    auto colon = entry.rfind(':');
    auto name = colon == std::string::npos ? std::string() : trim(entry.substr(0, colon));
    if (name.size() < 3 || name.front() != '"' || name.back() != '"')
      throw Error(fmt::format("{}: garbled cell entry '{}' in Yosys's statistics", source, entry));
    double count = parseNumber(trim(entry.substr(colon + 1)), source + " count of " + name);
    if (count < 1 || count != std::floor(count))
      throw Error(fmt::format("{}: cell {} has a count of {}", source, name, trim(entry.substr(colon + 1))));
    if (!cells.emplace(name.substr(1, name.size() - 2), static_cast<int>(count)).second)
      throw Error(fmt::format("{}: cell {} listed twice in Yosys's statistics", source, name));
  }
  if (cells.empty()) throw Error(source + ": Yosys placed no cell");
  return cells;
}

MappingResult mapOntoLibrary(const std::filesystem::path& design, const std::filesystem::path& liberty,
                             const std::filesystem::path& logFolder, const std::vector<std::string>& required) {
  MappingResult result;
  if (!std::filesystem::exists(design)) {
    result.message = "missing design " + design.string();
    return result;
  }
  if (!std::filesystem::exists(liberty)) {
    result.message = "missing library " + liberty.string();
    return result;
  }
  std::filesystem::create_directories(logFolder);
  auto stem = liberty.stem().string();
  auto script = logFolder / (stem + ".ys");
  auto log = logFolder / (stem + ".yosys.log");
  auto statistics = logFolder / (stem + ".stat.json");
  std::filesystem::remove(statistics);

  // ABC's default &nf mapper fails on a library that holds no buffer (every library from which
  // sg13g2_buf_8 is left out), so the classic map command is named. $scopeinfo cells only record
  // the flattened hierarchy.
  std::string text = fmt::format(
      "read_liberty -lib {lib}\n"
      "read_verilog {design}\n"
      "synth -auto-top -flatten\n"
      "abc -liberty {lib} -script +strash;scorr;dc2;dretime;strash;dch,-f;map;topo\n"
      "opt_clean\n"
      "delete t:$scopeinfo\n"
      "select -assert-none t:$*\n"
      "select -assert-min 1 t:*\n"
      "stat -liberty {lib}\n"
      "tee -q -o {statistics} stat -json -liberty {lib}\n",
      fmt::arg("lib", std::filesystem::absolute(liberty).string()),
      fmt::arg("design", std::filesystem::absolute(design).string()),
      fmt::arg("statistics", std::filesystem::absolute(statistics).string()));
  writeFileAtomic(script, text);

  // abc hangs where TMPDIR is long, so it is set short
  ProgramRun run;
  run.arguments = {"yosys", "-q", "-l", log.string(), "-s", script.string()};
  run.variables = {{"TMPDIR", "/tmp"}};
  run.output = "/dev/null";
  run.tool = "Yosys (yosys)";
  ProgramResult ran;
  try {
    ran = runProgram(run);
  } catch (const Error& error) {
    result.message = error.what();
    return result;
  }
  std::string output = std::filesystem::exists(log) ? readFile(log) : "";
  if (!ran.ok()) {
    result.message = fmt::format("{}, see {}", ran.describe(run.tool), log.string());
    return result;
  }
  if (output.find("ERROR") != std::string::npos) {
    result.message = "Yosys log holds an error, see " + log.string();
    return result;
  }
  try {
    result.cells = parseStatCells(readFile(statistics), statistics.string());
  } catch (const Error& error) {
    result.message = error.what();
    return result;
  }
  std::string missing;
  for (const auto& cell : required)
    if (!result.cells.count(cell)) missing += (missing.empty() ? "" : ", ") + cell;
  if (!missing.empty()) {
    result.message = fmt::format("ABC placed no {}, see {}", missing, log.string());
    return result;
  }
  result.pass = true;
  result.message = "mapped";
  return result;
}


int runMappingCheck(const Study& study, const std::filesystem::path& build, const std::filesystem::path& design,
                    const std::vector<std::string>& required) {
  int failures = 0;
  for (const auto& corner : study.corners) {
    auto liberty = build / "lib" / corner.name / fmt::format("rovit_{}.lib", corner.name);
    auto result = mapOntoLibrary(design, liberty, build / "checks" / "map", required);
    std::cout << fmt::format("map {} onto {}: {}{}\n", design.filename().string(), corner.name,
                             result.pass ? "pass" : "FAIL, " + result.message,
                             result.cells.empty() ? "" : " (" + cellCounts(result.cells) + ")");
    if (!result.pass) ++failures;
  }
  return failures == 0 ? 0 : 1;
}

}  // namespace rovit
