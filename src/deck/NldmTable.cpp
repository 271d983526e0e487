// ============================================================
// NldmTable.cpp  NLDM tables with between-point refinement
// ============================================================
#include "deck/NldmTable.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "deck/ChordError.h"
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

NldmArc indexed_with_pin(const NldmArc& arc, double pin_capacitance) {
  if (!(pin_capacitance >= 0.0)) throw std::invalid_argument("pin capacitance must not be negative");
  NldmArc written = arc;
  for (NldmTable* table : {&written.cell_rise, &written.cell_fall, &written.rise_transition, &written.fall_transition})
    for (double& load : table->index_2) load += pin_capacitance;
  return written;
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

std::vector<std::pair<std::string, bool>> when_levels(const Cell& cell, const Arc& arc,
                                                      const OperatingCondition& condition) {
  auto high = [&](const std::string& rail_name) {
    const Rail* rail = condition.rail(rail_name);
    if (!rail) throw InputError(arc.where, "no rail " + rail_name + " in " + condition.name);
    return rail->volts > 0.0;
  };
  std::vector<std::pair<std::string, bool>> levels;
  if (arc.when_pins.empty()) {
    for (const auto& tie : arc.ties) levels.push_back({tie.pin, high(tie.rail)});
    return levels;
  }
  for (const auto& pin : arc.when_pins) {
    const PinTie* held = nullptr;
    for (const auto& tie : arc.ties)
      if (tie.pin == pin) held = &tie;
    const Port* port = cell.port(pin);
    if (held) levels.push_back({pin, high(held->rail)});
    else if (port && port->kind == PortClass::Tie) levels.push_back({pin, high(port->rail)});
    else throw InputError(arc.where, "when pin " + pin + " is neither held by the arc nor tied");
  }
  return levels;
}

std::string when_of(const Cell& cell, const Arc& arc, const OperatingCondition& condition) {
  std::string when;
  for (const auto& [pin, high] : when_levels(cell, arc, condition))
    when += (when.empty() ? "" : " & ") + std::string(high ? "" : "!") + pin;
  return when;
}

std::string sdf_cond_of(const Cell& cell, const Arc& arc, const OperatingCondition& condition) {
  std::string cond;
  for (const auto& [pin, high] : when_levels(cell, arc, condition))
    cond += (cond.empty() ? "" : " & ") + pin + (high ? "==1'b1" : "==1'b0");
  return cond;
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

// ------------------------------------------------------------
// Chord points
// ------------------------------------------------------------
namespace {

using Field = double NldmPointResult::*;

struct TableField {
  const NldmTable NldmArc::*table;
  Field field;
};

const TableField kTableFields[] = {{&NldmArc::cell_rise, &NldmPointResult::cell_rise},
                                   {&NldmArc::cell_fall, &NldmPointResult::cell_fall},
                                   {&NldmArc::rise_transition, &NldmPointResult::rise_transition},
                                   {&NldmArc::fall_transition, &NldmPointResult::fall_transition}};

size_t index_of(const std::vector<double>& grid, double value) {
  for (size_t i = 0; i < grid.size(); ++i)
    if (grid[i] == value) return i;
  throw std::invalid_argument("check point off its grid line");
}

// Most critical estimate of one interval, over the tables and the lines given
struct Critical {
  double at = 0.0;
  double ratio = -1.0;
};

}  // namespace

std::vector<CheckPoint> chord_points(const NldmArc& tables, const std::vector<CheckPoint>& middles,
                                     const std::vector<NldmPointResult>& simulated, const RefineOptions& options) {
  const std::vector<double>& slews = tables.cell_rise.index_1;
  const std::vector<double>& loads = tables.cell_rise.index_2;
  if (simulated.size() != middles.size()) throw std::invalid_argument("one result per middle");
  size_t ns = slews.size(), nl = loads.size();

  // Middles per line: along slew at each load, along load at each slew
  std::vector<std::vector<const NldmPointResult*>> along_slew(nl, std::vector<const NldmPointResult*>(ns - 1));
  std::vector<std::vector<const NldmPointResult*>> along_load(ns, std::vector<const NldmPointResult*>(nl - 1));
  for (size_t k = 0; k < middles.size(); ++k) {
    const CheckPoint& check = middles[k];
    if (check.slew_interval >= 0 && check.load_interval < 0)
      along_slew[index_of(loads, check.point.load)][check.slew_interval] = &simulated[k];
    else if (check.load_interval >= 0 && check.slew_interval < 0)
      along_load[index_of(slews, check.point.slew)][check.load_interval] = &simulated[k];
  }
  for (const auto& line : along_slew)
    for (const auto* result : line)
      if (!result) throw std::invalid_argument("a middle along slew is missing");
  for (const auto& line : along_load)
    for (const auto* result : line)
      if (!result) throw std::invalid_argument("a middle along load is missing");

  // Estimates per interval, line and table
  auto ratio_of = [&](const ChordEstimate& estimate, double chord) {
    double value = chord + estimate.deviation;
    return std::fabs(estimate.deviation) / std::max(options.percent / 100.0 * std::fabs(value), options.absolute);
  };
  // slew_estimates[j][i]: interval i along the slew axis at load j, one per table
  std::vector<std::vector<std::vector<Critical>>> slew_estimates(nl, std::vector<std::vector<Critical>>(ns - 1));
  std::vector<std::vector<std::vector<Critical>>> load_estimates(ns, std::vector<std::vector<Critical>>(nl - 1));
  for (const TableField& entry : kTableFields) {
    const NldmTable& table = tables.*entry.table;
    for (size_t j = 0; j < nl; ++j) {
      std::vector<double> values(ns), mids(ns - 1);
      for (size_t i = 0; i < ns; ++i) values[i] = table.values.at(i).at(j);
      for (size_t i = 0; i + 1 < ns; ++i) mids[i] = along_slew[j][i]->*entry.field;
      for (size_t i = 0; i + 1 < ns; ++i) {
        ChordEstimate estimate = chord_estimate(slews, values, mids, i);
        double u = (estimate.at - slews[i]) / (slews[i + 1] - slews[i]);
        slew_estimates[j][i].push_back({estimate.at, ratio_of(estimate, values[i] + u * (values[i + 1] - values[i]))});
      }
    }
    for (size_t i = 0; i < ns; ++i) {
      std::vector<double> values(nl), mids(nl - 1);
      for (size_t j = 0; j < nl; ++j) values[j] = table.values.at(i).at(j);
      for (size_t j = 0; j + 1 < nl; ++j) mids[j] = along_load[i][j]->*entry.field;
      for (size_t j = 0; j + 1 < nl; ++j) {
        ChordEstimate estimate = chord_estimate(loads, values, mids, j);
        double u = (estimate.at - loads[j]) / (loads[j + 1] - loads[j]);
        load_estimates[i][j].push_back({estimate.at, ratio_of(estimate, values[j] + u * (values[j + 1] - values[j]))});
      }
    }
  }

  auto near = [](double a, double b, double width, double share) { return std::fabs(a - b) <= share * width; };
  auto most = [](const std::vector<Critical>& list) {
    Critical best;
    for (const Critical& c : list)
      if (c.ratio > best.ratio) best = c;
    return best;
  };

  // Points on the grid lines: the most critical table's location, and any
  // other table's that comes within half the bound somewhere else.
  std::vector<CheckPoint> points;
  auto line_points = [&](const std::vector<Critical>& list, double low, double high, auto make) {
    double middle = 0.5 * (low + high), width = high - low;
    std::vector<double> taken = {middle};
    Critical best = most(list);
    std::vector<Critical> order = {best};
    for (const Critical& c : list)
      if (c.ratio >= 0.5) order.push_back(c);
    for (const Critical& c : order) {
      bool seen = false;
      for (double at : taken) seen = seen || near(c.at, at, width, c.at == best.at ? 1.0 / 16 : 1.0 / 8);
      if (seen) continue;
      taken.push_back(c.at);
      points.push_back(make(c.at));
    }
  };
  for (size_t j = 0; j < nl; ++j)
    for (size_t i = 0; i + 1 < ns; ++i)
      line_points(slew_estimates[j][i], slews[i], slews[i + 1], [&](double at) {
        return CheckPoint{{at, loads[j]}, int(i), -1};
      });
  for (size_t i = 0; i < ns; ++i)
    for (size_t j = 0; j + 1 < nl; ++j)
      line_points(load_estimates[i][j], loads[j], loads[j + 1], [&](double at) {
        return CheckPoint{{slews[i], at}, -1, int(j)};
      });

  // Cells: the most critical location of each axis on the cell's own edges
  for (size_t i = 0; i + 1 < ns; ++i)
    for (size_t j = 0; j + 1 < nl; ++j) {
      std::vector<Critical> along_x = slew_estimates[j][i], along_y = load_estimates[i][j];
      along_x.insert(along_x.end(), slew_estimates[j + 1][i].begin(), slew_estimates[j + 1][i].end());
      along_y.insert(along_y.end(), load_estimates[i + 1][j].begin(), load_estimates[i + 1][j].end());
      double x = most(along_x).at, y = most(along_y).at;
      double mid_x = 0.5 * (slews[i] + slews[i + 1]), mid_y = 0.5 * (loads[j] + loads[j + 1]);
      bool x_middle = near(x, mid_x, slews[i + 1] - slews[i], 1.0 / 16);
      bool y_middle = near(y, mid_y, loads[j + 1] - loads[j], 1.0 / 16);
      if (x_middle && y_middle) continue;
      points.push_back({{x_middle ? mid_x : x, y_middle ? mid_y : y}, int(i), int(j)});
    }
  return points;
}

// ------------------------------------------------------------
// Decks of a round
// ------------------------------------------------------------
Dealt deal_sets(const std::vector<PointSet>& sets, size_t jobs) {
  Dealt dealt;
  for (size_t k = 0; k < sets.size(); ++k) {
    size_t parts = sets.size() == 1 ? std::max<size_t>(1, std::min(jobs, sets[k].points.size() / 2)) : 1;
    for (size_t part = 0; part < parts; ++part) {
      PointSet deck{sets[k].label, {}};
      if (parts > 1) deck.label += ", part " + std::to_string(part + 1) + " of " + std::to_string(parts);
      for (size_t i = part; i < sets[k].points.size(); i += parts) deck.points.push_back(sets[k].points[i]);
      dealt.decks.push_back(deck);
      dealt.owner.push_back(k);
      dealt.parts.push_back(parts);
    }
  }
  return dealt;
}

std::vector<std::vector<NldmPointResult>> gather_sets(const std::vector<PointSet>& sets, const Dealt& dealt,
                                                      const std::vector<std::vector<NldmPointResult>>& decks) {
  if (decks.size() != dealt.decks.size()) throw RunError("a dealt deck came back without results");
  std::vector<std::vector<NldmPointResult>> results(sets.size());
  for (size_t k = 0; k < sets.size(); ++k) results[k].resize(sets[k].points.size());
  std::vector<size_t> seen(sets.size(), 0);
  for (size_t d = 0; d < decks.size(); ++d) {
    size_t k = dealt.owner[d], part = seen[k]++;
    if (decks[d].size() != dealt.decks[d].points.size()) throw RunError(dealt.decks[d].label + " came back short");
    for (size_t i = 0; i < decks[d].size(); ++i) results[k][part + i * dealt.parts[d]] = decks[d][i];
  }
  return results;
}

// ------------------------------------------------------------
// Refinement
// ------------------------------------------------------------
RefineResult refine_tables(std::vector<double> slews, std::vector<double> loads, const Simulate& simulate,
                           const Judge& judge, const RefineOptions& options, const std::string& name,
                           std::ostream& log, const KnownPoints& given) {
  if (slews.size() < 2) throw std::invalid_argument(name + ": needs at least two slews");
  if (loads.size() < 2) throw std::invalid_argument(name + ": needs at least two loads");

  // Every point runs once; a later round takes what an earlier one ran.
  std::map<std::pair<double, double>, NldmPointResult> known;
  for (const auto& [point, result] : given) known[{point.slew, point.load}] = result;
  auto resolve = [&](const std::vector<PointSet>& sets) {
    std::vector<PointSet> fresh;
    std::set<std::pair<double, double>> asked;
    for (const auto& set : sets) {
      PointSet part{set.label, {}};
      for (const auto& p : set.points)
        if (!known.count({p.slew, p.load}) && asked.insert({p.slew, p.load}).second) part.points.push_back(p);
      if (part.points.size() < set.points.size()) part.label += ", " + std::to_string(part.points.size()) + " new";
      if (!part.points.empty()) fresh.push_back(part);
    }
    if (!fresh.empty()) {
      auto results = simulate(fresh);
      if (results.size() != fresh.size()) throw RunError(name + ": a point set came back without results");
      for (size_t k = 0; k < fresh.size(); ++k) {
        if (results[k].size() != fresh[k].points.size()) throw RunError(name + ": " + fresh[k].label + " is short");
        for (size_t i = 0; i < results[k].size(); ++i)
          known[{fresh[k].points[i].slew, fresh[k].points[i].load}] = results[k][i];
      }
    }
    std::vector<std::vector<NldmPointResult>> out;
    for (const auto& set : sets) {
      out.emplace_back();
      for (const auto& p : set.points) out.back().push_back(known.at({p.slew, p.load}));
    }
    return out;
  };

  RefineResult out;
  for (int round = 1;; ++round) {
    std::string tag = std::to_string(slews.size()) + "x" + std::to_string(loads.size());
    std::vector<NldmPoint> grid = grid_points(slews, loads);
    auto middles = check_points(slews, loads);
    std::vector<NldmPoint> middle_list;
    for (const auto& check : middles) middle_list.push_back(check.point);

    // Grid, and its middles beside it unless a verdict comes first
    log << name << " round " << round << ": grid " << tag << ", " << middles.size() << " middles\n" << std::flush;
    std::vector<NldmPointResult> grid_results, middle_results;
    if (judge) {
      grid_results = resolve({{"grid " + tag, grid}})[0];
    } else {
      auto both = resolve({{"grid " + tag, grid}, {"between " + tag, middle_list}});
      grid_results = both[0];
      middle_results = both[1];
    }
    NldmArc tables = tables_from(slews, loads, grid_results);
    out.arc = tables;
    out.rounds = round;
    if (judge && !judge(tables)) {
      out.stopped = true;
      log << "  stopped by its verdict on the " << tag << " table\n" << std::flush;
      return out;
    }
    if (judge) middle_results = resolve({{"between " + tag, middle_list}})[0];

    // Middles first; where they all pass, the points where each chord is
    // estimated to stray furthest. A round whose middles miss is split at
    // once, and its chords are judged in the next round.
    std::vector<CheckPoint> checks = middles;
    std::vector<NldmPointResult> check_results = middle_results;
    std::vector<bool> split_slew(slews.size() - 1, false);
    std::vector<bool> split_load(loads.size() - 1, false);
    auto figures = compare_checks(tables, checks, check_results, options, split_slew, split_load);
    auto misses_of = [](const std::vector<CheckFigure>& list) {
      int count = 0;
      for (const auto& figure : list) count += figure.met ? 0 : 1;
      return count;
    };
    if (misses_of(figures) == 0) {
      auto chords = chord_points(tables, middles, middle_results, options);
      if (!chords.empty()) {
        std::vector<NldmPoint> chord_list;
        for (const auto& check : chords) chord_list.push_back(check.point);
        log << "  middles pass; " << chords.size() << " chord points\n" << std::flush;
        auto chord_results = resolve({{"chord " + tag, chord_list}})[0];
        checks.insert(checks.end(), chords.begin(), chords.end());
        check_results.insert(check_results.end(), chord_results.begin(), chord_results.end());
        figures = compare_checks(tables, checks, check_results, options, split_slew, split_load);
      }
    }

    int misses = misses_of(figures);
    out.worst = worst_figure(figures, options);
    out.points_between = checks.size();
    out.checked_round = round;
    log << "  " << misses << " of " << figures.size() << " between-point values miss; worst " << out.worst.table
        << " " << std::setprecision(3) << out.worst.error_percent << " % at slew " << out.worst.slew * 1e9
        << " ns, load " << out.worst.load * 1e12 << " pF\n" << std::flush;
    if (misses == 0) return out;
    if (round >= options.max_rounds) {
      std::ostringstream message;
      message << name << ": between-point error " << out.worst.error_percent << " % (" << out.worst.table
              << ") after " << round << " rounds";
      throw RunError(message.str());
    }
    slews = split_intervals(slews, split_slew);
    loads = split_intervals(loads, split_load);
  }
}

RefineResult characterise_arc(const NldmSetup& setup, Runner& runner, const RefineOptions& options,
                              const Judge& judge, std::ostream& log, const KnownPoints& known) {
  const Cell& cell = *setup.cell;
  const Arc& arc = *setup.arc;
  const std::string& corner = setup.condition->name;
  std::vector<double> slews = setup.config->pin_type(cell.port(arc.from)->pin_type, corner).slews;
  std::vector<double> loads = setup.config->pin_type(cell.port(arc.to)->pin_type, corner).loads;
  if (slews.size() < 2) throw InputError(arc.where, "pin " + arc.from + " needs at least two slews");
  if (loads.size() < 2) throw InputError(arc.where, "pin " + arc.to + " needs at least two loads");

  // Rounds read timing only, so their decks take the shorter window
  NldmSetup timing = setup;
  timing.timing_only = true;
  Simulate simulate = [&](const std::vector<PointSet>& sets) {
    // An active driver is sized at every slew a round adds
    if (setup.driver) {
      std::vector<double> asked;
      for (const auto& set : sets)
        for (const auto& point : set.points) asked.push_back(point.slew);
      setup.driver->cover(asked, runner, log);
    }
    Dealt dealt = deal_sets(sets, size_t(runner.jobs()));
    std::vector<RunRequest> requests;
    for (const auto& deck : dealt.decks) requests.push_back(nldm_request(timing, deck.points, deck.label));
    auto runs = runner.run_all(requests);
    std::vector<std::vector<NldmPointResult>> values;
    for (size_t d = 0; d < dealt.decks.size(); ++d) values.push_back(nldm_results(timing, dealt.decks[d].points, runs.at(d)));
    return gather_sets(sets, dealt, values);
  };
  RefineResult out = refine_tables(slews, loads, simulate, judge, options,
                                   cell.name + " " + arc.from + "->" + arc.to, log, known);
  out.arc.related_pin = arc.from;
  out.arc.pin = arc.to;
  out.arc.timing_sense = arc.sense;
  out.arc.when = when_of(cell, arc, *setup.condition);
  out.arc.sdf_cond = sdf_cond_of(cell, arc, *setup.condition);
  return out;
}

}  // namespace cupring
