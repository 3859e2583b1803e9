#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace rovit {

// Runs sta -no_init -exit on a script with the given environment variables, its output written
// to log, and returns that output. Throws Error on a non-zero exit or any line that starts with
// Error or Warning; what names the run in the message.
std::string runStaScript(const std::filesystem::path& script,
                         const std::vector<std::pair<std::string, std::string>>& variables,
                         const std::filesystem::path& log, const std::string& what);

// Throws Error on any line of an OpenSTA log that starts with Error or Warning
void refuseStaMessages(const std::string& output, const std::string& source);

}  // namespace rovit
