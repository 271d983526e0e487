// ============================================================
// test_csm_dc.cpp  CSM DC sweep decks against Ohm's law
// ============================================================
#include <gtest/gtest.h>

#include <filesystem>

#include "Support.h"
#include "csm/Checks.h"
#include "deck/CsmDcDeck.h"
#include "util/Text.h"

namespace fs = std::filesystem;
using namespace cupring;

namespace {

const std::string kCases = std::string(CUPRING_ROOT) + "/tests/cases/csm";


// The network with A, B and C forced; C steps slowest, then A, then B
CsmDcRequest network_request(const OperatingCondition& condition) {
  CsmDcRequest request;
  request.title = "rnet";
  request.condition = &condition;
  request.includes = {kCases + "/resistors.spice"};
  request.instances = {"xnet a b c rnet"};
  request.forced = {{"a", "a", 0.0}, {"b", "b", 0.0}, {"c", "c", 0.3}};
  request.axes = {"c", "a", "b"};
  request.grids = {{0.0, 0.5, 2}, {-0.18, 0.54, 5}, {-0.18, 0.72, 4}};
  request.currents = {"a", "b"};
  request.template_path = std::string(CUPRING_ROOT) + "/decks/csm_dc.sp";
  return request;
}


}  // namespace

// The current each source takes from the network is what the network
// drives into that node: into A, (VB - VA) / 1k + (VC - VA) / 2k.
TEST(CsmDc, ResistorNetworkMatchesOhmsLaw) {
  OperatingCondition condition = made_up_condition();
  CsmDcRequest request = network_request(condition);
  Runner runner = fresh_runner("csm_dc");
  RunResult run = runner.run_all({csm_dc_request(request)}).front();
  CsmDcTables tables = csm_dc_results(request, run);
  for (const auto* side : {&tables.up, &tables.down}) {
    const CsmTable& into_a = side->at("a");
    const CsmTable& into_b = side->at("b");
    ASSERT_EQ(into_a.values.size(), 2u * 5u * 4u);
    for (double vc : into_a.grids[0])
      for (double va : into_a.grids[1])
        for (double vb : into_a.grids[2]) {
          SCOPED_TRACE(format_number(vc) + " " + format_number(va) + " " + format_number(vb));
          EXPECT_NEAR(into_a.at({vc, va, vb}), (vb - va) / 1e3 + (vc - va) / 2e3, 1e-12);
          EXPECT_NEAR(into_b.at({vc, va, vb}), (va - vb) / 1e3 + (vc - vb) / 4e3, 1e-12);
        }
  }
  EXPECT_EQ(tables.up.at("a").axes, (std::vector<std::string>{"c", "a", "b"}));
}

// Swept at a third of B's grid step, the network reads the same tables at
// the grid points; a listing of whole grid steps is refused for such a
// request, and sub-steps outside 1 to 100 are refused before any run.
TEST(CsmDc, SubstepsReadTheGridPoints) {
  OperatingCondition condition = made_up_condition();
  CsmDcRequest request = network_request(condition);
  request.substeps = 3;
  RunRequest deck = csm_dc_request(request);
  EXPECT_NE(deck.deck.find("\ndc vf_b -0.18 1.98 0.24\n"), std::string::npos) << deck.deck;
  EXPECT_NE(deck.deck.find("\ndc vf_b 1.98 -0.18 -0.24\n"), std::string::npos) << deck.deck;
  Runner runner = fresh_runner("csm_dc_substeps");
  CsmDcTables tables = csm_dc_results(request, runner.run_all({deck}).front());
  for (const auto* side : {&tables.up, &tables.down}) {
    const CsmTable& into_a = side->at("a");
    ASSERT_EQ(into_a.values.size(), 2u * 5u * 4u);
    for (double vc : into_a.grids[0])
      for (double va : into_a.grids[1])
        for (double vb : into_a.grids[2])
          EXPECT_NEAR(into_a.at({vc, va, vb}), (vb - va) / 1e3 + (vc - va) / 2e3, 1e-12);
  }

  CsmDcRequest whole = network_request(condition);
  RunResult plain = runner.run_all({csm_dc_request(whole)}).front();
  EXPECT_THROW(csm_dc_results(request, plain), RunError);
  for (int substeps : {0, 101}) {
    request.substeps = substeps;
    EXPECT_THROW(csm_dc_request(request), std::invalid_argument) << substeps;
  }
  request.substeps = 100;
  EXPECT_NO_THROW(csm_dc_request(request));
}

// A and B held together by one source: its current is what flows into both,
// (VC - V) / 2k + (VC - V) / 4k, the 1 kohm between them carrying none
TEST(CsmDc, NodesHeldTogetherSumTheirCurrents) {
  OperatingCondition condition = made_up_condition();
  CsmDcRequest request = network_request(condition);
  request.forced = {{"ab", "a b", 0.0}, {"c", "c", 0.3}};
  request.axes = {"c", "ab"};
  request.grids = {{0.0, 0.5, 2}, {-0.18, 0.54, 5}};
  request.currents = {"ab"};
  Runner runner = fresh_runner("csm_dc_together");
  RunResult run = runner.run_all({csm_dc_request(request)}).front();
  CsmDcTables tables = csm_dc_results(request, run);
  const CsmTable& into = tables.up.at("ab");
  for (double vc : into.grids[0])
    for (double v : into.grids[1]) EXPECT_NEAR(into.at({vc, v}), (vc - v) * (1 / 2e3 + 1 / 4e3), 1e-12);
}

TEST(CsmDc, ForceLines) {
  EXPECT_EQ(force_lines({"x", "xdut.n1", 0.0}, "1.8"), std::vector<std::string>{"vf_x xdut.n1 0 1.8"});
  EXPECT_EQ(force_lines({"x", "xdut.n1 xdut.n2", 0.0}, "pwl(0 0 1n 1)"),
            (std::vector<std::string>{"vf_x fn_x 0 pwl(0 0 1n 1)", "vt_x_1 xdut.n1 fn_x 0", "vt_x_2 xdut.n2 fn_x 0"}));
  EXPECT_THROW(force_lines({"x", " ", 0.0}, "0"), std::invalid_argument);
}

// One and two swept nodes read the same way
TEST(CsmDc, FewerAxes) {
  OperatingCondition condition = made_up_condition();
  CsmDcRequest request = network_request(condition);
  request.axes = {"b"};
  request.grids = {{0.0, 0.25, 5}};
  Runner runner = fresh_runner("csm_dc_fewer");
  CsmDcTables one = csm_dc_results(request, runner.run_all({csm_dc_request(request)}).front());
  for (double vb : one.down.at("b").grids[0])
    EXPECT_NEAR(one.down.at("b").at({vb}), (0.0 - vb) / 1e3 + (0.3 - vb) / 4e3, 1e-12);

  request.axes = {"a", "b"};
  request.grids = {{0.0, 0.9, 3}, {0.0, 0.25, 5}};
  CsmDcTables two = csm_dc_results(request, runner.run_all({csm_dc_request(request)}).front());
  for (double va : two.up.at("a").grids[0])
    for (double vb : two.up.at("a").grids[1])
      EXPECT_NEAR(two.up.at("a").at({va, vb}), (vb - va) / 1e3 + (0.3 - va) / 2e3, 1e-12);
}

// A listing cut short, a wrong column or a value off the grid stops the read.
TEST(CsmDc, GarbledListingsFail) {
  OperatingCondition condition = made_up_condition();
  CsmDcRequest request = network_request(condition);
  Runner runner = fresh_runner("csm_dc_garbled");
  RunResult run = runner.run_all({csm_dc_request(request)}).front();
  std::string listing = read_file(run.folder + "/out.txt");

  struct Case {
    std::string what;
    std::string from;
    std::string to;
    std::string words;
  };
  std::vector<Case> cases = {
      {"column", "vf_b#branch", "vf_c#branch", "column vf_c#branch"},
      {"value", "-1.800000000e-01", "-1.7e-01", "sweeps"},
      {"word", "-1.800000000e-01", "-1.8e-01x", "unparsed printed value"},
  };
  for (const auto& c : cases) {
    SCOPED_TRACE(c.what);
    size_t at = listing.find(c.from);
    ASSERT_NE(at, std::string::npos);
    RunResult bad = run;
    bad.folder = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_dc_garbled" / c.what).string();
    fs::create_directories(bad.folder);
    std::string text = listing;
    text.replace(at, c.from.size(), c.to);
    write_file(bad.folder + "/out.txt", text);
    try {
      csm_dc_results(request, bad);
      ADD_FAILURE() << "a garbled listing was read";
    } catch (const RunError& error) {
      EXPECT_NE(std::string(error.what()).find(c.words), std::string::npos) << error.what();
    }
  }

  // Cut after its first sweep, and no listing at all
  RunResult cut = run;
  cut.folder = (fs::path(CUPRING_ROOT) / "build" / "test-runs" / "csm_dc_garbled" / "cut").string();
  fs::create_directories(cut.folder);
  write_file(cut.folder + "/out.txt", listing.substr(0, listing.find("Index", listing.find("Index") + 5)));
  EXPECT_THROW(csm_dc_results(request, cut), RunError);
  RunResult none = run;
  none.folder = cut.folder + "/absent";
  EXPECT_THROW(csm_dc_results(request, none), RunError);

  // Requests that cannot be swept
  CsmDcRequest four = request;
  four.axes = {"a", "b", "c", "a"};
  four.grids.push_back({0.0, 0.1, 2});
  EXPECT_THROW(csm_dc_request(four), std::invalid_argument);
  CsmDcRequest unknown = request;
  unknown.currents = {"d"};
  EXPECT_THROW(csm_dc_request(unknown), std::invalid_argument);
  CsmDcRequest long_name = request;
  long_name.forced.push_back({"abcdef", "a", 0.0});
  long_name.currents = {"abcdef"};
  EXPECT_THROW(csm_dc_request(long_name), std::invalid_argument);
  long_name.forced.back().name = long_name.currents[0] = "abcde";
  EXPECT_NO_THROW(csm_dc_request(long_name));
  CsmDcRequest flat = request;
  flat.grids[1].step = 0.0;
  EXPECT_THROW(csm_dc_request(flat), std::invalid_argument);
}

// A hidden state shows as upward and downward sweeps that differ: the
// Schmitt trigger's Y current jumps at other levels of A each way, and the
// plain inverter's does not.
TEST(CsmDc, SweepDirectionRejectsASchmittTrigger) {
  OperatingCondition condition = made_up_condition();
  Runner runner = fresh_runner("csm_dc_schmitt");
  for (const std::string cell : {"schmitt", "plain"}) {
    SCOPED_TRACE(cell);
    CsmDcRequest request;
    request.title = cell;
    request.condition = &condition;
    request.includes = {kCases + "/schmitt.spice"};
    request.instances = {"xcell a y " + cell};
    request.forced = {{"a", "a", 0.0}, {"y", "y", 0.0}};
    request.axes = {"y", "a"};
    request.grids = {{-0.18, 0.54, 5}, {-0.18, 0.054, 41}};
    request.currents = {"y"};
    request.template_path = std::string(CUPRING_ROOT) + "/decks/csm_dc.sp";
    CsmDcTables tables = csm_dc_results(request, runner.run_all({csm_dc_request(request)}).front());
    if (cell == "plain") {
      EXPECT_NO_THROW(check_sweep_direction(tables.up.at("y"), tables.down.at("y"), "plain I_o"));
      continue;
    }
    try {
      check_sweep_direction(tables.up.at("y"), tables.down.at("y"), "schmitt I_o");
      ADD_FAILURE() << "the Schmitt trigger passed";
    } catch (const CsmCheckError& error) {
      EXPECT_NE(std::string(error.what()).find("schmitt I_o"), std::string::npos) << error.what();
    }
  }
}

// A segmented driver's output current is its off-level current plus the
// increase each segment's gate makes over its off level: the whole at
// both gates on equals the sum, whichever segment comes first, and counting
// one increment twice fails the additivity check.
TEST(CsmDc, TwoSegmentsAddUp) {
  OperatingCondition condition = made_up_condition();
  Runner runner = fresh_runner("csm_dc_segments");
  auto output_current = [&](double g1, double g2) {
    CsmDcRequest request;
    request.title = "two_segment";
    request.condition = &condition;
    request.includes = {kCases + "/two_segment.spice"};
    request.instances = {"xdrv g1 g2 o two_segment"};
    request.forced = {{"g1", "g1", g1}, {"g2", "g2", g2}, {"o", "o", 0.0}};
    request.axes = {"o"};
    request.grids = {{-0.18, 0.54, 5}};
    request.currents = {"o"};
    request.template_path = std::string(CUPRING_ROOT) + "/decks/csm_dc.sp";
    return csm_dc_results(request, runner.run_all({csm_dc_request(request)}).front()).up.at("o");
  };
  CsmTable off = output_current(0.0, 0.0);
  CsmTable whole = output_current(1.8, 1.8);
  CsmTable first = output_current(1.8, 0.0);
  CsmTable second = output_current(0.0, 1.8);

  std::vector<AdditivityPoint> points, twice;
  for (size_t k = 0; k < off.values.size(); ++k) {
    double increment_1 = first.values[k] - off.values[k];
    double increment_2 = second.values[k] - off.values[k];
    std::string label = "o = " + format_number(off.grids[0][k]) + " V";
    EXPECT_NEAR(increment_1, (1.8 - off.grids[0][k]) / 1e3, 1e-12) << label;
    EXPECT_NEAR(increment_2, (1.8 - off.grids[0][k]) / 3e3, 1e-12) << label;
    points.push_back({label, whole.values[k], {off.values[k], increment_1, increment_2}});
    points.push_back({label + ", second first", whole.values[k], {off.values[k], increment_2, increment_1}});
    twice.push_back({label, whole.values[k], {off.values[k], increment_1, increment_1, increment_2}});
  }
  EXPECT_NO_THROW(check_additivity(points, 1e-6, "two_segment I_o"));
  EXPECT_THROW(check_additivity(twice, 1e-6, "two_segment I_o"), CsmCheckError);
}

// The operating point with A at 0.3 V and C at 1.5 V puts B at
// (0.3 / 1k + 1.5 / 4k) / (1 / 1k + 1 / 4k) = 0.54 V; a level that the
// listing lacks fails, naming its node.
TEST(CsmDc, LevelsOfAFreeNode) {
  OperatingCondition condition = made_up_condition();
  CsmLevelsRequest request;
  request.title = "rnet";
  request.condition = &condition;
  request.includes = {kCases + "/resistors.spice"};
  request.instances = {"xnet a b c rnet"};
  request.forced = {{"a", "a", 0.3}, {"c", "c", 1.5}};
  request.nodes = {"b", "c"};
  request.template_path = std::string(CUPRING_ROOT) + "/decks/csm_levels.sp";
  Runner runner = fresh_runner("csm_levels");
  RunResult run = runner.run_all({csm_levels_request(request)}).front();
  std::vector<double> levels = csm_levels(request, run);
  ASSERT_EQ(levels.size(), 2u);
  EXPECT_NEAR(levels[0], 0.54, 1e-9);
  EXPECT_NEAR(levels[1], 1.5, 1e-12);

  RunResult lacking = run;
  lacking.values.erase("level_2");
  try {
    csm_levels(request, lacking);
    ADD_FAILURE() << "a missing level was read";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("no level of c"), std::string::npos) << error.what();
  }
  CsmLevelsRequest bad = request;
  bad.nodes = {};
  EXPECT_THROW(csm_levels_request(bad), std::invalid_argument);
  bad.nodes = {"b c"};
  EXPECT_THROW(csm_levels_request(bad), std::invalid_argument);
}
