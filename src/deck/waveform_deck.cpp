#include "deck/waveform_deck.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "deck/template.hpp"

namespace rovit {

namespace {

constexpr double kLeadSeconds = 50e-12;
constexpr double kRampSeconds = 20e-12;        // ideal input edge, rail to rail
constexpr double kWindowSlews = 12;            // an edge from 0.1% to 99.9% spans about seven slews
constexpr double kMaxStepSeconds = 2e-12;      // the shaping stages switch in about 15 ps at every slew
constexpr double kStepsPerSlew = 40;
constexpr double kSettleFraction = 0.01;

std::string timeText(double seconds) { return fmt::format("{:.12g}", seconds); }

struct Plan {
  double firstEdge = 0;
  double secondEdge = 0;
  double stop = 0;
  double step = 0;
  double maxStep = 0;
};

Plan planOf(const DeckContext& context, const WaveformDeckRequest& request) {
  double slew = request.slew * context.header.timeScaleSeconds();
  double window = (kWindowSlews * slew + 4 * kLeadSeconds) * std::pow(2.0, request.attempt);
  Plan plan;
  plan.firstEdge = kLeadSeconds;
  plan.step = std::min(kMaxStepSeconds, slew / kStepsPerSlew);
  // Paced like the arc decks, so the 2 ps step that the shaping stages need no longer spans the
  // windows of a slow edge. The maximum step keeps a fortieth of the slew, because at 18.6 ps
  // sixteen times the step moved share times by 0.6% of the edge (design review N22).
  plan.maxStep = std::max(plan.step, std::min(kPacedStepFactor * plan.step, slew / kStepsPerSlew));
  // a quarter step past a whole step from the end of the first ramp, as in the arc decks
  plan.secondEdge = plan.firstEdge + kRampSeconds + (std::floor((window - kRampSeconds) / plan.step) + 0.25) * plan.step;
  // A stop half a step past a multiple of the step can still end in a "timestep too small" abort
  // (tt_1p20V_0C, 1.263 ns), as the chain decks found, so it lies a quarter step past one.
  plan.stop = (std::floor((plan.secondEdge + window) / plan.step) + 0.25) * plan.step;
  return plan;
}

double levelOf(double share) { return kWaveformCutLow + share * (kWaveformCutHigh - kWaveformCutLow); }

std::string measureName(std::size_t copy, std::size_t k) { return fmt::format("edge{}_s{}", copy, k); }

}  // namespace

ArcDeck buildWaveformDeck(const DeckContext& context, const WaveformDeckRequest& request) {
  if (request.copies.empty()) throw Error("waveform deck without a driver copy");
  if (!(request.slew > 0)) throw Error("waveform deck without a target slew");
  double vdd = context.corner.vdd;
  auto plan = planOf(context, request);

  auto connect = [&](const std::string& in, const std::string& out) {
    std::string text;
    for (const auto& port : request.ports) {
      std::string node;
      if (port == "VDD") node = "vdd";
      else if (port == "VSS") node = "0";
      else if (port == "Y") node = out;
      else if (port == "A") node = in;
      else throw Error(fmt::format("{} has a port {} that an inverter should not have", request.driver, port));
      text += (text.empty() ? "" : " ") + node;
    }
    return text;
  };

  ArcDeck deck;
  std::string drivers, measures;
  const auto& shares = waveformFineShares();
  for (std::size_t c = 0; c < request.copies.size(); ++c) {
    const auto& copy = request.copies[c];
    if (!(copy.load >= 0)) throw Error("negative driver load");
    drivers += fmt::format("Xshape{}a {} {}\n", c, connect("in", fmt::format("s{}a", c)), request.driver);
    drivers += fmt::format("Xshape{}b {} {}\n", c, connect(fmt::format("s{}a", c), fmt::format("s{}b", c)), request.driver);
    drivers += fmt::format("Xdriver{} {} {}\n", c, connect(fmt::format("s{}b", c), fmt::format("y{}", c)), request.driver);
    drivers += fmt::format("Cload{} y{} 0 {:.12g}\n", c, c, copy.load * context.header.capacitanceScaleFarads());

    // Three inversions: the output falls on the rising ramp and rises on the falling one, so
    // a rising copy's edge is the second and its first must have settled before it.
    std::string node = fmt::format("y{}", c);
    std::string from = timeText(copy.rising ? plan.secondEdge : plan.firstEdge);
    std::string sense = copy.rising ? "rise" : "fall";
    auto voltsAt = [&](double share) { return copy.rising ? vdd * share : vdd * (1 - share); };

    // The edge starts where the output last leaves its rail before its 50% point. The fast
    // shaping stages couple a bump of about 1% of the swing into the output before its own
    // input moves, which the running maximum would otherwise take as the start of the edge.
    auto middle = fmt::format("middle{}", c);
    auto start = fmt::format("start{}", c);
    measures += fmt::format("meas tran {} when v({})={:.12g} td={} {}=1\n", middle, node, voltsAt(0.5), from, sense);
    measures += fmt::format("meas tran {} when v({})={:.12g} {}=LAST from={} to=$&{}\n", start, node,
                            voltsAt(kWaveformEdgeStart), sense, from, middle);
    measures += fmt::format("let after{} = {} - {}\n", c, start, timeText(2 * plan.step));
    deck.expected.push_back(middle);
    deck.expected.push_back(start);
    for (std::size_t k = 0; k < shares.size(); ++k) {
      auto name = measureName(c, k);
      measures += fmt::format("meas tran {} when v({})={:.12g} td=$&after{} {}=1\n", name, node,
                              voltsAt(levelOf(shares[k])), c, sense);
      deck.expected.push_back(name);
    }
    auto settle = fmt::format("settle{}", c);
    measures += fmt::format("meas tran {} find v({}) at={}\n", settle, node, timeText(plan.secondEdge));
    deck.expected.push_back(settle);
  }
  drivers.pop_back();
  measures.pop_back();

  std::string ramp = fmt::format("0 0 {} 0 {} {{vdd}} {} {{vdd}} {} 0", timeText(plan.firstEdge),
                                 timeText(plan.firstEdge + kRampSeconds), timeText(plan.secondEdge),
                                 timeText(plan.secondEdge + kRampSeconds));
  std::map<std::string, std::string> fields{
      {"driver", request.driver},
      {"slew", fmt::format("{:.6g}", request.slew)},
      {"corner", context.corner.name},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"process", context.corner.process},
      {"temp", fmt::format("{:.6g}", context.corner.temp)},
      {"vdd", fmt::format("{:.6g}", vdd)},
      {"ramp", ramp},
      {"drivers", drivers},
      {"step", timeText(plan.step)},
      {"max_step", timeText(plan.maxStep)},
      {"step_options", kPacedOptions},
      {"stop", timeText(plan.stop)},
      {"measures", measures},
  };
  deck.text = renderTemplate(context.waveformTemplate, fields, "decks/waveform.sp");
  return deck;
}

NormalizedEdge readWaveformCopy(const DeckContext& context, const WaveformDeckRequest& request, std::size_t c,
                                const std::map<std::string, double>& values) {
  const auto& copy = request.copies.at(c);
  auto get = [&](const std::string& name) {
    auto found = values.find(name);
    if (found == values.end()) throw Error("waveform result lacks " + name);
    return found->second;
  };
  double vdd = context.corner.vdd;

  // every copy has fallen to its low rail before the second edge
  double settled = get(fmt::format("settle{}", c));
  if (std::fabs(settled) > kSettleFraction * vdd)
    throw Error(fmt::format("unsettled driver {} at {:.6g} pF: {:.4g} V against 0 V", request.driver, copy.load, settled));

  const auto& shares = waveformFineShares();
  std::vector<double> times, volts;
  for (std::size_t k = 0; k < shares.size(); ++k) {
    double level = levelOf(shares[k]);
    times.push_back(get(measureName(c, k)));
    volts.push_back(copy.rising ? vdd * level : vdd * (1 - level));
  }
  return normalizeEdge(times, volts, vdd, copy.rising, shares);
}

}  // namespace rovit
