// ============================================================
// test_active_driver.cpp  Active driver modes against a hand calculation
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>

#include "Support.h"
#include "config/Config.h"
#include "config/KitHeader.h"
#include "deck/DriverDeck.h"
#include "deck/NldmDeck.h"
#include "waveform/Crossing.h"
#include "waveform/Driver.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/driver";

// The made-up driver copies a 10 ps ramp (16.7 ps from 0 to 100 %) through
// 1 kohm on a rise and 2 kohm on a fall into the pin's 20 fF and its own
// capacitor, so the pin is an RC node driven by a ramp.
constexpr double kRamp = 10e-12 / 0.6;
constexpr double kPin = 20e-15;
constexpr double kRise = 1e3;
constexpr double kFall = 2e3;

double hand_slew(double tau) { return ramp_crossing(0.8, kRamp, tau) - ramp_crossing(0.2, kRamp, tau); }

// Driver capacitor that gives `slew` through `resistance`
double hand_cap(double slew, double resistance) {
  double low = 1e-15, high = 1e-9;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (hand_slew(middle) < slew ? low : high) = middle;
  }
  return 0.5 * (low + high) / resistance - kPin;
}

// Configuration of the case folder, one cell and its driver
struct Case {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  KitHeader header;
  const Cell* cell = nullptr;
  DriverSetup driver;
  NldmSetup nldm;

  explicit Case(const std::string& inst, const std::string& before = "") {
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    if (!before.empty()) Tcl_Eval(interp, before.c_str());
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
    cell = &config.read_cell(interp, "rc_pin", kCases + "/" + inst + ".inst");
    header = read_kit_header(std::string(CUPRING_ROOT) + "/tests/cases/nldm/kit_header.lib");
    driver.config = nldm.config = &config;
    driver.condition = nldm.condition = &config.condition("tt");
    driver.cell = nldm.cell = cell;
    driver.arc = nldm.arc = &cell->arcs[0];
    driver.header = nldm.header = &header;
    driver.driver_volts = header.nom_voltage;
    driver.template_path = std::string(CUPRING_ROOT) + "/decks/driver.sp";
    nldm.template_path = std::string(CUPRING_ROOT) + "/decks/nldm.sp";
  }
  ~Case() { Tcl_DeleteInterp(interp); }
  Case(const Case&) = delete;
  Case& operator=(const Case&) = delete;
};


double recorded_slew(const EdgeShape& edge, bool rising) {
  return measured_slew(edge.times, edge.levels, 0.0, 1.0, 0.2, 0.8, 1.0, rising);
}

}  // namespace

// ============================================================
// Sizing, floor and recording against the RC hand calculation
// ============================================================

// Floors are the pin's own RC, 20 and 40 ps; the rise needs twice the
// fall's time constant from its capacitor, so swapped edges miss by far.
TEST(ActiveDriver, FloorAndCapacitorsMatchHandCalculation) {
  Case pin("rc_pin_active");
  Runner runner = fresh_runner("active_sizing");
  DriverPlan plan(pin.driver);
  std::ostringstream log;
  plan.cover({100e-12, 300e-12}, runner, log);
  EXPECT_NEAR(plan.floor_rise(), hand_slew(kRise * kPin), 0.01 * hand_slew(kRise * kPin));
  EXPECT_NEAR(plan.floor_fall(), hand_slew(kFall * kPin), 0.01 * hand_slew(kFall * kPin));
  for (double slew : {100e-12, 300e-12}) {
    SCOPED_TRACE(slew);
    const DriverSlew& sized = plan.at(slew);
    EXPECT_NEAR(sized.rise.cap, hand_cap(slew, kRise), 0.02 * hand_cap(slew, kRise));
    EXPECT_NEAR(sized.fall.cap, hand_cap(slew, kFall), 0.02 * hand_cap(slew, kFall));
    EXPECT_NEAR(sized.rise.slew, slew, kSizingShare * slew);
    EXPECT_NEAR(sized.fall.slew, slew, kSizingShare * slew);
  }
  EXPECT_NE(log.str().find("floor"), std::string::npos) << log.str();
}

// The fall's floor is the larger; a point 1 % below it names itself, one
// 1 % above it is sized.
TEST(ActiveDriver, FloorTestedJustPastItsLimit) {
  double floor = 0.0;
  {
    Case pin("rc_pin_active");
    Runner runner = fresh_runner("active_floor");
    DriverPlan plan(pin.driver);
    std::ostringstream log;
    plan.cover({100e-12, 300e-12}, runner, log);
    floor = std::max(plan.floor_rise(), plan.floor_fall());
    ASSERT_GT(plan.floor_fall(), plan.floor_rise());
  }
  for (double share : {0.99, 1.01}) {
    std::ostringstream slews;
    slews << std::setprecision(9) << "set ::floor_slews {" << floor * share << " 300e-12}";
    Case pin("rc_pin_floor", slews.str());
    Runner runner = fresh_runner("active_floor");
    DriverPlan plan(pin.driver);
    std::ostringstream log;
    if (share < 1.0) {
      try {
        plan.cover(pin.config.pin_type("floor", "tt").slews, runner, log);
        ADD_FAILURE() << "a slew below the floor was sized";
      } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("slew point 1"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("fall floor"), std::string::npos) << error.what();
      }
    } else {
      double slew = pin.config.pin_type("floor", "tt").slews.front();
      ASSERT_NEAR(slew, floor * share, 1e-5 * slew);
      plan.cover(pin.config.pin_type("floor", "tt").slews, runner, log);
      EXPECT_NEAR(plan.at(slew).fall.slew, slew, kSizingShare * slew);
    }
  }
}

// Slews asked in either order give each slew its own capacitor.
TEST(ActiveDriver, UnequalSlewsInBothOrders) {
  for (const std::vector<double>& order : {std::vector<double>{100e-12, 300e-12}, {300e-12, 100e-12}}) {
    Case pin("rc_pin_active_waveform");
    Runner runner = fresh_runner("active_order");
    DriverPlan plan(pin.driver);
    std::ostringstream log;
    plan.cover(order, runner, log);
    for (double slew : order) {
      SCOPED_TRACE(slew);
      EXPECT_NEAR(plan.at(slew).rise.cap, hand_cap(slew, kRise), 0.02 * hand_cap(slew, kRise));
      EXPECT_NEAR(plan.at(slew).fall.cap, hand_cap(slew, kFall), 0.02 * hand_cap(slew, kFall));
      EXPECT_NEAR(recorded_slew(plan.at(slew).rise.recording, true), slew, kSizingShare * 2 * slew);
      EXPECT_NEAR(recorded_slew(plan.at(slew).fall.recording, false), slew, kSizingShare * 2 * slew);
    }
  }
}

// The recorded edge follows the RC node: 50 % of the swing at the hand
// calculation's time after the recording's own 20 % point.
TEST(ActiveDriver, RecordingFollowsTheRcNode) {
  Case pin("rc_pin_active_waveform");
  Runner runner = fresh_runner("active_recording");
  DriverPlan plan(pin.driver);
  std::ostringstream log;
  plan.cover({300e-12}, runner, log);
  const DriverSlew& sized = plan.at(300e-12);
  double tau = kRise * (kPin + sized.rise.cap);
  double at20 = 0.0, at50 = 0.0;
  ASSERT_TRUE(crossing_time(sized.rise.recording.times, sized.rise.recording.levels, 0.2, true, 1, at20));
  ASSERT_TRUE(crossing_time(sized.rise.recording.times, sized.rise.recording.levels, 0.5, true, 1, at50));
  double hand = ramp_crossing(0.5, kRamp, tau) - ramp_crossing(0.2, kRamp, tau);
  EXPECT_NEAR(at50 - at20, hand, 0.01 * hand);
  EXPECT_EQ(sized.rise.recording.times.size(), size_t(kRecordingSamples));
}

// ============================================================
// NLDM decks with the driver
// ============================================================

// The pin is 20 fF, read through the sense source under active and off the
// replayed source under active_waveform; both drive the same pin edge, so
// their delays agree.
TEST(ActiveDriver, NldmDecksOfBothActiveModes) {
  const std::vector<NldmPoint> points = {{100e-12, 10e-15}, {300e-12, 100e-15}};
  std::vector<NldmPointResult> results[2];
  const char* insts[2] = {"rc_pin_active", "rc_pin_active_waveform"};
  for (int m = 0; m < 2; ++m) {
    SCOPED_TRACE(insts[m]);
    Case pin(insts[m]);
    Runner runner = fresh_runner(std::string("active_nldm_") + insts[m]);
    DriverPlan plan(pin.driver);
    std::ostringstream log;
    plan.cover({100e-12, 300e-12}, runner, log);
    pin.nldm.driver = &plan;
    RunRequest request = nldm_request(pin.nldm, points, "hand");
    if (m == 0) {
      EXPECT_NE(request.deck.find("vsense A drv_out 0"), std::string::npos) << request.deck;
      EXPECT_NE(request.deck.find("alter cdrv = " + format_number(plan.at(300e-12).fall.cap)), std::string::npos);
    }
    results[m] = nldm_results(pin.nldm, points, runner.run_all({request})[0]);
    for (size_t i = 0; i < points.size(); ++i) {
      SCOPED_TRACE(i);
      EXPECT_NEAR(results[m][i].capacitance_rise, kPin, 0.01 * kPin);
      EXPECT_NEAR(results[m][i].capacitance_fall, kPin, 0.01 * kPin);
      EXPECT_NEAR(results[m][i].input_rise, points[i].slew, 0.01 * points[i].slew);
      EXPECT_NEAR(results[m][i].input_fall, points[i].slew, 0.01 * points[i].slew);
    }
  }
  for (size_t i = 0; i < points.size(); ++i) {
    SCOPED_TRACE(i);
    EXPECT_NEAR(results[1][i].cell_rise, results[0][i].cell_rise, 0.01 * results[0][i].cell_rise);
    EXPECT_NEAR(results[1][i].cell_fall, results[0][i].cell_fall, 0.01 * results[0][i].cell_fall);
    EXPECT_NEAR(results[1][i].rise_transition, results[0][i].rise_transition, 0.01 * results[0][i].rise_transition);
    EXPECT_NEAR(results[1][i].fall_transition, results[0][i].fall_transition, 0.01 * results[0][i].fall_transition);
  }
}

// A pin on another rail than the driver's supply is a configuration error.
TEST(ActiveDriver, PinOffTheDriverSupplyIsAnError) {
  Case pin("rc_pin_active_io");
  try {
    DriverPlan plan(pin.driver);
    ADD_FAILURE() << "a 3.3 V pin took the 1.8 V driver";
  } catch (const InputError& error) {
    EXPECT_NE(std::string(error.what()).find("swings 3.3 V"), std::string::npos) << error.what();
  }
}

// ============================================================
// Limits and sizing steps
// ============================================================

TEST(ActiveDriver, FloorCheckNamesThePointAndEdge) {
  // Rise floor above the fall's, then below it
  EXPECT_NO_THROW(check_floor({100e-12, 200e-12}, 100e-12, 90e-12, "pin"));
  try {
    check_floor({200e-12, 99.9e-12}, 100e-12, 90e-12, "pin");
    ADD_FAILURE();
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("slew point 2"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("rise floor"), std::string::npos) << error.what();
  }
  EXPECT_NO_THROW(check_floor({100e-12, 200e-12}, 90e-12, 100e-12, "pin"));
  try {
    check_floor({99.9e-12, 200e-12}, 90e-12, 100e-12, "pin");
    ADD_FAILURE();
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("slew point 1"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("fall floor"), std::string::npos) << error.what();
  }
  EXPECT_THROW(check_floor({100e-12}, 0.0, 90e-12, "pin"), std::runtime_error);
}

TEST(ActiveDriver, SwingCheckJustPastItsLimit) {
  EXPECT_NO_THROW(check_driver_swing(1.8 * (1 + 0.9e-6), 1.8, "pin"));
  EXPECT_NO_THROW(check_driver_swing(1.8 * (1 - 0.9e-6), 1.8, "pin"));
  EXPECT_THROW(check_driver_swing(1.8 * (1 + 1.1e-6), 1.8, "pin"), std::runtime_error);
  EXPECT_THROW(check_driver_swing(1.8 * (1 - 1.1e-6), 1.8, "pin"), std::runtime_error);
  EXPECT_THROW(check_driver_swing(3.3, 1.8, "pin"), std::runtime_error);
  EXPECT_THROW(check_driver_swing(1.8, 0.0, "pin"), std::runtime_error);
}

TEST(ActiveDriver, ReplaySlewJustPastItsShare) {
  EXPECT_NO_THROW(check_replay_slew(101.99e-12, 100e-12, "edge"));
  EXPECT_NO_THROW(check_replay_slew(98.01e-12, 100e-12, "edge"));
  EXPECT_THROW(check_replay_slew(102.01e-12, 100e-12, "edge"), std::runtime_error);
  EXPECT_THROW(check_replay_slew(97.99e-12, 100e-12, "edge"), std::runtime_error);
  EXPECT_THROW(check_replay_slew(NAN, 100e-12, "edge"), std::runtime_error);
  EXPECT_THROW(check_replay_slew(100e-12, 0.0, "edge"), std::runtime_error);
}

// Slew = 10 ps + 1 ps per fF: a bracket gives the exact line, and the
// trials' order does not matter.
TEST(ActiveDriver, NextCapacitorFromTrials) {
  auto slew_of = [](double cap) { return 10e-12 + cap * 1e3; };
  std::vector<SlewTrial> trials = {{0.0, slew_of(0.0)}, {100e-15, slew_of(100e-15)}};
  EXPECT_NEAR(next_cap(trials, 60e-12), 50e-15, 1e-20);
  std::vector<SlewTrial> reversed(trials.rbegin(), trials.rend());
  EXPECT_NEAR(next_cap(reversed, 60e-12), 50e-15, 1e-20);

  // Above every trial along the line, but at most ten times the largest
  EXPECT_NEAR(next_cap(trials, 310e-12), 300e-15, 1e-20);
  EXPECT_NEAR(next_cap(trials, 5e-9), 1000e-15, 1e-20);

  // Tightest bracket of three
  trials.push_back({20e-15, 32e-12});
  EXPECT_NEAR(next_cap(trials, 31e-12), 20e-15 * 21.0 / 22.0, 1e-20);

  EXPECT_THROW(next_cap(trials, 5e-12), std::runtime_error);
  EXPECT_THROW(next_cap({{0.0, 10e-12}}, 20e-12), std::runtime_error);
  EXPECT_THROW(next_cap({{0.0, 10e-12}, {0.0, 10e-12}}, 20e-12), std::runtime_error);
  EXPECT_THROW(next_cap({{0.0, 20e-12}, {100e-15, 10e-12}}, 15e-12), std::runtime_error);
}

TEST(ActiveDriver, SizedTrialJustPastItsShare) {
  std::vector<SlewTrial> trials = {{1e-15, 100.49e-12}, {2e-15, 120e-12}};
  ASSERT_NE(sized_trial(trials, 100e-12), nullptr);
  EXPECT_EQ(sized_trial(trials, 100e-12)->cap, 1e-15);
  EXPECT_EQ(sized_trial({{1e-15, 100.51e-12}}, 100e-12), nullptr);
  EXPECT_EQ(sized_trial({{1e-15, 99.51e-12}, {2e-15, 99.0e-12}}, 100e-12)->cap, 1e-15);
  EXPECT_EQ(sized_trial({{2e-15, 99.0e-12}, {1e-15, 99.51e-12}}, 100e-12)->cap, 1e-15);
  EXPECT_EQ(sized_trial({{1e-15, 99.49e-12}}, 100e-12), nullptr);
  EXPECT_EQ(sized_trial({}, 100e-12), nullptr);
}

// Ends within 1 % of the swing of the edge's levels; a window cut short or
// started late fails on either edge.
TEST(ActiveDriver, RecordingEndsJustPastTheirShare) {
  EXPECT_NO_THROW(check_recording_ends({0.0179, 0.9, 1.7821}, 0.0, 1.8, true, "rise"));
  EXPECT_THROW(check_recording_ends({0.0181, 0.9, 1.8}, 0.0, 1.8, true, "rise"), std::runtime_error);
  EXPECT_THROW(check_recording_ends({0.0, 0.9, 1.7819}, 0.0, 1.8, true, "rise"), std::runtime_error);
  EXPECT_NO_THROW(check_recording_ends({1.7821, 0.9, 0.0179}, 0.0, 1.8, false, "fall"));
  EXPECT_THROW(check_recording_ends({1.7819, 0.9, 0.0}, 0.0, 1.8, false, "fall"), std::runtime_error);
  EXPECT_THROW(check_recording_ends({1.8, 0.9, 0.0181}, 0.0, 1.8, false, "fall"), std::runtime_error);
  EXPECT_THROW(check_recording_ends({0.0, 1.8}, 0.0, 1.8, false, "fall"), std::runtime_error);
  EXPECT_THROW(check_recording_ends({0.0}, 0.0, 1.8, true, "rise"), std::runtime_error);
  EXPECT_THROW(check_recording_ends({NAN, 0.9, 1.8}, 0.0, 1.8, true, "rise"), std::runtime_error);
}

// Under the active driver the rise's charge comes from the transient with
// the rise capacitor and the fall's from the one with the fall capacitor:
// readings that differ between the two tell them apart.
TEST(ActiveDriver, EachEdgeReadsItsOwnTransient) {
  Case pin("rc_pin_active");
  Runner runner = fresh_runner("active_own_transient");
  DriverPlan plan(pin.driver);
  std::ostringstream log;
  plan.cover({100e-12}, runner, log);
  pin.nldm.driver = &plan;
  const std::vector<NldmPoint> points = {{100e-12, 10e-15}};

  RunResult run;
  run.folder = "made_up";
  run.values = {{"steady_low", 0.0}, {"steady_high", 0.0}};
  // The rise transient rises first; the fall transient starts high and falls first
  auto put = [&](const std::string& index, double scale, double first_charge, double second_charge) {
    for (const char* name : {"cell_rise_", "cell_fall_", "rise_transition_", "fall_transition_"})
      run.values[name + index] = scale * 1e-10;
    run.values["input_rise_" + index] = run.values["input_fall_" + index] = 100e-12;
    run.values["charge_middle_" + index] = run.values["charge_late_middle_" + index] = first_charge;
    run.values["charge_stop_" + index] = run.values["charge_late_stop_" + index] = first_charge + second_charge;
  };
  put("r0", 1.0, -36e-15, 72e-15);
  put("f0", 2.0, 90e-15, -54e-15);
  NldmPointResult result = nldm_results(pin.nldm, points, run).front();
  EXPECT_NEAR(result.capacitance_rise, 36e-15 / 1.8, 1e-20);
  EXPECT_NEAR(result.capacitance_fall, 90e-15 / 1.8, 1e-20);
  EXPECT_NEAR(result.cell_rise, 1e-10, 1e-22);
  EXPECT_NEAR(result.rise_transition, 1e-10, 1e-22);
  EXPECT_NEAR(result.cell_fall, 2e-10, 1e-22);
  EXPECT_NEAR(result.fall_transition, 2e-10, 1e-22);
}
