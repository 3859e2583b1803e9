#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace rovit {

struct StudyCell {
  std::string name;       // sg13g2_nand3_1
  std::string output;     // Y
  std::string function;   // Liberty form, !(A*B*C)
  std::string role;       // study or mapping
  double drive = 1;       // relative drive strength, scales the settle-time estimate
};

struct Corner {
  std::string name;       // ss_1p08V_m40C
  std::string process;    // tt, ss or ff
  double vdd = 0;         // volts
  double temp = 0;        // Celsius
};

// An arc, a pin or a whole cell left out of the written libraries
struct Exclusion {
  std::string cell;
  std::string pin;        // empty: the whole cell
  std::string when;       // empty: every timing group of the pin
  std::string corner;     // empty: every corner
  std::string error;      // measured error, as listed in signoff/pending
};

struct Study {
  std::filesystem::path file;
  std::string name;
  std::string kit;                         // ihp-sg13g2
  std::vector<StudyCell> cells;
  std::vector<Corner> corners;
  std::string refineCorner;
  std::vector<double> extraLoads;          // pF, added to every cell's kit index
  double refinePct = 0;
  double refinePs = 0;
  int refinePasses = 0;
  double arcPct = 0;                       // unseen-point bound
  double arcPs = 0;
  int unseenPerArc = 0;
  std::string pinCapCell;                  // the pin held against a small-signal run
  std::string pinCapPin;
  std::string pinCapCorner;
  int stopTimeDoublings = 0;
  std::vector<Exclusion> exclusions;

  const Corner& corner(const std::string& name) const;     // throws Error when absent
  const StudyCell& cell(const std::string& name) const;
  bool excluded(const std::string& cell, const std::string& pin, const std::string& when,
                const std::string& corner) const;
};

// Throws Error on a missing key, an unknown key, a wrong type or a duplicated name
Study loadStudy(const std::filesystem::path& file);
Study parseStudy(const std::string& text, const std::string& source);

// Corner name from process, supply and temperature: ss_1p08V_m40C
std::string cornerName(const std::string& process, double vdd, double temp);

}  // namespace rovit
