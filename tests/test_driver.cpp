// ============================================================
// test_driver.cpp  Driver edges and the crossing rule
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "config/Config.h"
#include "waveform/Crossing.h"
#include "waveform/Driver.h"

using namespace cupring;

namespace {

// The reference document's custom lists, from the committed fixture
std::vector<double> reference_list(const std::string& name) {
  Tcl_Interp* interp = Tcl_CreateInterp();
  std::string path = std::string(CUPRING_ROOT) + "/tests/fixtures/driver_pwl_reference.tcl";
  if (Tcl_EvalFile(interp, path.c_str()) != TCL_OK) throw std::runtime_error(Tcl_GetStringResult(interp));
  std::istringstream words(Tcl_GetVar(interp, name.c_str(), TCL_GLOBAL_ONLY));
  Tcl_DeleteInterp(interp);
  std::vector<double> values;
  double value;
  while (words >> value) values.push_back(value);
  return values;
}

double slew_of(const EdgeShape& edge, bool rising) {
  return measured_slew(edge.times, edge.levels, 0.0, 1.0, 0.2, 0.8, 1.0, rising);
}

std::string error_of(const std::vector<double>& pairs, bool rising) {
  try {
    edge_shape(pairs, rising, "list");
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// ============================================================
// Crossing rule
// ============================================================
TEST(Crossing, InterpolatesBetweenTheBracketingSamples) {
  std::vector<double> times = {0, 1, 2, 3, 4};
  std::vector<double> values = {0, 0.4, 1.0, 0.2, 0.9};
  double time = 0.0;
  ASSERT_TRUE(crossing_time(times, values, 0.5, true, 1, time));
  EXPECT_NEAR(time, 1.0 + 0.1 / 0.6, 1e-12);
  ASSERT_TRUE(crossing_time(times, values, 0.5, true, 2, time));
  EXPECT_NEAR(time, 3.0 + 0.3 / 0.7, 1e-12);
  ASSERT_TRUE(crossing_time(times, values, 0.5, false, 1, time));
  EXPECT_NEAR(time, 2.0 + 0.5 / 0.8, 1e-12);
  EXPECT_FALSE(crossing_time(times, values, 0.5, false, 2, time));
  EXPECT_FALSE(crossing_time(times, values, 1.5, true, 1, time));
  EXPECT_THROW(measured_slew(times, values, 0.0, 2.0, 0.2, 0.9, 1.0, true), std::runtime_error);
}

// ============================================================
// pwl and custom edges
// ============================================================
TEST(Driver, PwlRampHasTheRequestedSlew) {
  for (double slew : {10e-12, 1.5e-9}) {
    double ramp = pwl_ramp_time(slew, 1.0, 0.2, 0.8);
    EXPECT_NEAR(slew_of({{0.0, ramp}, {0.0, 1.0}}, true), slew, 1e-9 * slew);
    EXPECT_NEAR(slew_of({{0.0, ramp}, {1.0, 0.0}}, false), slew, 1e-9 * slew);
  }
  EXPECT_NEAR(pwl_ramp_time(1e-9, 0.5, 0.3, 0.7), 1.25e-9, 1e-21);
}

// Between its listed pairs the rise crosses 20 % at 0.3 and 80 % at 0.55 of
// its span, the fall 80 % at 0.2 and 20 % at 0.8, so a 100 ps slew spans
// 400 ps rising and 166.7 ps falling.
TEST(Driver, ReferenceCustomListsByHand) {
  EdgeShape rise = scaled_edge(edge_shape(reference_list("driver_pwl_rise"), true, "rise"), true, 100e-12, 1.0,
                               0.2, 0.8);
  EXPECT_NEAR(rise.times.back(), 400e-12, 1e-18);
  double low = 0.0, high = 0.0;
  ASSERT_TRUE(crossing_time(rise.times, rise.levels, 0.2, true, 1, low));
  ASSERT_TRUE(crossing_time(rise.times, rise.levels, 0.8, true, 1, high));
  EXPECT_NEAR(low, 120e-12, 1e-18);
  EXPECT_NEAR(high, 220e-12, 1e-18);

  EdgeShape fall = scaled_edge(edge_shape(reference_list("driver_pwl_fall"), false, "fall"), false, 100e-12, 1.0,
                               0.2, 0.8);
  EXPECT_NEAR(fall.times.back(), 100e-12 / 0.6, 1e-18);
  ASSERT_TRUE(crossing_time(fall.times, fall.levels, 0.8, false, 1, high));
  ASSERT_TRUE(crossing_time(fall.times, fall.levels, 0.2, false, 1, low));
  EXPECT_NEAR(high, 0.2 * 100e-12 / 0.6, 1e-18);
  EXPECT_NEAR(low, 0.8 * 100e-12 / 0.6, 1e-18);
}

TEST(Driver, ScaledEdgesHaveTheRequestedSlewWithADerate) {
  for (double slew : {10e-12, 0.76e-9, 8.34e-9}) {
    SCOPED_TRACE(slew);
    EdgeShape rise = scaled_edge(edge_shape(reference_list("driver_pwl_rise"), true, "rise"), true, slew, 0.5, 0.3,
                                 0.7);
    EdgeShape fall = scaled_edge(edge_shape(reference_list("driver_pwl_fall"), false, "fall"), false, slew, 0.5,
                                 0.3, 0.7);
    EXPECT_NEAR(measured_slew(rise.times, rise.levels, 0.0, 1.0, 0.3, 0.7, 0.5, true), slew, 1e-9 * slew);
    EXPECT_NEAR(measured_slew(fall.times, fall.levels, 0.0, 1.0, 0.3, 0.7, 0.5, false), slew, 1e-9 * slew);
  }
}

TEST(Driver, GarbledListsFail) {
  EXPECT_NE(error_of({0, 0, 0.5, 0.5, 1}, true).find("odd count"), std::string::npos);
  EXPECT_NE(error_of({0, 0}, true).find("fewer than two"), std::string::npos);
  EXPECT_NE(error_of({0, 0, 0.5, 1.2, 1, 1}, true).find("outside 0..1 at pair 2"), std::string::npos);
  EXPECT_NE(error_of({0, 0, -0.1, 0.5, 1, 1}, true).find("outside 0..1 at pair 2"), std::string::npos);
  EXPECT_NE(error_of({0, 0, 0.6, 0.5, 0.4, 0.7, 1, 1}, true).find("does not move forward at pair 3"),
            std::string::npos);
  EXPECT_NE(error_of({0, 0, 0.5, 0.5, 0.5, 0.7, 1, 1}, true).find("does not move forward at pair 3"),
            std::string::npos);
  EXPECT_NE(error_of({0, 0, 0.5, 0.5, 0.9, 1}, true).find("from 0 to 1"), std::string::npos);
  EXPECT_NE(error_of({0, 1, 1, 0}, true).find("must start at 0"), std::string::npos);
  EXPECT_NE(error_of({0, 0, 1, 1}, false).find("must start at 1"), std::string::npos);
  EXPECT_EQ(error_of({0, 0, 1, 1}, true), "");
}

// ============================================================
// custom_perslew lists
// ============================================================
TEST(Driver, PerslewListsInEitherOrder) {
  auto lists = perslew_lists({"2e-10", "0 0 0.5 0.9 1 1", "1e-10", "0 0 0.5 0.1 1 1"}, "rise");
  ASSERT_EQ(lists.size(), 2u);
  EXPECT_DOUBLE_EQ(lists.begin()->first, 1e-10);
  EXPECT_DOUBLE_EQ(lists.begin()->second[3], 0.1);
  EXPECT_DOUBLE_EQ(lists.rbegin()->first, 2e-10);
  EXPECT_DOUBLE_EQ(lists.rbegin()->second[3], 0.9);
  for (const auto& [slew, pairs] : lists) {
    EdgeShape edge = scaled_edge(edge_shape(pairs, true, "rise"), true, slew, 1.0, 0.2, 0.8);
    EXPECT_NEAR(slew_of(edge, true), slew, 1e-9 * slew);
  }

  EXPECT_THROW(perslew_lists({"1e-10"}, "rise"), std::runtime_error);
  EXPECT_THROW(perslew_lists({"fast", "0 0 1 1"}, "rise"), std::runtime_error);
  EXPECT_THROW(perslew_lists({"1e-10", "0 0 x 1"}, "rise"), std::runtime_error);
  EXPECT_THROW(perslew_lists({"1e-10", "0 0 1 1", "1e-10", "0 0 1 1"}, "rise"), std::runtime_error);
}

// ============================================================
// Driver modes in a pin type
// ============================================================
namespace {

struct Drivers {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  Drivers() {
    config.register_commands(interp);
    config.read_configuration(interp, std::string(CUPRING_ROOT) + "/tests/cases/config/drivers.tcl");
  }
  ~Drivers() { Tcl_DeleteInterp(interp); }
  Drivers(const Drivers&) = delete;
  Drivers& operator=(const Drivers&) = delete;

};

// Error of drivers_bad.tcl with the pin type body given
std::string bad_error(const std::string& body) {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Tcl_SetVar(interp, "bad_body", body.c_str(), TCL_GLOBAL_ONLY);
  Config config;
  config.register_commands(interp);
  std::string message;
  try {
    config.read_configuration(interp, std::string(CUPRING_ROOT) + "/tests/cases/config/drivers_bad.tcl");
  } catch (const InputError& error) {
    message = error.what();
  }
  Tcl_DeleteInterp(interp);
  return message;
}

}  // namespace

TEST(DriverModes, CustomListsAndHyphenatedPerslew) {
  Drivers drivers;
  PinType reference = drivers.config.pin_type("reference");
  EXPECT_EQ(reference.driver_mode, "custom");
  EXPECT_EQ(reference.driver_pwl_rise, reference_list("driver_pwl_rise"));
  EXPECT_EQ(reference.driver_pwl_fall, reference_list("driver_pwl_fall"));

  PinType perslew = drivers.config.pin_type("perslew");
  EXPECT_EQ(perslew.driver_mode, "custom_perslew");
  ASSERT_EQ(perslew.perslew_rise.size(), 2u);
  EXPECT_DOUBLE_EQ(perslew.perslew_rise.at(1e-10)[3], 0.1);
  EXPECT_DOUBLE_EQ(perslew.perslew_rise.at(2e-10)[3], 0.9);
  EXPECT_DOUBLE_EQ(perslew.perslew_fall.at(2e-10)[3], 0.2);
}

TEST(DriverModes, BadModesAndListsFail) {
  struct Case {
    std::string body;
    std::string word;
  };
  std::vector<Case> cases = {
      {"set driver_pwl_fall {1e-10 {0 1 1 0}}", "driver_pwl_fall has no list for slew 2e-10"},
      {"set driver_pwl_rise {1e-10 {0 0 1 1} 2e-10}", "expected slew and list pairs"},
      {"set driver_pwl_rise {1e-10 {0 0 0.6 0.5 0.4 0.7 1 1} 2e-10 {0 0 1 1}}", "does not move forward at pair 3"},
      {"set driver_mode custom; set driver_pwl_rise {0 0 1 1 0.5}", "odd count"},
      {"set driver_mode custom; set driver_pwl_rise {0 0 0.5 1.5 1 1}", "outside 0..1 at pair 2"},
      {"set driver_mode ramp", "unknown driver_mode ramp"},
      {"set driver_mode emulated", "not a mode of Cupring"},
      {"set driver_mode active", "active needs driver"},
      {"set driver_mode active; set driver nobuf", "driver nobuf was not imported"},
      {"set driver_mode active-waveform; set driver rc_driver", "needs driver_rise_time"},
      {"set driver_mode active; set driver rc_driver; set driver_rise_time 1e-11", "needs driver_fall_time"},
      {"set driver_mode active; set driver rc_driver; set driver_rise_time -1e-11; set driver_fall_time 1e-11",
       "driver_rise_time must be positive"},
      {"set driver_mode active; set driver rc_driver; set driver_rise_time 1e-11; set driver_fall_time x",
       "driver_fall_time"},
      {"set explicit_points_load(ff) {1e-15 2e-15}", "names no operating condition ff"},
      {"set prop_delay_level(ss) 0.5", "only a grid parameter"},
      {"set explicit_points_load() {1e-15 2e-15}", "only a grid parameter"},
  };
  for (const auto& c : cases) {
    SCOPED_TRACE(c.body);
    std::string message = bad_error(c.body);
    EXPECT_NE(message.find(c.word), std::string::npos) << message;
    EXPECT_NE(message.find("drivers_bad.tcl"), std::string::npos) << message;
  }
  EXPECT_EQ(bad_error("set prop_delay_level 0.5"), "");
}

TEST(DriverModes, ExplicitPointsWinOverNumstepsAndSaySo) {
  Drivers drivers;
  PinType both = drivers.config.pin_type("both");
  EXPECT_EQ(both.slews, (std::vector<double>{1e-12, 5e-12}));
  ASSERT_EQ(both.notes.size(), 1u);
  EXPECT_NE(both.notes[0].find("explicit_points_slew wins over numsteps_slew"), std::string::npos);
  EXPECT_TRUE(drivers.config.pin_type("base").notes.empty());
}

TEST(DriverModes, ActiveModesTakeTheImportedDriver) {
  Drivers drivers;
  PinType active = drivers.config.pin_type("active");
  EXPECT_EQ(active.driver_mode, "active");
  EXPECT_EQ(active.driver, "rc_driver");
  EXPECT_DOUBLE_EQ(active.driver_rise_time, 10e-12);
  EXPECT_DOUBLE_EQ(active.driver_fall_time, 20e-12);
  const DriverCell& driver = drivers.config.driver("rc_driver");
  EXPECT_EQ(driver.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));
  EXPECT_EQ(driver.supplies, (std::vector<std::string>{"VPWR", "VPB"}));
  EXPECT_THROW(drivers.config.driver("nobuf"), InputError);
}

namespace {

// Error of one import_driver command after drivers.tcl
std::string import_error(const std::string& command) {
  Drivers drivers;
  Tcl_SetVar(drivers.interp, "here", (std::string(CUPRING_ROOT) + "/tests/cases/config").c_str(), TCL_GLOBAL_ONLY);
  if (Tcl_Eval(drivers.interp, command.c_str()) == TCL_OK) return "";
  return Tcl_GetStringResult(drivers.interp);
}

}  // namespace

TEST(DriverModes, ImportDriverChecksEveryPort) {
  const std::string head = "import_driver rc_driver2 -netlist $here/../driver/rc_driver.spice -kit_library test_lib ";
  struct Case {
    std::string command;
    std::string word;
  };
  std::vector<Case> cases = {
      {head + "-input B -output X -supplies {VPWR VPB} -grounds {VGND VNB}", "no .subckt rc_driver2"},
      {"import_driver rc_driver -netlist $here/../driver/rc_driver.spice -kit_library test_lib "
       "-input A -output X -supplies {VPWR VPB} -grounds {VGND VNB}", "imported twice"},
      {"import_driver rc_driver -netlist $here/../driver/rc_driver.spice", "usage"},
      {"import_driver rc_driver -netlist $here/../driver/rc_driver.spice -kit_library test_lib "
       "-input A -output X -supplies {VPWR VPB} -ground {VGND VNB}", "usage"},
  };
  const std::string good = "import_driver rc_driver -netlist $here/../driver/rc_driver.spice -kit_library test_lib ";
  for (const auto& c : cases) {
    SCOPED_TRACE(c.command);
    std::string message = import_error(c.command);
    EXPECT_NE(message.find(c.word), std::string::npos) << message;
  }

  // Ports of the made-up driver under another name
  auto fresh = [&](const std::string& pins) {
    Tcl_Interp* interp = Tcl_CreateInterp();
    Config config;
    config.register_commands(interp);
    std::string command = "import_driver rc_driver -netlist " + std::string(CUPRING_ROOT) +
                          "/tests/cases/driver/rc_driver.spice -kit_library test_lib " + pins;
    std::string message = Tcl_Eval(interp, command.c_str()) == TCL_OK ? "" : Tcl_GetStringResult(interp);
    Tcl_DeleteInterp(interp);
    return message;
  };
  EXPECT_EQ(fresh("-input A -output X -supplies {VPWR VPB} -grounds {VGND VNB}"), "");
  EXPECT_NE(fresh("-input B -output X -supplies {VPWR VPB} -grounds {VGND VNB}").find("has no port B"),
            std::string::npos);
  EXPECT_NE(fresh("-input A -output X -supplies {VPWR} -grounds {VGND VNB}").find("leaves port VPB unnamed"),
            std::string::npos);
  EXPECT_NE(fresh("-input A -output X -supplies {VPWR VPB} -grounds {VGND VPB}").find("names port VPB twice"),
            std::string::npos);
  EXPECT_NE(fresh("-input A -output X -supplies {} -grounds {VGND VNB}").find("at least one supply"),
            std::string::npos);
}

TEST(DriverModes, GridsPerOperatingCondition) {
  Drivers drivers;
  const Config& config = drivers.config;
  EXPECT_EQ(config.pin_type("per_corner").loads, (std::vector<double>{1e-15, 2e-15}));
  EXPECT_EQ(config.pin_type("per_corner", "tt").loads, (std::vector<double>{1e-15, 2e-15}));
  EXPECT_EQ(config.pin_type("per_corner", "tt").slews, (std::vector<double>{1e-12, 10e-12, 100e-12}));
  PinType ss = config.pin_type("per_corner", "ss");
  EXPECT_EQ(ss.loads, (std::vector<double>{3e-15, 4e-15}));
  ASSERT_EQ(ss.slews.size(), 2u);
  EXPECT_NEAR(ss.slews[0], 2e-12, 1e-24);
  EXPECT_NEAR(ss.slews[1], 8e-12, 1e-24);
  EXPECT_EQ(ss.grid_condition, "ss");

  // A child's plain grid wins over its parent's grid of the condition
  PinType child = config.pin_type("per_corner_child", "ss");
  EXPECT_EQ(child.loads, (std::vector<double>{5e-15, 6e-15}));
  for (const auto& note : child.notes)
    EXPECT_EQ(note.find("explicit_points_load of operating condition"), std::string::npos) << note;
  bool slew_noted = false;
  for (const auto& note : child.notes) slew_noted = slew_noted || note.find("numsteps_slew of operating condition ss") != std::string::npos;
  EXPECT_TRUE(slew_noted);
  EXPECT_NEAR(config.pin_type("per_corner_child", "ss").slews[1], 8e-12, 1e-24);

  // Explicit points of a condition win over the inherited numsteps grid, and say so
  PinType mixed = config.pin_type("mixed", "ss");
  EXPECT_EQ(mixed.slews, (std::vector<double>{3e-12, 6e-12}));
  bool wins = false, taken = false;
  for (const auto& note : mixed.notes) {
    wins = wins || note.find("explicit_points_slew wins over numsteps_slew") != std::string::npos;
    taken = taken || note.find("explicit_points_slew of operating condition ss") != std::string::npos;
  }
  EXPECT_TRUE(wins && taken);
  EXPECT_TRUE(config.pin_type("mixed", "tt").notes.empty());
  EXPECT_EQ(config.pin_type("mixed", "tt").slews.size(), 3u);
  EXPECT_THROW(config.pin_type("mixed", "nocorner"), InputError);
}
