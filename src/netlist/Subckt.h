// ============================================================
// Subckt.h  Port list of a subcircuit in a kit netlist
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace cupring {

struct SubcktHeader {
  std::string name;
  std::string file;
  int line = 0;
  std::vector<std::string> ports;
  std::map<std::string, char> pininfo;  // port -> I, O or B from *.PININFO lines
};

// Finds `.subckt NAME ports...` (continuation lines included) and the
// *.PININFO comments that follow it. Throws
// InputError when the file cannot be read or holds no such subcircuit.
SubcktHeader read_subckt_header(const std::string& path, const std::string& name);

}  // namespace cupring
