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

// Runs `call` expecting an InputError at `line` of `path`; returns its message.
template <typename Call>
std::string error_at(Call call, const std::string& path, int line) {
  try {
    call();
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, path);
    EXPECT_EQ(error.where().line, line) << error.what();
    return error.what();
  }
  ADD_FAILURE() << "no InputError for " << path << " line " << line;
  return "";
}

// Reads an arc expecting an InputError at `line` of `path`; returns its message.
std::string error_of(const std::string& path, const std::string& cell, const std::string& pin,
                     const std::string& related, const std::string& when, int line) {
  return error_at([&] { read_kit_arc(path, cell, pin, related, when); }, path, line);
}

void expect_shape(const NldmTable& table, size_t rows, size_t columns) {
  ASSERT_EQ(table.index_1.size(), rows);
  ASSERT_EQ(table.index_2.size(), columns);
  ASSERT_EQ(table.values.size(), rows);
  for (const auto& row : table.values) EXPECT_EQ(row.size(), columns);
}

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
  EXPECT_NE(error_of(case_path("kit_twice.lib"), "c", "Y", "A", "", 15).find("twice"), std::string::npos);
  EXPECT_NE(error_of(case_path("kit_ragged.lib"), "c", "Y", "A", "", 15).find("row 2"), std::string::npos);
  EXPECT_NE(error_of(case_path("kit_not_a_number.lib"), "c", "Y", "A", "", 15).find("4x"), std::string::npos);
  EXPECT_NE(error_of(case_path("kit_not_increasing.lib"), "c", "Y", "A", "", 13).find("not increasing"),
            std::string::npos);
  EXPECT_NE(error_of(case_path("kit_no_fall_transition.lib"), "c", "Y", "A", "", 8).find("fall_transition"),
            std::string::npos);
  EXPECT_NE(error_of(case_path("kit_scalar.lib"), "c", "Y", "A", "", 13).find("scalar"), std::string::npos);
}

// ============================================================
// Table templates
// ============================================================

// Templates are kept only up to the cell, so one defined after it is unknown
// to its tables as much as one defined nowhere.
TEST(KitTemplate, TemplateDefinedAfterTheCellFails) {
  std::string message = error_of(case_path("kit_template_late.lib"), "c", "Y", "A", "", 12);
  EXPECT_NE(message.find("cell_fall"), std::string::npos) << message;
  EXPECT_NE(message.find("late"), std::string::npos) << message;
}

TEST(KitTemplate, TemplateDefinedNowhereFails) {
  std::string message = error_of(case_path("kit_template_unknown.lib"), "c", "Y", "A", "", 13);
  EXPECT_NE(message.find("rise_transition"), std::string::npos) << message;
  EXPECT_NE(message.find("nowhere"), std::string::npos) << message;
}

// A load by slew template is refused rather than transposed.
TEST(KitTemplate, LoadBySlewTemplateIsRefused) {
  std::string message = error_of(case_path("kit_swapped_axes.lib"), "c", "Y", "A", "", 16);
  EXPECT_NE(message.find("cell_fall"), std::string::npos) << message;
  EXPECT_NE(message.find("load_by_slew"), std::string::npos) << message;
  EXPECT_NE(message.find("total_output_net_capacitance, input_net_transition"), std::string::npos) << message;
}

// ============================================================
// Pin capacitance and domain
// ============================================================

// kit_pins.lib counts capacitance in units of 10 fF.
TEST(KitPin, CapacitanceIsScaledByTheLoadUnit) {
  std::string pins = case_path("kit_pins.lib");
  EXPECT_DOUBLE_EQ(read_kit_pin_capacitance(pins, "pins", "A"), 2.5e-15);     // 0.25 x 10 fF
  EXPECT_DOUBLE_EQ(read_kit_pin_capacitance(pins, "pins", "D[0]"), 5e-15);    // 0.5 x 10 fF, in a bus
  EXPECT_DOUBLE_EQ(read_kit_pin_capacitance(case_path("kit_small.lib"), "toy", "A"), 2.5e-15);  // 2.5 x 1 fF
}

TEST(KitPin, DomainAndCapacitanceOfAPin) {
  std::string pins = case_path("kit_pins.lib");
  KitPin a = read_kit_pin(pins, "pins", "A");
  EXPECT_EQ(a.related_power_pin, "VPWR");
  EXPECT_EQ(a.related_ground_pin, "VGND");
  EXPECT_DOUBLE_EQ(a.capacitance, 2.5e-15);

  // No capacitance: zero; a quoted and a bare name read alike.
  KitPin b = read_kit_pin(pins, "pins", "B");
  EXPECT_EQ(b.related_power_pin, "VCCD");
  EXPECT_EQ(b.related_ground_pin, "VSSD");
  EXPECT_EQ(b.capacitance, 0.0);
}

TEST(KitPin, MissingCapacitanceFailsOnThePin) {
  std::string pins = case_path("kit_pins.lib");
  std::string message = error_at([&] { read_kit_pin_capacitance(pins, "pins", "B"); }, pins, 13);
  EXPECT_NE(message.find("pin B"), std::string::npos) << message;
}

TEST(KitPin, GarbledCapacitanceFailsOnItsLine) {
  std::string pins = case_path("kit_pins.lib");
  const struct {
    const char* pin;
    int line;
  } cases[] = {{"TWO", 20}, {"WORD", 24}, {"ZERO", 28}};
  for (const auto& c : cases) {
    std::string message = error_at([&] { read_kit_pin_capacitance(pins, "pins", c.pin); }, pins, c.line);
    EXPECT_NE(message.find(std::string("pin ") + c.pin), std::string::npos) << message;
    message = error_at([&] { read_kit_pin(pins, "pins", c.pin); }, pins, c.line);
    EXPECT_NE(message.find(std::string("pin ") + c.pin), std::string::npos) << message;
  }
}

TEST(KitPin, MissingPinOrCellFails) {
  std::string pins = case_path("kit_pins.lib");
  error_at([&] { read_kit_pin_capacitance(pins, "pins", "Q"); }, pins, 6);
  error_at([&] { read_kit_pin(pins, "pins", "Q"); }, pins, 6);
  error_at([&] { read_kit_pin_capacitance(pins, "other", "A"); }, pins, 3);
  error_at([&] { read_kit_pin(pins, "other", "A"); }, pins, 3);
}

// ============================================================
// Lookup with the edge extended
// ============================================================
TEST(KitLookup, GridPointsAreExact) {
  NldmTable table = uneven_table();
  for (size_t i = 0; i < table.index_1.size(); ++i)
    for (size_t j = 0; j < table.index_2.size(); ++j)
      EXPECT_DOUBLE_EQ(table_lookup(table, table.index_1[i], table.index_2[j], TableEdge::Extend), table.values[i][j])
          << i << ", " << j;
}

TEST(KitLookup, OffGridInEveryIntervalOfBothAxes) {
  NldmTable table = uneven_table();
  for (const TablePoint& p : inside_points())
    EXPECT_NEAR(table_lookup(table, p.slew, p.load, TableEdge::Extend), p.value, 1e-12) << p.slew << ", " << p.load;
}

// Beyond an edge the edge cell is extended linearly, so u or v falls outside
// 0 to 1 and the same corner formula holds. A clamped lookup would give the
// edge value, shown after each.
TEST(KitLookup, BeyondEveryEdgeIsLinearExtension) {
  NldmTable table = uneven_table();
  auto extended = [&](double s, double l) { return table_lookup(table, s, l, TableEdge::Extend); };

  // below index_1: u = -0.5, v = 0.5 (clamped 13)
  // 1.5*0.5*7 - 0.5*0.5*13 + 1.5*0.5*19 - 0.5*0.5*2 = 5.25 - 3.25 + 14.25 - 0.5
  EXPECT_NEAR(extended(0.5, 15.0), 15.75, 1e-12);
  // above index_1, cell s 2 to 6: u = 6/4 = 1.5, v = 0.5 (clamped 14)
  // -0.5*0.5*13 + 1.5*0.5*5 - 0.5*0.5*2 + 1.5*0.5*23 = -3.25 + 3.75 - 0.5 + 17.25
  EXPECT_NEAR(extended(8.0, 15.0), 17.25, 1e-12);
  // below index_2: u = 0.5, v = -0.5 (clamped 10)
  // 0.5*1.5*7 + 0.5*1.5*13 - 0.5*0.5*19 - 0.5*0.5*2 = 5.25 + 9.75 - 4.75 - 0.5
  EXPECT_NEAR(extended(1.5, 5.0), 9.75, 1e-12);
  // above index_2, cell l 20 to 100: u = 0.5, v = 120/80 = 1.5 (clamped 17.5)
  // -0.5*0.5*19 - 0.5*0.5*2 + 0.5*1.5*4 + 0.5*1.5*31 = -4.75 - 0.5 + 3 + 23.25
  EXPECT_NEAR(extended(1.5, 140.0), 21.0, 1e-12);

  // below both: u = v = -0.5 (clamped 7)
  // 1.5*1.5*7 - 0.5*1.5*13 - 1.5*0.5*19 + 0.25*2 = 15.75 - 9.75 - 14.25 + 0.5
  EXPECT_NEAR(extended(0.5, 5.0), -7.75, 1e-12);
  // above both: u = v = 1.5 (clamped 11)
  // 0.25*2 - 1.5*0.5*23 - 0.5*1.5*31 + 1.5*1.5*11 = 0.5 - 17.25 - 23.25 + 24.75
  EXPECT_NEAR(extended(8.0, 140.0), -15.25, 1e-12);
  // below index_1, above index_2: u = -0.5, v = 1.5 (clamped 4)
  // -1.5*0.5*19 + 0.25*2 + 1.5*1.5*4 - 0.5*1.5*31 = -14.25 + 0.5 + 9 - 23.25
  EXPECT_NEAR(extended(0.5, 140.0), -28.0, 1e-12);
  // above index_1, below index_2: u = 1.5, v = -0.5 (clamped 5)
  // -0.5*1.5*13 + 1.5*1.5*5 + 0.25*2 - 1.5*0.5*23 = -9.75 + 11.25 + 0.5 - 17.25
  EXPECT_NEAR(extended(8.0, 5.0), -15.25, 1e-12);
}

TEST(KitLookup, OnePointIndexIsConstantAlongIt) {
  NldmTable table;
  table.index_1 = {2.0};
  table.index_2 = {10.0, 20.0};
  table.values  = {{3.0, 8.0}};
  // Any slew reads the one row; the load axis is still interpolated and
  // extended: 3 + 5 (l - 10) / 10.
  for (double s : {0.5, 2.0, 9.0}) {
    EXPECT_NEAR(table_lookup(table, s, 15.0, TableEdge::Extend), 5.5, 1e-12) << s;
    EXPECT_NEAR(table_lookup(table, s, 30.0, TableEdge::Extend), 13.0, 1e-12) << s;
    EXPECT_NEAR(table_lookup(table, s, 4.0, TableEdge::Extend), 0.0, 1e-12) << s;
  }

  table.index_1 = {1.0, 3.0};
  table.index_2 = {10.0};
  table.values  = {{4.0}, {10.0}};
  // 4 + 6 (s - 1) / 2 at any load
  for (double l : {1.0, 10.0, 50.0}) {
    EXPECT_NEAR(table_lookup(table, 2.0, l, TableEdge::Extend), 7.0, 1e-12) << l;
    EXPECT_NEAR(table_lookup(table, 5.0, l, TableEdge::Extend), 16.0, 1e-12) << l;
  }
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
