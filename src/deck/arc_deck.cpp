#include "deck/arc_deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "deck/template.hpp"

namespace rovit {

namespace {

// Drive resistance for the settle estimate of an x1 cell at 1.2 V on the slow corner.
// Too short a window is caught by the settle measures and the deck runs again, longer.
constexpr double kDriveOhms = 10e3;
constexpr double kSelfLoadFarads = 5e-15;
constexpr double kSettleTaus = 5;
constexpr double kLeadSeconds = 50e-12;
constexpr double kSettleFraction = 0.01;

double processFactor(const std::string& process) {
  if (process == "ss") return 1.0;
  if (process == "tt") return 0.75;
  return 0.55;
}

std::string seconds(double value) { return fmt::format("{:.12g}", value); }

double thresholdVolts(const DeckContext& context, double percent) { return context.corner.vdd * percent / 100; }

std::string measureName(const std::string& kind, const std::string& edge, std::size_t index) {
  return fmt::format("{}_in{}_l{}", kind, edge, index);
}

bool outputRisesOnInputRise(Sense sense) { return sense == Sense::Positive; }

}  // namespace

double settleTau(const DeckContext& context, double drive, double loadFarads) {
  return kDriveOhms * std::pow(1.2 / context.corner.vdd, 2) * processFactor(context.corner.process) / drive *
         (loadFarads + kSelfLoadFarads);
}

std::string nodeOf(const std::string& port) {
  if (port == "VDD") return "vdd";
  if (port == "VSS") return "0";
  std::string node;
  for (char c : port) node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return node;
}

std::string connectionsOf(const std::vector<std::string>& ports) {
  std::string out;
  for (const auto& port : ports) {
    if (!out.empty()) out += ' ';
    out += nodeOf(port);
  }
  return out;
}

std::string sideSources(const SideState& state) {
  std::string out;
  for (const auto& [pin, high] : state.values)
    out += fmt::format("V{} {} 0 {}\n", nodeOf(pin), nodeOf(pin), high ? "{vdd}" : "0");
  if (out.empty()) out = "* none\n";
  return out.substr(0, out.size() - 1);
}

double InputEdges::duration() const {
  if (rise.empty() || fall.empty()) throw Error("input edges without points");
  return std::max(rise.back(), fall.back());
}

const std::vector<double>& InputEdges::fallEdgeShares() const { return fallShares.empty() ? shares : fallShares; }

InputEdges inputEdgesAt(const DriverWaveforms& waveforms, double slew, const LibertyHeader& header) {
  if (waveforms.rise.shares != waveforms.fall.shares) throw Error("rising and falling driver waveforms differ in shares");
  InputEdges edges;
  edges.shares = waveforms.rise.shares;
  double scale = header.timeScaleSeconds();
  for (double time : waveforms.rise.at(slew)) edges.rise.push_back(time * scale);
  for (double time : waveforms.fall.at(slew)) edges.fall.push_back(time * scale);
  return edges;
}

std::string edgeSourcePoints(const std::vector<double>& times, const std::vector<double>& shares, double vdd,
                             bool rising) {
  if (times.size() != shares.size() || times.size() < 2) throw Error("an input edge needs one time per share, two at least");
  if (shares.front() != 0 || shares.back() != 1)
    throw Error(fmt::format("an input edge must run from share 0 to share 1, not {} to {}", shares.front(), shares.back()));
  for (std::size_t k = 1; k < times.size(); ++k)
    if (!(times[k] > times[k - 1]) || !(shares[k] > shares[k - 1]))
      throw Error("input edge times and shares must rise strictly");
  if (times.front() != 0) throw Error("an input edge must start at its own time 0");
  if (!(times.back() < kEdgeGuardSeconds)) throw Error("input edge longer than its guard points");
  auto level = [&](double share) { return rising ? vdd * share : vdd * (1 - share); };
  // ngspice's pwl() of a B source extends its first and last segments, so a flat point on each side
  // holds the rails before and after the edge
  std::string out = fmt::format("{}, {}", seconds(-kEdgeGuardSeconds), seconds(level(0)));
  for (std::size_t k = 0; k < times.size(); ++k) out += fmt::format(", {}, {}", seconds(times[k]), seconds(level(shares[k])));
  out += fmt::format(", {}, {}", seconds(kEdgeGuardSeconds), seconds(level(1)));
  return out;
}

EdgePlan planEdges(const DeckContext& context, const StudyCell& cell, double slew, double edgeFull, double load,
                   int attempt, double firstEdge, int stepDivider) {
  const auto& header = context.header;
  double span = (header.slewUpperRise - header.slewLowerRise) / 100;
  double fallSpan = (header.slewUpperFall - header.slewLowerFall) / 100;
  if (std::fabs(span - fallSpan) > 1e-9)
    throw Error("rise and fall slew thresholds differ; one input edge per slew cannot meet both");
  if (!(edgeFull > 0)) throw Error("input edge without a duration");
  if (firstEdge < 0) firstEdge = edgeFull;
  if (!(firstEdge > 0) || firstEdge > edgeFull) throw Error("first input edge longer than the longer edge");
  if (stepDivider < 1) throw Error("step divider must be at least 1");

  EdgePlan plan;
  double thresholdTime = slew * header.timeScaleSeconds() * header.slewDerate;
  double rampEquivalent = thresholdTime / span;
  plan.edgeFull = edgeFull;

  double tau = settleTau(context, cell.drive, load * header.capacitanceScaleFarads());
  double window = (plan.edgeFull + kSettleTaus * tau + kLeadSeconds) * std::pow(2.0, attempt);

  // The fixed step: a thirtieth of the output's time scale, or a quarter of the straight ramp of
  // the same slew. At ngspice's default tolerances the charge tolerance of so small a cell is
  // loose, and only this maximum step bounds the step. The pin capacitance deck and the waveform
  // point-density check run at it; the arc decks run at kPacedStepFactor times it with tighter
  // tolerances, under which the truncation error sets the step (design review N19).
  double outputTime = tau + rampEquivalent / 10;
  plan.maxStep = std::clamp(std::min(outputTime / 30, rampEquivalent / 4), 0.25e-12, 20e-12) / stepDivider;

  // Across the flat stretch after the first edge ngspice takes whole and half maximum steps,
  // and a second edge that starts a few zeptoseconds past one of them stops the run on a
  // "timestep too small" (tt_1p50V_m40C, nand3 A, 0.174 ns). The second edge therefore starts a
  // quarter step past a whole step from the end of the first.
  plan.firstStart = kLeadSeconds;
  double firstEnd = plan.firstStart + firstEdge;
  plan.secondStart = firstEnd + (std::floor((plan.firstStart + window - firstEnd) / plan.maxStep) + 0.25) * plan.maxStep;
  plan.settled = plan.secondStart + window;

  // A stop time on an exact multiple of the step can end in a step of 1e-24 s and a
  // "timestep too small" abort, so the stop lies half a step off the multiples.
  plan.stop = (std::floor((plan.settled + kLeadSeconds) / plan.maxStep) + 0.5) * plan.maxStep;
  return plan;
}

ArcDeck buildArcDeck(const DeckContext& context, const ArcDeckRequest& request) {
  if (!request.cell) throw Error("arc deck without a cell");
  if (request.loads.empty()) throw Error("arc deck without loads");
  const auto& header = context.header;
  const auto& cell = *request.cell;
  double vdd = context.corner.vdd;
  std::string in = nodeOf(request.pin);
  std::string out = nodeOf(cell.output);
  bool riseFirst = outputRisesOnInputRise(request.state.sense);

  // thresholds of the output edge that each input edge causes
  std::string outFirstDir = riseFirst ? "rise" : "fall";
  std::string outSecondDir = riseFirst ? "fall" : "rise";
  double outFirstDelay = thresholdVolts(context, riseFirst ? header.outputThresholdRise : header.outputThresholdFall);
  double outSecondDelay = thresholdVolts(context, riseFirst ? header.outputThresholdFall : header.outputThresholdRise);
  double inRise = thresholdVolts(context, header.inputThresholdRise);
  double inFall = thresholdVolts(context, header.inputThresholdFall);
  double riseLow = thresholdVolts(context, header.slewLowerRise);
  double riseHigh = thresholdVolts(context, header.slewUpperRise);
  double fallLow = thresholdVolts(context, header.slewLowerFall);
  double fallHigh = thresholdVolts(context, header.slewUpperFall);

  ArcDeck deck;
  std::string steps;
  for (std::size_t k = 0; k < request.loads.size(); ++k) {
    EdgePlan plan = planEdges(context, cell, request.slew, request.edges.duration(), request.loads[k], request.attempt,
                              request.edges.rise.back(), request.stepDivider);
    double capacitance = request.loads[k] * header.capacitanceScaleFarads();
    steps += fmt::format("* load {} pF\n", fmt::format("{:.6g}", request.loads[k]));
    steps += fmt::format("alter cload {}\n", seconds(capacitance));
    if (!(plan.firstStart + request.edges.rise.back() < plan.secondStart)) throw Error("input edges overlap");
    steps += fmt::format("alter @vfirst[dc] = {}\n", seconds(plan.firstStart * 1e9));
    steps += fmt::format("alter @vsecond[dc] = {}\n", seconds(plan.secondStart * 1e9));
    double step = request.fixedStep ? plan.maxStep : plan.maxStep * kPacedStepFactor;
    steps += fmt::format("tran {} {} 0 {}\n", seconds(step), seconds(plan.stop), seconds(step));

    // input rise
    auto name = measureName("delay", "rise", k);
    steps += fmt::format("meas tran {} trig v({}) val={:.6g} rise=1 targ v({}) val={:.6g} {}=1\n", name, in, inRise,
                         out, outFirstDelay, outFirstDir);
    deck.expected.push_back(name);
    name = measureName("slew", "rise", k);
    if (riseFirst)
      steps += fmt::format("meas tran {} trig v({}) val={:.6g} rise=1 targ v({}) val={:.6g} rise=1\n", name, out,
                           riseLow, out, riseHigh);
    else
      steps += fmt::format("meas tran {} trig v({}) val={:.6g} fall=1 targ v({}) val={:.6g} fall=1\n", name, out,
                           fallHigh, out, fallLow);
    deck.expected.push_back(name);
    name = measureName("settle", "rise", k);
    steps += fmt::format("meas tran {} find v({}) at={}\n", name, out, seconds(plan.secondStart));
    deck.expected.push_back(name);

    // input fall, measured after the second edge starts
    std::string after = seconds(plan.secondStart);
    name = measureName("delay", "fall", k);
    steps += fmt::format("meas tran {} trig v({}) val={:.6g} td={} fall=1 targ v({}) val={:.6g} td={} {}=1\n", name,
                         in, inFall, after, out, outSecondDelay, after, outSecondDir);
    deck.expected.push_back(name);
    name = measureName("slew", "fall", k);
    if (riseFirst)
      steps += fmt::format("meas tran {} trig v({}) val={:.6g} td={} fall=1 targ v({}) val={:.6g} td={} fall=1\n",
                           name, out, fallHigh, after, out, fallLow, after);
    else
      steps += fmt::format("meas tran {} trig v({}) val={:.6g} td={} rise=1 targ v({}) val={:.6g} td={} rise=1\n",
                           name, out, riseLow, after, out, riseHigh, after);
    deck.expected.push_back(name);
    name = measureName("settle", "fall", k);
    steps += fmt::format("meas tran {} find v({}) at={}\n", name, out, seconds(plan.settled));
    deck.expected.push_back(name);
  }
  if (!steps.empty()) steps.pop_back();

  std::map<std::string, std::string> fields{
      {"cell", cell.name},
      {"pin", request.pin},
      {"state", request.state.label},
      {"slew", fmt::format("{:.6g}", request.slew)},
      {"corner", context.corner.name},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"process", context.corner.process},
      {"temp", fmt::format("{:.6g}", context.corner.temp)},
      {"vdd", fmt::format("{:.6g}", vdd)},
      {"side_sources", sideSources(request.state)},
      {"pin_node", in},
      {"connections", connectionsOf(request.ports)},
      {"output_node", out},
      {"load_steps", steps},
      {"step_options", request.fixedStep ? std::string("* fixed maximum step, ngspice's default tolerances")
                                         : std::string(kPacedOptions)},
      {"rise_points", edgeSourcePoints(request.edges.rise, request.edges.shares, vdd, true)},
      {"fall_points", edgeSourcePoints(request.edges.fall, request.edges.fallEdgeShares(), vdd, false)},
  };
  deck.text = renderTemplate(context.arcTemplate, fields, "decks/arc.sp");
  return deck;
}

ArcPoint readArcPoint(const DeckContext& context, const ArcDeckRequest& request, std::size_t k,
                      const std::map<std::string, double>& values) {
  auto get = [&](const std::string& kind, const std::string& edge) {
    auto found = values.find(measureName(kind, edge, k));
    if (found == values.end()) throw Error("arc result lacks " + measureName(kind, edge, k));
    return found->second;
  };
  double vdd = context.corner.vdd;
  bool riseFirst = outputRisesOnInputRise(request.state.sense);

  // settled rails
  double afterRise = get("settle", "rise");
  double afterFall = get("settle", "fall");
  double railAfterRise = riseFirst ? vdd : 0;
  double railAfterFall = riseFirst ? 0 : vdd;
  if (std::fabs(afterRise - railAfterRise) > kSettleFraction * vdd ||
      std::fabs(afterFall - railAfterFall) > kSettleFraction * vdd)
    throw Error(fmt::format("unsettled output at load {:.6g}: {:.4g} V and {:.4g} V against rails {:.4g} V and {:.4g} V",
                            request.loads.at(k), afterRise, afterFall, railAfterRise, railAfterFall));

  const auto& header = context.header;
  double toLibraryTime = 1.0 / header.timeScaleSeconds();
  double slewScale = toLibraryTime / header.slewDerate;
  double delayRise = get("delay", "rise") * toLibraryTime;
  double delayFall = get("delay", "fall") * toLibraryTime;
  double slewRise = get("slew", "rise") * slewScale;
  double slewFall = get("slew", "fall") * slewScale;
  if (slewRise <= 0 || slewFall <= 0) throw Error("non-positive output transition");

  ArcPoint point;
  if (riseFirst) {
    point.cellRise = delayRise;
    point.riseTransition = slewRise;
    point.cellFall = delayFall;
    point.fallTransition = slewFall;
  } else {
    point.cellFall = delayRise;
    point.fallTransition = slewRise;
    point.cellRise = delayFall;
    point.riseTransition = slewFall;
  }
  return point;
}

bool settleLimited(const std::vector<std::string>& problems) {
  if (problems.empty()) return false;
  for (const auto& problem : problems) {
    bool noCrossing = problem.find("failed") != std::string::npos || problem.find("out of interval") != std::string::npos ||
                      problem.find("unsettled") != std::string::npos || problem.find("missing") != std::string::npos;
    if (!noCrossing) return false;
  }
  return true;
}

}  // namespace rovit
