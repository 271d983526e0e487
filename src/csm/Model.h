// ============================================================
// Model.h  Stage network of a current-source model
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace cupring {

// Values on a grid of one to three axes, in volts, the first axis slowest:
// values[(i0 * n1 + i1) * n2 + i2]. Outside the grid the edge value holds.
struct CsmTable {
  std::vector<std::string> axes;            // node of each axis: in, out or an internal node
  std::vector<std::vector<double>> grids;   // increasing volts of each axis
  std::vector<double> values;
  std::string unit;                         // A or C

  // Multilinear value at one voltage per axis
  double at(const std::vector<double>& volts) const;
  // The same, and its slope along each axis: the difference quotient of the
  // interval there, 0 beyond the grid where the edge value holds
  double at(const std::vector<double>& volts, std::vector<double>* slopes) const;
};

// Charge that a stage holds on one terminal, over the voltages of its axes
struct CsmCharge {
  std::string terminal;  // node the charge sits on
  CsmTable table;
};

// A stage drives one node with a table current over that node's own
// voltage and at most two fan-in voltages, and holds terminal charges.
// Output segments are stages on `out` whose fan-in is the segment's gate,
// stored as the increase over that gate's off level.
struct CsmStage {
  std::string node;                 // driven node: out or an internal node
  std::vector<std::string> fan_in;  // at most two of in, out and internal nodes
  CsmTable current;                 // current into the node, axes node then fan_in
  std::vector<CsmCharge> charges;
};

// Terminal of a supply or ground rail: the DC current the circuit drives
// into the rail's source and the charge the circuit holds on the rail, from
// which the supply's charge and energy per transition follow
struct CsmSupply {
  std::string rail;   // the cell's supply or ground port
  CsmTable current;   // over the axes of the output stage's current
  CsmTable charge;    // over (in, out), zero at the grid's first corner
};

// One arc's model at one operating condition
struct CsmModel {
  std::string cell;
  std::string arc;     // FROM-TO
  std::string corner;
  std::map<std::string, std::vector<double>> swings;  // node -> {low, high} volts
  double delay_level = 0.0;   // fractions of the swing
  double slew_low = 0.0;
  double slew_high = 0.0;
  std::vector<std::string> internal_nodes;
  std::vector<CsmStage> stages;
  CsmCharge input_charge;      // Q_in(Vin) on in
  std::string latency_node;    // "" when the arc has no latency stage
  double latency_capacitance = 0.0;  // farads on the latency node
  std::vector<std::string> charges_held;  // what the model's charges stand for, so a chain counts each once
  std::vector<CsmSupply> supplies;        // every rail of the cell, or none where not extracted
  std::map<std::string, std::string> deck_hashes;  // table or charge -> cache key of its source run
};

}  // namespace cupring
