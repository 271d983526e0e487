// ============================================================
// test_kit_compare.cpp  Kit comparison against a hand calculation
// ============================================================
#include <gtest/gtest.h>

#include <stdexcept>

#include "app/Session.h"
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

// Four kit tables, each a plane in slew s (ns) and load l (pF) so that the
// bilinear lookup is exact, on slews 1 and 3 ns and loads 1 and 5 pF:
//   cell_rise        2 + l
//   cell_fall        1 + s/2 + 2 l
//   rise_transition  0.5 + s + l/4
//   fall_transition  1 + 3 l
NldmArc kit_arc() {
  NldmArc arc;
  arc.cell_rise       = table({1e-9, 3e-9}, {1e-12, 5e-12}, {{3.0e-9, 7.0e-9}, {3.0e-9, 7.0e-9}});
  arc.cell_fall       = table({1e-9, 3e-9}, {1e-12, 5e-12}, {{3.5e-9, 11.5e-9}, {4.5e-9, 12.5e-9}});
  arc.rise_transition = table({1e-9, 3e-9}, {1e-12, 5e-12}, {{1.75e-9, 2.75e-9}, {3.75e-9, 4.75e-9}});
  arc.fall_transition = table({1e-9, 3e-9}, {1e-12, 5e-12}, {{4.0e-9, 16.0e-9}, {4.0e-9, 16.0e-9}});
  return arc;
}

// Own: slews 1 and 3 ns, loads 1 and 2 pF, a different table each.
NldmArc own_arc() {
  NldmArc arc;
  arc.cell_rise       = table({1e-9, 3e-9}, {1e-12, 2e-12}, {{3.3e-9, 3.4e-9}, {2.4e-9, 5.0e-9}});
  arc.cell_fall       = table({1e-9, 3e-9}, {1e-12, 2e-12}, {{3.57e-9, 5.28e-9}, {5.85e-9, 3.9e-9}});
  arc.rise_transition = table({1e-9, 3e-9}, {1e-12, 2e-12}, {{1.89e-9, 1.9e-9}, {4.2e-9, 2.0e-9}});
  arc.fall_transition = table({1e-9, 3e-9}, {1e-12, 2e-12}, {{4.04e-9, 6.51e-9}, {5.4e-9, 11.2e-9}});
  return arc;
}

// Entries run table by table (cell_rise, cell_fall, rise_transition,
// fall_transition), then slew, then load: entry 4 t + 2 i + j.
void expect_entry(const KitComparison& c, size_t at, const char* name, double slew, double load, double kit,
                  double error_percent, double tolerance) {
  ASSERT_LT(at, c.entries.size());
  const KitEntry& e = c.entries[at];
  EXPECT_EQ(e.table, name) << "entry " << at;
  EXPECT_DOUBLE_EQ(e.slew, slew) << "entry " << at;
  EXPECT_DOUBLE_EQ(e.load, load) << "entry " << at;
  EXPECT_NEAR(e.kit, kit, 1e-18) << "entry " << at;
  EXPECT_NEAR(e.error_percent, error_percent, tolerance) << "entry " << at;
}

}  // namespace

TEST(KitCompare, OnePointByHand) {
  // 100 (3 - 4) / 4 = -25 %
  EXPECT_NEAR(one_point_error(3e-9, 4e-9), -25.0, 1e-9);
}

TEST(KitCompare, IndexConventionByHand) {
  // Kit at the own loads 1 and 2 pF, slews 1 and 3 ns, and the own values:
  //   cell_rise        3, 4, 3, 4           3.3, 3.4, 2.4, 5.0     +10, -15, -20, +25 %
  //   cell_fall        3.5, 5.5, 4.5, 6.5   3.57, 5.28, 5.85, 3.9   +2,  -4, +30, -40 %
  //   rise_transition  1.75, 2, 3.75, 4     1.89, 1.9, 4.2, 2.0     +8,  -5, +12, -50 %
  //   fall_transition  4, 7, 4, 7           4.04, 6.51, 5.4, 11.2   +1,  -7, +35, +60 %
  // Sorted |e|: 1 2 4 5 7 8 10 12 15 20 25 30 35 40 50 60; the 8th and 9th
  // are 12 and 15: median 13.5 %.
  KitComparison c = compare_with_kit(own_arc(), kit_arc(), "index", 0.5e-12);
  EXPECT_EQ(c.convention, "index");
  ASSERT_EQ(c.entries.size(), 16u);
  EXPECT_DOUBLE_EQ(c.entries[1].kit_load, 2e-12);
  expect_entry(c, 1, "cell_rise", 1e-9, 2e-12, 4.0e-9, -15.0, 1e-9);
  expect_entry(c, 6, "cell_fall", 3e-9, 1e-12, 4.5e-9, 30.0, 1e-9);
  expect_entry(c, 9, "rise_transition", 1e-9, 2e-12, 2.0e-9, -5.0, 1e-9);
  expect_entry(c, 15, "fall_transition", 3e-9, 2e-12, 7.0e-9, 60.0, 1e-9);
  EXPECT_NEAR(c.median_abs_percent, 13.5, 1e-9);
}

TEST(KitCompare, PhysicalConventionByHand) {
  // Kit at the own load + 0.5 pF (1.5 and 2.5 pF), and the error:
  //   cell_rise        3.5, 4.5, 3.5, 4.5          -5.7143, -24.4444, -31.4286, +11.1111 %
  //   cell_fall        4.5, 6.5, 5.5, 7.5         -20.6667, -18.7692,  +6.3636, -48 %
  //   rise_transition  1.875, 2.125, 3.875, 4.125  +0.8,    -10.5882,  +8.3871, -51.5152 %
  //   fall_transition  5.5, 8.5, 5.5, 8.5         -26.5455, -23.4118,  -1.8182, +31.7647 %
  // Sorted |e|: 0.8 1.8182 5.7143 6.3636 8.3871 10.5882 11.1111 18.7692
  // 20.6667 23.4118 ...; the 8th and 9th are both of cell_fall at 1 ns:
  // median (100 (1 - 5.28 / 6.5) + 100 (1 - 3.57 / 4.5)) / 2 = 19.7179 %.
  KitComparison c = compare_with_kit(own_arc(), kit_arc(), "physical", 0.5e-12);
  EXPECT_EQ(c.convention, "physical");
  ASSERT_EQ(c.entries.size(), 16u);
  EXPECT_NEAR(c.entries[0].kit_load, 1.5e-12, 1e-24);
  expect_entry(c, 0, "cell_rise", 1e-9, 1e-12, 3.5e-9, -5.7142857, 1e-6);          // 100 (3.3 / 3.5 - 1)
  expect_entry(c, 7, "cell_fall", 3e-9, 2e-12, 7.5e-9, -48.0, 1e-9);               // 100 (3.9 / 7.5 - 1)
  expect_entry(c, 10, "rise_transition", 3e-9, 1e-12, 3.875e-9, 8.3870968, 1e-6);  // 100 (4.2 / 3.875 - 1)
  expect_entry(c, 13, "fall_transition", 1e-9, 2e-12, 8.5e-9, -23.4117647, 1e-6);  // 100 (6.51 / 8.5 - 1)
  EXPECT_NEAR(c.median_abs_percent, (100 * (1 - 5.28 / 6.5) + 100 * (1 - 3.57 / 4.5)) / 2, 1e-9);
  EXPECT_NEAR(c.median_abs_percent, 19.7179487, 1e-6);
}

// The pad's tables are indexed by external load. Kit flat in slew and linear
// in load, 10 + 4 L at load L: the own entries at external loads 1 and 2
// with an own pin capacitance of 0.25 are written at 1.25 and 2.25, where the
// kit reads 15 and 19; with the kit's own 0.5 the same external loads read
// 16 and 20. Own values 16.5 and 19: index +10 % and 0 %, physical +3.125 %
// and -5 %.
TEST(KitCompare, IndexReadingTakesTheWrittenIndexOfAnInoutPin) {
  NldmArc kit = arc_of(table({1.0, 2.0}, {0.0, 4.0}, {{10.0, 26.0}, {10.0, 26.0}}));
  NldmArc own = arc_of(table({1.0}, {1.0, 2.0}, {{16.5, 19.0}}));
  KitComparison index = compare_with_kit(own, kit, "index", 0.5, 0.25);
  ASSERT_EQ(index.entries.size(), 8u);
  EXPECT_DOUBLE_EQ(index.entries[0].load, 1.0);
  EXPECT_DOUBLE_EQ(index.entries[0].kit_load, 1.25);
  EXPECT_DOUBLE_EQ(index.entries[0].kit, 15.0);
  EXPECT_NEAR(index.entries[0].error_percent, 10.0, 1e-12);
  EXPECT_NEAR(index.entries[1].error_percent, 0.0, 1e-12);

  KitComparison physical = compare_with_kit(own, kit, "physical", 0.5, 0.25);
  EXPECT_DOUBLE_EQ(physical.entries[1].kit_load, 2.5);
  EXPECT_NEAR(physical.entries[0].error_percent, 3.125, 1e-12);
  EXPECT_NEAR(physical.entries[1].error_percent, -5.0, 1e-12);

  // Both readings judged together: medians 5 % and 4.0625 % against a bound of 5
  KitJudgement judgement = judge_with_kit(own, kit, 0.5, 0.25, 5.0);
  EXPECT_NEAR(judgement.comparisons[0].median_abs_percent, 5.0, 1e-12);
  EXPECT_NEAR(judgement.comparisons[1].median_abs_percent, 4.0625, 1e-12);
  EXPECT_TRUE(judgement.met);
  EXPECT_FALSE(judge_with_kit(own, kit, 0.5, 0.25, 4.99).met);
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
// physical one; the values are exact in binary, so 25 % means 25.00 %. The
// bound is the one the flow judges the pad by.
KitJudgement judged(double own) {
  Tcl_Interp* interp = Tcl_CreateInterp();
  double bound = Session(interp).kit_bound_percent;
  Tcl_DeleteInterp(interp);
  NldmArc kit = arc_of(table({1.0, 2.0}, {1.0, 2.0}, {{12.0, 20.0}, {12.0, 20.0}}));
  return judge_with_kit(arc_of(table({1.0}, {1.0}, {{own}})), kit, 1.0, 0.0, bound);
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

  // An own index a rounding step off the kit's end is inside
  NldmArc edge = arc_of(table({0.01e-9 * (1 - 1e-15), 2e-9}, {1e-12}, {{15.0}, {16.0}}));
  NldmArc ns_kit = arc_of(table({0.0100000 * 1e-9, 2e-9}, {1e-12, 2e-12}, {{12.0, 20.0}, {13.0, 21.0}}));
  EXPECT_FALSE(compare_with_kit(edge, ns_kit, "index", 0.0).entries[0].outside);
  NldmArc short_of = arc_of(table({0.0099e-9, 2e-9}, {1e-12}, {{15.0}, {16.0}}));
  EXPECT_TRUE(compare_with_kit(short_of, ns_kit, "index", 0.0).entries[0].outside);
}
