#include "check/sta_run.hpp"

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"

namespace rovit {

std::string runStaScript(const std::filesystem::path& script,
                         const std::vector<std::pair<std::string, std::string>>& variables,
                         const std::filesystem::path& log, const std::string& what) {
  ProgramRun run;
  run.arguments = {"sta", "-no_init", "-exit", script.string()};
  run.variables = variables;
  run.output = log;
  run.tool = "OpenSTA (sta)";
  auto result = runProgram(run);
  if (!result.ok()) throw Error(fmt::format("{} on {}, see {}", result.describe(run.tool), what, log.string()));
  auto output = readFile(log);
  refuseStaMessages(output, what);
  return output;
}

void refuseStaMessages(const std::string& output, const std::string& source) {
  for (const auto& raw : splitOn(output, '\n')) {
    auto line = trim(raw);
    if (line.rfind("Error", 0) == 0 || line.rfind("Warning", 0) == 0)
      throw Error(fmt::format("OpenSTA reported on {}: {}", source, line));
  }
}

}  // namespace rovit
