#pragma once

#include <string>
#include <vector>

namespace rovit {

// Shares of the swing at which every driver edge is written, 0 and 1 included, and the finer
// set (these and every midpoint) that the waveform decks measure and the point-density check
// compares against.
const std::vector<double>& waveformShares();
const std::vector<double>& waveformFineShares();

// Cuts of the normalisation rule, as shares of the swing
constexpr double kWaveformCutLow = 0.001;
constexpr double kWaveformCutHigh = 0.999;
// An edge starts where its share last rises through this level before it reaches half the swing
constexpr double kWaveformEdgeStart = 0.0005;

// One edge as time at each share of the swing, from 0 at the low cut
struct NormalizedEdge {
  std::vector<double> shares;
  std::vector<double> times;     // seconds, strictly rising, times.front() == 0
  double at(double share) const; // time at a share, linear between points; Error outside [0, 1]
};

// The one normalisation rule of a simulated edge (times in seconds, volts from a rail-to-rail
// edge of a vdd supply): share of swing travelled (v / vdd rising, 1 - v / vdd falling) from
// the start of the edge (kWaveformEdgeStart), running maximum, clipped to [0, 1], cut at
// kWaveformCutLow and kWaveformCutHigh and rescaled to [0, 1], then read at the given shares. Error: sizes differ, fewer than two
// samples, times not ascending, a value not finite, an edge that never passes 80% or never
// reaches the high cut, or shares that do not rise strictly from 0 to 1.
NormalizedEdge normalizeEdge(const std::vector<double>& times, const std::vector<double>& volts, double vdd,
                             bool rising, const std::vector<double>& shares);

// The same edge stretched in time so that its 20-80% time (shares 0.2 and 0.8, which every
// share set holds) equals thresholdSeconds
NormalizedEdge scaledToSlew(const NormalizedEdge& edge, double thresholdSeconds);

// 20-80% time of a normalised edge
double thresholdTime(const NormalizedEdge& edge);

// normalized_driver_waveform of one direction: time (library units) at each share, one row per slew
struct DriverWaveform {
  std::string name;                        // driver_waveform_name
  std::vector<double> slews;               // index_1, input_net_transition, library units
  std::vector<double> shares;              // index_2, normalized_voltage
  std::vector<std::vector<double>> times;  // [slew][share], library units

  void validate() const;   // ascending indexes, matching shape, rows strictly rising from 0; else Error
  // Liberty's interpolation of the table at a slew: each share's time linear in the slew
  // between the neighbouring rows. Error outside the slew index.
  std::vector<double> at(double slew) const;
};

struct DriverWaveforms {
  DriverWaveform rise;
  DriverWaveform fall;
  const DriverWaveform& of(bool rising) const { return rising ? rise : fall; }
};

}  // namespace rovit
