#include "liberty/waveform.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "liberty/table.hpp"

namespace rovit {

namespace {

void requireShares(const std::vector<double>& shares) {
  if (shares.size() < 3 || shares.front() != 0 || shares.back() != 1)
    throw Error("waveform shares must run from 0 to 1");
  for (std::size_t k = 1; k < shares.size(); ++k)
    if (!(shares[k] > shares[k - 1])) throw Error("waveform shares must rise strictly");
  for (double needed : {0.2, 0.8})
    if (std::find(shares.begin(), shares.end(), needed) == shares.end())
      throw Error(fmt::format("waveform shares must hold {:g}", needed));
}

// Time where a non-decreasing sampled curve first reaches a level
double firstReach(const std::vector<double>& times, const std::vector<double>& values, double level) {
  // Levels measured by a deck come back as volts and are divided by the supply again, so a
  // share can miss its own level by a rounding step.
  constexpr double kRounding = 1e-12;
  if (values.front() >= level - kRounding) return times.front();
  for (std::size_t k = 1; k < values.size(); ++k)
    if (values[k] >= level - kRounding) {
      double fraction = std::clamp((level - values[k - 1]) / (values[k] - values[k - 1]), 0.0, 1.0);
      return times[k - 1] + fraction * (times[k] - times[k - 1]);
    }
  throw Error(fmt::format("edge never reaches {:.4g}% of the swing", level * 100));
}

}  // namespace

// SHARE SETS
const std::vector<double>& waveformShares() {
  // 1/160 of the swing around the middle, where an inverter driven by a slow edge switches,
  // 1/80 out to 10% and 90%, and closer again near the rails
  static const std::vector<double> shares = [] {
    std::vector<double> out{0, 0.005, 0.01, 0.02, 0.03, 0.04, 0.05, 0.0625, 0.075, 0.0875};
    for (int k = 8; k < 24; ++k) out.push_back(k / 80.0);
    for (int k = 48; k <= 112; ++k) out.push_back(k / 160.0);
    for (int k = 57; k <= 72; ++k) out.push_back(k / 80.0);
    for (double share : {0.9125, 0.925, 0.9375, 0.95, 0.96, 0.97, 0.98, 0.985, 0.99, 0.995, 1.0}) out.push_back(share);
    return out;
  }();
  return shares;
}

const std::vector<double>& waveformFineShares() {
  static const std::vector<double> fine = [] {
    const auto& coarse = waveformShares();
    std::vector<double> out;
    for (std::size_t k = 0; k < coarse.size(); ++k) {
      if (k > 0) out.push_back((coarse[k - 1] + coarse[k]) / 2);
      out.push_back(coarse[k]);
    }
    return out;
  }();
  return fine;
}

// NORMALISATION
double NormalizedEdge::at(double share) const {
  if (!(share >= 0 && share <= 1)) throw Error(fmt::format("share {:g} is outside the edge", share));
  auto upper = std::lower_bound(shares.begin(), shares.end(), share);
  std::size_t k = static_cast<std::size_t>(upper - shares.begin());
  if (k == 0) return times.front();
  double fraction = (share - shares[k - 1]) / (shares[k] - shares[k - 1]);
  return times[k - 1] + fraction * (times[k] - times[k - 1]);
}

NormalizedEdge normalizeEdge(const std::vector<double>& times, const std::vector<double>& volts, double vdd,
                             bool rising, const std::vector<double>& shares) {
  requireShares(shares);
  if (times.size() != volts.size() || times.size() < 2) throw Error("an edge needs matching times and volts");
  if (!(vdd > 0)) throw Error("edge supply must be positive");
  for (std::size_t k = 0; k < times.size(); ++k) {
    if (!std::isfinite(times[k]) || !std::isfinite(volts[k])) throw Error("edge sample not finite");
    if (k > 0 && !(times[k] > times[k - 1])) throw Error("edge times must ascend");
  }

  // the edge starts at the last sample at or below the start level before half the swing
  std::vector<double> shareOf(volts.size());
  for (std::size_t k = 0; k < volts.size(); ++k) shareOf[k] = rising ? volts[k] / vdd : 1 - volts[k] / vdd;
  auto half = std::find_if(shareOf.begin(), shareOf.end(), [](double share) { return share >= 0.5; });
  std::size_t first = 0;
  for (std::size_t k = 0; k < static_cast<std::size_t>(half - shareOf.begin()); ++k)
    if (shareOf[k] <= kWaveformEdgeStart) first = k;

  // running maximum of the share travelled, clipped to the rails
  std::vector<double> travelled(volts.size(), 0.0);
  double highest = 0;
  for (std::size_t k = first; k < volts.size(); ++k) {
    highest = std::max(highest, std::clamp(shareOf[k], 0.0, 1.0));
    travelled[k] = highest;
  }
  if (travelled.back() < 0.8) throw Error(fmt::format("edge never passes 80% of the swing (reaches {:.3g}%)", travelled.back() * 100));

  std::vector<double> edgeTimes(times.begin() + first, times.end());
  std::vector<double> edgeShares(travelled.begin() + first, travelled.end());
  NormalizedEdge edge;
  edge.shares = shares;
  double start = firstReach(edgeTimes, edgeShares, kWaveformCutLow);
  for (double share : shares)
    edge.times.push_back(firstReach(edgeTimes, edgeShares, kWaveformCutLow + share * (kWaveformCutHigh - kWaveformCutLow)) -
                         start);
  for (std::size_t k = 1; k < edge.times.size(); ++k)
    if (!(edge.times[k] > edge.times[k - 1]))
      throw Error(fmt::format("edge jumps between {:g} and {:g} of the swing; the samples are too coarse",
                              shares[k - 1], shares[k]));
  return edge;
}

double thresholdTime(const NormalizedEdge& edge) { return edge.at(0.8) - edge.at(0.2); }

NormalizedEdge scaledToSlew(const NormalizedEdge& edge, double thresholdSeconds) {
  if (!(thresholdSeconds > 0)) throw Error("edge slew must be positive");
  double factor = thresholdSeconds / thresholdTime(edge);
  NormalizedEdge out = edge;
  for (double& time : out.times) time *= factor;
  return out;
}

// WAVEFORM TABLE
void DriverWaveform::validate() const {
  if (slews.size() < 2) throw Error(fmt::format("driver waveform {} needs two slews", name));
  requireShares(shares);
  for (std::size_t i = 1; i < slews.size(); ++i)
    if (!(slews[i] > slews[i - 1])) throw Error(fmt::format("driver waveform {}: slews must ascend", name));
  if (times.size() != slews.size()) throw Error(fmt::format("driver waveform {}: one row per slew", name));
  for (const auto& row : times) {
    if (row.size() != shares.size()) throw Error(fmt::format("driver waveform {}: one time per share", name));
    if (row.front() != 0) throw Error(fmt::format("driver waveform {}: a row must start at time 0", name));
    for (std::size_t k = 1; k < row.size(); ++k)
      if (!std::isfinite(row[k]) || !(row[k] > row[k - 1]))
        throw Error(fmt::format("driver waveform {}: times must rise strictly", name));
  }
}

std::vector<double> DriverWaveform::at(double slew) const {
  validate();
  std::size_t i = intervalOf(slews, slew);
  double fraction = (slew - slews[i]) / (slews[i + 1] - slews[i]);
  std::vector<double> out(shares.size());
  for (std::size_t k = 0; k < shares.size(); ++k)
    out[k] = times[i][k] + fraction * (times[i + 1][k] - times[i][k]);
  return out;
}

}  // namespace rovit
