// ============================================================
// CsmDcDeck.h  DC sweep decks of CSM current tables
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/Model.h"
#include "csm/Model.h"
#include "deck/Template.h"
#include "spice/Runner.h"

namespace cupring {

// Evenly spaced grid of one swept source
struct DcGrid {
  double start = 0.0;
  double step = 0.0;
  int count = 0;
  std::vector<double> values() const;
};

// A node held by its own source: `name` names the node in the model and
// the source (force_source), `node` is the SPICE node (a hierarchical name
// reaches inside the cell) and `volts` its level when it is not swept.
// Several SPICE nodes, separated by spaces, are held together as one.
struct DcForce {
  std::string name;
  std::string node;
  double volts = 0.0;
};

// Deck lines that hold a forced node at `value` (a level or a pwl). Nodes
// held together hang by 0 V sources from one node of the force source, so
// its branch current is the sum of theirs.
std::vector<std::string> force_lines(const DcForce& force, const std::string& value);

// Source that forces a node, vf_NAME, kept apart from the cell's own rail
// and pin sources, whose names are v and a port. A read node's name has at
// most five characters, because ngspice cuts printed column names at 15.
std::string force_source(const std::string& name);

// Circuit of a CSM deck: the cell or sub-netlist and its forced nodes
struct CsmCircuit {
  std::string title;
  const OperatingCondition* condition = nullptr;
  std::vector<std::string> includes;
  std::vector<std::string> sources;    // rail, tie and held-input lines
  std::vector<std::string> instances;  // circuit lines
  std::vector<DcForce> forced;
  std::string template_path;
};

// Fields and lists of the circuit, shared by the DC and ramp templates
TemplateData csm_circuit_data(const CsmCircuit& circuit);

// One table deck: 1 to 3 swept sources, first slowest, and the sources
// whose currents are read. The fastest axis is swept at its grid step
// over `substeps` (1 to 100) and read at its grid points.
struct CsmDcRequest : CsmCircuit {
  std::vector<std::string> axes;       // forced names swept
  std::vector<DcGrid> grids;
  std::vector<std::string> currents;   // forced names read
  std::vector<std::string> supplies;   // rail sources read too, by their SPICE names
  int substeps = 1;
};

// Tables of every read current, axes named by the swept sources, upward
// and downward; the rail sources' by their SPICE names
struct CsmDcTables {
  std::map<std::string, CsmTable> up;
  std::map<std::string, CsmTable> down;
  std::map<std::string, CsmTable> supply_up;
  std::map<std::string, CsmTable> supply_down;
};

RunRequest csm_dc_request(const CsmDcRequest& request);

// Reads the printed sweeps of a finished run. A missing or short table,
// a column that is not the one asked for, or a sweep value off its grid
// throws RunError naming the run.
CsmDcTables csm_dc_results(const CsmDcRequest& request, const RunResult& run);

// Operating point of a circuit with every forced node at its level, read
// at SPICE nodes: the levels of a sub-netlist's joining nets
struct CsmLevelsRequest : CsmCircuit {
  std::vector<std::string> nodes;  // SPICE nodes, hierarchical names reach inside the cell
};

RunRequest csm_levels_request(const CsmLevelsRequest& request);

// Volts of each node, in the request's order. A missing or unparsed value
// throws RunError naming the run and the node.
std::vector<double> csm_levels(const CsmLevelsRequest& request, const RunResult& run);

}  // namespace cupring
