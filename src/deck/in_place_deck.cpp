#include "deck/in_place_deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "deck/arc_deck.hpp"
#include "deck/template.hpp"

namespace rovit {

namespace {

// Settle estimate of an x1 output at 1.2 V on the slow corner. Too short a window shows in the
// settle measures and the deck runs again with doubled windows.
constexpr double kDriveOhms = 10e3;
constexpr double kSelfLoadFarads = 5e-15;
constexpr double kLeadSeconds = 100e-12;
constexpr double kRampSeconds = 40e-12;     // ideal ramp, rail to rail
constexpr double kMarginSeconds = 200e-12;
constexpr double kSettleFraction = 0.01;

// The driver delays of the pin check are about 10 ps and the bound is 3%, so the fixed step lies
// far below both. Both in-place decks run paced, like the arc decks, at kPacedStepFactor times
// their fixed step with kPacedOptions (design review N19).
constexpr double kPinStepSeconds = 0.2e-12;

double processFactor(const std::string& process) {
  if (process == "ss") return 1.0;
  if (process == "tt") return 0.75;
  if (process == "ff") return 0.55;
  throw Error("no settle estimate for process '" + process + "'");
}

std::string timeText(double seconds) { return fmt::format("{:.12g}", seconds); }
std::string voltText(double volts) { return fmt::format("{:.6g}", volts); }
std::string faradText(double farads) { return fmt::format("{:.9g}", farads); }

struct Plan {
  double second = 0;       // start of the ramp that makes the rising pin edge
  double settled = 0;      // end of its window
  double stop = 0;
  double step = 0;
};

double outputTau(const PlaceContext& context, double loadFarads) {
  double supply = std::pow(1.2 / context.corner.vdd, 2);
  return kDriveOhms * supply * processFactor(context.corner.process) * (loadFarads + kSelfLoadFarads);
}

Plan planOf(double window, double step, int attempt) {
  Plan plan;
  window *= std::pow(2.0, attempt);
  plan.step = step;
  plan.second = kLeadSeconds + window;
  plan.settled = plan.second + window;

  // A stop on a multiple of the step can end in a "timestep too small" abort, so it lies a
  // quarter step past one.
  plan.stop = (std::floor((plan.settled + kLeadSeconds) / step) + 0.25) * step;
  return plan;
}

// Ideal ramp up at the lead, down at the second start: the pin falls first, then rises
std::string rampOf(const Plan& plan, double vdd) {
  return fmt::format("0 0 {} 0 {} {} {} {} {} 0", timeText(kLeadSeconds), timeText(kLeadSeconds + kRampSeconds),
                     voltText(vdd), timeText(plan.second), voltText(vdd), timeText(plan.second + kRampSeconds));
}

double volts(const PlaceContext& context, double percent) { return context.corner.vdd * percent / 100; }

double get(const std::map<std::string, double>& values, const std::string& name) {
  auto found = values.find(name);
  if (found == values.end()) throw Error("in-place result lacks " + name);
  return found->second;
}

void requireRail(double value, bool high, double vdd, const std::string& what) {
  double rail = high ? vdd : 0;
  if (std::fabs(value - rail) > kSettleFraction * vdd)
    throw Error(fmt::format("unsettled {}: {:.4g} V against the {:.4g} V rail", what, value, rail));
}

std::map<std::string, std::string> commonFields(const PlaceContext& context, const PlaceCell& target) {
  if (!target.cell) throw Error("in-place deck without a cell");
  return {
      {"cell", target.cell->name},
      {"pin", target.pin},
      {"state", target.state.label},
      {"corner", context.corner.name},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"process", context.corner.process},
      {"temp", fmt::format("{:.6g}", context.corner.temp)},
      {"vdd", voltText(context.corner.vdd)},
  };
}

}  // namespace

std::string placeConnections(const PlaceCell& target) {
  if (!target.cell) throw Error("in-place deck without a cell");
  std::string out;
  for (const auto& port : target.ports) {
    std::string node;
    if (port == "VDD") node = "vdd";
    else if (port == "VSS") node = "0";
    else if (port == target.cell->output) node = "out";
    else if (port == target.pin) node = "pin";
    else {
      auto side = target.state.values.find(port);
      if (side == target.state.values.end())
        throw Error(fmt::format("{}: port {} is neither the pin {}, the output nor a side input of state {}",
                                target.cell->name, port, target.pin, target.state.label));
      node = side->second ? "vdd" : "0";
    }
    out += (out.empty() ? "" : " ") + node;
  }
  return out;
}

bool outputHighAfterPinFall(const SideState& state) { return state.sense == Sense::Negative; }

// PIN CAPACITANCE IN PLACE
PlaceDeck buildPinPlaceDeck(const PlaceContext& context, const PinPlaceRequest& request) {
  auto fields = commonFields(context, request.target);
  const auto& header = context.header;
  double scale = header.capacitanceScaleFarads();
  if (request.lumped ? !(request.capacitance > 0) : !(request.outputLoad > 0))
    throw Error(fmt::format("{} {}: the in-place pin deck needs a positive {}", request.target.cell->name,
                            request.target.pin, request.lumped ? "capacitance" : "output load"));

  if (!(request.wire > 0))
    throw Error(fmt::format("{} {}: the in-place pin deck needs a positive wire", request.target.cell->name,
                            request.target.pin));
  double tau = outputTau(context, request.lumped ? 0 : request.outputLoad * scale);
  auto plan = planOf(kRampSeconds + 12 * tau + kMarginSeconds, kPinStepSeconds, request.attempt);
  std::string second = timeText(plan.second);
  std::string settled = timeText(plan.settled);

  std::string load;
  if (request.lumped)
    load = fmt::format("Cpin pin 0 {}", faradText(request.capacitance * scale));
  else
    load = fmt::format("Xdut {} {}\nCout out 0 {}", placeConnections(request.target), request.target.cell->name,
                       faradText(request.outputLoad * scale));
  load += fmt::format("\nCwire pin 0 {}", faradText(request.wire * scale));

  // the driver's input rises while the pin falls
  PlaceDeck deck;
  std::string measures;
  measures += fmt::format("meas tran delay_fall trig v(shape2) val={} rise=1 targ v(pin) val={} fall=1\n",
                          voltText(volts(context, header.inputThresholdRise)),
                          voltText(volts(context, header.outputThresholdFall)));
  measures += fmt::format("meas tran slew_fall trig v(pin) val={} fall=1 targ v(pin) val={} fall=1\n",
                          voltText(volts(context, header.slewUpperFall)),
                          voltText(volts(context, header.slewLowerFall)));
  measures += fmt::format("meas tran pin_end_fall find v(pin) at={}\n", second);
  measures += fmt::format("meas tran delay_rise trig v(shape2) val={} td={} fall=1 targ v(pin) val={} td={} rise=1\n",
                          voltText(volts(context, header.inputThresholdFall)), second,
                          voltText(volts(context, header.outputThresholdRise)), second);
  measures += fmt::format("meas tran slew_rise trig v(pin) val={} td={} rise=1 targ v(pin) val={} td={} rise=1\n",
                          voltText(volts(context, header.slewLowerRise)), second,
                          voltText(volts(context, header.slewUpperRise)), second);
  measures += fmt::format("meas tran pin_end_rise find v(pin) at={}", settled);
  deck.expected = {"delay_fall", "slew_fall", "pin_end_fall", "delay_rise", "slew_rise", "pin_end_rise"};
  if (!request.lumped) {
    measures += fmt::format("\nmeas tran out_end_fall find v(out) at={}\nmeas tran out_end_rise find v(out) at={}",
                            second, settled);
    deck.expected.push_back("out_end_fall");
    deck.expected.push_back("out_end_rise");
  }

  fields["run"] = request.lumped ? "b" : "a";
  fields["ramp"] = rampOf(plan, context.corner.vdd);
  fields["driver_load"] = load;
  fields["step"] = timeText(plan.step * kPacedStepFactor);
  fields["step_options"] = kPacedOptions;
  fields["stop"] = timeText(plan.stop);
  fields["measures"] = measures;
  deck.text = renderTemplate(context.pinTemplate, fields, "decks/pin_in_place.sp");
  return deck;
}

const DriverEdge& DriverEdges::of(const std::string& pinEdge) const {
  if (pinEdge == "rise") return rise;
  if (pinEdge == "fall") return fall;
  throw Error("unknown pin edge " + pinEdge);
}

DriverEdges readPinPlace(const PlaceContext& context, const PinPlaceRequest& request,
                         const std::map<std::string, double>& values) {
  double vdd = context.corner.vdd;
  requireRail(get(values, "pin_end_fall"), false, vdd, "pin after its falling edge");
  requireRail(get(values, "pin_end_rise"), true, vdd, "pin after its rising edge");
  if (!request.lumped) {
    bool high = outputHighAfterPinFall(request.target.state);
    requireRail(get(values, "out_end_fall"), high, vdd, "output after the falling pin edge");
    requireRail(get(values, "out_end_rise"), !high, vdd, "output after the rising pin edge");
  }

  DriverEdges edges;
  for (const std::string edge : {"rise", "fall"}) {
    DriverEdge& out = edge == "rise" ? edges.rise : edges.fall;
    out.delay = get(values, "delay_" + edge);
    out.slew = get(values, "slew_" + edge);
    if (!(out.delay > 0) || !(out.slew > 0) || !std::isfinite(out.delay) || !std::isfinite(out.slew))
      throw Error(fmt::format("{} pin edge: driver delay {:.4g} s or pin slew {:.4g} s is not positive", edge, out.delay,
                              out.slew));
  }
  return edges;
}

// ARC IN PLACE
const PlaceEdge& PlaceArc::of(const std::string& pinEdge) const {
  if (pinEdge == "rise") return rise;
  if (pinEdge == "fall") return fall;
  throw Error("unknown pin edge " + pinEdge);
}

PlaceDeck buildArcPlaceDeck(const PlaceContext& context, const ArcPlaceRequest& request) {
  auto fields = commonFields(context, request.target);
  const auto& header = context.header;
  double scale = header.capacitanceScaleFarads();
  if (!(request.driverLoad >= 0) || !(request.load > 0) || !(request.slew > 0))
    throw Error(fmt::format("{} {}: unusable in-place arc request (driver load {:.6g}, load {:.6g}, slew {:.6g})",
                            request.target.cell->name, request.target.pin, request.driverLoad, request.load,
                            request.slew));

  // windows and step from the slew aimed at and the output's settle estimate
  double slewSeconds = request.slew * header.timeScaleSeconds() * header.slewDerate;
  double tau = outputTau(context, request.load * scale);
  double step = std::clamp(std::min(slewSeconds / 100, tau / 50), 0.1e-12, 10e-12);
  auto plan = planOf(kRampSeconds + 8 * slewSeconds + 12 * tau + kMarginSeconds, step, request.attempt);

  bool outHigh = outputHighAfterPinFall(request.target.state);
  PlaceDeck deck;
  std::string measures;
  for (const std::string edge : {"fall", "rise"}) {
    bool pinRises = edge == "rise";
    bool outRises = pinRises != outHigh;
    std::string after = pinRises ? fmt::format(" td={}", timeText(plan.second)) : "";
    std::string pinDir = pinRises ? "rise" : "fall";
    std::string outDir = outRises ? "rise" : "fall";
    double pinLow = volts(context, pinRises ? header.slewLowerRise : header.slewLowerFall);
    double pinHigh = volts(context, pinRises ? header.slewUpperRise : header.slewUpperFall);
    double outLow = volts(context, outRises ? header.slewLowerRise : header.slewLowerFall);
    double outHighVolts = volts(context, outRises ? header.slewUpperRise : header.slewUpperFall);

    measures += fmt::format("* {} pin edge\n", pinDir == "rise" ? "rising" : "falling");
    measures += fmt::format("meas tran pin_slew_{} trig v(pin) val={}{} {}=1 targ v(pin) val={}{} {}=1\n", edge,
                            voltText(pinRises ? pinLow : pinHigh), after, pinDir,
                            voltText(pinRises ? pinHigh : pinLow), after, pinDir);
    measures += fmt::format("meas tran delay_{} trig v(pin) val={}{} {}=1 targ v(out) val={}{} {}=1\n", edge,
                            voltText(volts(context, pinRises ? header.inputThresholdRise : header.inputThresholdFall)),
                            after, pinDir,
                            voltText(volts(context, outRises ? header.outputThresholdRise : header.outputThresholdFall)),
                            after, outDir);
    measures += fmt::format("meas tran out_slew_{} trig v(out) val={}{} {}=1 targ v(out) val={}{} {}=1\n", edge,
                            voltText(outRises ? outLow : outHighVolts), after, outDir,
                            voltText(outRises ? outHighVolts : outLow), after, outDir);
    std::string end = timeText(pinRises ? plan.settled : plan.second);
    measures += fmt::format("meas tran pin_end_{} find v(pin) at={}\n", edge, end);
    measures += fmt::format("meas tran out_end_{} find v(out) at={}\n", edge, end);
    for (const char* kind : {"pin_slew_", "delay_", "out_slew_", "pin_end_", "out_end_"})
      deck.expected.push_back(kind + edge);
  }
  measures.pop_back();

  fields["driver_load_pf"] = fmt::format("{:.6g}", request.driverLoad);
  fields["ramp"] = rampOf(plan, context.corner.vdd);
  fields["driver_load"] = faradText(request.driverLoad * scale);
  fields["connections"] = placeConnections(request.target);
  fields["load"] = faradText(request.load * scale);
  fields["step"] = timeText(plan.step * kPacedStepFactor);
  fields["step_options"] = kPacedOptions;
  fields["stop"] = timeText(plan.stop);
  fields["measures"] = measures;
  deck.text = renderTemplate(context.arcTemplate, fields, "decks/arc_in_place.sp");
  return deck;
}

PlaceArc readArcPlace(const PlaceContext& context, const ArcPlaceRequest& request,
                      const std::map<std::string, double>& values) {
  double vdd = context.corner.vdd;
  bool outHigh = outputHighAfterPinFall(request.target.state);
  requireRail(get(values, "pin_end_fall"), false, vdd, "pin after its falling edge");
  requireRail(get(values, "pin_end_rise"), true, vdd, "pin after its rising edge");
  requireRail(get(values, "out_end_fall"), outHigh, vdd, "output after the falling pin edge");
  requireRail(get(values, "out_end_rise"), !outHigh, vdd, "output after the rising pin edge");

  const auto& header = context.header;
  double toLibrary = 1.0 / header.timeScaleSeconds();
  double slewScale = toLibrary / header.slewDerate;
  PlaceArc arc;
  for (const std::string edge : {"fall", "rise"}) {
    PlaceEdge& out = edge == "rise" ? arc.rise : arc.fall;
    out.pinSlew = get(values, "pin_slew_" + edge) * slewScale;
    out.delay = get(values, "delay_" + edge) * toLibrary;
    out.transition = get(values, "out_slew_" + edge) * slewScale;
    if (!(out.pinSlew > 0) || !(out.transition > 0))
      throw Error(fmt::format("{} pin edge: slew that is not positive (pin {:.4g}, output {:.4g})", edge, out.pinSlew,
                              out.transition));
  }
  return arc;
}

}  // namespace rovit
