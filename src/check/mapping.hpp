#pragma once

#include <filesystem>
#include <string>

#include "study/study.hpp"

namespace rovit {

struct MappingResult {
  bool pass = false;
  std::string message;
};

// Maps a combinational design onto one library with Yosys and ABC. Passes only when
// Yosys finishes its script, every cell of the result is a cell of the library and at
// least one cell was placed. Logs go to logFolder.
MappingResult mapOntoLibrary(const std::filesystem::path& design, const std::filesystem::path& liberty,
                             const std::filesystem::path& logFolder);

// Every written library of the study
int runMappingCheck(const Study& study, const std::filesystem::path& build, const std::filesystem::path& design);

}  // namespace rovit
