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

  // SHA-256 over the arc decks that characterise every cell on its grid at the refine corner,
  // without running them: a committed grid is stale when this differs from its record
  std::string refinementDigest(const std::map<std::string, Grid>& grids);

  // Direct runs at any points; memoised for the life of the object
  std::vector<ArcPoint> simulate(const Corner& corner, const std::vector<PointRequest>& points);

  // Charge over swing of every side state of every input pin, with the greatest of each edge
  struct PinCapResult {
    PinCapacitance greatest;
    std::map<std::string, PinCapacitance> perState;   // by side-state label
  };
  std::map<std::string, PinCapResult> pinCapacitances(const Corner& corner, const StudyCell& cell, const Grid& grid);

  const DeckContext& context(const Corner& corner);
  const std::vector<PinArcs>& arcs(const std::string& cell);
  const std::vector<std::string>& ports(const std::string& cell);
  const Study& study() const { return study_; }
  const Kit& kit() const { return kit_; }
  const LibertyHeader& header() const { return header_; }

 private:
  Grid startGrid(const StudyCell& cell) const;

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
  std::string pinCapTemplate_;
  std::map<std::string, DeckContext> contexts_;
  std::map<std::string, std::vector<PinArcs>> arcs_;
  std::map<std::string, std::vector<std::string>> ports_;
  std::map<std::string, ArcPoint> memo_;
};

// Table key used in refinement and reports: "A/B_1_C_1/cell_rise"
std::string tableKey(const std::string& pin, const std::string& stateLabel, const std::string& table);

// ngspice's version line, "ngspice-45"; throws Error when ngspice cannot be run
std::string ngspiceVersion(const std::string& ngspice);

}  // namespace rovit
