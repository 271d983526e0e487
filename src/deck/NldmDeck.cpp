// ============================================================
// NldmDeck.cpp  NLDM transient decks and their measures
// ============================================================
#include "deck/NldmDeck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

#include "deck/EdgeCharge.h"
#include "deck/Fixture.h"
#include "deck/Template.h"
#include "util/Text.h"
#include "waveform/Driver.h"

namespace cupring {

namespace {

bool is_active(const PinType& type) {
  return type.driver_mode == "active" || type.driver_mode == "active_waveform";
}

// Rise and fall of the input at one slew, in seconds and swing fractions;
// for the active driver, only the span of each edge on the pin
struct InputEdges {
  EdgeShape rise;
  EdgeShape fall;
};

InputEdges input_edges(const NldmSetup& setup, const PinType& input, double slew) {
  double derate = setup.header->slew_derate_from_library;
  double low = input.logic_low_threshold;
  double high = input.logic_high_threshold;
  if (input.driver_mode == "pwl") {
    double ramp = pwl_ramp_time(slew, derate, low, high);
    return {{{0.0, ramp}, {0.0, 1.0}}, {{0.0, ramp}, {1.0, 0.0}}};
  }
  if (is_active(input)) {
    if (!setup.driver) throw std::logic_error("pin type " + input.name + " has no sized driver");
    const DriverSlew& sized = setup.driver->at(slew);
    if (input.driver_mode == "active_waveform") return {sized.rise.recording, sized.fall.recording};
    // The pin's edge spans twice its time from the driver's input ramp to
    // 99 % of the swing, so the driver's tail settles in the window.
    return {{{0.0, 2.0 * sized.rise.settle}, {0.0, 1.0}}, {{0.0, 2.0 * sized.fall.settle}, {1.0, 0.0}}};
  }
  auto list = [&](const std::vector<double>& custom, const std::map<double, std::vector<double>>& perslew) {
    if (input.driver_mode == "custom") return custom;
    if (const auto* pairs = perslew_list(perslew, slew)) return *pairs;
    throw InputError(input.where, "pin type " + input.name + " has no custom_perslew list for slew " +
                                      format_number(slew));
  };
  InputEdges edges;
  edges.rise = scaled_edge(edge_shape(list(input.driver_pwl_rise, input.perslew_rise), true, "driver_pwl_rise"),
                           true, slew, derate, low, high);
  edges.fall = scaled_edge(edge_shape(list(input.driver_pwl_fall, input.perslew_fall), false, "driver_pwl_fall"),
                           false, slew, derate, low, high);
  return edges;
}

// Timing of one point
struct Window {
  InputEdges edges;
  double ramp;  // the longer edge
  double start;
  double half;
  double step;
  PulseWindows windows;  // charge windows of the rise and the fall
};

// Settling time after an edge, from the cell's window settings. A window
// too short for the output fails its delay or slew measure, and one too
// short for the input current fails the settled check of its charge. The
// input ramp's corners are breakpoints, so the step follows the output
// edge, at most the ramp, never below the cell's fastest edge.
Window window_of(const NldmSetup& setup, const PinType& input, const NldmPoint& point) {
  const Cell& cell = *setup.cell;
  Window window;
  window.edges = input_edges(setup, input, point.slew);
  window.ramp = std::max(window.edges.rise.times.back(), window.edges.fall.times.back());
  double tau = cell.drive_resistance * point.load;
  window.start = 50e-12;
  double intrinsic = setup.timing_only ? cell.intrinsic_delay : std::max(cell.intrinsic_delay, cell.charge_delay);
  window.half = window.ramp + intrinsic + 12.0 * tau;
  double edge = std::min(std::max(window.ramp, cell.fastest_edge), 1.4 * tau + cell.fastest_edge);
  window.step = std::clamp(edge / 40.0, 0.05e-12, 20e-12);
  window.windows = pulse_windows(window.start, window.ramp, window.ramp, window.half - window.ramp);
  return window;
}

struct Levels {
  double low;
  double high;
  double at(double fraction) const { return low + fraction * (high - low); }
};

Levels levels_of(const OperatingCondition& condition, const PinType& type) {
  return {rail_volts(condition, type.logic_low_name), rail_volts(condition, type.logic_high_name)};
}

}  // namespace

RunRequest nldm_request(const NldmSetup& setup, const std::vector<NldmPoint>& points,
                        const std::string& label) {
  const Cell& cell = *setup.cell;
  const Arc& arc = *setup.arc;
  const OperatingCondition& condition = *setup.condition;
  PinType input = setup.config->pin_type(cell.port(arc.from)->pin_type, condition.name);
  PinType output = setup.config->pin_type(cell.port(arc.to)->pin_type, condition.name);
  Levels in = levels_of(condition, input);
  Levels out = levels_of(condition, output);
  bool negative = arc.sense == "negative_unate";

  TemplateData data;
  auto& fields = data.fields;
  fields["cell"] = cell.name;
  fields["from"] = arc.from;
  fields["to"] = arc.to;
  fields["corner"] = condition.name;
  fields["label"] = label;
  circuit_fields(fields, cell, condition);
  if (!setup.netlist.empty()) fields["netlist"] = setup.netlist;
  fields["input_low"] = format_number(in.low);
  fields["input_high"] = format_number(in.high);
  fields["input_swing"] = format_number(in.high - in.low);
  bool active = input.driver_mode == "active";
  bool pulse = input.driver_mode == "pwl" || active;
  fields["source_kind"] = pulse ? "pulse" : "pwl";
  fields["input_low_level"] = format_number(in.at(input.logic_low_threshold));
  fields["input_high_level"] = format_number(in.at(input.logic_high_threshold));
  fields["input_mid"] = format_number(in.at(input.prop_delay_level));
  fields["output_mid"] = format_number(out.at(output.prop_delay_level));
  fields["output_low"] = format_number(out.at(output.logic_low_threshold));
  fields["output_high"] = format_number(out.at(output.logic_high_threshold));
  fields["delay_in_rise"] = negative ? "cell_fall" : "cell_rise";
  fields["delay_in_fall"] = negative ? "cell_rise" : "cell_fall";
  fields["edge_in_rise"] = negative ? "fall" : "rise";
  fields["edge_in_fall"] = negative ? "rise" : "fall";

  Fixture fixture = fixture_of(cell, condition, arc.ties);
  fields["nodes"] = fixture.nodes;
  fields["from_node"] = node_of(arc.from);
  fields["to_node"] = node_of(arc.to);
  data.lists["sources"] = fixture.sources;

  // Active driver between the source and the pin
  std::string from_node = node_of(arc.from);
  data.lists["driver"] = {};
  data.lists["driver_netlists"] = {};
  fields["source_node"] = active ? "drv_in" : from_node;
  fields["driver_node"] = active ? "drv_out" : from_node;
  fields["pin_current"] = active ? "vsense#branch" : "vin#branch";
  if (active) {
    const DriverCell& driver = setup.config->driver(input.driver);
    if (driver.netlist != cell.netlist_path) data.lists["driver_netlists"].push_back({{"path", driver.netlist}});
    for (const std::string& line :
         {"vdrv_high drv_high 0 " + format_number(in.high), "vdrv_low drv_low 0 " + format_number(in.low),
          "xdrv " + setup.driver->instance_nodes("drv_in", "drv_out", "drv_high", "drv_low") + " " + driver.name,
          "vsense " + from_node + " drv_out 0"})
      data.lists["driver"].push_back({{"line", line}});
  }

  // Probes of nets inside the cell, read after the deck's one transient
  if (!setup.probes.empty() && points.size() != 1) throw std::logic_error("probes need a deck of one point");
  data.lists["probes"] = {};
  std::string probe_nodes;
  for (const auto& probe : setup.probes) {
    data.lists["probes"].push_back({{"name", probe.name}, {"node", probe.node}});
    probe_nodes += " " + probe.name;
  }
  fields["probe_nodes"] = probe_nodes;

  // Points
  RunRequest request;
  request.name = cell.name + " " + arc.from + "->" + arc.to + " " + condition.name + " " + label;
  fields["charge"] = setup.timing_only ? "* " : "";
  if (!setup.timing_only) request.measures = {"steady_low", "steady_high"};
  auto& list = data.lists["points"];
  std::vector<std::vector<double>> sources;
  for (size_t i = 0; i < points.size(); ++i) {
    Window window = window_of(setup, input, points[i]);
    double stop = window.start + 2.0 * window.half;
    fields["probe_at"] = format_number(0.5 * window.start);
    Fields entry;
    entry["slew"] = format_number(points[i].slew);
    entry["load"] = format_number(points[i].load);
    entry["driver_cap"] = "0";

    // Input source: a pulse for the straight ramp or into the active
    // driver, else the scaled or recorded edges
    std::vector<double> values;
    if (pulse && !active) {
      values = {in.low, in.high, window.start, window.ramp, window.ramp, window.half - window.ramp, 4.0 * window.half};
    } else {
      const InputEdges& edges = window.edges;
      values = {0.0, in.low};
      for (const auto* edge : {&edges.rise, &edges.fall}) {
        double from = edge == &edges.rise ? window.start : window.start + window.half;
        if (edge == &edges.fall) values.insert(values.end(), {from, in.high});
        for (size_t k = edge == &edges.rise ? 0 : 1; k < edge->times.size(); ++k)
          values.insert(values.end(), {from + edge->times[k], in.at(edge->levels[k])});
      }
    }
    entry["step"] = format_number(window.step);
    entry["stop"] = format_number(stop);
    entry["end"] = format_number(stop + 2.0 * window.step);
    entry["middle"] = format_number(window.start + window.half);
    entry["late_middle"] = format_number(late_reading(window.windows.first));
    entry["late_stop"] = format_number(late_reading(window.windows.second));

    // An active driver's point runs once per edge, each with its capacitor
    // and from a settled level: the fall's transient starts high.
    struct Run {
      std::string index;
      double cap;
      std::vector<double> values;
    };
    std::vector<Run> runs = {{std::to_string(i), 0.0, values}};
    if (active) {
      const DriverSlew& sized = setup.driver->at(points[i].slew);
      double slew = points[i].slew;
      runs = {{"r" + std::to_string(i), sized.rise.cap,
               setup.driver->input_pulse(true, slew, window.start, window.half, 4.0 * window.half)},
              {"f" + std::to_string(i), sized.fall.cap,
               setup.driver->input_pulse(false, slew, window.start, window.half, 4.0 * window.half)}};
    }
    for (const auto& [index, cap, run_values] : runs) {
      entry["index"] = index;
      entry["driver_cap"] = format_number(cap);
      list.push_back(entry);
      sources.push_back(run_values);
      std::vector<const char*> names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "input_rise",
                                        "input_fall"};
      if (!setup.timing_only)
        names.insert(names.end(), {"charge_middle", "charge_stop", "charge_late_middle", "charge_late_stop"});
      for (const char* name : names) request.measures.push_back(std::string(name) + "_" + index);
    }
  }

  // A pwl source keeps one length through every alter, so shorter lists
  // hold their last level at points after their last edge.
  size_t longest = 0;
  for (const auto& values : sources) longest = std::max(longest, values.size());
  for (size_t i = 0; i < list.size(); ++i) {
    std::vector<double>& values = sources[i];
    double time = values[values.size() - 2];
    double level = values.back();
    while (values.size() < longest) {
      time += 1e-9;
      values.insert(values.end(), {time, level});
    }
    std::string text;
    for (double value : values) text += (text.empty() ? "" : " ") + format_number(value);
    list[i]["source_values"] = text;
  }
  for (const auto& probe : setup.probes)
    for (const char* kind : {"level_", "low_", "high_"}) request.measures.push_back(kind + probe.name);
  fields["source"] = pulse ? "pulse(" + format_number(in.low) + " " + format_number(in.high) + " 0 1p 1p 1n 4n)"
                           : "pwl(" + list[0]["source_values"] + ")";

  std::string text = read_file(setup.template_path);
  request.deck = render_template(text, data, setup.template_path);
  request.folder = std::filesystem::current_path().string();
  return request;
}

std::vector<NldmPointResult> nldm_results(const NldmSetup& setup,
                                          const std::vector<NldmPoint>& points,
                                          const RunResult& run, bool with_charge) {
  const Cell& cell = *setup.cell;
  PinType input = setup.config->pin_type(cell.port(setup.arc->from)->pin_type, setup.condition->name);
  Levels in = levels_of(*setup.condition, input);
  double swing = in.high - in.low;
  double derate = setup.header->slew_derate_from_library;
  bool active = input.driver_mode == "active";
  bool negative = setup.arc->sense == "negative_unate";

  auto measure = [&](const std::string& name) {
    auto found = run.values.find(name);
    if (found == run.values.end()) throw RunError("run " + run.folder + " lacks measure " + name);
    return found->second;
  };
  with_charge = with_charge && !setup.timing_only;
  double steady_low = with_charge ? measure("steady_low") : 0.0;
  double steady_high = with_charge ? measure("steady_high") : 0.0;

  std::vector<NldmPointResult> results;
  for (size_t i = 0; i < points.size(); ++i) {
    // The input's rise and fall, each from its own transient under an active driver
    std::string rise = "_" + std::string(active ? "r" : "") + std::to_string(i);
    std::string fall = "_" + std::string(active ? "f" : "") + std::to_string(i);
    std::string where = "run " + run.folder + " point " + std::to_string(i);
    NldmPointResult result;
    result.cell_rise = measure("cell_rise" + (negative ? fall : rise));
    result.cell_fall = measure("cell_fall" + (negative ? rise : fall));
    result.rise_transition = measure("rise_transition" + (negative ? fall : rise)) / derate;
    result.fall_transition = measure("fall_transition" + (negative ? rise : fall)) / derate;
    result.input_rise = measure("input_rise" + rise) / derate;
    result.input_fall = measure("input_fall" + fall) / derate;

    if (!(result.rise_transition > 0) || !(result.fall_transition > 0))
      throw RunError(where + ": transition not positive");
    if (!active) {
      try {
        check_replay_slew(result.input_rise, points[i].slew, where + ": input rise");
        check_replay_slew(result.input_fall, points[i].slew, where + ": input fall");
      } catch (const std::runtime_error& error) {
        throw RunError(error.what());
      }
    }
    if (!with_charge) {
      results.push_back(result);
      continue;
    }

    // Input charge of each edge
    Window window = window_of(setup, input, points[i]);
    auto charges = [&](const std::string& suffix, bool starts_high) {
      return pulse_charges(window.windows,
                           {measure("charge_late_middle" + suffix), measure("charge_middle" + suffix),
                            measure("charge_late_stop" + suffix), measure("charge_stop" + suffix),
                            starts_high ? steady_high : steady_low, starts_high ? steady_low : steady_high},
                           where, starts_high ? "fall" : "rise", starts_high ? "rise" : "fall");
    };
    PulseCharges of_rise = charges(rise, false);

    // Charge delivered into the pin is minus the branch charge; an active
    // driver's fall is the first edge of its own transient.
    result.capacitance_rise = -of_rise.first / swing;
    result.capacitance_fall = (active ? charges(fall, true).first : of_rise.second) / swing;
    if (!(result.capacitance_rise > 0) || !(result.capacitance_fall > 0))
      throw RunError(where + ": input charge has the wrong sign");
    results.push_back(result);
  }
  return results;
}

}  // namespace cupring
