// ============================================================
// test_tie_capacitance.cpp  Tied pin capacitances in one deck
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <limits>
#include <sstream>

#include "Support.h"
#include "config/Config.h"
#include "deck/TieCapacitanceDeck.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/tie_capacitance";
const fs::path kRuns = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "tie_capacitance";
const std::string kTemplate = std::string(CUPRING_ROOT) + "/decks/tie_capacitance.sp";

// Rails of configure.tcl and the request of every run
const double kVdd    = 1.8;
const double kVio    = 3.3;
const double kSlew   = 0.1e-9;
const double kSettle = 5e-9;

// Lines of tie_cell.inst ahead of the ones a test adds
int inst_lines() {
  std::string text = read_file(kCases + "/tie_cell.inst");
  return count_lines(text, text.size());
}

// Configuration of the case folder in an interpreter of its own
struct Reader {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;

  Reader() {
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
  }
  ~Reader() { Tcl_DeleteInterp(interp); }
  Reader(const Reader&) = delete;
  Reader& operator=(const Reader&) = delete;

  static std::string inst_path(const std::string& name) { return (kRuns / "inst" / (name + ".inst")).string(); }

  // tie_cell.inst with `lines` added, written under a name of its own
  const Cell& read(const std::string& name, const std::vector<std::string>& lines) {
    std::string text = read_file(kCases + "/tie_cell.inst");
    for (const auto& line : lines) text += line + "\n";
    fs::create_directories(kRuns / "inst");
    write_file(inst_path(name), text);
    return config.read_cell(interp, "tie_cell", inst_path(name));
  }
};

TieCapacitanceSetup setup_of(const Reader& reader, const Cell& cell, const TieCapacitanceRequest& request,
                             const KitHeader& header) {
  TieCapacitanceSetup setup;
  setup.condition = &reader.config.condition("tt");
  setup.cell = &cell;
  setup.request = &request;
  setup.header = &header;
  setup.swings = {{"MODE_A", {0.0, kVio}}, {"MODE_B", {0.0, kVdd}}, {"MODE_C", {0.0, kVdd}}};
  setup.template_path = kTemplate;
  setup.settle = kSettle;
  return setup;
}

// ------------------------------------------------------------
// Hand calculation
// ------------------------------------------------------------
// MODE_A sees ca and cab with MODE_B held, and its 1 Mohm to VSS draws a
// steady current that the charge leaves out. MODE_B sees cb and cab with
// MODE_A held, MODE_C sees cc alone.
struct Hand {
  double rise;
  double fall;
};

Hand hand(const std::string& pin) {
  if (pin == "MODE_A") return {120e-15, 120e-15};
  if (pin == "MODE_B") return {60e-15, 60e-15};
  return {250e-15, 250e-15};
}

void expect_hand(const std::vector<PinCapacitance>& results, const std::vector<std::string>& pins) {
  ASSERT_EQ(results.size(), pins.size());
  for (size_t i = 0; i < pins.size(); ++i) {
    SCOPED_TRACE(pins[i]);
    Hand expected = hand(pins[i]);
    EXPECT_EQ(results[i].pin, pins[i]);
    EXPECT_NEAR(results[i].rise, expected.rise, 0.01 * expected.rise);
    EXPECT_NEAR(results[i].fall, expected.fall, 0.01 * expected.fall);
  }
}

// Template with every line holding `text` left out
std::string template_without(const std::string& name, const std::string& text) {
  std::istringstream in(read_file(kTemplate));
  std::string kept;
  std::string line;
  while (std::getline(in, line))
    if (line.find(text) == std::string::npos) kept += line + "\n";
  fs::create_directories(kRuns / "templates");
  std::string path = (kRuns / "templates" / name).string();
  write_file(path, kept);
  return path;
}

// Measures as a good run of MODE_A and MODE_B with no steady current would
// print them. MODE_A is tied high, so it falls first.
RunResult made_up_run() {
  RunResult run;
  run.folder = "made_up";
  for (const char* node : {"mode_a", "mode_b"})
    for (const char* name : {"steady_tie_", "steady_other_", "charge_stop_", "charge_late_stop_"})
      run.values[name + std::string(node)] = 0.0;
  run.values["charge_middle_mode_a"] = run.values["charge_late_middle_mode_a"] = 120e-15 * kVio;
  run.values["charge_middle_mode_b"] = run.values["charge_late_middle_mode_b"] = -60e-15 * kVdd;
  run.values["rest_mode_a"] = kVio;
  run.values["rest_mode_b"] = 0.0;
  return run;
}

std::string run_error(const std::function<void()>& step) {
  try {
    step();
  } catch (const RunError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no RunError";
  return "";
}

bool mentions(const std::string& message, const std::string& word) {
  return message.find(word) != std::string::npos;
}

}  // namespace

// ============================================================
// Runs against the hand calculation
// ============================================================
TEST(TieCapacitance, EveryPinMatchesHandCalculation) {
  Reader reader;
  const Cell& cell = reader.read("abc", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B MODE_C} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);

  fs::remove_all(kRuns / "hand");
  Runner runner((kRuns / "hand").string(), "ngspice", 1);
  auto results = tie_capacitance_results(setup, runner.run_all({tie_capacitance_request(setup)})[0]);
  expect_hand(results, {"MODE_A", "MODE_B", "MODE_C"});
  for (const auto& result : results)
    std::printf("%s rise %.3f fF, fall %.3f fF\n", result.pin.c_str(), result.rise * 1e15, result.fall * 1e15);
}

TEST(TieCapacitance, PinOrderDoesNotChangeValues) {
  Reader reader;
  const Cell& cell = reader.read("orders", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B} -tie {IN vss}",
                                            "add_tie_capacitances -slew 0.1e-9 -pins {MODE_B MODE_A} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup forward = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  TieCapacitanceSetup backward = setup_of(reader, cell, cell.tie_capacitance_requests[1], header);

  fs::remove_all(kRuns / "orders");
  Runner runner((kRuns / "orders").string(), "ngspice", 1);
  auto runs = runner.run_all({tie_capacitance_request(forward), tie_capacitance_request(backward)});
  ASSERT_EQ(runner.runs_done(), 2);
  auto first = tie_capacitance_results(forward, runs[0]);
  auto second = tie_capacitance_results(backward, runs[1]);
  expect_hand(first, {"MODE_A", "MODE_B"});
  expect_hand(second, {"MODE_B", "MODE_A"});
  EXPECT_NEAR(first[0].rise, second[1].rise, 1e-4 * first[0].rise);
  EXPECT_NEAR(first[0].fall, second[1].fall, 1e-4 * first[0].fall);
  EXPECT_NEAR(first[1].rise, second[0].rise, 1e-4 * first[1].rise);
  EXPECT_NEAR(first[1].fall, second[0].fall, 1e-4 * first[1].fall);
}

// Without the restore MODE_A falls again while MODE_B rises, so cab takes
// (1.8 + 3.3) V and MODE_B reads (40 fF * 1.8 + 20 fF * 5.1) / 1.8 = 96.7 fF.
TEST(TieCapacitance, SourceLeftSwitchedShows) {
  Reader reader;
  const Cell& cell = reader.read("left", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  setup.template_path = template_without("no_restore.sp", "[ {{resting}} ]");

  fs::remove_all(kRuns / "left");
  Runner runner((kRuns / "left").string(), "ngspice", 1);
  RunResult run = runner.run_all({tie_capacitance_request(setup)})[0];
  std::string message = run_error([&] { tie_capacitance_results(setup, run); });
  EXPECT_TRUE(mentions(message, "MODE_A")) << message;
  EXPECT_TRUE(mentions(message, "tie level")) << message;
  double coupled = (40e-15 * kVdd + 20e-15 * (kVdd + kVio)) / kVdd;
  EXPECT_NEAR(-run.values.at("charge_middle_mode_b") / kVdd, coupled, 0.01 * coupled);
}

TEST(TieCapacitance, MissingMeasureFailsTheRun) {
  Reader reader;
  const Cell& cell = reader.read("missing", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  setup.template_path = template_without("no_stop.sp", "charge_stop_{{node}}");

  fs::remove_all(kRuns / "missing");
  Runner runner((kRuns / "missing").string(), "ngspice", 1);
  std::string message = run_error([&] { runner.run_all({tie_capacitance_request(setup)}); });
  EXPECT_TRUE(mentions(message, "charge_stop_MODE_A")) << message;
  EXPECT_TRUE(mentions(message, "charge_stop_MODE_B")) << message;
}

// ============================================================
// Results of made-up measures
// ============================================================
TEST(TieCapacitance, MadeUpMeasuresGiveChargeOverSwing) {
  Reader reader;
  const Cell& cell = reader.read("made_up", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  auto results = tie_capacitance_results(setup, made_up_run());
  ASSERT_EQ(results.size(), 2u);
  EXPECT_NEAR(results[0].rise, 120e-15, 1e-20);
  EXPECT_NEAR(results[0].fall, 120e-15, 1e-20);
  EXPECT_NEAR(results[1].rise, 60e-15, 1e-20);
  EXPECT_NEAR(results[1].fall, 60e-15, 1e-20);
}

TEST(TieCapacitance, BadMeasuresNameThePin) {
  Reader reader;
  const Cell& cell = reader.read("bad", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);

  struct Case {
    std::string measure;
    double value;  // NaN drops the measure
    std::string pin;
    std::string word;
  };
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  std::vector<Case> cases = {
      {"charge_late_stop_mode_b", nan,          "MODE_B", "no charge_late_stop"},
      {"steady_other_mode_a",  nan,             "MODE_A", "no steady_other"},
      {"rest_mode_a",          nan,             "MODE_A", "no rest"},
      {"charge_middle_mode_a", inf,             "MODE_A", "not a number"},
      {"charge_middle_mode_b", 60e-15 * kVdd,   "MODE_B", "wrong sign"},
      {"charge_middle_mode_a", -120e-15 * kVio, "MODE_A", "wrong sign"},
      {"charge_late_stop_mode_a", 1e-15,        "MODE_A", "too short"},
      {"rest_mode_b",          kVdd,            "MODE_B", "tie level"},
  };
  for (const auto& c : cases) {
    SCOPED_TRACE(c.measure);
    RunResult run = made_up_run();
    if (std::isnan(c.value)) run.values.erase(c.measure);
    else run.values[c.measure] = c.value;

    // A wrong charge of the first edge moves its late reading too.
    if (c.measure.rfind("charge_middle_", 0) == 0) run.values["charge_late_" + c.measure.substr(7)] = c.value;
    std::string message = run_error([&] { tie_capacitance_results(setup, run); });
    EXPECT_TRUE(mentions(message, c.pin)) << message;
    EXPECT_TRUE(mentions(message, c.word)) << message;
  }
}

// ============================================================
// Deck of a request
// ============================================================
TEST(TieCapacitance, DeckRestsEveryPinAndHoldsTheOthers) {
  Reader reader;
  const Cell& cell = reader.read("deck", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_B} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  RunRequest run = tie_capacitance_request(setup);

  // One source per measured pin, the unmeasured tie and the held input as before
  EXPECT_TRUE(mentions(run.deck, "vMODE_A MODE_A 0 pwl(0 3.3 5e-11 3.3 ")) << run.deck;
  EXPECT_TRUE(mentions(run.deck, "vMODE_B MODE_B 0 pwl(0 0 5e-11 0 ")) << run.deck;
  EXPECT_FALSE(mentions(run.deck, "vMODE_A MODE_A 0 3.3"));
  EXPECT_TRUE(mentions(run.deck, "vMODE_C MODE_C 0 1.8"));
  EXPECT_TRUE(mentions(run.deck, "vIN IN 0 0"));
  EXPECT_TRUE(mentions(run.deck, "rAMUX AMUX rail_vss 1000000"));
  EXPECT_TRUE(mentions(run.deck, "set num_threads=1"));

  // MODE_A tied high falls first, MODE_B tied low rises first
  EXPECT_TRUE(mentions(run.deck, "* MODE_A: fall and back"));
  EXPECT_TRUE(mentions(run.deck, "* MODE_B: rise and back"));
  EXPECT_TRUE(mentions(run.deck, "dc vMODE_A 3.3 0 -3.3"));
  EXPECT_TRUE(mentions(run.deck, "dc vMODE_B 0 1.8 1.8"));
  EXPECT_TRUE(mentions(run.deck, "meas tran charge_stop_MODE_A find q_MODE_A at="));
  EXPECT_EQ(run.measures.size(), 14u);
}

TEST(TieCapacitance, SwingMustStartAtTheTie) {
  Reader reader;
  const Cell& cell = reader.read("swing", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_A MODE_C} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  int line = inst_lines() + 1;

  setup.swings["MODE_C"] = {0.0, kVio};
  try {
    tie_capacitance_request(setup);
    ADD_FAILURE() << "a swing from 0 to 3.3 V passed for a pin tied at 1.8 V";
  } catch (const InputError& error) {
    EXPECT_EQ(error.where().line, line);
    EXPECT_TRUE(mentions(error.what(), "MODE_C")) << error.what();
  }

  setup.swings.erase("MODE_C");
  try {
    tie_capacitance_request(setup);
    ADD_FAILURE() << "a pin with no swing passed";
  } catch (const InputError& error) {
    EXPECT_TRUE(mentions(error.what(), "no swing given for MODE_C")) << error.what();
  }
}

// MODE_C is tied to vdd at 1.8 V. A swing from 1.8 to 3.3 V starts at the
// tie, so the pin is tied low and rises first, though its low end is not 0 V.
TEST(TieCapacitance, TieAtALowEndAboveZeroRisesFirst) {
  Reader reader;
  const Cell& cell = reader.read("raised", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_C} -tie {IN vss}"});
  KitHeader header = sky130_like_kit();
  TieCapacitanceSetup setup = setup_of(reader, cell, cell.tie_capacitance_requests[0], header);
  setup.swings["MODE_C"] = {kVdd, kVio};
  RunRequest run = tie_capacitance_request(setup);
  EXPECT_TRUE(mentions(run.deck, "* MODE_C: rise and back")) << run.deck;
  EXPECT_TRUE(mentions(run.deck, "vMODE_C MODE_C 0 pwl(0 1.8 5e-11 1.8 ")) << run.deck;
  EXPECT_TRUE(mentions(run.deck, "dc vMODE_C 1.8 3.3 1.5")) << run.deck;
}

// ============================================================
// add_tie_capacitances in CELL.inst
// ============================================================
TEST(TieCapacitance, CommandReadsPinsSlewAndTies) {
  Reader reader;
  const Cell& cell = reader.read("command", {"add_tie_capacitances -slew 0.1e-9 -pins {MODE_C MODE_A} -tie {IN vss}",
                                             "add_tie_capacitances -tie {IN vdd} -slew 2e-10"});
  ASSERT_EQ(cell.tie_capacitance_requests.size(), 2u);
  const auto& listed = cell.tie_capacitance_requests[0];
  EXPECT_EQ(listed.pins, (std::vector<std::string>{"MODE_C", "MODE_A"}));
  EXPECT_DOUBLE_EQ(listed.slew, 0.1e-9);
  ASSERT_EQ(listed.ties.size(), 1u);
  EXPECT_EQ(listed.ties[0].pin, "IN");
  EXPECT_EQ(listed.ties[0].rail, "vss");
  EXPECT_EQ(listed.where.line, inst_lines() + 1);

  // SPARE is B in *.PININFO and AMUX is tied through a resistor
  const auto& every = cell.tie_capacitance_requests[1];
  EXPECT_EQ(every.pins, (std::vector<std::string>{"MODE_A", "MODE_B", "MODE_C"}));
  EXPECT_DOUBLE_EQ(every.slew, 2e-10);
  EXPECT_EQ(every.ties[0].rail, "vdd");
}

TEST(TieCapacitance, GarbledCommandFailsWithItsLine) {
  struct Case {
    std::string name;
    std::string line;
    std::string word;
  };
  std::vector<Case> cases = {
      {"unknown_pin",    "add_tie_capacitances -slew 1e-10 -pins {MODE_A NOPE} -tie {IN vss}", "NOPE is not a port"},
      {"signal_pin",     "add_tie_capacitances -slew 1e-10 -pins {IN} -tie {IN vss}",          "IN is not a tied pin"},
      {"supply_pin",     "add_tie_capacitances -slew 1e-10 -pins {VDD} -tie {IN vss}",         "VDD is not a tied pin"},
      {"resistor_tie",   "add_tie_capacitances -slew 1e-10 -pins {AMUX} -tie {IN vss}",        "AMUX is tied through a resistor"},
      {"twice",          "add_tie_capacitances -slew 1e-10 -pins {MODE_A MODE_A} -tie {IN vss}", "MODE_A is named twice"},
      {"no_slew",        "add_tie_capacitances -pins {MODE_A} -tie {IN vss}",                  "needs -slew"},
      {"zero_slew",      "add_tie_capacitances -slew 0 -tie {IN vss}",                         "slew must be positive"},
      {"text_slew",      "add_tie_capacitances -slew fast -tie {IN vss}",                      "not a number"},
      {"unknown_option", "add_tie_capacitances -slope 1e-10 -tie {IN vss}",                    "no option -slope"},
      {"odd_words",      "add_tie_capacitances -slew",                                         "usage"},
      {"empty_pins",     "add_tie_capacitances -slew 1e-10 -pins {} -tie {IN vss}",            "-pins is empty"},
      {"input_untied",   "add_tie_capacitances -slew 1e-10",                                   "IN needs a -tie"},
      {"tie_not_input",  "add_tie_capacitances -slew 1e-10 -tie {IN vss MODE_A vss}",          "MODE_A, which is not"},
  };
  for (const auto& c : cases) {
    SCOPED_TRACE(c.name);
    Reader reader;
    try {
      reader.read(c.name, {"# request", c.line});
      ADD_FAILURE() << "no error";
    } catch (const InputError& error) {
      EXPECT_EQ(error.where().file, Reader::inst_path(c.name));
      EXPECT_EQ(error.where().line, inst_lines() + 2);
      EXPECT_TRUE(mentions(error.what(), c.word)) << error.what();
    }
  }
}
