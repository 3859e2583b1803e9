#pragma once

#include <set>
#include <string>
#include <vector>

#include "kit/liberty_header.hpp"
#include "liberty/model.hpp"
#include "study/study.hpp"

namespace rovit {

struct WriteOptions {
  bool applyExclusions = true;     // false writes every arc, for the own checks
  std::set<std::string> leftOut;   // cells whose grid never met the refinement bound
  std::string generator;           // the command that wrote the file, for its comment
};

// The library text of one corner point. Excluded cells, pins and timing groups of the
// study are left out and named in omitted.
std::string writeLiberty(const CornerModel& model, const LibertyHeader& header, const Study& study,
                         const WriteOptions& options, std::vector<std::string>* omitted);

std::string libraryName(const std::string& corner);   // rovit_<corner>

}  // namespace rovit
