// ============================================================
// test_config.cpp  Tests of configure.tcl and CELL.inst reading
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "config/Config.h"
#include "config/KitHeader.h"
#include "deck/NldmTable.h"
#include "Support.h"

using namespace cupring;

namespace {

std::string case_path(const std::string& name) {
  return std::string(CUPRING_ROOT) + "/tests/cases/config/" + name;
}

void expect_grid(const std::vector<double>& actual, const std::vector<double>& expected) {
  ASSERT_EQ(actual.size(), expected.size());
  for (size_t i = 0; i < expected.size(); ++i)
    EXPECT_NEAR(actual[i], expected[i], 1e-9 * expected[i]) << "point " << i;
}

KitHeader sky130_thresholds() { return sky130_like_kit(); }

// Inverter whose two pins use one pin type
Cell inverter_of(const std::string& pin_type) {
  Cell cell;
  cell.name = "inv_test";
  Port input;
  input.name = "A";
  input.kind = PortClass::Input;
  input.pin_type = pin_type;
  Port output;
  output.name = "Y";
  output.kind = PortClass::Output;
  output.pin_type = pin_type;
  cell.ports = {input, output};
  cell.arcs.push_back(Arc{"A", "Y", "negative_unate", {}, {}, "", Where{}});
  return cell;
}

class ConfigTest : public ::testing::Test {
protected:
  void SetUp() override {
    interp = Tcl_CreateInterp();
    config.register_commands(interp);
  }
  void TearDown() override { Tcl_DeleteInterp(interp); }

  // Runs read expecting an InputError at file:line; returns its message.
  std::string error_at(const std::function<void()>& read, const std::string& file, int line) {
    try {
      read();
    } catch (const InputError& error) {
      EXPECT_EQ(error.where().file, file);
      EXPECT_EQ(error.where().line, line);
      EXPECT_EQ(std::string(error.what()).rfind(error.where().str() + ": ", 0), 0u) << error.what();
      return error.what();
    }
    ADD_FAILURE() << "no error, expected one at " << file << ":" << line;
    return "";
  }

  std::string configuration_error(const std::string& name, int line) {
    return error_at([&] { config.read_configuration(interp, case_path(name)); }, case_path(name), line);
  }

  void read_good() { config.read_configuration(interp, case_path("good.tcl")); }

  void expect_error(const std::function<void()>& read, const std::string& file, int line, const std::string& word) {
    std::string message = error_at(read, file, line);
    EXPECT_NE(message.find(word), std::string::npos) << message;
  }

  std::string cell_error(const std::string& inst, const std::string& file, int line) {
    read_good();
    return error_at([&] { config.read_cell(interp, "inv_test", case_path(inst)); }, file, line);
  }

  // Sources limits.tcl with the defaults below, some of them changed
  void read_limits(const std::map<std::string, std::string>& changes) {
    std::map<std::string, std::string> values = {
        {"logic_high_threshold", "0.8"},   {"logic_low_threshold", "0.2"},
        {"prop_delay_level",     "0.5"},   {"numsteps_slew",       "3"},
        {"smallest_slew",        "1e-12"}, {"largest_slew",        "100e-12"},
        {"numsteps_load",        "2"},     {"smallest_load",       "1e-15"},
        {"largest_load",         "9e-15"}, {"explicit_points_slew", "1e-12 5e-12"}};
    for (const auto& [key, value] : changes) values[key] = value;
    for (const auto& [key, value] : values)
      Tcl_SetVar2(interp, "limit", key.c_str(), value.c_str(), TCL_GLOBAL_ONLY);
    config.read_configuration(interp, case_path("limits.tcl"));
  }

  std::string limit_error(const std::map<std::string, std::string>& changes, int line) {
    return error_at([&] { read_limits(changes); }, case_path("limits.tcl"), line);
  }

  // Pin type limit of limits.tcl checked against the kit
  std::string threshold_error(const std::map<std::string, std::string>& changes) {
    read_limits(changes);
    Cell cell = inverter_of("limit");
    return error_at([&] { config.check_thresholds(cell, sky130_thresholds()); }, case_path("limits.tcl"), 4);
  }

  Tcl_Interp* interp = nullptr;
  Config config;
};

bool mentions(const std::string& message, const std::string& word) {
  return message.find(word) != std::string::npos;
}

// ============================================================
// Good configuration
// ============================================================
TEST_F(ConfigTest, ReadsOperatingCondition) {
  read_good();
  ASSERT_EQ(config.condition_names(), std::vector<std::string>{"tt"});
  const OperatingCondition& tt = config.condition("tt");
  EXPECT_EQ(tt.lib_path, case_path("models.lib"));
  EXPECT_EQ(tt.lib_section, "tt");
  ASSERT_EQ(tt.supplies.size(), 2u);
  EXPECT_EQ(tt.supplies[0].name, "vdd");
  EXPECT_DOUBLE_EQ(tt.supplies[0].volts, 1.8);
  EXPECT_EQ(tt.supplies[1].name, "vddio");
  EXPECT_DOUBLE_EQ(tt.supplies[1].volts, 3.3);
  ASSERT_EQ(tt.grounds.size(), 1u);
  EXPECT_EQ(tt.grounds[0].name, "vss");
  EXPECT_DOUBLE_EQ(tt.grounds[0].volts, 0.0);
  EXPECT_TRUE(tt.has_temperature);
  EXPECT_DOUBLE_EQ(tt.temperature, 25.0);
  EXPECT_EQ(tt.kit_liberty.at("test_lib"), case_path("../kit_header_good.lib"));
  EXPECT_EQ(tt.where.file, case_path("good.tcl"));
  EXPECT_EQ(tt.where.line, 4);
}

TEST_F(ConfigTest, ChildOverridesOneValueAndInheritsTheRest) {
  read_good();
  PinType base = config.pin_type("base");
  PinType late = config.pin_type("late");
  EXPECT_DOUBLE_EQ(base.prop_delay_level, 0.5);
  EXPECT_DOUBLE_EQ(late.prop_delay_level, 0.6);
  EXPECT_EQ(late.logic_high_name, "vdd");
  EXPECT_EQ(late.logic_low_name, "vss");
  EXPECT_DOUBLE_EQ(late.logic_high_threshold, 0.8);
  EXPECT_DOUBLE_EQ(late.logic_low_threshold, 0.2);
  EXPECT_EQ(late.driver_mode, "pwl");
  EXPECT_EQ(late.slews, base.slews);
  EXPECT_EQ(late.loads, base.loads);
  EXPECT_EQ(late.where.file, case_path("good.tcl"));
  EXPECT_EQ(late.where.line, 23);
}

TEST_F(ConfigTest, NumstepsGridIsGeometric) {
  read_good();
  expect_grid(config.pin_type("base").slews, {1e-12, 10e-12, 100e-12});
}

TEST_F(ConfigTest, ExplicitPointsAreKept) {
  read_good();
  expect_grid(config.pin_type("base").loads, {1e-15, 4e-15, 9e-15});
}

// ============================================================
// Configuration errors
// ============================================================
TEST_F(ConfigTest, DuplicateOperatingCondition) {
  std::string message = configuration_error("duplicate_condition.tcl", 6);
  EXPECT_TRUE(mentions(message, "duplicate")) << message;
  EXPECT_TRUE(mentions(message, case_path("duplicate_condition.tcl") + ":4")) << message;
}

TEST_F(ConfigTest, UnknownParent) {
  std::string message = configuration_error("unknown_parent.tcl", 4);
  EXPECT_TRUE(mentions(message, "nobody")) << message;
}

TEST_F(ConfigTest, InheritanceCycleOfTwo) {
  std::string message = configuration_error("cycle.tcl", 4);
  EXPECT_TRUE(mentions(message, "cycle")) << message;
}

TEST_F(ConfigTest, PinTypeIsItsOwnParent) {
  std::string message = configuration_error("self_parent.tcl", 4);
  EXPECT_TRUE(mentions(message, "cycle")) << message;
}

TEST_F(ConfigTest, UnknownParameterNamesLineOfSet) {
  std::string message = configuration_error("unknown_parameter.tcl", 8);
  EXPECT_TRUE(mentions(message, "prop_delay_levle")) << message;
}

TEST_F(ConfigTest, UnknownParameterAfterSplitHeader) {
  std::string message = configuration_error("unknown_parameter_split.tcl", 7);
  EXPECT_TRUE(mentions(message, "prop_delay_levle")) << message;
}

TEST_F(ConfigTest, UnknownCommand) {
  std::string message = configuration_error("unknown_command.tcl", 4);
  EXPECT_TRUE(mentions(message, "set_opc_voltage")) << message;
}

TEST_F(ConfigTest, UnknownCommandInPinTypeBody) {
  std::string message = configuration_error("unknown_command_in_body.tcl", 7);
  EXPECT_TRUE(mentions(message, "sett")) << message;
}

TEST_F(ConfigTest, GarbledFile) {
  std::string message = configuration_error("garbled.tcl", 4);
  EXPECT_TRUE(mentions(message, "brace")) << message;
}

TEST_F(ConfigTest, MissingFile) {
  std::string message = configuration_error("no_such_file.tcl", 0);
  EXPECT_TRUE(mentions(message, "cannot read")) << message;
}

TEST_F(ConfigTest, EmptyProcessFailsBareAndWrapped) {
  std::string message = configuration_error("empty_process.tcl", 3);
  EXPECT_TRUE(mentions(message, "no process given for tt")) << message;
  message = configuration_error("empty_process_wrapped.tcl", 3);
  EXPECT_TRUE(mentions(message, "no process given for ss")) << message;
}

// ============================================================
// Cells
// ============================================================
TEST_F(ConfigTest, ReadsCellWithContinuationLine) {
  read_good();
  const Cell& cell = config.read_cell(interp, "inv_test", case_path("inv_good.inst"));
  EXPECT_EQ(cell.netlist_path, case_path("inv_test.spice"));
  EXPECT_EQ(cell.subckt_line, 6);
  EXPECT_EQ(cell.subckt_ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(cell.kit_library, "test_lib");
  EXPECT_DOUBLE_EQ(cell.drive_resistance, 3.3e3);
  ASSERT_NE(cell.port("A"), nullptr);
  EXPECT_EQ(cell.port("A")->kind, PortClass::Input);
  EXPECT_EQ(cell.port("A")->pin_type, "base");
  EXPECT_EQ(cell.port("Y")->kind, PortClass::Output);
  EXPECT_EQ(cell.port("VPB")->kind, PortClass::Supply);
  EXPECT_EQ(cell.port("VPB")->rail, "vdd");
  EXPECT_EQ(cell.port("VNB")->kind, PortClass::Ground);
  EXPECT_EQ(cell.port("VNB")->where.line, 11);
  EXPECT_EQ(cell.functions.at("Y"), "!A");
  ASSERT_EQ(cell.arcs.size(), 1u);
  EXPECT_EQ(cell.arcs[0].sense, "negative_unate");
}

TEST_F(ConfigTest, UnclassifiedPortNamesSubcktLine) {
  std::string message = cell_error("inv_unclassified.inst", case_path("inv_test.spice"), 6);
  EXPECT_TRUE(mentions(message, "VNB")) << message;
}

TEST_F(ConfigTest, ClassifiedPortNotOnSubckt) {
  std::string message = cell_error("inv_extra_port.inst", case_path("inv_extra_port.inst"), 12);
  EXPECT_TRUE(mentions(message, ".subckt")) << message;
}

TEST_F(ConfigTest, UnknownPinTypeInAddPin) {
  std::string message = cell_error("inv_unknown_pintype.inst", case_path("inv_unknown_pintype.inst"), 6);
  EXPECT_TRUE(mentions(message, "nosuch")) << message;
}

TEST_F(ConfigTest, RailUnknownToOperatingCondition) {
  std::string message = cell_error("inv_unknown_rail.inst", case_path("inv_unknown_rail.inst"), 9);
  EXPECT_TRUE(mentions(message, "vcc")) << message;
}

TEST_F(ConfigTest, ReadsRepositoryConfigurationAndInverter) {
  config.read_configuration(interp, "config/configure.tcl");
  const Cell& cell = config.read_cell(interp, "sky130_fd_sc_hd__inv_2", "config/sky130_fd_sc_hd__inv_2.inst");
  EXPECT_EQ(cell.subckt_ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_GT(cell.subckt_line, 0);
  EXPECT_EQ(cell.kit_library, "sky130_fd_sc_hd");
  expect_grid(config.pin_type("hd_input").slews, {0.01e-9, 0.122474e-9, 1.5e-9});
  expect_grid(config.pin_type("hd_output").loads, {0.0005e-12, 0.012873e-12, 0.331431e-12});

  KitHeader kit = read_kit_header(config.condition("tt").kit_liberty.at("sky130_fd_sc_hd"));
  EXPECT_NO_THROW(config.check_thresholds(cell, kit));
}

TEST_F(ConfigTest, ThreeStateBufferReads) {
  read_good();
  const Cell& cell = config.read_cell(interp, "tribuf", case_path("tribuf_good.inst"));
  EXPECT_EQ(cell.port("PAD")->kind, PortClass::Inout);
  EXPECT_EQ(cell.port("PAD")->pininfo, 'B');
  EXPECT_EQ(cell.port("MODE")->pininfo, 'I');
  EXPECT_DOUBLE_EQ(cell.port("MODE")->tie_resistance, 1e6);
  EXPECT_EQ(cell.three_states.at("PAD"), "EN");
  ASSERT_EQ(cell.arcs[0].ties.size(), 1u);
  EXPECT_EQ(cell.arcs[0].ties[0].pin, "EN");
  ASSERT_EQ(cell.capacitance_requests.size(), 1u);
  EXPECT_EQ(cell.capacitance_requests[0].pin, "EN");
}

TEST_F(ConfigTest, WhenPinsMakeWhenAndSdfCondInTheirOrder) {
  read_good();
  const Cell& cell = config.read_cell(interp, "tribuf", case_path("tribuf_when_pins.inst"));
  const Arc& arc = cell.arcs.at(0);
  EXPECT_EQ(arc.when_pins, (std::vector<std::string>{"MODE", "EN"}));
  const OperatingCondition& condition = config.condition(config.condition_names().at(0));
  EXPECT_EQ(when_of(cell, arc, condition), "MODE & !EN");
  EXPECT_EQ(sdf_cond_of(cell, arc, condition), "MODE==1'b1 & EN==1'b0");

  // No when pins: the held inputs alone
  Arc held = arc;
  held.when_pins.clear();
  EXPECT_EQ(when_of(cell, held, condition), "!EN");
  EXPECT_EQ(sdf_cond_of(cell, held, condition), "EN==1'b0");
}

TEST_F(ConfigTest, WhenPinNeitherHeldNorTiedFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_when_driven.inst")); },
               case_path("tribuf_when_driven.inst"), 13, "A");
}

TEST_F(ConfigTest, RelatedNamesADomain) {
  read_good();
  const Cell& cell = config.read_cell(interp, "tribuf", case_path("tribuf_related.inst"));
  EXPECT_EQ(cell.port("PAD")->named_related.power, "VPWR");
  EXPECT_EQ(cell.port("PAD")->named_related.ground, "VGND");
  EXPECT_TRUE(cell.port("A")->named_related.power.empty());
}

TEST_F(ConfigTest, RelatedNamingNoRailOrHalfADomainFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_related_not_ground.inst")); },
               case_path("tribuf_related_not_ground.inst"), 7, "MODE");
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_related_half.inst")); },
               case_path("tribuf_related_half.inst"), 7, "-related");
}

TEST_F(ConfigTest, ArcLeavingAnInputWithoutALevelFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_untied.inst")); },
               case_path("tribuf_untied.inst"), 13, "EN");
}

TEST_F(ConfigTest, SubnetKeepsItsPlacementsOnTheArc) {
  read_good();
  const Cell& cell = config.read_cell(interp, "inv_test", case_path("inv_subnet_good.inst"));
  EXPECT_EQ(cell.arcs[0].subnet_keep, (std::vector<std::string>{"Xa", "Xb/Xc"}));
  EXPECT_EQ(cell.arcs[0].subnet_where.line, 3);
}

TEST_F(ConfigTest, GarbledSubnetFailsWithItsLine) {
  std::map<std::string, std::pair<int, std::string>> cases = {
      {"no_keep",     {3, "usage: add_subnet"}},
      {"unknown_arc", {3, "no arc from Y to A"}},
      {"empty_keep",  {3, "-keep names no placement"}},
      {"twice",       {4, "named twice"}}};
  for (const auto& [name, expected] : cases) {
    SCOPED_TRACE(name);
    Config fresh;
    Tcl_Interp* own = Tcl_CreateInterp();
    fresh.register_commands(own);
    fresh.read_configuration(own, case_path("good.tcl"));
    std::string inst = case_path("inv_subnet_" + name + ".inst");
    try {
      fresh.read_cell(own, "inv_test", inst);
      ADD_FAILURE() << "no error";
    } catch (const InputError& error) {
      EXPECT_EQ(error.where().file, inst);
      EXPECT_EQ(error.where().line, expected.first);
      EXPECT_TRUE(mentions(error.what(), expected.second)) << error.what();
    }
    Tcl_DeleteInterp(own);
  }
}

TEST_F(ConfigTest, KitBoundIsThePercentTheCellNames) {
  struct Case {
    const char* name;
    double bound;  // 0 for an error at line 3
  };
  for (const Case& c : {Case{"good", 10.0}, Case{"zero", 0.0}, Case{"over", 0.0}, Case{"text", 0.0}}) {
    SCOPED_TRACE(c.name);
    Config fresh;
    Tcl_Interp* own = Tcl_CreateInterp();
    fresh.register_commands(own);
    fresh.read_configuration(own, case_path("good.tcl"));
    std::string inst = case_path(std::string("inv_bound_") + c.name + ".inst");
    try {
      EXPECT_EQ(fresh.read_cell(own, "inv_test", inst).kit_bound_percent, c.bound);
      EXPECT_GT(c.bound, 0.0) << "no error";
    } catch (const InputError& error) {
      EXPECT_EQ(c.bound, 0.0) << error.what();
      EXPECT_EQ(error.where().line, 3);
      EXPECT_TRUE(mentions(error.what(), "kit bound")) << error.what();
    }
    Tcl_DeleteInterp(own);
  }
  read_good();
  EXPECT_EQ(config.read_cell(interp, "inv_test", case_path("inv_good.inst")).kit_bound_percent, 0.0);
}

TEST_F(ConfigTest, ArcHoldingItsOwnOutputFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_tie_output.inst")); },
               case_path("tribuf_tie_output.inst"), 13, "PAD");
}

TEST_F(ConfigTest, DirectionAgainstPininfoFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_wrong_direction.inst")); },
               case_path("tribuf_wrong_direction.inst"), 7, "PININFO");
}

TEST_F(ConfigTest, TieOfNoResistanceFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_zero_resistance.inst")); },
               case_path("tribuf_zero_resistance.inst"), 8, "resistance");
}

TEST_F(ConfigTest, GarbledPininfoFails) {
  read_good();
  expect_error([&] { config.read_cell(interp, "tribuf", case_path("tribuf_bad_pininfo.inst")); },
               case_path("tribuf_bad_pininfo.spice"), 3, "PININFO");
}

TEST_F(ConfigTest, UnclassifiedPadPortStopsTheRun) {
  config.read_configuration(interp, "config/configure.tcl");
  std::string kit = std::string(Tcl_GetVar(interp, "kit_lib", TCL_GLOBAL_ONLY)) + "/sky130_fd_io/spice/sky130_fd_io.spice";
  try {
    config.read_cell(interp, "sky130_fd_io__top_gpiov2", case_path("pad_unclassified.inst"));
    FAIL() << "an unclassified pad port must stop the run";
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, kit);
    EXPECT_EQ(error.where().line, 7094);  // the pad's .SUBCKT line in the kit netlist
    EXPECT_TRUE(mentions(error.what(), "IN_H")) << error.what();
  }
}

TEST_F(ConfigTest, ReadsRepositoryPad) {
  config.read_configuration(interp, "config/configure.tcl");
  Tcl_SetVar(interp, "corner", "tt", TCL_GLOBAL_ONLY);
  const Cell& cell = config.read_cell(interp, "sky130_fd_io__top_gpiov2", "config/sky130_fd_io__top_gpiov2.inst");
  EXPECT_EQ(cell.subckt_ports.size(), 39u);
  EXPECT_EQ(cell.prepared_edits, 1u);
  EXPECT_EQ(cell.port("PAD")->pininfo, 'B');
  EXPECT_EQ(cell.port("AMUXBUS_A")->tie_resistance, 1e6);
  ASSERT_EQ(cell.arcs.size(), 2u);
  EXPECT_EQ(cell.arcs[1].ties.size(), 2u);
  KitHeader kit = read_kit_header(config.condition("tt").kit_liberty.at("sky130_fd_io"));
  EXPECT_NO_THROW(config.check_thresholds(cell, kit));
}

// ============================================================
// Limits
// ============================================================
TEST_F(ConfigTest, LimitDefaultsPass) {
  read_limits({});
  expect_grid(config.pin_type("limit").loads, {1e-15, 9e-15});
  expect_grid(config.pin_type("listed").slews, {1e-12, 5e-12});
}

TEST_F(ConfigTest, LogicHighThresholdJustBelowOne) {
  EXPECT_NO_THROW(read_limits({{"logic_high_threshold", "0.999999"}}));
}

TEST_F(ConfigTest, LogicHighThresholdOfOneFails) {
  std::string message = limit_error({{"logic_high_threshold", "1.0"}}, 7);
  EXPECT_TRUE(mentions(message, "logic_high_threshold")) << message;
}

TEST_F(ConfigTest, LogicLowThresholdJustAboveZero) {
  EXPECT_NO_THROW(read_limits({{"logic_low_threshold", "1e-6"}}));
}

TEST_F(ConfigTest, LogicLowThresholdOfZeroFails) {
  std::string message = limit_error({{"logic_low_threshold", "0.0"}}, 8);
  EXPECT_TRUE(mentions(message, "logic_low_threshold")) << message;
}

TEST_F(ConfigTest, PropDelayLevelJustBelowOne) {
  EXPECT_NO_THROW(read_limits({{"prop_delay_level", "0.999999"}}));
}

TEST_F(ConfigTest, PropDelayLevelJustAboveZero) {
  EXPECT_NO_THROW(read_limits({{"prop_delay_level", "1e-6"}}));
}

TEST_F(ConfigTest, PropDelayLevelOfOneFails) {
  std::string message = limit_error({{"prop_delay_level", "1.0"}}, 9);
  EXPECT_TRUE(mentions(message, "prop_delay_level")) << message;
}

TEST_F(ConfigTest, PropDelayLevelOfZeroFails) {
  std::string message = limit_error({{"prop_delay_level", "0.0"}}, 9);
  EXPECT_TRUE(mentions(message, "prop_delay_level")) << message;
}

TEST_F(ConfigTest, LowThresholdEqualToHighFails) {
  std::string message = limit_error({{"logic_low_threshold", "0.6"}, {"logic_high_threshold", "0.6"}}, 8);
  EXPECT_TRUE(mentions(message, "below")) << message;
}

TEST_F(ConfigTest, OneSlewStep) {
  read_limits({{"numsteps_slew", "1"}, {"largest_slew", "1e-12"}});
  expect_grid(config.pin_type("limit").slews, {1e-12});
}

TEST_F(ConfigTest, ZeroSlewStepsFail) {
  std::string message = limit_error({{"numsteps_slew", "0"}}, 10);
  EXPECT_TRUE(mentions(message, "numsteps_slew")) << message;
}

TEST_F(ConfigTest, HundredSlewSteps) {
  read_limits({{"numsteps_slew", "100"}});
  std::vector<double> slews = config.pin_type("limit").slews;
  ASSERT_EQ(slews.size(), 100u);
  EXPECT_DOUBLE_EQ(slews.front(), 1e-12);
  EXPECT_DOUBLE_EQ(slews.back(), 100e-12);
}

TEST_F(ConfigTest, HundredAndOneSlewStepsFail) {
  std::string message = limit_error({{"numsteps_slew", "101"}}, 10);
  EXPECT_TRUE(mentions(message, "numsteps_slew")) << message;
}

TEST_F(ConfigTest, FractionalSlewStepsFail) {
  std::string message = limit_error({{"numsteps_slew", "2.5"}}, 10);
  EXPECT_TRUE(mentions(message, "whole")) << message;
}

TEST_F(ConfigTest, ZeroSmallestSlewFails) {
  std::string message = limit_error({{"smallest_slew", "0"}}, 11);
  EXPECT_TRUE(mentions(message, "smallest_slew")) << message;
}

TEST_F(ConfigTest, LargestLoadBelowSmallestFails) {
  std::string message = limit_error({{"largest_load", "0.5e-15"}}, 15);
  EXPECT_TRUE(mentions(message, "largest_load")) << message;
}

TEST_F(ConfigTest, ExplicitSlewsNotIncreasingFail) {
  std::string message = limit_error({{"explicit_points_slew", "1e-12 3e-12 3e-12"}}, 19);
  EXPECT_TRUE(mentions(message, "increase")) << message;
}

TEST_F(ConfigTest, ExplicitSlewsWithWordFail) {
  std::string message = limit_error({{"explicit_points_slew", "1e-12 fast 3e-12"}}, 19);
  EXPECT_TRUE(mentions(message, "fast")) << message;
}

// ============================================================
// Kit thresholds
// ============================================================
TEST_F(ConfigTest, MatchingThresholdsPass) {
  read_limits({});
  EXPECT_NO_THROW(config.check_thresholds(inverter_of("limit"), sky130_thresholds()));
}

TEST_F(ConfigTest, PropDelayLevelOneInAMillionHighFails) {
  std::string message = threshold_error({{"prop_delay_level", "0.5000005"}});
  EXPECT_TRUE(mentions(message, "input_threshold_pct_rise")) << message;
}

TEST_F(ConfigTest, PropDelayLevelOneInAMillionLowFails) {
  std::string message = threshold_error({{"prop_delay_level", "0.4999995"}});
  EXPECT_TRUE(mentions(message, "input_threshold_pct_rise")) << message;
}

TEST_F(ConfigTest, LogicLowThresholdOneInAMillionHighFails) {
  std::string message = threshold_error({{"logic_low_threshold", "0.2000002"}});
  EXPECT_TRUE(mentions(message, "slew_lower_threshold_pct_rise")) << message;
}

TEST_F(ConfigTest, LogicHighThresholdOneInAMillionLowFails) {
  std::string message = threshold_error({{"logic_high_threshold", "0.7999992"}});
  EXPECT_TRUE(mentions(message, "slew_upper_threshold_pct_rise")) << message;
}

// ============================================================
// Cell lists
// ============================================================
TEST(CellList, SkipsCommentsAndBlankLines) {
  EXPECT_EQ(Config::read_cell_list(case_path("cells_good.txt")),
            (std::vector<std::string>{"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"}));
}

TEST(CellList, EmptyListFails) {
  try {
    Config::read_cell_list(case_path("cells_empty.txt"));
    ADD_FAILURE() << "empty list read";
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, case_path("cells_empty.txt"));
    EXPECT_EQ(error.where().line, 0);
    EXPECT_TRUE(mentions(error.what(), "empty")) << error.what();
  }
}

TEST(CellList, TwoNamesOnALineFail) {
  try {
    Config::read_cell_list(case_path("cells_two_words.txt"));
    ADD_FAILURE() << "two names on a line read";
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().file, case_path("cells_two_words.txt"));
    EXPECT_EQ(error.where().line, 3);
    EXPECT_TRUE(mentions(error.what(), "one cell name")) << error.what();
  }
}

}  // namespace
