#include <cmath>
#include <filesystem>
#include <map>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/waveform_deck.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

DeckContext context() {
  DeckContext context;
  context.corner = {"ss_1p08V_m40C", "ss", 1.08, -40};
  context.header.timeUnit = "1ns";
  context.header.capacitiveLoadScale = 1;
  context.header.capacitiveLoadUnit = "pf";
  context.header.slewDerate = 1;
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-45";
  context.waveformTemplate = readFile(fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks" / "waveform.sp");
  return context;
}

WaveformDeckRequest request() {
  WaveformDeckRequest request;
  request.driver = "sg13g2_inv_1";
  request.ports = {"Y", "A", "VDD", "VSS"};
  request.slew = 0.0966;
  request.copies = {{true, 0.0145}, {false, 0.0185}};
  return request;
}

std::size_t count(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

// Measures of a copy: an RC edge of time constant tau from start, at the deck's levels
std::map<std::string, double> rcMeasures(std::size_t copy, double start, double tau, double settle) {
  std::map<std::string, double> values;
  const auto& shares = waveformFineShares();
  for (std::size_t k = 0; k < shares.size(); ++k) {
    double level = kWaveformCutLow + shares[k] * (kWaveformCutHigh - kWaveformCutLow);
    values[fmt::format("edge{}_s{}", copy, k)] = start - tau * std::log(1 - level);
  }
  values[fmt::format("settle{}", copy)] = settle;
  return values;
}

}  // namespace

TEST(WaveformDeck, OneDriverChainPerCopyWithItsLoad) {
  auto deck = buildWaveformDeck(context(), request());
  EXPECT_NE(deck.text.find("Xshape0a s0a in vdd 0 sg13g2_inv_1\n"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("Xshape0b s0b s0a vdd 0 sg13g2_inv_1\n"), std::string::npos);
  EXPECT_NE(deck.text.find("Xdriver0 y0 s0b vdd 0 sg13g2_inv_1\n"), std::string::npos);
  EXPECT_NE(deck.text.find("Cload0 y0 0 1.45e-14\n"), std::string::npos);
  EXPECT_NE(deck.text.find("Cload1 y1 0 1.85e-14\n"), std::string::npos);
  EXPECT_NE(deck.text.find(".include mos_ss.lib\n.include sg13g2_stdcell.spice\n.temp -40\n.param vdd=1.08\n"),
            std::string::npos);
  EXPECT_EQ(deck.text.find("{{"), std::string::npos);
  EXPECT_EQ(deck.expected.size(), 2 * (waveformFineShares().size() + 3));
  for (const auto& name : deck.expected) EXPECT_EQ(count(deck.text, "meas tran " + name + " "), 1U) << name;
}

TEST(WaveformDeck, RisingCopyIsMeasuredOnTheSecondEdgeAndFallingOnTheFirst) {
  auto deck = buildWaveformDeck(context(), request());
  // the falling copy from the first edge at 50 ps, the rising one from the second
  EXPECT_NE(deck.text.find("meas tran middle1 when v(y1)=0.54 td=5e-11 fall=1\n"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("meas tran start1 when v(y1)=1.07946 fall=LAST from=5e-11 to=$&middle1\n"),
            std::string::npos);
  auto middle = deck.text.find("meas tran middle0 ");
  auto line = deck.text.substr(middle, deck.text.find('\n', middle) - middle);
  EXPECT_NE(line.find(" rise=1"), std::string::npos);
  double second = std::stod(line.substr(line.find("td=") + 3));
  EXPECT_GT(second, 12 * 0.0966e-9);
  EXPECT_NE(deck.text.find(fmt::format("meas tran start0 when v(y0)=0.00054 rise=LAST from={:.12g} to=$&middle0\n", second)),
            std::string::npos);

  // every level from two steps before the start: the low cut of a rising edge, and of a
  // falling one counted from the supply
  EXPECT_NE(deck.text.find("let after0 = start0 - "), std::string::npos);
  EXPECT_NE(deck.text.find("meas tran edge0_s0 when v(y0)=0.00108 td=$&after0 rise=1\n"), std::string::npos);
  EXPECT_NE(deck.text.find("meas tran edge1_s0 when v(y1)=1.07892 td=$&after1 fall=1\n"), std::string::npos);

  // both copies must sit at the low rail before the second edge
  EXPECT_NE(deck.text.find(fmt::format("meas tran settle0 find v(y0) at={:.12g}", second)), std::string::npos);
  EXPECT_NE(deck.text.find(fmt::format("meas tran settle1 find v(y1) at={:.12g}", second)), std::string::npos);
}

// Paced as the arc decks are, with the maximum step at a fortieth of the slew and at most sixteen
// times the 2 ps step (design review N22)
TEST(WaveformDeck, PacedWithTheMaximumStepBySlew) {
  auto tranOf = [](double slew) {
    auto paced = request();
    paced.slew = slew;
    auto text = buildWaveformDeck(context(), paced).text;
    EXPECT_NE(text.find(std::string(kPacedOptions) + "\n"), std::string::npos) << text;
    auto at = text.find("\ntran ");
    return text.substr(at + 1, text.find('\n', at + 1) - at - 1);
  };
  EXPECT_EQ(tranOf(0.0966).substr(0, 8), "tran 2e-");
  EXPECT_NE(tranOf(0.0966).find(" 0 2.415e-12"), std::string::npos) << tranOf(0.0966);
  EXPECT_NE(tranOf(2.5074).find(" 0 3.2e-11"), std::string::npos) << tranOf(2.5074);
  auto fastest = tranOf(0.0186);
  EXPECT_EQ(fastest.substr(0, 14), "tran 4.65e-13 ");
  EXPECT_NE(fastest.find(" 0 4.65e-13"), std::string::npos) << fastest;
}

TEST(WaveformDeck, ARetryDoublesTheWindow) {
  auto first = request();
  auto retry = request();
  retry.attempt = 1;
  auto tdOf = [](const std::string& text) {
    auto at = text.find("meas tran middle0 ");
    return std::stod(text.substr(text.find("td=", at) + 3));
  };
  double lead = 50e-12;
  // each second edge lies a quarter step past a whole step of 2 ps from the end of the 20 ps ramp
  double once = tdOf(buildWaveformDeck(context(), first).text) - lead;
  double twice = tdOf(buildWaveformDeck(context(), retry).text) - lead;
  EXPECT_NEAR(twice, 2 * once, 2 * 2e-12);
  for (double gap : {once, twice}) {
    double steps = (gap - 20e-12) / 2e-12;
    EXPECT_NEAR(steps - std::floor(steps), 0.25, 1e-6);
  }
}

TEST(WaveformDeck, RefusesBadRequests) {
  auto bad = request();
  bad.copies.clear();
  EXPECT_THROW(buildWaveformDeck(context(), bad), Error);
  bad = request();
  bad.slew = 0;
  EXPECT_THROW(buildWaveformDeck(context(), bad), Error);
  bad = request();
  bad.ports = {"Y", "A", "B", "VDD", "VSS"};
  EXPECT_THROW(buildWaveformDeck(context(), bad), Error);
}

TEST(WaveformCopy, ReadsAnRcEdgeBackAtTheShares) {
  auto values = rcMeasures(0, 1e-9, 20e-12, 0.001);
  auto edge = readWaveformCopy(context(), request(), 0, values);
  // by hand, share 0.5 of the cut edge lies at level 0.5 and 20 ps ln(0.999 / 0.5) after the low cut
  EXPECT_NEAR(edge.at(0.5), 20e-12 * std::log(0.999 / 0.5), 1e-18);
  EXPECT_DOUBLE_EQ(edge.times.front(), 0);
}

TEST(WaveformCopy, UnsettledOrMissingFails) {
  auto values = rcMeasures(1, 1e-10, 20e-12, 0.0108 * 1.08 / 1.08);
  EXPECT_NO_THROW(readWaveformCopy(context(), request(), 1, rcMeasures(1, 1e-10, 20e-12, 0.0107)));
  EXPECT_THROW(readWaveformCopy(context(), request(), 1, rcMeasures(1, 1e-10, 20e-12, 0.0109)), Error);
  EXPECT_THROW(readWaveformCopy(context(), request(), 1, rcMeasures(1, 1e-10, 20e-12, -0.0109)), Error);
  values = rcMeasures(1, 1e-10, 20e-12, 0);
  values.erase("edge1_s40");
  EXPECT_THROW(readWaveformCopy(context(), request(), 1, values), Error);
  // times out of order are refused by the normalisation
  values = rcMeasures(1, 1e-10, 20e-12, 0);
  std::swap(values["edge1_s3"], values["edge1_s4"]);
  EXPECT_THROW(readWaveformCopy(context(), request(), 1, values), Error);
}
