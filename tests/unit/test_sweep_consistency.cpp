#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/sweep_consistency.hpp"
#include "common/error.hpp"

using rovit::BenchPoint;
using rovit::ConsistencyFinding;
using rovit::ConsistencyLimits;
using rovit::ConsistencyRule;
using rovit::SweepPoint;

namespace {

const char* kCell = "sg13g2_nand3_1";
const std::vector<double> kSupplies = {1.08, 1.2};

std::vector<double> sweptTemps(bool with150 = false) {
  std::vector<double> temps;
  for (int temp = -40; temp <= 120; temp += 10) temps.push_back(temp);
  temps.push_back(125);
  if (with150) temps.push_back(150);
  return temps;
}

// Rises with temperature over the whole range, with a cubic term so the quadratics are not exact
double smoothDelay(double temp) { return 1000 + 1.5 * temp + 0.004 * temp * temp + 1e-5 * temp * temp * temp; }

double processFactor(const std::string& process) { return process == "ss" ? 1.25 : process == "tt" ? 1.0 : 0.82; }

std::vector<SweepPoint> smoothSweep(bool with150 = false) {
  std::vector<SweepPoint> points;
  for (const char* process : {"tt", "ss", "ff"})
    for (double supply : kSupplies)
      for (const char* edge : {"rise", "fall"})
        for (double temp : sweptTemps(with150)) {
          double scale = processFactor(process) * (supply < 1.1 ? 1.3 : 1.0) * (edge[0] == 'f' ? 1.07 : 1.0);
          points.push_back({kCell, process, supply, temp, edge, smoothDelay(temp) * scale});
        }
  return points;
}

SweepPoint& pointAt(std::vector<SweepPoint>& points, const std::string& process, double supply, double temp,
                    const std::string& edge) {
  for (auto& point : points)
    if (point.process == process && point.supply == supply && point.temp == temp && point.edge == edge) return point;
  throw std::logic_error("sweep lacks the point");
}

const ConsistencyFinding& findingAt(const std::vector<ConsistencyFinding>& findings, ConsistencyRule rule,
                                    const std::string& process, double supply, double temp, const std::string& edge) {
  for (const auto& finding : findings)
    if (finding.rule == rule && finding.process == process && finding.supply == supply && finding.temp == temp &&
        finding.edge == edge)
      return finding;
  throw std::logic_error("no finding at the point");
}

std::size_t missCount(const std::vector<ConsistencyFinding>& findings) {
  return std::count_if(findings.begin(), findings.end(), [](const auto& finding) { return !finding.pass; });
}

// Quadratic of the points below and above temp in the ss 1.2 V rise curve of smoothSweep
double lowerQuadratic(double temp) {
  return rovit::quadraticThrough({temp - 30, temp - 20, temp - 10},
                                 {1.25 * smoothDelay(temp - 30), 1.25 * smoothDelay(temp - 20),
                                  1.25 * smoothDelay(temp - 10)},
                                 temp);
}

double upperQuadratic(double temp) {
  return rovit::quadraticThrough({temp + 10, temp + 20, temp + 30},
                                 {1.25 * smoothDelay(temp + 10), 1.25 * smoothDelay(temp + 20),
                                  1.25 * smoothDelay(temp + 30)},
                                 temp);
}

const ConsistencyFinding& ssRiseAt(const std::vector<ConsistencyFinding>& findings, double temp) {
  return findingAt(findings, ConsistencyRule::Neighbours, "ss", 1.2, temp, "rise");
}

std::vector<BenchPoint> oneBench(const std::vector<SweepPoint>& points) {
  const auto& point = points.front();
  return {{"nand3_tt.sp", point.cell, point.process, point.supply, point.temp, point.edge, point.delay}};
}

std::vector<SweepPoint> orderGroup(double ss, double tt, double ff) {
  return {{kCell, "ss", 1.2, 25, "rise", ss}, {kCell, "tt", 1.2, 25, "rise", tt}, {kCell, "ff", 1.2, 25, "rise", ff}};
}

std::vector<SweepPoint> reversed(std::vector<SweepPoint> points) {
  std::reverse(points.begin(), points.end());
  return points;
}

const ConsistencyFinding& orderAt(const std::vector<ConsistencyFinding>& findings, const std::string& process) {
  return findingAt(findings, ConsistencyRule::CornerOrder, process, 1.2, 25, "rise");
}

std::vector<SweepPoint> curveOf(const std::vector<double>& temps) {
  std::vector<SweepPoint> points;
  for (double temp : temps) points.push_back({kCell, "tt", 1.2, temp, "rise", smoothDelay(temp)});
  return points;
}

BenchPoint benchFor(const SweepPoint& point, double delay, const std::string& name = "nand3_tt.sp") {
  return {name, point.cell, point.process, point.supply, point.temp, point.edge, delay};
}

}  // namespace

// QUADRATIC
TEST(SweepConsistencyQuadratic, HandCalculationWithShortLastInterval) {
  // 1200 + 3 (T - 100) + 0.02 (T - 100)(T - 110) at 125 C: 1200 + 75 + 7.5
  EXPECT_NEAR(rovit::quadraticThrough({100, 110, 120}, {1200, 1230, 1264}, 125), 1282.5, 1e-9);
  EXPECT_NEAR(rovit::quadraticThrough({120, 100, 110}, {1264, 1200, 1230}, 125), 1282.5, 1e-9);
  EXPECT_NEAR(rovit::quadraticThrough({100, 110, 120}, {1200, 1230, 1264}, 110), 1230, 1e-9);
}

TEST(SweepConsistencyQuadratic, GarbledInputThrows) {
  EXPECT_THROW(rovit::quadraticThrough({100, 100, 120}, {1200, 1230, 1264}, 125), rovit::Error);
  EXPECT_THROW(rovit::quadraticThrough({100, 110, 120}, {1200, std::nan(""), 1264}, 125), rovit::Error);
  EXPECT_THROW(rovit::quadraticThrough({100, 110, 120}, {1200, 1230, 1264}, std::nan("")), rovit::Error);
}

// NEIGHBOURS
TEST(SweepConsistencyNeighbours, SmoothSweepPasses) {
  auto points = smoothSweep();
  std::set<double> delays;
  for (const auto& point : points) delays.insert(point.delay);
  ASSERT_EQ(delays.size(), points.size());

  auto report = rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{});
  EXPECT_TRUE(report.passed());
  EXPECT_EQ(report.neighbours.judged, 3U * 2 * 2 * 18);
  EXPECT_EQ(report.cornerOrder.judged, 2U * 2 * 2 * 18);
  EXPECT_EQ(report.benches.judged, 1U);
  EXPECT_EQ(report.neighbours.missed + report.cornerOrder.missed + report.benches.missed, 0U);
  EXPECT_EQ(report.findings.size(), 216U + 144U + 1U);
}

TEST(SweepConsistencyNeighbours, JustPastBoundFailsJustInsidePasses) {
  double lower = lowerQuadratic(40);
  double upper = upperQuadratic(40);
  ASSERT_NE(lower, upper);

  // upwards
  auto points = smoothSweep();
  pointAt(points, "ss", 1.2, 40, "rise").delay = std::max(lower, upper) * 1.00301;
  auto finding = ssRiseAt(rovit::checkNeighbours(points, 0.3), 40);
  EXPECT_FALSE(finding.pass);
  EXPECT_NE(finding.line.find("delay off the quadratic through its neighbours"), std::string::npos);

  pointAt(points, "ss", 1.2, 40, "rise").delay = lower * 1.00299;
  finding = ssRiseAt(rovit::checkNeighbours(points, 0.3), 40);
  EXPECT_TRUE(finding.pass);
  EXPECT_EQ(finding.line.find("delay off the quadratic"), std::string::npos);

  // downwards
  pointAt(points, "ss", 1.2, 40, "rise").delay = std::min(lower, upper) * 0.99699;
  EXPECT_FALSE(ssRiseAt(rovit::checkNeighbours(points, 0.3), 40).pass);

  pointAt(points, "ss", 1.2, 40, "rise").delay = upper * 0.99701;
  EXPECT_TRUE(ssRiseAt(rovit::checkNeighbours(points, 0.3), 40).pass);
}

TEST(SweepConsistencyNeighbours, EndPointAtMinus40HasOneSide) {
  auto points = smoothSweep();
  auto finding = ssRiseAt(rovit::checkNeighbours(points, 0.3), -40);
  EXPECT_TRUE(finding.pass);
  EXPECT_DOUBLE_EQ(finding.reference, upperQuadratic(-40));

  pointAt(points, "ss", 1.2, -40, "rise").delay = upperQuadratic(-40) * 1.004;
  auto findings = rovit::checkNeighbours(points, 0.3);
  finding = ssRiseAt(findings, -40);
  EXPECT_FALSE(finding.pass);
  EXPECT_NEAR(finding.missPct, 0.4, 1e-9);
  EXPECT_EQ(missCount(findings), 1U);
}

TEST(SweepConsistencyNeighbours, Point125WithShortLastInterval) {
  auto points = smoothSweep();
  double reference = rovit::quadraticThrough(
      {100, 110, 120}, {1.25 * smoothDelay(100), 1.25 * smoothDelay(110), 1.25 * smoothDelay(120)}, 125);
  auto finding = ssRiseAt(rovit::checkNeighbours(points, 0.3), 125);
  EXPECT_TRUE(finding.pass);
  EXPECT_DOUBLE_EQ(finding.reference, reference);
  EXPECT_LT(std::fabs(finding.missPct), 0.05);

  pointAt(points, "ss", 1.2, 125, "rise").delay = reference * 1.00299;
  EXPECT_TRUE(ssRiseAt(rovit::checkNeighbours(points, 0.3), 125).pass);

  pointAt(points, "ss", 1.2, 125, "rise").delay = reference * 1.00301;
  auto findings = rovit::checkNeighbours(points, 0.3);
  EXPECT_FALSE(ssRiseAt(findings, 125).pass);
  EXPECT_EQ(missCount(findings), 1U);
}

TEST(SweepConsistencyNeighbours, PointAbove125IsJudged) {
  auto points = smoothSweep(true);
  auto finding = ssRiseAt(rovit::checkNeighbours(points, 0.3), 150);
  EXPECT_TRUE(finding.pass);

  pointAt(points, "ss", 1.2, 150, "rise").delay *= 1.01;
  EXPECT_FALSE(ssRiseAt(rovit::checkNeighbours(points, 0.3), 150).pass);
}

TEST(SweepConsistencyNeighbours, BadInteriorPointFailsWhileNeighboursPass) {
  auto points = smoothSweep();
  pointAt(points, "ss", 1.2, 40, "rise").delay *= 1.02;
  auto findings = rovit::checkNeighbours(points, 0.3);
  EXPECT_FALSE(ssRiseAt(findings, 40).pass);
  for (double temp : {10, 20, 30, 50, 60, 70}) EXPECT_TRUE(ssRiseAt(findings, temp).pass) << temp;
  EXPECT_EQ(missCount(findings), 1U);
}

TEST(SweepConsistencyNeighbours, ShortCurvesThrow) {
  EXPECT_THROW(rovit::checkNeighbours(curveOf({-40, -30, -20}), 0.3), rovit::Error);
  EXPECT_THROW(rovit::checkNeighbours(curveOf({-40, -30, -20, -10}), 0.3), rovit::Error);
  EXPECT_THROW(rovit::checkNeighbours(curveOf({-40, -30, -20, -10, 0}), 0.3), rovit::Error);

  auto findings = rovit::checkNeighbours(curveOf({-40, -30, -20, -10, 0, 10}), 0.3);
  EXPECT_EQ(findings.size(), 6U);
  EXPECT_EQ(missCount(findings), 0U);
}

TEST(SweepConsistencyNeighbours, WorstMissInBothOrders) {
  for (bool firstWorse : {true, false}) {
    auto points = smoothSweep();
    pointAt(points, "tt", 1.08, 60, "fall").delay *= firstWorse ? 1.02 : 1.01;
    pointAt(points, "ff", 1.2, 30, "rise").delay *= firstWorse ? 1.01 : 1.02;
    auto report = rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{});
    EXPECT_EQ(report.neighbours.missed, 2U);
    const auto& worst = report.findings.at(report.neighbours.worst);
    EXPECT_EQ(worst.rule, ConsistencyRule::Neighbours);
    EXPECT_EQ(worst.process, firstWorse ? "tt" : "ff");
    EXPECT_EQ(worst.temp, firstWorse ? 60 : 30);
  }
}

// CORNER ORDER
TEST(SweepConsistencyOrder, EachPairSwappedFailsInBothInputOrders) {
  for (bool reverse : {false, true}) {
    auto order = [reverse](std::vector<SweepPoint> points) { return reverse ? reversed(points) : points; };

    auto findings = rovit::checkCornerOrder(order(orderGroup(1000, 1250, 820)));
    EXPECT_FALSE(orderAt(findings, "ss").pass);
    EXPECT_TRUE(orderAt(findings, "tt").pass);
    EXPECT_NE(orderAt(findings, "ss").line.find("delay breaks the corner order ss > tt > ff"), std::string::npos);

    findings = rovit::checkCornerOrder(order(orderGroup(1250, 820, 1000)));
    EXPECT_TRUE(orderAt(findings, "ss").pass);
    EXPECT_FALSE(orderAt(findings, "tt").pass);

    findings = rovit::checkCornerOrder(order(orderGroup(820, 1000, 1250)));
    EXPECT_FALSE(orderAt(findings, "ss").pass);
    EXPECT_FALSE(orderAt(findings, "tt").pass);

    findings = rovit::checkCornerOrder(order(orderGroup(1250, 1000, 820)));
    EXPECT_EQ(missCount(findings), 0U);
    EXPECT_EQ(orderAt(findings, "ss").line.find("breaks"), std::string::npos);
  }
}

TEST(SweepConsistencyOrder, EqualPairFails) {
  auto findings = rovit::checkCornerOrder(orderGroup(1000, 1000, 820));
  EXPECT_FALSE(orderAt(findings, "ss").pass);
  EXPECT_TRUE(orderAt(findings, "tt").pass);
  EXPECT_EQ(orderAt(findings, "ss").missPct, 0);

  findings = rovit::checkCornerOrder(orderGroup(1250, 820, 820));
  EXPECT_TRUE(orderAt(findings, "ss").pass);
  EXPECT_FALSE(orderAt(findings, "tt").pass);

  findings = rovit::checkCornerOrder(orderGroup(1000, 1000, std::nextafter(1000.0, 0.0)));
  EXPECT_FALSE(orderAt(findings, "ss").pass);
  EXPECT_TRUE(orderAt(findings, "tt").pass);
}

TEST(SweepConsistencyOrder, MissingProcessThrows) {
  for (const char* process : {"ss", "tt", "ff"}) {
    auto group = orderGroup(1250, 1000, 820);
    group.erase(std::find_if(group.begin(), group.end(), [&](const auto& point) { return point.process == process; }));
    EXPECT_THROW(rovit::checkCornerOrder(group), rovit::Error) << process;
  }

  auto points = smoothSweep();
  auto& gone = pointAt(points, "ff", 1.2, 30, "rise");
  points.erase(points.begin() + (&gone - points.data()));
  EXPECT_THROW(rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{}), rovit::Error);
}

TEST(SweepConsistencyOrder, WorstMarginInBothOrders) {
  for (bool firstWorse : {true, false}) {
    auto points = smoothSweep();
    auto& tt = pointAt(points, "tt", 1.2, 20, "rise");
    tt.delay = pointAt(points, "ss", 1.2, 20, "rise").delay * (firstWorse ? 1.02 : 1.01);
    auto& ff = pointAt(points, "ff", 1.08, 90, "fall");
    ff.delay = pointAt(points, "tt", 1.08, 90, "fall").delay * (firstWorse ? 1.01 : 1.02);

    auto findings = rovit::checkCornerOrder(points);
    EXPECT_EQ(missCount(findings), 2U);
    auto report = rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{});
    const auto& worst = report.findings.at(report.cornerOrder.worst);
    EXPECT_EQ(worst.rule, ConsistencyRule::CornerOrder);
    EXPECT_EQ(worst.process, firstWorse ? "ss" : "tt");
    EXPECT_EQ(worst.temp, firstWorse ? 20 : 90);
    EXPECT_LT(worst.missPct, -1.9);
  }
}

// BENCHES
TEST(SweepConsistencyBench, BoundInBothDirections) {
  auto points = smoothSweep();
  const auto& swept = pointAt(points, "tt", 1.2, 30, "rise");

  // (sweep - bench) / bench
  struct Case {
    double ratio;
    bool pass;
  };
  for (auto [ratio, pass] : {Case{1.00499, true}, Case{1.00501, false}, Case{0.99501, true}, Case{0.99499, false}}) {
    auto findings = rovit::checkBenches(points, {benchFor(swept, swept.delay / ratio)}, 0.5);
    ASSERT_EQ(findings.size(), 1U);
    EXPECT_EQ(findings[0].pass, pass) << ratio;
    EXPECT_NEAR(findings[0].missPct, (ratio - 1) * 100, 1e-9);
    bool named = findings[0].line.find("delay differs from the hand-written bench nand3_tt.sp") != std::string::npos;
    EXPECT_EQ(named, !pass);
  }
}

TEST(SweepConsistencyBench, WithoutSweepPointThrows) {
  auto points = smoothSweep();
  auto bench = benchFor(pointAt(points, "tt", 1.2, 30, "rise"), 1000);
  bench.temp = 27;
  EXPECT_THROW(rovit::checkBenches(points, {bench}, 0.5), rovit::Error);

  bench.temp = 30;
  bench.supply = 1.32;
  EXPECT_THROW(rovit::checkBenches(points, {bench}, 0.5), rovit::Error);

  bench.supply = 1.2;
  bench.cell = "sg13g2_nand2_1";
  EXPECT_THROW(rovit::checkBenches(points, {bench}, 0.5), rovit::Error);

  bench.cell = kCell;
  EXPECT_NO_THROW(rovit::checkBenches(points, {bench}, 0.5));
  EXPECT_THROW(rovit::checkBenches(points, {}, 0.5), rovit::Error);
  EXPECT_THROW(rovit::checkBenches(points, {bench, bench}, 0.5), rovit::Error);
}

TEST(SweepConsistencyBench, MatchesWithinOneNano) {
  auto points = smoothSweep();
  const auto& swept = pointAt(points, "ss", 1.08, -10, "fall");
  auto bench = benchFor(swept, swept.delay);
  bench.supply += 5e-10;
  bench.temp -= 5e-10;
  auto findings = rovit::checkBenches(points, {bench}, 0.5);
  EXPECT_TRUE(findings.at(0).pass);
  EXPECT_EQ(findings.at(0).delay, swept.delay);

  bench.temp -= 1e-9;
  EXPECT_THROW(rovit::checkBenches(points, {bench}, 0.5), rovit::Error);
}

TEST(SweepConsistencyBench, WorstInBothOrders) {
  auto points = smoothSweep();
  const auto& near = pointAt(points, "tt", 1.2, 0, "rise");
  const auto& far = pointAt(points, "ff", 1.08, 80, "fall");
  auto nearBench = benchFor(near, near.delay * 1.001, "nand3_tt.sp");
  auto farBench = benchFor(far, far.delay * 0.998, "nand3_ff.sp");

  for (auto benches : {std::vector<BenchPoint>{nearBench, farBench}, std::vector<BenchPoint>{farBench, nearBench}}) {
    auto report = rovit::checkSweepConsistency(points, benches, ConsistencyLimits{});
    EXPECT_TRUE(report.passed());
    const auto& worst = report.findings.at(report.benches.worst);
    EXPECT_EQ(worst.rule, ConsistencyRule::Bench);
    EXPECT_EQ(worst.against, "nand3_ff.sp");
  }
}

// INPUT
TEST(SweepConsistencyInput, DuplicatePointThrows) {
  auto points = smoothSweep();
  points.push_back(points[7]);
  EXPECT_THROW(rovit::checkNeighbours(points, 0.3), rovit::Error);
  EXPECT_THROW(rovit::checkCornerOrder(points), rovit::Error);

  points = smoothSweep();
  points.push_back(points[7]);
  points.back().temp += 5e-10;
  points.back().delay += 1;
  EXPECT_THROW(rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{}), rovit::Error);
}

TEST(SweepConsistencyInput, SupplyWithinOneNanoJoinsItsCurve) {
  auto points = smoothSweep();
  pointAt(points, "tt", 1.2, 50, "fall").supply += 5e-10;
  auto report = rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{});
  EXPECT_TRUE(report.passed());
  EXPECT_EQ(report.neighbours.judged, 216U);
}

TEST(SweepConsistencyInput, NotFiniteThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double infinity = std::numeric_limits<double>::infinity();
  for (double SweepPoint::*field : {&SweepPoint::delay, &SweepPoint::temp, &SweepPoint::supply})
    for (double value : {nan, infinity}) {
      auto points = smoothSweep();
      pointAt(points, "tt", 1.2, 60, "rise").*field = value;
      EXPECT_THROW(rovit::checkSweepConsistency(points, oneBench(points), ConsistencyLimits{}), rovit::Error);
      EXPECT_THROW(rovit::checkNeighbours(points, 0.3), rovit::Error);
      EXPECT_THROW(rovit::checkCornerOrder(points), rovit::Error);
    }

  auto points = smoothSweep();
  auto benches = oneBench(points);
  benches[0].delay = nan;
  EXPECT_THROW(rovit::checkBenches(points, benches, 0.5), rovit::Error);
}

TEST(SweepConsistencyInput, GarbledFieldsThrow) {
  auto garbled = [](auto change) {
    auto points = smoothSweep();
    change(pointAt(points, "tt", 1.2, 60, "rise"));
    return points;
  };
  EXPECT_THROW(rovit::checkCornerOrder(garbled([](SweepPoint& point) { point.process = "xx"; })), rovit::Error);
  EXPECT_THROW(rovit::checkCornerOrder(garbled([](SweepPoint& point) { point.edge = "up"; })), rovit::Error);
  EXPECT_THROW(rovit::checkCornerOrder(garbled([](SweepPoint& point) { point.cell = ""; })), rovit::Error);
  EXPECT_THROW(rovit::checkCornerOrder(garbled([](SweepPoint& point) { point.delay = 0; })), rovit::Error);
  EXPECT_THROW(rovit::checkCornerOrder(garbled([](SweepPoint& point) { point.delay = -12; })), rovit::Error);
  EXPECT_THROW(rovit::checkCornerOrder(garbled([](SweepPoint& point) { point.supply = 0; })), rovit::Error);

  auto points = smoothSweep();
  auto benches = oneBench(points);
  benches[0].bench = "";
  EXPECT_THROW(rovit::checkBenches(points, benches, 0.5), rovit::Error);
}

TEST(SweepConsistencyInput, EmptySweepOrUnusableBoundThrows) {
  EXPECT_THROW(rovit::checkCornerOrder({}), rovit::Error);
  EXPECT_THROW(rovit::checkNeighbours({}, 0.3), rovit::Error);

  auto points = smoothSweep();
  EXPECT_THROW(rovit::checkNeighbours(points, -0.3), rovit::Error);
  EXPECT_THROW(rovit::checkNeighbours(points, std::nan("")), rovit::Error);
  EXPECT_THROW(rovit::checkBenches(points, oneBench(points), -0.5), rovit::Error);
}

// REPORT TEXT
TEST(SweepConsistencyReport, OneLinePerMissThenSummaries) {
  // ss falls as 1005.9 - 0.6 (T + 40) + 0.001 (T + 40)^2, tt and ff follow it
  std::vector<SweepPoint> points;
  for (double temp : {-40, -30, -20, -10, 0, 10, 20}) {
    double ss = 1005.9 - 0.6 * (temp + 40) + 0.001 * (temp + 40) * (temp + 40);
    points.push_back({kCell, "ss", 1.08, temp, "rise", ss});
    points.push_back({kCell, "tt", 1.08, temp, "rise", 0.9 * ss + 0.01 * temp});
    points.push_back({kCell, "ff", 1.08, temp, "rise", 0.8 * ss});
  }
  pointAt(points, "ss", 1.08, -40, "rise").delay = 1021.4;
  std::vector<BenchPoint> benches{benchFor(pointAt(points, "tt", 1.08, 0, "rise"), 884, "nand3_tt.sp")};

  auto report = rovit::checkSweepConsistency(points, benches, ConsistencyLimits{});
  EXPECT_FALSE(report.passed());
  EXPECT_EQ(rovit::formatConsistencyReport(report),
            "sg13g2_nand3_1 ss 1.08 V -40 C rise: delay off the quadratic through its neighbours, "
            "1021.4 ps against 1005.9 ps (+1.54%, bound 0.3%)\n"
            "neighbours: 21 judged, 1 missed, worst sg13g2_nand3_1 ss 1.08 V -40 C rise +1.54% (bound 0.3%)\n"
            "corner order: 14 pairs judged, 0 missed, worst sg13g2_nand3_1 ss 1.08 V 20 C rise +11.09% against tt "
            "(bound above 0%)\n"
            "benches: 1 judged, 0 missed, worst sg13g2_nand3_1 tt 1.08 V 0 C rise +0.13% against nand3_tt.sp "
            "(bound 0.5%)\n");
}
