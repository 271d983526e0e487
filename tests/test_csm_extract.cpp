// ============================================================
// test_csm_extract.cpp  One-stage CSM of made-up cells
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include "Support.h"
#include "csm/Checks.h"
#include "csm/Extract.h"
#include "csm/ModelFile.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/csm";

struct Case {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  CsmArcSetup setup;

  explicit Case(const std::string& cell, const std::string& inst = "") {
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
    const Cell& read = config.read_cell(interp, cell, kCases + "/" + (inst.empty() ? cell : inst) + ".inst");
    setup.config = &config;
    setup.condition = &config.condition("tt");
    setup.cell = &read;
    setup.arc = &read.arcs[0];
    setup.deck_folder = std::string(CUPRING_ROOT) + "/decks";
  }
  ~Case() { Tcl_DeleteInterp(interp); }
  Case(const Case&) = delete;
  Case& operator=(const Case&) = delete;
};


// The model a case extracts, its runs under build/test-runs/FOLDER
CsmModel extracted(const Case& c, const std::string& folder) {
  Runner runner = fresh_runner(folder);
  std::ostringstream log;
  return extract_csm(c.setup, runner, log).model;
}

// The extraction ends in a refusal whose first failure holds `words`; the
// refusal is returned with every failure and the model as extracted
std::vector<std::string> expect_refused(const CsmArcSetup& setup, Runner& runner, std::ostream& log,
                                        const std::string& words, CsmModel* model = nullptr) {
  try {
    extract_csm(setup, runner, log);
    ADD_FAILURE() << "the model passed every fit check";
  } catch (const CsmRefusal& refusal) {
    EXPECT_NE(std::string(refusal.what()).find(words), std::string::npos) << refusal.what();
    EXPECT_EQ(std::string(refusal.what()), refusal.failures.front());
    if (model) *model = refusal.extraction.model;
    return refusal.failures;
  }
  return {};
}

}  // namespace

// I_out = (1.8 - Vin - Vout) / 2k; Q_in = 3f Vin + 2f (Vin - Vout) and
// Q_out = 5f Vout + 2f (Vout - Vin), both zero at the grid's first corner
// (-0.18 V, -0.18 V).
TEST(CsmExtract, OneStageMatchesItsCircuit) {
  Case one("one_stage");
  Runner runner = fresh_runner("csm_extract");
  std::ostringstream log;
  CsmExtraction extraction = extract_csm(one.setup, runner, log);
  const CsmModel& model = extraction.model;
  ASSERT_EQ(model.stages.size(), 1u);
  const CsmStage& stage = model.stages[0];
  EXPECT_EQ(stage.current.axes, (std::vector<std::string>{"out", "in"}));
  for (double vout : {-0.18, 0.3, 1.2, 1.98})
    for (double vin : {-0.18, 0.45, 1.35, 1.98})
      EXPECT_NEAR(stage.current.at({vout, vin}), (1.8 - vin - vout) / 2e3, 1e-9) << vout << " " << vin;
  for (double vin : {-0.18, 0.45, 1.35, 1.98}) {
    for (double vout : {-0.18, 0.3, 1.2, 1.98}) {
      double q_in = 3e-15 * (vin + 0.18) + 2e-15 * ((vin + 0.18) - (vout + 0.18));
      double q_out = 5e-15 * (vout + 0.18) + 2e-15 * ((vout + 0.18) - (vin + 0.18));
      EXPECT_NEAR(model.input_charge.table.at({vin, vout}), q_in, 0.01 * 10e-15) << vin << " " << vout;
      EXPECT_NEAR(stage.charges[0].table.at({vin, vout}), q_out, 0.01 * 14e-15) << vin << " " << vout;
    }
  }
  EXPECT_EQ(model.deck_hashes.size(), 3u);

  // The table file reads back the same model
  std::string path = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_extract" / "one.csm.json").string();
  write_csm_model(model, path, "test");
  CsmModel read = read_csm_model(path);
  EXPECT_EQ(read.stages[0].current.values, stage.current.values);
  EXPECT_EQ(read.input_charge.table.values, model.input_charge.table.values);
}

// The rails of a one-stage model, from the circuit's equations: VPWR gives what
// Y takes, so the current the circuit drives into VPWR's source is
// -(1.8 - Vin - Vout) / 2k, and VGND's is 0. The charge on VPWR falls by
// 2 fF a volt of in and 3 fF a volt of out, that on VGND by 1 fF a volt of
// out, from the grid's first corner (-0.18 V, -0.18 V).
TEST(CsmExtract, RailsHoldTheirCurrentsAndCharges) {
  Case supplied("supplied");
  CsmModel model = extracted(supplied, "csm_supplied");
  ASSERT_EQ(model.supplies.size(), 2u);
  const CsmSupply& vpwr = model.supplies[0];
  const CsmSupply& vgnd = model.supplies[1];
  EXPECT_EQ(vpwr.rail, "VPWR");
  EXPECT_EQ(vgnd.rail, "VGND");
  EXPECT_EQ(vpwr.current.axes, (std::vector<std::string>{"out", "in"}));
  EXPECT_EQ(vpwr.charge.axes, (std::vector<std::string>{"in", "out"}));
  for (double vout : {-0.18, 0.3, 1.2, 1.98})
    for (double vin : {-0.18, 0.45, 1.35, 1.98}) {
      EXPECT_NEAR(vpwr.current.at({vout, vin}), -(1.8 - vin - vout) / 2e3, 1e-9) << vout << " " << vin;
      EXPECT_NEAR(vgnd.current.at({vout, vin}), 0.0, 1e-9) << vout << " " << vin;
      double a = vin + 0.18, b = vout + 0.18;
      EXPECT_NEAR(vpwr.charge.at({vin, vout}), -2e-15 * a - 3e-15 * b, 0.01 * 11e-15) << vin << " " << vout;
      EXPECT_NEAR(vgnd.charge.at({vin, vout}), -1e-15 * b, 0.01 * 2.2e-15) << vin << " " << vout;
    }
  EXPECT_NE(model.charges_held.back().find("Q_VGND"), std::string::npos);

  // The table file reads the rails back
  std::string path = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_supplied" / "supplied.csm.json").string();
  write_csm_model(model, path, "test");
  CsmModel read = read_csm_model(path);
  ASSERT_EQ(read.supplies.size(), 2u);
  EXPECT_EQ(read.supplies[0].charge.values, vpwr.charge.values);
}

// I_x = (1.8 - Vin - Vx) / 10k and I_out = (Vx - Vout) / 1k; with the
// other node at its low rail, Q_in = 3f Vin, Q_x = 4f Vx + 1f (Vx - Vout)
// and Q_out = 5f Vout + 1f (Vout - Vx), all from (-0.18 V, -0.18 V).
TEST(CsmExtract, TwoStageMatchesItsCircuit) {
  Case two("two_stage");
  CsmModel model = extracted(two, "csm_extract_two");
  ASSERT_EQ(model.internal_nodes, std::vector<std::string>{"x"});
  ASSERT_EQ(model.stages.size(), 2u);
  const CsmStage& x = model.stages[0];
  const CsmStage& out = model.stages[1];
  EXPECT_EQ(x.current.axes, (std::vector<std::string>{"x", "in", "out"}));
  EXPECT_EQ(out.current.axes, (std::vector<std::string>{"out", "in", "x"}));
  for (double a : {-0.18, 0.45, 1.35})
    for (double b : {0.0, 0.9, 1.98})
      for (double c : {-0.18, 1.2}) {
        EXPECT_NEAR(x.current.at({a, b, c}), (1.8 - b - a) / 10e3, 1e-9) << a << " " << b << " " << c;
        EXPECT_NEAR(out.current.at({a, b, c}), (c - a) / 1e3, 1e-9) << a << " " << b << " " << c;
      }
  for (double a : {-0.18, 0.45, 1.98})
    for (double b : {-0.18, 0.9, 1.98}) {
      double va = a + 0.18, vb = b + 0.18;
      EXPECT_NEAR(model.input_charge.table.at({a, b}), 3e-15 * va, 0.01 * 7e-15) << a << " " << b;
      EXPECT_NEAR(x.charges[0].table.at({a, b}), 4e-15 * va + 1e-15 * (va - vb), 0.01 * 11e-15) << a << " " << b;
      EXPECT_NEAR(out.charges[0].table.at({a, b}), 5e-15 * vb + 1e-15 * (vb - va), 0.01 * 13e-15) << a << " " << b;
    }
  EXPECT_EQ(model.deck_hashes.size(), 7u);
}

// The model's in held at x inside the cell, A tied low: I_out = (1.8 - Vx
// - Vout) / 2k, Q_in = 4f Vx + 2f (Vx - Vout) and Q_out = 5f Vout + 2f
// (Vout - Vx), as in OneStageMatchesItsCircuit. The input stage's pull
// from A at 0 V lands on the held source, not in the model.
TEST(CsmExtract, InputHeldInsideTheCell) {
  Case held("held_input");
  CsmModel model = extracted(held, "csm_extract_held");
  ASSERT_EQ(model.stages.size(), 1u);
  const CsmStage& stage = model.stages[0];
  for (double vout : {-0.18, 0.3, 1.2, 1.98})
    for (double vin : {-0.18, 0.45, 1.35, 1.98})
      EXPECT_NEAR(stage.current.at({vout, vin}), (1.8 - vin - vout) / 2e3, 1e-9) << vout << " " << vin;
  for (double vin : {-0.18, 0.45, 1.98})
    for (double vout : {-0.18, 1.2, 1.98}) {
      double a = vin + 0.18, b = vout + 0.18;
      EXPECT_NEAR(model.input_charge.table.at({vin, vout}), 4e-15 * a + 2e-15 * (a - b), 0.01 * 10e-15);
      EXPECT_NEAR(stage.charges[0].table.at({vin, vout}), 5e-15 * b + 2e-15 * (b - a), 0.01 * 14e-15);
    }
  EXPECT_NE(model.charges_held.at(1).find("Q_in: every device of the cell on the held input xdut.x"), std::string::npos);
  std::string deck = read_file(std::string(CUPRING_ROOT) + "/build/test-runs/csm_extract_held/" +
                               model.deck_hashes.at("dc") + "/deck.sp");
  EXPECT_NE(deck.find("\nvA A 0 0\n"), std::string::npos);
  EXPECT_NE(deck.find("\nvf_in xdut.x 0 "), std::string::npos);
}

// The output split at x's off levels (G1 at 1.8 V, G2 at 0), the stage
// decks on Xdrv alone with B held at its 0.6 V. With V' the volts from the
// grid's first corner (-0.18 V): I_out,0 = -Vout / 40k - Vout / 20k on
// the whole cell; the increment (1.8 - Vx) / 1.8 (1.8 - Vout) / 1k -
// Vx / 1.8 Vout / 3k; I_x = (1.8 - Vin - Vx) (1 / 10k + 1 / 20k);
// Q_out,0 = 11f Vout' (4f, 6f and G1's 1f with G1 held); Q_out,x = -1f Vx';
// Q_x = 5f Vx' + 1f (Vx' - Vout'); Q_in = 2f Vin'.
TEST(CsmExtract, SplitOutputOnItsSubnet) {
  Case split("split_output");
  split.setup.netlist_folder = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_split_netlist").string();
  fs::create_directories(split.setup.netlist_folder);
  Runner runner = fresh_runner("csm_split");
  std::ostringstream log;
  CsmModel model = extract_csm(split.setup, runner, log).model;
  ASSERT_EQ(model.stages.size(), 3u);
  const CsmStage& x = model.stages[0];
  const CsmStage& increment = model.stages[1];
  const CsmStage& off = model.stages[2];
  EXPECT_EQ(off.node, "out");
  EXPECT_TRUE(off.fan_in.empty());
  EXPECT_EQ(off.current.axes, std::vector<std::string>{"out"});
  for (double vout : {-0.18, 0.3, 1.2, 1.98}) {
    EXPECT_NEAR(off.current.at({vout}), -vout / 40e3 - vout / 20e3, 1e-9) << vout;
    EXPECT_NEAR(off.charges[0].table.at({vout}), 11e-15 * (vout + 0.18), 0.01 * 24e-15) << vout;
  }
  for (double vout : {-0.18, 0.3, 1.98})
    for (double vin : {-0.18, 0.9, 1.98})
      for (double vx : {-0.18, 0.45, 1.35, 1.98}) {
        double pull = (1.8 - vx) / 1.8 * (1.8 - vout) / 1e3 - vx / 1.8 * vout / 3e3;
        EXPECT_NEAR(increment.current.at({vout, vin, vx}), pull, 1e-9) << vout << " " << vin << " " << vx;
        EXPECT_NEAR(x.current.at({vx, vin, vout}), (1.8 - vin - vx) * (1 / 10e3 + 1 / 20e3), 1e-9);
      }
  for (double vx : {-0.18, 0.9, 1.98})
    for (double vout : {-0.18, 0.9, 1.98}) {
      double a = vx + 0.18, b = vout + 0.18;
      EXPECT_NEAR(increment.charges[0].table.at({vx, vout}), -1e-15 * a, 0.01 * 24e-15) << vx << " " << vout;
      EXPECT_NEAR(x.charges[0].table.at({vx, vout}), 5e-15 * a + 1e-15 * (a - b), 0.01 * 13e-15) << vx << " " << vout;
    }
  for (double vin : {-0.18, 0.9, 1.98}) EXPECT_NEAR(model.input_charge.table.at({vin, 0.9}), 2e-15 * (vin + 0.18), 0.01 * 5e-15);

  // The stage decks include the sub-netlist, B held at the whole cell's level
  std::string subnet = read_file(split.setup.netlist_folder + "/split_output.A-Y.csm.spice");
  EXPECT_NE(subnet.find("0.6"), std::string::npos);
  EXPECT_NE(lower(subnet).find("xrest"), std::string::npos);
  std::string root = std::string(CUPRING_ROOT) + "/build/test-runs/csm_split/";
  std::string dc = read_file(root + model.deck_hashes.at("dc") + "/deck.sp");
  EXPECT_NE(dc.find("split_output.A-Y.csm.spice"), std::string::npos);
  std::string whole_off = read_file(root + model.deck_hashes.at("dc_out_off_cell") + "/deck.sp");
  EXPECT_NE(whole_off.find("tests/cases/csm/split_output.spice"), std::string::npos);
  EXPECT_NE(whole_off.find("\nvf_xo1 xdut.xdrv.g1 0 1.8\n"), std::string::npos);
  EXPECT_NE(whole_off.find("\nvf_xo2 xdut.xdrv.g2 0 0\n"), std::string::npos);
  EXPECT_NE(whole_off.find("\ndc vf_out -0.18 1.98 0.0108\n"), std::string::npos) << whole_off;

  // Each segment swept alone on the sub-netlist, the other at its off level;
  // their increments add up to the stage's, so additivity passes
  auto deck_of = [&](const std::string& key) { return read_file(root + model.deck_hashes.at(key) + "/deck.sp"); };
  std::string first = deck_of("dc_segment_1");
  std::string second = deck_of("dc_segment_2");
  EXPECT_NE(first.find("split_output.A-Y.csm.spice"), std::string::npos);
  EXPECT_NE(first.find("\nvf_s xdut.xdrv.g1 0 0\n"), std::string::npos) << first;
  EXPECT_NE(first.find("\nalter vf_s = 1.98\n"), std::string::npos) << first;
  EXPECT_NE(first.find("\nvf_o2 xdut.xdrv.g2 0 0\n"), std::string::npos) << first;
  EXPECT_NE(second.find("\nvf_s xdut.xdrv.g2 0 0\n"), std::string::npos) << second;
  EXPECT_NE(second.find("\nvf_o1 xdut.xdrv.g1 0 1.8\n"), std::string::npos) << second;
  EXPECT_NE(log.str().find("DC of segment 2 of 2, xdut.xdrv.g2"), std::string::npos) << log.str();

  // The whole cell's lines with x at the grid levels next inside its rails
  std::string low = deck_of("dc_out_cell_x_low");
  std::string high = deck_of("dc_out_cell_x_high");
  EXPECT_NE(low.find("tests/cases/csm/split_output.spice"), std::string::npos);
  EXPECT_NE(low.find("\nvf_x fn_x 0 0.036\n"), std::string::npos) << low;
  EXPECT_NE(high.find("\nvf_x fn_x 0 1.764\n"), std::string::npos) << high;
  EXPECT_NE(high.find("\ndc vf_out -0.18 1.98 0.0108\n"), std::string::npos) << high;
  EXPECT_EQ(model.deck_hashes.size(), 16u);
}

// The same cell with its bias B made from Y on the whole cell and held on
// the sub-netlist: the segments add up on the sub-netlist, but with the
// pull-down on the whole cell's current is not the whole cell's off level
// plus the sub-netlist's increments, and additivity refuses the model.
TEST(CsmExtract, WholeCellAgainstTheSegments) {
  Case coupled("split_coupled");
  coupled.setup.netlist_folder = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_coupled_netlist").string();
  fs::create_directories(coupled.setup.netlist_folder);
  Runner runner = fresh_runner("csm_coupled");
  std::ostringstream log;
  std::vector<std::string> failures = expect_refused(
      coupled.setup, runner, log,
      "additivity: I_out of the whole cell against the segments of x of split_coupled A-Y at tt at the whole cell, x = 1.764 V");
  EXPECT_EQ(failures.size(), 1u);
}

// The same cell with its two segments behind one shared 1 kohm: each
// segment's increment is taken with the other off, so with both on the
// stage's current is not their sum and both additivity checks refuse the
// model, the whole cell's at x = 1.764 V where the pull-up is still 2 % on.
TEST(CsmExtract, SharedSegmentsDoNotAddUp) {
  Case shared("split_shared");
  shared.setup.netlist_folder = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_shared_netlist").string();
  fs::create_directories(shared.setup.netlist_folder);
  Runner runner = fresh_runner("csm_shared");
  std::ostringstream log;
  std::vector<std::string> failures =
      expect_refused(shared.setup, runner, log, "additivity: I_out of the segments of x of split_shared");
  ASSERT_EQ(failures.size(), 2u);
  EXPECT_NE(failures[1].find("additivity: I_out of the whole cell against the segments of x of split_shared"),
            std::string::npos)
      << failures[1];
}

// The predriver's na held at its operating-point level, 1.8 V with A at
// 0 V, in every stage deck and the sub-netlist's off level, and left free
// in the whole cell's decks, whose gates are forced: x then no longer
// follows in, so the output sign check refuses the model, and the refusal
// holds the whole model. The arc names its own ramp time.
TEST(CsmExtract, HeldNodeStaysAtItsLevel) {
  Case held("split_output", "split_output_held");
  held.setup.netlist_folder = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_held_netlist").string();
  fs::create_directories(held.setup.netlist_folder);
  Runner runner = fresh_runner("csm_held_node");
  std::ostringstream log;
  CsmModel refused;
  std::vector<std::string> failures = expect_refused(held.setup, runner, log, "output sign", &refused);
  EXPECT_EQ(failures.size(), 1u);
  EXPECT_EQ(refused.stages.size(), 3u);
  EXPECT_NE(log.str().find("xdut.xdrv.na held at 1.8 V"), std::string::npos) << log.str();
  std::set<std::string> free = {refused.deck_hashes.at("dc_out_off_cell"), refused.deck_hashes.at("ramp_out_off_cell"),
                                 refused.deck_hashes.at("dc_out_cell_x_low"), refused.deck_hashes.at("dc_out_cell_x_high")};
  size_t decks = 0, holding = 0, freed = 0;
  for (const auto& entry : fs::directory_iterator(fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_held_node")) {
    fs::path deck = entry.path() / "deck.sp";
    if (!fs::exists(deck) || read_file(deck.string()).find("CSM levels") != std::string::npos) continue;
    ++decks;
    bool holds = read_file(deck.string()).find("\nvf_h1 xdut.xdrv.na 0 1.8\n") != std::string::npos;
    if (free.count(entry.path().filename().string())) {
      EXPECT_FALSE(holds) << deck;
      EXPECT_NE(read_file(deck.string()).find(" xdut.xdrv.g1 "), std::string::npos) << deck;
      ++freed;
    } else {
      EXPECT_TRUE(holds) << deck;
      ++holding;
    }
  }
  EXPECT_EQ(decks, 15u);
  EXPECT_EQ(freed, 4u);
  EXPECT_EQ(holding, 11u);

  // -ramp_time 200 ps: x's 2.376 V from 5 % past each end of its grid at
  // 1.8 V / 200 ps ends 264 ps after its 60 ps of settling (-settle_time)
  size_t ramps = 0;
  for (const auto& entry : fs::directory_iterator(fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_held_node")) {
    fs::path deck = entry.path() / "deck.sp";
    if (!fs::exists(deck) || read_file(deck.string()).find("ramping x against out") == std::string::npos) continue;
    ++ramps;
    EXPECT_NE(read_file(deck.string()).find("\nvf_x fn_x 0 pwl(0 -0.288 6e-11 -0.288 3.24e-10 2.088 "), std::string::npos);
  }
  EXPECT_EQ(ramps, 1u);
}

// A sub-netlist needs an output split at off levels, whose off-level table
// comes from the whole cell, and a folder to be written to; both are refused
// before any deck runs.
TEST(CsmExtract, SubnetWithoutOffLevelsOrFolderIsRefused) {
  fs::path folder = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_subnet_refused";
  fs::create_directories(folder);
  std::string text = read_file(kCases + "/split_output.inst");
  std::string plain = text;
  plain.replace(plain.find(" -off {vdd vss}"), std::string(" -off {vdd vss}").size(), "");
  write_file((folder / "no_off.inst").string(), plain);
  Tcl_Interp* interp = Tcl_CreateInterp();
  Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
  Config config;
  config.register_commands(interp);
  config.read_configuration(interp, kCases + "/configure.tcl");
  const Cell& cell = config.read_cell(interp, "split_output", (folder / "no_off.inst").string());
  CsmArcSetup setup;
  setup.config = &config;
  setup.condition = &config.condition("tt");
  setup.cell = &cell;
  setup.arc = &cell.arcs[0];
  setup.deck_folder = std::string(CUPRING_ROOT) + "/decks";
  setup.netlist_folder = folder.string();
  Runner runner = fresh_runner("csm_subnet_refused_runs");
  std::ostringstream log;
  try {
    extract_csm(setup, runner, log);
    ADD_FAILURE() << "a sub-netlist without off levels was extracted";
  } catch (const InputError& error) {
    EXPECT_NE(std::string(error.what()).find("needs an internal node with off levels"), std::string::npos)
        << error.what();
    EXPECT_NE(std::string(error.what()).find("no_off.inst:"), std::string::npos) << error.what();
  }
  Tcl_DeleteInterp(interp);

  Case split("split_output");
  split.setup.netlist_folder = "";
  EXPECT_THROW(extract_csm(split.setup, runner, log), std::invalid_argument);
  EXPECT_EQ(runner.runs_done(), 0u);
}

// The Schmitt trigger's hidden node makes its sweeps differ, so its model
// is refused by the sweep-direction check.
TEST(CsmExtract, HiddenStateIsRefused) {
  Case schmitt("schmitt_cell");
  Runner runner = fresh_runner("csm_extract_schmitt");
  std::ostringstream log;
  expect_refused(schmitt.setup, runner, log, "I_out of schmitt_cell");
}

// A keeper on the input leaves the stage currents single-valued but makes
// the current into A differ up and down; only the DC deck of the pair
// (in, out), whose currents are the capacitances' DC parts, reads it.
TEST(CsmExtract, HiddenStateOfAPairIsRefused) {
  Case keeper("two_stage_keeper");
  Runner runner = fresh_runner("csm_extract_keeper");
  std::ostringstream log;
  std::vector<std::string> failures =
      expect_refused(keeper.setup, runner, log, "sweep direction: I_in with out of two_stage_keeper");
  for (const std::string& failure : failures) {
    EXPECT_EQ(failure.find("I_out of two_stage_keeper"), std::string::npos) << failure;
    EXPECT_EQ(failure.find("I_x of two_stage_keeper"), std::string::npos) << failure;
  }
}

// Garbled CSM descriptions fail at their line; 21 and 201 points are the
// limits of a table's axis.
TEST(CsmExtract, GarbledDescriptionsFail) {
  struct Row {
    std::string lines;
    std::string words;
  };
  std::vector<Row> rows = {
      {"add_csm_arc -from A -to Y -points 20", "21 to 201 points"},
      {"add_csm_arc -from A -to Y -points 202", "21 to 201 points"},
      {"add_csm_arc -from A -to Y -points 21.5", "21 to 201 points"},
      {"add_csm_arc -from A -to Y -points 201", ""},
      {"add_csm_arc -from A -to Z -points 21", "no arc from A to Z"},
      {"add_csm_arc -from A -to Y", "usage: add_csm_arc"},
      {"add_csm_stage -from A -to Y -node out -fan_in {in}", "must come before"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_stage -from A -to Y -node in -fan_in {out}",
       "drives out or an internal node"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_stage -from A -to Y -node out -fan_in {x}",
       "fan-in x is neither"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice xdut.n1 -rails {vss vdd}\n"
       "add_csm_stage -from A -to Y -node x -fan_in {in out x}", "one or two fan-in nodes"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name out -spice xdut.n1 -rails {vss vdd}", "reserved"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice n1 -rails {vss vdd}\n"
       "add_csm_node -from A -to Y -name x -spice n2 -rails {vss vdd}", "named twice"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice n1 -rails {vss}", "-rails takes"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice {} -rails {vss vdd}",
       "names no SPICE node"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice {n1 n2} -rails {vss vdd}", ""},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_input -from A -to Y -spice {n1 n2} -rails {vss vdd}", ""},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_input -from A -to Y -spice {n1} -rails {vss vdd}\n"
       "add_csm_input -from A -to Y -spice {n2} -rails {vss vdd}", "held twice"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_input -from A -to Y -spice {} -rails {vss vdd}",
       "names no SPICE node"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_input -from A -to Y -spice {n1}", "usage: add_csm_input"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice n1 -rails {vss norail}", "rail norail"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_stage -from A -to Y -node out -fan_in {in} -extra 1",
       "usage: add_csm_stage"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice {n1 n2} -rails {vss vdd} "
       "-off {vdd}", "-off takes one rail for each of the 2"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice {n1 n2} -rails {vss vdd} "
       "-off {vdd vss vss}", "-off takes one rail for each of the 2"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice {n1 n2} -rails {vss vdd} "
       "-off {vdd norail}", "rail norail"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_node -from A -to Y -name x -spice {n1 n2} -rails {vss vdd} "
       "-off {vdd vss}", ""},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_subnet -from A -to Y -keep {}", "-keep names no placement"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_subnet -from A -to Y -keep {Xa}\n"
       "add_csm_subnet -from A -to Y -keep {Xb}", "sub-netlist is named twice"},
      {"add_csm_subnet -from A -to Y -keep {Xa}", "must come before"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_subnet -from A -to Y", "usage: add_csm_subnet"},
      {"add_csm_arc -from A -to Y -points 21 -ramp_time 1e-9", ""},
      {"add_csm_arc -from A -to Y -points 21 -ramp_time 9.9e-12", "-ramp_time takes 10 ps to 10 ns"},
      {"add_csm_arc -from A -to Y -points 21 -ramp_time 10.1e-9", "-ramp_time takes 10 ps to 10 ns"},
      {"add_csm_arc -from A -to Y -points 21 -ramp_time fast", "-ramp_time"},
      {"add_csm_arc -from A -to Y -points 21 -settle_time 2e-9 -ramp_time 1e-9", ""},
      {"add_csm_arc -from A -to Y -points 21 -settle_time 9.9e-12", "-settle_time takes 10 ps to 10 ns"},
      {"add_csm_arc -from A -to Y -points 21 -settle_time 10.1e-9", "-settle_time takes 10 ps to 10 ns"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_hold -from A -to Y -spice {}", "names no SPICE node"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_hold -from A -to Y -spice {n1 n1}", "held twice"},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_hold -from A -to Y -spice {n1}\n"
       "add_csm_hold -from A -to Y -spice {n2}", ""},
      {"add_csm_arc -from A -to Y -points 21\nadd_csm_hold -from A -to Y", "usage: add_csm_hold"},
  };
  fs::path folder = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_descriptions";
  fs::create_directories(folder);
  for (const Row& row : rows) {
    SCOPED_TRACE(row.lines);
    std::string inst = (folder / "cell.inst").string();
    write_file(inst, "set_netlist $::case_folder/one_stage.spice\nset_kit_library made_up\nset_drive_resistance 2e3\n"
                     "add_pin A default -input\nadd_pin Y default -output\nadd_supply VPWR vdd\n"
                     "add_ground VGND vss\nadd_function Y {!A}\nadd_arc -from A -to Y -sense negative_unate\n" +
                         row.lines + "\n");
    Tcl_Interp* interp = Tcl_CreateInterp();
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    Config config;
    config.register_commands(interp);
    config.read_configuration(interp, kCases + "/configure.tcl");
    std::string message;
    try {
      config.read_cell(interp, "one_stage", inst);
    } catch (const InputError& error) {
      message = error.what();
    }
    Tcl_DeleteInterp(interp);
    if (row.words.empty()) {
      EXPECT_EQ(message, "");
    } else {
      EXPECT_NE(message.find(row.words), std::string::npos) << message;
      EXPECT_NE(message.find("cell.inst:"), std::string::npos) << message;
    }
  }
}

// A table with its axes reordered looks up the same value at every point.
TEST(CsmExtract, PermutedTableKeepsItsValues) {
  CsmTable table{{"a", "b", "c"}, {{0.0, 1.0}, {0.0, 0.5, 2.0}, {-1.0, 0.0, 1.0, 3.0}}, {}, "A"};
  for (int k = 0; k < 24; ++k) table.values.push_back(std::pow(1.3, k) - 0.7 * k);
  CsmTable moved = permuted(table, {"c", "a", "b"});
  EXPECT_EQ(moved.axes, (std::vector<std::string>{"c", "a", "b"}));
  for (double a : table.grids[0])
    for (double b : table.grids[1])
      for (double c : table.grids[2]) EXPECT_EQ(moved.at({c, a, b}), table.at({a, b, c})) << a << b << c;
  EXPECT_NEAR(moved.at({0.5, 0.25, 1.0}), table.at({0.25, 1.0, 0.5}), 1e-12);
  EXPECT_THROW(permuted(table, {"c", "a"}), std::invalid_argument);
  EXPECT_THROW(permuted(table, {"c", "a", "d"}), std::invalid_argument);
}
