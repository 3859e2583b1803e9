#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "study/study.hpp"

namespace rovit {

struct MappingResult {
  bool pass = false;
  std::string message;
  std::map<std::string, int> cells;   // library cells placed, by name, from Yosys's stat
};

// Cell counts of the whole design in the file that Yosys's stat -json writes. Throws Error on a
// missing design section or cell list, a garbled count and an empty list.
std::map<std::string, int> parseStatCells(const std::string& json, const std::string& source);

// Maps a combinational design onto one library with Yosys and ABC. Passes only when Yosys
// finishes its script, every cell of the result is a cell of the library, at least one cell
// was placed and every cell of required was placed at least once. Logs go to logFolder.
MappingResult mapOntoLibrary(const std::filesystem::path& design, const std::filesystem::path& liberty,
                             const std::filesystem::path& logFolder, const std::vector<std::string>& required = {});

// Every written library of the study
int runMappingCheck(const Study& study, const std::filesystem::path& build, const std::filesystem::path& design,
                    const std::vector<std::string>& required = {});

}  // namespace rovit
