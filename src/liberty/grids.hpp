#pragma once

#include <map>
#include <string>

#include "liberty/refine.hpp"

namespace rovit {

// build/lib/grids.toml: the refined index of every cell, for the own checks
std::string formatGrids(const std::map<std::string, Grid>& grids);
std::map<std::string, Grid> parseGrids(const std::string& text, const std::string& source);

}  // namespace rovit
