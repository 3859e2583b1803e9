#include "deck/chain_deck.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "deck/template.hpp"
#include "kit/kit.hpp"

namespace rovit {

namespace {

constexpr int kStages = 8;
constexpr double kWindowStages = 12;      // first edge through all eight stages, then settled
constexpr double kPassedFraction = 0.9;   // share of the swing stage 8 has passed before the second launch

// Supply law of the stage estimate, V / (V - Vt)^1.7 against 1.20 V, with a threshold and a
// factor at 1.20 V per process. Fitted to nand3 chain runs at -40 C from 0.90 to 1.65 V.
struct ProcessLaw {
  double threshold;
  double factor;
};

ProcessLaw lawOf(const std::string& process) {
  if (process == "tt") return {0.60, 1.00};
  if (process == "ss") return {0.65, 1.18};
  if (process == "ff") return {0.55, 0.84};
  throw Error("no stage estimate for process '" + process + "'");
}

constexpr double kLawExponent = 1.7;

std::string timeText(double seconds) { return fmt::format("{:.12g}", seconds); }
std::string voltText(double volts) { return fmt::format("{:.6g}", volts); }

std::string connect(const ChainCell& chain, const std::string& input, const std::string& output) {
  std::string out;
  for (const auto& port : chain.ports) {
    std::string node;
    if (port == "VDD") node = "vdd";
    else if (port == "VSS") node = "0";
    else if (port == chain.cell->output) node = output;
    else if (port == chain.pin) node = input;
    else {
      auto side = chain.side.values.find(port);
      if (side == chain.side.values.end()) throw Error(chain.cell->name + ": port " + port + " has no chain value");
      node = side->second ? "vdd" : "0";
    }
    if (!out.empty()) out += ' ';
    out += node;
  }
  return out;
}

std::string slewName(const char* launch, int net, std::size_t temp) {
  return fmt::format("slew_{}_n{}_t{}", launch, net, temp);
}

// Each net toggles once per launch, so the first crossing in a direction belongs to the launch
// that makes it.
std::string slewMeasures(const ChainCell& chain, const LibertyHeader& header, double vdd, std::size_t temp,
                         std::vector<std::string>& expected) {
  std::string out;
  for (const char* launch : {"rise", "fall"})
    for (int net = kFirstSlewNet; net <= kLastSlewNet; ++net) {
      bool rises = chainNetRises(chain, std::string(launch) == "rise", net);
      double from = vdd * (rises ? header.slewLowerRise : header.slewUpperFall) / 100;
      double to = vdd * (rises ? header.slewUpperRise : header.slewLowerFall) / 100;
      const char* edge = rises ? "rise" : "fall";
      out += fmt::format("meas tran {} trig v(n{}) val={} {}=1 targ v(n{}) val={} {}=1\n", slewName(launch, net, temp),
                         net, voltText(from), edge, net, voltText(to), edge);
      expected.push_back(slewName(launch, net, temp));
    }
  return out;
}

}  // namespace

// CHAIN PIN
ChainCell chainCell(const StudyCell& cell, const std::vector<std::string>& ports) {
  std::vector<std::string> inputs;
  for (const auto& port : ports)
    if (port != "VDD" && port != "VSS" && port != cell.output) inputs.push_back(port);
  if (std::find(inputs.begin(), inputs.end(), cell.chainPin) == inputs.end())
    throw Error(fmt::format("{}: chain pin '{}' is not an input of the netlist", cell.name, cell.chainPin));

  auto function = BoolFunction::parse(cell.function);
  for (const auto& pinArcs : deriveArcs(function, inputs)) {
    if (pinArcs.pin != cell.chainPin) continue;
    const SideState* chosen = nullptr;
    for (const auto& state : pinArcs.states)
      if (state.sense == Sense::Positive) {
        chosen = &state;
        break;
      }
    if (!chosen) chosen = &pinArcs.states.front();
    ChainCell chain;
    chain.cell = &cell;
    chain.ports = ports;
    chain.pin = cell.chainPin;
    chain.side = *chosen;
    return chain;
  }
  throw Error(fmt::format("{}: chain pin '{}' has no side state", cell.name, cell.chainPin));
}

double wireCapacitance(const LibertyHeader& header, const std::string& wireLoad, int fanout) {
  const auto& model = header.wireLoad(wireLoad);
  double value = model.capacitance * model.lengthAt(fanout);
  if (!(value > 0)) throw Error(fmt::format("wire load {} gives no capacitance at fanout {}", wireLoad, fanout));
  return value;
}

bool chainNetRises(const ChainCell& chain, bool launchRise, int net) {
  if (net < 0 || net > kStages) throw Error(fmt::format("the chain has no net n{}", net));
  return launchRise != (chain.inverting() && net % 2 == 1);
}

const char* dummyLoadName(DummyLoad load) {
  switch (load) {
    case DummyLoad::None: return "none";
    case DummyLoad::Fanout: return "fanout";
    case DummyLoad::Inverter: return "inverter";
  }
  throw Error("unknown dummy load");
}

const std::vector<std::string>& receiverPorts() {
  static const std::vector<std::string> ports{"Y", "A", "VDD", "VSS"};
  return ports;
}

// TIMING PLAN
StageEstimate expectedStageSeconds(const StudyCell& cell, const std::string& process, double vdd) {
  auto law = lawOf(process);
  if (vdd - law.threshold < 0.15)
    throw Error(fmt::format("{:.3g} V is too close to the threshold voltage for the chain's stage estimate", vdd));
  auto shape = [&](double volts) { return volts / std::pow(volts - law.threshold, kLawExponent); };
  double scale = 1e-12 * law.factor * shape(vdd) / shape(1.2);
  return {std::max(cell.chainRisePs, cell.chainFallPs) * scale, std::min(cell.chainRisePs, cell.chainFallPs) * scale};
}

ChainPlan planChain(const StudyCell& cell, const std::string& process, double vdd, int attempt, int stepDivider) {
  if (stepDivider < 1) throw Error("step divider must be at least 1");
  ChainPlan plan;
  auto estimate = expectedStageSeconds(cell, process, vdd);
  plan.stageEstimate = estimate.slower;
  plan.maxStep = estimate.faster / kChainStepsPerStage / stepDivider;
  plan.ramp = plan.stageEstimate;
  plan.firstLaunch = plan.stageEstimate;
  double window = kWindowStages * plan.stageEstimate * std::pow(2.0, attempt);
  plan.secondLaunch = plan.firstLaunch + window;

  // A stop time on a multiple of the step, or half a step past one, can end the transient in
  // a "timestep too small" abort at the stop (11 of 288 transients with the half step), so the
  // stop lies a quarter step past a multiple.
  plan.stop = (std::floor((plan.secondLaunch + window) / plan.maxStep) + 0.25) * plan.maxStep;
  return plan;
}

// DECK
ChainDeck buildChainDeck(const ChainContext& context, const ChainCell& chain, const ChainCurve& curve, int attempt,
                         int stepDivider, bool measureSlews, DummyLoad dummyLoad) {
  if (!chain.cell) throw Error("chain deck without a cell");
  if (context.fanout < 1) throw Error("chain fanout must be at least 1");
  if (curve.temps.empty()) throw Error("chain deck without temperatures");
  const auto& cell = *chain.cell;
  const auto& header = context.header;
  auto plan = planChain(cell, curve.process, curve.vdd, attempt, stepDivider);
  double vdd = curve.vdd;

  std::string dummies;
  std::string wire = fmt::format("{:.9g}", context.wireCap * header.capacitanceScaleFarads());
  for (int k = 1; k < context.fanout; ++k) {
    auto output = fmt::format("dummy{}", k);
    dummies += fmt::format("Xdummy{} {} {}\n", k, connect(chain, "y", output), cell.name);
    if (dummyLoad == DummyLoad::None) continue;
    if (dummyLoad == DummyLoad::Fanout) {
      for (int j = 1; j <= context.fanout; ++j)
        dummies += fmt::format("Xfanout{}_{} {} {}\n", k, j, connect(chain, output, fmt::format("open{}_{}", k, j)),
                               cell.name);
    } else {
      dummies += fmt::format("Xreceiver{} open{} {} vdd 0 {}\n", k, k, output, kReceiverCell);
    }
    dummies += fmt::format("Cwire{} {} 0 {}\n", k, output, wire);
  }
  dummies.pop_back();

  // n2 follows the launch edge in every chain, and n7 follows n2 only where a stage does not invert
  bool invert = chain.inverting();
  double riseVolts = vdd * header.outputThresholdRise / 100;
  double fallVolts = vdd * header.outputThresholdFall / 100;
  std::string riseTarget = fmt::format("val={} {}=1", voltText(invert ? fallVolts : riseVolts), invert ? "fall" : "rise");
  std::string fallTarget = fmt::format("val={} {}=1", voltText(invert ? riseVolts : fallVolts), invert ? "rise" : "fall");
  std::string mark = timeText(plan.secondLaunch);

  ChainDeck deck;
  std::string runs;
  for (std::size_t k = 0; k < curve.temps.size(); ++k) {
    runs += fmt::format("* {} C\n", fmt::format("{:.6g}", curve.temps[k]));
    runs += fmt::format("option temp={:.6g}\n", curve.temps[k]);
    runs += fmt::format("tran {} {} 0 {}\n", timeText(plan.maxStep), timeText(plan.stop), timeText(plan.maxStep));
    runs += fmt::format("meas tran delay_rise_t{} trig v(n2) val={} rise=1 targ v(n7) {}\n", k, voltText(riseVolts), riseTarget);
    runs += fmt::format("meas tran delay_fall_t{} trig v(n2) val={} fall=1 targ v(n7) {}\n", k, voltText(fallVolts), fallTarget);
    runs += fmt::format("meas tran passed_t{} find v(n8) at={}\n", k, mark);
    if (measureSlews) runs += slewMeasures(chain, header, vdd, k, deck.expected);
    for (const char* name : {"delay_rise_t", "delay_fall_t", "passed_t"})
      deck.expected.push_back(name + std::to_string(k));
  }
  runs.pop_back();

  // START STATE
  // The input starts low, so every chain net starts on a known rail. Without this hint the
  // operating point of a mux2 chain at ss, 1.65 V, -35 C failed gmin and source stepping.
  std::string nodesets = ".nodeset";
  for (int stage = 1; stage <= kStages; ++stage)
    nodesets += fmt::format(" v(n{})={}", stage, invert && stage % 2 ? voltText(vdd) : "0");

  std::string launch = fmt::format("0 0 {} 0 {} {{vdd}} {} {{vdd}} {} 0", timeText(plan.firstLaunch),
                                   timeText(plan.firstLaunch + plan.ramp), timeText(plan.secondLaunch),
                                   timeText(plan.secondLaunch + plan.ramp));

  std::map<std::string, std::string> fields{
      {"cell", cell.name},
      {"pin", chain.pin},
      {"process", curve.process},
      {"digest", context.digest},
      {"ngspice_version", context.ngspiceVersion},
      {"section", modelSection(curve.process)},
      {"vdd", voltText(vdd)},
      {"launch", launch},
      {"cell_connections", connect(chain, "a", "y")},
      {"dummies", dummies},
      {"wire_cap", wire},
      {"last_connections", connect(chain, "n8", "last")},
      {"temperature_runs", runs},
      {"nodesets", nodesets},
  };
  deck.text = renderTemplate(context.chainTemplate, fields, "decks/chain.sp");
  return deck;
}

// RESULTS
double ChainDelays::of(const std::string& edge) const {
  if (edge == "rise") return rise;
  if (edge == "fall") return fall;
  throw Error("unknown launch edge " + edge);
}

const std::vector<double>& ChainSlews::of(const std::string& edge) const {
  if (edge == "rise") return rise;
  if (edge == "fall") return fall;
  throw Error("unknown launch edge " + edge);
}

std::vector<ChainSlews> readChainSlews(const ChainCurve& curve, const std::map<std::string, double>& values) {
  std::vector<ChainSlews> slews;
  for (std::size_t k = 0; k < curve.temps.size(); ++k) {
    ChainSlews point;
    for (const char* launch : {"rise", "fall"})
      for (int net = kFirstSlewNet; net <= kLastSlewNet; ++net) {
        auto name = slewName(launch, net, k);
        auto found = values.find(name);
        if (found == values.end()) throw Error("chain result lacks " + name);
        if (!(found->second > 0) || !std::isfinite(found->second))
          throw Error(fmt::format("non-positive chain transition {} = {:.4g} s", name, found->second));
        (std::string(launch) == "rise" ? point.rise : point.fall).push_back(found->second);
      }
    slews.push_back(point);
  }
  return slews;
}

std::vector<ChainDelays> readChainDelays(const ChainCell& chain, const ChainCurve& curve,
                                         const std::map<std::string, double>& values) {
  auto get = [&](const std::string& name, std::size_t k) {
    auto found = values.find(name + std::to_string(k));
    if (found == values.end()) throw Error("chain result lacks " + name + std::to_string(k));
    return found->second;
  };
  double vdd = curve.vdd;
  std::string cellName = chain.cell ? chain.cell->name : std::string("?");

  std::vector<ChainDelays> delays;
  for (std::size_t k = 0; k < curve.temps.size(); ++k) {
    // The first edge must have passed the whole chain before the second launch, so stage 8,
    // which rises after a rising launch in every chain, must be past 90% of the swing. The test
    // asks no more, because leakage lifts the low level far above 125 C (14% of the supply at
    // 398 C) and the tail of a falling stage 8 can still move 5% of the supply while stage 7
    // has long settled. A second edge too late for the stop shows as a failed measure.
    double passed = get("passed_t", k);
    if (passed < kPassedFraction * vdd)
      throw Error(fmt::format("unsettled chain of {} at {:.6g} C: stage 8 at {:.4g} V at the second launch, below "
                              "{:.0f}% of {:.4g} V",
                              cellName, curve.temps[k], passed, kPassedFraction * 100, vdd));

    ChainDelays point;
    point.rise = get("delay_rise_t", k);
    point.fall = get("delay_fall_t", k);
    if (!(point.rise > 0) || !(point.fall > 0))
      throw Error(fmt::format("non-positive chain delay of {} at {:.6g} C: {:.4g} s and {:.4g} s", cellName,
                              curve.temps[k], point.rise, point.fall));
    delays.push_back(point);
  }
  return delays;
}

}  // namespace rovit
