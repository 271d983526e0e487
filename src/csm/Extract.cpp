// ============================================================
// Extract.cpp  CSM tables of a one-stage arc from its decks
// ============================================================
#include "csm/Extract.h"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <functional>
#include <memory>

#include "csm/Checks.h"
#include "deck/CsmDcDeck.h"
#include "deck/CsmRampDeck.h"
#include "deck/Fixture.h"
#include "deck/SubnetProof.h"
#include "netlist/Subnet.h"
#include "util/Text.h"

namespace cupring {

namespace {

// Axis of one pin: its swing and 10 % of it beyond each rail
DcGrid axis_grid(double low, double high, int points) {
  double swing = high - low;
  return {low - 0.1 * swing, 1.2 * swing / (points - 1), points};
}

// Charge along one axis from its capacitance, zero at the first point
CsmTable charge_along(const std::vector<double>& grid, const std::vector<double>& farads, const std::string& axis) {
  CsmTable charge;
  charge.axes = {axis};
  charge.grids = {grid};
  charge.unit = "C";
  charge.values.assign(grid.size(), 0.0);
  for (size_t k = 1; k < grid.size(); ++k)
    charge.values[k] = charge.values[k - 1] + 0.5 * (farads[k - 1] + farads[k]) * (grid[k] - grid[k - 1]);
  return charge;
}

}  // namespace

CsmTable permuted(const CsmTable& table, const std::vector<std::string>& order) {
  size_t count = table.axes.size();
  if (order.size() != count) throw std::invalid_argument("permutation of another axis count");
  std::vector<size_t> from(count);
  for (size_t k = 0; k < count; ++k) {
    auto found = std::find(table.axes.begin(), table.axes.end(), order[k]);
    if (found == table.axes.end()) throw std::invalid_argument("table has no axis " + order[k]);
    from[k] = static_cast<size_t>(found - table.axes.begin());
  }
  CsmTable out = table;
  out.axes = order;
  for (size_t k = 0; k < count; ++k) out.grids[k] = table.grids[from[k]];
  std::vector<size_t> strides(count);
  size_t stride = 1;
  for (size_t axis = count; axis-- > 0;) {
    strides[axis] = stride;
    stride *= table.grids[axis].size();
  }
  for (size_t flat = 0; flat < out.values.size(); ++flat) {
    size_t rest = flat, source = 0;
    for (size_t k = count; k-- > 0;) {
      size_t i = rest % out.grids[k].size();
      rest /= out.grids[k].size();
      source += i * strides[from[k]];
    }
    out.values[flat] = table.values[source];
  }
  return out;
}

CsmExtraction extract_csm(const CsmArcSetup& setup, Runner& runner, std::ostream& log) {
  const Cell& cell = *setup.cell;
  const Arc& arc = *setup.arc;
  const OperatingCondition& condition = *setup.condition;
  std::string name = cell.name + " " + arc.from + "-" + arc.to + " at " + condition.name;
  if (!arc.csm_points) throw InputError(arc.where, "arc " + arc.from + "-" + arc.to + " has no CSM");

  // Structures built: one stage on out from in, or one internal node x
  // with its stage over (x, in, out) and the output's over (out, in, x)
  bool two_stage = arc.csm_nodes.size() == 1;
  std::string x = two_stage ? arc.csm_nodes[0].name : "";
  auto has_stage = [&](const std::string& node, const std::vector<std::string>& fan_in) {
    for (const auto& stage : arc.csm_stages)
      if (stage.node == node && stage.fan_in == fan_in) return true;
    return false;
  };
  bool built = two_stage ? arc.csm_stages.size() == 2 && has_stage(x, {"in", "out"}) && has_stage("out", {"in", x})
                         : arc.csm_nodes.empty() && arc.csm_stages.size() == 1 && has_stage("out", {"in"});
  if (!built)
    throw InputError(arc.where, name + ": the extraction is built for one stage on out from in, or one internal "
                                       "node x with stages x from {in out} and out from {in x}");

  // A node with off levels splits the output stage: the off-level table on
  // the whole cell and the node's increment over the stage decks' own off
  // level, so nothing on the output is counted twice
  bool split = two_stage && !arc.csm_nodes[0].off_rails.empty();
  bool on_subnet = !arc.csm_subnet_keep.empty();
  if (on_subnet && !split)
    throw InputError(arc.csm_subnet_where, name + ": a CSM sub-netlist needs an internal node with off levels (-off), "
                                                  "so that the output's off-level table comes from the whole cell");
  if (on_subnet && setup.netlist_folder.empty())
    throw std::invalid_argument(name + ": no folder for the CSM sub-netlist");

  double ramp_time = arc.csm_ramp_time > 0.0 ? arc.csm_ramp_time : kCsmRampTime;
  double settle_time = arc.csm_settle_time > 0.0 ? arc.csm_settle_time : kCsmRampSettle;

  // Swings, grids and the circuit
  PinType input = setup.config->pin_type(cell.port(arc.from)->pin_type, condition.name);
  PinType output = setup.config->pin_type(cell.port(arc.to)->pin_type, condition.name);
  double pin_low = rail_volts(condition, input.logic_low_name);
  bool held_input = !arc.csm_input.spice.empty();
  double in_low = held_input ? rail_volts(condition, arc.csm_input.low_rail) : pin_low;
  double in_high = held_input ? rail_volts(condition, arc.csm_input.high_rail)
                              : rail_volts(condition, input.logic_high_name);
  double out_low = rail_volts(condition, output.logic_low_name);
  double out_high = rail_volts(condition, output.logic_high_name);
  DcGrid in_grid = axis_grid(in_low, in_high, arc.csm_points);
  DcGrid out_grid = axis_grid(out_low, out_high, arc.csm_points);
  Fixture fixture = fixture_of(cell, condition, arc.ties);
  std::vector<std::string> sources;
  for (const auto& source : fixture.sources) sources.push_back(source.at("line"));

  // Rail sources, whose currents and charges a one-stage model holds
  std::vector<std::string> rails, rail_sources;
  if (!two_stage)
    for (const auto& port : cell.ports)
      if (port.kind == PortClass::Supply || port.kind == PortClass::Ground) {
        rails.push_back(port.name);
        rail_sources.push_back("v" + node_of(port.name));
      }

  // A model whose in is held inside the cell, at a latch's outputs for
  // example, ties the arc's input pin at its low rail
  if (held_input) sources.push_back("v" + node_of(arc.from) + " " + node_of(arc.from) + " 0 " + format_number(pin_low));
  std::vector<DcForce> forced = {{"in", held_input ? arc.csm_input.spice : node_of(arc.from), in_low},
                                 {"out", node_of(arc.to), out_low}};
  double x_low = 0.0, x_high = 0.0;
  DcGrid x_grid;
  if (two_stage) {
    x_low = rail_volts(condition, arc.csm_nodes[0].low_rail);
    x_high = rail_volts(condition, arc.csm_nodes[0].high_rail);
    x_grid = axis_grid(x_low, x_high, arc.csm_points);
    forced.push_back({x, arc.csm_nodes[0].spice, x_low});
  }

  // Off levels: in at its low rail, x's SPICE nodes grouped by the rail
  // each is off at
  std::vector<DcForce> off_forced = {forced[0], forced[1]};
  if (split) {
    const CsmNodeSpec& spec = arc.csm_nodes[0];
    std::vector<std::string> nodes = split_words(spec.spice);
    std::vector<std::string> rails;
    for (const auto& rail : spec.off_rails)
      if (std::find(rails.begin(), rails.end(), rail) == rails.end()) rails.push_back(rail);
    for (size_t k = 0; k < rails.size(); ++k) {
      std::vector<std::string> group;
      for (size_t n = 0; n < nodes.size(); ++n)
        if (spec.off_rails[n] == rails[k]) group.push_back(nodes[n]);
      off_forced.push_back({"xo" + std::to_string(k + 1), join(group, " "), rail_volts(condition, rails[k])});
    }
  }

  CsmCircuit whole;
  whole.title = cell.name + " " + arc.from + "-" + arc.to;
  whole.condition = &condition;
  whole.includes = {cell.netlist_path};
  whole.sources = sources;
  whole.instances = {"xdut " + fixture.nodes + " " + cell.name};

  CsmExtraction result;
  std::vector<std::string> failures;
  auto checked = [&](const std::function<void()>& check) {
    try {
      check();
    } catch (const CsmCheckError& error) {
      failures.push_back(error.what());
    }
  };
  auto timed = [&](const std::string& deck, const RunRequest& request) {
    auto start = std::chrono::steady_clock::now();
    RunResult run = runner.run_all({request}).front();
    result.seconds[deck] = run.cached ? 0.0 : std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    result.model.deck_hashes[deck] = run.key;
    // A point reached only by the transient operating point is read as any
    // other; the log names how many there were
    std::string notes = run.folder + "/err.txt";
    int transient = std::filesystem::exists(notes) ? transient_operating_points(read_file(notes)) : 0;
    if (transient)
      log << "  " << name << ": " << deck << ": " << transient
          << " operating points reached only by ngspice's transient operating point\n";
    return run;
  };

  // Levels of the whole cell's operating point with the arc's ties and its
  // input at its low rail: for each joining net of the sub-netlist, which
  // holds it there, and for each node of add_csm_hold, which every deck of
  // the arc holds there
  std::unique_ptr<SubnetPlan> plan;
  std::vector<std::string> probes;
  std::vector<std::string> probe_names;
  if (on_subnet) {
    SubnetRequest request{cell.netlist_path, cell.name, arc.csm_subnet_keep, driven_ports(cell, arc),
                          arc.csm_subnet_where, {}};
    for (const auto& force : forced)
      for (const auto& node : split_words(force.node))
        if (lower(node).rfind("xdut.", 0) == 0) request.forced.insert(lower(node).substr(5));
    for (const auto& node : arc.csm_held)
      if (lower(node).rfind("xdut.", 0) == 0) request.forced.insert(lower(node).substr(5));
    plan = std::make_unique<SubnetPlan>(plan_subnet(request));
    for (const auto& net : plan->joining)
      if (net.held) {
        probes.push_back("xdut." + net.spice);
        probe_names.push_back(net.name);
      }
  }
  size_t joining = probes.size();
  probes.insert(probes.end(), arc.csm_held.begin(), arc.csm_held.end());
  std::vector<double> read;
  if (!probes.empty()) {
    CsmLevelsRequest levels;
    static_cast<CsmCircuit&>(levels) = whole;
    levels.title += " levels";
    levels.forced = {};
    if (!held_input) levels.forced.push_back(forced[0]);
    levels.nodes = probes;
    levels.template_path = setup.deck_folder + "/csm_levels.sp";
    log << "  " << name << ": levels of " << joining << " joining nets and " << arc.csm_held.size()
        << " held nodes on the whole cell\n" << std::flush;
    read = csm_levels(levels, timed("levels", csm_levels_request(levels)));
  }
  // The whole cell's own off level, beside the stage decks' sub-netlist,
  // forces x's nodes and leaves the held nodes free: they feed the stages
  // ahead of the forced gates, and held they cut nodes of the pad's bias
  // chain off every DC path (doc/csm.rst, section 6.1)
  const std::vector<DcForce> off_free = off_forced;
  std::string held_note;
  for (size_t k = 0; k < arc.csm_held.size(); ++k) {
    DcForce hold{"h" + std::to_string(k + 1), arc.csm_held[k], read[joining + k]};
    forced.push_back(hold);
    off_forced.push_back(hold);
    log << "  " << name << ": " << arc.csm_held[k] << " held at " << format_number(hold.volts) << " V\n";
    held_note += (held_note.empty() ? ", " : " and ") + arc.csm_held[k];
  }
  if (!held_note.empty()) held_note += " held at the operating point";
  whole.forced = forced;

  // Sub-netlist of the stage decks: the kept placements, each joining net
  // held at its level
  CsmCircuit stages = whole;
  std::string subnet_note;
  if (on_subnet) {
    std::map<std::string, double> volts;
    for (size_t k = 0; k < joining; ++k) volts[probe_names[k]] = read[k];
    std::string path = setup.netlist_folder + "/" + cell.name + "." + arc.from + "-" + arc.to + ".csm.spice";
    write_subnet(*plan, volts, path);
    stages.includes = {path};
    subnet_note = " on the sub-netlist of " + join(arc.csm_subnet_keep, " ");
    log << "  " << name << ": stage decks on " << path << ", " << plan->transistors << " of "
        << plan->whole_transistors << " transistors, " << joining << " joining nets held\n"
        << std::flush;
  }

  // DC currents, swept up and down
  CsmDcRequest dc;
  static_cast<CsmCircuit&>(dc) = stages;
  dc.axes = two_stage ? std::vector<std::string>{"in", x, "out"} : std::vector<std::string>{"out", "in"};
  dc.grids = two_stage ? std::vector<DcGrid>{in_grid, x_grid, out_grid} : std::vector<DcGrid>{out_grid, in_grid};
  // Every current read enters the model or a capacitance's DC part: the
  // one-stage DC gives both, the two-stage one the stage currents only,
  // for the pairs' own DC decks give the capacitances' DC parts
  dc.currents = two_stage ? std::vector<std::string>{"out", x} : std::vector<std::string>{"out", "in"};
  dc.supplies = rail_sources;
  dc.template_path = setup.deck_folder + "/csm_dc.sp";
  log << "  " << name << ": DC of " << dc.axes.size() << " nodes, " << arc.csm_points << " points each\n"
      << std::flush;
  CsmDcTables steady = csm_dc_results(dc, timed("dc", csm_dc_request(dc)));
  for (const auto& node : dc.currents)
    checked([&] { check_sweep_direction(steady.up.at(node), steady.down.at(node), "I_" + node + " of " + name); });
  for (size_t k = 0; k < rails.size(); ++k)
    checked([&] {
      check_sweep_direction(steady.supply_up.at(rail_sources[k]), steady.supply_down.at(rail_sources[k]),
                            "I_" + rails[k] + " of " + name);
    });

  // Capacitance matrix of a pair of nodes, the others held at their low
  // rails, and the charges integrated from it over (first, second)
  std::map<std::string, CsmTable> rail_charges;  // rail -> Q over (in, out)
  auto charges_of = [&](const std::string& first, const DcGrid& first_grid, double first_swing,
                        const std::string& second, const DcGrid& second_grid, double second_swing) {
    CsmDcRequest pair = dc;
    pair.axes = {second, first};
    pair.grids = {second_grid, first_grid};
    pair.currents = {second, first};
    CsmDcTables pair_steady = steady;
    if (two_stage) {
      log << "  " << name << ": DC of " << first << " and " << second << "\n" << std::flush;
      pair_steady = csm_dc_results(pair, timed("dc_" + first + "_" + second, csm_dc_request(pair)));
      for (const auto& node : pair.currents)
        checked([&] {
          check_sweep_direction(pair_steady.up.at(node), pair_steady.down.at(node),
                                "I_" + node + " with " + (node == first ? second : first) + " of " + name);
        });
    }
    std::map<std::string, std::map<std::string, CsmTable>> columns;  // ramped -> source -> farads
    for (const std::string& ramped : {first, second}) {
      CsmRampRequest ramp;
      static_cast<CsmCircuit&>(ramp) = stages;
      ramp.title = dc.title + " ramping " + ramped;
      if (two_stage) ramp.title += " against " + (ramped == first ? second : first);
      ramp.axes = {first, second};
      ramp.grids = {first_grid.values(), second_grid.values()};
      ramp.ramped = ramped;
      ramp.rate = (ramped == first ? first_swing : second_swing) / ramp_time;
      ramp.settle = settle_time;
      ramp.template_path = setup.deck_folder + "/csm_ramp.sp";
      ramp.supplies = rail_sources;
      log << "  " << name << ": ramp of " << ramped << "\n" << std::flush;
      std::string deck = two_stage ? "ramp_" + ramped + "_" + (ramped == first ? second : first) : "ramp_" + ramped;
      auto currents = csm_ramp_currents(ramp, timed(deck, csm_ramp_request(ramp)));
      for (const std::string& source : {first, second})
        columns[ramped][source] =
            capacitance_column(currents.at(source), permuted(pair_steady.up.at(source), {first, second}), ramp.rate);
      for (const std::string& source : rail_sources)
        columns[ramped][source] = capacitance_column(
            currents.at(source), permuted(pair_steady.supply_up.at(source), {first, second}), ramp.rate);
    }

    // Each rail's charge over the pair, along the same two paths
    for (size_t k = 0; k < rails.size(); ++k) {
      const std::string& source = rail_sources[k];
      ChargePaths paths =
          integrate_charges(columns[first][source], columns[second][source], columns[first][source], columns[second][source]);
      checked([&] { check_charge_paths(paths.node_a, paths.node_b, "Q_" + rails[k] + " of " + name); });
      rail_charges[rails[k]] = paths.node_a;
    }
    ChargePaths charges = integrate_charges(columns[first][first], columns[second][first], columns[first][second],
                                            columns[second][second]);
    checked([&] { check_charge_paths(charges.node_a, charges.node_b, "Q_" + first + " against " + second + " of " + name); });
    checked([&] { check_charge_paths(charges.out_a, charges.out_b, "Q_" + second + " against " + first + " of " + name); });
    return charges;
  };
  ChargePaths outer = charges_of("in", in_grid, in_high - in_low, "out", out_grid, out_high - out_low);

  // Off level of the output on one circuit: its DC current and its charge
  // along out, x's nodes at their off levels and in at its low rail; the
  // ramp holds the last group of x's nodes (xo...) as its axis of one level
  struct OffLevel {
    CsmTable current;
    CsmTable charge;
  };
  // One DC line of out on a circuit with `forces` held, checked up against
  // down, at a tenth of the grid step: at whole steps, Newton lost the
  // whole pad's upward line where the input buffer switches (doc/csm.rst,
  // 6.1)
  auto out_line = [&](const CsmCircuit& circuit, const std::vector<DcForce>& forces, const std::string& title,
                      const std::string& deck, const std::string& what) {
    CsmDcRequest line;
    static_cast<CsmCircuit&>(line) = circuit;
    line.title += title;
    line.forced = forces;
    line.axes = {"out"};
    line.grids = {out_grid};
    line.currents = {"out"};
    line.substeps = 10;
    line.template_path = setup.deck_folder + "/csm_dc.sp";
    log << "  " << name << ": DC of out " << what << "\n" << std::flush;
    CsmDcTables tables = csm_dc_results(line, timed(deck, csm_dc_request(line)));
    checked([&] { check_sweep_direction(tables.up.at("out"), tables.down.at("out"), "I_out " + what + ", of " + name); });
    return tables;
  };
  auto off_level = [&](const CsmCircuit& circuit, const std::string& where, bool holds) {
    const std::vector<DcForce>& held = holds ? off_forced : off_free;
    CsmDcTables tables = out_line(circuit, held, " off level", "dc_out_off_" + where, "at the off level, " + where);

    CsmRampRequest ramp;
    static_cast<CsmCircuit&>(ramp) = circuit;
    ramp.title += " ramping out at the off level";
    ramp.forced = held;
    auto group = std::find_if(held.rbegin(), held.rend(),
                              [](const DcForce& force) { return force.name.rfind("xo", 0) == 0; });
    ramp.axes = {group->name, "out"};
    ramp.grids = {{group->volts}, out_grid.values()};
    ramp.ramped = "out";
    ramp.rate = (out_high - out_low) / ramp_time;
    ramp.settle = settle_time;
    ramp.template_path = setup.deck_folder + "/csm_ramp.sp";
    log << "  " << name << ": ramp of out at the off level, " << where << "\n" << std::flush;
    auto currents = csm_ramp_currents(ramp, timed("ramp_out_off_" + where, csm_ramp_request(ramp)));
    CsmTable dc_line = tables.up.at("out");
    dc_line.axes = ramp.axes;
    dc_line.grids = ramp.grids;
    CsmTable farads = capacitance_column(currents.at("out"), dc_line, ramp.rate);
    return OffLevel{tables.up.at("out"), charge_along(out_grid.values(), farads.values, "out")};
  };

  // Model
  CsmModel& model = result.model;
  model.cell = cell.name;
  model.arc = arc.from + "-" + arc.to;
  model.corner = condition.name;
  model.swings = {{"in", {in_low, in_high}}, {"out", {out_low, out_high}}};
  model.delay_level = output.prop_delay_level;
  model.slew_low = output.logic_low_threshold;
  model.slew_high = output.logic_high_threshold;
  model.input_charge = {"in", outer.node_a};
  std::string in_place = held_input ? "the held input " + arc.csm_input.spice : arc.from;
  if (!two_stage) {
    CsmStage stage;
    stage.node = "out";
    stage.fan_in = {"in"};
    stage.current = steady.up.at("out");
    stage.charges = {{"out", outer.out_a}};
    model.stages = {stage};
    model.charges_held = {"Q_out: every device of the cell on " + arc.to,
                          "Q_in: every device of the cell on " + in_place};
    std::vector<CsmTable> terminals = {outer.node_a, outer.out_a};
    for (size_t k = 0; k < rails.size(); ++k) {
      model.supplies.push_back({rails[k], steady.supply_up.at(rail_sources[k]), rail_charges.at(rails[k])});
      model.charges_held.push_back("Q_" + rails[k] + ": the charge of the cell on its rail " + rails[k]);
      terminals.push_back(rail_charges.at(rails[k]));
    }
    // The sum closes only where no tie or held input's source takes charge too
    bool every_terminal = !held_input && arc.ties.empty() &&
                          std::none_of(cell.ports.begin(), cell.ports.end(),
                                       [](const Port& port) { return port.kind == PortClass::Tie; });
    if (!rails.empty() && every_terminal)
      checked([&] { check_charge_sum(terminals, "Q_in, Q_out and the rails' of " + name); });
  } else {
    ChargePaths inner = charges_of(x, x_grid, x_high - x_low, "out", out_grid, out_high - out_low);
    model.internal_nodes = {x};
    model.swings[x] = {x_low, x_high};
    CsmStage node_stage;
    node_stage.node = x;
    node_stage.fan_in = {"in", "out"};
    node_stage.current = permuted(steady.up.at(x), {x, "in", "out"});
    node_stage.charges = {{x, inner.node_a}};
    CsmStage out_stage;
    out_stage.node = "out";
    out_stage.fan_in = {"in", x};
    out_stage.current = permuted(steady.up.at("out"), {"out", "in", x});
    out_stage.charges = {{"out", inner.out_a}};
    model.stages = {node_stage, out_stage};
    model.charges_held = {"Q_out: every device of the cell on " + arc.to + ", " + x + " held",
                          "Q_" + x + ": every device on " + x + ", " + arc.from + " at its low rail",
                          "Q_in: every device of the cell on " + in_place + ", " + x + " at its low rail"};
    if (split) {
      // Increment of x over the stage decks' off level, and the off-level
      // stage of the whole cell; out's grid is the same in every table
      OffLevel own = off_level(stages, on_subnet ? "subnet" : "cell", true);
      OffLevel cell_off = on_subnet ? off_level(whole, "cell", false) : own;

      // Segments: out's current with one node of x swept and the others at
      // their off levels, on the stage decks' circuit; over that circuit's
      // off level it is the segment's increment, and with x's nodes held
      // together the stage's current must be the off level plus the sum
      const CsmNodeSpec& spec = arc.csm_nodes[0];
      std::vector<std::string> segments = split_words(spec.spice);
      std::vector<CsmTable> with_segment;
      for (size_t k = 0; k < segments.size(); ++k) {
        CsmDcRequest segment;
        static_cast<CsmCircuit&>(segment) = stages;
        segment.title += " segment " + std::to_string(k + 1);
        segment.forced = {forced[0], forced[1], {"s", segments[k], x_low}};
        for (size_t n = 0; n < segments.size(); ++n)
          if (n != k) segment.forced.push_back({"o" + std::to_string(n + 1), segments[n], rail_volts(condition, spec.off_rails[n])});
        for (size_t f = 3; f < forced.size(); ++f) segment.forced.push_back(forced[f]);  // held nodes
        segment.axes = {"s", "out"};
        segment.grids = {x_grid, out_grid};
        segment.currents = {"out"};
        segment.template_path = setup.deck_folder + "/csm_dc.sp";
        log << "  " << name << ": DC of segment " << k + 1 << " of " << segments.size() << ", " << segments[k] << "\n"
            << std::flush;
        CsmDcTables tables =
            csm_dc_results(segment, timed("dc_segment_" + std::to_string(k + 1), csm_dc_request(segment)));
        checked([&] {
          check_sweep_direction(tables.up.at("out"), tables.down.at("out"),
                                "I_out with " + segments[k] + " of " + name);
        });
        with_segment.push_back(tables.up.at("out"));
      }
      // An off level and each segment's increment at x = level and the
      // j-th point of out
      auto parts_at = [&](double off, double level, size_t j) {
        std::vector<double> parts{off};
        for (const CsmTable& table : with_segment)
          parts.push_back(table.at({level, out_grid.values()[j]}) - own.current.values[j]);
        return parts;
      };
      std::vector<AdditivityPoint> points;
      // The stage's current is read at in's low rail, between two rows of
      // its grid, as the segment decks hold in there; with x forced it
      // hardly moves with in (19 uA in 38 mA on the pad, doc/csm.rst 6.1)
      const CsmTable& merged = steady.up.at("out");  // over (in, x, out)
      for (double x_volts : x_grid.values()) {
        for (size_t j = 0; j < out_grid.values().size(); ++j) {
          double out_volts = out_grid.values()[j];
          points.push_back({x + " = " + format_number(x_volts) + " V, out = " + format_number(out_volts) + " V",
                            merged.at({in_low, x_volts, out_volts}), parts_at(own.current.values[j], x_volts, j)});
        }
      }
      checked([&] { check_additivity(points, kAdditivityFloor, "I_out of the segments of " + x + " of " + name); });

      // The whole cell beside a sub-netlist: out's current with x's nodes at
      // the grid levels next inside x's rails, one side's segments on, must be
      // the whole cell's off level plus the sub-netlist's increments there;
      // the held nodes are free, as in the whole cell's off level
      if (on_subnet) {
        std::vector<double> x_values = x_grid.values();
        double near_low = *std::find_if(x_values.begin(), x_values.end(), [&](double v) { return v >= x_low - 1e-9; });
        double near_high = *std::find_if(x_values.rbegin(), x_values.rend(), [&](double v) { return v <= x_high + 1e-9; });
        std::vector<AdditivityPoint> whole_points;
        for (double level : {near_low, near_high}) {
          CsmDcTables tables =
              out_line(whole, {forced[0], forced[1], {x, spec.spice, level}}, " x at " + format_number(level) + " V",
                       "dc_out_cell_" + std::string(level == near_low ? "x_low" : "x_high"),
                       "on the whole cell with " + x + " at " + format_number(level) + " V");
          for (size_t j = 0; j < out_grid.values().size(); ++j)
            whole_points.push_back({"the whole cell, " + x + " = " + format_number(level) + " V, out = " +
                                        format_number(out_grid.values()[j]) + " V",
                                    tables.up.at("out").values[j], parts_at(cell_off.current.values[j], level, j)});
        }
        checked([&] {
          check_additivity(whole_points, kAdditivityFloor,
                           "I_out of the whole cell against the segments of " + x + " of " + name);
        });
      }
      size_t count = out_grid.values().size();
      for (size_t k = 0; k < out_stage.current.values.size(); ++k)
        out_stage.current.values[k] -= own.current.values[k / (out_stage.current.values.size() / count)];
      CsmTable& increment = out_stage.charges[0].table;
      for (size_t k = 0; k < increment.values.size(); ++k) increment.values[k] -= own.charge.values[k % count];
      CsmStage off_stage;
      off_stage.node = "out";
      off_stage.current = cell_off.current;
      off_stage.charges = {{"out", cell_off.charge}};
      model.stages = {node_stage, out_stage, off_stage};
      model.charges_held = {
          "Q_out,0: every device of the cell on " + arc.to + ", each node of " + x + " at its off level, " +
              in_place + " at its low rail" + (on_subnet ? "" : held_note),
          "Q_out," + x + ": the increase on " + arc.to + " with " + x + " held over its off level" + subnet_note +
              held_note,
          "Q_" + x + ": every device on " + x + ", " + arc.from + " at its low rail" + subnet_note,
          "Q_in: every device on " + in_place + ", " + x + " at its low rail" + subnet_note};
    }
  }

  // Beyond a rail the device to that rail conducts backward, so the current
  // there is not monotone in Vin; the rule holds between the rails.
  std::vector<double> between;
  for (double volts : out_grid.values())
    if (volts >= out_low - 1e-9 && volts <= out_high + 1e-9) between.push_back(volts);
  checked([&] { check_output_monotone(model, in_grid.values(), between, "I_out of " + name); });
  checked([&] {
    check_output_sign(model, in_low, in_high, arc.sense == "negative_unate", out_grid.values(), out_low, out_high,
                      "I_out of " + name);
  });
  if (!failures.empty()) throw CsmRefusal(failures, result);
  return result;
}

}  // namespace cupring
