// ============================================================
// Schematic.h  Kit schematic with listed layout differences
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

// One row of a difference list: `WHAT WHERE WHY`, e.g.
//   W=0.65  Xopath_q0/Xodrvr_q0/Xodrvr_q0/Xpddrvr_strong_q0/XI97/RI*  drawn 0.65 um wide
// WHAT is KEY=VALUE[,KEY=VALUE...], where KEY is a card parameter or pinN
// (the card's Nth node, from 1). WHERE is the instance path from the cell,
// as signoff names devices, ending in a card name; any part may hold `*`.
struct SchematicDifference {
  std::string what;
  std::string where;
  std::string why;
  int line = 0;                     // in the difference list
  std::vector<std::string> cards;   // subcircuit/card edited, one per matched card
};

struct WrittenSchematic {
  std::string path;
  std::vector<SchematicDifference> differences;
  std::vector<std::string> subckts;  // written, top first
  std::vector<std::string> copies;   // subcircuits copied so that one placement differs
};

// Reads a difference list; blank lines and `#` comments are skipped.
// Throws InputError naming the line of a row that is not WHAT WHERE WHY.
std::vector<SchematicDifference> read_differences(const std::string& path);

// Writes `output` holding `cell` of `kit_netlist` and every subcircuit below
// it, with each row of `differences` applied. A subcircuit placed more than
// once is copied along the path of a row, so that only the placement named
// differs. Throws InputError when a file cannot be read, a path names no
// instance or card, or a row changes nothing.
WrittenSchematic write_schematic(const std::string& kit_netlist, const std::string& cell,
                                 const std::string& differences, const std::string& output);

}  // namespace cupring
