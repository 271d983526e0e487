// ============================================================
// CsmDcDeck.cpp  DC sweep decks of CSM current tables
// ============================================================
#include "deck/CsmDcDeck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "deck/Template.h"
#include "netlist/SpiceReader.h"
#include "util/Text.h"

namespace cupring {

namespace {

const DcForce& forced_by_name(const CsmDcRequest& request, const std::string& name) {
  for (const auto& force : request.forced)
    if (force.name == name) return force;
  throw std::invalid_argument(request.title + ": " + name + " is not a forced node");
}

void check_request(const CsmDcRequest& request) {
  if (request.axes.empty() || request.axes.size() > 3)
    throw std::invalid_argument(request.title + ": a DC table sweeps one to three nodes");
  if (request.grids.size() != request.axes.size())
    throw std::invalid_argument(request.title + ": one grid per swept node");
  for (const auto& grid : request.grids)
    if (grid.count < 2 || !(grid.step > 0) || !std::isfinite(grid.start))
      throw std::invalid_argument(request.title + ": a grid needs two points or more and a positive step");
  if (request.substeps < 1 || request.substeps > 100)
    throw std::invalid_argument(request.title + ": " + std::to_string(request.substeps) +
                                " sub-steps a grid step, expected 1 to 100");
  for (const auto& name : request.axes) forced_by_name(request, name);
  if (request.currents.empty()) throw std::invalid_argument(request.title + ": no current to read");
  for (const auto& name : request.currents) forced_by_name(request, name);

  // ngspice cuts a printed column's name at 15 characters
  for (const auto& name : request.currents)
    if ((force_source(name) + "#branch").size() > 15)
      throw std::invalid_argument(request.title + ": forced node name " + name + " is longer than 5 characters");
  for (const auto& source : request.supplies)
    if (source.empty() || (source + "#branch").size() > 15)
      throw std::invalid_argument(request.title + ": rail source '" + source + "' is empty or longer than 8 characters");
}

// Printed columns: the read forced sources, then the rail sources
std::vector<std::string> printed_columns(const CsmDcRequest& request) {
  std::vector<std::string> columns;
  for (const auto& name : request.currents) columns.push_back(force_source(name) + "#branch");
  for (const auto& source : request.supplies) columns.push_back(source + "#branch");
  return columns;
}

std::string sweep_text(const std::string& name, const DcGrid& grid, int substeps, bool upward) {
  double first = grid.start;
  double last = grid.start + (grid.count - 1) * grid.step;
  double step = grid.step / substeps;
  return force_source(name) + " " + format_number(upward ? first : last) + " " + format_number(upward ? last : first) + " " +
         format_number(upward ? step : -step);
}

// One printed table of the listing: its column names and rows
struct Printed {
  std::vector<std::string> columns;
  std::vector<std::vector<double>> rows;
};

std::vector<Printed> printed_tables(const std::string& listing) {
  std::vector<Printed> tables;
  std::istringstream in(listing);
  std::string line;
  Printed* open = nullptr;
  while (std::getline(in, line)) {
    std::vector<std::string> words = split_words(line);
    if (!words.empty() && words[0] == "Index") {
      tables.push_back({words, {}});
      open = &tables.back();
      continue;
    }
    if (!open) continue;
    if (words.empty() || line.find_first_not_of("-") == std::string::npos) continue;
    if (!std::isdigit(static_cast<unsigned char>(words[0][0]))) {
      open = nullptr;
      continue;
    }
    std::vector<double> row;
    for (const auto& word : words) {
      double value = 0.0;
      if (!parse_double(word, value) || !std::isfinite(value)) throw RunError("unparsed printed value '" + word + "'");
      row.push_back(value);
    }
    open->rows.push_back(row);
  }
  return tables;
}

}  // namespace

std::string force_source(const std::string& name) { return "vf_" + name; }

std::vector<std::string> force_lines(const DcForce& force, const std::string& value) {
  std::vector<std::string> nodes = split_words(force.node);
  if (nodes.empty()) throw std::invalid_argument("forced node " + force.name + " has no SPICE node");
  if (nodes.size() == 1) return {force_source(force.name) + " " + nodes[0] + " 0 " + value};
  std::string common = "fn_" + force.name;
  std::vector<std::string> lines{force_source(force.name) + " " + common + " 0 " + value};
  for (size_t k = 0; k < nodes.size(); ++k)
    lines.push_back("vt_" + force.name + "_" + std::to_string(k + 1) + " " + nodes[k] + " " + common + " 0");
  return lines;
}

std::vector<double> DcGrid::values() const {
  std::vector<double> out;
  for (int k = 0; k < count; ++k) out.push_back(start + k * step);
  return out;
}

TemplateData csm_circuit_data(const CsmCircuit& circuit) {
  const OperatingCondition& condition = *circuit.condition;
  TemplateData data;
  auto& fields = data.fields;
  fields["title"] = circuit.title;
  fields["corner"] = condition.name;
  fields["model_lib"] = condition.lib_path;
  fields["model_section"] = condition.lib_section;
  fields["temperature"] = format_number(condition.temperature);
  for (const char* list : {"includes", "sources", "instances", "forced"}) data.lists[list] = {};
  for (const auto& path : circuit.includes) data.lists["includes"].push_back({{"path", path}});
  for (const auto& line : circuit.sources) data.lists["sources"].push_back({{"line", line}});
  for (const auto& line : circuit.instances) data.lists["instances"].push_back({{"line", line}});
  return data;
}

RunRequest csm_dc_request(const CsmDcRequest& request) {
  check_request(request);
  const OperatingCondition& condition = *request.condition;
  TemplateData data = csm_circuit_data(request);
  for (const auto& force : request.forced)
    for (const auto& line : force_lines(force, format_number(force.volts))) data.lists["forced"].push_back({{"line", line}});

  // One row of the fastest axis a dc statement, each from its own
  // operating point: a row that starts where the last one ended, at the
  // far end of the fast axis, can fail every stepping ngspice tries
  std::string currents = join(printed_columns(request), " ");
  size_t count = request.axes.size();
  auto& loops = data.lists["loops"];
  std::vector<double> outer = count == 3 ? request.grids[0].values() : std::vector<double>{0.0};
  std::vector<double> slow = count >= 2 ? request.grids[count - 2].values() : std::vector<double>{0.0};
  for (double outer_volts : outer) {
    for (double slow_volts : slow) {
      Fields loop;
      std::string label, alter;
      auto held = [&](const std::string& axis, double volts) {
        label += (label.empty() ? "" : ", ") + axis + " at " + format_number(volts) + " V";
        alter += (alter.empty() ? "" : "\n") + ("alter " + force_source(axis) + " = " + format_number(volts));
      };
      if (count == 3) held(request.axes[0], outer_volts);
      if (count >= 2) held(request.axes[count - 2], slow_volts);
      loop["label"] = label.empty() ? "sweep" : label;
      loop["alter"] = alter;
      loop["up"] = sweep_text(request.axes[count - 1], request.grids[count - 1], request.substeps, true);
      loop["down"] = sweep_text(request.axes[count - 1], request.grids[count - 1], request.substeps, false);
      loop["currents"] = currents;
      loops.push_back(loop);
    }
  }

  RunRequest run;
  run.name = "CSM DC " + request.title + " " + condition.name;
  run.deck = render_template(read_file(request.template_path), data, request.template_path);
  run.folder = std::filesystem::current_path().string();
  return run;
}

CsmDcTables csm_dc_results(const CsmDcRequest& request, const RunResult& run) {
  check_request(request);
  std::string where = "run " + run.folder;
  std::vector<Printed> tables;
  try {
    tables = printed_tables(read_file(run.folder + "/out.txt"));
  } catch (const std::exception& error) {
    throw RunError(where + ": " + error.what());
  }

  size_t count = request.axes.size();
  std::vector<std::vector<double>> grids;
  for (const auto& grid : request.grids) grids.push_back(grid.values());
  size_t outer = count == 3 ? grids[0].size() : 1;
  size_t slow = count >= 2 ? grids[count - 2].size() : 1;
  const std::vector<double>& fast_grid = grids[count - 1];
  size_t fast = fast_grid.size();
  size_t rows = outer * slow;
  if (tables.size() != 2 * rows)
    throw RunError(where + ": " + std::to_string(tables.size()) + " printed sweeps for " + std::to_string(2 * rows));

  CsmDcTables out;
  std::vector<std::string> columns = printed_columns(request);
  std::vector<CsmTable*> up, down;  // one a printed column
  for (size_t c = 0; c < columns.size(); ++c) {
    bool supply = c >= request.currents.size();
    const std::string& key = supply ? request.supplies[c - request.currents.size()] : request.currents[c];
    for (auto* side : supply ? std::vector<std::map<std::string, CsmTable>*>{&out.supply_up, &out.supply_down}
                             : std::vector<std::map<std::string, CsmTable>*>{&out.up, &out.down}) {
      CsmTable& table = (*side)[key];
      table.axes = request.axes;
      table.grids = grids;
      table.unit = "A";
      table.values.assign(rows * fast, 0.0);
    }
    up.push_back(&(supply ? out.supply_up : out.up)[key]);
    down.push_back(&(supply ? out.supply_down : out.down)[key]);
  }
  for (size_t t = 0; t < tables.size(); ++t) {
    const Printed& printed = tables[t];
    bool upward = t % 2 == 0;
    size_t row = t / 2;
    std::string what = where + " sweep " + std::to_string(t + 1);
    if (printed.columns.size() != 2 + columns.size())
      throw RunError(what + ": " + std::to_string(printed.columns.size()) + " columns");
    for (size_t c = 0; c < columns.size(); ++c)
      if (lower(printed.columns[2 + c]) != lower(columns[c]))
        throw RunError(what + ": column " + printed.columns[2 + c] + " where " + columns[c] + " was asked");
    size_t substeps = static_cast<size_t>(request.substeps);
    size_t printed_rows = (fast - 1) * substeps + 1;
    if (printed.rows.size() != printed_rows)
      throw RunError(what + ": " + std::to_string(printed.rows.size()) + " rows for " + std::to_string(printed_rows));
    for (size_t r = 0; r < printed.rows.size(); ++r) {
      const std::vector<double>& line = printed.rows[r];
      if (line.size() != printed.columns.size()) throw RunError(what + ": row " + std::to_string(r) + " is short");
      if (r % substeps) continue;
      size_t i_fast = upward ? r / substeps : fast - 1 - r / substeps;
      double step = request.grids[count - 1].step / substeps;
      if (std::fabs(line[1] - fast_grid[i_fast]) > 1e-6 * step)
        throw RunError(what + ": row " + std::to_string(r) + " sweeps " + format_number(line[1]) + " V where " +
                       format_number(fast_grid[i_fast]) + " V was due");
      size_t index = row * fast + i_fast;
      for (size_t c = 0; c < columns.size(); ++c) (upward ? up : down)[c]->values[index] = line[2 + c];
    }
  }
  return out;
}

// ============================================================
// Operating point levels
// ============================================================

namespace {

std::string level_name(size_t index) { return "level_" + std::to_string(index + 1); }

void check_levels_request(const CsmLevelsRequest& request) {
  if (request.nodes.empty()) throw std::invalid_argument(request.title + ": no node to read");
  for (const auto& node : request.nodes)
    if (node.empty() || split_words(node).size() != 1)
      throw std::invalid_argument(request.title + ": '" + node + "' is not one SPICE node");
}

}  // namespace

RunRequest csm_levels_request(const CsmLevelsRequest& request) {
  check_levels_request(request);
  TemplateData data = csm_circuit_data(request);
  for (const auto& force : request.forced)
    for (const auto& line : force_lines(force, format_number(force.volts))) data.lists["forced"].push_back({{"line", line}});
  RunRequest run;
  auto& probes = data.lists["probes"];
  for (size_t k = 0; k < request.nodes.size(); ++k) {
    probes.push_back({{"name", level_name(k)}, {"node", request.nodes[k]}});
    run.measures.push_back(level_name(k));
  }
  run.name = "CSM levels " + request.title + " " + request.condition->name;
  run.deck = render_template(read_file(request.template_path), data, request.template_path);
  run.folder = std::filesystem::current_path().string();
  return run;
}

std::vector<double> csm_levels(const CsmLevelsRequest& request, const RunResult& run) {
  check_levels_request(request);
  std::vector<double> levels;
  for (size_t k = 0; k < request.nodes.size(); ++k) {
    auto found = run.values.find(level_name(k));
    if (found == run.values.end() || !std::isfinite(found->second))
      throw RunError("run " + run.folder + ": no level of " + request.nodes[k]);
    levels.push_back(found->second);
  }
  return levels;
}

}  // namespace cupring
