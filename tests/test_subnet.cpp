// ============================================================
// test_subnet.cpp  Sub-netlists and their proof on a made-up pair
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <limits>
#include <set>

#include "Support.h"
#include "config/Config.h"
#include "deck/NldmDeck.h"
#include "deck/SubnetProof.h"
#include "netlist/Subnet.h"
#include "waveform/Crossing.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/subnet";
const fs::path kRuns = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "subnet";
const std::string kCell = "nokit__pair";
const NldmPoint kFastest = {20e-12, 10e-15};

// Rails and resistors of pair.spice
const double kVdd = 1.8;
const double kPath = 1e3;
const double kBias = 1e3;

bool mentions(const std::string& text, const std::string& word) { return text.find(word) != std::string::npos; }

// pair.spice with one card replaced, written under the test's own name
std::string variant(const std::string& name, const std::string& from, const std::string& to) {
  std::string text = read_file(kCases + "/pair.spice");
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("pair.spice has no " + from);
  text.replace(at, from.size(), to);
  fs::create_directories(kRuns / "netlists");
  std::string path = (kRuns / "netlists" / (name + ".spice")).string();
  write_file(path, text);
  return path;
}

// The pair, read once per test
struct Pair {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  KitHeader header = sky130_like_kit();
  const Cell* cell = nullptr;
  NldmSetup setup;

  Pair() {
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
    cell = &config.read_cell(interp, kCell, kCases + "/pair.inst");
    setup.config = &config;
    setup.condition = &config.condition("tt");
    setup.cell = cell;
    setup.arc = &cell->arcs[0];
    setup.header = &header;
    setup.template_path = std::string(CUPRING_ROOT) + "/decks/nldm.sp";
  }
  ~Pair() { Tcl_DeleteInterp(interp); }
  Pair(const Pair&) = delete;
  Pair& operator=(const Pair&) = delete;

  SubnetPlan plan(const std::vector<std::string>& keep, const std::string& netlist = kCases + "/pair.spice",
                  const std::set<std::string>& forced = {}) const {
    return plan_subnet({netlist, kCell, keep, driven_ports(*cell, cell->arcs[0]), Where{"pair.inst", 12}, forced});
  }
};

// Whole cell and sub-netlist at the fastest point, as the flow runs them
struct Proof {
  SubnetPlan plan;
  std::vector<Excursion> excursions;
  NldmPointResult whole;
  NldmPointResult sub;
  std::string deck;
};

Proof prove(Pair& pair, const std::vector<std::string>& keep, const std::string& netlist, const std::string& name) {
  Proof proof;
  proof.plan = pair.plan(keep, netlist);
  fs::remove_all(kRuns / name);
  Runner runner((kRuns / name / "runs").string());

  NldmSetup whole = pair.setup;
  whole.netlist = netlist;
  whole.probes = probes_of(proof.plan);
  RunRequest request = nldm_request(whole, {kFastest}, "proof on the whole cell");
  proof.deck = request.name;
  RunResult run = runner.run_all({request})[0];
  proof.whole = nldm_results(whole, {kFastest}, run).front();
  proof.excursions = excursions_of(proof.plan, run, proof.deck);

  std::map<std::string, double> levels;
  for (const auto& excursion : proof.excursions) levels[excursion.net] = excursion.level;
  std::string path = (kRuns / name / "sub.spice").string();
  write_subnet(proof.plan, levels, path);
  NldmSetup sub = pair.setup;
  sub.netlist = path;
  proof.sub = nldm_results(sub, {kFastest}, runner.run_all({nldm_request(sub, {kFastest}, "sub-netlist")})[0], false).front();
  return proof;
}

std::string run_error(const std::function<void()>& step) {
  try {
    step();
  } catch (const RunError& error) {
    return error.what();
  }
  return "";
}

std::string input_error(const std::function<void()>& step) {
  try {
    step();
  } catch (const InputError& error) {
    return error.what();
  }
  return "";
}

// Excursion of B over one edge of A when Xpath reads it through rc, from
// the two node equations at DC with every capacitor open
double bias_excursion(double rc) {
  double g = 1.0 / kPath, gb = 1.0 / kBias, gc = 1.0 / rc;
  double determinant = (2.0 * gb + gc) * (g + gc) - gc * gc;
  return gc * g * kVdd / determinant;
}

// The rc that moves B by `excursion`, from the same equations
double rc_for(double excursion) { return (kVdd - 3.0 * excursion) / (2.0 / kBias * excursion); }

}  // namespace

// ============================================================
// Plan and written file
// ============================================================
// Xtap reads A, which the deck drives by an ideal source, so removing it
// joins nothing.
TEST(Subnet, PlanHoldsTheBiasNetAndDropsTheStrandedCapacitor) {
  Pair pair;
  SubnetPlan plan = pair.plan({"Xpath", "Xload", "Xsense"});
  EXPECT_EQ(plan.removed, (std::vector<std::string>{"Xbias", "Xtap", "Xspare"}));
  ASSERT_EQ(plan.joining.size(), 1u);
  EXPECT_EQ(plan.joining[0].name, "B");
  EXPECT_EQ(plan.joining[0].spice, "b");
  EXPECT_TRUE(plan.joining[0].held);
  EXPECT_EQ(plan.joining[0].behind, (std::vector<std::string>{"Xbias"}));
  ASSERT_EQ(plan.dropped.size(), 1u);
  EXPECT_EQ(plan.dropped[0].path, "Cs");
  EXPECT_EQ(plan.dropped[0].net, "S");
  EXPECT_EQ(plan.dropped[0].value, 2000000000);
}

TEST(Subnet, WrittenFileHoldsTheLevelAndListsWhatItLeftOut) {
  Pair pair;
  SubnetPlan plan = pair.plan({"Xpath", "Xload", "Xsense"});
  fs::create_directories(kRuns);
  std::string path = (kRuns / "written.spice").string();
  write_subnet(plan, {{"B", 0.9}}, path);
  EXPECT_EQ(card_text(path, kCell, "Vhold1"), "Vhold1 B 0 0.9");
  EXPECT_EQ(card_text(path, kCell, "Xbias"), "");
  EXPECT_EQ(card_text(path, kCell, "Xspare"), "");
  EXPECT_EQ(card_text(path, kCell, "Cs"), "");
  EXPECT_EQ(card_text(path, kCell, "Xpath"), "Xpath  A Y B VGND nokit__path");
  std::string text = read_file(path);
  EXPECT_TRUE(mentions(text, "* dropped capacitor Cs 2f, left alone on S")) << text;
  EXPECT_TRUE(mentions(text, "* removed: Xbias")) << text;
  EXPECT_TRUE(mentions(text, "* held B at 0.9 V, behind it Xbias")) << text;
}

// A joining net that the deck forces is neither held nor floating, and the
// file says so; an internal net of Xpath forced by name joins nothing.
TEST(Subnet, ForcedJoiningNetIsNotHeld) {
  Pair pair;
  SubnetPlan plan = pair.plan({"Xpath", "Xload", "Xsense"}, kCases + "/pair.spice", {"b", "xpath.nothing"});
  ASSERT_EQ(plan.joining.size(), 1u);
  EXPECT_FALSE(plan.joining[0].held);
  EXPECT_TRUE(plan.joining[0].forced);
  fs::create_directories(kRuns);
  std::string path = (kRuns / "forced.spice").string();
  write_subnet(plan, {}, path);
  EXPECT_EQ(card_text(path, kCell, "Vhold1"), "");
  EXPECT_TRUE(mentions(read_file(path), "* joining net B, forced by the deck, behind it Xbias")) << read_file(path);
}

// Keeping Xsense alone leaves Y with the copy's controlling input and no
// driver, and Y, a port of the cell, is never held.
TEST(Subnet, NodeLeftWithoutADcPathIsRefused) {
  Pair pair;
  std::string message = input_error([&] { pair.plan({"Xsense"}); });
  EXPECT_TRUE(mentions(message, "pair.inst:12")) << message;
  EXPECT_TRUE(mentions(message, "no DC path: Y")) << message;
}

TEST(Subnet, UnknownPlacementOrMissingLevelFailsWithItsName) {
  Pair pair;
  std::string message = input_error([&] { pair.plan({"Xpath", "Xnone"}); });
  EXPECT_TRUE(mentions(message, "Xnone is no placement of nokit__pair")) << message;
  message = input_error([&] { pair.plan({"Xpath/R1"}); });
  EXPECT_TRUE(mentions(message, "Xpath/R1 is no placement")) << message;
  message = input_error([&] { pair.plan({}); });
  EXPECT_TRUE(mentions(message, "keeps no placement")) << message;

  SubnetPlan plan = pair.plan({"Xpath", "Xload", "Xsense"});
  message = input_error([&] { write_subnet(plan, {{"Y", 0.9}}, (kRuns / "no_level.spice").string()); });
  EXPECT_TRUE(mentions(message, "no operating-point level for the held net B")) << message;
}

// ============================================================
// Checks on made-up figures
// ============================================================
TEST(SubnetProof, JoiningNetJustPastOneMillivoltStops) {
  std::vector<Excursion> list = {{"B", 0.9, 0.9, 0.9011, {"Xbias"}}};
  std::string message = run_error([&] { check_excursions(list, "deck"); });
  EXPECT_TRUE(mentions(message, "B moves 1.1 mV")) << message;
  EXPECT_TRUE(mentions(message, "Xbias")) << message;
  list[0].high = 0.9009;
  EXPECT_EQ(run_error([&] { check_excursions(list, "deck"); }), "");
  list[0].high = 0.9;
  list[0].low = 0.8989;
  EXPECT_TRUE(mentions(run_error([&] { check_excursions(list, "deck"); }), "B moves 1.1 mV"));
}

TEST(SubnetProof, LargerOfTwoExcursionsIsReportedInBothOrders) {
  Excursion small{"small", 1.0, 1.0, 1.0015, {"Xa"}};
  Excursion large{"large", 1.0, 0.997, 1.0, {"Xb"}};
  for (const auto& list : {std::vector<Excursion>{small, large}, std::vector<Excursion>{large, small}}) {
    EXPECT_EQ(largest_excursion(list).net, "large");
    std::string message = run_error([&] { check_excursions(list, "deck"); });
    EXPECT_TRUE(mentions(message, "large moves 3 mV")) << message;
    EXPECT_TRUE(mentions(message, "1 more joining nets")) << message;
  }
  EXPECT_THROW(largest_excursion({}), std::invalid_argument);
}

TEST(SubnetProof, FigureJustPastTwoTenthsOfAPercentFailsEitherWay) {
  NldmPointResult whole{1e-9, 2e-9, 1e-9, 1e-9, 0, 0, 0, 0};
  for (double sign : {1.0, -1.0}) {
    NldmPointResult sub = whole;
    sub.cell_fall = whole.cell_fall * (1.0 + sign * 0.0021);
    std::string message = run_error([&] { check_proof(proof_figures(whole, sub), "deck"); });
    EXPECT_TRUE(mentions(message, "cell_fall")) << message;
    sub.cell_fall = whole.cell_fall * (1.0 + sign * 0.0019);
    EXPECT_EQ(run_error([&] { check_proof(proof_figures(whole, sub), "deck"); }), "");
  }

  // The worst of two in both orders
  NldmPointResult sub = whole;
  sub.cell_rise = 1.001e-9;
  sub.fall_transition = 0.997e-9;
  EXPECT_EQ(worst_proof(proof_figures(whole, sub)).table, "fall_transition");
  std::swap(sub.cell_rise, sub.fall_transition);
  EXPECT_EQ(worst_proof(proof_figures(whole, sub)).table, "cell_rise");

  // A figure that is not a positive number fails too
  NldmPointResult zero = whole;
  zero.rise_transition = 0.0;
  EXPECT_TRUE(mentions(run_error([&] { check_proof(proof_figures(zero, whole), "deck"); }), "rise_transition"));
}

TEST(SubnetProof, MissingOrGarbledProbeMeasureFails) {
  Pair pair;
  SubnetPlan plan = pair.plan({"Xpath", "Xload", "Xsense"});
  RunResult run;
  run.folder = "made_up";
  run.values = {{"level_probe1", 0.9}, {"low_probe1", 0.9}, {"high_probe1", 0.9}};
  EXPECT_EQ(excursions_of(plan, run, "deck").size(), 1u);
  run.values.erase("high_probe1");
  EXPECT_TRUE(mentions(run_error([&] { excursions_of(plan, run, "deck"); }), "no high_probe1 for the joining net B"));
  run.values["high_probe1"] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_TRUE(mentions(run_error([&] { excursions_of(plan, run, "deck"); }), "no high_probe1"));
  run.values["high_probe1"] = 0.8;
  EXPECT_TRUE(mentions(run_error([&] { excursions_of(plan, run, "deck"); }), "outside its extremes"));
}

// ============================================================
// Runs against the hand calculation
// ============================================================
// Xbias is joined to the rest through B alone, which Rc of 1e12 ohm moves by
// about a nanovolt, so the sub-netlist gives the whole cell's figures. Y
// rises through 1 kohm into 1 pF, Cl and the 10 fF load.
TEST(SubnetDeck, EqualsTheWholeCellWhereJoinedOnlyThroughAStaticNet) {
  Pair pair;
  Proof proof = prove(pair, {"Xpath", "Xload", "Xsense"}, kCases + "/pair.spice", "static");
  ASSERT_EQ(proof.excursions.size(), 1u);
  EXPECT_NEAR(proof.excursions[0].level, kVdd / 2.0, 1e-6);
  EXPECT_LT(proof.excursions[0].size(), 1e-6);
  EXPECT_NO_THROW(check_excursions(proof.excursions, proof.deck));
  for (const auto& figure : proof_figures(proof.whole, proof.sub)) EXPECT_NEAR(figure.share(), 0.0, 1e-5) << figure.table;
  EXPECT_NO_THROW(check_proof(proof_figures(proof.whole, proof.sub), "sub-netlist"));

  double ramp = kFastest.slew / 0.6, tau = kPath * (1e-12 + 2.121e-15 + kFastest.load);
  double delay = ramp_crossing(0.5, ramp, tau) - ramp / 2.0;
  double transition = ramp_crossing(0.8, ramp, tau) - ramp_crossing(0.2, ramp, tau);
  EXPECT_NEAR(proof.whole.cell_rise, delay, 0.01 * delay);
  EXPECT_NEAR(proof.whole.rise_transition, transition, 0.01 * transition);
}

// Without Xload the sub-netlist misses Cl on Y: 2.121 fF is 0.21 % of the
// 1.012 pF there and 1.919 fF is 0.19 %. Y, a port, moves with the edge,
// so the flow stops at its excursion first and names Xload.
TEST(SubnetDeck, ProofFailsJustPastItsShareWhenTheRemovedBlockLoadsTheMeasuredNet) {
  Pair pair;
  Proof over = prove(pair, {"Xpath", "Xbias", "Xsense"}, kCases + "/pair.spice", "loaded_over");
  std::string message = run_error([&] { check_proof(proof_figures(over.whole, over.sub), "sub-netlist"); });
  EXPECT_TRUE(mentions(message, "sub-netlist")) << message;
  EXPECT_NEAR(worst_proof(proof_figures(over.whole, over.sub)).share(), -0.0021, 0.00005);

  std::string path = variant("loaded_under", "Cl Y G 2.121f", "Cl Y G 1.919f");
  Proof under = prove(pair, {"Xpath", "Xbias", "Xsense"}, path, "loaded_under");
  EXPECT_NO_THROW(check_proof(proof_figures(under.whole, under.sub), "sub-netlist"));
  EXPECT_NEAR(worst_proof(proof_figures(under.whole, under.sub)).share(), -0.0019, 0.00005);

  ASSERT_EQ(over.plan.joining.size(), 1u);
  EXPECT_FALSE(over.plan.joining[0].held);
  message = run_error([&] { check_excursions(over.excursions, over.deck); });
  EXPECT_TRUE(mentions(message, "the joining net Y moves")) << message;
  EXPECT_TRUE(mentions(message, "Xload")) << message;
}

// Rc chosen by the node equations to move B by 1.1 mV and by 0.9 mV
TEST(SubnetDeck, JoiningNetThatMovesJustPastOneMillivoltStopsTheFlow) {
  Pair pair;
  for (double target : {1.1e-3, 0.9e-3}) {
    SCOPED_TRACE(target);
    double rc = rc_for(target);
    ASSERT_NEAR(bias_excursion(rc), target, 1e-12);
    std::string name = target > 1e-3 ? "moving_over" : "moving_under";
    std::string path = variant(name, "Rc Y B 1e12", "Rc Y B " + format_number(rc));
    Proof proof = prove(pair, {"Xpath", "Xload", "Xsense"}, path, name);
    ASSERT_EQ(proof.excursions.size(), 1u);
    EXPECT_NEAR(proof.excursions[0].size(), target, 0.01 * target);
    std::string message = run_error([&] { check_excursions(proof.excursions, proof.deck); });
    if (target > 1e-3) {
      EXPECT_TRUE(mentions(message, "the joining net B moves 1.1")) << message;
      EXPECT_TRUE(mentions(message, "Xbias")) << message;
    } else {
      EXPECT_EQ(message, "");
    }
  }
}
