#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/liberty_header.hpp"
#include "liberty/arcs.hpp"
#include "liberty/waveform.hpp"
#include "study/study.hpp"

namespace rovit {

// What every deck of one corner shares
struct DeckContext {
  Corner corner;
  LibertyHeader header;
  std::string digest;            // model digest of the kit
  std::string ngspiceVersion;    // first line of ngspice -v that names the version
  std::string arcTemplate;       // text of decks/arc.sp
  std::string pinFitTemplate;    // text of decks/pin_fit.sp
  std::string waveformTemplate;  // text of decks/waveform.sp
};

// Input edges of one slew, in seconds from the start of each edge, at each share of the swing
struct InputEdges {
  std::vector<double> shares;
  std::vector<double> rise;
  std::vector<double> fall;
  std::vector<double> fallShares;   // where the falling edge has other shares; empty when the same
  double duration() const;       // the longer of the two edges
  const std::vector<double>& fallEdgeShares() const;   // fallShares, or shares where it is empty
};

// Liberty's interpolation of a library's driver waveforms at a slew (library units)
InputEdges inputEdgesAt(const DriverWaveforms& waveforms, double slew, const LibertyHeader& header);

// One pin, one side state, one input slew, every load in a .control loop
struct ArcDeckRequest {
  const StudyCell* cell = nullptr;
  std::vector<std::string> ports;   // .subckt order
  std::string pin;
  SideState state;
  double slew = 0;                  // library units (ns), as index_1 holds it
  std::vector<double> loads;        // library units (pF)
  InputEdges edges;                 // the driver waveform at this slew
  int attempt = 0;                  // settle windows are doubled this many times
  int stepDivider = 1;              // divides the maximum step, for runs that compare fine differences
  // A fixed maximum step with ngspice's default tolerances, as the arc decks ran before design
  // review N19, for runs that compare two decks that differ only in their input edge
  bool fixedStep = false;
};

// ngspice's truncation-error control paces an arc deck: its tolerances are tightened until the
// charge of the devices and the load sets the step, and the maximum step is this many times the
// fixed step of planEdges (design review N19). ngspice's truncation tolerance is trtol times the
// larger of abstol + reltol * current and reltol * max(charge, chgtol) / step, so these options
// give the truncation tolerance of reltol=1e-6 trtol=1 (to within abstol's floor on a divided
// difference), while Newton's tolerances loosen to reltol=1e-4; that took 10% of the iterations
// off 24 arc decks of the CI study (design review N21)
constexpr double kPacedStepFactor = 16;
constexpr const char* kPacedOptions = ".options reltol=1e-4 trtol=0.01 abstol=1e-10";

struct ArcDeck {
  std::string text;
  std::vector<std::string> expected;
};

// Values of one (slew, load) point in library units, by output edge
struct ArcPoint {
  double cellRise = 0;
  double cellFall = 0;
  double riseTransition = 0;
  double fallTransition = 0;
};

// Input edge timing of one load step, in seconds
struct EdgePlan {
  double edgeFull = 0;     // rail to rail, the longer input edge
  double firstStart = 0;
  double secondStart = 0;
  double settled = 0;      // where the output must have reached its rail again
  double stop = 0;
  double maxStep = 0;
};

// firstEdge is the duration of the first (rising) input edge, edgeFull where not given
EdgePlan planEdges(const DeckContext& context, const StudyCell& cell, double slew, double edgeFull, double load,
                   int attempt, double firstEdge = -1, int stepDivider = 1);

// Points "t, v, t, v, ..." of one input edge for the pwl() function of the arc deck's B source,
// in seconds from the edge's start, with a flat guard point a second before and after; Error for
// an edge that does not run from share 0 to 1 at rising times from 0
constexpr double kEdgeGuardSeconds = 1;
std::string edgeSourcePoints(const std::vector<double>& times, const std::vector<double>& shares, double vdd,
                             bool rising);

// The input of an arc deck is a B source of time made of its two edges, each shifted by a DC
// source that holds its start in ns and is altered per load.
ArcDeck buildArcDeck(const DeckContext& context, const ArcDeckRequest& request);

// Reads one load step of a finished arc deck. Throws Error when the output has not settled
// within 1% of the supply before the next edge or at the end, so the caller can run the
// deck again with longer windows.
ArcPoint readArcPoint(const DeckContext& context, const ArcDeckRequest& request, std::size_t loadIndex,
                      const std::map<std::string, double>& values);

// Whether a failed arc job is worth a longer window: only unsettled outputs and measures
// that found no crossing
bool settleLimited(const std::vector<std::string>& problems);

// Settle time constant of an output of the given drive into a load, an estimate from a 10 kohm x1
// output at 1.2 V on the slow corner; a window too short for it shows in the settle measures
double settleTau(const DeckContext& context, double drive, double loadFarads);

// Node names and Xdut connections shared by every deck of a cell
std::string nodeOf(const std::string& port);
std::string connectionsOf(const std::vector<std::string>& ports);
std::string sideSources(const SideState& state);

}  // namespace rovit
