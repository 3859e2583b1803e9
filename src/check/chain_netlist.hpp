#pragma once

#include <string>
#include <utility>
#include <vector>

#include "deck/chain_deck.hpp"
#include "kit/liberty_header.hpp"

namespace rovit {

// NAMES SHARED WITH sta/chain.tcl
constexpr const char* kChainModule = "rovit_chain";
constexpr const char* kChainInput = "n0";
constexpr const char* kChainOutput = "out";   // output of the last cell, a port so that every path ends there

struct ChainInstance {
  std::string name;                                        // stage3, stage3_dummy1, last
  std::vector<std::pair<std::string, std::string>> pins;   // port and net, or 1'b0 and 1'b1 for a tied side input
};

// The sweep's chain as a netlist: the stages, dummies and wire of decks/chain.sp
struct ChainNetlist {
  ChainCell chain;
  std::vector<ChainInstance> instances;
  std::vector<std::string> loadedNets;   // n1 to n8, each with the wire capacitance
  double wireCap = 0;                    // library units

  std::string driverPin(int net) const;  // stage<net>/<output>
};

// Throws Error for a fanout below 1 or a wire capacitance that is not positive
ChainNetlist describeChain(const ChainCell& chain, int fanout, double wireCap);

std::string chainVerilog(const ChainNetlist& netlist);

// Input transition of n0 for both edges, then the wire as a set_load on every chain net;
// library units
std::string chainConstraints(const ChainNetlist& netlist, double riseTransition, double fallTransition);

// The 20-80% time of the chain deck's ideal launch ramp, in library units, as OpenSTA takes it
// (the threshold time over slew_derate_from_library)
struct InputTransition {
  double rise = 0;
  double fall = 0;
};
InputTransition chainInputTransition(const LibertyHeader& header, const ChainPlan& plan);

// OPENSTA OUTPUT
struct StaChainPath {
  double delay = 0;                 // seconds, output of stage 2 to output of stage 7
  std::vector<bool> rises;          // edge of n3 to n7
  std::vector<double> slews;        // seconds, n3 to n7, in OpenSTA's slew convention
};

struct StaChain {
  StaChainPath rise;                // launched by a rising n0
  StaChainPath fall;
  const StaChainPath& of(const std::string& launch) const;   // "rise" or "fall", else Error
};

// What OpenSTA must have been given: the input transition and the wire of every chain net
struct StaExpectation {
  InputTransition transitionSeconds;
  double wireFarads = 0;
};

// Reads the NET, PATH, POINT and END lines of sta/chain.tcl. Throws Error on a garbled line or
// number, a missing or repeated net or launch, a launch with other than one path, a path that
// leaves the chain or carries another edge than the deck on any net, and a net load or input
// transition other than expected.
StaChain parseStaChain(const std::string& output, const ChainNetlist& netlist, const StaExpectation& expected);

}  // namespace rovit
