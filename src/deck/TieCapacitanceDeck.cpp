// ============================================================
// TieCapacitanceDeck.cpp  Tied pin capacitances in one deck
// ============================================================
#include "deck/TieCapacitanceDeck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "deck/EdgeCharge.h"
#include "deck/Fixture.h"
#include "deck/Template.h"
#include "util/Text.h"
#include "waveform/Driver.h"

namespace cupring {

namespace {

// Excursion of one pin from its tie level and back
struct Excursion {
  std::string pin;
  std::string node;
  std::string source;
  double tie = 0.0;
  double other = 0.0;
  bool tied_high = false;
  double first_ramp = 0.0;
  double second_ramp = 0.0;
};

const double kStart = 50e-12;

double ramp_of(const TieCapacitanceSetup& setup, bool rising) {
  const KitHeader& header = *setup.header;
  double lower = rising ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall;
  double upper = rising ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall;
  return pwl_ramp_time(setup.request->slew, header.slew_derate_from_library, lower / 100.0, upper / 100.0);
}

Excursion excursion_of(const TieCapacitanceSetup& setup, const std::string& pin) {
  const TieCapacitanceRequest& request = *setup.request;
  const Port* port = setup.cell->port(pin);
  if (!port || port->kind != PortClass::Tie || port->tie_resistance > 0)
    throw InputError(request.where, pin + " is not a source tie of " + setup.cell->name);
  auto found = setup.swings.find(pin);
  if (found == setup.swings.end()) throw InputError(request.where, "no swing given for " + pin);
  const PinSwing& swing = found->second;
  if (!(swing.high > swing.low))
    throw InputError(request.where, "swing of " + pin + " must rise from low to high");

  Excursion excursion;
  excursion.pin = pin;
  excursion.node = node_of(pin);
  excursion.source = "v" + excursion.node;
  excursion.tie = rail_volts(*setup.condition, port->rail);

  // The tie level must be one end of the swing, else the edges would not span it.
  double tolerance = 1e-6 * (swing.high - swing.low);
  if (std::fabs(excursion.tie - swing.high) <= tolerance) {
    excursion.tied_high = true;
    excursion.other = swing.low;
  } else if (std::fabs(excursion.tie - swing.low) <= tolerance) {
    excursion.other = swing.high;
  } else {
    throw InputError(request.where, pin + " is tied to " + port->rail + " at " + format_number(excursion.tie) +
                                        " V, which is neither end of its swing " + format_number(swing.low) +
                                        " to " + format_number(swing.high) + " V");
  }
  excursion.first_ramp = ramp_of(setup, !excursion.tied_high);
  excursion.second_ramp = ramp_of(setup, excursion.tied_high);
  return excursion;
}

double step_of(const TieCapacitanceSetup& setup) {
  double fastest = std::max(std::min(ramp_of(setup, true), ramp_of(setup, false)), setup.cell->fastest_edge);
  return std::clamp(fastest / 40.0, 0.05e-12, 20e-12);
}

std::string points(const std::vector<double>& times, const std::vector<double>& volts) {
  std::string text;
  for (size_t i = 0; i < times.size(); ++i)
    text += (i ? " " : "") + format_number(times[i]) + " " + format_number(volts[i]);
  return text;
}

// Windows of the edge away from the tie and of the one back
PulseWindows charge_windows(const TieCapacitanceSetup& setup, const Excursion& excursion) {
  return pulse_windows(kStart, excursion.first_ramp, excursion.second_ramp, setup.settle);
}

std::string first_edge(const Excursion& excursion) { return excursion.tied_high ? "fall" : "rise"; }
std::string second_edge(const Excursion& excursion) { return excursion.tied_high ? "rise" : "fall"; }

}  // namespace

RunRequest tie_capacitance_request(const TieCapacitanceSetup& setup) {
  const Cell& cell = *setup.cell;
  const TieCapacitanceRequest& request = *setup.request;

  // Measured pins leave the fixture and get a pwl source each
  Cell others = cell;
  std::vector<Excursion> excursions;
  for (const auto& pin : request.pins) {
    excursions.push_back(excursion_of(setup, pin));
    others.ports.erase(std::remove_if(others.ports.begin(), others.ports.end(),
                                      [&](const Port& port) { return port.name == pin; }),
                       others.ports.end());
  }
  Fixture fixture = fixture_of(others, *setup.condition, request.ties);

  TemplateData data;
  auto& fields = data.fields;
  fields["cell"] = cell.name;
  fields["corner"] = setup.condition->name;
  circuit_fields(fields, cell, *setup.condition);
  data.lists["sources"] = fixture.sources;
  fields["nodes"] = fixture.nodes;

  RunRequest run;
  double step = step_of(setup);
  fields["step"] = format_number(step);
  for (const auto& excursion : excursions) {
    PulseWindows windows = charge_windows(setup, excursion);
    double middle = windows.first.end;
    double stop = windows.second.end;
    std::vector<double> times = {0.0, kStart, kStart + excursion.first_ramp, middle,
                                 middle + excursion.second_ramp, stop};
    double t = excursion.tie;
    double o = excursion.other;

    Fields entry;
    entry["pin"]      = excursion.pin;
    entry["node"]     = excursion.node;
    entry["source"]   = excursion.source;
    entry["resting"]  = points(times, {t, t, t, t, t, t});
    entry["switched"] = points(times, {t, t, o, o, t, t});
    entry["first"]     = first_edge(excursion);
    entry["tie"]       = format_number(t);
    entry["other"]     = format_number(o);
    entry["excursion"] = format_number(o - t);
    entry["middle"]    = format_number(middle);
    entry["late_middle"] = format_number(late_reading(windows.first));
    entry["late_stop"]   = format_number(late_reading(windows.second));
    entry["stop"]      = format_number(stop);
    entry["end"]       = format_number(stop + 2.0 * step);
    data.lists["pins"].push_back(entry);

    for (const char* name : {"steady_tie_", "steady_other_", "charge_middle_", "charge_stop_", "charge_late_middle_",
                             "charge_late_stop_", "rest_"})
      run.measures.push_back(name + excursion.node);
  }

  run.name = cell.name + " tie capacitances " + setup.condition->name;
  run.deck = render_template(read_file(setup.template_path), data, setup.template_path);
  run.folder = std::filesystem::current_path().string();
  return run;
}

std::vector<PinCapacitance> tie_capacitance_results(const TieCapacitanceSetup& setup, const RunResult& run) {
  std::vector<PinCapacitance> results;
  for (const auto& pin : setup.request->pins) {
    Excursion excursion = excursion_of(setup, pin);
    auto value = [&](const std::string& name) {
      auto found = run.values.find(name + "_" + lower(excursion.node));
      if (found == run.values.end())
        throw RunError("run " + run.folder + ": no " + name + " measure for " + pin);
      if (!std::isfinite(found->second))
        throw RunError("run " + run.folder + ": " + name + " of " + pin + " is not a number");
      return found->second;
    };

    // The source must be back at rest, or the next pin's run sees it move.
    double swing = std::fabs(excursion.other - excursion.tie);
    if (std::fabs(value("rest") - excursion.tie) > 1e-6 * swing)
      throw RunError("run " + run.folder + ": source of " + pin + " was not put back at its tie level");

    // Branch charge of the edge away from the tie and of the one back
    PulseCharges charges = pulse_charges(
        charge_windows(setup, excursion),
        {value("charge_late_middle"), value("charge_middle"), value("charge_late_stop"), value("charge_stop"),
         value("steady_tie"), value("steady_other")},
        "run " + run.folder + " pin " + pin, first_edge(excursion), second_edge(excursion));

    // Charge delivered by the source is minus its branch charge.
    PinCapacitance result;
    result.pin = pin;
    result.rise = -(excursion.tied_high ? charges.second : charges.first) / swing;
    result.fall = (excursion.tied_high ? charges.first : charges.second) / swing;
    if (!(result.rise > 0) || !(result.fall > 0))
      throw RunError("run " + run.folder + ": input charge of " + pin + " has the wrong sign");
    results.push_back(result);
  }
  return results;
}

}  // namespace cupring
