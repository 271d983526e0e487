// ============================================================
// test_capacitance_deck.cpp  Pin capacitance deck on RC cases
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <cmath>
#include <filesystem>

#include "config/Config.h"
#include "config/KitHeader.h"
#include "deck/CapacitanceDeck.h"
#include "deck/EdgeCharge.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/nldm";

// Configuration of the case folder, one cell and its A pin
struct Case {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  KitHeader header;
  CapacitanceRequest request;
  CapacitanceSetup setup;

  explicit Case(const std::string& name) {
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
    const Cell& cell = config.read_cell(interp, name, kCases + "/" + name + ".inst");
    header = read_kit_header(kCases + "/kit_header.lib");
    request.pin = "A";
    setup.config = &config;
    setup.condition = &config.condition("tt");
    setup.cell = &cell;
    setup.request = &request;
    setup.header = &header;
    setup.template_path = std::string(CUPRING_ROOT) + "/decks/capacitance.sp";
  }
  ~Case() { Tcl_DeleteInterp(interp); }
  Case(const Case&) = delete;
  Case& operator=(const Case&) = delete;

  PinCapacitance run(const std::string& folder) {
    fs::path runs = fs::path(CUPRING_ROOT) / "build" / "test-runs" / folder;
    fs::remove_all(runs);
    Runner runner(runs.string());
    return capacitance_result(setup, runner.run_all({capacitance_request(setup)})[0]);
  }
};

// ------------------------------------------------------------
// Hand calculation of the buffer's settling
// ------------------------------------------------------------
// A ramp of length T and swing V into 1 kohm and 20 fF leaves C V tau / T
// (1 - exp(-T / tau)) exp(-s / tau) of charge to come at s after the ramp.
// The settle at which the charge of the last quarter meets its share of
// the edge charge is found by bisection.
const double kTau = 1e3 * 20e-15;
const double kRamp = 20e-12 / 0.6;

double settled_product(double settle) {
  double to_come = kTau / kRamp * (1.0 - std::exp(-kRamp / kTau));
  double quarter = to_come * (std::exp(-0.75 * settle / kTau) - std::exp(-settle / kTau));
  return quarter - kSettledShare * (1.0 - to_come * std::exp(-settle / kTau));
}

double shortest_settle() {
  double low = 2.0 * kTau, high = 40.0 * kTau;
  for (int i = 0; i < 100; ++i) {
    double middle = 0.5 * (low + high);
    (settled_product(middle) > 0 ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

TEST(CapacitanceDeck, RcCasesMatchTheirCapacitors) {
  Case inverter("rc_inverter");
  PinCapacitance ideal = inverter.run("capacitance_inverter");
  EXPECT_NEAR(ideal.rise, 10e-15, 0.1e-15);
  EXPECT_NEAR(ideal.fall, 10e-15, 0.1e-15);

  // The 1 Mohm leak on 3.3 V adds 16.5 fC over a 5 ns window when kept in.
  Case buffer("rc_buffer");
  PinCapacitance leaking = buffer.run("capacitance_buffer");
  EXPECT_NEAR(leaking.rise, 20e-15, 0.2e-15);
  EXPECT_NEAR(leaking.fall, 20e-15, 0.2e-15);
}

TEST(CapacitanceDeck, WindowJustTooShortFails) {
  double settle = shortest_settle();
  std::printf("shortest settle %.1f ps\n", settle * 1e12);

  Case buffer("rc_buffer");
  buffer.setup.settle = 1.1 * settle;
  PinCapacitance result = buffer.run("capacitance_long_enough");
  EXPECT_NEAR(result.rise, 20e-15, 0.2e-15);
  EXPECT_NEAR(result.fall, 20e-15, 0.2e-15);

  buffer.setup.settle = 0.9 * settle;
  try {
    buffer.run("capacitance_too_short");
    ADD_FAILURE() << "a window of " << buffer.setup.settle << " s after the ramp passed";
  } catch (const RunError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("pin A rise"), std::string::npos) << message;
    EXPECT_NE(message.find("too short"), std::string::npos) << message;
  }
}

TEST(CapacitanceDeck, MissingMeasureNamesTheRun) {
  Case buffer("rc_buffer");
  RunResult run;
  run.folder = "made_up";
  run.values = {{"steady_low", 0.0}, {"steady_high", 0.0}, {"charge_middle", -66e-15}, {"charge_stop", 0.0},
                {"charge_late_middle", -66e-15}};
  try {
    capacitance_result(buffer.setup, run);
    ADD_FAILURE() << "a run lacking charge_late_stop passed";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("run made_up lacks measure charge_late_stop of A"), std::string::npos)
        << error.what();
  }

  run.values["charge_late_stop"] = 0.0;
  PinCapacitance result = capacitance_result(buffer.setup, run);
  EXPECT_NEAR(result.rise, 20e-15, 1e-20);
  EXPECT_NEAR(result.fall, 20e-15, 1e-20);
}
