// ============================================================
// test_nldm_deck.cpp  NLDM decks against a hand calculation
// ============================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "Support.h"
#include "config/Config.h"
#include "config/KitHeader.h"
#include "deck/NldmDeck.h"
#include "deck/NldmTable.h"
#include "waveform/Crossing.h"
#include "waveform/Driver.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/nldm";

struct Expected {
  double delay;
  double transition;
};

// Ramp of 20-80 % time `slew`, so 0-100 % in slew / 0.6.
Expected hand(double slew, double resistance, double load) {
  double ramp = slew / 0.6;
  double tau = resistance * load;
  return {ramp_crossing(0.5, ramp, tau) - ramp / 2.0, ramp_crossing(0.8, ramp, tau) - ramp_crossing(0.2, ramp, tau)};
}

// Configuration of the case folder and one of its cells
struct Case {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  KitHeader header;
  const Cell* cell = nullptr;
  NldmSetup setup;

  explicit Case(const std::string& name, const std::string& inst = "") {
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
    cell = &config.read_cell(interp, name, kCases + "/" + (inst.empty() ? name : inst) + ".inst");
    header = read_kit_header(kCases + "/kit_header.lib");
    config.check_thresholds(*cell, header);
    setup.config = &config;
    setup.condition = &config.condition("tt");
    setup.cell = cell;
    setup.arc = &cell->arcs[0];
    setup.header = &header;
    setup.template_path = std::string(CUPRING_ROOT) + "/decks/nldm.sp";
  }
  ~Case() { Tcl_DeleteInterp(interp); }
  Case(const Case&) = delete;
  Case& operator=(const Case&) = delete;

  std::vector<NldmPointResult> run(const std::vector<NldmPoint>& points, const std::string& folder) {
    fs::path runs = fs::path(CUPRING_ROOT) / "build" / "test-runs" / folder;
    fs::remove_all(runs);
    Runner runner(runs.string());
    return nldm_results(setup, points, runner.run_all({nldm_request(setup, points, "hand")})[0]);
  }
};

const std::vector<NldmPoint> kPoints = {{20e-12, 10e-15}, {20e-12, 100e-15}, {200e-12, 10e-15}, {200e-12, 100e-15}};

// Output rise through `rise_resistance`, fall through `fall_resistance`, and
// `capacitance` on the input within `tolerance`, at every point
void expect_rc(const std::vector<NldmPointResult>& results, double rise_resistance, double fall_resistance,
               double capacitance, double tolerance) {
  ASSERT_EQ(results.size(), kPoints.size());
  for (size_t i = 0; i < kPoints.size(); ++i) {
    Expected rise = hand(kPoints[i].slew, rise_resistance, kPoints[i].load);
    Expected fall = hand(kPoints[i].slew, fall_resistance, kPoints[i].load);
    SCOPED_TRACE("point " + std::to_string(i));
    EXPECT_NEAR(results[i].cell_rise, rise.delay, 0.01 * rise.delay);
    EXPECT_NEAR(results[i].cell_fall, fall.delay, 0.01 * fall.delay);
    EXPECT_NEAR(results[i].rise_transition, rise.transition, 0.01 * rise.transition);
    EXPECT_NEAR(results[i].fall_transition, fall.transition, 0.01 * fall.transition);
    EXPECT_NEAR(results[i].capacitance_rise, capacitance, tolerance);
    EXPECT_NEAR(results[i].capacitance_fall, capacitance, tolerance);
  }
}

}  // namespace

// Input rise gives the output fall through 2 kohm, input fall the rise
// through 1 kohm.
TEST(NldmDeck, RcInverterMatchesHandCalculation) {
  Case inverter("rc_inverter");
  expect_rc(inverter.run(kPoints, "nldm_deck"), 1e3, 2e3, 10e-15, 0.01e-15);
}

// The buffer's input swings 3.3 V and its output 1.8 V, so a swing taken
// from the output reads A at 36.7 fF, and its 1 Mohm leak adds about
// 3.3 uA times the window when the steady current is kept in. Input rise
// gives the output rise through 1 kohm, input fall the fall through 3 kohm.
TEST(NldmDeck, RcBufferBetweenRailsMatchesHandCalculation) {
  Case buffer("rc_buffer");
  expect_rc(buffer.run(kPoints, "nldm_deck_buffer"), 1e3, 3e3, 20e-15, 0.2e-15);
}

// Every charge reading is named in the request, so a deck that drops one
// fails its run.
TEST(NldmDeck, RequestNamesEveryChargeReading) {
  Case buffer("rc_buffer");
  RunRequest request = nldm_request(buffer.setup, kPoints, "hand");
  for (const char* name : {"steady_low", "steady_high", "charge_middle_3", "charge_stop_0", "charge_late_middle_1",
                           "charge_late_stop_2"})
    EXPECT_NE(std::find(request.measures.begin(), request.measures.end(), name), request.measures.end()) << name;
  EXPECT_NE(request.deck.find("dc vin 0 3.3 3.3"), std::string::npos) << request.deck;
  EXPECT_NE(request.deck.find("vin A 0 pulse(0 3.3 0 1p 1p 1n 4n)"), std::string::npos) << request.deck;
  EXPECT_NE(request.deck.find("alter @vin[pulse] = [ 0 3.3 5e-11 3.33333333e-11 3.33333333e-11 "), std::string::npos)
      << request.deck;

  RunResult run;
  run.folder = "made_up";
  try {
    nldm_results(buffer.setup, kPoints, run);
    ADD_FAILURE() << "a run with no measures passed";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("made_up lacks measure steady_low"), std::string::npos) << error.what();
  }
}

// The inverter's 2 x 2 grid misses the flow's 5 % or 2 ps between its
// points, so refinement needs more than one round: one round fewer than it
// takes ends in the named error, and exactly as many pass.
TEST(NldmDeck, RefinementRoundLimitOnTheRcInverter) {
  Case inverter("rc_inverter");
  fs::path runs = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "nldm_refine";
  fs::remove_all(runs);
  Runner runner(runs.string());
  std::ostringstream log;

  RefineOptions flow;
  int rounds = characterise_arc(inverter.setup, runner, flow, nullptr, log).rounds;
  ASSERT_GT(rounds, 1);
  std::printf("rounds %d\n", rounds);

  RefineOptions short_of;
  short_of.max_rounds = rounds - 1;
  try {
    characterise_arc(inverter.setup, runner, short_of, nullptr, log);
    ADD_FAILURE() << "refinement met its bound in " << rounds - 1 << " rounds";
  } catch (const RunError& error) {
    std::string limit = "after " + std::to_string(rounds - 1) + " rounds";
    EXPECT_NE(std::string(error.what()).find("rc_inverter A->Y: between-point error"), std::string::npos)
        << error.what();
    EXPECT_NE(std::string(error.what()).find(limit), std::string::npos) << error.what();
  }

  RefineOptions enough;
  enough.max_rounds = rounds;
  EXPECT_EQ(characterise_arc(inverter.setup, runner, enough, nullptr, log).rounds, rounds);
}

namespace {

// Timing measures of every point with no charge readings: delays and
// slews of 0.1 ns times the point's number, inputs at their slews
RunResult timing_run() {
  RunResult run;
  run.folder = "made_up";
  run.values = {{"steady_low", 0.0}, {"steady_high", -3.3e-6}};
  for (size_t i = 0; i < kPoints.size(); ++i) {
    for (const char* name : {"cell_rise_", "cell_fall_", "rise_transition_", "fall_transition_"})
      run.values[name + std::to_string(i)] = 1e-10 * (i + 1);
    run.values["input_rise_" + std::to_string(i)] = run.values["input_fall_" + std::to_string(i)] = kPoints[i].slew;
  }
  return run;
}

}  // namespace

// Timing only reads no charge, so a run whose charges were not settled
// still gives its delays and slews, with no capacitance.
TEST(NldmDeck, TimingOnlyReadsNoCharge) {
  Case buffer("rc_buffer");
  RunResult run = timing_run();
  auto results = nldm_results(buffer.setup, kPoints, run, false);
  ASSERT_EQ(results.size(), kPoints.size());
  EXPECT_DOUBLE_EQ(results[3].cell_rise, 4e-10);
  EXPECT_DOUBLE_EQ(results[3].capacitance_rise, 0.0);
  try {
    nldm_results(buffer.setup, kPoints, run);
    ADD_FAILURE() << "a run with no charge readings gave capacitances";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("lacks measure charge_late_middle_0"), std::string::npos) << error.what();
  }
}

// A timing-only deck keeps the charge lines as comments, reads no steady
// current, and waits the intrinsic 0.3 ns where a charge deck waits 2 ns;
// its delays and slews are the full deck's, from a second simulation,
// within the 0.05 % that moving an edge against the time steps gives.
TEST(NldmDeck, TimingOnlyDeckLeavesTheChargeOutAndTakesTheShorterWindow) {
  Case full("rc_inverter", "rc_inverter_charge");
  NldmSetup timing = full.setup;
  timing.timing_only = true;
  RunRequest request = nldm_request(timing, kPoints, "timing");
  EXPECT_NE(request.deck.find("* dc vin 0 1.8 1.8"), std::string::npos) << request.deck;
  EXPECT_NE(request.deck.find("* let q_0 = integ(vin#branch)"), std::string::npos) << request.deck;
  EXPECT_EQ(std::find(request.measures.begin(), request.measures.end(), "steady_low"), request.measures.end());
  EXPECT_EQ(std::find(request.measures.begin(), request.measures.end(), "charge_stop_0"), request.measures.end());

  // Point 0 (20 ps, 10 fF, 1 kohm): the full deck's half window is 2 ns longer
  auto end_of = [](const std::string& deck) {
    size_t at = deck.find("tran ", deck.find("* point 0"));
    return std::stod(split_words(deck.substr(at, deck.find('\n', at) - at))[2]);
  };
  double timing_end = end_of(request.deck), full_end = end_of(nldm_request(full.setup, kPoints, "full").deck);
  EXPECT_NEAR(full_end - timing_end, 2.0 * (2e-9 - 0.3e-9), 1e-15);

  fs::path runs = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "nldm_timing_only";
  fs::remove_all(runs);
  Runner runner(runs.string());
  auto both = runner.run_all({request, nldm_request(full.setup, kPoints, "full")});
  auto short_results = nldm_results(timing, kPoints, both[0]);
  auto long_results = nldm_results(full.setup, kPoints, both[1]);
  for (size_t i = 0; i < kPoints.size(); ++i) {
    SCOPED_TRACE(i);
    EXPECT_NEAR(short_results[i].cell_rise, long_results[i].cell_rise, 5e-4 * long_results[i].cell_rise);
    EXPECT_NEAR(short_results[i].cell_fall, long_results[i].cell_fall, 5e-4 * long_results[i].cell_fall);
    EXPECT_NEAR(short_results[i].rise_transition, long_results[i].rise_transition, 5e-4 * long_results[i].rise_transition);
    EXPECT_NEAR(short_results[i].fall_transition, long_results[i].fall_transition, 5e-4 * long_results[i].fall_transition);
    EXPECT_EQ(short_results[i].capacitance_rise, 0.0);
    EXPECT_GT(long_results[i].capacitance_rise, 0.0);
  }
}

// The straight ramp's measured slew must be the point's within 2 %: just
// inside passes, just past fails on either edge.
TEST(NldmDeck, InputSlewOfTheSourceIsChecked) {
  Case buffer("rc_buffer");
  RunResult run = timing_run();
  run.values["input_rise_2"] = kPoints[2].slew * 1.0199;
  EXPECT_NO_THROW(nldm_results(buffer.setup, kPoints, run, false));
  for (const char* name : {"input_rise_2", "input_fall_3"}) {
    SCOPED_TRACE(name);
    RunResult off = run;
    off.values[name] = kPoints[std::string(name).back() - '0'].slew * (name[6] == 'r' ? 1.0201 : 0.9799);
    try {
      nldm_results(buffer.setup, kPoints, off, false);
      ADD_FAILURE() << "an input off its slew passed";
    } catch (const RunError& error) {
      EXPECT_NE(std::string(error.what()).find(name[6] == 'r' ? "input rise" : "input fall"), std::string::npos)
          << error.what();
    }
  }
}

// ============================================================
// Custom driver
// ============================================================
namespace {

// Output of the RC inverter for one input edge, by fine steps of its own:
// y follows 1 - x through the resistance of its direction.
Expected stepped(const EdgeShape& input, bool input_rises, double resistance, double load) {
  double tau = resistance * load;
  double step = tau / 4000.0;
  double end = input.times.back() + 20.0 * tau;
  auto level = [&](double t) {
    if (t >= input.times.back()) return input.levels.back();
    size_t k = 1;
    while (input.times[k] < t) ++k;
    double u = (t - input.times[k - 1]) / (input.times[k] - input.times[k - 1]);
    return input.levels[k - 1] + u * (input.levels[k] - input.levels[k - 1]);
  };
  std::vector<double> times, ins, outs;
  double y = input_rises ? 1.0 : 0.0;
  for (double t = 0.0; t <= end; t += step) {
    double x = level(t);
    times.push_back(t);
    ins.push_back(x);
    outs.push_back(y);
    double target = 1.0 - level(t + 0.5 * step);
    y += (target - y) * (1.0 - std::exp(-step / tau));
  }
  double in_half = 0.0, out_half = 0.0, first = 0.0, second = 0.0;
  crossing_time(times, ins, 0.5, input_rises, 1, in_half);
  crossing_time(times, outs, 0.5, !input_rises, 1, out_half);
  crossing_time(times, outs, input_rises ? 0.8 : 0.2, !input_rises, 1, first);
  crossing_time(times, outs, input_rises ? 0.2 : 0.8, !input_rises, 1, second);
  return {out_half - in_half, second - first};
}

}  // namespace

// The reference document's custom edges scaled to each slew, against the
// same edges stepped through the inverter's RC by the test itself.
TEST(NldmDeck, CustomDriverMatchesASteppedRc) {
  Case inverter("rc_inverter", "rc_inverter_custom");
  auto results = inverter.run(kPoints, "nldm_deck_custom");
  PinType type = inverter.config.pin_type("custom");
  for (size_t i = 0; i < kPoints.size(); ++i) {
    SCOPED_TRACE("point " + std::to_string(i));
    EdgeShape rise = scaled_edge(edge_shape(type.driver_pwl_rise, true, "rise"), true, kPoints[i].slew, 1.0, 0.2, 0.8);
    EdgeShape fall = scaled_edge(edge_shape(type.driver_pwl_fall, false, "fall"), false, kPoints[i].slew, 1.0, 0.2,
                                 0.8);
    Expected output_fall = stepped(rise, true, 2e3, kPoints[i].load);
    Expected output_rise = stepped(fall, false, 1e3, kPoints[i].load);
    EXPECT_NEAR(results[i].cell_fall, output_fall.delay, 0.01 * output_fall.delay);
    EXPECT_NEAR(results[i].cell_rise, output_rise.delay, 0.01 * output_rise.delay);
    EXPECT_NEAR(results[i].fall_transition, output_fall.transition, 0.01 * output_fall.transition);
    EXPECT_NEAR(results[i].rise_transition, output_rise.transition, 0.01 * output_rise.transition);
    EXPECT_NEAR(results[i].capacitance_rise, 10e-15, 0.01e-15);
  }
}
