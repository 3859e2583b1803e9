#include "check/sta_run.hpp"

#include <cstdlib>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

std::string runStaScript(const std::filesystem::path& script,
                         const std::vector<std::pair<std::string, std::string>>& variables,
                         const std::filesystem::path& log, const std::string& what) {
  std::string command;
  for (const auto& [name, value] : variables) command += fmt::format("{}='{}' ", name, value);
  command += fmt::format("sta -no_init -exit '{}' > '{}' 2>&1", script.string(), log.string());
  int status = std::system(command.c_str());
  if (status != 0) throw Error(fmt::format("OpenSTA failed on {} (status {}), see {}", what, status, log.string()));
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
