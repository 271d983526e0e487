// ============================================================
// test_table.cpp  Bilinear lookup and the between-point bound
// ============================================================
#include <gtest/gtest.h>

#include "Support.h"
#include "spice/Table.h"
#include "waveform/Driver.h"

using namespace cupring;

namespace {

double exact(double s, double l) { return bilinear_exact(s, l); }

}  // namespace

TEST(Table, GridPointsAreExact) {
  NldmTable table = bilinear_table();
  for (double s : table.index_1)
    for (double l : table.index_2) EXPECT_DOUBLE_EQ(table_lookup(table, s, l), exact(s, l));
}

TEST(Table, OffGridInBothAxes) {
  NldmTable table = bilinear_table();
  EXPECT_NEAR(table_lookup(table, 1.25, 17.0), exact(1.25, 17.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 1.25, 10.0), exact(1.25, 10.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 1.0, 17.0), exact(1.0, 17.0), 1e-9);
}

TEST(Table, LastIntervalInBothAxes) {
  NldmTable table = bilinear_table();
  EXPECT_NEAR(table_lookup(table, 5.0, 90.0), exact(5.0, 90.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 6.0, 100.0), exact(6.0, 100.0), 1e-9);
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
  NldmTable table = bilinear_table();
  EXPECT_THROW(table_lookup(table, 0.999, 20.0), std::out_of_range);
  EXPECT_THROW(table_lookup(table, 2.0, 100.001), std::out_of_range);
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
