// ============================================================
// test_nldm_deck.cpp  NLDM decks against a hand calculation
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "config/Config.h"
#include "config/KitHeader.h"
#include "deck/NldmDeck.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/nldm";

// Fraction of the swing reached by an RC node driven by a 0-to-1 ramp of length T.
double ramp_response(double t, double ramp, double tau) {
  if (t <= ramp) return (t - tau * (1.0 - std::exp(-t / tau))) / ramp;
  return 1.0 - tau / ramp * (std::exp(ramp / tau) - 1.0) * std::exp(-t / tau);
}

double crossing(double level, double ramp, double tau) {
  double low = 0.0, high = ramp + 50.0 * tau;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (ramp_response(middle, ramp, tau) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

struct Expected {
  double delay;
  double transition;
};

// Ramp of 20-80 % time `slew`, so 0-100 % in slew / 0.6.
Expected hand(double slew, double resistance, double load) {
  double ramp = slew / 0.6;
  double tau = resistance * load;
  return {crossing(0.5, ramp, tau) - ramp / 2.0, crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)};
}

}  // namespace

TEST(NldmDeck, RcInverterMatchesHandCalculation) {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
  Config config;
  config.register_commands(interp);
  config.read_configuration(interp, kCases + "/configure.tcl");
  const Cell& cell = config.read_cell(interp, "rc_inverter", kCases + "/rc_inverter.inst");
  KitHeader header = read_kit_header(kCases + "/kit_header.lib");
  config.check_thresholds(cell, header);

  NldmSetup setup;
  setup.config = &config;
  setup.condition = &config.condition("tt");
  setup.cell = &cell;
  setup.arc = &cell.arcs[0];
  setup.header = &header;
  setup.template_path = std::string(CUPRING_ROOT) + "/decks/nldm.sp";

  std::vector<NldmPoint> points = {{20e-12, 10e-15}, {20e-12, 100e-15}, {200e-12, 10e-15}, {200e-12, 100e-15}};
  fs::path runs = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "nldm_deck";
  fs::remove_all(runs);
  Runner runner(runs.string());
  auto results = nldm_results(setup, points, runner.run_all({nldm_request(setup, points, "hand")})[0]);

  for (size_t i = 0; i < points.size(); ++i) {
    // Input rise gives the output fall through 2 kohm, input fall the rise through 1 kohm.
    Expected fall = hand(points[i].slew, 2e3, points[i].load);
    Expected rise = hand(points[i].slew, 1e3, points[i].load);
    SCOPED_TRACE("point " + std::to_string(i));
    EXPECT_NEAR(results[i].cell_fall, fall.delay, 0.01 * fall.delay);
    EXPECT_NEAR(results[i].cell_rise, rise.delay, 0.01 * rise.delay);
    EXPECT_NEAR(results[i].fall_transition, fall.transition, 0.01 * fall.transition);
    EXPECT_NEAR(results[i].rise_transition, rise.transition, 0.01 * rise.transition);
    EXPECT_NEAR(results[i].capacitance_rise, 10e-15, 0.01e-15);
    EXPECT_NEAR(results[i].capacitance_fall, 10e-15, 0.01e-15);
  }
  Tcl_DeleteInterp(interp);
}
