#include "check/chain_netlist.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

constexpr int kStages = 8;

bool near(double value, double wanted, double relative) {
  return std::fabs(value - wanted) <= relative * std::fabs(wanted);
}

std::string netName(int net) { return fmt::format("n{}", net); }

// A cell of the chain with its chain pin on input and its output on output
ChainInstance instance(const ChainCell& chain, const std::string& name, const std::string& input,
                       const std::string& output) {
  ChainInstance entry;
  entry.name = name;
  for (const auto& port : chain.ports) {
    if (port == "VDD" || port == "VSS") continue;
    std::string net;
    if (port == chain.cell->output) net = output;
    else if (port == chain.pin) net = input;
    else {
      auto side = chain.side.values.find(port);
      if (side == chain.side.values.end()) throw Error(chain.cell->name + ": port " + port + " has no chain value");
      net = side->second ? "1'b1" : "1'b0";
    }
    entry.pins.push_back({port, net});
  }
  return entry;
}

// Edge of n0 to n8, and of the last cell's output as net 9
bool pointRises(const ChainCell& chain, bool launchRise, int net) {
  if (net <= kStages) return chainNetRises(chain, launchRise, net);
  return chainNetRises(chain, launchRise, kStages) != chain.inverting();
}

struct ExpectedPoint {
  std::string pin;
  int net;
};

// n0, then the chain pin and output of every stage and of the last cell, then the output port
std::vector<ExpectedPoint> expectedPoints(const ChainNetlist& netlist) {
  const auto& chain = netlist.chain;
  std::vector<ExpectedPoint> points{{kChainInput, 0}};
  for (int stage = 1; stage <= kStages; ++stage) {
    points.push_back({fmt::format("stage{}/{}", stage, chain.pin), stage - 1});
    points.push_back({fmt::format("stage{}/{}", stage, chain.cell->output), stage});
  }
  points.push_back({fmt::format("last/{}", chain.pin), kStages});
  points.push_back({fmt::format("last/{}", chain.cell->output), kStages + 1});
  points.push_back({kChainOutput, kStages + 1});
  return points;
}

struct RawPoint {
  std::string pin;
  std::string edge;
  double arrival = 0;
  double slew = 0;
};

struct RawPath {
  int count = -1;
  int ended = -1;
  std::vector<RawPoint> points;
};

StaChainPath readPath(const std::string& launch, const RawPath& raw, const ChainNetlist& netlist,
                      double transitionSeconds) {
  if (raw.count < 0) throw Error(fmt::format("OpenSTA output lacks the {} launch", launch));
  if (raw.ended < 0) throw Error(fmt::format("OpenSTA output of the {} launch has no END line", launch));
  if (raw.count != 1)
    throw Error(fmt::format("OpenSTA finds {} paths from a {} edge at n0 through n2 and n7, where the chain has one",
                            raw.count, launch));
  if (raw.ended != static_cast<int>(raw.points.size()))
    throw Error(fmt::format("OpenSTA's {} launch lists {} points, its END line says {}", launch, raw.points.size(),
                            raw.ended));

  auto expected = expectedPoints(netlist);
  if (raw.points.size() != expected.size())
    throw Error(fmt::format("OpenSTA's {} launch has {} points, the chain {}", launch, raw.points.size(),
                            expected.size()));
  bool launchRise = launch == "rise";
  StaChainPath path;
  double first = 0, last = 0;
  for (std::size_t n = 0; n < expected.size(); ++n) {
    const auto& point = raw.points[n];
    if (point.pin != expected[n].pin)
      throw Error(fmt::format("OpenSTA's {} launch passes {} where the chain has {}", launch, point.pin, expected[n].pin));
    bool rises = pointRises(netlist.chain, launchRise, expected[n].net);
    if (point.edge != (rises ? "^" : "v"))
      throw Error(fmt::format("OpenSTA's {} launch has edge {} at {}, the deck a {} edge", launch, point.edge, point.pin,
                              rises ? "rising" : "falling"));
    if (!(point.slew > 0)) throw Error(fmt::format("OpenSTA's {} launch has no slew at {}", launch, point.pin));

    int net = expected[n].net;
    bool driver = net >= 1 && net <= kStages && point.pin == netlist.driverPin(net);
    if (driver && net == 2) first = point.arrival;
    if (driver && net == 7) last = point.arrival;
    if (driver && net >= kFirstSlewNet && net <= kLastSlewNet) {
      path.rises.push_back(rises);
      path.slews.push_back(point.slew);
    }
  }
  if (!near(raw.points.front().slew, transitionSeconds, 1e-6))
    throw Error(fmt::format("OpenSTA's {} input transition is {:.6g} s, {:.6g} s was set", launch,
                            raw.points.front().slew, transitionSeconds));
  path.delay = last - first;
  if (!(path.delay > 0)) throw Error(fmt::format("OpenSTA's {} launch gives a delay of {:.6g} s", launch, path.delay));
  return path;
}

}  // namespace

// NETLIST
std::string ChainNetlist::driverPin(int net) const {
  if (net < 1 || net > kStages) throw Error(fmt::format("no stage drives n{}", net));
  return fmt::format("stage{}/{}", net, chain.cell->output);
}

ChainNetlist describeChain(const ChainCell& chain, int fanout, double wireCap) {
  if (!chain.cell) throw Error("chain netlist without a cell");
  if (fanout < 1) throw Error("chain fanout must be at least 1");
  if (!(wireCap > 0)) throw Error("chain wire capacitance must be positive");
  ChainNetlist netlist;
  netlist.chain = chain;
  netlist.wireCap = wireCap;
  for (int stage = 1; stage <= kStages; ++stage) {
    std::string name = fmt::format("stage{}", stage);
    netlist.instances.push_back(instance(chain, name, netName(stage - 1), netName(stage)));
    for (int k = 1; k < fanout; ++k) {
      std::string dummy = fmt::format("{}_dummy{}", name, k);
      netlist.instances.push_back(instance(chain, dummy, netName(stage), dummy + "_y"));
    }
    netlist.loadedNets.push_back(netName(stage));
  }
  netlist.instances.push_back(instance(chain, "last", netName(kStages), kChainOutput));
  return netlist;
}

std::string chainVerilog(const ChainNetlist& netlist) {
  const auto& cell = *netlist.chain.cell;
  std::set<std::string> declared{kChainInput, kChainOutput};
  std::vector<std::string> wires;
  std::string instances;
  for (const auto& entry : netlist.instances) {
    std::string connections;
    for (const auto& [port, net] : entry.pins) {
      connections += fmt::format("{}.{}({})", connections.empty() ? "" : ", ", port, net);
      if (net.find('\'') == std::string::npos && declared.insert(net).second) wires.push_back(net);
    }
    instances += fmt::format("  {} {} ({});\n", cell.name, entry.name, connections);
  }

  std::string out = fmt::format("// Chain of {} through {}, as decks/chain.sp\n", cell.name, netlist.chain.pin);
  out += fmt::format("module {} ({}, {});\n", kChainModule, kChainInput, kChainOutput);
  out += fmt::format("  input {};\n  output {};\n", kChainInput, kChainOutput);
  for (const auto& wire : wires) out += fmt::format("  wire {};\n", wire);
  out += instances;
  out += "endmodule\n";
  return out;
}

std::string chainConstraints(const ChainNetlist& netlist, double riseTransition, double fallTransition) {
  if (!(riseTransition > 0) || !(fallTransition > 0)) throw Error("chain input transition must be positive");
  std::string out;
  out += fmt::format("set_input_transition -rise {:.9g} [get_ports {}]\n", riseTransition, kChainInput);
  out += fmt::format("set_input_transition -fall {:.9g} [get_ports {}]\n", fallTransition, kChainInput);
  for (const auto& net : netlist.loadedNets) out += fmt::format("set_load {:.9g} [get_nets {}]\n", netlist.wireCap, net);
  return out;
}

InputTransition chainInputTransition(const LibertyHeader& header, const ChainPlan& plan) {
  if (!(plan.ramp > 0)) throw Error("chain plan without a launch ramp");
  if (!(header.slewDerate > 0)) throw Error("slew_derate_from_library must be positive");
  auto transition = [&](double lower, double upper) {
    if (!(upper > lower)) throw Error("slew thresholds out of order");
    return plan.ramp * (upper - lower) / 100 / header.slewDerate / header.timeScaleSeconds();
  };
  return {transition(header.slewLowerRise, header.slewUpperRise), transition(header.slewLowerFall, header.slewUpperFall)};
}

// OPENSTA OUTPUT
const StaChainPath& StaChain::of(const std::string& launch) const {
  if (launch == "rise") return rise;
  if (launch == "fall") return fall;
  throw Error("unknown launch edge " + launch);
}

StaChain parseStaChain(const std::string& output, const ChainNetlist& netlist, const StaExpectation& expected) {
  std::map<std::string, RawPath> paths;
  std::set<std::string> nets;
  bool arcsSeen = false;
  auto launchOf = [](const std::string& text, const std::string& line) {
    if (text != "rise" && text != "fall") throw Error("unknown launch edge in OpenSTA line: " + line);
    return text;
  };

  for (const auto& raw : splitOn(output, '\n')) {
    auto line = trim(raw);
    auto fields = splitOn(line, '|');
    const auto& key = fields.front();
    if (key == "NET") {
      if (fields.size() != 5) throw Error("garbled OpenSTA net line: " + line);
      const auto& net = fields[1];
      if (std::find(netlist.loadedNets.begin(), netlist.loadedNets.end(), net) == netlist.loadedNets.end())
        throw Error("OpenSTA reports a net outside the chain: " + line);
      if (!nets.insert(net).second) throw Error("OpenSTA reports net " + net + " twice");
      double total = parseNumber(fields[2], "net capacitance");
      double pins = parseNumber(fields[3], "pin capacitance");
      double wire = parseNumber(fields[4], "wire capacitance");
      if (!near(wire, expected.wireFarads, 1e-6))
        throw Error(fmt::format("OpenSTA has {:.6g} F of wire on {}, the chain {:.6g} F", wire, net, expected.wireFarads));
      if (!(pins > 0) || !near(total, pins + wire, 1e-6))
        throw Error(fmt::format("OpenSTA's load on {} is not its pins plus its wire: {}", net, line));
    } else if (key == "PATH") {
      if (fields.size() != 3) throw Error("garbled OpenSTA path line: " + line);
      auto& path = paths[launchOf(fields[1], line)];
      if (path.count >= 0) throw Error("OpenSTA reports the " + fields[1] + " launch twice");
      double count = parseNumber(fields[2], "path count");
      if (count < 0 || count != std::floor(count)) throw Error("garbled OpenSTA path count: " + line);
      path.count = static_cast<int>(count);
    } else if (key == "POINT") {
      if (fields.size() != 6) throw Error("garbled OpenSTA point line: " + line);
      auto& path = paths[launchOf(fields[1], line)];
      if (path.count < 0 || path.ended >= 0) throw Error("OpenSTA point outside its path: " + line);
      path.points.push_back({fields[2], fields[3], parseNumber(fields[4], "arrival"), parseNumber(fields[5], "slew")});
    } else if (key == "ARCS") {
      if (fields.size() != 4 || fields[1] == "error") throw Error("OpenSTA could not select the side state's arcs: " + line);
      if (arcsSeen) throw Error("OpenSTA reports the arc selection twice");
      arcsSeen = true;
      double cells = parseNumber(fields[1], "cell count");
      double kept = parseNumber(fields[2], "kept count");
      if (cells != static_cast<double>(netlist.instances.size()) || kept != cells)
        throw Error(fmt::format("OpenSTA kept the side state's arcs on {} of {} instances, the chain has {}: {}", fields[2],
                                fields[1], netlist.instances.size(), line));
    } else if (key == "END") {
      if (fields.size() != 3) throw Error("garbled OpenSTA end line: " + line);
      auto& path = paths[launchOf(fields[1], line)];
      if (path.count < 0 || path.ended >= 0) throw Error("OpenSTA end line outside its path: " + line);
      double count = parseNumber(fields[2], "point count");
      if (count < 0 || count != std::floor(count)) throw Error("garbled OpenSTA point count: " + line);
      path.ended = static_cast<int>(count);
    }
  }

  if (!arcsSeen) throw Error("OpenSTA output lacks the selection of the side state's arcs");
  for (const auto& net : netlist.loadedNets)
    if (!nets.count(net)) throw Error("OpenSTA output lacks the load of " + net);
  StaChain chain;
  chain.rise = readPath("rise", paths["rise"], netlist, expected.transitionSeconds.rise);
  chain.fall = readPath("fall", paths["fall"], netlist, expected.transitionSeconds.fall);
  return chain;
}


}  // namespace rovit
