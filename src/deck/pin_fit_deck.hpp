#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/arc_deck.hpp"
#include "liberty/pin_fit.hpp"

namespace rovit {

// PIN CAPACITANCE FIT DECK
// decks/pin_fit.sp: an ideal 40 ps ramp through two shaping stages and the reference driver
// sg13g2_inv_1 into the real pin in one side state (branch 0), and in the same deck through
// copies of the same three stages into each capacitor of a ladder (branches 1 to n), every net
// with the wire beside it. Each capacitor's edge drives a copy of the cell through an ideal
// copying source. The driver and the pin's net are those of the in-place pin check, whose decks
// are written apart from these.
constexpr const char* kPinFitDriver = "sg13g2_inv_1";

struct PinFitDeckRequest {
  const StudyCell* cell = nullptr;
  std::vector<std::string> ports;    // .subckt order
  std::string pin;
  SideState state;
  double outputLoad = 0;             // library units, on the cell output
  double wire = 0;                   // library units, beside every driven net
  std::vector<double> ladder;        // library units, rising
  int attempt = 0;                   // windows are doubled this many times
};

// Throws Error on no cell, an output load, wire or ladder value that is not positive, fewer than
// two ladder values or values that do not rise strictly
ArcDeck buildPinFitDeck(const DeckContext& context, const PinFitDeckRequest& request);

// The rising and falling pin edge curves of the deck's results, delays and slews in seconds.
// Throws Error naming the deck (cell, pin, state and corner) on a missing measure, a delay or
// slew that is not positive and finite, and a real pin, output or largest ladder capacitor that
// has not settled on its rail before the next edge.
PinFitRun readPinFitDeck(const DeckContext& context, const PinFitDeckRequest& request,
                         const std::map<std::string, double>& values);

}  // namespace rovit
