// ============================================================
// test_table.cpp  Bilinear lookup and the between-point bound
// ============================================================
#include <gtest/gtest.h>

#include "Support.h"
#include "spice/Table.h"
#include "waveform/Driver.h"

using namespace cupring;

TEST(Table, GridPointsAreExact) {
  NldmTable table = uneven_table();
  for (size_t i = 0; i < table.index_1.size(); ++i)
    for (size_t j = 0; j < table.index_2.size(); ++j)
      EXPECT_DOUBLE_EQ(table_lookup(table, table.index_1[i], table.index_2[j]), table.values[i][j]) << i << ", " << j;
}

TEST(Table, OffGridInEveryIntervalOfBothAxes) {
  NldmTable table = uneven_table();
  for (const TablePoint& p : inside_points())
    EXPECT_NEAR(table_lookup(table, p.slew, p.load), p.value, 1e-12) << p.slew << ", " << p.load;
}

TEST(Table, OnAGridLineBetweenPoints) {
  NldmTable table = uneven_table();
  // s = 4 on l = 100: u = 0.5, 0.5*31 + 0.5*11 = 21
  EXPECT_NEAR(table_lookup(table, 4.0, 100.0), 21.0, 1e-12);
  // l = 60 on s = 6: v = 0.5, 0.5*23 + 0.5*11 = 17
  EXPECT_NEAR(table_lookup(table, 6.0, 60.0), 17.0, 1e-12);
}

TEST(Table, NonBilinearValueIsInterpolatedNotExact) {
  NldmTable table;
  table.index_1 = {0.0, 1.0};
  table.index_2 = {0.0, 1.0};
  table.values = {{0.0, 1.0}, {4.0, 9.0}};
  EXPECT_DOUBLE_EQ(table_lookup(table, 0.5, 0.5), 3.5);
  EXPECT_DOUBLE_EQ(table_lookup(table, 0.5, 0.0), 2.0);
  EXPECT_DOUBLE_EQ(table_lookup(table, 0.0, 0.5), 0.5);
}

TEST(Table, OutsideTheIndexFails) {
  NldmTable table = uneven_table();
  EXPECT_THROW(table_lookup(table, 0.999, 15.0), std::out_of_range);
  EXPECT_THROW(table_lookup(table, 6.001, 15.0), std::out_of_range);
  EXPECT_THROW(table_lookup(table, 1.5, 9.999), std::out_of_range);
  EXPECT_THROW(table_lookup(table, 1.5, 100.001), std::out_of_range);
  EXPECT_THROW(table_lookup(table, 0.5, 140.0), std::out_of_range);
}

TEST(Table, OnePointIndexFailsInside) {
  NldmTable table;
  table.index_1 = {2.0};
  table.index_2 = {10.0, 20.0};
  table.values  = {{3.0, 8.0}};
  EXPECT_THROW(table_lookup(table, 2.0, 15.0), std::invalid_argument);
}

TEST(Table, BoundJustInsideAndJustPast) {
  EXPECT_TRUE(within_bound(104.99, 100.0, 5.0, 2e-12));
  EXPECT_FALSE(within_bound(105.01, 100.0, 5.0, 2e-12));
  EXPECT_FALSE(within_bound(94.99, 100.0, 5.0, 2e-12));
  EXPECT_TRUE(within_bound(11.9e-12, 10e-12, 5.0, 2e-12));
  EXPECT_FALSE(within_bound(12.1e-12, 10e-12, 5.0, 2e-12));
}

TEST(Driver, RampTimeFromThresholdsAndDerate) {
  EXPECT_DOUBLE_EQ(pwl_ramp_time(0.6e-9, 1.0, 0.2, 0.8), 1e-9);
  EXPECT_DOUBLE_EQ(pwl_ramp_time(0.6e-9, 0.5, 0.2, 0.8), 0.5e-9);
  EXPECT_DOUBLE_EQ(pwl_ramp_time(0.8e-9, 1.0, 0.1, 0.9), 1e-9);
  EXPECT_THROW(pwl_ramp_time(0.0, 1.0, 0.2, 0.8), std::invalid_argument);
  EXPECT_THROW(pwl_ramp_time(1e-9, 1.0, 0.8, 0.2), std::invalid_argument);
}
