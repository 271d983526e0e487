// ============================================================
// test_refine.cpp  Between-point checks and grid refinement
// ============================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "deck/ChordError.h"
#include "deck/NldmTable.h"
#include "report/KitCompare.h"
#include "spice/Table.h"

using namespace cupring;

namespace {

NldmPointResult flat(double value) {
  NldmPointResult result;
  result.cell_rise = result.cell_fall = result.rise_transition = result.fall_transition = value;
  return result;
}

CheckFigure figure(const char* table, double table_value, double simulated) {
  CheckFigure f;
  f.table = table;
  f.table_value = table_value;
  f.simulated = simulated;
  f.met = within_bound(table_value, simulated, 5.0, 2e-12);
  return f;
}

}  // namespace

TEST(Refine, CheckPointsOfATwoByThreeGrid) {
  auto checks = check_points({1.0, 3.0}, {10.0, 20.0, 40.0});
  ASSERT_EQ(checks.size(), 3u + 4u + 2u);
  EXPECT_DOUBLE_EQ(checks[0].point.slew, 2.0);
  EXPECT_DOUBLE_EQ(checks[0].point.load, 10.0);
  EXPECT_EQ(checks[0].slew_interval, 0);
  EXPECT_EQ(checks[0].load_interval, -1);
  EXPECT_DOUBLE_EQ(checks[4].point.load, 30.0);
  EXPECT_EQ(checks[4].load_interval, 1);
  EXPECT_EQ(checks.back().slew_interval, 0);
  EXPECT_EQ(checks.back().load_interval, 1);
}

TEST(Refine, SplitsOnlyMarkedIntervalsAtTheGeometricMean) {
  auto grid = split_intervals({1.0, 4.0, 100.0}, {false, true});
  ASSERT_EQ(grid.size(), 4u);
  EXPECT_DOUBLE_EQ(grid[2], 20.0);
  EXPECT_EQ(split_intervals({1.0, 4.0}, {false}).size(), 2u);
}

TEST(Refine, TablesKeepSlewRows) {
  std::vector<NldmPointResult> results;
  for (double v : {1.0, 2.0, 3.0, 4.0, 5.0, 6.0}) results.push_back(flat(v));
  NldmArc arc = tables_from({1e-11, 1e-10}, {1e-15, 2e-15, 3e-15}, results);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values[0][2], 3.0);
  EXPECT_DOUBLE_EQ(arc.cell_rise.values[1][0], 4.0);
}

TEST(Refine, MissMarksTheIntervalsOfItsCheck) {
  std::vector<double> slews = {1e-10, 3e-10};
  std::vector<double> loads = {1e-15, 3e-15};
  NldmArc tables = tables_from(slews, loads, {flat(100e-12), flat(100e-12), flat(100e-12), flat(100e-12)});
  auto checks = check_points(slews, loads);
  std::vector<NldmPointResult> simulated(checks.size(), flat(100e-12));
  simulated[0] = flat(106e-12);  // slew middle at the first load: 5.7 % off
  std::vector<bool> split_slew(1, false), split_load(1, false);
  RefineOptions options;
  auto figures = compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_TRUE(split_slew[0]);
  EXPECT_FALSE(split_load[0]);

  simulated[0] = flat(104e-12);
  split_slew[0] = false;
  compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_FALSE(split_slew[0]);
}

TEST(Refine, WorstFigureInBothOrders) {
  RefineOptions options;
  CheckFigure small = figure("cell_rise", 101e-12, 100e-12);
  CheckFigure large = figure("cell_fall", 110e-12, 100e-12);
  EXPECT_EQ(worst_figure({small, large}, options).table, "cell_fall");
  EXPECT_EQ(worst_figure({large, small}, options).table, "cell_fall");
}

TEST(Refine, WorstRanksByTheBoundNotThePercent) {
  RefineOptions options;
  // 40 % of 1 ps is inside the 2 ps floor; 6 % of 1 ns is a miss.
  CheckFigure tiny = figure("cell_rise", 1.4e-12, 1e-12);
  CheckFigure miss = figure("cell_fall", 1.06e-9, 1e-9);
  EXPECT_EQ(worst_figure({tiny, miss}, options).table, "cell_fall");
  EXPECT_EQ(worst_figure({miss, tiny}, options).table, "cell_fall");
  EXPECT_THROW(worst_figure({}, options), std::invalid_argument);
}

TEST(Refine, CentreMissSplitsOnlyWhatTheEdgesLeft) {
  std::vector<double> slews = {1e-10, 3e-10};
  std::vector<double> loads = {1e-15, 3e-15};
  NldmArc tables = tables_from(slews, loads, {flat(100e-12), flat(100e-12), flat(100e-12), flat(100e-12)});
  auto checks = check_points(slews, loads);
  RefineOptions options;
  size_t centre = checks.size() - 1;

  // Centre alone: both axes
  std::vector<NldmPointResult> simulated(checks.size(), flat(100e-12));
  simulated[centre] = flat(110e-12);
  std::vector<bool> split_slew(1, false), split_load(1, false);
  compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_TRUE(split_slew[0]);
  EXPECT_TRUE(split_load[0]);

  // Centre with a load-edge miss: the load axis only
  simulated[2] = flat(110e-12);  // first load middle, at the first slew
  ASSERT_EQ(checks[2].load_interval, 0);
  ASSERT_EQ(checks[2].slew_interval, -1);
  split_slew[0] = split_load[0] = false;
  compare_checks(tables, checks, simulated, options, split_slew, split_load);
  EXPECT_FALSE(split_slew[0]);
  EXPECT_TRUE(split_load[0]);
}

// ------------------------------------------------------------
// Chord estimate
// ------------------------------------------------------------
namespace {

// Cubic whose chord errors differ in every interval of {0, 1, 3, 4}
double cubic(double x) { return 2.0 + 0.5 * x - 0.7 * x * x + 0.2 * x * x * x; }

void cubic_line(const std::vector<double>& grid, std::vector<double>& values, std::vector<double>& middles) {
  values.clear();
  middles.clear();
  for (size_t i = 0; i < grid.size(); ++i) {
    values.push_back(cubic(grid[i]));
    if (i + 1 < grid.size()) middles.push_back(cubic(0.5 * (grid[i] + grid[i + 1])));
  }
}

// Largest chord error of the cubic by a fine scan
ChordEstimate scanned(double a, double b) {
  ChordEstimate best;
  for (int k = 1; k < 20000; ++k) {
    double x = a + (b - a) * k / 20000.0;
    double deviation = cubic(x) - (cubic(a) + (x - a) / (b - a) * (cubic(b) - cubic(a)));
    if (std::fabs(deviation) > std::fabs(best.deviation)) best = {x, deviation};
  }
  return best;
}

}  // namespace

TEST(Chord, ExactOnACubicInEveryIntervalLastIncluded) {
  std::vector<double> grid = {0.0, 1.0, 3.0, 4.0}, values, middles;
  cubic_line(grid, values, middles);
  for (size_t i = 0; i + 1 < grid.size(); ++i) {
    ChordEstimate estimate = chord_estimate(grid, values, middles, i);
    ChordEstimate truth = scanned(grid[i], grid[i + 1]);
    EXPECT_NEAR(estimate.at, truth.at, 0.01 * (grid[i + 1] - grid[i])) << "interval " << i;
    EXPECT_NEAR(estimate.deviation, truth.deviation, 1e-4) << "interval " << i;
  }
  // The worst of [1, 3] lies well away from its middle
  ChordEstimate wide = chord_estimate(grid, values, middles, 1);
  EXPECT_GT(std::fabs(wide.at - 2.0), 0.1);
}

TEST(Chord, TwoPointLineFallsBackToTheMiddle) {
  ChordEstimate estimate = chord_estimate({1.0, 3.0}, {1.0, 5.0}, {2.0}, 0);
  EXPECT_DOUBLE_EQ(estimate.at, 2.0);
  EXPECT_DOUBLE_EQ(estimate.deviation, -1.0);
}

TEST(Chord, GarbledLinesFail) {
  EXPECT_THROW(chord_estimate({1.0}, {1.0}, {}, 0), std::invalid_argument);
  EXPECT_THROW(chord_estimate({1.0, 2.0}, {1.0}, {1.5}, 0), std::invalid_argument);
  EXPECT_THROW(chord_estimate({1.0, 2.0}, {1.0, 2.0}, {}, 0), std::invalid_argument);
  EXPECT_THROW(chord_estimate({1.0, 2.0}, {1.0, 2.0}, {1.5}, 1), std::invalid_argument);
  EXPECT_THROW(chord_estimate({2.0, 1.0}, {1.0, 2.0}, {1.5}, 0), std::invalid_argument);
}

// ------------------------------------------------------------
// Refinement on analytic tables
// ------------------------------------------------------------
namespace {

// Delay in seconds at slew s and load l (seconds, farads). Along slew the
// chord of [0.2, 1.2] ns strays furthest at 0.867 ns, a third of the way from
// its far end, where it is 1.185 times its error at the middle; the narrow
// last interval is nearly straight, and the load term is linear.
struct Analytic {
  double cubic = 0.33;  // times the 1 ns base
  double value(double s, double l) const {
    double x = s * 1e9 - 0.2;
    return 1e-9 * (1.0 + cubic * x * x * (x - 1.0)) + 0.01e-9 * (l / 1e-12);
  }
  NldmPointResult result(const NldmPoint& p) const {
    NldmPointResult r;
    r.cell_rise = value(p.slew, p.load);
    r.cell_fall = 1.1 * r.cell_rise;
    r.rise_transition = 0.5 * r.cell_rise;
    r.fall_transition = 0.6 * r.cell_rise;
    return r;
  }
};

const std::vector<double> kSlews = {0.2e-9, 1.2e-9, 1.25e-9};
const std::vector<double> kLoads = {1e-12, 2e-12};

struct Recorder {
  Analytic model;
  std::vector<std::string> labels;
  std::vector<NldmPoint> points;  // every point simulated, in order
  Simulate simulate() {
    return [this](const std::vector<PointSet>& sets) {
      std::vector<std::vector<NldmPointResult>> out;
      for (const auto& set : sets) {
        labels.push_back(set.label);
        std::vector<NldmPointResult> results;
        for (const auto& p : set.points) {
          results.push_back(model.result(p));
          points.push_back(p);
        }
        out.push_back(results);
      }
      return out;
    };
  }
};

}  // namespace

TEST(Refine, MiddlesPassButTheChordPointJustPastTheBoundSplits) {
  Recorder recorder;
  recorder.model.cubic = 0.33;  // middle 4.3 %, worst 5.1 % of the value
  std::ostringstream log;
  RefineResult result = refine_tables(kSlews, kLoads, recorder.simulate(), nullptr, RefineOptions(), "analytic", log);
  EXPECT_EQ(result.rounds, 2);
  ASSERT_EQ(result.arc.cell_rise.index_1.size(), 4u);
  EXPECT_NEAR(result.arc.cell_rise.index_1[1], std::sqrt(0.2e-9 * 1.2e-9), 1e-15);
  EXPECT_EQ(result.arc.cell_rise.index_2.size(), 2u);
  EXPECT_NE(log.str().find("chord points"), std::string::npos);
}

TEST(Refine, ChordPointJustInsideTheBoundPassesAndIsTheWorst) {
  Recorder recorder;
  recorder.model.cubic = 0.31;  // worst 4.8 %
  std::ostringstream log;
  RefineResult result = refine_tables(kSlews, kLoads, recorder.simulate(), nullptr, RefineOptions(), "analytic", log);
  EXPECT_EQ(result.rounds, 1);
  EXPECT_FALSE(result.stopped);
  EXPECT_NEAR(result.worst.slew, 0.8667e-9, 0.01e-9);
  EXPECT_GT(std::fabs(result.worst.error_percent), 4.5);
  EXPECT_LT(std::fabs(result.worst.error_percent), 5.0);
}

TEST(Refine, MiddleOnlyCheckWouldHaveMissedIt) {
  // The same table judged at its middles alone passes, so the chord points
  // are what catches the case above.
  Analytic model;
  NldmArc tables;
  std::vector<NldmPointResult> grid;
  for (double s : kSlews)
    for (double l : kLoads) grid.push_back(model.result({s, l}));
  tables = tables_from(kSlews, kLoads, grid);
  auto checks = check_points(kSlews, kLoads);
  std::vector<NldmPointResult> simulated;
  for (const auto& check : checks) simulated.push_back(model.result(check.point));
  std::vector<bool> split_slew(2, false), split_load(1, false);
  auto figures = compare_checks(tables, checks, simulated, RefineOptions(), split_slew, split_load);
  for (const auto& figure : figures) EXPECT_TRUE(figure.met);

  auto chords = chord_points(tables, checks, simulated, RefineOptions());
  bool off_middle = false;
  for (const auto& chord : chords)
    off_middle = off_middle || (chord.slew_interval == 0 && std::fabs(chord.point.slew - 0.8667e-9) < 0.01e-9);
  EXPECT_TRUE(off_middle);
}

TEST(Refine, StraightTableNeedsNoChordPoints) {
  std::vector<double> slews = {0.1e-9, 0.4e-9, 1.5e-9}, loads = {1e-12, 3e-12, 9e-12};
  auto straight = [](const NldmPoint& p) {
    NldmPointResult r;
    r.cell_rise = 1e-9 + 0.5 * p.slew + 100.0 * p.load;
    r.cell_fall = r.rise_transition = r.fall_transition = r.cell_rise;
    return r;
  };
  std::vector<NldmPointResult> grid, simulated;
  for (double s : slews)
    for (double l : loads) grid.push_back(straight({s, l}));
  auto checks = check_points(slews, loads);
  for (const auto& check : checks) simulated.push_back(straight(check.point));
  EXPECT_TRUE(chord_points(tables_from(slews, loads, grid), checks, simulated, RefineOptions()).empty());
  simulated.pop_back();
  EXPECT_THROW(chord_points(tables_from(slews, loads, grid), checks, simulated, RefineOptions()),
               std::invalid_argument);
}

// ------------------------------------------------------------
// Verdict on the table as written
// ------------------------------------------------------------
namespace {

// Kit tables on the refined grid, each entry slower than the model by a
// share that depends on the slew row: 20 % and 24 % on the first two rows
// of the starting grid, 30 % on its last row and on the row refinement adds.
NldmArc kit_of(const Analytic& model, const std::vector<double>& slews) {
  auto share = [&](double s) {
    if (s == slews[0]) return 0.20;
    if (s == slews[2]) return 0.24;
    return 0.30;
  };
  std::vector<NldmPointResult> grid;
  for (double s : slews)
    for (double l : kLoads) {
      NldmPointResult r = model.result({s, l});
      double k = 1.0 + share(s);
      r.cell_rise /= k;
      r.cell_fall /= k;
      r.rise_transition /= k;
      r.fall_transition /= k;
      grid.push_back(r);
    }
  return tables_from(slews, kLoads, grid);
}

}  // namespace

TEST(Refine, VerdictOnTheWrittenTableStopsAnArcThatPassedOnItsFirstGrid) {
  Recorder recorder;
  recorder.model.cubic = 0.33;
  std::vector<double> refined = split_intervals(kSlews, {true, false});
  NldmArc kit = kit_of(recorder.model, refined);

  std::vector<double> medians;
  Judge judge = [&](const NldmArc& own) {
    double median = compare_with_kit(own, kit, "index", 0.0).median_abs_percent;
    medians.push_back(median);
    return median <= 25.0;
  };
  std::ostringstream log;
  RefineResult result = refine_tables(kSlews, kLoads, recorder.simulate(), judge, RefineOptions(), "analytic", log);
  ASSERT_EQ(medians.size(), 2u);
  EXPECT_NEAR(medians[0], 100.0 * 0.24, 0.01);             // 3 x 2: met
  EXPECT_NEAR(medians[1], 100.0 * (0.24 + 0.30) / 2, 0.01);  // 4 x 2: missed
  EXPECT_TRUE(result.stopped);
  EXPECT_EQ(result.rounds, 2);
  EXPECT_EQ(result.arc.cell_rise.index_1.size(), 4u);
  // The refined grid was judged before its points between were run
  EXPECT_EQ(recorder.labels.back(), "grid 4x2, 2 new");
}

TEST(Refine, VerdictThatFailsFirstRunsNothingBetween) {
  Recorder recorder;
  int calls = 0;
  Judge judge = [&](const NldmArc&) {
    ++calls;
    return false;
  };
  std::ostringstream log;
  RefineResult result = refine_tables(kSlews, kLoads, recorder.simulate(), judge, RefineOptions(), "analytic", log);
  EXPECT_EQ(calls, 1);
  EXPECT_TRUE(result.stopped);
  EXPECT_EQ(recorder.labels, std::vector<std::string>{"grid 3x2"});
}

TEST(Refine, AdmittedArcWasJudgedOnItsFinalTable) {
  Recorder recorder;
  recorder.model.cubic = 0.33;
  std::vector<size_t> judged;
  Judge judge = [&](const NldmArc& own) {
    judged.push_back(own.cell_rise.index_1.size());
    return true;
  };
  std::ostringstream log;
  RefineResult result = refine_tables(kSlews, kLoads, recorder.simulate(), judge, RefineOptions(), "analytic", log);
  EXPECT_FALSE(result.stopped);
  ASSERT_FALSE(judged.empty());
  EXPECT_EQ(judged.back(), result.arc.cell_rise.index_1.size());
}

TEST(Refine, RoundLimitEndsInANamedError) {
  Recorder recorder;
  recorder.model.cubic = 0.33;  // needs a second round
  RefineOptions one_round;
  one_round.max_rounds = 1;
  std::ostringstream log;
  try {
    refine_tables(kSlews, kLoads, recorder.simulate(), nullptr, one_round, "analytic", log);
    FAIL() << "no error after the last round";
  } catch (const RunError& error) {
    EXPECT_NE(std::string(error.what()).find("analytic: between-point error"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("after 1 rounds"), std::string::npos) << error.what();
  }
  RefineOptions two_rounds;
  two_rounds.max_rounds = 2;
  EXPECT_EQ(refine_tables(kSlews, kLoads, recorder.simulate(), nullptr, two_rounds, "analytic", log).rounds, 2);
}

TEST(Refine, NoPointRunsTwiceAcrossRounds) {
  Recorder recorder;
  recorder.model.cubic = 0.33;
  std::ostringstream log;
  refine_tables(kSlews, kLoads, recorder.simulate(), nullptr, RefineOptions(), "analytic", log);
  std::set<std::pair<double, double>> unique;
  for (const auto& p : recorder.points) unique.insert({p.slew, p.load});
  EXPECT_EQ(unique.size(), recorder.points.size());
  // Round 2 keeps the first grid and the middles of the load intervals it did not split
  bool partial = false;
  for (const auto& label : recorder.labels) partial = partial || label.find(" new") != std::string::npos;
  EXPECT_TRUE(partial);
}

TEST(Refine, MiddleMissSplitsWithoutAChordDeck) {
  Recorder recorder;
  recorder.model.cubic = 0.6;  // the middle of [0.2, 1.2] ns misses
  std::ostringstream log;
  refine_tables(kSlews, kLoads, recorder.simulate(), nullptr, RefineOptions(), "analytic", log);
  ASSERT_GE(recorder.labels.size(), 3u);
  EXPECT_EQ(recorder.labels[0], "grid 3x2");
  EXPECT_EQ(recorder.labels[1], "between 3x2");
  EXPECT_EQ(recorder.labels[2].rfind("grid 4x2", 0), 0u) << recorder.labels[2];
}

TEST(Refine, LoneSetIsDealtIntoOneDeckAJobAndGatheredBack) {
  PointSet set{"between 3x3", {}};
  for (int i = 0; i < 5; ++i) set.points.push_back({1e-9 * (i + 1), 1e-12 * (5 - i)});
  Dealt dealt = deal_sets({set}, 2);
  ASSERT_EQ(dealt.decks.size(), 2u);
  EXPECT_EQ(dealt.decks[0].label, "between 3x3, part 1 of 2");
  EXPECT_EQ(dealt.decks[0].points.size(), 3u);
  EXPECT_EQ(dealt.decks[1].points.size(), 2u);

  // Each deck answers with its points' own slews, so a mixed-up gather shows
  auto answer = [](const PointSet& deck) {
    std::vector<NldmPointResult> out;
    for (const auto& p : deck.points) {
      NldmPointResult r;
      r.cell_rise = p.slew;
      r.cell_fall = p.load;
      out.push_back(r);
    }
    return out;
  };
  auto gathered = gather_sets({set}, dealt, {answer(dealt.decks[0]), answer(dealt.decks[1])});
  ASSERT_EQ(gathered.size(), 1u);
  for (size_t i = 0; i < set.points.size(); ++i) {
    EXPECT_DOUBLE_EQ(gathered[0][i].cell_rise, set.points[i].slew);
    EXPECT_DOUBLE_EQ(gathered[0][i].cell_fall, set.points[i].load);
  }
  EXPECT_THROW(gather_sets({set}, dealt, {answer(dealt.decks[0])}), RunError);

  // Two sets, or a set of one point, stay whole
  EXPECT_EQ(deal_sets({set, set}, 2).decks.size(), 2u);
  EXPECT_EQ(deal_sets({{"one", {{1e-9, 1e-12}}}}, 2).decks.size(), 1u);
}

TEST(Refine, PointsRunBeforeAreNotRunAgain) {
  Recorder first;
  KnownPoints known;
  for (double s : kSlews)
    for (double l : kLoads) known.push_back({{s, l}, first.model.result({s, l})});
  Recorder recorder;
  std::ostringstream log;
  Judge judge = [](const NldmArc&) { return false; };
  RefineResult result =
      refine_tables(kSlews, kLoads, recorder.simulate(), judge, RefineOptions(), "analytic", log, known);
  EXPECT_TRUE(recorder.labels.empty());
  EXPECT_DOUBLE_EQ(result.arc.cell_rise.values[1][1], first.model.value(kSlews[1], kLoads[1]));
}

// ------------------------------------------------------------
// Chord points of a second table along load
// ------------------------------------------------------------
namespace {

// Two delay tables curved along load, straight along slew. On the first load
// interval (x from 0 to 1) the lead table strays most at x = 2/3 and the
// other at x = 1/3, each by the ratio to the bound that it is given.
struct TwoCurves {
  double lead_ratio = 0.8;
  double other_ratio = 0.5;
  bool lead_is_rise = true;

  static double x_of(double load) { return (load - 1e-12) / 1e-12; }
  static double straight(double load) { return 1e-9 + 50.0 * load; }

  // Curve term whose deviation from the chord at `at` is `ratio` of the bound
  static double scale(double ratio, double at, double shape) {
    double chord = straight(1e-12 + at * 1e-12);
    double share = ratio * RefineOptions().percent / 100.0;
    double deviation = share * chord / (1.0 - share * (shape > 0 ? 1.0 : -1.0));
    return deviation / std::fabs(shape);
  }
  double lead(double load) const {
    double x = x_of(load), shape = (2.0 / 3) * (2.0 / 3) * (2.0 / 3 - 1.0);
    return straight(load) + scale(lead_ratio, 2.0 / 3, shape) * x * x * (x - 1.0);
  }
  double other(double load) const {
    double x = x_of(load), shape = (1.0 / 3) * (1.0 / 3 - 1.0) * (1.0 / 3 - 1.0);
    return straight(load) + scale(other_ratio, 1.0 / 3, shape) * x * (x - 1.0) * (x - 1.0);
  }
  NldmPointResult result(const NldmPoint& p) const {
    NldmPointResult r;
    r.cell_rise = lead_is_rise ? lead(p.load) : other(p.load);
    r.cell_fall = lead_is_rise ? other(p.load) : lead(p.load);
    r.rise_transition = r.fall_transition = straight(p.load);
    return r;
  }
};

// Loads of the chord points inside the first load interval, at the first slew
std::vector<double> first_interval_points(const TwoCurves& model) {
  std::vector<double> slews = {0.1e-9, 0.5e-9}, loads = {1e-12, 2e-12, 3e-12};
  std::vector<NldmPointResult> grid, simulated;
  for (double s : slews)
    for (double l : loads) grid.push_back(model.result({s, l}));
  auto checks = check_points(slews, loads);
  for (const auto& check : checks) simulated.push_back(model.result(check.point));
  std::vector<double> at;
  for (const auto& chord : chord_points(tables_from(slews, loads, grid), checks, simulated, RefineOptions()))
    if (chord.slew_interval < 0 && chord.load_interval == 0 && chord.point.slew == slews[0])
      at.push_back(chord.point.load);
  std::sort(at.begin(), at.end());
  return at;
}

}  // namespace

TEST(Refine, SecondTableAlongLoadGetsItsOwnPointJustAboveHalfTheBound) {
  for (bool lead_is_rise : {true, false}) {
    SCOPED_TRACE(lead_is_rise ? "cell_rise leads" : "cell_fall leads");
    TwoCurves model;
    model.lead_is_rise = lead_is_rise;

    // The scan steps by 1/512 of the interval
    model.other_ratio = 0.51;
    std::vector<double> at = first_interval_points(model);
    ASSERT_EQ(at.size(), 2u);
    EXPECT_NEAR(at[0], 1.3333e-12, 0.005e-12);
    EXPECT_NEAR(at[1], 1.6667e-12, 0.005e-12);

    model.other_ratio = 0.49;
    at = first_interval_points(model);
    ASSERT_EQ(at.size(), 1u);
    EXPECT_NEAR(at[0], 1.6667e-12, 0.005e-12);
  }
}
