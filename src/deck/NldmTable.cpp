// ============================================================
// NldmTable.cpp  NLDM tables with between-point refinement
// ============================================================
#include "deck/NldmTable.h"

#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "spice/Table.h"

namespace cupring {

std::vector<CheckPoint> check_points(const std::vector<double>& slews, const std::vector<double>& loads) {
  std::vector<CheckPoint> checks;
  auto mid = [](double a, double b) { return 0.5 * (a + b); };
  for (size_t i = 0; i + 1 < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j)
      checks.push_back({{mid(slews[i], slews[i + 1]), loads[j]}, int(i), -1});
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j + 1 < loads.size(); ++j)
      checks.push_back({{slews[i], mid(loads[j], loads[j + 1])}, -1, int(j)});
  for (size_t i = 0; i + 1 < slews.size(); ++i)
    for (size_t j = 0; j + 1 < loads.size(); ++j)
      checks.push_back({{mid(slews[i], slews[i + 1]), mid(loads[j], loads[j + 1])}, int(i), int(j)});
  return checks;
}

std::vector<double> split_intervals(const std::vector<double>& grid, const std::vector<bool>& split) {
  std::vector<double> out;
  for (size_t i = 0; i < grid.size(); ++i) {
    out.push_back(grid[i]);
    if (i + 1 < grid.size() && i < split.size() && split[i])
      out.push_back(std::sqrt(grid[i] * grid[i + 1]));
  }
  return out;
}

NldmArc tables_from(const std::vector<double>& slews, const std::vector<double>& loads,
                    const std::vector<NldmPointResult>& results) {
  NldmArc arc;
  for (NldmTable* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
    table->index_1 = slews;
    table->index_2 = loads;
    table->values.assign(slews.size(), std::vector<double>(loads.size(), 0.0));
  }
  for (size_t i = 0; i < slews.size(); ++i) {
    for (size_t j = 0; j < loads.size(); ++j) {
      const NldmPointResult& r = results.at(i * loads.size() + j);
      arc.cell_rise.values[i][j] = r.cell_rise;
      arc.cell_fall.values[i][j] = r.cell_fall;
      arc.rise_transition.values[i][j] = r.rise_transition;
      arc.fall_transition.values[i][j] = r.fall_transition;
    }
  }
  return arc;
}

std::vector<CheckFigure> compare_checks(const NldmArc& tables, const std::vector<CheckPoint>& checks,
                                        const std::vector<NldmPointResult>& simulated,
                                        const RefineOptions& options, std::vector<bool>& split_slew,
                                        std::vector<bool>& split_load) {
  std::vector<CheckFigure> figures;
  std::vector<const CheckPoint*> centre_misses;
  for (size_t k = 0; k < checks.size(); ++k) {
    const CheckPoint& check = checks[k];
    const NldmPointResult& sim = simulated.at(k);
    std::pair<const char*, std::pair<const NldmTable*, double>> rows[] = {
        {"cell_rise", {&tables.cell_rise, sim.cell_rise}},
        {"cell_fall", {&tables.cell_fall, sim.cell_fall}},
        {"rise_transition", {&tables.rise_transition, sim.rise_transition}},
        {"fall_transition", {&tables.fall_transition, sim.fall_transition}}};
    bool missed = false;
    for (const auto& [name, entry] : rows) {
      CheckFigure figure;
      figure.table = name;
      figure.slew = check.point.slew;
      figure.load = check.point.load;
      figure.simulated = entry.second;
      figure.table_value = table_lookup(*entry.first, check.point.slew, check.point.load);
      figure.error_percent = 100.0 * (figure.table_value - figure.simulated) /
                             std::max(std::fabs(figure.simulated), 1e-30);
      figure.met = within_bound(figure.table_value, figure.simulated, options.percent, options.absolute);
      missed = missed || !figure.met;
      figures.push_back(figure);
    }
    if (!missed) continue;
    if (check.slew_interval >= 0 && check.load_interval >= 0) centre_misses.push_back(&check);
    else if (check.slew_interval >= 0) split_slew.at(check.slew_interval) = true;
    else split_load.at(check.load_interval) = true;
  }

  // A miss at a cell's centre splits only the axes its edges did not already
  // split, and both when neither did.
  for (const CheckPoint* check : centre_misses) {
    if (split_slew.at(check->slew_interval) || split_load.at(check->load_interval)) continue;
    split_slew.at(check->slew_interval) = true;
    split_load.at(check->load_interval) = true;
  }
  return figures;
}

std::vector<NldmPoint> grid_points(const std::vector<double>& slews, const std::vector<double>& loads) {
  std::vector<NldmPoint> grid;
  for (double slew : slews)
    for (double load : loads) grid.push_back({slew, load});
  return grid;
}

RunRequest grid_request(const NldmSetup& setup, const std::vector<double>& slews, const std::vector<double>& loads) {
  std::string tag = std::to_string(slews.size()) + "x" + std::to_string(loads.size());
  return nldm_request(setup, grid_points(slews, loads), "grid " + tag);
}

std::string when_of(const Arc& arc, const OperatingCondition& condition) {
  if (!arc.when.empty()) return arc.when;
  std::string when;
  for (const auto& tie : arc.ties) {
    const Rail* rail = condition.rail(tie.rail);
    if (!rail) throw InputError(arc.where, "no rail " + tie.rail + " in " + condition.name);
    when += (when.empty() ? "" : " & ") + std::string(rail->volts > 0.0 ? "" : "!") + tie.pin;
  }
  return when;
}

CheckFigure worst_figure(const std::vector<CheckFigure>& figures, const RefineOptions& options) {
  if (figures.empty()) throw std::invalid_argument("no check figures");

  // Ranked by the bound's own measure, so a miss always outranks a met point.
  const CheckFigure* worst = nullptr;
  double worst_ratio = -1.0;
  for (const auto& figure : figures) {
    double allowed = std::max(options.percent / 100.0 * std::fabs(figure.simulated), options.absolute);
    double ratio = std::fabs(figure.table_value - figure.simulated) / allowed;
    if (ratio > worst_ratio) {
      worst_ratio = ratio;
      worst = &figure;
    }
  }
  return *worst;
}

ArcCharacterisation characterise_arc(const NldmSetup& setup, Runner& runner,
                                     const RefineOptions& options, std::ostream& log) {
  const Cell& cell = *setup.cell;
  const Arc& arc = *setup.arc;
  std::vector<double> slews = setup.config->pin_type(cell.port(arc.from)->pin_type).slews;
  std::vector<double> loads = setup.config->pin_type(cell.port(arc.to)->pin_type).loads;
  if (slews.size() < 2) throw InputError(arc.where, "pin " + arc.from + " needs at least two slews");
  if (loads.size() < 2) throw InputError(arc.where, "pin " + arc.to + " needs at least two loads");

  ArcCharacterisation out;
  for (int round = 1;; ++round) {
    std::vector<NldmPoint> grid = grid_points(slews, loads);
    auto checks = check_points(slews, loads);
    std::vector<NldmPoint> check_list;
    for (const auto& check : checks) check_list.push_back(check.point);

    std::string tag = std::to_string(slews.size()) + "x" + std::to_string(loads.size());
    log << cell.name << " " << arc.from << "->" << arc.to << " round " << round << ": grid " << tag
        << ", " << checks.size() << " points between\n" << std::flush;
    auto runs = runner.run_all({grid_request(setup, slews, loads),
                                nldm_request(setup, check_list, "between " + tag)});
    auto grid_results = nldm_results(setup, grid, runs[0]);
    auto check_results = nldm_results(setup, check_list, runs[1]);

    NldmArc tables = tables_from(slews, loads, grid_results);
    std::vector<bool> split_slew(slews.size() - 1, false);
    std::vector<bool> split_load(loads.size() - 1, false);
    auto figures = compare_checks(tables, checks, check_results, options, split_slew, split_load);

    int misses = 0;
    for (const auto& figure : figures) misses += figure.met ? 0 : 1;
    CheckFigure worst = worst_figure(figures, options);
    log << "  " << misses << " of " << figures.size() << " between-point values miss; worst "
        << worst.table << " " << std::setprecision(3) << worst.error_percent << " % at slew "
        << worst.slew * 1e9 << " ns, load " << worst.load * 1e12 << " pF\n" << std::flush;

    out.arc = tables;
    out.rounds = round;
    out.worst = worst;
    if (misses == 0) break;
    if (round >= options.max_rounds) {
      std::ostringstream message;
      message << cell.name << " " << arc.from << "->" << arc.to << ": between-point error "
              << worst.error_percent << " % (" << worst.table << ") after " << round << " rounds";
      throw RunError(message.str());
    }
    slews = split_intervals(slews, split_slew);
    loads = split_intervals(loads, split_load);
  }
  out.arc.related_pin = arc.from;
  out.arc.pin = arc.to;
  out.arc.timing_sense = arc.sense;
  out.arc.when = when_of(arc, *setup.condition);
  return out;
}

}  // namespace cupring
