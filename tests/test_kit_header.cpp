// ============================================================
// test_kit_header.cpp  Tests of the kit Liberty header reader
// ============================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "config/KitHeader.h"

using cupring::InputError;
using cupring::KitHeader;
using cupring::read_kit_header;

namespace {

std::string case_path(const std::string& name) { return std::string(CUPRING_ROOT) + "/tests/cases/" + name; }

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? root : "/opt/pdk";
}

void expect_sky130_header(const KitHeader& kit) {
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(kit.output_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(kit.output_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(kit.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_DOUBLE_EQ(kit.slew_lower_threshold_pct_fall, 20.0);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_rise, 80.0);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_DOUBLE_EQ(kit.slew_derate_from_library, 1.0);
  EXPECT_EQ(kit.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(kit.time_seconds, 1e-9);
  EXPECT_EQ(kit.voltage_unit, "1V");
  EXPECT_EQ(kit.current_unit, "1mA");
  EXPECT_EQ(kit.leakage_power_unit, "1nW");
  EXPECT_EQ(kit.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(kit.capacitive_load_scale, 1.0);
  EXPECT_EQ(kit.capacitive_load_name, "pf");
  EXPECT_DOUBLE_EQ(kit.capacitance_farads, 1e-12);
  EXPECT_DOUBLE_EQ(kit.nom_process, 1.0);
  EXPECT_DOUBLE_EQ(kit.nom_temperature, 25.0);
  EXPECT_DOUBLE_EQ(kit.nom_voltage, 1.8);
}

// Reads path expecting an InputError; returns its message.
std::string error_of(const std::string& path, int line) {
  try {
    read_kit_header(path);
  } catch (const InputError& e) {
    EXPECT_EQ(e.where().file, path);
    EXPECT_EQ(e.where().line, line);
    std::string where = line > 0 ? path + ":" + std::to_string(line) : path;
    EXPECT_NE(std::string(e.what()).find(where), std::string::npos) << e.what();
    return e.what();
  }
  ADD_FAILURE() << path << " was read without error";
  return "";
}

}  // namespace

TEST(KitHeader, ReadsSky130StandardCellHeader) {
  std::string path = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  KitHeader kit = read_kit_header(path);
  EXPECT_EQ(kit.path, path);
  EXPECT_EQ(kit.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
  expect_sky130_header(kit);
}

TEST(KitHeader, ReadsSky130IoHeaderWithLicenceAndContinuation) {
  std::string path =
      pdk_root() + "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
  KitHeader kit = read_kit_header(path);
  EXPECT_EQ(kit.library_name, "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30");
  expect_sky130_header(kit);
}

TEST(KitHeader, ReadsEveryFieldAndStopsAtFirstCell) {
  KitHeader kit = read_kit_header(case_path("kit_header_good.lib"));
  EXPECT_EQ(kit.library_name, "made_up_kit__tt_027C_1v20");
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_rise, 45.0);
  EXPECT_DOUBLE_EQ(kit.input_threshold_pct_fall, 55.0);
  EXPECT_DOUBLE_EQ(kit.output_threshold_pct_rise, 40.0);
  EXPECT_DOUBLE_EQ(kit.output_threshold_pct_fall, 60.0);
  EXPECT_DOUBLE_EQ(kit.slew_lower_threshold_pct_rise, 10.0);
  EXPECT_DOUBLE_EQ(kit.slew_lower_threshold_pct_fall, 15.0);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_rise, 90.0);
  EXPECT_DOUBLE_EQ(kit.slew_upper_threshold_pct_fall, 85.0);
  EXPECT_DOUBLE_EQ(kit.slew_derate_from_library, 0.5);
  EXPECT_EQ(kit.time_unit, "1ps");
  EXPECT_DOUBLE_EQ(kit.time_seconds, 1e-12);
  EXPECT_EQ(kit.voltage_unit, "1V");
  EXPECT_EQ(kit.current_unit, "1uA");
  EXPECT_EQ(kit.leakage_power_unit, "1nW");
  EXPECT_EQ(kit.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(kit.capacitive_load_scale, 1.0);
  EXPECT_EQ(kit.capacitive_load_name, "ff");
  EXPECT_DOUBLE_EQ(kit.capacitance_farads, 1e-15);
  EXPECT_DOUBLE_EQ(kit.nom_process, 1.0);
  EXPECT_DOUBLE_EQ(kit.nom_temperature, 27.0);
  EXPECT_DOUBLE_EQ(kit.nom_voltage, 1.2);
}

TEST(KitHeader, MissingAttributeNamesLibraryLine) {
  std::string message = error_of(case_path("kit_header_missing_attribute.lib"), 5);
  EXPECT_NE(message.find("slew_upper_threshold_pct_fall"), std::string::npos) << message;
}

TEST(KitHeader, NonNumberNamesItsLine) {
  std::string message = error_of(case_path("kit_header_not_a_number.lib"), 46);
  EXPECT_NE(message.find("nom_voltage"), std::string::npos) << message;
}

TEST(KitHeader, UnterminatedStringNamesItsLine) {
  std::string message = error_of(case_path("kit_header_unterminated_string.lib"), 10);
  EXPECT_NE(message.find("unterminated string"), std::string::npos) << message;
}

TEST(KitHeader, UnknownTimeUnitNamesItsLine) {
  std::string message = error_of(case_path("kit_header_unknown_time_unit.lib"), 10);
  EXPECT_NE(message.find("1hr"), std::string::npos) << message;
}

TEST(KitHeader, UnknownCapacitanceUnitNamesItsLine) {
  std::string message = error_of(case_path("kit_header_unknown_capacitance_unit.lib"), 15);
  EXPECT_NE(message.find("nf"), std::string::npos) << message;
}

TEST(KitHeader, AttributeWithoutValueNamesItsLine) {
  std::string message = error_of(case_path("kit_header_no_value.lib"), 11);
  EXPECT_NE(message.find("voltage_unit"), std::string::npos) << message;
}

TEST(KitHeader, MissingFileNamesTheFile) {
  std::string message = error_of(case_path("kit_header_does_not_exist.lib"), 0);
  EXPECT_NE(message.find("cannot open"), std::string::npos) << message;
}
