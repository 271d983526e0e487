// ============================================================
// Prepare.h  Kit netlist with out-of-bin clamps re-pointed
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

struct PreparedInstance {
  std::string subckt;    // subcircuit that holds the instance
  std::string instance;  // e.g. XI1
  std::string model;     // kit model subcircuit it used
  double w = 0.0;        // um, as written in the netlist
  double l = 0.0;
  std::string new_model; // generated subcircuit it now uses
};

struct PreparedNetlist {
  std::string path;                         // written netlist
  std::vector<PreparedInstance> edits;
  std::vector<std::string> subckts;         // subcircuits written, top first
};

// Writes `output` holding the subcircuit `cell` of `kit_netlist` and every
// subcircuit below it, where each instance of a model subcircuit named in
// `models` whose W or L lies outside every bin of that model in
// `model_file` is pointed to a generated copy of the model subcircuit,
// written into the same file, whose first bin has its W and L range widened
// to include every such instance. Throws InputError when a file cannot be
// read, the cell or a used subcircuit is missing, or a model has no bin.
PreparedNetlist prepare_netlist(const std::string& kit_netlist, const std::string& cell,
                                const std::string& model_file, const std::vector<std::string>& models,
                                const std::string& output);

}  // namespace cupring
