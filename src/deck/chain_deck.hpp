#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/arc_deck.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/arcs.hpp"
#include "study/study.hpp"

namespace rovit {

// The chain pin of a swept cell and the side values that let it control the output
struct ChainCell {
  const StudyCell* cell = nullptr;
  std::vector<std::string> ports;    // .subckt order
  std::string pin;
  SideState side;
  bool inverting() const { return side.sense == Sense::Negative; }
};

// First side state in ascending binary order, a non-inverting one where the function has one.
// Throws Error when the pin is not an input of the function or never controls the output.
ChainCell chainCell(const StudyCell& cell, const std::vector<std::string>& ports);

// Wire capacitance of one chain net in library units (pF): the model's capacitance per unit
// length times its fanout_length at the fanout
double wireCapacitance(const LibertyHeader& header, const std::string& wireLoad, int fanout);

struct ChainContext {
  LibertyHeader header;
  std::string digest;
  std::string ngspiceVersion;
  std::string chainTemplate;     // text of decks/chain.sp
  double wireCap = 0;            // library units
  int fanout = 0;
};

// One curve: every temperature of one process and supply, in one ngspice start
struct ChainCurve {
  std::string process;
  double vdd = 0;
  std::vector<double> temps;    // Celsius
};

// Launch timing in seconds
struct ChainPlan {
  double stageEstimate = 0;      // of the slower launch, for the windows
  double ramp = 0;               // ideal input edge, rail to rail
  double firstLaunch = 0;
  double secondLaunch = 0;
  double stop = 0;
  double maxStep = 0;
};

constexpr int kChainStepsPerStage = 12;   // maximum steps in a stage delay of the faster launch

// The cell's chain_stage_ps at tt, 1.20 V scaled to the process and supply, for the slower and
// the faster launch. Throws Error for a supply too close to the threshold voltage for the estimate.
struct StageEstimate {
  double slower = 0;    // seconds
  double faster = 0;
};
StageEstimate expectedStageSeconds(const StudyCell& cell, const std::string& process, double vdd);

// stepDivider 2 halves the maximum step, for the resolution runs
ChainPlan planChain(const StudyCell& cell, const std::string& process, double vdd, int attempt, int stepDivider);

struct ChainDeck {
  std::string text;
  std::vector<std::string> expected;
};

// Nets whose 20-80% times the chain timing check compares, n3 to n7
constexpr int kFirstSlewNet = 3;
constexpr int kLastSlewNet = 7;

// Whether chain net n<net> rises after a rising (launchRise) or falling launch at n0
bool chainNetRises(const ChainCell& chain, bool launchRise, int net);

// What the output of every dummy drives. The sweep's dummies drive nothing, and its deck text, and
// so its cache keys, must not change. The chain timing check runs the other two: every dummy
// driving its own fanout of cells and the wire, as a chain net does, and every dummy driving one
// sg13g2_inv_1 input and the wire, a receiver with a lighter load that switches within the net's
// edge.
enum class DummyLoad { None, Fanout, Inverter };
const char* dummyLoadName(DummyLoad load);   // none, fanout, inverter

// The receiver of DummyLoad::Inverter and the port order that the deck writes for it
constexpr const char* kReceiverCell = "sg13g2_inv_1";
const std::vector<std::string>& receiverPorts();   // Y A VDD VSS

// measureSlews adds the transition of every slew net after each launch; it is off for the sweep.
ChainDeck buildChainDeck(const ChainContext& context, const ChainCell& chain, const ChainCurve& curve, int attempt,
                         int stepDivider, bool measureSlews = false, DummyLoad dummyLoad = DummyLoad::None);

// Chain delays in seconds, by launch edge
struct ChainDelays {
  double rise = 0;
  double fall = 0;
  double of(const std::string& edge) const;   // "rise" or "fall", else Error
};

// One entry per temperature of the curve. Throws Error when stage 8 has not passed 90% of the
// swing at the second launch, so the caller can run the deck again with longer windows, and on
// a delay that is not positive.
std::vector<ChainDelays> readChainDelays(const ChainCell& chain, const ChainCurve& curve,
                                         const std::map<std::string, double>& values);

// Transitions of the slew nets in seconds, between the header's slew thresholds, by launch edge
struct ChainSlews {
  std::vector<double> rise;    // n3 to n7 after a rising launch
  std::vector<double> fall;
  const std::vector<double>& of(const std::string& edge) const;   // "rise" or "fall", else Error
};

// One entry per temperature of a deck built with measureSlews. Throws Error on a missing or
// non-positive transition.
std::vector<ChainSlews> readChainSlews(const ChainCurve& curve, const std::map<std::string, double>& values);

}  // namespace rovit
