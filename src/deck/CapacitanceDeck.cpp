// ============================================================
// CapacitanceDeck.cpp  Input pin capacitance as charge over swing
// ============================================================
#include "deck/CapacitanceDeck.h"

#include <algorithm>
#include <filesystem>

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

}  // namespace

RunRequest capacitance_request(const CapacitanceSetup& setup) {
  const Cell& cell = *setup.cell;
  const CapacitanceRequest& request = *setup.request;
  PinType type = setup.config->pin_type(cell.port(request.pin)->pin_type);
  if (type.slews.empty()) throw InputError(type.where, "pin type " + type.name + " has no slew");
  Swing swing = swing_of(setup, type);
  double ramp = pwl_ramp_time(type.slews.front(), setup.header->slew_derate_from_library,
                              type.logic_low_threshold, type.logic_high_threshold);
  double start = 50e-12;
  double half = ramp + setup.settle;
  double stop = start + 2.0 * half;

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
  fields["start"] = format_number(start);
  fields["top"] = format_number(start + ramp);
  fields["middle"] = format_number(start + half);
  fields["bottom"] = format_number(start + half + ramp);
  fields["stop"] = format_number(stop);
  fields["step"] = format_number(std::clamp(std::max(ramp, cell.fastest_edge) / 40.0, 0.05e-12, 20e-12));

  RunRequest run;
  run.name = cell.name + " " + request.pin + " capacitance " + setup.condition->name;
  run.deck = render_template(read_file(setup.template_path), data, setup.template_path);
  run.folder = std::filesystem::current_path().string();
  run.measures = {"charge_in_rise", "charge_in_fall"};
  return run;
}

PinCapacitance capacitance_result(const CapacitanceSetup& setup, const RunResult& run) {
  PinType type = setup.config->pin_type(setup.cell->port(setup.request->pin)->pin_type);
  Swing swing = swing_of(setup, type);
  PinCapacitance result;
  result.pin = setup.request->pin;
  result.rise = -run.values.at("charge_in_rise") / (swing.high - swing.low);
  result.fall = run.values.at("charge_in_fall") / (swing.high - swing.low);
  if (!(result.rise > 0) || !(result.fall > 0))
    throw RunError("run " + run.folder + ": input charge of " + result.pin + " has the wrong sign");
  return result;
}

}  // namespace cupring
