// ============================================================
// NldmTable.h  NLDM tables with between-point refinement
// ============================================================
#pragma once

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

struct ArcCharacterisation {
  NldmArc arc;
  int rounds = 0;
  CheckFigure worst;  // worst check point of the last round
};

// Grid deck of an arc; characterise_arc renders the same deck for its first
// round, so running this one first leaves that round in the cache.
RunRequest grid_request(const NldmSetup& setup, const std::vector<double>& slews, const std::vector<double>& loads);
std::vector<NldmPoint> grid_points(const std::vector<double>& slews, const std::vector<double>& loads);

// `when` of the arc's timing group, from the levels its other inputs are held at.
std::string when_of(const Arc& arc, const OperatingCondition& condition);

// Grids from the pin types, refined where a point between grid points misses
// the bound. Splits the interval of each missed check at its geometric mean.
ArcCharacterisation characterise_arc(const NldmSetup& setup, Runner& runner,
                                     const RefineOptions& options, std::ostream& log);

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

// Tables from grid results, rows in slew order.
NldmArc tables_from(const std::vector<double>& slews, const std::vector<double>& loads,
                    const std::vector<NldmPointResult>& results);

// Compares the tables with simulated check points and marks the intervals of each miss.
std::vector<CheckFigure> compare_checks(const NldmArc& tables, const std::vector<CheckPoint>& checks,
                                        const std::vector<NldmPointResult>& simulated,
                                        const RefineOptions& options, std::vector<bool>& split_slew,
                                        std::vector<bool>& split_load);

// The figure furthest outside its bound, or nearest to it when all are met.
CheckFigure worst_figure(const std::vector<CheckFigure>& figures, const RefineOptions& options);

}  // namespace cupring
