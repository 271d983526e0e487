// ============================================================
// test_kit_compare.cpp  Kit comparison against a hand calculation
// ============================================================
#include <gtest/gtest.h>

#include <stdexcept>

#include "report/KitCompare.h"

using namespace cupring;

namespace {

NldmTable table(std::vector<double> index_1, std::vector<double> index_2, std::vector<std::vector<double>> values) {
  NldmTable t;
  t.index_1 = std::move(index_1);
  t.index_2 = std::move(index_2);
  t.values = std::move(values);
  return t;
}

NldmArc arc_of(const NldmTable& t) {
  NldmArc arc;
  arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = t;
  return arc;
}

// One point: own and kit tables of a single entry.
double one_point_error(double own, double kit) {
  NldmArc own_arc = arc_of(table({1e-9}, {1e-12}, {{own}}));
  NldmArc kit_arc = arc_of(table({1e-9}, {1e-12}, {{kit}}));
  KitComparison c = compare_with_kit(own_arc, kit_arc, "index", 0.0);
  EXPECT_EQ(c.entries.size(), 4u);
  return c.entries.front().error_percent;
}

// Kit: (2 + l / 1 pF) ns whatever the slew, on loads 1 and 5 pF, so the kit
// reads 3 ns at 1 pF, 4 ns at 2 pF, 4.117 ns at 2.117 pF, 5.117 ns at 3.117 pF.
NldmArc kit_arc() {
  return arc_of(table({1e-9, 3e-9}, {1e-12, 5e-12}, {{3e-9, 7e-9}, {3e-9, 7e-9}}));
}

// Own: slews 1 and 3 ns, loads 1 and 2 pF.
NldmArc own_arc() {
  return arc_of(table({1e-9, 3e-9}, {1e-12, 2e-12}, {{3.3e-9, 3.4e-9}, {2.4e-9, 5.0e-9}}));
}

}  // namespace

TEST(KitCompare, OnePointByHand) {
  // 100 (3 - 4) / 4 = -25 %
  EXPECT_NEAR(one_point_error(3e-9, 4e-9), -25.0, 1e-9);
}

TEST(KitCompare, IndexConventionMedianByHand) {
  // Kit at the own loads: 3 ns at 1 pF, 4 ns at 2 pF.
  //   3.3 vs 3: +10 %   3.4 vs 4: -15 %   2.4 vs 3: -20 %   5.0 vs 4: +25 %
  // The four tables are the same, so 16 entries: |e| = 10, 15, 20, 25 four
  // times each; the middle two (8th and 9th) are 15 and 20: median 17.5 %.
  KitComparison c = compare_with_kit(own_arc(), kit_arc(), "index", 1.117e-12);
  EXPECT_EQ(c.convention, "index");
  ASSERT_EQ(c.entries.size(), 16u);
  const KitEntry& e = c.entries[1];  // cell_rise, slew 1 ns, load 2 pF
  EXPECT_EQ(e.table, "cell_rise");
  EXPECT_DOUBLE_EQ(e.slew, 1e-9);
  EXPECT_DOUBLE_EQ(e.load, 2e-12);
  EXPECT_DOUBLE_EQ(e.kit_load, 2e-12);
  EXPECT_NEAR(e.kit, 4e-9, 1e-18);
  EXPECT_NEAR(e.error_percent, -15.0, 1e-9);
  EXPECT_NEAR(c.entries[3].error_percent, 25.0, 1e-9);
  EXPECT_EQ(c.entries[15].table, "fall_transition");
  EXPECT_NEAR(c.median_abs_percent, 17.5, 1e-9);
}

TEST(KitCompare, PhysicalConventionMedianByHand) {
  // Kit at the own load + 1.117 pF: 4.117 ns at 2.117 pF, 5.117 ns at 3.117 pF.
  //   3.3 vs 4.117: -19.8445 %   3.4 vs 5.117: -33.5548 %
  //   2.4 vs 4.117: -41.7051 %   5.0 vs 5.117:  -2.2865 %
  // Sorted |e|: 2.2865, 19.8445, 33.5548, 41.7051 (four times each); the
  // middle two are 19.8445 and 33.5548: median
  // (100 (1 - 3.3 / 4.117) + 100 (1 - 3.4 / 5.117)) / 2 = 26.6997 %.
  KitComparison c = compare_with_kit(own_arc(), kit_arc(), "physical", 1.117e-12);
  EXPECT_EQ(c.convention, "physical");
  ASSERT_EQ(c.entries.size(), 16u);
  EXPECT_DOUBLE_EQ(c.entries[0].load, 1e-12);
  EXPECT_NEAR(c.entries[0].kit_load, 2.117e-12, 1e-24);
  EXPECT_NEAR(c.entries[0].kit, 4.117e-9, 1e-18);
  EXPECT_NEAR(c.entries[0].error_percent, -19.8445470, 1e-6);
  EXPECT_NEAR(c.entries[2].error_percent, -41.7051251, 1e-6);
  EXPECT_NEAR(c.median_abs_percent, (100 * (1 - 3.3 / 4.117) + 100 * (1 - 3.4 / 5.117)) / 2, 1e-9);
  EXPECT_NEAR(c.median_abs_percent, 26.6996821, 1e-6);
}

TEST(KitCompare, MedianAbs) {
  EXPECT_THROW(median_abs({}), std::invalid_argument);
  // Odd: |3|, |-1|, |2| -> 1, 2, 3: median 2.
  EXPECT_DOUBLE_EQ(median_abs({3.0, -1.0, 2.0}), 2.0);
  EXPECT_DOUBLE_EQ(median_abs({2.0, -1.0, 3.0}), 2.0);
  // Even: |-4|, |1|, |3|, |-10| -> 1, 3, 4, 10: median (3 + 4) / 2 = 3.5.
  EXPECT_DOUBLE_EQ(median_abs({-4.0, 1.0, 3.0, -10.0}), 3.5);
  EXPECT_DOUBLE_EQ(median_abs({-10.0, 3.0, 1.0, -4.0}), 3.5);
}

TEST(KitCompare, ZeroKitValueOrEmptyTableFails) {
  NldmArc own = arc_of(table({1e-9}, {1e-12}, {{1e-9}}));
  NldmArc zero = arc_of(table({1e-9}, {1e-12}, {{0.0}}));
  EXPECT_THROW(compare_with_kit(own, zero, "index", 0.0), std::invalid_argument);
  NldmArc empty;
  EXPECT_THROW(compare_with_kit(empty, own, "index", 0.0), std::invalid_argument);
  EXPECT_THROW(compare_with_kit(own, empty, "index", 0.0), std::invalid_argument);
  EXPECT_THROW(compare_with_kit(own, own, "sideways", 0.0), std::invalid_argument);
}

TEST(KitCompare, JustPastAndJustInsideTwentyFivePercent) {
  // 100 (5.0001 - 4) / 4 = 25.0025 %, 100 (4.9999 - 4) / 4 = 24.9975 %
  EXPECT_NEAR(one_point_error(5.0001e-9, 4e-9), 25.0025, 1e-9);
  EXPECT_NEAR(one_point_error(4.9999e-9, 4e-9), 24.9975, 1e-9);
  // and below the kit: 100 (2.9999 - 4) / 4 = -25.0025 %
  EXPECT_NEAR(one_point_error(2.9999e-9, 4e-9), -25.0025, 1e-9);
}

// ============================================================
// Verdict under both conventions
// ============================================================
namespace {

// One own entry at load 1 against a kit flat in slew, 12 at load 1 and 20 at
// load 2, so a kit pin capacitance of 1 moves the physical reading to 20.
// Own 15 is exactly +25 % under the index convention and -25 % under the
// physical one; the values are exact in binary, so 25 % means 25.00 %.
KitJudgement judged(double own) {
  NldmArc kit = arc_of(table({1.0, 2.0}, {1.0, 2.0}, {{12.0, 20.0}, {12.0, 20.0}}));
  return judge_with_kit(arc_of(table({1.0}, {1.0}, {{own}})), kit, 1.0, 25.0);
}

}  // namespace

TEST(KitVerdict, BoundItselfIsMet) {
  KitJudgement judgement = judged(15.0);
  ASSERT_EQ(judgement.comparisons.size(), 2u);
  EXPECT_EQ(judgement.comparisons[0].convention, "index");
  EXPECT_DOUBLE_EQ(judgement.comparisons[0].median_abs_percent, 25.0);
  EXPECT_EQ(judgement.comparisons[1].convention, "physical");
  EXPECT_DOUBLE_EQ(judgement.comparisons[1].median_abs_percent, 25.0);
  EXPECT_TRUE(judgement.met);
}

TEST(KitVerdict, JustPastUnderEitherConventionMisses) {
  KitJudgement index = judged(15.003);  // index 25.025 %, physical 24.985 %
  EXPECT_GT(index.comparisons[0].median_abs_percent, 25.0);
  EXPECT_LT(index.comparisons[1].median_abs_percent, 25.0);
  EXPECT_FALSE(index.met);

  KitJudgement physical = judged(14.997);  // index 24.975 %, physical 25.015 %
  EXPECT_LT(physical.comparisons[0].median_abs_percent, 25.0);
  EXPECT_GT(physical.comparisons[1].median_abs_percent, 25.0);
  EXPECT_FALSE(physical.met);
}

TEST(KitCompare, EntriesBeyondTheKitIndexAreMarked) {
  // Kit index slews 1 to 2 and loads 1 to 2; own entries at slew 0.5 and 1.5,
  // load 1.5. The physical shift of 1 puts every load at 2.5, beyond the kit.
  NldmArc kit = arc_of(table({1.0, 2.0}, {1.0, 2.0}, {{12.0, 20.0}, {13.0, 21.0}}));
  NldmArc own = arc_of(table({0.5, 1.5}, {1.5}, {{15.0}, {16.0}}));
  KitComparison index = compare_with_kit(own, kit, "index", 1.0);
  ASSERT_EQ(index.entries.size(), 8u);
  EXPECT_TRUE(index.entries[0].outside);   // slew 0.5 below the kit's first
  EXPECT_FALSE(index.entries[1].outside);  // slew 1.5, load 1.5 inside
  KitComparison physical = compare_with_kit(own, kit, "physical", 1.0);
  EXPECT_TRUE(physical.entries[1].outside);  // load 2.5 past the kit's last
  EXPECT_DOUBLE_EQ(physical.entries[1].kit_load, 2.5);
}
