// ============================================================
// test_options.cpp  Global options and the run list limit
// ============================================================
#include <gtest/gtest.h>
#include <tcl.h>

#include <filesystem>

#include "config/Config.h"
#include "spice/Runner.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const fs::path kRuns = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "options";

// A configuration of good.tcl and `lines` after it, in a file of its own
struct Options {
  Tcl_Interp* interp = Tcl_CreateInterp();
  Config config;
  std::string error;

  explicit Options(const std::string& lines) {
    fs::create_directories(kRuns);
    std::string path = (kRuns / "options.tcl").string();
    write_file(path, "source " + std::string(CUPRING_ROOT) + "/tests/cases/config/good.tcl\n" + lines + "\n");
    config.register_commands(interp);
    try {
      config.read_configuration(interp, path);
    } catch (const InputError& failure) {
      error = failure.what();
    }
  }
  ~Options() { Tcl_DeleteInterp(interp); }
  Options(const Options&) = delete;
  Options& operator=(const Options&) = delete;
};

}  // namespace

TEST(Options, DefaultsAndSetValues) {
  Options plain("");
  ASSERT_EQ(plain.error, "");
  EXPECT_EQ(plain.config.active_pvts(), std::vector<std::string>{"tt"});
  EXPECT_EQ(plain.config.run_list_maxsize(), 0u);
  EXPECT_EQ(plain.config.simulator_cmd(), "ngspice");

  Options set("set_config_opt active_pvts {tt}\nset_config_opt run_list_maxsize 3\n"
              "set_config_opt simulator_cmd {ngspice -n}");
  ASSERT_EQ(set.error, "");
  EXPECT_EQ(set.config.active_pvts(), std::vector<std::string>{"tt"});
  EXPECT_EQ(set.config.run_list_maxsize(), 3u);
  EXPECT_EQ(set.config.simulator_cmd(), "ngspice -n");
}

// define_parameters default holds the same global parameters as set_config_opt.
TEST(Options, DefineParametersDefaultSetsGlobalParameters) {
  Options defined("define_parameters default {\n  set run_list_maxsize 5\n  set simulator_cmd {ngspice -n}\n}");
  ASSERT_EQ(defined.error, "");
  EXPECT_EQ(defined.config.run_list_maxsize(), 5u);
  EXPECT_EQ(defined.config.simulator_cmd(), "ngspice -n");

  Options unknown("define_parameters default {\n  set run_list_maxsize 5\n  set prop_delay_level 0.4\n}");
  EXPECT_NE(unknown.error.find("unknown config option prop_delay_level"), std::string::npos) << unknown.error;
  EXPECT_NE(unknown.error.find("options.tcl:4"), std::string::npos) << unknown.error;
  Options other("define_parameters extra {\n  set run_list_maxsize 5\n}");
  EXPECT_NE(other.error.find("usage: define_parameters default BODY"), std::string::npos) << other.error;
  Options bad("define_parameters default {\n  set run_list_maxsize 0\n}");
  EXPECT_NE(bad.error.find("whole number of decks"), std::string::npos) << bad.error;
}

TEST(Options, GarbledOptionsFailWithTheirLine) {
  struct Case {
    std::string lines;
    std::string word;
  };
  std::vector<Case> cases = {
      {"set_config_opt simulator hspice", "unknown config option simulator"},
      {"set_config_opt run_list_maxsize 0", "whole number of decks"},
      {"set_config_opt run_list_maxsize 2.5", "whole number of decks"},
      {"set_config_opt run_list_maxsize many", "not a number"},
      {"set_config_opt active_pvts {tt nokit}", "active_pvts names no operating condition nokit"},
      {"set_config_opt active_pvts {}", "active_pvts is empty"},
      {"set_config_opt simulator_cmd {}", "simulator_cmd is empty"},
      {"set_config_opt run_list_maxsize", "usage: set_config_opt NAME VALUE"},
  };
  for (const auto& c : cases) {
    SCOPED_TRACE(c.lines);
    Options options(c.lines);
    EXPECT_NE(options.error.find(c.word), std::string::npos) << options.error;
    EXPECT_NE(options.error.find("options.tcl"), std::string::npos) << options.error;
  }
}

// The limit is checked before any deck runs, and a command that is no
// ngspice fails on its version.
TEST(Options, RunListLimitAndSimulatorCommand) {
  fs::path runs = kRuns / "runs";
  RunRequest request;
  request.name = "made up";
  request.deck = "* made up\n.end\n";
  Runner limited(runs.string(), "ngspice", 1);
  limited.set_list_limit(1);
  try {
    limited.run_all({request, request});
    ADD_FAILURE() << "two decks passed a limit of one";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("a step of 2 decks exceeds run_list_maxsize 1"), std::string::npos)
        << error.what();
  }

  Runner wrong(runs.string(), "nokit-spice", 1);
  try {
    wrong.version();
    ADD_FAILURE() << "nokit-spice passed as ngspice";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("cannot run nokit-spice -v"), std::string::npos) << error.what();
  }
}
