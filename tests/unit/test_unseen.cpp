#include <gtest/gtest.h>

#include <filesystem>
#include <random>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/unseen.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;
using rovit::ArcComparison;
using rovit::Grid;

namespace {

Grid unevenGrid() { return {{0.0186, 0.05, 0.2, 1.3}, {0.001, 0.004, 0.0314}}; }

std::string goodSample() { return rovit::readFile(fs::path(ROVIT_CASES_DIR) / "sta" / "unseen_good.txt"); }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto position = text.find(from);
  if (position == std::string::npos) throw std::logic_error("sample lacks " + from);
  return text.replace(position, from.size(), to);
}

// Fraction of the way through the grid interval that holds x, or -1 on a grid line or outside
double fractionInInterval(const std::vector<double>& axis, double x) {
  for (std::size_t i = 0; i + 1 < axis.size(); ++i)
    if (x > axis[i] && x < axis[i + 1]) return (x - axis[i]) / (axis[i + 1] - axis[i]);
  return -1;
}

rovit::SideState twoInputState(bool a1, bool a2) {
  rovit::SideState state;
  state.values = {{"A1", a1}, {"A2", a2}};
  return state;
}

ArcComparison comparison(const std::string& arc, double model, double reference) {
  ArcComparison entry;
  entry.arc = arc;
  entry.model = model;
  entry.reference = reference;
  return entry;
}

}  // namespace

// UNSEEN POINTS
TEST(UnseenPoints, StrictlyInsideGridCells) {
  auto grid = unevenGrid();
  std::mt19937 generator(rovit::kDefaultUnseenSeed);
  auto points = rovit::drawUnseenPoints(grid, 1000, generator);
  ASSERT_EQ(points.size(), 1000U);

  std::set<std::size_t> slewIntervals, loadIntervals;
  for (const auto& point : points) {
    double u = fractionInInterval(grid.slews, point.slew);
    double v = fractionInInterval(grid.loads, point.load);
    ASSERT_GE(u, 0.05) << point.slew;
    ASSERT_LE(u, 0.95) << point.slew;
    ASSERT_GE(v, 0.05) << point.load;
    ASSERT_LE(v, 0.95) << point.load;
    for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i)
      if (point.slew > grid.slews[i] && point.slew < grid.slews[i + 1]) slewIntervals.insert(i);
    for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j)
      if (point.load > grid.loads[j] && point.load < grid.loads[j + 1]) loadIntervals.insert(j);
  }
  EXPECT_EQ(slewIntervals.size(), 3U);
  EXPECT_EQ(loadIntervals.size(), 2U);
}

TEST(UnseenPoints, SeedFixesThePoints) {
  std::mt19937 first(7), again(7), other(8);
  auto a = rovit::drawUnseenPoints(unevenGrid(), 20, first);
  auto b = rovit::drawUnseenPoints(unevenGrid(), 20, again);
  auto c = rovit::drawUnseenPoints(unevenGrid(), 20, other);
  for (std::size_t n = 0; n < a.size(); ++n) {
    EXPECT_EQ(a[n].slew, b[n].slew);
    EXPECT_EQ(a[n].load, b[n].load);
  }
  std::size_t same = 0;
  for (std::size_t n = 0; n < a.size(); ++n)
    if (a[n].slew == c[n].slew && a[n].load == c[n].load) ++same;
  EXPECT_EQ(same, 0U);
}

TEST(UnseenPoints, OnePointAxisThrows) {
  std::mt19937 generator(1);
  EXPECT_THROW(rovit::drawUnseenPoints({{0.0186}, {0.001, 0.004}}, 4, generator), rovit::Error);
  EXPECT_THROW(rovit::drawUnseenPoints({{0.0186, 0.05}, {0.001}}, 4, generator), rovit::Error);
  EXPECT_THROW(rovit::drawUnseenPoints({{}, {}}, 4, generator), rovit::Error);
}

// OPENSTA OUTPUT
TEST(StaArcs, ParsesGoodSample) {
  auto arcs = rovit::parseStaArcs(goodSample(), 2, 1e-9);
  ASSERT_EQ(arcs.size(), 2U);
  ASSERT_EQ(arcs.at(0).size(), 2U);
  ASSERT_EQ(arcs.at(1).size(), 4U);

  const auto& first = arcs.at(0)[0];
  EXPECT_EQ(first.cond, "");
  EXPECT_TRUE(first.inputRise);
  EXPECT_FALSE(first.outputRise);
  EXPECT_NEAR(first.delay, 0.0215, 1e-12);   // 2.15e-11 s in 1 ns units
  EXPECT_DOUBLE_EQ(first.slew, 0.0341);

  const auto& last = arcs.at(1)[3];
  EXPECT_EQ(last.cond, "!A1*A2");
  EXPECT_FALSE(last.inputRise);
  EXPECT_TRUE(last.outputRise);
  EXPECT_NEAR(last.delay, 0.0245, 1e-12);
  EXPECT_DOUBLE_EQ(last.slew, 0.0328);
}

TEST(StaArcs, GarbledLineThrows) {
  auto sample = goodSample();
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "|0.021500|0.034100", "|0.021500"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "|2.15e-11|", "|2.15e-11s|"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "|0.034100", "|slew"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "END|0|2", "END|0"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "END|0|2", "END|x|2"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "END|0|2", "END|0.4|2"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "END|0|2", "END|0|2.5"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(sample, "ARC|1|A1*!A2|^", "ARC|-1|A1*!A2|^"), 2, 1e-9), rovit::Error);
}

TEST(StaArcs, MissingEndThrows) {
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "END|1|4\n", ""), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "END|0|2\n", ""), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(goodSample(), 3, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(goodSample(), 1, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs("", 1, 1e-9), rovit::Error);
}

TEST(StaArcs, EndCountMustAgree) {
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "END|0|2", "END|0|3"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "END|1|4", "END|1|3"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(goodSample() + "END|1|4\n", 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(goodSample() + "ARC|0||^|v|2.15e-11|0.021500|0.034100\n", 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(goodSample() + "END|2|0\n", 3, 1e-9), rovit::Error);
}

TEST(StaArcs, EdgeMustBeRiseOrFall) {
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "ARC|0||^|v|", "ARC|0||r|v|"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "ARC|0||^|v|", "ARC|0||^|f|"), 2, 1e-9), rovit::Error);
  EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), "ARC|0||^|v|", "ARC|0||^||"), 2, 1e-9), rovit::Error);
}

TEST(StaArcs, ReportedDelayMustMatchTheArc) {
  // arc delay 0.0215 ns, allowed gap 2e-6 + 1e-5 * 0.0215 = 2.215e-6 ns
  const std::string arc = "|2.15e-11|0.021500|";
  for (const char* inside : {"|2.15e-11|0.0215021|", "|2.15e-11|0.0214979|"})
    EXPECT_NO_THROW(rovit::parseStaArcs(replaced(goodSample(), arc, inside), 2, 1e-9)) << inside;
  for (const char* past : {"|2.15e-11|0.0215023|", "|2.15e-11|0.0214977|"})
    EXPECT_THROW(rovit::parseStaArcs(replaced(goodSample(), arc, past), 2, 1e-9), rovit::Error) << past;
}

// CONDITIONS
TEST(CondMatches, NamesExactlyOneState) {
  EXPECT_TRUE(rovit::condMatches("A1*!A2", twoInputState(true, false)));
  EXPECT_TRUE(rovit::condMatches("A1&!A2", twoInputState(true, false)));
  EXPECT_FALSE(rovit::condMatches("A1*!A2", twoInputState(false, true)));
  EXPECT_FALSE(rovit::condMatches("A1*!A2", twoInputState(true, true)));
  EXPECT_TRUE(rovit::condMatches("!A1*A2", twoInputState(false, true)));
}

TEST(CondMatches, PartialOrEmptyCondDoesNotMatch) {
  // A1 alone is also true with A2 high, so it names no single state
  EXPECT_FALSE(rovit::condMatches("A1", twoInputState(true, false)));
  EXPECT_FALSE(rovit::condMatches("", twoInputState(true, false)));
  EXPECT_FALSE(rovit::condMatches("A1*!B1", twoInputState(true, false)));

  rovit::SideState single;
  single.values = {{"B", true}};
  EXPECT_TRUE(rovit::condMatches("B", single));
  EXPECT_FALSE(rovit::condMatches("!B", single));
}

// WORST COMPARISON
TEST(WorstComparison, WorstFirstOrLast) {
  // bound 5% or 0.002: ratios 0.004 / 0.005 = 0.8, 0.003 / 0.002 = 1.5, 0.01 / 0.01 = 1
  auto mild = comparison("mild", 0.104, 0.1);
  auto worst = comparison("worst", 0.013, 0.01);
  auto middle = comparison("middle", 0.19, 0.2);
  EXPECT_EQ(rovit::worstComparison({worst, mild, middle}, 5, 0.002), 0U);
  EXPECT_EQ(rovit::worstComparison({mild, middle, worst}, 5, 0.002), 2U);
  EXPECT_EQ(rovit::worstComparison({middle, mild}, 5, 0.002), 0U);
  EXPECT_EQ(rovit::worstComparison({mild, middle}, 5, 0.002), 1U);
}

TEST(WorstComparison, TiePicksFirst) {
  // both miss by exactly 0.25 against 0.25, so their ratios are equal
  auto over = comparison("over", 0.5, 0.25);
  auto under = comparison("under", 0.0, 0.25);
  EXPECT_EQ(rovit::worstComparison({over, under}, 5, 0.002), 0U);
  EXPECT_EQ(rovit::worstComparison({comparison("mild", 0.104, 0.1), under, over}, 5, 0.002), 1U);
}

TEST(WorstComparison, EmptyOrNotFiniteThrows) {
  EXPECT_THROW(rovit::worstComparison({}, 5, 0.002), rovit::Error);
  EXPECT_THROW(rovit::worstComparison({comparison("zero", 0.1, 0)}, 5, 0), rovit::Error);
}

// DIRECT VALUES
namespace {

rovit::ArcPoint arcPoint(double cellRise, double cellFall, double riseTransition, double fallTransition) {
  rovit::ArcPoint point;
  point.cellRise = cellRise;
  point.cellFall = cellFall;
  point.riseTransition = riseTransition;
  point.fallTransition = fallTransition;
  return point;
}

}  // namespace

TEST(DirectValue, NegativeDelaysPickTheGreatestInBothOrders) {
  // a slow ramp into a light load crosses the output's 50% before the input's
  auto early = arcPoint(-0.004, -0.012, 0.05, 0.04);
  auto later = arcPoint(-0.001, -0.020, 0.06, 0.03);
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> runs{{rovit::Sense::Negative, early},
                                                             {rovit::Sense::Negative, later}};
  auto rise = rovit::directValueFor(runs, false, true);
  EXPECT_DOUBLE_EQ(rise.delay, -0.001);
  EXPECT_DOUBLE_EQ(rise.slew, 0.06);
  auto fall = rovit::directValueFor(runs, true, false);
  EXPECT_DOUBLE_EQ(fall.delay, -0.012);
  EXPECT_DOUBLE_EQ(fall.slew, 0.04);

  std::swap(runs[0], runs[1]);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(runs, false, true).delay, -0.001);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(runs, true, false).slew, 0.04);
}

TEST(DirectValue, OnlyRunsOfTheArcsSenseCount) {
  // the positive run is slower, but an input rise that makes an output fall is negative unate
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> runs{{rovit::Sense::Positive, arcPoint(0.5, 0.5, 0.2, 0.2)},
                                                             {rovit::Sense::Negative, arcPoint(0.1, 0.1, 0.05, 0.05)}};
  EXPECT_DOUBLE_EQ(rovit::directValueFor(runs, true, false).delay, 0.1);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(runs, true, true).delay, 0.5);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(runs, false, false).delay, 0.5);
}

TEST(DirectValue, NoRunOfThatSenseThrows) {
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> runs{{rovit::Sense::Negative, arcPoint(0.1, 0.1, 0.05, 0.05)}};
  EXPECT_THROW(rovit::directValueFor(runs, true, true), rovit::Error);
  EXPECT_THROW(rovit::directValueFor({}, true, false), rovit::Error);
}

TEST(DirectValue, SlewIsTheGreatestEvenFromAFasterRun) {
  // the group without when holds each table's greatest value, so its slew need not be the slow run's
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> runs{{rovit::Sense::Negative, arcPoint(0.2, 0.1, 0.05, 0.07)},
                                                             {rovit::Sense::Negative, arcPoint(0.1, 0.3, 0.09, 0.02)}};
  auto rise = rovit::directValueFor(runs, false, true);
  EXPECT_DOUBLE_EQ(rise.delay, 0.2);
  EXPECT_DOUBLE_EQ(rise.slew, 0.09);
  auto fall = rovit::directValueFor(runs, true, false);
  EXPECT_DOUBLE_EQ(fall.delay, 0.3);
  EXPECT_DOUBLE_EQ(fall.slew, 0.07);
}

// xor2 A without when: one cell_rise table for both input edges, the greatest over B=0 (output
// rise after an input rise) and B=1 (output rise after an input fall)
TEST(DirectValue, NonUnateGroupTakesEveryStateForEachOutputEdgeInBothOrders) {
  auto following = arcPoint(0.120, 0.095, 0.040, 0.061);
  auto turning = arcPoint(0.131, 0.090, 0.038, 0.066);
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> runs{{rovit::Sense::Positive, following},
                                                             {rovit::Sense::Negative, turning}};
  for (bool reversed : {false, true}) {
    if (reversed) std::swap(runs[0], runs[1]);
    for (bool inputRise : {true, false}) {
      auto rise = rovit::directValueFor(runs, inputRise, true, true);
      EXPECT_DOUBLE_EQ(rise.delay, 0.131) << reversed << inputRise;
      EXPECT_DOUBLE_EQ(rise.slew, 0.040) << reversed << inputRise;
      auto fall = rovit::directValueFor(runs, inputRise, false, true);
      EXPECT_DOUBLE_EQ(fall.delay, 0.095) << reversed << inputRise;
      EXPECT_DOUBLE_EQ(fall.slew, 0.066) << reversed << inputRise;
    }
  }
}

// A group with when holds one state, and its arcs pair the edges by that state's sense
TEST(DirectValue, EachXor2StatePairsItsOwnEdges) {
  auto following = arcPoint(0.120, 0.095, 0.040, 0.061);
  auto turning = arcPoint(0.131, 0.090, 0.038, 0.066);
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> positive{{rovit::Sense::Positive, following}};
  std::vector<std::pair<rovit::Sense, rovit::ArcPoint>> negative{{rovit::Sense::Negative, turning}};
  EXPECT_DOUBLE_EQ(rovit::directValueFor(positive, true, true).delay, 0.120);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(positive, false, false).delay, 0.095);
  EXPECT_THROW(rovit::directValueFor(positive, true, false), rovit::Error);
  EXPECT_THROW(rovit::directValueFor(positive, false, true), rovit::Error);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(negative, false, true).delay, 0.131);
  EXPECT_DOUBLE_EQ(rovit::directValueFor(negative, true, false).slew, 0.066);
  EXPECT_THROW(rovit::directValueFor(negative, true, true), rovit::Error);
  EXPECT_THROW(rovit::directValueFor(negative, false, false), rovit::Error);
  EXPECT_THROW(rovit::directValueFor({}, true, true, true), rovit::Error);
}
