#include "deck/pin_fit_deck.hpp"

#include <cmath>
#include <tuple>

#include <fmt/format.h>

#include "common/error.hpp"
#include "deck/template.hpp"

namespace rovit {

namespace {

// Times of the deck. The driver delays are 10 to 40 ps and the delay bound is 3%, and the step
// is paced by ngspice's truncation error with the arc decks' tolerances (design review N19,
// N21), so it is short on the edges whatever the bound. The bound of 10 ps lets the step grow
// on the settled tails: on the fit deck of sg13g2_nand2_1 A at ss_1p08V_25C it and a window of
// six rather than twelve output time constants halved the CPU time and moved no delay or slew
// of any branch by more than 0.02% against a 3.2 ps bound. The output settle estimate is that
// of the characterisation's decks; too short a window shows in the settle measures and the
// deck runs again with doubled windows.
constexpr double kLeadSeconds = 100e-12;
constexpr double kRampSeconds = 40e-12;     // ideal ramp, rail to rail
constexpr double kMarginSeconds = 200e-12;
constexpr double kStepSeconds = 3.2e-12;      // the step argument of tran
constexpr double kMaxStepSeconds = 10e-12;
constexpr double kSettleTaus = 6;
constexpr double kSettleFraction = 0.01;

std::string text(double value) { return fmt::format("{:.12g}", value); }
std::string volts(double value) { return fmt::format("{:.6g}", value); }

struct FitPlan {
  double second = 0;    // start of the ramp edge that makes the rising pin edge
  double settled = 0;   // end of its window
  double stop = 0;
  double step = 0;
};

FitPlan planOf(const DeckContext& context, double outputFarads, int attempt) {
  double tau = settleTau(context, 1, outputFarads);
  double window = (kRampSeconds + kSettleTaus * tau + kMarginSeconds) * std::pow(2.0, attempt);
  FitPlan plan;
  plan.step = kStepSeconds;
  plan.second = kLeadSeconds + window;
  plan.settled = plan.second + window;
  // a stop on a multiple of the step can end in a "timestep too small" abort
  plan.stop = (std::floor((plan.settled + kLeadSeconds) / plan.step) + 0.25) * plan.step;
  return plan;
}

std::string deckName(const DeckContext& context, const PinFitDeckRequest& request) {
  return fmt::format("pin fit deck of {} {} {} at {}", request.cell ? request.cell->name : "no cell", request.pin,
                     request.state.label, context.corner.name);
}

// The branch's pin node: the cell's own pin node for branch 0
std::string pinNode(const PinFitDeckRequest& request, std::size_t branch) {
  return branch == 0 ? nodeOf(request.pin) : fmt::format("p_{}", branch);
}

// The branch's cell output: the cell's own output node for branch 0
std::string outputNode(const PinFitDeckRequest& request, std::size_t branch) {
  return branch == 0 ? nodeOf(request.cell->output) : fmt::format("o_{}", branch);
}

// A copy of the cell with its pin on the copying source of the branch and its own output
std::string copyConnections(const PinFitDeckRequest& request, std::size_t branch) {
  std::string out;
  for (const auto& port : request.ports) {
    std::string node = nodeOf(port);
    if (port == request.pin) node = fmt::format("q_{}", branch);
    else if (port == request.cell->output) node = outputNode(request, branch);
    out += (out.empty() ? "" : " ") + node;
  }
  return out;
}

}  // namespace

ArcDeck buildPinFitDeck(const DeckContext& context, const PinFitDeckRequest& request) {
  if (!request.cell) throw Error("pin fit deck without a cell");
  const auto& cell = *request.cell;
  auto name = deckName(context, request);
  if (!(request.outputLoad > 0)) throw Error(name + ": the output load must be positive");
  if (!(request.wire > 0)) throw Error(name + ": the wire must be positive");
  if (request.ladder.size() < 2) throw Error(name + ": a ladder needs two capacitors at least");
  for (std::size_t k = 0; k < request.ladder.size(); ++k)
    if (!(request.ladder[k] > 0) || (k > 0 && !(request.ladder[k] > request.ladder[k - 1])))
      throw Error(name + ": ladder capacitances must be positive and rise strictly");

  const auto& header = context.header;
  double scale = header.capacitanceScaleFarads();
  auto plan = planOf(context, request.outputLoad * scale, request.attempt);
  double vdd = context.corner.vdd;

  std::string wire = text(request.wire * scale), load = text(request.outputLoad * scale);
  std::string ladder;
  for (std::size_t k = 1; k <= request.ladder.size(); ++k)
    ladder += fmt::format("Xs1_{0} s1_{0} ramp vdd 0 {1}\nXs2_{0} s2_{0} s1_{0} vdd 0 {1}\nXdrv_{0} p_{0} s2_{0} vdd 0 "
                          "{1}\nC_{0} p_{0} 0 {2}\nCwire_{0} p_{0} 0 {3}\nE_{0} q_{0} 0 p_{0} 0 1\nXcopy_{0} {4} {5}\n"
                          "Cout_{0} o_{0} 0 {6}\n",
                          k, kPinFitDriver, text(request.ladder[k - 1] * scale), wire, copyConnections(request, k),
                          cell.name, load);
  ladder.pop_back();

  ArcDeck deck;
  std::string measures;
  std::string second = text(plan.second), settled = text(plan.settled);
  // the output rises after the falling pin edge where the state inverts
  bool outRisesFirst = request.state.sense == Sense::Negative;
  auto outputTarget = [&](bool rises) {
    return fmt::format("val={} {}=1", volts(vdd * (rises ? header.outputThresholdRise : header.outputThresholdFall) / 100),
                       rises ? "rise" : "fall");
  };
  for (std::size_t k = 0; k <= request.ladder.size(); ++k) {
    auto pin = pinNode(request, k);
    auto out = outputNode(request, k);
    measures += fmt::format("meas tran delay_fall_{} trig v(s2_{}) val={} rise=1 targ v({}) val={} fall=1\n", k, k,
                            volts(vdd * header.inputThresholdRise / 100), pin,
                            volts(vdd * header.outputThresholdFall / 100));
    measures += fmt::format("meas tran slew_fall_{} trig v({}) val={} fall=1 targ v({}) val={} fall=1\n", k, pin,
                            volts(vdd * header.slewUpperFall / 100), pin, volts(vdd * header.slewLowerFall / 100));
    measures += fmt::format("meas tran delay_rise_{} trig v(s2_{}) val={} td={} fall=1 targ v({}) val={} td={} rise=1\n",
                            k, k, volts(vdd * header.inputThresholdFall / 100), second, pin,
                            volts(vdd * header.outputThresholdRise / 100), second);
    measures += fmt::format("meas tran slew_rise_{} trig v({}) val={} td={} rise=1 targ v({}) val={} td={} rise=1\n", k,
                            pin, volts(vdd * header.slewLowerRise / 100), second, pin,
                            volts(vdd * header.slewUpperRise / 100), second);
    measures += fmt::format("meas tran path_fall_{} trig v(s2_{}) val={} rise=1 targ v({}) {}\n", k, k,
                            volts(vdd * header.inputThresholdRise / 100), out, outputTarget(outRisesFirst));
    measures += fmt::format("meas tran path_rise_{} trig v(s2_{}) val={} td={} fall=1 targ v({}) td={} {}\n", k, k,
                            volts(vdd * header.inputThresholdFall / 100), second, out, second,
                            outputTarget(!outRisesFirst));
    for (const char* kind : {"delay_fall_", "slew_fall_", "delay_rise_", "slew_rise_", "path_fall_", "path_rise_"})
      deck.expected.push_back(fmt::format("{}{}", kind, k));
  }
  // the real pin, its output and the largest capacitor must each have settled before the next edge
  auto last = pinNode(request, request.ladder.size());
  auto lastOut = outputNode(request, request.ladder.size());
  auto output = nodeOf(cell.output);
  for (const auto& [measure, node, at] :
       std::vector<std::tuple<std::string, std::string, std::string>>{{"pin_end_fall", nodeOf(request.pin), second},
                                                                      {"pin_end_rise", nodeOf(request.pin), settled},
                                                                      {"out_end_fall", output, second},
                                                                      {"out_end_rise", output, settled},
                                                                      {"last_end_fall", last, second},
                                                                      {"last_end_rise", last, settled},
                                                                      {"copy_end_fall", lastOut, second},
                                                                      {"copy_end_rise", lastOut, settled}}) {
    measures += fmt::format("meas tran {} find v({}) at={}\n", measure, node, at);
    deck.expected.push_back(measure);
  }
  measures.pop_back();

  std::map<std::string, std::string> fields{
      {"cell", cell.name},
      {"pin", request.pin},
      {"state", request.state.label},
      {"corner", context.corner.name},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"process", context.corner.process},
      {"temp", fmt::format("{:.6g}", context.corner.temp)},
      {"vdd", volts(vdd)},
      {"side_sources", sideSources(request.state)},
      {"ramp", fmt::format("0 0 {} 0 {} {} {} {} {} 0", text(kLeadSeconds), text(kLeadSeconds + kRampSeconds),
                           volts(vdd), second, volts(vdd), text(plan.second + kRampSeconds))},
      {"pin_node", nodeOf(request.pin)},
      {"connections", connectionsOf(request.ports)},
      {"output_node", output},
      {"output_load", load},
      {"wire", wire},
      {"ladder_size", fmt::format("{}", request.ladder.size())},
      {"ladder", ladder},
      {"step_options", kPacedOptions},
      {"step", text(plan.step)},
      {"max_step", text(kMaxStepSeconds)},
      {"stop", text(plan.stop)},
      {"measures", measures},
  };
  deck.text = renderTemplate(context.pinFitTemplate, fields, "decks/pin_fit.sp");
  return deck;
}

PinFitRun readPinFitDeck(const DeckContext& context, const PinFitDeckRequest& request,
                         const std::map<std::string, double>& values) {
  auto name = deckName(context, request);
  auto get = [&](const std::string& measure) {
    auto found = values.find(measure);
    if (found == values.end()) throw Error(fmt::format("{}: the result lacks {}", name, measure));
    if (!std::isfinite(found->second)) throw Error(fmt::format("{}: {} is not finite", name, measure));
    return found->second;
  };
  double vdd = context.corner.vdd;
  auto rail = [&](const std::string& measure, bool high, const std::string& what) {
    double value = get(measure), target = high ? vdd : 0;
    if (std::fabs(value - target) > kSettleFraction * vdd)
      throw Error(fmt::format("{}: unsettled {}: {:.4g} V against the {:.4g} V rail", name, what, value, target));
  };
  rail("pin_end_fall", false, "pin after its falling edge");
  rail("pin_end_rise", true, "pin after its rising edge");
  bool outHigh = request.state.sense == Sense::Negative;   // the output after the pin falls
  rail("out_end_fall", outHigh, "output after the falling pin edge");
  rail("out_end_rise", !outHigh, "output after the rising pin edge");
  rail("last_end_fall", false, "largest ladder capacitor after its falling edge");
  rail("last_end_rise", true, "largest ladder capacitor after its rising edge");
  rail("copy_end_fall", outHigh, "output of the largest capacitor's copy after its falling edge");
  rail("copy_end_rise", !outHigh, "output of the largest capacitor's copy after its rising edge");

  PinFitRun run;
  for (const std::string edge : {"rise", "fall"}) {
    EdgeCurve curve;
    curve.state = request.state.label;
    for (std::size_t k = 0; k <= request.ladder.size(); ++k) {
      double delay = get(fmt::format("delay_{}_{}", edge, k));
      double slew = get(fmt::format("slew_{}_{}", edge, k));
      double path = get(fmt::format("path_{}_{}", edge, k));
      if (!(delay > 0) || !(slew > 0) || !(path > 0))
        throw Error(fmt::format("{}: branch {} {} edge: delay {:.4g} s, slew {:.4g} s or path delay {:.4g} s is not "
                                "positive",
                                name, k, edge, delay, slew, path));
      if (k == 0) {
        curve.realDelay = delay;
        curve.realSlew = slew;
        curve.realPath = path;
      } else {
        curve.ladder.push_back({request.ladder[k - 1], delay, slew, path});
      }
    }
    (edge == "rise" ? run.rise : run.fall).push_back(curve);
  }
  return run;
}

}  // namespace rovit
