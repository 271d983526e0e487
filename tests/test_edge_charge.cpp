// ============================================================
// test_edge_charge.cpp  Edge charge less the steady current
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "deck/EdgeCharge.h"
#include "spice/Runner.h"

using namespace cupring;

namespace {

// Window of 10 ns with a 1 ns ramp from 2 ns, so 7 ns after the ramp, and
// the late reading a quarter of that before the end (8.25 ns)
const EdgeWindow kWindow{0.0, 2e-9, 1e-9, 10e-9};

// Readings of an edge charge with `left` coulombs over the steady current
// in the last quarter
EdgeReadings readings_of(double charge, double from, double to, double left) {
  double end = charge + from * 2.5e-9 + to * 7.5e-9;
  return {0.0, end - to * 1.75e-9 - left, end, from, to};
}

std::string run_error(const EdgeReadings& readings) {
  try {
    edge_charge(kWindow, readings, "case");
  } catch (const RunError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no RunError";
  return "";
}

}  // namespace

// Steady parts: 1 uA up to the ramp's middle (2.5 ns), 3 uA after it (7.5 ns).
TEST(EdgeCharge, SteadyCurrentLeftOut) {
  EXPECT_NEAR(late_reading(kWindow), 8.25e-9, 1e-21);
  EdgeReadings readings{1e-15, 1e-15 + 45e-15 - 5.25e-15, 1e-15 + 20e-15 + 2.5e-15 + 22.5e-15, 1e-6, 3e-6};
  EXPECT_NEAR(edge_charge(kWindow, readings, "case"), 20e-15, 1e-21);

  // Swapped levels take the other currents on each side.
  EdgeReadings swapped{0.0, 35e-15 - 1.75e-15, 20e-15 + 7.5e-15 + 7.5e-15, 3e-6, 1e-6};
  EXPECT_NEAR(edge_charge(kWindow, swapped, "case"), 20e-15, 1e-21);
}

// The limit is 0.1 % of 20 fC in the last quarter.
TEST(EdgeCharge, ChargeLeftJustPastTheLimitFails) {
  double limit = kSettledShare * 20e-15;
  for (double sign : {1.0, -1.0}) {
    SCOPED_TRACE(sign);
    EXPECT_NEAR(edge_charge(kWindow, readings_of(20e-15, 0.0, 0.0, sign * 0.99 * limit), "case"), 20e-15, 1e-21);
    std::string message = run_error(readings_of(20e-15, 0.0, 0.0, sign * 1.01 * limit));
    EXPECT_NE(message.find("case"), std::string::npos) << message;
    EXPECT_NE(message.find("too short"), std::string::npos) << message;
  }

  // Measured from the steady current of the level reached, not from zero
  EXPECT_NEAR(edge_charge(kWindow, readings_of(20e-15, 1e-6, 5.5e-6, 0.99 * limit), "case"), 20e-15, 1e-21);
  run_error(readings_of(20e-15, 1e-6, 5.5e-6, 1.01 * limit));
  run_error(readings_of(20e-15, 5.5e-6, 1e-6, -1.01 * limit));
}

TEST(EdgeCharge, GarbledReadingsFail) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  EdgeReadings good = readings_of(20e-15, 0.0, 0.0, 0.0);
  EdgeReadings cases[] = {good, good, good};
  cases[0].charge_end = nan;
  cases[1].steady_to = inf;
  cases[2].charge_late = nan;
  for (const auto& readings : cases) {
    std::string message = run_error(readings);
    EXPECT_NE(message.find("not a number"), std::string::npos) << message;
  }

  // An edge past the end, and one before the window
  for (EdgeWindow window : {EdgeWindow{0.0, 9.5e-9, 1e-9, 10e-9}, EdgeWindow{3e-9, 2e-9, 1e-9, 10e-9}}) {
    try {
      edge_charge(window, good, "late");
      ADD_FAILURE() << "a window with the edge at " << window.ramp_start << " s passed";
    } catch (const RunError& error) {
      EXPECT_NE(std::string(error.what()).find("does not lie inside"), std::string::npos) << error.what();
    }
  }
}

// A pulse leaving at 1 ns over 2 ns, settling 5 ns, returning over 4 ns:
// the first window ends at 8 ns, the second at 17 ns.
TEST(EdgeCharge, PulseWindowsWithUnequalEdges) {
  PulseWindows windows = pulse_windows(1e-9, 2e-9, 4e-9, 5e-9);
  EXPECT_DOUBLE_EQ(windows.first.begin, 0.0);
  EXPECT_DOUBLE_EQ(windows.first.ramp, 2e-9);
  EXPECT_NEAR(windows.first.end, 8e-9, 1e-21);
  EXPECT_NEAR(windows.second.begin, 8e-9, 1e-21);
  EXPECT_NEAR(windows.second.ramp_start, 8e-9, 1e-21);
  EXPECT_DOUBLE_EQ(windows.second.ramp, 4e-9);
  EXPECT_NEAR(windows.second.end, 17e-9, 1e-21);
  EXPECT_NEAR(late_reading(windows.second), 17e-9 - 1.25e-9, 1e-21);
}

// Steady 1 uA at rest and 3 uA at the visited level: the first edge
// splits at 2 ns (1 uA before, 3 uA for 6 ns), the second at 10 ns (3 uA
// for 2 ns, 1 uA for 7 ns), each with 20 fC of its own.
TEST(EdgeCharge, PulseChargesTakeEachLevelsSteadyCurrent) {
  PulseWindows windows = pulse_windows(1e-9, 2e-9, 4e-9, 5e-9);
  double first = 20e-15 + 1e-6 * 2e-9 + 3e-6 * 6e-9;
  double second = first - 20e-15 + 3e-6 * 2e-9 + 1e-6 * 7e-9;
  PulseReadings readings{first - 3e-6 * 1.25e-9, first, second - 1e-6 * 1.25e-9, second, 1e-6, 3e-6};
  PulseCharges charges = pulse_charges(windows, readings, "case", "rise", "fall");
  EXPECT_NEAR(charges.first, 20e-15, 1e-21);
  EXPECT_NEAR(charges.second, -20e-15, 1e-21);

  readings.charge_late_second -= 1e-16;
  try {
    pulse_charges(windows, readings, "case", "rise", "fall");
    ADD_FAILURE() << "an unsettled second edge passed";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("case fall"), std::string::npos) << error.what();
  }
}
