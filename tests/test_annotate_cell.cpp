// ============================================================
// test_annotate_cell.cpp  Back-annotation step of the flow
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <filesystem>
#include <string>

#include "Support.h"
#include "app/Session.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/annotate_flow";
const std::string kRuns = std::string(CUPRING_ROOT) + "/build/test-runs/annotate_flow";

// Result of a flow script, or its error
struct Flow {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Session session{interp};
  Flow() {
    register_flow_commands(interp, session);
    Tcl_SetVar(interp, "case_folder", kCases.c_str(), TCL_GLOBAL_ONLY);
    Tcl_SetVar(interp, "run_folder", kRuns.c_str(), TCL_GLOBAL_ONLY);
  }
  ~Flow() { Tcl_DeleteInterp(interp); }
  Flow(const Flow&) = delete;
  Flow& operator=(const Flow&) = delete;

  int eval(const std::string& script) { return Tcl_Eval(interp, script.c_str()); }
  std::string result() const { return Tcl_GetStringResult(interp); }
};

}  // namespace

// The cell's ports come from the prepared netlist until the annotated one
// exists, and a failed match stops the step with signoff's own words.
TEST(AnnotateCell, FailedMatchStopsWithSignoffsMessage) {
  fs::remove_all(kRuns);
  fs::create_directories(kRuns);
  Flow flow;
  ASSERT_EQ(flow.eval("read_configuration " + kCases + "/configure.tcl"), TCL_OK) << flow.result();
  ASSERT_EQ(flow.eval("read_cell made_up_top " + kCases + "/made_up_top.inst"), TCL_OK) << flow.result();
  EXPECT_EQ(flow.session.config.cell("made_up_top").netlist_path, kRuns + "/annotated.spice");
  EXPECT_EQ(flow.session.config.cell("made_up_top").subckt_ports.size(), 4u);

  ASSERT_EQ(flow.eval("annotate_cell -cell made_up_top"), TCL_ERROR);
  std::string message = flow.result();
  EXPECT_NE(message.find("made_up_top.inst:6"), std::string::npos) << message;
  EXPECT_NE(message.find("signoff extract failed for made_up_top"), std::string::npos) << message;
  EXPECT_NE(message.find("FAIL  made_up_top:"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(kRuns + "/annotated.spice"));
}

TEST(AnnotateCell, BackAnnotateNeedsItsPreparedNetlistAndEveryOption) {
  Flow flow;
  ASSERT_EQ(flow.eval("read_configuration " + kCases + "/configure.tcl"), TCL_OK) << flow.result();
  fs::create_directories(kRuns + "/inst");
  auto read_with = [&](const std::string& name, const std::string& text) {
    std::string path = kRuns + "/inst/" + name + ".inst";
    write_file(path, text);
    flow.eval("read_cell made_up_top " + path);
    return flow.result();
  };
  std::string message = read_with("first", "back_annotate -differences a -extraction b -output c\n");
  EXPECT_NE(message.find("needs prepare_netlist before it"), std::string::npos) << message;
  message = read_with("short", "back_annotate -differences a -output c\n");
  EXPECT_NE(message.find("usage: back_annotate"), std::string::npos) << message;
  message = read_with("odd", "back_annotate -differences a -extraction b -result c\n");
  EXPECT_NE(message.find("no option -result"), std::string::npos) << message;
}
