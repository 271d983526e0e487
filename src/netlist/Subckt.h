// ============================================================
// Subckt.h  Port list of a subcircuit in a kit netlist
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

struct SubcktHeader {
  std::string name;
  std::string file;
  int line = 0;
  std::vector<std::string> ports;
};

// Finds `.subckt NAME ports...` (continuation lines included). Throws
// InputError when the file cannot be read or holds no such subcircuit.
SubcktHeader read_subckt_header(const std::string& path, const std::string& name);

}  // namespace cupring
