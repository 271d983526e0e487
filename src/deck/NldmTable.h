// ============================================================
// NldmTable.h  NLDM tables with between-point refinement
// ============================================================
#pragma once

#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "deck/NldmDeck.h"

namespace cupring {

struct RefineOptions {
  int max_rounds = 4;       // grid refinements before the arc is given up
  double percent = 5.0;     // between-point bound, percent of the simulated value
  double absolute = 2e-12;  // or this many seconds, whichever is larger
};

// Worst between-point error of one round
struct CheckFigure {
  std::string table;  // cell_rise, ...
  double slew = 0.0;
  double load = 0.0;
  double table_value = 0.0;
  double simulated = 0.0;
  double error_percent = 0.0;
  bool met = true;
};

// Grid deck of an arc, run beside the other first decks of a cell; its
// results are handed to characterise_arc as points already run.
RunRequest grid_request(const NldmSetup& setup, const std::vector<double>& slews, const std::vector<double>& loads);
std::vector<NldmPoint> grid_points(const std::vector<double>& slews, const std::vector<double>& loads);

// Levels of the arc's when pins (or of its held inputs when it names none),
// and the `when` and `sdf_cond` they make. A when pin that the arc does not
// hold and the cell does not tie throws InputError.
std::vector<std::pair<std::string, bool>> when_levels(const Cell& cell, const Arc& arc,
                                                      const OperatingCondition& condition);
std::string when_of(const Cell& cell, const Arc& arc, const OperatingCondition& condition);
std::string sdf_cond_of(const Cell& cell, const Arc& arc, const OperatingCondition& condition);

// Point lists run side by side, one deck each, and their results in order
struct PointSet {
  std::string label;
  std::vector<NldmPoint> points;
};
using Simulate = std::function<std::vector<std::vector<NldmPointResult>>(const std::vector<PointSet>&)>;

// Verdict on a round's grid table before its points between are run; false
// stops the arc there, and the table it judged is the one returned.
using Judge = std::function<bool(const NldmArc&)>;

// Points run before the refinement starts, with their results
using KnownPoints = std::vector<std::pair<NldmPoint, NldmPointResult>>;

struct RefineResult {
  NldmArc arc;           // grid table of the last round
  int rounds = 0;
  bool stopped = false;  // the judge stopped the arc
  CheckFigure worst;     // worst between-point value of the last round checked
  size_t points_between = 0;
  int checked_round = 0;  // round of `worst`, 0 when no round got that far
};

// Decks of one round: a lone set is dealt point by point into one deck a
// job (at most one a pair of points), so no job idles while it runs, and
// the results are gathered back into the order of each set.
struct Dealt {
  std::vector<PointSet> decks;
  std::vector<size_t> owner;  // set of each deck
  std::vector<size_t> parts;  // decks of that set
};
Dealt deal_sets(const std::vector<PointSet>& sets, size_t jobs);
std::vector<std::vector<NldmPointResult>> gather_sets(const std::vector<PointSet>& sets, const Dealt& dealt,
                                                      const std::vector<std::vector<NldmPointResult>>& decks);

// Refines the grid until every point between grid points is within the
// bound. Each round runs the grid, asks the judge, runs the middles of every
// interval and cell, and then the points where the chord of an interval is
// estimated to stray furthest (chord_estimate), wherever they lie apart from
// the middle. A miss splits its intervals at their geometric means. Throws
// RunError when the bound still fails after max_rounds.
RefineResult refine_tables(std::vector<double> slews, std::vector<double> loads, const Simulate& simulate,
                           const Judge& judge, const RefineOptions& options, const std::string& name,
                           std::ostream& log, const KnownPoints& known = {});

// The same on ngspice decks of an arc, from its pin types' grids.
RefineResult characterise_arc(const NldmSetup& setup, Runner& runner, const RefineOptions& options,
                              const Judge& judge, std::ostream& log, const KnownPoints& known = {});

// Check points of a grid: the middle of each interval along each grid line,
// and the centre of each cell.
struct CheckPoint {
  NldmPoint point;
  int slew_interval = -1;  // interval split by a miss here, -1 for none
  int load_interval = -1;
};
std::vector<CheckPoint> check_points(const std::vector<double>& slews, const std::vector<double>& loads);

// Grid after splitting the marked intervals at their geometric means.
std::vector<double> split_intervals(const std::vector<double>& grid, const std::vector<bool>& split);

// The arc's tables indexed by external load plus `pin_capacitance`, the
// written capacitance of the inout pin they drive, as OpenSTA adds that pin
// to the net's load.
NldmArc indexed_with_pin(const NldmArc& arc, double pin_capacitance);

// Tables from grid results, rows in slew order.
NldmArc tables_from(const std::vector<double>& slews, const std::vector<double>& loads,
                    const std::vector<NldmPointResult>& results);

// Points where the chord of an interval is estimated to stray furthest, for
// the intervals along every grid line and for every cell, from the grid and
// the simulated middles of check_points. A location within a sixteenth of
// its interval from the middle is left out, because that middle has run.
std::vector<CheckPoint> chord_points(const NldmArc& tables, const std::vector<CheckPoint>& middles,
                                     const std::vector<NldmPointResult>& simulated, const RefineOptions& options);

// Compares the tables with simulated check points and marks the intervals of each miss.
std::vector<CheckFigure> compare_checks(const NldmArc& tables, const std::vector<CheckPoint>& checks,
                                        const std::vector<NldmPointResult>& simulated,
                                        const RefineOptions& options, std::vector<bool>& split_slew,
                                        std::vector<bool>& split_load);

// The figure furthest outside its bound, or nearest to it when all are met.
CheckFigure worst_figure(const std::vector<CheckFigure>& figures, const RefineOptions& options);

}  // namespace cupring
