// ============================================================
// test_refine.cpp  Between-point checks and grid refinement
// ============================================================
#include <gtest/gtest.h>

#include "deck/NldmTable.h"
#include "spice/Table.h"

using namespace cupring;

namespace {

NldmPointResult flat(double value) {
  NldmPointResult result;
  result.cell_rise = result.cell_fall = result.rise_transition = result.fall_transition = value;
  return result;
}

CheckFigure figure(const char* table, double table_value, double simulated) {
  CheckFigure f;
  f.table = table;
  f.table_value = table_value;
  f.simulated = simulated;
  f.met = within_bound(table_value, simulated, 5.0, 2e-12);
  return f;
}

}  // namespace

TEST(Refine, CheckPointsOfATwoByThreeGrid) {
  auto checks = check_points({1.0, 3.0}, {10.0, 20.0, 40.0});
  ASSERT_EQ(checks.size(), 3u + 4u + 2u);
  EXPECT_DOUBLE_EQ(checks[0].point.slew, 2.0);
  EXPECT_DOUBLE_EQ(checks[0].point.load, 10.0);
  EXPECT_EQ(checks[0].slew_interval, 0);
  EXPECT_EQ(checks[0].load_interval, -1);
  EXPECT_DOUBLE_EQ(checks[4].point.load, 30.0);
  EXPECT_EQ(checks[4].load_interval, 1);
  EXPECT_EQ(checks.back().slew_interval, 0);
  EXPECT_EQ(checks.back().load_interval, 1);
}

TEST(Refine, SplitsOnlyMarkedIntervalsAtTheGeometricMean) {
  auto grid = split_intervals({1.0, 4.0, 100.0}, {false, true});
  ASSERT_EQ(grid.size(), 4u);
  EXPECT_DOUBLE_EQ(grid[2], 20.0);
  EXPECT_EQ(split_intervals({1.0, 4.0}, {false}).size(), 2u);
}

TEST(Refine, TablesKeepSlewRows) {
  std::vector<NldmPointResult> results;
  for (double v : {1.0, 2.0, 3.0, 4.0, 5.0, 6.0}) results.push_back(flat(v));
  NldmArc arc = tables_from({1e-11, 1e-10}, {1e-15, 2e-15, 3e-15}, results);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values[0][2], 3.0);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values[1][0], 4.0);
}

TEST(Refine, MissMarksTheIntervalsOfItsCheck) {
  std::vector<double> slews = {1e-10, 3e-10};
  std::vector<double> loads = {1e-15, 3e-15};
  NldmArc tables = tables_from(slews, loads, {flat(100e-12), flat(100e-12), flat(100e-12), flat(100e-12)});
  auto checks = check_points(slews, loads);
  std::vector<NldmPointResult> simulated(checks.size(), flat(100e-12));
  simulated[0] = flat(106e-12);  // slew middle at the first load: 5.7 % off
  std::vector<bool> split_slew(1, false), split_load(1, false);
  RefineOptions options;
  auto figures = compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_TRUE(split_slew[0]);
  EXPECT_FALSE(split_load[0]);

  simulated[0] = flat(104e-12);
  split_slew[0] = false;
  compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_FALSE(split_slew[0]);
}

TEST(Refine, WorstFigureInBothOrders) {
  RefineOptions options;
  CheckFigure small = figure("cell_rise", 101e-12, 100e-12);
  CheckFigure large = figure("cell_fall", 110e-12, 100e-12);
  EXPECT_EQ(worst_figure({small, large}, options).table, "cell_fall");
  EXPECT_EQ(worst_figure({large, small}, options).table, "cell_fall");
}

TEST(Refine, WorstRanksByTheBoundNotThePercent) {
  RefineOptions options;
  // 40 % of 1 ps is inside the 2 ps floor; 6 % of 1 ns is a miss.
  CheckFigure tiny = figure("cell_rise", 1.4e-12, 1e-12);
  CheckFigure miss = figure("cell_fall", 1.06e-9, 1e-9);
  EXPECT_EQ(worst_figure({tiny, miss}, options).table, "cell_fall");
  EXPECT_EQ(worst_figure({miss, tiny}, options).table, "cell_fall");
  EXPECT_THROW(worst_figure({}, options), std::invalid_argument);
}

TEST(Refine, CentreMissSplitsOnlyWhatTheEdgesLeft) {
  std::vector<double> slews = {1e-10, 3e-10};
  std::vector<double> loads = {1e-15, 3e-15};
  NldmArc tables = tables_from(slews, loads, {flat(100e-12), flat(100e-12), flat(100e-12), flat(100e-12)});
  auto checks = check_points(slews, loads);
  RefineOptions options;
  size_t centre = checks.size() - 1;

  // Centre alone: both axes
  std::vector<NldmPointResult> simulated(checks.size(), flat(100e-12));
  simulated[centre] = flat(110e-12);
  std::vector<bool> split_slew(1, false), split_load(1, false);
  compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_TRUE(split_slew[0]);
  EXPECT_TRUE(split_load[0]);

  // Centre with a load-edge miss: the load axis only
  simulated[2] = flat(110e-12);  // first load middle, at the first slew
  ASSERT_EQ(checks[2].load_interval, 0);
  ASSERT_EQ(checks[2].slew_interval, -1);
  split_slew[0] = split_load[0] = false;
  compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_FALSE(split_slew[0]);
  EXPECT_TRUE(split_load[0]);
}
