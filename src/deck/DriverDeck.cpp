// ============================================================
// DriverDeck.cpp  Active driver sizing and recording decks
// ============================================================
#include "deck/DriverDeck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "deck/Fixture.h"
#include "deck/Template.h"
#include "util/Text.h"
#include "waveform/Crossing.h"

namespace cupring {

namespace {

// The first deck: no capacitor, then a probe, each in a window sized for
// a slew of its own
constexpr double kProbeCap        = 100e-15;
constexpr double kFloorWindowSlew = 100e-12;
constexpr double kProbeWindowSlew = 1e-9;

// Capacitor and slew of every trial of one edge
std::vector<SlewTrial> trials_of(const std::map<double, DriverEdge>& edges) {
  std::vector<SlewTrial> trials;
  for (const auto& [cap, edge] : edges) trials.push_back({cap, edge.slew});
  return trials;
}

}  // namespace

DriverPlan::DriverPlan(DriverSetup setup) : setup_(std::move(setup)) {
  const Cell& cell = *setup_.cell;
  const Arc& arc = *setup_.arc;
  const OperatingCondition& condition = *setup_.condition;
  type_ = setup_.config->pin_type(cell.port(arc.from)->pin_type, condition.name);
  if (type_.driver_mode != "active" && type_.driver_mode != "active_waveform")
    throw std::logic_error("pin type " + type_.name + " has no active driver");
  driver_ = &setup_.config->driver(type_.driver);
  low_ = rail_volts(condition, type_.logic_low_name);
  high_ = rail_volts(condition, type_.logic_high_name);
  std::string what = "pin type " + type_.name + " on " + cell.name + " " + arc.from + " at " + condition.name;
  try {
    check_driver_swing(high_ - low_, setup_.driver_volts, what + " (driver " + driver_->name + ")");
  } catch (const std::runtime_error& error) {
    throw InputError(type_.where, error.what());
  }
  std::vector<double> loads = setup_.config->pin_type(cell.port(arc.to)->pin_type, condition.name).loads;
  if (loads.empty()) throw InputError(arc.where, "pin " + arc.to + " has no load");
  load_ = loads.front();
}

DriverWindow DriverPlan::window(double target) const {
  double derate = setup_.header->slew_derate_from_library;
  DriverWindow window;
  window.start = 50e-12;
  window.rise_ramp = pwl_ramp_time(type_.driver_rise_time, derate, type_.logic_low_threshold, type_.logic_high_threshold);
  window.fall_ramp = pwl_ramp_time(type_.driver_fall_time, derate, type_.logic_low_threshold, type_.logic_high_threshold);
  window.half = std::max(window.rise_ramp, window.fall_ramp) + 0.5e-9 + 6.0 * target;
  window.step = std::clamp(target / 50.0, 0.05e-12, 20e-12);
  return window;
}

std::vector<double> DriverPlan::input_pulse(bool rising, double target, double start, double hold,
                                           double period) const {
  DriverWindow w = window(target);
  double ramp = rising ? w.rise_ramp : w.fall_ramp;
  double back = rising ? w.fall_ramp : w.rise_ramp;
  return {rising ? low_ : high_, rising ? high_ : low_, start, ramp, back, hold - ramp, period};
}

std::string DriverPlan::instance_nodes(const std::string& in, const std::string& out, const std::string& high,
                                       const std::string& low) const {
  std::string nodes;
  for (const auto& port : driver_->ports) {
    std::string node;
    if (port == driver_->input) node = in;
    else if (port == driver_->output) node = out;
    else if (std::count(driver_->supplies.begin(), driver_->supplies.end(), port)) node = high;
    else node = low;
    nodes += (nodes.empty() ? "" : " ") + node;
  }
  return nodes;
}

RunRequest DriverPlan::deck(const std::string& label, const std::vector<DriverTrial>& trials, bool recording,
                            double sample_from, double sample_to) const {
  const Cell& cell = *setup_.cell;
  const Arc& arc = *setup_.arc;
  const OperatingCondition& condition = *setup_.condition;
  auto level = [&](double fraction) { return format_number(low_ + fraction * (high_ - low_)); };

  TemplateData data;
  auto& fields = data.fields;
  fields["driver"] = driver_->name;
  fields["cell"] = cell.name;
  fields["pin"] = arc.from;
  fields["corner"] = condition.name;
  fields["label"] = label;
  circuit_fields(fields, cell, condition);
  data.lists["driver_netlists"] = {};
  if (driver_->netlist != cell.netlist_path) data.lists["driver_netlists"].push_back({{"path", driver_->netlist}});
  Fixture fixture = fixture_of(cell, condition, arc.ties);
  data.lists["sources"] = fixture.sources;
  fields["nodes"] = fixture.nodes;
  fields["from_node"] = node_of(arc.from);
  fields["to_node"] = node_of(arc.to);
  fields["load"] = format_number(load_);
  fields["input_low"] = format_number(low_);
  fields["input_high"] = format_number(high_);
  fields["driver_nodes"] = instance_nodes("drv_in", node_of(arc.from), "drv_high", "drv_low");

  // One edge a transient, from the level it leaves
  RunRequest request;
  request.name = driver_->name + " on " + cell.name + " " + arc.from + " " + condition.name + " " + label;
  auto transient = [&](const DriverTrial& trial, Fields& entry) {
    DriverWindow w = window(trial.target);
    entry["edge"] = trial.rising ? "rise" : "fall";
    entry["cap"] = format_number(trial.cap);
    std::string pulse;
    for (double value : input_pulse(trial.rising, trial.target, w.start, 4.0 * w.half, 8.0 * w.half))
      pulse += (pulse.empty() ? "" : " ") + format_number(value);
    entry["pulse"] = pulse;
    entry["step"] = format_number(w.step);
    entry["stop"] = format_number(w.start + w.half);
    double low_threshold = type_.logic_low_threshold, high_threshold = type_.logic_high_threshold;
    entry["first_level"] = level(trial.rising ? low_threshold : high_threshold);
    entry["second_level"] = level(trial.rising ? high_threshold : low_threshold);
    entry["near_start"] = level(trial.rising ? kRecordingEnds : 1.0 - kRecordingEnds);
    entry["near_end"] = level(trial.rising ? 1.0 - kRecordingEnds : kRecordingEnds);
  };
  auto& trial_list = data.lists["trials"];
  auto& recordings = data.lists["recordings"];
  auto& samples = data.lists["samples"];
  if (!recording) {
    for (size_t k = 0; k < trials.size(); ++k) {
      Fields entry{{"index", std::to_string(k)}};
      transient(trials[k], entry);
      trial_list.push_back(entry);
      for (const char* name : {"slew", "begin", "end"})
        request.measures.push_back(std::string(name) + "_" + std::to_string(k));
    }
  } else {
    Fields entry;
    transient(trials.front(), entry);
    recordings.push_back(entry);
    for (int n = 0; n < kRecordingSamples; ++n) {
      double time = sample_from + (sample_to - sample_from) * n / (kRecordingSamples - 1);
      samples.push_back({{"index", std::to_string(n)}, {"time", format_number(time)}});
      request.measures.push_back("sample_" + std::to_string(n));
    }
  }
  request.deck = render_template(read_file(setup_.template_path), data, setup_.template_path);
  request.folder = std::filesystem::current_path().string();
  return request;
}

std::string DriverPlan::what() const {
  return driver_->name + " on " + setup_.cell->name + " " + setup_.arc->from + " at " + setup_.condition->name;
}

void DriverPlan::measure_floor(Runner& runner, std::ostream& log) {
  if (!rise_edges_.empty()) return;
  run_trials("floor",
             {{0.0, kFloorWindowSlew, true}, {0.0, kFloorWindowSlew, false}, {kProbeCap, kProbeWindowSlew, true},
              {kProbeCap, kProbeWindowSlew, false}},
             runner);
  floor_rise_ = rise_edges_.at(0.0).slew;
  floor_fall_ = fall_edges_.at(0.0).slew;
  log << "  " << what() << ": floor " << picoseconds(floor_rise_) << " rise, " << picoseconds(floor_fall_) << " fall\n"
      << std::flush;
}

void DriverPlan::run_trials(const std::string& label, const std::vector<DriverTrial>& trials, Runner& runner) {
  double derate = setup_.header->slew_derate_from_library;
  RunResult run = runner.run_all({deck(label, trials, false, 0, 0)}).front();
  for (size_t k = 0; k < trials.size(); ++k) {
    auto value = [&](const std::string& name) {
      auto found = run.values.find(name + "_" + std::to_string(k));
      if (found == run.values.end()) throw RunError("run " + run.folder + " lacks " + name + "_" + std::to_string(k));
      return found->second;
    };
    const DriverTrial& trial = trials[k];
    DriverEdge edge{trial.cap, value("slew") / derate, value("end") - window(trial.target).start, value("begin"),
                    value("end"), trial.target, {}};
    if (!(edge.slew > 0) || !(edge.end > edge.begin))
      throw RunError(what() + ": run " + run.folder + " trial " + std::to_string(k) + " has an edge out of order");
    (trial.rising ? rise_edges_ : fall_edges_)[trial.cap] = edge;
  }
}

void DriverPlan::size(const std::vector<double>& slews, Runner& runner, std::ostream& log) {
  const std::string what = this->what();
  measure_floor(runner, log);
  try {
    check_floor(slews, floor_rise_, floor_fall_, "pin type " + type_.name + " with " + what);
  } catch (const std::runtime_error& error) {
    throw InputError(type_.where, error.what());
  }

  // Rounds until every edge of every slew is sized
  for (int round = 1;; ++round) {
    std::vector<DriverTrial> trials;
    for (double slew : slews) {
      for (bool rising : {true, false}) {
        std::vector<SlewTrial> tried = trials_of(rising ? rise_edges_ : fall_edges_);
        if (sized_trial(tried, slew)) continue;
        trials.push_back({next_cap(tried, slew), slew, rising});
      }
    }
    if (trials.empty()) break;
    if (round > kSizingRounds) {
      std::ostringstream message;
      message << what << ": " << trials.size() << " edges not within " << kSizingShare * 100.0
              << " % of their slew after " << kSizingRounds << " sizing decks";
      throw RunError(message.str());
    }
    log << "  " << what << ": sizing deck " << round << ", " << trials.size() << " trials\n" << std::flush;
    run_trials("sizing " + std::to_string(round), trials, runner);
  }
  for (double slew : slews) {
    DriverSlew entry;
    entry.slew = slew;
    std::vector<SlewTrial> rises = trials_of(rise_edges_), falls = trials_of(fall_edges_);
    entry.rise = rise_edges_.at(sized_trial(rises, slew)->cap);
    entry.fall = fall_edges_.at(sized_trial(falls, slew)->cap);
    slews_[slew] = entry;
  }
}

std::pair<double, double> DriverPlan::recording_span(const DriverEdge& edge) const {
  double span = edge.end - edge.begin;
  return {std::max(edge.begin - 0.25 * span, window(edge.target).start), edge.end + 0.5 * span};
}

void DriverPlan::record(const std::vector<double>& slews, Runner& runner, std::ostream& log) {
  double derate = setup_.header->slew_derate_from_library;

  // Each recording keeps the span its deck samples
  struct Owner {
    double slew;
    bool rising;
    double from;
    double to;
  };
  std::vector<RunRequest> requests;
  std::vector<Owner> owners;
  for (double slew : slews) {
    for (bool rising : {true, false}) {
      const DriverEdge& edge = rising ? slews_.at(slew).rise : slews_.at(slew).fall;
      auto [from, to] = recording_span(edge);
      requests.push_back(deck("recording " + format_number(slew) + (rising ? " rise" : " fall"),
                              {{edge.cap, edge.target, rising}}, true, from, to));
      owners.push_back({slew, rising, from, to});
    }
  }
  log << "  " << driver_->name << " on " << setup_.arc->from << ": " << requests.size() << " recordings\n" << std::flush;
  auto runs = runner.run_all(requests);
  for (size_t i = 0; i < runs.size(); ++i) {
    const Owner& owner = owners[i];
    DriverEdge& edge = owner.rising ? slews_.at(owner.slew).rise : slews_.at(owner.slew).fall;
    std::string what = "recording of the " + std::string(owner.rising ? "rise" : "fall") + " at slew " +
                       format_number(owner.slew) + " s (run " + runs[i].folder + ")";
    std::vector<double> times, values;
    for (int n = 0; n < kRecordingSamples; ++n) {
      auto found = runs[i].values.find("sample_" + std::to_string(n));
      if (found == runs[i].values.end()) throw RunError(what + " lacks sample_" + std::to_string(n));
      times.push_back(owner.from + (owner.to - owner.from) * n / (kRecordingSamples - 1));
      values.push_back(found->second);
    }

    // Edge ends at its levels, then its slew by the shared crossing rule
    double swing = high_ - low_;
    try {
      check_recording_ends(values, low_, high_, owner.rising, what);
      double measured = measured_slew(times, values, low_, high_, type_.logic_low_threshold,
                                      type_.logic_high_threshold, derate, owner.rising);
      check_replay_slew(measured, owner.slew, what);
    } catch (const std::runtime_error& error) {
      throw RunError(error.what());
    }
    edge.recording.times.clear();
    edge.recording.levels.clear();
    for (size_t n = 0; n < times.size(); ++n) {
      edge.recording.times.push_back(times[n] - times.front());
      edge.recording.levels.push_back((values[n] - low_) / swing);
    }
  }
}

void DriverPlan::cover(const std::vector<double>& slews, Runner& runner, std::ostream& log) {
  std::vector<double> missing;
  for (double slew : slews) {
    bool known = false;
    for (const auto& [listed, entry] : slews_) known = known || std::fabs(listed - slew) <= 1e-9 * slew;
    if (!known && std::find(missing.begin(), missing.end(), slew) == missing.end()) missing.push_back(slew);
  }
  if (missing.empty()) return;
  size(missing, runner, log);
  if (records()) record(missing, runner, log);
}

const DriverSlew& DriverPlan::at(double slew) const {
  for (const auto& [listed, entry] : slews_)
    if (std::fabs(listed - slew) <= 1e-9 * slew) return entry;
  throw std::logic_error("the driver of pin type " + type_.name + " was not sized for slew " + format_number(slew));
}

}  // namespace cupring
