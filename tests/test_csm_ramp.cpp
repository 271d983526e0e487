// ============================================================
// test_csm_ramp.cpp  Capacitance matrix of a linear two-node deck
// ============================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "Support.h"
#include "deck/CsmDcDeck.h"
#include "deck/CsmRampDeck.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/csm";



// Both nodes forced over -0.18 .. 1.98 V, ramped at 1.8 V per ns
struct TwoNode {
  OperatingCondition condition = made_up_condition();
  std::vector<double> grid = {-0.18, 0.36, 0.9, 1.44, 1.98};

  CsmDcRequest dc() const {
    CsmDcRequest request;
    request.title = "two";
    request.condition = &condition;
    request.includes = {kCases + "/two_node.spice"};
    request.instances = {"xtwo n o 0 two"};
    request.forced = {{"n", "n", 0.0}, {"o", "o", 0.0}};
    request.axes = {"n", "o"};
    request.grids = {{-0.18, 0.54, 5}, {-0.18, 0.54, 5}};
    request.currents = {"n", "o"};
    request.template_path = std::string(CUPRING_ROOT) + "/decks/csm_dc.sp";
    return request;
  }

  CsmRampRequest ramp(const std::string& ramped) const {
    CsmRampRequest request;
    request.title = "two ramping " + ramped;
    request.condition = &condition;
    request.includes = {kCases + "/two_node.spice"};
    request.instances = {"xtwo n o 0 two"};
    request.forced = {{"n", "n", 0.0}, {"o", "o", 0.0}};
    request.axes = {"n", "o"};
    request.grids = {grid, grid};
    request.ramped = ramped;
    request.rate = 1.8e9;
    request.settle = 0.2e-9;
    request.template_path = std::string(CUPRING_ROOT) + "/decks/csm_ramp.sp";
    return request;
  }
};

}  // namespace

// Q_n = 10f Vn + 20f (Vn - Vo) and Q_o = 30f Vo + 20f (Vo - Vn), so the
// matrix is C_nn 30 fF, C_no -20 fF, C_on -20 fF and C_oo 50 fF; the
// 10 kohm DC current is taken off first.
TEST(CsmRamp, LinearTwoNodeMatrix) {
  TwoNode deck;
  Runner runner = fresh_runner("csm_ramp");
  CsmDcRequest dc = deck.dc();
  CsmDcTables steady = csm_dc_results(dc, runner.run_all({csm_dc_request(dc)}).front());

  std::map<std::string, std::map<std::string, CsmTable>> columns;  // ramped -> source -> C
  for (const std::string ramped : {"n", "o"}) {
    CsmRampRequest request = deck.ramp(ramped);
    auto currents = csm_ramp_currents(request, runner.run_all({csm_ramp_request(request)}).front());
    for (const std::string source : {"n", "o"})
      columns[ramped][source] = capacitance_column(currents.at(source), steady.up.at(source), request.rate);
  }
  struct Entry {
    std::string ramped;
    std::string source;
    double farads;
  };
  for (const Entry& entry : std::vector<Entry>{{"n", "n", 30e-15}, {"o", "n", -20e-15}, {"n", "o", -20e-15},
                                               {"o", "o", 50e-15}}) {
    SCOPED_TRACE("ramping " + entry.ramped + ", current into " + entry.source);
    const CsmTable& column = columns[entry.ramped][entry.source];
    for (double value : column.values) EXPECT_NEAR(value, entry.farads, 0.01 * std::fabs(entry.farads));
  }
}

// Requests that cannot ramp, samples that are missing and tables that do
// not line up all fail.
TEST(CsmRamp, GarbledInputsFail) {
  TwoNode deck;
  CsmRampRequest request = deck.ramp("n");
  CsmRampRequest bad = request;
  bad.ramped = "g";
  EXPECT_THROW(csm_ramp_request(bad), std::invalid_argument);
  bad = request;
  bad.rate = 0.0;
  EXPECT_THROW(csm_ramp_request(bad), std::invalid_argument);
  bad = request;
  bad.grids[1] = {0.0, 0.0};
  EXPECT_THROW(csm_ramp_request(bad), std::invalid_argument);
  bad = request;
  bad.axes = {"n", "x"};
  EXPECT_THROW(csm_ramp_request(bad), std::invalid_argument);

  // The held axis may hold one level, the ramped one needs two
  size_t held = request.axes[0] == request.ramped ? 1 : 0;
  bad = request;
  bad.grids[held] = {bad.grids[held].front()};
  EXPECT_NO_THROW(csm_ramp_request(bad));
  bad.grids[held] = {};
  EXPECT_THROW(csm_ramp_request(bad), std::invalid_argument);
  bad = request;
  bad.grids[1 - held] = {bad.grids[1 - held].front()};
  EXPECT_THROW(csm_ramp_request(bad), std::invalid_argument);

  RunResult empty;
  empty.folder = "made_up";
  EXPECT_THROW(csm_ramp_currents(request, empty), RunError);

  CsmTable a{{"n", "o"}, {{0.0, 1.0}, {0.0, 1.0}}, {1, 2, 3, 4}, "A"};
  CsmTable b = a;
  b.grids[1] = {0.0, 2.0};
  EXPECT_THROW(capacitance_column(a, b, 1e9), std::invalid_argument);
  EXPECT_THROW(capacitance_column(a, a, 0.0), std::invalid_argument);
  CsmTable column = capacitance_column(a, CsmTable{{"n", "o"}, {{0.0, 1.0}, {0.0, 1.0}}, {0, 0, 0, 1}, "A"}, 1e9);
  EXPECT_DOUBLE_EQ(column.values[0], -1e-9);
  EXPECT_DOUBLE_EQ(column.values[3], -3e-9);
}
