#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <string>

#include "common/error.hpp"
#include "deck/chain_deck.hpp"
#include "deck/pin_fit_deck.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "test_support.hpp"

namespace fs = std::filesystem;

namespace {

const rovit::StudyCell& nand2() {
  static const rovit::StudyCell cell{"sg13g2_nand2_1", "Y", "!(A*B)", "mapping", 1, true, "", 0, 0};
  return cell;
}

rovit::DeckContext fitContext() {
  rovit::DeckContext context;
  context.corner = {"tt_1p20V_25C", "tt", 1.2, 25};
  context.header = rovit::test::kitLikeHeader();
  context.digest = "0123abcd";
  context.ngspiceVersion = "ngspice-45";
  context.pinFitTemplate = rovit::test::deckTemplate("pin_fit.sp");
  return context;
}

rovit::PinFitDeckRequest nand2Request() {
  rovit::PinFitDeckRequest request;
  request.cell = &nand2();
  request.ports = {"A", "B", "VDD", "VSS", "Y"};
  request.pin = "A";
  request.state.label = "B_1";
  request.state.values = {{"B", true}};
  request.state.sense = rovit::Sense::Negative;
  request.outputLoad = 0.0134;
  request.wire = 0.00305275;   // the chain's wire, 0_1k at fanout four
  request.ladder = {0.0018, 0.0021, 0.0024, 0.0027, 0.0030, 0.0033, 0.0036, 0.0040};
  return request;
}

std::size_t count(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

// What a run of nand2Request prints: the real pin, every capacitor and the last copy settled,
// delays, slews and path delays growing with the capacitance
std::map<std::string, double> settledValues(const rovit::PinFitDeckRequest& request) {
  std::map<std::string, double> values{{"pin_end_fall", 0.001}, {"pin_end_rise", 1.199}, {"out_end_fall", 1.2},
                                       {"out_end_rise", 0.0},   {"last_end_fall", 0.0},  {"last_end_rise", 1.2},
                                       {"copy_end_fall", 1.2},  {"copy_end_rise", 0.0}};
  for (std::size_t k = 0; k <= request.ladder.size(); ++k)
    for (const std::string edge : {"rise", "fall"}) {
      values["delay_" + edge + "_" + std::to_string(k)] = (20 + k) * 1e-12;
      values["slew_" + edge + "_" + std::to_string(k)] = (15 + 2 * k) * 1e-12;
      values["path_" + edge + "_" + std::to_string(k)] = (40 + 3 * k) * 1e-12;
    }
  return values;
}

}  // namespace

TEST(PinFitDeck, OneBranchPerCapacitorBesideTheRealPin) {
  auto request = nand2Request();
  auto deck = rovit::buildPinFitDeck(fitContext(), request);
  EXPECT_EQ(count(deck.text, " sg13g2_inv_1\n"), 3 * (request.ladder.size() + 1));
  EXPECT_NE(deck.text.find("Xdut a b vdd 0 y sg13g2_nand2_1\n"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("Vb b 0 {vdd}\n"), std::string::npos);
  EXPECT_NE(deck.text.find("Cout y 0 1.34e-14\n"), std::string::npos);
  EXPECT_NE(deck.text.find("C_1 p_1 0 1.8e-15\n"), std::string::npos);
  EXPECT_NE(deck.text.find("C_8 p_8 0 4e-15\n"), std::string::npos);
  EXPECT_EQ(deck.text.find("C_9 "), std::string::npos);

  // the wire on every driven net
  EXPECT_NE(deck.text.find("Xdrv_0 a s2_0 vdd 0 sg13g2_inv_1\nCwire_0 a 0 3.05275e-15\n"), std::string::npos);
  EXPECT_NE(deck.text.find("C_1 p_1 0 1.8e-15\nCwire_1 p_1 0 3.05275e-15\n"), std::string::npos);
  EXPECT_NE(deck.text.find("C_8 p_8 0 4e-15\nCwire_8 p_8 0 3.05275e-15\n"), std::string::npos);
  EXPECT_EQ(count(deck.text, "\nCwire_"), request.ladder.size() + 1);

  // a copy of the cell behind every capacitor, in the same side state and with the same load
  EXPECT_NE(deck.text.find("\nE_1 q_1 0 p_1 0 1\nXcopy_1 q_1 b vdd 0 o_1 sg13g2_nand2_1\nCout_1 o_1 0 1.34e-14\n"),
            std::string::npos);
  EXPECT_NE(deck.text.find("\nE_8 q_8 0 p_8 0 1\nXcopy_8 q_8 b vdd 0 o_8 sg13g2_nand2_1\nCout_8 o_8 0 1.34e-14\n"),
            std::string::npos);
  EXPECT_EQ(count(deck.text, "\nE_"), request.ladder.size());
  EXPECT_EQ(count(deck.text, "\nXcopy_"), request.ladder.size());
  EXPECT_EQ(count(deck.text, "\nCout_"), request.ladder.size());
  EXPECT_EQ(deck.text.find("Xcopy_0 "), std::string::npos);
  EXPECT_EQ(deck.text.find("Xcopy_9 "), std::string::npos);

  EXPECT_NE(deck.text.find(".options reltol=1e-4 trtol=0.01 abstol=1e-10"), std::string::npos);
  EXPECT_NE(deck.text.find("set num_threads=1"), std::string::npos);
  EXPECT_EQ(deck.text.find("{{"), std::string::npos);
  // six measures per branch and eight settle measures
  EXPECT_EQ(deck.expected.size(), 6 * (request.ladder.size() + 1) + 8);
  EXPECT_NE(deck.text.find("meas tran delay_fall_0 trig v(s2_0) val=0.6 rise=1 targ v(a) val=0.6 fall=1"),
            std::string::npos);
  EXPECT_NE(deck.text.find("meas tran slew_fall_8 trig v(p_8) val=0.96 fall=1 targ v(p_8) val=0.24 fall=1"),
            std::string::npos);

  // path delays to the output of the real cell and of each copy; the nand2 output rises on a falling pin
  EXPECT_NE(deck.text.find("meas tran path_fall_0 trig v(s2_0) val=0.6 rise=1 targ v(y) val=0.6 rise=1\n"),
            std::string::npos);
  EXPECT_NE(deck.text.find("meas tran path_fall_8 trig v(s2_8) val=0.6 rise=1 targ v(o_8) val=0.6 rise=1\n"),
            std::string::npos);
  std::smatch pathRise;
  ASSERT_TRUE(std::regex_search(deck.text, pathRise,
                                std::regex("meas tran path_rise_3 trig v\\(s2_3\\) val=0\\.6 td=([^ ]+) fall=1 "
                                           "targ v\\(o_3\\) td=([^ ]+) val=0\\.6 fall=1\n")));
  EXPECT_EQ(pathRise[1], pathRise[2]);
  EXPECT_NE(deck.text.find("meas tran copy_end_fall find v(o_8) at=" + std::string(pathRise[1]) + "\n"),
            std::string::npos);
  EXPECT_NE(deck.text.find("meas tran copy_end_rise find v(o_8) at="), std::string::npos);
  for (const char* measure : {"path_fall_0", "path_rise_0", "path_fall_8", "path_rise_8", "copy_end_fall",
                              "copy_end_rise"})
    EXPECT_EQ(std::count(deck.expected.begin(), deck.expected.end(), measure), 1) << measure;
}

TEST(PinFitDeck, LongerWindowsOnEachAttempt) {
  auto request = nand2Request();
  auto first = rovit::buildPinFitDeck(fitContext(), request);
  request.attempt = 1;
  auto second = rovit::buildPinFitDeck(fitContext(), request);
  std::smatch a, b;
  std::regex stop("\ntran [^ ]+ ([^ ]+) 0");
  ASSERT_TRUE(std::regex_search(first.text, a, stop));
  ASSERT_TRUE(std::regex_search(second.text, b, stop));
  EXPECT_GT(std::stod(b[1]), 1.9 * std::stod(a[1]));
}

TEST(PinFitDeck, UnusableRequestsFail) {
  auto request = nand2Request();
  ASSERT_NO_THROW(rovit::buildPinFitDeck(fitContext(), request));
  request.cell = nullptr;
  EXPECT_THROW(rovit::buildPinFitDeck(fitContext(), request), rovit::Error);
  request = nand2Request();
  request.outputLoad = 0;
  EXPECT_THROW(rovit::buildPinFitDeck(fitContext(), request), rovit::Error);
  request = nand2Request();
  request.wire = 0;
  EXPECT_THROW(rovit::buildPinFitDeck(fitContext(), request), rovit::Error);
  request = nand2Request();
  request.ladder = {0.002};
  EXPECT_THROW(rovit::buildPinFitDeck(fitContext(), request), rovit::Error);
  request = nand2Request();
  request.ladder = {0.002, 0.003, 0.003};
  EXPECT_THROW(rovit::buildPinFitDeck(fitContext(), request), rovit::Error);
  request = nand2Request();
  request.ladder = {-0.002, 0.003};
  EXPECT_THROW(rovit::buildPinFitDeck(fitContext(), request), rovit::Error);
}

TEST(PinFitDeck, ReadsBranchZeroAsTheRealPinAndTheRestAsTheLadder) {
  auto request = nand2Request();
  auto run = rovit::readPinFitDeck(fitContext(), request, settledValues(request));
  ASSERT_EQ(run.rise.size(), 1U);
  ASSERT_EQ(run.fall.size(), 1U);
  const auto& rise = run.rise.front();
  EXPECT_EQ(rise.state, "B_1");
  EXPECT_DOUBLE_EQ(rise.realDelay, 20e-12);
  EXPECT_DOUBLE_EQ(rise.realSlew, 15e-12);
  EXPECT_DOUBLE_EQ(rise.realPath, 40e-12);
  ASSERT_EQ(rise.ladder.size(), request.ladder.size());
  EXPECT_DOUBLE_EQ(rise.ladder.front().capacitance, 0.0018);
  EXPECT_DOUBLE_EQ(rise.ladder.front().delay, 21e-12);
  EXPECT_DOUBLE_EQ(rise.ladder.front().path, 43e-12);
  EXPECT_DOUBLE_EQ(rise.ladder.back().slew, 31e-12);
  EXPECT_DOUBLE_EQ(rise.ladder.back().path, 64e-12);

  // each edge reads its own path delays
  auto values = settledValues(request);
  values["path_fall_0"] = 41.5e-12;
  values["path_fall_2"] = 47.5e-12;
  run = rovit::readPinFitDeck(fitContext(), request, values);
  EXPECT_DOUBLE_EQ(run.fall.front().realPath, 41.5e-12);
  EXPECT_DOUBLE_EQ(run.fall.front().ladder.at(1).path, 47.5e-12);
  EXPECT_DOUBLE_EQ(run.rise.front().realPath, 40e-12);
  EXPECT_DOUBLE_EQ(run.rise.front().ladder.at(1).path, 46e-12);
}

// A missing or garbled measure fails with the deck named
TEST(PinFitDeck, MissingOrGarbledMeasureNamesTheDeck) {
  auto request = nand2Request();
  const std::string deck = "pin fit deck of sg13g2_nand2_1 A B_1 at tt_1p20V_25C";
  for (const std::string name : {"slew_rise_3", "delay_fall_0", "out_end_rise", "last_end_fall", "path_fall_0",
                                  "path_rise_5", "copy_end_fall", "copy_end_rise"}) {
    auto values = settledValues(request);
    values.erase(name);
    try {
      rovit::readPinFitDeck(fitContext(), request, values);
      FAIL() << "a result without " << name << " was read";
    } catch (const rovit::Error& error) {
      EXPECT_NE(std::string(error.what()).find(deck), std::string::npos) << error.what();
      EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
    }
  }
  for (const std::string name : {"delay_rise_4", "path_rise_0", "path_fall_6"})
    for (double garbled : {std::nan(""), -1e-12, 0.0}) {
      auto values = settledValues(request);
      values[name] = garbled;
      try {
        rovit::readPinFitDeck(fitContext(), request, values);
        FAIL() << name << " of " << garbled << " was read";
      } catch (const rovit::Error& error) {
        EXPECT_NE(std::string(error.what()).find(deck), std::string::npos) << error.what();
      }
    }
}

TEST(PinFitDeck, UnsettledPinOutputOrLadderFails) {
  auto request = nand2Request();
  for (const auto& [name, value] : std::vector<std::pair<std::string, double>>{
           {"pin_end_fall", 0.02}, {"pin_end_rise", 1.18}, {"out_end_fall", 0.0}, {"out_end_rise", 1.2},
           {"last_end_rise", 1.0}, {"copy_end_fall", 1.17}, {"copy_end_rise", 0.02}}) {
    auto values = settledValues(request);
    values[name] = value;
    EXPECT_THROW(rovit::readPinFitDeck(fitContext(), request, values), rovit::Error) << name;
  }
  // a positive-sense state ends the other way
  request.state.sense = rovit::Sense::Positive;
  EXPECT_THROW(rovit::readPinFitDeck(fitContext(), request, settledValues(request)), rovit::Error);
}

// A second simulation of the whole fit: with a linear 2.5 fF capacitor in place of the cell's
// pin, and ideal inverting sources for its output and for every copy's, the real pin is a
// capacitor, so its delay, slew and path delay meet the ladder's at 2.5 fF and the fit must
// return it.
TEST(PinFitDeck, LinearCapacitorFitsToItsValue) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  auto kit = rovit::Kit::open(root);
  auto context = fitContext();
  // the chain's wire, 0_1k at fanout four
  double wire = rovit::wireCapacitance(kit.header(), "0_1k", 4);

  auto options = rovit::test::kitPoolOptions(rovit::test::processFolder("rovit_pin_fit_deck"), kit, root, 1);
  rovit::Pool pool(options);

  static const rovit::StudyCell inverter{"sg13g2_inv_1", "Y", "!A", "mapping", 1, true, "", 0, 0};
  const rovit::FitBounds bounds{3, 5, 2e-12};
  auto fit = rovit::fitPin("linear capacitor", 0.0023, {0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8}, 2, bounds,
                           [&](const std::vector<double>& ladder) {
                             rovit::PinFitDeckRequest request;
                             request.cell = &inverter;
                             request.ports = {"Y", "A", "VDD", "VSS"};
                             request.pin = "A";
                             request.state.label = "all";
                             request.state.sense = rovit::Sense::Negative;
                             request.outputLoad = 0.004;
                             request.wire = wire;
                             request.ladder = ladder;
                             auto deck = rovit::buildPinFitDeck(context, request);
                             auto text = std::regex_replace(deck.text, std::regex("\nXdut [^\n]*\n"),
                                                            "\nClinear a 0 2.5e-15\nEout y 0 vdd a 1\n");
                             if (text == deck.text) throw rovit::Error("the deck has no Xdut line to replace");
                             auto copies = std::regex_replace(
                                 text, std::regex("\nXcopy_([0-9]+) ([^ ]+) ([^ ]+) vdd 0 sg13g2_inv_1\n"),
                                 "\nEcopy_$1 $2 0 vdd $3 1\n");
                             if (copies == text) throw rovit::Error("the deck has no Xcopy line to replace");
                             if (copies.find("\nXcopy_") != std::string::npos)
                               throw rovit::Error("the deck keeps an Xcopy line");
                             text = copies;
                             std::vector<rovit::Job> jobs{{"linear capacitor fit", text, deck.expected, ""}};
                             auto results = pool.run(jobs);
                             if (!results.front().ok) throw rovit::Error(rovit::describeFailures(jobs, results));
                             return rovit::readPinFitDeck(context, request, results.front().values);
                           });
  EXPECT_EQ(fit.runs, 1);
  std::cout << "linear capacitor fit: rise " << fit.rise.capacitance * 1e3 << " fF, fall " << fit.fall.capacitance * 1e3
            << " fF, ratios " << fit.rise.ratio << " and " << fit.fall.ratio << "\n";
  EXPECT_NEAR(fit.rise.capacitance, 0.0025, 0.0025 * 0.002);
  EXPECT_NEAR(fit.fall.capacitance, 0.0025, 0.0025 * 0.002);
  EXPECT_LT(fit.rise.ratio, 0.02);
  EXPECT_LT(fit.fall.ratio, 0.02);
  EXPECT_TRUE(fit.rise.pathFitted);
  EXPECT_TRUE(fit.fall.pathFitted);
}
