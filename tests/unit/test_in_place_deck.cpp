#include <gtest/gtest.h>

#include "test_support.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "deck/arc_deck.hpp"
#include "deck/chain_deck.hpp"
#include "deck/in_place_deck.hpp"

namespace fs = std::filesystem;
using rovit::ArcPlaceRequest;
using rovit::PinPlaceRequest;
using rovit::PlaceCell;
using rovit::PlaceContext;
using rovit::SideState;

namespace {

// the chain's wire beside the pin, 0_1k at fanout four
constexpr double kWire = 0.00305275;

std::string deckText(const std::string& name) {
  return rovit::readFile(fs::path(ROVIT_CASES_DIR) / ".." / ".." / "decks" / name);
}

PlaceContext context(double derate = 1) {
  PlaceContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header = rovit::test::kitLikeHeader(derate);
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-45";
  context.pinTemplate = deckText("pin_in_place.sp");
  context.arcTemplate = deckText("arc_in_place.sp");
  return context;
}

const rovit::StudyCell& a21oi() {
  static const rovit::StudyCell cell{"sg13g2_a21oi_1", "Y", "!((A1*A2)+B1)", "study", 1, true, "A1", 175, 174};
  return cell;
}

const rovit::StudyCell& and2() {
  static const rovit::StudyCell cell{"sg13g2_and2_1", "X", "A*B", "mapping", 1, true, "", 0, 0};
  return cell;
}

// A1 of a21oi with A2 high and B1 low: the output falls on a rising pin
PlaceCell a21oiA1() {
  SideState state;
  state.values = {{"A2", true}, {"B1", false}};
  state.sense = rovit::Sense::Negative;
  state.when = "A2&!B1";
  state.label = "A2_1_B1_0";
  return {&a21oi(), {"Y", "A1", "A2", "B1", "VDD", "VSS"}, "A1", state};
}

// B of and2 with A high: the output follows the pin
PlaceCell and2B() {
  SideState state;
  state.values = {{"A", true}};
  state.sense = rovit::Sense::Positive;
  state.when = "A";
  state.label = "A_1";
  return {&and2(), {"A", "B", "VDD", "VSS", "X"}, "B", state};
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::size_t start = 0;
  while (start <= text.size()) {
    auto end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    out.push_back(text.substr(start, end - start));
    start = end + 1;
  }
  return out;
}

bool hasLine(const std::string& text, const std::string& line) {
  for (const auto& entry : lines(text))
    if (entry == line) return true;
  return false;
}

bool hasLineStarting(const std::string& text, const std::string& start) {
  for (const auto& entry : lines(text))
    if (entry.rfind(start, 0) == 0) return true;
  return false;
}

std::map<std::string, double> settledPinValues(bool outputHighAfterFall, bool withOutput) {
  std::map<std::string, double> values{{"delay_fall", 27.9e-12}, {"slew_fall", 15.2e-12}, {"pin_end_fall", 0.001},
                                       {"delay_rise", 27.5e-12}, {"slew_rise", 18.4e-12}, {"pin_end_rise", 1.199}};
  if (withOutput) {
    values["out_end_fall"] = outputHighAfterFall ? 1.2 : 0;
    values["out_end_rise"] = outputHighAfterFall ? 0 : 1.2;
  }
  return values;
}

std::map<std::string, double> settledArcValues(bool outputHighAfterFall) {
  return {{"pin_slew_fall", 300e-12},  {"delay_fall", 150e-12},     {"out_slew_fall", 120e-12},
          {"pin_end_fall", 0.0},       {"out_end_fall", outputHighAfterFall ? 1.2 : 0.0},
          {"pin_slew_rise", 310e-12},  {"delay_rise", 250e-12},     {"out_slew_rise", 230e-12},
          {"pin_end_rise", 1.2},       {"out_end_rise", outputHighAfterFall ? 0.0 : 1.2}};
}

}  // namespace

// CONNECTIONS
TEST(InPlaceDeck, SideInputsTiedToTheirState) {
  EXPECT_EQ(rovit::placeConnections(a21oiA1()), "out pin vdd 0 vdd 0");
  EXPECT_EQ(rovit::placeConnections(and2B()), "vdd pin vdd 0 out");

  auto flipped = a21oiA1();
  flipped.state.values = {{"A2", false}, {"B1", true}};
  EXPECT_EQ(rovit::placeConnections(flipped), "out pin 0 vdd vdd 0");

  auto lacking = a21oiA1();
  lacking.state.values.erase("B1");
  EXPECT_THROW(rovit::placeConnections(lacking), rovit::Error);
}

// PIN DECK
TEST(InPlaceDeck, RealPinRunDrivesTheCellWithItsLoad) {
  PinPlaceRequest request;
  request.target = a21oiA1();
  request.outputLoad = 0.0142749;
  request.wire = kWire;
  auto deck = rovit::buildPinPlaceDeck(context(), request);

  EXPECT_TRUE(hasLine(deck.text, "* rovit pin in place sg13g2_a21oi_1 A1 A2_1_B1_0 run a at tt_1p20V_25C"));
  EXPECT_TRUE(hasLine(deck.text, "* models 0123abcd ngspice ngspice-45"));
  EXPECT_TRUE(hasLine(deck.text, ".include mos_tt.lib"));
  EXPECT_TRUE(hasLine(deck.text, ".temp 25"));
  EXPECT_TRUE(hasLine(deck.text, ".param vdd=1.2"));
  EXPECT_TRUE(hasLine(deck.text, "Xdriver pin shape2 vdd 0 sg13g2_inv_1"));
  EXPECT_TRUE(hasLine(deck.text, "Xdut out pin vdd 0 vdd 0 sg13g2_a21oi_1"));
  EXPECT_TRUE(hasLine(deck.text, "Cout out 0 1.42749e-14"));
  EXPECT_FALSE(hasLineStarting(deck.text, "Cpin"));
  EXPECT_NEAR(rovit::wireCapacitance(context().header, "0_1k", 4), kWire, 1e-12);
  EXPECT_NE(deck.text.find("\nCout out 0 1.42749e-14\nCwire pin 0 3.05275e-15\n"), std::string::npos) << deck.text;
  EXPECT_TRUE(hasLine(deck.text, "meas tran delay_fall trig v(shape2) val=0.6 rise=1 targ v(pin) val=0.6 fall=1"));
  EXPECT_TRUE(hasLineStarting(deck.text, "meas tran delay_rise trig v(shape2) val=0.6 td="));
  EXPECT_NE(deck.text.find(" fall=1 targ v(pin) val=0.6 td="), std::string::npos);
  EXPECT_TRUE(hasLine(deck.text, "meas tran slew_fall trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1"));
  EXPECT_TRUE(hasLineStarting(deck.text, "meas tran slew_rise trig v(pin) val=0.24 td="));
  EXPECT_NE(deck.text.find(" rise=1 targ v(pin) val=0.96 td="), std::string::npos);
  EXPECT_TRUE(hasLineStarting(deck.text, "meas tran out_end_fall find v(out) at="));
  EXPECT_TRUE(hasLineStarting(deck.text, "Vramp ramp 0 pwl(0 0 1e-10 0 1.4e-10 1.2 "));
  EXPECT_EQ(deck.expected,
            (std::vector<std::string>{"delay_fall", "slew_fall", "pin_end_fall", "delay_rise", "slew_rise",
                                      "pin_end_rise", "out_end_fall", "out_end_rise"}));

  request.wire = 0;
  EXPECT_THROW(rovit::buildPinPlaceDeck(context(), request), rovit::Error);
}

TEST(InPlaceDeck, LumpedRunHoldsOnlyTheWrittenCapacitance) {
  PinPlaceRequest request;
  request.target = a21oiA1();
  request.lumped = true;
  request.capacitance = 0.00356875;
  request.wire = kWire;
  auto deck = rovit::buildPinPlaceDeck(context(), request);

  EXPECT_TRUE(hasLine(deck.text, "* rovit pin in place sg13g2_a21oi_1 A1 A2_1_B1_0 run b at tt_1p20V_25C"));
  EXPECT_TRUE(hasLine(deck.text, "Cpin pin 0 3.56875e-15"));
  EXPECT_NE(deck.text.find("\nCpin pin 0 3.56875e-15\nCwire pin 0 3.05275e-15\n"), std::string::npos) << deck.text;
  EXPECT_FALSE(hasLineStarting(deck.text, "Xdut"));
  EXPECT_FALSE(hasLineStarting(deck.text, "Cout"));
  EXPECT_EQ(deck.expected, (std::vector<std::string>{"delay_fall", "slew_fall", "pin_end_fall", "delay_rise",
                                                      "slew_rise", "pin_end_rise"}));

  request.capacitance = 0;
  EXPECT_THROW(rovit::buildPinPlaceDeck(context(), request), rovit::Error);
  request.capacitance = 0.00356875;
  request.wire = 0;
  EXPECT_THROW(rovit::buildPinPlaceDeck(context(), request), rovit::Error);
}

TEST(InPlaceDeck, PinWindowsDoubleWithTheAttempt) {
  PinPlaceRequest request;
  request.target = a21oiA1();
  request.outputLoad = 0.015;
  request.wire = kWire;
  auto first = rovit::buildPinPlaceDeck(context(), request);
  request.attempt = 1;
  auto second = rovit::buildPinPlaceDeck(context(), request);
  EXPECT_NE(first.text, second.text);

  auto stopOf = [](const std::string& text) {
    auto start = text.find("\ntran ") + 6;
    auto fields = rovit::splitWhitespace(text.substr(start, text.find('\n', start) - start));
    return rovit::parseNumber(fields.at(1), "stop");
  };
  // two windows and twice the 100 ps lead, to a step
  EXPECT_NEAR(stopOf(second.text) - 200e-12, 2 * (stopOf(first.text) - 200e-12), 1e-12);
}

TEST(InPlaceDeck, PinTemplateFieldsMustMatch) {
  PinPlaceRequest request;
  request.target = a21oiA1();
  request.outputLoad = 0.015;
  request.wire = kWire;
  ASSERT_NO_THROW(rovit::buildPinPlaceDeck(context(), request));
  auto extra = context();
  extra.pinTemplate += "* {{slew}}\n";
  EXPECT_THROW(rovit::buildPinPlaceDeck(extra, request), rovit::Error);
  auto lacking = context();
  lacking.pinTemplate.erase(lacking.pinTemplate.find("{{measures}}"), 12);
  EXPECT_THROW(rovit::buildPinPlaceDeck(lacking, request), rovit::Error);
}

// PIN RESULTS
TEST(InPlaceDeck, ReadsDriverDelaysByPinEdge) {
  PinPlaceRequest request;
  request.target = a21oiA1();
  request.outputLoad = 0.015;
  auto edges = rovit::readPinPlace(context(), request, settledPinValues(true, true));
  EXPECT_DOUBLE_EQ(edges.rise.delay, 27.5e-12);
  EXPECT_DOUBLE_EQ(edges.fall.delay, 27.9e-12);
  EXPECT_DOUBLE_EQ(edges.rise.slew, 18.4e-12);
  EXPECT_DOUBLE_EQ(edges.fall.slew, 15.2e-12);
  EXPECT_DOUBLE_EQ(edges.of("rise").slew, 18.4e-12);
  EXPECT_THROW(edges.of("up"), rovit::Error);

  request.lumped = true;
  request.capacitance = 0.003;
  EXPECT_NO_THROW(rovit::readPinPlace(context(), request, settledPinValues(true, false)));
}

TEST(InPlaceDeck, UnsettledMissingOrNegativePinResultsFail) {
  PinPlaceRequest request;
  request.target = a21oiA1();
  request.outputLoad = 0.015;

  // the output rails of the other sense: the side state did not hold
  EXPECT_THROW(rovit::readPinPlace(context(), request, settledPinValues(false, true)), rovit::Error);

  auto unsettled = settledPinValues(true, true);
  unsettled["pin_end_rise"] = 1.18;
  EXPECT_THROW(rovit::readPinPlace(context(), request, unsettled), rovit::Error);
  auto missing = settledPinValues(true, true);
  missing.erase("delay_rise");
  EXPECT_THROW(rovit::readPinPlace(context(), request, missing), rovit::Error);
  auto noOutput = settledPinValues(true, false);
  EXPECT_THROW(rovit::readPinPlace(context(), request, noOutput), rovit::Error);
  auto negative = settledPinValues(true, true);
  negative["delay_fall"] = -1e-12;
  EXPECT_THROW(rovit::readPinPlace(context(), request, negative), rovit::Error);
  auto noSlew = settledPinValues(true, true);
  noSlew.erase("slew_rise");
  EXPECT_THROW(rovit::readPinPlace(context(), request, noSlew), rovit::Error);
  auto zeroSlew = settledPinValues(true, true);
  zeroSlew["slew_fall"] = 0;
  EXPECT_THROW(rovit::readPinPlace(context(), request, zeroSlew), rovit::Error);
}

// xor2 A drives its output the same way with B low and the other way with B high, so the rails
// that each state's runs must settle on are swapped
TEST(InPlaceDeck, EachXor2StateSettlesOnItsOwnRails) {
  static const rovit::StudyCell xor2{"sg13g2_xor2_1", "X", "(A^B)", "study", 1, true, "A", 292, 176};
  SideState low;
  low.values = {{"B", false}};
  low.sense = rovit::Sense::Positive;
  low.when = "!B";
  low.label = "B_0";
  SideState high = low;
  high.values = {{"B", true}};
  high.sense = rovit::Sense::Negative;
  high.when = "B";
  high.label = "B_1";
  EXPECT_FALSE(rovit::outputHighAfterPinFall(low));
  EXPECT_TRUE(rovit::outputHighAfterPinFall(high));

  for (const auto& state : {low, high}) {
    bool outputHigh = state.sense == rovit::Sense::Negative;
    PinPlaceRequest pin;
    pin.target = {&xor2, {"A", "B", "VDD", "VSS", "X"}, "A", state};
    pin.outputLoad = 0.012;
    EXPECT_NO_THROW(rovit::readPinPlace(context(), pin, settledPinValues(outputHigh, true))) << state.label;
    EXPECT_THROW(rovit::readPinPlace(context(), pin, settledPinValues(!outputHigh, true)), rovit::Error) << state.label;

    ArcPlaceRequest arc;
    arc.target = pin.target;
    arc.driverLoad = 0.02;
    arc.load = 0.0234;
    arc.slew = 0.3;
    EXPECT_NO_THROW(rovit::readArcPlace(context(), arc, settledArcValues(outputHigh))) << state.label;
    EXPECT_THROW(rovit::readArcPlace(context(), arc, settledArcValues(!outputHigh)), rovit::Error) << state.label;
  }
}

// ARC DECK
TEST(InPlaceDeck, ArcDeckOfAnInvertingArc) {
  ArcPlaceRequest request;
  request.target = a21oiA1();
  request.driverLoad = 0.04;
  request.load = 0.0234;
  request.slew = 0.2517;
  auto deck = rovit::buildArcPlaceDeck(context(), request);

  EXPECT_TRUE(hasLine(deck.text, "* rovit arc in place sg13g2_a21oi_1 A1 A2_1_B1_0 driver load 0.04 pF at tt_1p20V_25C"));
  EXPECT_TRUE(hasLine(deck.text, "Cdriver pin 0 4e-14"));
  EXPECT_TRUE(hasLine(deck.text, "Xdut out pin vdd 0 vdd 0 sg13g2_a21oi_1"));
  EXPECT_TRUE(hasLine(deck.text, "Cload out 0 2.34e-14"));
  EXPECT_TRUE(hasLine(deck.text, "meas tran pin_slew_fall trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1"));
  EXPECT_TRUE(hasLine(deck.text, "meas tran delay_fall trig v(pin) val=0.6 fall=1 targ v(out) val=0.6 rise=1"));
  EXPECT_TRUE(hasLine(deck.text, "meas tran out_slew_fall trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1"));
  EXPECT_TRUE(hasLineStarting(deck.text, "meas tran delay_rise trig v(pin) val=0.6 td="));
  EXPECT_NE(deck.text.find(" rise=1 targ v(out) val=0.6 td="), std::string::npos);
  EXPECT_TRUE(hasLineStarting(deck.text, "meas tran out_slew_rise trig v(out) val=0.96 td="));
  EXPECT_EQ(deck.expected.size(), 10U);
}

TEST(InPlaceDeck, ArcDeckOfAFollowingArc) {
  ArcPlaceRequest request;
  request.target = and2B();
  request.driverLoad = 0.1;
  request.load = 0.008;
  request.slew = 0.5;
  auto deck = rovit::buildArcPlaceDeck(context(), request);

  EXPECT_TRUE(hasLine(deck.text, "Xdut vdd pin vdd 0 out sg13g2_and2_1"));
  EXPECT_TRUE(hasLine(deck.text, "Cdriver pin 0 1e-13"));
  EXPECT_TRUE(hasLine(deck.text, "Cload out 0 8e-15"));
  EXPECT_TRUE(hasLine(deck.text, "meas tran delay_fall trig v(pin) val=0.6 fall=1 targ v(out) val=0.6 fall=1"));
  EXPECT_TRUE(hasLine(deck.text, "meas tran out_slew_fall trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1"));
  EXPECT_TRUE(hasLineStarting(deck.text, "meas tran out_slew_rise trig v(out) val=0.24 td="));

  request.load = 0;
  EXPECT_THROW(rovit::buildArcPlaceDeck(context(), request), rovit::Error);
}

TEST(InPlaceDeck, ArcStepFollowsTheSlew) {
  ArcPlaceRequest request;
  request.target = a21oiA1();
  request.driverLoad = 0.5;
  request.load = 0.0234;
  auto stepOf = [&](double slew) {
    request.slew = slew;
    auto text = rovit::buildArcPlaceDeck(context(), request).text;
    auto start = text.find("\ntran ") + 6;
    return rovit::parseNumber(rovit::splitWhitespace(text.substr(start, 40)).at(0), "step");
  };
  // the paced maximum step: a hundredth of the slew, or a fiftieth of the output's estimate of
  // 0.75 * 10 kohm * 28.4 fF, times kPacedStepFactor (design review N19)
  EXPECT_NEAR(stepOf(0.1), 1e-12 * rovit::kPacedStepFactor, 1e-18);
  EXPECT_NEAR(stepOf(2.5), 0.75 * 10e3 * 28.4e-15 / 50 * rovit::kPacedStepFactor, 1e-18);
}

TEST(InPlaceDeck, BothDecksRunPaced) {
  ArcPlaceRequest arc;
  arc.target = a21oiA1();
  arc.driverLoad = 0.5;
  arc.load = 0.0234;
  arc.slew = 0.1;
  PinPlaceRequest pin;
  pin.target = a21oiA1();
  pin.outputLoad = 0.015;
  pin.wire = kWire;
  for (const auto& text : {rovit::buildArcPlaceDeck(context(), arc).text, rovit::buildPinPlaceDeck(context(), pin).text}) {
    EXPECT_NE(text.find(std::string("\n") + rovit::kPacedOptions + "\n"), std::string::npos) << text;
    EXPECT_LT(text.find(rovit::kPacedOptions), text.find("\ntran ")) << text;
  }
  // the pin deck's maximum step is kPacedStepFactor times its fixed 0.2 ps
  auto text = rovit::buildPinPlaceDeck(context(), pin).text;
  auto start = text.find("\ntran ") + 6;
  EXPECT_NEAR(rovit::parseNumber(rovit::splitWhitespace(text.substr(start, 40)).at(0), "step"),
              0.2e-12 * rovit::kPacedStepFactor, 1e-20);
}

// ARC RESULTS
TEST(InPlaceDeck, ReadsArcInLibraryUnits) {
  ArcPlaceRequest request;
  request.target = a21oiA1();
  request.driverLoad = 0.04;
  request.load = 0.0234;
  request.slew = 0.3;
  auto arc = rovit::readArcPlace(context(), request, settledArcValues(true));
  EXPECT_DOUBLE_EQ(arc.fall.pinSlew, 0.3);
  EXPECT_DOUBLE_EQ(arc.fall.delay, 0.15);
  EXPECT_DOUBLE_EQ(arc.fall.transition, 0.12);
  EXPECT_DOUBLE_EQ(arc.of("rise").pinSlew, 0.31);
  EXPECT_DOUBLE_EQ(arc.of("rise").delay, 0.25);
  EXPECT_DOUBLE_EQ(arc.of("rise").transition, 0.23);
  EXPECT_THROW(arc.of("up"), rovit::Error);

  // a library whose slews are derated by half holds twice the measured 20-80% time
  auto derated = rovit::readArcPlace(context(0.5), request, settledArcValues(true));
  EXPECT_DOUBLE_EQ(derated.fall.pinSlew, 0.6);
  EXPECT_DOUBLE_EQ(derated.fall.transition, 0.24);
  EXPECT_DOUBLE_EQ(derated.fall.delay, 0.15);
}

TEST(InPlaceDeck, UnsettledMissingOrGarbledArcResultsFail) {
  ArcPlaceRequest request;
  request.target = a21oiA1();
  request.driverLoad = 0.04;
  request.load = 0.0234;
  request.slew = 0.3;
  EXPECT_THROW(rovit::readArcPlace(context(), request, settledArcValues(false)), rovit::Error);
  for (const char* name : {"pin_slew_rise", "delay_fall", "out_slew_rise", "out_end_fall"}) {
    auto missing = settledArcValues(true);
    missing.erase(name);
    EXPECT_THROW(rovit::readArcPlace(context(), request, missing), rovit::Error) << name;
  }
  auto unsettled = settledArcValues(true);
  unsettled["out_end_rise"] = 0.05;
  EXPECT_THROW(rovit::readArcPlace(context(), request, unsettled), rovit::Error);
  auto negative = settledArcValues(true);
  negative["out_slew_fall"] = -120e-12;
  EXPECT_THROW(rovit::readArcPlace(context(), request, negative), rovit::Error);
}
