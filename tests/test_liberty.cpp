// ============================================================
// test_liberty.cpp  Tests of the per-cell Liberty writer
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "Support.h"
#include "deck/NldmTable.h"
#include "writer/Liberty.h"

using namespace cupring;

namespace {

KitHeader ns_pf_kit() { return sky130_like_kit(); }

OperatingCondition tt_corner() {
  OperatingCondition corner;
  corner.name = "tt";
  corner.supplies = {{"vdd", 1.8}};
  corner.grounds = {{"vss", 0.0}};
  corner.temperature = 25.0;
  corner.has_temperature = true;
  return corner;
}

Cell inverter() {
  Cell cell;
  cell.name = "inv_test";
  cell.inst_path = "cells/inv_test.inst";
  cell.ports = {{"A", PortClass::Input, "core", "", {}},      {"Y", PortClass::Output, "core", "", {}},
                {"VPWR", PortClass::Supply, "", "vdd", {}},   {"VGND", PortClass::Ground, "", "vss", {}},
                {"VPB", PortClass::Supply, "", "vdd", {}},    {"VNB", PortClass::Ground, "", "vss", {}},
                {"TIE", PortClass::Tie, "", "vss", {}}};
  cell.functions["Y"] = "!A";
  cell.arcs = {{"A", "Y", "negative_unate", {}}};
  return cell;
}

NldmTable table(std::vector<std::vector<double>> values) {
  return NldmTable{{1e-11, 1e-9}, {1e-15, 1e-12}, std::move(values)};
}

// Largest transition 1.2 ns in rise_transition when rise_biggest, else in fall_transition;
// largest load 2 pF in cell_rise when rise_biggest, else in fall_transition.
CellResult inverter_result(bool rise_biggest = true) {
  NldmArc arc;
  arc.related_pin = "A";
  arc.pin = "Y";
  arc.timing_sense = "negative_unate";
  arc.cell_rise = table({{1e-11, 2e-10}, {3e-10, 1e-9}});
  arc.cell_fall = table({{2e-11, 1.5e-10}, {2.5e-10, 8e-10}});
  arc.rise_transition = table({{3e-11, 1.2e-9}, {6e-10, 9e-10}});
  arc.fall_transition = table({{2e-11, 3e-10}, {7e-10, 5e-10}});
  if (!rise_biggest) {
    arc.rise_transition = table({{3e-11, 7e-10}, {6e-10, 5e-10}});
    arc.fall_transition = table({{2e-11, 3e-10}, {1.2e-9, 9e-10}});
  }
  (rise_biggest ? arc.cell_rise : arc.fall_transition).index_2.back() = 2e-12;
  CellResult result;
  result.cell = "inv_test";
  result.corner = "tt";
  result.area = 3.75;
  result.arcs = {arc};
  result.capacitances = {{"A", 2e-15, 4e-15}};
  return result;
}

std::string write(const CellResult& result, const KitHeader& kit = ns_pf_kit()) {
  return write_liberty(kit, tt_corner(), inverter(), result, "cupring test");
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

size_t count(const std::string& text, const std::string& part) {
  size_t n = 0;
  for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++n;
  return n;
}

// The group that starts with head, up to its closing brace.
std::string group(const std::string& text, const std::string& head) {
  size_t start = text.find(head);
  if (start == std::string::npos) return "";
  int depth = 0;
  for (size_t i = text.find('{', start); i < text.size(); ++i) {
    if (text[i] == '{') ++depth;
    if (text[i] == '}' && --depth == 0) return text.substr(start, i + 1 - start);
  }
  return "";
}

double attribute(const std::string& text, const std::string& name) {
  size_t at = text.find(name + " : ");
  if (at == std::string::npos) return std::numeric_limits<double>::quiet_NaN();
  return std::stod(text.substr(at + name.size() + 3));
}

void expect_input_error(const CellResult& result) {
  try {
    write(result);
    ADD_FAILURE() << "no InputError";
  } catch (const InputError& e) {
    EXPECT_EQ(e.where().file, "cells/inv_test.inst");
    EXPECT_TRUE(has(e.what(), "cells/inv_test.inst")) << e.what();
  }
}

}  // namespace

TEST(Liberty, HeaderCopiesKitUnitsAndThresholds) {
  std::string lib = write(inverter_result());
  EXPECT_EQ(lib.substr(0, lib.find('\n')), "/* cupring test */");
  EXPECT_TRUE(has(lib, "library (\"inv_test__tt\") {"));
  EXPECT_TRUE(has(lib, "delay_model : table_lookup;"));
  EXPECT_TRUE(has(lib, "time_unit : \"1ns\";"));
  EXPECT_TRUE(has(lib, "voltage_unit : \"1V\";"));
  EXPECT_TRUE(has(lib, "current_unit : \"1mA\";"));
  EXPECT_TRUE(has(lib, "leakage_power_unit : \"1nW\";"));
  EXPECT_TRUE(has(lib, "pulling_resistance_unit : \"1kohm\";"));
  EXPECT_TRUE(has(lib, "capacitive_load_unit (1, \"pf\");"));
  for (const char* edge : {"rise", "fall"}) {
    EXPECT_EQ(attribute(lib, std::string("input_threshold_pct_") + edge), 50.0);
    EXPECT_EQ(attribute(lib, std::string("output_threshold_pct_") + edge), 50.0);
    EXPECT_EQ(attribute(lib, std::string("slew_lower_threshold_pct_") + edge), 20.0);
    EXPECT_EQ(attribute(lib, std::string("slew_upper_threshold_pct_") + edge), 80.0);
  }
  EXPECT_EQ(attribute(lib, "slew_derate_from_library"), 1.0);
  EXPECT_EQ(attribute(lib, "nom_process"), 1.0);
  EXPECT_EQ(attribute(lib, "nom_temperature"), 25.0);
  EXPECT_EQ(attribute(lib, "nom_voltage"), 1.8);
  EXPECT_TRUE(has(lib, "operating_conditions (\"tt\") {"));
  EXPECT_TRUE(has(lib, "default_operating_conditions : \"tt\";"));
  EXPECT_TRUE(has(lib, "voltage_map (\"VPWR\", 1.8);"));
  EXPECT_TRUE(has(lib, "voltage_map (\"VGND\", 0);"));
  EXPECT_TRUE(has(lib, "voltage_map (\"VPB\", 1.8);"));
  EXPECT_TRUE(has(lib, "voltage_map (\"VNB\", 0);"));
  EXPECT_FALSE(has(lib, "voltage_map (\"TIE\""));
}

TEST(Liberty, ConvertsSecondsAndFaradsToKitUnits) {
  std::string lib = write(inverter_result());
  std::string rise = group(lib, "cell_rise (");
  EXPECT_TRUE(has(rise, "index_1 (\"0.01, 1\");")) << rise;
  EXPECT_TRUE(has(rise, "index_2 (\"0.001, 2\");")) << rise;
  std::string fall = group(lib, "cell_fall (");
  EXPECT_TRUE(has(fall, "index_2 (\"0.001, 1\");")) << fall;
  std::string a = group(lib, "pin (\"A\")");
  EXPECT_DOUBLE_EQ(attribute(a, "capacitance"), 0.003);
  EXPECT_DOUBLE_EQ(attribute(a, "rise_capacitance"), 0.002);
  EXPECT_DOUBLE_EQ(attribute(a, "fall_capacitance"), 0.004);
  EXPECT_EQ(attribute(group(lib, "cell (\"inv_test\")"), "area"), 3.75);
}

TEST(Liberty, ConvertsToPicosecondsAndFemtofarads) {
  KitHeader kit = ns_pf_kit();
  kit.time_unit = "1ps";
  kit.time_seconds = 1e-12;
  kit.capacitive_load_name = "ff";
  kit.capacitance_farads = 1e-15;
  std::string lib = write(inverter_result(), kit);
  EXPECT_TRUE(has(lib, "time_unit : \"1ps\";"));
  EXPECT_TRUE(has(lib, "capacitive_load_unit (1, \"ff\");"));
  std::string fall = group(lib, "cell_fall (");
  EXPECT_TRUE(has(fall, "index_1 (\"10, 1000\");")) << fall;
  EXPECT_TRUE(has(fall, "index_2 (\"1, 1000\");")) << fall;
  EXPECT_TRUE(has(fall, "\"20, 150\"")) << fall;
  EXPECT_DOUBLE_EQ(attribute(group(lib, "pin (\"A\")"), "capacitance"), 3.0);
}

TEST(Liberty, RowsFollowIndex1) {
  std::string rise = group(write(inverter_result()), "cell_rise (");
  size_t first = rise.find("\"0.01, 0.2\"");
  size_t second = rise.find("\"0.3, 1\"");
  ASSERT_NE(first, std::string::npos) << rise;
  ASSERT_NE(second, std::string::npos) << rise;
  EXPECT_LT(first, second);
  EXPECT_FALSE(has(rise, "0.01, 0.3"));
}

TEST(Liberty, NumbersRoundTripTo1e7) {
  CellResult result = inverter_result();
  result.arcs[0].cell_fall.values[0][0] = 1.23456789e-10;
  std::string fall = group(write(result), "cell_fall (");
  size_t at = fall.find("values (\"");
  ASSERT_NE(at, std::string::npos);
  double value = std::stod(fall.substr(at + 9));
  EXPECT_NEAR(value, 0.123456789, 0.123456789 * 1e-7);
}

TEST(Liberty, OutputLimitsAreTheLargestValues) {
  for (bool rise_biggest : {true, false}) {
    std::string y = group(write(inverter_result(rise_biggest)), "pin (\"Y\")");
    EXPECT_DOUBLE_EQ(attribute(y, "max_capacitance"), 2.0) << "rise_biggest " << rise_biggest;
    EXPECT_DOUBLE_EQ(attribute(y, "max_transition"), 1.2) << "rise_biggest " << rise_biggest;
  }
}

TEST(Liberty, PinsPowerPinsAndTiming) {
  std::string lib = write(inverter_result());
  std::string vpwr = group(lib, "pg_pin (\"VPWR\")");
  EXPECT_TRUE(has(vpwr, "pg_type : primary_power;")) << vpwr;
  EXPECT_TRUE(has(vpwr, "related_bias_pin : \"VPB\";")) << vpwr;
  std::string vgnd = group(lib, "pg_pin (\"VGND\")");
  EXPECT_TRUE(has(vgnd, "pg_type : primary_ground;")) << vgnd;
  EXPECT_TRUE(has(vgnd, "related_bias_pin : \"VNB\";")) << vgnd;
  std::string vpb = group(lib, "pg_pin (\"VPB\")");
  EXPECT_TRUE(has(vpb, "pg_type : nwell;")) << vpb;
  EXPECT_TRUE(has(vpb, "physical_connection : device_layer;")) << vpb;
  std::string vnb = group(lib, "pg_pin (\"VNB\")");
  EXPECT_TRUE(has(vnb, "pg_type : pwell;")) << vnb;
  EXPECT_TRUE(has(vnb, "physical_connection : device_layer;")) << vnb;

  std::string a = group(lib, "pin (\"A\")");
  EXPECT_TRUE(has(a, "direction : input;"));
  EXPECT_TRUE(has(a, "related_power_pin : \"VPWR\";"));
  EXPECT_TRUE(has(a, "related_ground_pin : \"VGND\";"));
  std::string y = group(lib, "pin (\"Y\")");
  EXPECT_TRUE(has(y, "direction : output;"));
  EXPECT_TRUE(has(y, "function : \"!A\";"));
  EXPECT_EQ(count(y, "timing ()"), 1u);
  std::string timing = group(y, "timing ()");
  EXPECT_TRUE(has(timing, "related_pin : \"A\";"));
  EXPECT_TRUE(has(timing, "timing_sense : negative_unate;"));
  EXPECT_TRUE(has(timing, "timing_type : combinational;"));
  for (const char* name : {"cell_rise (", "cell_fall (", "rise_transition (", "fall_transition ("})
    EXPECT_EQ(count(timing, name), 1u) << name;

  // A tied mode pin is an input pin with no capacitance and no timing.
  std::string tie = group(lib, "pin (\"TIE\")");
  EXPECT_TRUE(has(tie, "direction : input;"));
  EXPECT_FALSE(has(tie, "capacitance"));
  EXPECT_FALSE(has(tie, "timing"));
}

// A made-up three-state pad: A drives the inout PAD while OE_N is low. Its
// table is characterised at external loads 0.01, 2.3452 and 14.4625 pF, and
// PAD measures 1.9 pF rising and 2.1 pF falling, so it is written with
// capacitance 2.0 pF and every index is the external load plus 2.0 pF: 2.01,
// 4.3452 and 16.4625 pF, the last also its max_capacitance.
TEST(Liberty, InoutTableIsIndexedByExternalLoadPlusTheWrittenPinCapacitance) {
  Cell cell;
  cell.name = "pad_test";
  cell.ports = {{"A", PortClass::Input, "core", "", {}},   {"OE_N", PortClass::Input, "core", "", {}},
                {"PAD", PortClass::Inout, "io", "", {}},   {"VPWR", PortClass::Supply, "", "vdd", {}},
                {"VGND", PortClass::Ground, "", "vss", {}}};
  cell.functions["PAD"] = "A";
  cell.three_states["PAD"] = "OE_N";
  cell.arcs = {{"A", "PAD", "positive_unate", {}}};

  NldmTable external{{1e-11, 1e-9}, {0.01e-12, 2.3452e-12, 14.4625e-12}, {{1e-9, 2e-9, 5e-9}, {1.5e-9, 2.5e-9, 5.5e-9}}};
  NldmArc arc;
  arc.related_pin = "A";
  arc.pin = "PAD";
  arc.timing_sense = "positive_unate";
  arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = external;
  CellResult result;
  result.cell = "pad_test";
  result.corner = "tt";
  result.capacitances = {{"A", 2e-15, 2e-15}, {"OE_N", 3e-15, 3e-15}, {"PAD", 1.9e-12, 2.1e-12}};
  double written = written_capacitance(result.capacitances[2]);
  result.arcs = {indexed_with_pin(arc, written)};

  std::string pad = group(write_liberty(ns_pf_kit(), tt_corner(), cell, result, "cupring test"), "pin (\"PAD\")");
  EXPECT_DOUBLE_EQ(attribute(pad, "capacitance"), 2.0);
  EXPECT_TRUE(has(pad, "index_2 (\"2.01, 4.3452, 16.4625\");")) << pad;
  EXPECT_DOUBLE_EQ(attribute(pad, "max_capacitance"), 16.4625);
  EXPECT_TRUE(has(pad, "three_state : \"OE_N\";")) << pad;
  EXPECT_THROW(indexed_with_pin(arc, -1e-15), std::invalid_argument);
}

TEST(Liberty, OneTemplatePerGrid) {
  std::string lib = write(inverter_result());
  EXPECT_EQ(count(lib, "lu_table_template ("), 2u);
  EXPECT_EQ(count(lib, "variable_1 : input_net_transition;"), 2u);
  EXPECT_EQ(count(lib, "variable_2 : total_output_net_capacitance;"), 2u);
  CellResult same = inverter_result();
  same.arcs[0].cell_rise.index_2.back() = 1e-12;
  same.arcs[0].fall_transition.index_2.back() = 1e-12;
  EXPECT_EQ(count(write(same), "lu_table_template ("), 1u);
}

TEST(Liberty, RaggedTableThrows) {
  CellResult result = inverter_result();
  result.arcs[0].cell_fall.values[1].pop_back();
  expect_input_error(result);
  result = inverter_result();
  result.arcs[0].rise_transition.values.pop_back();
  expect_input_error(result);
}

TEST(Liberty, NonIncreasingIndexThrows) {
  CellResult result = inverter_result();
  result.arcs[0].cell_rise.index_1 = {1e-9, 1e-11};
  expect_input_error(result);
  result = inverter_result();
  result.arcs[0].fall_transition.index_2 = {1e-12, 1e-12};
  expect_input_error(result);
}

TEST(Liberty, EmptyTableThrows) {
  CellResult result = inverter_result();
  result.arcs[0].cell_fall = NldmTable{};
  expect_input_error(result);
}

TEST(Liberty, NonFiniteValueThrows) {
  CellResult result = inverter_result();
  result.arcs[0].cell_rise.values[0][1] = std::numeric_limits<double>::quiet_NaN();
  expect_input_error(result);
  result = inverter_result();
  result.arcs[0].fall_transition.values[1][0] = std::numeric_limits<double>::infinity();
  expect_input_error(result);
}

TEST(Liberty, DerivedDomainsAndSdfCondAreWritten) {
  // A cell with a second supply pair, so a derived domain differs from the primary one
  Cell cell = inverter();
  cell.ports.push_back({"VDDIO", PortClass::Supply, "", "vdd", {}});
  cell.ports.push_back({"VSSIO", PortClass::Ground, "", "vss", {}});
  CellResult result = inverter_result();
  result.related["A"] = {"VDDIO", "VGND"};
  result.related["Y"] = {"VPWR", "VSSIO"};
  result.arcs[0].when = "!TIE";
  result.arcs[0].sdf_cond = "TIE==1'b0";
  std::string text = write_liberty(ns_pf_kit(), tt_corner(), cell, result, "test");
  std::string a = group(text, "pin (\"A\")");
  std::string y = group(text, "pin (\"Y\")");
  EXPECT_TRUE(has(a, "related_power_pin : \"VDDIO\";")) << a;
  EXPECT_TRUE(has(a, "related_ground_pin : \"VGND\";")) << a;
  EXPECT_TRUE(has(y, "related_power_pin : \"VPWR\";")) << y;
  EXPECT_TRUE(has(y, "related_ground_pin : \"VSSIO\";")) << y;
  EXPECT_TRUE(has(y, "when : \"!TIE\";")) << y;
  EXPECT_TRUE(has(y, "sdf_cond : \"TIE==1'b0\";")) << y;

  // Named related pins stand where nothing was derived
  Cell named = cell;
  for (Port& port : named.ports)
    if (port.name == "TIE") port.named_related = {"VDDIO", "VSSIO"};
  std::string tie = group(write_liberty(ns_pf_kit(), tt_corner(), named, inverter_result(), "test"), "pin (\"TIE\")");
  EXPECT_TRUE(has(tie, "related_power_pin : \"VDDIO\";")) << tie;
}

TEST(Liberty, DerivedDomainOnNoRailThrows) {
  Cell cell = inverter();
  CellResult swapped = inverter_result();
  swapped.related["A"] = {"VGND", "VPWR"};
  EXPECT_THROW(write_liberty(ns_pf_kit(), tt_corner(), cell, swapped, "test"), InputError);
  CellResult rail = inverter_result();
  rail.related["VPWR"] = {"VPWR", "VGND"};
  EXPECT_THROW(write_liberty(ns_pf_kit(), tt_corner(), cell, rail, "test"), InputError);
}
