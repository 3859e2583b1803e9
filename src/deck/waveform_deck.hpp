#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/arc_deck.hpp"
#include "liberty/waveform.hpp"

namespace rovit {

// One copy of the driver chain and the output edge it is measured on
struct DriverCopy {
  bool rising = false;   // the driver's output edge
  double load = 0;       // library units (pF)
};

// Every copy of one deck shares the ideal ramp, the step and the windows of one target slew
struct WaveformDeckRequest {
  std::string driver;                // sg13g2_inv_1, or a stronger kit inverter
  std::vector<std::string> ports;    // the inverter's .subckt order
  double slew = 0;                   // target, library units, for the step and the windows
  std::vector<DriverCopy> copies;
  int attempt = 0;                   // windows are doubled this many times
};

ArcDeck buildWaveformDeck(const DeckContext& context, const WaveformDeckRequest& request);

// The measured edge of one copy, normalised at the fine shares; Error on an unsettled copy
// or a missing measure
NormalizedEdge readWaveformCopy(const DeckContext& context, const WaveformDeckRequest& request, std::size_t copy,
                                const std::map<std::string, double>& values);

}  // namespace rovit
