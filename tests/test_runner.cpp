// ============================================================
// test_runner.cpp  Run cache, ngspice failures and measures
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "spice/Includes.h"
#include "spice/Runner.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kRoot = CUPRING_ROOT;

std::string scratch(const std::string& name) {
  fs::path folder = fs::path(kRoot) / "build" / "test-runs" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

RunRequest request_of(const std::string& case_name, std::vector<std::string> measures) {
  RunRequest request;
  request.name = case_name;
  request.deck = read_file(kRoot + "/tests/cases/runner/" + case_name);
  request.folder = kRoot + "/tests/cases/runner";
  request.measures = std::move(measures);
  return request;
}

}  // namespace

// ------------------------------------------------------------
// Measures
// ------------------------------------------------------------
TEST(Runner, RcDelayMatchesHandCalculation) {
  Runner runner(scratch("rc"));
  auto results = runner.run_all({request_of("rc_delay.sp", {"rc_delay"})});
  double expected = 1e3 * 1e-12 * std::log(2.0);
  EXPECT_NEAR(results[0].values.at("rc_delay"), expected, 0.001 * expected);
}

TEST(Runner, ParsesNameEqualsValueLines) {
  auto values = parse_measures(
      "cell_fall_0          =  9.282510e-12 targ=  1.17e-10 trig=  1.08e-10\n"
      "No. of Data Rows : 10019\n"
      "  rise_transition_0 = -4.5e-11\n"
      "garbled = 1.2.3\n");
  EXPECT_DOUBLE_EQ(values.at("cell_fall_0"), 9.282510e-12);
  EXPECT_DOUBLE_EQ(values.at("rise_transition_0"), -4.5e-11);
  EXPECT_EQ(values.count("garbled"), 0u);
}

TEST(Runner, FindsErrorLines) {
  EXPECT_EQ(first_error_line("Circuit: x\nDoing analysis\n"), "");
  EXPECT_EQ(transient_operating_points(""), 0);
  EXPECT_EQ(transient_operating_points("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"), 0);
  EXPECT_EQ(transient_operating_points("Note: Transient op started\nNote: Transient op finished successfully\n"
                                       "Note: Transient op started\nError: Transient op failed, timestep too small\n"
                                       "Note: Transient op started\nNote: Transient op finished successfully\n"),
            2);
  EXPECT_NE(first_error_line("Error on line 4 or its substitute:\n"), "");
  EXPECT_NE(first_error_line(" meas tran bad trig v(a) val=5 rise=1 failed!\n"), "");
}

// ------------------------------------------------------------
// Failures stop the step
// ------------------------------------------------------------
TEST(Runner, BadModelNameStopsTheStep) {
  std::string folder = scratch("bad_model");
  Runner runner(folder, "ngspice", 1);
  RunRequest bad = request_of("bad_model.sp", {});
  RunRequest good = request_of("rc_delay.sp", {"rc_delay"});
  try {
    runner.run_all({bad, good});
    FAIL() << "a bad model name must stop the step";
  } catch (const RunError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("bad_model.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("deck.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("modelname"), std::string::npos) << message;
  }
  EXPECT_FALSE(fs::exists(fs::path(folder) / runner.cache_key(bad)));
  EXPECT_FALSE(fs::exists(fs::path(folder) / runner.cache_key(good)));
  EXPECT_TRUE(fs::exists(fs::path(folder) / (runner.cache_key(bad) + ".failed") / "deck.sp"));
}

TEST(Runner, MissingMeasureStopsTheStep) {
  Runner runner(scratch("missing"));
  EXPECT_THROW(runner.run_all({request_of("missing_measure.sp", {"never"})}), RunError);
}

TEST(Runner, MeasureNotPrintedStopsTheStep) {
  Runner runner(scratch("unprinted"));
  EXPECT_THROW(runner.run_all({request_of("rc_delay.sp", {"rc_delay", "rc_other"})}), RunError);
}

TEST(Runner, NgspiceMissingFails) {
  Runner runner(scratch("no_ngspice"), "/nonexistent/ngspice");
  EXPECT_THROW(runner.run_all({request_of("rc_delay.sp", {"rc_delay"})}), RunError);
}

TEST(Runner, ThreeJobsAreRefused) { EXPECT_THROW(Runner(scratch("three"), "ngspice", 3), RunError); }

// ------------------------------------------------------------
// Cache
// ------------------------------------------------------------
TEST(Runner, SecondRunComesFromTheCache) {
  std::string folder = scratch("cache");
  Runner first(folder);
  auto a = first.run_all({request_of("rc_delay.sp", {"rc_delay"})});
  EXPECT_FALSE(a[0].cached);
  Runner second(folder);
  auto b = second.run_all({request_of("rc_delay.sp", {"rc_delay"})});
  EXPECT_TRUE(b[0].cached);
  EXPECT_EQ(second.cache_hits(), 1);
  EXPECT_DOUBLE_EQ(a[0].values.at("rc_delay"), b[0].values.at("rc_delay"));
  for (const auto& entry : fs::directory_iterator(folder))
    EXPECT_EQ(entry.path().filename().string().find(".part"), std::string::npos);
}

TEST(Runner, KeyChangesWhenAnIncludedFileChangesByOneByte) {
  std::string folder = scratch("key");
  write_file(folder + "/inner.spice", "r2 out 0 1k\n");
  write_file(folder + "/outer.spice", ".include 'inner.spice'\n");
  RunRequest request;
  request.name = "key";
  request.folder = folder;
  request.deck = "* key\n.include '" + folder + "/outer.spice'\n.end\n";

  Runner runner(folder);
  std::string before = runner.cache_key(request);
  EXPECT_EQ(runner.cache_key(request), before);
  write_file(folder + "/inner.spice", "r2 out 0 2k\n");
  std::string after = runner.cache_key(request);
  EXPECT_NE(after, before);
  request.deck += "\n";
  EXPECT_NE(runner.cache_key(request), after);
}

TEST(Runner, RelativeIncludesStartFromTheRequestFolder) {
  std::string folder = scratch("relative");
  write_file(folder + "/divider.spice", "r1 in out 1k\nr2 out 0 3k\n");
  RunRequest request;
  request.name = "relative";
  request.folder = folder;
  request.measures = {"ratio"};
  request.deck = "* relative include\n.include 'divider.spice'\nvin in 0 1\n.control\nop\n"
                 "let ratio = v(out)\nprint ratio\nquit\n.endc\n.end\n";
  Runner runner(folder + "/runs");
  EXPECT_NEAR(runner.run_all({request})[0].values.at("ratio"), 0.75, 1e-9);

  // Moving the project keeps the key, because the deck names files relatively.
  std::string moved = scratch("relative_moved");
  write_file(moved + "/divider.spice", "r1 in out 1k\nr2 out 0 3k\n");
  RunRequest copy = request;
  copy.folder = moved;
  EXPECT_EQ(runner.cache_key(copy), runner.cache_key(request));
}

TEST(Includes, FollowsLibAndRelativeNames) {
  std::string folder = scratch("includes");
  fs::create_directories(folder + "/models");
  write_file(folder + "/models/top.lib", ".lib tt\n.include corner.spice\n.endl tt\n");
  write_file(folder + "/models/corner.spice", "* corner\n");
  auto files = included_files(".lib '" + folder + "/models/top.lib' tt\n", folder, "deck");
  ASSERT_EQ(files.size(), 2u);
  EXPECT_EQ(fs::path(files[1]).filename(), "corner.spice");
}

TEST(Includes, MissingFileNamesTheLine) {
  try {
    included_files("* deck\n\n.include '/nonexistent/file.spice'\n", "/tmp", "deck.sp");
    FAIL() << "a missing include must fail";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find("deck.sp:3"), std::string::npos) << error.what();
  }
}
