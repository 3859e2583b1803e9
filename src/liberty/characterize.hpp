#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "deck/arc_deck.hpp"
#include "kit/kit.hpp"
#include "liberty/model.hpp"
#include "liberty/pin_fit.hpp"
#include "pool/pool.hpp"
#include "study/study.hpp"

namespace rovit {

// One (slew, load) point of one side state of one pin
struct PointRequest {
  const StudyCell* cell = nullptr;
  std::string pin;
  SideState state;
  double slew = 0;
  double load = 0;
};

// How one edge of one slew of the driver waveform was found
struct WaveformSearch {
  double slew = 0;          // library units
  bool rising = false;
  std::string driver;       // the kit inverter that reached it
  double load = 0;          // pF
  double measured = 0;      // 20-80% time of the normalised edge at that load, library units
  int rounds = 0;
};

// Delay of an inverter driven by a written waveform against the same edge at every measured share
struct WaveformDensity {
  double slew = 0;
  double load = 0;
  std::string edge;         // input edge, rise or fall
  double written = 0;       // delay, library units
  double fine = 0;
  double changePct() const { return (written - fine) / fine * 100; }
};

struct CornerWaveforms {
  DriverWaveforms waveforms;
  std::vector<WaveformSearch> searches;
  std::vector<WaveformDensity> density;
  // Error naming the largest change where any exceeds limitPct
  void requireDensity(const std::string& corner, double limitPct) const;
};

struct CellRefinement {
  Grid start;
  Grid grid;
  int passes = 0;          // insertion passes taken
  bool converged = false;
  WorstMiss worst;         // of the last check
};

class Characterizer {
 public:
  Characterizer(const Study& study, const Kit& kit, PoolOptions poolOptions, const std::filesystem::path& decks);

  // Grid refinement at the study's refine corner, every cell at once
  std::map<std::string, CellRefinement> refine();

  CornerModel characterize(const Corner& corner, const std::map<std::string, Grid>& grids);

  // Supply power of every input state of every cell at a corner, one DC deck per cell, all in
  // one pool batch
  std::map<std::string, std::vector<LeakageState>> leakage(const Corner& corner);

  // SHA-256 over the arc decks that characterise every cell on its grid at the refine corner,
  // without running them: a committed grid is stale when this differs from its record
  std::string refinementDigest(const std::map<std::string, Grid>& grids);

  // Direct runs at any points; memoised for the life of the object
  std::vector<ArcPoint> simulate(const Corner& corner, const std::vector<PointRequest>& points);

  // Driver waveforms of a corner at the slews of the start grids, with the record of their load
  // searches and the point-density check; run once per corner and kept
  const CornerWaveforms& waveforms(const Corner& corner);
  // Waveforms found earlier, used at that corner instead of a new search
  void presetWaveforms(const std::string& corner, const CornerWaveforms& waveforms);

  // The fitted capacitance of every input pin of every cell at a corner point, by cell and pin:
  // the second pass of the fit, whose real pin carries a fanout of four of the first pass's
  // value and the chain's wire (design review Q1); run once per corner point and kept
  struct PinCapResult {
    PinFit fit;
    double load = 0;                                  // the fanout-of-four load, pF
  };
  using PinCaps = std::map<std::string, std::map<std::string, PinCapResult>>;
  const PinCaps& pinCapacitances(const Corner& corner);

  const DeckContext& context(const Corner& corner);
  const std::vector<PinArcs>& arcs(const std::string& cell);
  const std::vector<std::string>& ports(const std::string& cell);
  const Study& study() const { return study_; }
  const Kit& kit() const { return kit_; }
  const LibertyHeader& header() const { return header_; }

  // Where refinement starts: the cell's index in the kit's typical library with the study's extra loads
  Grid startGrid(const StudyCell& cell) const;

 private:
  std::vector<double> waveformSlews() const;
  PinCaps fitPinsAt(const Corner& corner, const std::map<std::string, double>& loads,
                    const std::map<std::string, double>& estimates, double wire);

  // Runs count decks; a deck that fails only by settling is built again with the next attempt
  // number (doubled windows) up to the study's limit. read throws Error on a result it cannot use.
  void runWithLongerWindows(std::size_t count, const std::function<Job(std::size_t, int)>& build,
                            const std::function<void(std::size_t, const JobResult&)>& read, const std::string& what);

  const Study& study_;
  const Kit& kit_;
  Pool pool_;
  LibertyHeader header_;
  std::string digest_;
  std::string version_;
  std::string arcTemplate_;
  std::string pinFitTemplate_;
  std::string waveformTemplate_;
  std::string leakageTemplate_;
  std::map<std::string, CornerWaveforms> waveforms_;
  std::map<std::string, DeckContext> contexts_;
  std::map<std::string, std::vector<PinArcs>> arcs_;
  std::map<std::string, std::vector<std::string>> ports_;
  std::map<std::string, ArcPoint> memo_;
  std::map<std::string, PinCaps> pinCaps_;
};

// pin_fit.csv beside each library: one row per pin, edge and side state, with the errors that
// the ladder gives that state at the written value
extern const char* const kPinFitCsvHeader;
std::string formatPinFitCsv(const Characterizer::PinCaps& caps);

std::string tableKey(const std::string& pin, const std::string& stateLabel, const std::string& table);

// ngspice's version line, "ngspice-45"; throws Error when ngspice cannot be run
std::string ngspiceVersion(const std::string& ngspice);

}  // namespace rovit
