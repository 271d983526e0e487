// ============================================================
// CapacitanceDeck.cpp  Input pin capacitance as charge over swing
// ============================================================
#include "deck/CapacitanceDeck.h"

#include <algorithm>
#include <filesystem>

#include "deck/EdgeCharge.h"
#include "deck/Fixture.h"
#include "util/Text.h"
#include "waveform/Driver.h"

namespace cupring {

namespace {

struct Swing {
  double low;
  double high;
};

Swing swing_of(const CapacitanceSetup& setup, const PinType& type) {
  return {rail_volts(*setup.condition, type.logic_low_name), rail_volts(*setup.condition, type.logic_high_name)};
}

// Times of the pin's two edges
struct Edges {
  double start;
  double ramp;
  double step;
  PulseWindows windows;
};

Edges edges_of(const CapacitanceSetup& setup, const PinType& type) {
  if (type.slews.empty()) throw InputError(type.where, "pin type " + type.name + " has no slew");
  Edges edges;
  edges.start = 50e-12;
  edges.ramp = pwl_ramp_time(type.slews.front(), setup.header->slew_derate_from_library, type.logic_low_threshold,
                             type.logic_high_threshold);
  edges.step = std::clamp(std::max(edges.ramp, setup.cell->fastest_edge) / 40.0, 0.05e-12, 20e-12);
  edges.windows = pulse_windows(edges.start, edges.ramp, edges.ramp, setup.settle);
  return edges;
}

}  // namespace

RunRequest capacitance_request(const CapacitanceSetup& setup) {
  const Cell& cell = *setup.cell;
  const CapacitanceRequest& request = *setup.request;
  PinType type = setup.config->pin_type(cell.port(request.pin)->pin_type, setup.condition->name);
  Swing swing = swing_of(setup, type);
  Edges edges = edges_of(setup, type);
  double middle = edges.windows.first.end;
  double stop = edges.windows.second.end;

  TemplateData data;
  auto& fields = data.fields;
  fields["cell"] = cell.name;
  fields["pin"] = request.pin;
  fields["corner"] = setup.condition->name;
  circuit_fields(fields, cell, *setup.condition);
  Fixture fixture = fixture_of(cell, *setup.condition, request.ties);
  data.lists["sources"] = fixture.sources;
  fields["nodes"] = fixture.nodes;
  fields["pin_node"] = node_of(request.pin);
  fields["v0"] = format_number(swing.low);
  fields["v1"] = format_number(swing.high);
  fields["swing"] = format_number(swing.high - swing.low);
  fields["start"] = format_number(edges.start);
  fields["top"] = format_number(edges.start + edges.ramp);
  fields["middle"] = format_number(middle);
  fields["late_middle"] = format_number(late_reading(edges.windows.first));
  fields["late_stop"] = format_number(late_reading(edges.windows.second));
  fields["bottom"] = format_number(middle + edges.ramp);
  fields["stop"] = format_number(stop);
  fields["end"] = format_number(stop + 2.0 * edges.step);
  fields["step"] = format_number(edges.step);

  RunRequest run;
  run.name = cell.name + " " + request.pin + " capacitance " + setup.condition->name;
  run.deck = render_template(read_file(setup.template_path), data, setup.template_path);
  run.folder = std::filesystem::current_path().string();
  run.measures = {"steady_low", "steady_high", "charge_middle", "charge_stop", "charge_late_middle",
                  "charge_late_stop"};
  return run;
}

PinCapacitance capacitance_result(const CapacitanceSetup& setup, const RunResult& run) {
  PinType type = setup.config->pin_type(setup.cell->port(setup.request->pin)->pin_type, setup.condition->name);
  Swing swing = swing_of(setup, type);
  Edges edges = edges_of(setup, type);
  auto value = [&](const std::string& name) {
    auto found = run.values.find(name);
    if (found == run.values.end())
      throw RunError("run " + run.folder + " lacks measure " + name + " of " + setup.request->pin);
    return found->second;
  };

  // Branch charge of each edge
  PulseCharges charges = pulse_charges(
      edges.windows,
      {value("charge_late_middle"), value("charge_middle"), value("charge_late_stop"), value("charge_stop"),
       value("steady_low"), value("steady_high")},
      "run " + run.folder + " pin " + setup.request->pin, "rise", "fall");

  PinCapacitance result;
  result.pin = setup.request->pin;
  result.rise = -charges.first / (swing.high - swing.low);
  result.fall = charges.second / (swing.high - swing.low);
  if (!(result.rise > 0) || !(result.fall > 0))
    throw RunError("run " + run.folder + ": input charge of " + result.pin + " has the wrong sign");
  return result;
}

}  // namespace cupring
