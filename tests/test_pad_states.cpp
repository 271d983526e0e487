// ============================================================
// test_pad_states.cpp  Driven and high-impedance states of PAD
// ============================================================
#include <gtest/gtest.h>

#include <filesystem>

#include "config/Config.h"
#include "deck/Fixture.h"
#include "deck/Template.h"
#include "spice/Runner.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

// signoff's pull is too weak to move the pad's PAD within its step, so this
// deck shows the three-state behaviour at the operating point instead.
TEST(PadStates, PadFollowsOutOrAPullToEachRail) {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Tcl_SetVar(interp, "corner", "tt", TCL_GLOBAL_ONLY);
  Config config;
  config.register_commands(interp);
  config.read_configuration(interp, "config/configure.tcl");
  const Cell& cell = config.read_cell(interp, "sky130_fd_io__top_gpiov2", "config/sky130_fd_io__top_gpiov2.inst");
  const OperatingCondition& tt = config.condition("tt");

  TemplateData data;
  Fixture fixture = fixture_of(cell, tt, {});
  data.lists["sources"] = fixture.sources;
  data.fields = {{"model_lib", tt.lib_path},
                 {"model_section", tt.lib_section},
                 {"netlist", fs::absolute(cell.netlist_path).string()},
                 {"temperature", format_number(tt.temperature)},
                 {"nodes", fixture.nodes},
                 {"vdd", "1.8"},
                 {"vddio", "3.3"}};
  std::string path = std::string(CUPRING_ROOT) + "/tests/cases/pad/states.sp";
  RunRequest request;
  request.name = "pad states";
  request.deck = render_template(read_file(path), data, path);
  request.folder = CUPRING_ROOT;
  request.measures = {"hiz_up", "hiz_down", "hiz_up_in", "hiz_down_in", "driven_up", "driven_down"};

  fs::path runs = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "pad_states";
  fs::remove_all(runs);
  Runner runner(runs.string());
  auto values = runner.run_all({request})[0].values;

  // Within 10 % of the rail, as signoff's logic check asks
  EXPECT_GT(values.at("hiz_up"), 0.9 * 3.3);
  EXPECT_LT(values.at("hiz_down"), 0.1 * 3.3);
  EXPECT_GT(values.at("hiz_up_in"), 0.9 * 1.8);
  EXPECT_LT(values.at("hiz_down_in"), 0.1 * 1.8);
  EXPECT_GT(values.at("driven_up"), 0.9 * 3.3);
  EXPECT_LT(values.at("driven_down"), 0.1 * 3.3);
  Tcl_DeleteInterp(interp);
}
