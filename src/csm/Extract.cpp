// ============================================================
// Extract.cpp  CSM tables of a one-stage arc from its decks
// ============================================================
#include "csm/Extract.h"

#include <chrono>

#include "csm/Checks.h"
#include "deck/CsmDcDeck.h"
#include "deck/CsmRampDeck.h"
#include "deck/Fixture.h"
#include "util/Text.h"

namespace cupring {

namespace {

// Axis of one pin: its swing and 10 % of it beyond each rail
DcGrid axis_grid(double low, double high, int points) {
  double swing = high - low;
  return {low - 0.1 * swing, 1.2 * swing / (points - 1), points};
}

// Two-axis table with its axes swapped
CsmTable transposed(const CsmTable& table) {
  CsmTable out = table;
  out.axes = {table.axes[1], table.axes[0]};
  out.grids = {table.grids[1], table.grids[0]};
  size_t rows = table.grids[0].size(), columns = table.grids[1].size();
  for (size_t i = 0; i < rows; ++i)
    for (size_t j = 0; j < columns; ++j) out.values[j * rows + i] = table.values[i * columns + j];
  return out;
}

}  // namespace

CsmExtraction extract_one_stage(const CsmArcSetup& setup, Runner& runner, std::ostream& log) {
  const Cell& cell = *setup.cell;
  const Arc& arc = *setup.arc;
  const OperatingCondition& condition = *setup.condition;
  std::string name = cell.name + " " + arc.from + "-" + arc.to + " at " + condition.name;
  if (!arc.csm_points) throw InputError(arc.where, "arc " + arc.from + "-" + arc.to + " has no CSM");
  if (!arc.csm_nodes.empty())
    throw InputError(arc.csm_nodes.front().where, name + ": the extraction of internal CSM nodes is not built");
  if (arc.csm_stages.size() != 1 || arc.csm_stages[0].node != "out" ||
      arc.csm_stages[0].fan_in != std::vector<std::string>{"in"})
    throw InputError(arc.where, name + ": a one-stage CSM has one stage on out with fan-in in");

  // Swings, grids and the circuit
  PinType input = setup.config->pin_type(cell.port(arc.from)->pin_type, condition.name);
  PinType output = setup.config->pin_type(cell.port(arc.to)->pin_type, condition.name);
  double in_low = rail_volts(condition, input.logic_low_name), in_high = rail_volts(condition, input.logic_high_name);
  double out_low = rail_volts(condition, output.logic_low_name);
  double out_high = rail_volts(condition, output.logic_high_name);
  DcGrid in_grid = axis_grid(in_low, in_high, arc.csm_points);
  DcGrid out_grid = axis_grid(out_low, out_high, arc.csm_points);
  Fixture fixture = fixture_of(cell, condition, arc.ties);
  std::vector<std::string> sources;
  for (const auto& source : fixture.sources) sources.push_back(source.at("line"));
  std::vector<DcForce> forced = {{"in", node_of(arc.from), in_low}, {"out", node_of(arc.to), out_low}};
  std::vector<std::string> instances = {"xdut " + fixture.nodes + " " + cell.name};

  CsmExtraction result;
  auto timed = [&](const std::string& deck, const RunRequest& request) {
    auto start = std::chrono::steady_clock::now();
    RunResult run = runner.run_all({request}).front();
    result.seconds[deck] = run.cached ? 0.0 : std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    result.model.deck_hashes[deck] = run.key;
    return run;
  };

  // DC currents, swept up and down
  CsmDcRequest dc;
  dc.title = cell.name + " " + arc.from + "-" + arc.to;
  dc.condition = &condition;
  dc.includes = {cell.netlist_path};
  dc.sources = sources;
  dc.instances = instances;
  dc.forced = forced;
  dc.axes = {"out", "in"};
  dc.grids = {out_grid, in_grid};
  dc.currents = {"out", "in"};
  dc.template_path = setup.deck_folder + "/csm_dc.sp";
  log << "  " << name << ": DC " << arc.csm_points << " x " << arc.csm_points << "\n" << std::flush;
  CsmDcTables steady = csm_dc_results(dc, timed("dc", csm_dc_request(dc)));
  check_sweep_direction(steady.up.at("out"), steady.down.at("out"), "I_out of " + name);
  check_sweep_direction(steady.up.at("in"), steady.down.at("in"), "I_in of " + name);

  // Capacitance matrix over (Vin, Vout)
  std::map<std::string, std::map<std::string, CsmTable>> columns;  // ramped -> source -> farads
  for (const std::string ramped : {"in", "out"}) {
    CsmRampRequest ramp;
    ramp.title = dc.title + " ramping " + ramped;
    ramp.condition = &condition;
    ramp.includes = dc.includes;
    ramp.sources = sources;
    ramp.instances = instances;
    ramp.forced = forced;
    ramp.axes = {"in", "out"};
    ramp.grids = {in_grid.values(), out_grid.values()};
    ramp.ramped = ramped;
    double swing = ramped == "in" ? in_high - in_low : out_high - out_low;
    ramp.rate = swing / kCsmRampTime;
    ramp.settle = kCsmRampSettle;
    ramp.template_path = setup.deck_folder + "/csm_ramp.sp";
    log << "  " << name << ": ramp of " << ramped << "\n" << std::flush;
    auto currents = csm_ramp_currents(ramp, timed("ramp_" + ramped, csm_ramp_request(ramp)));
    for (const std::string source : {"in", "out"})
      columns[ramped][source] = capacitance_column(currents.at(source), transposed(steady.up.at(source)), ramp.rate);
  }
  ChargePaths charges = integrate_charges(columns["in"]["in"], columns["out"]["in"], columns["in"]["out"],
                                          columns["out"]["out"]);
  check_charge_paths(charges.node_a, charges.node_b, "Q_in of " + name);
  check_charge_paths(charges.out_a, charges.out_b, "Q_out of " + name);

  // Model
  CsmModel& model = result.model;
  model.cell = cell.name;
  model.arc = arc.from + "-" + arc.to;
  model.corner = condition.name;
  model.swings = {{"in", {in_low, in_high}}, {"out", {out_low, out_high}}};
  model.delay_level = output.prop_delay_level;
  model.slew_low = output.logic_low_threshold;
  model.slew_high = output.logic_high_threshold;
  CsmStage stage;
  stage.node = "out";
  stage.fan_in = {"in"};
  stage.current = steady.up.at("out");
  stage.charges = {{"out", charges.out_a}};
  model.stages = {stage};
  model.input_charge = {"in", charges.node_a};
  model.charges_held = {"Q_out: every device of the cell on " + arc.to,
                        "Q_in: every device of the cell on " + arc.from};

  // Beyond a rail the device to that rail conducts backward, so the current
  // there is not monotone in Vin; the rule holds between the rails.
  std::vector<double> between;
  for (double volts : out_grid.values())
    if (volts >= out_low - 1e-9 && volts <= out_high + 1e-9) between.push_back(volts);
  check_output_monotone(model, in_grid.values(), between, "I_out of " + name);
  check_output_sign(model, in_low, in_high, arc.sense == "negative_unate", out_grid.values(), out_low, out_high,
                    "I_out of " + name);
  return result;
}

}  // namespace cupring
