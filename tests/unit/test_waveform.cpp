#include <cmath>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "liberty/waveform.hpp"

using namespace rovit;

namespace {

// RC edge v = vdd (1 - exp(-t / tau)) from t0, sampled every dt, with a kick below the rail
// before it starts
void rcEdge(double vdd, double tau, double kick, std::vector<double>& times, std::vector<double>& volts) {
  double t0 = 5 * tau;
  for (int k = 0; k <= 4000; ++k) {
    double t = k * tau / 100;
    double v = t < t0 ? -kick * vdd * std::sin(M_PI * t / t0) : vdd * (1 - std::exp(-(t - t0) / tau));
    times.push_back(t);
    volts.push_back(v);
  }
}

}  // namespace

TEST(Waveform, ShareSetsRunFromZeroToOneAndHoldTheThresholds) {
  const auto& shares = waveformShares();
  const auto& fine = waveformFineShares();
  EXPECT_EQ(fine.size(), 2 * shares.size() - 1);
  EXPECT_EQ(shares.front(), 0);
  EXPECT_EQ(shares.back(), 1);
  for (std::size_t k = 1; k < fine.size(); ++k) EXPECT_GT(fine[k], fine[k - 1]);
}

TEST(Waveform, NormalisedEdgeTrimsTheKickAndTheTail) {
  std::vector<double> times, volts;
  double tau = 10e-12;
  rcEdge(1.2, tau, 0.02, times, volts);
  auto edge = normalizeEdge(times, volts, 1.2, true, waveformShares());

  // by hand: the low cut at tau ln(1 / 0.999), the high cut at tau ln(1000), and share s at
  // the level 0.001 + 0.998 s
  double start = tau * std::log(1 / (1 - 0.001));
  EXPECT_DOUBLE_EQ(edge.times.front(), 0);
  EXPECT_NEAR(edge.times.back(), tau * std::log(1000) - start, 0.02e-12);
  double level = 0.001 + 0.998 * 0.5;
  EXPECT_NEAR(edge.at(0.5), -tau * std::log(1 - level) - start, 0.02e-12);
  for (std::size_t k = 1; k < edge.times.size(); ++k) EXPECT_GT(edge.times[k], edge.times[k - 1]);
}

TEST(Waveform, FallingEdgeMirrorsTheRisingOne) {
  std::vector<double> times, volts;
  rcEdge(1.08, 20e-12, 0.015, times, volts);
  std::vector<double> mirrored;
  for (double v : volts) mirrored.push_back(1.08 - v);
  auto rise = normalizeEdge(times, volts, 1.08, true, waveformShares());
  auto fall = normalizeEdge(times, mirrored, 1.08, false, waveformShares());
  for (std::size_t k = 0; k < rise.times.size(); ++k) EXPECT_NEAR(fall.times[k], rise.times[k], 1e-18);
  // read as a rising edge, the falling one never passes 80%
  EXPECT_THROW(normalizeEdge(times, mirrored, 1.08, true, waveformShares()), Error);
}

TEST(Waveform, RingingAboveTheRailIsClippedByTheRunningMaximum) {
  std::vector<double> times{0, 1, 2, 3, 4, 5, 6};
  std::vector<double> volts{0, 0.3, 1.1, 1.3, 0.9, 1.25, 1.2};
  auto edge = normalizeEdge(times, volts, 1.2, true, waveformShares());
  // 1.3 V is clipped to the rail and the dip to 0.9 V after it is never seen, so the high cut
  // lies between 1.1 V at 2 and the clipped rail at 3
  double end = 2 + (0.999 - 1.1 / 1.2) / (1 - 1.1 / 1.2);
  double start = 0.001 / 0.25;
  EXPECT_NEAR(edge.times.back(), end - start, 1e-12);
}

TEST(Waveform, BumpBeforeTheEdgeIsNotItsStart) {
  // a bump of 0.9% of the swing, back below the rail, then the RC edge: by the running maximum
  // alone the bump would start the edge 1.2 ns early
  std::vector<double> times, volts;
  double tau = 10e-12;
  for (int k = 0; k <= 4000; ++k) {
    double t = k * tau / 100;
    double v = 0;
    if (t < 2e-10) v = 0.009 * 1.2 * std::sin(M_PI * t / 2e-10);
    else if (t < 3e-10) v = -0.05 * 1.2 * std::sin(M_PI * (t - 2e-10) / 1e-10);
    else v = 1.2 * (1 - std::exp(-(t - 3e-10) / tau));
    times.push_back(t);
    volts.push_back(v);
  }
  auto edge = normalizeEdge(times, volts, 1.2, true, waveformShares());
  // by hand: the same as an RC edge from 300 ps, the low cut at tau ln(1 / 0.999) after it
  double start = tau * std::log(1 / (1 - 0.001));
  EXPECT_NEAR(edge.times.back(), tau * std::log(1000) - start, 0.02e-12);
  EXPECT_NEAR(edge.at(0.005), -tau * std::log(1 - (0.001 + 0.998 * 0.005)) - start, 0.02e-12);
}

TEST(Waveform, EdgeThatNeverReachesEightyPercentFails) {
  std::vector<double> times{0, 1, 2, 3};
  std::vector<double> volts{0, 0.5, 0.9, 0.95};
  EXPECT_THROW(normalizeEdge(times, volts, 1.2, true, waveformShares()), Error);
  // past 80% but never at the high cut
  volts = {0, 0.5, 1.0, 1.19};
  EXPECT_THROW(normalizeEdge(times, volts, 1.2, true, waveformShares()), Error);
}

TEST(Waveform, GarbledSamplesFail) {
  std::vector<double> times{0, 1, 1, 3};
  std::vector<double> volts{0, 0.5, 1.2, 1.2};
  EXPECT_THROW(normalizeEdge(times, volts, 1.2, true, waveformShares()), Error);
  EXPECT_THROW(normalizeEdge({0, 1}, {0}, 1.2, true, waveformShares()), Error);
  EXPECT_THROW(normalizeEdge({0, 1, 2}, {0, NAN, 1.2}, 1.2, true, waveformShares()), Error);
  EXPECT_THROW(normalizeEdge({0, 1, 2}, {0, 0.6, 1.2}, 1.2, true, {0, 0.5, 1}), Error);   // no 0.2 and 0.8
}

TEST(Waveform, ScaledEdgeHasTheSlewAsItsTwentyToEightyTime) {
  std::vector<double> times, volts;
  rcEdge(1.2, 10e-12, 0.02, times, volts);
  auto edge = normalizeEdge(times, volts, 1.2, true, waveformShares());
  // an RC edge's 20-80% time is tau ln 4 before the cut; after it, levels 0.2 and 0.8 of the
  // new scale lie at 0.2006 and 0.7994 of the old
  double before = 10e-12 * std::log((1 - 0.2006) / (1 - 0.7994));
  EXPECT_NEAR(thresholdTime(edge), before, 0.01e-12);
  auto scaled = scaledToSlew(edge, 18.6e-12);
  EXPECT_NEAR(thresholdTime(scaled), 18.6e-12, 1e-24);
  EXPECT_NEAR(scaled.times.back() / edge.times.back(), 18.6e-12 / thresholdTime(edge), 1e-12);
  EXPECT_THROW(scaledToSlew(edge, 0), Error);
}

namespace {

// A table whose rows all differ: row r holds time (1 + r) * share^(1 + 0.1 r)
DriverWaveform table() {
  DriverWaveform waveform;
  waveform.name = "driver_rise";
  waveform.slews = {0.02, 0.1, 0.5};
  waveform.shares = {0, 0.2, 0.5, 0.8, 1};
  for (int r = 0; r < 3; ++r) {
    std::vector<double> row;
    for (double share : waveform.shares) row.push_back((1 + r) * std::pow(share, 1 + 0.1 * r));
    waveform.times.push_back(row);
  }
  return waveform;
}

}  // namespace

TEST(Waveform, TableInterpolatesEachShareLinearlyInTheSlew) {
  auto waveform = table();
  // off the grid in the first interval: a quarter of the way from 0.02 to 0.1
  auto first = waveform.at(0.04);
  for (std::size_t k = 0; k < 5; ++k)
    EXPECT_NEAR(first[k], 0.75 * waveform.times[0][k] + 0.25 * waveform.times[1][k], 1e-15);
  // in the last interval, 0.3 is half way from 0.1 to 0.5; share 0.5 by hand: 2 * 0.5^1.1 and 3 * 0.5^1.2
  auto last = waveform.at(0.3);
  EXPECT_NEAR(last[2], 0.5 * (2 * std::pow(0.5, 1.1) + 3 * std::pow(0.5, 1.2)), 1e-12);
  // on the grid, the row itself, and at the top
  EXPECT_EQ(waveform.at(0.1), waveform.times[1]);
  EXPECT_EQ(waveform.at(0.5), waveform.times[2]);
  EXPECT_THROW(waveform.at(0.01), Error);
  EXPECT_THROW(waveform.at(0.6), Error);
}

TEST(Waveform, TableRefusesRowsThatDoNotRise) {
  auto waveform = table();
  waveform.times[1][3] = waveform.times[1][2];
  EXPECT_THROW(waveform.validate(), Error);
  waveform = table();
  waveform.times[2][0] = 0.1;
  EXPECT_THROW(waveform.validate(), Error);
  waveform = table();
  waveform.times.pop_back();
  EXPECT_THROW(waveform.validate(), Error);
}
