#include <gtest/gtest.h>

#include "test_support.hpp"

#include <fmt/format.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/chain_netlist.hpp"
#include "check/sta_run.hpp"
#include "check/chain_timing.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/chain_deck.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

LibertyHeader header() { return test::kitLikeHeader(); }
ChainContext context() { return test::chainContext(); }

// CELLS AND CONTEXT
const StudyCell& studyCell(const std::string& name) {
  static const std::map<std::string, StudyCell> cells = {
      {"sg13g2_nand3_1", {"sg13g2_nand3_1", "Y", "!(A*B*C)", "study", 1, true, "A", 161, 157}},
      {"sg13g2_a21oi_1", {"sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", "study", 1, true, "A1", 175, 174}},
      {"sg13g2_mux2_1", {"sg13g2_mux2_1", "X", "(!S*A0)+(S*A1)", "study", 1, true, "A0", 146, 161}},
      {"sg13g2_xor2_1", {"sg13g2_xor2_1", "X", "(A^B)", "study", 1, true, "A", 292, 176}},
      {"sg13g2_buf_8", {"sg13g2_buf_8", "X", "A", "study", 8, true, "A", 95, 100}},
      {"sg13g2_o21ai_1", {"sg13g2_o21ai_1", "Y", "!((A1+A2)*B1)", "study", 1, true, "A1", 209, 211}},
  };
  return cells.at(name);
}

ChainCell chainOf(const std::string& name) {
  static const std::map<std::string, std::string> ports = {
      {"sg13g2_nand3_1", "Y A B C VDD VSS"}, {"sg13g2_a21oi_1", "Y A1 A2 B1 VDD VSS"},
      {"sg13g2_mux2_1", "X A0 A1 S VDD VSS"}, {"sg13g2_xor2_1", "X A B VDD VSS"},
      {"sg13g2_buf_8", "X A VDD VSS"}, {"sg13g2_o21ai_1", "Y A1 A2 B1 VDD VSS"}};
  return chainCell(studyCell(name), splitWhitespace(ports.at(name)));
}

constexpr double kWire = 0.00305275;   // pF, 0_1k at fanout 4



std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::size_t start = 0;
  while (start < text.size()) {
    auto end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    out.push_back(trim(text.substr(start, end - start)));
    start = end + 1;
  }
  return out;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto position = text.find(from);
  if (position == std::string::npos) throw std::logic_error("sample lacks " + from);
  return text.replace(position, from.size(), to);
}

// NET VIEWS
// Each chain net as both sides see it: the cell pins on it, each with the tied values of its
// cell's other inputs, the pin driving it, and its wire in farads.
struct NetView {
  std::multiset<std::string> loads;
  std::set<std::string> drivers;
  double wireFarads = 0;
};

bool chainNet(const std::string& net) {
  return net.size() >= 2 && net[0] == 'n' && net.find_first_not_of("0123456789", 1) == std::string::npos;
}

void addInstance(std::map<std::string, NetView>& nets, const std::string& cell, const std::vector<std::string>& ports,
                 const std::vector<std::string>& nodes, const std::string& output) {
  ASSERT_EQ(ports.size(), nodes.size()) << cell;
  std::string ties;
  for (std::size_t k = 0; k < ports.size(); ++k)
    if (!chainNet(nodes[k]) && ports[k] != output && ports[k] != "VDD" && ports[k] != "VSS")
      ties += " " + ports[k] + "=" + nodes[k];
  for (std::size_t k = 0; k < ports.size(); ++k) {
    if (!chainNet(nodes[k])) continue;
    if (ports[k] == output) nets[nodes[k]].drivers.insert(cell + "/" + ports[k]);
    else nets[nodes[k]].loads.insert(cell + "/" + ports[k] + ties);
  }
}

// Rail nodes become 1 and 0, chain nets keep their names, and every other node is open
std::string deckNode(const std::string& node, const std::map<std::string, std::string>& stage) {
  auto found = stage.find(node);
  if (found != stage.end()) return found->second;
  if (node == "vdd") return "1";
  if (node == "0") return "0";
  return chainNet(node) ? node : "open";
}

std::map<std::string, NetView> deckNets(const std::string& deck, const std::vector<std::string>& ports,
                                        const std::string& output) {
  std::vector<std::vector<std::string>> stageCells;
  double wire = 0;
  bool inStage = false;
  std::vector<std::vector<std::string>> top;
  for (const auto& line : lines(deck)) {
    if (line.rfind(".subckt stage", 0) == 0) inStage = true;
    else if (line == ".ends") inStage = false;
    else if (inStage && line.rfind("X", 0) == 0) stageCells.push_back(splitWhitespace(line));
    else if (inStage && line.rfind("Cwire y 0 ", 0) == 0) wire = parseNumber(splitWhitespace(line)[3], "Cwire");
    else if (!inStage && line.rfind("X", 0) == 0) top.push_back(splitWhitespace(line));
  }

  std::map<std::string, NetView> nets;
  for (const auto& words : top) {
    if (words.back() == "stage") {
      std::map<std::string, std::string> stage{{"a", words[1]}, {"y", words[2]}};
      nets[words[2]].wireFarads += wire;
      for (const auto& cell : stageCells) {
        std::vector<std::string> nodes;
        for (std::size_t k = 1; k + 1 < cell.size(); ++k) nodes.push_back(deckNode(cell[k], stage));
        addInstance(nets, cell.back(), ports, nodes, output);
      }
    } else {
      std::vector<std::string> nodes;
      for (std::size_t k = 1; k + 1 < words.size(); ++k) nodes.push_back(deckNode(words[k], {}));
      addInstance(nets, words.back(), ports, nodes, output);
    }
  }
  return nets;
}

std::map<std::string, NetView> verilogNets(const std::string& verilog, const std::string& constraints,
                                           const std::vector<std::string>& ports, const std::string& output) {
  std::map<std::string, NetView> nets;
  for (const auto& line : lines(verilog)) {
    auto open = line.find(" (.");
    if (open == std::string::npos) continue;
    auto cell = splitWhitespace(line.substr(0, open))[0];
    std::map<std::string, std::string> bound;
    std::size_t at = open;
    while ((at = line.find('.', at)) != std::string::npos) {
      auto paren = line.find('(', at);
      auto close = line.find(')', paren);
      bound[line.substr(at + 1, paren - at - 1)] = line.substr(paren + 1, close - paren - 1);
      at = close;
    }
    std::vector<std::string> portsHere, nodes;
    for (const auto& port : ports) {
      if (port == "VDD" || port == "VSS") {
        portsHere.push_back(port);
        nodes.push_back(port == "VDD" ? "1" : "0");
        continue;
      }
      std::string net = bound.at(port);
      portsHere.push_back(port);
      nodes.push_back(net == "1'b1" ? "1" : net == "1'b0" ? "0" : chainNet(net) ? net : "open");
    }
    addInstance(nets, cell, portsHere, nodes, output);
  }
  for (const auto& line : lines(constraints)) {
    auto words = splitWhitespace(line);
    if (words.empty() || words[0] != "set_load") continue;
    auto net = words[3].substr(0, words[3].size() - 1);
    nets[net].wireFarads += parseNumber(words[1], "set_load") * 1e-12;
  }
  return nets;
}

// OPENSTA SAMPLES
std::string sample(const std::string& name) { return readFile(fs::path(ROVIT_CASES_DIR) / "sta" / name); }

StaExpectation expectationFor(const std::string& cell) {
  auto transition = chainInputTransition(header(), planChain(studyCell(cell), "tt", 1.2, 0, 1));
  StaExpectation expected;
  expected.transitionSeconds = {transition.rise * 1e-9, transition.fall * 1e-9};
  expected.wireFarads = kWire * 1e-12;
  return expected;
}

StaChain parseSample(const std::string& text, const std::string& cell = "sg13g2_nand3_1") {
  return parseStaChain(text, describeChain(chainOf(cell), 4, kWire), expectationFor(cell));
}

StaChainPath path(double delaySeconds) {
  StaChainPath entry;
  entry.delay = delaySeconds;
  entry.rises = {false, true, false, true, false};
  entry.slews = {170e-12, 100e-12, 170e-12, 100e-12, 170e-12};
  return entry;
}

StaChain staChain(double riseSeconds, double fallSeconds) { return {path(riseSeconds), path(fallSeconds)}; }

ChainComparison comparison(const std::string& cell, double errorPct) {
  ChainComparison entry;
  entry.cell = cell;
  entry.errorPct = errorPct;
  return entry;
}

}  // namespace

// NETLIST AGAINST THE CHAIN DECK
TEST(ChainNetlist, SameStagesDummiesTiesAndWireAsTheDeck) {
  const std::map<std::string, std::string> ports = {
      {"sg13g2_nand3_1", "Y A B C VDD VSS"}, {"sg13g2_a21oi_1", "Y A1 A2 B1 VDD VSS"},
      {"sg13g2_mux2_1", "X A0 A1 S VDD VSS"}, {"sg13g2_xor2_1", "X A B VDD VSS"},
      {"sg13g2_buf_8", "X A VDD VSS"}, {"sg13g2_o21ai_1", "Y A1 A2 B1 VDD VSS"}};
  for (const auto& [name, portText] : ports) {
    auto chain = chainOf(name);
    auto ctx = context();
    auto deck = buildChainDeck(ctx, chain, {"tt", 1.2, {25}}, 0, 1);
    auto netlist = describeChain(chain, ctx.fanout, ctx.wireCap);
    auto portList = splitWhitespace(portText);
    const auto& output = studyCell(name).output;
    auto fromDeck = deckNets(deck.text, portList, output);
    auto fromVerilog = verilogNets(chainVerilog(netlist), chainConstraints(netlist, 0.1, 0.1), portList, output);

    ASSERT_EQ(fromDeck.size(), 9U) << name;   // n0 to n8
    ASSERT_EQ(fromVerilog.size(), fromDeck.size()) << name;
    const double pinFarads = 3.7e-15;
    for (const auto& [net, view] : fromDeck) {
      ASSERT_TRUE(fromVerilog.count(net)) << name << " " << net;
      const auto& other = fromVerilog.at(net);
      EXPECT_EQ(other.loads, view.loads) << name << " " << net;
      EXPECT_EQ(other.drivers, view.drivers) << name << " " << net;
      EXPECT_NEAR(other.wireFarads, view.wireFarads, 1e-21) << name << " " << net;

      // total capacitance, pins plus wire
      double deckTotal = view.loads.size() * pinFarads + view.wireFarads;
      double verilogTotal = other.loads.size() * pinFarads + other.wireFarads;
      EXPECT_NEAR(verilogTotal, deckTotal, 1e-21) << name << " " << net;
      if (net == "n0") EXPECT_NEAR(deckTotal, pinFarads, 1e-21) << name;
      else EXPECT_NEAR(deckTotal, 4 * pinFarads + kWire * 1e-12, 1e-21) << name << " " << net;
    }
  }
}

TEST(ChainNetlist, TiedInputsAreVerilogConstants) {
  auto netlist = describeChain(chainOf("sg13g2_a21oi_1"), 4, kWire);
  auto verilog = chainVerilog(netlist);
  EXPECT_NE(verilog.find("  sg13g2_a21oi_1 stage3 (.Y(n3), .A1(n2), .A2(1'b1), .B1(1'b0));\n"), std::string::npos)
      << verilog;
  EXPECT_NE(verilog.find("  sg13g2_a21oi_1 stage3_dummy2 (.Y(stage3_dummy2_y), .A1(n3), .A2(1'b1), .B1(1'b0));\n"),
            std::string::npos);
  EXPECT_NE(verilog.find("  sg13g2_a21oi_1 last (.Y(out), .A1(n8), .A2(1'b1), .B1(1'b0));\n"), std::string::npos);
  EXPECT_NE(verilog.find("module rovit_chain (n0, out);\n  input n0;\n  output out;\n"), std::string::npos);
  EXPECT_EQ(netlist.driverPin(2), "stage2/Y");
  EXPECT_EQ(netlist.driverPin(7), "stage7/Y");
  EXPECT_THROW(netlist.driverPin(0), Error);
  EXPECT_THROW(netlist.driverPin(9), Error);
}

TEST(ChainNetlist, ConstraintsHoldTheWireAndBothTransitions) {
  auto netlist = describeChain(chainOf("sg13g2_nand3_1"), 4, kWire);
  auto text = chainConstraints(netlist, 0.0966, 0.12);
  EXPECT_NE(text.find("set_input_transition -rise 0.0966 [get_ports n0]\n"), std::string::npos) << text;
  EXPECT_NE(text.find("set_input_transition -fall 0.12 [get_ports n0]\n"), std::string::npos);
  for (int net = 1; net <= 8; ++net)
    EXPECT_NE(text.find(fmt::format("set_load 0.00305275 [get_nets n{}]\n", net)), std::string::npos) << net;
  EXPECT_EQ(text.find("[get_nets n0]"), std::string::npos);
  EXPECT_THROW(chainConstraints(netlist, 0, 0.1), Error);
}

TEST(ChainNetlist, BadDescriptionFails) {
  EXPECT_THROW(describeChain(chainOf("sg13g2_nand3_1"), 0, kWire), Error);
  EXPECT_THROW(describeChain(chainOf("sg13g2_nand3_1"), 4, 0), Error);
  EXPECT_THROW(describeChain(ChainCell{}, 4, kWire), Error);
}

// INPUT TRANSITION
TEST(ChainInputTransition, TwentyToEightyOfTheIdealRamp) {
  // nand3 at tt, 1.20 V: a 161 ps ramp, so 96.6 ps between 20% and 80%
  auto plan = planChain(studyCell("sg13g2_nand3_1"), "tt", 1.2, 0, 1);
  ASSERT_NEAR(plan.ramp, 161e-12, 1e-18);
  auto transition = chainInputTransition(header(), plan);
  EXPECT_NEAR(transition.rise, 0.0966, 1e-12);
  EXPECT_NEAR(transition.fall, 0.0966, 1e-12);

  // thresholds of their own per edge, and a derate of one half doubles the library value
  auto other = header();
  other.slewLowerRise = 10;
  other.slewUpperRise = 90;
  other.slewDerate = 0.5;
  auto derated = chainInputTransition(other, plan);
  EXPECT_NEAR(derated.rise, 0.161 * 0.8 / 0.5, 1e-12);
  EXPECT_NEAR(derated.fall, 0.161 * 0.6 / 0.5, 1e-12);

  other.slewDerate = 0;
  EXPECT_THROW(chainInputTransition(other, plan), Error);
  EXPECT_THROW(chainInputTransition(header(), ChainPlan{}), Error);
}

// OPENSTA OUTPUT
TEST(StaChain, ReadsTheInvertingChain) {
  auto sta = parseSample(sample("chain_nand3_good.txt"));
  // stage 7 output less stage 2 output, per launch edge at n0
  EXPECT_NEAR(sta.rise.delay, 1.0649824355724036e-9 - 2.9623159480962613e-10, 1e-18);
  EXPECT_NEAR(sta.fall.delay, 9.915788190539843e-10 - 2.7002808322684757e-10, 1e-18);
  EXPECT_NEAR(sta.fall.delay, 721.55e-12, 0.01e-12);
  EXPECT_EQ(sta.rise.rises, (std::vector<bool>{false, true, false, true, false}));
  EXPECT_EQ(sta.fall.rises, (std::vector<bool>{true, false, true, false, true}));
  ASSERT_EQ(sta.rise.slews.size(), 5U);
  EXPECT_DOUBLE_EQ(sta.rise.slews[0], 1.6239795619377162e-10);
  EXPECT_DOUBLE_EQ(sta.fall.slews[4], 1.0116613102795213e-10);
  EXPECT_DOUBLE_EQ(sta.of("fall").delay, sta.fall.delay);
  EXPECT_THROW(sta.of("mean"), Error);
}

TEST(StaChain, ReadsTheNonInvertingChain) {
  // xor2 with B tied low on the kit's typical library: one path per launch, every net follows it
  auto sta = parseSample(sample("chain_xor2_good.txt"), "sg13g2_xor2_1");
  EXPECT_EQ(sta.rise.rises, (std::vector<bool>{true, true, true, true, true}));
  EXPECT_EQ(sta.fall.rises, (std::vector<bool>{false, false, false, false, false}));
  EXPECT_NEAR(sta.rise.delay, 2.2376054342743146e-9 - 6.251518192001981e-10, 1e-18);
}

// OpenSTA on libraries that rovit characterize wrote at tt_1p20V_25C: mux2 through A0 with A1 and S
// low and xor2 through A with B low keep every net on the launch edge, o21ai through A1 turns it
TEST(StaChain, ReadsTheChainsOfTheNewCellsOnAWrittenLibrary) {
  auto mux = parseSample(sample("chain_mux2_written_tt.txt"), "sg13g2_mux2_1");
  EXPECT_EQ(mux.rise.rises, (std::vector<bool>{true, true, true, true, true}));
  EXPECT_EQ(mux.fall.rises, (std::vector<bool>{false, false, false, false, false}));
  EXPECT_NEAR(mux.fall.delay, 1.1091992879741497e-9 - 3.274600868241606e-10, 1e-18);

  auto xor2 = parseSample(sample("chain_xor2_written_tt.txt"), "sg13g2_xor2_1");
  EXPECT_EQ(xor2.fall.rises, (std::vector<bool>{false, false, false, false, false}));
  EXPECT_NEAR(xor2.rise.delay, 1.8829031667166873e-9 - 5.327427388124306e-10, 1e-18);
  EXPECT_NEAR(xor2.fall.delay, 846.109e-12, 0.001e-12);

  auto o21ai = parseSample(sample("chain_o21ai_written_tt.txt"), "sg13g2_o21ai_1");
  EXPECT_EQ(o21ai.rise.rises, (std::vector<bool>{false, true, false, true, false}));
  EXPECT_EQ(o21ai.fall.rises, (std::vector<bool>{true, false, true, false, true}));
  EXPECT_NEAR(o21ai.rise.delay, 1.2885248423799567e-9 - 3.563263017980489e-10, 1e-18);

  // a path read against the chain of another cell fails at its first pin
  EXPECT_THROW(parseSample(sample("chain_mux2_written_tt.txt"), "sg13g2_xor2_1"), Error);
  EXPECT_THROW(parseSample(sample("chain_o21ai_written_tt.txt"), "sg13g2_nand3_1"), Error);
}

TEST(StaChain, LiveSideInputFails) {
  // B as a port instead of a constant: both conditional edges of A stay live on every instance
  EXPECT_THROW(parseSample(sample("chain_xor2_live_side.txt"), "sg13g2_xor2_1"), Error);
}

TEST(StaChain, ArcSelectionMustCoverEveryInstance) {
  auto good = sample("chain_xor2_written_tt.txt");
  EXPECT_NO_THROW(parseSample(good, "sg13g2_xor2_1"));
  EXPECT_THROW(parseSample(replaced(good, "ARCS|33|33|66\n", ""), "sg13g2_xor2_1"), Error);
  EXPECT_THROW(parseSample(replaced(good, "ARCS|33|33|66", "ARCS|33|32|66"), "sg13g2_xor2_1"), Error);
  EXPECT_THROW(parseSample(replaced(good, "ARCS|33|33|66", "ARCS|32|32|64"), "sg13g2_xor2_1"), Error);
  EXPECT_THROW(parseSample(replaced(good, "ARCS|33|33|66", "ARCS|33|33"), "sg13g2_xor2_1"), Error);
  EXPECT_THROW(parseSample(replaced(good, "ARCS|33|33|66", "ARCS|error|stage3 has 2 live conditional edges"),
                           "sg13g2_xor2_1"),
               Error);
  EXPECT_THROW(parseSample("ARCS|33|33|66\n" + good, "sg13g2_xor2_1"), Error);
}

TEST(StaChain, GarbledOutputFails) {
  auto good = sample("chain_nand3_good.txt");
  const std::vector<std::pair<std::string, std::string>> edits = {
      {"POINT|rise|stage2/Y|^|2.9623159480962613e-10|", "POINT|rise|stage2/Y|^|2.9623159480962613e-10x|"},
      {"POINT|rise|stage2/Y|^|2.9623159480962613e-10|", "POINT|rise|stage2/Y|^|nan|"},
      {"POINT|rise|stage2/Y|^|2.9623159480962613e-10|", "POINT|rise|stage2/Y|^|"},
      {"POINT|rise|stage2/Y|^|", "POINT|rise|stage2/Y||"},
      {"POINT|fall|stage3/Y|^|", "POINT|fall|stage3/Y|v|"},
      {"POINT|rise|stage3/Y|", "POINT|rise|stage3_dummy1/Y|"},
      {"POINT|rise|n0|", "POINT|ris|n0|"},
      {"PATH|rise|1", "PATH|rise|2"},
      {"PATH|fall|1", "PATH|fall|0"},
      {"PATH|fall|1", "PATH|fall|1.5"},
      {"END|rise|20", "END|rise|19"},
      {"END|fall|20", "END|fall"},
      {"NET|n3|", "NET|n33|"},
      {"NET|n4|1.6361149495760716e-14|", "NET|n4|2.6361149495760716e-14|"},
      {"NET|n5|1.6361149495760716e-14|1.3308400402208855e-14|3.0527499405848084e-15",
       "NET|n5|1.6361149495760716e-14|1.3308400402208855e-14"},
  };
  for (const auto& [from, to] : edits) EXPECT_THROW(parseSample(replaced(good, from, to)), Error) << to;
}

TEST(StaChain, MissingLinesFail) {
  auto good = sample("chain_nand3_good.txt");
  EXPECT_THROW(parseSample(""), Error);
  EXPECT_THROW(parseSample(replaced(good, "END|fall|20\n", "")), Error);
  EXPECT_THROW(parseSample(replaced(good, "PATH|fall|1\n", "")), Error);
  auto noNet = good;
  noNet.erase(noNet.find("NET|n8|"), noNet.find('\n', noNet.find("NET|n8|")) - noNet.find("NET|n8|") + 1);
  EXPECT_THROW(parseSample(noNet), Error);
  auto fallAt = good.find("PATH|fall|");
  EXPECT_THROW(parseSample(good.substr(0, fallAt)), Error);
  EXPECT_THROW(parseSample(good + "PATH|rise|1\n"), Error);
  EXPECT_THROW(parseSample(good + "NET|n2|1.8e-14|1.5e-14|3.05275e-15\n"), Error);
}

TEST(StaChain, OtherWireOrInputTransitionFails) {
  auto netlist = describeChain(chainOf("sg13g2_nand3_1"), 4, kWire);
  auto good = sample("chain_nand3_good.txt");
  auto expected = expectationFor("sg13g2_nand3_1");
  EXPECT_NO_THROW(parseStaChain(good, netlist, expected));

  auto wire = expected;
  wire.wireFarads *= 2;
  EXPECT_THROW(parseStaChain(good, netlist, wire), Error);
  auto transition = expected;
  transition.transitionSeconds.fall *= 1.001;
  EXPECT_THROW(parseStaChain(good, netlist, transition), Error);

  // OpenSTA's chain of a21oi passes other pins than the nand3 chain
  auto a21oi = describeChain(chainOf("sg13g2_a21oi_1"), 4, kWire);
  EXPECT_THROW(parseStaChain(good, a21oi, expected), Error);
}

TEST(StaChain, ErrorAndWarningLinesFail) {
  auto good = sample("chain_nand3_good.txt");
  EXPECT_NO_THROW(refuseStaMessages(good, "good"));
  EXPECT_THROW(refuseStaMessages(good + "Warning: chain.v line 12, module sg13g2_nand3_1 not found.\n", "w"), Error);
  EXPECT_THROW(refuseStaMessages("Error: rovit_tt_1p20V_25C.lib line 3, syntax error\n" + good, "e"), Error);
  EXPECT_THROW(refuseStaMessages("  Warning: indented\n", "w"), Error);
}

// PAIRING BY LAUNCH EDGE
TEST(ChainCompare, PairsByTheLaunchEdge) {
  // the two launches differ by 14%, so a rising launch held against the falling one misses
  auto sta = staChain(800e-12, 700e-12);
  auto right = compareByLaunch(sta, ChainDelays{805e-12, 702e-12}, nullptr, 10);
  ASSERT_EQ(right.size(), 2U);
  EXPECT_EQ(right[0].launch, "rise");
  EXPECT_NEAR(right[0].directPs, 805, 1e-9);
  EXPECT_NEAR(right[1].directPs, 702, 1e-9);
  EXPECT_TRUE(right[0].pass);
  EXPECT_TRUE(right[1].pass);

  auto swapped = compareByLaunch(sta, ChainDelays{702e-12, 805e-12}, nullptr, 10);
  EXPECT_FALSE(swapped[0].pass);
  EXPECT_FALSE(swapped[1].pass);
  EXPECT_NEAR(swapped[0].errorPct, (800.0 - 702) / 702 * 100, 1e-9);
}

TEST(ChainCompare, LaunchNotOutputEdge) {
  // after a rising launch n7 of an inverting chain falls; the pair still takes the rising launch
  auto sta = parseSample(sample("chain_nand3_good.txt"));
  ASSERT_FALSE(sta.rise.rises.back());
  auto pair = compareByLaunch(sta, ChainDelays{805.65e-12, 786.215e-12}, nullptr, 10);
  EXPECT_NEAR(pair[0].errorPct, (768.7508 - 805.65) / 805.65 * 100, 0.001);
  EXPECT_NEAR(pair[1].errorPct, (721.5507 - 786.215) / 786.215 * 100, 0.001);
}

TEST(ChainCompare, JustPastAndJustInsideTheBoundInBothSigns) {
  EXPECT_TRUE(compareByLaunch(staChain(1099.9e-12, 900.1e-12), ChainDelays{1000e-12, 1000e-12}, nullptr, 10)[0].pass);
  EXPECT_TRUE(compareByLaunch(staChain(1099.9e-12, 900.1e-12), ChainDelays{1000e-12, 1000e-12}, nullptr, 10)[1].pass);
  auto past = compareByLaunch(staChain(1100.1e-12, 899.9e-12), ChainDelays{1000e-12, 1000e-12}, nullptr, 10);
  EXPECT_FALSE(past[0].pass);
  EXPECT_FALSE(past[1].pass);
  EXPECT_NEAR(past[0].errorPct, 10.01, 1e-9);
  EXPECT_NEAR(past[1].errorPct, -10.01, 1e-9);

  EXPECT_TRUE(withinChainBound(10, 10));
  EXPECT_TRUE(withinChainBound(-10, 10));
  EXPECT_FALSE(withinChainBound(10.0001, 10));
  EXPECT_FALSE(withinChainBound(-10.0001, 10));
}

TEST(ChainCompare, UnusableDelaysFail) {
  EXPECT_THROW(chainErrorPct(800, 0), Error);
  EXPECT_THROW(chainErrorPct(0, 800), Error);
  EXPECT_THROW(chainErrorPct(800, NAN), Error);
  EXPECT_THROW(compareByLaunch(staChain(800e-12, 700e-12), ChainDelays{-1e-12, 700e-12}, nullptr, 10), Error);
  EXPECT_THROW(withinChainBound(NAN, 10), Error);
  EXPECT_THROW(withinChainBound(1, 0), Error);
}

TEST(ChainCompare, DirectSlewsByLaunch) {
  ChainSlews slews;
  slews.rise = {200e-12, 126e-12, 200e-12, 126e-12, 200e-12};
  slews.fall = {126e-12, 200e-12, 126e-12, 200e-12, 126e-12};
  auto pair = compareByLaunch(staChain(800e-12, 700e-12), ChainDelays{805e-12, 702e-12}, &slews, 10);
  EXPECT_NEAR(pair[0].directSlewPs[1], 126, 1e-9);
  EXPECT_NEAR(pair[1].directSlewPs[1], 200, 1e-9);
  slews.fall.pop_back();
  EXPECT_THROW(compareByLaunch(staChain(800e-12, 700e-12), ChainDelays{805e-12, 702e-12}, &slews, 10), Error);
}

// WORST ERROR
TEST(ChainCompare, WorstInEveryOrder) {
  auto small = comparison("small", -3.1);
  auto large = comparison("large", 5.2);
  auto middle = comparison("middle", -4.4);
  EXPECT_EQ(worstChainComparison({small, large, middle}), 1U);
  EXPECT_EQ(worstChainComparison({large, small, middle}), 0U);
  EXPECT_EQ(worstChainComparison({middle, small, large}), 2U);
  // a negative error can be the worst
  auto negative = comparison("negative", -6.0);
  EXPECT_EQ(worstChainComparison({large, negative}), 1U);
  EXPECT_EQ(worstChainComparison({negative, large}), 0U);
  // on equal magnitudes the first
  EXPECT_EQ(worstChainComparison({comparison("a", -5.2), large}), 0U);
  EXPECT_THROW(worstChainComparison({}), Error);
}

// MEAN AND RANGE
TEST(ChainSpread, MeanAndRangeOfSignedErrorsInBothOrders) {
  auto fastest = comparison("fastest", -9.1);
  auto fast = comparison("fast", -5.4);
  auto slow = comparison("slow", 2.3);
  for (const auto& order : {std::vector<ChainComparison>{fastest, fast, slow}, {slow, fast, fastest}}) {
    auto spread = chainSpread(order);
    EXPECT_NEAR(spread.meanPct, (-9.1 - 5.4 + 2.3) / 3, 1e-12);
    EXPECT_DOUBLE_EQ(spread.leastPct, -9.1);
    EXPECT_DOUBLE_EQ(spread.greatestPct, 2.3);
    EXPECT_EQ(spread.edges, 3U);
  }

  // all fast: the greatest stays negative and the magnitudes do not stand in for the signs
  for (const auto& order : {std::vector<ChainComparison>{fastest, fast}, {fast, fastest}}) {
    auto spread = chainSpread(order);
    EXPECT_NEAR(spread.meanPct, -7.25, 1e-12);
    EXPECT_DOUBLE_EQ(spread.leastPct, -9.1);
    EXPECT_DOUBLE_EQ(spread.greatestPct, -5.4);
  }

  auto one = chainSpread({slow});
  EXPECT_DOUBLE_EQ(one.meanPct, 2.3);
  EXPECT_DOUBLE_EQ(one.leastPct, 2.3);
  EXPECT_DOUBLE_EQ(one.greatestPct, 2.3);
}

TEST(ChainSpread, EmptyOrUnusableSetFails) {
  EXPECT_THROW(chainSpread({}), Error);
  EXPECT_THROW(chainSpread({comparison("a", 1.0), comparison("b", NAN)}), Error);
}

// SWEEP ROWS
// LIBRARIES
namespace {

struct BuildCopy {
  fs::path root;
  explicit BuildCopy(const std::string& name) {
    root = fs::temp_directory_path() / fmt::format("rovit_chain_{}_{}", name, ::testing::UnitTest::GetInstance()->random_seed());
    fs::remove_all(root);
    fs::copy(fs::path(ROVIT_CASES_DIR) / "chain" / "written", root, fs::copy_options::recursive);
  }
  ~BuildCopy() { fs::remove_all(root); }
  fs::path library(const std::string& corner) const {
    return root / "lib" / corner / fmt::format("rovit_{}.lib", corner);
  }
  void edit(const std::string& corner, const std::string& from, const std::string& to) const {
    writeFileAtomic(library(corner), replaced(readFile(library(corner)), from, to));
  }
};

std::vector<ChainCell> studyChains() { return {chainOf("sg13g2_nand3_1"), chainOf("sg13g2_a21oi_1")}; }

}  // namespace

TEST(ChainLibraries, EveryKeptCellOnEveryLibrary) {
  auto study = loadStudy(fs::path(ROVIT_CASES_DIR) / "chain" / "study.toml");
  BuildCopy build("targets");
  std::vector<std::string> skipped;
  auto targets = chainTargets(study, studyChains(), build.root, skipped);
  ASSERT_EQ(targets.size(), 3U);
  EXPECT_EQ(targets[0].corner->name, "tt_1p20V_25C");
  EXPECT_EQ(targets[1].chain, 1U);
  EXPECT_EQ(targets[2].corner->name, "ss_1p08V_m40C");
  EXPECT_EQ(targets[2].chain, 0U);
  EXPECT_EQ(targets[2].liberty, build.library("ss_1p08V_m40C"));
  ASSERT_EQ(skipped.size(), 1U);
  EXPECT_NE(skipped[0].find("ss_1p08V_m40C sg13g2_a21oi_1"), std::string::npos) << skipped[0];
}

TEST(ChainLibraries, MissingLibraryFails) {
  auto study = loadStudy(fs::path(ROVIT_CASES_DIR) / "chain" / "study.toml");
  BuildCopy build("missing");
  fs::remove(build.library("ss_1p08V_m40C"));
  std::vector<std::string> skipped;
  EXPECT_THROW(chainTargets(study, studyChains(), build.root, skipped), Error);
}

TEST(ChainLibraries, CellOutOfStepWithTheStudyFails) {
  auto study = loadStudy(fs::path(ROVIT_CASES_DIR) / "chain" / "study.toml");
  std::vector<std::string> skipped;
  {
    // kept by the study, absent from the library
    BuildCopy build("absent");
    build.edit("tt_1p20V_25C", "cell (\"sg13g2_a21oi_1\")", "cell (sg13g2_nand2_1)");
    EXPECT_THROW(chainTargets(study, studyChains(), build.root, skipped), Error);
  }
  {
    // left out by the study, still in the library
    BuildCopy build("stale");
    build.edit("ss_1p08V_m40C", "cell (sg13g2_inv_1)", "cell (sg13g2_a21oi_1)");
    EXPECT_THROW(chainTargets(study, studyChains(), build.root, skipped), Error);
  }
}

TEST(ChainLibraries, LibraryOfAnotherPointFails) {
  auto study = loadStudy(fs::path(ROVIT_CASES_DIR) / "chain" / "study.toml");
  std::vector<std::string> skipped;
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"nom_voltage : 1.2;", "nom_voltage : 1.08;"},
           {"nom_temperature : 25;", "nom_temperature : 20;"},
           {"nom_temperature : 25;", "nom_temperature : 25x;"},
           {"nom_voltage : 1.2;", ""}}) {
    BuildCopy build("point");
    build.edit("tt_1p20V_25C", from, to);
    EXPECT_THROW(chainTargets(study, studyChains(), build.root, skipped), Error) << to;
  }
}

TEST(ChainLibraries, ChainArcLeftOutAloneFails) {
  auto text = readFile(fs::path(ROVIT_CASES_DIR) / "chain" / "study.toml");
  text += "\n[[exclude]]\ncell = \"sg13g2_nand3_1\"\npin = \"A\"\nwhen = \"B&C\"\ncorner = \"tt_1p20V_25C\"\nerror = \"+5.2%\"\n";
  auto study = parseStudy(text, "chain.toml");
  BuildCopy build("arc");
  std::vector<std::string> skipped;
  EXPECT_THROW(chainTargets(study, studyChains(), build.root, skipped), Error);
}

TEST(ChainLibraries, EveryCharacterisedCellIsTimed) {
  auto text = readFile(fs::path(ROVIT_CASES_DIR) / "chain" / "study.toml");
  auto mapping = [](const std::string& extra) {
    return "\n[[cell]]\nname = \"sg13g2_inv_1\"\noutput = \"Y\"\nfunction = \"!A\"\nrole = \"mapping\"\ndrive = 1\n" +
           extra;
  };
  auto study = parseStudy(text + mapping("chain_pin = \"A\"\nchain_stage_ps = [93, 92]\n"), "chain.toml");
  auto timed = timedChainCells(study);
  ASSERT_EQ(timed.size(), 3U);
  EXPECT_EQ(timed[0]->name, "sg13g2_nand3_1");
  EXPECT_EQ(timed[2]->name, "sg13g2_inv_1");
  // a characterised mapping cell without a chain pin cannot be timed
  EXPECT_THROW(timedChainCells(parseStudy(text + mapping(""), "chain.toml")), Error);
}

TEST(ChainLibraries, ReadsCellsAndPoint) {
  auto facts = readLibraryFacts(readFile(fs::path(ROVIT_CASES_DIR) / "chain" / "written" / "lib" / "tt_1p20V_25C" /
                                         "rovit_tt_1p20V_25C.lib"),
                                "tt");
  EXPECT_EQ(facts.cells, (std::set<std::string>{"sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_inv_1"}));
  EXPECT_DOUBLE_EQ(facts.voltage, 1.2);
  EXPECT_DOUBLE_EQ(facts.temperature, 25);
  EXPECT_THROW(readLibraryFacts("library (x) {\n  nom_voltage : 1.2;\n}\n", "x"), Error);
  EXPECT_THROW(readLibraryFacts("", "x"), Error);
}

// CSV
TEST(ChainCsv, SweepRowsSaySoInsteadOfADirectSlew) {
  auto sta = staChain(800e-12, 700e-12);
  auto fromSweep = compareByLaunch(sta, ChainDelays{805e-12, 702e-12}, nullptr, 10);
  ChainSlews slews;
  slews.rise = {200e-12, 125e-12, 200e-12, 125e-12, 200e-12};
  slews.fall = slews.rise;
  auto fromRun = compareByLaunch(sta, ChainDelays{805e-12, 702e-12}, &slews, 10);
  for (auto* pair : {&fromSweep, &fromRun})
    for (auto& entry : *pair) {
      entry.library = "tt_1p20V_25C";
      entry.cell = "sg13g2_nand3_1";
      entry.source = pair == &fromSweep ? "sweep.csv" : "chain run";
      entry.dummyLoad = pair == &fromSweep ? "fanout" : "inverter";
    }
  std::vector<ChainComparison> all = fromSweep;
  all.insert(all.end(), fromRun.begin(), fromRun.end());
  auto rows = lines(formatChainTimingCsv(all, 10));
  ASSERT_EQ(rows.size(), 5U);
  EXPECT_EQ(rows[0], kChainTimingCsvHeader);
  EXPECT_EQ(rows[1].rfind("tt_1p20V_25C,sg13g2_nand3_1,fanout,rise,800.000,805.000,-0.621,10,pass,sweep.csv,"
                          "fall rise fall rise fall,170.000,100.000,170.000,100.000,170.000,not measured: sweep row,",
                          0),
            0U)
      << rows[1];
  EXPECT_NE(rows[4].find(",chain run,"), std::string::npos);
  EXPECT_EQ(rows[4].rfind("tt_1p20V_25C,sg13g2_nand3_1,inverter,fall,", 0), 0U) << rows[4];
  EXPECT_NE(rows[4].find(",200.000,125.000,200.000,125.000,200.000,-15.000,-20.000,"), std::string::npos) << rows[4];
  for (const auto& row : rows) EXPECT_EQ(splitComma(row).size(), 26U) << row;
  // a row without a known dummy load is refused
  all[0].dummyLoad = "";
  EXPECT_THROW(formatChainTimingCsv(all, 10), Error);
  all[0].dummyLoad = "fanouts";
  EXPECT_THROW(formatChainTimingCsv(all, 10), Error);
}

// BENCH
namespace {

std::map<std::string, double> benchValues() {
  std::map<std::string, double> values{{"delay_rise_l1", 804.9e-12}, {"delay_fall_l2", 785.96e-12}};
  for (int net = 3; net <= 7; ++net) {
    bool fallsAfterRise = net % 2 == 1;
    values[fmt::format("slew_rise_n{}", net)] = fallsAfterRise ? 200e-12 : 125.8e-12;
    values[fmt::format("slew_fall_n{}", net)] = fallsAfterRise ? 125.8e-12 : 200e-12;
  }
  return values;
}

ChainSlews runSlews() {
  ChainSlews slews;
  slews.rise = {200.7e-12, 126.6e-12, 200.7e-12, 126.5e-12, 200.7e-12};
  slews.fall = {126.4e-12, 200.8e-12, 126.6e-12, 200.6e-12, 126.4e-12};
  return slews;
}

}  // namespace

TEST(ChainBench, RunAgainstBench) {
  EXPECT_EQ(chainBenchMeasures().size(), 12U);
  auto result = compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), benchValues(), 2);
  ASSERT_EQ(result.size(), 12U);
  EXPECT_EQ(result[0].quantity, "delay_rise");
  EXPECT_EQ(result[3].quantity, "slew_rise_n4");
  EXPECT_NEAR(result[3].errorPct, (126.6 - 125.8) / 125.8 * 100, 1e-9);
  for (const auto& entry : result) EXPECT_TRUE(entry.pass) << entry.quantity;
}

TEST(ChainBench, JustPastTwoPercentInBothSigns) {
  auto values = benchValues();
  values["delay_rise_l1"] = 805.65e-12 / 1.0201;
  EXPECT_FALSE(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), values, 2)[0].pass);
  values["delay_rise_l1"] = 805.65e-12 / 1.0199;
  EXPECT_TRUE(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), values, 2)[0].pass);
  values["delay_rise_l1"] = 805.65e-12 / 0.9799;
  EXPECT_FALSE(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), values, 2)[0].pass);
  values["delay_rise_l1"] = 805.65e-12 / 0.9801;
  EXPECT_TRUE(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), values, 2)[0].pass);
}

TEST(ChainBench, SwappedEdgeFails) {
  // transitions of the falling launch held against those of the rising one
  auto slews = runSlews();
  std::swap(slews.rise, slews.fall);
  auto result = compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, slews, benchValues(), 2);
  for (std::size_t k = 2; k < result.size(); ++k) EXPECT_FALSE(result[k].pass) << result[k].quantity;
}

TEST(ChainBench, MissingOrBadBenchValueFails) {
  auto missing = benchValues();
  missing.erase("slew_fall_n6");
  EXPECT_THROW(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), missing, 2), Error);
  auto negative = benchValues();
  negative["delay_fall_l2"] = -1e-12;
  EXPECT_THROW(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, runSlews(), negative, 2), Error);
  auto shortRun = runSlews();
  shortRun.rise.pop_back();
  EXPECT_THROW(compareChainBench(ChainDelays{805.65e-12, 786.2e-12}, shortRun, benchValues(), 2), Error);
}

TEST(ChainBench, BenchDeckMeasuresEveryName) {
  auto deck = readFile(fs::path(ROVIT_CASES_DIR) / "chain_slews_nand3_tt_1p20V_25C.sp");
  for (const auto& name : chainBenchMeasures())
    EXPECT_NE(deck.find("meas tran " + name + " "), std::string::npos) << name;
}
