// ============================================================
// test_csm_table.cpp  Multilinear lookup of CSM tables
// ============================================================
#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <vector>

#include "csm/Model.h"

using namespace cupring;

namespace {

constexpr double kTolerance = 1e-12;

struct Point {
  std::vector<double> volts;
  double value;
};

void expect_points(const CsmTable& table, const std::vector<Point>& points) {
  for (const Point& point : points) {
    std::string where;
    for (double v : point.volts) where += " " + std::to_string(v);
    SCOPED_TRACE("at" + where);
    EXPECT_NEAR(table.at(point.volts), point.value, kTolerance);
  }
}

// Every grid point, by the first-axis-slowest layout of the values
void expect_grid_points(const CsmTable& table) {
  size_t count = table.grids.size();
  std::vector<size_t> index(count, 0);
  for (double value : table.values) {
    std::vector<double> volts;
    for (size_t a = 0; a < count; ++a) volts.push_back(table.grids[a][index[a]]);
    EXPECT_EQ(table.at(volts), value);
    for (size_t a = count; a-- > 0;) {
      if (++index[a] < table.grids[a].size()) break;
      index[a] = 0;
    }
  }
}

// ============================================================
// Two axes
// ============================================================

// Unequal spacing on both axes and nine unrelated values, so a wrong
// interval, swapped axes or an extrapolated edge gives another value.
//
//             out = 0.2   out = 0.5   out = 1.7
//   in = 0.0       7          19           4
//   in = 0.4      13           2          31
//   in = 1.6      11          23           5
CsmTable two_axis_table() {
  return {{"in", "out"}, {{0.0, 0.4, 1.6}, {0.2, 0.5, 1.7}}, {7, 19, 4, 13, 2, 31, 11, 23, 5}, "A"};
}

TEST(CsmTable, TwoAxesGridPoints) { expect_grid_points(two_axis_table()); }

// u = (in - in0) / (in1 - in0), v = (out - out0) / (out1 - out0), and
// value = (1-u)(1-v) t00 + (1-u)v t01 + u(1-v) t10 + uv t11
TEST(CsmTable, TwoAxesOffTheGrid) {
  expect_points(two_axis_table(),
                {
                    // first interval of both: u = 0.25, v = 0.5
                    // 0.375*7 + 0.375*19 + 0.125*13 + 0.125*2 = 2.625 + 7.125 + 1.625 + 0.25
                    {{0.1, 0.35}, 11.625},
                    // last interval of both: u = 0.6/1.2 = 0.5, v = 0.9/1.2 = 0.75
                    // 0.125*2 + 0.375*31 + 0.125*23 + 0.375*5 = 0.25 + 11.625 + 2.875 + 1.875
                    {{1.0, 1.4}, 16.625},
                    // first in interval, last out interval: u = 0.75, v = 0.5
                    // 0.125*19 + 0.125*4 + 0.375*2 + 0.375*31 = 2.375 + 0.5 + 0.75 + 11.625
                    {{0.3, 1.1}, 15.25},
                    // last in interval, first out interval: u = 0.9/1.2 = 0.75, v = 0.06/0.3 = 0.2
                    // 0.2*13 + 0.05*2 + 0.6*11 + 0.15*23 = 2.6 + 0.1 + 6.6 + 3.45
                    {{1.3, 0.26}, 12.75},
                    // last in interval on the out = 0.5 line: u = 0.75
                    // 0.25*2 + 0.75*23 = 0.5 + 17.25
                    {{1.3, 0.5}, 17.75},
                });
}

// Outside the grid the edge value holds; extrapolating would give other values
TEST(CsmTable, TwoAxesBeyondTheEdges) {
  expect_points(two_axis_table(),
                {
                    // in below 0.0 held at 0.0, v = 0.5: 0.5*7 + 0.5*19
                    {{-0.5, 0.35}, 13.0},
                    // in above 1.6 held at 1.6, v = 0.5: 0.5*11 + 0.5*23
                    {{2.5, 0.35}, 17.0},
                    // out below 0.2 held at 0.2, u = 0.5 in the last interval: 0.5*13 + 0.5*11
                    {{1.0, -1.0}, 12.0},
                    // out above 1.7 held at 1.7, u = 0.5 in the first interval: 0.5*4 + 0.5*31
                    {{0.2, 3.0}, 17.5},
                    // both beyond: the corner values
                    {{-1.0, -1.0}, 7.0},
                    {{-1.0, 9.0}, 4.0},
                    {{5.0, -3.0}, 11.0},
                    {{5.0, 9.0}, 5.0},
                });
}

// ============================================================
// Three axes
// ============================================================

// a = {0, 1}, b = {0, 0.3, 1.2}, c = {0.5, 0.9}, values[(ia * 3 + ib) * 2 + ic]
//
//                   c = 0.5   c = 0.9
//   a = 0  b = 0.0      7        19
//          b = 0.3      4        13
//          b = 1.2      2        31
//   a = 1  b = 0.0     11        23
//          b = 0.3      5        17
//          b = 1.2     29         3
CsmTable three_axis_table() {
  return {{"out", "x1", "in"},
          {{0.0, 1.0}, {0.0, 0.3, 1.2}, {0.5, 0.9}},
          {7, 19, 4, 13, 2, 31, 11, 23, 5, 17, 29, 3},
          "A"};
}

TEST(CsmTable, ThreeAxesGridPoints) {
  CsmTable table = three_axis_table();
  expect_grid_points(table);
  EXPECT_EQ(table.at({1.0, 0.3, 0.9}), 17.0);
  EXPECT_EQ(table.at({0.0, 1.2, 0.5}), 2.0);
}

// Interpolated along c, then b, then a
TEST(CsmTable, ThreeAxesOffTheGrid) {
  expect_points(three_axis_table(),
                {
                    // wa = 0.25, wb = 0.45/0.9 = 0.5 (last interval), wc = 0.1/0.4 = 0.25
                    // a=0: b=0.3 0.75*4 + 0.25*13 = 6.25, b=1.2 0.75*2 + 0.25*31 = 9.25, mean 7.75
                    // a=1: b=0.3 0.75*5 + 0.25*17 = 8, b=1.2 0.75*29 + 0.25*3 = 22.5, mean 15.25
                    // 0.75*7.75 + 0.25*15.25 = 5.8125 + 3.8125
                    {{0.25, 0.75, 0.6}, 9.625},
                    // wa = 0.5, wb = 0.1/0.3 = 1/3 (first interval), wc = 0.3/0.4 = 0.75
                    // a=0: b=0 0.25*7 + 0.75*19 = 16, b=0.3 0.25*4 + 0.75*13 = 10.75, 16*2/3 + 10.75/3 = 14.25
                    // a=1: b=0 0.25*11 + 0.75*23 = 20, b=0.3 0.25*5 + 0.75*17 = 14, 20*2/3 + 14/3 = 18
                    // 0.5*14.25 + 0.5*18
                    {{0.5, 0.1, 0.8}, 16.125},
                    // a above 1 held at 1, b below 0 held at 0, wc = 0.5: 0.5*11 + 0.5*23
                    {{2.0, -1.0, 0.7}, 17.0},
                });
}

// ============================================================
// Slopes
// ============================================================

void expect_slopes(const CsmTable& table, const std::vector<double>& volts, const std::vector<double>& expected) {
  std::vector<double> slopes;
  double value = table.at(volts, &slopes);
  EXPECT_EQ(value, table.at(volts));
  ASSERT_EQ(slopes.size(), expected.size());
  for (size_t a = 0; a < expected.size(); ++a) EXPECT_NEAR(slopes[a], expected[a], 1e-9) << "axis " << a;
}

// d/din = ((1-v)(t10 - t00) + v(t11 - t01)) / (in1 - in0), and along out
// the same with u; beyond an edge the held value has no slope
TEST(CsmTable, TwoAxesSlopes) {
  CsmTable table = two_axis_table();
  // first intervals, u = 0.25, v = 0.5: (0.5*6 - 0.5*17) / 0.4 and (0.75*12 - 0.25*11) / 0.3
  expect_slopes(table, {0.1, 0.35}, {-13.75, 6.25 / 0.3});
  // last intervals, u = 0.5, v = 0.75: (0.25*21 - 0.75*26) / 1.2 and (0.5*29 - 0.5*18) / 1.2
  expect_slopes(table, {1.0, 1.4}, {-11.875, 5.5 / 1.2});
  // in beyond both ends, out in its last interval on the held row
  expect_slopes(table, {2.0, 1.4}, {0.0, -18.0 / 1.2});
  expect_slopes(table, {-0.3, 1.4}, {0.0, -15.0 / 1.2});
  // out beyond its top, u = 0.75 in the first interval
  expect_slopes(table, {0.3, 2.0}, {(31.0 - 4.0) / 0.4, 0.0});
}

// At (0.25, 0.75, 0.6) as in ThreeAxesOffTheGrid: along a 15.25 - 7.75;
// along b (0.75*3 + 0.25*14.5) / 0.9; along c the corner differences 9,
// 29, 12 and -26 weighted 0.375, 0.375, 0.125, 0.125, over 0.4
TEST(CsmTable, ThreeAxesSlopesByHand) {
  expect_slopes(three_axis_table(), {0.25, 0.75, 0.6}, {7.5, 5.875 / 0.9, 12.5 / 0.4});
}

// ============================================================
// One axis and axes of one point
// ============================================================

TEST(CsmTable, OneAxis) {
  CsmTable table{{"in"}, {{0.1, 0.6, 0.8, 2.0}}, {7, 19, 4, 13}, "C"};
  expect_grid_points(table);
  expect_points(table,
                {
                    // first interval, w = 0.5: 0.5*7 + 0.5*19
                    {{0.35}, 13.0},
                    // middle interval, w = 0.5: 0.5*19 + 0.5*4
                    {{0.7}, 11.5},
                    // last interval, w = 0.9/1.2 = 0.75: 0.25*4 + 0.75*13 = 1 + 9.75
                    {{1.7}, 10.75},
                    // held at the edges
                    {{-1.0}, 7.0},
                    {{5.0}, 13.0},
                });
}

TEST(CsmTable, AxisOfOnePoint) {
  // First axis of one point at 0.9: its voltage plays no part
  CsmTable first{{"in", "out"}, {{0.9}, {0.0, 1.0, 1.5}}, {7, 19, 4}, "A"};
  expect_grid_points(first);
  expect_points(first,
                {
                    // v = 0.5: 0.5*7 + 0.5*19
                    {{0.2, 0.5}, 13.0},
                    // last interval, v = 0.5: 0.5*19 + 0.5*4
                    {{3.0, 1.25}, 11.5},
                    // out held at 1.5
                    {{0.9, 2.0}, 4.0},
                });

  // Second axis of one point
  CsmTable second{{"in", "out"}, {{0.0, 1.0, 1.5}, {0.9}}, {7, 19, 4}, "A"};
  expect_points(second,
                {
                    // u = 0.5: 0.5*7 + 0.5*19
                    {{0.5, -2.0}, 13.0},
                    // last interval, u = 0.5: 0.5*19 + 0.5*4
                    {{1.25, 4.0}, 11.5},
                });

  // Single point
  CsmTable single{{"in"}, {{0.7}}, {31}, "C"};
  expect_points(single, {{{-5.0}, 31.0}, {{0.7}, 31.0}, {{9.0}, 31.0}});
}

// ============================================================
// Wrong calls
// ============================================================

TEST(CsmTable, WrongCallsThrow) {
  CsmTable table = two_axis_table();

  // Voltage count differs from the axes
  EXPECT_THROW(table.at({0.1}), std::invalid_argument);
  EXPECT_THROW(table.at({0.1, 0.3, 0.5}), std::invalid_argument);
  EXPECT_THROW(table.at({}), std::invalid_argument);

  // Values count differs from the grid
  CsmTable short_values = table;
  short_values.values.pop_back();
  EXPECT_THROW(short_values.at({0.1, 0.3}), std::invalid_argument);
  CsmTable long_values = table;
  long_values.values.push_back(17);
  EXPECT_THROW(long_values.at({0.1, 0.3}), std::invalid_argument);

  // Empty axis
  CsmTable empty_axis = table;
  empty_axis.grids[0].clear();
  empty_axis.values.clear();
  EXPECT_THROW(empty_axis.at({0.1, 0.3}), std::invalid_argument);

  // No axes, and four
  CsmTable no_axes{{}, {}, {7}, "A"};
  EXPECT_THROW(no_axes.at({}), std::invalid_argument);
  CsmTable four_axes{{"in", "out", "x1", "x2"}, {{0.0}, {0.0}, {0.0}, {0.0}}, {7}, "A"};
  EXPECT_THROW(four_axes.at({0.0, 0.0, 0.0, 0.0}), std::invalid_argument);
}

}  // namespace
