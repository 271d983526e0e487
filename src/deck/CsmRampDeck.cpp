// ============================================================
// CsmRampDeck.cpp  Ramp decks of the CSM capacitance matrix
// ============================================================
#include "deck/CsmRampDeck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "deck/Template.h"
#include "util/Text.h"

namespace cupring {

namespace {

// Share of the ramped grid's span that the ramp runs past each end
constexpr double kOverrun = 0.05;

// Timing of the staircase: one ramp a level of the held node
struct RampPlan {
  size_t ramped = 0;  // axis index
  size_t held = 0;
  double low = 0.0;   // ramp ends, past the grid
  double high = 0.0;
  double ramp_time = 0.0;
  double row_time = 0.0;
  double start = 0.0;
};

RampPlan plan_of(const CsmRampRequest& request) {
  if (request.axes.size() != 2 || request.grids.size() != 2)
    throw std::invalid_argument(request.title + ": a ramp table has two axes");
  if (!(request.rate > 0) || !(request.settle > 0))
    throw std::invalid_argument(request.title + ": a ramp needs a positive rate and settling time");
  auto found = std::find(request.axes.begin(), request.axes.end(), request.ramped);
  if (found == request.axes.end()) throw std::invalid_argument(request.title + ": the ramped node is no axis");
  size_t ramped_axis = static_cast<size_t>(found - request.axes.begin());
  for (size_t axis = 0; axis < 2; ++axis) {
    const std::vector<double>& grid = request.grids[axis];
    if (grid.size() < (axis == ramped_axis ? 2u : 1u))
      throw std::invalid_argument(request.title + (axis == ramped_axis ? ": the ramped axis needs two points or more"
                                                                        : ": the held axis needs a level"));
    for (size_t i = 1; i < grid.size(); ++i)
      if (!(grid[i] > grid[i - 1])) throw std::invalid_argument(request.title + ": an axis must increase");
  }
  for (const auto& axis : request.axes) {
    bool forced = false;
    for (const auto& force : request.forced) forced = forced || force.name == axis;
    if (!forced) throw std::invalid_argument(request.title + ": " + axis + " is not a forced node");
  }
  for (const auto& source : request.supplies)
    if (source.empty() || std::find(request.axes.begin(), request.axes.end(), source) != request.axes.end())
      throw std::invalid_argument(request.title + ": rail source '" + source + "' is empty or named as an axis");
  RampPlan plan;
  plan.ramped = ramped_axis;
  plan.held = 1 - plan.ramped;
  const std::vector<double>& grid = request.grids[plan.ramped];
  double span = grid.back() - grid.front();
  plan.low = grid.front() - kOverrun * span;
  plan.high = grid.back() + kOverrun * span;
  plan.ramp_time = (plan.high - plan.low) / request.rate;
  plan.row_time = request.settle + plan.ramp_time;
  plan.start = request.settle;
  return plan;
}

double sample_time(const RampPlan& plan, const CsmRampRequest& request, size_t row, double volts) {
  return plan.start + row * plan.row_time + (volts - plan.low) / request.rate;
}

std::string sample_name(const std::string& source, size_t row, size_t column) {
  return "i_" + source + "_" + std::to_string(row) + "_" + std::to_string(column);
}

// Sampled sources: each axis by its force source, then each rail source;
// keys name the tables and the samples
struct Sampled {
  std::string key;
  std::string source;
  std::string label;
};

std::vector<Sampled> sampled_of(const CsmRampRequest& request) {
  std::vector<Sampled> out;
  for (const auto& axis : request.axes) out.push_back({axis, force_source(axis), axis});
  for (size_t k = 0; k < request.supplies.size(); ++k)
    out.push_back({request.supplies[k], request.supplies[k], "s" + std::to_string(k + 1)});
  return out;
}

}  // namespace

RunRequest csm_ramp_request(const CsmRampRequest& request) {
  RampPlan plan = plan_of(request);
  const OperatingCondition& condition = *request.condition;
  const std::string& ramped = request.axes[plan.ramped];
  const std::string& held = request.axes[plan.held];
  const std::vector<double>& levels = request.grids[plan.held];

  TemplateData data = csm_circuit_data(request);
  auto& fields = data.fields;

  // Staircase of the held node and saw of the ramped one
  std::string held_pwl, ramped_pwl;
  auto point = [](std::string& text, double time, double volts) {
    text += (text.empty() ? "" : " ") + format_number(time) + " " + format_number(volts);
  };
  double step_time = std::min(request.settle / 10.0, plan.ramp_time / 100.0);
  for (size_t row = 0; row < levels.size(); ++row) {
    double begin = row * plan.row_time;
    point(held_pwl, begin + (row ? step_time : 0.0), levels[row]);
    point(held_pwl, begin + plan.row_time, levels[row]);
    point(ramped_pwl, begin + (row ? step_time : 0.0), plan.low);
    point(ramped_pwl, begin + request.settle, plan.low);
    point(ramped_pwl, begin + plan.row_time, plan.high);
  }
  for (const auto& force : request.forced) {
    std::string value = format_number(force.volts);
    if (force.name == held) value = "pwl(" + held_pwl + ")";
    if (force.name == ramped) value = "pwl(" + ramped_pwl + ")";
    for (const auto& line : force_lines(force, value)) data.lists["forced"].push_back({{"line", line}});
  }

  // Samples of both currents at every grid point
  RunRequest run;
  auto& samples = data.lists["samples"];
  const std::vector<double>& across = request.grids[plan.ramped];
  for (size_t row = 0; row < levels.size(); ++row) {
    for (size_t column = 0; column < across.size(); ++column) {
      double time = sample_time(plan, request, row, across[column]);
      for (const auto& sampled : sampled_of(request)) {
        std::string name = sample_name(sampled.label, row, column);
        samples.push_back({{"name", name}, {"source", sampled.source}, {"time", format_number(time)}});
        run.measures.push_back(name);
      }
    }
  }
  double stop = levels.size() * plan.row_time;
  fields["stop"] = format_number(stop);
  fields["step"] = format_number(std::min(plan.ramp_time / (20.0 * across.size()), request.settle / 10.0));

  run.name = "CSM ramp " + request.title + " " + condition.name;
  run.deck = render_template(read_file(request.template_path), data, request.template_path);
  run.folder = std::filesystem::current_path().string();
  return run;
}

std::map<std::string, CsmTable> csm_ramp_currents(const CsmRampRequest& request, const RunResult& run) {
  RampPlan plan = plan_of(request);
  std::map<std::string, CsmTable> tables;
  for (const auto& sampled : sampled_of(request)) {
    CsmTable& table = tables[sampled.key];
    table.axes = request.axes;
    table.grids = request.grids;
    table.unit = "A";
    table.values.assign(request.grids[0].size() * request.grids[1].size(), 0.0);
    for (size_t row = 0; row < request.grids[plan.held].size(); ++row) {
      for (size_t column = 0; column < request.grids[plan.ramped].size(); ++column) {
        std::string name = sample_name(sampled.label, row, column);
        auto found = run.values.find(name);
        if (found == run.values.end()) throw RunError("run " + run.folder + " lacks " + name);
        size_t i0 = plan.ramped == 0 ? column : row;
        size_t i1 = plan.ramped == 0 ? row : column;
        table.values[i0 * request.grids[1].size() + i1] = found->second;
      }
    }
  }
  return tables;
}

CsmTable capacitance_column(const CsmTable& ramp_current, const CsmTable& dc_current, double rate) {
  if (!(rate > 0)) throw std::invalid_argument("a capacitance needs a positive ramp rate");
  auto same_grids = [](const std::vector<std::vector<double>>& a, const std::vector<std::vector<double>>& b) {
    if (a.size() != b.size()) return false;
    for (size_t axis = 0; axis < a.size(); ++axis) {
      if (a[axis].size() != b[axis].size()) return false;
      for (size_t k = 0; k < a[axis].size(); ++k)
        if (!(std::fabs(a[axis][k] - b[axis][k]) <= 1e-9 * (1.0 + std::fabs(a[axis][k])))) return false;
    }
    return true;
  };
  if (ramp_current.axes != dc_current.axes || !same_grids(ramp_current.grids, dc_current.grids) ||
      ramp_current.values.size() != dc_current.values.size())
    throw std::invalid_argument("ramp and DC currents lie on different grids");
  CsmTable column = ramp_current;
  column.unit = "F";
  for (size_t k = 0; k < column.values.size(); ++k) {
    double value = -(ramp_current.values[k] - dc_current.values[k]) / rate;
    if (!std::isfinite(value)) throw std::invalid_argument("a capacitance is not finite");
    column.values[k] = value;
  }
  return column;
}

}  // namespace cupring
