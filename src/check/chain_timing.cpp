#include "check/chain_timing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <regex>
#include <tuple>

#include <fmt/format.h>

#include "analysis/extremes.hpp"
#include "check/sta_run.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "sweep/chain_runs.hpp"

namespace rovit {

namespace {

constexpr const char* kFromRun = "chain run";
constexpr const char* kNotMeasured = "not measured: sweep row";

bool same(double a, double b) { return std::fabs(a - b) <= 1e-6; }

std::string launchWords(const std::string& launch) { return launch == "rise" ? "rising launch" : "falling launch"; }

std::string dummyLoadWords(DummyLoad load) {
  return load == DummyLoad::Fanout ? "their own fanout and the wire" : "one sg13g2_inv_1 input and the wire";
}

std::string runSta(const std::filesystem::path& script, const std::filesystem::path& liberty,
                   const std::filesystem::path& verilog, const std::filesystem::path& constraints,
                   const ChainNetlist& netlist, const std::filesystem::path& log) {
  std::string nets;
  for (const auto& net : netlist.loadedNets) nets += (nets.empty() ? "" : " ") + net;
  return runStaScript(script,
                      {{"ROVIT_LIBERTY", liberty.string()},
                       {"ROVIT_VERILOG", verilog.string()},
                       {"ROVIT_SDC", constraints.string()},
                       {"ROVIT_NETS", nets},
                       {"ROVIT_FIRST", netlist.driverPin(2)},
                       {"ROVIT_LAST", netlist.driverPin(7)},
                       {"ROVIT_CELL", netlist.chain.cell->name},
                       {"ROVIT_PIN", netlist.chain.pin},
                       {"ROVIT_OUTPUT", netlist.chain.cell->output}},
                      log, liberty.string() + " (" + netlist.chain.cell->name + " chain)");
}

std::string slewSummary(const std::vector<ChainComparison>& pair) {
  std::vector<double> magnitudes;
  std::vector<std::tuple<const ChainComparison*, std::size_t, double>> entries;
  for (const auto& entry : pair)
    for (std::size_t n = 0; n < entry.directSlewPs.size(); ++n) {
      double error = chainErrorPct(entry.staSlewPs[n], entry.directSlewPs[n]);
      magnitudes.push_back(std::fabs(error));
      entries.emplace_back(&entry, n, error);
    }
  if (entries.empty()) return "slews from OpenSTA only, the direct delays are sweep rows";
  const auto& [entry, n, error] = entries[argmax(magnitudes)];
  return fmt::format("worst slew n{} ({}) after the {}: {:.1f} ps against {:.1f} ps ({:+.1f}%)", kFirstSlewNet + n,
                     entry->rises[n] ? "rising" : "falling", launchWords(entry->launch), entry->staSlewPs[n],
                     entry->directSlewPs[n], error);
}

}  // namespace

// COMPARISON
double chainErrorPct(double staPs, double directPs) {
  if (!(staPs > 0) || !(directPs > 0) || !std::isfinite(staPs) || !std::isfinite(directPs))
    throw Error(fmt::format("chain delays must be positive: OpenSTA {} ps, direct {} ps", staPs, directPs));
  return (staPs - directPs) / directPs * 100;
}

bool withinChainBound(double errorPct, double boundPct) {
  if (!std::isfinite(errorPct) || !(boundPct > 0)) throw Error("chain bound or error is not usable");
  return std::fabs(errorPct) <= boundPct;
}

std::vector<ChainComparison> compareByLaunch(const StaChain& sta, const ChainDelays& direct,
                                             const ChainSlews* directSlews, double boundPct) {
  std::vector<ChainComparison> out;
  for (const char* launch : {"rise", "fall"}) {
    const auto& path = sta.of(launch);
    ChainComparison entry;
    entry.launch = launch;
    entry.staPs = path.delay * 1e12;
    entry.directPs = direct.of(launch) * 1e12;
    entry.errorPct = chainErrorPct(entry.staPs, entry.directPs);
    entry.pass = withinChainBound(entry.errorPct, boundPct);
    entry.rises = path.rises;
    for (double slew : path.slews) entry.staSlewPs.push_back(slew * 1e12);
    if (directSlews) {
      const auto& slews = directSlews->of(launch);
      if (slews.size() != path.slews.size())
        throw Error(fmt::format("{} direct slews against {} from OpenSTA", slews.size(), path.slews.size()));
      for (double slew : slews) entry.directSlewPs.push_back(slew * 1e12);
    }
    out.push_back(entry);
  }
  return out;
}

std::size_t worstChainComparison(const std::vector<ChainComparison>& comparisons) {
  std::vector<double> magnitudes;
  for (const auto& entry : comparisons) magnitudes.push_back(std::fabs(entry.errorPct));
  return argmax(magnitudes);
}

ChainSpread chainSpread(const std::vector<ChainComparison>& comparisons) {
  if (comparisons.empty()) throw Error("no launch edge to take the mean and range of");
  std::vector<double> errors;
  for (const auto& entry : comparisons) errors.push_back(entry.errorPct);
  ChainSpread spread;
  spread.leastPct = errors.at(argmin(errors));
  spread.greatestPct = errors.at(argmax(errors));
  double sum = 0;
  for (double error : errors) sum += error;
  spread.meanPct = sum / errors.size();
  spread.edges = errors.size();
  return spread;
}

// BENCH
std::vector<std::string> chainBenchMeasures() {
  std::vector<std::string> names{"delay_rise_l1", "delay_fall_l2"};
  for (const char* launch : {"rise", "fall"})
    for (int net = kFirstSlewNet; net <= kLastSlewNet; ++net) names.push_back(fmt::format("slew_{}_n{}", launch, net));
  return names;
}

std::vector<BenchComparison> compareChainBench(const ChainDelays& run, const ChainSlews& runSlews,
                                               const std::map<std::string, double>& bench, double pct) {
  auto benchValue = [&](const std::string& name) {
    auto found = bench.find(name);
    if (found == bench.end()) throw Error("the chain bench lacks " + name);
    if (!(found->second > 0) || !std::isfinite(found->second))
      throw Error(fmt::format("the chain bench's {} is {:.4g} s", name, found->second));
    return found->second;
  };
  std::vector<BenchComparison> out;
  auto add = [&](const std::string& quantity, double runSeconds, const std::string& measure) {
    BenchComparison entry;
    entry.quantity = quantity;
    entry.runPs = runSeconds * 1e12;
    entry.benchPs = benchValue(measure) * 1e12;
    entry.errorPct = chainErrorPct(entry.runPs, entry.benchPs);
    entry.pass = withinChainBound(entry.errorPct, pct);
    out.push_back(entry);
  };
  add("delay_rise", run.rise, "delay_rise_l1");
  add("delay_fall", run.fall, "delay_fall_l2");
  for (const char* launch : {"rise", "fall"}) {
    const auto& slews = runSlews.of(launch);
    if (slews.size() != static_cast<std::size_t>(kLastSlewNet - kFirstSlewNet + 1))
      throw Error(fmt::format("the chain run has {} transitions after the {}", slews.size(), launchWords(launch)));
    for (int net = kFirstSlewNet; net <= kLastSlewNet; ++net) {
      auto name = fmt::format("slew_{}_n{}", launch, net);
      add(name, slews[net - kFirstSlewNet], name);
    }
  }
  return out;
}

// LIBRARY
LibraryFacts readLibraryFacts(const std::string& text, const std::string& source) {
  static const std::regex cellLine(R"re(^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\))re");
  static const std::regex attribute(R"(^\s*(nom_voltage|nom_temperature)\s*:\s*([^;]*);)");
  LibraryFacts facts;
  bool voltage = false, temperature = false;
  std::size_t start = 0;
  while (start < text.size()) {
    auto end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    std::string line = text.substr(start, end - start);
    start = end + 1;
    std::smatch match;
    if (std::regex_search(line, match, cellLine)) {
      facts.cells.insert(match[1]);
    } else if (std::regex_search(line, match, attribute)) {
      double value = parseNumber(trim(match[2]), source + " " + match[1].str());
      if (match[1] == "nom_voltage") facts.voltage = value, voltage = true;
      else facts.temperature = value, temperature = true;
    }
  }
  if (!voltage || !temperature) throw Error(source + ": no nom_voltage or nom_temperature");
  return facts;
}

std::vector<ChainTarget> chainTargets(const Study& study, const std::vector<ChainCell>& chains,
                                      const std::filesystem::path& build, std::vector<std::string>& skipped) {
  std::vector<ChainTarget> targets;
  for (const auto& corner : study.corners) {
    auto liberty = build / "lib" / corner.name / fmt::format("rovit_{}.lib", corner.name);
    if (!std::filesystem::exists(liberty)) throw Error("missing library " + liberty.string());
    auto facts = readLibraryFacts(readFile(liberty), liberty.string());
    if (!same(facts.voltage, corner.vdd) || !same(facts.temperature, corner.temp))
      throw Error(fmt::format("{} was written for {:g} V and {:g} C, the study's {} is {:g} V and {:g} C",
                              liberty.string(), facts.voltage, facts.temperature, corner.name, corner.vdd, corner.temp));
    for (std::size_t c = 0; c < chains.size(); ++c) {
      const auto& chain = chains[c];
      const auto& name = chain.cell->name;
      bool present = facts.cells.count(name) > 0;
      if (study.excluded(name, "", "", corner.name)) {
        if (present)
          throw Error(fmt::format("{} holds {}, which the study leaves out at {}; characterise again", liberty.string(),
                                  name, corner.name));
        skipped.push_back(fmt::format("{} {}: left out by the study, not timed", corner.name, name));
        continue;
      }
      if (!present) throw Error(fmt::format("{} lacks {}, and the study does not leave it out", liberty.string(), name));
      if (study.excluded(name, chain.pin, chain.side.when, corner.name))
        throw Error(fmt::format("the study leaves the chain arc of {} ({} with {}) out of {}, so its chain cannot be timed",
                                name, chain.pin, chain.side.when, liberty.string()));
      targets.push_back({&corner, c, liberty});
    }
  }
  return targets;
}

// CSV
const char* const kChainTimingCsvHeader =
    "library,cell,dummy_load,launch_edge,sta_delay_ps,direct_delay_ps,error_pct,bound_pct,result,direct_source,net_edges,"
    "sta_slew_n3_ps,sta_slew_n4_ps,sta_slew_n5_ps,sta_slew_n6_ps,sta_slew_n7_ps,"
    "direct_slew_n3_ps,direct_slew_n4_ps,direct_slew_n5_ps,direct_slew_n6_ps,direct_slew_n7_ps,"
    "slew_error_n3_pct,slew_error_n4_pct,slew_error_n5_pct,slew_error_n6_pct,slew_error_n7_pct";

std::string formatChainTimingCsv(const std::vector<ChainComparison>& comparisons, double boundPct) {
  constexpr std::size_t nets = kLastSlewNet - kFirstSlewNet + 1;
  std::string out = std::string(kChainTimingCsvHeader) + "\n";
  for (const auto& entry : comparisons) {
    if (entry.staSlewPs.size() != nets || entry.rises.size() != nets)
      throw Error(fmt::format("{} {}: OpenSTA slews of {} nets", entry.library, entry.cell, entry.staSlewPs.size()));
    if (!entry.directSlewPs.empty() && entry.directSlewPs.size() != nets)
      throw Error(fmt::format("{} {}: direct slews of {} nets", entry.library, entry.cell, entry.directSlewPs.size()));
    std::string edges, sta, direct, errors;
    for (std::size_t n = 0; n < nets; ++n) {
      edges += (n ? " " : "") + std::string(entry.rises[n] ? "rise" : "fall");
      sta += fmt::format(",{:.3f}", entry.staSlewPs[n]);
      if (entry.directSlewPs.empty()) {
        direct += std::string(",") + kNotMeasured;
        errors += std::string(",") + kNotMeasured;
      } else {
        direct += fmt::format(",{:.3f}", entry.directSlewPs[n]);
        errors += fmt::format(",{:+.3f}", chainErrorPct(entry.staSlewPs[n], entry.directSlewPs[n]));
      }
    }
    if (std::none_of(kCheckedDummyLoads.begin(), kCheckedDummyLoads.end(),
                     [&](DummyLoad load) { return entry.dummyLoad == dummyLoadName(load); }))
      throw Error(fmt::format("{} {}: unknown dummy load '{}'", entry.library, entry.cell, entry.dummyLoad));
    out += fmt::format("{},{},{},{},{:.3f},{:.3f},{:+.3f},{:g},{},{},{}{}{}{}\n", entry.library, entry.cell,
                       entry.dummyLoad, entry.launch,
                       entry.staPs, entry.directPs, entry.errorPct, boundPct, entry.pass ? "pass" : "miss",
                       entry.source, edges, sta, direct, errors);
  }
  return out;
}

// CELLS
// Every characterised cell is timed, the mapping cells too, because every library writes them
// and Yosys maps onto them.
std::vector<const StudyCell*> timedChainCells(const Study& study) {
  std::vector<const StudyCell*> cells;
  for (const auto& cell : study.cells) {
    if (!cell.characterize) continue;
    if (cell.chainPin.empty() || cell.chainRisePs <= 0)
      throw Error(fmt::format("{}: characterised cell {} has no chain_pin and chain_stage_ps, so its chain cannot be "
                              "timed",
                              study.file.string(), cell.name));
    cells.push_back(&cell);
  }
  if (cells.empty()) throw Error(study.file.string() + ": no characterised cell to time");
  return cells;
}

// CHECK
int runChainTimingCheck(const Study& study, const Kit& kit, const PoolOptions& poolOptions,
                        const std::filesystem::path& source, const std::filesystem::path& build) {
  if (!study.sweep) throw Error(study.file.string() + ": no [sweep] section, which sets the chain's fanout and wire");
  const auto& sweep = *study.sweep;

  auto cells = timedChainCells(study);
  auto setup = prepareChains(sweep, kit, poolOptions.ngspice, source / "decks", cells);
  kit.requireCell(kReceiverCell);
  if (kit.ports(kReceiverCell) != receiverPorts())
    throw Error(fmt::format("the kit's {} has other ports than Y A VDD VSS, the order the chain deck writes",
                            kReceiverCell));
  const auto& header = setup.context.header;
  auto folder = build / "checks" / "chain";
  std::filesystem::create_directories(folder);

  std::vector<std::string> skipped;
  auto targets = chainTargets(study, setup.chains, build, skipped);

  // OPENSTA
  std::vector<StaChain> staChains;
  std::map<std::size_t, ChainNetlist> netlists;
  for (const auto& target : targets) {
    const auto& chain = setup.chains[target.chain];
    const auto& name = chain.cell->name;
    if (!netlists.count(target.chain)) {
      netlists.emplace(target.chain, describeChain(chain, setup.context.fanout, setup.context.wireCap));
      writeFileAtomic(folder / (name + ".v"), chainVerilog(netlists.at(target.chain)));
    }
    const auto& netlist = netlists.at(target.chain);
    auto plan = planChain(*chain.cell, target.corner->process, target.corner->vdd, 0, 1);
    auto transition = chainInputTransition(header, plan);
    auto stem = folder / fmt::format("{}_{}", target.corner->name, name);
    auto constraints = stem.string() + ".sdc";
    writeFileAtomic(constraints, chainConstraints(netlist, transition.rise, transition.fall));

    auto output = runSta(source / "sta" / "chain.tcl", target.liberty, folder / (name + ".v"), constraints, netlist,
                         stem.string() + ".sta.log");
    StaExpectation expected;
    expected.transitionSeconds = {transition.rise * header.timeScaleSeconds(), transition.fall * header.timeScaleSeconds()};
    expected.wireFarads = setup.context.wireCap * header.capacitanceScaleFarads();
    try {
      staChains.push_back(parseStaChain(output, netlist, expected));
    } catch (const Error& error) {
      throw Error(fmt::format("{} at {}: {} (see {}.sta.log)", name, target.corner->name, error.what(), stem.string()));
    }
  }

  // DIRECT RUNS
  // One deck per cell, process, supply and dummy load with every temperature of the study at that
  // pair, and the transitions of n3 to n7. The timed netlist is the same under both loads, since
  // a dummy's output is off the path; only the direct run tells them apart. The sweep's rows are
  // not used: its dummies drive nothing.
  std::vector<ChainRequest> requests;
  // request and temperature of each target, per dummy load
  std::vector<std::vector<std::pair<std::size_t, std::size_t>>> runOf(targets.size());
  for (std::size_t t = 0; t < targets.size(); ++t) {
    const auto& target = targets[t];
    for (auto load : kCheckedDummyLoads) {
      auto found = std::find_if(requests.begin(), requests.end(), [&](const ChainRequest& request) {
        return request.chain == target.chain && request.dummyLoad == load &&
               request.curve.process == target.corner->process &&
               std::fabs(request.curve.vdd - target.corner->vdd) <= 1e-9;
      });
      if (found == requests.end()) {
        requests.push_back({target.chain, ChainCurve{target.corner->process, target.corner->vdd, {}}, 1, true, load});
        found = requests.end() - 1;
      }
      runOf[t].push_back({static_cast<std::size_t>(found - requests.begin()), found->curve.temps.size()});
      found->curve.temps.push_back(target.corner->temp);
    }
  }
  std::vector<std::vector<ChainDelays>> runDelays;
  std::vector<std::vector<ChainSlews>> runSlews;
  if (!requests.empty()) {
    Pool pool(poolOptions);
    runDelays = runChainRequests(pool, setup, requests, study.stopTimeDoublings, "chain timing check", &runSlews);
  }

  // BENCH
  // The bench's values are held against the chain run at its point with every dummy driving its
  // own fanout, as measured by the deck (before the slew derate).
  const auto& bench = study.chainBench;
  auto benchTarget = std::find_if(targets.begin(), targets.end(), [&](const ChainTarget& target) {
    return setup.chains[target.chain].cell->name == bench.cell && target.corner->name == bench.corner;
  });
  if (benchTarget == targets.end())
    throw Error(fmt::format("the chain bench {} needs a chain run of {} at {}, which this study does not make",
                            bench.deck.string(), bench.cell, bench.corner));
  Job benchJob;
  benchJob.label = "chain bench " + bench.deck.string();
  benchJob.deck = readFile(source / bench.deck);
  benchJob.expected = chainBenchMeasures();
  // The bench carries no digest line, so the cache key names the kit and simulator here.
  benchJob.keyNote = fmt::format("* models {} ngspice {}", setup.context.digest, setup.context.ngspiceVersion);
  Pool benchPool(poolOptions);
  auto benchResults = benchPool.run({benchJob});
  auto failures = describeFailures({benchJob}, benchResults);
  if (!failures.empty()) throw Error("chain bench failed:\n" + failures);
  auto [benchRequest, benchTemp] = runOf[benchTarget - targets.begin()].at(kBenchDummyLoad);
  auto benchComparisons = compareChainBench(runDelays.at(benchRequest).at(benchTemp),
                                            runSlews.at(benchRequest).at(benchTemp), benchResults[0].values, bench.pct);
  std::string benchCsv = "quantity,chain_run_ps,bench_ps,error_pct,bound_pct,result\n";
  for (const auto& entry : benchComparisons)
    benchCsv += fmt::format("{},{:.3f},{:.3f},{:+.3f},{:g},{}\n", entry.quantity, entry.runPs, entry.benchPs,
                            entry.errorPct, bench.pct, entry.pass ? "pass" : "miss");
  writeFileAtomic(build / "checks" / "chain_bench.csv", benchCsv);

  // COMPARISON
  std::vector<ChainComparison> comparisons;
  std::vector<std::string> lines;
  for (std::size_t t = 0; t < targets.size(); ++t) {
    const auto& target = targets[t];
    const auto& name = setup.chains[target.chain].cell->name;
    for (std::size_t l = 0; l < kCheckedDummyLoads.size(); ++l) {
      auto [request, temp] = runOf[t].at(l);
      // the deck measures between the thresholds, OpenSTA's slews carry the library's derate
      ChainSlews slews = runSlews.at(request).at(temp);
      for (auto* values : {&slews.rise, &slews.fall})
        for (double& value : *values) value /= header.slewDerate;
      auto pair = compareByLaunch(staChains[t], runDelays.at(request).at(temp), &slews, study.chainPct);
      for (auto& entry : pair) {
        entry.source = kFromRun;
        entry.library = target.corner->name;
        entry.cell = name;
        entry.dummyLoad = dummyLoadName(kCheckedDummyLoads[l]);
      }
      lines.push_back(fmt::format("{} {}, dummies driving {}: {} {:.1f} ps against {:.1f} ps ({:+.2f}%), {} {:.1f} ps "
                                  "against {:.1f} ps ({:+.2f}%), direct from {}; {}",
                                  target.corner->name, name, dummyLoadWords(kCheckedDummyLoads[l]),
                                  launchWords(pair[0].launch), pair[0].staPs, pair[0].directPs, pair[0].errorPct,
                                  launchWords(pair[1].launch), pair[1].staPs, pair[1].directPs, pair[1].errorPct,
                                  pair[0].source, slewSummary(pair)));
      comparisons.insert(comparisons.end(), pair.begin(), pair.end());
    }
  }
  writeFileAtomic(build / "checks" / "chain_timing.csv", formatChainTimingCsv(comparisons, study.chainPct));

  // REPORT
  for (const auto& line : lines) std::cerr << line << "\n";
  for (const auto& line : skipped) std::cerr << line << "\n";
  for (const auto& corner : study.corners) {
    std::vector<ChainComparison> mine;
    for (const auto& entry : comparisons)
      if (entry.library == corner.name) mine.push_back(entry);
    if (mine.empty()) continue;
    const auto& worst = mine[worstChainComparison(mine)];
    auto spread = chainSpread(mine);
    std::cerr << fmt::format("worst on {}: {:+.2f}% ({}, {}, {} dummies); mean {:+.2f}%, range {:+.2f} to {:+.2f}% over {} launch "
                             "edges\n",
                             corner.name, worst.errorPct, worst.cell, launchWords(worst.launch), worst.dummyLoad,
                             spread.meanPct,
                             spread.leastPct, spread.greatestPct, spread.edges);
  }
  std::vector<double> benchErrors;
  for (const auto& entry : benchComparisons) benchErrors.push_back(std::fabs(entry.errorPct));
  const auto& benchWorst = benchComparisons[argmax(benchErrors)];
  std::cerr << fmt::format("chain bench {} at {}: {} delays and transitions, worst {} {:.1f} ps against {:.1f} ps "
                           "({:+.2f}%, bound {:g}%)\n",
                           bench.deck.filename().string(), bench.corner, benchComparisons.size(), benchWorst.quantity,
                           benchWorst.runPs, benchWorst.benchPs, benchWorst.errorPct, bench.pct);
  int benchMisses = 0;
  for (const auto& entry : benchComparisons) {
    if (entry.pass) continue;
    ++benchMisses;
    std::cerr << fmt::format("MISS chain bench {}: chain run {:.1f} ps, bench {:.1f} ps, {:+.2f}% (bound {:g}%)\n",
                             entry.quantity, entry.runPs, entry.benchPs, entry.errorPct, bench.pct);
  }
  int misses = 0;
  for (const auto& entry : comparisons) {
    if (entry.pass) continue;
    ++misses;
    std::cerr << fmt::format("MISS {} at {}, {}, {} dummies: OpenSTA {:.1f} ps, direct {:.1f} ps, {:+.2f}% "
                             "(bound {:g}%)\n",
                             entry.cell, entry.library, launchWords(entry.launch), entry.dummyLoad, entry.staPs,
                             entry.directPs, entry.errorPct, study.chainPct);
  }
  if (misses > 0)
    std::cerr << "A chain that misses is left out of its library by an [[exclude]] entry of the study with cell, "
                 "corner and error, and listed in signoff/pending.\n";
  std::cerr << fmt::format("chain timing: {} cell chains on {} libraries under {} dummy loads, {} launch edges, {} "
                           "beyond {:g}%\n",
                           targets.size(), study.corners.size(), kCheckedDummyLoads.size(), comparisons.size(), misses,
                           study.chainPct);
  return misses == 0 && benchMisses == 0 ? 0 : 1;
}

}  // namespace rovit
