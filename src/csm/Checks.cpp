// ============================================================
// Checks.cpp  Fit checks of a CSM
// ============================================================
#include "csm/Checks.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <numeric>
#include <tuple>
#include <utility>

#include "util/Text.h"

namespace cupring {

namespace {

// ============================================================
// Input checks
// ============================================================

void require_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw std::invalid_argument(what + " is not finite");
}

// Non-empty, finite and strictly increasing
void require_grid(const std::vector<double>& grid, const std::string& what) {
  if (grid.empty()) throw std::invalid_argument(what + " is empty");
  for (size_t i = 0; i < grid.size(); ++i) {
    require_finite(grid[i], what + " point " + std::to_string(i));
    if (i > 0 && !(grid[i] > grid[i - 1])) throw std::invalid_argument(what + " does not increase at point " + std::to_string(i));
  }
}

void require_table(const CsmTable& table, const std::string& what) {
  size_t count = table.grids.size();
  if (count < 1 || count > 3) throw std::invalid_argument(what + " has " + std::to_string(count) + " axes");
  if (table.axes.size() != count)
    throw std::invalid_argument(what + " names " + std::to_string(table.axes.size()) + " nodes for " + std::to_string(count) + " axes");
  size_t size = 1;
  for (size_t axis = 0; axis < count; ++axis) {
    require_grid(table.grids[axis], what + " axis " + table.axes[axis]);
    size *= table.grids[axis].size();
  }
  if (table.values.size() != size)
    throw std::invalid_argument(what + " holds " + std::to_string(table.values.size()) + " values for " + std::to_string(size) + " grid points");
  for (size_t i = 0; i < size; ++i) require_finite(table.values[i], what + " value " + std::to_string(i));
}

void require_same_grid(const CsmTable& first, const CsmTable& second, const std::string& what) {
  if (first.axes != second.axes || first.grids != second.grids) throw std::invalid_argument(what + " do not share one grid");
}

// ============================================================
// Points and messages
// ============================================================

std::string with_unit(double value, const std::string& unit) {
  return unit.empty() ? format_number(value) : format_number(value) + " " + unit;
}

// Grid index of each axis at one flat index
std::vector<size_t> indices_of(const CsmTable& table, size_t index) {
  std::vector<size_t> indices(table.grids.size());
  for (size_t axis = table.grids.size(); axis-- > 0;) {
    indices[axis] = index % table.grids[axis].size();
    index /= table.grids[axis].size();
  }
  return indices;
}

// "in = 0.9 V, out = 1.2 V", leaving out axis `omit`
std::string place(const CsmTable& table, size_t index, size_t omit = size_t(-1)) {
  std::vector<size_t> indices = indices_of(table, index);
  std::string text;
  for (size_t axis = 0; axis < indices.size(); ++axis) {
    if (axis == omit) continue;
    if (!text.empty()) text += ", ";
    text += table.axes[axis] + " = " + format_number(table.grids[axis][indices[axis]]) + " V";
  }
  return text;
}

std::string volts_text(const std::string& node, double volts) { return node + " = " + format_number(volts) + " V"; }

// Index of the point whose ratio of difference to limit is largest past 1,
// the first of equal ratios, or count when every point is within its limit
size_t worst_point(size_t count, const std::function<double(size_t)>& ratio_at) {
  size_t worst = count;
  double worst_ratio = 1.0;
  for (size_t i = 0; i < count; ++i) {
    double ratio = ratio_at(i);
    if (ratio > worst_ratio) {
      worst_ratio = ratio;
      worst = i;
    }
  }
  return worst;
}

// Both tables point by point, within `share` of the larger magnitude or `floor`.
// The scan runs in voltage order and keeps the first of equal ratios.
void compare_tables(const CsmTable& first, const CsmTable& second, double share, double floor,
                    const std::string& check, const std::string& name,
                    const std::string& first_label, const std::string& second_label) {
  require_table(first, check + " table " + name + " " + first_label);
  require_table(second, check + " table " + name + " " + second_label);
  require_same_grid(first, second, check + " tables " + name + " " + first_label + " and " + second_label);

  size_t worst = worst_point(first.values.size(), [&](size_t i) {
    double a = first.values[i], b = second.values[i];
    return std::fabs(a - b) / std::max(share * std::max(std::fabs(a), std::fabs(b)), floor);
  });
  if (worst == first.values.size()) return;

  double a = first.values[worst], b = second.values[worst];
  double limit = std::max(share * std::max(std::fabs(a), std::fabs(b)), floor);
  throw CsmCheckError(check + ": " + name + " at " + place(first, worst) + ": " + first_label + " " +
                      with_unit(a, first.unit) + ", " + second_label + " " + with_unit(b, second.unit) +
                      ", apart by " + with_unit(std::fabs(a - b), first.unit) + ", limit " +
                      with_unit(limit, first.unit));
}

// Rule of the monotonicity check on every row of `axis`
void check_rows(const CsmTable& table, size_t axis, const std::string& check, const std::string& name) {
  require_table(table, check + " table " + name);
  if (axis >= table.grids.size())
    throw std::invalid_argument(check + " table " + name + " has no axis " + std::to_string(axis));
  size_t length = table.grids[axis].size();
  if (length < 2) throw std::invalid_argument(check + " table " + name + " has one point along " + table.axes[axis]);

  size_t stride = 1;
  for (size_t later = axis + 1; later < table.grids.size(); ++later) stride *= table.grids[later].size();

  // Worst step, named by its lower point
  bool failed = false;
  double worst_ratio = 0.0, worst_limit = 0.0;
  size_t worst = 0;
  int worst_direction = 0;
  for (size_t start = 0; start < table.values.size(); ++start) {
    if ((start / stride) % length != 0) continue;
    double first = table.values[start], last = table.values[start + (length - 1) * stride];
    int direction = last > first ? 1 : last < first ? -1 : 0;
    double limit = std::max(kMonotoneShare * std::fabs(last - first), kMonotoneFloor);
    for (size_t k = 1; k < length; ++k) {
      size_t lower = start + (k - 1) * stride;
      double step = table.values[lower + stride] - table.values[lower];
      double against = direction > 0 ? -step : direction < 0 ? step : std::fabs(step);
      double ratio = against / limit;
      if (ratio <= 1.0) continue;
      if (!failed || ratio > worst_ratio || (ratio == worst_ratio && lower < worst)) {
        failed = true;
        worst_ratio = ratio;
        worst_limit = limit;
        worst = lower;
        worst_direction = direction;
      }
    }
  }
  if (!failed) return;

  const std::string& node = table.axes[axis];
  size_t k = indices_of(table, worst)[axis];
  double from = table.values[worst], to = table.values[worst + stride];
  std::string row = place(table, worst, axis);
  std::string way = worst_direction > 0 ? "rising" : worst_direction < 0 ? "falling" : "level-ended";
  throw CsmCheckError(check + ": " + name + " along " + node + (row.empty() ? "" : " at " + row) + ": " +
                      volts_text(node, table.grids[axis][k]) + " to " + format_number(table.grids[axis][k + 1]) +
                      " V goes from " + with_unit(from, table.unit) + " to " + with_unit(to, table.unit) +
                      " against a " + way + " row, limit " + with_unit(worst_limit, table.unit));
}

// ============================================================
// DC equilibrium
// ============================================================

// Stages of each driven node, after the model's structure is checked
using StagesByNode = std::map<std::string, std::vector<const CsmStage*>>;

StagesByNode stages_by_node(const CsmModel& model) {
  std::map<std::string, size_t> position;
  for (size_t i = 0; i < model.internal_nodes.size(); ++i) {
    const std::string& node = model.internal_nodes[i];
    if (node.empty() || node == "in" || node == "out") throw std::invalid_argument("internal node '" + node + "' is not a node name");
    if (!position.emplace(node, i).second) throw std::invalid_argument("internal node " + node + " is listed twice");
  }
  if (model.stages.empty()) throw std::invalid_argument("model has no stages");

  StagesByNode stages;
  for (const CsmStage& stage : model.stages) {
    std::string what = "stage on " + stage.node;
    auto driven = position.find(stage.node);
    if (stage.node != "out" && driven == position.end()) throw std::invalid_argument(what + " drives no node of the model");
    if (stage.fan_in.size() > 2) throw std::invalid_argument(what + " has more than two fan-in nodes");
    for (const std::string& source : stage.fan_in) {
      if (source == stage.node) throw std::invalid_argument(what + " takes its own node as fan-in");
      if (source == "in" || source == "out") continue;
      auto found = position.find(source);
      if (found == position.end()) throw std::invalid_argument(what + " takes unknown fan-in " + source);
      if (driven != position.end() && found->second > driven->second)
        throw std::invalid_argument(what + " takes fan-in " + source + ", which comes later in the internal nodes");
    }
    require_table(stage.current, what + " current");
    std::vector<std::string> axes{stage.node};
    axes.insert(axes.end(), stage.fan_in.begin(), stage.fan_in.end());
    if (stage.current.axes != axes) throw std::invalid_argument(what + " current has axes other than its node and fan-in");
    stages[stage.node].push_back(&stage);
  }

  // Every node driven, each internal node over one range
  if (!stages.count("out")) throw std::invalid_argument("no stage drives out");
  for (const std::string& node : model.internal_nodes) {
    auto found = stages.find(node);
    if (found == stages.end()) throw std::invalid_argument("no stage drives " + node);
    const std::vector<double>& grid = found->second.front()->current.grids[0];
    for (const CsmStage* stage : found->second)
      if (stage->current.grids[0].front() != grid.front() || stage->current.grids[0].back() != grid.back())
        throw std::invalid_argument("stages on " + node + " cover different ranges of " + node);
  }
  return stages;
}

double summed_current(const std::vector<const CsmStage*>& stages, double volts,
                      const std::map<std::string, double>& levels) {
  double sum = 0.0;
  for (const CsmStage* stage : stages) {
    std::vector<double> point{volts};
    for (const std::string& source : stage->fan_in) point.push_back(levels.at(source));
    sum += stage->current.at(point);
  }
  return sum;
}

std::string model_name(const CsmModel& model) {
  std::string text = model.cell.empty() ? std::string("model") : model.cell;
  return model.arc.empty() ? text : text + " " + model.arc;
}

// Level where the current into the node is zero. The node's own grid is
// scanned first: a level is stable where the current falls through zero,
// and a node with two stable levels, or a current that rises through zero
// at its ends, has no single level.
double equilibrium(const CsmModel& model, const std::string& node, const std::vector<const CsmStage*>& stages,
                   const std::map<std::string, double>& levels) {
  const std::vector<double>& grid = stages.front()->current.grids[0];
  std::vector<double> currents;
  for (double volts : grid) currents.push_back(summed_current(stages, volts, levels));
  auto refuse = [&](const std::string& why) {
    throw CsmCheckError("dc equilibrium: node " + node + " of " + model_name(model) + " at " +
                        volts_text("in", levels.at("in")) + ", " + volts_text("out", levels.at("out")) + ": " + why +
                        ", so the node has no single level");
  };

  // One sign over the range, zero allowed
  bool none_negative = std::none_of(currents.begin(), currents.end(), [](double i) { return i < 0.0; });
  bool none_positive = std::none_of(currents.begin(), currents.end(), [](double i) { return i > 0.0; });
  if (none_negative && !none_positive) return grid.back();
  if (none_positive && !none_negative) return grid.front();
  if (currents.front() < 0.0 || currents.back() > 0.0)
    refuse("current rises from " + format_number(currents.front()) + " A at " + format_number(grid.front()) +
           " V to " + format_number(currents.back()) + " A at " + format_number(grid.back()) + " V");

  // Stable crossings of the grid: the current falls to zero or below
  std::vector<size_t> crossings;
  for (size_t i = 0; i + 1 < grid.size(); ++i)
    if ((currents[i] > 0.0 || (i == 0 && currents[i] == 0.0)) && currents[i + 1] <= 0.0 &&
        !(currents[i] == 0.0 && currents[i + 1] == 0.0))
      crossings.push_back(i);
  if (crossings.size() != 1)
    refuse("current falls through zero " + std::to_string(crossings.size()) + " times between " +
           format_number(grid.front()) + " V and " + format_number(grid.back()) + " V");
  size_t at = crossings[0];
  if (currents[at] == 0.0) return grid[at];
  if (currents[at + 1] == 0.0) return grid[at + 1];

  // Bisect with the current > 0 at low and < 0 at high
  double low = grid[at], high = grid[at + 1];
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    if (!(middle > low && middle < high)) break;
    double current = summed_current(stages, middle, levels);
    if (current == 0.0) return middle;
    (current > 0.0 ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

// ============================================================
// Sweep direction and monotonicity
// ============================================================

void check_sweep_direction(const CsmTable& up, const CsmTable& down, const std::string& name) {
  compare_tables(up, down, kSweepShare, kSweepFloor, "sweep direction", name, "up", "down");
}

void check_monotone(const CsmTable& table, size_t axis, const std::string& name) {
  check_rows(table, axis, "monotonicity", name);
}

// ============================================================
// DC output current
// ============================================================

std::vector<double> dc_output_currents(const CsmModel& model, double vin, const std::vector<double>& vout) {
  require_finite(vin, "dc input voltage");
  if (vout.empty()) throw std::invalid_argument("dc output voltages are empty");
  for (size_t i = 0; i < vout.size(); ++i) require_finite(vout[i], "dc output voltage " + std::to_string(i));
  StagesByNode stages = stages_by_node(model);

  std::vector<double> currents;
  for (double level : vout) {
    std::map<std::string, double> levels{{"in", vin}, {"out", level}};
    for (const std::string& node : model.internal_nodes)
      levels[node] = equilibrium(model, node, stages.at(node), levels);
    currents.push_back(summed_current(stages.at("out"), level, levels));
  }
  return currents;
}

void check_output_monotone(const CsmModel& model, const std::vector<double>& vin_grid,
                           const std::vector<double>& vout_grid, const std::string& name) {
  const std::string check = "output monotonicity";
  require_grid(vin_grid, check + " Vin grid of " + name);
  require_grid(vout_grid, check + " Vout grid of " + name);

  // Currents over (Vin, Vout)
  CsmTable table;
  table.axes = {"in", "out"};
  table.grids = {vin_grid, vout_grid};
  table.unit = "A";
  for (double vin : vin_grid) {
    std::vector<double> row;
    try {
      row = dc_output_currents(model, vin, vout_grid);
    } catch (const CsmCheckError& error) {
      throw CsmCheckError(check + ": " + name + ": " + error.what());
    }
    table.values.insert(table.values.end(), row.begin(), row.end());
  }
  check_rows(table, 0, check, name);
}

void check_output_sign(const CsmModel& model, double vin_low, double vin_high, bool inverting,
                       const std::vector<double>& vout_grid, double out_low, double out_high,
                       const std::string& name) {
  const std::string check = "output sign";
  require_finite(vin_low, check + " low input rail of " + name);
  require_finite(vin_high, check + " high input rail of " + name);
  require_finite(out_low, check + " low output rail of " + name);
  require_finite(out_high, check + " high output rail of " + name);
  if (!(vin_low < vin_high)) throw std::invalid_argument(check + " input rails of " + name + " do not rise");
  if (!(out_low < out_high)) throw std::invalid_argument(check + " output rails of " + name + " do not rise");
  if (vout_grid.empty()) throw std::invalid_argument(check + " Vout grid of " + name + " is empty");
  for (size_t i = 0; i < vout_grid.size(); ++i) require_finite(vout_grid[i], check + " Vout point " + std::to_string(i) + " of " + name);
  double distance = kSignDistance * (out_high - out_low);

  // Worst point: least current toward the target, ties to the lower voltages
  bool failed = false;
  double worst_in = 0.0, worst_out = 0.0, worst_current = 0.0, worst_target = 0.0, worst_toward = 0.0;
  for (double rail : {vin_low, vin_high}) {
    double target = (rail == vin_high) != inverting ? out_high : out_low;
    std::vector<double> currents;
    try {
      currents = dc_output_currents(model, rail, vout_grid);
    } catch (const CsmCheckError& error) {
      throw CsmCheckError(check + ": " + name + ": " + error.what());
    }
    bool checked = false;
    for (size_t k = 0; k < vout_grid.size(); ++k) {
      double vout = vout_grid[k];
      if (std::fabs(target - vout) < distance) continue;
      checked = true;
      double toward = target > vout ? currents[k] : -currents[k];
      if (toward > kSignFloor) continue;
      bool worse = !failed || toward < worst_toward ||
                   (toward == worst_toward && std::make_pair(rail, vout) < std::make_pair(worst_in, worst_out));
      if (!worse) continue;
      failed = true;
      worst_in = rail;
      worst_out = vout;
      worst_current = currents[k];
      worst_target = target;
      worst_toward = toward;
    }
    if (!checked)
      throw std::invalid_argument(check + " of " + name + ": no Vout point lies far enough from " +
                                  volts_text("out", target) + " at " + volts_text("in", rail));
  }
  if (!failed) return;

  double needed = worst_target > worst_out ? kSignFloor : -kSignFloor;
  throw CsmCheckError(check + ": " + name + " at " + volts_text("in", worst_in) + ", " + volts_text("out", worst_out) +
                      ": current " + format_number(worst_current) + " A, needs " + (needed > 0.0 ? "above " : "below ") +
                      format_number(needed) + " A toward " + volts_text("out", worst_target));
}

// ============================================================
// Charge paths
// ============================================================

ChargePaths integrate_charges(const CsmTable& c_nn, const CsmTable& c_no, const CsmTable& c_on,
                              const CsmTable& c_oo) {
  require_table(c_nn, "capacitance C_nn");
  require_table(c_no, "capacitance C_no");
  require_table(c_on, "capacitance C_on");
  require_table(c_oo, "capacitance C_oo");
  if (c_nn.grids.size() != 2) throw std::invalid_argument("capacitance C_nn is not over (V_n, Vout)");
  require_same_grid(c_nn, c_no, "capacitances C_nn and C_no");
  require_same_grid(c_nn, c_on, "capacitances C_nn and C_on");
  require_same_grid(c_nn, c_oo, "capacitances C_nn and C_oo");

  const std::vector<double>& node = c_nn.grids[0];
  const std::vector<double>& out = c_nn.grids[1];
  size_t rows = node.size(), columns = out.size();
  auto c = [&](const CsmTable& table, size_t i, size_t j) { return table.values[i * columns + j]; };
  auto q = [&](CsmTable& table, size_t i, size_t j) -> double& { return table.values[i * columns + j]; };

  CsmTable empty;
  empty.axes = c_nn.axes;
  empty.grids = c_nn.grids;
  empty.unit = "C";
  empty.values.assign(rows * columns, 0.0);
  ChargePaths paths{empty, empty, empty, empty};

  // Path A, Vout at the first V_n
  for (size_t j = 1; j < columns; ++j) {
    double step = out[j] - out[j - 1];
    q(paths.node_a, 0, j) = q(paths.node_a, 0, j - 1) + 0.5 * (c(c_no, 0, j - 1) + c(c_no, 0, j)) * step;
    q(paths.out_a, 0, j)  = q(paths.out_a, 0, j - 1)  + 0.5 * (c(c_oo, 0, j - 1) + c(c_oo, 0, j)) * step;
  }

  // Path A, then V_n
  for (size_t i = 1; i < rows; ++i) {
    double step = node[i] - node[i - 1];
    for (size_t j = 0; j < columns; ++j) {
      q(paths.node_a, i, j) = q(paths.node_a, i - 1, j) + 0.5 * (c(c_nn, i - 1, j) + c(c_nn, i, j)) * step;
      q(paths.out_a, i, j)  = q(paths.out_a, i - 1, j)  + 0.5 * (c(c_on, i - 1, j) + c(c_on, i, j)) * step;
    }
  }

  // Path B, V_n at the first Vout
  for (size_t i = 1; i < rows; ++i) {
    double step = node[i] - node[i - 1];
    q(paths.node_b, i, 0) = q(paths.node_b, i - 1, 0) + 0.5 * (c(c_nn, i - 1, 0) + c(c_nn, i, 0)) * step;
    q(paths.out_b, i, 0)  = q(paths.out_b, i - 1, 0)  + 0.5 * (c(c_on, i - 1, 0) + c(c_on, i, 0)) * step;
  }

  // Path B, then Vout
  for (size_t i = 0; i < rows; ++i) {
    for (size_t j = 1; j < columns; ++j) {
      double step = out[j] - out[j - 1];
      q(paths.node_b, i, j) = q(paths.node_b, i, j - 1) + 0.5 * (c(c_no, i, j - 1) + c(c_no, i, j)) * step;
      q(paths.out_b, i, j)  = q(paths.out_b, i, j - 1)  + 0.5 * (c(c_oo, i, j - 1) + c(c_oo, i, j)) * step;
    }
  }
  return paths;
}

void check_charge_paths(const CsmTable& path_a, const CsmTable& path_b, const std::string& name) {
  compare_tables(path_a, path_b, kChargePathShare, kChargePathFloor, "charge paths", name, "path A", "path B");
}

void check_charge_sum(const std::vector<CsmTable>& charges, const std::string& name) {
  const std::string check = "charge sum";
  if (charges.size() < 2) throw std::invalid_argument(check + " of " + name + " needs two terminals or more");
  for (size_t k = 0; k < charges.size(); ++k) {
    require_table(charges[k], check + " table " + std::to_string(k) + " of " + name);
    require_same_grid(charges[0], charges[k], check + " tables of " + name);
  }

  // Terms are added in sorted order so that the terminals' order never moves the sum
  auto sum_at = [&](size_t i) {
    std::vector<double> terms;
    for (const auto& table : charges) terms.push_back(table.values[i]);
    std::sort(terms.begin(), terms.end());
    return std::accumulate(terms.begin(), terms.end(), 0.0);
  };
  auto limit_at = [&](size_t i) {
    double largest = 0.0;
    for (const auto& table : charges) largest = std::max(largest, std::fabs(table.values[i]));
    return std::max(kChargePathShare * largest, kChargePathFloor);
  };
  size_t worst = worst_point(charges[0].values.size(), [&](size_t i) { return std::fabs(sum_at(i)) / limit_at(i); });
  if (worst == charges[0].values.size()) return;
  throw CsmCheckError(check + ": " + name + " at " + place(charges[0], worst) + ": the terminals' charges sum to " +
                      with_unit(sum_at(worst), "C") + ", limit " + with_unit(limit_at(worst), "C"));
}

// ============================================================
// Additivity
// ============================================================

void check_additivity(const std::vector<AdditivityPoint>& points, double floor, const std::string& name) {
  const std::string check = "additivity";
  require_finite(floor, check + " floor of " + name);
  if (!(floor > 0.0)) throw std::invalid_argument(check + " floor of " + name + " is not positive");
  if (points.empty()) throw std::invalid_argument(check + " of " + name + " has no points");

  // Parts are added in sorted order so that their order never moves the sum.
  std::vector<double> sums;
  for (const AdditivityPoint& point : points) {
    std::string what = check + " point " + point.label + " of " + name;
    require_finite(point.whole, what + " whole");
    if (point.parts.empty()) throw std::invalid_argument(what + " has no parts");
    for (double part : point.parts) require_finite(part, what + " part");
    std::vector<double> parts = point.parts;
    std::sort(parts.begin(), parts.end());
    sums.push_back(std::accumulate(parts.begin(), parts.end(), 0.0));
  }

  // Worst ratio, ties to the first label, then the lower whole and sum
  bool failed = false;
  double worst_ratio = 0.0;
  size_t worst = 0;
  for (size_t i = 0; i < points.size(); ++i) {
    double limit = std::max(kAdditivityShare * std::fabs(points[i].whole), floor);
    double ratio = std::fabs(sums[i] - points[i].whole) / limit;
    if (ratio <= 1.0) continue;
    bool worse = !failed || ratio > worst_ratio ||
                 (ratio == worst_ratio && std::make_tuple(points[i].label, points[i].whole, sums[i]) <
                                              std::make_tuple(points[worst].label, points[worst].whole, sums[worst]));
    if (!worse) continue;
    failed = true;
    worst_ratio = ratio;
    worst = i;
  }
  if (!failed) return;

  const AdditivityPoint& point = points[worst];
  double limit = std::max(kAdditivityShare * std::fabs(point.whole), floor);
  throw CsmCheckError(check + ": " + name + " at " + point.label + ": whole " + format_number(point.whole) +
                      ", sum of " + std::to_string(point.parts.size()) + " parts " + format_number(sums[worst]) +
                      ", apart by " + format_number(std::fabs(sums[worst] - point.whole)) + ", limit " +
                      format_number(limit));
}

}  // namespace cupring
