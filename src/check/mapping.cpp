#include "check/mapping.hpp"

#include <iostream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"

namespace rovit {

MappingResult mapOntoLibrary(const std::filesystem::path& design, const std::filesystem::path& liberty,
                             const std::filesystem::path& logFolder) {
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

  // ABC's default &nf mapper crashes on a library without a buffer, which ours lack, so the
  // classic map command is named. $scopeinfo cells only record the flattened hierarchy.
  std::string text = fmt::format(
      "read_liberty -lib {lib}\n"
      "read_verilog {design}\n"
      "synth -auto-top -flatten\n"
      "abc -liberty {lib} -script +strash;scorr;dc2;dretime;strash;dch,-f;map;topo\n"
      "opt_clean\n"
      "delete t:$scopeinfo\n"
      "select -assert-none t:$*\n"
      "select -assert-min 1 t:*\n"
      "stat -liberty {lib}\n",
      fmt::arg("lib", std::filesystem::absolute(liberty).string()),
      fmt::arg("design", std::filesystem::absolute(design).string()));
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
  result.pass = true;
  result.message = "mapped";
  return result;
}

int runMappingCheck(const Study& study, const std::filesystem::path& build, const std::filesystem::path& design) {
  int failures = 0;
  for (const auto& corner : study.corners) {
    auto liberty = build / "lib" / corner.name / fmt::format("rovit_{}.lib", corner.name);
    auto result = mapOntoLibrary(design, liberty, build / "checks" / "map");
    std::cout << fmt::format("map {} onto {}: {}\n", design.filename().string(), corner.name,
                             result.pass ? "pass" : "FAIL, " + result.message);
    if (!result.pass) ++failures;
  }
  return failures == 0 ? 0 : 1;
}

}  // namespace rovit
