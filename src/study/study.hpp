#pragma once

#include <filesystem>
#include <map>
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
  bool characterize = true;
  std::string chainPin;   // input the sweep chain goes through; empty when the cell is not swept
  double chainRisePs = 0; // chain stage delay of a rising and of a falling launch at tt, 1.20 V, 25 C;
  double chainFallPs = 0; // the faster sets the step, the slower the windows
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

// A hand-written chain bench at one swept point
struct SweepBench {
  std::filesystem::path deck;   // relative to the repository
  std::string cell;
  std::string process;
  double supply = 0;
  double temp = 0;
};

// A hand-written chain deck with net transitions, held against the chain check's own run at one
// library's point
struct ChainBench {
  std::filesystem::path deck;   // relative to the repository
  std::string cell;
  std::string corner;
  double pct = 0;
};

struct Sweep {
  std::vector<StudyCell> cells;
  std::vector<std::string> processes;      // tt, ss, ff
  std::vector<double> supplies;            // V
  std::vector<double> temperatures;        // Celsius, ascending, from -40 through 125
  std::string wireLoad;                    // kit wire-load model of the chain nets, 0_1k
  int fanout = 0;
  double resolutionSupply = 0;             // the half-step deck of each cell and process
  double resolutionTemp = 0;
  double resolutionFloorPct = 0;
  double neighbourPct = 0;                 // consistency bounds
  double benchPct = 0;
  std::vector<SweepBench> benches;
  std::vector<std::string> inversionCells;  // the inversion voltage's cells, a subset of cells
  std::vector<double> inversionSupplies;    // V, where g(V) is read before bisection
  std::vector<double> errorTemperatures;    // Celsius, direct runs against the spline, off the sweep's grid

  const StudyCell& cell(const std::string& name) const;
};

// A hand-written deck of the lumped run of the in-place pin check: the reference driver into
// one capacitor at one corner point
struct PinPlaceBench {
  std::filesystem::path deck;   // relative to the repository
  std::string corner;
  double capacitance = 0;       // library units
  double pct = 0;
};

// Temperatures above kModelTempHigh are outside the models' range and labelled as extrapolation.
// A study reaches them only with allow_extrapolation, and never beyond kSweepTempLimit.
constexpr double kModelTempHigh = 125;
constexpr double kModelTempLow = -40;
constexpr double kSweepTempLimit = 150;

// Supply range of the models. The kit characterises its own cells up to 1.65 V with these models
// (its fast 1.65 V library), 10% above the 1.5 V drain-source maximum of the model card. 0.90 V is
// the lowest supply at which the sweep's neighbour check and spline check have run on them.
constexpr double kModelSupplyLow = 0.90;
constexpr double kModelSupplyHigh = 1.65;

// A hand-written deck whose own search finds the minimax capacitance of one pin edge in one side
// state, held against the written capacitance at one corner point
struct PinFitBench {
  std::filesystem::path deck;   // relative to the repository
  std::string corner;
  std::string cell;
  std::string pin;
  std::string edge;             // rise or fall
  double pct = 0;
};

// A transient run of one cell in one input state, held against the written leakage_power
struct LeakageBench {
  std::string cell;
  std::string corner;
  std::string state;                      // as written, "A=1 B=0"
  std::map<std::string, bool> values;     // every input of the cell's function
  double pct = 0;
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
  std::filesystem::path committedGrids;    // refined grids kept in the repository; empty: refine in every run
  std::vector<double> pinFitLadder;        // capacitor ladder of the pin fit, ratios to its estimate
  double pinFitEstimate = 0;               // pF, where the first ladder of every pin lies
  int pinFitExtensions = 0;                // ladder extensions before a fit fails
  double waveformDensityPct = 0;           // largest delay change from the written waveform points
  double arcPct = 0;                       // unseen-point bound
  double arcPs = 0;
  int unseenPerArc = 0;
  double chainPct = 0;                     // chain timing bound, per launch edge
  ChainBench chainBench;
  double pinPlacePct = 0;                  // driver delay, real pin against the written capacitance
  PinPlaceBench pinPlaceBench;
  PinFitBench pinFitBench;
  LeakageBench leakageBench;
  int placeSearchRounds = 0;               // driver load search of the in-place arcs
  double placeSearchPct = 0;
  std::string maxCapCell;                  // max_capacitance against max_transition
  std::string maxCapCorner;
  double maxCapPct = 0;
  int stopTimeDoublings = 0;
  bool allowExtrapolation = false;         // corner and sweep temperatures above 125 C
  std::vector<Exclusion> exclusions;
  std::optional<Sweep> sweep;

  const Corner& corner(const std::string& name) const;     // throws Error when absent
  const StudyCell& cell(const std::string& name) const;
  bool excluded(const std::string& cell, const std::string& pin, const std::string& when,
                const std::string& corner) const;
};

// Throws Error on a missing key, an unknown key, a wrong type or a duplicated name
Study loadStudy(const std::filesystem::path& file);
Study parseStudy(const std::string& text, const std::string& source);

// "A=1 B=0": every name of inputs exactly once, each at 0 or 1, separated by spaces. Throws Error
// starting with where otherwise.
std::map<std::string, bool> parseInputState(const std::string& text, const std::vector<std::string>& inputs,
                                            const std::string& where);

// Above 125 C, outside the models' range
bool extrapolated(const Corner& corner);

// Corner name from process, supply and temperature: ss_1p08V_m40C
std::string cornerName(const std::string& process, double vdd, double temp);

}  // namespace rovit
