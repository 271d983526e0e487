// ============================================================
// test_kit_table.cpp  Kit Liberty timing tables and their lookup
// ============================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "Support.h"
#include "report/KitTable.h"
#include "spice/Table.h"

using namespace cupring;

namespace {

std::string case_path(const std::string& name) { return std::string(CUPRING_ROOT) + "/tests/cases/kit/" + name; }

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? root : "/opt/pdk";
}

const std::string kPadLib =
    pdk_root() + "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
const std::string kHdLib = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string kGpio = "sky130_fd_io__top_gpiov2";
const std::string kPadWhen = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";

// Reads an arc expecting an InputError at `line` of `path`; returns its message.
std::string error_of(const std::string& path, const std::string& cell, const std::string& pin,
                     const std::string& related, const std::string& when, int line) {
  try {
    read_kit_arc(path, cell, pin, related, when);
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, path);
    EXPECT_EQ(error.where().line, line) << error.what();
    return error.what();
  }
  ADD_FAILURE() << "no InputError for " << path;
  return "";
}

void expect_shape(const NldmTable& table, size_t rows, size_t columns) {
  ASSERT_EQ(table.index_1.size(), rows);
  ASSERT_EQ(table.index_2.size(), columns);
  ASSERT_EQ(table.values.size(), rows);
  for (const auto& row : table.values) EXPECT_EQ(row.size(), columns);
}

double exact(double s, double l) { return bilinear_exact(s, l); }

}  // namespace

TEST(KitTable, PadFromOutOfTheGpioKit) {
  NldmArc arc = read_kit_arc(kPadLib, kGpio, "PAD", "OUT", kPadWhen);
  EXPECT_EQ(arc.pin, "PAD");
  EXPECT_EQ(arc.related_pin, "OUT");
  EXPECT_EQ(arc.timing_sense, "positive_unate");
  for (const NldmTable* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
    expect_shape(*t, 7, 7);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1.front(), 0.01e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1.back(), 1.5e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2.front(), 1.12721e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2.back(), 551.117e-12);
  // Read from the kit file's group "cell_rise of PAD from OUT, when
  // !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW": first row, first column 3.0909335,
  // last row, last column 40.5838070 (ns).
  EXPECT_DOUBLE_EQ(arc.cell_rise.values.front().front(), 3.0909335e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values.back().back(), 40.5838070e-9);
  // Same group, fall_transition: first row, last column 17.8606620 (ns).
  EXPECT_DOUBLE_EQ(arc.fall_transition.values.front().back(), 17.8606620e-9);
}

TEST(KitTable, WhenIsComparedWithoutBlanksOrEnclosingParentheses) {
  NldmArc spaced = read_kit_arc(kPadLib, kGpio, "PAD", "OUT", "( !OE_N&DM[2] & DM[1]&!DM[0] & !SLOW )");
  EXPECT_DOUBLE_EQ(spaced.cell_rise.values.front().front(), 3.0909335e-9);
}

TEST(KitTable, InFromPadOfTheGpioKit) {
  NldmArc arc = read_kit_arc(kPadLib, kGpio, "IN", "PAD", "!IB_MODE_SEL & !VTRIP_SEL");
  for (const NldmTable* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
    expect_shape(*t, 12, 7);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1.front(), 0.01e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1.back(), 1500e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2.front(), 0.01e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2.back(), 1.40443e-12);
  // Read from the kit file's group "cell_rise of IN from PAD, when
  // !IB_MODE_SEL & !VTRIP_SEL": first row, first column 1.1515571 (ns).
  EXPECT_DOUBLE_EQ(arc.cell_rise.values.front().front(), 1.1515571e-9);
}

TEST(KitTable, GpioArcOfAnotherTimingTypeIsNotCombinational) {
  // PAD from OUT under this `when` has two timing groups in the kit file and
  // neither is combinational: three_state_enable_fall at line 3375 (cell_fall
  // and fall_transition only) and three_state_disable_rise at line 3793. The
  // first is named.
  std::string message = error_of(kPadLib, kGpio, "PAD", "OUT", "!OE_N & DM[2] & !DM[1] & !DM[0] & SLOW", 3375);
  EXPECT_NE(message.find("three_state_enable_fall"), std::string::npos);
}

TEST(KitTable, InverterOfTheHdKit) {
  NldmArc arc = read_kit_arc(kHdLib, "sky130_fd_sc_hd__inv_2", "Y", "A", "");
  for (const NldmTable* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
    expect_shape(*t, 7, 7);
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1.front(), 0.01e-9);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2.front(), 0.0005e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2.back(), 0.331431e-12);
  // Read from the kit file's group "cell_rise of Y from A" of
  // sky130_fd_sc_hd__inv_2: first row, first column 0.0175587 (ns).
  EXPECT_DOUBLE_EQ(arc.cell_rise.values.front().front(), 0.0175587e-9);
  // Same group's cell_fall, first row, first column 0.0119446 (ns).
  EXPECT_DOUBLE_EQ(arc.cell_fall.values.front().front(), 0.0119446e-9);
}

TEST(KitTable, MadeUpKitInPicosecondsAndFemtofarads) {
  NldmArc arc = read_kit_arc(case_path("kit_small.lib"), "toy", "Y", "A", "");
  expect_shape(arc.cell_rise, 2, 3);
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1[0], 10e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1[1], 20e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2[0], 1e-15);
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_2[2], 4e-15);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values[0][0], 100e-12);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values[1][2], 230e-12);
  EXPECT_DOUBLE_EQ(arc.cell_fall.values[1][0], 60e-12);
  EXPECT_DOUBLE_EQ(arc.rise_transition.values[0][1], 40e-12);
  EXPECT_DOUBLE_EQ(arc.fall_transition.values[1][2], 37e-12);

  NldmArc when = read_kit_arc(case_path("kit_small.lib"), "toy", "Y", "A", "B & !C");
  EXPECT_DOUBLE_EQ(when.cell_rise.index_2[2], 9e-15);
  EXPECT_DOUBLE_EQ(when.fall_transition.values[1][2], 24e-12);

  NldmArc bus = read_kit_arc(case_path("kit_small.lib"), "toy", "D[1]", "A", "");
  EXPECT_DOUBLE_EQ(bus.fall_transition.values[1][1], 7e-12);
}

TEST(KitTable, MissingInputsFail) {
  std::string small = case_path("kit_small.lib");
  error_of(case_path("no_such.lib"), "toy", "Y", "A", "", 0);
  error_of(small, "missing", "Y", "A", "", 3);    // the library group
  error_of(small, "toy", "Q", "A", "", 22);       // the cell group
  error_of(small, "toy", "Y", "A", "B & C", 25);  // the pin group
  error_of(small, "toy", "Y", "B", "", 25);
  std::string message = error_of(small, "toy", "Y", "EN", "A", 63);
  EXPECT_NE(message.find("three_state_enable"), std::string::npos);
}

TEST(KitTable, GarbledTablesFail) {
  EXPECT_NE(error_of(case_path("kit_twice.lib"), "c", "Y", "A", "", 14).find("twice"), std::string::npos);
  EXPECT_NE(error_of(case_path("kit_ragged.lib"), "c", "Y", "A", "", 14).find("row 2"), std::string::npos);
  EXPECT_NE(error_of(case_path("kit_not_a_number.lib"), "c", "Y", "A", "", 14).find("4x"), std::string::npos);
  EXPECT_NE(error_of(case_path("kit_not_increasing.lib"), "c", "Y", "A", "", 12).find("not increasing"),
            std::string::npos);
  EXPECT_NE(error_of(case_path("kit_no_fall_transition.lib"), "c", "Y", "A", "", 7).find("fall_transition"),
            std::string::npos);
  EXPECT_NE(error_of(case_path("kit_scalar.lib"), "c", "Y", "A", "", 12).find("scalar"), std::string::npos);
}

TEST(KitLookup, GridPointsAreExact) {
  NldmTable table = bilinear_table();
  for (double s : table.index_1)
    for (double l : table.index_2) EXPECT_DOUBLE_EQ(table_lookup(table, s, l, TableEdge::Extend), exact(s, l));
}

TEST(KitLookup, OffGridInBothAxes) {
  NldmTable table = bilinear_table();
  EXPECT_NEAR(table_lookup(table, 1.25, 17.0, TableEdge::Extend), exact(1.25, 17.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 1.25, 10.0, TableEdge::Extend), exact(1.25, 10.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 1.0, 17.0, TableEdge::Extend), exact(1.0, 17.0), 1e-9);
}

TEST(KitLookup, LastIntervalOfBothAxes) {
  NldmTable table = bilinear_table();
  EXPECT_NEAR(table_lookup(table, 5.0, 90.0, TableEdge::Extend), exact(5.0, 90.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 3.0, 20.0, TableEdge::Extend), exact(3.0, 20.0), 1e-9);
}

// Beyond an edge the edge interval is extended; a bilinear function stays exact.
TEST(KitLookup, BeyondEveryEdgeIsLinearExtension) {
  NldmTable table = bilinear_table();
  EXPECT_NEAR(table_lookup(table, 0.5, 15.0, TableEdge::Extend), exact(0.5, 15.0), 1e-9);    // below index_1
  EXPECT_NEAR(table_lookup(table, 8.0, 15.0, TableEdge::Extend), exact(8.0, 15.0), 1e-9);    // above index_1
  EXPECT_NEAR(table_lookup(table, 1.5, 4.0, TableEdge::Extend), exact(1.5, 4.0), 1e-9);      // below index_2
  EXPECT_NEAR(table_lookup(table, 1.5, 150.0, TableEdge::Extend), exact(1.5, 150.0), 1e-9);  // above index_2
  EXPECT_NEAR(table_lookup(table, 0.5, 4.0, TableEdge::Extend), exact(0.5, 4.0), 1e-9);      // below both
  EXPECT_NEAR(table_lookup(table, 8.0, 150.0, TableEdge::Extend), exact(8.0, 150.0), 1e-9);  // above both
  EXPECT_NEAR(table_lookup(table, 0.5, 150.0, TableEdge::Extend), exact(0.5, 150.0), 1e-9);
  EXPECT_NEAR(table_lookup(table, 8.0, 4.0, TableEdge::Extend), exact(8.0, 4.0), 1e-9);
}

TEST(KitLookup, NonBilinearMidpointIsTheCornerAverage) {
  NldmTable table;
  table.index_1 = {0.0, 1.0};
  table.index_2 = {0.0, 1.0};
  table.values = {{0.0, 1.0}, {4.0, 9.0}};  // s^2 + l^2 style corners
  // (0 + 1 + 4 + 9) / 4 = 3.5
  EXPECT_DOUBLE_EQ(table_lookup(table, 0.5, 0.5, TableEdge::Extend), 3.5);
  // Beyond index_1: edge interval 0 -> 4 at l = 0 extended to s = 2 gives 8.
  EXPECT_DOUBLE_EQ(table_lookup(table, 2.0, 0.0, TableEdge::Extend), 8.0);
}
