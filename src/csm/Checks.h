// ============================================================
// Checks.h  Fit checks of a CSM
// ============================================================
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

#include "csm/Model.h"

namespace cupring {

// ============================================================
// Limits
// ============================================================

constexpr double kSweepShare       = 0.01;   // sweep direction, of the larger magnitude
constexpr double kSweepFloor       = 1e-6;   // sweep direction, amperes
constexpr double kMonotoneShare    = 0.01;   // step against a row, of the row's span
constexpr double kMonotoneFloor    = 1e-6;   // step against a row, amperes
constexpr double kSignDistance     = 0.10;   // sign points, of the output swing from the target
constexpr double kSignFloor        = 1e-6;   // sign points, least current in amperes
constexpr double kChargePathShare  = 0.02;   // charge paths, of the larger magnitude
constexpr double kChargePathFloor  = 1e-16;  // charge paths, coulombs
constexpr double kAdditivityShare  = 0.02;   // additivity, of the whole
constexpr double kAdditivityFloor  = 1e-6;   // additivity of currents, amperes

// A model that fails a check. The message names the check, the table and the
// worst point with its voltages and both values.
class CsmCheckError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// Where several points fail, the worst is the one whose difference is the
// largest multiple of its own limit; ties go to the lowest voltages (or label),
// so the order of the points never decides. Inputs that are not finite, empty
// grids or lists, and tables that should share a grid but do not throw
// std::invalid_argument.

// ============================================================
// Sweep direction and monotonicity
// ============================================================

// Upward and downward sweeps of one table agree at every grid point.
void check_sweep_direction(const CsmTable& up, const CsmTable& down, const std::string& name);

// Every row along `axis` runs the way of (last - first). A step against that
// way may not exceed the limit, which scales with |last - first|.
void check_monotone(const CsmTable& table, size_t axis, const std::string& name);

// ============================================================
// DC output current
// ============================================================

// Output current at each Vout with every internal node at its equilibrium,
// solved in the order of model.internal_nodes. A node whose current rises
// through zero over its range has no single stable level, and that throws
// CsmCheckError.
std::vector<double> dc_output_currents(const CsmModel& model, double vin, const std::vector<double>& vout);

// The DC output current is monotone in Vin at every Vout of the grids.
void check_output_monotone(const CsmModel& model, const std::vector<double>& vin_grid,
                           const std::vector<double>& vout_grid, const std::string& name);

// At each input rail the DC output current drives toward the output rail the
// arc ends at, wherever Vout is far enough from that rail.
void check_output_sign(const CsmModel& model, double vin_low, double vin_high, bool inverting,
                       const std::vector<double>& vout_grid, double out_low, double out_high,
                       const std::string& name);

// ============================================================
// Charge paths
// ============================================================

// Q_n and Q_out over (V_n, Vout), zero at the first corner of the grid
struct ChargePaths {
  CsmTable node_a;  // path A: along Vout at the first V_n, then along V_n
  CsmTable out_a;
  CsmTable node_b;  // path B: along V_n at the first Vout, then along Vout
  CsmTable out_b;
};

// Trapezoidal charges from the capacitance matrix in farads, all four tables
// over one (V_n, Vout) grid.
ChargePaths integrate_charges(const CsmTable& c_nn, const CsmTable& c_no, const CsmTable& c_on,
                              const CsmTable& c_oo);

// The two paths of one charge agree at every grid point.
void check_charge_paths(const CsmTable& path_a, const CsmTable& path_b, const std::string& name);

// Where every terminal's charge is recorded, the inputs', the outputs' and
// the rails', their sum stays at its zero of the grid's first corner: at
// every point within the charge-path share of the largest of them, or the
// charge-path floor. All tables share one grid.
void check_charge_sum(const std::vector<CsmTable>& charges, const std::string& name);

// ============================================================
// Additivity
// ============================================================

// One measured whole and the tables that should add up to it: the off-level
// table and the increment of each segment that is on.
struct AdditivityPoint {
  std::string label;
  double whole = 0.0;
  std::vector<double> parts;
};

// `floor` is the absolute limit (1e-6 A for currents, 1e-16 C for charges).
void check_additivity(const std::vector<AdditivityPoint>& points, double floor, const std::string& name);

}  // namespace cupring
