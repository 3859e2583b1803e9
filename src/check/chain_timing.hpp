#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "check/chain_netlist.hpp"
#include "deck/chain_deck.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"
#include "sweep/csv.hpp"

namespace rovit {

// The direct chain runs of the check: every dummy driving its own fanout and the wire, and every
// dummy driving one sg13g2_inv_1 input and the wire. The chain bench is held against the first.
constexpr std::array<DummyLoad, 2> kCheckedDummyLoads{DummyLoad::Fanout, DummyLoad::Inverter};
constexpr std::size_t kBenchDummyLoad = 0;

// One launch edge of one cell's chain on one library
struct ChainComparison {
  std::string library;               // corner name
  std::string cell;
  std::string dummyLoad;             // fanout or inverter, what every dummy drives in the direct run
  std::string launch;                // rise or fall, the edge at n0
  double staPs = 0;
  double directPs = 0;
  double errorPct = 0;               // (OpenSTA - direct) / direct
  bool pass = false;
  std::string source;                // where the direct delay came from: sweep.csv or chain run
  std::vector<bool> rises;           // edge of n3 to n7
  std::vector<double> staSlewPs;     // n3 to n7
  std::vector<double> directSlewPs;  // n3 to n7; empty where the direct delay is a sweep row
};

// Throws Error where either delay is not positive and finite
double chainErrorPct(double staPs, double directPs);

// Within the bound, the bound itself included
bool withinChainBound(double errorPct, double boundPct);

// Pairs each OpenSTA path with the direct delay of the edge that launched it at n0, never with
// the edge at n7. directSlews may be null (a sweep row).
std::vector<ChainComparison> compareByLaunch(const StaChain& sta, const ChainDelays& direct,
                                             const ChainSlews* directSlews, double boundPct);

// Greatest error magnitude; the first on a tie. Throws Error on an empty list.
std::size_t worstChainComparison(const std::vector<ChainComparison>& comparisons);

// Mean and range of the signed errors of a set of launch edges, in percent
struct ChainSpread {
  double meanPct = 0;
  double leastPct = 0;
  double greatestPct = 0;
  std::size_t edges = 0;
};

// Throws Error on an empty list or an error that is not finite
ChainSpread chainSpread(const std::vector<ChainComparison>& comparisons);

// One delay or net transition of the chain check's own run against the hand-written bench
struct BenchComparison {
  std::string quantity;     // delay_rise, slew_fall_n4 (the launch edge, then the net)
  double runPs = 0;
  double benchPs = 0;
  double errorPct = 0;      // (run - bench) / bench
  bool pass = false;
};

// Measure names of the bench: delay_rise_l1, delay_fall_l2 and slew_<launch>_n3 to slew_<launch>_n7
std::vector<std::string> chainBenchMeasures();

// Throws Error on a bench value that is missing, not positive or not finite
std::vector<BenchComparison> compareChainBench(const ChainDelays& run, const ChainSlews& runSlews,
                                               const std::map<std::string, double>& bench, double pct);

// The cells and operating point of a written library
struct LibraryFacts {
  std::set<std::string> cells;
  double voltage = 0;
  double temperature = 0;
};

// Throws Error where nom_voltage or nom_temperature is missing or unreadable
LibraryFacts readLibraryFacts(const std::string& text, const std::string& source);

// A study cell to time on one written library
struct ChainTarget {
  const Corner* corner = nullptr;
  std::size_t chain = 0;                  // index into the chains
  std::filesystem::path liberty;
};

// Every chain on every library build/lib/<corner>/rovit_<corner>.lib of the study, but the cells
// that the study leaves out at that corner, which get a line in skipped. Throws Error on a missing
// library, one written for another voltage or temperature, a cell missing that the study keeps or
// present that it leaves out, and a chain arc left out alone.
std::vector<ChainTarget> chainTargets(const Study& study, const std::vector<ChainCell>& chains,
                                      const std::filesystem::path& build, std::vector<std::string>& skipped);

// The characterised cells of the study, in its order. Throws Error on one without chain_pin and
// chain_stage_ps, and on none.
std::vector<const StudyCell*> timedChainCells(const Study& study);

extern const char* const kChainTimingCsvHeader;
std::string formatChainTimingCsv(const std::vector<ChainComparison>& comparisons, double boundPct);

// Every characterised study cell on every written library of the study against the direct chain.
// Writes build/checks/chain_timing.csv; returns 1 on any miss.
int runChainTimingCheck(const Study& study, const Kit& kit, const PoolOptions& pool, const std::filesystem::path& source,
                        const std::filesystem::path& build);

}  // namespace rovit
