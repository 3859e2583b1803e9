#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "liberty/refine.hpp"

using rovit::Grid;
using rovit::GridPoint;
using rovit::PointValues;

namespace {

using Surface = std::function<double(double, double)>;

const std::string kFall = "A/all/cell_fall";
const std::string kRise = "A/all/cell_rise";

// Every grid point and every probe, evaluated for each key
PointValues sample(const Grid& grid, const std::map<std::string, Surface>& surfaces) {
  std::vector<GridPoint> points = rovit::refinementProbes(grid);
  for (double slew : grid.slews)
    for (double load : grid.loads) points.push_back({slew, load});

  PointValues values;
  for (const auto& point : points)
    for (const auto& [key, surface] : surfaces) values[point][key] = surface(point.slew, point.load);
  return values;
}

PointValues sample(const Grid& grid, const Surface& surface) {
  return sample(grid, {{kRise, surface}});
}

std::vector<std::pair<double, double>> pairs(const std::vector<GridPoint>& points) {
  std::vector<std::pair<double, double>> result;
  for (const auto& point : points) result.emplace_back(point.slew, point.load);
  return result;
}

}  // namespace

// POINT ORDER
TEST(GridPoint, OrdersBySlewThenLoad) {
  EXPECT_TRUE((GridPoint{1, 5} < GridPoint{2, 0}));
  EXPECT_FALSE((GridPoint{2, 0} < GridPoint{1, 5}));
  EXPECT_TRUE((GridPoint{1, 0} < GridPoint{1, 5}));
  EXPECT_FALSE((GridPoint{1, 5} < GridPoint{1, 0}));
  EXPECT_FALSE((GridPoint{1, 5} < GridPoint{1, 5}));
}

// PROBES
TEST(RefinementProbes, MidlinesAndCentres) {
  Grid grid{{0, 2, 6}, {0, 1}};
  auto probes = rovit::refinementProbes(grid);
  std::vector<std::pair<double, double>> expected = {{0, 0.5}, {1, 0},   {1, 0.5}, {1, 1},  {2, 0.5},
                                                     {4, 0},   {4, 0.5}, {4, 1},   {6, 0.5}};
  EXPECT_EQ(pairs(probes), expected);
}

TEST(RefinementProbes, CountWithoutDuplicatesOrGridPoints) {
  Grid grid{{0.0188, 0.0664, 0.2, 0.5}, {0.001, 0.005, 0.02}};
  auto probes = rovit::refinementProbes(grid);

  // 3 slew midpoints x 3 loads, 2 load midpoints x 4 slews, 3 x 2 centres
  EXPECT_EQ(probes.size(), 9U + 8U + 6U);
  std::set<GridPoint> unique(probes.begin(), probes.end());
  EXPECT_EQ(unique.size(), probes.size());
  for (double slew : grid.slews)
    for (double load : grid.loads) EXPECT_EQ(unique.count({slew, load}), 0U);
}

TEST(RefinementProbes, GarbledGridThrows) {
  EXPECT_THROW(rovit::refinementProbes(Grid{{0.1}, {0, 1}}), rovit::Error);
  EXPECT_THROW(rovit::refinementProbes(Grid{{0, 1}, {}}), rovit::Error);
  EXPECT_THROW(rovit::refinementProbes(Grid{{0, 1, 1}, {0, 1}}), rovit::Error);
  EXPECT_THROW(rovit::refinementProbes(Grid{{0, 1}, {1, 0}}), rovit::Error);
  EXPECT_THROW(rovit::refinementProbes(Grid{{0, std::nan("")}, {0, 1}}), rovit::Error);
  EXPECT_THROW(rovit::refinementProbes(Grid{{1, std::nextafter(1.0, 2.0)}, {0, 1}}), rovit::Error);
  EXPECT_NO_THROW(rovit::refinementProbes(Grid{{1, std::nextafter(std::nextafter(1.0, 2.0), 2.0)}, {0, 1}}));
}

// DECISIONS ON KNOWN SURFACES
TEST(DecideRefinement, BilinearSurfaceNeedsNothing) {
  Grid grid{{0.0188, 0.0664, 0.2, 0.5}, {0.001, 0.005, 0.02}};
  auto values = sample(grid, [](double x, double y) { return 0.02 + 0.7 * x + 3 * y + 5 * x * y; });
  auto decision = rovit::decideRefinement(grid, values, 1, 0);
  EXPECT_TRUE(decision.converged());
  EXPECT_EQ(decision.worst.table, kRise);
  EXPECT_NEAR(decision.worst.model, decision.worst.reference, 1e-12);
}

TEST(DecideRefinement, SlewCurvatureInsertsSlewMidpointsOnly) {
  // x * x misses by h * h / 4 at a slew midpoint: 1 on [0, 2] and 4 on [2, 6]. The surface is
  // linear in load, so no load midpoint is wanted, but the centre (4, 0.5) misses by the same 4.
  Grid grid{{0, 2, 6}, {0, 1}};
  auto values = sample(grid, [](double x, double y) { return x * x + 3 * y; });
  auto decision = rovit::decideRefinement(grid, values, 0, 2);
  EXPECT_EQ(decision.newSlews, (std::vector<double>{4}));
  EXPECT_TRUE(decision.newLoads.empty());
  EXPECT_FALSE(decision.converged());

  EXPECT_EQ(decision.worst.table, kRise);
  EXPECT_EQ(decision.worst.point.slew, 4);
  EXPECT_EQ(decision.worst.point.load, 0);
  EXPECT_DOUBLE_EQ(decision.worst.model, 20);
  EXPECT_DOUBLE_EQ(decision.worst.reference, 16);
  EXPECT_DOUBLE_EQ(decision.worst.relative, 0.25);
}

TEST(DecideRefinement, LoadCurvatureInsertsLoadMidpointsOnly) {
  Grid grid{{0, 1}, {0, 2, 6}};
  auto values = sample(grid, [](double x, double y) { return 2 * x + y * y; });
  auto decision = rovit::decideRefinement(grid, values, 0, 2);
  EXPECT_EQ(decision.newLoads, (std::vector<double>{4}));
  EXPECT_TRUE(decision.newSlews.empty());

  auto loose = rovit::decideRefinement(grid, values, 0, 4);
  EXPECT_TRUE(loose.converged());
  auto tight = rovit::decideRefinement(grid, values, 0, 0.5);
  EXPECT_EQ(tight.newLoads, (std::vector<double>{1, 4}));
  EXPECT_TRUE(tight.newSlews.empty());
}

TEST(DecideRefinement, SlewCurvatureWithCentreInsideBound) {
  // x * x * y misses by 1 and 4 on the load 1 line, and the centres by half that
  Grid grid{{0, 2, 6}, {0, 1}};
  auto values = sample(grid, [](double x, double y) { return x * x * y; });
  auto decision = rovit::decideRefinement(grid, values, 0, 3);
  EXPECT_EQ(decision.newSlews, (std::vector<double>{4}));
  EXPECT_TRUE(decision.newLoads.empty());
  EXPECT_EQ(decision.worst.point.slew, 4);
  EXPECT_EQ(decision.worst.point.load, 1);

  // the centre (4, 0.5) misses by 2, but x * x * y is linear along load, so only slew splits
  auto tight = rovit::decideRefinement(grid, values, 0, 1.5);
  EXPECT_EQ(tight.newSlews, (std::vector<double>{4}));
  EXPECT_TRUE(tight.newLoads.empty());
}

TEST(DecideRefinement, ProductCurvatureCentreChargedToLoadAxis) {
  // x * y * y is exact along slew lines. Load midpoint probes miss by x (0, 2, 4) and the
  // centres by their slew midpoint (1, 3). The centre (3, 1) misses by 3, but the mean of
  // its slew neighbours (2, 1) and (4, 1) is exact while the mean of (3, 0) and (3, 2)
  // misses by 3, so the miss is charged to the load axis alone.
  Grid grid{{0, 2, 4}, {0, 2}};
  auto values = sample(grid, [](double x, double y) { return x * y * y; });
  auto decision = rovit::decideRefinement(grid, values, 0, 2);
  EXPECT_TRUE(decision.newSlews.empty());
  EXPECT_EQ(decision.newLoads, (std::vector<double>{1}));

  EXPECT_EQ(decision.worst.point.slew, 4);
  EXPECT_EQ(decision.worst.point.load, 1);
  EXPECT_DOUBLE_EQ(decision.worst.model, 8);
  EXPECT_DOUBLE_EQ(decision.worst.reference, 4);
  EXPECT_DOUBLE_EQ(decision.worst.relative, 1);
}

TEST(DecideRefinement, LoneCentreMissInsertsBoth) {
  // The bump is zero on every grid line and midline, so only the centre misses.
  Grid grid{{0, 1}, {0, 1}};
  auto values = sample(grid, [](double x, double y) { return 16 * x * (1 - x) * y * (1 - y); });
  auto decision = rovit::decideRefinement(grid, values, 0, 0.5);
  EXPECT_EQ(decision.newSlews, (std::vector<double>{0.5}));
  EXPECT_EQ(decision.newLoads, (std::vector<double>{0.5}));
  EXPECT_EQ(decision.worst.point.slew, 0.5);
  EXPECT_EQ(decision.worst.point.load, 0.5);
  EXPECT_DOUBLE_EQ(decision.worst.model, 0);
  EXPECT_DOUBLE_EQ(decision.worst.reference, 1);
  EXPECT_DOUBLE_EQ(decision.worst.relative, -1);
}

TEST(DecideRefinement, CentreMissOnNeitherAxisInsertsBoth) {
  // Corners 0, midline probes 0.9 (inside the bound of 1), centre 1.5. The centre misses the
  // bilinear 0 by 1.5 but each pair of midline neighbours by only 0.6, so no axis takes the
  // blame and both midpoints go in.
  Grid grid{{0, 1}, {0, 1}};
  PointValues values;
  for (double slew : {0.0, 1.0})
    for (double load : {0.0, 1.0}) values[{slew, load}][kRise] = 0;
  for (const auto& point : std::vector<GridPoint>{{0.5, 0}, {0.5, 1}, {0, 0.5}, {1, 0.5}}) values[point][kRise] = 0.9;
  values[{0.5, 0.5}][kRise] = 1.5;
  auto decision = rovit::decideRefinement(grid, values, 0, 1);
  EXPECT_EQ(decision.newSlews, (std::vector<double>{0.5}));
  EXPECT_EQ(decision.newLoads, (std::vector<double>{0.5}));
}

// BOUND EDGES
TEST(DecideRefinement, PercentBoundEdge) {
  // 19 + x * x: model 21 against reference 20 on slew midpoint 1, a miss of exactly 5 %
  Grid grid{{0, 2}, {0, 1}};
  auto values = sample(grid, [](double x, double) { return 19 + x * x; });

  auto inside = rovit::decideRefinement(grid, values, 5, 0);
  EXPECT_TRUE(inside.converged());
  EXPECT_DOUBLE_EQ(inside.worst.relative, 0.05);

  auto past = rovit::decideRefinement(grid, values, 4.99, 0);
  EXPECT_EQ(past.newSlews, (std::vector<double>{1}));

  EXPECT_TRUE(rovit::decideRefinement(grid, values, 5, 0.9).converged());
  EXPECT_FALSE(rovit::decideRefinement(grid, values, 4.99, 0.999).converged());
}

TEST(DecideRefinement, AbsoluteBoundEdge) {
  Grid grid{{0, 2}, {0, 1}};
  auto values = sample(grid, [](double x, double) { return 19 + x * x; });
  EXPECT_TRUE(rovit::decideRefinement(grid, values, 0, 1).converged());
  EXPECT_TRUE(rovit::decideRefinement(grid, values, 1, 1).converged());

  auto past = rovit::decideRefinement(grid, values, 1, 0.999);
  EXPECT_EQ(past.newSlews, (std::vector<double>{1}));
}

TEST(DecideRefinement, ZeroBoundFlagsAnyMiss) {
  Grid grid{{0, 2}, {0, 1}};
  auto exact = rovit::decideRefinement(grid, sample(grid, [](double x, double y) { return x + y; }), 0, 0);
  EXPECT_TRUE(exact.converged());
  auto curved = rovit::decideRefinement(grid, sample(grid, [](double x, double) { return x * x; }), 0, 0);
  EXPECT_EQ(curved.newSlews, (std::vector<double>{1}));
}

// WORST TABLE
TEST(DecideRefinement, WorstKeyInEitherOrder) {
  Grid grid{{0, 2}, {0, 1}};
  Surface mild = [](double x, double) { return 10 + x * x; };
  Surface steep = [](double x, double) { return 10 + 3 * x * x; };

  auto riseWorse = rovit::decideRefinement(grid, sample(grid, {{kFall, mild}, {kRise, steep}}), 0, 10);
  EXPECT_TRUE(riseWorse.converged());
  EXPECT_EQ(riseWorse.worst.table, kRise);
  EXPECT_DOUBLE_EQ(riseWorse.worst.model, 16);
  EXPECT_DOUBLE_EQ(riseWorse.worst.reference, 13);

  auto fallWorse = rovit::decideRefinement(grid, sample(grid, {{kFall, steep}, {kRise, mild}}), 0, 10);
  EXPECT_EQ(fallWorse.worst.table, kFall);
  EXPECT_DOUBLE_EQ(fallWorse.worst.reference, 13);

  // tie between keys and along the midline: the first probe (1, 0) and the first key
  auto tie = rovit::decideRefinement(grid, sample(grid, {{kFall, mild}, {kRise, mild}}), 0, 10);
  EXPECT_EQ(tie.worst.table, kFall);
  EXPECT_EQ(tie.worst.point.slew, 1);
  EXPECT_EQ(tie.worst.point.load, 0);
}

TEST(DecideRefinement, MissInOneKeyIsEnough) {
  Grid grid{{0, 2}, {0, 2}};
  auto values = sample(grid, {{kFall, [](double x, double y) { return x + y; }},
                              {kRise, [](double, double y) { return y * y; }}});
  auto decision = rovit::decideRefinement(grid, values, 0, 0.5);
  EXPECT_EQ(decision.newLoads, (std::vector<double>{1}));
  EXPECT_EQ(decision.worst.table, kRise);
}

// MISSING OR GARBLED VALUES
TEST(DecideRefinement, MissingProbeValueThrows) {
  Grid grid{{0, 2}, {0, 1}};
  auto values = sample(grid, [](double x, double y) { return x + y; });
  EXPECT_NO_THROW(rovit::decideRefinement(grid, values, 1, 0));
  for (const auto& probe : rovit::refinementProbes(grid)) {
    auto missing = values;
    missing.erase(probe);
    EXPECT_THROW(rovit::decideRefinement(grid, missing, 1, 0), rovit::Error)
        << "probe " << probe.slew << ", " << probe.load;
  }
}

TEST(DecideRefinement, MissingGridValueThrows) {
  Grid grid{{0, 2}, {0, 1}};
  auto values = sample(grid, [](double x, double y) { return x + y; });
  for (double slew : grid.slews) {
    for (double load : grid.loads) {
      auto missing = values;
      missing.erase({slew, load});
      EXPECT_THROW(rovit::decideRefinement(grid, missing, 1, 0), rovit::Error) << slew << ", " << load;
    }
  }
}

TEST(DecideRefinement, MismatchedKeysThrow) {
  Grid grid{{0, 2}, {0, 1}};
  auto values = sample(grid, {{kFall, [](double x, double) { return x; }}, {kRise, [](double x, double) { return x; }}});

  auto extra = values;
  extra[{1, 0.5}]["A/all/rise_transition"] = 1;
  EXPECT_THROW(rovit::decideRefinement(grid, extra, 1, 0), rovit::Error);

  auto lacking = values;
  lacking[{2, 1}].erase(kFall);
  EXPECT_THROW(rovit::decideRefinement(grid, lacking, 1, 0), rovit::Error);

  auto renamed = values;
  renamed[{0, 0.5}].erase(kRise);
  renamed[{0, 0.5}]["A/all/cell_Rise"] = 1;
  EXPECT_THROW(rovit::decideRefinement(grid, renamed, 1, 0), rovit::Error);

  PointValues empty;
  for (const auto& entry : values) empty[entry.first];
  EXPECT_THROW(rovit::decideRefinement(grid, empty, 1, 0), rovit::Error);
}

TEST(DecideRefinement, GarbledInputThrows) {
  Grid grid{{0, 2}, {0, 1}};
  auto values = sample(grid, [](double x, double y) { return x + y; });
  EXPECT_THROW(rovit::decideRefinement(grid, PointValues{}, 1, 0), rovit::Error);
  EXPECT_THROW(rovit::decideRefinement(grid, values, -1, 0), rovit::Error);
  EXPECT_THROW(rovit::decideRefinement(grid, values, 1, -0.1), rovit::Error);
  EXPECT_THROW(rovit::decideRefinement(Grid{{0}, {0, 1}}, values, 1, 0), rovit::Error);

  auto notFinite = values;
  notFinite[{1, 0.5}][kRise] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(rovit::decideRefinement(grid, notFinite, 1, 0), rovit::Error);
  notFinite = values;
  notFinite[{0, 0}][kRise] = std::numeric_limits<double>::infinity();
  EXPECT_THROW(rovit::decideRefinement(grid, notFinite, 1, 0), rovit::Error);
}

// APPLYING A DECISION
TEST(ApplyRefinement, InsertsInOrder) {
  Grid grid{{0, 2, 4}, {0, 2}};
  rovit::RefineDecision decision;
  decision.newSlews = {3};
  decision.newLoads = {1};
  auto refined = rovit::applyRefinement(grid, decision);
  EXPECT_EQ(refined.slews, (std::vector<double>{0, 2, 3, 4}));
  EXPECT_EQ(refined.loads, (std::vector<double>{0, 1, 2}));

  decision.newSlews = {3, 1};
  decision.newLoads = {};
  refined = rovit::applyRefinement(grid, decision);
  EXPECT_EQ(refined.slews, (std::vector<double>{0, 1, 2, 3, 4}));
  EXPECT_EQ(refined.loads, grid.loads);

  EXPECT_EQ(rovit::applyRefinement(grid, rovit::RefineDecision{}).slews, grid.slews);
}

TEST(ApplyRefinement, GridPointOrBadValueThrows) {
  Grid grid{{0, 2, 4}, {0, 2}};
  rovit::RefineDecision decision;
  decision.newSlews = {2};
  EXPECT_THROW(rovit::applyRefinement(grid, decision), rovit::Error);

  decision.newSlews = {1, 1};
  EXPECT_THROW(rovit::applyRefinement(grid, decision), rovit::Error);

  decision.newSlews = {};
  decision.newLoads = {std::nan("")};
  EXPECT_THROW(rovit::applyRefinement(grid, decision), rovit::Error);

  EXPECT_THROW(rovit::applyRefinement(Grid{{2, 0}, {0, 1}}, rovit::RefineDecision{}), rovit::Error);
}

TEST(ApplyRefinement, DecisionFromProductSurface) {
  Grid grid{{0, 2, 4}, {0, 2}};
  auto values = sample(grid, [](double x, double y) { return x * y * y; });
  auto refined = rovit::applyRefinement(grid, rovit::decideRefinement(grid, values, 0, 2));
  EXPECT_EQ(refined.slews, (std::vector<double>{0, 2, 4}));
  EXPECT_EQ(refined.loads, (std::vector<double>{0, 1, 2}));
}

// CONVERGENCE
TEST(ApplyRefinement, SmoothSurfaceConvergesInThreePasses) {
  // x * x + y * y: the midline miss is h * h / 4 and a centre misses by twice that, so
  // spacing 4 and 2 fail the bound of 0.6 and spacing 1 passes
  Surface surface = [](double x, double y) { return 1 + x * x + y * y + 0.5 * x * y; };
  Grid grid{{0, 4}, {0, 4}};
  std::vector<std::vector<double>> expectedSlews = {{2}, {1, 3}, {}};

  for (int pass = 0; pass < 3; ++pass) {
    auto decision = rovit::decideRefinement(grid, sample(grid, surface), 0, 0.6);
    EXPECT_EQ(decision.newSlews, expectedSlews[pass]) << "pass " << pass;
    EXPECT_EQ(decision.newLoads, expectedSlews[pass]) << "pass " << pass;
    EXPECT_EQ(decision.converged(), pass == 2);
    grid = rovit::applyRefinement(grid, decision);
  }

  EXPECT_EQ(grid.slews, (std::vector<double>{0, 1, 2, 3, 4}));
  EXPECT_EQ(grid.loads, (std::vector<double>{0, 1, 2, 3, 4}));
}
